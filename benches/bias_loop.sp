* ticora bias loop gain
* ------------------------------------------------------------
* bias_loop.sp   bias loop gain opened at one gate
* ------------------------------------------------------------

.include cells/bias.spice
.include cells/source.spice

* ============================================================
* Supply and load
* ============================================================
vdd     vdd  0  {vdd}
vtop    top  0  0.9

xdut    vdd 0 pbias pcas drive sense bias_core
xsource vdd pbias pcas top source

* ============================================================
* Loop break
* ============================================================
* The inductor closes the loop at DC only, so the open loop keeps the
* operating point of the closed bias. The injection capacitor carries
* the AC drive.
lclose  sense  drive   1e9
cinject drive  inject  1
vinject inject 0       dc 0 ac 1

* The sense node carries a copy of the gate it drove, as a follower on
* its own resistor so that its Cgs is bootstrapped as in the loop. Keep
* its sizes equal to xm2 and xr1 of bias_core.
xload   vdd sense replica 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 mult=1
xrload  replica 0 0 sky130_fd_pr__res_high_po w=0.35 l=267

* ============================================================
* Analysis
* ============================================================
.options num_threads=1
.save v(sense)
.ac dec 40 1 10g

* With a 1 V drive, the loop gain is -v(sense), so the phase of
* v(sense) at unity gain is the phase margin.
.meas ac unity_gain_hz     when vm(sense)=1 fall=1
.meas ac phase_rad         find vp(sense) when vm(sense)=1 fall=1
.meas ac phase_margin_deg  param='phase_rad*180/3.14159265'
.meas ac dc_gain_db        find vdb(sense) at=1

.end
