# ----------------------------------------------------------------------------
# model.tcl   runs the real-number model in Icarus
# ----------------------------------------------------------------------------

namespace eval ::model {
    namespace export plusargs bits flip report table

    # parameter, plusarg, printed name, scale, unit, source
    variable figures {
        current     current     current_ua     1e6  uA
            "operating point, top and vref held at vref"
        capacitance capacitance capacitance_pf 1e12 pF
            "MIM units valued by the simulator, and the plates' mutual wiring"
        plate_p     plate_p     plate_p_ff     1e15 fF
            "extracted wiring of P, and of top to N"
        plate_n     plate_n     plate_n_ff     1e15 fF
            "extracted wiring of N, and of top to P"
        top         top         top_ff         1e15 fF
            "extracted wiring of top to other nets"
        swap_charge swap_charge swap_charge_fc 1e15 fC
            "residue in hold after a 200/200 ns pair"
        conductance conductance conductance_ns 1e9  nS
            "operating points of top across the ramp's swing"
        skew        skew        skew_ns        1e9  ns
            "zero, as the swap charge carries it"
        offset      offset      offset_mv      1e3  mV
            "flip search in hold, N driven through 1 kohm"
        memory      memory      memory         1    {}
            "zero, as S2 holds N on vref through the reset"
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

proc ::model::Compile {root folder top} {
    set image [file join $folder $top.vvp]
    exec iverilog -g2012 -o $image -s $top \
        [file join $root model ticora_pkg.sv] [file join $root model $top.sv]
    return $image
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc ::model::bits {root folder parameters count seed} {
    if {![string is integer -strict $count] || $count < 2} {
        error "model: '$count' bits asked for, at least 2 are needed"
    }
    set image [Compile $root $folder ticora_bits]
    set output [exec vvp -n $image +bits=$count +seed=$seed {*}[plusargs $parameters]]
    set channel [open [file join $folder bits.txt] w]
    puts -nonewline $channel $output
    close $channel
    return $output
}

# Second interval, in ns, at which the model's decision flips for a first
# interval of t1 ns, with no previous pair
proc ::model::flip {root folder parameters t1} {
    set image [Compile $root $folder ticora_flip]
    set output [exec vvp -n $image +t1=$t1 {*}[plusargs $parameters]]
    if {![regexp -line {^flip_ns = (\S+)$} $output -> value]
            || ![string is double -strict $value]} {
        error "model: no flip point in '[string range $output 0 200]'"
    }
    return $value
}

# Prints every parameter as a figure
proc ::model::report {parameters} {
    variable figures
    foreach {key plusarg name scale unit source} $figures {
        puts [format "%s = %.6g" $name [expr {[dict get $parameters $key] * $scale}]]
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
