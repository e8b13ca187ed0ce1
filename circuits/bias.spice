* Bias generator

.subckt bias iref vbn_ctia vbn_col vbp vcmref vdd vss

* reference diode
xm1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=11.6 as=11.6 pd=41.16 ps=41.16
* five units of the column source, so 10 uA here gives 2 uA in each column
xm2 iref iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=11.6 as=11.6 pd=41.16 ps=41.16
xm3 iref iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=11.6 as=11.6 pd=41.16 ps=41.16
xm4 iref iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=11.6 as=11.6 pd=41.16 ps=41.16
xm5 iref iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=11.6 as=11.6 pd=41.16 ps=41.16

* column source gate, filtered
xr1 iref vbn_col vss sky130_fd_pr__res_high_po w=0.35 l=50
* about 46 kohm, carries no current
xm6 vss vbn_col vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=11.6 as=11.6 pd=41.16 ps=41.16
* MOS decoupling, a few pF

* pfet reference
xm7 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=100 l=4 ad=58 as=58 pd=201.16 ps=201.16
* same density as the reference diode, 10 uA
xm8 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=2.32 as=2.32 pd=9.16 ps=9.16
* the shared vbp diode: W = 4, L = 1, 10 uA
xm9 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=11.6 as=11.6 pd=41.16 ps=41.16
* 3 pF to vdd, against the kick of the column tails that wake on vbp

* CTIA tail gate
xm10 vbn_ctia vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=1 ad=0.44 as=0.44 pd=2.66 ps=2.66
* about 2.4 uA from vbp
xm11 vbn_ctia vbn_ctia vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=18.56 as=18.56 pd=65.16 ps=65.16
* eight CTIA tails wide, so each tail gets 300 nA
xm12 vss vbn_ctia vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=5.8 as=5.8 pd=21.16 ps=21.16
* MOS decoupling

* vcm reference, a divider from the supply, filtered by 9 pF
* A ratio of two poly resistors holds 0.25 V within the supply's 5 % at every
* corner, where a current into one resistor moved it from 0.18 to 0.33 V with
* the sheet resistance. About 1 uA.
xr3 vdd vcmref vss sky130_fd_pr__res_high_po_0p35 l=1550
xr2 vcmref vss vss sky130_fd_pr__res_high_po_0p35 l=250
xc1 vcmref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2 vcmref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc3 vcmref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc4 vcmref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc5 vcmref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends bias
