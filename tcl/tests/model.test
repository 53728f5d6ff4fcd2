# ----------------------------------------------------------------------------
# model.test   the real-number model in Icarus against known answers
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $here .. model.tcl]
source [file join $here .. bits.tcl]

set folder [makeDirectory model_runs]

# ideal plates: no parasitics, swap charge, droop, skew, offset or memory
set ideal [dict create current 1e-6 capacitance 4e-12 plate_p 0.0 plate_n 0.0 top 0.0 \
    swap_charge 0.0 conductance 0.0 skew 0.0 offset 0.0 memory 0.0]

proc with {args} {
    dict merge $::ideal $args
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ----------------------------------------------------------------------------
# Flip points
# ----------------------------------------------------------------------------

test model-flip-ideal {ideal plates flip at equal intervals} -body {
    near [model::flip $root $folder $ideal 200] 200.0 1e-6
} -result 1

# t2 = t1 C / (C + Cp + Ctop) = 200 x 4 / 4.04
test model-flip-gain {40 fF on P: flip at 198.02 ns} -body {
    near [model::flip $root $folder [with plate_p 40e-15] 200] 198.0198 1e-3
} -result 1

# Cn loads the second interval alone and does not move the flip
test model-flip-plate-n {Cn does not move the flip} -body {
    near [model::flip $root $folder [with plate_n 60e-15] 200] 200.0 1e-6
} -result 1

# -1 mV of offset at 1 uA into 4 pF is 4 ns, a shorter second interval
test model-flip-offset-negative {offset of -1 mV: flip 4 ns early} -body {
    near [model::flip $root $folder [with offset -1e-3] 200] 196.0 1e-3
} -result 1

test model-flip-offset-positive {offset of +1 mV: flip 4 ns late} -body {
    near [model::flip $root $folder [with offset 1e-3] 200] 204.0 1e-3
} -result 1

# 2 fC at 1 uA is 2 ns; the skew adds to the first interval
test model-flip-charge-skew {2 fC of swap charge and 1 ns of skew} -body {
    list [near [model::flip $root $folder [with swap_charge 2e-15] 200] 198.0 1e-3] \
         [near [model::flip $root $folder [with skew 1e-9] 200] 201.0 1e-3]
} -result {1 1}

# ----------------------------------------------------------------------------
# Bits
# ----------------------------------------------------------------------------

test model-bits-count {the generator gives the bits asked for} -body {
    string length [bits::parse [model::bits $root $folder $ideal 1000 1]]
} -result 1000

# an offset beyond any residue fixes every decision
test model-bits-ones {offset of -1 V: every bit is 1} -body {
    bits::ones_fraction [bits::parse [model::bits $root $folder [with offset -1.0] 200 1]]
} -result 1.0

test model-bits-zeros {offset of +1 V: every bit is 0} -body {
    bits::ones_fraction [bits::parse [model::bits $root $folder [with offset 1.0] 200 1]]
} -result 0.0

# 1.10 d / (2 tau) with d = 20 ns and tau = 500 ns gives 0.522
test model-bits-bias {20 ns of offset moves the ones fraction by 0.022} -body {
    set bits [bits::parse [model::bits $root $folder [with offset -5e-3] 100000 1]]
    near [bits::ones_fraction $bits] 0.522 0.005
} -result 1

test model-bits-seed {the same seed gives the same bits} -body {
    expr {[bits::parse [model::bits $root $folder $ideal 500 7]]
          eq [bits::parse [model::bits $root $folder $ideal 500 7]]}
} -result 1

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

test model-missing {a parameter missing} -body {
    model::plusargs [dict remove $ideal offset]
} -returnCodes error -match glob -result {*no value for offset*}

test model-garbled {a parameter that is not a number} -body {
    model::plusargs [with current 0.9u]
} -returnCodes error -match glob -result {*not a number*}

test model-count {too few bits asked for} -body {
    model::bits $root $folder $ideal 1 1
} -returnCodes error -match glob -result {*at least 2*}

removeDirectory model_runs
cleanupTests
