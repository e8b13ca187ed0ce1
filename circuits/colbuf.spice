* ascolgate column buffer pair

.subckt colbuf inr ins outr outs vcm busr buss pre pre_b osel osel_b vbp vdd vss

* switched tail branch
xmref tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
* same W and L as the vbp diode in bias, so 10 uA
xmwake nbias pre_b tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=1.2 as=1.2 pd=5.2 ps=5.2
* wide and short, so it adds no drop to the 10 uA branch
xmndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* short mirror, charges in a few ns at wake
xmncopy pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* 1:1, 10 uA into the pfet diode
xmpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2
* wide, so the tails keep a low saturation voltage at ss and -20 C

* gate every bias line while pre is low
xmnoff nbias pre_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2
xmpoff pbias pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2

* reset buffer: tail and input pair
xmtailr comr pbias vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
* 6:1 from the pfet diode, 60 uA, for input gm against noise and for slew into the larger Cc
xm1r dr inr comr comr sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
* 40 um2 for offset, body on its own well at the tail node to avoid body effect at 1.71 V
xm2r xr vcm comr comr sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
* The inputs stay at 40 um, because at 80 um their gate charge shifts every held
* level at wake by about 0.13 V.

* reset buffer: mirror load and pull-up control
xm3r dr dr vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 32 um2 against 1/f noise and offset. W/L stays at 2, because a narrower load
* raises dr until the input pair leaves saturation at ff and 85 C.
xm4r xr dr vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm5r yr dr vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* copies the diode side current (30 uA) into the pull-up control
xmyr yr yr vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
* one gate-source drop from vdd sets the pull-up gate

* reset buffer: push-pull output
xmpr outr yr vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
* 5:1 from the control diode. A larger ratio multiplies the control branch's
* noise onto the output above the loop bandwidth.
xmnr outr xr vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=12 as=12 pd=41.2 ps=41.2
* driven straight from the first stage, one gate-source drop from vss

* reset buffer: Miller compensation
xrzr xr zr vss sky130_fd_pr__res_high_po_0p35 l=0.7
* about 1.7 kohm, above 1/gm of the output nfet, moves the zero into the left half-plane
xccr zr outr sky130_fd_pr__cap_mim_m3_1 w=35 l=35
* 2.45 pF, which sets the integrated noise. 3.5 pF misses settling at ss and 85 C.

* reset buffer: gating, every output gate to its rail
xmsr comr pre_b vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2
* holds the tail node at vcm, where both input devices are off
xmdr dr pre_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2
xmxr xr pre_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2
xmgr yr pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2

* reset buffer: output switch
* A transmission gate, because an nfet alone barely conducts at 0.85 V at ss and -20 C.
* The nfet is kept narrow and the pfet wide, so the charge that the falling osel edge
* leaves on the bus at the sample instant is small and partly cancelled.
xmonr outr osel busr vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmopr outr osel_b busr vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=9.6 as=9.6 pd=33.2 ps=33.2

* signal buffer: tail and input pair
xmtails coms pbias vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xm1s ds ins coms coms sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm2s xs vcm coms coms sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6

* signal buffer: mirror load and pull-up control
xm3s ds ds vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4s xs ds vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm5s ys ds vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmys ys ys vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2

* signal buffer: push-pull output
xmps outs ys vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
xmns outs xs vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=12 as=12 pd=41.2 ps=41.2

* signal buffer: Miller compensation
xrzs xs zs vss sky130_fd_pr__res_high_po_0p35 l=0.7
xccs zs outs sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* signal buffer: gating
xmss coms pre_b vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2
xmds ds pre_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2
xmxs xs pre_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2
xmgs ys pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2

* signal buffer: output switch
xmons outs osel buss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmops outs osel_b buss vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=9.6 as=9.6 pd=33.2 ps=33.2

.ends colbuf
