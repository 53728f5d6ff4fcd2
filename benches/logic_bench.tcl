# ----------------------------------------------------------------------------
# logic_bench.tcl   sequencer bench around the model, in Icarus
# ----------------------------------------------------------------------------

set root [pwd]
source [file join $root tcl icarus.tcl]

lassign [icarus::bench $root logic_bench \
    {benches/sequence_reference.sv benches/logic_bench.sv} bench] text log

foreach {name value} [icarus::figures $text {failures checks}] {
    puts "$name = $value"
}
