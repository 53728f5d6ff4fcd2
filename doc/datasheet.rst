.. ----------------------------------------------------------------------------
.. datasheet.rst   Ticora SPAD interval comparator, datasheet
.. ----------------------------------------------------------------------------

===================================================
Ticora: SPAD interval comparator for raw random bits
===================================================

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
a604577 (``signoff run signoff/ticora.toml``, SIGNOFF PASS). Source
"extracted" means that the core was simulated from its extracted layout
(Magic, capacitance only) with the receiver and the bias as schematics and
every kit cell from its extracted layout. signoff's own table says "on the
schematic" for these rows, because the receiver and the bias are not
drawn.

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
     - 19.2 to 33.3 ns
     - extracted
     - every corner, closing pulse stepped over 20 ns in 2 ns steps; worst
       at ss_1v62_m40
   * - offset
     - -16 to 16 ns
     - -6.56 to +6.19 ns
     - extracted
     - tt, 1.62 V, 20 samples at -40 C and at 85 C, 200 ns intervals
   * - offset_raw (stretch)
     - printed
     - -86.6 to +85.2 ns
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
     - 175.1 uW
     - extracted, routed sequencer
     - tt_1v80_27, one pulse per microsecond (section 5)
   * - model_bias
     - 0.48 to 0.52
     - 0.4924 to 0.5122
     - model, parameters from the extracted core
     - every corner, 20 mismatch samples each, 10^6 bits a run
   * - model_bias_stretch (stretch)
     - 0.495 to 0.505
     - 0.4924 to 0.5122, 12 of 60 outside
     - model
     - as model_bias
   * - model_correlation_stretch (stretch)
     - at most 0.01
     - 0.00092 to 0.00124
     - model
     - as model_bias, magnitude of the lag-1 autocorrelation
   * - model_agreement
     - at most 4 ns
     - 0.148 to 0.280 ns
     - model against extracted
     - every corner, 200 ns intervals, no mismatch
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
     - every output after reset
   * - flow_route, flow_antenna
     - 0
     - 0 and 0
     - routed sequencer
     - ORFS on sky130hd
   * - flow_derate
     - at least 5%
     - 5.00%
     - routed sequencer
     - read back from the timing
   * - setup_slow, hold_slow
     - at least 0 ns
     - 3.458 and 0.846 ns
     - routed sequencer
     - ss_n40C_1v60 view
   * - setup_fast, hold_fast
     - at least 0 ns
     - 5.164 and 0.187 ns
     - routed sequencer
     - ff_100C_1v95 view
   * - preamp_stability (project)
     - at least 45 deg
     - 56.7 to 59.1 deg
     - schematic comparator
     - every corner, latch side in auto-zero
   * - preamp_stability_released (project)
     - at least 45 deg
     - 56.3 to 57.5 deg
     - schematic comparator
     - every corner, latch side released
   * - preamp_gain (project)
     - at least 12
     - 13.4 to 14.9
     - schematic comparator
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
     - 0.010 to 0.022 ns
     - extracted
     - every corner, at the switch gates
   * - model_bias_nominal (project)
     - 0.48 to 0.52
     - 0.4966 to 0.5023
     - model
     - every corner without mismatch

The offset row's samples have a mean of -0.13 ns and a sigma of 2.43 ns at
-40 C, and a mean of +0.69 ns and a sigma of 3.00 ns at 85 C. A second
draw of samples outside CI (signoff's ``--seed 2``, commit a30ffaf) gave a
sigma of 2.87 ns at -40 C and 3.82 ns at 85 C, with every sample within
8.81 ns of zero (design review, section 3).

The model's ones fraction has a mean of 0.4995, 0.5041 and 0.4981 at
tt_1v80_27, ss_1v62_m40 and ff_1v98_85, with a sigma over the samples of
0.0026, 0.0035 and 0.0029.

The drawn core (``signoff run signoff/core.toml`` in the same CI run, SIGNOFF
PASS) has zero DRC errors in KLayout's deck and in Magic's full rules, and
its LVS matches. Its own ramp row (core_ramp, the core alone on the
extracted netlist) reads 0.3440 V at tt_1v80_27.

5. Power and latency
====================

Supply power at tt_1v80_27 is 175.1 uW at one SPAD pulse per microsecond
(CI's run of a604577). The power bench runs the whole circuit on a seeded
10 us record of exponential arrivals (11 pulses, 3 decided pairs), cut
into four segments of 2.5 us, each after its own 500 ns of hold-off, reset
and auto-zero. The core is extracted and the sequencer is the routed
netlist of the flow's HOLDOFF = 4 build, with its clock tree, in kit cells
from their extracted layouts. The clk source itself delivers 0.08 uW, since
it drives only the root clock buffer. The segments run at reltol 1e-3,
which moved the average current of a test window by 0.15% against 1e-4.

Latency is measured from the closing SPAD pulse to data_valid, with the
pulse stepped over one clock period in 2 ns steps. The table below gives
its range at each corner (CI's run of a604577, extracted core).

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
     - 25.3 ns
     - 33.3 ns
   * - ff_1v98_85
     - 19.2 ns
     - 27.2 ns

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
exponential intervals of 500 ns mean from a fixed seed, applies the
sequencer's pair and discard rules, and for each pair computes the charge
step V1 = I t1 / (C + Cp + Ctop), the residue after the swap with the swap
charge and the output conductance, and the bit from the sign of the residue
plus the comparator's residual offset. The model_bits bench takes every
parameter from short simulations of the extracted core at its own corner
and sample. The parameters at each corner without mismatch are listed
below, from the model_bits runs of model_bias_nominal in CI's run of
a604577.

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
     - 4.0248
     - 4.5228
     - 3.5547
     - MIM units valued by the simulator
   * - Cp, Cn, Ctop, fF
     - 17.5, 58.4, 10.1
     - same
     - same
     - extracted wiring of P, N and top, split as the model takes it
   * - Qs, fC
     - 2.27
     - 4.66
     - 2.54
     - residue in hold after a 200/200 ns pair
   * - g, nS
     - 0.150
     - 0.184
     - 0.136
     - operating points of top across the ramp's swing
   * - Vos, mV
     - 1.375
     - 0.875
     - 2.063
     - flip search in hold, N driven through 1 kohm
   * - ones fraction
     - 0.4977
     - 0.5023
     - 0.4966
     - 10^6 bits

The transition skew is carried in the swap charge, and the reset memory is
taken as zero, because S2 holds N on vref through the reset. The model's
flip point at 200 ns agrees with the transistors' within 0.28 ns at every
corner (model_agreement). ``make bits N=1000000 CORNER=ss_1v62_m40`` prints
the same table for one corner with its wall time, 16 s on this machine.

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
flow (``flow/flow.tcl``) takes the sequencer through ORFS on sky130hd in
82 s in CI's run of a604577. The routed block has six clkbuf_2 cells in its clock tree.

9. Layout
=========

The core is drawn as one cell by ``layout/core.tcl`` from the kit's device
generators and standard-cell layouts, with the source, the bridge, the
capacitor and the comparator as subcells. It measures 150.5 x 122.7 um
(17397 um2 from its bounding box). The capacitor is four 1 pF
cap_mim_m3_1 units in common centroid with P on the top plate, the source
mirror is interdigitated with dummies, and the preamp pair is a
cross-coupled quad. In the model's split of the extracted wiring, Cp, Cn
and Ctop are 17.5, 58.4 and 10.1 fF.

.. image:: core.png
   :width: 60%

10. Curves
==========

The curves below are drawn by ``make plots`` (``doc/plots.py``) from the
values.csv of CI's run of a604577.

.. image:: offset.png
   :width: 60%

.. image:: latency.png
   :width: 60%

.. image:: ones_fraction.png
   :width: 60%

11. Open items
==============

The items still open are kept in ``signoff/pending``, which CI prints. None
of them is a row of the specification. The ready replica copies the
preamp load in kind but not in size, the StrongARM pair is a mirrored row
rather than a quad, and the plate wiring (Cp + Ctop) is above the plan's
aim of 22 fF. Every row still holds with them.
