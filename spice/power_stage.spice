* Junction areas assume 10 um fingers with shared 0.75 um source and drain
* stripes, so the drain capacitance on sw is counted.

.subckt power_stage sw vout pgnd gn gp

* low-side switch
* 300 um: 9 ohm at 2.5 V drive, 0.6 pF of gate
xmn sw gn pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=30
+ ad=112.5 as=120 pd=330 ps=352

* high-side switch, body at vout
* 1000 um: 9 ohm at 2.5 V drive, matches MN's drop
xmp sw gp vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=100
+ ad=375 as=382 pd=1100 ps=1120

.ends power_stage
