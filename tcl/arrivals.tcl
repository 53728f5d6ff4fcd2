# ----------------------------------------------------------------------------
# arrivals.tcl   seeded exponential SPAD arrival times
# ----------------------------------------------------------------------------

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
