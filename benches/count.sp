* count: bridge state changes for three SPAD pulses and one in hold, control from bench sources through kit buffers
* ----------------------------------------------------------------------------
* count.sp   state changes per pulse and interval skew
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

* ----------------------------------------------------------------------------
* Control and pulses
* ----------------------------------------------------------------------------
* The second pulse follows the first by 20 ns and the third the second by
* 200 ns. A fourth pulse in hold must change nothing. rst, az and arm come
* from bench sources through kit buffers, as the sequencer's would.

.param pulse1 = 120n
.param pulse2 = {pulse1 + 20n}
.param pulse3 = {pulse2 + 200n}
.param pulse4 = {pulse3 + 40n}
.param finish = {pulse4 + 40n}

vrst  rst_source  0 pwl(0 {vdd} 60n {vdd} 61n 0)
vaz   az_source   0 pwl(0 {vdd} 80n {vdd} 81n 0)
varm  arm_source  0 pwl(0 0 80n 0 81n {vdd})
vfire fire_source 0 0
vspad spad_source 0 pwl(
+ 0 0
+ {pulse1} 0 {pulse1+0.5n} 0.6 {pulse1+6n} 0.6 {pulse1+6.5n} 0
+ {pulse2} 0 {pulse2+0.5n} 0.6 {pulse2+6n} 0.6 {pulse2+6.5n} 0
+ {pulse3} 0 {pulse3+0.5n} 0.6 {pulse3+6n} 0.6 {pulse3+6.5n} 0
+ {pulse4} 0 {pulse4+0.5n} 0.6 {pulse4+6n} 0.6 {pulse4+6.5n} 0 )

xbuffer_rst  rst_source  0 0 vdd vdd rst  sky130_fd_sc_hd__buf_2
xbuffer_az   az_source   0 0 vdd vdd az   sky130_fd_sc_hd__buf_2
xbuffer_arm  arm_source  0 0 vdd vdd arm  sky130_fd_sc_hd__buf_2
xbuffer_fire fire_source 0 0 vdd vdd fire sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* State changes
* ----------------------------------------------------------------------------

.include benches/state_changes.inc

* ----------------------------------------------------------------------------
* Switch gate drives
* ----------------------------------------------------------------------------
* A switch is taken to open midway between its NMOS gate falling and its
* PMOS gate rising through vdd/2. The gate drives are probed by their names
* in the extracted core, where the bridge's nets carry an xbridge_ prefix.

bs1   s1   0 v=(v(xdut.xcore.xbridge_s1_on)   - v(xdut.xcore.xbridge_s1_off))/2
bs3   s3   0 v=(v(xdut.xcore.xbridge_s3_on)   - v(xdut.xcore.xbridge_s3_off))/2
bdump dump 0 v=(v(xdut.xcore.xbridge_dump_on) - v(xdut.xcore.xbridge_dump_off))/2

* pulse times for the measures, since .meas param lines see no .param
vtime time 0 pwl(0 0 1u 1u)

.save v(change) v(s1) v(s3) v(dump) v(time) v(state1) v(state0)

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------
* reltol is ten times tighter than the default, which let the skew move by
* 0.1 ns with the time steps. With trapezoidal steps of up to 2 ns it agrees
* within 14 ps with gear runs at 25 ps steps.

.options method=trap reltol=1e-4
.tran 0.2n {finish} 0 2n

.meas tran change1 integ v(change) from={pulse1} to={pulse2}
.meas tran change2 integ v(change) from={pulse2} to={pulse3}
.meas tran change3 integ v(change) from={pulse3} to={pulse4}
.meas tran change4 integ v(change) from={pulse4} to={finish}
.meas tran first1  find  v(time)   at={pulse1}
.meas tran first2  find  v(time)   at={pulse2}
.meas tran first3  find  v(time)   at={pulse3}

.meas tran changes1 param='floor(change1 + 0.5)'
.meas tran changes2 param='floor(change2 + 0.5)'
.meas tran changes3 param='floor(change3 + 0.5)'
.meas tran in_hold  param='floor(change4 + 0.5)'
.meas tran fewest   param='min(changes1, min(changes2, changes3))'
.meas tran most     param='max(changes1, max(changes2, changes3))'

* interval starts on dump opening, ends on S1 or S3 opening
.meas tran start1 when v(dump)=0 fall=1 td={pulse1}
.meas tran end1   when v(s1)=0   fall=1 td={pulse2}
.meas tran start2 when v(dump)=0 fall=1 td={pulse2}
.meas tran end2   when v(s3)=0   fall=1 td={pulse3}
.meas tran error_ns param='((end2 - start2) - (end1 - start1) - (first3 - 2*first2 + first1))*1e9'
.meas tran skew_ns  param='abs(error_ns)'

.control
set num_threads=1
.endc

.end
