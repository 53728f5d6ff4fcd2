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

4.8 Derate read back under 5%
-----------------------------
The flow reads its derate back from the timing, as the ratio of a path's
arrival with and without the SDC's derate. Printed in full rather than to
two decimals, an applied 5% read 4.999993%, because OpenSTA keeps delays
in single precision, and the flow_derate row would have failed. The SDC
now applies 5.1%, which reads back as 5.1000001%.

4.9 Power build one flop short
------------------------------
The counter's width follows the longest of its counts, with the hold-off
taken over four because phase holds its top two bits, so the HOLDOFF = 4
build of the power bench had an eight-bit counter and 19 flops against the
product's 20. The power build now also sets IDLE = 257, which gives it the
product's nine counter bits, 20 flops and six clkbuf_2 cells. The idle
refresh then waits 257 cycles in place of 200, which no power segment
reaches, since no armed wait in the record is longer than 135 cycles.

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
a quiet latch gives the step control no reason to shrink. Each trial now
places breakpoints on its fire edge and every 0.1 ns for 4 ns after it
(section 5.17).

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

5.8 Offset fired at a fixed time
--------------------------------
The offset search fired the latch 25 ns after the closing pulse from an
ideal source, where the sequencer fires at the first clock edge after
ready, 7 to 24 ns after it, so the preamp's settling left at the earliest
fire was never measured. Each trial now pauses where ready rises, sets
fire 1 ns after it (an edge at once) or 11 ns after it (an edge half a
cycle later), and resumes, with rst, az, arm and fire through kit
buffers. The late phase is searched first and the early phase from its
flip point in 2 ns steps. In `signoff sim signoff/ticora.toml offset
--corner tt_1v80_27 --samples 2` at 054124f (core extracted), the early
phase read 1.5 to 2.5 ns above the late one in all four searches (late
0.25 to 6.75 ns, early 1.75 to 9.25 ns), and the row takes the worse.

A first version delayed ready in the digital domain (an adc_bridge, a
d_buffer and a dac_bridge). It gave the same flip points, but the
event-driven bridge added half again to the accepted time points of a
trial before any pulse (1513 against 1017 over the first 540 ns), so the delay is
now set from the measured ready time instead.

5.9 Preamp loop on a circuit that was not the product's
--------------------------------------------------------
The loop-break bench copied the sink gates at w=8 after the cell's sinks
became w=16, and carried none of the wiring that the extracted core puts
on the preamp's outputs, the resistor midpoint and the latch inputs. The
replicas now take the cell's size, and the bench (a command bench, since
the loop must be opened in the schematic preamp) reads the wiring of
those five nets from the extracted core and places it on the same nodes:
each net's capacitance to nets outside the set to ground, and the
couplings inside the set between their nets. The midpoint carries
76.9 fF, most of it the damping capacitor's bottom plate, and each output
about 12 fF. The phase margin read 56.6 to 57.9 degrees latched and 54.8
to 56.4 degrees released, and the gain 13.4 to 14.9, over the three
corners (`signoff sim signoff/ticora.toml preamp_loop` at b4201b3).

5.10 CPU of the whole-circuit decks
-----------------------------------
The pair, latency and count benches spend most of their CPU in the steps
around each SPAD pulse, each sequencer output edge and each decision. Each
lever below was measured as the ratio of two runs of one bench, started
side by side on one machine with one core each (``signoff sim
signoff/ticora.toml BENCH --corner ss_1v62_m40 --samples 0 -j 1``, count
with ``--corner tt_1v80_27,ss_1v62_m40,ff_1v98_85``), as the user and system
time of the whole command. Both runs of a ratio used the extracted core and
the schematic receiver and bias. The table lists the levers in the order
they were applied.

=========================================== ======= ==== ========== ========== =====
Lever                                       Bench   Runs Before (s) After (s)  Ratio
=========================================== ======= ==== ========== ========== =====
Clock in the co-simulation, 2.5 ns steps    pair    8    473.3      383.8      0.81
Step limit of 5 ns                          pair    8    383.8      360.0      0.94
Idle cut                                    pair    8    374.5      371.2      0.99
Trapezoidal integration                     pair    8    350.1      281.9      0.81
Clock in the co-simulation, 1 ns steps      latency 10   130.6      121.4      0.93
Step limit of 5 ns                          latency 10   120.1      112.2      0.93
Idle cut                                    latency 10   115.5      115.5      1.00
Trapezoidal integration                     latency 10   115.5      92.1       0.80
Kit buffers on rst, az, arm and fire        count   3    28.0       30.4       1.09
Idle cut                                    count   3    30.4       26.1       0.86
Step limit of 2 ns in place of 0.2 ns       count   3    28.1       19.0       0.68
Trapezoidal integration                     count   3    19.0       16.7       0.88
trtol of 7 and reltol of 3e-4               pair    8    845.7      494.5      0.58
trtol of 7 and reltol of 3e-4               latency 10   282.9      114.6      0.41
=========================================== ======= ==== ========== ========== =====

Against ec045df, side by side in the same way, pair took 478.8 s and
takes 287.2 s at 671af3e (0.60, 59.8 s and 35.9 s a run), latency 131.3 s and 92.1 s
(0.70, 13.1 s and 9.2 s a run), and count 28.9 s and 17.4 s (0.60, 9.6 s
and 5.8 s a run). The arrivals bench of make sim took 102.7 s at
tt_1v80_27 against 186.5 s, with the same pair table. These ratios fall
short of the CI budget, which asks 0.27 of pair and about 0.32 of latency
and count. Most of the time that remains is spent in the steps around the
SPAD pulses (about 200 accepted steps each), the sequencer's output edges
(about 60 each) and the decisions, where the kit flops and the comparator
switch at a reltol of 1e-4.

The clock was a pulse source with 0.2 ns edges through an adc_bridge, two
breakpoints at each of its edges. rtl/sequencer_cosim.sv now runs the clock
and rst_n itself, with the same edges (10.1 ns, then every 10 ns), so
d_cosim takes only the bridge and comparator outputs. The analog steps must
still stop just before each clock edge. d_cosim posts an output at most its
delay (1 ns) after the last analog time, and it runs the Verilog at each
step that the step control accepts, so a step that is later cut back to end
before an edge that changed an output leaves the Verilog ahead of ngspice.
Without the stops, ``Error: time reversal`` appeared up to nine times in a
run of the 200 ns pair, which voids it. The breakpoints of vmarks, 0.5 ps
before each edge, put every edge at the start of a step, and none of the
runs since has reported it.
The sequencer's output edges moved 0.04 ns earlier, where the adc_bridge
had seen the old clock late, and the pair residues at ss moved by 11 uV or
less. Every latency figure at ss_1v62_m40 moved by the same 0.041 ns, and
arrivals gave the same table to 0.1 ns.

The idle cut starts the first pair 48 ns after arm rises and leaves 220 ns
after each last pulse, where the sequencer arms again 162 to 172 ns after
it at ss_1v62_m40. Every pulse keeps its phase to the clock, and each test
pair still follows reset, auto-zero and a 1500/20 or 20/1500 ns pair. The
latency pair starts 60 ns earlier and the run ends 80 ns after the closing
pulse. The count bench releases rst at 60 ns and arm at 80 ns, and its first
pulse comes at 120 ns. Idle steps cost little once the clock had left the
analog domain, so these cuts gained 1% or less in pair and latency.

Trapezoidal integration moved the pair residues at ss by 18 uV or less and
no latency figure by more than 1 ps. The count skew moved by 14 ps at most
against gear runs at 25 ps steps, under the 20 ps that the count bench's
tolerance was set for.

An XSPICE device in a deck makes ngspice cut trtol, the factor on its
truncation error estimate, from 7 to 1 for the whole circuit, and d_cosim
is such a device. The pair, latency and arrivals decks set ``xtrtol`` back
to 7 in their control section, the value of every deck without the
sequencer, and run at a reltol of 3e-4, which the count bench passes with
the same steps (section 5.11). The last two rows of the table were run on
another machine, about three times slower, at commit 9ed3054 against the
change, side by side with one core each at ss_1v62_m40. On a 1450 ns pair
at tt_1v80_27, trtol alone took 0.68 of the Newton iterations and moved
the residue by 0.4 uV, and with reltol 3e-4 it took 0.55 of them. At ss
every pair was still decided correctly, the residues moved by 88 uV or
less (about 0.3 ns, at the 1450 ns pair after a one) and every latency
figure by 10 ps or less. Device bypass took 0.81 of the time alone, but
with a reltol of 3e-4 it moved the offset search's residue at fire by
66 uV where each alone moved it by 8 or 9 uV, so no deck combines them.

The step stops before each clock edge are now about a fifth of a pair
run. On the 1450 ns pair at tt_1v80_27, with trtol 7 and reltol 3e-4, a
copy of the deck without vmarks took 0.81 of the Newton iterations and
0.78 of the time, and reported ``Error: time reversal`` five times, at
edges where the sequencer changed an output, so every edge still needs its
stop unless the stops can be limited to edges where an output may change,
as they now are (section 5.18).

The offset search and the agreement bench run the same trials, each a
transient from time 0 of reset, auto-zero and one pair. A trial at
tt_1v80_27, 85 C and 1.62 V took 1152 accepted steps, about 200 around each
SPAD pulse, 160 in the two ramps at the 2.5 ns limit, 120 in reset and
auto-zero, 150 after fire and 15 after the decision. The table below gives
the levers applied to the offset bench, each the ratio of two runs of
``signoff sim signoff/ticora.toml offset --corner tt_1v80_27 --samples 0
--at vdd=1.62 --at temp=85 -j 1`` started side by side, the version before
against the version with the lever.

=========================================== ======= ====== ========== ========== =====
Lever                                       Commit  Trials Before (s) After (s)  Ratio
=========================================== ======= ====== ========== ========== =====
End each trial 1 ns after decided rises     76c6792 10     153.7      144.6      0.94
Early phase predicted, steps of 0.5 ns      46c271a 10, 8  114.7      79.7       0.69
Step limit of 5 ns in place of 2.5 ns       58664d3 8      84.1       79.3       0.94
Trapezoidal integration                     d4ff6c2 8      88.9       75.2       0.85
=========================================== ======= ====== ========== ========== =====

Other simulations shared the machine, so the same version took 114.7 s
and 144.6 s in two runs, and the ratios are good to a few percent. A trial
used to read the decision 60 ns after the closing pulse. It now stops where
decided rises and reads decision 1 ns later, and a trial still undecided
60 ns after the closing pulse remains an error.

The early phase runs the late phase's transient up to its own fire, so each
late trial also reads the preamp output 10 ns before its fire, where the
early fire would have crossed. The early flip is predicted where that
output reaches the late output at the late flip, the latch threshold, and
the search steps out from there by 0.5 ns, so two trials decide it when the
prediction falls in the right interval. In the run above the late output
at the late flip of 203.25 ns read 19.40 mV and the early output there
13.80 mV, rising at 2.96 mV/ns. The prediction of 205.14 ns started the
early search at 205.0 ns, and the trials at 205.0 and 204.5 ns decided the
early flip of 204.75 ns, where the old search took four. Each flip point is
still the middle of two decided trials 0.5 ns apart on the same grid, so
the search cannot move it.

A probe trial at 200 ns with steps of up to 5 and 10 ns took 1054 and 1013
accepted steps in place of 1152, and moved the residue at fire by 0.9 and
1.0 uV and the preamp output at fire by 18 and 20 uV. Steps of 5 ns were
taken, because the latch's regeneration past the 4 ns of breakpoints is
then damped less than at 10 ns. The trapezoidal rule took 931 steps and
moved the residue at fire by 6.5 uV, 0.03 ns at the residue's slope. The
figures of the bench run above moved as the table below gives, and no flip
point moved.

============================ =========== =========== ===========
Figure                       9ed3054     58664d3     d4ff6c2
============================ =========== =========== ===========
after_ns                     4.75        4.75        4.75
after_late_ns                3.25        3.25        3.25
after_early_ns               4.75        4.75        4.75
before_ns                    3.277       3.273       3.279
slope_mv_per_ns              0.20549     0.20551     0.20554
preamp_gain                  14.402      14.377      14.370
stored_mv                    4.3578      4.3648      4.3461
ready_ns                     9.415       9.411       9.382
trials                       10          8           8
============================ =========== =========== ===========

stored_mv is read at 59 ns, in auto-zero, so it moves with the steps of
reset and auto-zero alone. Its 19 uV under the trapezoidal rule moves
before_ns by 0.006 ns. ready_ns moved by 29 ps with the integration.

Two mismatch samples at each temperature were run side by side at 9ed3054
and at d4ff6c2 (``signoff sim signoff/ticora.toml offset --corner
tt_1v80_27 --samples 2 --at temp=-40,85 --at vdd=1.62 -j 1``, the latter on
a checkout that differs from d4ff6c2 in a comment only). The four searches
took 558.0 s and 302.6 s (0.54), with 10 trials each against 8, 8, 9 and
8. The table below gives both versions' figures.

=============== ================ ================ ================ ================
Figure          -40 C, sample 1  -40 C, sample 2  85 C, sample 1   85 C, sample 2
=============== ================ ================ ================ ================
after_late_ns   4.75, 4.75       0.25, 0.25       7.25, 7.25       1.75, 1.75
after_early_ns  6.25, 6.25       1.75, 1.75       9.25, 8.75       3.25, 3.25
before_ns       38.354, 38.404   -22.939, -23.222 42.879, 42.988   -22.897, -22.879
slope_mv_per_ns 0.21872, 0.21879 0.22348, 0.22336 0.19971, 0.19941 0.20320, 0.20282
preamp_gain     15.355, 15.327   15.183, 15.020   14.384, 14.152   14.288, 14.325
stored_mv       -107.82, -107.83 83.771, 83.775   -96.607, -96.620 75.915, 75.915
ready_ns        10.139, 10.125   10.082, 10.065   9.218, 9.202     9.197, 9.188
=============== ================ ================ ================ ================

The early flip of sample 1 at 85 C moved by the resolution. Its trial at
209.0 ns read a preamp output at fire of -71.30 mV and decided 0 at
9ed3054, and -71.43 mV and decided 1 at d4ff6c2, so the flip lies within
about 0.05 ns of that trial and either side of it is the same flip to the
resolution. The preamp output at fire moved by up to 0.24 mV in these
runs, which moved the preamp gain by up to 1.6% and, through it, before_ns
by up to 0.28 ns where the stored output is large.

A reference trial at 200 ns with Gear steps of up to 0.25 ns and a reltol
of 1e-5, at tt_1v80_27, 85 C and 1.62 V with fire 10 ns after the closing
pulse, tells which is closer. The table below gives the residue 1 ns
before fire and the preamp output 5 ns and 0.1 ns before it.

=========================== ======= ====== ========= ========= =========
Trial                       Steps   CPU    Residue   Preamp    Preamp
                                    (s)    (mV)      -5 ns     -0.1 ns
                                                     (mV)      (mV)
=========================== ======= ====== ========= ========= =========
Gear, 0.25 ns, 1e-5         3785    35.9   0.88909   -6.1413   3.1174
Trapezoidal, 0.25 ns, 1e-5  3308    28.4   0.88928   -6.1319   3.1234
Gear, 2.5 ns, 1e-4          996     13.3   0.88898   -6.1794   3.0994
Trapezoidal, 5 ns, 1e-4     673     8.2    0.88164   -6.2146   3.0288
Trapezoidal, 5 ns, 3e-4     456     6.8    0.88451   -6.0627   3.1277
=========================== ======= ====== ========= ========= =========

The preamp output rises by about 2.9 mV for each ns of the second
interval near the flip, so the largest difference from the reference,
89 uV, is 0.03 ns of flip point, and the residue's 7 uV is 0.035 ns.

The offset trials keep a reltol of 1e-4. At 3e-4, which the count bench
passes with the same steps, the same two samples at each temperature took
303.7 s against 613.6 s at 9ed3054 (0.49, side by side), and every flip
stayed within the resolution, but the preamp gain fell by 7% in every
search (15.355 to 14.264 at -40 C and 14.384 to 13.390 at 85 C for
sample 1), and before_ns moved by up to 2.5 ns with it. The gain is a
difference of the preamp output between the two trials farthest apart,
and that difference took the error of the looser tolerance.

The model bench's block run was profiled at tt_1v80_27 on commit 9ed3054
by pausing its ngspice session after every command and reading the
accepted time points, the transient Newton iterations and the process's
CPU time. The table below gives the parts of one run. Each pair part runs
from the end of the part before to the reading of that pair's residue, so
it holds the fire and reset of the pair before it.

================================================ ======= ====== ========== =======
Part                                             Steps   Newton CPU (s)    Share
================================================ ======= ====== ========== =======
Deck, operating points and AC runs               0       0      4.1        4%
20/1500 ns pair                                  1056    4668   12.3       13%
Fire and reset, 20/20 ns pair                    1100    5668   17.5       18%
Five offset trials after it                      1095    4489   10.7       11%
Eleven unused fire slots                         1131    2275   5.4        6%
Reset, 1500/20 ns pair                           1204    5440   13.2       14%
Fire and reset, 20/20 ns pair                    1099    5619   14.9       16%
Five offset trials after it                      1104    4547   11.1       12%
Eleven unused fire slots                         1130    2272   5.6        6%
================================================ ======= ====== ========== =======

Each SPAD pulse takes about 220 steps, and each trial about 220: 100
around the rising edge of fire, where the ten breakpoints 0.4 ns apart
each restart the step at a tenth of their spacing, 70 around its falling
edge and the latch's reset, and 25 where N's ramp restarts. An unused slot
still takes about 100 steps at 2 iterations each, from the breakpoints of
its gated fire shot. Icarus took 11.4 s for the 10^6 bits, the compile
0.02 s and the bit statistics 0.5 s.

The last window now ends with its search, since nothing is read after it.
In ``signoff sim signoff/ticora.toml model_bits --corner tt_1v80_27
--samples 0 -j 1``, started side by side, commit 9ed3054 took 98.6 s and
commit 2b0c32a 96.1 s (0.97). Every printed figure was the same at the
three corners.

Ending the first window early as well was tried by altering every bench
control to a plan without the unused slots (``alter @vfire[pwl] = [ ... ]``
takes the whole fire waveform, where the plain form refused it). An alter
to the same waveforms ran clean, but with the later pairs moved earlier
state0 rose 18 to 19 ns after arm with no pulse at the receiver's output,
so the 1500/20 ns pair read 01 before its first pulse. It did so with the
gate switch and without it, with the reset 10 to 1220 ns after the last
trial, and with every new waveform given a point at a breakpoint already
set, because a PWL source sets its next breakpoint only on reaching one of
its own points. The window keeps its sixteen slots. A switch of the
integration method with ``option method`` during a paused transient takes
no effect, so the trials cannot keep gear while the pairs run
trapezoidal.

The trapezoidal rule over the whole block run was then measured side by
side against Gear at commit 8ccde56, with ``signoff sim
signoff/ticora.toml model_bits --corner CORNER --samples 0 -j 1`` at each
corner. It took 0.95, 0.82 and 0.81 of the time at tt, ss and ff, and
moved the offset at ff_1v98_85 by one search step (2.375 to 2.625 mV), the
offset at ss_1v62_m40 from 0.977 to 0.943 mV, the carried charge at ss
from 24.53 to 25.14 fF and the ones fraction at ff from 0.4954 to 0.4944.
The block runs keep Gear, since a change of one search step at ff is 0.9 ns
of flip point and about 5% of CI's CPU would not bring it to the budget.

The power bench spends its time on the clock. Segment 0 of commit 9ed3054
(2.8 us, with ``.options acct``) took 8309 accepted and 1431 rejected steps
at 5.9 Newton iterations an accepted step, which is 59 accepted steps in a
typical clock cycle. Nearly all of them fall within 2 ns of a clock edge,
where the clock tree and the idle counter switch, and the 10 ns step limit
was never reached. A SPAD pulse added about 40 steps and a decision about
70. Over the first 300 ns, clock edges of 0.5 ns in place of 0.2 ns took
0.7% fewer iterations, and reading the branch currents without the
measurement's behavioural sources left the iterations unchanged, so
neither was taken. The warm-up was 10% of each segment's iterations. The
bench now runs two segments of 5 us in place of four of 2.5 us, and its
averaging window opens at 240 ns in place of 300 ns, one clock cycle after
arm rises at 211 ns.

The two versions were run side by side at tt_1v80_27 (``signoff sim
signoff/ticora.toml power --corner tt_1v80_27 --samples 0 -j 1``), 9ed3054
against 0c605eb, and took 2381.1 s and 2266.4 s (0.95), user and system
time, while the machine ran about ten processes on eight cores. The
bench leaves each segment's shell to be reaped after it ends, so the time
of the command alone misses the last segment. Both runs were therefore
timed under a parent that takes every orphaned descendant as its child
subreaper and waits for it. The table below gives the bench's figures
of the two runs.

================= ========= =========
Figure            9ed3054   0c605eb
================= ========= =========
supply_uw         182.90    182.87
receiver_uw       18.05     18.05
bias_uw           9.25      9.26
core_uw           72.81     72.80
sequencer_uw      82.78     82.75
clock_source_uw   0.16      0.16
decided_pairs     3         3
arrivals          11        11
================= ========= =========

5.11 reltol of 1e-3 not qualified
---------------------------------
A deck may run at a reltol of 1e-3 only where the count bench passes its
whole mismatch set and every corner at that tolerance. The count bench was
run at 1e-3 in [spice] and in its own ``.options`` line, which ngspice takes
last, with ``signoff sim signoff/ticora.toml count``: 20 samples at 1.62 V
at each of -40 and 85 C, and the three corners, 43 runs each time. The
table below gives the runs that counted a pulse twice.

============ ================ ============= =====================================
Step limit   Integration      reltol        Runs with a pulse counted twice
============ ================ ============= =====================================
0.2 ns       gear             1e-3          none of 43
2 ns         gear             1e-3          ff_1v98_85, first pulse
2 ns         trapezoidal      1e-3          6 of 40 samples, first or second pulse
2 ns         gear             3e-4          none of 43
2 ns         trapezoidal      3e-4          none of 43
2 ns         trapezoidal      1e-4          none of 43
5 ns         trapezoidal      3e-4          none of 45
============ ================ ============= =====================================

At 1e-3 with 2 ns steps the skew also read 0.178 ns at ss_1v62_m40 with
gear, against 0.016 ns at 1e-4, and found no crossing there with
trapezoidal steps. The whole-circuit decks take steps of up to 5 ns, so
1e-3 does not qualify for them, and [spice] keeps 1e-4 for every deck.

At 3e-4 with trapezoidal steps of up to 5 ns, the count bench passed its
20 samples at each temperature, both points without mismatch and the three
corners, at commit 9ed3054 with those two settings changed, and read a
skew of 0.023, 0.005 and 0.025 ns at tt, ss and ff. The pair, latency and
arrivals decks, which take the same steps, run at 3e-4 in their own
``.options`` line, and the count bench itself stays at 1e-4.

5.12 make sim decided nothing under a path with capitals
--------------------------------------------------------
ngspice lowers the case of the netlist, the quoted sim_args of d_cosim
included. The arrivals bench wrote the sequencer's path in the checkout
into its deck, so in a checkout under a folder with a capital letter d_cosim
found no file, warned "mismatched XSPICE/co-simulator input counts: 8/0",
and the transient ran on with no sequencer. The bench reported 0 pairs
decided, and make sim exited 0. The deck writer now copies each
co-simulation file named under $ROOT into the run folder under its name in
lower case, the deck names the copy, and ngspice runs in that folder. The
driver's error scan takes the d_cosim warning as an error, and the arrivals
bench fails when it decides no pair.

From a clone under a folder named CapsCheck, make sim (commit f0a1f34)
decided 12 pairs of 40 arrivals, each matching t2 > t1. The same clone with
the old deck writer failed with "arrivals: the sequencer did not load in
d_cosim (... mismatched XSPICE/co-simulator input counts: 5/0.)".

5.13 Reset test blind before the first clock edge
-------------------------------------------------
The reset test read the outputs a quarter cycle after each clock edge, and
the first edge came 9 ns after rst_n fell. A rising-edge flop without its
reset loads go, which is low while arm is held in reset, on that first
edge, so with the reset taken off the flop that drives fire the test still
read no unknown cycle. The clock now stays low for 40 ns, the outputs are
read 5 ns before its first edge, and the test runs on the routed netlist
of the product as well as on the RTL. With that flop's reset removed
(tests/faults/fire_reset.patch) it reads one unknown cycle in each run.

5.14 Newton iterations of the supply branches
---------------------------------------------
The power bench first read each block's current through a 0 V source in
its supply branch. Over the first 800 ns of segment 0 this took 1.3 times
the Newton iterations of the same deck without the sources with the new
sequencer netlist, and 6.4 times with the old one. A 1 ohm resistor in
each branch, read through its drop, leaves the iterations within 0.5% of
those of the plain deck.

5.15 Block runs at the qualified tolerance
-----------------------------------------
The model's block runs (model_bits and agreement) integrated by gear at a
reltol of 1e-4, where the decks with the sequencer already ran at 3e-4
with trapezoidal steps of up to 5 ns, the tolerance that the count bench
passes (section 5.11). Nine runs of the block simulation of
``tcl/blocks.tcl``, started together on one 8-core machine, on the
extracted core without mismatch at commit 38cce39, took these user
times, with the parameters that moved most:

============= ================= ================== ===========================
Corner        gear, 1e-4 (s)    trap, 3e-4 (s)     What moved
============= ================= ================== ===========================
tt_1v80_27    35.9              23.4               carried 0.31 to 0.23 fF
ss_1v62_m40   38.6              23.1               offset 0.98 to 0.85 mV, swap charge 3.36 to 3.20 fC
ff_1v98_85    37.5              23.1               carried -3.19 to -3.10 fF
============= ================= ================== ===========================

That is 0.62 of the time. The current, the capacitances and the plates
moved by 0.1% or less, ready by 0.07 ns or less, the test pair's residue
by 33 uV or less and the reset memory k by 0.0005 or less.
The offset at ss moved by one 0.25 mV step of the search, because the late
flip read -1.875 in place of -1.625 mV. The block runs now take the
tolerance of the whole-circuit decks. With them the agreement bench read
0.65, 0.80 and 2.83 ns at 20, 200 and 1450 ns at ss_1v62_m40, against 4 ns
(``signoff sim signoff/ticora.toml agreement --samples 0``, all three
corners), and the model's ones fraction stayed within 0.0005 at each
corner.

The first trial window used to pass its unused slots (about 11 of 16)
before the 1500/20 ns pair, about 2.7 s of a run. The pairs now run as two
transients in one process, each ending with its own search, the second
deck read in after remcirc. Side by side at commit 72a3c86 against the
change, ``signoff sim signoff/ticora.toml model_bits --corner
tt_1v80_27,ss_1v62_m40,ff_1v98_85 --samples 2 -j 1`` (nine runs) took
269.6 s and 260.1 s of user and system time (0.96), while two other
workers' simulations shared the machine. Every ones fraction stayed
within 0.000008, and the second deck's mismatch is the first's (the same
samples read the same fractions).

Time in the block runs goes to events, not to the ramps. A 1500 ns ramp
takes about 1.2 s in a run of about 40 s, a SPAD pulse about 1.1 s and a
reset after a long pair about 1.5 s: about 220 accepted steps per pulse,
most of them 20 to 50 ps long while the bridge's delay cells and flops
switch (their internal nodes jump by up to 1.1 V in one step at a reltol
of 1e-4). Each offset trial takes about 0.8 s.

5.16 Offset trials from a snapshot
----------------------------------
Every trial of an offset search runs the same reset, auto-zero, first two
pulses and first ramp before its closing pulse. Starting each trial from an
ngspice snapshot taken at the end of the second pulse was tried at commit
72a3c86 and not taken. The snapshot is exact once three hazards are handled,
but it needs Sparse in place of KLU and a new read of the deck for every
trial, and together they cost most of what it saves.

The trial was a script copy of the bench's own procedure, outside the
project. One ngspice process ran a prefix up to the end of the second pulse and wrote it with ``snsave``. Each trial
then ran ``remcirc``, ``snload`` of the same deck and snapshot, altered the
spad, arm and fire waveforms and resumed. Three things had to be right for
the trials to match trials from time 0.

* ``snload`` evaluates every device at 27 C. It calls CKTtemp before it
  restores the saved temperature, and resuming does not call it again. At
  85 C the 200 ns trial read a residue of 7.06 mV and decided 1, where the
  trial from time 0 read 0.87 mV and decided 0. An ``altermod`` while the
  time is above zero makes ngspice rerun CKTtemp at the restored
  temperature. A 1 kohm resistor with a model of its own, from ground to
  ground, gives a model to alter and stamps nothing, and the trials from
  time 0 were the same to every digit with and without it.
* ``stop when time > X`` adds a breakpoint at X, also when it is set at a
  pause. A pause at 296.51 ns put a step of 1 ps after the second pulse's
  end, and every later step moved. The prefix therefore pauses at the
  spad's own breakpoints, at the first pulse and then at the end of the
  second pulse (``stop when time > 296.5n``), so its steps are those of a
  trial from time 0.
* KLU cannot be used. ``snload`` builds the matrix with the default solver,
  which is Sparse, because the deck's options reach the circuit only when
  an analysis starts. On ``resume`` the saved task switches the circuit to
  KLU over that matrix, and ngspice exits. This is the crash seen in the
  earlier test.

A source waveform altered after ``snload`` acts from the resumed time with
its breakpoints, because ``snload`` sets up every source afresh. The closing
pulse crossed 0.3 V exactly 0.250 and 6.250 ns after its start in every
snapshot trial, and the window of the closing pulse held the same number of
time points as in the trial from time 0. The time points after the
snapshot were the same as from time 0 to 1e-12 ns for about 45 steps, and
then differed at round-off level only.

The table below compares snapshot trials with trials from time 0, both
under Sparse, at tt_1v80_27 and 1.62 V without mismatch. Every trial gave
the same decision.

=============================== ============= ============= =============
Largest difference              85 C, 200 ns  -40 C, 200 ns 85 C, 20 ns
=============================== ============= ============= =============
Trials                          8             2             3
Residue at fire                 13 nV         none          none
Preamp output at fire           0.7 uV        none          none
fire and ready (ns)             0.0002        none          none
decided (ns)                    0.0014        none          none
=============================== ============= ============= =============

A difference of none is below the printed digits, 0.1 nV for the residue,
1 nV for the preamp output and 0.1 ps for the times.

The stored output is read at 59 ns and comes from the prefix. Sparse in
place of KLU moved it from 4.3461 to 4.3467 mV in the same trials, the
residue at fire by up to 11 nV and the preamp output at fire by up to
0.6 uV.

The table below gives the CPU time of the ngspice process, with the
runs of a row started together and each on one core. The first row holds
the eight trials of the bench's search at tt_1v80_27, 85 C and 1.62 V
(late 200, 208, 204, 202, 203 and 203.5 ns, early 205 and 204.5 ns).
The agreement bench's searches start at the model's flip and take about
three trials, as in the last two rows.

======================= ============== ============== ============== =====
Search                  From 0, KLU    From 0, Sparse Snapshot       Ratio
                        (s)            (s)            (s)
======================= ============== ============== ============== =====
200 ns, 8 trials        25.1           30.6           22.3           0.89
200 ns, 8 trials, again 25.3                          24.6           0.97
20 ns, 3 trials         9.6            11.7           10.2           1.07
1450 ns, 3 trials       16.0                          14.8           0.93
======================= ============== ============== ============== =====

A trial from time 0 took 2.9 to 3.3 s with KLU at 200 ns, of which the
prefix was 1.75 s. A snapshot trial took 2.3 to 2.5 s, of which ``snload``
took 0.7 s, and the prefix took 2.2 s once. Sparse made the part after the
snapshot about 0.4 s longer than under KLU. The whole bench command took
35.4 s at 72a3c86 (``signoff sim signoff/ticora.toml offset --corner
tt_1v80_27 --samples 0 --at vdd=1.62 --at temp=85 -j 1``), so even the best
ratio above would be near 0.92 for the command. The machine ran other
simulations during the second row.

5.17 Fire breakpoints that never took effect
--------------------------------------------
The offset trials wrote their fire edge and its 0.1 ns breakpoints into
fire_q with ``alter`` at the pause where ready rises, and up to commit
337066d none of them took effect. A PWL source in ngspice 45 posts one
breakpoint at a time, its next point, and looks at its waveform again only
when the run reaches that time. Past its last point it waits for the end
of the run, and ``alter`` changes the points but not that time. fire_q
held ``0 0 1n 0`` until ready, so in the 200 ns trial at tt_1v80_27, 85 C
and 1.62 V the late fire edge at 510.382 ns fell between steps at 510.185
and 510.410 ns, and the 4.3 ns after it held 20 to 41 time points where
the breakpoints alone are 42. A first waveform whose last point lies
beyond the trial does not help, because the source then waits for that
point. The pause follows ready, which moves with corner, temperature and
sample, so no fixed point can be placed before the edge either.

At the ready pause the trial now issues ``stop when time > T when time <
0`` for the edge, the edge + 0.3 ns and each 0.1 ns point. ngspice posts
the time of every such stop as a breakpoint when the run resumes, and the
second condition never holds, so none of them pauses the run. fire_q
carries only the edge itself. The table below gives the eight trials of
``signoff sim signoff/ticora.toml offset --corner tt_1v80_27 --samples 0
--at vdd=1.62 --at temp=85 -j 1`` before and after, read from copies of
the driver that also wrote fire_q and fire after each trial.

============================================ ================ ================
Trial point                                  337066d          833ac59
============================================ ================ ================
Point on the fire edge                       0 of 8 trials    8 of 8
Point at the edge + 0.3 ns                   0 of 8           8 of 8
Points on the 0.1 ns grid (of 40)            0                39 to 40
Time points from the edge to edge + 4.3 ns   20 to 41         182 to 194
fire_q at half supply, sampled (ns)          0.150 to 0.170   0.150
Time points of the whole trial               658 to 675       821 to 844
============================================ ================ ================

Without mismatch, at 85 and -40 C, no flip and no trial decision moved,
the stored output stayed the same to every digit and the preamp gain moved
from 14.370 to 14.390 and from 15.242 to 15.259. With ``--samples 2`` two
late flips at 85 C moved down by one 0.5 ns step (sample 1 from 7.25 to
6.75 ns, sample 2 from 1.75 to 1.25 ns), each through the trial next to
the flip, which took the longest of its search to decide (6.1 to 7.1 ns
after the edge) while its preamp input moved by 2 and 33 uV. That is the
latch's regeneration under finer steps, which the breakpoints are there
for. The early phase is the worse in all four searches, so the offset row's
values (1.75, 3.25, 6.25 and 8.75 ns) did not move. The old steps had
misplaced the measured fire crossing by up to 0.21 ns, and it now varies
by 0.005 ns or less within a search. The agreement bench printed the same
figures at the three corners, every trial deciding as before.

The table below gives the user and system time of each command, the two
versions started side by side with one core each. The step counts of the
offset trial in section 5.10 date from the runs without these breakpoints.

=================================== ========== ========== =====
Command                             337066d    833ac59    Ratio
                                    (s)        (s)
=================================== ========== ========== =====
offset, --samples 0, 85 and -40 C   59.7       64.4       1.08
offset, --samples 2, 85 and -40 C   109.8      116.8      1.06
agreement, three corners, -j 1      194.7      206.9      1.06
=================================== ========== ========== =====

5.18 Step stops only where the sequencer may switch
---------------------------------------------------
The breakpoints of vmarks stopped the analog steps 0.5 ps before every
clock edge of the co-simulated sequencer, about a thousand in a 1450 ns
pair run and 2050 in the arrivals run. They guard against a step that
the step control cuts back past an edge where the Verilog changed an
output (section 5.10), so an edge where no output changes needs no stop.
Without any stop, the 1450 ns pair at tt_1v80_27 took 0.78 of the time
and reported ``Error: time reversal`` five times (section 5.10).

The times below follow from rtl/sequencer.sv with HOLDOFF = 4, RESET = 5,
IDLE = 200 and INTERVAL = 76, for a closing pulse at t whose ready comes
before the clock edge E (the first edge of either polarity after ready).
The stop edge S is a rising edge, E + 20 ns when E rises and E + 30 ns when
it falls.

============================ ==================================================
Event                        Output edges
============================ ==================================================
Hold-off and reset release   rst and az rise at 90.1 ns, rst falls at 190.1 ns,
                             az falls and arm rises at 210.1 ns
Closing pulse                fire rises at E, data_valid rises at E + 10 ns and
                             falls 20 ns later, rst and az rise and arm falls
                             at S, fire falls by S + 20 ns, rst falls at
                             S + 100 ns, az falls and arm rises at S + 120 ns
Opening or swapping pulse    none
Interval past 76 cycles      stop 77 cycles after the second rising edge after
                             the bridge's state change (about 1560 to 1600 ns
                             after the pulse), then the same reset and arm
200 idle cycles after arm    refresh at arm + 4000 ns, then the same reset and
                             arm, every 4120 ns until a pulse comes
decision                     data follows it off the clock, as an input event
============================ ==================================================

Over the corners E falls 8 to 22 ns after the closing pulse (the latency
of 19.1 to 33.2 ns, less the capture cycle and the output delay), so every
edge after it lies between t + 8 ns and t + 172 ns, the latter at
ss_1v62_m40. A run of the 20 ns pair at tt_1v80_27 with the output levels
saved showed each of its 45 output edges on the clock at a stop, from
10.1 to 160.1 ns after a closing pulse.

benches/sequencer.inc now keeps the three stops of the hold-off and reset,
and its subcircuit edge_stops stops at every edge of a window. pair.sp and
latency.sp place a window from each closing pulse to 200 ns after it, so
the windows move with the deck's own pulse schedule. No pair of these
decks leaves an interval open past 1500 ns or an arm idle for 4 us. In
the arrivals bench every arrival may close a pair, since one that falls in
a reset is not counted, so deck::stop_windows (tcl/deck.tcl) gives each
arrival its 200 ns window and adds the window of an interval stop after a
gap of more than 1490 ns and that of an idle refresh after each possible
arm that no arrival follows within about 4 us. Seed 1 then takes 31
windows and 739 stops in place of 2050. An edge outside the windows that
changes an output can still end in ``Error: time reversal``, which voids
the run as before.

With stops at the closing pulses alone, the residues at ss_1v62_m40 moved
by up to 51 uV, and away from a reference. The table below gives the
residues of three pairs at ss_1v62_m40 against a run of the old deck at a
reltol of 1e-5 with steps of up to 1 ns. At that tolerance the new deck
read the 70/20 ns pair within 1.2 uV of the old one.

============================ ============ ============ ============ ============
Pair, residue after          Reference    Every edge   Closing      Closing and
                             (mV)         (mV)         only (mV)    two (mV)
============================ ============ ============ ============ ============
70/20 ns (bit 0), zero       -9.9370      -9.9372      -9.9687      -9.9370
70/20 ns (bit 0), one        -6.8144      -6.8232      -6.8559      -6.8232
1450/1500 ns (bit 1), zero   11.2676      11.2371      11.1870      11.2389
1450/1500 ns (bit 1), one    14.3980      14.3005      14.3080      14.3593
700/750 ns (bit 1), zero     9.9528       9.9342       9.8863       9.9349
700/750 ns (bit 1), one      13.0861      13.0576      13.0100      13.0579
============================ ============ ============ ============ ============

A stop at the first edge after each opening and swapping pulse alone left
the residues of the 70/20 ns pair 15 and 13 uV from the old ones. Stops at
the first two edges gave them back to 0.3 uV, the second edge coming just
after the bridge switches the plates (about 9 ns after the pulse at
ss_1v62_m40). pair.sp therefore keeps these two stops after every pulse
that does not close a pair (pulse_stops), although they change no output.

The pair bench at ss_1v62_m40 (``signoff sim signoff/ticora.toml pair
--corner ss_1v62_m40 --samples 0 -j 1``), started side by side with one
core each, took 136.5 s at 72a3c86 and 118.4 s at a8bb3b7 (0.87), user and
system time. ngspice's own analysis time was 127.6 s and 109.6 s (0.86),
from 0.82 for the 1450 ns pairs to 0.90 for the 20 ns pairs. With stops at
the closing pulses alone (7ecf0f4) it took 116.0 s against 139.7 s
(0.83) in another side-by-side run, so the stops after the other pulses
cost about 4%. The latency bench
(``signoff sim signoff/ticora.toml latency --corner ss_1v62_m40 --samples
0 -j 1``) took 44.1 s and 40.8 s (0.93), and the arrivals bench of make sim
(``signoff sim signoff/ticora.toml arrivals --corner tt_1v80_27 --samples
0 -j 1``) 51.1 s and 45.4 s (0.89), with the same 12 pairs, all matched,
and one interval read 0.1 ns longer.

Every pair was still decided, with no time reversal, at the three corners
(``signoff sim signoff/ticora.toml pair --corner
tt_1v80_27,ss_1v62_m40,ff_1v98_85 --samples 0``) and in two mismatch
samples at tt_1v80_27 and at ss_1v62_m40 (``--samples 2``), against
72a3c86. The residues moved by 2.1 uV or less at tt_1v80_27 and
ff_1v98_85 and in the samples at tt_1v80_27. At ss_1v62_m40 they moved by
2.7 uV or less, except 59 uV for the 1450/1500 ns pair after a one (listed
above, toward the reference), 7 uV for the 200/250 ns pair after a one and
7 uV for the 70/20 ns pair of the first sample. The latency figures (``signoff sim signoff/ticora.toml
latency --samples 0``, each corner) moved by 13 ps or less, where the old
deck's figures at two phases 10 ns apart, the same position to the clock,
already differed by up to 13 ps.

5.19 Power bench in two runs a segment
--------------------------------------
The power bench solved the extracted core at every step of the routed
sequencer. An idle clock cycle of the sequencer takes about 59 accepted
steps at 5.9 Newton iterations each, nearly all within 2 ns of a clock
edge, and the analog top needs none of them. Each of the two segments is
now simulated in two runs over the same arrivals.

The analog run holds the analog top, each block on its own 1 ohm branch,
with the sequencer's RTL through d_cosim and the kit buffers of
``benches/sequencer.inc``. It runs at the pair deck's tolerance (reltol
3e-4, trapezoidal steps of up to 5 ns, xtrtol 7). The RTL is compiled in
the run folder with HOLDOFF = 4 and IDLE = 257, the parameters of the routed
build, through a new IDLE parameter of ``rtl/sequencer_cosim.sv`` whose
default keeps the build's image unchanged. The stand-in buffers draw from
a branch of their own, and the bench fails unless the receiver, bias, core
and stand-in branches add up to vdd within 0.1%. The stand-in drew 0.12 uW
and is not counted. The run writes the waveforms of state1, state0, ready,
decision and decided, and of the sequencer's outputs.

The sequencer run holds the routed netlist in kit cells with its wiring,
its clock tree and the 50 MHz clk source, whose power is counted as
before. Each input is a PWL source that repeats the analog run's edges,
each edge a ramp from rail to rail through its own 10% and 90% crossings
(0.10 to 0.27 ns at tt). The outputs carry the core's capacitance, read
by the bench from the netlist that the analog run simulates: every
capacitor on the net, counted whole, and each gate at 6.0 fF/um2 and
0.35 fF/um of width, from the gate charge of nfet_01v8 between 0 and
1.8 V at tt. The loads are given in the table below.

====== ============
Output Load (fF)
====== ============
arm    2.05
rst    6.53
az     13.43
fire   17.78
====== ============

The sequencer's own input pins (2.2 to 2.7 fF, decision 0.17 fF) are left
out of the analog run. They rise about ten times a segment, which is some
0.02 uW. The routed sequencer must make the RTL's edges on arm, rst, az,
fire and data_valid, in the same number and order, or the bench fails,
and the largest shift between them is printed as ``output_shift_ns``
(0.39 ns). The bench now closes each run's pipe when the run ends, so the
bench's own accounting counts every run, where it used to miss the last
segment. The kit's SPICE library is no longer included in the sequencer's
deck, since ngspice kept the header's extracted cells and ignored its
definitions as redefinitions.

The old and the new version were run side by side at tt_1v80_27 with
``signoff sim signoff/ticora.toml power --corner tt_1v80_27 --samples 0
-j 1``, 72a3c86 against 48e1b73, each timed under a parent that waits for
every orphaned descendant as its child subreaper, while a third run and
other simulations shared the machine. The table below gives the
figures.

================= ========= =========
Figure            72a3c86   48e1b73
================= ========= =========
supply_uw         182.87    182.86
receiver_uw       18.05     18.05
bias_uw           9.26      9.26
core_uw           72.80     72.80
sequencer_uw      82.75     82.75
clock_source_uw   0.16      0.16
decided_pairs     3         3
arrivals          11        11
CPU (s)           905.3     669.6
================= ========= =========

From the segments' measures, every block moved by less than 0.01%
(supply 182.867 to 182.859 uW). The new version took 0.74 of the old one's
CPU time, user and system (669.6 s against 905.3 s). The two sequencer
runs took 666 s of it and the two analog runs 18 s. A second pair of runs,
72a3c86 against de5e0cd (whose changes after 48e1b73 are to comments,
tests and signoff/ticora.toml), started side by side with only the two of
them, took 782.5 s and 591.5 s (0.76) and gave the same figures.

The sequencer runs keep reltol 1e-3 with trapezoidal steps of up to 10 ns
and device bypass. At the qualified reltol of 3e-4 with steps of up to
5 ns and no bypass, segment 0's sequencer run took 1.51 times the Newton
iterations (139071 against 92197), and the whole bench took 1172.9 s of
CPU, 1.30 times the old version's and 1.75 times the new one's, in the same
side-by-side run. It read sequencer_uw 0.59% lower (82.26 uW), supply_uw
182.37 uW and clock_source_uw 0.14 uW. A flop that the looser tolerance
made miss or repeat a transition would change the sequencer's outputs,
which the bench now checks against the RTL's edges.

5.20 Late flip predicted from the first trials
----------------------------------------------
The late phase of the offset search steps out from equal intervals in 8 ns
steps and bisects to 0.5 ns, six trials in every search measured below.
Predicting the late flip from its first two trials was tried against commit
e5f73af and not taken, because the search then took more trials, not fewer.
The bench, the early phase's prediction and the agreement bench are
unchanged.

A trial copy of benches/offset.tcl, outside the project, ran the trials at 200 ns and 8 ns
away, as before. It read the latch input (latchp less latchn) at the fire
crossing in both, and predicted the flip where the line through the two
reached zero. The search then stepped out from the prediction, rounded to
the 0.5 ns grid, by 0.5, 1, 2 and 4 ns and so on until the decision
changed, and bisected as before. Every flip is still the middle of two
decided trials 0.5 ns apart on the same grid.

The latch is coupled to the preamp outputs through capacitors that the
auto-zero charges to the stored output, so the preamp output at fire
carries the stored output, -107.8 to 83.8 mV over the samples. The latch
input removes it, and its line through the two first trials reaches zero
between 202.5 and 203.3 ns in every search, while the late flips spread
from 200.25 to 206.75 ns. That spread is the latch's own offset, which no
reading on the latch's input side shows. The table below gives each
search's figures at its late flip, interpolated between the two trials
about it, from ``signoff sim signoff/ticora.toml offset --corner
tt_1v80_27 --samples 0`` and ``--samples 2``, both with ``--at vdd=1.62
--at temp=85,-40 -j 1``, run on a copy of e5f73af that also read the latch nodes. Every trial decided as at e5f73af.

=================== ========== ========== ============ ============ ==========
Search              Late flip  Stored     Preamp less  Latch input  Predicted
                    (ns)       (mV)       stored (mV)  (mV)         flip (ns)
=================== ========== ========== ============ ============ ==========
85 C, no mismatch   203.25     4.35       14.93        0.23         203.14
85 C, sample 1      206.75     -96.62     25.11        7.29         203.06
85 C, sample 2      201.25     75.91      9.00         -4.07        203.28
-40 C, no mismatch  201.25     4.18       10.03        -3.27        202.62
-40 C, sample 1     204.75     -107.83    22.39        5.16         202.52
-40 C, sample 2     200.25     83.78      6.70         -5.48        202.59
=================== ========== ========== ============ ============ ==========

A threshold of zero at the preamp output less the stored output places
every flip between 198.0 and 198.4 ns instead, 2.0 to 8.8 ns from the flip.
With the threshold known exactly, a replay of the recorded decisions takes three or four
late trials, so the late phase could save two trials only with a reading
that includes the latch's own offset. The latch's internal nodes (midp,
midn, decp, decn) were read every 0.5 ns for 4 ns after fire in the same
runs, and near the flip their difference did not yet have the decision's
sign, so they cannot stand in for it either.

The table below gives the trials of every search and the user and system
time of each command, e5f73af and the trial copy started side by side with
one core each. Other simulations loaded the machine throughout. Every
offset and after figure came out the same. The before figure of three
samples moved by 0.001 ns, because the slope and gain then came from
a different pair of trials.

======================= ======== =========== =========== ========== ========== =====
Command, tt_1v80_27,    Searches Late trials Late trials e5f73af    Trial copy Ratio
85 and -40 C, 1.62 V             e5f73af     trial copy  (s)        (s)
======================= ======== =========== =========== ========== ========== =====
offset, --samples 0     2        12          11          70.5       68.2       0.97
offset, --samples 2     4        24          35          120.7      166.5      1.38
offset, --samples 4     8        48          67          336.5      405.5      1.21
======================= ======== =========== =========== ========== ========== =====

The early phase took two trials in every search of both versions.

5.21 Power bench's analog run without its step stops
----------------------------------------------------
The power bench's two runs a segment (section 5.19) and the step stops
limited to the edges where the sequencer may switch (section 5.18) were
made side by side and merged at e5f73af. The power bench's analog run
includes benches/sequencer.inc, which then kept only the stops of the
hold-off and reset, and placed no windows of its own, so both analog runs
of CI's run of e5f73af stopped with ``Error: time reversal`` in the
co-simulation at 2.44 and 2.45 us, and the power row gave no value. The
analog run now places the arrivals bench's windows (deck::stop_windows)
from its own arrivals. At ff244e9 ``signoff sim signoff/ticora.toml power
--corner tt_1v80_27 --samples 0 -j 1`` read 182.86 uW, every block as in
section 5.19, with no time reversal.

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

7.8 Plates from the wiring alone
--------------------------------
The swap charge was solved from the residue of the 200/200 ns pair that
model_agreement compares, and Cp and Ctop were the extraction's C lines, so
any error in C, Cp, Ctop or the residue equation went into the swap charge
and the row could not see it. The devices count. At tt_1v80_27 an AC run at
the reset operating point puts 4.0404 pF between P and N against 4.0248 pF
of units and wiring, most of the difference through the preamp's input
pair, and the ramp of a 1500 ns first interval charges 4.0688 pF. C and
top's share (13.6 fF against 10.1 fF of wiring) now come from two AC runs,
Cp and Cn from the ramps of a 1500/20 and a 20/1500 ns pair less C and
Ctop, and the swap charge from two 20/20 ns pairs. Project rows hold the
flip point at 20 and 1450 ns beside the specification's row at 200 ns.

Unless a note says otherwise, the figures of 7.8 to 7.13 come from
``signoff sim signoff/ticora.toml model_bits --corner
tt_1v80_27,ss_1v62_m40,ff_1v98_85 --samples 0`` and the same command for
agreement, on commit d5d1b9a, with the core extracted and the receiver
and the bias simulated from their schematics. Figures said to come from a
copy of the block run were made outside the project by the bench's own
procedures with the change named, on the same netlists.

7.9 top left unparked at ss_1v62_m40
------------------------------------
With the plates measured, the model flipped 5.9 ns after the transistors at
1450 ns at ss_1v62_m40 (1441.5 against 1435.6 ns, agreement on commit
167c715), so model_agreement_1450 failed. Copies of that commit's block run
with a first pair of 1450 ns and a second of 40 to 1436 ns showed the
residue in hold 4.9 to 6.0 fC below the model's, a 1500/20 ns pair 7.1 fC
below it, about 25 fF for each volt of V1, and a 20/1500 ns pair none. In
the swap's gap dump is on for only 0.47 ns at ss (5.35 to 5.82 ns after the
swap's SPAD pulse), so top is not parked and its charge crosses to N, more
of it than top's own 13.6 fF would hold. The model now takes that charge as
a capacitance, from the 1500/20 ns pair's residue beyond its other terms:
25.2 fF at ss, 7.7 fF at tt and 8.5 fF at ff. The charge fades by about a
third over a long second interval, which the model does not follow. The
agreement at 1450 ns is then 2.1 ns at ss and 3.1 ns at ff, where the model
now flips early.

Those figures compared the model, whose offset is searched with fire 6 ns
after ready, with the worse of the transistors' two fire phases. The
agreement bench now searches the transistors with fire at the model's own
6 ns, which is the like comparison, and at 1450 ns reads 2.20, 2.78 and
4.89 ns at tt, ss and ff in CI's run of 79f48e9, an earlier commit of
the work that landed as 9ed3054. The ff figure misses the
project's 4 ns, and the row stands in the pending list until the model
follows the fading charge.

A second look at the ff figures showed more than a fade. From 200 to
1450 ns the transistors' flip moved 0.64% of the first interval earlier,
and the model's 0.98%, which is Cp, Ctop and the carried 8.5 fF over the
charging capacitance. Cp and Ctop alone would give 0.74%, so the excess
that the 1500/20 ns pair read as carried charge is not top's charge at
all. That pair leaves N about 0.4 V below vref in hold, where the plates'
junctions hold a charge that a constant Cn does not follow, while at a
flip N comes back to vref. The block runs now add a 700/700 ns pair, whose
N comes back near vref as at a flip, and take the
carried charge from its residue. It lies between the rows' 200 and
1450 ns, and no row compares the model there. With it, the agreement bench
on commit 9ed3054 with this change read, at tt, ss and ff, carried charges of
0.34, 24.4 and -3.1 fF, and flip errors of 0.09, 0.69 and 0.26 ns at
20 ns, 0.32, 0.37 and 0.06 ns at 200 ns, and 0.41, 2.52 and 0.20 ns at
1450 ns (``signoff sim signoff/ticora.toml agreement --corner CORNER
--samples 0``). The 1500/20 ns pair still gives Cp and the reset memory.
The 700/700 ns pair now runs first, from the reset operating point, so
that the transient ends with the second window's search.

The run with the model's Cp doubled was made again on commit 93b4bbe with
the model's plate_p plusarg doubled in tcl/model.tcl, a change that was
not kept. model_agreement read 0.40, 1.10 and 0.67 ns and
model_agreement_20 0.02, 0.77 and 0.33 ns at tt, ss and ff, so both still
passed, and model_agreement_1450 failed at every corner with 4.31, 8.35
and 4.99 ns.

The three rows were run with the model's Cp doubled (14.8 to 29.6 fF at
tt) in a change that was not kept, by the agreement command above on
commit d5d1b9a. model_agreement read 0.43, 0.20 and 0.25 ns and
model_agreement_20 1.17, 0.42 and 1.16 ns at tt, ss and ff, so both still
passed, and model_agreement_1450 failed at every corner with 5.85, 7.42
and 8.36 ns.

7.10 Reset memory in the stored offset
--------------------------------------
The memory was first taken from the residues of two 20/20 ns pairs, one
after a 1500/20 and one after a 20/1500 ns pair. At ss_1v62_m40 that gave
k = +0.0052, while the flip points after the two pairs differed by
-5.2 mV, because the auto-zero stores what the reset leaves on the plates.
k is now the change of residue plus flip point, -0.0044 at ss and about
1e-5 at tt and ff. At tt an earlier version of the block run, with one
search after the last pair and taken to 16 uV, found the flip points after
the two pairs equal. The offset is taken where the
residue before is zero, since the search after a 20/1500 ns pair alone
read +3.6 mV in place of +1.0 mV at ss and moved the nominal ones fraction
to 0.485 in that version. With k the lag-1 correlation at ss is -0.0043
in 10^6 bits, against a floor of 0.001.

7.11 The preamp's lag at fire
-----------------------------
The offset depends on when fire comes after the ramp of N stops. At
tt_1v80_27, in that earlier version searched to 16 uV, it read 1.910, 1.566 and 1.410 mV with fire 1, 6 and 11 ns after
ready, and 1.379 mV at 15 ns. SPAD arrivals do not follow the clock, so
the phase of the first edge after ready is uniform over half a period,
and the model takes the middle of it, 6 ns after ready (1 ns to the
flop's output and 5 ns of wait). The phase average lies within 0.04 mV of
it. Each trial ramps N at the second interval's slope and stops it the
measured delay of ready plus those 6 ns before fire. The offset bench
fires 25 ns after the closing pulse, later than the product's last clock
phase, which leaves the model about 1 ns behind it at 20 and 200 ns.

7.12 Bench sources that slowed every step
-----------------------------------------
A 0 V source between N's bench source and its drive resistor made every
time step of the model deck take five times the Newton iterations, and a
B source that multiplied fire by a gate took thirty times. N is now
driven by one B source to ground, and a bench switch gates fire off for
the unused slots of a window of trials.

7.13 A latch ten times too fast
-------------------------------
The model's latch resolved with a time constant of 0.15 ns, and the offset
trials take about 10 ns to decide 0.1 mV from the flip at ss_1v62_m40. In
copies of the block run with nine more trials after the search (commit
d5d1b9a), fire to decided took 2.4 ns at 16 mV from the flip at
tt_1v80_27, and 0.41 ns more for each halving of the input down to 1 mV,
a time constant of 0.6 ns. At ss it was 3.7 ns and 1.0 ns a halving
(1.45 ns). The model's defaults are the values at tt, as are its plate
values. With the values at ss the logic bench's 600/600 ns pair, 0.08 mV
from the model's flip, decides after the capture edge and is discarded.

7.14 The bit generator in Verilator
-----------------------------------
With the block runs at 25 s, the 4.2 s that Icarus took for 10^6 bits was
a sixth of each model_bits run. The same sources built with Verilator 5
(``make model``) give the same bits in 0.036 s: at seeds 0, 3, 7 and
123456 the two outputs differed only in the line that reports
``$finish``, and the nine runs of ``signoff sim signoff/ticora.toml
model_bits --corner tt_1v80_27,ss_1v62_m40,ff_1v98_85 --samples 2 -j 1``
read the same ones fractions at commits b7f12ad and its successor, in
183.2 s against 260.1 s of user and system time (not side by side, with
other simulations on the machine). Verilator first read every default of
the model as zero, because it had moved the module's variables that only
the initial block uses into locals of that block, and their declared
values were set elsewhere. The build takes ``-fno-localize``. The package
now has a timescale and the seed is widened explicitly, the two warnings
that Verilator gave. The benches refuse a binary whose checksums do not
match the model's sources, since a copy of the project can carry new file
times.
