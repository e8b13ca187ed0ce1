* Pixel and bias levels

* supply and reference current
vsupply vdd 0 {vdd}
iref vdd iref 2u
rref vdd iref 100meg
xbias iref vdd vbn_ctia vbn_col vbp vcmref vdd 0 bias
xvcmbuf vcmref vcm vcm vbp vdd 0 vcmbuf
itest 0 vcm dc 0 ac 1

* follower onto a loaded column, gate from the bench
vgate gate 0 0.75
vsel sel 0 {vdd}
xfollower gate col sel vdd 0 pixsf
vsense col col_source 0
xsource col_source vbn_col 0 colsrc

* deselected pixel with a saturated input, onto a line at its lowest level
vdesel_gate desel_gate 0 1.6
vdesel_line desel_line 0 0.13
vsel_off sel_off 0 0
xdeselected desel_gate desel_line sel_off vdd 0 pixsf

* amplifier open loop, inverting input from the bench
vref vref 0 0.75
vin in 0 0.75
vrst rst 0 0
vrstb rst_b 0 {vdd}
vhg hg 0 {vdd}
vhgb hg_b 0 0
xamp in amp_out vref rst rst_b hg hg_b vbn_ctia vdd 0 ctia
xload amp_out col_open sel vdd 0 pixsf
xsource_open col_open vbn_col 0 colsrc

* pixel in reset
vrst_on rst_on 0 {vdd}
vrstb_on rst_b_on 0 0
vdet vdet 0 0.25
cdet det vdet 50f
idark det vdet 1p
.include $ROOT/circuits/pixel.spice
xpixel det col_reset sel vref rst_on rst_b_on hg hg_b vbn_ctia vdd 0 pixel
xsource_reset col_reset vbn_col 0 colsrc

* copies of the bias users
vtail tail_drain 0 0.2
xtail tail_drain vbn_ctia 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=2.32 as=2.32 pd=9.16 ps=9.16
vpsense pdrain 0 1
xptail pdrain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=2.32 as=2.32 pd=9.16 ps=9.16

.control
set num_threads=1

* bias levels and currents
op
echo "vcm_v = $&v(vcm)"
let tail_na = -1e9 * i(vtail)
let column_ua = 1e6 * i(vsense)
let vbp_ua = 1e6 * i(vpsense)
echo "ctia_tail_na = $&tail_na"
echo "column_source_ua = $&column_ua"
echo "vbp_copy_ua = $&vbp_ua"
let deselected_na = 1e9 * i(vdesel_line)
echo "deselected_na = $&deselected_na"
echo "reset_out_v = $&v(xpixel.amp_out)"
echo "reset_col_v = $&v(col_reset)"

* vcm output resistance
ac lin 1 1k 1k
let vcm_rout_ohm = mag(v(vcm))
echo "vcm_rout_ohm = $&vcm_rout_ohm"

* column level against the follower gate
dc vgate 0.7 1.3 0.01
meas dc col_at_075_v find v(col) at = 0.75
meas dc col_at_125_v find v(col) at = 1.25
let sf_gain = (col_at_125_v - col_at_075_v) / 0.5
echo "follower_gain = $&sf_gain"

* amplifier gain over the output swing
dc vin 0.72 0.78 20u
let gain = -deriv(v(amp_out))
let in_swing = (v(amp_out) ge 0.75) & (v(amp_out) le 1.25)
let gain_in_swing = gain * in_swing + 1e9 * (1 - in_swing)
let ctia_gain_min = vecmin(gain_in_swing)
let ctia_gain_db = db(ctia_gain_min)
echo "ctia_gain_db = $&ctia_gain_db"
.endc
.end
