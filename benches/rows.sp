buffer pair memory over rows of continuous scanning

* line timing as in the chain, one read of the live column a line
.param fcol = 5e6
.param half = {0.5/fcol}
.param edge = 2n
.param trelease = 10u
.param tint = 30u
.param tropen = {trelease + 3u}
.param tsopen = {tropen + tint}
.param tsclose = {tsopen - 8u}
.param tline = {tsopen + 640*half}
.param tread = {tsopen + 1.5u}
.param tstop = {3*tline + tread + 4*half}

* column levels: reset 0.2 V every row, then the signal of each row
.param dark = 0.2
.param bright = 0.7
.param signal1 = {bright}
.param signal2 = {bright}
.param signal3 = {dark}
.param signal4 = {bright}
.param neighbour = 0.2

* blocks around the pair, for a configuration that lists only the pair
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/dsh.spice
.include $ROOT/circuits/seldrv.spice
.include $ROOT/circuits/vcmbuf.spice

* supply with its own impedance
vsupply supply 0 {vdd}
rsupply supply vdd 1
xdecap vdd 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* reference current and bias
iref vdd iref dc 2u
rref vdd iref 100meg
xbias iref rst vbn_ctia vbn_col vbp vcmref vdd 0 bias
xvcmbuf vcmref vcm vcm vbp vdd 0 vcmbuf

* row phases, every line, 100 ohm source and 2 ns edges
* rst stands for the CTIA reset, which refreshes the bank's vcm reference
vrst rst_src 0 pulse({vdd} 0 {trelease} {edge} {edge} {tline-trelease-2*edge} {tline})
rrst rst_src rst 100
vshr_e shr_e_src 0 pulse({vdd} 0 {tropen} {edge} {edge} {tline-tropen-2*edge} {tline})
vshr shr_src 0 pulse({vdd} 0 {tropen+20n} {edge} {edge} {tline-tropen-20n-2*edge} {tline})
vshr_b shr_b_src 0 pulse(0 {vdd} {tropen+20n} {edge} {edge} {tline-tropen-20n-2*edge} {tline})
* The signal branch also samples through the CTIA reset and opens at the
* release, so each row's signal sample starts from that row's reset level and
* not from the last row's signal.
vshs_e shs_e_src 0 pwl(0 {vdd} {trelease} {vdd} {trelease+edge} 0 {tsclose} 0 {tsclose+edge} {vdd}
+ {tsopen} {vdd} {tsopen+edge} 0 {tline-edge} 0 {tline} {vdd} r=0)
vshs shs_src 0 pwl(0 {vdd} {trelease+20n} {vdd} {trelease+20n+edge} 0 {tsclose} 0 {tsclose+edge} {vdd}
+ {tsopen+20n} {vdd} {tsopen+20n+edge} 0 {tline-edge} 0 {tline} {vdd} r=0)
vshs_b shs_b_src 0 pwl(0 0 {trelease+20n} 0 {trelease+20n+edge} {vdd} {tsclose} {vdd} {tsclose+edge} 0
+ {tsopen+20n} 0 {tsopen+20n+edge} {vdd} {tline-edge} {vdd} {tline} 0 r=0)
rshr_e shr_e_src shr_e 100
rshr shr_src shr 100
rshr_b shr_b_src shr_b 100
rshs_e shs_e_src shs_e 100
rshs shs_src shs 100
rshs_b shs_b_src shs_b 100

* anti-eclipse clamps, working
rclamp clamp vbp 1

* live column: back to the reset level at each line start, then a ramp to the
* row's signal that ends as the signal sample closes
vcoll coll_src 0 pwl(0 {dark} {trelease} {dark} {tsclose} {signal1}
+ {tline} {signal1} {tline+10n} {dark} {tline+trelease} {dark} {tline+tsclose} {signal2}
+ {2*tline} {signal2} {2*tline+10n} {dark} {2*tline+trelease} {dark} {2*tline+tsclose} {signal3}
+ {3*tline} {signal3} {3*tline+10n} {dark} {3*tline+trelease} {dark} {3*tline+tsclose} {signal4})
xrcoll coll_src coll 0 sky130_fd_pr__res_high_po_0p35 l=10
vprel prel_src 0 pulse(0 {vdd} {tread+half} 1n 1n {2*half-1n} {tline})
voseli osell_src 0 pulse(0 {vdd} {tread+2*half} 1n 1n {half-1n} {tline})
rprel prel_src pre_inl 1k
roseli osell_src osel_inl 1k
xholdl coll shr shr_b shr_e shs shs_b shs_e vcm clamp outrl inrl outsl insl vdd 0 dsh
xdriverl pre_inl osel_inl prel pre_bl trackl osell osel_bl vdd 0 seldrv
xbufferl inrl insl outrl outsl vcm busr buss prel pre_bl trackl osell osel_bl shr_b vbp vdd 0 colbuf

* neighbour column: the same level every row, drives the bus for a microsecond
* before the live read. It stands for the 639 reads between two reads of the
* live column, so no bus level is left over from the live column's last row.
vcoln coln_src 0 {neighbour}
xrcoln coln_src coln 0 sky130_fd_pr__res_high_po_0p35 l=10
vpren pren_src 0 pulse(0 {vdd} {tread-1u} 1n 1n {1u+2*half-1n} {tline})
voseln oseln_src 0 pulse(0 {vdd} {tread-0.9u} 1n 1n {0.9u+half-1n} {tline})
rpren pren_src pre_inn 1k
roseln oseln_src osel_inn 1k
xholdn coln shr shr_b shr_e shs shs_b shs_e vcm clamp outrn inrn outsn insn vdd 0 dsh
xdrivern pre_inn osel_inn pren pre_bn trackn oseln osel_bn vdd 0 seldrv
xbuffern inrn insn outrn outsn vcm busr buss pren pre_bn trackn oseln osel_bn shr_b vbp vdd 0 colbuf

* bus lines with the next stage
.include $ROOT/circuits/bus.spice
xbusr busr busr_far 0 busline
xbuss buss buss_far 0 busline

.tran 200n {tstop}

.control
set num_threads=1
save busr buss prel osell inrl insl vdd

* order 1: bright, bright, dark, bright
run
let wake_level = v(prel)/v(vdd)
let sample_level = v(osell)/v(vdd)
let diff = v(buss) - v(busr)
meas tran wake1 when wake_level=0.5 rise=1
meas tran sample1 when sample_level=0.5 fall=1
meas tran read1 find diff at=$&sample1
meas tran inr1 min v(inrl) from=$&wake1 to=$&sample1
meas tran ins1 min v(insl) from=$&wake1 to=$&sample1
meas tran wake2 when wake_level=0.5 rise=2
meas tran sample2 when sample_level=0.5 fall=2
meas tran read2 find diff at=$&sample2
meas tran inr2 min v(inrl) from=$&wake2 to=$&sample2
meas tran ins2 min v(insl) from=$&wake2 to=$&sample2
meas tran wake3 when wake_level=0.5 rise=3
meas tran sample3 when sample_level=0.5 fall=3
meas tran read3 find diff at=$&sample3
meas tran inr3 min v(inrl) from=$&wake3 to=$&sample3
meas tran ins3 min v(insl) from=$&wake3 to=$&sample3
meas tran wake4 when wake_level=0.5 rise=4
meas tran sample4 when sample_level=0.5 fall=4
meas tran read4 find diff at=$&sample4
meas tran inr4 min v(inrl) from=$&wake4 to=$&sample4
meas tran ins4 min v(insl) from=$&wake4 to=$&sample4
let floor = min(inr1, ins1)
let floor = min(floor, inr2)
let floor = min(floor, ins2)
let floor = min(floor, inr3)
let floor = min(floor, ins3)
let floor = min(floor, inr4)
let floor = min(floor, ins4)
echo "rows: order 1 reads $&read1 $&read2 $&read3 $&read4 V, lowest input $&floor V"

* order 2: bright, dark, dark, bright
alterparam signal2 = {dark}
alterparam signal3 = {dark}
reset
run
let wake_level = v(prel)/v(vdd)
let sample_level = v(osell)/v(vdd)
let diff = v(buss) - v(busr)
meas tran wake1 when wake_level=0.5 rise=1
meas tran sample1 when sample_level=0.5 fall=1
meas tran read1 find diff at=$&sample1
meas tran inr1 min v(inrl) from=$&wake1 to=$&sample1
meas tran ins1 min v(insl) from=$&wake1 to=$&sample1
meas tran wake2 when wake_level=0.5 rise=2
meas tran sample2 when sample_level=0.5 fall=2
meas tran read2 find diff at=$&sample2
meas tran inr2 min v(inrl) from=$&wake2 to=$&sample2
meas tran ins2 min v(insl) from=$&wake2 to=$&sample2
meas tran wake3 when wake_level=0.5 rise=3
meas tran sample3 when sample_level=0.5 fall=3
meas tran read3 find diff at=$&sample3
meas tran inr3 min v(inrl) from=$&wake3 to=$&sample3
meas tran ins3 min v(insl) from=$&wake3 to=$&sample3
meas tran wake4 when wake_level=0.5 rise=4
meas tran sample4 when sample_level=0.5 fall=4
meas tran read4 find diff at=$&sample4
meas tran inr4 min v(inrl) from=$&wake4 to=$&sample4
meas tran ins4 min v(insl) from=$&wake4 to=$&sample4
let floor = min(inr1, ins1)
let floor = min(floor, inr2)
let floor = min(floor, ins2)
let floor = min(floor, inr3)
let floor = min(floor, ins3)
let floor = min(floor, inr4)
let floor = min(floor, ins4)
echo "rows: order 2 reads $&read1 $&read2 $&read3 $&read4 V, lowest input $&floor V"

* Compare each bright read after a dark row with the bright read after a
* bright row
let after_dark_mv = 1000*abs(tran1.read4 - tran1.read2)
let after_two_dark_mv = 1000*abs(tran2.read4 - tran1.read2)
let memory_mv = max(after_dark_mv, after_two_dark_mv)
let input_min_v = min(tran1.floor, tran2.floor)
echo "after_dark_mv = $&after_dark_mv"
echo "after_two_dark_mv = $&after_two_dark_mv"
echo "memory_mv = $&memory_mv"
echo "input_min_v = $&input_min_v"
.endc
.end
