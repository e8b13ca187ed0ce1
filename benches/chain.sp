ascolgate chain: four columns over the bus hand-over

.include circuits/pixel.spice
.include circuits/column.spice
.include circuits/bus.spice
.include circuits/bank.spice
.include rtl/seqr_cosim.spice

* column clock and line timing
.param fcol = 5e6
.param thalf = {0.5/fcol}
.param edge = 2n
.param trelease = 10u
.param tint = 30u
.param tropen = {trelease + 3u}
.param tsopen = {tropen + tint}
.param tsclose = {tsopen - 8u}
.param tscan = {tsopen + 0.3u}
.param tstop = {tscan + 8*thalf}

* detector currents, A and C at about 80 % and B and D at about 40 % of full
* scale. C and D run at low gain, so a gain switch that never adds Cint2 fails.
.param cint1 = 50f
.param cint2 = 200f
.param iph_a = {0.8*0.5*cint1/tint}
.param iph_b = {0.4*0.5*cint1/tint}
.param iph_c = {0.8*0.5*(cint1+cint2)/tint}
.param iph_d = {0.4*0.5*(cint1+cint2)/tint}
.param idark = 1p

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

* detectors
cdet_a det_a vdet 50f
idet_a det_a vdet {iph_a + idark}
cdet_b det_b vdet 50f
idet_b det_b vdet {iph_b + idark}
cdet_c det_c vdet 50f
idet_c det_c vdet {iph_c + idark}
cdet_d det_d vdet 50f
idet_d det_d vdet {iph_d + idark}

* row controls, shared by the bank, 100 ohm source and 2 ns edges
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
vlg lg_src 0 0
vlg_b lg_b_src 0 {vdd}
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
rlg lg_src lg 100
rlg_b lg_b_src lg_b 100

* rest of the bank, a dark row followed by a bright one
* Their lines rise from 0.2 to 0.7 V in the microsecond before the signal
* sample closes, so the bank's 62 signal branches charge through vcm.
vrest rest_src 0 pwl(0 0.2 {tsclose-1u} 0.2 {tsclose} 0.7)
rrest rest_src rest 1k
xbank rest shr shr_b shr_e shs shs_b shs_e vcm vdd vss bank_load

* Start the plates where a completed read of the previous row leaves them,
* not at the operating point. After gate-off each left plate holds its last
* column level and each right plate sits near vcm, shifted by plate_shift.
.param prev_reset = 0.2
.param prev_signal = 0.2
.param plate_shift = 0
.param vcm_level = 0.25
.ic v(xbank.outr)={prev_reset} v(xbank.outs)={prev_signal}
+ v(xbank.inr)={vcm_level+plate_shift} v(xbank.ins)={vcm_level+plate_shift}
.ic v(xcol_a.outr)={prev_reset} v(xcol_a.outs)={prev_signal}
+ v(xcol_a.inr)={vcm_level+plate_shift} v(xcol_a.ins)={vcm_level+plate_shift}
.ic v(xcol_b.outr)={prev_reset} v(xcol_b.outs)={prev_signal}
+ v(xcol_b.inr)={vcm_level+plate_shift} v(xcol_b.ins)={vcm_level+plate_shift}
.ic v(xcol_c.outr)={prev_reset} v(xcol_c.outs)={prev_signal}
+ v(xcol_c.inr)={vcm_level+plate_shift} v(xcol_c.ins)={vcm_level+plate_shift}
.ic v(xcol_d.outr)={prev_reset} v(xcol_d.outs)={prev_signal}
+ v(xcol_d.inr)={vcm_level+plate_shift} v(xcol_d.ins)={vcm_level+plate_shift}

* four columns and the bus
xcol_a det_a vref rst rst_b hg hg_b sel shr shr_b shr_e shs shs_b shs_e vcm
+ pre_a osel_a busr_near buss_near vbn_ctia vbn_col vbp vdd vss column
xcol_b det_b vref rst rst_b hg hg_b sel shr shr_b shr_e shs shs_b shs_e vcm
+ pre_b osel_b busr_near buss_near vbn_ctia vbn_col vbp vdd vss column
xcol_c det_c vref rst rst_b lg lg_b sel shr shr_b shr_e shs shs_b shs_e vcm
+ pre_c osel_c busr_near buss_near vbn_ctia vbn_col vbp vdd vss column
xcol_d det_d vref rst rst_b lg lg_b sel shr shr_b shr_e shs shs_b shs_e vcm
+ pre_d osel_d busr_near buss_near vbn_ctia vbn_col vbp vdd vss column
xbusr busr_near busr vss busline
xbuss buss_near buss vss busline

* constants for the measurement
vhalf half 0 {vdd/2}
videal_a ideal_a 0 {(iph_a + idark) * tint / cint1}
videal_b ideal_b 0 {(iph_b + idark) * tint / cint1}
videal_c ideal_c 0 {(iph_c + idark) * tint / (cint1 + cint2)}
videal_d ideal_d 0 {(iph_d + idark) * tint / (cint1 + cint2)}

* sequencer, window start 5 and width 4
* The clock starts 1 us before the scan. The sequencer is idle through the
* integration, and a running 10 MHz clock there only costs time steps.
.param tclock = {tscan - 1u}
vclk clk_src 0 pulse(0 {vdd} {tclock} {edge} {edge} {thalf/2-edge} {thalf})
rclk clk_src clk 100
vrst_n rst_n 0 pwl(0 0 {tclock+0.1u} 0 {tclock+0.1u+edge} {vdd})
vload cfg_load 0 pwl(0 0 {tclock+0.22u} 0 {tclock+0.22u+edge} {vdd} {tclock+0.22u+thalf} {vdd} {tclock+0.22u+thalf+edge} 0)
vline line_start 0 pwl(0 0 {tscan-thalf/4} 0 {tscan-thalf/4+edge} {vdd} {tscan+3*thalf/4} {vdd} {tscan+3*thalf/4+edge} 0)
vhigh high 0 {vdd}
vlow low 0 0
xsequencer clk rst_n line_start cfg_load
+ high low high low low low
+ low low high low low low low
+ d_out_sel0 d_out_sel1 d_out_sel2 d_out_sel3 d_out_sel4 d_out_sel5 d_out_sel6 d_out_sel7
+ d_out_sel8 d_out_sel9 d_out_sel10 d_out_sel11 d_out_sel12 d_out_sel13 d_out_sel14 d_out_sel15
+ d_out_sel16 d_out_sel17 d_out_sel18 d_out_sel19 d_out_sel20 d_out_sel21 d_out_sel22 d_out_sel23
+ d_out_sel24 d_out_sel25 d_out_sel26 d_out_sel27 d_out_sel28 d_out_sel29 d_out_sel30 d_out_sel31
+ d_out_sel32 d_out_sel33 d_out_sel34 d_out_sel35 d_out_sel36 d_out_sel37 d_out_sel38 d_out_sel39
+ d_out_sel40 d_out_sel41 d_out_sel42 d_out_sel43 d_out_sel44 d_out_sel45 d_out_sel46 d_out_sel47
+ d_out_sel48 d_out_sel49 d_out_sel50 d_out_sel51 d_out_sel52 d_out_sel53 d_out_sel54 d_out_sel55
+ d_out_sel56 d_out_sel57 d_out_sel58 d_out_sel59 d_out_sel60 d_out_sel61 d_out_sel62 d_out_sel63
+ d_pre_sel0 d_pre_sel1 d_pre_sel2 d_pre_sel3 d_pre_sel4 d_pre_sel5 d_pre_sel6 d_pre_sel7
+ d_pre_sel8 d_pre_sel9 d_pre_sel10 d_pre_sel11 d_pre_sel12 d_pre_sel13 d_pre_sel14 d_pre_sel15
+ d_pre_sel16 d_pre_sel17 d_pre_sel18 d_pre_sel19 d_pre_sel20 d_pre_sel21 d_pre_sel22 d_pre_sel23
+ d_pre_sel24 d_pre_sel25 d_pre_sel26 d_pre_sel27 d_pre_sel28 d_pre_sel29 d_pre_sel30 d_pre_sel31
+ d_pre_sel32 d_pre_sel33 d_pre_sel34 d_pre_sel35 d_pre_sel36 d_pre_sel37 d_pre_sel38 d_pre_sel39
+ d_pre_sel40 d_pre_sel41 d_pre_sel42 d_pre_sel43 d_pre_sel44 d_pre_sel45 d_pre_sel46 d_pre_sel47
+ d_pre_sel48 d_pre_sel49 d_pre_sel50 d_pre_sel51 d_pre_sel52 d_pre_sel53 d_pre_sel54 d_pre_sel55
+ d_pre_sel56 d_pre_sel57 d_pre_sel58 d_pre_sel59 d_pre_sel60 d_pre_sel61 d_pre_sel62 d_pre_sel63
+ d_line_done d_clipped seqr_cosim
aselect [ d_pre_sel5 d_out_sel5 d_pre_sel6 d_out_sel6 d_pre_sel7 d_out_sel7 d_pre_sel8 d_out_sel8 ]
+ [ pre_a osel_a pre_b osel_b pre_c osel_c pre_d osel_d ] seqr_dac

.tran 5n {tstop}

.control
set num_threads=1
save v(busr) v(buss) v(half) v(vcm) v(shr_e) v(shs_e) v(ideal_a) v(ideal_b) v(ideal_c) v(ideal_d)
+ v(xcol_a.osel) v(xcol_b.osel) v(xcol_c.osel) v(xcol_d.osel)
run

* Read each column at its sample instant, the falling edge of its select
let t_a = -1
meas tran t_a when v(xcol_a.osel)=v(half) fall=1
if t_a < 0
  echo "chain: column a has no sample instant"
  quit 1
end
meas tran vr_a find v(busr) at=t_a
meas tran vs_a find v(buss) at=t_a
let out_a = vs_a - vr_a
let ideal_a = v(ideal_a)[0]

let t_b = -1
meas tran t_b when v(xcol_b.osel)=v(half) fall=1
if t_b < 0
  echo "chain: column b has no sample instant"
  quit 1
end
meas tran vr_b find v(busr) at=t_b
meas tran vs_b find v(buss) at=t_b
let out_b = vs_b - vr_b
let ideal_b = v(ideal_b)[0]

let t_c = -1
meas tran t_c when v(xcol_c.osel)=v(half) fall=1
if t_c < 0
  echo "chain: column c has no sample instant"
  quit 1
end
meas tran vr_c find v(busr) at=t_c
meas tran vs_c find v(buss) at=t_c
let out_c = vs_c - vr_c
let ideal_c = v(ideal_c)[0]

let t_d = -1
meas tran t_d when v(xcol_d.osel)=v(half) fall=1
if t_d < 0
  echo "chain: column d has no sample instant"
  quit 1
end
meas tran vr_d find v(busr) at=t_d
meas tran vs_d find v(buss) at=t_d
let out_d = vs_d - vr_d
let ideal_d = v(ideal_d)[0]

* Compare vcm where the two samples open, which adds straight to the output
meas tran vcm_reset find v(vcm) when v(shr_e)=v(half) fall=1
meas tran vcm_signal find v(vcm) when v(shs_e)=v(half) fall=2
let vcm_shift_uv = 1e6 * (vcm_signal - vcm_reset)
echo "vcm_shift_uv = $&vcm_shift_uv"

* Compare with the charge over Cint, at both gains
let gain_error_high_pct = 100 * abs(out_a / ideal_a - 1)
let gain_error_low_pct = 100 * abs(out_c / ideal_c - 1)
let gain_error_pct = max(gain_error_high_pct, gain_error_low_pct)
let ratio_error_pct = 100 * abs((out_a / out_b) / (ideal_a / ideal_b) - 1)
let ratio_error_low_pct = 100 * abs((out_c / out_d) / (ideal_c / ideal_d) - 1)
let vr_mv = 1000 * vr_a
let vs_mv = 1000 * vs_a
let out_a_mv = 1000 * out_a
let out_b_mv = 1000 * out_b
let out_c_mv = 1000 * out_c
let out_d_mv = 1000 * out_d
echo "vr_mv = $&vr_mv"
echo "vs_mv = $&vs_mv"
echo "out_a_mv = $&out_a_mv"
echo "out_b_mv = $&out_b_mv"
echo "out_c_mv = $&out_c_mv"
echo "out_d_mv = $&out_d_mv"
echo "gain_error_high_pct = $&gain_error_high_pct"
echo "gain_error_low_pct = $&gain_error_low_pct"
echo "ratio_error_low_pct = $&ratio_error_low_pct"
echo "gain_error_pct = $&gain_error_pct"
echo "ratio_error_pct = $&ratio_error_pct"
.endc

.end
