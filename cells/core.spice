* ----------------------------------------------------------------------------
* core.spice   drawn core: source, bridge, capacitor, comparator
* ----------------------------------------------------------------------------
* The leaf cells are included by each deck, so that a drawn cell's
* extracted netlist can stand in for its schematic. The plates and top are
* ports, so that benches can reach them on the extracted core.

.subckt core vdd vss pulse arm rst az fire vref pbias pcas
+ state1 state0 ready decision decided p n top

xsource     vdd pbias pcas top                              source
xbridge     vdd vss pulse arm rst vref top p n state1 state0 ready bridge
xcapacitor  p n                                             capacitor
xcomparator vdd vss p n az fire decision decided            comparator
.ends core
