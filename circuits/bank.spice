* Other columns of the bank, lumped

* The other columns of a bank sample onto the same vcm as the live ones (62 by
* default, all 64 in the vcm benches). Each branch is the hold block's
* resistor, switches and hold capacitor in parallel, with the gated buffer's
* drains on the left plate (about 0.1 pF, since its Miller capacitor floats
* while the pair is off). Each gated pair also keeps its two reference
* capacitors on vcm through closed switches. The lump carries no clamp and no
* buffer.
.subckt bank_load line shr shr_b shr_e shs shs_b shs_e vcm vdd vss columns=62

* The kit's poly resistor ignores m=, so the branches' resistors are one
* resistor as wide as all of them, lengthened to 545 um to match 510 um of the
* 0.35 um device within 4 % at tt, ss and ff.

* reset branches
xrr line ar vss sky130_fd_pr__res_high_po w={0.35*columns} l=545
xmtnr ar shr outr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.6 as=0.6 pd=3.2 ps=3.2 m={columns}
xmtpr ar shr_b outr vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=1.2 as=1.2 pd=5.2 ps=5.2 m={columns}
xcr inr outr sky130_fd_pr__cap_mim_m3_1 w=13.5 l=24.4 m={3*columns}
xcbr outr vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m={columns}
xmvr inr shr_e vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2 m={columns}

* signal branches
xrs line as vss sky130_fd_pr__res_high_po w={0.35*columns} l=545
xmtns as shs outs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.6 as=0.6 pd=3.2 ps=3.2 m={columns}
xmtps as shs_b outs vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=1.2 as=1.2 pd=5.2 ps=5.2 m={columns}
xcs ins outs sky130_fd_pr__cap_mim_m3_1 w=13.5 l=24.4 m={3*columns}
xcbs outs vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m={columns}
xmvs ins shs_e vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2 m={columns}

* reference capacitors of the gated pairs, 2.0 pF each
xmref vcm vdd ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2 m={2*columns}
xcref ref vss sky130_fd_pr__cap_mim_m3_1 w=13.5 l=24.4 m={6*columns}

.ends bank_load
