column differential offset

.param level = 0.45
.param start = 8.3u
.param half = 100n
.param edge = 1n

* supply with its own impedance
vsupply supply 0 {vdd}
rsupply supply vdd 1
xdecap vdd 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* reference current and bias
iref vdd iref dc 2u
rref vdd iref 100meg
xbias iref vdd vbn_ctia vbn_col vbp vcmref vdd 0 bias
xvcmbuf vcmref vcm vcm vbp vdd 0 vcmbuf

* column level through a resistor that stands in for the follower
vcol col_src 0 {level}
xrcol col_src col 0 sky130_fd_pr__res_high_po_0p35 l=10

* both branches sample at once, vcm switches first
vshr shr_src 0 pwl(0 {vdd} 8.1u {vdd} {8.1u+2n} 0)
vshrb shrb_src 0 pwl(0 0 8.1u 0 {8.1u+2n} {vdd})
vshre shre_src 0 pwl(0 {vdd} 8u {vdd} {8u+2n} 0)
rshr shr_src shr 1k
rshrb shrb_src shr_b 1k
rshre shre_src shr_e 1k

* The clamp is tied off, because its threshold is below the 0.45 V level at
* typical and at ss and -20 C.
rclamp clamp vdd 1
xhold col shr shr_b shr_e shr shr_b shr_e vcm clamp outr inr outs ins vdd 0 dsh

* one wake half-clock, then one output-select half-clock
vpre pre_src 0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+2*half} {vdd} {start+2*half+edge} 0)
vosel osel_src 0 pwl(0 0 {start+half} 0 {start+half+edge} {vdd} {start+2*half} {vdd} {start+2*half+edge} 0)
rpre pre_src pre_in 1k
rosel osel_src osel_in 1k
xdriver pre_in osel_in pre pre_b track osel osel_b vdd 0 seldrv
xbuffer inr ins outr outs vcm busr buss pre pre_b track osel osel_b shr_b vbp vdd 0 colbuf

* bus lines with the next stage
.include $ROOT/circuits/bus.spice
xbusr busr busr_far 0 busline
xbuss buss buss_far 0 busline
.ic v(busr)=0.45 v(buss)=0.45 v(busr_far)=0.45 v(buss_far)=0.45

.control
set num_threads=1
save busr buss osel vdd
tran 0.2n 8.52u 8.2u 2n

* read both lines at the falling edge of osel
let osel_level = v(osel)/v(vdd)
meas tran sample when osel_level=0.5 fall=1
meas tran busr_at find v(busr) at=sample
meas tran buss_at find v(buss) at=sample
let diff_mv = (buss_at - busr_at)*1e3
echo "offset: busr $&busr_at V, buss $&buss_at V"
echo "diff_mv = $&diff_mv"
.endc
.end
