* ------------------------------------------------------------
* receiver.spice   SPAD pulse receiver against vthr
* ------------------------------------------------------------
.subckt receiver vdd vss spad vthr pulse

* ============================================================
* Self bias
* ============================================================
* about 2 uA at tt, set by (vdd - Vsg) over 500 kohm
xmb   bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1
xrb1  bias bias_mid vss sky130_fd_pr__res_high_po w=0.35 l=250
xrb2  bias_mid vss vss sky130_fd_pr__res_high_po w=0.35 l=250

* ============================================================
* Input pair
* ============================================================
* tail, 4x the reference
xmt   tail bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 mult=1

* LVT pair, inputs near 0.3 V leave the tail headroom at ss, 1.62 V, -40 C
xm1   diode spad tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 mult=1
xm2   stage1 vthr tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 mult=1

* mirror load
xm3   diode diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1
xm4   stage1 diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1

* ============================================================
* Gain stage
* ============================================================
* 1.5x the mirror density, so its current matches xm6 at balance
xm5   stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 mult=1
xm6   stage2 bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 mult=1

* ============================================================
* Output buffer
* ============================================================
* three inverters, fan-out of two, last one sized for 40 fF
xi1n  buffer1 stage2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
xi1p  buffer1 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1
xi2n  buffer2 buffer1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1
xi2p  buffer2 buffer1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 mult=1
xi3n  pulse buffer2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 mult=1
xi3p  pulse buffer2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 mult=1

.ends receiver
