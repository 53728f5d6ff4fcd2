# ----------------------------------------------------------------------------
# agreement.test   flip-point error against known answers
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. agreement.tcl]

proc near {value expected} {
    expr {abs($value - $expected) < 1e-9}
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

test agreement-model-late {model flips 2.5 ns after the transistors} -body {
    near [agreement::flip_error 197.5 195.0] 2.5
} -result 1

test agreement-model-early {model flips 2.5 ns before the transistors} -body {
    near [agreement::flip_error 195.0 197.5] 2.5
} -result 1

test agreement-equal {equal flip points} -body {
    agreement::flip_error 200.0 200.0
} -result 0.0

test agreement-after {after_ns read from the offset search's figures} -body {
    agreement::after "after_ns = -5.438\nbefore_ns = -7.006\nslope_mv_per_ns = 0.22757\n"
} -result -5.438

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

test agreement-named {a figure of another name, unequal values} -body {
    list [agreement::after "after_ns = 3.25\nafter_mean_ns = 1.75\n" after_mean_ns] \
        [agreement::after "after_mean_ns = -4.5\nafter_ns = 2.0\n" after_mean_ns]
} -result {1.75 -4.5}

test agreement-named-missing {an output without the named figure} -body {
    agreement::after "after_ns = 3.25\nafter_late_ns = 1.75\n" after_mean_ns
} -returnCodes error -result {agreement: no after_mean_ns in the offset search's output}

test agreement-missing {offset output without after_ns} -body {
    agreement::after "before_ns = -7.006\ntrials = 9\n"
} -returnCodes error -match glob -result {*no after_ns*}

test agreement-garbled {after_ns that is not a number} -body {
    agreement::after "after_ns = -5.4x38\n"
} -returnCodes error -match glob -result {*not a number*}

test agreement-twice {after_ns printed twice} -body {
    agreement::after "after_ns = -5.438\nafter_ns = -5.438\n"
} -returnCodes error -match glob -result {*twice*}

test agreement-empty-model {no model flip point} -body {
    agreement::flip_error {} 195.0
} -returnCodes error -match glob -result {*model flip point*}

cleanupTests
