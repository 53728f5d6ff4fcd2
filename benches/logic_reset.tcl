# ----------------------------------------------------------------------------
# logic_reset.tcl   sequencer reset test, RTL and routed netlist
# ----------------------------------------------------------------------------

set root [pwd]
source [file join $root tcl icarus.tcl]
source [file join $root flow flow.tcl]

# A run that stopped short of its five pairs and three hold-offs has not
# shown the outputs through the whole sequence.
proc whole {figures log} {
    if {[dict get $figures bits] != 5 || [dict get $figures cycles] < 3 * 1600} {
        error "logic_reset: [dict get $figures bits] bits in [dict get $figures cycles] cycles,\
               expected 5 bits and three hold-offs, see $log"
    }
    return $figures
}

set names {unknown_cycles cycles bits}

lassign [icarus::bench $root logic_reset {benches/logic_reset.sv} reset] text log
set rtl [whole [icarus::figures $text $names] $log]

set netlist [flow::routed $root [flow::variant 1600]]
lassign [icarus::gates $root logic_reset {benches/logic_reset.sv} reset $netlist] text log
set gates [whole [icarus::figures $text $names] $log]

# the row takes the sum of both runs
puts "unknown_cycles = [expr {[dict get $rtl unknown_cycles] + [dict get $gates unknown_cycles]}]"
puts "rtl_unknown_cycles = [dict get $rtl unknown_cycles]"
puts "gates_unknown_cycles = [dict get $gates unknown_cycles]"
puts "cycles = [dict get $rtl cycles]"
puts "gates_cycles = [dict get $gates cycles]"
