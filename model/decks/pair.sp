model pair: pedestals, settling, wake and currents of the hold and pair

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/bus.spice

.param start = 15.4u
.param half = 100n
.param edge = 1n
.param read = 1
.param reset_level = 0.2
.param signal_level = 0.7

* main supply, and own supplies for the pair, the hold and the bias
vsupply supply 0 {vdd}
rsupply supply vdd 1
xdecap vdd 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
vpair pair_src 0 {vdd}
rpair pair_src vdd_pair 0.1
vhold hold_src 0 {vdd}
rhold hold_src vdd_hold 0.1
vbias bias_src 0 {vdd}
rbias bias_src vdd_bias 0.1

* reference current and bias
iref vdd_bias iref dc 2u
rref vdd_bias iref 100meg
xbias iref vdd_bias vbn_ctia vbn_col vbp vcmref vdd_bias 0 bias
xvcmbuf vcmref vcm vcm vbp vdd_bias 0 vcmbuf

* sample phases, vcm switches first
* The signal branch tracks its level for 14.5 us, about ten time constants, so
* the held level carries no tracking error.
vshr shr_src 0 pwl(0 {vdd} 0.4u {vdd} {0.4u+2n} 0)
vshrb shrb_src 0 pwl(0 0 0.4u 0 {0.4u+2n} {vdd})
vshre shre_src 0 pwl(0 {vdd} 0.3u {vdd} {0.3u+2n} 0)
vshs shs_src 0 pwl(0 {vdd} 15u {vdd} {15u+2n} 0)
vshsb shsb_src 0 pwl(0 0 15u 0 {15u+2n} {vdd})
vshse shse_src 0 pwl(0 {vdd} 14.9u {vdd} {14.9u+2n} 0)
rshr shr_src shr 1k
rshrb shrb_src shr_b 1k
rshre shre_src shr_e 1k
rshs shs_src shs 1k
rshsb shsb_src shs_b 1k
rshse shse_src shs_e 1k

* column at the reset level, then at the signal level, clamp working
vcol col_src 0 pwl(0 {reset_level} 0.5u {reset_level} {0.5u+10n} {signal_level})
xrcol col_src col 0 sky130_fd_pr__res_high_po_0p35 l=10
rclamp clamp vbp 1
xhold col shr shr_b shr_e shs shs_b shs_e vcm clamp outr inr outs ins vdd_hold 0 dsh

* wake for one half-clock, then output-select held for 1 us
* With read = 0 output-select never rises, and pre stays high for the same time.
vpre pre_src 0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+half+1u} {vdd} {start+half+1u+edge} 0)
vosel osel_src 0 pwl(0 0 {start+half} 0 {start+half+edge} {vdd*read} {start+half+1u} {vdd*read} {start+half+1u+edge} 0)
rpre pre_src pre_in 1k
rosel osel_src osel_in 1k
xdriver pre_in osel_in pre pre_b track osel osel_b vdd 0 seldrv
xbuffer inr ins outr outs vcm busr buss pre pre_b track osel osel_b shr_b vbp vdd_pair 0 colbuf

* bus lines start at the other branch's level, so the 0.2 and 0.7 V read
* steps each line by 0.5 V, one up and one down
xbusr busr busr_far 0 busline
xbuss buss buss_far 0 busline
.ic v(busr)={signal_level} v(busr_far)={signal_level} v(buss)={reset_level} v(buss_far)={reset_level}

.control
set num_threads=1
save pre osel shr shs col vdd busr buss vpair#branch vhold#branch vbias#branch
* Tight tolerances, so that the off current is not buried in solver noise.
option abstol=1e-15 vntol=1e-9

* wake alone, output-select never rises
* The pair can drive once its supply current is up, taken as the last upward
* crossing of 90 % of its settled value. The held outputs, unloaded, come up
* later, and the bus does not wait for them.
alterparam read = 0
reset
tran 0.2n 16.6u 15.3u 2n
let pre_level = v(pre)/v(vdd)
let pair_current = -i(vpair)
meas tran wake_at when pre_level=0.5 rise=1
let settled_from = wake_at + 0.9u
let settled_to = wake_at + 1u
meas tran settled avg pair_current from=$&settled_from to=$&settled_to
let threshold = 0.9*settled
meas tran up_at when pair_current=$&threshold rise=last from=$&wake_at to=$&settled_to
let wake = up_at - wake_at
set wake_result = "$&wake"

* both branches at the reset level, bus lines already there
alterparam read = 1
alterparam signal_level = 0.2
reset
tran 0.2n 16.6u 0.05u 2n
let shr_level = v(shr)/v(vdd)
let shs_level = v(shs)/v(vdd)
let osel_level = v(osel)/v(vdd)
meas tran reset_open when shr_level=0.5 fall=1
meas tran signal_open when shs_level=0.5 fall=1
meas tran sample_at when osel_level=0.5 fall=1
meas tran column_r find v(col) at=$&reset_open
meas tran column_s find v(col) at=$&signal_open
meas tran busr_sampled find v(busr) at=$&sample_at
meas tran buss_sampled find v(buss) at=$&sample_at
let pedestal_r = busr_sampled - column_r
let pedestal_s = buss_sampled - column_s
set pedestal_r_result = "$&pedestal_r"
set pedestal_s_result = "$&pedestal_s"
set column_low_result = "$&column_s"
set bus_low_result = "$&buss_sampled"
echo "pair: both at $&column_r V, bus $&busr_sampled and $&buss_sampled V"

* full read: signal at 0.7 V, 0.5 V steps either way into the bus
alterparam signal_level = 0.7
reset
tran 0.2n 23u 0.05u 2n
let shs_level = v(shs)/v(vdd)
let pre_level = v(pre)/v(vdd)
let osel_level = v(osel)/v(vdd)
meas tran signal_open when shs_level=0.5 fall=1
meas tran column_s find v(col) at=$&signal_open
meas tran wake_at when pre_level=0.5 rise=1
meas tran select_at when osel_level=0.5 rise=1
meas tran sample_at when osel_level=0.5 fall=1
meas tran gated_at when pre_level=0.5 fall=1
meas tran buss_sampled find v(buss) at=$&sample_at

* gain of the signal branch, hold and pair from 0.2 to 0.7 V
let column_low = $column_low_result
let bus_low = $bus_low_result
let hold_gain = (buss_sampled - bus_low)/(column_s - column_low)

* slew from 20 to 60 % of each step, time constant from 10 mV to 1 mV of error
let final_at = sample_at - 20n
meas tran busr_start find v(busr) at=$&select_at
meas tran buss_start find v(buss) at=$&select_at
meas tran busr_final find v(busr) at=$&final_at
meas tran buss_final find v(buss) at=$&final_at
let busr_20 = busr_start + 0.2*(busr_final - busr_start)
let busr_60 = busr_start + 0.6*(busr_final - busr_start)
let buss_20 = buss_start + 0.2*(buss_final - buss_start)
let buss_60 = buss_start + 0.6*(buss_final - buss_start)
meas tran busr_t20 when v(busr)=$&busr_20 cross=1 from=$&select_at
meas tran busr_t60 when v(busr)=$&busr_60 cross=1 from=$&select_at
meas tran buss_t20 when v(buss)=$&buss_20 cross=1 from=$&select_at
meas tran buss_t60 when v(buss)=$&buss_60 cross=1 from=$&select_at
let slew_r = 0.4*abs(busr_final - busr_start)/(busr_t60 - busr_t20)
let slew_s = 0.4*abs(buss_final - buss_start)/(buss_t60 - buss_t20)
let slew = min(slew_r, slew_s)
let busr_error = abs(v(busr) - busr_final)
let buss_error = abs(v(buss) - buss_final)
meas tran busr_t10m when busr_error=10m fall=last from=$&select_at to=$&final_at
meas tran busr_t1m when busr_error=1m fall=last from=$&select_at to=$&final_at
meas tran buss_t10m when buss_error=10m fall=last from=$&select_at to=$&final_at
meas tran buss_t1m when buss_error=1m fall=last from=$&select_at to=$&final_at
let tau_r = (busr_t1m - busr_t10m)/ln(10)
let tau_s = (buss_t1m - buss_t10m)/ln(10)
let tau = max(tau_r, tau_s)

* pair current over its wake and output-select half-clocks, and gated
let pair_current = -i(vpair)
let active_to = wake_at + 2*(select_at - wake_at)
meas tran i_active avg pair_current from=$&wake_at to=$&active_to
let off_from = gated_at + 3u
let off_to = gated_at + 6.5u
meas tran i_off avg pair_current from=$&off_from to=$&off_to

* bias and vcm source while the pair is off, reference current included
let bias_current = -i(vbias)
meas tran i_bias avg bias_current from=$&off_from to=$&off_to

* clamp tail while shr is closed, from the hold's own supply
let hold_current = -i(vhold)
meas tran i_clamp avg hold_current from=0.1u to=0.3u

echo "pair: signal at $&column_s V, bus $&buss_sampled V"
echo "pair: slew $&slew_r and $&slew_s V/s, tau $&tau_r and $&tau_s s"
echo "pedestal_r = $pedestal_r_result"
echo "pedestal_s = $pedestal_s_result"
echo "hold_gain = $&hold_gain"
echo "tau = $&tau"
echo "slew = $&slew"
echo "wake = $wake_result"
echo "i_active = $&i_active"
echo "i_off = $&i_off"
echo "i_bias = $&i_bias"
echo "i_clamp = $&i_clamp"
.endc
.end
