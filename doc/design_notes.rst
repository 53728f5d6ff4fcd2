.. ----------------------------------------------------------------------------
.. design_notes.rst   design failures met, with cause and fix
.. ----------------------------------------------------------------------------

===========================
Ticora design failure notes
===========================

Each note below records one failure met while the first cut was brought up,
its cause and its fix.

1. Bias and source
==================

1.1 Start-up held the loop
--------------------------
A single pull-up of W=0.5 L=20 um (about 0.5 uA) beat a 1/1 sensor, so the
reference settled with the injector carrying 1.1 to 1.8 uA, and at ff the
loop node fell to 0.08 V. The pull-up is now two stacked devices, the sensor
is four times wider, and the injector's source sits on the threshold node,
which reverse-biases it by about one Vgs once the loop runs.

1.2 Loop mirror out of headroom at ss, -40 C
--------------------------------------------
A pfet_01v8 mirror needs 1.2 V of Vsg at 1 uA there, which pinned the loop
node at vdd and pushed the follower into triode. The mirror is now
pfet_01v8_lvt, at 0.75 V.

1.3 Low phase margin of the reference loop
------------------------------------------
Without compensation the loop had 10 degrees at ss, -40 C, with unity gain at
79 MHz and the second pole near the threshold node. A 0.5 pF MOS capacitor
(W=8 L=8 um) on the loop node brings unity gain near 7 MHz and 75 degrees.

1.4 Model bins
--------------
The SKY130 FET bins stop at L = 20 um, and W = 0.42 um found no bin for
several lengths. Every bias device keeps W at 0.5 um or more and L at 20 um
or less.

2. Bridge
=========

2.1 Switch pins in the wrong order
----------------------------------
The first switch netlist had drain, source, gate in place of drain, gate,
source, so the plates never reset (P sat at 1.67 V). Every switch line now
reads drain, gate, source, body.

2.2 Regular-threshold gates dead near 0.8 V
-------------------------------------------
At ss_1v62_m40 a minimum regular-threshold transmission gate measured
226 kohm at 0.7 V and 3 to 4 Mohm at 0.8 V, because both halves are near
threshold there. Every plate switch is LVT, which leaves S1 at about 70 kohm
at worst, harmless under 1 uA.

2.3 ready out of its window
---------------------------
One replica section crossed in about 1 ns at ss. Three sections in series,
fed from tap 5 of the hold chain, give 9.6 ns at ss and 4.7 ns at ff.

2.4 Interval start and end delays
---------------------------------
Parking top on dump during the swap delayed the start of the second interval
against the first. dump now also opens late at the first transition, from
the same tap, so both intervals lose the same time.

2.5 One pulse counted twice
---------------------------
The counter's flops see clk and clkb overlap for one gate at both pulse
edges. With data from tap 2 of the previous chain, the second flop caught a
pulse's own transition at ss in a transient with 1 ns steps, and the swing
bench ramped N instead of P. With data from tap 6 the data reached the
falling edge at ff. The data now comes from tap 4, midway between the edges
of the 6 ns pulse, and the swing bench ramps P at every corner.

2.6 One pulse counted twice in a mismatch sample
------------------------------------------------
In the offset search at 1.62 V and 85 C, mismatch sample 1 counted its first
pulse twice, so the first interval charged N and the residue stayed at
+38 mV whatever the second interval. The counter's master and slave latches
shared one clock pair from two minimum inverters, and both were open for a
while at the end of a pulse. Four-times-minimum clock inverters cured that
sample but made the nominal ff_1v98_85 swing bench count twice, and a master
clock one gate behind the slave's did not cure ff either. The counter is now
three sky130_fd_sc_hd__dfrtp_1 flops clocked by pulse, each taking its data
straight from the flop before, and the count bench shows one state change a
pulse in 40 mismatch samples at 1.62 V.

2.7 A kit flop took a falling clock edge in the simulator
---------------------------------------------------------
With the kit flops, one offset search (sample 5 at 1.62 V, 85 C) again read
the first interval's residue for every second interval. The third flop rose
0.15 ns after the falling edge of the second pulse, with a clean pulse and
settled data. The same search at reltol=1e-4 counted correctly and found
its flip point, so the capture was an integration error at the default
reltol of 1e-3, not a race. Every bench of signoff/ticora.toml now runs at
reltol=1e-4.

2.8 Kit cells inside a listed block stayed plain
------------------------------------------------
signoff uses a kit cell's extracted netlist only where a deck instantiates
the cell itself, so the bridge's flops were simulated from the kit's SPICE,
which has no junction areas. Extracted, dfrtp_1's clock-to-output into 5 fF
at tt is 0.38 ns against 0.24 ns plain. make kit now extracts every kit cell
that the cells, benches and the sequencer netlist name, and [spice] include
puts that library ahead of the plain copies, which ngspice then ignores.

2.9 Counting state changes with ddt()
-------------------------------------
ddt() of a state line in a behavioural source read one change as 0.5 to 1.8,
because the edge falls within one time step. The count bench squares each
state line, smooths it over 0.25 ns with an RC and counts the charge, which
reads 0.98 to 0.998 a change.

2.10 Skew moved with the time step
----------------------------------
At the default reltol the measured interval skew moved by about 0.1 ns from
one netlist edit to the next. At reltol=1e-4 it agrees within 20 ps with
runs at 25 ps steps.

3. Comparator
=============

3.1 Resistor loads alone
------------------------
At 5 uA and no more than about 5 fF of gate on P, the LVT pair reaches
gm/Id of 7 to 10, so a gain of 12 would need 1.2 to 1.5 V across the loads.
NMOS sinks now carry the DC current, and the res_high_po loads carry only
the signal.

3.2 Output common mode lost over corners
----------------------------------------
Sinks mirrored from the reference let the output common mode wander from
0.07 V at ss to 0.38 V at ff, and the gain fell to 2 to 4. The resistor
midpoint now drives the sink gates, so the common mode holds itself near
0.53 V.

3.3 Cascode removed
-------------------
A cascode with its body at vdd needed 1.2 V of Vsg and pushed the pair into
triode, and with its body on its source no gate bias kept both devices
saturated at ff. It was removed, and the gain of 5.3 to 6.3 was accepted for
the first cut.

3.4 Slow latch at a low input bias
----------------------------------
With the latch inputs set 0.1 V above threshold the decision took 5.8 ns at
typical. A long LVT diode now sets them near 0.8 V, and the decision takes
2.8 ns at ss for 0.1 mV.

3.5 decided ahead of decision
-----------------------------
With three inverters decided rose 30 ps before a falling decision at
typical. The chain now has five.

3.6 Auto-zero switches dead at ss, -40 C
----------------------------------------
The regular-threshold auto-zero switches at about 0.8 V barely conducted at
ss, -40 C. The latch inputs kept up to 0.2 V of the previous decision after
the auto-zero, and every test pair at ss read the opposite of the pair
before it. The switches are now LVT, and the latch inputs end the auto-zero
within 3 mV of each other.

3.7 Gain capped near 6
----------------------
At L=0.35 um the input pair's own output conductance (4.1 uS) exceeded the
load's (3.4 uS), and gm/Id was 9.6. The pair is now w=6 l=0.6 on a tail of
1.5 times the current, the sinks are l=3 and the loads 0.69 Mohm a side, for
a gain of 15.1 to 16.6 over corners.

3.8 Gain lost at ff with square sinks
-------------------------------------
Sinks of w=4 l=4 raised the output common mode to 0.73 V, and the pair
neared triode at ff with a gain of 9 to 10. Sinks of w=8 l=3 hold the output
common mode near 0.58 V.

3.9 Bandwidth in auto-zero
--------------------------
During auto-zero the 72 fF coupling capacitors load the outputs to a virtual
ground, which cuts the gain-bandwidth to about 80 MHz. The extra gain came
from more gm as well as more load resistance for that reason.

3.10 Common-mode loop after az falls
------------------------------------
With the latch side held in auto-zero the common-mode loop had 54 to 57
degrees, but with it released, as between az falling and fire, only 34 to
41 degrees. A 25 x 25 um MIM from the load midpoint to vss gives 56 degrees
or more in both states, and the preamp_loop bench prints both.

3.11 A saturated decision remembered through the auto-zero
----------------------------------------------------------
On the extracted core at ss_1v62_m40, the 1500/1450 ns pair read 1 after a
1500/20 ns pair. The earlier decision leaves the preamp saturated at about
1.2 V, and its outputs then recovered with a time constant near 40 ns on
the schematic and 55 ns extracted, where each output carried 42 fF of
routing. The 140 ns of auto-zero left 60 to 110 mV still to settle, which
reached the latch inputs after az fell, about 7 mV at the plates. The tail
current is now doubled with half the load resistance, for a gain of 13.4
to 14.9, the coupling capacitors are 4 x 4 um, and the preamp outputs carry
20 fF each. On the schematic with 40 fF added to each output, the latch
inputs then keep 8.5 mV in place of 102 mV, and the extracted pair is
decided correctly at every corner.

3.12 Offset moved by the extraction
-----------------------------------
On the extracted core the offset row's mean moved from near 0 to -6.2 ns at
-40 C and -8.0 ns at 85 C, and one of 40 samples read -16.3 ns. In the
nominal search at 85 C the plates carried +0.88 mV at equal intervals
against +0.34 mV on the schematic, and the comparator flipped at -0.40 mV
against +0.27 mV. Adding 0.3 fF to midp moved the flip point by +0.75 ns,
so the StrongARM's inner nodes were the sensitive ones.

In trial runs of the offset bench on a copy of the extracted netlist,
capacitors that balanced every coupling of the latch brought the nominal
search at 85 C from -6.2 to -1.7 ns, and balancing those of midp
and midn alone to -0.9 ns. The latch channel had foot on the track beside
midp and fire on the track beside midn, so the rising fire coupled 1.92 fF
into midn against 0.86 fF into midp, and the falling foot 1.13 fF into midp
against 0.43 fF. Moving vbias beside midp made it worse (-8.1 ns), because
a weakly held neighbour loads a node less than a driven one. midp and midn
now lie between az and azb, with fire and foot further out, and the nominal
search reads +2.1 ns at 85 C and +0.9 ns at -40 C.

4. Sequencer
============

4.1 fire two cycles late
------------------------
fire first waited for the synchronised bridge state as well as ready, which
added two cycles and gave 51 ns of latency at typical. fire now follows
ready alone, which was the plan's intent, and latency is 21 to 29 ns at
typical.

4.2 Reset one cycle long after a fired pair
--------------------------------------------------
The logic bench found rst and az high for 6 cycles after every pair that
fired, against 5 after hold-off, an idle refresh or a discard. The shared
counter's clock is gated while fire is high, and fire stays high for the
first cycle of the reset, so that cycle is not counted. Counting while arm
is low (a count_enable term of !arm) gives 5 cycles. The counter now also
counts while arm is low and while fire is high, and the logic bench reads
no failure.

4.3 Interval of 77 cycles kept when fire comes first
-----------------------------------------------------------
A first interval of 77 cycles drops its pair, but a second one of 77 cycles
was kept at every phase, and a first one of 77 cycles followed by a 20 ns
second one was kept at 4 of 20 phases. ready reaches the fire flops
directly, so the pair is fired and captured before the synchronised state
shows the interval's end, and the interval check never sees it. With random
phase the first interval is kept to about 1.530 us and the second to
1.554 us (ready 12 ns after the closing pulse) or 1.560 us (5.6 ns), which
adds about 0.0012 to the ones fraction for a mean of 500 ns. In a trial
copy the capture was held off while an interval was open and its count,
plus the one or two rising edges that its end still needs to pass the
synchroniser, passed 76, and the counter kept running through fire while
an interval was open. The sequencer now does both (the late term of its
capture flops), and with 4.2 the logic bench reads 0 failures in 379267
checks (signoff sim logic_bench).

4.4 Hold-off count two flops over the plan
------------------------------------------
The 1600-cycle hold-off needs an 11-bit count, and with the shared counter
sized for it the sequencer had 22 flops, 11 of them on the free-running
clock. The counter now has nine bits, and during the hold-off the second
stage of the state synchroniser holds the top two bits of the count.
Nothing reads that stage until arm rises, at least six cycles after the
hold-off ends, and it takes the first stage's value again from the first
cycle of reset. The product has 20 flops, 11 of them on the free-running
clock. The old and new RTL were run side by side in Icarus on random inputs
and compared at every nanosecond, for 40 ms at HOLDOFF = 1600 and 4 ms each
at HOLDOFF = 4, 20 and 600, and their outputs never differed.

4.5 Clock tree power of the stock CTS settings
----------------------------------------------
With the stock settings TritonCTS built two levels of clkbuf_16 on each of
three nets (the clock into the gate, the register net that it split off,
and the gated clock), with two delay buffers to match the gate's latency.
OpenSTA put the clock network at 127 uW at typical for 20 flops, where the
plan allows about 45 uW for the whole sequencer. The flow now offers only
clkbuf_1 and clkbuf_2, takes the gate as a plain sink and adds no dummy
loads. Six clkbuf_2 cells remain, and OpenSTA's estimate is 25 uW. The
gated counter's clock then comes about 0.5 ns after the other flops' clock,
and the hold repair covers the paths between them.

4.6 Detailed route of 29 passes
-------------------------------
The flow of the product sequencer took 385 s, 334 s of it in the detailed
router, which cleared its last met3 spacing violations only after 29
passes. ORFS had put the pins of the left and right edges on met3, each
beside the met3 of a via stack of the power grid. The pins now go on the
top and bottom edges, on met2, and the route is clean after a few passes:
the flow takes 72 s, with the same route and antenna counts and slack
within 0.04 ns.

4.7 ORFS under a parallel make
------------------------------
Run from make -j4, the flow stopped at once with no rule for
2_1_floorplan.sdc, because ORFS's own make took the caller's job server.
flow/flow.tcl now drops the caller's make flags, so ORFS runs its stages in
order on its two cores while the other builds run beside it.

5. Benches
==========

5.1 A second transient does not restart d_cosim
-----------------------------------------------
In one ngspice process, a second tran (with or without reset) left the
Icarus sequencer where the first had ended, so az never fell. The offset
search therefore drives arm, rst, az and fire from bench sources, timed as
the sequencer would.

5.2 A measure hides the node of its name
----------------------------------------
In an ngspice session, a measure named preamp made v(preamp) refer to the
measure's scalar in later measures, which then failed. Every measure of the
offset search has a name of its own.

5.3 Large steps damp the latch's regeneration
---------------------------------------------
In the offset search, a trial whose input lay within about 0.3 mV of the
flip point left both StrongARM outputs near 0.82 V for the whole 30 ns of
fire, so decided stayed low and six of forty searches stopped. The same
trial with 0.1 ns steps resolved in 1 ns. Gear integration with 1 ns steps
damps a growing mode whose time constant is far shorter than the step, and
a quiet latch gives the step control no reason to shrink. The fire source of
each trial now carries breakpoints every 0.1 ns for 4 ns after its edge.

5.4 Bench pairs out of step after a discard
-------------------------------------------
A first interval past the bound aborts the pair, and the third pulse can
then open a new pair after the reset. The logic bench took the next pair
once arm was high with state 00, which it saw before that pulse's state
change, so the next pair's pulses were counted one place late and gave
wrong bits. The bench now waits for two cycles armed with state 00 after a
reset, so that such a pair is left to end first.

5.5 $isunknown on a concatenation
---------------------------------
In Icarus 13, $isunknown of a concatenation of known single bits reads 1,
so the reset test counted every cycle as unknown. The test takes the
reduction XOR of the outputs instead, which is x for any x or z bit, and it
reads unknowns when a capture flop loses its reset.

5.6 A port that is a wire
-------------------------
The routed sequencer leaves data as a wire from decision. tcl/netlist.tcl
names each net once, so the data port of the SPICE subcircuit had nothing
inside it, and data would have floated in the power deck. The power bench
now joins data to decision outside the subcircuit whenever no cell drives
data.

5.7 An undecided trial in the model's offset search
---------------------------------------------------
In CI's model_bits runs at ss_1v62_m40, sample 3 stopped with no decision
in its third offset trial, 0.5 mV from the flip point, so model_bias had no
value there and the latch fault could catch nothing. Read at more times,
the latch had decided 11 ns after fire rose, where the search read it at
14 ns in its first trial and gave the third no more time. Each trial now
holds fire for 32 ns and reads at 30 ns. A trial still undecided then,
inside a bracket of two decided levels, lies within the latch's resolving
window, and its level is taken as the flip point; outside a bracket it
stays an error. The same sample then read 0.625 mV. The search now steps
by 2 mV to 24 mV, so that the planted latch fault (-8 to -14 mV) is
measured rather than stopping the search at its old 8 mV end.

6. Layout
=========

6.1 Met4 over the MIM counted as plate capacitance
--------------------------------------------------
With the generator's full contact coverage, Magic extracted about 46 fF a
unit between the met4 over each top plate and the met3 bottom plate, 182 fF
for the array, so C read 4.7% high and the ramp fell below 0.34 V. The top
contact of each unit is now a strip of 5% of its width on the inner edge,
and the extracted P-N capacitance is within 0.7% of the schematic's.

6.2 Old cells read back by Magic
--------------------------------
On a second run, Magic read the previous run's cells from build/layout
before drawing, refused to place exact copies and kept a probe instance, so
the core held a second comparator and DRC failed with hundreds of errors.
The script now deletes its old .mag, .ext and .gds files first.

6.3 Quad wiring on P
--------------------
The first 2 x 2 quads sent each half's wiring to its own side, which raised
Cp from 14 to 24 fF and broke met2 spacing. Every gate now goes to the gate
channel on lines beside the transistors.

6.4 Faults that only LVS found
------------------------------
A channel track in met3 overlapped a gate-level run and shorted s4_on to
s2_on, and the two inputs of the ready gate were swapped. DRC passed both,
and LVS found them. The script now checks every pair of met3 runs for
contact before it writes the cell.

6.5 Bridge supply open after a track reorder
--------------------------------------------
After the bridge tracks were reordered, the vdd column no longer reached the
upper logic row's VPWR, and LVS failed. The supply columns now span every
rail.

6.6 Latch nodes on long tracks
------------------------------
With every latch device in the preamp's 100 um rows, each latch node ran on
met3 tracks to a spine at the edge and carried 50 to 70 fF. On the
extracted core, decided came 13 to 21 ns after fire, later than the capture
edge, and every pair whose bit is 1 lost its data_valid. The latch side is
now one compact cell of mirrored halves beside the preamp. Its nodes carry
2 to 17 fF, pairs of them match within 0.6 fF, and decided comes 2.7 ns
after fire at typical.

7. Model
========

7.1 Icarus spent its time on calls
----------------------------------
The first bit generator drew its intervals with ``$random`` and ``$ln`` and
called ``residue()`` for every pair, and 10^6 bits took 25 s of CPU. Icarus
costs about the same for every statement, and a system call or a function
call costs several. The generator now draws from a 64-bit LCG in plain
arithmetic and evaluates the residue as a polynomial in the two intervals,
whose coefficients are checked against ``residue()`` on a grid before the
first bit. 10^6 bits take about 4.4 s.

7.2 A pause reported as a failed step
-------------------------------------
The model bench stops its transient at breakpoints and resumes it. ngspice
sometimes reports such a pause as "Too many iterations without
convergence", between the breakpoint's line and "simulation interrupted",
and the pipe driver took it for an error. The driver now passes that report
only in that place, and still fails the same line anywhere else.

7.3 alter refused the fire waveform
-----------------------------------
The fire pulses of every offset trial, with their breakpoints, came to
about 600 values, and ``alter`` refused them with "too many args" on a line
of its own, which no error pattern matched. The trial controls are now
written into the deck, and the driver fails a refused ``alter``.

7.4 A pulse counted twice at reltol 1e-3
----------------------------------------
Run at a reltol of 1e-3 for speed, the swap pair at ff_1v98_85 ended with
a residue of -53 mV, because a bridge flop took the first pulse twice and
the first interval had no length. The model deck keeps 1e-4, and the bench
checks the bridge state after each pulse.

7.5 Droop four times too large
------------------------------
The source's current was first read with top and vref held by their
sources and the bench's own vref source left at 0.7 V. Its 500 ohm then
left 0.7 uV across dump, which carried 0.1 nA against a droop of 0.1 nA
over the swing, and g read 0.58 nS. The bench's vref source now moves with
the others, and the operating points are solved to a reltol of 1e-6. g
reads 0.15 nS at typical, and a ramp on the extracted core gave 0.19 nS
over its upper half.

7.6 Inner nets lost under a layout fault
----------------------------------------
The skew was first taken from the switch gate nets inside the core. A
layout fault keeps only the nets labelled in the core's top cell, so the
bench met a floating probe node and its operating point failed. The skew
is now carried in the swap charge, and the bench probes only p, n, top and
the core's ports.

7.7 top is parked in the swap
-----------------------------
The residue was first written with (C - Ctop) V1, which holds when top
carries its charge across the swap. dump parks top on vref in the swap's
gap, so C V1 is left to discharge and the gain error is (Cp + Ctop) / C.
The model flips within 0.3 to 0.7 ns of the transistors at 200 ns.
