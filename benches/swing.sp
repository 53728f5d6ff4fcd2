* swing: ramp of the first interval from reset, 1.56 us, control from bench sources through kit buffers
* ----------------------------------------------------------------------------
* swing.sp   first-interval ramp and current lost at full swing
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
* Control
* ----------------------------------------------------------------------------
* The sequencer would drop the interval at 1.52 us, so rst, az and arm come
* from bench sources here, through kit buffers as the sequencer's would.

.param open   = 300n
.param length = 1.56u

vrst  rst_source  0 pwl(0 {vdd} 150n {vdd} 151n 0)
vaz   az_source   0 pwl(0 {vdd} 170n {vdd} 171n 0)
varm  arm_source  0 pwl(0 0 170n 0 171n {vdd})
vfire fire_source 0 0
vspad spad_source 0 pwl(0 0 {open} 0 {open+0.5n} 0.6 {open+6n} 0.6 {open+6.5n} 0)

xbuffer_rst  rst_source  0 0 vdd vdd rst  sky130_fd_sc_hd__buf_2
xbuffer_az   az_source   0 0 vdd vdd az   sky130_fd_sc_hd__buf_2
xbuffer_arm  arm_source  0 0 vdd vdd arm  sky130_fd_sc_hd__buf_2
xbuffer_fire fire_source 0 0 vdd vdd fire sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------
* Both slopes are taken over 200 ns, one after the switch has settled and
* one at the end of the longest kept interval.

bplates plates 0 v=v(xdut.p)-v(xdut.n)
.save v(spad) v(plates)

.options method=gear
.tran 1n {open+length+20n}

.meas tran opened   when v(spad)=0.3 rise=1
.meas tran ramp_v   find v(plates) at={open+1.5u}
.meas tran early_a  find v(plates) at={open+100n}
.meas tran early_b  find v(plates) at={open+300n}
.meas tran late_a   find v(plates) at={open+length-200n}
.meas tran late_b   find v(plates) at={open+length}
.meas tran slope_early_v_per_us param='(early_b - early_a)*5'
.meas tran slope_late_v_per_us  param='(late_b - late_a)*5'
.meas tran droop_pct param='(slope_early_v_per_us - slope_late_v_per_us)/slope_early_v_per_us*100'

.control
set num_threads=1
.endc

.end
