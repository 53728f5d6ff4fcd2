# ----------------------------------------------------------------------------
# flow.tcl   sequencer through the stock OpenROAD flow
# ----------------------------------------------------------------------------
# usage: tclsh flow/flow.tcl ?HOLDOFF? ?IDLE?
#
# Runs ORFS on sky130hd into build/flow and prints the routed block's
# violations, derate and slack. ORFS's own make skips every stage that is
# already up to date, so a second call only reports.

namespace eval ::flow {
    namespace export route_violations figures variant routed
    variable sources {flow/config.mk flow/sequencer.sdc rtl/clock_gate.sv rtl/sequencer.sv}
    variable names   {antenna_violations derate_pct setup_slow_ns hold_slow_ns
                      setup_fast_ns hold_fast_ns}
}

# The detailed router states its count after every pass, and the last one
# holds for the routed block.
proc ::flow::route_violations {text} {
    set counts [regexp -all -inline {Number of violations = (\d+)\.} $text]
    if {$counts eq {}} {
        error "flow: the routing log states no count of violations"
    }
    return [lindex $counts end]
}

# Figures printed by flow/report.tcl as "name = number"
proc ::flow::figures {text names} {
    set figures [dict create]
    foreach name $names {
        set values [regexp -all -inline -line "^$name = (\\S+)\$" $text]
        if {[llength $values] != 2} {
            error "flow: the report gives [expr {[llength $values] / 2}] values of $name"
        }
        set value [lindex $values 1]
        if {![regexp {^-?\d+(\.\d+)?$} $value]} {
            error "flow: the report gives '$value' for $name"
        }
        dict set figures $name $value
    }
    return $figures
}

# Build name of a set of sequencer parameters
proc ::flow::variant {holdoff {idle {}}} {
    set name holdoff$holdoff
    if {$idle ne {}} {
        append name _idle$idle
    }
    return $name
}

# Routed gate-level netlist of a build, which must be newer than every
# source of the flow
proc ::flow::routed {root variant} {
    variable sources
    set netlist [file join $root build flow results sky130hd sequencer $variant 6_final.v]
    if {![file readable $netlist]} {
        error "flow: no routed netlist $netlist"
    }
    foreach path $sources {
        if {[file mtime [file join $root $path]] > [file mtime $netlist]} {
            error "flow: $path is newer than the routed netlist of $variant"
        }
    }
    return $netlist
}

proc ::flow::Read {path} {
    if {![file readable $path]} {
        error "flow: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc ::flow::Tail {path lines} {
    if {[catch {Read $path} text]} {
        return {}
    }
    return [join [lrange [split [string trimright $text] \n] end-[expr {$lines - 1}] end] \n]
}

proc ::flow::main {root holdoff {idle {}}} {
    variable sources
    variable names

    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
            error "flow: $name is not set to a folder"
        }
    }
    set variant [variant $holdoff $idle]
    set work    [file join $root build flow]
    set design  [file join sky130hd sequencer $variant]
    set results [file join $work results $design]
    set logs    [file join $work logs $design]
    file mkdir $work

    # ========================================================================
    # Stock flow
    # ========================================================================
    # ORFS does not see a change to its configuration, so a build older than
    # any of the sources is removed and run again from synthesis.

    set final [file join $results 6_final.odb]
    if {[file exists $final]} {
        foreach path $sources {
            if {[file mtime [file join $root $path]] > [file mtime $final]} {
                puts "flow: $path is newer than the $variant build, which starts again"
                foreach folder {results logs reports objects} {
                    file delete -force [file join $work $folder $design]
                }
                break
            }
        }
    }

    # two cores, as the flow shares the machine with the simulations. ORFS's
    # stages run one at a time: under the jobs of a parallel make it found
    # no rule for 2_1_floorplan.sdc, so the caller's make flags are dropped.
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
        unset -nocomplain ::env($name)
    }
    set log   [file join $work $variant.log]
    set start [clock seconds]
    set make  [list make -C $::env(FLOW_HOME) \
        DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work FLOW_VARIANT=$variant HOLDOFF=$holdoff IDLE=$idle NUM_CORES=2 finish]
    if {[catch {exec {*}$make > $log 2>@1}]} {
        puts stderr [Tail $log 30]
        error "flow: ORFS stopped; its output is in $log"
    }
    puts "flow: ORFS $variant took [expr {[clock seconds] - $start}] s, output in $log"

    # ========================================================================
    # Figures
    # ========================================================================

    set figures [dict create route_violations \
        [route_violations [Read [file join $logs 5_2_route.log]]]]

    set report_log [file join $work $variant.report.log]
    set lib [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    set ::env(FLOW_RESULTS)  $results
    set ::env(FLOW_SLOW_LIB) [file join $lib sky130_fd_sc_hd__ss_n40C_1v60.lib]
    set ::env(FLOW_FAST_LIB) [file join $lib sky130_fd_sc_hd__ff_100C_1v95.lib]
    if {[catch {exec openroad -exit -no_init -threads 2 [file join $root flow report.tcl] \
            > $report_log 2>@1}]} {
        puts stderr [Tail $report_log 30]
        error "flow: the report stopped; its output is in $report_log"
    }
    set figures [dict merge $figures [figures [Read $report_log] $names]]

    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set counts [lmap word $::argv {expr {[string is integer -strict $word] && $word > 0}}]
    if {[llength $::argv] > 2 || 0 in $counts} {
        puts stderr "usage: tclsh flow/flow.tcl ?HOLDOFF? ?IDLE?"
        exit 2
    }
    lassign $::argv holdoff idle
    if {$holdoff eq {}} {
        set holdoff 1600
    }
    if {[catch {::flow::main [pwd] $holdoff $idle} message]} {
        puts stderr $message
        exit 1
    }
}
