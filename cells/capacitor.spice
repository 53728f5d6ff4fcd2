* ----------------------------------------------------------------------------
* capacitor.spice   4 pF integration capacitor, four MIM units
* ----------------------------------------------------------------------------
* Top plate (capm) is P, which keeps Cp small; the met3 bottom plate N
* carries the larger parasitic, which does not enter the gain error.

.subckt capacitor p n

* four 1.00 pF units, common centroid in layout
xunit1 p n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xunit2 p n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xunit3 p n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xunit4 p n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.ends capacitor
