buffer pair supply current

.param fcol = 5e6
.param half = {0.5/fcol}
.param start = 7u
.param edge = 1n

* main supply, and own supplies for the pair and for the bias
vsupply supply 0 {vdd}
rsupply supply vdd 1
xdecap vdd 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
vpair pair_src 0 {vdd}
rpair pair_src vdd_pair 0.1
vbias bias_src 0 {vdd}
rbias bias_src vdd_bias 0.1

* reference current and bias
iref vdd_bias iref dc 2u
rref vdd_bias iref 100meg
xbias iref vdd_bias vbn_ctia vbn_col vbp vcmref vdd_bias 0 bias
xvcmbuf vcmref vcm vcm vbp vdd_bias 0 vcmbuf

* sample phases
vshr shr_src 0 pwl(0 {vdd} 0.4u {vdd} {0.4u+2n} 0)
vshrb shrb_src 0 pwl(0 0 0.4u 0 {0.4u+2n} {vdd})
vshre shre_src 0 pwl(0 {vdd} 0.3u {vdd} {0.3u+2n} 0)
vshs shs_src 0 pwl(0 {vdd} 6.6u {vdd} {6.6u+2n} 0)
vshsb shsb_src 0 pwl(0 0 6.6u 0 {6.6u+2n} {vdd})
vshse shse_src 0 pwl(0 {vdd} 6.5u {vdd} {6.5u+2n} 0)
rshr shr_src shr 1k
rshrb shrb_src shr_b 1k
rshre shre_src shr_e 1k
rshs shs_src shs 1k
rshsb shsb_src shs_b 1k
rshse shse_src shs_e 1k

* column: reset sample 0.2 V, signal sample 0.7 V, clamp working
vcol col_src 0 pwl(0 0.2 0.5u 0.2 {0.5u+10n} 0.7)
xrcol col_src col 0 sky130_fd_pr__res_high_po_0p35 l=10
rclamp clamp vbp 1
xhold col shr shr_b shr_e shs shs_b shs_e vcm clamp outr inr outs ins vdd 0 dsh

* one wake half-clock, then one output-select half-clock
vpre pre_src 0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+2*half} {vdd} {start+2*half+edge} 0)
vosel osel_src 0 pwl(0 0 {start+half} 0 {start+half+edge} {vdd} {start+2*half} {vdd} {start+2*half+edge} 0)
rpre pre_src pre_in 1k
rosel osel_src osel_in 1k
xdriver pre_in osel_in pre pre_b track osel osel_b vdd 0 seldrv
xbuffer inr ins outr outs vcm busr buss pre pre_b track osel osel_b shr_b vbp vdd_pair 0 colbuf

* bus lines start 0.5 V away from the held levels
.include $ROOT/circuits/bus.spice
xbusr busr busr_far 0 busline
xbuss buss buss_far 0 busline
.ic v(busr)=0.7 v(busr_far)=0.7 v(buss)=0.2 v(buss_far)=0.2

.control
set num_threads=1
save pre osel vdd vpair#branch vbias#branch busr buss outr inr outs ins
* Tight tolerances, so that the off current is not buried in solver noise.
option abstol=1e-15 vntol=1e-9
tran 0.5n 14u 6.8u 5n
let current = -i(vpair)

* average over the wake and output-select half-clocks
let pre_level = v(pre)/v(vdd)
let osel_level = v(osel)/v(vdd)
meas tran wake_at when pre_level=0.5 rise=1
meas tran sample_at when osel_level=0.5 fall=1
meas tran active avg current from=wake_at to=sample_at
meas tran gated_at when pre_level=0.5 fall=1
* Start 3 us after pre falls, once the floating outputs and wells have come to rest.
let off_from = gated_at + 3u
let off_to = gated_at + 6.5u
meas tran off avg current from=off_from to=off_to
let bias_current = -i(vbias)
meas tran bias avg bias_current from=off_from to=off_to
let active_ma = active*1e3
let off_ua = off*1e6
echo "active_ma = $&active_ma"
echo "off_ua = $&off_ua"
let bias_ua = bias*1e6
echo "bias_ua = $&bias_ua"

* lowest hold plate from gate-off to the end of the run
meas tran outr_min min v(outr) from=gated_at to=14u
meas tran inr_min min v(inr) from=gated_at to=14u
meas tran outs_min min v(outs) from=gated_at to=14u
meas tran ins_min min v(ins) from=gated_at to=14u
let plate_floor_v = min(outr_min, inr_min)
let plate_floor_v = min(plate_floor_v, outs_min)
let plate_floor_v = min(plate_floor_v, ins_min)
echo "power: lowest plates outr $&outr_min, inr $&inr_min, outs $&outs_min, ins $&ins_min V"
echo "plate_floor_v = $&plate_floor_v"
.endc
.end
