# ----------------------------------------------------------------------------
# arrivals.tcl   whole circuit on seeded exponential arrivals
# ----------------------------------------------------------------------------
# Run by signoff as a command bench for make sim. The pair table goes to
# pairs.txt in the run folder, which make sim prints.

set root [pwd]
source [file join $root tcl ngspice.tcl]
source [file join $root tcl deck.tcl]
source [file join $root tcl arrivals.tcl]

set seed     [expr {[info exists ::env(SIM_SEED)] ? $::env(SIM_SEED) : 1}]
set mean     500.0     ;# ns
set from     300.0     ;# ns, after hold-off, reset and auto-zero
set duration 20000.0   ;# ns
set finish   [expr {$from + $duration + 200.0}]

set folder [file normalize $::env(SIGNOFF_DIR)]
set vdd    $::env(SIGNOFF_VDD)
set times  [arrivals::times $seed $mean $from [expr {$from + $duration}]]

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
# The pair deck's tolerance and step control, with trtol given back from the
# 1 that d_cosim sets. The step stops follow every arrival, because which
# arrivals close a pair depends on the resets before them.

set deck [file join $folder arrivals.cir]
set waves [file join $folder waves.txt]
set stops [deck::stop_lines [deck::stop_windows $times $finish]]
deck::write $deck \
    "whole circuit on seeded arrivals, sequencer HOLDOFF = 4 cycles" \
    $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $root \
    {supplies.inc sequencer.inc} [deck::spad_pwl $times] \
    "$stops
.options method=trap reltol=3e-4
.save v(state1) v(state0) v(data) v(data_valid)
.tran 1n ${finish}n 0 5n
.control
set xtrtol=7
run
set wr_singlescale
wrdata $waves v(state1) v(state0) v(data) v(data_valid)
.endc"

ngspice::batch_init $folder

# The deck names the sequencer's copy in the run folder, so ngspice runs
# there.
set log [file join $folder ngspice.log]
set start [clock milliseconds]
cd $folder
if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
    error "arrivals: ngspice failed: $message"
}
cd $root
set wall [expr {([clock milliseconds] - $start) / 1000.0}]

set channel [open $log]
set line [ngspice::errors [read $channel]]
close $channel
if {[string match *co-simulator* $line]} {
    error "arrivals: the sequencer did not load in d_cosim ($line); see $log"
} elseif {$line ne {}} {
    error "arrivals: ngspice: $line; see $log"
}

# ----------------------------------------------------------------------------
# Pairs from the bridge state and the sequencer outputs
# ----------------------------------------------------------------------------
# A pair opens when state0 rises from armed, swaps when state1 rises and
# holds when state0 falls. The intervals are taken between these edges, so
# the receiver and bridge delays cancel.

proc edges {waves vdd} {
    set channel [open $waves]
    set half [expr {$vdd / 2.0}]
    set last {}
    set events {}
    while {[gets $channel line] >= 0} {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 5 || ![string is double -strict [lindex $values 0]]} {
            close $channel
            error "arrivals: unreadable line '$line' in $waves"
        }
        set time [expr {[lindex $values 0] * 1e9}]
        set levels [lmap value [lrange $values 1 end] {expr {$value > $half}}]
        if {$last ne {}} {
            foreach name {state1 state0 data data_valid} now $levels before $last {
                if {$now != $before} {
                    lappend events [list $time $name $now $levels]
                }
            }
        }
        set last $levels
    }
    close $channel
    if {$last eq {}} {
        error "arrivals: no waveform in $waves"
    }
    return $events
}

set pairs {}
set open {}
foreach event [edges $waves $vdd] {
    lassign $event time name level levels
    lassign $levels state1 state0 data valid
    if {$name eq "state0" && $level && !$state1} {
        set open [dict create opened $time]
    } elseif {$name eq "state1" && $level && [dict exists $open opened]} {
        dict set open swapped $time
    } elseif {$name eq "state0" && !$level && $state1 && [dict exists $open swapped]} {
        dict set open held $time
    } elseif {$name eq "data_valid" && $level && [dict exists $open held]} {
        dict set open bit $data
        lappend pairs $open
        set open {}
    }
}

set table [open [file join $folder pairs.txt] w]
puts $table [format "%-5s %10s %10s %4s %9s %6s" pair "first ns" "second ns" bit "t2 > t1" match]
set count 0
set matched 0
foreach pair $pairs {
    set first  [expr {[dict get $pair swapped] - [dict get $pair opened]}]
    set second [expr {[dict get $pair held] - [dict get $pair swapped]}]
    set expected [expr {$second > $first ? 1 : 0}]
    set bit [dict get $pair bit]
    incr count
    if {$bit == $expected} {
        incr matched
    }
    puts $table [format "%-5d %10.1f %10.1f %4d %9d %6s" $count $first $second \
        $bit $expected [expr {$bit == $expected ? "yes" : "NO"}]]
}
puts $table "$count pairs decided, $matched match t2 > t1, [llength $times] arrivals, seed $seed"
puts $table [format "ngspice wall time %.1f s" $wall]
close $table

if {$count == 0} {
    error "arrivals: no pair decided in [llength $times] arrivals; see $log"
}

puts "pairs = $count"
puts "matched = $matched"
puts "arrivals = [llength $times]"
puts [format "ngspice_s = %.1f" $wall]
