# ----------------------------------------------------------------------------
# flow.tcl   sequencer through the stock OpenROAD flow
# ----------------------------------------------------------------------------
# usage: tclsh flow/flow.tcl ?HOLDOFF?
#
# Runs ORFS on sky130hd into build/flow and prints the routed block's
# violations, derate and slack. ORFS's own make skips every stage that is
# already up to date, so a second call only reports.

set root    [pwd]
set holdoff 1600
if {[llength $argv] > 1 || ([llength $argv] == 1 &&
        !([string is integer -strict [lindex $argv 0]] && [lindex $argv 0] > 0))} {
    puts stderr "usage: tclsh flow/flow.tcl ?HOLDOFF?"
    exit 2
}
if {[llength $argv] == 1} {
    set holdoff [lindex $argv 0]
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
        puts stderr "flow: $name is not set to a folder"
        exit 1
    }
}

set variant holdoff$holdoff
set work    [file join $root build flow]
set design  [file join sky130hd sequencer $variant]
set results [file join $work results $design]
set logs    [file join $work logs $design]
file mkdir $work

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc tail {path lines} {
    if {![file readable $path]} {
        return {}
    }
    set channel [open $path]
    set text [split [string trimright [read $channel]] \n]
    close $channel
    return [join [lrange $text end-[expr {$lines - 1}] end] \n]
}

# ============================================================================
# Stock flow
# ============================================================================
# ORFS does not see a change to its configuration, so a build older than
# any of these sources is removed and run again from synthesis.

set sources [list flow/config.mk flow/sequencer.sdc rtl/clock_gate.sv rtl/sequencer.sv]
set final   [file join $results 6_final.odb]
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

# two cores, as the flow shares the machine with the simulations

set log   [file join $work $variant.log]
set start [clock seconds]
set make  [list make -C $::env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work FLOW_VARIANT=$variant HOLDOFF=$holdoff NUM_CORES=2 finish]
if {[catch {exec {*}$make > $log 2>@1}]} {
    puts stderr [tail $log 30]
    fail "ORFS stopped; its output is in $log"
}
puts "flow: ORFS $variant took [expr {[clock seconds] - $start}] s, output in $log"

# ============================================================================
# Routing violations
# ============================================================================
# The detailed router states its count after every pass, and the last one
# holds for the routed block.

set route_log [file join $logs 5_2_route.log]
if {![file readable $route_log]} {
    fail "no detailed routing log $route_log"
}
set channel [open $route_log]
set text [read $channel]
close $channel
set counts [regexp -all -inline {Number of violations = (\d+)} $text]
if {$counts eq {}} {
    fail "$route_log states no count of violations"
}
set figures [dict create route_violations [lindex $counts end]]

# ============================================================================
# Antennas, derate and slack
# ============================================================================

set report_log [file join $work $variant.report.log]
set env(FLOW_RESULTS) $results
set env(FLOW_SLOW_LIB) [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
    sky130_fd_sc_hd__ss_n40C_1v60.lib]
set env(FLOW_FAST_LIB) [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
    sky130_fd_sc_hd__ff_100C_1v95.lib]
if {[catch {exec openroad -exit -no_init -threads 2 [file join $root flow report.tcl] \
        > $report_log 2>@1}]} {
    puts stderr [tail $report_log 30]
    fail "the report stopped; its output is in $report_log"
}
set channel [open $report_log]
set text [read $channel]
close $channel
foreach name {antenna_violations derate_pct setup_slow_ns hold_slow_ns setup_fast_ns hold_fast_ns} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        fail "the report in $report_log gives no $name"
    }
    dict set figures $name $value
}

dict for {name value} $figures {
    puts "$name = $value"
}
