# ----------------------------------------------------------------------------
# logic_reset.tcl   sequencer reset test around the model, in Icarus
# ----------------------------------------------------------------------------

set root [pwd]
source [file join $root tcl icarus.tcl]

if {[info exists ::env(SIGNOFF_DIR)]} {
    set folder $::env(SIGNOFF_DIR)
} else {
    set folder [file join $root build logic reset]
}
file mkdir $folder

set sources {
    model/ticora_pkg.sv
    model/ticora_model.sv
    rtl/clock_gate.sv
    rtl/sequencer.sv
    benches/logic_reset.sv
}

set image [file join $folder logic_reset.vvp]
set log   [file join $folder logic_reset.log]
icarus::build $image logic_reset [lmap source $sources {file join $root $source}]
set text [icarus::run $image $log]
set figures [icarus::figures $text {unknown_cycles cycles bits}]

# A run that stopped short of its five pairs and three hold-offs has not
# shown the outputs through the whole sequence.
if {[dict get $figures bits] != 5 || [dict get $figures cycles] < 3 * 1600} {
    error "logic_reset: [dict get $figures bits] bits in [dict get $figures cycles] cycles,\
           expected 5 bits and three hold-offs, see $log"
}

puts "unknown_cycles = [dict get $figures unknown_cycles]"
puts "cycles = [dict get $figures cycles]"
