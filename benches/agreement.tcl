# ----------------------------------------------------------------------------
# agreement.tcl   model flip points against the transistors' search
# ----------------------------------------------------------------------------
# Run by signoff as a command bench, once for each corner. The model takes
# its parameters from the same block simulations as model_bits, with no
# mismatch, and its flip points come from Icarus. The transistors' flip
# points are the offset bench's own search, run on the whole circuit at
# this corner for each first interval, each in a folder of its own. The
# search fires at the model's own delay after ready, the middle of the
# clock phase, and starts at the model's flip, from where it brackets the
# transistors' own wherever it lies.

set root [pwd]
foreach name {ngspice flip deck plates blocks model agreement} {
    source [file join $root tcl $name.tcl]
}

set folder $::env(SIGNOFF_DIR)
set vdd    $::env(SIGNOFF_VDD)

# first interval, ns, and the figure it gives
set points {
    20   flip_error_20_ns
    200  flip_error_ns
    1450 flip_error_1450_ns
}

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

set parameters [blocks::parameters $root $folder model_parameters $::env(SIGNOFF_HEADER) \
    $::env(SIGNOFF_NETLIST) $vdd $::env(SIGNOFF_VREF)]
set model {}
foreach {first name} $points {
    dict set model $first [model::flip $root $folder $parameters $first]
}

# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------

set transistors {}
foreach {first name} $points {
    set search [file join $folder transistors_$first]
    file mkdir $search
    set output [exec env SIGNOFF_DIR=$search OFFSET_FIRST=$first \
        OFFSET_CENTRE=[dict get $model $first] OFFSET_PHASES=[list mean $::blocks::wait] \
        tclsh [file join $root benches offset.tcl] 2>@1]
    set channel [open [file join $search figures.txt] w]
    puts $channel $output
    close $channel
    dict set transistors $first [expr {$first + [agreement::after $output after_mean_ns]}]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

foreach {first name} $points {
    puts [format "%s = %.3f" $name \
        [agreement::flip_error [dict get $model $first] [dict get $transistors $first]]]
}
foreach {first name} $points {
    puts [format "model_flip_%d_ns = %.3f" $first [dict get $model $first]]
    puts [format "transistor_flip_%d_ns = %.3f" $first [dict get $transistors $first]]
}
model::report $parameters
