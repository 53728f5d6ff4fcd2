# ----------------------------------------------------------------------------
# power.tcl   supply power of each block with the routed sequencer
# ----------------------------------------------------------------------------

namespace eval ::power {
    namespace export processes segments average
    variable blocks {receiver bias core sequencer}
}

# Processes that may run at once: the count that signoff gives a job in
# OMP_NUM_THREADS, or one
proc ::power::processes {environment} {
    if {![dict exists $environment OMP_NUM_THREADS]} {
        return 1
    }
    set count [dict get $environment OMP_NUM_THREADS]
    if {!([string is integer -strict $count] && $count >= 1)} {
        error "power: OMP_NUM_THREADS='$count' is not a count"
    }
    return $count
}

# Arrival times cut into count segments of length ns, each shifted to start
# after warmup ns
proc ::power::segments {times length count warmup} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set from [expr {$index * $length}]
        set shifted {}
        foreach time $times {
            if {$time >= $from && $time < $from + $length} {
                lappend shifted [format %.1f [expr {$time - $from + $warmup}]]
            }
        }
        lappend result $shifted
    }
    return $result
}

# Mean power in W over segments of equal length, from each segment's mean
# currents in A: vdd as ngspice gives it (negative while it delivers), the
# current into each block's supply branch, and the clk source's power. The
# blocks must add up to vdd, or something draws from vdd outside them.
proc ::power::average {segments vdd} {
    variable blocks
    if {$segments eq {}} {
        error "power: no segment to average"
    }
    set count [llength $segments]
    set result [dict create supply 0.0 clock_source 0.0]
    foreach block $blocks {
        dict set result $block 0.0
    }
    foreach segment $segments {
        dict set result supply [expr {[dict get $result supply] - [dict get $segment vdd] * $vdd / $count}]
        dict set result clock_source [expr {[dict get $result clock_source] + [dict get $segment clock] / $count}]
        foreach block $blocks {
            dict set result $block [expr {[dict get $result $block] + [dict get $segment $block] * $vdd / $count}]
        }
    }
    set sum 0.0
    foreach block $blocks {
        set sum [expr {$sum + [dict get $result $block]}]
    }
    set supply [dict get $result supply]
    if {!($supply > 0) || abs($sum - $supply) > 1e-3 * $supply} {
        error [format "power: the blocks draw %.3f uW of the supply's %.3f uW" \
            [expr {$sum * 1e6}] [expr {$supply * 1e6}]]
    }
    return $result
}

# ============================================================================
# Bench
# ============================================================================

proc ::power::main {root} {
    variable blocks

    set seed     1
    set mean     1000.0   ;# ns
    set record   10000.0  ;# ns
    set count    2
    set warmup   240.0    ;# ns
    set length   [expr {$record / $count}]
    set stop     [expr {$warmup + $length}]
    set jobs     [processes [array get ::env]]

    set folder  $::env(SIGNOFF_DIR)
    set library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set cells   [file join $root build rtl sequencer_cells.spice]
    foreach path [list $library $cells] {
        if {![file readable $path]} {
            error "power: cannot read $path"
        }
    }
    # The sequencer is the routed netlist of a HOLDOFF = 4 build with
    # IDLE = 257, whose counter has the product's nine bits, in kit cells
    # with the routed capacitance of each net. Its clock tree draws from
    # vdd, and the clk source drives only the root buffer.
    set routed [flow::routed $root [flow::variant 4 257]]
    if {[file mtime $routed] > [file mtime $cells]} {
        error "power: $cells is older than the routed netlist; run make rtl"
    }

    ngspice::batch_init $folder

    # ------------------------------------------------------------------------
    # Sequencer ports
    # ------------------------------------------------------------------------
    # The flow leaves data as a wire from decision, which two ports of a
    # SPICE subcircuit cannot share, so the deck joins them outside when no
    # cell of the netlist drives data.

    set text [Read $cells]
    if {![regexp -line {^\.subckt\s+sequencer\s+(.*)$} $text -> ports]} {
        error "power: $cells holds no subcircuit sequencer"
    }
    set expected {arm az clk data data_valid decided decision enable fire ready rst rst_n
                  state_0 state_1 vdd vss}
    if {[lsort $ports] ne [lsort $expected]} {
        error "power: the sequencer's ports are '$ports'"
    }
    set data_node data
    if {![regexp -line {^x\S*\s.*\mdata\M} $text]} {
        set data_node decision
    }
    set nodes [list state_0 state0 state_1 state1 vdd vdd_sequencer vss 0 data $data_node]
    set instance "xsequencer"
    foreach port $ports {
        append instance " " [expr {[dict exists $nodes $port] ? [dict get $nodes $port] : $port}]
    }
    append instance " sequencer"

    # ------------------------------------------------------------------------
    # Analog top on one supply branch a block
    # ------------------------------------------------------------------------
    # The top is rebuilt from cells/ticora.spice with a 1 ohm sense resistor
    # in each block's vdd, and the bench supplies instantiate it in place of
    # ticora. The drawn core is one extracted cell on one vdd, so the
    # comparator is not separable from the source and the bridge.

    lassign [netlist::branches [Read [file join $root cells ticora.spice]] \
        ticora ticora_branches vdd] top analog
    if {$analog ne [lrange $blocks 0 end-1]} {
        error "power: the analog top holds the blocks '$analog'"
    }
    set supplies [Read [file join $root benches supplies.inc]]
    set pattern {(?n)^(xdut\s(?:[^\n]*\n\+)*[^\n]*\s)ticora[ \t]*$}
    if {[regexp -all $pattern $supplies] != 1} {
        error "power: benches/supplies.inc has no single instance xdut of ticora"
    }
    regsub $pattern [string map [list {$ROOT} $root] $supplies] {\1ticora_branches} supplies

    set saves    {i(vdd) v(clock_power) v(data_valid) v(vdd) v(vdd_sequencer)}
    set measures {}
    foreach block $analog {
        lappend saves "v(xdut.vdd_$block)"
        lappend measures [format ".meas tran %-17s avg par('v(vdd)-v(xdut.vdd_%s)') from=%sn to=%sn" \
            ${block}_current $block $warmup $stop]
    }

    # ------------------------------------------------------------------------
    # Segments
    # ------------------------------------------------------------------------
    # Each segment starts after its own hold-off, reset and auto-zero. Arm
    # rises 211 ns after the start, and the core's current is settled in the
    # next clock cycle, so the averaging window opens at 240 ns. The warm-up
    # stays a whole number of clock periods to keep every arrival's phase.
    # Two segments, not more, because every segment repeats the warm-up.
    #
    # The segments run at reltol 1e-3, against 1e-4 for the rows that decide
    # pairs, with trapezoidal integration and device bypass. Over the first
    # 800 ns of segment 0, gear and trap at 1e-4 agreed on the supply current
    # within 3 ppm. At 1e-3 trap read 0.08% high and gear 0.19% low, and
    # trap took 0.8 of gear's time. Bypass, which skips a device whose
    # voltages moved by less than the tolerance, took 0.69 of the time and
    # read 0.04% high. A step limit of half a clock period in place of 1 ns
    # took 5% fewer iterations and moved the current by 0.006%.
    #
    # An idle clock cycle takes about 59 accepted steps and 10 rejected ones,
    # nearly all in the 2 ns after each edge, where the clock tree and the
    # counter switch. The step limit is never reached. Edges of 0.5 ns in
    # place of 0.2 ns saved under 1% of the iterations.

    set times [arrivals::times $seed $mean 0.0 $record]
    set runs  {}
    set index 0
    foreach shifted [segments $times $length $count $warmup] {
        set deck [file join $folder segment$index.cir]
        deck::write $deck \
            "power segment $index, routed sequencer in kit cells, HOLDOFF = 4 and IDLE = 257 cycles" \
            $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $root {} \
            [deck::spad_pwl $shifted] \
            "$supplies
$top

rsequencer vdd vdd_sequencer 1
.include $library
.include $cells

vclk    clk    0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
vrst_n  rst_n  0 pwl(0 0 30n 0 30.2n {vdd})
venable enable 0 {vdd}
$instance
cload_data       $data_node 0 10f
cload_data_valid data_valid 0 10f

bclock clock_power 0 v=-v(clk)*i(vclk)
.save [join $saves]
.options method=trap bypass=1 klu reltol=1e-3
.tran 1n ${stop}n 0 10n
.meas tran vdd_current       avg i(vdd)         from=${warmup}n to=${stop}n
.meas tran sequencer_current avg par('v(vdd)-v(vdd_sequencer)') from=${warmup}n to=${stop}n
[join $measures \n]
.meas tran clock_w           avg v(clock_power) from=${warmup}n to=${stop}n
.meas tran valid_cycles      integ v(data_valid) from=${warmup}n to=${stop}n"
        set log    [file join $folder segment$index.log]
        set status [file join $folder segment$index.status]
        file delete $status
        lappend runs [dict create index $index deck $deck log $log status $status]
        incr index
    }

    # each run writes its exit status when it ends
    set waiting $runs
    set running {}
    while {$waiting ne {} || $running ne {}} {
        set still {}
        foreach run $running {
            if {![file exists [dict get $run status]]} {
                lappend still $run
            }
        }
        set running $still
        while {[llength $running] < $jobs && $waiting ne {}} {
            set waiting [lassign $waiting run]
            exec sh -c {ngspice -b "$1" > "$2" 2>&1; echo $? > "$3"} sh \
                [dict get $run deck] [dict get $run log] [dict get $run status] &
            lappend running $run
        }
        if {$running ne {}} {
            after 2000
        }
    }

    # ------------------------------------------------------------------------
    # Average
    # ------------------------------------------------------------------------

    set vdd $::env(SIGNOFF_VDD)
    set results {}
    set valid 0.0
    set failed {}
    foreach run $runs {
        set code [string trim [Read [dict get $run status]]]
        if {$code ne "0"} {
            lappend failed "segment [dict get $run index]: ngspice exited with '$code'"
            continue
        }
        set text [Read [dict get $run log]]
        set line [ngspice::errors $text]
        if {$line ne {}} {
            lappend failed "segment [dict get $run index]: $line"
            continue
        }
        set segment [dict create vdd [ngspice::measure $text vdd_current] \
            clock [ngspice::measure $text clock_w]]
        foreach block $blocks {
            dict set segment $block [ngspice::measure $text ${block}_current]
        }
        lappend results $segment
        set valid [expr {$valid + [ngspice::measure $text valid_cycles] / ($vdd * 20e-9)}]
    }
    if {$failed ne {}} {
        error "power: [join $failed {; }]"
    }

    set power [average $results $vdd]
    puts [format "supply_uw = %.2f" [expr {[dict get $power supply] * 1e6}]]
    foreach block $blocks {
        puts [format "%s_uw = %.2f" $block [expr {[dict get $power $block] * 1e6}]]
    }
    puts [format "clock_source_uw = %.2f" [expr {[dict get $power clock_source] * 1e6}]]
    puts [format "decided_pairs = %.0f" $valid]
    puts "arrivals = [llength $times]"
    puts "processes = $jobs"
}

proc ::power::Read {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set root [pwd]
    foreach path {tcl/ngspice.tcl tcl/deck.tcl tcl/arrivals.tcl tcl/netlist.tcl flow/flow.tcl} {
        source [file join $root $path]
    }
    ::power::main $root
}
