* two blocks and a wire load on one supply
.subckt pair vdd vss in out
xfirst vdd vss in middle
+ stage
xsecond vdd vss middle out stage
cwire middle vss 5f
.ends pair

.subckt stage vdd vss a y
r1 vdd y 10k
.ends stage
