.. ----------------------------------------------------------------------------
.. design_review.rst   review findings of the Ticora plan and their status
.. ----------------------------------------------------------------------------

=============================
Ticora design review findings
=============================

1. Findings of the plan review
==============================

The plan was reviewed before design work, by reading and hand calculation.
Each finding is listed below with its failing case, its severity, the fix
taken and the test or run that covers it. Status is as of CI's run of a604577,
unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR1
     - az falling before rst kept the reset tail and the reset-gate charge
       of P as offset, which leans each decision against the previous bit.
     - high
     - The sequencer drops rst one cycle before az. The plate reset is an
       nfet_01v8_lvt of 2 um, 2.1 kohm at ss_1v62_m40.
     - pair bench, every test pair after a 1500/20 ns and a 20/1500 ns pair
     - met at every corner on the extracted core; the model takes the
       memory term as zero, since S2 holds N on vref through the reset
   * - DR2
     - Loading P to match the bottom plate N gave 2.1% gain error.
     - medium
     - P is the MIM top plate and carries only S1, S4, its reset switch and
       the preamp gate. Cn is left free (55 fF estimated wire load).
     - function rows; model_agreement
     - met on the extracted core (Cp 17.5 fF, Ctop 10.1 fF in the model's
       split); the wiring is above the plan's aim, listed as pending
   * - DR3
     - The latency budget took ready at its shortest.
     - medium
     - ready comes from replica sections of res_high_po and MIM. fire is
       taken from ready alone, on the first edge of either polarity.
     - latency row, closing pulse stepped over the clock period
     - met, 19.2 to 33.3 ns
   * - DR4
     - The offset budget used the typical current at the 85 C row.
     - high
     - Budget held at 85 C in mV. The preamp gain is 5.3 to 6.3 rather
       than 12, so the latch offset is divided by less than planned.
       The gain is now 13.4 to 14.9 (DR11).
     - offset row, 20 samples at 1.62 V, -40 C and 85 C
     - met, -6.56 to +6.19 ns
   * - DR5
     - A start-up bench that compared two times of one transient passed a
       reference stuck at zero.
     - high
     - The final current comes from a second copy of bias and source on a
       DC supply with nodesets. A dead reference reads 1000% by
       construction, and the start-up branch current is printed at 80 us.
     - startup row at every corner; the start-up fault
     - met; the fault is caught (99.999% at tt)
   * - DR6
     - The 1500/1450 ns pair had no margin.
     - high
     - Gain error 0.4% at typical from the pair residues. Source output
       current lost at full swing is under 0.1% at every corner.
     - function rows at 1450 ns; saturation row
     - met on the extracted core
   * - DR7
     - The bias formula had the wrong sign and lacked the truncation factor,
       the skew and the output conductance.
     - medium
     - The corrected formula is the model's, with the output conductance,
       and the skew carried in the swap charge.
     - model_bias, model_agreement
     - met (0.4924 to 0.5122; 0.28 ns)
   * - DR8
     - 40 free-running flops take about 112 uW of clock power, and a pre-CTS
       netlist lets the clk source drive the clock pins.
     - high
     - 11 flops on the free-running clock and a 9-bit counter behind
       sky130_fd_sc_hd__dlclkp_1, 20 flops in all. During the hold-off the
       second stage of the state synchroniser holds the top two bits of the
       1600-cycle count. The flow's clock tree is six clkbuf_2 cells.
     - power row on the routed netlist (DR18); flow rows
     - met
   * - DR9
     - The 1600-cycle hold-off in every deck and a search that reloads the
       models put CI past 120 minutes.
     - high
     - HOLDOFF = 4 in the decks, said in their titles. The offset search
       holds one ngspice process for its whole bisection. The logic bench
       and the reset test run the product's HOLDOFF = 1600 in Icarus.
     - CI wall time in the README; logic_bench and logic_reset rows
     - met

2. Findings of the review of the first cut
==========================================

The first cut was read again with its netlists, decks and CI figures, and
the revised plan was reviewed by reading and hand calculation. Each finding
is listed below as before. Status is as of CI's run of a604577.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR10
     - The bridge counter counted one pulse twice in 3 of 80 mismatch
       searches at 1.62 V, which gives a wrong bit rather than an offset.
     - high
     - Three sky130_fd_sc_hd__dfrtp_1 flops clocked by pulse, each taking
       its data from the flop before. Kit delay cells replace the own delay
       chains, and the start and end of each interval pass through the same
       cell types with the same loads.
     - count rows (20 samples at 1.62 V, -40 C and 85 C), bridge_skew at
       every corner, offset row
     - met, one change a pulse in 40 of 40 runs, skew at most 0.022 ns
   * - DR11
     - The offset after auto-zero had a sigma of 6.7 ns at 85 C, so a draw
       of 20 samples failed about one time in three.
     - high
     - Preamp gain 13 to 15 over corners from a longer, wider LVT pair,
       three times the tail current of the first cut, longer sinks and
       0.35 Mohm loads.
     - offset row; preamp_gain row; a second draw outside CI
     - met on the extracted core in CI's draw (section 3)
   * - DR12
     - The sequencer's outputs reached the analog top with ideal edges.
     - medium
     - Every d_cosim output passes through a sky130_fd_sc_hd__buf_2 in the
       decks, simulated from its extracted layout.
     - latency, pair rows
     - done
   * - DR13
     - The preamp's common-mode loop had no row and was near 30 degrees by
       hand.
     - medium
     - A loop-break bench at the sink gates. With the latch side released
       the loop had 34 to 41 degrees, so a 25 x 25 um MIM now damps the
       load midpoint.
     - preamp_stability and preamp_stability_released rows at every corner
     - met, 56.3 to 59.1 degrees
   * - DR14
     - Leaf-by-leaf layout leaves the wiring of P, N and top as estimates.
     - medium
     - The core is drawn as one cell by layout/core.tcl, with its four
       blocks as subcells, and every row of the main configuration runs on
       its extraction.
     - signoff/core.toml (DRC, LVS, extraction); every row of
       signoff/ticora.toml
     - met; both configurations end SIGNOFF PASS
   * - DR15
     - The kit's SPICE cells carry no junction areas.
     - medium
     - make kit extracts every kit cell that the cells, benches and the
       sequencer netlist name, and the library comes ahead of the plain
       copies in every deck.
     - latency, power and count rows
     - done
   * - DR16
     - A comparator-alone offset search on a schematic without wire loads
       would miss the core's wiring imbalance.
     - high
     - p, n and top are ports of the core, labelled in its layout, so the
       model's offset search can run on the extracted core.
     - model_agreement
     - met, 0.148 to 0.280 ns
   * - DR17
     - The CI budget left out the new rows and configurations.
     - medium
     - A short count bench in place of a mismatch pair row at both
       temperature ends. .ci/run prints its wall time.
     - CI wall time in the README
     - met, 1625 s at a604577 (1961 s at 9901138, before the latch fault
       moved to a row of three runs)
   * - DR18
     - The power bench drove the flops' clock pins from the ideal clk
       source, which takes back on each falling edge the charge that it
       gave on the rising one, so the clock read 0.9 uW where a real driver
       dissipates several uW.
     - low
     - The power bench simulates the routed netlist of the flow's
       HOLDOFF = 4 build, taken after clock tree synthesis, so the clock
       tree and the clock gate draw from vdd. supply_uw is vdd's power
       alone.
     - power row
     - met, 175.1 uW with 0.08 uW from the clk source

3. Offset draws
===============

The offset row draws 20 mismatch samples at each temperature end from
signoff's fixed seeds. A second draw of the same design (signoff's
``--seed 2``) was run outside CI. The table below gives both on the
extracted core at commit a30ffaf, from ``signoff sim signoff/ticora.toml
offset --corner tt_1v80_27``, the first with signoff's own seeds (CI's
draw) and the second with ``--seed 2``. Every search of both draws found
its flip point.

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 12 12 16

   * - Draw
     - Temp.
     - Mean, ns
     - Sigma, ns
     - Worst, ns
     - Preamp gain
   * - CI's (1)
     - -40 C
     - -0.13
     - 2.43
     - -5.44
     - 14.9 to 15.8
   * - CI's (1)
     - 85 C
     - +0.69
     - 3.00
     - -6.56
     - 13.8 to 14.6
   * - second (2)
     - -40 C
     - +0.77
     - 2.87
     - +5.06
     - 14.9 to 15.7
   * - second (2)
     - 85 C
     - +1.78
     - 3.82
     - +8.81
     - 13.8 to 14.5

CI's runs of 9901138 and a604577 gave the same figures for draw 1. The sigma meets the
aim of 3.5 ns in CI's draw at both ends, and the second
draw exceeds it at 85 C (3.82 ns), still with every sample within 9 ns of
zero. Before the latch channel was reordered (design notes, section 3.12),
the same two draws on the extracted core had means of -6.2 to -8.0 ns and
a worst case of -16.31 ns (CI's run of b60a4a1 and a run at d6c7e53), and
draw 1 on the schematic core (2e497a8) a mean of -0.04 and -0.39 ns with a
sigma of 1.53 and 1.95 ns. The preamp gain at each corner, from the
preamp_loop bench, is 14.8 at tt_1v80_27, 14.9 at ss_1v62_m40 and 13.4 at
ff_1v98_85.

4. Cases of the second review
=============================

Two further cases were raised against the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Outcome
     - Covered by
   * - 1
     - Running every test pair after a pair of the opposite bit only lets
       auto-zero memory help the decision.
     - Held. Every test pair now runs after a 1500/20 ns pair and after a
       20/1500 ns pair in one transient, and both must be correct. This
       exposed 0.2 V of memory at the latch inputs at ss, fixed below.
     - pair bench (correct_after_zero, correct_after_one)
   * - 2
     - A signed start-up or agreement error passes any large negative error.
     - Held for the plan. error_pct is the magnitude of the difference,
       and a reference with no current reads 1000%. The agreement figure
       must be a magnitude too, and flip_error_ns is one, with tcltest
       cases of both signs.
     - startup bench; model_agreement

5. Faults found in design
=========================

The faults below were met while the blocks were brought up. Each has a
short note in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - One SPAD pulse advanced the phase counter twice at ss in a 1 ns-step
       transient, and at ff once its data came from the last chain tap.
     - high
     - Counter data from tap 4 of the previous chain, midway between the
       edges of the 6 ns pulse.
     - swing bench at every corner; pair bench
   * - The auto-zero switches of the latch inputs barely conducted at ss,
       -40 C and left up to 0.2 V between the latch inputs.
     - high
     - LVT halves on the switches; the residue is now under 3 mV at the
       latch, or about 0.5 mV at the input.
     - pair bench at ss_1v62_m40
   * - One mismatch sample at 1.62 V and 85 C counted its first pulse twice,
       because the counter's master and slave latches are both open for a
       while at the end of a pulse.
     - high
     - Kit flops, each taking its data from the flop before (DR10).
       Stronger clock inverters and a delayed master clock had been tried
       first and broke the nominal ff corner.
     - count rows; offset bench, 40 searches
   * - In the offset search, trials close to the flip point left the
       StrongARM balanced through fire, because 1 ns Gear steps damped its
       regeneration.
     - medium
     - Breakpoints every 0.1 ns for 4 ns after fire in each trial.
     - offset bench, 40 searches
   * - fire waited for the synchronised state, which cost two cycles of
       latency (51 ns at typical).
     - medium
     - fire is taken from ready alone.
     - latency row
   * - A kit flop of the counter took the falling clock edge of one pulse
       in one offset search at 1.62 V, 85 C.
     - medium
     - An integration error at reltol=1e-3. Every bench that decides a
       pair runs at reltol=1e-4, where the search counts and finds its
       flip. Only the power segments run at 1e-3, as an average.
     - offset bench, 40 searches
   * - The common-mode loop of the preamp had 34 to 41 degrees with the
       latch side released.
     - medium
     - A 25 x 25 um MIM on the load midpoint.
     - preamp_stability_released row
   * - Magic counted the met4 over each MIM top plate as 46 fF of plate
       capacitance, so C read 4.7% high and the ramp fell below 0.34 V.
     - medium
     - A 5% contact strip on each unit; extracted C within 0.7%.
     - ramp row on the extracted core; core_ramp
   * - On the extracted core, every latch node carried 50 to 70 fF of
       routing, and decided came after the capture edge when the bit was 1.
     - high
     - The latch side is one compact cell of mirrored halves; decided comes
       2.7 ns after fire.
     - pair rows on the extracted core
   * - On the extracted core at ss, a saturated decision was still settling
       in the preamp when az fell, and the 1500/1450 ns pair read 1 after a
       1500/20 ns pair.
     - high
     - Doubled tail current with half the load resistance, 4 x 4 um
       coupling capacitors and 20 fF preamp outputs.
     - function_corners at ss_1v62_m40 on the extracted core
   * - d_cosim does not restart Icarus for a second transient, so a
       search that reruns the sequencer in one ngspice process sees no reset.
     - medium
     - The offset search drives arm, rst, az and fire from bench sources.
     - offset bench

6. Findings of the review of the signed-off core
================================================

The signed-off core was read again as a designer would, with its netlists,
decks, layout script, model, measurement code and CI figures, and was run
outside CI under further mismatch draws. Each finding is listed below with
its fix and the run that covers it. DR21 to DR25 concern the comparator's
power and offset margin and the layout script, which the comparator and
layout rework takes up, and stay open here. Status is as of CI's run of
e4a8048 unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR19
     - The agreement row could not catch an error in the model's
       equations, because Qs was solved from the residue of the same
       200/200 ns pair that the row compares, and Cp and Ctop missed the
       devices' capacitance.
     - high
     - Qs comes from two 20/20 ns pairs, Cp and Cn from the ramps of the
       long intervals and C and Ctop from AC runs at the reset operating
       point, all on the extracted core with the devices (design failure
       notes, section 7.8). Agreement is also held at 20 ns and 1450 ns,
       with the transistors searched at the model's own fire delay.
     - model_agreement; model_agreement_20 and model_agreement_1450
       (project rows); tcltest of the Qs arithmetic
     - model_agreement met, 0.062 to 0.327 ns; model_agreement_20 met, 0.090 to 0.261 ns; model_agreement_1450 met, 0.320 to 2.521 ns, with the carried charge from a 700/700 ns pair. With Cp doubled, only the 1450 ns row failed, at every corner (notes, section 7.9)
   * - DR20
     - The reset memory k was zero by argument, and every run drew the
       same arrival seed.
     - medium
     - k is measured from the flip points after a 20/1500 ns and after a
       1500/20 ns pair (section 7.10 of the notes). The lag-1 figure is
       printed beside its floor of 1/sqrt(N), and each sample draws its
       arrivals from its own seed.
     - model_correlation_stretch; model_bits output
     - k of 1.2e-5, -0.0044 and 9.2e-6 at tt, ss and ff; lag-1 at most 0.0070 in 60 runs
   * - DR21
     - Power is 175.1 uW at typical, with the comparator's reference and
       latch bias always on and the sequencer's clock free-running.
     - medium
     - The power bench now prints each block's power from its own supply
       branch. The circuit changes are left to the comparator and power
       rework.
     - power row; receiver_uw, bias_uw, core_uw and sequencer_uw
     - 182.9 uW at tt, of it 82.8 uW in the sequencer and 72.8 uW in the core; rework open
   * - DR22
     - Coupling capacitors of 4 x 4 um pass 0.54 to 0.70 of the preamp's
       gain to the latch.
     - high
     - Left to the comparator rework (equaliser, 6 x 6 um capacitors).
     - offset row
     - open
   * - DR23
     - The StrongARM pair is a mirrored row, and P and N run in tracks
       ordered by name.
     - medium
     - Left to the layout rework.
     - offset row; latch_pair_quad in the pending list
     - open
   * - DR24
     - The bridge's logic row sits 0.9 um from a capacitor unit with no
       ring, and its vss shares the comparator's pin.
     - medium
     - Left to the layout rework.
     - count and pair rows
     - open
   * - DR25
     - The layout script is one file of 2045 lines with a placer and a
       channel router.
     - medium
     - Left to the layout rework.
     - reading at review
     - open
   * - DR26
     - The README said that every row runs on the extracted netlist, and
       the preamp loop bench's replicas were w=8 against the cell's w=16.
     - high
     - The README and datasheet name the netlist of each block for each
       row. The loop bench's replicas take the cell's size, and it carries
       the extracted core's wiring of outp, outn, the load midpoint and the
       latch inputs (design failure notes, section 5.9).
     - preamp_stability, preamp_stability_released and preamp_gain rows
     - met, 54.8 to 57.9 degrees and a gain of 13.4 to 14.9
   * - DR27
     - The offset, swing, count and model decks drove rst, az, arm and
       fire from ideal sources, and the offset row fired 25 ns after the
       closing pulse.
     - medium
     - Every control line of every deck passes through a kit buffer. The
       offset search fires from ready at the earliest and latest clock
       phase and keeps the worse, and the model's offset is searched with
       fire at the middle of the phase (notes, sections 5.8 and 7.11).
     - offset row (after_late_ns, after_early_ns); model_agreement
     - met, -5.75 to +8.75 ns; the early phase reads 1.0 to 2.5 ns above the late one
   * - DR28
     - The latch fault edited the layout alone, so LVS would refuse it,
       and only one circuit fault was planted.
     - medium
     - latch_threshold puts the regular-threshold device on the StrongARM's
       n input in both the schematic and the layout, so LVS matches. The
       layout-only fault is gone, as LVS alone can catch it.
     - model_bias_nominal under the fault
     - caught, 0.547 to 0.556 without mismatch (outside CI, patched copy of 68df496)
   * - DR29
     - The reset test read the outputs only after the first clock edge.
     - medium
     - The outputs are read after rst_n falls and before any clock edge,
       on the RTL and on the flow's routed netlist with the kit's models.
       fire_reset removes the reset of the flop that drives fire (notes,
       section 5.13).
     - logic_reset; the fire_reset fault
     - met, 0 cycles on both; the fault reads 2
   * - DR30
     - The power bench had no routed wire capacitance and 19 flops.
     - low
     - The power build has the product's 20 flops and clock tree, and each
       routed net carries its capacitance from the flow's SPEF (notes,
       sections 4.9 and 5.14).
     - power row
     - done
   * - DR31
     - CI used about 600 CPU minutes on one machine and would pass 120
       minutes on two cores.
     - high
     - .ci/run prints the CPU time of every bench. The clock runs in the
       co-simulation, idle time is cut, steps are longer where the figures
       hold, the decks with the sequencer take back ngspice's trtol and run
       at the reltol of 3e-4 that the count bench passes, the offset search
       ends each trial at its decision and predicts its second phase, and
       the power bench runs two segments. reltol 1e-3 did not qualify
       (notes, sections 5.10 and 5.11).
     - CPU profile printed by CI (cpu_profile.rst)
     - 0.60 of the signed-off core's CPU, CI of e5f73af and ff04326 side
       by side on one machine (113.6 against 190.4 minutes), after the
       block runs at 3e-4, the model in Verilator, the limited step stops
       and the split power bench (notes, sections 5.15 to 5.21); third
       attempt, pending (cpu_budget)

The smaller points of the same reading were taken as follows. The flow's
derate is read back unrounded and the SDC applies 5.1% (notes, section
4.8), and the SDC names the asynchronous inputs and bounds them by a
maximum delay. The model's defaults are the measured values at tt, and its
latch time constant comes from the offset trials' decision times. The
systematic offset at ss and ff is given in the datasheet. Cp and Ctop are
one set of figures, the model's measured ones, in the pending list, this
review and the datasheet. doc/core.png was drawn again from the current
layout and came out the same. The comments of the bridge switches, the
ready sections and the comparator reference were mended.
