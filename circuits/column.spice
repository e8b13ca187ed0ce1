* ascolgate column

.subckt column det vref rst rst_b hg hg_b sel shr shr_b shr_e shs shs_b shs_e vcm
+ pre_in osel_in busr buss vbn_ctia vbn_col vbp vdd vss

* live pixel at the far end of the line
xpixel det line_far sel vref rst rst_b hg hg_b vbn_ctia vdd vss pixel

* column line, 512 rows at 15 um pitch
* 7.7 mm of 0.3 um metal2 is about 3 kohm and 1.2 pF, split as a pi
xwire_far line_far vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
rwire line_far col sky130_fd_pr__res_generic_m2 w=0.3 l=7680
xwire_near col vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* 511 deselected pixels, their select drains on the line
* The lump's source side is on the line too, which counts the overlap twice
* and leaves the estimate about a third high.
xdeselected col vss col vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=2.32 as=0 pd=9.16 ps=0 m=511

* source, hold, drivers and buffer pair
xsource col vbn_col vss colsrc
* The clamp takes its reference from the pair's bias line, vbp.
xhold col shr shr_b shr_e shs shs_b shs_e vcm vbp outr inr outs ins vdd vss dsh
xdriver pre_in osel_in pre pre_b track osel osel_b vdd vss seldrv
xbuffer inr ins outr outs vcm tapr taps pre pre_b track osel osel_b shr_b vbp vdd vss colbuf

* bus taps, 40 um of metal3 each
rtapr tapr busr sky130_fd_pr__res_generic_m3 w=0.3 l=40
rtaps taps buss sky130_fd_pr__res_generic_m3 w=0.3 l=40
xtapr tapr vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtaps taps vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.ends column
