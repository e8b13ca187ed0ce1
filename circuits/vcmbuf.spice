* Bank vcm buffer

* Tie sense to vcm at the bank. It is a pin of its own so that a bench can
* cut the loop at the input gate.
.subckt vcmbuf vcmref sense vcm vbp vdd vss

* tail from the shared pfet bias
xmt tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=1 ad=2.78 as=2.78 pd=10.76 ps=10.76

* input pair
xma a vcmref tail vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=23.2 as=23.2 pd=81.16 ps=81.16
xmb b sense tail vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=23.2 as=23.2 pd=81.16 ps=81.16

* loads with resistive common-mode sensing
* The resistors set a gain of about 20 to each output gate and hold the two
* load gates at the mean of a and b, which fixes the output quiescent current
* as a ratio of the load current.
xm3 a g vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=3.48 as=3.48 pd=13.16 ps=13.16
xm4 b g vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=3.48 as=3.48 pd=13.16 ps=13.16
xra a g vss sky130_fd_pr__res_high_po_0p35 l=750
xrb b g vss sky130_fd_pr__res_high_po_0p35 l=750

* sink
xmn vcm a vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=4.64 as=4.64 pd=17.16 ps=17.16

* source, through a pfet mirror
xmx p b vss vss sky130_fd_pr__nfet_01v8 w=0.62 l=0.5 ad=0.36 as=0.36 pd=2.4 ps=2.4
xmd p p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=1.16 as=1.16 pd=5.16 ps=5.16
xmp vcm p vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=0.5 ad=15.08 as=15.08 pd=54.16 ps=54.16

* decoupling, about 340 pF
* Pfets with gate on vcm and well on vss work in accumulation at 0.25 V, at
* three times the density of MIM. This load alone keeps the loop stable when
* no bank hangs on vcm.
xc1 vss vcm vss vss sky130_fd_pr__pfet_01v8 w=100 l=20 ad=58 as=58 pd=201.16 ps=201.16
xc2 vss vcm vss vss sky130_fd_pr__pfet_01v8 w=100 l=20 ad=58 as=58 pd=201.16 ps=201.16
xc3 vss vcm vss vss sky130_fd_pr__pfet_01v8 w=100 l=20 ad=58 as=58 pd=201.16 ps=201.16
xc4 vss vcm vss vss sky130_fd_pr__pfet_01v8 w=100 l=20 ad=58 as=58 pd=201.16 ps=201.16
xc5 vss vcm vss vss sky130_fd_pr__pfet_01v8 w=100 l=20 ad=58 as=58 pd=201.16 ps=201.16
xc6 vss vcm vss vss sky130_fd_pr__pfet_01v8 w=100 l=20 ad=58 as=58 pd=201.16 ps=201.16
xc7 vss vcm vss vss sky130_fd_pr__pfet_01v8 w=100 l=20 ad=58 as=58 pd=201.16 ps=201.16
xc8 vss vcm vss vss sky130_fd_pr__pfet_01v8 w=100 l=20 ad=58 as=58 pd=201.16 ps=201.16
xc9 vss vcm vss vss sky130_fd_pr__pfet_01v8 w=100 l=20 ad=58 as=58 pd=201.16 ps=201.16
xc10 vss vcm vss vss sky130_fd_pr__pfet_01v8 w=100 l=20 ad=58 as=58 pd=201.16 ps=201.16
xc11 vss vcm vss vss sky130_fd_pr__pfet_01v8 w=100 l=20 ad=58 as=58 pd=201.16 ps=201.16
xc12 vss vcm vss vss sky130_fd_pr__pfet_01v8 w=100 l=20 ad=58 as=58 pd=201.16 ps=201.16
xc13 vss vcm vss vss sky130_fd_pr__pfet_01v8 w=100 l=20 ad=58 as=58 pd=201.16 ps=201.16
xc14 vss vcm vss vss sky130_fd_pr__pfet_01v8 w=100 l=20 ad=58 as=58 pd=201.16 ps=201.16
xc15 vss vcm vss vss sky130_fd_pr__pfet_01v8 w=100 l=20 ad=58 as=58 pd=201.16 ps=201.16
xc16 vss vcm vss vss sky130_fd_pr__pfet_01v8 w=100 l=20 ad=58 as=58 pd=201.16 ps=201.16
xc17 vss vcm vss vss sky130_fd_pr__pfet_01v8 w=100 l=20 ad=58 as=58 pd=201.16 ps=201.16
xc18 vss vcm vss vss sky130_fd_pr__pfet_01v8 w=100 l=20 ad=58 as=58 pd=201.16 ps=201.16
xc19 vss vcm vss vss sky130_fd_pr__pfet_01v8 w=100 l=20 ad=58 as=58 pd=201.16 ps=201.16
xc20 vss vcm vss vss sky130_fd_pr__pfet_01v8 w=100 l=20 ad=58 as=58 pd=201.16 ps=201.16
xc21 vss vcm vss vss sky130_fd_pr__pfet_01v8 w=100 l=20 ad=58 as=58 pd=201.16 ps=201.16
xc22 vss vcm vss vss sky130_fd_pr__pfet_01v8 w=100 l=20 ad=58 as=58 pd=201.16 ps=201.16
xc23 vss vcm vss vss sky130_fd_pr__pfet_01v8 w=100 l=20 ad=58 as=58 pd=201.16 ps=201.16
xc24 vss vcm vss vss sky130_fd_pr__pfet_01v8 w=100 l=20 ad=58 as=58 pd=201.16 ps=201.16
xc25 vss vcm vss vss sky130_fd_pr__pfet_01v8 w=100 l=20 ad=58 as=58 pd=201.16 ps=201.16
xc26 vss vcm vss vss sky130_fd_pr__pfet_01v8 w=100 l=20 ad=58 as=58 pd=201.16 ps=201.16

.ends vcmbuf
