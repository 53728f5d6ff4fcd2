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

2.6 One pulse counted twice in a mismatch sample (open)
-------------------------------------------------------
In the offset search at 1.62 V and 85 C, mismatch sample 1 counted its first
pulse twice, so the first interval charged N and the residue stayed at
+38 mV whatever the second interval. The counter's master and slave latches
share one clock pair from two minimum inverters, and both are open for a
while at the end of a pulse. Four-times-minimum clock inverters cured that
sample but made the nominal ff_1v98_85 swing bench count twice, and a master
clock one gate behind the slave's did not cure ff either. The fault stays
open, and the counter needs flops whose latches cannot both be open.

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

4. Sequencer
============

4.1 fire two cycles late
------------------------
fire first waited for the synchronised bridge state as well as ready, which
added two cycles and gave 51 ns of latency at typical. fire now follows
ready alone, which was the plan's intent, and latency is 21 to 29 ns at
typical.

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
