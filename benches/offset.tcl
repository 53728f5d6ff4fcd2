# ----------------------------------------------------------------------------
# offset.tcl   flip-point search of the whole circuit
# ----------------------------------------------------------------------------
# Run by signoff as a command bench, once for each corner and sample, and by
# the agreement bench at other first intervals (OFFSET_FIRST, ns). One ngspice
# process holds the circuit for the searches at every fire phase, so the
# models load once and the sample's mismatch is the same throughout.

set root [pwd]
foreach name {ngspice flip deck offset} {
    source [file join $root tcl $name.tcl]
}

set first [expr {[info exists ::env(OFFSET_FIRST)] ? $::env(OFFSET_FIRST) : 200.0}]
if {!([string is double -strict $first] && $first >= 20.0 && $first <= 1500.0)} {
    error "offset: OFFSET_FIRST='$first' is not a first interval of 20 to 1500 ns"
}

# OFFSET_CENTRE (ns) starts the first phase near an expected flip, as the
# model's, in the finer steps, and the search still brackets it
set centre {}
if {[info exists ::env(OFFSET_CENTRE)]} {
    set centre $::env(OFFSET_CENTRE)
    if {![string is double -strict $centre]} {
        error "offset: OFFSET_CENTRE='$centre' is not a time"
    }
}

set step       8.0     ;# ns, outward from equal intervals
set near       2.0     ;# ns, outward from the first phase's flip
set widest     96.0    ;# ns either side of equal intervals
set shortest   8.0     ;# ns, the closest pulses that the SPAD source gives
set resolution 0.5     ;# ns
set release    40.0    ;# ns, rst falls, the circuit settled at its reset operating point
set armed      60.0    ;# ns, az falls and arm rises a cycle later
set start      90.0    ;# ns, first pulse
set read       60.0    ;# ns from the closing pulse, the latest decision
set hold       1.0     ;# ns after decided rises, decision read
set limit      5.0     ;# ns, step limit, felt only in the ramps

# fire follows ready at the next clock edge of either polarity: at once at
# the earliest phase, and half a 50 MHz cycle later at the latest, each
# after the sequencer's 1 ns clock to output. OFFSET_PHASES names other
# delays, as the agreement bench does for the model's own fire time.
set phases {late 11.0 early 1.0}   ;# ns from ready
if {[info exists ::env(OFFSET_PHASES)]} {
    set phases $::env(OFFSET_PHASES)
    if {[catch {dict size $phases} count] || $count == 0} {
        error "offset: OFFSET_PHASES='$phases' is not a list of names and delays"
    }
    dict for {phase delay} $phases {
        if {!([string is double -strict $delay] && $delay > 0 && $delay < 20)} {
            error "offset: fire delay '$delay' of phase $phase is not 0 to 20 ns"
        }
    }
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# rst, az, arm and fire come from bench sources through kit buffers. rst
# falls after five cycles of reset, az and arm a cycle later, as the
# sequencer orders them.
# The trials keep the reltol of 1e-4, because at 3e-4 the preamp gain that
# they read fell by 7% against it.

proc write_deck {path outputs} {
    global root start release armed
    deck::write $path \
        "offset search, fire from ready at two clock phases, controls from bench sources" \
        $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $root {supplies.inc} \
        [deck::spad_pwl [list $start [expr {$start + 100}] [expr {$start + 200}]]] \
        [string map [list OUTP [lindex $outputs 0] OUTN [lindex $outputs 1] \
            RELEASE_EDGE [expr {$release + 0.3}] RELEASE $release \
            ARMED_EDGE [expr {$armed + 0.3}] ARMED $armed] {
vrst_q   rst_q   0 pwl(0 {vdd} RELEASEn {vdd} RELEASE_EDGEn 0)
vaz_q    az_q    0 pwl(0 {vdd} ARMEDn {vdd} ARMED_EDGEn 0)
varm_q   arm_q   0 pwl(0 0 ARMEDn 0 ARMED_EDGEn {vdd})
vfire_q  fire_q  0 0
xbuffer_rst  rst_q  0 0 vdd vdd rst  sky130_fd_sc_hd__buf_2
xbuffer_az   az_q   0 0 vdd vdd az   sky130_fd_sc_hd__buf_2
xbuffer_arm  arm_q  0 0 vdd vdd arm  sky130_fd_sc_hd__buf_2
xbuffer_fire fire_q 0 0 vdd vdd fire sky130_fd_sc_hd__buf_2
bresidue residue 0 v=v(xdut.n)-v(xdut.p)
bpreamp  preamp  0 v=v(OUTP)-v(OUTN)
.options method=trap
.save v(decision) v(decided) v(residue) v(preamp) v(ready) v(fire)
}]
}

# ----------------------------------------------------------------------------
# One trial
# ----------------------------------------------------------------------------
# A trial runs reset, auto-zero and one pair from time 0, and pauses where
# ready rises. fire is then set to follow ready by the phase's delay and
# the transient resumes, as the sequencer's fire flops sample ready
# directly. Breakpoints are placed on the fire edge, at the end of its rise
# and every 0.1 ns for 4 ns after that, because Gear steps of 1 ns damped
# the latch's regeneration near its flip point, and they stay under the
# trapezoidal rule. The preamp output and the residue are read as fire
# crosses half supply. The transient stops where decided rises and runs on
# for the hold time before decision is read, so a trial ends with its
# decision. A trial not decided by the read time is an error. A measure
# named as a node hides that node in later measures, so every measure gets
# a name of its own.
#
# fire_q cannot post these breakpoints itself. A PWL source that has passed
# its last point posts none for the rest of the run, and alter does not
# rearm it. ngspice posts the time of every "stop when time > T" as a
# breakpoint when the run resumes, so each fire point gets such a stop with
# a second condition that never holds, and none of them pauses the run.

proc fire_stops {edge} {
    set times [list $edge [expr {$edge + 0.3}]]
    for {set step 1} {$step <= 40} {incr step} {
        lappend times [expr {$edge + 0.3 + 0.1 * $step}]
    }
    set stops {}
    foreach time $times {
        lappend stops [format "stop when time > %.3fn when time < 0" $time]
    }
    return $stops
}

proc trial {channel log phase second} {
    global first start read hold limit phases armed
    upvar #0 trials_$phase trials
    if {[dict exists $trials $second]} {
        return [dict get $trials $second bit]
    }
    set close [expr {$start + $first + $second}]
    set vdd   $::env(SIGNOFF_VDD)
    set half  [expr {$vdd / 2.0}]
    set at    [expr {$close + $read}]

    ngspice::send $channel [join [list \
        "alter @vspad\[pwl\] = \[ [deck::spad_pwl [list $start [expr {$start + $first}] $close]] \]" \
        "alter @varm_q\[pwl\] = \[ 0 0 ${armed}n 0 [expr {$armed + 0.3}]n $vdd [expr {$at + 5}]n $vdd [expr {$at + 5.3}]n 0 \]" \
        "alter @vfire_q\[pwl\] = \[ 0 0 1n 0 \]" \
        "delete all" \
        "stop when time > ${close}n" \
        "tran 1n [expr {$at + 2}]n 0 ${limit}n" \
        "delete all" \
        "stop when v(ready) > $half" \
        "resume"] \n] $log
    set output [ngspice::send $channel [join [list \
        "meas tran ready_t when v(ready)=$half rise=1 td=${close}n" \
        "let now_t = time\[length(time) - 1\]" \
        "print now_t"] \n] $log]
    set ready [ngspice::measure $output ready_t]
    set now   [ngspice::measure $output now_t]
    set edge  [expr {$ready * 1e9 + [dict get $phases $phase]}]
    if {!($edge > $now * 1e9 + 0.05)} {
        error "offset: the transient passed ready by [format %.3f [expr {$now * 1e9 - $ready * 1e9}]] ns"
    }

    set output [ngspice::send $channel [join [list \
        "alter @vfire_q\[pwl\] = \[ 0 0 [format %.3fn $edge] 0 [format %.3fn [expr {$edge + 0.3}]] $vdd \]" \
        "delete all" \
        {*}[fire_stops $edge] \
        "stop when v(decided) > $half" \
        "resume" \
        "let now_t = time\[length(time) - 1\]" \
        "print now_t"] \n] $log]
    set now [expr {[ngspice::measure $output now_t] * 1e9}]
    if {!($now < $at) || !($now > $edge)} {
        error "offset: no decision for second interval $second ns, $phase fire"
    }

    # decision is read a little after decided rises, the latch then held by fire
    set read_at [expr {$now + $hold}]
    set output [ngspice::send $channel [join [list \
        "delete all" \
        "stop when time > ${read_at}n" \
        "resume" \
        "delete all" \
        "meas tran fire_t when v(fire)=$half rise=1 td=${close}n" \
        "meas tran residue_v find v(residue) when v(fire)=$half rise=1 td=${close}n" \
        "meas tran preamp_v find v(preamp) when v(fire)=$half rise=1 td=${close}n" \
        "meas tran stored_v find v(preamp) at=[expr {$armed - 1}]n" \
        "meas tran decision_v find v(decision) at=${read_at}n" \
        "meas tran decided_v find v(decided) at=${read_at}n"] \n] $log]

    if {[ngspice::measure $output decided_v] < $half} {
        error "offset: decided fell after it rose, second interval $second ns, $phase fire"
    }
    set bit  [expr {[ngspice::measure $output decision_v] > $half ? 1 : 0}]
    set fire [ngspice::measure $output fire_t]
    set entry [dict create bit $bit \
        ready   [expr {$ready * 1e9 - $close}] \
        fire    [expr {$fire * 1e9 - $close}] \
        residue [ngspice::measure $output residue_v] \
        preamp  [ngspice::measure $output preamp_v] \
        stored  [ngspice::measure $output stored_v]]

    # preamp output where each earlier phase's fire would have crossed
    dict for {other delay} $phases {
        set lead [expr {[dict get $phases $phase] - $delay}]
        if {$lead > 0} {
            set output [ngspice::send $channel \
                "meas tran lead_${other}_v find v(preamp) at=[expr {$fire * 1e9 - $lead}]n" $log]
            dict set entry preamp_$other [ngspice::measure $output lead_${other}_v]
        }
    }
    dict set trials $second $entry
    return $bit
}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------
# The first phase steps out from equal intervals until the decision
# changes, then bisects. An earlier phase differs from it by the preamp's
# settling alone, and its trials run the same transient up to its fire, so
# the first phase's trials give that phase's preamp output at fire. Its
# flip is predicted where that output reaches the first phase's output at
# its flip, and the search steps out from there by the resolution. A later
# phase starts from the first one's flip in finer steps.

set folder $::env(SIGNOFF_DIR)

# preamp outputs, by their names in the extracted core or the schematic
set channel [open $::env(SIGNOFF_NETLIST)]
set netlist [read $channel]
close $channel
if {[string match *xcomparator_outp* $netlist]} {
    set outputs {xdut.xcore.xcomparator_outp xdut.xcore.xcomparator_outn}
} else {
    set outputs {xdut.xcore.xcomparator.outp xdut.xcore.xcomparator.outn}
}

set lowest  [expr {max($first - $widest, $shortest)}]
set highest [expr {$first + $widest}]
set deck [file join $folder offset.cir]
write_deck $deck $outputs

set log [open [file join $folder ngspice.log] w]
set channel [ngspice::open]
set flips {}
try {
    ngspice::send $channel [ngspice::settings] $log
    ngspice::send $channel "source $deck" $log
    foreach phase [dict keys $phases] {
        set trials_$phase {}
        set decide [list trial $channel $log $phase]
        if {$flips eq {} && $centre ne {}} {
            set expected [expr {min(max($resolution * round($centre / $resolution), $lowest), $highest)}]
            set bracket [offset::bracket $decide $expected $near $lowest $highest]
        } elseif {$flips eq {}} {
            set bracket [offset::bracket $decide $first $step $lowest $highest]
        } else {
            set main  [lindex [dict keys $flips] 0]
            set known [dict get $flips $main]
            set main_trials [set trials_$main]
            if {[dict exists [lindex [dict values $main_trials] 0] preamp_$phase]} {
                set expected [offset::predict $main_trials $known preamp_$phase]
                set expected [expr {min(max($resolution * round($expected / $resolution), $lowest), $highest)}]
                set bracket [offset::bracket $decide $expected $resolution $lowest $highest]
            } else {
                set known [expr {$resolution * round($known / $resolution)}]
                set bracket [offset::bracket $decide $known $near $lowest $highest]
            }
        }
        dict set flips $phase [flip::search $decide {*}$bracket $resolution]
    }
} finally {
    ngspice::close $channel
    close $log
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# The first phase gives the slope and gain, as its preamp is the most
# settled at fire. The worse phase is the offset.

set main    [lindex [dict keys $phases] 0]
set figures [offset::figures [set trials_$main] $first [dict get $flips $main]]
set after   {}
set count   0
dict for {phase flip} $flips {
    set offset [expr {$flip - $first}]
    set after [expr {$after eq {} ? $offset : [offset::worse $after $offset]}]
    incr count [dict size [set trials_$phase]]
}
set gain   [dict get $figures gain]
set slope  [dict get $figures slope]
set stored [dict get $figures stored]
set before [expr {$after - $stored / $gain / $slope}]
set ready  [dict get [lindex [dict values [set trials_$main]] 0] ready]

puts [format "after_ns = %.3f" $after]
dict for {phase flip} $flips {
    puts [format "after_%s_ns = %.3f" $phase [expr {$flip - $first}]]
}
puts [format "before_ns = %.3f" $before]
puts [format "slope_mv_per_ns = %.5f" [expr {$slope * 1e3}]]
puts [format "preamp_gain = %.3f" $gain]
puts [format "stored_mv = %.4f" [expr {$stored * 1e3}]]
puts [format "ready_ns = %.3f" $ready]
puts [format "trials = %d" $count]
