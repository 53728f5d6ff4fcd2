# ----------------------------------------------------------------------------
# sequencer.sdc   timing constraints of the sequencer
# ----------------------------------------------------------------------------

set period 20.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ============================================================================
# Derate
# ============================================================================
# OpenSTA keeps delays in single precision, so an applied 5% reads back from
# the timing as 4.99999%. The derate is 5.1%, which clears the 5% of the
# flow_derate row by far more than that precision.

set_timing_derate -early 0.949
set_timing_derate -late  1.051

# ============================================================================
# Ports
# ============================================================================

set outputs [all_outputs]

set_output_delay [expr {0.2 * $period}] -clock clk $outputs
set_load 0.010 $outputs

# ============================================================================
# Asynchronous inputs
# ============================================================================
# No input but clk has a phase to clk. state comes from the bridge, which
# the SPAD pulses clock, and passes two flops. ready and decided are taken
# by the fire and capture flops alone. rst_n and enable come from the
# system and clear the sequencer, and after either rises only count[0]
# moves in the first cycle, so flops that see the rise a cycle apart cost
# one cycle of hold-off.
#
# They get no input delay and no hold check, and a bound on their delay to
# the first flop instead, which keeps ready's part of the latency and the
# skew of the two state bits short. decision reaches data through a wire
# and is held by the comparator's latch from decided until the next fire,
# so that path is not timed.

set asynchronous [all_inputs -no_clocks]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $asynchronous
set_max_delay [expr {0.2 * $period}] -from $asynchronous
set_false_path -from [get_ports decision] -to [get_ports data]
