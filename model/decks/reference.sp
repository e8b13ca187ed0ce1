model reference: the channel on transistors at three levels and both gains

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/pixel.spice
.include $ROOT/circuits/column.spice
.include $ROOT/circuits/bus.spice

* line timing as the chain's, reset from the start of the run with shr closed
.param half = 100n
.param edge = 2n
.param trelease = 10u
.param tint = 30u
.param tropen = {trelease + 3u}
.param tsopen = {tropen + tint}
.param tsclose = {tsopen - 8u}
.param tscan = {tsopen + 0.3u}
.param tstop = {tscan + 8*half}

* detector currents, 10, 50 and 90 % of full scale at each gain
.param cint1 = 50f
.param cint2 = 200f
.param idark = 1p
.param iph_h1 = {0.1*0.5*cint1/tint}
.param iph_h2 = {0.5*0.5*cint1/tint}
.param iph_h3 = {0.9*0.5*cint1/tint}
.param iph_l1 = {0.1*0.5*(cint1+cint2)/tint}
.param iph_l2 = {0.5*0.5*(cint1+cint2)/tint}
.param iph_l3 = {0.9*0.5*(cint1+cint2)/tint}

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
cdet_h1 det_h1 vdet 50f
idet_h1 det_h1 vdet {iph_h1 + idark}
cdet_h2 det_h2 vdet 50f
idet_h2 det_h2 vdet {iph_h2 + idark}
cdet_h3 det_h3 vdet 50f
idet_h3 det_h3 vdet {iph_h3 + idark}
cdet_l1 det_l1 vdet 50f
idet_l1 det_l1 vdet {iph_l1 + idark}
cdet_l2 det_l2 vdet 50f
idet_l2 det_l2 vdet {iph_l2 + idark}
cdet_l3 det_l3 vdet 50f
idet_l3 det_l3 vdet {iph_l3 + idark}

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

* Start the signal plates where a dark read of the previous row leaves them.
* The reset plates follow the column through the closed shr.
.ic v(xcol_h1.outs)=0.2 v(xcol_h1.ins)=0.25 v(xcol_h2.outs)=0.2 v(xcol_h2.ins)=0.25
+ v(xcol_h3.outs)=0.2 v(xcol_h3.ins)=0.25 v(xcol_l1.outs)=0.2 v(xcol_l1.ins)=0.25
+ v(xcol_l2.outs)=0.2 v(xcol_l2.ins)=0.25 v(xcol_l3.outs)=0.2 v(xcol_l3.ins)=0.25

* six columns, the low-gain ones with their gain pins swapped, and the bus
xcol_h1 det_h1 vref rst rst_b hg hg_b sel shr shr_b shr_e shs shs_b shs_e vcm
+ pre_h1 osel_h1 busr_near buss_near vbn_ctia vbn_col vbp vdd vss column
xcol_h2 det_h2 vref rst rst_b hg hg_b sel shr shr_b shr_e shs shs_b shs_e vcm
+ pre_h2 osel_h2 busr_near buss_near vbn_ctia vbn_col vbp vdd vss column
xcol_h3 det_h3 vref rst rst_b hg hg_b sel shr shr_b shr_e shs shs_b shs_e vcm
+ pre_h3 osel_h3 busr_near buss_near vbn_ctia vbn_col vbp vdd vss column
xcol_l1 det_l1 vref rst rst_b hg_b hg sel shr shr_b shr_e shs shs_b shs_e vcm
+ pre_l1 osel_l1 busr_near buss_near vbn_ctia vbn_col vbp vdd vss column
xcol_l2 det_l2 vref rst rst_b hg_b hg sel shr shr_b shr_e shs shs_b shs_e vcm
+ pre_l2 osel_l2 busr_near buss_near vbn_ctia vbn_col vbp vdd vss column
xcol_l3 det_l3 vref rst rst_b hg_b hg sel shr shr_b shr_e shs shs_b shs_e vcm
+ pre_l3 osel_l3 busr_near buss_near vbn_ctia vbn_col vbp vdd vss column
xbusr busr_near busr vss busline
xbuss buss_near buss vss busline

* scan: each column wakes one half-clock before its output-select
.param t_h1 = {tscan}
.param t_h2 = {tscan + half}
.param t_h3 = {tscan + 2*half}
.param t_l1 = {tscan + 3*half}
.param t_l2 = {tscan + 4*half}
.param t_l3 = {tscan + 5*half}
vpre_h1 pre_h1_src 0 pwl(0 0 {t_h1} 0 {t_h1+edge} {vdd} {t_h1+2*half} {vdd} {t_h1+2*half+edge} 0)
vosel_h1 osel_h1_src 0 pwl(0 0 {t_h1+half} 0 {t_h1+half+edge} {vdd} {t_h1+2*half} {vdd} {t_h1+2*half+edge} 0)
vpre_h2 pre_h2_src 0 pwl(0 0 {t_h2} 0 {t_h2+edge} {vdd} {t_h2+2*half} {vdd} {t_h2+2*half+edge} 0)
vosel_h2 osel_h2_src 0 pwl(0 0 {t_h2+half} 0 {t_h2+half+edge} {vdd} {t_h2+2*half} {vdd} {t_h2+2*half+edge} 0)
vpre_h3 pre_h3_src 0 pwl(0 0 {t_h3} 0 {t_h3+edge} {vdd} {t_h3+2*half} {vdd} {t_h3+2*half+edge} 0)
vosel_h3 osel_h3_src 0 pwl(0 0 {t_h3+half} 0 {t_h3+half+edge} {vdd} {t_h3+2*half} {vdd} {t_h3+2*half+edge} 0)
vpre_l1 pre_l1_src 0 pwl(0 0 {t_l1} 0 {t_l1+edge} {vdd} {t_l1+2*half} {vdd} {t_l1+2*half+edge} 0)
vosel_l1 osel_l1_src 0 pwl(0 0 {t_l1+half} 0 {t_l1+half+edge} {vdd} {t_l1+2*half} {vdd} {t_l1+2*half+edge} 0)
vpre_l2 pre_l2_src 0 pwl(0 0 {t_l2} 0 {t_l2+edge} {vdd} {t_l2+2*half} {vdd} {t_l2+2*half+edge} 0)
vosel_l2 osel_l2_src 0 pwl(0 0 {t_l2+half} 0 {t_l2+half+edge} {vdd} {t_l2+2*half} {vdd} {t_l2+2*half+edge} 0)
vpre_l3 pre_l3_src 0 pwl(0 0 {t_l3} 0 {t_l3+edge} {vdd} {t_l3+2*half} {vdd} {t_l3+2*half+edge} 0)
vosel_l3 osel_l3_src 0 pwl(0 0 {t_l3+half} 0 {t_l3+half+edge} {vdd} {t_l3+2*half} {vdd} {t_l3+2*half+edge} 0)
rpre_h1 pre_h1_src pre_h1 1k
rosel_h1 osel_h1_src osel_h1 1k
rpre_h2 pre_h2_src pre_h2 1k
rosel_h2 osel_h2_src osel_h2 1k
rpre_h3 pre_h3_src pre_h3 1k
rosel_h3 osel_h3_src osel_h3 1k
rpre_l1 pre_l1_src pre_l1 1k
rosel_l1 osel_l1_src osel_l1 1k
rpre_l2 pre_l2_src pre_l2 1k
rosel_l2 osel_l2_src osel_l2 1k
rpre_l3 pre_l3_src pre_l3 1k
rosel_l3 osel_l3_src osel_l3 1k

* constants for the driver: currents and the row's timing
vhalf halfway 0 {vdd/2}
vcurrent_h1 current_h1 0 {iph_h1 + idark}
vcurrent_h2 current_h2 0 {iph_h2 + idark}
vcurrent_h3 current_h3 0 {iph_h3 + idark}
vcurrent_l1 current_l1 0 {iph_l1 + idark}
vcurrent_l2 current_l2 0 {iph_l2 + idark}
vcurrent_l3 current_l3 0 {iph_l3 + idark}
vtint tint_level 0 {tint}
vtclamp clamp_level 0 {tropen + 20n}
vtrelease release_level 0 {trelease}
vtwindow window_level 0 {tsopen - tsclose}
vtscan scan_level 0 {tscan + half}
vthalf half_level 0 {half}

.tran 5n {tstop}

.control
set num_threads=1
save v(busr) v(buss) v(halfway) v(tint_level) v(clamp_level)
+ v(release_level) v(window_level) v(scan_level) v(half_level)
+ v(current_h1) v(current_h2) v(current_h3) v(current_l1) v(current_l2) v(current_l3)
+ v(xcol_h1.osel) v(xcol_h2.osel) v(xcol_h3.osel) v(xcol_l1.osel) v(xcol_l2.osel) v(xcol_l3.osel)
run

* row timing from its start: reset release, shr opening, signal window,
* first output-select
let tint = v(tint_level)[0]
let t_clamp = v(clamp_level)[0]
let t_release = v(release_level)[0]
let t_window = v(window_level)[0]
let t_scan = v(scan_level)[0]
let t_half = v(half_level)[0]
echo "tint = $&tint"
echo "t_clamp = $&t_clamp"
echo "t_release = $&t_release"
echo "t_window = $&t_window"
echo "t_scan = $&t_scan"
echo "t_half = $&t_half"

* read each column at its sample instant, the falling edge of its select
foreach column h1 h2 h3 l1 l2 l3
  let sample = -1
  meas tran sample when v(xcol_{$column}.osel)=v(halfway) fall=1
  if sample < 0
    echo "reference: column $column has no sample instant"
    quit 1
  end
  meas tran busr_at find v(busr) at=sample
  meas tran buss_at find v(buss) at=sample
  let diff_mv = 1000 * (buss_at - busr_at)
  let current = v(current_{$column})[0]
  echo "reference: column $column at $&current A, busr $&busr_at V, buss $&buss_at V"
  echo "current_{$column} = $&current"
  echo "diff_{$column}_mv = $&diff_mv"
end
.endc

.end
