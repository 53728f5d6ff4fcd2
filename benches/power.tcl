# ----------------------------------------------------------------------------
# power.tcl   supply power with the routed sequencer
# ----------------------------------------------------------------------------
# Run by signoff as a command bench. The sequencer is the routed netlist of
# the flow's HOLDOFF = 4 build (tclsh flow/flow.tcl 4), taken after clock
# tree synthesis and written in sky130_fd_sc_hd cells by make rtl. Its clock
# tree draws from vdd, so supply_uw is vdd's power alone. The clk source
# drives only the root buffer, and its own power is printed beside it.
#
# The 10 us record of arrivals at one pulse per microsecond (seed 1) is cut
# into four segments of 2.5 us that run in parallel, each after its own
# 500 ns of hold-off, reset and auto-zero outside the averaging window. One
# transient of the whole record took 25 minutes on one core, most of it in
# the kit cells.
#
# The segments run at reltol 1e-3, against 1e-4 for the rows that decide
# pairs. The average supply current of 300 to 500 ns of segment 0 moved by
# 0.15% (94.60 against 94.74 uA), and the run took 0.59 of the time.

set root [pwd]
source [file join $root tcl ngspice.tcl]
source [file join $root tcl deck.tcl]
source [file join $root tcl arrivals.tcl]

set seed     1
set mean     1000.0   ;# ns
set record   10000.0  ;# ns
set segments 4
set warmup   500.0    ;# ns
set length   [expr {$record / $segments}]

# POWER_JOBS caps the segments that run at once, on a shared machine
set jobs $segments
if {[info exists ::env(POWER_JOBS)]} {
    set jobs $::env(POWER_JOBS)
    if {!([string is integer -strict $jobs] && $jobs >= 1)} {
        error "power: POWER_JOBS='$jobs' is not a count"
    }
}

set folder  $::env(SIGNOFF_DIR)
set library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set cells   [file join $root build rtl sequencer_cells.spice]
foreach path [list $library $cells] {
    if {![file readable $path]} {
        error "power: cannot read $path"
    }
}

ngspice::batch_init $folder

# ----------------------------------------------------------------------------
# Sequencer ports
# ----------------------------------------------------------------------------
# The flow leaves data as a wire from decision, which two ports of a SPICE
# subcircuit cannot share, so the deck joins them outside when no cell of
# the netlist drives data.

set channel [open $cells]
set text [read $channel]
close $channel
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
set nodes [list state_0 state0 state_1 state1 vss 0 data $data_node]
set instance "xsequencer"
foreach port $ports {
    append instance " " [expr {[dict exists $nodes $port] ? [dict get $nodes $port] : $port}]
}
append instance " sequencer"

# ----------------------------------------------------------------------------
# Segments
# ----------------------------------------------------------------------------

set times [arrivals::times $seed $mean 0.0 $record]
set runs {}
for {set index 0} {$index < $segments} {incr index} {
    set from [expr {$index * $length}]
    set shifted {}
    foreach time $times {
        if {$time >= $from && $time < $from + $length} {
            lappend shifted [format %.1f [expr {$time - $from + $warmup}]]
        }
    }
    set stop [expr {$warmup + $length}]
    set deck [file join $folder segment$index.cir]
    deck::write $deck \
        "power segment $index, routed sequencer in kit cells, HOLDOFF = 4 cycles" \
        $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $root {supplies.inc} \
        [deck::spad_pwl $shifted] \
        ".include $library
.include $cells

vclk    clk    0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
vrst_n  rst_n  0 pwl(0 0 30n 0 30.2n {vdd})
venable enable 0 {vdd}
$instance
cload_data       $data_node 0 10f
cload_data_valid data_valid 0 10f

bclock clock_power 0 v=-v(clk)*i(vclk)
.save i(vdd) v(clock_power) v(data_valid)
.options method=gear klu reltol=1e-3
.tran 1n ${stop}n
.meas tran vdd_current  avg i(vdd)         from=${warmup}n to=${stop}n
.meas tran clock_w      avg v(clock_power) from=${warmup}n to=${stop}n
.meas tran valid_cycles integ v(data_valid) from=${warmup}n to=${stop}n"
    set log [file join $folder segment$index.log]
    set status [file join $folder segment$index.status]
    file delete $status
    lappend runs [dict create index $index deck $deck log $log status $status]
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

# ----------------------------------------------------------------------------
# Average
# ----------------------------------------------------------------------------

set vdd $::env(SIGNOFF_VDD)
set total 0.0
set clock 0.0
set valid 0.0
set failed {}
foreach run $runs {
    set channel [open [dict get $run status]]
    set code [string trim [read $channel]]
    close $channel
    if {$code ne "0"} {
        lappend failed "segment [dict get $run index]: ngspice exited with '$code'"
        continue
    }
    set channel [open [dict get $run log]]
    set text [read $channel]
    close $channel
    set line [ngspice::errors $text]
    if {$line ne {}} {
        lappend failed "segment [dict get $run index]: $line"
        continue
    }
    set current [ngspice::measure $text vdd_current]
    set clock_w [ngspice::measure $text clock_w]
    set total [expr {$total - $current * $vdd / $segments}]
    set clock [expr {$clock + $clock_w / $segments}]
    set valid [expr {$valid + [ngspice::measure $text valid_cycles] / ($vdd * 20e-9)}]
}
if {$failed ne {}} {
    error "power: [join $failed {; }]"
}

puts [format "supply_uw = %.2f" [expr {$total * 1e6}]]
puts [format "clock_source_uw = %.2f" [expr {$clock * 1e6}]]
puts [format "decided_pairs = %.0f" $valid]
puts "arrivals = [llength $times]"
