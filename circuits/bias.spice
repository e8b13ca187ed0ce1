* Bias generator

.subckt bias iref refresh vbn_ctia vbn_col vbp vcmref vdd vss

* reference diode
xm1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=11.6 as=11.6 pd=41.16 ps=41.16
* one column source unit, so the 2 uA reference gives 2 uA in each column

* column source gate, filtered
xr1 iref vbn_col vss sky130_fd_pr__res_high_po w=0.35 l=50
* about 46 kohm, carries no current

* column source gate decoupling, a few pF in four units
xm3 vss vbn_col vss vss sky130_fd_pr__nfet_01v8 w=20 l=5 ad=11.6 as=11.6 pd=41.16 ps=41.16
xm4 vss vbn_col vss vss sky130_fd_pr__nfet_01v8 w=20 l=5 ad=11.6 as=11.6 pd=41.16 ps=41.16
xm5 vss vbn_col vss vss sky130_fd_pr__nfet_01v8 w=20 l=5 ad=11.6 as=11.6 pd=41.16 ps=41.16
xm6 vss vbn_col vss vss sky130_fd_pr__nfet_01v8 w=20 l=5 ad=11.6 as=11.6 pd=41.16 ps=41.16

* pfet reference, a stack of four 4/1 devices
* A 4/1 pfet copying vbp must carry 10 uA. The stack sets that density with
* 2.2 uA and tracks the single device within 0.5 % at every corner, where a
* diode of one narrow device drifted by 30 %.
xm7 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=21.7 l=4 ad=12.6 as=12.6 pd=43.6 ps=43.6
* 2.2 uA, trimmed for 10.0 uA in a 4/1 copy at typical
xm8 vbp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=2.32 as=2.32 pd=9.16 ps=9.16
xm8b vbp2 vbp vbp1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=2.32 as=2.32 pd=9.16 ps=9.16
xm8c vbp3 vbp vbp2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=2.32 as=2.32 pd=9.16 ps=9.16
xm8d vbp vbp vbp3 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=2.32 as=2.32 pd=9.16 ps=9.16

* vbp decoupling, 9 pF to vdd
* The stack is about three times the impedance of a single diode at 10 uA, so
* three times the capacitance keeps the kick of a waking tail as small and as short.
xm9 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=11.6 as=11.6 pd=41.16 ps=41.16
xm9b vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=11.6 as=11.6 pd=41.16 ps=41.16
xm9c vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=11.6 as=11.6 pd=41.16 ps=41.16

* CTIA tail gate, from a stack of eight 4/1 devices
* About 1.1 uA, which tracks vbp like the reference stack does
xm10 ctia1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=2.32 as=2.32 pd=9.16 ps=9.16
xm10b ctia2 vbp ctia1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=2.32 as=2.32 pd=9.16 ps=9.16
xm10c ctia3 vbp ctia2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=2.32 as=2.32 pd=9.16 ps=9.16
xm10d ctia4 vbp ctia3 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=2.32 as=2.32 pd=9.16 ps=9.16
xm10e ctia5 vbp ctia4 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=2.32 as=2.32 pd=9.16 ps=9.16
xm10f ctia6 vbp ctia5 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=2.32 as=2.32 pd=9.16 ps=9.16
xm10g ctia7 vbp ctia6 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=2.32 as=2.32 pd=9.16 ps=9.16
xm10h vbn_ctia vbp ctia7 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=2.32 as=2.32 pd=9.16 ps=9.16
xm11 vbn_ctia vbn_ctia vss vss sky130_fd_pr__nfet_01v8 w=11.7 l=4 ad=6.8 as=6.8 pd=24.56 ps=24.56
* 320 nA in each 4/4 CTIA tail at typical
xm12 vss vbn_ctia vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=5.8 as=5.8 pd=21.16 ps=21.16
* MOS decoupling

* vcm reference, a divider from the supply
* A ratio of two poly resistors holds 0.25 V within the supply's 5 % at every
* corner, where a current into one resistor moved it from 0.18 to 0.33 V with
* the sheet resistance. About 0.55 uA.
xr3 vdd divider vss sky130_fd_pr__res_high_po_0p35 l=3100
xr2 divider vss vss sky130_fd_pr__res_high_po_0p35 l=500

* Follow the divider while refresh is high, then hold it through the row.
* Drive refresh with the CTIA reset, so the reference is held from the release
* through both sample openings and the scan, and a supply step in that time
* cannot reach vcm. The switch's charge moves the held level by about 0.1 mV
* at the release, 3 us before the reset opening, so it is the same for both.
xm2 divider refresh vcmref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2
xc1 vcmref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2 vcmref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc3 vcmref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 5.4 pF, tracks in about 2 us

.ends bias
