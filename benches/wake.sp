held difference across the wake

.param signal = 0.7
.param start = 7u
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

* column: reset level 0.2 V, then the signal level
vcol col_src 0 pwl(0 0.2 0.5u 0.2 {0.5u+10n} {signal})
xrcol col_src col 0 sky130_fd_pr__res_high_po_0p35 l=10

* sample phases, as in the settling bench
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

* hold with its clamp working
rclamp clamp vbp 1
xhold col shr shr_b shr_e shs shs_b shs_e vcm clamp outr inr outs ins vdd 0 dsh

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
save busr buss osel outr outs shr_e shs_e vdd
let worst = 0

* step the signal level from 0.2 to 0.7 V
let step = 0
while step < 6
  let value = 0.2 + 0.1*step
  alterparam signal = $&value
  reset
  tran 0.5n 7.22u 0 5n

  * held difference where each vcm switch opens
  let shr_level = v(shr_e)/v(vdd)
  let shs_level = v(shs_e)/v(vdd)
  meas tran reset_at when shr_level=0.5 fall=1
  meas tran signal_at when shs_level=0.5 fall=1
  meas tran vr_before find v(outr) at=reset_at
  meas tran vs_before find v(outs) at=signal_at

  * driven difference on the bus at the sample instant
  let osel_level = v(osel)/v(vdd)
  meas tran sample when osel_level=0.5 fall=1
  meas tran vr_after find v(busr) at=sample
  meas tran vs_after find v(buss) at=sample
  let before_mv = (vs_before - vr_before)*1e3
  let after_mv = (vs_after - vr_after)*1e3
  let change_mv = after_mv - before_mv
  echo "wake: vs $&value V, vs - vr $&before_mv mV held, $&after_mv mV driven, change $&change_mv mV"
  if abs(change_mv) > worst
    let worst = abs(change_mv)
  end
  destroy all
  let step = step + 1
end

let wake_shift_mv = worst
echo "wake_shift_mv = $&wake_shift_mv"
.endc
.end
