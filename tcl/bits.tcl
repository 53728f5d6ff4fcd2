# ----------------------------------------------------------------------------
# bits.tcl   raw bit statistics: ones fraction and lag-1 correlation
# ----------------------------------------------------------------------------

namespace eval ::bits {
    namespace export parse ones_fraction lag1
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
