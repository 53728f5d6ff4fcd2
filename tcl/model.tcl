# ----------------------------------------------------------------------------
# model.tcl   runs the real-number model
# ----------------------------------------------------------------------------

package require md5

namespace eval ::model {
    namespace export plusargs bits flip report table

    # parameter, plusarg, printed name, scale, unit, source
    variable figures {
        current     current     current_ua     1e6  uA
            "operating point, top and vref held at vref"
        capacitance capacitance capacitance_pf 1e12 pF
            "AC run at the reset operating point, P driven and N held"
        plate_p     plate_p     plate_p_ff     1e15 fF
            "ramp of a 1500 ns first interval, less C and Ctop"
        plate_n     plate_n     plate_n_ff     1e15 fF
            "ramp of a 1500 ns second interval, less C and Ctop"
        top         top         top_ff         1e15 fF
            "AC run at the reset operating point, top driven, plates held"
        carried     carried     carried_ff     1e15 fF
            "700/700 ns pair's residue beyond the parked equations, over V1"
        swap_charge swap_charge swap_charge_fc 1e15 fC
            "residues of two 20/20 ns pairs, at no residue before"
        conductance conductance conductance_ns 1e9  nS
            "operating points of top across the ramp's swing"
        skew        skew        skew_ns        1e9  ns
            "zero, as the swap charge carries it"
        offset      offset      offset_mv      1e3  mV
            "flip searches in hold, fire at the mean clock phase, no residue before"
        memory      memory      memory         1    {}
            "20/20 ns pairs after a 1500/20 and a 20/1500 ns pair"
    }

    # printed beside the parameters where given: the extraction's wiring
    # alone, and the two parts of the memory
    variable extras {
        drawn_capacitance capacitance_drawn_pf 1e12
        drawn_plate_p     plate_p_drawn_ff     1e15
        drawn_plate_n     plate_n_drawn_ff     1e15
        drawn_top         top_drawn_ff         1e15
        plate_memory      memory_residue       1
        comparator_memory memory_offset        1
        ready             ready_ns             1
    }
}

# ----------------------------------------------------------------------------
# Plusargs
# ----------------------------------------------------------------------------
# The model takes plate values in SI units and the skew in ns.

proc ::model::plusargs {parameters} {
    variable figures
    set arguments {}
    foreach {key plusarg name scale unit source} $figures {
        if {![dict exists $parameters $key]} {
            error "model: no value for $key"
        }
        set value [dict get $parameters $key]
        if {![string is double -strict $value]} {
            error "model: $key is '$value', not a number"
        }
        if {$key eq "skew"} {
            set value [expr {$value * 1e9}]
        }
        lappend arguments +$plusarg=[format %.9e $value]
    }
    return $arguments
}

proc ::model::Image {root} {
    set image [file join $root build model ticora_bits]
    if {![file executable $image] || ![file readable $image.md5]} {
        error "model: $image or its checksums are missing; run make model"
    }
    set channel [open $image.md5]
    set sums [read $channel]
    close $channel
    foreach source {ticora_pkg.sv ticora_bits.sv} {
        set sum [string tolower [md5::md5 -hex -file [file join $root model $source]]]
        if {![regexp -line "^$sum\\s+\\S*model/$source\$" $sums]} {
            error "model: $image was built from another model/$source; run make model"
        }
    }
    return $image
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc ::model::bits {root folder parameters count seed} {
    if {![string is integer -strict $count] || $count < 2} {
        error "model: '$count' bits asked for, at least 2 are needed"
    }
    set output [exec [Image $root] +verilator+quiet +bits=$count +seed=$seed {*}[plusargs $parameters]]
    set channel [open [file join $folder bits.txt] w]
    puts -nonewline $channel $output
    close $channel
    return $output
}

# Second interval, in ns, at which the model's decision flips for a first
# interval of t1 ns, after a pair that left the given residue
proc ::model::flip {root folder parameters t1 {previous 0.0}} {
    if {![string is double -strict $previous]} {
        error "model: previous residue '$previous' is not a number"
    }
    set output [exec [Image $root] +verilator+quiet +t1=$t1 +previous=$previous {*}[plusargs $parameters]]
    if {![regexp -line {^flip_ns = (\S+)$} $output -> value]
            || ![string is double -strict $value]} {
        error "model: no flip point in '[string range $output 0 200]'"
    }
    return $value
}

# Prints every parameter as a figure, and the extras where given
proc ::model::report {parameters} {
    variable figures
    variable extras
    foreach {key plusarg name scale unit source} $figures {
        puts [format "%s = %.6g" $name [expr {[dict get $parameters $key] * $scale}]]
    }
    foreach {key name scale} $extras {
        if {[dict exists $parameters $key]} {
            puts [format "%s = %.6g" $name [expr {[dict get $parameters $key] * $scale}]]
        }
    }
}

# The parameters as a table with their units and sources
proc ::model::table {parameters} {
    variable figures
    set lines [list [format "%-12s %12s %-4s  %s" parameter value unit source]]
    foreach {key plusarg name scale unit source} $figures {
        lappend lines [format "%-12s %12.6g %-4s  %s" $key \
            [expr {[dict get $parameters $key] * $scale}] $unit $source]
    }
    return [join $lines \n]
}
