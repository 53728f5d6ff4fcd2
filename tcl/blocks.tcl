# ----------------------------------------------------------------------------
# blocks.tcl   model parameters from block simulations on the core
# ----------------------------------------------------------------------------

namespace eval ::blocks {
    namespace export deck measure parameters

    # swap pair, ns from the reset operating point
    variable release    5.0      ;# rst falls
    variable armed      25.0     ;# az falls, arm rises
    variable first      40.0     ;# first pulse
    variable interval   200.0    ;# both intervals
    variable settle     30.0     ;# closing pulse to the residue reading

    # offset trials, ns within a trial
    variable trial      120.0
    variable fire       85.0     ;# about four preamp time constants
    variable width      32.0
    variable read       30.0     ;# fire rising to the decision reading
    variable trials     16       ;# fire slots in the deck
    variable fine       10       ;# breakpoints after a fire edge
    variable spacing    0.4      ;# ns between them

    # offset search, V
    variable step       2.0e-3   ;# from 0 until the decision changes
    variable widest     24.0e-3  ;# the healthy core flips within 4 mV
    variable resolution 0.25e-3
    variable drive      1k       ;# N drive resistor

    # longest kept interval, for the swing of top
    variable longest    1520.0
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# The analog top with its bench supplies, as in every deck. top and vref
# are each reached by a source through 1 mohm for the operating points, and
# N and P by sources through the drive resistor for the offset search, each
# left at 1e15 ohm otherwise. The controls of the swap pair and every fire slot
# are written into the deck, since alter takes only a few hundred values.
#
# The deck keeps the reltol of 1e-4 of every transistor row, because at
# 1e-3 a bridge flop took pulse 1 twice at ff_1v98_85.

proc ::blocks::deck {path header netlist root vdd} {
    variable first
    variable interval
    variable settle
    set pulses [list $first [expr {$first + $interval}] [expr {$first + 2 * $interval}]]
    set hold [expr {$first + 2 * $interval + $settle}]
    set controls {}
    foreach {name points} [concat [Controls $vdd] [list fire [Fires $vdd $hold]]] {
        lappend controls "v$name $name 0 pwl(\n+ [Wrap $points]\n+ )"
    }
    deck::write $path \
        "model parameters: current, droop, swap charge, skew and offset" \
        $header $netlist $root {supplies.inc} [deck::spad_pwl $pulses] \
        [join $controls \n]\n$::blocks::probes
}

variable ::blocks::probes {
vtop     top_source  0 {vref}
rtop     top_source  xdut.top 1e15
vhold    hold_source 0 {vref}
rhold    hold_source vref 1e15
vn       n_source    0 {vref}
rn       n_source    xdut.n 1e15
vp       p_source    0 {vref}
rp       p_source    xdut.p 1e15
bresidue residue     0 v=v(xdut.p)-v(xdut.n)
.options method=gear
.save v(decision) v(decided) v(residue) v(xdut.p) v(state1) v(state0) i(vtop)
}

# ----------------------------------------------------------------------------
# Control waveforms
# ----------------------------------------------------------------------------
# The transient starts from the reset operating point (rst and az high,
# arm low), so the plates and the auto-zero are settled at time 0.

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

# rst, az and arm, each as a name and its points
proc ::blocks::Controls {vdd} {
    variable release
    variable armed
    list \
        rst [Pwl [list 0 $vdd $release $vdd [expr {$release + 1}] 0]] \
        az  [Pwl [list 0 $vdd $armed $vdd [expr {$armed + 1}] 0]] \
        arm [Pwl [list 0 0 $armed 0 [expr {$armed + 1}] $vdd]]
}

# One fire pulse for each trial slot. Breakpoints for 4 ns after each
# rising edge keep Gear's steps short while the latch regenerates, because
# long steps damp it near the flip point (no breakpoints moved the flip by
# 0.22 mV at tt, and 0.4 ns spacing agreed with 0.1 ns within 0.03 mV).
proc ::blocks::Fires {vdd from} {
    variable trial
    variable fire
    variable width
    variable trials
    variable fine
    variable spacing
    set points [list 0 0]
    for {set slot 0} {$slot < $trials} {incr slot} {
        set rise [expr {$from + $slot * $trial + $fire}]
        lappend points $rise 0 [expr {$rise + 1}] $vdd
        for {set step 1} {$step <= $fine} {incr step} {
            lappend points [expr {$rise + 1 + $spacing * $step}] $vdd
        }
        lappend points [expr {$rise + $width}] $vdd [expr {$rise + $width + 1}] 0
    }
    return [Pwl $points]
}

# ----------------------------------------------------------------------------
# ngspice helpers
# ----------------------------------------------------------------------------

proc ::blocks::Find {channel log name expression time} {
    set output [ngspice::send $channel \
        "meas tran $name find $expression at=[format %.3fn $time]" $log]
    return [ngspice::measure $output $name]
}

proc ::blocks::Until {channel log time} {
    ngspice::send $channel "delete all\nstop when time > [format %.3fn $time]\nresume" $log
}

# ----------------------------------------------------------------------------
# Current, droop and capacitor units
# ----------------------------------------------------------------------------
# In the reset state dump joins top to vref. With top and vref both forced
# to the same voltage, and the bench's vref source moved with them, dump
# carries nothing and the source on top takes the whole current. The droop is the slope of that current across the
# swing of top, vref + V1 at the end of the longest first interval and
# about vref - V1 at the start of the second. The droop over that swing is
# about 1e-4 of the current, so these operating points are solved to a
# reltol of 1e-6, and the transients then go back to 1e-4. The capacitor
# units are valued by the simulator, with the
# corner and the sample's mismatch.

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
        "alter rtop = 1e15" "alter rhold = 1e15" "option reltol=1e-4"] \n] $log
    list $current [expr {($low - $high) / (2.0 * $swing)}] $swing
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
# Swap pair and offset search
# ----------------------------------------------------------------------------
# One transient. A 200/200 ns pair ends in hold, where the residue gives
# the swap charge. The search then drives N through the resistor in hold
# and fires the latch once a trial. It resumes the same transient, so the
# auto-zero is the pair's own. P is held at its own hold voltage through
# the same resistor beside S4, because S4 alone lets P follow each step of
# N for about 100 ns at ss_1v62_m40, and the late settling held the search
# near its earlier trials. Only nets labelled in the core's top cell are
# probed, since a layout fault keeps no others.

proc ::blocks::Swap {channel log vdd} {
    variable first
    variable interval
    variable settle
    variable trial
    variable trials
    variable step
    variable widest
    variable resolution
    variable drive

    set second [expr {$first + $interval}]
    set third  [expr {$first + 2 * $interval}]
    set hold   [expr {$third + $settle}]
    set finish [expr {$hold + $trials * $trial}]
    ngspice::send $channel \
        "stop when time > [format %.3fn $hold]\ntran 0.2n [format %.3fn $finish] 0 5n" $log

    # one state change for each pulse
    foreach {name time expected} [list first $second 01 swap $third 11 hold $hold 10] {
        set state [expr {[Find $channel $log state1_$name v(state1) [expr {$time - 1}]] > $vdd / 2.0}]
        append state [expr {[Find $channel $log state0_$name v(state0) [expr {$time - 1}]] > $vdd / 2.0}]
        if {$state ne $expected} {
            error "blocks: the bridge reads $state, not $expected, before [format %.0f $time] ns"
        }
    }
    set residue [Find $channel $log residue_hold v(residue) [expr {$hold - 1}]]
    set plate   [Find $channel $log plate_hold v(xdut.p) [expr {$hold - 1}]]

    # from 0 outwards in steps until the decision changes, then bisection
    set ::blocks::slot 0
    set ::blocks::decisions {}
    ngspice::send $channel \
        "alter vp dc = $plate\nalter rp = $drive\nalter rn = $drive" $log
    set decide [list ::blocks::Trial $channel $log $vdd $hold $plate 0]
    set level 0.0
    set start [{*}$decide $level]
    set direction [expr {$start ? -1 : 1}]
    while {1} {
        set next [expr {$level + $direction * $step}]
        if {abs($next) > $widest + 1e-9} {
            error "blocks: no flip of the comparator within [expr {$widest * 1e3}] mV"
        }
        if {[{*}$decide $next] != $start} {
            break
        }
        set level $next
    }
    set low  [expr {min($level, $next)}]
    set high [expr {max($level, $next)}]
    set bracketed [lreplace $decide end end 1]
    try {
        set flip [flip::search $bracketed $low $high $resolution]
    } trap {BLOCKS BALANCED} {message options} {
        set flip [lindex [dict get $options -errorcode] 2]
    }

    dict create residue $residue flip $flip trials $::blocks::slot
}

# A decision already taken at a drive level is reused. At ss_1v62_m40 the
# latch took 11 ns to decide 0.5 mV from its flip point, so each trial
# leaves it 30 ns. A trial still undecided then, inside a bracket of two
# decided levels, is balanced within the latch's own resolving window, and
# its level is taken as the flip. Outside a bracket, no decision is an
# error.
proc ::blocks::Trial {channel log vdd hold plate bracketed level} {
    variable trial
    variable trials
    variable fire
    variable read
    set key [format %.6e $level]
    if {[dict exists $::blocks::decisions $key]} {
        return [dict get $::blocks::decisions $key]
    }
    set slot $::blocks::slot
    if {$slot >= $trials} {
        error "blocks: the offset search needs more than $trials trials"
    }
    incr ::blocks::slot
    set start [expr {$hold + $slot * $trial}]
    set time  [expr {$start + $fire + $read}]
    ngspice::send $channel "alter vn dc = [expr {$plate + $level}]" $log
    Until $channel $log [expr {$start + $trial}]

    set decided [Find $channel $log decided_$slot v(decided) $time]
    if {$decided < $vdd / 2.0} {
        if {$bracketed} {
            return -code error -errorcode [list BLOCKS BALANCED $level] \
                "blocks: the comparator is balanced at [expr {$level * 1e3}] mV"
        }
        error "blocks: no decision in offset trial $slot at [expr {$level * 1e3}] mV"
    }
    set bit [expr {[Find $channel $log decision_$slot v(decision) $time] > $vdd / 2.0 ? 1 : 0}]
    dict set ::blocks::decisions $key $bit
    return $bit
}

# ----------------------------------------------------------------------------
# All parameters
# ----------------------------------------------------------------------------
# The swap charge is what the residue of the 200/200 ns pair leaves once the
# model's own terms are taken out. The offset is V(N) - V(P) at the flip.
#
# The transition skew is carried in the swap charge, as the charge I times
# the skew, and the model's skew is zero. At one corner and sample the two
# are the same term. The count bench measures the skew itself at the switch
# gates (bridge_skew).
#
# The reset memory k is taken as zero. S2 holds N on vref through the reset
# and after az falls, so N keeps nothing of the previous residue. What P
# keeps is stored by the auto-zero and carried into the next residue alike,
# and cancels but for (Cn + Ctop) / C of itself, while the reset's own time
# constant (about 4 pF through a 2 um LVT switch) leaves far under 1e-6 of
# the residue after its 5 cycles.

proc ::blocks::measure {channel log vdd reference netlist_text path} {
    variable interval

    set plates [plates::read $netlist_text]
    set mim    [Units $channel $log [dict get $plates units] $path]
    set values [plates::model $plates $mim]

    set capacitance [dict get $values capacitance]
    set charging    [expr {$capacitance + [dict get $values plate_p] + [dict get $values top]}]
    set discharging [expr {$capacitance + [dict get $values plate_n] + [dict get $values top]}]
    lassign [Current $channel $log $reference $charging] current conductance swing

    set swap [Swap $channel $log $vdd]

    set t1    [expr {$interval * 1e-9}]
    set t2    [expr {$interval * 1e-9}]
    set first [expr {$current * $t1 / $charging}]
    set droop [expr {$conductance * ($current * $t1 * $t1 / (2.0 * $charging)
                                     + $first * $t2
                                     - $current * $t2 * $t2 / (2.0 * $discharging))}]
    set swap_charge [expr {$capacitance * $first - $current * $t2 - $droop
                           - [dict get $swap residue] * $discharging}]

    dict merge $values [dict create \
        current     $current \
        conductance $conductance \
        swap_charge $swap_charge \
        skew        0.0 \
        offset      [dict get $swap flip] \
        memory      0.0 \
        residue     [dict get $swap residue] \
        swing       $swing \
        trials      [dict get $swap trials]]
}

# One ngspice process on the netlist of this corner and sample, writing
# its deck and log into folder
proc ::blocks::parameters {root folder name header netlist_path vdd reference} {
    set channel [open $netlist_path]
    set netlist [read $channel]
    close $channel

    set path [file join $folder $name.cir]
    deck $path $header $netlist_path $root $vdd

    set log [open [file join $folder ngspice.log] w]
    set channel [ngspice::open]
    try {
        ngspice::send $channel [ngspice::settings] $log
        ngspice::send $channel "source $path" $log
        return [measure $channel $log $vdd $reference $netlist xdut.xcore]
    } finally {
        ngspice::close $channel
        close $log
    }
}
