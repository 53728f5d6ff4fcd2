* extracted core, cut down, with hand-summed wiring of the comparator nets
.subckt comparator_latch outp latchp
C1 latchp vss 100f
.ends comparator_latch
.subckt core vdd vss p n
Cw1 vss xcomparator_outp 8.0e-15
Cw2 vdd xcomparator_outp 1.0e-15
Cw3 xcomparator_outn xcomparator_outp 3.0e-15
Cw4 xcomparator_outp xcomparator_xlatch_latchp
+ 2.0f
Cw5 vss xcomparator_outn 6.0e-15
Cw6 xcomparator_xlatch_latchp vss 4.0e-15
Cw7 p n 5.0e-15
.ends core
