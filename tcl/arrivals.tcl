# ----------------------------------------------------------------------------
# arrivals.tcl   seeded exponential SPAD arrival times
# ----------------------------------------------------------------------------
# usage: tclsh tcl/arrivals.tcl SEED MEAN_NS FROM_NS TO_NS OUT.inc
# Writes the bench's SPAD source as a PWL, and the arrival times as a
# comment line that make sim reads back.

source [file join [file dirname [file normalize [info script]]] deck.tcl]

namespace eval ::arrivals {
    namespace export times
    variable dead 20.0   ;# ns, SPAD dead time
}

# Arrival times in ns from a fixed seed. Each gap is the dead time plus an
# exponential draw, so that the mean gap is mean.
proc ::arrivals::times {seed mean from to} {
    variable dead
    if {!($mean > $dead)} {
        error "arrivals: mean $mean ns is not above the dead time of $dead ns"
    }
    expr {srand($seed)}
    set times {}
    set time $from
    while {1} {
        set draw [expr {-($mean - $dead) * log(1.0 - rand())}]
        set time [expr {$time + $dead + $draw}]
        if {$time > $to} {
            break
        }
        lappend times [format %.1f $time]
    }
    return $times
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 5} {
        puts stderr "usage: tclsh tcl/arrivals.tcl SEED MEAN_NS FROM_NS TO_NS OUT.inc"
        exit 2
    }
    lassign $argv seed mean from to out
    set times [arrivals::times $seed $mean $from $to]
    set channel [open $out w]
    puts $channel "* SPAD arrivals, seed $seed, mean $mean ns, written by tcl/arrivals.tcl"
    puts $channel "* arrivals_ns $times"
    puts $channel "vspad spad_source 0 pwl([deck::spad_pwl $times])"
    close $channel
}
