# ----------------------------------------------------------------------------
# offset.tcl   flip-point bracket and offset figures
# ----------------------------------------------------------------------------

namespace eval ::offset {
    namespace export bracket figures predict worse
}

# ----------------------------------------------------------------------------
# Bracket
# ----------------------------------------------------------------------------
# Steps outward from centre until decide changes, and returns the last two
# values as {low high}. decide is a command prefix called with one value
# that returns 0 or 1, and turns from 0 to 1 as the value rises.

proc ::offset::bracket {decide centre step lowest highest} {
    if {!($step > 0) || !($lowest <= $centre && $centre <= $highest)} {
        error "offset: bad bracket at $centre by $step within $lowest to $highest"
    }
    set level $centre
    set start [Decide $decide $level]
    set direction [expr {$start ? -1 : 1}]
    while {1} {
        set next [expr {$level + $direction * $step}]
        set next [expr {min(max($next, $lowest), $highest)}]
        if {$next == $level} {
            error "offset: no flip between $lowest and $highest"
        }
        if {[Decide $decide $next] != $start} {
            break
        }
        set level $next
    }
    list [expr {min($level, $next)}] [expr {max($level, $next)}]
}

proc ::offset::Decide {decide value} {
    set bit [uplevel #0 [linsert $decide end $value]]
    if {$bit ne "0" && $bit ne "1"} {
        error "offset: decision at $value is '$bit', not 0 or 1"
    }
    return $bit
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# trials maps each second interval (ns) to the residue and the preamp
# output at fire (V) and the preamp output stored by the auto-zero (V).
# The two trials farthest apart give the residue slope and the preamp
# gain. The auto-zero removed the stored output, referred to the plates
# and then to time, so the offset before it is the flip less that.

proc ::offset::figures {trials first flip} {
    if {[dict size $trials] < 2} {
        error "offset: [dict size $trials] trial, two are needed for the slope"
    }
    set seconds [lsort -real [dict keys $trials]]
    set low  [dict get $trials [lindex $seconds 0]]
    set high [dict get $trials [lindex $seconds end]]
    foreach entry [list $low $high] {
        foreach key {residue preamp stored} {
            if {![dict exists $entry $key] || ![string is double -strict [dict get $entry $key]]} {
                error "offset: a trial has no number for $key"
            }
        }
    }
    set span    [expr {[lindex $seconds end] - [lindex $seconds 0]}]
    set rise    [expr {[dict get $high residue] - [dict get $low residue]}]
    set slope   [expr {$rise / $span}]
    set gain    [expr {$rise == 0 ? 0.0 : ([dict get $high preamp] - [dict get $low preamp]) / $rise}]
    if {!($slope > 0) || !($gain > 0)} {
        error "offset: residue slope $slope V/ns or preamp gain $gain is not positive"
    }
    set stored [dict get $low stored]
    set after  [expr {$flip - $first}]
    dict create after $after \
        before [expr {$after - $stored / $gain / $slope}] \
        slope $slope gain $gain stored $stored
}

# ----------------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------------
# trials holds, beside each trial's preamp output at its own fire (V),
# another phase's preamp output at that phase's fire in key. Both are
# taken as linear in the second interval. The latch threshold is the
# first output at flip, from the two trials about it. The other phase's
# flip is predicted where its output reaches that threshold, at its own
# slope over the two trials farthest apart.

proc ::offset::predict {trials flip key} {
    if {[dict size $trials] < 2} {
        error "offset: [dict size $trials] trial, two are needed for a prediction"
    }
    set seconds [lsort -real [dict keys $trials]]
    foreach second $seconds {
        foreach name [list bit preamp $key] {
            if {![dict exists $trials $second $name]
                    || ![string is double -strict [dict get $trials $second $name]]} {
                error "offset: the trial at $second ns has no number for $name"
            }
        }
    }
    set below {}
    set above {}
    foreach second $seconds {
        if {$second < $flip && ![dict get $trials $second bit]} {
            set below $second
        }
        if {$second > $flip && [dict get $trials $second bit] && $above eq {}} {
            set above $second
        }
    }
    if {$below eq {} || $above eq {}} {
        error "offset: no trials either side of the flip at $flip ns"
    }

    set share     [expr {($flip - $below) / ($above - $below)}]
    set threshold [Between $trials $below $above $share preamp]
    set other     [Between $trials $below $above $share $key]
    set low       [lindex $seconds 0]
    set high      [lindex $seconds end]
    set slope     [expr {([dict get $trials $high $key] - [dict get $trials $low $key]) / ($high - $low)}]
    if {!($slope > 0)} {
        error "offset: the slope of $key, $slope V/ns, is not positive"
    }
    expr {$flip + ($threshold - $other) / $slope}
}

proc ::offset::Between {trials below above share key} {
    set start [dict get $trials $below $key]
    expr {$start + $share * ([dict get $trials $above $key] - $start)}
}

# The value of larger magnitude, the first on a tie
proc ::offset::worse {first second} {
    foreach value [list $first $second] {
        if {![string is double -strict $value]} {
            error "offset: '$value' is not a number"
        }
    }
    expr {abs($second) > abs($first) ? $second : $first}
}
