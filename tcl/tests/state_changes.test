# ----------------------------------------------------------------------------
# state_changes.test   state change count of the count bench
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $here .. ngspice.tcl]

# Runs the known-answer deck with the bench's include, returns the output
proc run_case {} {
    set folder [file join [temporaryDirectory] state_changes]
    file mkdir $folder
    ngspice::batch_init $folder
    set channel [open [file join $::root tests cases state_changes.cir]]
    set text [string map [list {$ROOT} $::root] [read $channel]]
    close $channel
    set deck [file join $folder state_changes.cir]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set output [exec ngspice -b $deck 2>@1]
    set line [ngspice::errors $output]
    if {$line ne {}} {
        error "state_changes: $line"
    }
    return $output
}

test changes-known {one, two, none, a runt's two and one, each within 0.1} -body {
    set output [run_case]
    set result {}
    foreach {name expected} {window1 1 window2 2 window3 0 window4 2 window5 1} {
        lappend result [expr {abs([ngspice::measure $output $name] - $expected) < 0.1}]
    }
    set result
} -result {1 1 1 1 1}

test changes-garbled {a measure that was not printed fails} -body {
    ngspice::measure [run_case] window6
} -returnCodes error -match glob -result {*window6*}

file delete -force [file join [temporaryDirectory] state_changes]
cleanupTests
