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
