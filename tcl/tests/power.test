# ----------------------------------------------------------------------------
# power.test   processes, segments and block averages of the power bench
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. benches power.tcl]

proc microwatts {power} {
    lmap {name value} $power {list $name [format %.3f [expr {$value * 1e6}]]}
}

# ----------------------------------------------------------------------------
# Processes
# ----------------------------------------------------------------------------

test processes-default {one process when nothing is given} -body {
    power::processes {PATH /usr/bin}
} -result 1

test processes-given {the count that signoff sets} -body {
    power::processes {OMP_NUM_THREADS 2}
} -result 2

test processes-zero {a count of zero fails} -body {
    power::processes {OMP_NUM_THREADS 0}
} -returnCodes error -match glob -result {*is not a count}

test processes-garbled {a count that is no number fails} -body {
    power::processes {OMP_NUM_THREADS two}
} -returnCodes error -match glob -result {*OMP_NUM_THREADS='two'*}

# ----------------------------------------------------------------------------
# Segments
# ----------------------------------------------------------------------------

test segments-known {each arrival in its own segment, after the warm-up} -body {
    power::segments {100 900 2600 2700 5100} 2500.0 4 300.0
} -result {{400.0 1200.0} {400.0 500.0} 400.0 {}}

test segments-edge {an arrival on a boundary starts the later segment} -body {
    power::segments {2500} 2500.0 2 300.0
} -result {{} 300.0}

# ----------------------------------------------------------------------------
# Averages
# ----------------------------------------------------------------------------

set first  {vdd -1e-4 receiver 2e-5 bias 1e-5 core 3e-5 sequencer 4e-5 clock 1e-7}
set second {vdd -5e-5 receiver 1e-5 bias 1e-5 core 1e-5 sequencer 2e-5 clock 3e-7}

test average-known {segment means at 1.8 V, supply positive} -body {
    microwatts [power::average [list $first $second] 1.8]
} -result {{supply 135.000} {clock_source 0.200} {receiver 27.000} {bias 18.000} {core 36.000} {sequencer 54.000}}

test average-order {the same in either order of the segments} -body {
    expr {[microwatts [power::average [list $first $second] 1.8]] eq
          [microwatts [power::average [list $second $first] 1.8]]}
} -result 1

test average-short {blocks that miss a part of the supply fail} -body {
    power::average [list [dict replace $first core 2e-5] $second] 1.8
} -returnCodes error -match glob -result {power: the blocks draw * of the supply's *}

test average-sign {a supply current of the wrong sign fails} -body {
    power::average [list [dict replace $first vdd 1e-4] [dict replace $second vdd 5e-5]] 1.8
} -returnCodes error -match glob -result {power: the blocks draw *}

test average-missing {a segment without a block's current fails} -body {
    power::average [list [dict remove $first bias] $second] 1.8
} -returnCodes error -match glob -result {*bias*}

test average-none {no segment fails} -body {
    power::average {} 1.8
} -returnCodes error -result {power: no segment to average}

cleanupTests
