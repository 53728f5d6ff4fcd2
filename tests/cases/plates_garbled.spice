* extracted core with a capacitor value that is not a number
.subckt core p n top
X101 p n sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
Cw0 p vss 1.0e-1x4
.ends core
