# ----------------------------------------------------------------------------
# offset.test   offset bracket and figures against known answers
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. offset.tcl]

proc near {value expected} {
    expr {abs($value - $expected) < 1e-9}
}

# a comparator that flips at a known second interval, counting its trials
proc flips_at {flip value} {
    incr ::calls
    expr {$value > $flip ? 1 : 0}
}

# ----------------------------------------------------------------------------
# Bracket
# ----------------------------------------------------------------------------

test offset-bracket-up {flip above equal intervals} -setup {
    set ::calls 0
} -body {
    list [offset::bracket {flips_at 203.3} 200.0 8.0 104.0 296.0] $::calls
} -result {{200.0 208.0} 2}

test offset-bracket-down {flip two steps below equal intervals} -setup {
    set ::calls 0
} -body {
    list [offset::bracket {flips_at 185.0} 200.0 8.0 104.0 296.0] $::calls
} -result {{184.0 192.0} 3}

test offset-bracket-clamped {the last step stops at the shortest interval} -body {
    offset::bracket {flips_at 10.0} 20.0 8.0 8.0 116.0
} -result {8.0 12.0}

test offset-bracket-none {no flip within the bounds fails} -body {
    offset::bracket {flips_at 400.0} 200.0 8.0 104.0 296.0
} -returnCodes error -result {offset: no flip between 104.0 and 296.0}

test offset-bracket-outside {a centre outside the bounds fails} -body {
    offset::bracket {flips_at 200.0} 300.0 8.0 104.0 296.0
} -returnCodes error -match glob -result {offset: bad bracket*}

test offset-bracket-garbled {a decision that is not a bit fails} -body {
    offset::bracket {expr 2 +} 200.0 8.0 104.0 296.0
} -returnCodes error -match glob -result {offset: decision at 200.0 is '*', not 0 or 1}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# Residue slope 0.2 mV/ns and preamp gain 14 about a flip at 203 ns, with
# 10 mV stored: the stored output is 0.01 / 14 / 0.2e-3 = 3.5714 ns of the
# flip, so the offset before auto-zero is 3 - 3.5714 ns.

proc trial_at {second} {
    set residue [expr {0.2e-3 * ($second - 203.0)}]
    dict create residue $residue preamp [expr {14.0 * $residue + 0.05}] stored 0.01
}

test offset-figures-known {slope, gain and both offsets} -body {
    set trials [dict create 208.0 [trial_at 208.0] 200.0 [trial_at 200.0] 204.0 [trial_at 204.0]]
    set figures [offset::figures $trials 200.0 203.0]
    list [near [dict get $figures slope] 0.2e-3] [near [dict get $figures gain] 14.0] \
        [near [dict get $figures after] 3.0] \
        [near [dict get $figures before] [expr {3.0 - 0.01 / 14.0 / 0.2e-3}]]
} -result {1 1 1 1}

test offset-figures-sign {a negative stored output raises the offset before} -body {
    set low  [dict replace [trial_at 196.0] stored -0.01]
    set high [dict replace [trial_at 212.0] stored -0.01]
    set figures [offset::figures [dict create 196.0 $low 212.0 $high] 200.0 197.5]
    near [dict get $figures before] [expr {-2.5 + 0.01 / 14.0 / 0.2e-3}]
} -result 1

test offset-figures-one {one trial gives no slope} -body {
    offset::figures [dict create 200.0 [trial_at 200.0]] 200.0 203.0
} -returnCodes error -match glob -result {offset: 1 trial*}

test offset-figures-slope {a falling residue fails} -body {
    set trials [dict create 200.0 [trial_at 208.0] 208.0 [trial_at 200.0]]
    offset::figures $trials 200.0 203.0
} -returnCodes error -match glob -result {offset: residue slope*not positive}

test offset-figures-missing {a trial without its preamp output fails} -body {
    set trials [dict create 200.0 [dict remove [trial_at 200.0] preamp] 208.0 [trial_at 208.0]]
    offset::figures $trials 200.0 203.0
} -returnCodes error -result {offset: a trial has no number for preamp}

# ----------------------------------------------------------------------------
# Prediction of another phase
# ----------------------------------------------------------------------------
# Preamp output 2.8 mV/ns about 19.4 mV at a flip of 203.25 ns. The early
# output is 6 mV lower at 2.8 mV/ns, so its flip lies 6 / 2.8 = 2.142857 ns
# later, or at 2 mV/ns and 6.4 mV lower, 3.2 ns later.

proc phased {seconds offset slope} {
    set trials {}
    foreach second $seconds {
        set preamp [expr {19.4e-3 + 2.8e-3 * ($second - 203.25)}]
        dict set trials $second [dict create bit [expr {$second > 203.25 ? 1 : 0}] \
            preamp $preamp preamp_early [expr {19.4e-3 - $offset + $slope * ($second - 203.25)}]]
    }
    return $trials
}

test offset-predict-parallel {an offset at the same slope} -body {
    set trials [phased {200.0 208.0 204.0 202.0 203.0 203.5} 6e-3 2.8e-3]
    near [offset::predict $trials 203.25 preamp_early] [expr {203.25 + 6.0 / 2.8}]
} -result 1

test offset-predict-slope {an offset at a slope of its own} -body {
    set trials [phased {200.0 208.0 204.0 202.0 203.0 203.5} 6.4e-3 2.0e-3]
    near [offset::predict $trials 203.25 preamp_early] 206.45
} -result 1

test offset-predict-missing {a trial without the other phase's output fails} -body {
    set trials [phased {200.0 208.0 203.0 203.5} 6e-3 2.8e-3]
    dict unset trials 208.0 preamp_early
    offset::predict $trials 203.25 preamp_early
} -returnCodes error -result {offset: the trial at 208.0 ns has no number for preamp_early}

test offset-predict-one-side {no trial below the flip fails} -body {
    offset::predict [phased {204.0 208.0} 6e-3 2.8e-3] 203.25 preamp_early
} -returnCodes error -result {offset: no trials either side of the flip at 203.25 ns}

test offset-predict-falling {a falling output fails} -body {
    offset::predict [phased {200.0 203.0 203.5 208.0} 6e-3 -1e-3] 203.25 preamp_early
} -returnCodes error -match glob -result {offset: the slope of preamp_early*not positive}

# ----------------------------------------------------------------------------
# Worse of two phases
# ----------------------------------------------------------------------------

test offset-worse-second {the second is larger in magnitude} -body {
    offset::worse 2.0 -3.0
} -result -3.0

test offset-worse-first {the first is larger in magnitude} -body {
    offset::worse -3.0 2.0
} -result -3.0

test offset-worse-tie {a tie keeps the first} -body {
    offset::worse 3.0 -3.0
} -result 3.0

test offset-worse-garbled {a figure that is not a number fails} -body {
    offset::worse 3.0 nan?
} -returnCodes error -result {offset: 'nan?' is not a number}

cleanupTests
