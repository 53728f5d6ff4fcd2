# ----------------------------------------------------------------------------
# flip.test   flip-point search against known answers
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. flip.tcl]

# synthetic comparator with a flip at edge
proc threshold {edge value} {
    expr {$value > $edge ? 1 : 0}
}

proc counted {counter edge value} {
    upvar #0 $counter calls
    incr calls
    expr {$value > $edge ? 1 : 0}
}

# ----------------------------------------------------------------------------
# Known flip points
# ----------------------------------------------------------------------------

test flip-positive {flip at +3.7 found within resolution} -body {
    set found [flip::search {threshold 3.7} -20 20 0.1]
    expr {abs($found - 3.7) <= 0.1}
} -result 1

test flip-negative {flip at -3.7 found within resolution} -body {
    set found [flip::search {threshold -3.7} -20 20 0.1]
    expr {abs($found + 3.7) <= 0.1}
} -result 1

test flip-tight {flip at 2.5 tells a factor of 2 and a sign} -body {
    set found [flip::search {threshold 2.5} -10 10 0.05]
    list [expr {abs($found - 2.5) <= 0.05}] \
         [expr {abs($found - 5.0) > 1.0}] \
         [expr {abs($found - 1.25) > 1.0}] \
         [expr {abs($found + 2.5) > 1.0}]
} -result {1 1 1 1}

test flip-near-end {flip close to the low end} -body {
    set found [flip::search {threshold -9.97} -10 10 0.02]
    expr {abs($found + 9.97) <= 0.02}
} -result 1

test flip-steps {bisection takes the expected number of decisions} -body {
    set ::calls 0
    flip::search {counted ::calls 1.0} -8 8 0.125
    set ::calls
} -result 9

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

test flip-no-bracket {no flip inside the range} -body {
    flip::search {threshold 30} -10 10 0.1
} -returnCodes error -match glob -result {flip: no flip*}

test flip-inverted {a comparator of the wrong sense} -body {
    flip::search {apply {{value} {expr {$value < 1 ? 1 : 0}}}} -10 10 0.1
} -returnCodes error -match glob -result {flip: no flip*}

test flip-garbled {a decision that is not 0 or 1} -body {
    flip::search {apply {{value} {return maybe}}} -10 10 0.1
} -returnCodes error -match glob -result {flip: decision at*}

test flip-bad-range {empty range} -body {
    flip::search {threshold 0} 5 5 0.1
} -returnCodes error -match glob -result {flip: bad range*}

cleanupTests
