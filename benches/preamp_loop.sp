* ticora preamp common-mode loop gain and differential gain
* ------------------------------------------------------------
* preamp_loop.sp   preamp common-mode loop opened at the sink gates
* ------------------------------------------------------------
* benches/preamp_loop.tcl adds the models, the cells and the wiring of the
* extracted core's comparator nets ahead of the analysis.

* ============================================================
* Supply, inputs and latch side
* ============================================================
* The plates sit at vref, and the latch side is held in auto-zero, which
* is the load that the preamp settles into before fire. The last sweep
* releases it, as between az falling and fire.
vdd     vdd  0  {vdd}
vp      p    0  dc {vref} ac 0
vn      n    0  dc {vref} ac 0 180
vaz     az   0  {vdd}
vfire   fire 0  0

xpreamp vdd 0 p n outp outn pbias sense drive            comparator_preamp
xlatch  vdd 0 outp outn pbias az fire decision decided   comparator_latch

* ============================================================
* Loop break
* ============================================================
* The inductor closes the loop at DC only, so the open loop keeps the
* operating point of the closed preamp. The injection capacitor carries
* the AC drive.
lclose  sense  drive   1e9
cinject drive  inject  1
vinject inject 0       dc 0 ac 1

* The sense node carries copies of the sink gates. Their drains follow the
* preamp outputs, so that each gate-drain capacitance sees the swing of
* the real one. Keep their sizes equal to xmloadp and xmloadn.
xreplicap drainp sense 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 mult=1
xreplican drainn sense 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 mult=1
ereplicap drainp 0 outp 0 1
ereplican drainn 0 outn 0 1

WIRING

* ============================================================
* Analysis
* ============================================================
* With a 1 V drive, the loop gain is -v(sense), so the phase of v(sense)
* at unity gain is the phase margin. The second sweep drives the plates
* apart by 1 V with the loop drive off, for the differential gain.
.control
set num_threads=1
save v(sense) v(outp) v(outn)
ac dec 40 1 10g
meas ac unity_gain_hz     when vm(sense)=1 fall=1
meas ac phase_rad         find vp(sense) when vm(sense)=1 fall=1
meas ac dc_gain_db        find vdb(sense) at=10
let phase_margin_deg = phase_rad*180/pi
echo phase_margin_deg = $&phase_margin_deg

alter @vinject[acmag] = 0
alter @vp[acmag] = 0.5
alter @vn[acmag] = 0.5
ac dec 40 1k 10g
let output = vm(outp,outn)
meas ac gain              find output at=10k
let corner = gain/sqrt(2)
meas ac bandwidth_hz      when output=corner fall=1

* released latch side, as between az falling and fire
alter @vinject[acmag] = 1
alter @vp[acmag] = 0
alter @vn[acmag] = 0
alter vaz dc 0
ac dec 40 1 10g
meas ac released_unity_gain_hz  when vm(sense)=1 fall=1
meas ac released_phase_rad      find vp(sense) when vm(sense)=1 fall=1
let released_phase_margin_deg = released_phase_rad*180/pi
echo released_phase_margin_deg = $&released_phase_margin_deg
.endc

.end
