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
taken and the test or run that covers it. Status is as of the runs named in
the README's table of results.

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
     - met at typical and ss; the model memory term is pending
   * - DR2
     - Loading P to match the bottom plate N gave 2.1% gain error.
     - medium
     - P is the MIM top plate and carries only S1, S4, its reset switch and
       the preamp gate. Cn is left free (55 fF estimated wire load).
     - function rows; model_agreement
     - schematic only; layout pending
   * - DR3
     - The latency budget took ready at its shortest.
     - medium
     - ready comes from replica sections of res_high_po and MIM. fire is
       taken from ready alone, on the first edge of either polarity.
     - latency row, closing pulse stepped over the clock period
     - see the README's table
   * - DR4
     - The offset budget used the typical current at the 85 C row.
     - high
     - Budget held at 85 C in mV. The preamp gain is 5.3 to 6.3 rather
       than 12, so the latch offset is divided by less than planned.
     - offset row, 20 samples at 1.62 V, -40 C and 85 C
     - see the README's table
   * - DR5
     - A start-up bench that compared two times of one transient passed a
       reference stuck at zero.
     - high
     - The final current comes from a second copy of bias and source on a
       DC supply with nodesets. A dead reference reads 1000% by
       construction, and the start-up branch current is printed at 80 us.
     - startup row at every corner; the start-up fault
     - met; the planted fault is pending
   * - DR6
     - The 1500/1450 ns pair had no margin.
     - high
     - Gain error 0.4% at typical from the pair residues. Source output
       current lost at full swing is under 0.1% at every corner.
     - function rows at 1450 ns; saturation row
     - met on the schematic
   * - DR7
     - The bias formula had the wrong sign and lacked the truncation factor,
       the skew and the output conductance.
     - medium
     - The corrected formula is the model's; the model is not built yet.
     - model_bias, model_agreement
     - pending
   * - DR8
     - 40 free-running flops take about 112 uW of clock power, and a pre-CTS
       netlist lets the clk source drive the clock pins.
     - high
     - 11 flops on the free-running clock and a counter behind
       sky130_fd_sc_hd__dlclkp_1. The power bench counts the clk source's
       power. The counter needs 11 bits for HOLDOFF = 1600, so the product
       has 22 flops, two over the plan's 20.
     - power row
     - flop count open; see signoff/pending
   * - DR9
     - The 1600-cycle hold-off in every deck and a search that reloads the
       models put CI past 120 minutes.
     - high
     - HOLDOFF = 4 in the decks, said in their titles. The offset search
       holds one ngspice process for its whole bisection.
     - CI wall time in the README
     - met

2. Cases of the second review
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
       must be a magnitude too, and stays pending with that rule until the
       model exists.
     - startup bench; model_agreement (pending)

3. Faults found in design
=========================

The faults below were met while the blocks were brought up. Each has a
short note in doc/notes.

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
     - Open. Stronger clock inverters and a delayed master clock were
       tried and broke the nominal ff corner. See signoff/pending.
     - offset bench, 40 searches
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
   * - d_cosim does not restart Icarus for a second transient, so a
       search that reruns the sequencer in one ngspice process sees no reset.
     - medium
     - The offset search drives arm, rst, az and fire from bench sources.
     - offset bench
