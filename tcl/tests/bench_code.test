# ----------------------------------------------------------------------------
# bench_code.test   arrivals, SPAD pulses, step stops and the netlist writer
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file normalize [file join $here .. ..]]
set cases [file join $root tests cases]
source [file join $here .. arrivals.tcl]
source [file join $here .. deck.tcl]
source [file join $here .. netlist.tcl]
source [file join $here .. ngspice.tcl]

testConstraint ngspice [expr {[auto_execok ngspice] ne {}}]

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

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
# Step stops
# ----------------------------------------------------------------------------

test stops-pairs {each pulse holds the closing span, overlaps merged} -body {
    deck::stop_windows {300 400 500 900} 1200
} -result {{300 700.0} {900 1100.0}}

test stops-interval {a gap past an interval's count adds its stop and arm} -body {
    deck::stop_windows {300 2000} 4000
} -result {{300 500.0} {1850.0 2200.0} {3550.0 3730.0}}

test stops-interval-short {a 1490 ns gap ends the interval first} -body {
    deck::stop_windows {300 1790} 3000
} -result {{300 500.0} {1790 1990.0}}

test stops-idle {idle refreshes follow each possible arm up to the finish} -body {
    deck::stop_windows {300} 10000
} -result {{300 500.0} {1850.0 2030.0} {4420.0 4630.0} {5960.0 6160.0} {8540.0 8750.0}}

test stops-release {no pulse: the refresh after the first arm} -body {
    list [deck::stop_windows {} 4000] [deck::stop_windows {} 5000]
} -result {{} {{4200.1 4340.1}}}

test stops-lines {one edge_stops instance for each window} -body {
    deck::stop_lines {{300 500.0} {4200.1 4340.1}}
} -result "xstops1 edge_stops from=300.0n to=500.0n\nxstops2 edge_stops from=4200.1n to=4340.1n"

# For each step stop instance of a deck, the index of the SPAD pulse that it
# starts from and its span (pulse for pulse_stops), and the number of pulses
proc stop_pulses {name} {
    set text [read_file [file join $::root benches $name]]
    regsub -all {\n\+} $text { } text
    set params {}
    foreach {- param value} [regexp -all -inline -line {^\.param\s+(\w+)\s*=\s*(\S.*)$} $text] {
        dict set params $param [string map {" " ""} $value]
    }
    regexp -line {^vspad\s+\S+\s+\S+\s+pwl\((.*)\)} $text -> points
    foreach {time level} [lrange [regexp -all -inline {\{[^\}]*\}|[^\s\{\}]+} $points] 2 end] {
        lappend times [string map {" " ""} $time]
    }
    set starts {}
    foreach {start top fall end} $times {
        lappend starts $start
    }
    set found {}
    set pattern {^xstops\w*\s+(edge_stops\s+from|pulse_stops\s+at)=\{(\w+)\}(?:\s+to=\{(\w+)\s*\+\s*(\w+)\})?}
    foreach {- kind from base span} [regexp -all -inline -line $pattern $text] {
        set index [lsearch -exact $starts "{$from}"]
        if {$index < 0 && [dict exists $params $from]} {
            set index [lsearch -exact $starts [dict get $params $from]]
        }
        if {[string match pulse_stops* $kind]} {
            set span pulse
        } elseif {$base ne $from} {
            set span none
        }
        lappend found [list $index $span]
    }
    list [lsort -integer -index 0 $found] [llength $starts]
}

test stops-pair-deck {pair.sp stops after every pulse, through the next arm after a closing one} -body {
    stop_pulses pair.sp
} -result {{{0 pulse} {1 pulse} {2 closing_span} {3 pulse} {4 pulse} {5 closing_span} {6 pulse} {7 pulse} {8 closing_span} {9 pulse} {10 pulse} {11 closing_span}} 12}

test stops-latency-deck {latency.sp stops after its closing pulse} -body {
    stop_pulses latency.sp
} -result {{{2 closing_span}} 3}

# Runs the step stops of benches/sequencer.inc and benches/pair.sp, in the
# given windows and after pulses at the given times, and returns the time
# points in ns
proc stop_times {windows pulses} {
    set text [read_file [file join $::root benches sequencer.inc]]
    regexp {\n(\.param closing_span[^\n]*)\n.*(\.subckt edge_stops.*\.ends edge_stops)} $text -> span subckt
    regexp {\.subckt pulse_stops.*\.ends pulse_stops} [read_file [file join $::root benches pair.sp]] pulse
    set number 0
    foreach time $pulses {
        append pulse "\nxpulse[incr number] pulse_stops at=${time}n"
    }
    set folder [file join [temporaryDirectory] stops]
    file mkdir $folder
    ngspice::batch_init $folder
    set deck [file join $folder stops.cir]
    set channel [open $deck w]
    puts $channel "* step stops\n$span\n$subckt\n$pulse\n[deck::stop_lines $windows]
vload load 0 pwl(0 0 1u 1)
rload load 0 1k
.tran 1n 700n 0 20n
.control
run
set wr_singlescale
option numdgt=12
wrdata [file join $folder times.txt] v(load)
.endc
.end"
    close $channel
    set output [exec ngspice -b $deck 2>@1]
    set line [ngspice::errors $output]
    if {$line ne {}} {
        error "stops: $line"
    }
    set times {}
    foreach line [split [read_file [file join $folder times.txt]] \n] {
        if {[llength $line] == 2} {
            lappend times [expr {[lindex $line 0] * 1e9}]
        }
    }
    file delete -force $folder
    return $times
}

test stops-edges {a stop 0.5 ps before each edge of a window and the first two after a pulse, none elsewhere} -constraints ngspice -body {
    set stops {}
    foreach time [stop_times {{95 180} {200.1 330} {600 601}} {450 512.5}] {
        set edge [expr {($time + 0.0005 - 10.1) / 10}]
        if {abs($edge - round($edge)) < 1e-6} {
            lappend stops [format %.4f $time]
        }
    }
    set stops
} -result {100.0995 110.0995 120.0995 130.0995 140.0995 150.0995 160.0995 170.0995 180.0995 200.0995 210.0995 220.0995 230.0995 240.0995 250.0995 260.0995 270.0995 280.0995 290.0995 300.0995 310.0995 320.0995 330.0995 340.0995 350.0995 360.0995 450.0995 460.0995 520.0995 530.0995 600.0995 610.0995 620.0995 630.0995 640.0995}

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
