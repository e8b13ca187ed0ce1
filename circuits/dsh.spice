* ascolgate double sample and hold

.subckt dsh col shr shr_b shr_e shs shs_b shs_e vcm clamp outr inr outs ins vdd vss

* reset branch: sampling resistor and switch
xrr col ar vss sky130_fd_pr__res_high_po_0p35 l=510
* About 570 kohm, so tau is 1.0 us at typical and 0.8 us at low res and cap.
* The left plate carries little more than the hold capacitor, because the
* gated buffer's Miller capacitor floats with it while the pair is off.
xmtnr ar shr outr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmtpr ar shr_b outr vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=1.2 as=1.2 pd=5.2 ps=5.2
* small gate, because the resistor sets tau and the vcm switch opens first

* reset branch: hold capacitor and vcm switch
xcr1 inr outr sky130_fd_pr__cap_mim_m3_1 w=13.5 l=24.4
xcr2 inr outr sky130_fd_pr__cap_mim_m3_1 w=13.5 l=24.4
xcr3 inr outr sky130_fd_pr__cap_mim_m3_1 w=13.5 l=24.4
* 2 pF in three units 13.5 um wide, which tile at the 15 um pitch, top plate
* on the op-amp input, which is the sensitive node
xmvr inr shr_e vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2
* minimum size, least junction on the inverting input

* reset branch: anti-eclipse clamp
* A comparator enabled by shr turns on a sink when the left plate rises about
* 0.2 V above vcm. Tie clamp to vbp, which sets its 1 uA tail.
xmct ctail clamp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2
* a tenth of the 4/1 vbp diode
xmce csrc shr_b ctail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2
xmc1 cdiode outr csrc vdd sky130_fd_pr__pfet_01v8 w=4.5 l=4 ad=1.3 as=1.3 pd=9.6 ps=9.6
* Ten times wider than the vcm side, so the threshold sits near 0.39 V at ss and
* -20 C and 0.48 V at ff and 85 C, above the column's reset level at each.
xmc2 cgate vcm csrc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.25 as=0.25 pd=2 ps=2
xmc3 cdiode cdiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.25 as=0.25 pd=2 ps=2
xmc4 cgate cdiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.25 as=0.25 pd=2 ps=2
xmcs outr cgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* sinks the 0.8 to 1.6 uA that a saturated column drives through the resistor
xccl cgate outr sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* Miller capacitor, keeps the clamp loop from ringing
xmcr cgate shr_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2

* reset branch: clamp tied off
* A clamp pin at vdd cuts the tail, but the comparator still decides on its
* leakage, and at ff and -20 C it lifts the sink gate to about 0.6 V. The pin's
* level is therefore sensed, and a pin at vdd holds the sink gate at vss.
xmsp sense clamp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2
* the tail's size, holds sense high while the pin is on vbp
xmsn1 sense clamp stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.25 as=0.25 pd=2 ps=2
xmsn2 stack clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.25 as=0.25 pd=2 ps=2
* Two at l = 10, because the ss models give a negative pclm at l = 20. On vbp
* they draw 5 nA at typical and 0.11 uA at ff and 85 C.
xmip off sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2
xmin off sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2
xmcl cgate off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2

* signal branch: sampling resistor and switch
xrs col as vss sky130_fd_pr__res_high_po_0p35 l=510
xmtns as shs outs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmtps as shs_b outs vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=1.2 as=1.2 pd=5.2 ps=5.2

* signal branch: hold capacitor and vcm switch
xcs1 ins outs sky130_fd_pr__cap_mim_m3_1 w=13.5 l=24.4
xcs2 ins outs sky130_fd_pr__cap_mim_m3_1 w=13.5 l=24.4
xcs3 ins outs sky130_fd_pr__cap_mim_m3_1 w=13.5 l=24.4
xmvs ins shs_e vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2

.ends dsh
