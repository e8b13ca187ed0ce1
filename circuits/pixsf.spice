* Pixel source follower

.subckt pixsf in col sel vdd vss

* follower
xm1 drain in source source sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=11.6 as=11.6 pd=41.16 ps=41.16
* own p-well over deep n-well with the body on its source, so the transfer does
* not bend. Vgs is about 0.55 V at 2 uA, which puts the column near 0.2 V for a
* 0.75 V input. W = 20 makes up for the higher threshold at its short drain.

* drain cascode in the same well
xm3 vdd in drain source sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=23.2 as=23.2 pd=81.16 ps=81.16
* Low Vt with its gate on the input, so the follower's drain sits 0.11 to
* 0.17 V above its source at every corner and level, whatever vdd does. On
* vdd alone the follower's drain-induced threshold shift moved the line by 70
* to 98 uV for a 10 mV supply step between the two sample openings.

* row select
xm2 col sel source vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=2.32 as=2.32 pd=9.16 ps=9.16
* Placed in the substrate and not in the follower's well. A deselected follower
* pulls its source and well to about one threshold below its gate, and a drain
* junction in that well would then conduct into the line. W = 4 keeps the drop
* flat against its body effect at the top of the swing (ss, -20 C, 1.71 V).

.ends pixsf
