# ----------------------------------------------------------------------------
# deck.tcl   whole-circuit decks for command benches
# ----------------------------------------------------------------------------

namespace eval ::deck {
    namespace export spad_pwl write stop_windows stop_lines
    variable height 0.6   ;# V, SPAD pulse
    variable edge   0.5   ;# ns
    variable width  6.0   ;# ns at half height

    # sequencer timing, ns
    variable armed    210.1    ;# first arm after the hold-off and reset
    variable closing  200.0    ;# closing pulse through the next arm
    variable interval 1540.0   ;# 77 cycles, an interval's count to its stop
    variable idle     4000.0   ;# 200 armed cycles to a refresh
    variable reset    120.0    ;# stop to the next arm
}

# PWL points, in ns, of SPAD pulses starting at the given times
proc ::deck::spad_pwl {starts} {
    variable height
    variable edge
    variable width
    set points [list 0 0]
    set last -1.0
    foreach start $starts {
        if {!([string is double -strict $start] && $start > $last + $width + 2 * $edge)} {
            error "deck: pulse at '$start' ns overlaps the one before"
        }
        lappend points ${start}n 0 \
            [expr {$start + $edge}]n $height \
            [expr {$start + $width}]n $height \
            [expr {$start + $width + $edge}]n 0
        set last $start
    }
    return [join $points " "]
}

# Writes a deck of the whole circuit: the kit header and cells that signoff
# gives, the levels above, the bench supplies, the named include files of
# benches/, and the SPAD source, with extra lines before .end.
proc ::deck::write {path title header netlist root includes spad extra} {
    set lines [list "* $title" \
        ".include $header" \
        ".include $netlist" \
        ".include [file join $root cells core.spice]" \
        ".include [file join $root cells ticora.spice]"]
    foreach name $includes {
        set source [open [file join $root benches $name]]
        set text [read $source]
        close $source
        set text [cosim_local $text $root [file dirname $path]]
        lappend lines [string map [list {$ROOT} $root] $text]
    }
    lappend lines "vspad spad_source 0 pwl($spad)" $extra ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Copies each co-simulation file that text names under $ROOT into folder,
# under its name in lower case, and points text at the copy. ngspice lowers
# the case of sim_args, so a path with a capital letter would not open and
# d_cosim would run on with no sequencer. The deck must run in folder.
proc ::deck::cosim_local {text root folder} {
    set pattern {(sim_args\s*=\s*\[\s*")\$ROOT/([^"]+)(")}
    set result {}
    set last 0
    foreach {whole head name tail} [regexp -all -inline -indices $pattern $text] {
        set relative [string range $text {*}$name]
        set local [string tolower [file tail $relative]]
        file copy -force [file join $root $relative] [file join $folder $local]
        append result [string range $text $last [lindex $whole 0]-1] \
            [string range $text {*}$head] ./$local [string range $text {*}$tail]
        set last [expr {[lindex $whole 1] + 1}]
    }
    return [append result [string range $text $last end]]
}

# ----------------------------------------------------------------------------
# Step stops
# ----------------------------------------------------------------------------
# Windows, in ns, that hold every clock edge where a sequencer output may
# change, for SPAD pulses at the given times in a run to finish. Any pulse
# may close a pair, because one that falls in a reset is not counted. A
# pulse that leaves an interval open for its whole count is followed by
# that interval's stop, and an arm that no pulse follows within the idle
# count by a refresh, each with the next reset and arm.
proc ::deck::stop_windows {starts finish} {
    variable armed
    variable closing
    variable interval
    variable idle
    variable reset
    set windows {}
    set arms [list [list $armed $armed]]
    set count [llength $starts]

    for {set index 0} {$index < $count} {incr index} {
        set start [lindex $starts $index]
        set next [expr {$index + 1 < $count ? [lindex $starts $index+1] : Inf}]

        # fire, data_valid, reset and arm
        lappend windows [list $start [expr {$start + $closing}]]
        lappend arms [list [expr {$start + $closing - 70}] [expr {$start + $closing}]]

        # The count starts 20 to 40 ns after the pulse, and a pulse up to
        # 1490 ns later restarts it in time.
        if {$next - $start > $interval - 50} {
            set early [expr {$start + $interval + 20}]
            set late  [expr {$start + $interval + 60}]
            lappend windows [list [expr {$early - 10}] [expr {$late + $reset + 10}]]
            lappend arms [list [expr {$early + $reset - 10}] [expr {$late + $reset + 10}]]
        }
    }

    # idle refreshes
    foreach arm $arms {
        lassign $arm early late
        while {$early + $idle - 10 < $finish} {
            set next Inf
            foreach start $starts {
                if {$start > $late} {
                    set next $start
                    break
                }
            }
            if {$next < $early + $idle - 70} {
                break
            }
            lappend windows [list [expr {$early + $idle - 10}] [expr {$late + $idle + $reset + 10}]]
            set early [expr {$early + $idle + $reset}]
            set late  [expr {$late + $idle + $reset}]
        }
    }

    set merged {}
    foreach window [lsort -real -index 0 $windows] {
        lassign $window from to
        if {$from >= $finish} {
            continue
        } elseif {[llength $merged] && $from <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max([lindex $merged end 1], $to)}]
        } else {
            lappend merged [list $from $to]
        }
    }
    return $merged
}

# Instances of edge_stops in benches/sequencer.inc, one for each window
proc ::deck::stop_lines {windows} {
    set lines {}
    set number 0
    foreach window $windows {
        lassign $window from to
        lappend lines [format "xstops%d edge_stops from=%.1fn to=%.1fn" \
            [incr number] $from $to]
    }
    return [join $lines \n]
}
