buffer output range

.param level = 0.45
.param start = 1u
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

* Both branches hold the level from the operating point, vcm switches first.
vshr shr_src 0 pwl(0 {vdd} 0.4u {vdd} {0.4u+2n} 0)
vshrb shrb_src 0 pwl(0 0 0.4u 0 {0.4u+2n} {vdd})
vshre shre_src 0 pwl(0 {vdd} 0.3u {vdd} {0.3u+2n} 0)
rshr shr_src shr 1k
rshrb shrb_src shr_b 1k
rshre shre_src shr_e 1k

* The clamp is tied off, so the reset buffer can be run over the whole range.
rclamp clamp vdd 1
xhold col shr shr_b shr_e shr shr_b shr_e vcm clamp outr inr outs ins vdd 0 dsh

* one wake half-clock, then one output-select half-clock
vpre pre_src 0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+2*half} {vdd} {start+2*half+edge} 0)
vosel osel_src 0 pwl(0 0 {start+half} 0 {start+half+edge} {vdd} {start+2*half} {vdd} {start+2*half+edge} 0)
rpre pre_src pre_in 1k
rosel osel_src osel_in 1k
xdriver pre_in osel_in pre pre_b track osel osel_b vdd 0 seldrv
xbuffer inr ins outr outs vcm busr buss pre pre_b track osel osel_b shr_b vbp vdd 0 colbuf

* bus lines with the next stage, starting mid-range
.include $ROOT/circuits/bus.spice
xbusr busr busr_far 0 busline
xbuss buss buss_far 0 busline
.ic v(busr)=0.45 v(buss)=0.45 v(busr_far)=0.45 v(buss_far)=0.45

.control
set num_threads=1
save busr buss osel vdd
let worst = 0
let lowest = 1e6
let highest = -1e6

* step the column level from 0.13 to 0.85 V
let step = 0
while step < 10
  let value = 0.13 + 0.08*step
  alterparam level = $&value
  reset
  tran 0.2n 1.22u 0.9u 2n
  let osel_level = v(osel)/v(vdd)
  meas tran sample when osel_level=0.5 fall=1
  meas tran busr_at find v(busr) at=sample
  meas tran buss_at find v(buss) at=sample
  let error_r = (busr_at - value)*1e3
  let error_s = (buss_at - value)*1e3
  echo "range: level $&value V, busr error $&error_r mV, buss error $&error_s mV"
  foreach name error_r error_s
    let error = $name
    if abs(error) > worst
      let worst = abs(error)
    end
    if error < lowest
      let lowest = error
    end
    if error > highest
      let highest = error
    end
  end
  destroy all
  let step = step + 1
end

* the spread is the error left once the common wake shift is taken out
let range_error_mv = worst
let range_spread_mv = highest - lowest
echo "range_error_mv = $&range_error_mv"
echo "range_spread_mv = $&range_spread_mv"
.endc
.end
