* power: whole circuit on 10 us of seeded arrivals at 1 per us, sequencer as kit cells, HOLDOFF = 4 cycles
* ----------------------------------------------------------------------------
* power.sp   supply power with the synthesised sequencer
* ----------------------------------------------------------------------------
* The sequencer is its Yosys netlist before clock tree synthesis, so the
* clock source drives every clock pin itself. Its power is counted with
* vdd's until the post-CTS netlist is simulated.

.include cells/receiver.spice
.include cells/bias.spice
.include cells/source.spice
.include cells/bridge.spice
.include cells/capacitor.spice
.include cells/comparator.spice
.include cells/core.spice
.include cells/ticora.spice
.include benches/supplies.inc
.include build/rtl/sequencer_cells.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/benches/power_arrivals.inc

* ----------------------------------------------------------------------------
* Clock, reset and the sequencer in kit cells
* ----------------------------------------------------------------------------

vclk    clk    0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
vrst_n  rst_n  0 pwl(0 0 30n 0 30.2n {vdd})
venable enable 0 {vdd}

xsequencer clk rst_n enable state0 state1 ready decision decided
+ arm rst az fire data data_valid vdd 0 sequencer

cload_data       data       0 10f
cload_data_valid data_valid 0 10f

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------

.param from = 1u
.param to   = 11u

bclock clock_power 0 v=-v(clk)*i(vclk)
vlevel level       0 {vdd}
.save i(vdd) v(clock_power) i(vvref) v(data_valid) v(level)

.options method=gear
.tran 1n {to}

.meas tran vdd_current  avg i(vdd)           from={from} to={to}
.meas tran clock_w      avg v(clock_power)   from={from} to={to}
.meas tran valid_count  param='valid_cycles/(vdd_level*20e-9)'
.meas tran vref_current avg i(vvref)         from={from} to={to}
.meas tran valid_cycles integ v(data_valid)  from={from} to={to}
.meas tran vdd_level    find v(level)        at=10n
.meas tran supply_uw    param='(-vdd_current*vdd_level + clock_w)*1e6'

.control
set num_threads=1
.endc

.end
