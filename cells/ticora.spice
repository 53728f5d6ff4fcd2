* ----------------------------------------------------------------------------
* ticora.spice   analog top: receiver, bias and core
* ----------------------------------------------------------------------------

.subckt ticora vdd vss spad vthr vref arm rst az fire
+ state1 state0 ready decision decided

xreceiver vdd vss spad vthr pulse                            receiver
xbias     vdd vss pbias pcas                                 bias
xcore     vdd vss pulse arm rst az fire vref pbias pcas
+         state1 state0 ready decision decided p n top       core

* estimated wire loads
cwire_pulse pulse vss 20f
cwire_pbias pbias vss 10f
cwire_pcas  pcas  vss 10f

.ends ticora
