* Other columns of the bank, lumped

* The 62 other columns of a bank sample onto the same vcm as the live ones.
* Each branch is the hold block's resistor, switches and hold capacitor, 62 in
* parallel, with the gated buffers' load on the left plate. The lump carries
* no clamp and no buffer.
.subckt bank_load line shr shr_b shr_e shs shs_b shs_e vcm vdd vss

* reset branches
xrr line ar vss sky130_fd_pr__res_high_po_0p35 l=205 m=62
xmtnr ar shr outr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.6 as=0.6 pd=3.2 ps=3.2 m=62
xmtpr ar shr_b outr vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=1.2 as=1.2 pd=5.2 ps=5.2 m=62
xcr inr outr sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=62
xcbr outr vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38 m=62
xmvr inr shr_e vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2 m=62

* signal branches
xrs line as vss sky130_fd_pr__res_high_po_0p35 l=205 m=62
xmtns as shs outs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.6 as=0.6 pd=3.2 ps=3.2 m=62
xmtps as shs_b outs vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=1.2 as=1.2 pd=5.2 ps=5.2 m=62
xcs ins outs sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=62
xcbs outs vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38 m=62
xmvs ins shs_e vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.25 as=0.25 pd=2 ps=2 m=62

.ends bank_load
