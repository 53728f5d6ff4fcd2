# ----------------------------------------------------------------------------
# model.tcl   runs the real-number model in Icarus
# ----------------------------------------------------------------------------

namespace eval ::model {
    namespace export plusargs bits flip report

    # parameter, plusarg, printed name, scale, unit
    variable figures {
        current     current     current_ua     1e6   uA
        capacitance capacitance capacitance_pf 1e12  pF
        plate_p     plate_p     plate_p_ff     1e15  fF
        plate_n     plate_n     plate_n_ff     1e15  fF
        top         top         top_ff         1e15  fF
        swap_charge swap_charge swap_charge_fc 1e15  fC
        conductance conductance conductance_ns 1e9   nS
        skew        skew        skew_ns        1e9   ns
        offset      offset      offset_mv      1e3   mV
        memory      memory      memory         1     {}
    }
}

# ----------------------------------------------------------------------------
# Plusargs
# ----------------------------------------------------------------------------
# The model takes plate values in SI units and the skew in ns.

proc ::model::plusargs {parameters} {
    variable figures
    set arguments {}
    foreach {key plusarg name scale unit} $figures {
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
    foreach {key plusarg name scale unit} $figures {
        puts [format "%s = %.6g" $name [expr {[dict get $parameters $key] * $scale}]]
    }
}
