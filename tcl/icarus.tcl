# ----------------------------------------------------------------------------
# icarus.tcl   Icarus Verilog build, run and bench figures
# ----------------------------------------------------------------------------

namespace eval ::icarus {
    namespace export build run figures bench gates kit_models
}

# Compiles sources under top into image; options go to iverilog as they are
proc ::icarus::build {image top sources {options {}}} {
    foreach source $sources {
        if {![file readable $source]} {
            error "icarus: no source '$source'"
        }
    }
    if {[catch {exec iverilog -g2012 -o $image -s $top {*}$options {*}$sources 2>@1} message]} {
        error "icarus: $top does not compile: $message"
    }
    if {![file exists $image]} {
        error "icarus: iverilog wrote no $image"
    }
}

# Runs image, keeps its output in log and returns it
proc ::icarus::run {image log} {
    set failed [catch {exec vvp -n $image > $log 2>@1} message options]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$failed} {
        error "icarus: $image stopped ([string trim $message]), see $log"
    }
    return $text
}

# Model and sequencer sources, ahead of a bench's own
variable ::icarus::model {
    model/ticora_pkg.sv
    model/ticora_model.sv
}
variable ::icarus::sequencer {
    rtl/clock_gate.sv
    rtl/sequencer.sv
}

# The kit's cell models as the kit ships them for simulation. Flops and
# latches take one unit of delay and every gate none.
variable ::icarus::kit_options {-DFUNCTIONAL -DUNIT_DELAY=#1}

proc ::icarus::kit_models {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "icarus: PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    lmap name {primitives.v sky130_fd_sc_hd.v} {file join $folder $name}
}

# Builds and runs top in signoff's run folder, or in build/logic/NAME when
# run outside signoff; returns the output and the log's path
proc ::icarus::bench {root top sources name} {
    variable model
    variable sequencer
    Bench $root $top [concat $model $sequencer $sources] $name $top {}
}

# The same around the routed netlist of the sequencer in kit cells
proc ::icarus::gates {root top sources name netlist} {
    variable model
    variable kit_options
    if {![file readable $netlist]} {
        error "icarus: no routed netlist '$netlist'"
    }
    Bench $root $top [concat $model [kit_models] [list $netlist] $sources] $name \
        ${top}_gates [concat $kit_options -DGATES]
}

proc ::icarus::Bench {root top sources name stem options} {
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build logic $name]
    }
    file mkdir $folder
    set image [file join $folder $stem.vvp]
    set log   [file join $folder $stem.log]
    build $image $top [lmap source $sources {file join $root $source}] $options
    list [run $image $log] $log
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# A bench prints each figure once, as "figure NAME = INTEGER", after its last
# check. A missing, repeated or garbled figure is an error.

proc ::icarus::figures {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^figure\s+(\S+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {![string is entier -strict $value] || $value < 0} {
            error "icarus: figure $name reads '$value'"
        }
        if {[dict exists $found $name]} {
            error "icarus: figure $name printed twice"
        }
        dict set found $name $value
    }
    set result {}
    foreach name $names {
        if {![dict exists $found $name]} {
            error "icarus: no figure $name"
        }
        lappend result $name [dict get $found $name]
    }
    return $result
}
