# ----------------------------------------------------------------------------
# report.tcl   antennas, derate and slack of the routed sequencer
# ----------------------------------------------------------------------------
# Run by flow/flow.tcl in openroad, with FLOW_RESULTS, FLOW_SLOW_LIB and
# FLOW_FAST_LIB set.

set results $::env(FLOW_RESULTS)
foreach name {6_final.odb 6_final.sdc 6_final.spef} {
    if {![file readable [file join $results $name]]} {
        error "report: no $name in $results"
    }
}

define_corners slow fast
read_liberty -corner slow $::env(FLOW_SLOW_LIB)
read_liberty -corner fast $::env(FLOW_FAST_LIB)
read_db   [file join $results 6_final.odb]
read_sdc  [file join $results 6_final.sdc]
read_spef -corner slow [file join $results 6_final.spef]
read_spef -corner fast [file join $results 6_final.spef]
set_propagated_clock [all_clocks]

# ============================================================================
# Antennas
# ============================================================================

set antennas [check_antennas]
if {![string is integer -strict $antennas]} {
    error "report: check_antennas gave '$antennas'"
}
puts "antenna_violations = $antennas"

# ============================================================================
# Slack
# ============================================================================
# Setup covers recovery and the clock gate's enable, hold covers removal.

proc worst_end {scene side args} {
    set ends [find_timing_paths -path_delay $side -scenes [get_scenes $scene] \
        -sort_by_slack {*}$args]
    if {$ends eq {}} {
        error "report: no $side path is timed at the $scene corner"
    }
    return [lindex $ends 0]
}

foreach scene {slow fast} {
    foreach {check side} {setup max hold min} {
        set slack [expr {[[worst_end $scene $side] slack] * 1e9}]
        puts [format "%s_%s_ns = %.3f" $check $scene $slack]
    }
}

report_checks -path_delay max -scenes [get_scenes slow] -format full_clock_expanded
report_checks -path_delay min -scenes [get_scenes fast] -format full_clock_expanded

# ============================================================================
# Derate
# ============================================================================
# The derate is read back from the timing itself: the arrival at the end of
# the worst path launched at time zero, with the SDC's derate and without.

set launches [all_registers -rise_clock clk -clock_pins]
set names [dict create]
foreach pin $launches {
    dict set names [get_full_name $pin] $pin
}

# a path lists its pins from the end back to the clock port
set derated [dict create]
foreach {side scene} {max slow min fast} {
    set end [worst_end $scene $side -from $launches]
    set from {}
    foreach pin [[$end path] pins] {
        if {[dict exists $names [get_full_name $pin]]} {
            set from $pin
            break
        }
    }
    if {$from eq {}} {
        error "report: the worst $side path has no launching clock pin"
    }
    dict set derated $side [list $from [$end pin] [$end data_arrival_time]]
}

unset_timing_derate
set ratios {}
foreach {side scene} {max slow min fast} {
    lassign [dict get $derated $side] from to arrival
    set plain [[worst_end $scene $side -from $from -to $to] data_arrival_time]
    if {$plain <= 0} {
        error "report: no arrival on the $side path from [get_full_name $from]"
    }
    lappend ratios [expr {$arrival / $plain}]
}
# printed in full, since the row compares it with 5% exactly
lassign $ratios late early
puts "late_derate = $late"
puts "early_derate = $early"
puts "derate_pct = [expr {100.0 * min($late - 1.0, 1.0 - $early)}]"
