buffer pair bias-up time at wake

.param start = 7u
.param active = 1.2u
.param edge = 1n

* main supply, and the pair's own supply
vsupply supply 0 {vdd}
rsupply supply vdd 1
xdecap vdd 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
vpair pair_src 0 {vdd}
rpair pair_src vdd_pair 0.1

* reference current and bias
iref vdd iref dc 2u
rref vdd iref 100meg
xbias iref vdd vbn_ctia vbn_col vbp vcmref vdd 0 bias
xvcmbuf vcmref vcm vcm vbp vdd 0 vcmbuf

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

* pre held for 1.2 us so the current can settle, output-select never asserted
vpre pre_src 0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+active} {vdd} {start+active+edge} 0)
vosel osel_src 0 0
rpre pre_src pre_in 1k
rosel osel_src osel_in 1k
xdriver pre_in osel_in pre pre_b track osel osel_b vdd 0 seldrv
xbuffer inr ins outr outs vcm busr buss pre pre_b track osel osel_b shr_b vbp vdd_pair 0 colbuf

* bus lines with the next stage
.include $ROOT/circuits/bus.spice
xbusr busr busr_far 0 busline
xbuss buss buss_far 0 busline
.ic v(busr)=0.45 v(buss)=0.45 v(busr_far)=0.45 v(buss_far)=0.45

.control
set num_threads=1
* The tail currents are read from the devices, so the deck needs the schematic netlist.
save pre vdd vpair#branch @m.xbuffer.xmtailr.msky130_fd_pr__pfet_01v8[id] @m.xbuffer.xmtails.msky130_fd_pr__pfet_01v8[id]
tran 0.1n 8.1u 6.9u 0.5n
let current = -i(vpair)
let tails = @m.xbuffer.xmtailr.msky130_fd_pr__pfet_01v8[id] + @m.xbuffer.xmtails.msky130_fd_pr__pfet_01v8[id]

* settled value, 0.9 to 1 us after the wake
let pre_level = v(pre)/v(vdd)
meas tran wake_at when pre_level=0.5 rise=1
let settle_from = wake_at + 0.9u
let settle_to = wake_at + 1u
meas tran settled avg current from=settle_from to=settle_to
meas tran tails_settled avg tails from=settle_from to=settle_to

* The wake can kick the current past 90 % before the bias is up, so the
* last upward crossing is taken. The run ends before pre falls.
let threshold = 0.9*settled
meas tran up_at when current=threshold rise=last
let tails_threshold = 0.9*tails_settled
meas tran tails_up_at when tails=tails_threshold rise=last

* report both from the 50 % rise of pre
let bias_up_ns = (up_at - wake_at)*1e9
let tail_up_ns = (tails_up_at - wake_at)*1e9
let active_ua = settled*1e6
let tails_ua = tails_settled*1e6
echo "wake_time: supply $&active_ua uA, both tails $&tails_ua uA once settled"
echo "active_ua = $&active_ua"
echo "tail_up_ns = $&tail_up_ns"
echo "bias_up_ns = $&bias_up_ns"
.endc
.end
