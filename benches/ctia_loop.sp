* CTIA amplifier loop in reset

* The reset loop closes inside the cell, through the reset switch onto the
* inverting input, so it is not cut. The return ratio at the inverting input is
* taken from the closed loop instead: with vref driven, the differential input
* is vref - in and the returned signal is in, so T = v(in) / (v(vref) - v(in)).
* This holds as long as the pair rejects its common mode. Against a loop cut at
* the input device's gate on a copy of the cell it read about 3 degrees high at
* each corner, so read pm_deg with that margin.

* The loop is run at low gain. At high gain the 200 fF capacitor hangs from the
* output to vref, which slows the loop, but it also carries vref straight to
* the output, so this method cannot be used there.

* supply and reference current
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
iref vdd iref 2u
rref vdd iref 100meg
xbias iref rst vbn_ctia vbn_col vbp vcmref vdd 0 bias
xvcmbuf vcmref vcm vcm vbp vdd 0 vcmbuf

* detector and reference
vref vref_src 0 dc 0.75 ac 1
rref_out vref_src vref 100
vdet vdet 0 0.25
cdet in vdet 50f
idark in vdet 1p

* reset closed at low gain, row selected
vrst rst 0 {vdd}
vrstb rst_b 0 0
vsel sel 0 {vdd}
vhg hg 0 0
vhgb hg_b 0 {vdd}

* pixel
.include $ROOT/circuits/pixel.spice
xpixel in col sel vref rst rst_b hg hg_b vbn_ctia vdd 0 pixel

* column source and line
xsource col vbn_col 0 colsrc
xline col 0 sky130_fd_pr__cap_mim_m3_1 w=24 l=24

.control
set num_threads=1

* return ratio at the inverting input
op
ac dec 50 1 1g
let loop = v(in) / (v(vref) - v(in))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf when loop_db = 0 fall = 1
meas ac phase_at_ugf find loop_deg at = ugf

let pm_deg = 180 + phase_at_ugf
let ugf_mhz = ugf / 1e6
let dc_gain_db = loop_db[0]
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
