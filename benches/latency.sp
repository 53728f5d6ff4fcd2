* latency: closing pulse to data_valid for a 100/150 ns pair, sequencer HOLDOFF = 4 cycles
* ----------------------------------------------------------------------------
* latency.sp   closing pulse to data_valid at the pins
* ----------------------------------------------------------------------------

.include cells/receiver.spice
.include cells/bias.spice
.include cells/source.spice
.include cells/bridge.spice
.include cells/capacitor.spice
.include cells/comparator.spice
.include cells/core.spice
.include cells/ticora.spice
.include benches/supplies.inc
.include benches/sequencer.inc

* ----------------------------------------------------------------------------
* Pair
* ----------------------------------------------------------------------------
* The pair starts on the clock grid, so phase sets where the closing pulse
* falls within the clock period.

.param shift  = {phase}
.param start  = 250n
.param close  = {start + 250n + shift}
.param finish = {close + 80n}

vspad spad_source 0 pwl(
+ 0 0
+ {start} 0 {start+0.5n} 0.6 {start+6n} 0.6 {start+6.5n} 0
+ {start+100n} 0 {start+100.5n} 0.6 {start+106n} 0.6 {start+106.5n} 0
+ {close} 0 {close+0.5n} 0.6 {close+6n} 0.6 {close+6.5n} 0 )

* step stops through the next arm
xstops edge_stops from={close} to={close + closing_span}

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------

* reltol 3e-4 with trapezoidal steps of up to 5 ns passed the count bench's
* whole mismatch set and every corner (Ticora design failure notes, 5.11).
.options method=trap reltol=3e-4
.save v(spad) v(data_valid)
.tran 1n {finish} 0 5n

.meas tran closing  when v(spad)=0.3 rise=1 td={close-10n}
.meas tran valid    when v(data_valid)={vdd/2} rise=1 td={close-10n}
.meas tran valid_ns param='(valid - closing)*1e9'

.control
* d_cosim makes ngspice cut trtol from 7 to 1 for the whole circuit, so
* xtrtol gives back the step control of every deck without the sequencer.
set num_threads=1
set xtrtol=7
.endc

.end
