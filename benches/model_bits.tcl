# ----------------------------------------------------------------------------
# model_bits.tcl   model parameters from the core, then 10^6 model bits
# ----------------------------------------------------------------------------
# Run by signoff as a command bench, once for each corner and sample. One
# ngspice process measures every parameter on the extracted core at this
# corner and sample, and Icarus then runs the model's event loop.

set root [pwd]
foreach name {ngspice flip deck plates blocks bits model} {
    source [file join $root tcl $name.tcl]
}

set folder $::env(SIGNOFF_DIR)
set vdd    $::env(SIGNOFF_VDD)
set count  [expr {[info exists ::env(MODEL_BITS)] ? $::env(MODEL_BITS) : 1000000}]

# Each mismatch sample draws the arrivals of its own number, and the point
# without mismatch draws seed 0.
set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : {}}]
if {$seed eq {}} {
    set seed 0
} elseif {![string is integer -strict $seed] || $seed < 0} {
    error "model_bits: SIGNOFF_SEED is '$seed', not a sample number"
}

# ----------------------------------------------------------------------------
# Block simulations
# ----------------------------------------------------------------------------

set parameters [blocks::parameters $root $folder model_bits $::env(SIGNOFF_HEADER) \
    $::env(SIGNOFF_NETLIST) $vdd $::env(SIGNOFF_VREF)]

# ----------------------------------------------------------------------------
# Model bits
# ----------------------------------------------------------------------------

set output  [model::bits $root $folder $parameters $count $seed]
set bits    [bits::parse $output]
set ones    [bits::ones_fraction $bits]
set lag1    [bits::lag1 $bits]
set floor   [bits::lag1_floor [string length $bits]]
set counted [bits::counts $output]
set dropped [expr {double([dict get $counted dropped]) / [dict get $counted pairs]}]

puts [format "ones_fraction = %.6f" $ones]
puts [format "lag1 = %.6f" [expr {abs($lag1)}]]
puts [format "lag1_signed = %.6f" $lag1]
puts [format "lag1_floor = %.6f" $floor]
puts [format "dropped_fraction = %.5f" $dropped]
puts [format "seed = %d" $seed]
model::report $parameters
puts [format "offset_trials = %d" [dict get $parameters trials]]

# table for make bits
set channel [open [file join $folder report.txt] w]
puts $channel [format "model bits at %s, %d bits, arrival seed %d" \
    $::env(SIGNOFF_CORNER) $count $seed]
puts $channel [format "ones fraction           %.6f" $ones]
puts $channel [format "lag-1 autocorrelation   %+.6f (floor %.6f)" $lag1 $floor]
puts $channel [format "pairs dropped           %.5f (%.5f expected)" $dropped \
    [bits::discarded 500.0 1520.0]]
puts $channel "parameters from block simulations on the extracted core at this corner:"
puts $channel [model::table $parameters]
close $channel
