* extracted core, cut down, with hand-summed plate capacitances
.subckt bridge vdd vss p n top
C1 p vss 100f
.ends bridge
.subckt core vdd vss pulse
+ p n top
X0 vdd pulse a vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X101 p n sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X102 n p sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X103 n vss sky130_fd_pr__cap_mim_m3_1 l=8 w=8
Cw0 n p 2.0e-14
Cw1 p vss 1.0e-14
Cw2 vdd p 2.5f
Cw3 p top 1.0e-15
Cw4 top n
+ 2.0e-15
Cw5 n vss 5.0e-14
Cw6 top vss 8.0e-15
Cw7 a vss 3.0e-15
.ends core
.subckt core_after p n
Cw0 p vss 1.0e-12
.ends core_after
