Sequencer co-simulation smoke test

.include rtl/seqr_cosim.spice

* Clock of 10 MHz, one cycle per half column clock
vclk clk 0 pulse(0 1.8 50n 1n 1n 49n 100n)

* Reset, load the window (3, 2), then start one line
vrst rst_n 0 pwl(0 0 120n 0 121n 1.8)
vload cfg_load 0 pwl(0 0 220n 0 221n 1.8 320n 1.8 321n 0)
vline line_start 0 pwl(0 0 420n 0 421n 1.8 520n 1.8 521n 0)
vhigh high 0 1.8
vlow low 0 0

xseq clk rst_n line_start cfg_load
+ high high low low low low
+ low high low low low low low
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

* Bridge the selects under test
aselect [ d_out_sel2 d_out_sel3 d_out_sel4 d_out_sel5 d_pre_sel2 d_pre_sel3 d_pre_sel4 d_pre_sel5 d_line_done d_clipped ]
+ [ out_sel2 out_sel3 out_sel4 out_sel5 pre_sel2 pre_sel3 pre_sel4 pre_sel5 line_done clipped ] seqr_dac

.control
set num_threads=1
save clk out_sel2 out_sel3 out_sel4 out_sel5 pre_sel2 pre_sel3 pre_sel4 pre_sel5 line_done clipped
tran 0.1n 1200n

* Find the clock edges. The fifth rising edge samples line_start.
let edge1 = -1
let edge2 = -1
let edge3 = -1
let edge4 = -1
meas tran edge1 when v(clk)=0.9 rise=6
meas tran edge2 when v(clk)=0.9 rise=7
meas tran edge3 when v(clk)=0.9 rise=8
meas tran edge4 when v(clk)=0.9 rise=9

* Find the select edges
let pre_sel3_rise = -1
let pre_sel3_fall = -1
let out_sel3_rise = -1
let out_sel3_fall = -1
let pre_sel4_rise = -1
let pre_sel4_fall = -1
let out_sel4_rise = -1
let out_sel4_fall = -1
let line_done_rise = -1
meas tran pre_sel3_rise when v(pre_sel3)=0.9 rise=1
meas tran pre_sel3_fall when v(pre_sel3)=0.9 fall=1
meas tran out_sel3_rise when v(out_sel3)=0.9 rise=1
meas tran out_sel3_fall when v(out_sel3)=0.9 fall=1
meas tran pre_sel4_rise when v(pre_sel4)=0.9 rise=1
meas tran pre_sel4_fall when v(pre_sel4)=0.9 fall=1
meas tran out_sel4_rise when v(out_sel4)=0.9 rise=1
meas tran out_sel4_fall when v(out_sel4)=0.9 fall=1
meas tran line_done_rise when v(line_done)=0.9 rise=1

* Compare each edge with the clock edge that should launch it
let passed = 0
let failed = 0
let names = 0
compose launch values edge1 edge3 edge2 edge3 edge2 edge4 edge3 edge4 edge4
foreach name pre_sel3_rise pre_sel3_fall out_sel3_rise out_sel3_fall pre_sel4_rise pre_sel4_fall out_sel4_rise out_sel4_fall line_done_rise
  let launch_ns = launch[names] / 1n
  let edge_ns = $name / 1n
  let delay_ns = edge_ns - launch_ns
  if edge_ns > 0 & delay_ns > 0 & delay_ns < 5
    let passed = passed + 1
    echo "$name = $&edge_ns ns (clock edge at $&launch_ns ns): pass"
  else
    let failed = failed + 1
    echo "$name = $&edge_ns ns (clock edge at $&launch_ns ns): FAIL"
  end
  let names = names + 1
end

* Check that the neighbours and clipped stay low
foreach name out_sel2 out_sel5 pre_sel2 pre_sel5 clipped
  if vecmax(v($name)) < 0.9
    let passed = passed + 1
    echo "$name stays low: pass"
  else
    let failed = failed + 1
    echo "$name went high: FAIL"
  end
end

echo "$&passed passed, $&failed failed"
if failed > 0
  quit 1
end
quit 0
.endc

.end
