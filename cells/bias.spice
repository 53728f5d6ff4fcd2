* ------------------------------------------------------------
* bias.spice   threshold-over-resistor current reference
* ------------------------------------------------------------

* ============================================================
* Reference loop, open at the gate of xm2
* ============================================================
* bias closes the loop by joining gate_drive and gate_sense, so the
* loop-gain bench can instantiate this core open at that one gate.
.subckt bias_core vdd vss pbias pcas gate_drive gate_sense

* threshold device, two units against one in each output sink
xm1a  gate_sense threshold vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1
xm1b  gate_sense threshold vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1

* Vgs over R, length trimmed for 0.935 uA out of source at tt
xr1   threshold vss vss sky130_fd_pr__res_high_po w=0.35 l=267

* follower onto the resistor
xm2   mirror gate_drive threshold vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 mult=1

* loop mirror, LVT for headroom at ss, 1.62 V, -40 C
xm3   mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 mult=1
xm4   gate_sense mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 mult=1

* compensation, about 0.5 pF on the high-impedance node
xc1   vss gate_sense vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 mult=1

* ============================================================
* Outputs
* ============================================================
* pbias sink, pulls the reference side of the source mirror
xm5   pbias threshold vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1

* cascode gate, diode at 20x the current density of the cascode
xm6   pcas threshold vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1
xm7   pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1

* ============================================================
* Start-up
* ============================================================
* weak pull-up, 0.2 to 0.5 uA over corners
xm8a  start vss pull vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1
xm8b  pull vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1

* sensor, overpowers the pull-up once the loop runs
xm9   start threshold vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 mult=1

* injector, source on threshold so Vgs is -Vgs(xm1) when running
xm10  mirror start threshold vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1

.ends bias_core

* ============================================================
* Closed reference
* ============================================================
.subckt bias vdd vss pbias pcas
xcore vdd vss pbias pcas loop loop bias_core
.ends bias
