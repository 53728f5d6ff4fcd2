# ----------------------------------------------------------------------------
# model.test   the real-number model against known answers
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
    carried 0.0 swap_charge 0.0 conductance 0.0 skew 0.0 offset 0.0 memory 0.0]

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

# top charges with P and is parked in the swap: 200 x 4 / 4.04
test model-flip-top {40 fF on top: flip at 198.02 ns} -body {
    near [model::flip $root $folder [with top 40e-15] 200] 198.0198 1e-3
} -result 1

# 40 fF of top's charge crossing the swap leaves (C - 40 fF) V1:
# 200 x 3.96 / 4
test model-flip-carried {40 fF carried across the swap: flip at 198.0 ns} -body {
    list [near [model::flip $root $folder [with carried 40e-15] 200] 198.0 1e-3] \
         [near [model::flip $root $folder [with carried 40e-15] 1450] 1435.5 1e-3]
} -result {1 1}

# 0.1 uS takes 1 ns off the flip at 200 ns (worked numerically from the
# droop charge)
test model-flip-droop {output conductance of 0.1 uS: flip at 199.000 ns} -body {
    near [model::flip $root $folder [with conductance 1e-7] 200] 199.0000 1e-3
} -result 1

# k = 0.01 of a previous residue of +0.1 V acts as +1 mV of offset
test model-flip-memory {memory of 0.01 after +0.1 V: flip 4 ns late} -body {
    list [near [model::flip $root $folder [with memory 0.01] 200 0.1] 204.0 1e-3] \
         [near [model::flip $root $folder [with memory 0.01] 200 -0.1] 196.0 1e-3] \
         [near [model::flip $root $folder [with memory 0.01] 200] 200.0 1e-6]
} -result {1 1 1}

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

# A positive k carries the sign of one residue into the next decision
test model-bits-memory {memory of +0.5 and -0.5 V/V: lag-1 of either sign} -body {
    set positive [bits::lag1 [bits::parse [model::bits $root $folder [with memory 0.5] 20000 1]]]
    set negative [bits::lag1 [bits::parse [model::bits $root $folder [with memory -0.5] 20000 1]]]
    list [expr {$positive > 0.1}] [expr {$negative < -0.1}]
} -result {1 1}

test model-bits-dropped {pairs dropped as 2 q - q^2, not q} -body {
    set counted [bits::counts [model::bits $root $folder $ideal 200000 3]]
    set fraction [expr {double([dict get $counted dropped]) / [dict get $counted pairs]}]
    list [expr {abs($fraction - [bits::discarded 500.0 1520.0]) < 0.002}] \
         [expr {abs($fraction - 0.0478) > 0.02}]
} -result {1 1}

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

test model-previous-garbled {a previous residue that is not a number} -body {
    model::flip $root $folder $ideal 200 0.1V
} -returnCodes error -match glob -result {*not a number*}

test model-count {too few bits asked for} -body {
    model::bits $root $folder $ideal 1 1
} -returnCodes error -match glob -result {*at least 2*}

# ----------------------------------------------------------------------------
# Built model
# ----------------------------------------------------------------------------

proc copy_project {name} {
    set copy [makeDirectory $name]
    file mkdir [file join $copy build model] [file join $copy model]
    foreach source {ticora_pkg.sv ticora_bits.sv} {
        file copy [file join $::root model $source] [file join $copy model]
    }
    foreach built {ticora_bits ticora_bits.md5} {
        file copy [file join $::root build model $built] [file join $copy build model]
    }
    return $copy
}

test model-image-copy {a copy of the project and its build runs the model} -body {
    set copy [copy_project model_copy]
    file tail [model::Image $copy]
} -cleanup {
    removeDirectory model_copy
} -result ticora_bits

test model-image-stale {a model source changed after the build} -body {
    set copy [copy_project model_stale]
    set channel [open [file join $copy model ticora_pkg.sv] a]
    puts $channel "// changed"
    close $channel
    model::Image $copy
} -cleanup {
    removeDirectory model_stale
} -returnCodes error -match glob -result {*built from another model/ticora_pkg.sv*}

test model-image-missing {no built model} -body {
    set copy [copy_project model_missing]
    file delete [file join $copy build model ticora_bits.md5]
    model::Image $copy
} -cleanup {
    removeDirectory model_missing
} -returnCodes error -match glob -result {*missing; run make model*}

removeDirectory model_runs
cleanupTests
