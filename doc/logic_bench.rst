.. ----------------------------------------------------------------------------
.. logic_bench.rst   sequencer bench and reset test
.. ----------------------------------------------------------------------------

============================
Ticora sequencer logic bench
============================

1. Bench
========

The product sequencer (HOLDOFF = 1600) runs in Icarus Verilog around the
real-number model of the analog top, on a 50 MHz clock. The bench drives
SPAD pulses 6 ns wide into the model, and the model returns the bridge
state, ready, decision and decided to the sequencer, whose arm, rst, az and
fire drive the model back. A reference of the pair sequence, written from
the step table of the plan and not from the RTL, sees the same inputs as the
sequencer and predicts every output a quarter cycle after each clock edge.
Each prediction compared is one check. Each sequence also checks its own
outcome against the intervals it drove: the number of bits, and the bit
itself (1 when the second interval is the longer) where the two intervals
differ by 40 ns or more.

The bench sees the sequencer at its ports only. An input of the sequencer
that changes on a clock edge is counted as a failure, because the choice of
the flops would then be a race. Pulses are therefore placed at a half
nanosecond of phase, which keeps every model output off the edges.

2. Rules
========

The reference holds the sequencer to the rules listed below. A cycle is one
period of clk, 20 ns.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Step
     - Rule
   * - hold-off
     - every output low until the 1600th rising edge with rst_n high and
       enable high
   * - reset
     - rst and az high for exactly 5 cycles
   * - release
     - rst falls first, az falls one cycle later, and arm rises with it
   * - intervals
     - the bridge state passes two flops on the rising edge, and each
       interval is counted between the synchronised changes
   * - discard
     - a pair with an interval of more than 76 cycles gives no data_valid,
       and an open interval that reaches 77 cycles ends the pair at once
   * - idle
     - 200 cycles (4 us) armed with the synchronised state 00 end the wait
       in a reset
   * - fire
     - on the first edge of either polarity at which ready is high and arm
       was high
   * - capture
     - on the next edge. data_valid is high for one cycle with data equal to
       the model's decision, unless decided is low or an interval passed 76
       cycles
   * - end
     - reset starts on the first rising edge after the capture edge, and
       fire is low one cycle after that
   * - abort
     - enable low on a rising edge, or rst_n low at once, takes every output
       low and starts hold-off again

3. Sequences
============

The bench runs the sequences below in one simulation of 0.76 ms.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Sequence
     - Content
   * - power-up
     - rst_n low for 5 cycles, then 40 pulses in hold-off and reset, which
       must reach no pair
   * - normal pairs
     - 1500/20, 20/1500, 200/250, 1450/1500, 20/70 ns and their mirrors, an
       equal pair, and 120 seeded pairs of 20 to 1700 ns at every phase
   * - interval bound
     - intervals of 75, 76, 77 and 78 cycles as first and as second
       interval, and 76 and 77 cycles against a 20 ns interval at each of
       20 phases
   * - fourth pulse
     - a pulse 11, 30 and 70 ns after the closing pulse, in hold, after fire
       and in reset
   * - ready phase
     - the closing pulse stepped over the clock period in 1 ns steps, 40
       pairs, so that fire comes at least 10 times on each edge
   * - decided low
     - decided held low to the sequencer for two pairs, as a latch that has
       not resolved by the capture edge, then a normal pair
   * - idle refresh
     - 650 cycles with no pulse (three refreshes), then pairs whose first
       pulse falls 195 to 202 cycles after arm
   * - enable low
     - enable low in the first interval, in the second, and again in
       hold-off, with a pulse in hold-off
   * - rst_n low
     - rst_n low in the first interval and in the second

The reset test runs the sequencer and the model from rst_n asserted at
1 ns, through hold-off, five pairs, an idle refresh, enable low and rst_n
low. The clock stays low for 40 ns after rst_n falls, and every output is
read 5 ns before the first clock edge, so a flop without its reset shows
as unknown before any edge can load it. After that the test counts every
cycle in which any output is x or z at a quarter cycle after either edge.
It runs on the RTL and on the flow's routed netlist of the product build
with the kit's Verilog models, and unknown_cycles is the sum of the two. A
run that ends short of its five bits and three hold-offs fails, and so
does a routed netlist older than its sources.

4. Results
==========

The figures below come from CI's run of ``.ci/run`` on a clean clone of
commit e4a8048 (``signoff run signoff/ticora.toml``).

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Figure
     - Limit
     - Result
     - Status
   * - logic_bench.failures
     - at most 0
     - 0
     - met
   * - logic_bench.checks
     - at least 1000
     - 379267
     - met
   * - logic_reset.unknown_cycles
     - at most 0
     - 0, in 5497 cycles on the RTL and 5497 on the routed netlist
     - met

Two planted faults of the logic were caught in the same run. With the
longest kept interval set to 75 cycles (interval_bound), the bench reports
failed checks. With the asynchronous reset removed from the flop that
raises fire (fire_reset), the reset test reads one unknown cycle on the RTL
and one on the routed netlist, which the flow builds again from the
patched RTL.
