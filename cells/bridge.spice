* ----------------------------------------------------------------------------
* bridge.spice   phase counter, switch bridge, reset and ready delay
* ----------------------------------------------------------------------------
* The counter is a three-flop thermometer (000, 100, 110, 111) decoded to the
* Gray state. Every pulse-driven transition is then the rising edge of an
* identical flop and delay chain, which matches the three switch paths.

* ----------------------------------------------------------------------------
* Logic cells
* ----------------------------------------------------------------------------

.subckt bridge_inv in out vdd vss
* minimum, 2:1 for equal edges
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 mult=1
.ends bridge_inv

.subckt bridge_slow in out vdd vss
* long channel sets the break-before-make step
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 mult=1
.ends bridge_slow

.subckt bridge_nand2 a b out vdd vss
* stacked NMOS doubled
xna out a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 mult=1
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 mult=1
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 mult=1
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 mult=1
.ends bridge_nand2

.subckt bridge_nand3 a b c out vdd vss
* stacked NMOS tripled
xna out a mid1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 mult=1
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 mult=1
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 mult=1
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 mult=1
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 mult=1
xpc out c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 mult=1
.ends bridge_nand3

.subckt bridge_nor2 a b out vdd vss
* stacked PMOS doubled
xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 mult=1
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 mult=1
.ends bridge_nor2

.subckt bridge_pass a b on off vdd vss
* minimum, flop internal
xn a on b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
xp a off b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1
.ends bridge_pass

* ----------------------------------------------------------------------------
* Flop with asynchronous clear
* ----------------------------------------------------------------------------
* Static master-slave on the rising clock. The clear drives the master NAND
* and the slave NOR, so it holds q low in either clock phase.

.subckt bridge_flop d clk clkb clear clear_b q vdd vss

* master, open while clk is low
xmaster_in   d     a     clkb  clk    vdd vss bridge_pass
xmaster      a     clear_b  b         vdd vss bridge_nand2
xmaster_fb   b     a_fb               vdd vss bridge_inv
xmaster_hold a_fb  a     clk   clkb   vdd vss bridge_pass

* slave, open while clk is high
xslave_in    b     c     clk   clkb   vdd vss bridge_pass
xslave       c     clear  dq          vdd vss bridge_nor2
xslave_fb    dq    c_fb               vdd vss bridge_inv
xslave_hold  c_fb  c     clkb  clk    vdd vss bridge_pass

* output
xout1        dq    q_b                vdd vss bridge_inv
xout2        q_b   q                  vdd vss bridge_inv

.ends bridge_flop

* ----------------------------------------------------------------------------
* Delay chain
* ----------------------------------------------------------------------------
* Odd taps are inverted.

.subckt bridge_chain in tap1 tap2 tap3 tap4 tap5 tap6 vdd vss
xstage1 in   tap1 vdd vss bridge_slow
xstage2 tap1 tap2 vdd vss bridge_slow
xstage3 tap2 tap3 vdd vss bridge_slow
xstage4 tap3 tap4 vdd vss bridge_slow
xstage5 tap4 tap5 vdd vss bridge_slow
xstage6 tap5 tap6 vdd vss bridge_slow
.ends bridge_chain

* ----------------------------------------------------------------------------
* Ready delay section
* ----------------------------------------------------------------------------
* The resistor and capacitor copy the comparator preamp load, so the delay
* tracks its settling over corners. The driver is wide so that the kit
* resistor sets the time constant.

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

.subckt bridge vdd vss pulse arm rst vref top p n state1 state0 ready

* clock and clear
xclock1   pulse  clkb                 vdd vss bridge_inv
xclock2   clkb   clk                  vdd vss bridge_inv
xreset1   rst    rst_b                vdd vss bridge_inv
xreset2   rst_b  reset                vdd vss bridge_inv
xclear    arm    rst_b  clear         vdd vss bridge_nand2
xclear_b  clear  clear_b              vdd vss bridge_inv

* thermometer counter, saturates at 111
* clk and clkb overlap for one gate at both pulse edges, so each flop takes
* its data from tap 4 of the chain before it, midway between the edges of
* a 6 ns pulse. Tap 2 came within 1.4 ns of the rising edge at ss, and
* tap 6 reached the falling edge at ff.
xflop1 vdd    clk clkb clear clear_b t1 vdd vss bridge_flop
xflop2 t1_4   clk clkb clear clear_b t2 vdd vss bridge_flop
xflop3 t2_4   clk clkb clear clear_b t3 vdd vss bridge_flop

* prompt complements end the intervals
xt1b t1 t1b vdd vss bridge_inv
xt2b t2 t2b vdd vss bridge_inv
xt3b t3 t3b vdd vss bridge_inv

* delayed phases open and close the switches
xchain1 t1 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 vdd vss bridge_chain
xchain2 t2 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 vdd vss bridge_chain
xchain3 t3 t3_1 t3_2 t3_3 t3_4 t3_5 t3_6 vdd vss bridge_chain

* ----------------------------------------------------------------------------
* Switch drivers
* ----------------------------------------------------------------------------
* Each interval starts when dump opens at tap 4 and ends on the prompt
* complement, and the start and end paths are the same gates in the two
* intervals. Top is parked on dump from tap 1 to tap 4 of the swap.

* S1, first interval
xs1_off  t2b t1_2 t1_6 s1_off  vdd vss bridge_nand3
xs1_on   s1_off s1_on          vdd vss bridge_inv

* S3, second interval
xs3_off  t3b t2_2 t2_6 s3_off  vdd vss bridge_nand3
xs3_on   s3_off s3_on          vdd vss bridge_inv

* dump, open during either interval
xwindow1 t1_4 t2_1 window1_b   vdd vss bridge_nand2
xwindow3 t2_4 t3_1 window3_b   vdd vss bridge_nand2
xdump    window1_b window3_b dump_off vdd vss bridge_nand2
xdump_on dump_off dump_on      vdd vss bridge_inv

* S2 opens at tap 4 after N has settled, S4 closes at tap 6
xs2_on   t2_4 t2_6 s2_on       vdd vss bridge_nor2
xs2_off  s2_on s2_off          vdd vss bridge_inv
xs4_off  t2_4 t2_6 s4_off      vdd vss bridge_nand2
xs4_on   s4_off s4_on          vdd vss bridge_inv

* load balance of the first chain against the second
xbalance1 vdd  t1_1 balance1     vdd vss bridge_nand2
xbalance2 t1_4 vss  balance2     vdd vss bridge_nor2
xbalance3 t1_4 vss  balance3     vdd vss bridge_nand2

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------
* LVT transmission gates with equal widths, so the two halves inject
* opposite charge. Regular-threshold gates have a dead band near 0.8 V
* at ss, 1.62 V, -40 C.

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
xstate1a t2_6 state1_b         vdd vss bridge_inv
xstate1b state1_b state1       vdd vss bridge_inv
xstate0a t1_6 t3_5 state0_b    vdd vss bridge_nand2
xstate0b state0_b state0       vdd vss bridge_inv

* hold delayed by three preamp load copies
xsection1 t3_5     delayed1    vdd vss bridge_section
xsection2 delayed1 delayed2    vdd vss bridge_section
xsection3 delayed2 delayed3    vdd vss bridge_section
xready_b  delayed3 t3_2 ready_b vdd vss bridge_nand2
xready    ready_b ready        vdd vss bridge_inv

.ends bridge
