ascolgate overload: one column from 1 to 1000 times full scale

.include circuits/pixel.spice
.include circuits/column.spice
.include circuits/bus.spice
.include circuits/bank.spice

* line timing, as in the linearity bench
.param fcol = 5e6
.param thalf = {0.5/fcol}
.param edge = 2n
.param tlight = 2.2u
.param trelease = {tlight + 10u}
.param tint = 30u
.param tropen = {trelease + 3u}
.param tsopen = {tropen + tint}
.param tsclose = {tsopen - 8u}
.param tscan = {tsopen + 0.3u}
.param tstop = {tscan + 2*thalf + 50n}

* photocurrent, set for each run from the control block
.param idark = 1p
.param iph = 0

* supply and references through their source impedance
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vground vss 0 0
vreference reference 0 0.75
rreference reference vref 100
vdetector detector_common 0 0.25
rdetector detector_common vdet 100
iiref vdd iref 2u
rirefleak vdd iref 100meg

* bias for the bank
xbias iref rst vbn_ctia vbn_col vbp vcmref vdd vss bias
xvcmbuf vcmref vcm vcm vbp vdd vss vcmbuf

* detector, lit 10 us before the reset releases
cdet det vdet 50f
idet det vdet pwl(0 {idark} {tlight} {idark} {tlight+edge} {iph+idark})

* row controls, 100 ohm source and 2 ns edges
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
vsel sel_src 0 {vdd}
vhg hg_src 0 {vdd}
vhg_b hg_b_src 0 0
rrst rst_src rst 100
rrst_b rst_b_src rst_b 100
rshr_e shr_e_src shr_e 100
rshr shr_src shr 100
rshr_b shr_b_src shr_b 100
rshs_e shs_e_src shs_e 100
rshs shs_src shs 100
rshs_b shs_b_src shs_b 100
rsel sel_src sel 100
rhg hg_src hg 100
rhg_b hg_b_src hg_b 100

* selects for one wake and one output half-clock, as the sequencer gives them
vpre_in pre_src 0 pwl(0 0 {tscan} 0 {tscan+edge} {vdd} {tscan+2*thalf} {vdd} {tscan+2*thalf+edge} 0)
vosel_in osel_src 0 pwl(0 0 {tscan+thalf} 0 {tscan+thalf+edge} {vdd} {tscan+2*thalf} {vdd} {tscan+2*thalf+edge} 0)
rpre_in pre_src pre_in 100
rosel_in osel_src osel_in 100

* rest of the bank under the same flat field
* Their lines ramp from the reset release with the live one and stop at about
* the level of a saturated pixel. The lump has no clamp, so its reset branches
* hold that level, which only changes the charge drawn from vcm well before
* the vcm switches open.
.param ifull = {0.5*50f/tint}
.param rest_top = 1.0
.param tknee = {trelease + tint*(rest_top - 0.2)/(0.5*max(iph, idark)/ifull)}
vrest rest_src 0 pwl(0 0.2 {trelease} 0.2 {tknee} {rest_top} {tknee + tstop} {rest_top})
rrest rest_src rest 1k
xbank rest shr shr_b shr_e shs shs_b shs_e vcm vdd vss bank_load

* column and bus
xcol det vref rst rst_b hg hg_b sel shr shr_b shr_e shs shs_b shs_e vcm
+ pre_in osel_in busr_near buss_near vbn_ctia vbn_col vbp vdd vss column
xbusr busr_near busr vss busline
xbuss buss_near buss vss busline

vhalf half 0 {vdd/2}

* Every edge is a breakpoint and the bus settling is under step control, so
* the step is only limited to 100 ns.
.tran 0.1u {tstop} 0 0.1u

.control
set num_threads=1
save v(busr) v(buss) v(half) v(xcol.osel) v(shr_e) v(shs_e)
save v(xcol.col) v(xcol.outr) v(xcol.outs) v(xcol.xpixel.amp_out)

* full scale, 0.5 V on 50 fF in the 30 us integration
let full = 0.5 * 50e-15 / 30e-6
let outputs = vector(4)

* run 1, 10, 100 and 1000 times full scale
let run = 0
foreach factor 1 10 100 1000
  let current = $factor * full
  alterparam iph = $&current
  reset
  run

  * report the levels at both samples
  let t_reset = -1
  let t_signal = -1
  meas tran t_reset when v(shr_e)=v(half) fall=1
  meas tran t_signal when v(shs_e)=v(half) fall=2
  if (t_reset < 0) | (t_signal < 0)
    echo "error: $factor x: no sample phase"
    quit 1
  end
  meas tran amp_reset find v(xcol.xpixel.amp_out) at=t_reset
  meas tran line_reset find v(xcol.col) at=t_reset
  meas tran plate_reset find v(xcol.outr) at=t_reset
  meas tran line_signal find v(xcol.col) at=t_signal
  meas tran plate_signal find v(xcol.outs) at=t_signal
  echo "overload: $factor x: reset sample: amplifier $&amp_reset V, line $&line_reset V, plate $&plate_reset V"
  echo "overload: $factor x: signal sample: line $&line_signal V, plate $&plate_signal V"

  * sample at the falling output select
  let t_sample = -1
  let vr = -1
  let vs = -1
  meas tran t_sample when v(xcol.osel)=v(half) fall=1
  meas tran vr find v(busr) at=t_sample
  meas tran vs find v(buss) at=t_sample
  if (t_sample < 0) | (vr < 0) | (vs < 0)
    echo "error: $factor x: no sample"
    quit 1
  end
  let outputs[run] = 1000 * (vs - vr)
  let output_mv = outputs[run]
  echo "overload: $factor x: iph $&current A, vr $&vr V, vs $&vs V"
  echo "out_{$factor}x_mv = $&output_mv"
  let run = run + 1
end

* apply the rule: no level falls more than 2 mV below the one before, and
* none reads below the 1x output less 2 mV
let overload_min_mv = vecmin(outputs)
let overload_floor_mv = outputs[0] - 2
let overload_monotonic = 1
let run = 1
while run < 4
  if outputs[run] < outputs[run - 1] - 2
    let overload_monotonic = 0
  end
  let run = run + 1
end
let overload_pass = overload_monotonic * (overload_min_mv >= overload_floor_mv)
echo "overload_min_mv = $&overload_min_mv"
echo "overload_floor_mv = $&overload_floor_mv"
echo "overload_monotonic = $&overload_monotonic"
echo "overload_pass = $&overload_pass"
.endc

.end
