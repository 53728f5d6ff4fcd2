* ----------------------------------------------------------------------------
* sequencer.inc   sequencer in Icarus through d_cosim, HOLDOFF = 4 cycles
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Steps at the clock edges
* ----------------------------------------------------------------------------
* rtl/sequencer_cosim.sv runs the 50 MHz clock and the reset, with edges at
* 10.1 ns and every 10 ns after. d_cosim posts an output at most its delay
* after the analog time that it was last run to, and an analog step taken
* back past an edge that changed an output leaves the Verilog ahead of
* ngspice, which the co-simulation reports as an error. A breakpoint 0.5 ps
* before an edge keeps that edge at the start of a step, and one is placed
* only where an output may change.
*
* The hold-off and reset raise rst and az at 90.1 ns, clear rst at 190.1 ns
* and raise arm at 210.1 ns. After a closing pulse, fire, data_valid, the
* next reset and arm all fall within closing_span (arm returns 162 to 172 ns
* after the pulse at ss_1v62_m40), so each deck places edge_stops from each
* of its closing pulses. The stop of an interval past 76 cycles and the
* refresh after 200 idle cycles need windows of their own, which no pair of
* the pair and latency decks reaches, and which the arrivals bench adds
* through deck::stop_windows. data follows decision off the clock, as an
* input event, and needs no stop.

.param closing_span = 200n

vmarks marks 0 pwl(0 0 90.0995n 0 190.0995n 1 210.0995n 0)
rmarks marks 0 1k

* one stop at each edge from the first at or after from, through to and up
* to three edges past it
.subckt edge_stops from=0 to=0
.param lead = {10.1n + 10n*ceil((from - 10.1n)/10n) - 0.5p}
vstops stops 0 pulse(0 1 {lead} 10n 10n 10n 40n {max(1, ceil((to - lead)/40n))})
rstops stops 0 1k
.ends edge_stops

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
* The output delay of 1 ns is the clock-to-output of sky130_fd_sc_hd__dfrtp_1
* at ss_n40C_1v60 with a light load. The bridge's edges then pass through
* kit buffers, so the analog top sees a real driver's edge and strength.

asequencer_in [state1 state0 ready decision decided]
+ [d_state1 d_state0 d_ready d_decision d_decided] sequencer_in
asequencer [d_state1 d_state0 d_ready d_decision d_decided]
+ [d_arm d_rst d_az d_fire d_data d_data_valid] sequencer
asequencer_out [d_arm d_rst d_az d_fire d_data d_data_valid]
+ [arm_q rst_q az_q fire_q data_q data_valid_q] sequencer_out

* output buffers, as after the flow's insbuf on every port
xbuffer_arm        arm_q        0 0 vdd vdd arm        sky130_fd_sc_hd__buf_2
xbuffer_rst        rst_q        0 0 vdd vdd rst        sky130_fd_sc_hd__buf_2
xbuffer_az         az_q         0 0 vdd vdd az         sky130_fd_sc_hd__buf_2
xbuffer_fire       fire_q       0 0 vdd vdd fire       sky130_fd_sc_hd__buf_2
xbuffer_data       data_q       0 0 vdd vdd data       sky130_fd_sc_hd__buf_2
xbuffer_data_valid data_valid_q 0 0 vdd vdd data_valid sky130_fd_sc_hd__buf_2

* loads of the data pins
cload_data       data       0 10f
cload_data_valid data_valid 0 10f

.model sequencer_in  adc_bridge(in_low={vdd/2} in_high={vdd/2}
+                               rise_delay=1p fall_delay=1p)
.model sequencer     d_cosim(simulation="ivlng"
+                            sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]
+                            delay=1n)
.model sequencer_out dac_bridge(out_low=0 out_high={vdd}
+                               t_rise=0.3n t_fall=0.3n)
