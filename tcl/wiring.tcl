# ----------------------------------------------------------------------------
# wiring.tcl   wiring capacitances of chosen nets of the extracted core
# ----------------------------------------------------------------------------

namespace eval ::wiring {
    namespace export read
}

# plates.tcl gives the subcircuit reader and the number parser.

# Sums the capacitor lines of cell that touch the named nets. Returns a
# dict with "ground", each net's capacitance to every net outside the set,
# and "coupling", a dict of "a b" pairs (sorted) inside it. A net that no
# capacitor touches is an error, as it would mean a renamed net.
proc ::wiring::read {text nets {cell core}} {
    if {[catch {plates::cell_lines $text $cell} lines]} {
        error "wiring: $lines"
    }
    set ground [dict create]
    foreach net $nets {
        dict set ground $net 0.0
    }
    set coupling [dict create]
    set touched [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {![string match c* $first]} {
            continue
        }
        if {[llength $words] < 4} {
            error "wiring: capacitor line '$line' is cut short"
        }
        lassign $words - one two text
        set value [plates::Number $text]
        set inner [expr {$one in $nets}]
        set outer [expr {$two in $nets}]
        if {$inner && $outer} {
            dict set touched $one 1
            dict set touched $two 1
            dict update coupling [lsort [list $one $two]] sum {
                set sum [expr {([info exists sum] ? $sum : 0.0) + $value}]
            }
        } elseif {$inner || $outer} {
            set net [expr {$inner ? $one : $two}]
            dict set touched $net 1
            dict set ground $net [expr {[dict get $ground $net] + $value}]
        }
    }
    foreach net $nets {
        if {![dict exists $touched $net]} {
            error "wiring: no capacitor of '$cell' touches $net"
        }
    }
    dict create ground $ground coupling $coupling
}
