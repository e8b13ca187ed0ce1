* Sequencer co-simulation

.subckt seqr_cosim
+ clk rst_n line_start cfg_load start0 start1 start2 start3
+ start4 start5 width0 width1 width2 width3 width4 width5
+ width6 out_sel0 out_sel1 out_sel2 out_sel3 out_sel4 out_sel5 out_sel6
+ out_sel7 out_sel8 out_sel9 out_sel10 out_sel11 out_sel12 out_sel13 out_sel14
+ out_sel15 out_sel16 out_sel17 out_sel18 out_sel19 out_sel20 out_sel21 out_sel22
+ out_sel23 out_sel24 out_sel25 out_sel26 out_sel27 out_sel28 out_sel29 out_sel30
+ out_sel31 out_sel32 out_sel33 out_sel34 out_sel35 out_sel36 out_sel37 out_sel38
+ out_sel39 out_sel40 out_sel41 out_sel42 out_sel43 out_sel44 out_sel45 out_sel46
+ out_sel47 out_sel48 out_sel49 out_sel50 out_sel51 out_sel52 out_sel53 out_sel54
+ out_sel55 out_sel56 out_sel57 out_sel58 out_sel59 out_sel60 out_sel61 out_sel62
+ out_sel63 pre_sel0 pre_sel1 pre_sel2 pre_sel3 pre_sel4 pre_sel5 pre_sel6
+ pre_sel7 pre_sel8 pre_sel9 pre_sel10 pre_sel11 pre_sel12 pre_sel13 pre_sel14
+ pre_sel15 pre_sel16 pre_sel17 pre_sel18 pre_sel19 pre_sel20 pre_sel21 pre_sel22
+ pre_sel23 pre_sel24 pre_sel25 pre_sel26 pre_sel27 pre_sel28 pre_sel29 pre_sel30
+ pre_sel31 pre_sel32 pre_sel33 pre_sel34 pre_sel35 pre_sel36 pre_sel37 pre_sel38
+ pre_sel39 pre_sel40 pre_sel41 pre_sel42 pre_sel43 pre_sel44 pre_sel45 pre_sel46
+ pre_sel47 pre_sel48 pre_sel49 pre_sel50 pre_sel51 pre_sel52 pre_sel53 pre_sel54
+ pre_sel55 pre_sel56 pre_sel57 pre_sel58 pre_sel59 pre_sel60 pre_sel61 pre_sel62
+ pre_sel63 line_done clipped

* Sample the controls
ain [
+ clk rst_n line_start cfg_load start5 start4 start3 start2
+ start1 start0 width6 width5 width4 width3 width2 width1
+ width0
+ ] [
+ d_clk d_rst_n d_line_start d_cfg_load d_start5 d_start4 d_start3 d_start2
+ d_start1 d_start0 d_width6 d_width5 d_width4 d_width3 d_width2 d_width1
+ d_width0
+ ] seqr_adc
.model seqr_adc adc_bridge in_low=0.9 in_high=0.9

* Run the sequencer
acore [
+ d_clk d_rst_n d_line_start d_cfg_load d_start5 d_start4 d_start3 d_start2
+ d_start1 d_start0 d_width6 d_width5 d_width4 d_width3 d_width2 d_width1
+ d_width0
+ ] [
+ out_sel63 out_sel62 out_sel61 out_sel60 out_sel59 out_sel58 out_sel57 out_sel56
+ out_sel55 out_sel54 out_sel53 out_sel52 out_sel51 out_sel50 out_sel49 out_sel48
+ out_sel47 out_sel46 out_sel45 out_sel44 out_sel43 out_sel42 out_sel41 out_sel40
+ out_sel39 out_sel38 out_sel37 out_sel36 out_sel35 out_sel34 out_sel33 out_sel32
+ out_sel31 out_sel30 out_sel29 out_sel28 out_sel27 out_sel26 out_sel25 out_sel24
+ out_sel23 out_sel22 out_sel21 out_sel20 out_sel19 out_sel18 out_sel17 out_sel16
+ out_sel15 out_sel14 out_sel13 out_sel12 out_sel11 out_sel10 out_sel9 out_sel8
+ out_sel7 out_sel6 out_sel5 out_sel4 out_sel3 out_sel2 out_sel1 out_sel0
+ pre_sel63 pre_sel62 pre_sel61 pre_sel60 pre_sel59 pre_sel58 pre_sel57 pre_sel56
+ pre_sel55 pre_sel54 pre_sel53 pre_sel52 pre_sel51 pre_sel50 pre_sel49 pre_sel48
+ pre_sel47 pre_sel46 pre_sel45 pre_sel44 pre_sel43 pre_sel42 pre_sel41 pre_sel40
+ pre_sel39 pre_sel38 pre_sel37 pre_sel36 pre_sel35 pre_sel34 pre_sel33 pre_sel32
+ pre_sel31 pre_sel30 pre_sel29 pre_sel28 pre_sel27 pre_sel26 pre_sel25 pre_sel24
+ pre_sel23 pre_sel22 pre_sel21 pre_sel20 pre_sel19 pre_sel18 pre_sel17 pre_sel16
+ pre_sel15 pre_sel14 pre_sel13 pre_sel12 pre_sel11 pre_sel10 pre_sel9 pre_sel8
+ pre_sel7 pre_sel6 pre_sel5 pre_sel4 pre_sel3 pre_sel2 pre_sel1 pre_sel0
+ line_done clipped
+ ] seqr_vvp
* signoff replaces $ROOT with the project root and links the file into the
* run folder. A plain ngspice run needs a copy with $ROOT replaced.
.model seqr_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seqr_cosim.vvp"]

.ends seqr_cosim

* Bridge for the selects that a bench uses
* The bridge is an ideal source, so only drivers may load its outputs. Bridge
* only the selects in use: with all 130 outputs bridged, the chain's time step
* fell to picoseconds and one line took hours.
.model seqr_dac dac_bridge out_low=0 out_high=1.8 t_rise=1n t_fall=1n
