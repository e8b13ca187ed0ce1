supply step between the two sample openings

.include $ROOT/circuits/pixel.spice
.include $ROOT/circuits/column.spice
.include $ROOT/circuits/bus.spice
.include $ROOT/circuits/bank.spice

* line timing as in the chain
.param fcol = 5e6
.param thalf = {0.5/fcol}
.param edge = 2n
.param trelease = 10u
.param tint = 30u
.param tropen = {trelease + 3u}
.param tsopen = {tropen + tint}
.param tsclose = {tsopen - 8u}
.param tscan = {tsopen + 0.3u}
.param tstop = {tscan + 2*thalf + 20n}

* the step, halfway between the openings, with a 100 ns edge
.param tstep = {(tropen + tsopen)/2}
.param trise = 100n

* pixel at 80 % of full scale, high gain
.param cint1 = 50f
.param iph = {0.8*0.5*cint1/tint}
.param idark = 1p

* references through their source impedance
vground vss 0 0
vreference reference 0 0.75
vdetector detector_common 0 0.25

* row controls, 2 ns edges
vrst rst_src 0 pwl(0 {vdd} {trelease} {vdd} {trelease+edge} 0)
vrst_b rst_b_src 0 pwl(0 0 {trelease} 0 {trelease+edge} {vdd})
vshr_e shr_e_src 0 pwl(0 {vdd} {tropen} {vdd} {tropen+edge} 0)
vshr shr_src 0 pwl(0 {vdd} {tropen+20n} {vdd} {tropen+20n+edge} 0)
vshr_b shr_b_src 0 pwl(0 0 {tropen+20n} 0 {tropen+20n+edge} {vdd})
* The signal branch samples through the CTIA reset too and opens at the
* release, so that its sample starts from the row's own reset level and not
* from the previous row's signal.
vshs_e shs_e_src 0 pwl(0 {vdd} {trelease} {vdd} {trelease+edge} 0 {tsclose} 0 {tsclose+edge} {vdd} {tsopen} {vdd} {tsopen+edge} 0)
vshs shs_src 0 pwl(0 {vdd} {trelease+20n} {vdd} {trelease+20n+edge} 0 {tsclose} 0 {tsclose+edge} {vdd} {tsopen+20n} {vdd} {tsopen+20n+edge} 0)
vshs_b shs_b_src 0 pwl(0 0 {trelease+20n} 0 {trelease+20n+edge} {vdd} {tsclose} {vdd} {tsclose+edge} 0 {tsopen+20n} 0 {tsopen+20n+edge} {vdd})
vhigh high_src 0 {vdd}
vlow low_src 0 0

* pre-select for the wake half-clock, output-select for the next
vpre pre_src 0 pwl(0 0 {tscan} 0 {tscan+edge} {vdd} {tscan+2*thalf} {vdd} {tscan+2*thalf+edge} 0)
vosel osel_src 0 pwl(0 0 {tscan+thalf} 0 {tscan+thalf+edge} {vdd} {tscan+2*thalf} {vdd} {tscan+2*thalf+edge} 0)

* rest of the bank, a dark row followed by a bright one
vrest rest_src 0 pwl(0 0.2 {tsclose-1u} 0.2 {tsclose} 0.7)

* One channel with its own supply, which steps by step_v. Every source
* reaches it through its own resistor, so the copies load nothing in common.
.subckt channel rst_src rst_b_src shr_e_src shr_src shr_b_src shs_e_src shs_src shs_b_src
+ high_src low_src pre_src osel_src rest_src reference detector_common vss step_v=0

* supply, 0.5 ohm
vsupply supply vss pwl(0 {vdd} {tstep} {vdd} {tstep+trise} {vdd+step_v})
rsupply supply vdd 0.5

* references and reference current
rreference reference vref 100
rdetector detector_common vdet 100
iiref vdd iref 2u
rirefleak vdd iref 100meg

* row controls
rrst rst_src rst 100
rrst_b rst_b_src rst_b 100
rshr_e shr_e_src shr_e 100
rshr shr_src shr 100
rshr_b shr_b_src shr_b 100
rshs_e shs_e_src shs_e 100
rshs shs_src shs 100
rshs_b shs_b_src shs_b 100
rsel high_src sel 100
rhg high_src hg 100
rhg_b low_src hg_b 100
rpre pre_src pre_in 1k
rosel osel_src osel_in 1k

* bias and vcm source of the bank
xbias iref rst vbn_ctia vbn_col vbp vcmref vdd vss bias
xvcmbuf vcmref vcm vcm vbp vdd vss vcmbuf

* detector
cdet det vdet 50f
idet det vdet {iph + idark}

* live column, the rest of the bank and the bus
xcol det vref rst rst_b hg hg_b sel shr shr_b shr_e shs shs_b shs_e vcm
+ pre_in osel_in busr_near buss_near vbn_ctia vbn_col vbp vdd vss column
rrest rest_src rest 1k
xbank rest shr shr_b shr_e shs shs_b shs_e vcm vdd vss bank_load
xbusr busr_near busr vss busline
xbuss buss_near buss vss busline

.ends channel

* flat supply, and a step up and down
xflat rst_src rst_b_src shr_e_src shr_src shr_b_src shs_e_src shs_src shs_b_src
+ high_src low_src pre_src osel_src rest_src reference detector_common vss channel step_v=0
xup rst_src rst_b_src shr_e_src shr_src shr_b_src shs_e_src shs_src shs_b_src
+ high_src low_src pre_src osel_src rest_src reference detector_common vss channel step_v=10m
xdown rst_src rst_b_src shr_e_src shr_src shr_b_src shs_e_src shs_src shs_b_src
+ high_src low_src pre_src osel_src rest_src reference detector_common vss channel step_v=-10m

* Start the plates where a completed read of a dark row leaves them.
.ic v(xflat.xbank.outr)=0.2 v(xflat.xbank.outs)=0.2 v(xflat.xcol.outr)=0.2 v(xflat.xcol.outs)=0.2
.ic v(xup.xbank.outr)=0.2 v(xup.xbank.outs)=0.2 v(xup.xcol.outr)=0.2 v(xup.xcol.outs)=0.2
.ic v(xdown.xbank.outr)=0.2 v(xdown.xbank.outs)=0.2 v(xdown.xcol.outr)=0.2 v(xdown.xcol.outs)=0.2

vhalf half 0 {vdd/2}

.tran 10n {tstop}

.control
set num_threads=1
save v(half) v(shr_e_src) v(shs_e_src)
+ v(xflat.busr) v(xflat.buss) v(xflat.vcm) v(xflat.xcol.col) v(xflat.xcol.xpixel.amp_out) v(xflat.xcol.osel)
+ v(xup.busr) v(xup.buss) v(xup.vcm) v(xup.xcol.col) v(xup.xcol.xpixel.amp_out) v(xup.xcol.osel)
+ v(xdown.busr) v(xdown.buss) v(xdown.vcm) v(xdown.xcol.col) v(xdown.xcol.xpixel.amp_out) v(xdown.xcol.osel)
run

* read each copy at its own sample instant and at the two openings
foreach copy xflat xup xdown
  let t_sample = -1
  meas tran t_sample when v({$copy}.xcol.osel)=v(half) fall=1
  if t_sample < 0
    echo "supply_step: $copy has no sample instant"
    quit 1
  end
  meas tran vr find v({$copy}.busr) at=t_sample
  meas tran vs find v({$copy}.buss) at=t_sample
  meas tran vcm_reset find v({$copy}.vcm) when v(shr_e_src)=v(half) fall=1
  meas tran vcm_signal find v({$copy}.vcm) when v(shs_e_src)=v(half) fall=2
  meas tran col_reset find v({$copy}.xcol.col) when v(shr_e_src)=v(half) fall=1
  meas tran col_signal find v({$copy}.xcol.col) when v(shs_e_src)=v(half) fall=2
  meas tran amp_reset find v({$copy}.xcol.xpixel.amp_out) when v(shr_e_src)=v(half) fall=1
  meas tran amp_signal find v({$copy}.xcol.xpixel.amp_out) when v(shs_e_src)=v(half) fall=2
  let out_{$copy} = vs - vr
  let vcm_{$copy} = vcm_signal - vcm_reset
  let col_{$copy} = col_signal - col_reset
  let amp_{$copy} = amp_signal - amp_reset
  let out_mv = 1000*(vs - vr)
  echo "supply_step: $copy reads $&out_mv mV"
end

* change against the flat supply, in mV
let out_up_mv = 1000*(out_xup - out_xflat)
let out_down_mv = 1000*(out_xdown - out_xflat)
let vcm_up_mv = 1000*(vcm_xup - vcm_xflat)
let vcm_down_mv = 1000*(vcm_xdown - vcm_xflat)
let col_up_mv = 1000*(col_xup - col_xflat)
let col_down_mv = 1000*(col_xdown - col_xflat)
let amp_up_mv = 1000*(amp_xup - amp_xflat)
let amp_down_mv = 1000*(amp_xdown - amp_xflat)
echo "out_up_mv = $&out_up_mv"
echo "out_down_mv = $&out_down_mv"
echo "vcm_up_mv = $&vcm_up_mv"
echo "vcm_down_mv = $&vcm_down_mv"
echo "col_up_mv = $&col_up_mv"
echo "col_down_mv = $&col_down_mv"
echo "amp_up_mv = $&amp_up_mv"
echo "amp_down_mv = $&amp_down_mv"
let step_mv = max(abs(out_up_mv), abs(out_down_mv))
echo "step_mv = $&step_mv"
.endc
.end
