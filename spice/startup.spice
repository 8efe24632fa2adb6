* Junction areas assume 10 um fingers with 0.75 um source and drain stripes.

.subckt startup sw vout pgnd vdda vss

* PASSIVE START-UP DIODES

* low side, conducts when sw falls below pgnd
* 40 um: 0.1 pF on sw, carries the coil current beside MN's body diode
xmnd pgnd pgnd sw pgnd sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4
+ ad=16 as=15 pd=44 ps=42

* high side, a native NMOS from sw to vout
* A p+ diode here would be the emitter of the vertical PNP into the grounded
* substrate and lose most of its current there, so the high side uses an n+
* device in the substrate, which only sw below vout reverse-biases.
* 10 x 20 um: passive vout 1.76 V at 1.8 V peak, ss_cold, with the bipolars in
xmpd sw sw vout pgnd sky130_fd_pr__nfet_05v0_nvt w=20 l=0.9 m=10
+ ad=15 as=15 pd=41.5 ps=41.5

* OVERVOLTAGE CLAMP

* sense string
* 0.42/5: strong inversion at about 1 uA, less corner spread than subthreshold
xsense1 sense_mid sense_mid vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5
+ ad=0.32 as=0.32 pd=2.3 ps=2.3
xsense2 sense sense sense_mid sense_mid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5
+ ad=0.32 as=0.32 pd=2.3 ps=2.3

* 1.1 Mohm: 1 mA of shunt current at 4.4 V, typical
xsense_load sense vss vss sky130_fd_pr__res_high_po_0p35 l=1100

* trip stage
* detector, 1/1: switches at a few uA
xdetect trip sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
+ ad=0.75 as=0.75 pd=3.5 ps=3.5
* pull-up, 0.42/20: a few uA while the clamp is active
xpullup trip vss vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
+ ad=0.32 as=0.32 pd=2.3 ps=2.3

* shunt
* 200 um: over 50 mA at 5 V with full gate drive
xshunt vss trip vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=20
+ ad=75 as=80 pd=220 ps=234

.ends startup
