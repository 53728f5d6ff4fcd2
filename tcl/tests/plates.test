# ----------------------------------------------------------------------------
# plates.test   plate capacitances from a netlist summed by hand
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here .. .. tests cases]
source [file join $here .. plates.tcl]

proc case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc femto {sums key} {
    format %.3f [expr {[dict get $sums $key] * 1e15}]
}

# ----------------------------------------------------------------------------
# Known sums
# ----------------------------------------------------------------------------
# p: 10 + 2.5 fF, n: 50 fF, top: 8 fF, between the plates 20 fF, p to top
# 1 fF, n to top 2 fF. The other cells' capacitors stay out.

test plates-units {MIM units between the plates, in either order} -body {
    dict get [plates::read [case plates_small.spice]] units
} -result {X101 X102}

test plates-sums {wiring sums of each plate and of top} -body {
    set sums [plates::read [case plates_small.spice]]
    list [femto $sums pn] [femto $sums p] [femto $sums n] [femto $sums top] \
         [femto $sums p_top] [femto $sums n_top]
} -result {20.000 12.500 50.000 8.000 1.000 2.000}

# C = 4 pF of units + 20 fF; Cp = 12.5 + 2 fF; Cn = 50 + 1 fF; Ctop = 8 fF
test plates-model {top coupling moved to the other plate} -body {
    set model [plates::model [plates::read [case plates_small.spice]] 4e-12]
    list [femto $model capacitance] [femto $model plate_p] \
         [femto $model plate_n] [femto $model top]
} -result {4020.000 14.500 51.000 8.000}

test plates-suffix {SPICE scale suffixes} -body {
    list [format %.4g [plates::Number 2.5f]] [format %.4g [plates::Number 3p]] \
         [format %.4g [plates::Number 1e-15]] [format %.4g [plates::Number 4meg]]
} -result {2.5e-15 3e-12 1e-15 4e+06}

# C 4 pF, charging 4.03 pF, discharging 4.07 pF, top's own 10 fF
test plates-operating {Cp and Cn from the measured sums} -body {
    set model [plates::operating 4e-12 4.03e-12 4.07e-12 10e-15]
    list [femto $model capacitance] [femto $model plate_p] \
         [femto $model plate_n] [femto $model top]
} -result {4000.000 20.000 60.000 10.000}

test plates-operating-swapped {charging and discharging swapped move both plates} -body {
    set model [plates::operating 4e-12 4.07e-12 4.03e-12 10e-15]
    list [femto $model plate_p] [femto $model plate_n]
} -result {60.000 20.000}

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

test plates-operating-negative {a charging capacitance below C and top fails} -body {
    plates::operating 4e-12 4.005e-12 4.07e-12 10e-15
} -returnCodes error -match glob -result {*plate_p of -5e-15 F*}

test plates-operating-garbled {a value that is not a number fails} -body {
    plates::operating 4e-12 4.03p 4.07e-12 10e-15
} -returnCodes error -result * -match glob

test plates-schematic {a schematic core holds no units} -body {
    plates::read [case plates_schematic.spice]
} -returnCodes error -match glob -result {*not the extracted core*}

test plates-missing {no core in the netlist} -body {
    plates::read [case plates_small.spice] ticora
} -returnCodes error -match glob -result {*no subcircuit 'ticora'*}

test plates-empty {empty netlist} -body {
    plates::read {}
} -returnCodes error -match glob -result {*no subcircuit*}

test plates-garbled {a capacitor value that is not a number} -body {
    plates::read [case plates_garbled.spice]
} -returnCodes error -match glob -result {*not a capacitance*}

cleanupTests
