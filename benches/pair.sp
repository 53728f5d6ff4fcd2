* pair: whole circuit decides one test pair after long pairs of each bit, sequencer HOLDOFF = 4 cycles
* ----------------------------------------------------------------------------
* pair.sp   whole-circuit decision of one interval pair
* ----------------------------------------------------------------------------

.include cells/receiver.spice
.include cells/bias.spice
.include cells/source.spice
.include cells/bridge.spice
.include cells/capacitor.spice
.include cells/comparator.spice
.include cells/core.spice
.include cells/ticora.spice
.include benches/supplies.inc
.include benches/sequencer.inc

* ----------------------------------------------------------------------------
* Pair schedule
* ----------------------------------------------------------------------------
* A 1500/20 ns pair (bit 0), the test pair, a 20/1500 ns pair (bit 1) and
* the test pair again, each 220 ns after the last pulse of the one before.
* The sequencer arms again 162 to 172 ns after a last pulse at ss_1v62_m40,
* and every pulse keeps its phase to the clock.

.param swap         = {longer_first}
.param base         = {shorter}
.param first        = {base + 50n*swap}
.param second       = {base + 50n*(1 - swap)}
.param expected     = {1 - swap}
.param gap          = 220n

.param start1 = 260n
.param start2 = {start1 + 1520n + gap}
.param start3 = {start2 + first + second + gap}
.param start4 = {start3 + 1520n + gap}
.param finish = {start4 + first + second + 200n}

vspad spad_source 0 pwl(
+ 0 0
+ {start1} 0 {start1+0.5n} 0.6 {start1+6n} 0.6 {start1+6.5n} 0
+ {start1+1500n} 0 {start1+1500.5n} 0.6 {start1+1506n} 0.6 {start1+1506.5n} 0
+ {start1+1520n} 0 {start1+1520.5n} 0.6 {start1+1526n} 0.6 {start1+1526.5n} 0
+ {start2} 0 {start2+0.5n} 0.6 {start2+6n} 0.6 {start2+6.5n} 0
+ {start2+first} 0 {start2+first+0.5n} 0.6 {start2+first+6n} 0.6 {start2+first+6.5n} 0
+ {start2+first+second} 0 {start2+first+second+0.5n} 0.6
+ {start2+first+second+6n} 0.6 {start2+first+second+6.5n} 0
+ {start3} 0 {start3+0.5n} 0.6 {start3+6n} 0.6 {start3+6.5n} 0
+ {start3+20n} 0 {start3+20.5n} 0.6 {start3+26n} 0.6 {start3+26.5n} 0
+ {start3+1520n} 0 {start3+1520.5n} 0.6 {start3+1526n} 0.6 {start3+1526.5n} 0
+ {start4} 0 {start4+0.5n} 0.6 {start4+6n} 0.6 {start4+6.5n} 0
+ {start4+first} 0 {start4+first+0.5n} 0.6 {start4+first+6n} 0.6 {start4+first+6.5n} 0
+ {start4+first+second} 0 {start4+first+second+0.5n} 0.6
+ {start4+first+second+6n} 0.6 {start4+first+second+6.5n} 0 )

* ----------------------------------------------------------------------------
* Step stops
* ----------------------------------------------------------------------------
* Each closing pulse keeps the stops through the next arm. Every other pulse
* keeps the stops at the first two edges after it, although no output
* changes there, because the second one restarts the steps just after the
* bridge switches the plates. Without them the residues at ss_1v62_m40
* moved by up to 51 uV, away from a run at reltol 1e-5.

.subckt pulse_stops at=0
.param lead = {10.1n + 10n*ceil((at - 10.1n)/10n) - 0.5p}
vstops stops 0 pwl(0 0 {lead} 0 {lead + 10n} 1)
rstops stops 0 1k
.ends pulse_stops

.param swap1  = {start1 + 1500n}
.param close1 = {start1 + 1520n}
.param swap2  = {start2 + first}
.param close2 = {start2 + first + second}
.param swap3  = {start3 + 20n}
.param close3 = {start3 + 1520n}
.param swap4  = {start4 + first}
.param close4 = {start4 + first + second}

xstops1  pulse_stops at={start1}
xstops2  pulse_stops at={swap1}
xstops3  edge_stops  from={close1} to={close1 + closing_span}
xstops4  pulse_stops at={start2}
xstops5  pulse_stops at={swap2}
xstops6  edge_stops  from={close2} to={close2 + closing_span}
xstops7  pulse_stops at={start3}
xstops8  pulse_stops at={swap3}
xstops9  edge_stops  from={close3} to={close3 + closing_span}
xstops10 pulse_stops at={start4}
xstops11 pulse_stops at={swap4}
xstops12 edge_stops  from={close4} to={close4 + closing_span}

* ----------------------------------------------------------------------------
* Run and judge
* ----------------------------------------------------------------------------
* A test pair is correct when exactly one data_valid cycle falls between
* its first pulse and the next pair, and data reads the expected bit.

* reltol 3e-4 with trapezoidal steps of up to 5 ns passed the count bench's
* whole mismatch set and every corner (Ticora design failure notes, 5.11).
.options method=trap reltol=3e-4
* A 5 ns step limit moved the residues at ss by 2 uV or less against
* 2.5 ns, measured while every clock edge still had a step stop.
.tran 1n {finish} 0 5n

* measure helpers; .meas param lines see measures only, not .params
bones     ones     0 v=v(data_valid)*v(data)/{vdd}
bplates   plates   0 v=v(xdut.n)-v(xdut.p)
vexpected expected 0 {expected}
vcycle    cycle    0 {vdd*20n}
.save v(data_valid) v(ones) v(plates) v(expected) v(cycle)

.meas tran bit      find v(expected) at=10n
.meas tran period   find v(cycle)    at=10n
.meas tran valid_a  integ v(data_valid) from={start2} to={start3-10n}
.meas tran ones_a   integ v(ones)       from={start2} to={start3-10n}
.meas tran valid_b  integ v(data_valid) from={start4} to={finish}
.meas tran ones_b   integ v(ones)       from={start4} to={finish}
.meas tran plates_a find v(plates) at={start2+first+second+10n}
.meas tran plates_b find v(plates) at={start4+first+second+10n}

.meas tran valid_after_zero param='floor(valid_a/period + 0.5)'
.meas tran valid_after_one  param='floor(valid_b/period + 0.5)'
.meas tran bit_after_zero   param='ones_a > 0.5*valid_a ? 1 : 0'
.meas tran bit_after_one    param='ones_b > 0.5*valid_b ? 1 : 0'
.meas tran correct_after_zero
+ param='valid_after_zero == 1 && bit_after_zero == bit ? 1 : 0'
.meas tran correct_after_one
+ param='valid_after_one == 1 && bit_after_one == bit ? 1 : 0'
.meas tran correct param='correct_after_zero * correct_after_one'
.meas tran residue_after_zero_mv param='plates_a*1000'
.meas tran residue_after_one_mv  param='plates_b*1000'

.control
* d_cosim makes ngspice cut trtol from 7 to 1 for the whole circuit, so
* xtrtol gives back the step control of every deck without the sequencer.
set num_threads=1
set xtrtol=7
.endc

.end
