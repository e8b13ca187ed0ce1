vcm shift between the two sample openings

.include $ROOT/circuits/bank.spice

* line timing as in the chain
.param edge = 2n
.param trelease = 10u
.param tint = 30u
.param tropen = {trelease + 3u}
.param tsopen = {tropen + tint}
.param tsclose = {tsopen - 8u}
.param tstop = {tsopen + 1u}

* column levels
.param dark = 0.2
.param bright = 0.7
.param plate_shift = 0
.param vcm_level = 0.25

* supply and reference current, one set for each row order
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
iref_dark vdd iref_dark dc 2u
rref_dark vdd iref_dark 100meg
iref_bright vdd iref_bright dc 2u
rref_bright vdd iref_bright 100meg

* row controls, shared, 100 ohm source and 2 ns edges
vshr_e shr_e_src 0 pwl(0 {vdd} {tropen} {vdd} {tropen+edge} 0)
vshr shr_src 0 pwl(0 {vdd} {tropen+20n} {vdd} {tropen+20n+edge} 0)
vshr_b shr_b_src 0 pwl(0 0 {tropen+20n} 0 {tropen+20n+edge} {vdd})
* The signal branch samples through the CTIA reset too and opens at the
* release, so that its sample starts from the row's own reset level and not
* from the previous row's signal.
vshs_e shs_e_src 0 pwl(0 {vdd} {trelease} {vdd} {trelease+edge} 0 {tsclose} 0 {tsclose+edge} {vdd} {tsopen} {vdd} {tsopen+edge} 0)
vshs shs_src 0 pwl(0 {vdd} {trelease+20n} {vdd} {trelease+20n+edge} 0 {tsclose} 0 {tsclose+edge} {vdd} {tsopen+20n} {vdd} {tsopen+20n+edge} 0)
vshs_b shs_b_src 0 pwl(0 0 {trelease+20n} 0 {trelease+20n+edge} {vdd} {tsclose} {vdd} {tsclose+edge} 0 {tsopen+20n} 0 {tsopen+20n+edge} {vdd})
rshr_e shr_e_src shr_e 100
rshr shr_src shr 100
rshr_b shr_b_src shr_b 100
rshs_e shs_e_src shs_e 100
rshs shs_src shs 100
rshs_b shs_b_src shs_b 100

* CTIA reset, which the bias tracks its reference in
vtrack track_src 0 pwl(0 {vdd} {trelease} {vdd} {trelease+edge} 0)
rtrack track_src track 100

* dark row after a bright one: the lines stay at the reset level
vline_dark line_dark_src 0 {dark}
rline_dark line_dark_src line_dark 300
xbias_dark iref_dark track vbn_ctia_dark vbn_col_dark vbp_dark vcmref_dark vdd 0 bias
xbuffer_dark vcmref_dark vcm_dark vcm_dark vbp_dark vdd 0 vcmbuf
xbank_dark line_dark shr shr_b shr_e shs shs_b shs_e vcm_dark vdd 0 bank_load columns=64

* bright row after a dark one: the lines ramp from release to the signal opening
vline_bright line_bright_src 0 pwl(0 {dark} {trelease} {dark} {tsopen} {bright})
rline_bright line_bright_src line_bright 300
xbias_bright iref_bright track vbn_ctia_bright vbn_col_bright vbp_bright vcmref_bright vdd 0 bias
xbuffer_bright vcmref_bright vcm_bright vcm_bright vbp_bright vdd 0 vcmbuf
xbank_bright line_bright shr shr_b shr_e shs shs_b shs_e vcm_bright vdd 0 bank_load columns=64

* Start the plates where a completed read leaves them, not at the operating
* point. After gate-off each left plate holds its last column level and each
* right plate sits near vcm, shifted by plate_shift.
.ic v(xbank_dark.outr)={dark} v(xbank_dark.outs)={bright}
+ v(xbank_dark.inr)={vcm_level+plate_shift} v(xbank_dark.ins)={vcm_level+plate_shift}
.ic v(xbank_bright.outr)={dark} v(xbank_bright.outs)={dark}
+ v(xbank_bright.inr)={vcm_level+plate_shift} v(xbank_bright.ins)={vcm_level+plate_shift}

.tran 10n {tstop}

.control
set num_threads=1
save vcm_dark vcm_bright shr_e shs_e supply

* take vcm from the operating point for the right plates
op
let level = v(vcm_dark)
echo "vcm_v = $&level"
alterparam vcm_level = $&level
reset

run
let half = v(supply)/2
meas tran reset_dark find v(vcm_dark) when v(shr_e)=half fall=1
meas tran signal_dark find v(vcm_dark) when v(shs_e)=half fall=2
meas tran reset_bright find v(vcm_bright) when v(shr_e)=half fall=1
meas tran signal_bright find v(vcm_bright) when v(shs_e)=half fall=2
meas tran low_dark min v(vcm_dark)
meas tran high_dark max v(vcm_dark)
meas tran low_bright min v(vcm_bright)
meas tran high_bright max v(vcm_bright)
let shift_dark_uv = 1e6*abs(signal_dark - reset_dark)
let shift_bright_uv = 1e6*abs(signal_bright - reset_bright)
let shift_uv = max(shift_dark_uv, shift_bright_uv)
echo "vcm range, dark row: $&low_dark to $&high_dark V"
echo "vcm range, bright row: $&low_bright to $&high_bright V"
echo "shift_dark_uv = $&shift_dark_uv"
echo "shift_bright_uv = $&shift_bright_uv"
echo "shift_uv = $&shift_uv"
.endc
.end
