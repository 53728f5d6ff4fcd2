* ------------------------------------------------------------
* comparator.spice   auto-zeroed preamp and StrongARM latch
* ------------------------------------------------------------

.subckt comparator vdd vss p n az fire decision decided
xpreamp  vdd vss p n outp outn pbias common common       comparator_preamp
xlatch   vdd vss outp outn pbias az fire decision decided comparator_latch
.ends comparator

* ------------------------------------------------------------
* preamplifier
* ------------------------------------------------------------
* The sink gates (gate) and the resistor midpoint (common) are separate
* ports so that a testbench can open the common-mode loop between them.
* The comparator joins the two.

.subckt comparator_preamp vdd vss p n outp outn pbias common gate

* reference of (vdd - Vsg) over the resistor, which follows the supply
* (2.4 uA in an operating point at typical)
xmref    pbias  pbias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=8    l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58 nf=1 mult=1
xrref    pbias  vss    vss         sky130_fd_pr__res_high_po   w=0.35 l=340

* tail, 15 times the reference, so the preamp settles from a saturated
* decision within the auto-zero at ss
xmtail   tail   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=120  l=0.5  ad=34.8  as=34.8  pd=240.58 ps=240.58 nf=1 mult=1

* input pair, long enough for its output resistance at ff
* It adds 6.9 fF to p over a full ramp (2.0 fF at L=0.35), as the tail
* bootstraps much of the gate.
xminp    outp   p      tail   tail sky130_fd_pr__pfet_01v8_lvt w=6    l=0.6  ad=1.74  as=1.74  pd=12.58 ps=12.58 nf=1 mult=1
xminn    outn   n      tail   tail sky130_fd_pr__pfet_01v8_lvt w=6    l=0.6  ad=1.74  as=1.74  pd=12.58 ps=12.58 nf=1 mult=1

* loads
* The sinks carry the DC current and the resistors carry only the signal, so
* the resistor midpoint sets the output common mode. Long sinks and
* 0.35 Mohm a side give a gain of 13 or more at every corner.
xmloadp  outp   gate   vss    vss  sky130_fd_pr__nfet_01v8_lvt w=16   l=3    ad=4.64  as=4.64  pd=32.58 ps=32.58 nf=1 mult=1
xmloadn  outn   gate   vss    vss  sky130_fd_pr__nfet_01v8_lvt w=16   l=3    ad=4.64  as=4.64  pd=32.58 ps=32.58 nf=1 mult=1
xrloadp  outp   common vss         sky130_fd_pr__res_high_po   w=0.35 l=350
xrloadn  outn   common vss         sky130_fd_pr__res_high_po   w=0.35 l=350

* common-mode loop damping, 56 degrees or more in both latch states
xcommon  common vss                 sky130_fd_pr__cap_mim_m3_1  w=25   l=25

.ends comparator_preamp

* ------------------------------------------------------------
* offset storage and latch
* ------------------------------------------------------------

.subckt comparator_latch vdd vss outp outn pbias az fire decision decided

* latch input bias
* The long diode holds vbias near 0.8 V at every corner, which keeps
* the latch fast at ss and the auto-zero switches conducting at -40 C.
xmbias   vbias  pbias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  nf=1 mult=1
xmdiode  vbias  vbias  vss    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4    ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 mult=1

* coupling capacitors, top plate on the floating latch side
* small, since they load the preamp during the auto-zero
xccp     latchp outp                sky130_fd_pr__cap_mim_m3_1  w=4    l=4
xccn     latchn outn                sky130_fd_pr__cap_mim_m3_1  w=4    l=4

* az inverter
xmazp    azb    az     vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  nf=1 mult=1
xmazn    azb    az     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 mult=1

* auto-zero switches, minimum size for low injection
* LVT halves, because regular-threshold gates at vbias near 0.8 V barely
* conduct at ss, -40 C and left 0.2 V between the latch inputs after az.
xmswpn   latchp az     vbias  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 mult=1
xmswpp   latchp azb    vbias  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 mult=1
xmswnn   latchn az     vbias  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 mult=1
xmswnp   latchn azb    vbias  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42  ps=1.42  nf=1 mult=1

* clocked foot
xmfoot   foot   fire   vss    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  nf=1 mult=1

* input pair, area for offset against gate load
xmlatp   midp   latchp foot   vss  sky130_fd_pr__nfet_01v8_lvt w=3    l=0.6  ad=0.87  as=0.87  pd=6.58  ps=6.58  nf=1 mult=1
xmlatn   midn   latchn foot   vss  sky130_fd_pr__nfet_01v8_lvt w=3    l=0.6  ad=0.87  as=0.87  pd=6.58  ps=6.58  nf=1 mult=1

* cross-coupled inverters, minimum length for speed
xmcrnp   decp   decn   midp   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  nf=1 mult=1
xmcrnn   decn   decp   midn   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  nf=1 mult=1
xmcrpp   decp   decn   vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  nf=1 mult=1
xmcrpn   decn   decp   vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  nf=1 mult=1

* precharge
xmprp    decp   fire   vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  nf=1 mult=1
xmprn    decn   fire   vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  nf=1 mult=1
xmprmp   midp   fire   vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  nf=1 mult=1
xmprmn   midn   fire   vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  nf=1 mult=1

* one inverter on each latch output for equal loading
xsetp    setp   decp   vdd    vss  comparator_inv
xsetn    setn   decn   vdd    vss  comparator_inv

* SR latch, set when n is above p
xnorq    q      setn   qb     vdd  vss comparator_nor
xnorqb   qb     setp   q      vdd  vss comparator_nor
xbufdec  decision qb   vdd    vss  comparator_inv

* resolved flag
* The chain is two gates longer than the slower decision path, so decided
* never rises ahead of a falling decision.
xnoridle idle   setp   setn   vdd  vss comparator_nor
xdone1   done1  idle   vdd    vss  comparator_inv
xdone2   done2  done1  vdd    vss  comparator_inv
xdone3   done3  done2  vdd    vss  comparator_inv
xdone4   done4  done3  vdd    vss  comparator_inv
xdone5   decided done4 vdd    vss  comparator_inv

.ends comparator_latch

* ------------------------------------------------------------
* gates
* ------------------------------------------------------------

.subckt comparator_inv out in vdd vss
xmp      out    in     vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  nf=1 mult=1
xmn      out    in     vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  nf=1 mult=1
.ends comparator_inv

.subckt comparator_nor out a b vdd vss
xmpa     mid    a      vdd    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  nf=1 mult=1
xmpb     out    b      mid    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  nf=1 mult=1
xmna     out    a      vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  nf=1 mult=1
xmnb     out    b      vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  nf=1 mult=1
.ends comparator_nor
