# ----------------------------------------------------------------------------
# blocks.tcl   model parameters from block simulations on the core
# ----------------------------------------------------------------------------

namespace eval ::blocks {
    namespace export deck schedule measure parameters search conductance \
        ramp_capacitance swap_charge carried memory admittance

    # pairs of each transient, ns: first and second interval, and offset
    # trials in hold
    variable runs {
        {{700 700} {20 1500} {20 20 trials}}
        {{1500 20} {20 20 trials}}
    }

    # product sequence, ns
    variable release    5.0      ;# rst falls after the reset operating point
    variable cycle      20.0     ;# az falls one cycle after rst, with arm
    variable reset      100.0    ;# rst after a fired pair, five cycles
    variable gap        20.0     ;# arm rising to the first pulse
    variable read       15.0     ;# closing pulse to the residue reading
    variable fire       20.0     ;# closing pulse to fire in the pairs
    variable fired      15.0     ;# fire to the next reset
    variable edge       0.3      ;# control edges into the kit buffers
    variable margin     50.0     ;# ramp readings inside an interval

    # offset trials, ns within a trial
    variable slot       110.0
    variable strobe     70.0     ;# trial start to fire
    variable width      32.0
    variable decide     30.0     ;# fire rising to the decision reading
    variable trials     16       ;# fire slots in each window
    variable fine       10       ;# breakpoints after a fire edge
    variable spacing    0.4      ;# ns between them
    variable wait       6.0      ;# ready to fire, mean of the clock phase

    # offset search, V
    variable step       2.0e-3   ;# from 0 until the decision changes
    variable widest     24.0e-3  ;# the healthy core flips within 4 mV
    variable resolution 0.25e-3
    variable drive      100      ;# ohm, P and N in the trials

    # frequency of the AC runs
    variable frequency  1e6

    # longest kept interval, for the swing of top
    variable longest    1520.0
}

# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------
# The pairs of a transient follow one another as the sequencer runs them:
# fire after the closing pulse, rst and az with arm low for five cycles, az
# one cycle after rst, the next pair armed. The first pair starts from the
# reset operating point. Each 20/20 ns pair ends in hold, where a window of
# offset trials takes the place of its fire. Control points are in units
# of vdd.

proc ::blocks::schedule {pairs} {
    variable release
    variable cycle
    variable reset
    variable gap
    variable read
    variable fire
    variable fired
    variable edge
    variable slot
    variable strobe
    variable width
    variable trials
    variable fine
    variable spacing

    set armed [expr {$release + $cycle}]
    set rst   [list 0 1 $release 1 [expr {$release + $edge}] 0]
    set az    [list 0 1 $armed 1 [expr {$armed + $edge}] 0]
    set arm   [list 0 0 $armed 0 [expr {$armed + $edge}] 1]
    set shots {}
    set slots {}
    set spad  {}
    set list  {}
    foreach pair $pairs {
        lassign $pair first second mode
        set start [expr {$armed + $edge + $gap}]
        set swap  [expr {$start + $first}]
        set close [expr {$swap + $second}]
        lappend spad $start $swap $close
        set entry [dict create first $first second $second \
            start $start swap $swap close $close read [expr {$close + $read}]]

        if {$mode eq "trials"} {
            # offset trials in hold
            set hold [expr {$close + $read + 5.0}]
            for {set index 0} {$index < $trials} {incr index} {
                set begin [expr {$hold + $index * $slot}]
                lappend slots $begin [expr {$begin + $strobe}]
                lappend shots [expr {$begin + $strobe}] [expr {$begin + $strobe + $width}]
            }
            set stop [expr {$hold + $trials * $slot}]
            dict set entry hold $hold
            dict set entry end $stop
        } else {
            set shot [expr {$close + $fire}]
            set stop [expr {$shot + $fired}]
            lappend shots $shot [expr {$stop + $cycle / 2.0}]
            dict set entry end $stop
        }
        lappend list $entry
        if {[llength $list] == [llength $pairs]} {
            break
        }

        # reset and release
        set armed [expr {$stop + $reset + $cycle}]
        lappend rst $stop 0 [expr {$stop + $edge}] 1 \
            [expr {$stop + $reset}] 1 [expr {$stop + $reset + $edge}] 0
        lappend az $stop 0 [expr {$stop + $edge}] 1 $armed 1 [expr {$armed + $edge}] 0
        lappend arm $stop 1 [expr {$stop + $edge}] 0 $armed 0 [expr {$armed + $edge}] 1
    }

    set points [list 0 0]
    foreach {rise fall} $shots {
        lappend points $rise 0 [expr {$rise + $edge}] 1
        for {set index 1} {$index <= $fine} {incr index} {
            lappend points [expr {$rise + $edge + $spacing * $index}] 1
        }
        lappend points $fall 1 [expr {$fall + $edge}] 0
    }

    # fire time of the current trial, as a staircase
    set staircase [list 0 [lindex $slots 1]]
    set last [lindex $slots 1]
    foreach {begin shot} [lrange $slots 2 end] {
        lappend staircase [expr {$begin - 0.01}] $last $begin $shot
        set last $shot
    }

    dict create pairs $list spad $spad finish [dict get [lindex $list end] end] \
        rst $rst az $az arm $arm fire $points staircase $staircase
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# The analog top with its bench supplies, as in every deck, with rst, az,
# arm and fire each driven through a kit buffer. top and vref are each
# reached by a source through 1 mohm for the operating points, and P and
# N by sources through the drive resistor for the AC runs and the offset
# trials, each left at 1e15 ohm otherwise. In the trials N's source ramps
# at the second interval's slope and stops a set time before fire. The
# controls are written into the deck, since alter takes only a few hundred
# values. A bench switch gates fire off for the unused slots of a window,
# because a B source on the buffer's input multiplied the Newton
# iterations thirtyfold.
#
# The transient runs at a reltol of 3e-4 with trapezoidal steps of up to
# 5 ns, which the count bench passes in its whole mismatch set and at every
# corner (Ticora design failure notes, section 5.11); at 1e-3 a bridge flop
# took pulse 1 twice at ff_1v98_85. Against gear at 1e-4 this took 0.65 of
# the time and moved the offset at ss_1v62_m40 by one 0.25 mV step
# (section 5.15).

proc ::blocks::deck {path header netlist root vdd pairs} {
    set plan [schedule $pairs]
    set lines {}
    foreach {name node} {rst rst_q az az_q arm arm_q fire fire_pwl} {
        set points {}
        foreach {time level} [dict get $plan $name] {
            lappend points $time [expr {$level * $vdd}]
        }
        lappend lines "v$name $node 0 pwl(\n+ [Wrap [Pwl $points]]\n+ )"
    }
    lappend lines "vgate gate 0 1" "sfire fire_pwl fire_q gate 0 gated" "rfire fire_q 0 1e6" \
        ".model gated sw(vt=0.5 vh=0.1 ron=1 roff=1e12)"
    foreach name {rst az arm fire} {
        lappend lines "xbuffer_$name ${name}_q 0 0 vdd vdd $name sky130_fd_sc_hd__buf_2"
    }
    lappend lines "vstrobe strobe 0 pwl(\n+ [Wrap [Pwl [dict get $plan staircase]]]\n+ )"
    deck::write $path \
        "model parameters: current, plates, swap charge, memory and offset" \
        $header $netlist $root {supplies.inc} [deck::spad_pwl [dict get $plan spad]] \
        [join $lines \n]\n$::blocks::probes
}

variable ::blocks::probes {
vtop     top_source  0 {vref}
rtop     top_source  xdut.top 1e15
vhold    hold_source 0 {vref}
rhold    hold_source vref 1e15
vn       n_level     0 {vref}
vslope   slope       0 0
vdelay   delay       0 0
bn       n_source    0 v=v(n_level)+v(slope)*min(0, time*1e9-v(strobe)+v(delay))
rn       n_source    xdut.n 1e15
vp       p_source    0 {vref}
rp       p_source    xdut.p 1e15
bresidue residue     0 v=v(xdut.p)-v(xdut.n)
.options method=trap reltol=3e-4
.save v(decision) v(decided) v(residue) v(xdut.p) v(xdut.top) v(vref)
+ v(state1) v(state0) v(ready) i(vtop) i(vp) bn#branch
}

proc ::blocks::Pwl {points} {
    set text {}
    foreach {time value} $points {
        lappend text [format %.3fn $time] $value
    }
    return [join $text]
}

# PWL points on continuation lines, six pairs to a line
proc ::blocks::Wrap {text} {
    set lines {}
    set words [split $text]
    for {set index 0} {$index < [llength $words]} {incr index 12} {
        lappend lines [join [lrange $words $index [expr {$index + 11}]]]
    }
    return [join $lines "\n+ "]
}

# ----------------------------------------------------------------------------
# ngspice helpers
# ----------------------------------------------------------------------------

proc ::blocks::Find {channel log name expression time} {
    set output [ngspice::send $channel \
        "meas tran $name find $expression at=[format %.3fn $time]" $log]
    return [ngspice::measure $output $name]
}

proc ::blocks::When {channel log name expression level edge from} {
    set output [ngspice::send $channel \
        "meas tran $name when $expression=$level $edge=1 td=[format %.3fn $from]" $log]
    return [expr {[ngspice::measure $output $name] * 1e9}]
}

proc ::blocks::Until {channel log time} {
    ngspice::send $channel "delete all\nstop when time > [format %.3fn $time]\nresume" $log
}

# Real and imaginary parts of "name = re,im" as printed for an AC vector
proc ::blocks::admittance {output name} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+?),(\S+)\s*$} $line -> key real imaginary]
                && $key eq $name} {
            if {![string is double -strict $real] || ![string is double -strict $imaginary]} {
                error "blocks: $name is '$real,$imaginary', not a complex number"
            }
            if {$found ne {}} {
                error "blocks: $name printed twice"
            }
            set found [list $real $imaginary]
        }
    }
    if {$found eq {}} {
        error "blocks: no complex value for $name"
    }
    return $found
}

# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------

# Output conductance from the source current at vref - swing and vref + swing
proc ::blocks::conductance {low high swing} {
    if {!($swing > 0)} {
        error "blocks: swing of $swing V"
    }
    return [expr {($low - $high) / (2.0 * $swing)}]
}

# Capacitance that a ramp charges, from two readings of the residue
# (direction 1 rising, -1 falling) and of top. The source loses g times
# top's mean rise over vref.
proc ::blocks::ramp_capacitance {current conductance direction times residues tops vref} {
    lassign $times early late
    lassign $residues first last
    lassign $tops top_early top_late
    set rise [expr {$direction * ($last - $first)}]
    if {!($late > $early) || !($rise > 0)} {
        error "blocks: the ramp moves [format %.4g $rise] V the wrong way from $early to $late ns"
    }
    set flowing [expr {$current - $conductance * (($top_early + $top_late) / 2.0 - $vref)}]
    return [expr {$flowing * ($late - $early) * 1e-9 / $rise}]
}

# Swap charge: what the residue of a pair leaves once the model's own terms
# are taken out, intervals in ns
proc ::blocks::swap_charge {current conductance capacitance charging discharging first second residue} {
    set t1 [expr {$first * 1e-9}]
    set t2 [expr {$second * 1e-9}]
    set v1 [expr {$current * $t1 / $charging}]
    set droop [expr {$conductance * ($current * $t1 * $t1 / (2.0 * $charging)
                                     + $v1 * $t2
                                     - $current * $t2 * $t2 / (2.0 * $discharging))}]
    return [expr {$capacitance * $v1 - $current * $t2 - $droop - $residue * $discharging}]
}

# Capacitance of top whose charge crosses the swap: the swap charge that a
# pair with a long first interval seems to have beyond that of a short
# one, over the long pair's V1, first interval in ns
proc ::blocks::carried {current charging first long short} {
    set v1 [expr {$current * $first * 1e-9 / $charging}]
    if {!($v1 > 0.05)} {
        error "blocks: V1 of $v1 V is too small to show top's charge"
    }
    return [expr {($long - $short) / $v1}]
}

# Reset memory of a quantity measured after a pair that left before_high
# and after one that left before_low: its change over the change of the
# residue before it, and its value after a residue of zero
proc ::blocks::memory {before_high before_low after_high after_low} {
    set span [expr {$before_high - $before_low}]
    if {!($span > 0.05)} {
        error "blocks: the pairs before the test pairs differ by only $span V"
    }
    set slope [expr {($after_high - $after_low) / $span}]
    list $slope [expr {$after_high - $slope * $before_high}]
}

# ----------------------------------------------------------------------------
# Current, droop and capacitances at the reset operating point
# ----------------------------------------------------------------------------
# In the reset state dump joins top to vref. With top and vref both forced
# to the same voltage, and the bench's vref source moved with them, dump
# carries nothing and the source on top takes the whole current. The droop
# is the slope of that current across the swing of top. It is about 1e-4
# of the current, so these operating points are solved to a reltol of
# 1e-6, and the transient goes back to 3e-4. The capacitor units are
# valued by the simulator, with the corner and the sample's mismatch.

proc ::blocks::Source {channel log voltage} {
    set output [ngspice::send $channel \
        "alter vtop dc = $voltage\nalter vhold dc = $voltage\nalter vvref dc = $voltage\nop\nprint i(vtop)" $log]
    return [ngspice::measure $output i(vtop)]
}

proc ::blocks::Current {channel log reference charging} {
    variable longest
    ngspice::send $channel "alter rtop = 1e-3\nalter rhold = 1e-3\noption reltol=1e-6" $log
    set current [Source $channel $log $reference]
    if {!($current > 0)} {
        error "blocks: source current $current A is not positive"
    }
    set swing [expr {$current * $longest * 1e-9 / $charging}]
    set low   [Source $channel $log [expr {$reference - $swing}]]
    set high  [Source $channel $log [expr {$reference + $swing}]]
    ngspice::send $channel [join [list \
        "alter vtop dc = $reference" "alter vhold dc = $reference" "alter vvref dc = $reference" \
        "alter rtop = 1e15" "alter rhold = 1e15" "option reltol=3e-4"] \n] $log
    list $current [conductance $low $high $swing] $swing
}

# Capacitances among P, N and top from two AC runs at the reset operating
# point, the first driving P and the second top, with the other two and
# vref held at vref. C is what couples P to N, the preamp's input pair
# included, and top's own share is what it has to every net but the
# plates.
proc ::blocks::Alternating {channel log reference} {
    variable frequency
    set omega [expr {2.0 * acos(-1) * $frequency}]
    ngspice::send $channel [join [list \
        "alter vtop dc = $reference" "alter vp dc = $reference" "alter vn dc = $reference" \
        "alter rtop = 1e-3" "alter rhold = 1e-3" "alter rp = 1e-3" "alter rn = 1e-3"] \n] $log
    set values {}
    foreach {name source} {p vp top vtop} {
        set output [ngspice::send $channel [join [list "alter $source acmag = 1" \
            "ac lin 1 $frequency $frequency" "print i(vtop) i(vp) bn#branch" \
            "alter $source acmag = 0"] \n] $log]
        foreach {other vector} {top i(vtop) p i(vp) n bn#branch} {
            set current [lindex [admittance $output $vector] 1]
            dict set values $name $other [expr {($other eq $name ? -1 : 1) * $current / $omega}]
        }
    }
    ngspice::send $channel [join [list \
        "alter rtop = 1e15" "alter rhold = 1e15" "alter rp = 1e15" "alter rn = 1e15"] \n] $log
    dict create \
        capacitance [dict get $values p n] \
        p_top       [dict get $values top p] \
        n_top       [dict get $values top n] \
        top         [expr {[dict get $values top top] - [dict get $values top p]
                           - [dict get $values top n]}]
}

proc ::blocks::Units {channel log units path} {
    set mim 0.0
    foreach unit $units {
        set name "@c.$path.[string tolower $unit].c1\[capacitance\]"
        set output [ngspice::send $channel "print $name" $log]
        set mim [expr {$mim + [ngspice::measure $output $name]}]
    }
    if {!($mim > 0)} {
        error "blocks: capacitor units of $mim F"
    }
    return $mim
}

# ----------------------------------------------------------------------------
# Pairs
# ----------------------------------------------------------------------------
# Each pulse must change the bridge state once. The first interval of the
# 1500/20 ns pair gives the charging capacitance and the second interval
# of the 20/1500 ns pair the discharging one. Each 20/20 ns pair follows
# one of them and ends in hold. Only nets labelled in the core's top cell
# are probed, since a layout fault keeps no others.

proc ::blocks::Pair {channel log vdd pair index} {
    variable margin
    set half [expr {$vdd / 2.0}]
    foreach {name time expected} [list \
            armed [dict get $pair start] 00 first [dict get $pair swap] 01 \
            swap [dict get $pair close] 11 hold [dict get $pair read] 10] {
        set state {}
        foreach line {state1 state0} {
            set level [Find $channel $log ${line}_${name}_$index v($line) [expr {$time - 1}]]
            append state [expr {$level > $half}]
        }
        if {$state ne $expected} {
            error "blocks: pair $index reads $state, not $expected, before [format %.0f $time] ns"
        }
    }

    # ramp readings inside each long interval
    set ramps {}
    foreach {name from to} [list \
            charging [dict get $pair start] [dict get $pair swap] \
            discharging [dict get $pair swap] [dict get $pair close]] {
        if {$to - $from < 4 * $margin} {
            continue
        }
        set times [list [expr {$from + $margin}] [expr {$to - $margin}]]
        set residues {}
        set tops {}
        foreach time $times suffix {early late} {
            lappend residues [Find $channel $log ${name}_${suffix}_$index v(residue) $time]
            lappend tops [Find $channel $log top_${name}_${suffix}_$index v(xdut.top) $time]
        }
        set vref [Find $channel $log vref_${name}_$index v(vref) [lindex $times 1]]
        dict set ramps $name [list $times $residues $tops $vref]
    }

    dict merge $pair [dict create ramps $ramps \
        residue [Find $channel $log residue_$index v(residue) [dict get $pair read]]]
}

# In hold: P's voltage, and ready after the state change
proc ::blocks::Hold {channel log vdd pair index} {
    set half  [expr {$vdd / 2.0}]
    set from  [expr {[dict get $pair close] - 1}]
    set hold  [When $channel $log hold_time_$index v(state0) $half fall $from]
    set ready [When $channel $log ready_time_$index v(ready) $half rise $from]
    dict create \
        plate [Find $channel $log plate_hold_$index v(xdut.p) [dict get $pair read]] \
        ready [expr {$ready - $hold}]
}

# ----------------------------------------------------------------------------
# Offset search
# ----------------------------------------------------------------------------
# From 0 outwards in steps until the decision changes, then bisection.
# decide is called with a flag that is set once a bracket holds and a
# level, and returns 0 or 1. Inside a bracket it may instead raise
# BLOCKS BALANCED with its level, which is then the flip.

proc ::blocks::search {decide step widest resolution} {
    set level 0.0
    set start [{*}$decide 0 $level]
    set direction [expr {$start ? -1 : 1}]
    while {1} {
        set next [expr {$level + $direction * $step}]
        if {abs($next) > $widest + 1e-12} {
            error "blocks: no flip of the comparator within [expr {$widest * 1e3}] mV"
        }
        if {[{*}$decide 0 $next] != $start} {
            break
        }
        set level $next
    }
    set low  [expr {min($level, $next)}]
    set high [expr {max($level, $next)}]
    try {
        return [flip::search [list {*}$decide 1] $low $high $resolution]
    } trap {BLOCKS BALANCED} {message options} {
        return [lindex [dict get $options -errorcode] 2]
    }
}

# In hold, P is held at its own hold voltage through the drive resistor
# beside S4, because S4 alone lets P follow each step of N for about
# 100 ns at ss_1v62_m40. N ramps as in the second interval and stops
# before fire by the delay of ready plus the clock wait. The window's
# remaining slots then pass with the drives released and fire gated off,
# unless the window is the last of the transient (follow 0), which ends
# with the search.
proc ::blocks::Offset {channel log vdd pair plate slope delay follow} {
    variable step
    variable widest
    variable resolution
    variable drive
    variable strobe
    if {!($delay > 0 && $delay < $strobe - 30.0)} {
        error "blocks: ready and the clock wait take $delay ns"
    }
    set ::blocks::used 0
    set ::blocks::decisions {}
    ngspice::send $channel [join [list \
        "alter vp dc = $plate" "alter rp = $drive" "alter rn = $drive" \
        "alter vslope dc = $slope" "alter vdelay dc = $delay"] \n] $log
    set flip [search [list ::blocks::Trial $channel $log $vdd [dict get $pair hold] $plate] \
        $step $widest $resolution]
    ngspice::send $channel [join [list \
        "alter vgate dc = 0" "alter vslope dc = 0" "alter rp = 1e15" "alter rn = 1e15"] \n] $log
    if {$follow} {
        Until $channel $log [dict get $pair end]
        ngspice::send $channel "alter vgate dc = 1" $log
    }
    return [list $flip $::blocks::used]
}

# A decision already taken at a level is reused. At ss_1v62_m40 the latch
# took 11 ns to decide 0.5 mV from its flip point, so each trial leaves it
# 30 ns. A trial still undecided then, inside a bracket of two decided
# levels, is balanced within the latch's own resolving window.
proc ::blocks::Trial {channel log vdd hold plate bracketed level} {
    variable slot
    variable trials
    variable strobe
    variable decide
    set key [format %.6e $level]
    if {[dict exists $::blocks::decisions $key]} {
        return [dict get $::blocks::decisions $key]
    }
    set index $::blocks::used
    if {$index >= $trials} {
        error "blocks: the offset search needs more than $trials trials"
    }
    incr ::blocks::used
    set start [expr {$hold + $index * $slot}]
    set time  [expr {$start + $strobe + $decide}]
    set name  [format %.0f_%d $hold $index]
    ngspice::send $channel "alter vn dc = [expr {$plate + $level}]" $log
    Until $channel $log [expr {$start + $slot}]

    set decided [Find $channel $log decided_$name v(decided) $time]
    if {$decided < $vdd / 2.0} {
        if {$bracketed} {
            return -code error -errorcode [list BLOCKS BALANCED $level] \
                "blocks: the comparator is balanced at [expr {$level * 1e3}] mV"
        }
        error "blocks: no decision in offset trial $index at [expr {$level * 1e3}] mV"
    }
    set bit [expr {[Find $channel $log decision_$name v(decision) $time] > $vdd / 2.0 ? 1 : 0}]
    dict set ::blocks::decisions $key $bit
    return $bit
}

# ----------------------------------------------------------------------------
# All parameters
# ----------------------------------------------------------------------------
# The charging and discharging capacitances are the ramps' own, so they
# hold every device on P, N and top in the state of its interval. C and
# top's share come from the AC runs.
#
# Each 20/20 ns pair gives a residue and an offset. The reset memory k is
# the change of their sum over the change of the residue before, and the
# swap charge and offset are taken where that residue is zero. The
# 700/700 ns pair then gives the charge that the swap leaves beyond the
# parked equations, as carried charge. Its N comes back near vref, as at a
# flip, where a pair with a short second interval would leave N 0.4 V low
# and read the plates' junctions there as carried charge. The transition
# skew rides in the swap charge as I times the skew. The count bench
# measures the skew itself at the switch gates (bridge_skew).
#
# The offset is V(N) - V(P) at the flip with fire at the mean clock phase
# after ready, because SPAD arrivals do not follow the clock.
#
# The pairs run as two transients, each ending with its window's search,
# so that no unused trial slot is simulated. The second deck is read into
# the same process after remcirc, where the sample's mismatch draws repeat
# in the same order (the source current at the operating point of a
# mismatch sample read the same to seven digits in both).

proc ::blocks::measure {channel log vdd reference netlist_text path decks} {
    variable wait

    set wiring [plates::read $netlist_text]
    set mim    [Units $channel $log [dict get $wiring units] $path]
    set drawn  [plates::model $wiring $mim]
    set estimate [expr {[dict get $drawn capacitance] + [dict get $drawn plate_p]
                        + [dict get $drawn top]}]

    lassign [Current $channel $log $reference $estimate] current conductance swing
    set coupled [Alternating $channel $log $reference]
    set capacitance [dict get $coupled capacitance]

    # 700/700 ns; 20/1500 and 20/20 ns, trials; then 1500/20 and 20/20 ns,
    # trials, from the operating point again
    set roles {returning long_second test_low long_first test_high}
    set read {}
    set flips {}
    set trials 0
    set index 0
    foreach run $::blocks::runs deck $decks {
        if {$index > 0} {
            ngspice::send $channel "remcirc\nsource $deck" $log
        }
        set plan [schedule $run]
        set last [lindex [dict get $plan pairs] end]
        foreach pair [dict get $plan pairs] {
            if {[dict exists $pair hold]} {
                set until [dict get $pair hold]
            } else {
                set until [expr {[dict get $pair read] + 1}]
            }
            if {$pair eq [lindex [dict get $plan pairs] 0]} {
                ngspice::send $channel [format "stop when time > %.3fn\ntran 0.2n %.3fn 0 5n" \
                    $until [dict get $plan finish]] $log
            } else {
                Until $channel $log $until
            }
            lappend read [Pair $channel $log $vdd $pair $index]
            if {[lindex $roles $index] eq "long_second"} {
                lassign [dict get [lindex $read end] ramps discharging] times residues tops vref
                set discharging [ramp_capacitance $current $conductance -1 $times $residues $tops $vref]
            }
            if {[dict exists $pair hold]} {
                set hold [Hold $channel $log $vdd $pair $index]
                lassign [Offset $channel $log $vdd $pair [dict get $hold plate] \
                    [expr {$current / $discharging * 1e-9}] \
                    [expr {[dict get $hold ready] + $wait}] \
                    [expr {$pair ne $last}]] flip used
                lappend flips $flip
                incr trials $used
            }
            incr index
        }
    }
    lassign $read {*}$roles
    lassign [dict get $long_first ramps charging] times residues tops vref
    set charging [ramp_capacitance $current $conductance 1 $times $residues $tops $vref]
    set values [plates::operating $capacitance $charging $discharging [dict get $coupled top]]

    set before_high [dict get $long_first residue]
    set before_low  [dict get $long_second residue]
    lassign [memory $before_high $before_low \
        [dict get $test_high residue] [dict get $test_low residue]] plate_memory residue
    lassign [memory $before_high $before_low \
        [lindex $flips 1] [lindex $flips 0]] comparator_memory offset
    set swap_charge [swap_charge $current $conductance $capacitance $charging $discharging \
        [dict get $test_low first] [dict get $test_low second] $residue]
    set carried [carried $current $charging [dict get $returning first] \
        [swap_charge $current $conductance $capacitance $charging $discharging \
            [dict get $returning first] [dict get $returning second] \
            [dict get $returning residue]] \
        $swap_charge]

    dict merge $values [dict create \
        current           $current \
        conductance       $conductance \
        swap_charge       $swap_charge \
        carried           $carried \
        skew              0.0 \
        offset            $offset \
        memory            [expr {$plate_memory + $comparator_memory}] \
        plate_memory      $plate_memory \
        comparator_memory $comparator_memory \
        charging          $charging \
        discharging       $discharging \
        drawn_capacitance [dict get $drawn capacitance] \
        drawn_plate_p     [dict get $drawn plate_p] \
        drawn_plate_n     [dict get $drawn plate_n] \
        drawn_top         [dict get $drawn top] \
        residue           $residue \
        residue_high      $before_high \
        residue_low       $before_low \
        flip_high         [lindex $flips 1] \
        flip_low          [lindex $flips 0] \
        ready             [dict get $hold ready] \
        swing             $swing \
        trials            $trials]
}

# One ngspice process on the netlist of this corner and sample, writing
# its two decks and its log into folder
proc ::blocks::parameters {root folder name header netlist_path vdd reference} {
    set channel [open $netlist_path]
    set netlist [read $channel]
    close $channel

    set decks {}
    foreach run $::blocks::runs suffix {{} _second} {
        set path [file join $folder $name$suffix.cir]
        deck $path $header $netlist_path $root $vdd $run
        lappend decks $path
    }

    set log [open [file join $folder ngspice.log] w]
    set channel [ngspice::open]
    try {
        ngspice::send $channel [ngspice::settings] $log
        ngspice::send $channel "source [lindex $decks 0]" $log
        return [measure $channel $log $vdd $reference $netlist xdut.xcore $decks]
    } finally {
        ngspice::close $channel
        close $log
    }
}
