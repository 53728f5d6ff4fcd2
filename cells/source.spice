* ------------------------------------------------------------
* source.spice   cascoded PMOS integration current source
* ------------------------------------------------------------
* The reference side is a wide-swing mirror input (gate on the cascode
* drain), so pbias must be pulled down by the bias block's sink. Left
* unloaded, pbias is not defined.
.subckt source vdd pbias pcas top

* reference side, interdigitated with the output units
xm1a  reference pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 mult=1
xm1b  reference pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 mult=1
xm1c  reference pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 mult=1
xm1d  reference pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 mult=1
xm2   pbias pcas reference vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 mult=1

* output side, long units in weak inversion for a low Vdsat
xm3a  drive pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 mult=1
xm3b  drive pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 mult=1
xm3c  drive pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 mult=1
xm3d  drive pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 mult=1

* cascode, short and narrow to keep the top drain small
xm4   top pcas drive vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 mult=1

.ends source
