.. ----------------------------------------------------------------------------
.. crossings.rst   block benches at the crossings of the ranges
.. ----------------------------------------------------------------------------

======================
Ticora range crossings
======================

1. Crossings
============

The specification's three corners hold process, supply, temperature and the
passives together. Four more crossings of its ranges were run once, outside
CI, by ``make crossings`` (benches/crossings/crossings.toml). Each uses the
same vref of 0.7 V and vthr of 0.3 V.

.. list-table::
   :header-rows: 1
   :widths: 25 10 10 10 12 33

   * - Crossing
     - Process
     - Supply
     - Temp.
     - R and C
     - Case
   * - ss_1v98_m40
     - ss
     - 1.98 V
     - -40 C
     - high
     - slow and cold at the high supply
   * - ff_1v62_85
     - ff
     - 1.62 V
     - 85 C
     - low
     - fast and hot at the low supply
   * - ss_1v62_m40_lowrc
     - ss
     - 1.62 V
     - -40 C
     - low
     - slow transistors against fast passives
   * - ff_1v98_85_highrc
     - ff
     - 1.98 V
     - 85 C
     - high
     - fast transistors against slow passives

2. Results
==========

Each block's shortest bench was run once at every crossing with no
mismatch, by ``make crossings`` at commit 77cc83f, with the core from its
extracted layout and the receiver and bias as schematics. The preamp loop
is the schematic comparator with the extracted core's wiring on its nets,
and every control line of the count and swing decks passes through a kit
buffer. Every block
worked, and every row held at every crossing, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 16 16 16

   * - Figure (limit)
     - Block
     - ss_1v98_m40
     - ff_1v62_85
     - ss_1v62_m40_lowrc
     - ff_1v98_85_highrc
   * - startup error, % (5)
     - bias
     - 0.0002
     - 0.0001
     - 0.0003
     - 0.0001
   * - bias loop margin, deg (45)
     - bias
     - 74.0
     - 77.2
     - 75.2
     - 76.0
   * - ramp at 1.5 us, V (none here)
     - source
     - 0.310
     - 0.391
     - 0.488
     - 0.241
   * - current lost at full swing, % (1)
     - source
     - -0.096
     - -0.014
     - -0.253
     - -0.100
   * - state changes a pulse (exactly 1)
     - bridge
     - 1
     - 1
     - 1
     - 1
   * - interval skew, ns (0.5)
     - bridge
     - 0.002
     - 0.018
     - 0.006
     - 0.026
   * - preamp gain (12)
     - comparator
     - 17.0
     - 12.7
     - 14.2
     - 14.3
   * - common-mode margin in auto-zero, deg (45)
     - comparator
     - 56.0
     - 57.6
     - 57.7
     - 57.8
   * - common-mode margin released, deg (45)
     - comparator
     - 53.9
     - 56.2
     - 55.3
     - 56.5
   * - data_valid after the closing pulse, ns (50)
     - whole circuit
     - 23.2
     - 23.2
     - 23.2
     - 23.1
   * - pairs decided correctly (1)
     - whole circuit
     - 1
     - 1
     - 1
     - 1

The pair bench ran the 20 ns and 1450 ns pairs in both orders, and the
latency bench put the closing pulse at phase 8 ns. The ramp is held to 0.34
to 0.36 V at the typical corner alone. At ss_1v62_m40_lowrc the 1.56 us
interval reaches about 0.51 V, the largest swing met, and the source still
loses under 0.3% of its current there. The preamp gain is lowest fast and
hot at the low supply (12.7 against 12).
