# ----------------------------------------------------------------------------
# preamp_loop.tcl   preamp loop break with the core's wiring
# ----------------------------------------------------------------------------
# The loop is opened in the schematic preamp, which the extracted core
# cannot offer, so the wiring capacitances of the comparator's nets are
# read from the extracted core and placed on the same nets of the bench.
# Each net's capacitance to the nets outside the set goes to ground, and
# the couplings inside the set stay between their two nets.

set root [pwd]
foreach name {ngspice plates wiring} {
    source [file join $root tcl $name.tcl]
}

# extracted net, bench node and figure name
set nets {
    xcomparator_outp          {outp          outp}
    xcomparator_outn          {outn          outn}
    xcomparator_common        {sense         common}
    xcomparator_xlatch_latchp {xlatch.latchp latchp}
    xcomparator_xlatch_latchn {xlatch.latchn latchn}
}

set folder $::env(SIGNOFF_DIR)
set channel [open $::env(SIGNOFF_NETLIST)]
set netlist [read $channel]
close $channel
set wiring [wiring::read $netlist [dict keys $nets]]

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

set lines {}
set index 0
dict for {net value} [dict get $wiring ground] {
    lappend lines [format "cwire%d %-14s 0 %.4e" [incr index] [lindex [dict get $nets $net] 0] $value]
}
dict for {pair value} [dict get $wiring coupling] {
    lassign $pair one two
    lappend lines [format "cwire%d %-14s %-14s %.4e" [incr index] \
        [lindex [dict get $nets $one] 0] [lindex [dict get $nets $two] 0] $value]
}

set channel [open [file join $root benches preamp_loop.sp]]
set template [read $channel]
close $channel
set deck [file join $folder preamp_loop.cir]
set channel [open $deck w]
puts $channel [lindex [split $template \n] 0]
puts $channel ".include $::env(SIGNOFF_HEADER)"
puts $channel ".include $::env(SIGNOFF_NETLIST)"
puts $channel [string map [list WIRING [join $lines \n]] [join [lrange [split $template \n] 1 end] \n]]
close $channel

# ----------------------------------------------------------------------------
# Run and figures
# ----------------------------------------------------------------------------

ngspice::batch_init $folder
set log [file join $folder ngspice.log]
if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
    error "preamp_loop: ngspice failed: $message"
}
set channel [open $log]
set output [read $channel]
close $channel
set line [ngspice::errors $output]
if {$line ne {}} {
    error "preamp_loop: $line"
}

foreach name {phase_margin_deg released_phase_margin_deg gain unity_gain_hz
              released_unity_gain_hz bandwidth_hz dc_gain_db} {
    puts [format "%s = %.6g" $name [ngspice::measure $output $name]]
}
dict for {net value} [dict get $wiring ground] {
    puts [format "wiring_%s_ff = %.3f" [lindex [dict get $nets $net] 1] [expr {$value * 1e15}]]
}
