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
* The trip is the sum of three gate-source drops on the sense string, which
* fall with temperature, and the drop on xstring_res, which rises. At the trip
* the string current is set by the delta-Vgs of xref and xwide across xdegen,
* so that drop is the ratio of two poly resistors times a PTAT voltage.

* sense string
* 2/12: 1.34 V at the 0.35 uA trip current, the largest of the three drops
xtop string_top string_top vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=12
+ ad=1.5 as=1.5 pd=5.5 ps=5.5
* 3.5 Mohm: 1.2 V at the trip, enough rise to cancel the fall of the drops
xstring_res string_top string_mid vss sky130_fd_pr__res_high_po_0p35 l=3500
* 1/2: 1.16 V, the third drop
xdiode string_mid string_mid sense vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2
+ ad=0.75 as=0.75 pd=3.5 ps=3.5
* 4 x 1/1: 90 nA per unit at the trip, weak inversion so the delta-Vgs is PTAT
xref sense sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m=4
+ ad=0.75 as=0.75 pd=3.5 ps=3.5

* trip comparator
* The ratios are set with m= on 1/1 units. A single wider device does not
* scale with its width in the kit's models, and in a first try it added about
* 0.5 V to the trip's spread over the corners.
* 16 x 1/1: with xdegen, sinks more than a quarter of xref's current below
* the trip and less above it
xwide mirror sense degen vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m=16
+ ad=0.75 as=0.75 pd=3.5 ps=3.5
* 1.34 Mohm: a quarter of the string current at 120 mV of delta-Vgs
xdegen degen vss vss sky130_fd_pr__res_high_po_0p35 l=1340
* 1/1: a quarter of xref's current
xcopy cascode sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
+ ad=0.75 as=0.75 pd=3.5 ps=3.5
* 1/2, as xdiode: holds xcopy's drain near xref's. Without it, drain-induced
* barrier lowering in xcopy lowers the trip by 0.2 to 0.4 V, unevenly over
* the corners.
xcascode trip string_mid cascode vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2
+ ad=0.75 as=0.75 pd=3.5 ps=3.5
* 1/4: copies xwide's current into trip
xmirror_in mirror mirror vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
+ ad=0.75 as=0.75 pd=3.5 ps=3.5
xmirror_out trip mirror vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
+ ad=0.75 as=0.75 pd=3.5 ps=3.5

* shunt
* 8/0.5: about 1 mA into xshunt_ref at 5 V once trip falls
xdrive shunt_gate trip vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5
+ ad=6 as=6 pd=17.5 ps=17.5
* 2/0.5: 1:50 mirror with xshunt, and a low-impedance gate node
xshunt_ref shunt_gate shunt_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
+ ad=1.5 as=1.5 pd=5.5 ps=5.5
* 100 um: 40 mA at 5 V, ff_hot
xshunt vdda shunt_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10
+ ad=37.5 as=45 pd=107.5 ps=129

* lead capacitor
* trip and the output capacitance make two slow poles, and fed from a high
* impedance the clamp relaxes with several volts of swing. This 0.3 pF from
* vdda to sense adds a zero. It also fires the shunt on ramps of vdda faster
* than about 1 V/us.
* 20/5: half this area still settles, but overshoots 0.5 V at ss_cold when fed
* through 100 ohm
xlead vdda sense vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=5 nf=2
+ ad=7.5 as=15 pd=21.5 ps=43

.ends startup
