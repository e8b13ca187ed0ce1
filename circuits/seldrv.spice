* ascolgate select drivers

.subckt seldrv pre_in osel_in pre pre_b track osel osel_b vdd vss

* delay both edges of pre
xmsp slow pre_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.25 as=0.25 pd=2 ps=2
* weak and long, so this node rises slowly when pre_in falls
xmsn slow pre_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.25 as=0.25 pd=2 ps=2
* weak, so pre rises a few ns after pre_in, about 2 ns
* later than osel after its shorter hold; the wake is 96.6 to 98.1 ns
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

* release the references ahead of the tail
* track is low while either pre_in or pre is high, so the reference switches
* open on the undelayed rising edge of pre_in, a few ns before the tail turns
* on, and close only after the delayed pre has gated the pair off.
xmtp1 track_mid pre_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmtp2 track pre track_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmtn1 track pre_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2
xmtn2 track pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2

* hold back the rising edge of osel
* The next column's osel rises on the clock edge at which the live one falls.
* Its switch must stay open until the live sample instant, so the rise waits
* 1 to 2 ns behind a weak pull-down. The fall still goes straight through.
xmhp hold osel_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmhn hold osel_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.25 as=0.25 pd=2 ps=2
* the pre delay's capacitor, so the two delays track over the corners
xchold hold vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xmgp ready hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmgn ready hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2

* drive osel_b and osel
* Each first gate is a NAND of osel_in and ready. osel_in alone opens the
* switch, so the sample instant keeps its timing.
xmob osel_b osel_in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=1.5 as=1.5 pd=6.2 ps=6.2
* long channel, 1 to 2 ns edges into the two wide pfet gates of the output switches
xmobr osel_b ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2
* only holds osel_b high while ready is low
xmobn osel_b ready stack_b vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmobm stack_b osel_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
* doubled, so the stack keeps the edge of a single device
xmop osel_n osel_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmopr osel_n ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.25 as=0.25 pd=2 ps=2
xmon osel_n ready stack_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.5 as=0.5 pd=2.84 ps=2.84
xmonm stack_n osel_in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.5 as=0.5 pd=2.84 ps=2.84
* slow, so osel_n and osel_b change together and osel does not overshoot
xmosp osel osel_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmosn osel osel_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.25 as=0.25 pd=2 ps=2
* the weakest device here sets the 1 ns fall of osel, which ends the sample

.ends seldrv
