# ----------------------------------------------------------------------------
# logic_reset.tcl   sequencer reset test around the model, in Icarus
# ----------------------------------------------------------------------------

set root [pwd]
source [file join $root tcl icarus.tcl]

lassign [icarus::bench $root logic_reset {benches/logic_reset.sv} reset] text log
set figures [icarus::figures $text {unknown_cycles cycles bits}]

# A run that stopped short of its five pairs and three hold-offs has not
# shown the outputs through the whole sequence.
if {[dict get $figures bits] != 5 || [dict get $figures cycles] < 3 * 1600} {
    error "logic_reset: [dict get $figures bits] bits in [dict get $figures cycles] cycles,\
           expected 5 bits and three hold-offs, see $log"
}

puts "unknown_cycles = [dict get $figures unknown_cycles]"
puts "cycles = [dict get $figures cycles]"
