# ----------------------------------------------------------------------------
# bits.tcl   raw bit statistics: ones fraction and lag-1 correlation
# ----------------------------------------------------------------------------

namespace eval ::bits {
    namespace export parse counts ones_fraction lag1 lag1_floor discarded
}

# ----------------------------------------------------------------------------
# Generator output
# ----------------------------------------------------------------------------
# The bits come on "bits 0110..." lines and their number on one "count N"
# line. Other lines are ignored. Missing bits, a missing or second count,
# a count that differs from the bits read and any other character in a
# bits line are errors.

proc ::bits::parse {text} {
    set bits {}
    set count {}
    foreach line [split $text \n] {
        if {[regexp {^bits\s+(\S*)\s*$} $line -> chunk]} {
            if {![regexp {^[01]+$} $chunk]} {
                error "bits: garbled line '[string range $line 0 40]'"
            }
            append bits $chunk
        } elseif {[regexp {^bits\M} $line]} {
            error "bits: garbled line '[string range $line 0 40]'"
        } elseif {[regexp {^count\M\s*(.*)$} $line -> value]} {
            if {$count ne {}} {
                error "bits: count given twice"
            }
            if {![regexp {^[0-9]+$} [string trim $value]]} {
                error "bits: count '$value' is not a whole number"
            }
            set count [string trim $value]
        }
    }
    if {$count eq {}} {
        error "bits: no count line"
    }
    if {[string length $bits] == 0} {
        error "bits: no bits"
    }
    if {[string length $bits] != $count} {
        error "bits: [string length $bits] bits read against a count of $count"
    }
    return $bits
}

# The generator's "pairs N" and "dropped N" lines, each exactly once
proc ::bits::counts {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(pairs|dropped)\M\s*(.*)$} $line -> name value]} {
            if {[dict exists $found $name]} {
                error "bits: $name given twice"
            }
            if {![regexp {^[0-9]+$} [string trim $value]]} {
                error "bits: $name '$value' is not a whole number"
            }
            dict set found $name [string trim $value]
        }
    }
    foreach name {pairs dropped} {
        if {![dict exists $found $name]} {
            error "bits: no $name line"
        }
    }
    if {[dict get $found dropped] >= [dict get $found pairs]} {
        error "bits: [dict get $found dropped] of [dict get $found pairs] pairs dropped"
    }
    return $found
}

# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

proc ::bits::Check {bits shortest} {
    if {![regexp {^[01]*$} $bits]} {
        error "bits: the sequence holds characters other than 0 and 1"
    }
    if {[string length $bits] < $shortest} {
        error "bits: $shortest bits needed, [string length $bits] given"
    }
}

proc ::bits::Ones {bits} {
    expr {[string length $bits] - [string length [string map {1 {}} $bits]]}
}

proc ::bits::ones_fraction {bits} {
    Check $bits 1
    return [expr {double([Ones $bits]) / [string length $bits]}]
}

# Sum over neighbours of (x(i) - m)(x(i+1) - m), over the sum of
# (x(i) - m)^2, with m the ones fraction. A constant sequence has no
# variance, so its correlation is an error. Each run of ones holds one
# neighbouring pair of ones fewer than its length.
proc ::bits::lag1 {bits} {
    Check $bits 2
    set count [string length $bits]
    set ones  [Ones $bits]
    if {$ones == 0 || $ones == $count} {
        error "bits: a constant sequence has no lag-1 correlation"
    }
    set pairs  [expr {$ones - [regexp -all {1+} $bits]}]
    set first  [string index $bits 0]
    set last   [string index $bits end]
    set mean   [expr {double($ones) / $count}]
    set leading  [expr {$ones - $last}]
    set trailing [expr {$ones - $first}]
    set covariance [expr {$pairs - $mean * ($leading + $trailing)
                          + ($count - 1) * $mean * $mean}]
    set variance   [expr {$count * $mean * (1.0 - $mean)}]
    return [expr {$covariance / $variance}]
}

# Sampling floor of the lag-1 correlation for count independent bits, one
# standard deviation
proc ::bits::lag1_floor {count} {
    if {!([string is integer -strict $count] && $count >= 2)} {
        error "bits: no lag-1 floor for '$count' bits"
    }
    return [expr {1.0 / sqrt($count)}]
}

# Fraction of pairs discarded for exponential intervals of the given mean
# when either interval passes longest: 1 - (1 - q)^2 with q = exp(-T/tau)
proc ::bits::discarded {mean longest} {
    if {!($mean > 0 && $longest > 0)} {
        error "bits: mean $mean and longest $longest must be positive"
    }
    set beyond [expr {exp(-double($longest) / $mean)}]
    return [expr {2.0 * $beyond - $beyond * $beyond}]
}
