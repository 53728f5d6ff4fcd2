# ----------------------------------------------------------------------------
# power.tcl   supply power of each block with the routed sequencer
# ----------------------------------------------------------------------------

namespace eval ::power {
    namespace export processes segments waves edges pwl shift input_load average
    variable blocks  {receiver bias core sequencer}
    variable inputs  {state1 state0 ready decision decided}
    variable outputs {arm rst az fire}

    # Gate charge per volt of nfet_01v8 from 0 to 1.8 V at tt with source
    # and drain grounded: 1.26 fF at 1 x 0.15 um and 3.35 fF at 1 x 0.5 um.
    # pfet_01v8 reads a quarter less per area.
    variable gate_area 6.0e-15    ;# F/um2
    variable gate_edge 0.35e-15   ;# F/um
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

# ============================================================================
# Waveforms and edges
# ============================================================================

# Columns of an ngspice wrdata file written with wr_singlescale and
# wr_vecnames, by vector name without v( ); time in ns
proc ::power::waves {text} {
    set lines [split [string trim $text] \n]
    set names {}
    foreach name [regexp -all -inline {\S+} [lindex $lines 0]] {
        regexp {^v\((.*)\)$} $name -> name
        lappend names $name
    }
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        error "power: a waveform file begins with '[lindex $lines 0]'"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "power: waveform line '$line' does not fit '$names'"
        }
        foreach name $names value $values {
            if {$name eq "time"} {
                set value [expr {$value * 1e9}]
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

# Level before the first edge (0 or 1) and the edges of a sampled logic
# signal between 0 and high. Each edge is {start end level}, the ramp from
# rail to rail through its 10% and 90% crossings, which are sought between
# the neighbouring crossings of high/2.
proc ::power::edges {times values high} {
    set count [llength $values]
    if {$count < 2 || [llength $times] != $count} {
        error "power: [llength $times] times against $count values"
    }
    set middle [expr {$high / 2.0}]
    set initial [expr {[lindex $values 0] > $middle}]

    set crossings {}
    set level $initial
    for {set index 1} {$index < $count} {incr index} {
        set now [expr {[lindex $values $index] > $middle}]
        if {$now != $level} {
            lappend crossings $index
            set level $now
        }
    }

    set result {}
    set last [expr {[llength $crossings] - 1}]
    for {set number 0} {$number <= $last} {incr number} {
        set index [lindex $crossings $number]
        set rising [expr {[lindex $values $index] > $middle}]
        set sign [expr {$rising ? 1.0 : -1.0}]
        set before [expr {$number > 0 ? [lindex $crossings $number-1] : 0}]
        set after  [expr {$number < $last ? [lindex $crossings $number+1] - 1 : $count - 1}]
        set from [expr {$rising ? 0.1 * $high : 0.9 * $high}]
        set to   [expr {$rising ? 0.9 * $high : 0.1 * $high}]

        set start [lindex $times $before]
        for {set sample [expr {$index - 1}]} {$sample >= $before} {incr sample -1} {
            if {$sign * ([lindex $values $sample] - $from) <= 0} {
                set start [Interpolate $times $values $sample $from]
                break
            }
        }
        set end [lindex $times $after]
        for {set sample $index} {$sample <= $after} {incr sample} {
            if {$sign * ([lindex $values $sample] - $to) >= 0} {
                set end [Interpolate $times $values [expr {$sample - 1}] $to]
                break
            }
        }
        set span [expr {$end - $start}]
        lappend result [list [expr {$start - $span / 8}] [expr {$end + $span / 8}] $rising]
    }
    list $initial $result
}

# Time at which the straight line from sample index to the next reaches level
proc ::power::Interpolate {times values index level} {
    lassign [lrange $times $index $index+1] time next_time
    lassign [lrange $values $index $index+1] value next_value
    if {$next_value == $value} {
        return $next_time
    }
    expr {$time + ($level - $value) * ($next_time - $time) / ($next_value - $value)}
}

# PWL points, in ns, of a source that repeats the edges. An edge that would
# start before the one ahead of it has ended waits for it, so that the
# points stay in order.
proc ::power::pwl {initial edges high} {
    set level [expr {$initial ? $high : 0}]
    set points [list 0 $level]
    set last 0.0
    foreach edge $edges {
        lassign $edge start end rising
        set start [expr {max($start, $last + 1e-4)}]
        set end   [expr {max($end, $start + 1e-4)}]
        lappend points [format %.4fn $start] $level
        set level [expr {$rising ? $high : 0}]
        lappend points [format %.4fn $end] $level
        set last $end
    }
    join $points " "
}

# Largest shift in ns between the middles of two runs' edges of one signal,
# which must start at one level and make the same edges
proc ::power::shift {name reference other} {
    lassign $reference reference_initial reference_edges
    lassign $other other_initial other_edges
    if {$reference_initial != $other_initial
            || [llength $reference_edges] != [llength $other_edges]} {
        error [format "power: %s starts at %d with %d edges in one run and at %d with %d in the other" \
            $name $reference_initial [llength $reference_edges] $other_initial [llength $other_edges]]
    }
    set largest 0.0
    foreach first $reference_edges second $other_edges {
        if {[lindex $first 2] != [lindex $second 2]} {
            error "power: $name makes its edges in another order in the two runs"
        }
        set middle [expr {([lindex $first 0] + [lindex $first 1]) / 2.0}]
        set shift [expr {abs(([lindex $second 0] + [lindex $second 1]) / 2.0 - $middle)}]
        set largest [expr {max($largest, $shift)}]
    }
    return $largest
}

# ============================================================================
# Input capacitance
# ============================================================================
# Capacitance in F on net of subcircuit top: every capacitor on it, counted
# whole, and the gate of every MOSFET on it, through the subcircuits of text

proc ::power::input_load {text top net} {
    set subcircuits [dict create]
    set name {}
    set statement {}
    foreach line [split [string tolower $text] \n] {
        if {[string match "+*" $line]} {
            append statement " " [string range $line 1 end]
            continue
        }
        if {$name ne {}} {
            dict lappend subcircuits $name $statement
        }
        set statement $line
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            # the first definition holds, as in ngspice
            set name [lindex $words 1]
            if {[dict exists $subcircuits $name]} {
                set name {}
            } else {
                dict set subcircuits $name [list [lrange $words 2 end]]
            }
            set statement {}
        } elseif {[lindex $words 0] eq ".ends"} {
            set name {}
        }
    }
    if {![dict exists $subcircuits $top]} {
        error "power: no subcircuit $top"
    }
    Load $subcircuits $top $net
}

proc ::power::Load {subcircuits top net} {
    variable gate_area
    variable gate_edge
    set statements [dict get $subcircuits $top]
    set ports [lindex $statements 0]
    set total 0.0
    foreach statement [lrange $statements 1 end] {
        set words [regexp -all -inline {\S+} $statement]
        if {$net ni [lrange $words 1 end]} {
            continue
        }
        set parameters [dict create m 1]
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([a-z]+)=(\S+)$} $word -> key value]} {
                dict set parameters $key $value
            } else {
                lappend nodes $word
            }
        }
        switch -glob -- [lindex $words 0] {
            c* {
                set total [expr {$total + [Number [lindex $nodes 2]]}]
            }
            x* {
                set model [lindex $nodes end]
                set nodes [lrange $nodes 0 end-1]
                if {[regexp {__[np]fet_} $model]} {
                    if {[lindex $nodes 1] eq $net} {
                        set width  [Number [dict get $parameters w]]
                        set length [Number [dict get $parameters l]]
                        set total [expr {$total + [Number [dict get $parameters m]] *
                            ($gate_area * $width * $length + $gate_edge * $width)}]
                    }
                } elseif {[dict exists $subcircuits $model]} {
                    foreach node $nodes port [lindex [dict get $subcircuits $model] 0] {
                        if {$node eq $net} {
                            set total [expr {$total + [Load $subcircuits $model $port]}]
                        }
                    }
                } else {
                    error "power: [lindex $words 0] on $net is a $model, whose load is unknown"
                }
            }
        }
    }
    return $total
}

# Value of a SPICE number with an optional scale factor
proc ::power::Number {text} {
    if {![regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?[a-z]*$} $text -> value unit]
            || ![string is double -strict $value]} {
        error "power: '$text' is not a number"
    }
    set scales {{} 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
    expr {$value * [dict get $scales $unit]}
}

# ============================================================================
# Averages
# ============================================================================
# Mean power in W over segments of equal length, from each segment's mean
# currents in A. The analog run gives vdd as ngspice gives it (negative
# while it delivers) and the current into each analog block's supply branch
# and into the stand-in buffers of the sequencer's outputs, which must add
# up to vdd. The sequencer run gives the sequencer's branch and the clk
# source's power. The supply is the blocks' sum.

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
        set drawn [dict get $segment stand_in]
        foreach block [lrange $blocks 0 end-1] {
            set drawn [expr {$drawn + [dict get $segment $block]}]
        }
        set delivered [expr {-[dict get $segment vdd]}]
        if {!($delivered > 0) || abs($drawn - $delivered) > 1e-3 * $delivered} {
            error [format "power: the analog run's branches draw %.3f uA of the supply's %.3f uA" \
                [expr {$drawn * 1e6}] [expr {$delivered * 1e6}]]
        }
        foreach block $blocks {
            set power [expr {[dict get $segment $block] * $vdd / $count}]
            dict set result $block [expr {[dict get $result $block] + $power}]
            dict set result supply [expr {[dict get $result supply] + $power}]
        }
        dict set result clock_source [expr {[dict get $result clock_source] + [dict get $segment clock] / $count}]
    }
    return $result
}

# ============================================================================
# Bench
# ============================================================================

proc ::power::main {root} {
    variable blocks
    variable inputs
    variable outputs

    set seed     1
    set mean     1000.0   ;# ns
    set record   10000.0  ;# ns
    set count    2
    set warmup   240.0    ;# ns
    set length   [expr {$record / $count}]
    set stop     [expr {$warmup + $length}]
    set jobs     [processes [array get ::env]]

    set folder [file normalize $::env(SIGNOFF_DIR)]
    set vdd    $::env(SIGNOFF_VDD)
    set cells  [file join $root build rtl sequencer_cells.spice]
    set kit    [file join $root build kit sky130_fd_sc_hd.spice]
    foreach path [list $cells $kit] {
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

    # ------------------------------------------------------------------------
    # Sequencer RTL in the analog runs
    # ------------------------------------------------------------------------
    # The RTL is built here with the routed build's IDLE, and the output
    # buffers of benches/sequencer.inc draw from a branch of their own,
    # because they stand in for the routed sequencer's buffers. The image
    # keeps a lower-case name in the run folder, where ngspice runs, since
    # ngspice lowers the case of sim_args.

    set image sequencer_idle257.vvp
    set sources [lmap name {clock_gate sequencer sequencer_cosim} {file join $root rtl $name.sv}]
    if {[catch {exec iverilog -g2012 -o [file join $folder $image] -s sequencer_cosim \
            -P sequencer_cosim.HOLDOFF=4 -P sequencer_cosim.IDLE=257 {*}$sources 2>@1} message]} {
        error "power: the sequencer RTL does not compile: $message"
    }
    set stand_in [Read [file join $root benches sequencer.inc]]
    if {[regsub {(sim_args\s*=\s*\[\s*")[^"]*(")} $stand_in "\\1./$image\\2" stand_in] != 1
            || [regsub -all -line {^(xbuffer_\S+\s+\S+\s+0\s+0\s+)vdd\s+vdd\M} $stand_in \
                {\1vdd_stand_in vdd_stand_in} stand_in] != 6} {
        error "power: benches/sequencer.inc has not one co-simulation and six output buffers on vdd"
    }

    set saves    {i(vdd) v(vdd) v(vdd_stand_in)}
    set measures [list "let stand_in_drop = v(vdd) - v(vdd_stand_in)"]
    foreach block $analog {
        lappend saves "v(xdut.vdd_$block)"
        lappend measures "let ${block}_drop = v(vdd) - v(xdut.vdd_$block)"
    }
    foreach name [concat stand_in $analog] {
        lappend measures [format "meas tran %-17s avg %-14s from=%sn to=%sn" \
            ${name}_current ${name}_drop $warmup $stop]
    }
    set compared [concat $outputs data_valid]
    set probes [lmap name [concat $inputs $compared] {string cat v( $name )}]

    # ------------------------------------------------------------------------
    # Loads of the sequencer's outputs
    # ------------------------------------------------------------------------
    # The sequencer runs see the core's capacitance on arm, rst, az and fire,
    # read from the netlist that the analog runs simulate (the first
    # definition of core, as ngspice takes it). The sequencer's own input
    # pins are left out of the analog runs. They hold about 2.5 fF each and
    # rise about ten times a segment, which is some 0.02 uW.

    set netlist [Read $::env(SIGNOFF_NETLIST)]\n[Read [file join $root cells core.spice]]\n[Read $kit]
    set loads {}
    foreach output $outputs {
        lappend loads [format "cload_%-4s %-4s 0 %.4e" $output $output [input_load $netlist core $output]]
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
    # A segment is two runs. The analog run holds the analog top with the
    # sequencer's RTL through d_cosim, at the pair deck's tolerance and
    # with its xtrtol, which gives back the step control that d_cosim takes
    # away. The sequencer run holds the routed netlist in transistors and
    # the clk source, and its inputs repeat the analog run's edges. In one
    # deck, the extracted core was solved at each of the 59 steps that an
    # idle clock cycle of the sequencer takes.
    #
    # The sequencer runs keep reltol 1e-3, trapezoidal steps of up to 10 ns
    # and device bypass. At reltol 3e-4 with steps of up to 5 ns and no
    # bypass, which the count bench qualifies, segment 0 took 1.51 times
    # the Newton iterations and read the sequencer 0.58% lower. A flop that
    # the looser tolerance made miss or repeat a transition would leave the
    # RTL's sequence, which the bench checks edge by edge on the outputs.
    #
    # The analog runs go first, so that two processes run both segments at
    # once.

    set times [arrivals::times $seed $mean 0.0 $record]
    set runs  {}
    set index 0
    foreach shifted [segments $times $length $count $warmup] {
        # step stops where the RTL may change an output; with IDLE = 257 no
        # refresh falls inside a segment, so the windows of 200 idle cycles
        # only add stops
        set stops [deck::stop_lines [deck::stop_windows $shifted $stop]]
        deck::write [file join $folder analog$index.cir] \
            "power analog segment $index, sequencer RTL through d_cosim, HOLDOFF = 4 and IDLE = 257 cycles" \
            $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $root {} \
            [deck::spad_pwl $shifted] \
            "$supplies
$top
$stand_in
rstand_in vdd vdd_stand_in 1
$stops

.save [join $saves] [join $probes]
.options method=trap reltol=3e-4

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
tran 1n ${stop}n 0 5n
meas tran vdd_current       avg i(vdd)         from=${warmup}n to=${stop}n
[join $measures \n]
wrdata analog$index.txt [join $probes]
rusage all
.endc"
        lappend runs [dict create name analog$index]
        incr index
    }
    for {set index 0} {$index < $count} {incr index} {
        lappend runs [dict create name sequencer$index after analog$index index $index]
    }

    # Each run writes its exit status when it ends. Its pipe is closed
    # then, which reaps the process, so that its CPU time is counted with
    # the bench's.
    set codes    [dict create]
    set channels [dict create]
    set waiting $runs
    set running {}
    while {$waiting ne {} || $running ne {}} {
        set still {}
        foreach name $running {
            set status [file join $folder $name.status]
            if {[file exists $status]} {
                catch {close [dict get $channels $name]}
                dict set codes $name [string trim [Read $status]]
            } else {
                lappend still $name
            }
        }
        set running $still

        set still {}
        foreach run $waiting {
            set name [dict get $run name]
            if {[llength $running] >= $jobs
                    || ([dict exists $run after] && ![dict exists $codes [dict get $run after]])} {
                lappend still $run
                continue
            }
            if {[dict exists $run after]} {
                set after [dict get $run after]
                if {[dict get $codes $after] ne "0"} {
                    dict set codes $name "not run after $after"
                    continue
                }
                if {[catch {Sequencer_deck $folder [dict get $run index] $stop $warmup \
                        $cells $instance $data_node $loads $vdd} message]} {
                    dict set codes $name "not run: $message"
                    continue
                }
            }
            file delete [file join $folder $name.status]
            dict set channels $name [open [list | sh -c \
                {cd "$1" && ngspice -b "$2.cir" > "$2.log" 2>&1; echo $? > "$2.status"} \
                sh $folder $name] r]
            lappend running $name
        }
        set waiting $still
        if {$running ne {}} {
            after 2000
        }
    }

    # ------------------------------------------------------------------------
    # Average
    # ------------------------------------------------------------------------

    set results {}
    set valid   0.0
    set shift   0.0
    set failed  {}
    for {set index 0} {$index < $count} {incr index} {
        set segment [dict create]
        foreach name [list analog$index sequencer$index] {
            set code [dict get $codes $name]
            if {$code ne "0"} {
                lappend failed "$name: ngspice exited with '$code'"
                continue
            }
            set text [Read [file join $folder $name.log]]
            set line [ngspice::errors $text]
            if {$line ne {}} {
                lappend failed "$name: $line"
                continue
            }
            if {[string match analog* $name]} {
                dict set segment vdd [ngspice::measure $text vdd_current]
                dict set segment stand_in [ngspice::measure $text stand_in_current]
                foreach block $analog {
                    dict set segment $block [ngspice::measure $text ${block}_current]
                }
            } else {
                dict set segment sequencer [ngspice::measure $text sequencer_current]
                dict set segment clock [ngspice::measure $text clock_w]
                set valid [expr {$valid + [ngspice::measure $text valid_cycles] / ($vdd * 20e-9)}]
                # The routed sequencer must make the RTL's edges, or its
                # run left the pairs that the analog run decided.
                set analog_waves [waves [Read [file join $folder analog$index.txt]]]
                set sequencer_waves [waves [Read [file join $folder $name.txt]]]
                foreach signal $compared {
                    set shift [expr {max($shift, [shift $signal \
                        [edges [dict get $analog_waves time] [dict get $analog_waves $signal] $vdd] \
                        [edges [dict get $sequencer_waves time] [dict get $sequencer_waves $signal] $vdd]])}]
                }
            }
        }
        lappend results $segment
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
    puts [format "output_shift_ns = %.2f" $shift]
    puts "arrivals = [llength $times]"
    puts "processes = $jobs"
}

# Deck of the routed sequencer for segment index, whose inputs repeat the
# edges that the analog run of the segment wrote. The header's kit library
# defines every cell of the netlist with its junction areas, and ngspice
# keeps the first definition of a subcircuit, so the kit's own SPICE
# library is not included.
proc ::power::Sequencer_deck {folder index stop warmup cells instance data_node loads vdd} {
    variable inputs
    variable outputs
    set waves [waves [Read [file join $folder analog$index.txt]]]
    set sources {}
    foreach input $inputs {
        lassign [edges [dict get $waves time] [dict get $waves $input] $vdd] initial edges
        lappend sources [format "v%-8s %-8s 0 pwl(%s)" $input $input [pwl $initial $edges $vdd]]
    }
    set probes [lmap name [concat $outputs data_valid] {string cat v( $name )}]

    set channel [open [file join $folder sequencer$index.cir] w]
    puts $channel "* power sequencer segment $index, routed sequencer in kit cells, HOLDOFF = 4 and IDLE = 257 cycles
.include $::env(SIGNOFF_HEADER)
.include $cells

vdd        vdd    0 {vdd}
rsequencer vdd    vdd_sequencer 1
vclk       clk    0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
vrst_n     rst_n  0 pwl(0 0 30n 0 30.2n {vdd})
venable    enable 0 {vdd}
[join $sources \n]

$instance
cload_data       $data_node 0 10f
cload_data_valid data_valid 0 10f
[join $loads \n]

bclock clock_power 0 v=-v(clk)*i(vclk)
.save v(clock_power) v(vdd) v(vdd_sequencer) [join $probes]
.options method=trap bypass=1 klu reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n ${stop}n 0 10n
let sequencer_drop = v(vdd) - v(vdd_sequencer)
meas tran sequencer_current avg sequencer_drop   from=${warmup}n to=${stop}n
meas tran clock_w           avg v(clock_power)   from=${warmup}n to=${stop}n
meas tran valid_cycles      integ v(data_valid)  from=${warmup}n to=${stop}n
wrdata sequencer$index.txt [join $probes]
rusage all
.endc
.end"
    close $channel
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
