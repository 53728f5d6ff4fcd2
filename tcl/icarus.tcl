# ----------------------------------------------------------------------------
# icarus.tcl   Icarus Verilog build, run and bench figures
# ----------------------------------------------------------------------------

namespace eval ::icarus {
    namespace export build run figures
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
