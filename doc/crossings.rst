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

Each block's shortest bench was run at every crossing with no mismatch. The
startup, bias_loop, swing, latency (closing pulse at phase 8 ns) and pair
(20 ns and 1450 ns, both orders) benches ran on the schematic core with the
present sizes, before the core was listed with its layout. The count and
preamp_loop benches ran again after that, on the extracted core. Every
block worked, and every row held at every crossing, as listed below.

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
     - 0.314
     - 0.396
     - 0.494
     - 0.244
   * - current lost at full swing, % (1)
     - source
     - 0.062
     - 0.071
     - 0.028
     - -0.016
   * - state changes a pulse (exactly 1)
     - bridge
     - 1
     - 1
     - 1
     - 1
   * - interval skew, ns (0.5)
     - bridge
     - 0.005
     - 0.027
     - 0.002
     - 0.026
   * - preamp gain (12)
     - comparator
     - 18.9
     - 14.3
     - 15.9
     - 15.9
   * - common-mode margin in auto-zero, deg (45)
     - comparator
     - 54.2
     - 58.4
     - 61.4
     - 55.2
   * - common-mode margin released, deg (45)
     - comparator
     - 55.3
     - 60.3
     - 58.8
     - 58.2
   * - data_valid after the closing pulse, ns (50)
     - whole circuit
     - 23.2
     - 23.2
     - 23.3
     - 23.2
   * - pairs decided correctly (1)
     - whole circuit
     - 1
     - 1
     - 1
     - 1

The ramp is held to 0.34 to 0.36 V at the typical corner alone. At
ss_1v62_m40_lowrc the 1.56 us interval reaches about 0.51 V, the largest
swing met, and the source still loses under 0.03% of its current there.
