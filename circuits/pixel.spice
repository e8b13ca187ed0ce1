* Pixel: CTIA and source follower

.subckt pixel det col sel vref rst rst_b hg hg_b vbn vdd vss

xamp det amp_out vref rst rst_b hg hg_b vbn vdd vss ctia
xfollower amp_out col sel vdd vss pixsf

* wire load on the amplifier output, estimated
xcwire amp_out vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

.ends pixel
