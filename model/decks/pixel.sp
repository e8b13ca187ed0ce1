model pixel: CTIA and follower levels and gains

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* line timing and detector currents, 80 % of full scale at each gain
.param edge = 2n
.param trelease = 10u
.param cint1 = 50f
.param cint2 = 200f
.param iph_high = {0.8*0.5*cint1/30u}
.param iph_low = {0.8*0.5*(cint1+cint2)/30u}
.param idark = 1p

* detector currents as levels, for the measurement
vcurrent_h current_h 0 {iph_high + idark}
vcurrent_l current_l 0 {iph_low + idark}

* supply, the CTIAs on their own sense source
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vctia ctia_src 0 {vdd}
rctia ctia_src vdd_ctia 0.1
vground vss 0 0

* references and bias
vreference reference 0 0.75
rreference reference vref 100
vdetector detector_common 0 0.25
rdetector detector_common vdet 100
iiref vdd iref 2u
rirefleak vdd iref 100meg
xbias iref rst vbn_ctia vbn_col vbp vcmref vdd vss bias

* row controls, 100 ohm source and 2 ns edges
vrst rst_src 0 pwl(0 {vdd} {trelease} {vdd} {trelease+edge} 0)
vrst_b rst_b_src 0 pwl(0 0 {trelease} 0 {trelease+edge} {vdd})
vsel sel_src 0 {vdd}
vhg hg_src 0 {vdd}
vhg_b hg_b_src 0 0
rrst rst_src rst 100
rrst_b rst_b_src rst_b 100
rsel sel_src sel 100
rhg hg_src hg 100
rhg_b hg_b_src hg_b 100

* high-gain pixel onto its column line
cdet_h det_h vdet 50f
idet_h det_h vdet {iph_high + idark}
xamp_h det_h amp_h vref rst rst_b hg hg_b vbn_ctia vdd_ctia vss ctia
xcwire_h amp_h vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xfollower_h amp_h far_h sel vdd vss pixsf
xwire_far_h far_h vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
rwire_h far_h col_h sky130_fd_pr__res_generic_m2 w=0.3 l=7680
xwire_near_h col_h vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xdeselected_h col_h vss col_h vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=2.32 as=0 pd=9.16 ps=0 m=511
vsense_h col_h source_h 0
xsource_h source_h vbn_col vss colsrc

* low-gain pixel onto its column line
cdet_l det_l vdet 50f
idet_l det_l vdet {iph_low + idark}
* gain pins swapped, so Cint2 is added
xamp_l det_l amp_l vref rst rst_b hg_b hg vbn_ctia vdd_ctia vss ctia
xcwire_l amp_l vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xfollower_l amp_l far_l sel vdd vss pixsf
xwire_far_l far_l vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
rwire_l far_l col_l sky130_fd_pr__res_generic_m2 w=0.3 l=7680
xwire_near_l col_l vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xdeselected_l col_l vss col_l vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=2.32 as=0 pd=9.16 ps=0 m=511
xsource_l col_l vbn_col vss colsrc

.control
set num_threads=1
save amp_h amp_l col_h col_l current_h current_l vctia#branch vsense_h#branch
tran 5n 40u

* levels in reset, just before the release
let reset_from = 9u
let reset_to = 9.9u
meas tran ctia_reset avg v(amp_h) from=$&reset_from to=$&reset_to
meas tran sf_reset avg v(col_h) from=$&reset_from to=$&reset_to

* gains over 26 us of integration, from 2 us after the release
let gain_from = 12u
let gain_to = 38u
meas tran amp_h_from find v(amp_h) at=$&gain_from
meas tran amp_h_to find v(amp_h) at=$&gain_to
meas tran amp_l_from find v(amp_l) at=$&gain_from
meas tran amp_l_to find v(amp_l) at=$&gain_to
meas tran col_h_from find v(col_h) at=$&gain_from
meas tran col_h_to find v(col_h) at=$&gain_to
let charge_high = v(current_h)[0] * (gain_to - gain_from)
let charge_low = v(current_l)[0] * (gain_to - gain_from)
let ctia_gain_high = (amp_h_to - amp_h_from) / charge_high
let ctia_gain_low = (amp_l_to - amp_l_from) / charge_low
let follower_gain = (col_h_to - col_h_from) / (amp_h_to - amp_h_from)

* supply of one CTIA and one column source, over the same window
let ctia_current = -i(vctia)
meas tran ctia_both avg ctia_current from=$&gain_from to=$&gain_to
meas tran i_colsrc avg i(vsense_h) from=$&gain_from to=$&gain_to
let i_ctia = ctia_both / 2

echo "pixel: CTIA output $&amp_h_from to $&amp_h_to V, column $&col_h_from to $&col_h_to V"
echo "ctia_reset = $&ctia_reset"
echo "sf_reset = $&sf_reset"
echo "ctia_gain_high = $&ctia_gain_high"
echo "ctia_gain_low = $&ctia_gain_low"
echo "follower_gain = $&follower_gain"
echo "i_ctia = $&i_ctia"
echo "i_colsrc = $&i_colsrc"
.endc
.end
