* ----------------------------------------------------------------------------
* state_changes.inc   crossings of the state lines at vdd/2
* ----------------------------------------------------------------------------
* Each state line is squared at vdd/2 to a 1 V step and smoothed over
* 0.25 ns, and the charge moved in the smoothing capacitor counts the
* crossings, so v(change) integrates to one for each. A step taken within
* one time step is too sharp for ddt() of a behavioural source, which
* misread single changes as 0.5 to 1.8. A runt narrower than about 0.3 ns
* counts as less than two.

bstep1   step1   0 v=0.5*(1 + tanh((v(state1) - {vdd/2})*100))
bstep0   step0   0 v=0.5*(1 + tanh((v(state0) - {vdd/2})*100))
rsmooth1 step1   smooth1 250
rsmooth0 step0   smooth0 250
csmooth1 smooth1 sense1  1p
csmooth0 smooth0 sense0  1p
vsense1  sense1  0       0
vsense0  sense0  0       0
bchange  change  0 v=(abs(i(vsense1)) + abs(i(vsense0)))*1e12
