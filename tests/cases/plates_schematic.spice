* core as a schematic, with no units of its own
.subckt core vdd vss pulse p n top
xcapacitor p n capacitor
.ends core
