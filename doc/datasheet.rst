.. ----------------------------------------------------------------------------
.. datasheet.rst   Ticora SPAD interval comparator, datasheet
.. ----------------------------------------------------------------------------

====================================================
Ticora: SPAD interval comparator for raw random bits
====================================================

1. Description
==============

Ticora is the entropy front end of a true random number generator in SKY130
at 1.8 V. It takes the pulses of a quenched SPAD and gives one raw bit for
each pair of consecutive intervals between them. A cascoded PMOS source of
about 0.9 uA charges plate P of a 4 pF MIM capacitor for the first interval
while plate N is held at vref. A four-switch bridge then swaps the plates,
so the same current discharges the capacitor for the second interval and
its error cancels. The comparator, a resistively loaded preamplifier with
output offset storage and a StrongARM latch, reads the sign of the residue.
It is auto-zeroed during every reset, so the IP has no trim pin. The bit is
1 when the second interval is the longer.

A SystemVerilog sequencer on a 50 MHz clock runs the reset and auto-zero,
fires the latch and issues data with data_valid. It drops a pair whose
interval passes 76 clock cycles (1.50 us kept, 1.56 us dropped) or whose
latch has not decided at capture.

The drawn core holds the current source, the bridge with its kit-cell
phase counter, the capacitor and the comparator. The receiver and the bias
are schematics, and the sequencer goes through the stock OpenROAD flow on
sky130hd.

2. Pins
=======

The IP's pins are listed below. The analog top (``cells/ticora.spice``)
and the sequencer (``rtl/sequencer.sv``) are joined by the internal nets of
the second table.

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - spad
     - input
     - SPAD pulse, 0.6 V and 6 ns wide, through the diode's source impedance
   * - vthr
     - input
     - receiver threshold, 0.3 V
   * - vref
     - input
     - plate reference, 0.7 V, taken by the bridge and the auto-zero
   * - clk
     - input
     - sequencer clock, 50 MHz
   * - rst_n
     - input
     - asynchronous reset, active low
   * - enable
     - input
     - starts the hold-off and then the pairs; low aborts a pair
   * - data
     - output
     - the raw bit, valid with data_valid
   * - data_valid
     - output
     - one clock cycle for each decided pair

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Net
     - Driver
     - Function
   * - arm, rst
     - sequencer
     - bridge armed; plates on vref and phase counter cleared
   * - az
     - sequencer
     - comparator auto-zero
   * - fire
     - sequencer
     - StrongARM evaluation
   * - state1, state0
     - bridge
     - phase counter, Gray coded (00 armed, 01 first interval, 11 second,
       10 hold)
   * - ready
     - bridge
     - hold state through the replica of the preamp settling
   * - decision, decided
     - comparator
     - SR latch output and its resolved flag

3. Operating conditions
=======================

Every row of section 4 is held over the conditions below, through the
three corners of the table that follows and mismatch samples where a row
has them.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply vdd
     - 1.62 V
     - 1.80 V
     - 1.98 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - vref
     -
     - 0.70 V
     -
   * - vthr
     -
     - 0.30 V
     -
   * - clk
     -
     - 50 MHz
     -
   * - Mean time between SPAD pulses (model and power)
     -
     - 500 ns and 1 us
     -

The corners are listed below. The kit's MIM and resistor corners are taken
with the transistors' (high R and C at ss, low at ff).

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 30

   * - Corner
     - Process
     - vdd
     - Temp.
     - R and C
   * - tt_1v80_27
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_1v62_m40
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ff_1v98_85
     - ff
     - 1.98 V
     - 85 C
     - low

4. Characteristics
==================

Each row of the specification and each of the project's own rows is
listed below with its limit and result. Unless a row says otherwise, the
results come from CI's run of ``.ci/run`` on a clean clone of commit
e4a8048 (``signoff run signoff/ticora.toml``, SIGNOFF PASS). Source
"extracted" means that
the core was simulated from its extracted layout (Magic, capacitance only)
with the receiver and the bias as schematics and every kit cell from its
extracted layout. signoff's own table says "on the schematic" for these
rows, because the receiver and the bias are not drawn.

.. list-table::
   :header-rows: 1
   :widths: 24 14 22 12 28

   * - Row
     - Limit
     - Result
     - Source
     - Corner, conditions
   * - function_typical
     - every pair correct
     - 8 of 8 pairs
     - extracted
     - tt_1v80_27; 20, 200, 700 and 1450 ns against 50 ns longer, both
       orders
   * - function_corners
     - every pair correct
     - 24 of 24 pairs
     - extracted
     - every corner, as above
   * - function_mismatch
     - every pair correct
     - 40 of 40 pairs
     - extracted
     - tt_1v80_27, 5 mismatch samples, as above
   * - latency
     - at most 50 ns
     - 19.1 to 33.2 ns
     - extracted
     - every corner, closing pulse stepped over 20 ns in 2 ns steps; worst
       at ss_1v62_m40
   * - offset
     - -16 to 16 ns
     - -5.75 to +8.75 ns
     - extracted
     - tt, 1.62 V, 20 samples at -40 C and at 85 C, 200 ns intervals,
       the worse of fire 1 ns and 11 ns after ready
   * - offset_raw (stretch)
     - printed
     - -90.4 to +87.8 ns
     - extracted
     - as offset, without the auto-zero
   * - ramp
     - 0.34 to 0.36 V
     - 0.3440 V
     - extracted
     - tt_1v80_27, 1.5 us into the first interval
   * - saturation
     - at most 1%
     - -0.37 to -0.014%
     - extracted
     - every corner's process and temperature at 1.62 V
   * - startup
     - at most 5%
     - 0.0001 to 0.0002%
     - schematic bias and source
     - every corner, 20 us after a 10 us supply ramp
   * - bias_stability
     - at least 45 deg
     - 74.8 to 76.7 deg
     - schematic bias
     - every corner
   * - power
     - at most 200 uW
     - 182.9 uW
     - extracted, routed sequencer
     - tt_1v80_27, one pulse per microsecond (section 5)
   * - model_bias
     - 0.48 to 0.52
     - 0.4907 to 0.5116
     - model, parameters from the extracted core
     - every corner, 20 mismatch samples each, 10^6 bits a run
   * - model_bias_stretch (stretch)
     - 0.495 to 0.505
     - 0.4907 to 0.5116, 15 of 60 outside
     - model
     - as model_bias
   * - model_correlation_stretch (stretch)
     - at most 0.01
     - 0.000007 to 0.0070
     - model
     - as model_bias, magnitude of the lag-1 autocorrelation
   * - model_agreement
     - at most 4 ns
     - 0.062 to 0.327 ns
     - model against extracted
     - every corner, 200 ns intervals, no mismatch, fire 6 ns after
       ready
   * - logic_failures
     - 0
     - 0
     - RTL in Icarus
     - HOLDOFF = 1600, around the model
   * - logic_checks
     - at least 1000
     - 379267
     - RTL in Icarus
     - as logic_failures
   * - logic_reset
     - 0 cycles
     - 0 cycles
     - RTL in Icarus
     - every output after rst_n falls and before any clock edge, on the
       RTL and on the routed netlist
   * - flow_route, flow_antenna
     - 0
     - 0 and 0
     - routed sequencer
     - ORFS on sky130hd
   * - flow_derate
     - at least 5%
     - 5.1%
     - routed sequencer
     - read back from the timing
   * - setup_slow, hold_slow
     - at least 0 ns
     - 1.772 and 0.838 ns
     - routed sequencer
     - ss_n40C_1v60 view
   * - setup_fast, hold_fast
     - at least 0 ns
     - 3.374 and 0.196 ns
     - routed sequencer
     - ff_100C_1v95 view
   * - preamp_stability (project)
     - at least 45 deg
     - 56.6 to 57.9 deg
     - schematic comparator, extracted wiring
     - every corner, latch side in auto-zero
   * - preamp_stability_released (project)
     - at least 45 deg
     - 54.8 to 56.4 deg
     - schematic comparator, extracted wiring
     - every corner, latch side released
   * - preamp_gain (project)
     - at least 12
     - 13.4 to 14.9
     - schematic comparator, extracted wiring
     - every corner, 10 kHz
   * - count_fewest, count_most (project)
     - exactly 1 a pulse
     - 1 in 40 of 40 runs
     - extracted
     - tt, 1.62 V, 20 samples at -40 C and at 85 C
   * - count_hold (project)
     - no change
     - 0 in 40 of 40 runs
     - extracted
     - as count_fewest, fourth pulse in hold
   * - bridge_skew (project)
     - at most 0.5 ns
     - 0.011 to 0.014 ns
     - extracted
     - every corner, at the switch gates
   * - model_bias_nominal (project)
     - 0.48 to 0.52
     - 0.4954 to 0.5022
     - model
     - every corner without mismatch
   * - model_agreement_20 (project)
     - at most 4 ns
     - 0.090 to 0.261 ns
     - model against extracted
     - every corner, 20 ns first interval, as model_agreement
   * - model_agreement_1450 (project)
     - at most 4 ns
     - 0.320 to 2.521 ns
     - model against extracted
     - every corner, 1450 ns first interval, as model_agreement

The offset row's samples have a mean of +1.18 ns and a sigma of 2.94 ns at
-40 C, and a mean of +3.05 ns and a sigma of 3.47 ns at 85 C, each the
worse of the two fire phases. Fired 1 ns after ready, the earliest clock
phase, a sample reads 1.0 to 2.5 ns above its figure fired 11 ns after
ready, the latest, because the preamp has settled less (design failure
notes, section 5.8). The second draw of samples in section 3 of the design
review was taken with the earlier search, which fired 25 ns after the
closing pulse.

The systematic offset of the transistors, the agreement bench's flip point
at 200 ns without mismatch with fire 6 ns after ready, is +3.25 ns at
tt_1v80_27, -0.75 ns at ss_1v62_m40 and +4.75 ns at ff_1v98_85.

The model's ones fraction has a mean of 0.4978, 0.5026 and 0.4960 at
tt_1v80_27, ss_1v62_m40 and ff_1v98_85, with a sigma over the samples of
0.0027, 0.0044 and 0.0030.

The drawn core (``signoff run signoff/core.toml`` in the same CI run, SIGNOFF
PASS) has zero DRC errors in KLayout's deck and in Magic's full rules, and
its LVS matches. Its own ramp row (core_ramp, the core alone on the
extracted netlist) reads 0.3440 V at tt_1v80_27.

5. Power and latency
====================

Supply power at tt_1v80_27 is 182.9 uW at one SPAD pulse per microsecond
(CI's run of e4a8048). The power bench runs the whole circuit on a seeded
10 us record of exponential arrivals (11 pulses, 3 decided pairs), cut
into two segments of 5 us, each after its own 240 ns of hold-off, reset
and auto-zero. The core is extracted, and the sequencer is the routed
netlist of a flow build with the product's 20 flops and clock tree
(HOLDOFF = 4, IDLE = 257), in kit cells from their extracted layouts, with
each routed net's capacitance from the flow's SPEF. The clk source itself
delivers 0.16 uW, since it drives only the root clock buffer. Each block's
power is read from its own supply branch, as listed below. The comparator
shares the core's one supply pin with the source and the bridge.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Block
     - Power, uW
     - Netlist
   * - receiver
     - 18.05
     - schematic
   * - bias
     - 9.26
     - schematic
   * - core (source, bridge, capacitor, comparator)
     - 72.80
     - extracted
   * - sequencer
     - 82.75
     - routed, kit cells extracted
   * - total (supply_uw)
     - 182.87
     -

The segments run at reltol 1e-3 with the trapezoidal rule and device
bypass, one at a time. The plan allows reltol 1e-3 only where the count
bench passes at that tolerance, which it does not, so this stands in the
pending list (power_reltol).

Latency is measured from the closing SPAD pulse to data_valid, with the
pulse stepped over one clock period in 2 ns steps. The table below gives
its range at each corner (CI's run of e4a8048, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - Least
     - Greatest
   * - tt_1v80_27
     - 21.2 ns
     - 29.2 ns
   * - ss_1v62_m40
     - 25.2 ns
     - 33.2 ns
   * - ff_1v98_85
     - 19.1 ns
     - 27.1 ns

6. Comparator noise
===================

The input-referred noise of the comparator's preamplifier is an estimate
from an ngspice .noise analysis, since ngspice has no periodic noise
analysis and its devices are silent in a transient. The noise bench
(``benches/noise.sp``) holds both plates at vref with the latch side
released, as between az falling and fire, and integrates the differential
noise of the preamp outputs from 1 kHz to 10 GHz. At tt_1v80_27 on the schematic comparator it reads a gain
of 14.85, 4355 uV rms at the output and 293 uV rms referred to the input,
with a white density near 32 nV/rtHz (``signoff sim signoff/ticora.toml
noise --corner tt_1v80_27`` at commit b798379). The sampled noise of the
auto-zero and the latch's own noise are not in this figure. 293 uV is
about 1.3 ns of interval at 200 ns, against the offset row's limit of
16 ns, and it randomises the bit only for pairs within a few ns of equal.

7. Real-number model
====================

The model (``model/``) is real-number SystemVerilog run in Icarus. It draws
exponential intervals of 500 ns mean from a fixed seed of its own for each
mismatch sample, applies the sequencer's pair and discard rules, and for
each pair computes the charge step V1 = I t1 / (C + Cp + Ctop), the
residue after the swap with the swap charge, the charge that top carries
across the swap and the output conductance, and the bit from the sign of
the residue plus the comparator's residual offset and the reset memory
times the previous residue. The model_bits bench takes every parameter
from short simulations of the extracted core at its own corner and sample,
with rst, az, arm and fire through kit buffers. No parameter is taken at a
point where a row compares the model with the transistors. The parameters
at each corner without mismatch are listed below, from the model_bits
runs of model_bias_nominal in CI's run of e4a8048.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 36

   * - Parameter
     - tt_1v80_27
     - ss_1v62_m40
     - ff_1v98_85
     - Source
   * - I, uA
     - 0.9367
     - 0.8529
     - 1.0106
     - operating point, top and vref held at vref
   * - C, pF
     - 4.0404
     - 4.5364
     - 3.5702
     - AC run at the reset operating point
   * - Cp, fF
     - 14.80
     - 17.04
     - 13.28
     - ramp of a 1500 ns first interval
   * - Cn, fF
     - 55.08
     - 57.17
     - 53.81
     - ramp of a 1500 ns second interval
   * - Ctop, fF
     - 13.59
     - 13.64
     - 13.40
     - AC run at the reset operating point
   * - carried, fF
     - 0.31
     - 24.53
     - -3.19
     - residue of a 700/700 ns pair beyond the parked equations
   * - Qs, fC
     - 2.012
     - 3.355
     - 2.454
     - residues of two 20/20 ns pairs
   * - g, nS
     - 0.150
     - 0.184
     - 0.136
     - operating points of top across the ramp's swing
   * - Vos, mV
     - 1.625
     - 0.977
     - 2.375
     - flip searches in hold, fire 6 ns after ready
   * - k
     - 1.2e-5
     - -0.0044
     - 9.2e-6
     - 20/20 ns pairs after a 1500/20 and a 20/1500 ns pair
   * - ones fraction
     - 0.4968
     - 0.5022
     - 0.4954
     - 10^6 bits
   * - lag-1
     - -0.0008
     - -0.0043
     - -0.0008
     - 10^6 bits, floor 0.001

The model's flip point agrees with the transistors' within 0.33 ns at
200 ns, within 0.26 ns at 20 ns and within 2.52 ns at 1450 ns at every
corner, the last at ss_1v62_m40, where top is not parked in the swap. The
carried charge comes from a 700/700 ns pair, whose N returns near vref as
at a flip, so it also holds what the plates' junctions give back there,
and is negative at ff. With the model's Cp doubled, in a run outside CI,
only the 1450 ns row failed, at every corner (design failure notes,
section 7.9).

The offset row's limit admits more than the model's budget. With the
comparator's offset set to +16 ns and to -16 ns at ss_1v62_m40 (Vos of
+2.962 and -2.962 mV at that corner's 0.18513 mV/ns), 10^6 model bits gave
a ones fraction of 0.4905 and 0.5253, the second outside 0.5 +/- 0.02. That
run took the model of commit da287b5 in Icarus, outside CI, with every
other parameter at the ss values of the table above. The
worst mismatch sample of CI's offset row reads 8.75 ns, and every
model_bias run holds.

8. Sequencer
============

The sequencer (``rtl/sequencer.sv``) has 20 flops: 11 on the free-running
clock and a 9-bit shared counter behind sky130_fd_sc_hd__dlclkp_1. The
product build has HOLDOFF = 1600 cycles, and the transistor decks use 4.
Its sequence is listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Step
     - Cycles
     - Action
   * - hold-off
     - 1600
     - after rst_n or enable, no output while the bias settles
   * - reset
     - 5
     - rst and az high
   * - release
     - 2
     - rst low, then az low
   * - intervals
     - counted
     - pulses advance the bridge; an interval past 76 cycles aborts the
       pair
   * - fire, capture
     - 1
     - fire on the first edge of either polarity after ready, capture on
       the next edge
   * - output
     - 1
     - data_valid with data, unless decided was low at capture

An idle wait beyond 200 cycles (4 us) repeats the reset and auto-zero, and
enable or rst_n low aborts a pair. The logic bench (``doc/logic_bench.rst``)
checks these rules against a reference written from the sequence, and the
flow (``flow/flow.tcl``) takes the sequencer through ORFS on sky130hd. The
routed block has six clkbuf_2 cells in its clock tree. The SDC names every
input but clk as asynchronous and bounds it by a 4 ns maximum delay, and
applies a derate of 5.1%, which the flow reads back unrounded. The reset
test reads every output after rst_n falls and before the first clock
edge, on the RTL and on the routed netlist with the kit's Verilog models.

9. Layout
=========

The core is drawn as one cell by ``layout/core.tcl`` from the kit's device
generators and standard-cell layouts, with the source, the bridge, the
capacitor and the comparator as subcells. It measures 150.5 x 122.7 um
(17397 um2 from its bounding box). The capacitor is four 1 pF
cap_mim_m3_1 units in common centroid with P on the top plate, the source
mirror is interdigitated with dummies, and the preamp pair is a
cross-coupled quad. Measured with the devices at the operating point, Cp,
Cn and Ctop are 14.8, 55.1 and 13.6 fF at tt_1v80_27 (section 7).

.. image:: core.png
   :width: 60%

10. Curves
==========

The curves below are drawn by ``make plots`` (``doc/plots.py``) from the
values.csv of CI's run of e4a8048.

.. image:: offset.png
   :width: 60%

.. image:: latency.png
   :width: 60%

.. image:: ones_fraction.png
   :width: 60%

11. Open items
==============

The items still open are kept in ``signoff/pending``, which CI prints. No
row of the specification or of the project is among them. CI's CPU total
is about two thirds of the signed-off core's where the plan asks for a third
(``doc/cpu_profile.rst``), the power segments run
at a tolerance that the count bench has not qualified, and top is not
parked in the swap at ss. The ready replica copies the preamp load in
kind but not in size, the StrongARM pair is a mirrored row rather than a
quad, and the plate wiring (Cp + Ctop) is above the plan's aim of 22 fF.
Every locked row holds with them.
