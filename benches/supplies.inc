* ----------------------------------------------------------------------------
* supplies.inc   supplies, references and the analog top for decks
* ----------------------------------------------------------------------------
* Each deck includes the cells first, drives spad_source itself, and drives
* arm, rst, az and fire from the sequencer or its own sources.

* ----------------------------------------------------------------------------
* Supplies and references through their source impedances
* ----------------------------------------------------------------------------

vdd     vdd         0 {vdd}
vvref   vref_source 0 {vref}
rvref   vref_source vref  500
vvthr   vthr_source 0 {vthr}
rvthr   vthr_source vthr  5k
rspad   spad_source spad  1k

* ----------------------------------------------------------------------------
* Analog top
* ----------------------------------------------------------------------------

xdut vdd 0 spad vthr vref arm rst az fire state1 state0 ready decision decided
+ ticora

* sequencer input pins and routing
cload_state1   state1   0 5f
cload_state0   state0   0 5f
cload_ready    ready    0 5f
cload_decision decision 0 5f
cload_decided  decided  0 5f
