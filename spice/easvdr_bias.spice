* Junction areas assume 0.75 um source and drain stripes shared between
* fingers, as in power_stage.

.subckt easvdr_bias vdda vss ibn ibp ready

* BETA MULTIPLIER
* Natives keep the stack inside 1.35 V at ss_cold, where the PMOS alone needs
* about 1.2 V. Both sides run in weak inversion, so the current is set by
* the PTAT drop n*Ut*ln(8) across rdeg.
xmp_ref ref_tail pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 nf=4
+ ad=60 as=90 pd=164 ps=246                  $ wide for weak inversion at ss_cold
xmp_ref_cas pg casp ref_tail vdda sky130_fd_pr__pfet_g5v0d10v5 w=160 l=8 nf=4
+ ad=60 as=90 pd=164 ps=246                  $ long to cut impact ionization at 5 V
xmp_fb fb_tail pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 nf=4
+ ad=60 as=90 pd=164 ps=246                  $ matches xmp_ref
xmp_fb_cas ng casp fb_tail vdda sky130_fd_pr__pfet_g5v0d10v5 w=160 l=8 nf=4
+ ad=60 as=90 pd=164 ps=246                  $ matches xmp_ref_cas
xmn_ref ng ng vss vss sky130_fd_pr__nfet_05v0_nvt w=40 l=8 nf=2
+ ad=15 as=30 pd=42 ps=84                     $ long against DIBL
xmn_deg1 pg ng deg vss sky130_fd_pr__nfet_05v0_nvt w=40 l=8 nf=2
+ ad=15 as=30 pd=42 ps=84                     $ copy 1 of 8, ratio sets n*Ut*ln(8)
xmn_deg2 pg ng deg vss sky130_fd_pr__nfet_05v0_nvt w=40 l=8 nf=2
+ ad=15 as=30 pd=42 ps=84                     $ copy 2 of 8
xmn_deg3 pg ng deg vss sky130_fd_pr__nfet_05v0_nvt w=40 l=8 nf=2
+ ad=15 as=30 pd=42 ps=84                     $ copy 3 of 8
xmn_deg4 pg ng deg vss sky130_fd_pr__nfet_05v0_nvt w=40 l=8 nf=2
+ ad=15 as=30 pd=42 ps=84                     $ copy 4 of 8
xmn_deg5 pg ng deg vss sky130_fd_pr__nfet_05v0_nvt w=40 l=8 nf=2
+ ad=15 as=30 pd=42 ps=84                     $ copy 5 of 8
xmn_deg6 pg ng deg vss sky130_fd_pr__nfet_05v0_nvt w=40 l=8 nf=2
+ ad=15 as=30 pd=42 ps=84                     $ copy 6 of 8
xmn_deg7 pg ng deg vss sky130_fd_pr__nfet_05v0_nvt w=40 l=8 nf=2
+ ad=15 as=30 pd=42 ps=84                     $ copy 7 of 8
xmn_deg8 pg ng deg vss sky130_fd_pr__nfet_05v0_nvt w=40 l=8 nf=2
+ ad=15 as=30 pd=42 ps=84                     $ copy 8 of 8
xrdeg deg vss vss sky130_fd_pr__res_high_po_1p41 l=65   $ 5 uA per branch at tt

* CASCODE BIAS
* casp sits one PMOS gate drop plus the rcasp drop below vdda, which holds
* every PMOS mirror at about 0.2 V source-drain and removes its DIBL. At
* 1.35 V the sink runs out of headroom and the mirrors enter triode
* together, so they stay matched.
xrcasp vdda casp_top vss sky130_fd_pr__res_high_po_0p35 l=72   $ 0.2 V across the mirror devices
xmp_casp casp casp casp_top vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 nf=1
+ ad=30 as=30 pd=82 ps=82                     $ twice the cascode density
xmn_casp casp ng vss vss sky130_fd_pr__nfet_05v0_nvt w=20 l=8 nf=2
+ ad=7.5 as=15 pd=22 ps=44                   $ half of xmn_ref

* OUTPUTS
xmn_out1 ibn ng vss vss sky130_fd_pr__nfet_05v0_nvt w=40 l=8 nf=2
+ ad=15 as=30 pd=42 ps=84                     $ 2 copies of xmn_ref
xmn_out2 ibn ng vss vss sky130_fd_pr__nfet_05v0_nvt w=40 l=8 nf=2
+ ad=15 as=30 pd=42 ps=84                     $ second copy
xmp_out out_tail pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=320 l=2 nf=8
+ ad=120 as=150 pd=328 ps=410                $ 2x xmp_ref
xmp_out_cas ibp casp out_tail vdda sky130_fd_pr__pfet_g5v0d10v5 w=320 l=8 nf=8
+ ad=120 as=150 pd=328 ps=410                $ 2x xmp_ref_cas

* START-UP
* start is pulled up only by current that passes the cascodes, so a loop
* stuck with pg low and casp high still counts as off. While start is low
* the kick feeds ng and start_low drags casp down. xmn_hold keeps start low
* while vdda ramps or steps up, so the kick acts at once.
xmp_run run_tail pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
+ ad=7.5 as=7.5 pd=22 ps=22                  $ 0.3 uA, ends the kick within about 1 us
xmp_run_cas start casp run_tail vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8
+ ad=7.5 as=7.5 pd=22 ps=22                  $ cascode density, sees only real loop current
xmn_hold vss start vss vss sky130_fd_pr__nfet_05v0_nvt w=10 l=10
+ ad=7.5 as=7.5 pd=22 ps=22                  $ gate capacitance holds start low on the ramp

* A kick of under 0.1 mA at 3.4 V is enough and fast. A stronger one lifts
* ng so far that xmn_casp drags casp to vss, and the loop stops again while
* casp climbs back.
xmp_kick ng start vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
+ ad=0.75 as=0.75 pd=3.5 ps=3.5               $ 1.8 uA at 1.35 V, ss_cold
xmp_start_inv start_low start vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1
+ ad=2.25 as=2.25 pd=8 ps=8                   $ small logic device
xmn_start_inv start_low start vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1
+ ad=2.25 as=2.25 pd=8 ps=8                   $ small logic device
xmn_kick_casp casp start_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2
+ ad=2.25 as=2.25 pd=8 ps=8                   $ casp carries nearly 20 pF of gate

* RESTART
* start keeps its charge through a supply dip, so a static test pulls it low
* again whenever the loop is starved. xmn_starve holds starved low once sense
* passes its threshold, against the long xmp_starve stack, whose gates sit at
* vss. The stack passes 6 to 18 nA at 1.35 V, enough to lift starved within
* about 1 us of a return to 1.8 V, and at most 1.2 uA at 5 V.
xmp_starve1 starve1 vss vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
+ ad=0.32 as=0.32 pd=2.3 ps=2.3               $ 1 of 5, minimum width
xmp_starve2 starve2 vss starve1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
+ ad=0.32 as=0.32 pd=2.3 ps=2.3               $ 2 of 5
xmp_starve3 starve3 vss starve2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
+ ad=0.32 as=0.32 pd=2.3 ps=2.3               $ 3 of 5
xmp_starve4 starve4 vss starve3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
+ ad=0.32 as=0.32 pd=2.3 ps=2.3               $ 4 of 5
xmp_starve5 starved vss starve4 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
+ ad=0.32 as=0.32 pd=2.3 ps=2.3               $ 5 of 5
xmn_starve starved sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1
+ ad=2.25 as=2.25 pd=8 ps=8                   $ trips at 0.7 to 0.95 V of sense, ss_cold
xmn_restart start starved vss vss sky130_fd_pr__nfet_05v0_nvt w=1 l=4
+ ad=0.75 as=0.75 pd=3.5 ps=3.5               $ native, acts once starved passes about 0.4 V

* READY DETECTOR
* ready needs both the bias current and vdda. xmn_level sees vdda through
* the divider, less the sink current in the top resistors, so it trips at
* 1.6 Vgs plus about 0.4 V from the sink, which rises with temperature. The
* two slopes cancel between ss_cold and ff_hot and hold the rising level
* near 1.6 V. xmp_hyst shorts xrhyst once trip falls, which takes about
* 0.1 V off the falling level.
xmp_sense sense_tail pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=2
+ ad=30 as=60 pd=82 ps=164                   $ half of xmp_ref
xmp_sense_cas sense casp sense_tail vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=8 nf=2
+ ad=30 as=60 pd=82 ps=164                   $ keeps the trip point flat in vdda
xrsense sense vss vss sky130_fd_pr__res_high_po_0p35 l=620  $ trips near 30 % of nominal at tt
xmp_trip trip_tail pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
+ ad=7.5 as=7.5 pd=22 ps=22                  $ 0.3 uA load
xmp_trip_cas trip casp trip_tail vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8
+ ad=7.5 as=7.5 pd=22 ps=22                  $ cascode density
xmn_trip trip sense trip_low vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
+ ad=7.5 as=7.5 pd=22 ps=22                  $ threshold sets the trip point
xmn_level trip_low level vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
+ ad=7.5 as=7.5 pd=22 ps=22                  $ Vgs at the trip current sets the supply level
xmn_level_sink level ng vss vss sky130_fd_pr__nfet_05v0_nvt w=10 l=8
+ ad=7.5 as=7.5 pd=22 ps=22                  $ quarter of xmn_ref, 1.3 uA at tt
xrhyst vdda hyst_mid vss sky130_fd_pr__res_high_po_0p35 l=34   $ 0.1 V of hysteresis
xrtop hyst_mid level vss sky130_fd_pr__res_high_po_0p35 l=273  $ with xrhyst, 0.4 V drop from the sink at tt
xrbottom level vss vss sky130_fd_pr__res_high_po_0p35 l=512    $ divider gain of 1.6 on Vgs
xmp_hyst hyst_mid trip vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
+ ad=3 as=3 pd=10 ps=10                       $ on-resistance small against xrhyst
xmp_clear trip start vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1
+ ad=2.25 as=2.25 pd=8 ps=8                   $ holds ready low while start is low
xmp_ready ready trip vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
+ ad=15 as=15 pd=42 ps=42                     $ strong enough at 1.35 V, ss_cold
xmn_ready ready trip vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
+ ad=7.5 as=7.5 pd=22 ps=22                  $ drives a few gates

.ends easvdr_bias
