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

* Miller switch gate and park, both high while the pair is off
* At gate-off the Miller switches open on the fast millgate, and the output
* pull-downs wait for the slower park, so xr falls only once its Miller path
* is open. pre_b alone cannot drive the Miller switches, because its edge
* then leads pre and the tail node falls before the counter-charge rises.
xmmillp millgate pre vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmmilln millgate pre vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmparkp park pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2
* long, for a rise about a nanosecond behind millgate
xmparkn park pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2

* reset buffer: tail and input pair
xmtailr comr pbias vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
* 6:1 from the pfet diode, 60 uA, which the line power budget allows for two
* awake pairs. A wider tail settles faster but breaks that budget.
xm1r dr inr comr comr sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
* Short and wide for gm: at ss and 85 C the threshold is near 0.96 V, and at
* 40/1 the loop settled with a 17 ns tail, 3.9 mV short on the extracted pair.
* 30 um2 holds the offset, and the gate keeps 0.75 of the charge of 40/1 at
* wake. Body on its own well at the tail node, against body effect at 1.71 V.
xm2r xr refr comr comr sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6

* reset buffer: local reference
* The non-inverting input takes its gate charge at wake from its own
* capacitor, not from the shared vcm. Sized like the hold capacitor, so both
* inputs move together and the common shift at wake cancels.
xmrefr refr pre_b vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2
* samples vcm while the pair is off, opens at wake
xcrefr1 refr vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=24.4
xcrefr2 refr vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=24.4
xcrefr3 refr vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=24.4
* 13.5 um wide to tile at the pitch, l = 24.4 keeps the hold capacitor's area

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
xmmilr1 xr millgate millr vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=4.2 as=4.2 pd=15.2 ps=15.2
xmmilr2 xr millgate millr vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=4.2 as=4.2 pd=15.2 ps=15.2
xmmilr3 xr millgate millr vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=4.2 as=4.2 pd=15.2 ps=15.2
xmmilr4 xr millgate millr vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=4.2 as=4.2 pd=15.2 ps=15.2
xmmilrn xr pre millr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=1.2 as=1.2 pd=5.2 ps=5.2
* Opens the Miller path at gate-off before xr is pulled down, so the output
* and both plates of the hold capacitor are left where they were. The Miller
* capacitor then floats with the output and follows the next sample down or
* up. The pfets carry the switch, because an nfet alone conducts once that
* floating side falls below ground. Low Vt and four units wide, because xr sits
* near 0.8 V at ss. The nfet closes the path where xr sits low, at ff and
* while the output rises, where the pfets alone let go of the Miller
* capacitor and the top of the range lost up to 10 mV. While the pair is off
* the floating plate sits above the output by xr's level at gate-off, so the
* nfet (gate at vss) stays off as long as the hold plates stay above about
* -0.2 V, the floor that the power bench reports.
xrzr millr zr vss sky130_fd_pr__res_high_po_0p35 l=0.6
* 1.41 to 1.75 kohm over the corners. The switch adds 0.35 kohm at ff and 85 C
* to 1.4 kohm at ss and -20 C, so the nulling resistance stays above 1/gm of
* the output nfet (about 0.75 kohm at ss), which moves the zero into the left
* half-plane. l = 0.6 is the shortest that draws clean, because Magic's P+
* poly.1a flags the generator's 0.5.
xccr1 zr outr sky130_fd_pr__cap_mim_m3_1 w=13.5 l=26
xccr2 zr outr sky130_fd_pr__cap_mim_m3_1 w=13.5 l=26
xccr3 zr outr sky130_fd_pr__cap_mim_m3_1 w=13.5 l=26
* 2.15 pF in three units, which sets the integrated noise with the input gm.
* 2.48 pF left 1.23 mV at ss and 85 C on the schematic, too close once
* drawn. Units wider than 13.5 um come closer than capm.11's 1.34 um to the
* next strip's at the 15 um pitch.

* reset buffer: gating, every output gate to its rail
xmsr comr pre_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2
* holds the tail node at vss, where both input devices are off and vcm sees nothing
xmdr dr pre_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2
xmxr xr pre_b stackr vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.5 as=0.5 pd=2.84 ps=2.84
xmkr stackr park vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.5 as=0.5 pd=2.84 ps=2.84
* The stack lets go of xr on pre_b at wake, before the Miller switch closes,
* and pulls it down on park at gate-off, after the switch has opened.
xmgr yr pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2

* reset buffer: counter-charge on both inputs
* At wake the input devices' gate charge lifts both inputs by about 85 mV,
* which leaves the tail out of saturation at 1.71 V. At gate-off the same
* charge leaves again and drags the floating output and both hold plates down
* by up to 0.8 V. A NAND of pre and the tail node returns that charge through
* a small capacitor on each input: it rises with the falling pre, and at wake
* it falls only once the tail node is up.
xmcountrp counterr comr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=2.32 as=2.32 pd=9.16 ps=9.16
xmcountrq counterr pre vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmcountrn counterr comr countr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xmcountrm countr pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2
* tail input as long as the input devices, so its threshold tracks theirs
xcountinr inr counterr sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcountrefr refr counterr sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* about 0.1 pF each, the gate charge over vdd

* reset buffer: output switch
* A transmission gate, because an nfet alone barely conducts at 0.85 V at ss and -20 C.
* The nfet is kept narrow and the pfet wide, so the charge that the falling osel edge
* leaves on the bus at the sample instant is small and partly cancelled.
xmonr outr osel busr vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmopr outr osel_b busr vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=9.6 as=9.6 pd=33.2 ps=33.2

* signal buffer: tail and input pair
xmtails coms pbias vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xm1s ds ins coms coms sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xm2s xs refs coms coms sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6

* signal buffer: local reference
xmrefs refs pre_b vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2
xcrefs1 refs vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=24.4
xcrefs2 refs vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=24.4
xcrefs3 refs vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=24.4

* signal buffer: mirror load and pull-up control
xm3s ds ds vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4s xs ds vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm5s ys ds vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmys ys ys vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2

* signal buffer: push-pull output
xmps outs ys vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
xmns outs xs vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=12 as=12 pd=41.2 ps=41.2

* signal buffer: Miller compensation
xmmils1 xs millgate mills vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=4.2 as=4.2 pd=15.2 ps=15.2
xmmils2 xs millgate mills vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=4.2 as=4.2 pd=15.2 ps=15.2
xmmils3 xs millgate mills vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=4.2 as=4.2 pd=15.2 ps=15.2
xmmils4 xs millgate mills vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=4.2 as=4.2 pd=15.2 ps=15.2
xmmilsn xs pre mills vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=1.2 as=1.2 pd=5.2 ps=5.2
xrzs mills zs vss sky130_fd_pr__res_high_po_0p35 l=0.6
xccs1 zs outs sky130_fd_pr__cap_mim_m3_1 w=13.5 l=26
xccs2 zs outs sky130_fd_pr__cap_mim_m3_1 w=13.5 l=26
xccs3 zs outs sky130_fd_pr__cap_mim_m3_1 w=13.5 l=26

* signal buffer: gating
xmss coms pre_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2
xmds ds pre_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2
xmxs xs pre_b stacks vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.5 as=0.5 pd=2.84 ps=2.84
xmks stacks park vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.5 as=0.5 pd=2.84 ps=2.84
xmgs ys pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2

* signal buffer: counter-charge on both inputs
xmcountsp counters coms vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=2.32 as=2.32 pd=9.16 ps=9.16
xmcountsq counters pre vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmcountsn counters coms counts vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xmcountsm counts pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2
xcountins ins counters sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcountrefs refs counters sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* signal buffer: output switch
xmons outs osel buss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmops outs osel_b buss vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=9.6 as=9.6 pd=33.2 ps=33.2

.ends colbuf
