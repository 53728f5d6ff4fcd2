.. ----------------------------------------------------------------------------
.. cpu_profile.rst   CPU time of CI by bench
.. ----------------------------------------------------------------------------

==================
Ticora CI profiles
==================

1. Method
=========

``.ci/run`` polls every process of its run in /proc four times a second
(``tcl/cpu_profile.tcl``), and puts each one under the bench whose run
folder it works in, or under the program's name for work outside the
benches. It prints the CPU minutes of each bench and their sampled total,
and beside it the total that the shell's accounting gives for every child
that its parent waited for. Polling misses at most a quarter second of each
process, and the accounting misses processes that their parent left
running, such as the signed-off core's power segments, so the sampled
total is the one compared below.

The first profiles were taken on an 8-core machine (AMD EPYC, one thread
a core), by ``bash .ci/run`` on a clean clone. The signed-off core is
commit ff04326 with only ``.ci/run`` and ``tcl/cpu_profile.tcl`` of that
version laid over it, run twice while other simulations shared the
machine. The next is CI's run of 79f48e9, alone on the machine, an
earlier commit of the work that landed as 9ed3054. The last is CI's run
of e4a8048 on another 8-core machine of the same kind, which runs the
same code about three times slower (section 3).

2. Profiles
===========

The table below gives the CPU minutes of each bench of the main
configuration. The row before the totals gathers the flow, the layout, the
kit cells, the short benches, the core's configuration and signoff's own
work.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 10 18

   * - Bench
     - ff04326, first run
     - ff04326, second run
     - 79f48e9
     - Runs
     - Ratio to the second run
   * - pair
     - 72.7
     - 68.5
     - 37.0
     - 64
     - 0.54
   * - offset
     - 38.5
     - 39.4
     - 29.7
     - 40
     - 0.75
   * - power
     - 23.7
     - 22.9
     - 14.8
     - 1
     - 0.65
   * - model_bits
     - 15.4
     - 14.0
     - 37.8
     - 63
     - 2.70
   * - latency
     - 7.1
     - 7.6
     - 4.3
     - 30
     - 0.57
   * - count
     - 7.6
     - 7.5
     - 3.4
     - 43
     - 0.45
   * - agreement
     - 3.8
     - 3.8
     - 5.4
     - 3
     - 1.42
   * - faults
     - 0.9
     - 0.9
     - 2.3
     -
     - 2.6
   * - flow, layout, kit cells, short benches and signoff's own work
     - 3.9
     - 4.0
     - 4.6
     -
     - 1.15
   * - total, sampled
     - 173.8
     - 168.9
     - 139.3
     -
     - 0.82
   * - total, waited processes
     - not read
     - 147.5
     - 137.6
     -
     -

The total of 79f48e9 is 0.82 of the signed-off core's, where the plan
asks for a third. The wall time of CI's run of 79f48e9 was 1616 s on 8
cores, and the signed-off core's runs took 2226 s and 2555 s with the
machine shared. On two cores of that machine the sampled total would take
about 70 minutes, inside CI's 120.

The table below gives CI's run of e4a8048 on the slower machine, and for
each bench the ratio of two runs started side by side on that machine
with one core each, commit 9ed3054 against the change (design failure
notes, section 5.10). The last column applies each ratio to the profile of
79f48e9 above. Where no side-by-side run was made, it scales the bench by
the count bench, which did not change, at 10.4 against 3.4 minutes (3.06).

.. list-table::
   :header-rows: 1
   :widths: 30 14 10 22 24

   * - Bench
     - e4a8048, slower machine
     - Runs
     - Ratio to 9ed3054, side by side
     - Projected on the first machine
   * - model_bits
     - 131.2
     - 63
     - 1.13 (tt_1v80_27, no mismatch)
     - 42.7
   * - pair
     - 72.7
     - 64
     - 0.59 (ss_1v62_m40, 8 pairs)
     - 21.6
   * - offset
     - 70.1
     - 40
     - 0.54 (4 mismatch searches)
     - 16.0
   * - power
     - 33.1
     - 1
     - 0.95 (tt_1v80_27)
     - 14.1
   * - agreement
     - 13.4
     - 3
     - not run
     - 4.4
   * - count
     - 10.4
     - 43
     - unchanged
     - 3.4
   * - latency
     - 6.6
     - 30
     - 0.41 (ss_1v62_m40, 10 phases)
     - 1.8
   * - faults
     - 5.6
     -
     - not run
     - 1.8
   * - flow, layout, kit cells, short benches and signoff's own work
     - 12.8
     -
     - not run
     - 4.2
   * - total, sampled
     - 355.9
     -
     -
     - 110.0
   * - total, waited processes
     - 343.6
     -
     -
     -

The projection is 0.65 of the signed-off core's 168.9 minutes, and the
whole run scaled by the count bench gives 116.3 minutes, 0.69 of it.
CI's later run of 51d8ecc on the same machine, whose changes after
e4a8048 are to documents and comments, gave the same value for every row
in 3806 s and 383.6 CPU minutes, with the count bench at 11.7 minutes, so
the machine's speed varied by about a tenth between the two runs. Both
miss the third that the plan asks for. The wall time of the run was
3846 s on 8 cores, with the power bench's two segments, 33.1 minutes in
one process, as its longest path. On two cores of the slower machine the
sampled total would take about three hours, so CI would not land there
within 120 minutes, and on two cores of the first machine about an hour.

3. Where the time went
======================

The pair, latency and count decks take the clock in the co-simulation,
cut their idle time, take longer steps and integrate by the trapezoidal
rule (design failure notes, section 5.10). Their own side-by-side runs at
ss_1v62_m40 gave 0.60, 0.70 and 0.60 of the time before. The offset search
fires at two clock phases and still costs less, because the second phase
is bracketed from the first, the trials take steps of up to 2.5 ns and the
reset is released 40 ns after the operating point. The power bench runs
one segment at a time with the product's 20 flops and the routed wiring,
at 0.79 of its time before in a side-by-side run.

The model's block runs now measure Cp, Cn, Ctop, the swap charge, the
reset memory and the offset from five pairs and two flip searches on the
extracted core, in place of one pair and one search. Up to 79f48e9 they
cost 2.6 times what they did (design failure notes, sections 7.8 and
7.10). Since 9ed3054 they add a 700/700 ns pair, from which the carried
charge now comes (section 7.9), and end with the second window's search,
at 1.13 of their time. They are the largest bench, at more than a third
of CI's CPU. The agreement bench searches the transistors at three first
intervals in place of one.

The count bench counted a pulse twice at a reltol of 1e-3 and passes its
whole set at 3e-4 (notes, section 5.11). The decks with the sequencer now
run at 3e-4 with ngspice's trtol given back from the 1 that d_cosim sets,
which took the pair bench to 0.59 and the latency bench to 0.41 of their
time. The offset trials end at their decision, predict the early phase
from the late trials and integrate by the trapezoidal rule with steps of
up to 5 ns, at 0.54, and keep a reltol of 1e-4, because at 3e-4 the preamp
gain that they read fell by 7%. The power bench's two segments repeat the
warm-up half as often, at 0.95, because its time goes to the clock edges
themselves (notes, section 5.10).

4. Side by side with the signed-off core
========================================

CI was run on clean clones of e5f73af and of ff04326 (with ``.ci/run`` and
``tcl/cpu_profile.tcl`` of e5f73af laid over it), both started at once on
one 8-core machine (AMD EPYC, one thread a core), the faster kind of
section 1, while a third worker's offset runs shared it for the first
twenty minutes. The table below gives their sampled profiles in CPU
minutes.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 10 12

   * - Bench
     - ff04326
     - e5f73af
     - Runs
     - Ratio
   * - pair
     - 89.3
     - 25.0
     - 64
     - 0.28
   * - offset
     - 39.7
     - 29.6
     - 40
     - 0.75
   * - power
     - 21.9
     - 13.8
     - 1
     - 0.63
   * - model_bits
     - 15.9
     - 26.4
     - 63
     - 1.66
   * - latency
     - 8.8
     - 3.3
     - 30
     - 0.38
   * - count
     - 6.7
     - 4.1
     - 43
     - 0.61
   * - agreement
     - 3.3
     - 4.8
     - 3
     - 1.45
   * - flow, layout, faults, short benches and signoff's own work
     - 4.8
     - 6.6
     -
     -
   * - total, sampled
     - 190.4
     - 113.6
     -
     - 0.60

The total is 0.60 of the signed-off core's, where the plan asks for a
third. The runs took 2643 s and 2432 s of wall time, sharing the machine.
In the run of e5f73af the power bench's analog runs stopped on a
time reversal of the co-simulation, after its sequencer runs
had used most of their time, so its line is close to a whole run but not
one. ff244e9 gives those runs the step stops of the other sequencer decks.
The model's block runs measure five pairs and two searches where the
signed-off core's measured one of each, and the agreement bench searches
three first intervals where it searched one, which is why those two lines
grew.

5. Why the third is out of reach
================================

Every transistor bench spends its time on events, not on the intervals.
A SPAD pulse costs about 220 accepted steps of 20 to 50 ps while the
bridge's delay cells and flops switch, a reset after a long pair about as
much, and a decision the steps of the latch's regeneration (design
failure notes, section 5.15). The rows fix the number of those events:
64 whole-circuit pair runs of four pairs each, 40 offset searches of six to
nine trials from time 0, 63 block runs of five pairs and two searches.
reltol 1e-3 is not qualified (notes, section 5.11), a step limit of 20 ns
moved the carried charge and the offset (notes, section 5.15), a snapshot
of the trials' common prefix needs Sparse and a new read of the deck for
each trial and gained 3 to 11% (notes, section 5.16), and a predicted
late flip took more trials (notes, section 5.20). The power bench's
routed sequencer alone takes 97% of that bench, 58 accepted steps a clock
cycle at 5.9 Newton iterations each over 500 cycles (notes, section 5.19).
CI's run of ff244e9 on a clean clone, alone on the same machine, ended
SIGNOFF PASS on both configurations in 1044 s of wall time and 78.1 CPU
minutes: model_bits 20.5, offset 19.2, pair 15.3, power 9.0, agreement
3.3, count 2.9 and latency 1.9. Shared runs read higher, as the side-by-
side pair above shows, so this is compared with the signed-off core's
168.9 minutes in its second run of section 2, 0.46 of it. Two cores of
this machine would take about 40 minutes, inside CI's 120; a machine three
times slower would take about two hours.
