* ascolgate select drivers

.subckt seldrv pre_in osel_in pre pre_b osel osel_b vdd vss

* delay the falling edge of pre
xmsp slow pre_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.25 as=0.25 pd=2 ps=2
* weak and long, so this node rises slowly when pre_in falls
xmsn slow pre_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.6 as=0.6 pd=3.2 ps=3.2
* strong, so pre rises with no added delay
xcslow slow vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
* about 35 fF, sets the 5 ns delay with the weak pull-up
xmdp late slow vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmdn late slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2

* drive pre_b and pre
xmbp pre_b late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* small gate loads, so half-micron drivers are enough
xmbn pre_b late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
xmip early late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmin early late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
* as slow as the driver it feeds, so the driver's gate-drain charge does not kick pre past the rails
xmpp pre early vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmpn pre early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2 ps=2

* drive osel_b and osel
xmob osel_b osel_in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=1.5 as=1.5 pd=6.2 ps=6.2
* long channel, 1 to 2 ns edges into the two wide pfet gates of the output switches
xmobn osel_b osel_in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.3 as=0.3 pd=2.2 ps=2.2
xmop osel_n osel_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmon osel_n osel_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2
* slow, so osel_n and osel_b change together and osel does not overshoot
xmosp osel osel_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmosn osel osel_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.25 as=0.25 pd=2 ps=2
* the weakest device here sets the 1 ns fall of osel, which ends the sample

.ends seldrv
