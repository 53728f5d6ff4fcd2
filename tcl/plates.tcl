# ----------------------------------------------------------------------------
# plates.tcl   plate capacitances read from the extracted core
# ----------------------------------------------------------------------------

namespace eval ::plates {
    namespace export read model operating
    variable scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# A SPICE number with an optional scale suffix, in SI units
proc ::plates::Number {text} {
    variable scale
    set text [string tolower $text]
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {[regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])[a-z]*$} $text -> value suffix]
            && [string is double -strict $value]} {
        return [expr {$value * [dict get $scale $suffix]}]
    }
    error "plates: '$text' is not a capacitance"
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
# Returns the MIM units between p and n, by instance name, and the sums of
# the extracted wiring capacitors: pn between the plates, p_top and n_top
# from a plate to top, and p, n and top from each of them to every other
# net. Continuation lines are joined first.

# The lines of one subcircuit, continuation lines joined, without its
# .subckt and .ends lines. A netlist without it is an error.
proc ::plates::cell_lines {text cell} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside {}
    set found 0
    foreach line $lines {
        set first [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {!$found} {
            if {$first eq ".subckt" && [lindex [regexp -all -inline {\S+} $line] 1] eq $cell} {
                set found 1
            }
            continue
        }
        if {$first eq ".ends"} {
            break
        }
        lappend inside $line
    }
    if {!$found} {
        error "no subcircuit '$cell' in the netlist"
    }
    return $inside
}

proc ::plates::read {text {cell core}} {
    if {[catch {cell_lines $text $cell} lines]} {
        error "plates: $lines"
    }
    set units {}
    set sums [dict create pn 0.0 p_top 0.0 n_top 0.0 p 0.0 n 0.0 top 0.0]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {[string match x* $first] && [lsearch -exact $words sky130_fd_pr__cap_mim_m3_1] == 3} {
            set ends [lsort [lrange $words 1 2]]
            if {$ends eq {n p}} {
                lappend units [lindex $words 0]
            }
            continue
        }
        if {![string match c* $first]} {
            continue
        }
        if {[llength $words] < 4} {
            error "plates: capacitor line '$line' is cut short"
        }
        set value [Number [lindex $words 3]]
        set ends  [lsort [lrange $words 1 2]]
        set plate [lsearch -all -inline -regexp $ends {^(p|n|top)$}]
        switch -- [join $plate " "] {
            "n p"   { dict set sums pn    [expr {[dict get $sums pn] + $value}] }
            "p top" { dict set sums p_top [expr {[dict get $sums p_top] + $value}] }
            "n top" { dict set sums n_top [expr {[dict get $sums n_top] + $value}] }
            "p" - "n" - "top" {
                dict set sums $plate [expr {[dict get $sums $plate] + $value}]
            }
        }
    }
    if {[llength $units] == 0} {
        error "plates: '$cell' holds no MIM unit between p and n, so it is not the extracted core"
    }
    return [dict merge $sums [dict create units $units]]
}

# ----------------------------------------------------------------------------
# Model capacitances
# ----------------------------------------------------------------------------
# P and top charge together while N sits on vref, and N and top discharge
# together while P sits on vref, so the coupling of top to the plate held
# on vref belongs to the other plate. mim is the sum of the units' values.

proc ::plates::model {sums mim} {
    dict create \
        capacitance [expr {$mim + [dict get $sums pn]}] \
        plate_p     [expr {[dict get $sums p] + [dict get $sums n_top]}] \
        plate_n     [expr {[dict get $sums n] + [dict get $sums p_top]}] \
        top         [dict get $sums top]
}

# The model's plate values from capacitances measured at the operating
# point: charging is what P and top take with N held (C + Cp + Ctop),
# discharging what N and top take with P held (C + Cn + Ctop), and top is
# top's own share, to every net but the plates. Every value must be
# positive.
proc ::plates::operating {capacitance charging discharging top} {
    set values [dict create \
        capacitance $capacitance \
        plate_p     [expr {$charging - $capacitance - $top}] \
        plate_n     [expr {$discharging - $capacitance - $top}] \
        top         $top]
    dict for {name value} $values {
        if {!($value > 0)} {
            error "plates: $name of [format %.4g $value] F at the operating point"
        }
    }
    return $values
}
