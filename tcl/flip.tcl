# ----------------------------------------------------------------------------
# flip.tcl   flip-point search by bisection
# ----------------------------------------------------------------------------

namespace eval ::flip {
    namespace export search
}

# Finds the value where decide turns from 0 to 1 within resolution.
# decide is a command prefix called with one value that returns 0 or 1.
# Both ends are tried first, and must bracket a single flip.
proc ::flip::search {decide low high resolution} {
    if {!($low < $high) || !($resolution > 0)} {
        error "flip: bad range $low to $high or resolution $resolution"
    }
    set bottom [Decide $decide $low]
    set top    [Decide $decide $high]
    if {$bottom != 0 || $top != 1} {
        error "flip: no flip from 0 to 1 between $low ($bottom) and $high ($top)"
    }
    while {$high - $low > $resolution} {
        set middle [expr {($low + $high) / 2.0}]
        if {[Decide $decide $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

proc ::flip::Decide {decide value} {
    set bit [uplevel #0 [linsert $decide end $value]]
    if {$bit ne "0" && $bit ne "1"} {
        error "flip: decision at $value is '$bit', not 0 or 1"
    }
    return $bit
}
