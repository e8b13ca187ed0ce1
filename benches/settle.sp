buffer pair settling at the bus hand-over

.param fcol = 5e6
.param half = {0.5/fcol}
.param up = 1
.param hold = 0
.param skew = 0
.param start = 7u
.param edge = 1n

* held levels: the live column steps busr by +0.5 V and buss by -0.5 V in case up
.param live_r = {0.2 + 0.5*up}
.param live_s = {0.7 - 0.5*up}
.param next_r = {0.7 - 0.5*up}
.param next_s = {0.2 + 0.5*up}

* blocks around the pair, for a configuration that lists only the pair
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/dsh.spice
.include $ROOT/circuits/seldrv.spice
.include $ROOT/circuits/vcmbuf.spice

* supply with its own impedance
vsupply supply 0 {vdd}
rsupply supply vdd 1
xdecap vdd 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* reference current and bias
iref vdd iref dc 2u
rref vdd iref 100meg
xbias iref vdd vbn_ctia vbn_col vbp vcmref vdd 0 bias
xvcmbuf vcmref vcm vcm vbp vdd 0 vcmbuf

* sample phases, shared by every column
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

* anti-eclipse clamps
* A working clamp keeps every reset sample below about 0.45 V, so the columns
* that must hold 0.7 V on their reset branch have their clamps tied off to vdd.
rclampl_on clampl vbp {1 + 1e12*up}
rclampl_off clampl vdd {1 + 1e12*(1 - up)}
rclampn_on clampn vbp {1 + 1e12*(1 - up)}
rclampn_off clampn vdd {1 + 1e12*up}

* live column: wakes in the half-clock before its output-select
vcoll coll_src 0 pwl(0 {live_r} 0.5u {live_r} {0.5u+10n} {live_s})
xrcoll coll_src coll 0 sky130_fd_pr__res_high_po_0p35 l=10
vprel prel_src 0 pwl(0 0 {start+half+skew} 0 {start+half+skew+edge} {vdd} {start+3*half+hold+skew} {vdd} {start+3*half+hold+skew+edge} 0)
voseli oselio_src 0 pwl(0 0 {start+2*half} 0 {start+2*half+edge} {vdd} {start+3*half+hold} {vdd} {start+3*half+hold+edge} 0)
rprel prel_src pre_inl 1k
roseli oselio_src osel_inl 1k
xholdl coll shr shr_b shr_e shs shs_b shs_e vcm clampl outrl inrl outsl insl vdd 0 dsh
xdriverl pre_inl osel_inl prel pre_bl trackl osell osel_bl vdd 0 seldrv
xbufferl inrl insl outrl outsl vcm busr buss prel pre_bl trackl osell osel_bl shr_b vbp vdd 0 colbuf

* neighbour column: drives the bus in the half-clock before
vcoln coln_src 0 pwl(0 {next_r} 0.5u {next_r} {0.5u+10n} {next_s})
xrcoln coln_src coln 0 sky130_fd_pr__res_high_po_0p35 l=10
vpren pren_src 0 pwl(0 0 {start+skew} 0 {start+skew+edge} {vdd} {start+2*half+skew} {vdd} {start+2*half+skew+edge} 0)
voseln oseln_src 0 pwl(0 0 {start+half} 0 {start+half+edge} {vdd} {start+2*half} {vdd} {start+2*half+edge} 0)
rpren pren_src pre_inn 1k
roseln oseln_src osel_inn 1k
xholdn coln shr shr_b shr_e shs shs_b shs_e vcm clampn outrn inrn outsn insn vdd 0 dsh
xdrivern pre_inn osel_inn pren pre_bn trackn oseln osel_bn vdd 0 seldrv
xbuffern inrn insn outrn outsn vcm busr buss pren pre_bn trackn oseln osel_bn shr_b vbp vdd 0 colbuf

* following column: wakes during the live half-clock and takes the bus at the sample instant
* It holds the levels that the bus came from, so any overlap of its output
* switches with the live ones shows as an error at the sample instant.
vcolf colf_src 0 pwl(0 {next_r} 0.5u {next_r} {0.5u+10n} {next_s})
xrcolf colf_src colf 0 sky130_fd_pr__res_high_po_0p35 l=10
vpref pref_src 0 pwl(0 0 {start+2*half+skew} 0 {start+2*half+skew+edge} {vdd} {start+4*half+hold+skew} {vdd} {start+4*half+hold+skew+edge} 0)
voself oself_src 0 pwl(0 0 {start+3*half+hold} 0 {start+3*half+hold+edge} {vdd} {start+4*half+hold} {vdd} {start+4*half+hold+edge} 0)
rpref pref_src pre_inf 1k
roself oself_src osel_inf 1k
xholdf colf shr shr_b shr_e shs shs_b shs_e vcm clampn outrf inrf outsf insf vdd 0 dsh
xdriverf pre_inf osel_inf pref pre_bf trackf oself osel_bf vdd 0 seldrv
xbufferf inrf insf outrf outsf vcm busr buss pref pre_bf trackf oself osel_bf shr_b vbp vdd 0 colbuf

* bus lines with the next stage
.include $ROOT/circuits/bus.spice
xbusr busr busr_far 0 busline
xbuss buss buss_far 0 busline
.ic v(busr)=0.45 v(buss)=0.45 v(busr_far)=0.45 v(buss_far)=0.45

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save busr buss prel osell vdd inrl insl

* case up, plain
alterparam up = 1
alterparam hold = 0
reset
tran 0.1n 7.4u 6.8u 1n
let pre = v(prel)
let osel = v(osell)
let level = osel/v(vdd)
meas tran sample when level=0.5 fall=1
meas tran up_inr_min min v(inrl) from=6.9u to=$&sample
meas tran up_ins_min min v(insl) from=6.9u to=$&sample
let busr = v(busr)
let buss = v(buss)
wrdata settle_up.dat pre osel busr buss
echo "settle: case up written"

* case up, output-select held for the final value
let stop = sample + 2u - 20n
alterparam hold = 2u
reset
tran 0.1n $&stop 6.8u 1n
let pre = v(prel)
let osel = v(osell)
let busr = v(busr)
let buss = v(buss)
wrdata settle_up_final.dat pre osel busr buss
echo "settle: case up final written"

* case down, plain
alterparam up = 0
alterparam hold = 0
reset
tran 0.1n 7.4u 6.8u 1n
let pre = v(prel)
let osel = v(osell)
let level = osel/v(vdd)
meas tran sample when level=0.5 fall=1
meas tran down_inr_min min v(inrl) from=6.9u to=$&sample
meas tran down_ins_min min v(insl) from=6.9u to=$&sample
let busr = v(busr)
let buss = v(buss)
wrdata settle_down.dat pre osel busr buss
echo "settle: case down written"

* case down, output-select held for the final value
let stop = sample + 2u - 20n
alterparam hold = 2u
reset
tran 0.1n $&stop 6.8u 1n
let pre = v(prel)
let osel = v(osell)
let busr = v(busr)
let buss = v(buss)
wrdata settle_down_final.dat pre osel busr buss
echo "settle: case down final written"

* report the lowest inverting input of the live pair up to the sample instant
let input_min_v = min(tran1.up_inr_min, tran1.up_ins_min)
let input_min_v = min(input_min_v, tran3.down_inr_min)
let input_min_v = min(input_min_v, tran3.down_ins_min)
echo "input_min_v = $&input_min_v"
.endc
.end
