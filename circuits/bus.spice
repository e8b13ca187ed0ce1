* Readout bus line

* One line of the bus: 2 mm of metal3 with the taps of the 62 other columns
* and the next stage's input lumped at its two ends, 5 pF in all.
.subckt busline near far vss
xnear near vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
rwire near far sky130_fd_pr__res_generic_m3 w=1 l=2000
xfar far vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
.ends busline
