* state change count on known waveforms: 1, 2, 0, 2 and 1 crossings in five 20 ns windows
.param vdd=1.8
.include $ROOT/benches/state_changes.inc

* state1 rises at 25 ns; state0 rises at 5 ns, falls at 28 ns, runs a 1 ns
* runt from 65 ns and rises at 90 ns
vstate1 state1 0 pwl(0 0 25n 0 25.05n 1.8)
vstate0 state0 0 pwl(0 0 5n 0 5.05n 1.8 28n 1.8 28.05n 0 65n 0 65.05n 1.8
+ 66n 1.8 66.05n 0 90n 0 90.05n 1.8)

.tran 0.2n 100n
.meas tran window1 integ v(change) from=0n  to=20n
.meas tran window2 integ v(change) from=20n to=40n
.meas tran window3 integ v(change) from=40n to=60n
.meas tran window4 integ v(change) from=60n to=80n
.meas tran window5 integ v(change) from=80n to=100n
.end
