* Bank vcm buffer

* Tie sense to vcm at the bank. It is a pin of its own so that a bench can
* cut the loop at the input gate.
.subckt vcmbuf vcmref sense vcm vbp vdd vss

* tail from the shared pfet bias
xmt tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=1 ad=1.86 as=1.86 pd=7.56 ps=7.56
* about 8 uA

* input pair, bodies on the tail
* With the bodies on vdd a supply step moved both thresholds, and the tail
* node coupled the step through the input gate onto the held reference (49 uV
* on vcm for 10 mV). On their own well the pair rejects the supply by 66 dB.
xma a vcmref tail tail sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=10.58 ps=10.58
xmb b sense tail tail sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=10.58 ps=10.58
* small drains and gates, because the capacitance on a and b sets the second pole

* loads with resistive common-mode sensing
* The resistors set the gain to each output gate and hold the two load gates
* at the mean of a and b, which fixes the output quiescent current as a ratio
* of the load current.
xm3 a g vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
xm4 b g vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
xra a g vss sky130_fd_pr__res_high_po_0p35 l=1150
xrb b g vss sky130_fd_pr__res_high_po_0p35 l=1150
* About 1 Mohm each. Longer resistors lower the output impedance but their own
* capacitance then takes the phase margin of the bare loop below 60 degrees.

* sink
xmn vcm a vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 ad=1.86 as=1.86 pd=7.56 ps=7.56
* the narrowest that still sinks 150 uA at ss and 85 C, because its gate is on a

* source, through a pfet mirror
xmx p b vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2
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

* about 100 pF more, MIM drawn over the pfets above
xcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56

.ends vcmbuf
