# ----------------------------------------------------------------------------
# wiring.test   comparator node capacitances against hand sums
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. plates.tcl]
source [file join $here .. wiring.tcl]

proc case {name} {
    set channel [open [file join $::here .. .. tests cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc near {value expected} {
    expr {abs($value - $expected) < 1e-21}
}

set nets {xcomparator_outp xcomparator_outn xcomparator_xlatch_latchp}

# ----------------------------------------------------------------------------
# Known sums
# ----------------------------------------------------------------------------
# outp sees 8 + 1 fF outside the set, outn 6 fF and latchp 4 fF; the
# couplings inside it are 3 fF (outn to outp) and 2 fF (outp to latchp).

test wiring-ground {each net to the nets outside the set} -body {
    set ground [dict get [wiring::read [case wiring_small.spice] $nets] ground]
    list [near [dict get $ground xcomparator_outp] 9e-15] \
        [near [dict get $ground xcomparator_outn] 6e-15] \
        [near [dict get $ground xcomparator_xlatch_latchp] 4e-15]
} -result {1 1 1}

test wiring-coupling {pairs inside the set, each once} -body {
    set coupling [dict get [wiring::read [case wiring_small.spice] $nets] coupling]
    list [dict size $coupling] \
        [near [dict get $coupling {xcomparator_outn xcomparator_outp}] 3e-15] \
        [near [dict get $coupling {xcomparator_outp xcomparator_xlatch_latchp}] 2e-15]
} -result {2 1 1}

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

test wiring-renamed {a net that no capacitor touches} -body {
    wiring::read [case wiring_small.spice] {xcomparator_outp xcomparator_common}
} -returnCodes error -result {wiring: no capacitor of 'core' touches xcomparator_common}

test wiring-no-cell {a netlist without the core} -body {
    wiring::read "* empty\n.subckt other a b\n.ends other\n" $nets
} -returnCodes error -result {wiring: no subcircuit 'core' in the netlist}

test wiring-garbled {a capacitor value that is not a number} -body {
    wiring::read ".subckt core a b\nCw1 xcomparator_outp vss many\n.ends core\n" {xcomparator_outp}
} -returnCodes error -match glob -result {plates: 'many' is not a capacitance}

test wiring-cut {a capacitor line cut short} -body {
    wiring::read ".subckt core a b\nCw1 xcomparator_outp vss\n.ends core\n" {xcomparator_outp}
} -returnCodes error -match glob -result {wiring: capacitor line*cut short}

cleanupTests
