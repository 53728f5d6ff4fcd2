# ----------------------------------------------------------------------------
# bench_code.test   arrivals, SPAD pulses and the netlist writer
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file normalize [file join $here .. .. tests cases]]
source [file join $here .. arrivals.tcl]
source [file join $here .. deck.tcl]
source [file join $here .. netlist.tcl]

proc slurp {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Arrivals
# ----------------------------------------------------------------------------

test arrivals-repeat {one seed gives one record} -body {
    expr {[arrivals::times 7 500 0 20000] eq [arrivals::times 7 500 0 20000]}
} -result 1

test arrivals-seed {another seed gives another record} -body {
    expr {[arrivals::times 7 500 0 20000] ne [arrivals::times 8 500 0 20000]}
} -result 1

test arrivals-mean {mean gap of 500 ns within 3% over 20000 draws} -body {
    set times [arrivals::times 3 500 0 1e7]
    set mean [expr {[lindex $times end] / [llength $times]}]
    list [expr {abs($mean - 500) < 15}] [expr {abs($mean - 1000) > 100}]
} -result {1 1}

test arrivals-dead {no gap below the dead time} -body {
    set last -1e9
    set short 0
    foreach time [arrivals::times 5 200 0 1e6] {
        if {$time - $last < 19.9} { incr short }
        set last $time
    }
    set short
} -result 0

test arrivals-bad-mean {a mean under the dead time fails} -body {
    arrivals::times 1 10 0 1000
} -returnCodes error -match glob -result {arrivals: mean*}

# ----------------------------------------------------------------------------
# SPAD pulses
# ----------------------------------------------------------------------------

test spad-two {two pulses of 0.6 V, 6 ns wide} -body {
    deck::spad_pwl {100 300}
} -result {0 0 100n 0 100.5n 0.6 106.0n 0.6 106.5n 0 300n 0 300.5n 0.6 306.0n 0.6 306.5n 0}

test spad-overlap {pulses closer than a pulse width fail} -body {
    deck::spad_pwl {100 104}
} -returnCodes error -match glob -result {deck: pulse at '104'*}

test spad-order {pulses out of order fail} -body {
    deck::spad_pwl {300 100}
} -returnCodes error -match glob -result {deck: pulse at '100'*}

# ----------------------------------------------------------------------------
# Deck writer
# ----------------------------------------------------------------------------
# A checkout under a folder with capital letters, whose include names the
# co-simulation file under $ROOT, as benches/sequencer.inc does.

proc caps_checkout {} {
    set root [makeDirectory CapsCheck]
    file mkdir [file join $root benches] [file join $root build Rtl] [file join $root Run]
    makeFile "asequencer \[a\] \[b\] sequencer\n.model sequencer d_cosim(simulation=\"ivlng\"\n+ sim_args=\[\"\$ROOT/build/Rtl/Sequencer_Cosim.vvp\"\] delay=1n)" \
        cosim.inc [file join $root benches]
    makeFile "vvp image" Sequencer_Cosim.vvp [file join $root build Rtl]
    return $root
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

test deck-cosim-lowercase {the deck names a lower-case copy in its own folder} -setup {
    set root [caps_checkout]
} -body {
    set deck [deck::write [file join $root Run deck.cir] title header.spice netlist.spice \
        $root {cosim.inc} [deck::spad_pwl {100}] ""]
    regexp {sim_args=\["([^"]+)"\]} [read_file $deck] -> name
    list $name [string equal $name [string tolower $name]] \
        [string trim [read_file [file join $root Run $name]]]
} -cleanup {
    removeDirectory CapsCheck
} -result {./sequencer_cosim.vvp 1 {vvp image}}

test deck-cosim-root-kept {other $ROOT paths keep their case} -setup {
    set root [caps_checkout]
} -body {
    set text [deck::cosim_local \
        "a sim_args = \[ \"\$ROOT/build/Rtl/Sequencer_Cosim.vvp\" \]\nb \$ROOT/data/Table.txt" \
        $root [file join $root Run]]
    string map [list $root ROOT] $text
} -cleanup {
    removeDirectory CapsCheck
} -result "a sim_args = \[ \"./sequencer_cosim.vvp\" \]\nb \$ROOT/data/Table.txt"

test deck-cosim-missing {a missing co-simulation file fails} -setup {
    set root [caps_checkout]
    file delete [file join $root build Rtl Sequencer_Cosim.vvp]
} -body {
    deck::write [file join $root Run deck.cir] title header.spice netlist.spice \
        $root {cosim.inc} [deck::spad_pwl {100}] ""
} -cleanup {
    removeDirectory CapsCheck
} -returnCodes error -match glob -result {*Sequencer_Cosim.vvp*}

# ----------------------------------------------------------------------------
# Netlist writer
# ----------------------------------------------------------------------------

test netlist-orders {pin order with continuation lines} -body {
    set orders [netlist::pin_orders [file join $cases netlist_cells.spice]]
    list [dict get $orders kit_inv_1] [dict get $orders kit_buf_1]
} -result {{A VGND VNB VPB VPWR Y} {A VGND VNB VPB VPWR X}}

test netlist-small {ports, supplies and a tie in kit pin order} -body {
    netlist::convert [slurp netlist_small.json] \
        [netlist::pin_orders [file join $cases netlist_cells.spice]] small
} -result ".subckt small a bus_0 bus_1 vdd vss
x1 a vss vss vdd vdd bus_0 kit_inv_1
x2 vdd vss vss vdd vdd bus_1 kit_buf_1
.ends small"

test netlist-unknown-cell {a cell missing from the library fails} -body {
    netlist::convert [slurp netlist_small.json] [dict create kit_inv_1 {A VGND VNB VPB VPWR Y}] small
} -returnCodes error -match glob -result {netlist: cell kit_buf_1*}

test netlist-no-module {a missing top module fails} -body {
    netlist::convert [slurp netlist_small.json] {} other
} -returnCodes error -match glob -result {netlist: no module other}

test netlist-garbled {a garbled JSON file fails} -body {
    netlist::convert "\{ \"modules\": \[" {} small
} -returnCodes error -result * -match glob

cleanupTests
