buffer pair hand-over glitch

.param fcol = 5e6
.param half = {0.5/fcol}
.param wake = 1
.param skew = 0
.param start = 7u
.param edge = 1n

* held levels
.param live_r = 0.3
.param live_s = 0.6
.param next_r = 0.25
.param next_s = 0.2

* supply with its own impedance
vsupply supply 0 {vdd}
rsupply supply vdd 1
xdecap vdd 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* reference current and bias
iref vdd iref dc 2u
rref vdd iref 100meg
xbias iref vdd vbn_ctia vbn_col vbp vcmref vdd 0 bias
xvcmbuf vcmref vcm vcm vbp vdd 0 vcmbuf

* sample phases, shared by both columns
* Both samples are taken at the operating point from the first level; the
* signal branch then tracks the second level for 6 us, about 6 time constants.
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

* anti-eclipse clamps, working
rclamp clamp vbp 1

* live column: wakes in the first half-clock, drives the bus in the second
vcoll coll_src 0 pwl(0 {live_r} 0.5u {live_r} {0.5u+10n} {live_s})
xrcoll coll_src coll 0 sky130_fd_pr__res_high_po_0p35 l=10
vprel prel_src 0 pwl(0 0 {start+skew} 0 {start+skew+edge} {vdd} {start+2*half+skew} {vdd} {start+2*half+skew+edge} 0)
voseli oselio_src 0 pwl(0 0 {start+half} 0 {start+half+edge} {vdd} {start+2*half} {vdd} {start+2*half+edge} 0)
rprel prel_src pre_inl 1k
roseli oselio_src osel_inl 1k
xholdl coll shr shr_b shr_e shs shs_b shs_e vcm clamp outrl inrl outsl insl vdd 0 dsh
xdriverl pre_inl osel_inl prel pre_bl trackl osell osel_bl vdd 0 seldrv
xbufferl inrl insl outrl outsl vcm busr buss prel pre_bl trackl osell osel_bl shr_b vbp vdd 0 colbuf

* next column: wakes at the start of the live half-clock, or stays off
vcoln coln_src 0 pwl(0 {next_r} 0.5u {next_r} {0.5u+10n} {next_s})
xrcoln coln_src coln 0 sky130_fd_pr__res_high_po_0p35 l=10
vpren pren_src 0 pwl(0 0 {start+half+skew} 0 {start+half+skew+edge} {vdd*wake} {start+3*half+skew} {vdd*wake} {start+3*half+skew+edge} 0)
voseln oseln_src 0 0
rpren pren_src pre_inn 1k
roseln oseln_src osel_inn 1k
xholdn coln shr shr_b shr_e shs shs_b shs_e vcm clamp outrn inrn outsn insn vdd 0 dsh
xdrivern pre_inn osel_inn pren pre_bn trackn oseln osel_bn vdd 0 seldrv
xbuffern inrn insn outrn outsn vcm busr buss pren pre_bn trackn oseln osel_bn shr_b vbp vdd 0 colbuf

* bus lines with the next stage
.include $ROOT/circuits/bus.spice
xbusr busr busr_far 0 busline
xbuss buss buss_far 0 busline
.ic v(busr)=0.45 v(buss)=0.45 v(busr_far)=0.45 v(buss_far)=0.45

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save busr buss osell pren

* next pair waking
alterparam wake = 1
reset
tran 0.1n 7.4u 6.8u 1n
let osel = v(osell)
let pre_next = v(pren)
let busr = v(busr)
let buss = v(buss)
wrdata glitch_wake.dat osel pre_next busr buss
echo "glitch: wake case written"

* next pair kept off
alterparam wake = 0
reset
tran 0.1n 7.4u 6.8u 1n
let osel = v(osell)
let pre_next = v(pren)
let busr = v(busr)
let buss = v(buss)
wrdata glitch_quiet.dat osel pre_next busr buss
echo "glitch: quiet case written"
.endc
.end
