# ----------------------------------------------------------------------------
# sequencer.sdc   timing constraints of the sequencer
# ----------------------------------------------------------------------------

set period 20.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ============================================================================
# Derate
# ============================================================================

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ============================================================================
# Ports
# ============================================================================
# state and ready come from the bridge, which the SPAD pulses clock, so they
# have no fixed phase to clk. They keep the same clocked budget as the other
# inputs, which bounds their delay ahead of the first flop.

set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay  [expr {0.2 * $period}] -clock clk $inputs
set_output_delay [expr {0.2 * $period}] -clock clk $outputs
set_load 0.010 $outputs
