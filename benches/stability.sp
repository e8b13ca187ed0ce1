buffer pair loop gain

.param cload = 5p

* supply and reference current
vsupply vdd 0 {vdd}
iref vdd iref dc 2u
rref vdd iref 100meg
xbias iref vdd vbn_ctia vbn_col vbp vcmref vdd 0 bias
xvcmbuf vcmref vcm vcm vbp vdd 0 vcmbuf

* select logic held active
vpre pre_src 0 {vdd}
rpre pre_src pre_in 1k
vosel osel_src 0 {vdd}
rosel osel_src osel_in 1k
xdriver pre_in osel_in pre pre_b track osel osel_b vdd 0 seldrv

* hold with both samples taken
vcol col_src 0 0.45
rcol col_src col 10k
xhold col 0 vdd 0 0 vdd 0 vcm vbp loopr inr loops ins vdd 0 dsh

* buffer pair
xbuffer inr ins outr outs vcm busr buss pre pre_b track osel osel_b vdd vbp vdd 0 colbuf

* Each buffer's own reference floats on its capacitor while the pair is
* awake, so very large inductors hold it at vcm for the operating point.
* With 2 pF their tank sits near 1 Hz, three decades below the sweep's
* 1 kHz start, so they need not be as large as the noise bench's 1e14 H.
lrefr vcm xbuffer.refr 1e10
lrefs vcm xbuffer.refs 1e10

* bus loads on the far side of the output switches
rwirer busr loadr sky130_fd_pr__res_generic_m3 w=1 l=500
rwires buss loads sky130_fd_pr__res_generic_m3 w=1 l=500
.param side = {sqrt(cload/2e-15) - 0.15}
xloadr loadr 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xloads loads 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}

* Start the operating point at the loop's levels, because at ff and -20 C
* the solver does not find them from zero.
.nodeset v(outr)=0.45 v(outs)=0.45 v(inr)=0.25 v(ins)=0.25

* break the reset loop at the op-amp output
lbreakr outr loopr 1e6
cinjectr loopr injectr 1
vinjectr injectr 0 dc 0 ac 1
* the replica stands in for the hold capacitor in series with the op-amp input
creplicar outr 0 0.3p
* hold the output near 0.45 V at DC through a path that is open for AC
rlowr outr lowr 1g
clowr lowr 0 1
voffsetr lowr dcr dc 0.2
rdcr dcr inr 1g

* break the signal loop at the op-amp output
lbreaks outs loops 1e6
cinjects loops injects 1
vinjects injects 0 dc 0 ac 0
creplicas outs 0 0.3p
rlows outs lows 1g
clows lows 0 1
voffsets lows dcs dc 0.2
rdcs dcs ins 1g

.control
set num_threads=1
save outr outs loopr loops

* reset buffer loop
ac dec 40 1e3 2e9
let gain = -v(outr)/v(loopr)
let magnitude = db(gain)
let phase = 180/pi*cph(gain)
meas ac ugf_r when magnitude=0 fall=1
meas ac phase_r find phase at=ugf_r
meas ac dc_r find magnitude at=1e3
let pm_r = 180 + phase_r
echo "reset buffer: ugf $&ugf_r Hz, margin $&pm_r deg, gain at 1 kHz $&dc_r dB"

* signal buffer loop
alter @vinjectr[acmag] = 0
alter @vinjects[acmag] = 1
ac dec 40 1e3 2e9
let gain = -v(outs)/v(loops)
let magnitude = db(gain)
let phase = 180/pi*cph(gain)
meas ac ugf_s when magnitude=0 fall=1
meas ac phase_s find phase at=ugf_s
meas ac dc_s find magnitude at=1e3
let pm_s = 180 + phase_s
echo "signal buffer: ugf $&ugf_s Hz, margin $&pm_s deg, gain at 1 kHz $&dc_s dB"

* report the weaker buffer
let pm_r = ac1.pm_r
let ugf_r = ac1.ugf_r
if pm_r < pm_s
  let pm_deg = pm_r
  let ugf_mhz = ugf_r/1e6
else
  let pm_deg = pm_s
  let ugf_mhz = ugf_s/1e6
end
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
