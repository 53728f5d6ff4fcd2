# ----------------------------------------------------------------------------
# deck.tcl   whole-circuit decks for command benches
# ----------------------------------------------------------------------------

namespace eval ::deck {
    namespace export spad_pwl write
    variable height 0.6   ;# V, SPAD pulse
    variable edge   0.5   ;# ns
    variable width  6.0   ;# ns at half height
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
        lappend lines [string map [list {$ROOT} $root] [read $source]]
        close $source
    }
    lappend lines "vspad spad_source 0 pwl($spad)" $extra ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}
