# ----------------------------------------------------------------------------
# icarus.tcl   Icarus Verilog build, run and bench figures
# ----------------------------------------------------------------------------

namespace eval ::icarus {
    namespace export build run figures bench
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

# The sequencer around the model, with a bench's own sources after them
variable ::icarus::sequencer {
    model/ticora_pkg.sv
    model/ticora_model.sv
    rtl/clock_gate.sv
    rtl/sequencer.sv
}

# Builds and runs top in signoff's run folder, or in build/logic/NAME when
# run outside signoff; returns the output and the log's path
proc ::icarus::bench {root top sources name} {
    variable sequencer
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build logic $name]
    }
    file mkdir $folder
    set image [file join $folder $top.vvp]
    set log   [file join $folder $top.log]
    build $image $top [lmap source [concat $sequencer $sources] {file join $root $source}]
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
