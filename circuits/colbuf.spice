* ascolgate column buffer pair

.subckt colbuf inr ins outr outs vcm busr buss pre pre_b track osel osel_b shr_b vbp vdd vss

* switched tail branch
xmref tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
* same W and L as the vbp diode in bias, so 10 uA
xmwake nbias pre_b tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=1.2 as=1.2 pd=5.2 ps=5.2
* wide and short, no drop in the 10 uA branch
xmndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* short mirror, biased within a few ns of the wake
xmncopy pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2
* wide, so the tails keep a low saturation voltage at ss and -20 C

* gate every bias line while pre is low
xmnoff nbias pre_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2
xmpoff pbias pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2

* Miller switch gate and park, both high while the pair is off
* The Miller switches open on the fast millgate at gate-off, and the output
* pull-downs wait for the slower park, so xr falls only once its Miller path
* is open.
xmmillp millgate pre vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmmilln millgate pre vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmparkp park pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2
* long, so park rises about a nanosecond behind millgate
xmparkn park pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2

* reset buffer: tail and input pair
xmtailr comr pbias vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
* 6:1 from the pfet diode, 60 uA, what the line power allows for two awake pairs
xm1r dr inr comr comr sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
* short and wide for gm at ss and 85 C; 30 um2 holds the offset; body on the tail node
xm2r xr refr comr comr sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6

* reset buffer: local reference
* The non-inverting input takes its gate charge at wake from its own
* capacitor, sized like the hold capacitor so both inputs move together.
xmrefr refr track vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2
* samples vcm while the pair is off, opens before the tail turns on
xcrefr1 refr vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=24.4
xcrefr2 refr vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=24.4
xcrefr3 refr vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=24.4
* 13.5 um wide to tile at the pitch, the hold capacitor's area

* reset buffer: mirror load and pull-up control
xm3r dr dr vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 32 um2 against 1/f noise and offset; W/L of 2 keeps the input pair saturated at ff
xm4r xr dr vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm5r yr dr vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* copies the diode side current (30 uA) into the pull-up control
xmyr yr yr vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
* one gate-source drop from vdd sets the pull-up gate

* reset buffer: early pull-up
* Until the tail node is up, a copy of the wake branch holds the pull-up
* control at its quiescent level. Without it the output stage had no pull-up
* when the first stage woke, and the output and inverting input ran down.
xmer yr nbias earlyr vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2
* 3:1 from the nbias diode, the 30 uA of the diode side
xmesr earlyr counterr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.6 as=0.6 pd=3.2 ps=3.2
* off once counterr falls with the tail node

* reset buffer: push-pull output
xmpr outr yr vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
* 5:1 from the control diode; a larger ratio adds the control branch's noise
xmnr outr xr vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=12 as=12 pd=41.2 ps=41.2
* driven straight from the first stage, one gate-source drop from vss

* reset buffer: Miller compensation
xmmilr1 xr millgate millr vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=4.2 as=4.2 pd=15.2 ps=15.2
xmmilr2 xr millgate millr vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=4.2 as=4.2 pd=15.2 ps=15.2
xmmilr3 xr millgate millr vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=4.2 as=4.2 pd=15.2 ps=15.2
xmmilr4 xr millgate millr vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=4.2 as=4.2 pd=15.2 ps=15.2
* low Vt and four units wide, because xr sits near 0.8 V at ss
xmmilrn xr pre millr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=1.2 as=1.2 pd=5.2 ps=5.2
* closes the path where xr sits low, at ff and while the output rises
xrzr millr zr vss sky130_fd_pr__res_high_po_0p35 l=0.6
* 1.4 to 1.75 kohm, above 1/gm of the output nfet with the switch at every corner
xccr1 zr outr sky130_fd_pr__cap_mim_m3_1 w=13.5 l=26
xccr2 zr outr sky130_fd_pr__cap_mim_m3_1 w=13.5 l=26
xccr3 zr outr sky130_fd_pr__cap_mim_m3_1 w=13.5 l=26
* 2.15 pF in three units 13.5 um wide, which keep capm.11 to the next strip
xmshr millr park outr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2
* ties the Miller plate to the output while off, so no charge is kept from the last row

* reset buffer: gating, every output gate to its rail
xmsr comr pre_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2
* holds the tail node at vss, where both input devices are off
xmdr dr pre_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2
xmxr xr pre_b stackr vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.5 as=0.5 pd=2.84 ps=2.84
xmkr stackr park vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.5 as=0.5 pd=2.84 ps=2.84
* releases xr on pre_b at wake and pulls it down on park, after the Miller path opens
xmgr yr pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2

* reset buffer: counter-charge on both inputs
* A NAND of pre and the tail node returns the input devices' gate charge
* through a small capacitor on each input, falling only once the tail is up.
xmcountrp counterr comr vcntr vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=2.32 as=2.32 pd=9.16 ps=9.16
xmcountrq counterr pre vcntr vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmcountrn counterr comr countr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
* as long as the input devices, so its threshold tracks theirs
xmcountrm countr pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2
xcountinr inr counterr sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcountrefr refr counterr sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* about 0.1 pF each, the gate charge over vdd

* reset buffer: held counter-charge rail
* The rail follows vdd only through the reset and while the pair is awake, so a
* supply step between the two sample openings does not enter the difference.
xmvcr vcntr shr_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmvkr vcntr park vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
* long, so the held rail does not leak toward a moved supply at ff and 85 C
xmvcapr vss vcntr vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=6 as=6 pd=24.6 ps=24.6
* about 0.4 pF, holds the rail from the reset opening to this pair's wake

* reset buffer: output switch
xmonr outr osel busr vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=2.4 as=2.4 pd=9.2 ps=9.2
* a transmission gate, an nfet alone barely conducts at 0.85 V at ss and -20 C
xmopr outr osel_b busr vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=9.6 as=9.6 pd=33.2 ps=33.2
* narrow nfet and wide pfet, so the charge left on the bus at the sample partly cancels

* signal buffer: tail and input pair
xmtails coms pbias vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xm1s ds ins coms coms sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xm2s xs refs coms coms sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6

* signal buffer: local reference
xmrefs refs track vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2
xcrefs1 refs vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=24.4
xcrefs2 refs vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=24.4
xcrefs3 refs vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=24.4

* signal buffer: mirror load and pull-up control
xm3s ds ds vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4s xs ds vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm5s ys ds vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmys ys ys vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2

* signal buffer: early pull-up
xmes ys nbias earlys vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2
xmess earlys counters vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.6 as=0.6 pd=3.2 ps=3.2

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
xmshs mills park outs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2

* signal buffer: gating, every output gate to its rail
xmss coms pre_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2
xmds ds pre_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2
xmxs xs pre_b stacks vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.5 as=0.5 pd=2.84 ps=2.84
xmks stacks park vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.5 as=0.5 pd=2.84 ps=2.84
xmgs ys pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2

* signal buffer: counter-charge on both inputs
xmcountsp counters coms vcnts vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=2.32 as=2.32 pd=9.16 ps=9.16
xmcountsq counters pre vcnts vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmcountsn counters coms counts vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xmcountsm counts pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2
xcountins ins counters sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcountrefs refs counters sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* signal buffer: held counter-charge rail
xmvcs vcnts shr_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmvks vcnts park vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmvcaps vss vcnts vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=6 as=6 pd=24.6 ps=24.6

* signal buffer: output switch
xmons outs osel buss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmops outs osel_b buss vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=9.6 as=9.6 pd=33.2 ps=33.2

.ends colbuf
