* CTIA pixel amplifier

.subckt ctia in out vref rst rst_b hg hg_b vbn vdd vss

* input pair
xm1 out in tail vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=1.16 as=1.16 pd=5.16 ps=5.16
* L = 4 for gain, small area because its gate adds to the input noise gain
xm2 mirror vref tail vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=1.16 as=1.16 pd=5.16 ps=5.16

* mirror load
xm3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.58 as=0.58 pd=3.16 ps=3.16
* long and narrow, low gm against the pair's noise, 0.1 V Vsd left at 1.25 V and 1.71 V
xm4 out mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.58 as=0.58 pd=3.16 ps=3.16

* tail
xm5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=2.32 as=2.32 pd=9.16 ps=9.16
* 300 nA, one eighth of the bias diode; wide, so it saturates at 0.1 V (ss, -20 C)

* reset switch, a T with its middle tied to vref while open
xm6 out rst reset_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.24 as=0.24 pd=1.98 ps=1.98
* L = 0.5 to cut leakage at 85 C
xm7 out rst_b reset_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.24 as=0.24 pd=1.98 ps=1.98
xm8 reset_mid rst in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.24 as=0.24 pd=1.98 ps=1.98
xm9 reset_mid rst_b in vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.24 as=0.24 pd=1.98 ps=1.98
xm10 reset_mid rst_b vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.24 as=0.24 pd=1.98 ps=1.98
* keeps the inner switch at zero Vds, so output swing leaks into vref and not into the input

* output compensation
xc3 out vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 100 fF, places the reset loop's unity gain below the mirror pole

* integration capacitors
xc1 in out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* 50 fF, high gain
xc2 gain_mid out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* 200 fF, added for low gain

* gain switch, its middle tied to vref at high gain
xm11 gain_mid hg_b in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.24 as=0.24 pd=1.98 ps=1.98
xm12 gain_mid hg in vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.24 as=0.24 pd=1.98 ps=1.98
xm13 gain_mid hg vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.24 as=0.24 pd=1.98 ps=1.98

.ends ctia
