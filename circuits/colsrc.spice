* Column current source

.subckt colsrc col vbn vss

xm1 col vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=11.6 as=11.6 pd=41.16 ps=41.16
* 2 uA in weak inversion for the lowest knee, L = 4 for output resistance

.ends colsrc
