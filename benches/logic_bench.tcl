# ----------------------------------------------------------------------------
# logic_bench.tcl   sequencer bench around the model, in Icarus
# ----------------------------------------------------------------------------

set root [pwd]
source [file join $root tcl icarus.tcl]

if {[info exists ::env(SIGNOFF_DIR)]} {
    set folder $::env(SIGNOFF_DIR)
} else {
    set folder [file join $root build logic bench]
}
file mkdir $folder

set sources {
    model/ticora_pkg.sv
    model/ticora_model.sv
    rtl/clock_gate.sv
    rtl/sequencer.sv
    benches/sequence_reference.sv
    benches/logic_bench.sv
}

set image [file join $folder logic_bench.vvp]
set log   [file join $folder logic_bench.log]
icarus::build $image logic_bench [lmap source $sources {file join $root $source}]
set text [icarus::run $image $log]

foreach {name value} [icarus::figures $text {failures checks}] {
    puts "$name = $value"
}
