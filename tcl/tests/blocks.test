# ----------------------------------------------------------------------------
# blocks.test   block-simulation arithmetic and search against known answers
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. flip.tcl]
source [file join $here .. blocks.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ----------------------------------------------------------------------------
# Output conductance
# ----------------------------------------------------------------------------
# 0.15 nS over +/- 0.35 V moves 1 uA by 52.5 pA each way

test blocks-conductance {0.15 nS from the currents at either end of the swing} -body {
    near [blocks::conductance 1.0000525e-6 0.9999475e-6 0.35] 0.15e-9 1e-15
} -result 1

test blocks-conductance-order {the currents swapped give the opposite sign} -body {
    near [blocks::conductance 0.9999475e-6 1.0000525e-6 0.35] -0.15e-9 1e-15
} -result 1

test blocks-conductance-swing {no swing fails} -body {
    blocks::conductance 1e-6 1e-6 0.0
} -returnCodes error -match glob -result {*swing*}

# ----------------------------------------------------------------------------
# Ramp capacitance
# ----------------------------------------------------------------------------
# 1 uA for 1400 ns over 0.35 V is 4 pF. With 1 nS and top 0.2 V above
# vref on average, 0.2 nA less flows and it is 3.9992 pF.

test blocks-ramp-charging {4 pF from a rising ramp} -body {
    near [blocks::ramp_capacitance 1e-6 0.0 1 {100 1500} {0.025 0.375} {0.725 1.075} 0.7] \
        4.0e-12 1e-18
} -result 1

test blocks-ramp-droop {the droop at top's mean rise is taken out} -body {
    near [blocks::ramp_capacitance 1e-6 1e-9 1 {100 1500} {0.025 0.375} {0.725 1.075} 0.7] \
        3.9992e-12 1e-18
} -result 1

test blocks-ramp-discharging {4 pF from a falling ramp} -body {
    near [blocks::ramp_capacitance 1e-6 0.0 -1 {100 1500} {-0.025 -0.375} {0.675 1.025} 0.7] \
        4.0e-12 1e-18
} -result 1

test blocks-ramp-wrong-way {a ramp that falls where it must rise fails} -body {
    blocks::ramp_capacitance 1e-6 0.0 1 {100 1500} {0.375 0.025} {0.725 1.075} 0.7
} -returnCodes error -match glob -result {*wrong way*}

test blocks-ramp-times {readings out of order fail} -body {
    blocks::ramp_capacitance 1e-6 0.0 1 {1500 100} {0.025 0.375} {0.725 1.075} 0.7
} -returnCodes error -match glob -result {*wrong way*}

# ----------------------------------------------------------------------------
# Swap charge
# ----------------------------------------------------------------------------
# 20/20 ns at 1 uA, C 4 pF, charging 4.04 pF, discharging 4.06 pF and a
# residue of -0.5 mV: 19.80198 - 20 + 2.03 fC. With 0.1 uS and 1000 ns
# intervals the droop takes 24.8 fC more.

test blocks-swap-charge {1.83198 fC from a 20/20 ns pair} -body {
    near [blocks::swap_charge 1e-6 0.0 4e-12 4.04e-12 4.06e-12 20 20 -0.5e-3] \
        1.831980e-15 1e-21
} -result 1

test blocks-swap-charge-sign {a residue of +0.5 mV gives 4.06 fC less} -body {
    near [blocks::swap_charge 1e-6 0.0 4e-12 4.04e-12 4.06e-12 20 20 0.5e-3] \
        -2.228020e-15 1e-21
} -result 1

test blocks-swap-charge-droop {droop of a 1000/1000 ns pair} -body {
    near [blocks::swap_charge 1e-6 1e-7 4e-12 4.04e-12 4.06e-12 1000 1000 -0.5e-3] \
        -32.68443e-15 1e-20
} -result 1

# ----------------------------------------------------------------------------
# Charge carried across the swap
# ----------------------------------------------------------------------------
# 1 uA for 1500 ns into 4 pF is 0.375 V, and 7.5 fC beyond the short
# pair's swap charge is 20 fF of it

test blocks-carried {20 fF from 10 fC against 2.5 fC} -body {
    near [blocks::carried 1e-6 4e-12 1500 10e-15 2.5e-15] 20e-15 1e-21
} -result 1

test blocks-carried-order {the two swap charges swapped give -20 fF} -body {
    near [blocks::carried 1e-6 4e-12 1500 2.5e-15 10e-15] -20e-15 1e-21
} -result 1

test blocks-carried-short {a short first interval cannot show it} -body {
    blocks::carried 1e-6 4e-12 20 10e-15 2.5e-15
} -returnCodes error -match glob -result {*too small*}

# ----------------------------------------------------------------------------
# Reset memory
# ----------------------------------------------------------------------------
# k = 1e-3 about -0.5 mV: +0.33 mV after +0.33 V and -0.34 mV after -0.34 V

test blocks-memory {k of 1e-3 and -0.5 mV after a residue of zero} -body {
    lassign [blocks::memory 0.33 -0.34 -0.17e-3 -0.84e-3] slope value
    list [near $slope 1e-3 1e-12] [near $value -0.5e-3 1e-12]
} -result {1 1}

test blocks-memory-negative {a negative k keeps its sign} -body {
    lassign [blocks::memory 0.33 -0.34 -0.83e-3 -0.16e-3] slope value
    list [near $slope -1e-3 1e-12] [near $value -0.5e-3 1e-12]
} -result {1 1}

test blocks-memory-order {the pairs before given in the wrong order fail} -body {
    blocks::memory -0.34 0.33 -0.84e-3 -0.17e-3
} -returnCodes error -match glob -result {*differ by only*}

# ----------------------------------------------------------------------------
# AC output
# ----------------------------------------------------------------------------

test blocks-admittance {real and imaginary parts} -body {
    blocks::admittance "ngspice 5 -> print i(vtop)\ni(vtop) = -2.24320e-04,-1.04534e-06\n" i(vtop)
} -result {-2.24320e-04 -1.04534e-06}

test blocks-admittance-missing {no vector printed} -body {
    blocks::admittance "Warning: vector i(vp) is not available\n" i(vp)
} -returnCodes error -match glob -result {*no complex value*}

test blocks-admittance-garbled {a part that is not a number} -body {
    blocks::admittance "i(vp) = 2.7e-10,5.8x-08\n" i(vp)
} -returnCodes error -match glob -result {*not a complex number*}

test blocks-admittance-twice {a vector printed twice} -body {
    blocks::admittance "i(vp) = 1,2\ni(vp) = 1,2\n" i(vp)
} -returnCodes error -match glob -result {*twice*}

# ----------------------------------------------------------------------------
# Offset search
# ----------------------------------------------------------------------------
# A comparator that decides 1 above its edge. Within window of the edge,
# and inside a bracket, it is balanced and raises its level; outside a
# bracket it has no decision.

proc comparator {edge window bracketed level} {
    if {abs($level - $edge) < $window} {
        if {$bracketed} {
            return -code error -errorcode [list BLOCKS BALANCED $level] "balanced"
        }
        error "no decision at $level"
    }
    expr {$level > $edge ? 1 : 0}
}

test blocks-search-positive {flip at +1.3 mV within 0.25 mV} -body {
    near [blocks::search {comparator 1.3e-3 0} 2e-3 24e-3 0.25e-3] 1.3e-3 0.25e-3
} -result 1

test blocks-search-negative {flip at -5.1 mV, found below 0} -body {
    set found [blocks::search {comparator -5.1e-3 0} 2e-3 24e-3 0.25e-3]
    list [near $found -5.1e-3 0.25e-3] [near $found 5.1e-3 1e-3]
} -result {1 0}

test blocks-search-balanced {a balanced trial inside a bracket is the flip} -body {
    near [blocks::search {comparator 1.1e-3 0.2e-3} 2e-3 24e-3 0.25e-3] 1.1e-3 0.2e-3
} -result 1

test blocks-search-undecided {no decision outside a bracket fails} -body {
    blocks::search {comparator 0.05e-3 0.2e-3} 2e-3 24e-3 0.25e-3
} -returnCodes error -match glob -result {no decision at 0.0}

test blocks-search-beyond {no flip within the widest level fails} -body {
    blocks::search {comparator 30e-3 0} 2e-3 24e-3 0.25e-3
} -returnCodes error -match glob -result {*no flip of the comparator*}

# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------

test blocks-schedule-pairs {700/700, 20/1500 and 20/20 ns, then 1500/20 and 20/20 ns} -body {
    set intervals {}
    foreach run $blocks::runs {
        set plan [blocks::schedule $run]
        set pairs {}
        foreach pair [dict get $plan pairs] {
            lappend pairs [format %.1f/%.1f \
                [expr {[dict get $pair swap] - [dict get $pair start]}] \
                [expr {[dict get $pair close] - [dict get $pair swap]}]]
        }
        lappend intervals $pairs
    }
    set intervals
} -result {{700.0/700.0 20.0/1500.0 20.0/20.0} {1500.0/20.0 20.0/20.0}}

# each transient ends in the window of trials that its search closes
test blocks-schedule-last-window {every transient ends with a 20/20 ns pair in hold} -body {
    set ends {}
    foreach run $blocks::runs {
        set last [lindex [dict get [blocks::schedule $run] pairs] end]
        lappend ends [dict exists $last hold]
    }
    set ends
} -result {1 1}

# rst falls a cycle before az at every release, so that the auto-zero
# stores what the plates carry
test blocks-schedule-release {az falls 20 ns after rst, arm with az} -body {
    set plan [blocks::schedule [concat {*}$blocks::runs]]
    set falls {}
    foreach name {rst az} {
        set times {}
        foreach {time level} [dict get $plan $name] {
            if {[info exists last] && $last == 1 && $level == 0} {
                lappend times $time
            }
            set last $level
        }
        unset last
        dict set falls $name $times
    }
    set gaps {}
    foreach rst [dict get $falls rst] az [dict get $falls az] {
        lappend gaps [format %.1f [expr {$az - $rst}]]
    }
    set gaps
} -result {20.0 20.0 20.0 20.0 20.0}

test blocks-schedule-hold {trials in the hold of each 20/20 ns pair, after its reading} -body {
    set holds {}
    foreach pair [dict get [blocks::schedule [concat {*}$blocks::runs]] pairs] {
        lappend holds [expr {[dict exists $pair hold]
            && [dict get $pair hold] > [dict get $pair read]
            && [dict get $pair read] > [dict get $pair close]}]
    }
    set holds
} -result {0 0 1 0 1}

cleanupTests
