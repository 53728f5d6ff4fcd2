# ----------------------------------------------------------------------------
# offset.tcl   flip-point search of the whole circuit at 200 ns
# ----------------------------------------------------------------------------
# Run by signoff as a command bench, once for each corner and sample. One
# ngspice process holds the circuit for the whole search, so the models load
# once and the sample's mismatch stays the same for every trial.

set root [pwd]
source [file join $root tcl ngspice.tcl]
source [file join $root tcl flip.tcl]
source [file join $root tcl deck.tcl]

set first      200.0   ;# ns
set span       24.0    ;# ns either side of equal intervals
set wide       96.0    ;# ns, the span for a sample beyond it
set resolution 0.5     ;# ns
set start      300.0   ;# ns, first pulse

# ----------------------------------------------------------------------------
# One trial
# ----------------------------------------------------------------------------
# A trial runs reset, auto-zero and one pair, fires the latch 25 ns after
# the closing pulse, and reads decision while fire is high. The fire source
# holds breakpoints every 0.1 ns for 4 ns after its edge, because Gear steps
# of 1 ns damp the latch's regeneration near the flip point. Bench sources
# stand in for the sequencer, because d_cosim does not restart Icarus for a
# second transient in one ngspice process. The preamp outputs are read
# before fire, for the offset that the auto-zero stored. A measure named as
# a node hides that node in later measures, so every measure gets a name of
# its own.

proc controls {close} {
    set vdd $::env(SIGNOFF_VDD)
    set fall [expr {$close + 60.0}]
    set fire [expr {$close + 25.0}]
    set points [list 0 0 ${fire}n 0 [expr {$fire + 1}]n $vdd]
    for {set step 1} {$step <= 40} {incr step} {
        lappend points [format %.1fn [expr {$fire + 1 + 0.1 * $step}]] $vdd
    }
    lappend points [expr {$fire + 30}]n $vdd [expr {$fire + 31}]n 0
    list \
        "alter @varm\[pwl\] = \[ 0 0 170n 0 171n $vdd ${fall}n $vdd [expr {$fall + 1}]n 0 \]" \
        "alter @vfire\[pwl\] = \[ $points \]"
}

proc trial {channel log second} {
    global first start
    if {[dict exists $::trials $second]} {
        return [dict get $::trials $second bit]
    }
    set close  [expr {$start + $first + $second}]
    set half   [expr {$::env(SIGNOFF_VDD) / 2.0}]
    set read   [expr {$close + 50.0}]

    set output [ngspice::send $channel [join [list \
        "alter @vspad\[pwl\] = \[ [deck::spad_pwl [list $start [expr {$start + $first}] $close]] \]" \
        {*}[controls $close] \
        "tran 1n [expr {$close + 70.0}]n" \
        "meas tran decision_v find v(decision) at=${read}n" \
        "meas tran decided_v find v(decided) at=${read}n" \
        "meas tran residue_v find v(residue) at=[expr {$close + 20.0}]n" \
        "meas tran preamp_v find v(preamp) at=[expr {$close + 20.0}]n" \
        "meas tran stored_v find v(preamp) at=169n"] \n] $log]

    if {[ngspice::measure $output decided_v] < $half} {
        error "offset: no decision for second interval $second ns"
    }
    set bit [expr {[ngspice::measure $output decision_v] > $half ? 1 : 0}]
    dict set ::trials $second [dict create bit $bit \
        residue [ngspice::measure $output residue_v] \
        preamp  [ngspice::measure $output preamp_v] \
        stored  [ngspice::measure $output stored_v]]
    return $bit
}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

set folder $::env(SIGNOFF_DIR)
set deck [file join $folder offset.cir]

# preamp outputs, by their names in the extracted core or the schematic
set channel [open $::env(SIGNOFF_NETLIST)]
set netlist [read $channel]
close $channel
if {[string match *xcomparator_outp* $netlist]} {
    set outputs {xdut.xcore.xcomparator_outp xdut.xcore.xcomparator_outn}
} else {
    set outputs {xdut.xcore.xcomparator.outp xdut.xcore.xcomparator.outn}
}

deck::write $deck \
    "offset search at 200 ns, controls from bench sources" \
    $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $root {supplies.inc} \
    [deck::spad_pwl [list $start [expr {$start + $first}] [expr {$start + 2 * $first}]]] \
    [string map [list OUTP [lindex $outputs 0] OUTN [lindex $outputs 1]] {
vrst     rst     0 pwl(0 {vdd} 150n {vdd} 151n 0)
vaz      az      0 pwl(0 {vdd} 170n {vdd} 171n 0)
varm     arm     0 pwl(0 0 170n 0 171n {vdd})
vfire    fire    0 0
bresidue residue 0 v=v(xdut.n)-v(xdut.p)
bpreamp  preamp  0 v=v(OUTP)-v(OUTN)
.options method=gear
.save v(decision) v(decided) v(residue) v(preamp)
}]

set log [open [file join $folder ngspice.log] w]
set channel [ngspice::open]
set trials {}
try {
    ngspice::send $channel [ngspice::settings] $log
    ngspice::send $channel "source $deck" $log
    # a sample whose flip lies outside the first span gets a wider one on
    # that side, so that it is measured rather than lost
    set low  [expr {$first - $span}]
    set high [expr {$first + $span}]
    if {[trial $channel $log $low]} {
        set low [expr {$first - $wide}]
    } elseif {![trial $channel $log $high]} {
        set high [expr {$first + $wide}]
    }
    set flip [flip::search [list trial $channel $log] $low $high $resolution]
} finally {
    ngspice::close $channel
    close $log
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# The two ends of the search give the residue slope and the preamp gain.
# The auto-zero removed the stored preamp output, referred to the input and
# then to time, so the offset before it is the flip point less that.

set low  [dict get $trials [expr {$first - $span}]]
set high [dict get $trials [expr {$first + $span}]]
set slope [expr {([dict get $high residue] - [dict get $low residue]) / (2 * $span)}]
set gain  [expr {([dict get $high preamp] - [dict get $low preamp]) /
                 ([dict get $high residue] - [dict get $low residue])}]
if {!($slope > 0) || !($gain > 0)} {
    error "offset: residue slope $slope V/ns or preamp gain $gain is not positive"
}
set stored [dict get $low stored]
set after  [expr {$flip - $first}]
set before [expr {$after - $stored / $gain / $slope}]

puts [format "after_ns = %.3f" $after]
puts [format "before_ns = %.3f" $before]
puts [format "slope_mv_per_ns = %.5f" [expr {$slope * 1e3}]]
puts [format "preamp_gain = %.3f" $gain]
puts [format "stored_mv = %.4f" [expr {$stored * 1e3}]]
puts [format "trials = %d" [dict size $trials]]
