# ----------------------------------------------------------------------------
# power.test   segments, edges, loads and block averages of the power bench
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
# Waveforms and edges
# ----------------------------------------------------------------------------

test waves-known {columns by vector name, time in ns} -body {
    power::waves " time            v(a)            v(b)\n 0.0e+00  0.0  1.8\n 1.0e-09  1.8  0.0\n"
} -result {time {0.0 1.0} a {0.0 1.8} b {1.8 0.0}}

test waves-header {a file without its vector names fails} -body {
    power::waves " 0.0e+00  0.0  1.8\n"
} -returnCodes error -match glob -result {power: a waveform file begins with*}

test edges-ramps {a rise and a fall from their 10% and 90% crossings} -body {
    lassign [power::edges {0 1 2 3 4 5 6} {0 0 0.9 1.8 1.8 0.9 0} 1.8] initial edges
    list $initial [lmap edge $edges {lmap value $edge {format %.3f $value}}]
} -result {0 {{1.000 3.000 1.000} {4.000 6.000 0.000}}}

test edges-high {a signal held high has no edge} -body {
    power::edges {0 1 2} {1.7 1.8 1.8} 1.8
} -result {1 {}}

test edges-runt {a pulse that never reaches 90% still makes two edges} -body {
    lassign [power::edges {0 1 2 3 4} {0 1.0 0 0 0} 1.8] initial edges
    list $initial [lmap edge $edges {lindex $edge 2}]
} -result {0 {1 0}}

test edges-short {one sample fails} -body {
    power::edges {0} {0} 1.8
} -returnCodes error -result {power: 1 times against 1 values}

test pwl-known {points in ns from the level before the first edge} -body {
    power::pwl 0 {{1.0 3.0 1} {4.0 6.0 0}} 1.8
} -result {0 0 1.0000n 0 3.0000n 1.8 4.0000n 1.8 6.0000n 0}

test pwl-overlap {an edge that starts early waits for the one ahead} -body {
    power::pwl 1 {{1 3 0} {2.5 4 1}} 1.8
} -result {0 1.8 1.0000n 1.8 3.0000n 0 3.0001n 0 4.0000n 1.8}

test pwl-none {no edge holds the level} -body {
    power::pwl 1 {} 1.8
} -result {0 1.8}

test shift-known {largest shift between the middles of the edges} -body {
    power::shift arm {0 {{1 3 1} {10 12 0}}} {0 {{1.5 3.5 1} {9.8 11.6 0}}}
} -result 0.5

test shift-count {an edge more in one run fails} -body {
    power::shift fire {0 {{1 3 1}}} {0 {{1 3 1} {10 12 0}}}
} -returnCodes error -result {power: fire starts at 0 with 1 edges in one run and at 0 with 2 in the other}

test shift-level {another starting level fails} -body {
    power::shift rst {0 {}} {1 {}}
} -returnCodes error -match glob -result {power: rst starts at 0 with 0 edges*}

# ----------------------------------------------------------------------------
# Input capacitance
# ----------------------------------------------------------------------------

set loads {.subckt top a b
c1 a 0 2f
c2 a b 1e-15
x1 d a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5
x2 a b leaf
.ends
.subckt leaf p q
x1 0 p 0 0 sky130_fd_pr__pfet_01v8
+ w=2 l=0.15 m=2
.ends
.subckt leaf p q
c1 p 0 1
.ends
.subckt odd a
x1 a 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends}

test load-known {capacitors whole, gates by area and width, through subcircuits} -body {
    format %.2f [expr {[power::input_load $loads top a] * 1e15}]
} -result 11.35

test load-first {the first definition of a subcircuit holds} -body {
    format %.2f [expr {[power::input_load $loads leaf p] * 1e15}]
} -result 5.00

test load-none {a net that reaches no capacitance} -body {
    power::input_load $loads top d
} -result 0.0

test load-unknown {an instance of no known kind fails} -body {
    power::input_load $loads odd a
} -returnCodes error -match glob -result {power: x1 on a is a sky130_fd_pr__cap_mim_m3_1*}

test load-missing {a subcircuit that is not there fails} -body {
    power::input_load $loads core arm
} -returnCodes error -result {power: no subcircuit core}

test load-number {a value that is no number fails} -body {
    power::input_load ".subckt top a\nc1 a 0 {value}\n.ends" top a
} -returnCodes error -result {power: '{value}' is not a number}

# ----------------------------------------------------------------------------
# Averages
# ----------------------------------------------------------------------------

set first  {vdd -6.01e-5 stand_in 1e-7 receiver 2e-5 bias 1e-5 core 3e-5 sequencer 4e-5 clock 1e-7}
set second {vdd -3.01e-5 stand_in 1e-7 receiver 1e-5 bias 1e-5 core 1e-5 sequencer 2e-5 clock 3e-7}

test average-known {segment means at 1.8 V, the stand-in left out of the supply} -body {
    microwatts [power::average [list $first $second] 1.8]
} -result {{supply 135.000} {clock_source 0.200} {receiver 27.000} {bias 18.000} {core 36.000} {sequencer 54.000}}

test average-order {the same in either order of the segments} -body {
    expr {[microwatts [power::average [list $first $second] 1.8]] eq
          [microwatts [power::average [list $second $first] 1.8]]}
} -result 1

test average-short {analog branches that miss a part of the supply fail} -body {
    power::average [list [dict replace $first core 2e-5] $second] 1.8
} -returnCodes error -match glob -result {power: the analog run's branches draw * of the supply's *}

test average-stand-in {the stand-in buffers count in the analog run's check} -body {
    power::average [list [dict replace $first stand_in 0.0] $second] 1.8
} -returnCodes error -match glob -result {power: the analog run's branches draw 60.000 uA of the supply's 60.100 uA}

test average-sign {a supply current of the wrong sign fails} -body {
    power::average [list [dict replace $first vdd 6.01e-5] $second] 1.8
} -returnCodes error -match glob -result {power: the analog run's branches draw *}

test average-missing {a segment without a block's current fails} -body {
    power::average [list [dict remove $first bias] $second] 1.8
} -returnCodes error -match glob -result {*bias*}

test average-none {no segment fails} -body {
    power::average {} 1.8
} -returnCodes error -result {power: no segment to average}

cleanupTests
