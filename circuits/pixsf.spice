* Pixel source follower

.subckt pixsf in col sel vdd vss

* follower
xm1 vdd in source source sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=8.7 as=8.7 pd=31.16 ps=31.16
* own p-well over deep n-well with the body on its source, so the transfer does
* not bend. Vgs is about 0.55 V at 2 uA, which puts the column near 0.2 V for a
* 0.75 V input.

* row select
xm2 col sel source vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=2.32 as=2.32 pd=9.16 ps=9.16
* Placed in the substrate and not in the follower's well. A deselected follower
* pulls its source and well to about one threshold below its gate, and a drain
* junction in that well would then conduct into the line. W = 4 keeps the drop
* flat against its body effect at the top of the swing (ss, -20 C, 1.71 V).

.ends pixsf
