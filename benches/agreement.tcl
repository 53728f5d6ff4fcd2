# ----------------------------------------------------------------------------
# agreement.tcl   model flip point against the transistors' at 200 ns
# ----------------------------------------------------------------------------
# Run by signoff as a command bench, once for each corner. The model takes
# its parameters from the same block simulations as model_bits, with no
# mismatch, and its flip point comes from Icarus. The transistors' flip
# point is the offset bench's own search, run on the whole circuit at this
# corner in a folder of its own.

set root [pwd]
foreach name {ngspice flip deck plates blocks model agreement} {
    source [file join $root tcl $name.tcl]
}

set folder $::env(SIGNOFF_DIR)
set vdd    $::env(SIGNOFF_VDD)
set first  200.0   ;# ns

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

set parameters [blocks::parameters $root $folder model_parameters $::env(SIGNOFF_HEADER) \
    $::env(SIGNOFF_NETLIST) $vdd $::env(SIGNOFF_VREF)]
set model [model::flip $root $folder $parameters $first]

# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------

set search [file join $folder transistors]
file mkdir $search
set ::env(SIGNOFF_DIR) $search
set output [exec tclsh [file join $root benches offset.tcl] 2>@1]
set ::env(SIGNOFF_DIR) $folder
set transistors [expr {$first + [agreement::after $output]}]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

puts [format "flip_error_ns = %.3f" [agreement::flip_error $model $transistors]]
puts [format "model_flip_ns = %.3f" $model]
puts [format "transistor_flip_ns = %.3f" $transistors]
model::report $parameters
