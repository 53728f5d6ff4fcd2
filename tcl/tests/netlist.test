# ----------------------------------------------------------------------------
# netlist.test   routed wire loads and supply branches
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file normalize [file join $here .. .. tests cases]]
source [file join $here .. netlist.tcl]

proc slurp {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Wire capacitance from SPEF
# ----------------------------------------------------------------------------

test wires-known {totals in pF, mapped and unescaped names} -body {
    netlist::wire_caps [slurp netlist_wires_spef.txt]
} -result {a 2e-15 {bus[0]} 5e-16 {inner[1]} 1.25e-15}

test wires-femtofarads {a C_UNIT of fF scales by 1e-15} -body {
    dict get [netlist::wire_caps [string map {"*C_UNIT 1 PF" "*C_UNIT 1 FF"} \
        [slurp netlist_wires_spef.txt]]] a
} -result 2e-18

test wires-plain-name {a net given by name in place of an index} -body {
    netlist::wire_caps "*C_UNIT 1 PF\n*D_NET clk 0.004\n*END\n"
} -result {clk 4e-15}

test wires-no-unit {nets ahead of any unit fail} -body {
    netlist::wire_caps [string map {"*C_UNIT 1 PF" ""} [slurp netlist_wires_spef.txt]]
} -returnCodes error -match glob -result {*no \*C_UNIT*}

test wires-bad-unit {an unknown unit fails} -body {
    netlist::wire_caps [string map {"*C_UNIT 1 PF" "*C_UNIT 1 PICO"} [slurp netlist_wires_spef.txt]]
} -returnCodes error -match glob -result {*capacitance unit*}

test wires-garbled {a total that is no number fails} -body {
    netlist::wire_caps [string map {"*D_NET *2 0.0005" "*D_NET *2 half"} [slurp netlist_wires_spef.txt]]
} -returnCodes error -match glob -result {*SPEF line '\*D_NET \*2 half'*}

test wires-unmapped {an index missing from the name map fails} -body {
    netlist::wire_caps [string map {"*D_NET *3 " "*D_NET *9 "} [slurp netlist_wires_spef.txt]]
} -returnCodes error -match glob -result {*net \*9 is not in its name map*}

test wires-twice {a net given twice fails} -body {
    netlist::wire_caps "[slurp netlist_wires_spef.txt]\n*D_NET *1 0.002\n"
} -returnCodes error -match glob -result {*net a given twice*}

test wires-empty {a file with no net fails} -body {
    netlist::wire_caps "*C_UNIT 1 PF\n"
} -returnCodes error -match glob -result {*holds no net*}

# ----------------------------------------------------------------------------
# Netlist with its wires
# ----------------------------------------------------------------------------

test convert-wires {each wire on the net of its name, bus bits and inner nets} -body {
    netlist::convert [slurp netlist_wires.json] \
        [netlist::pin_orders [file join $cases netlist_cells.spice]] small \
        [netlist::wire_caps [slurp netlist_wires_spef.txt]]
} -result ".subckt small a bus_0 bus_1 vdd vss
x1 a vss vss vdd vdd n5 kit_inv_1
x2 n5 vss vss vdd vdd bus_0 kit_buf_1
x3 vdd vss vss vdd vdd bus_1 kit_buf_1
cwire1 a vss 2.0000e-15
cwire2 bus_0 vss 5.0000e-16
cwire3 n5 vss 1.2500e-15
.ends small"

test convert-stray-wire {a routed net that the netlist lacks fails} -body {
    netlist::convert [slurp netlist_wires.json] \
        [netlist::pin_orders [file join $cases netlist_cells.spice]] small \
        [dict create other 1e-15]
} -returnCodes error -match glob -result {*routed net other is not in module small*}

# ----------------------------------------------------------------------------
# Supply branches
# ----------------------------------------------------------------------------

test branches-known {one sense resistor a block, continuation joined, loads kept} -body {
    netlist::branches [slurp branches_top.spice] pair pair_branches vdd
} -result [list ".subckt pair_branches vdd vss in out
rfirst vdd vdd_first 1
xfirst vdd_first vss in middle stage
rsecond vdd vdd_second 1
xsecond vdd_second vss middle out stage
cwire middle vss 5f
.ends pair_branches" {first second}]

test branches-loose {an element on the supply outside a block fails} -body {
    netlist::branches [string map {"cwire middle vss" "cwire middle vdd"} \
        [slurp branches_top.spice]] pair pair_branches vdd
} -returnCodes error -match glob -result {*cwire of pair is on vdd outside any block*}

test branches-no-port {a supply that is no port fails} -body {
    netlist::branches [slurp branches_top.spice] pair pair_branches vcc
} -returnCodes error -match glob -result {*vcc is no port of pair*}

test branches-missing {a missing subcircuit fails} -body {
    netlist::branches [slurp branches_top.spice] other other_branches vdd
} -returnCodes error -match glob -result {*no subcircuit other*}

cleanupTests
