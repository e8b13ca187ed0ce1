ascolgate linearity: one column at 16 photocurrent levels

.include circuits/pixel.spice
.include circuits/column.spice
.include circuits/bus.spice
.include circuits/bank.spice

* line timing, as in the chain bench, after a pre-phase
.param fcol = 5e6
.param thalf = {0.5/fcol}
.param edge = 2n
.param tpre_start = 0.2u
.param tpre = 2.2u
.param trelease = {tpre + 10u}
.param tint = 30u
.param tropen = {trelease + 3u}
.param tsopen = {tropen + tint}
.param tsclose = {tsopen - 8u}
.param tscan = {tsopen + 0.3u}
.param tstop = {tscan + 2*thalf + 50n}

* photocurrent and pre-phase, set for each run from the control block
.param idark = 1p
.param iph = 0
.param ipre = 0
.param rst_pre = {vdd}
.param high_gain = 1
.param cint = {high_gain ? 50f : 250f}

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

* detector
* The pre-phase acts only in the lag run, which releases the reset and drives
* a large photocurrent until tpre. Every other run sits in reset from the start.
cdet det vdet 50f
idet det vdet pwl(0 {idark} {tpre_start} {idark} {tpre_start+edge} {ipre+idark}
+ {tpre} {ipre+idark} {tpre+edge} {iph+idark})

* row controls, 100 ohm source and 2 ns edges
vrst rst_src 0 pwl(0 {vdd} {tpre_start} {vdd} {tpre_start+edge} {rst_pre} {tpre} {rst_pre}
+ {tpre+edge} {vdd} {trelease} {vdd} {trelease+edge} 0)
vrst_b rst_b_src 0 pwl(0 0 {tpre_start} 0 {tpre_start+edge} {vdd-rst_pre} {tpre} {vdd-rst_pre}
+ {tpre+edge} 0 {trelease} 0 {trelease+edge} {vdd})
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
vhg hg_src 0 {high_gain * vdd}
vhg_b hg_b_src 0 {(1 - high_gain) * vdd}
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
* Their lines ramp with the live one, about 0.5 V at full scale, so the load
* that the bank puts on vcm follows the level.
.param ifull = {0.5*cint/tint}
vrest rest_src 0 pwl(0 0.2 {tropen} 0.2 {tsopen} {0.2 + 0.5*iph/ifull})
rrest rest_src rest 1k
xbank rest shr shr_b shr_e shs shs_b shs_e vcm vdd vss bank_load

* column and bus
xcol det vref rst rst_b hg hg_b sel shr shr_b shr_e shs shs_b shs_e vcm
+ pre_in osel_in busr_near buss_near vbn_ctia vbn_col vbp vdd vss column
xbusr busr_near busr vss busline
xbuss buss_near buss vss busline

vhalf half 0 {vdd/2}

* Every edge is a breakpoint and the bus settling is under step control, so
* the step is only limited to 100 ns. A 10 ns limit moved the first three
* levels by at most 21 uV at tt and took about three times as long.
.tran 0.1u {tstop} 0 0.1u

.control
set num_threads=1
save v(busr) v(buss) v(half) v(xcol.osel)

* levels from dark to full scale, 0.5 V on Cint in the 30 us integration
* Runs 0 to 15 are at high gain (50 fF), runs 16 to 31 at low gain (250 fF),
* and run 32 is the dark pixel saturated before its line, at high gain.
let levels = 16
let full = 0.5 * 50e-15 / 30e-6
let currents = vector(levels) * full / (levels - 1)
let currents_low = 5 * currents
let outputs = vector(2 * levels + 1)
let lag_run = 2 * levels

* The lag run's 50 nA is 60 times full scale, so the amplifier saturates
* within 1 us and the reset branch sits at its clamp when the reset begins.
let run = 0
while run <= lag_run
  if run < levels
    let current = currents[run]
    alterparam iph = $&current
  end
  if run >= levels & run < lag_run
    let current = currents_low[run - levels]
    alterparam iph = $&current
    alterparam high_gain = 0
  end
  if run = lag_run
    let current = 0
    alterparam iph = 0
    alterparam high_gain = 1
    alterparam ipre = 50n
    alterparam rst_pre = 0
  end
  reset
  run

  * sample at the falling output select
  let t_sample = -1
  let vr = -1
  let vs = -1
  meas tran t_sample when v(xcol.osel)=v(half) fall=1
  meas tran vr find v(busr) at=t_sample
  meas tran vs find v(buss) at=t_sample
  if (t_sample < 0) | (vr < 0) | (vs < 0)
    echo "error: run $&run: no sample"
    quit 1
  end
  let outputs[run] = vs - vr
  echo "run $&run: iph $&current A, vr $&vr V, vs $&vs V"
  let run = run + 1
end

* write the levels for the linearity script, one table a gain
* The files are written only after every run has sampled, so a failed run
* leaves no table.
setplot new
let iph = currents
let vout = outputs[0,levels - 1]
setscale iph
set wr_singlescale
set wr_vecnames
wrdata inl.dat vout
let iph = currents_low
let vout = outputs[levels,2 * levels - 1]
setscale iph
shell mkdir -p low_gain
wrdata low_gain/inl.dat vout

* report the lag against the dark level without the pre-phase
let lag_mv = 1000 * (outputs[lag_run] - outputs[0])
echo "lag_mv = $&lag_mv"
.endc

.end
