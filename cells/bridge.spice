* ----------------------------------------------------------------------------
* bridge.spice   phase counter, switch bridge, reset and ready delay
* ----------------------------------------------------------------------------
* The counter is a three-flop thermometer (000, 100, 110, 111) in kit flops
* clocked by pulse, decoded to the Gray state. The start and end of each
* interval pass through the same cell types with the same loads in both
* intervals, so their delays cancel in the difference.

* ----------------------------------------------------------------------------
* Ready delay section
* ----------------------------------------------------------------------------
* The resistor and capacitor copy the comparator preamp load in kind
* (res_high_po into cap_mim_m3_1), not in size, so the delay follows the
* resistor's and capacitor's corners but not the preamp's own settling.
* The driver is wide so that the kit resistor sets the time constant.

.subckt bridge_section in out vdd vss
xn drive in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1
xp drive in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1
* preamp load copy
xr drive out vss sky130_fd_pr__res_high_po w=0.69 l=20
xc out vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends bridge_section

* ----------------------------------------------------------------------------
* Bridge
* ----------------------------------------------------------------------------
* Kit cells are all of drive 1, since each drives a few gates nearby.

.subckt bridge vdd vss pulse arm rst vref top p n state1 state0 ready

* clear and plate reset
* three RESET_B pins
xclear    rst arm            vss vss vdd vdd clear_b   sky130_fd_sc_hd__nor2b_1
* two 2 um reset gates
xreset    rst                vss vss vdd vdd reset     sky130_fd_sc_hd__buf_1

* thermometer counter, saturates at 111
* one D pin and two gates each
xflop1    pulse vdd clear_b  vss vss vdd vdd q1        sky130_fd_sc_hd__dfrtp_1
xflop2    pulse q1  clear_b  vss vss vdd vdd q2        sky130_fd_sc_hd__dfrtp_1
xflop3    pulse q2  clear_b  vss vss vdd vdd q3        sky130_fd_sc_hd__dfrtp_1

* ----------------------------------------------------------------------------
* Phase delays
* ----------------------------------------------------------------------------
* Tap 1 closes dump after the prompt opening of S1 or S3, tap 2 opens it to
* start an interval, and tap 3 closes S1, S3 and S4 once dump has opened.
* The third phase ends the second interval and needs tap 1 alone.

* 0.1 to 0.3 ns over corners, keeps dump shut until S1 or S3 is open
xdelay1a  q1                 vss vss vdd vdd t1_1      sky130_fd_sc_hd__dlygate4sd1_1
xdelay2a  q2                 vss vss vdd vdd t2_1      sky130_fd_sc_hd__dlygate4sd1_1
xdelay3a  q3                 vss vss vdd vdd t3_1      sky130_fd_sc_hd__dlygate4sd1_1

* 0.4 to 1 ns over corners, the parking gap and dump opening ahead of S1 and S3
xdelay1b  t1_1               vss vss vdd vdd t1_2      sky130_fd_sc_hd__dlygate4sd3_1
xdelay1c  t1_2               vss vss vdd vdd t1_3      sky130_fd_sc_hd__dlygate4sd3_1
xdelay2b  t2_1               vss vss vdd vdd t2_2      sky130_fd_sc_hd__dlygate4sd3_1
xdelay2c  t2_2               vss vss vdd vdd t2_3      sky130_fd_sc_hd__dlygate4sd3_1

* load balance of the first phase against the second
* as the S1 driver on q2, and the dump window and S2 driver on t2_1
xbalance1 q1 vss             vss vss vdd vdd balance1  sky130_fd_sc_hd__nand2b_1
xbalance2 t1_1 vss           vss vss vdd vdd balance2  sky130_fd_sc_hd__nand2b_1
xbalance3 t1_1               vss vss vdd vdd balance3  sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Switch drivers
* ----------------------------------------------------------------------------
* An interval starts when dump opens from tap 2 of its phase and ends when
* S1 or S3 opens from the next flop's output through the same gates. Each
* driver carries one switch gate.

* S1, first interval
xs1_off   q2 t1_3            vss vss vdd vdd s1_off    sky130_fd_sc_hd__nand2b_1
xs1_on    s1_off             vss vss vdd vdd s1_on     sky130_fd_sc_hd__inv_1

* S3, second interval
xs3_off   q3 t2_3            vss vss vdd vdd s3_off    sky130_fd_sc_hd__nand2b_1
xs3_on    s3_off             vss vss vdd vdd s3_on     sky130_fd_sc_hd__inv_1

* dump, open during either interval
xwindow1  t2_1 t1_2          vss vss vdd vdd window1_b sky130_fd_sc_hd__nand2b_1
xwindow3  t3_1 t2_2          vss vss vdd vdd window3_b sky130_fd_sc_hd__nand2b_1
xdump_off window1_b window3_b vss vss vdd vdd dump_off sky130_fd_sc_hd__nand2_1
xdump_on  dump_off           vss vss vdd vdd dump_on   sky130_fd_sc_hd__inv_1

* S2 opens at tap 1 of the swap, S4 closes at tap 3
xs2_on    t2_1               vss vss vdd vdd s2_on     sky130_fd_sc_hd__inv_1
xs2_off   s2_on              vss vss vdd vdd s2_off    sky130_fd_sc_hd__inv_1
xs4_off   t2_3               vss vss vdd vdd s4_off    sky130_fd_sc_hd__inv_1
xs4_on    s4_off             vss vss vdd vdd s4_on     sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------
* LVT transmission gates with equal widths, so the two halves inject
* charge of opposite sign. The amounts differ with the gate lengths and
* the plate voltage, so they cancel in sign only. Regular-threshold gates
* have a dead band near 0.8 V at ss, 1.62 V, -40 C.

* S1 top-P and S3 top-N carry under 1 uA
xs1n     top  s1_on     p     vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
xs1p     top  s1_off    p     vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
xs3n     top  s3_on     n     vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
xs3p     top  s3_off    n     vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1

* S2 N-vref and S4 P-vref settle the plate parasitics
xs2n     n    s2_on     vref  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
xs2p     n    s2_off    vref  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
xs4n     p    s4_on     vref  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
xs4p     p    s4_off    vref  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1

* dump top-vref parks Ctop
xdumpn   top  dump_on   vref  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
xdumpp   top  dump_off  vref  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1

* plate reset, LVT NMOS alone since the PMOS is at threshold at ss, -40 C
xresetp  p    reset     vref  vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1
xresetn  n    reset     vref  vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1

* ----------------------------------------------------------------------------
* State and ready outputs
* ----------------------------------------------------------------------------

* Gray state: state1 = t2, state0 = t1 and not t3
* one cell type on both lines, 5 fF of sequencer input each
xstate1   vss t2_1           vss vss vdd vdd state1    sky130_fd_sc_hd__and2b_1
xstate0   t3_1 t1_1          vss vss vdd vdd state0    sky130_fd_sc_hd__and2b_1

* hold delayed by three preamp load copies
* The buffer loads q3 as the D pin of the next flop loads q2.
xhold     q3                 vss vss vdd vdd hold      sky130_fd_sc_hd__buf_1
xsection1 hold     delayed1  vdd vss bridge_section
xsection2 delayed1 delayed2  vdd vss bridge_section
xsection3 delayed2 delayed3  vdd vss bridge_section
* ready falls with t3_1 when arm clears the counter
xready    delayed3 t3_1      vss vss vdd vdd ready     sky130_fd_sc_hd__and2b_1

.ends bridge
