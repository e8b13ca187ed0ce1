model noise: output-referred differential noise at high gain

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* This is an estimate, because ngspice has no periodic noise analysis. The
* pixel, column and the signal branch of the sample-and-hold are run through
* .noise in integration at high gain, and the sampling is applied afterwards:
* white noise is counted once per sample over the sampling branch, and 1/f
* noise is weighted by the double sampling. The buffer pair gets a second
* .noise of its own, reading its hold capacitors onto the bus.

* supply and reference current
vsupply vdd 0 {vdd}
iref vdd iref 2u
rref vdd iref 100meg
xbias iref vdd vbn_ctia vbn_col vbp vcmref vdd 0 bias
xvcmbuf vcmref vcm vcm vbp vdd 0 vcmbuf

* detector and references
vref vref 0 0.75
vdet vdet_src 0 dc 0.25 ac 1
rdet vdet_src vdet 1 noisy=0
cdet in vdet 50f
idark in vdet 1p

* integration at high gain, row selected, signal sample closed
vrst rst 0 0
vrstb rst_b 0 {vdd}
vhg hg 0 {vdd}
vhgb hg_b 0 0
vsel sel 0 {vdd}
vshr shr 0 0
vshrb shr_b 0 {vdd}
vshre shr_e 0 0
vshs shs 0 {vdd}
vshsb shs_b 0 0
vshse shs_e 0 {vdd}
vclamp clamp 0 0

* pixel, flat as in the pixel level, because the inductor below needs the
* amplifier output
xamp in amp_out vref rst rst_b hg hg_b vbn_ctia vdd 0 ctia
xcwire amp_out 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xfollower amp_out line_far sel vdd 0 pixsf

* Hold the integrator's operating point with a very large inductor, which is
* noiseless and open above a few hertz.
ldc amp_out in 1e10

* column line, source and deselected pixels, as in the column level
xwire_far line_far 0 sky130_fd_pr__cap_mim_m3_1 w=17 l=17
rwire line_far col sky130_fd_pr__res_generic_m2 w=0.3 l=7680
xwire_near col 0 sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xdeselected col 0 col 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=2.32 as=0 pd=9.16 ps=0 m=511
xsource col vbn_col 0 colsrc

* sample-and-hold with its gated buffer pair, which loads the hold nodes
vpre_off pre_off 0 0
vpre_b_off pre_b_off 0 {vdd}
vtrack_off track_off 0 {vdd}
vosel_off osel_off 0 0
vosel_b_off osel_b_off 0 {vdd}
xhold col shr shr_b shr_e shs shs_b shs_e vcm clamp outr inr outs ins vdd 0 dsh
xgated inr ins outr outs vcm busr_idle buss_idle pre_off pre_b_off track_off osel_off osel_b_off shr_b vbp vdd 0 colbuf
xbusr_idle busr_idle 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xbuss_idle buss_idle 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* second copy for the readout: every sampling switch open, pair awake and
* driving the bus, held at its operating point by very large inductors
* The sources in series stand for the charge on each hold capacitor, and put
* the outputs at 0.45 V, the middle of their range.
vidle col_idle 0 0.45
vopen open 0 0
vopen_b open_b 0 {vdd}
vpre pre 0 {vdd}
vpre_b pre_b 0 0
vtrack track 0 0
vosel osel 0 {vdd}
vosel_b osel_b 0 0
xhold_read col_idle open open_b open open open_b open vcm clamp read_outr read_inr read_outs read_ins vdd 0 dsh
xbuffer read_inr read_ins read_outr read_outs vcm busr buss pre pre_b track osel osel_b open_b vbp vdd 0 colbuf
* Hold inductors of 1e14 H put their tank with the hold capacitor near 0.01 Hz,
* below the 1 Hz bound of the integration.
lr read_outr held_r 1e14
vheld_r held_r read_inr 0.2
ls read_outs held_s 1e14
vheld_s held_s read_ins 0.2

* Each buffer's own reference floats on its capacitor while the pair is
* awake, so very large inductors hold it at vcm for the operating point.
lrefr vcm xbuffer.refr 1e14
lrefs vcm xbuffer.refs 1e14

xbusr busr 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xbuss buss 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.control
set num_threads=1
set noaskquit

* check the operating point
op
echo "amp_out_v = $&v(amp_out)"
echo "col_v = $&v(col)"
echo "hold_v = $&v(outs)"
echo "bus_v = $&v(buss)"

* noise across the signal hold capacitor
* Start at 1 Hz, one over a one-second record of frames. Slower drift moves
* the record's mean and counts as offset, not as temporal noise.
noise v(outs,ins) vdet dec 20 1 1g 1
setplot noise1

* split each device into white and 1/f parts, by stage
let zero = 0 * frequency
let ctia_white = zero
let follower_white = zero
let bias_white = zero
let vcm_white = zero
let vcm_flicker = zero
let flicker = zero

foreach d xm1 xm2 xm5 xm6 xm8 xm10 xm11 xm13
  let total = onoise.m.xamp.{$d}.msky130_fd_pr__nfet_01v8^2
  let part = onoise.m.xamp.{$d}.msky130_fd_pr__nfet_01v8.1overf^2
  let ctia_white = ctia_white + total - part
  let flicker = flicker + part
end
foreach d xm3 xm4 xm7 xm9 xm12
  let total = onoise.m.xamp.{$d}.msky130_fd_pr__pfet_01v8^2
  let part = onoise.m.xamp.{$d}.msky130_fd_pr__pfet_01v8.1overf^2
  let ctia_white = ctia_white + total - part
  let flicker = flicker + part
end

foreach d xfollower.xm1 xfollower.xm2 xsource.xm1
  let total = onoise.m.{$d}.msky130_fd_pr__nfet_01v8^2
  let part = onoise.m.{$d}.msky130_fd_pr__nfet_01v8.1overf^2
  let follower_white = follower_white + total - part
  let flicker = flicker + part
end

foreach d xm1 xm2 xm3 xm4 xm5 xm6 xm7 xm11 xm12
  let total = onoise.m.xbias.{$d}.msky130_fd_pr__nfet_01v8^2
  let part = onoise.m.xbias.{$d}.msky130_fd_pr__nfet_01v8.1overf^2
  let bias_white = bias_white + total - part
  let flicker = flicker + part
end
foreach d xm8 xm9 xm10
  let total = onoise.m.xbias.{$d}.msky130_fd_pr__pfet_01v8^2
  let part = onoise.m.xbias.{$d}.msky130_fd_pr__pfet_01v8.1overf^2
  let bias_white = bias_white + total - part
  let flicker = flicker + part
end
foreach d xr1.rbody xr1.rhead xr2.x0.rbody xr2.x0.rhead xr3.x0.rbody xr3.x0.rhead
  let bias_white = bias_white + onoise_r.xbias.{$d}_thermal^2
  let flicker = flicker + onoise_r.xbias.{$d}_1overf^2
end

* vcm source, which reaches each sample across its hold capacitor
foreach d xm3 xm4 xmn xmx
  let total = onoise.m.xvcmbuf.{$d}.msky130_fd_pr__nfet_01v8^2
  let part = onoise.m.xvcmbuf.{$d}.msky130_fd_pr__nfet_01v8.1overf^2
  let vcm_white = vcm_white + total - part
  let vcm_flicker = vcm_flicker + part
end
foreach d xmt xma xmb xmd xmp
  let total = onoise.m.xvcmbuf.{$d}.msky130_fd_pr__pfet_01v8^2
  let part = onoise.m.xvcmbuf.{$d}.msky130_fd_pr__pfet_01v8.1overf^2
  let vcm_white = vcm_white + total - part
  let vcm_flicker = vcm_flicker + part
end
foreach d xra.x0.rbody xra.x0.rhead xrb.x0.rbody xrb.x0.rhead
  let vcm_white = vcm_white + onoise_r.xvcmbuf.{$d}_thermal^2
  let vcm_flicker = vcm_flicker + onoise_r.xvcmbuf.{$d}_1overf^2
end

* The rest is the sampling network's own noise (the resistor, switches and
* line of the sample-and-hold), which is the sampled kTC.
let sample_white = onoise_spectrum^2 - ctia_white - follower_white - bias_white - vcm_white - flicker - vcm_flicker
let sample_var = integ(sample_white)
let sample_uv = 1e6 * sqrt(sample_var[length(sample_var) - 1])
if sample_uv < 10
  echo "error: the sampling network makes no noise"
  quit 1
end
echo "sample_ktc_uv = $&sample_uv"

* Count white noise once for each of the two samples, which are uncorrelated.
let ctia_var = integ(ctia_white)
let ctia_uv = 1e6 * sqrt(2 * ctia_var[length(ctia_var) - 1])
let ktc_uv = sqrt(2) * sample_uv
let follower_var = integ(follower_white)
let follower_uv = 1e6 * sqrt(2 * follower_var[length(follower_var) - 1])
let bias_var = integ(bias_white)
let bias_uv = 1e6 * sqrt(2 * bias_var[length(bias_var) - 1])
let vcm_white_var = integ(vcm_white)

* Weight 1/f noise by the double sampling, 30 us apart. The weight falls as
* the square of frequency below 5 kHz, so the lower bound barely matters here.
let cds = 4 * sin(pi * frequency * 30e-6)^2
let flicker_var = integ(flicker * cds)
let flicker_uv = 1e6 * sqrt(flicker_var[length(flicker_var) - 1])
let vcm_flicker_var = integ(vcm_flicker * cds)
let vcm_uv = 1e6 * sqrt(2 * vcm_white_var[length(vcm_white_var) - 1] + vcm_flicker_var[length(vcm_flicker_var) - 1])

set ctia_result = "$&ctia_uv"
set ktc_result = "$&ktc_uv"
set follower_result = "$&follower_uv"
set bias_result = "$&bias_uv"
set flicker_result = "$&flicker_uv"
set vcm_result = "$&vcm_uv"

* The pair reads both samples at once, so nothing cancels its noise. Integrate
* all of it on the differential bus, 1/f included, from the same 1 Hz bound.
noise v(busr,buss) vdet dec 20 1 1g
setplot noise3
let buffer_var = integ(onoise_spectrum^2)
let buffer_uv = 1e6 * sqrt(buffer_var[length(buffer_var) - 1])
set buffer_result = "$&buffer_uv"

* Each buffer samples its own reference from vcm when the pair wakes, through
* its own switch, so the two references add their kTC to the difference.
noise v(xgated.refr,vcm) vdet dec 20 1 1g
setplot noise5
let reference_var = integ(onoise_spectrum^2)
let reference_uv = 1e6 * sqrt(2 * reference_var[length(reference_var) - 1])
if reference_uv < 10
  echo "error: the sampled reference makes no noise"
  quit 1
end
let ctia_uv = $ctia_result
let ktc_uv = $ktc_result
let follower_uv = $follower_result
let bias_uv = $bias_result
let flicker_uv = $flicker_result
let vcm_uv = $vcm_result
let buffer_uv = $buffer_result

let total_uv = sqrt(ctia_uv^2 + ktc_uv^2 + follower_uv^2 + bias_uv^2 + vcm_uv^2 + flicker_uv^2 + buffer_uv^2 + reference_uv^2)
echo "ctia_uv = $&ctia_uv"
echo "ktc_uv = $&ktc_uv"
echo "follower_uv = $&follower_uv"
echo "bias_uv = $&bias_uv"
echo "vcm_uv = $&vcm_uv"
echo "flicker_uv = $&flicker_uv"
echo "buffer_uv = $&buffer_uv"
echo "reference_uv = $&reference_uv"
echo "total_uv = $&total_uv"
.endc
.end
