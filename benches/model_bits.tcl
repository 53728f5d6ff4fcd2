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
set seed   1

# ----------------------------------------------------------------------------
# Block simulations
# ----------------------------------------------------------------------------

set parameters [blocks::parameters $root $folder model_bits $::env(SIGNOFF_HEADER) \
    $::env(SIGNOFF_NETLIST) $vdd $::env(SIGNOFF_VREF)]

# ----------------------------------------------------------------------------
# Model bits
# ----------------------------------------------------------------------------

set output [model::bits $root $folder $parameters $count $seed]
set bits   [bits::parse $output]
set lag1   [bits::lag1 $bits]

set ones   [bits::ones_fraction $bits]

puts [format "ones_fraction = %.6f" $ones]
puts [format "lag1 = %.6f" [expr {abs($lag1)}]]
puts [format "lag1_signed = %.6f" $lag1]
model::report $parameters

# table for make bits
set channel [open [file join $folder report.txt] w]
puts $channel [format "model bits at %s, %d bits, seed %d" $::env(SIGNOFF_CORNER) $count $seed]
puts $channel [format "ones fraction           %.6f" $ones]
puts $channel [format "lag-1 autocorrelation   %+.6f" $lag1]
puts $channel "parameters from block simulations on the extracted core at this corner:"
puts $channel [model::table $parameters]
close $channel
