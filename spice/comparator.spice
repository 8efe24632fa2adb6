* Unit current sources carry 5 uA from the 10 uA bias lines. The diodes on ibn
* and ibp are wide to leave the bias block headroom at vdda 1.35 V, ss_cold.

.subckt comparator_bias ibn ibp vdda vss
* 160 um2 diodes, 10 uA each
xdiode_p ibn ibn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=12 as=12 pd=41 ps=41
xdiode_n ibp ibp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=12 as=12 pd=41 ps=41
.ends comparator_bias


* LOW-SIDE TURN-ON DETECTOR

* request rises once sw falls below Von, the drop of xlevel_bottom above vss.
* The sense device is native and matches xlevel_top, so the line stays under
* vdda down to about 2 V and the trip follows the corner like the drivers.
.subckt comparator_n_on sw vdda vss vbp vbn request

* gate line
xsource_level level vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=6 as=6 pd=21 ps=21 ; 5 uA
xlevel_top level level level_mid vss sky130_fd_pr__nfet_05v0_nvt w=30 l=1 ad=9 as=9 pd=31 ps=31 ; native, matches the sense device
xlevel_bottom level_mid level_mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; narrow and long, its drop is Von
xcap_level vss level vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 ad=6 as=6 pd=21 ps=21 ; holds the line against the kick from sw

* common-gate sense
xsource_early early vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=6 as=6 pd=21 ps=21 ; 5 uA
xsense early level sw vss sky130_fd_pr__nfet_05v0_nvt w=30 l=1 ad=9 as=9 pd=31 ps=31 ; native, as the top level device
xkeep_early early vss vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.3 ps=1.3 ; long, holds early high with no bias

* output, high while sw is below Von
xrequest_p request early vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.4 as=2.4 pd=9 ps=9 ; strong side, trips high on early
xrequest_n request early vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; weak side
Cwire_early early vss 2f
.ends comparator_n_on


* HIGH-SIDE TURN-ON DETECTOR

* request rises once sw_sense passes a level about 1.3 V below vdda. The
* sense device is an NMOS whose gate is sw_sense and whose source sits on a
* decoupled line a drop and a resistor below vdda, because a PMOS sense device
* would need that line below vss.
.subckt comparator_p_on sw_sense vdda vss vbp vbn request

* source line
xlevel_diode level_mid level_mid vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=3 as=3 pd=11 ps=11 ; one source-gate drop
xlevel_res level_mid level vss sky130_fd_pr__res_high_po_0p35 l=350 ; sets Von with the drop
xsink_level1 level vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=6 as=6 pd=21 ps=21 ; 5 uA
xsink_level2 level vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=6 as=6 pd=21 ps=21 ; 5 uA, takes the sense current too
xcap_level vss level vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 ad=6 as=6 pd=21 ps=21 ; holds the line while the sense device switches

* sense
xsource_early early_b vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=6 as=6 pd=21 ps=21 ; 5 uA, also limits the sense current
xsense early_b sw_sense level vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=6 as=6 pd=21 ps=21 ; wide, trips a threshold above the line
xkeep_early early_b vss vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.3 ps=1.3 ; long, holds early_b high with no bias

* output, high while sw_sense is above the trip
xrequest_p request early_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.4 as=2.4 pd=9 ps=9 ; drives the driver's set gate
xrequest_n request early_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=5 ps=5 ; drives the driver's set gate
Cwire_early early_b vss 2f
.ends comparator_p_on


* LOW-SIDE TURN-OFF DETECTOR

.subckt comparator_n_off sw vdda vss vbp vbn on cond

* ENABLE
xon_b_p on_b on vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; drives four switch gates
xon_b_n on_b on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; drives four switch gates

* BIAS LINE KICK
* The switched loads pull their drains down by about vdda - 1.7 V when on
* rises, which drags vbp low through their gate-drain overlap, and the shared
* diode takes tens of ns to restore it. On couples the opposite charge in.
xcompensate vbp on sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; about 5 fF, matches the overlap of eleven units

* REFERENCE, always biased
xsource_ref a vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=6 ps=6 ; same unit as the switched loads
xref a a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.2 as=1.2 pd=5 ps=5 ; 1/3.75 of the sense device
xcap_a vss a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=35 l=20 ad=3 as=3 pd=11 ps=11 ; about 2 pF against the kick from sw

* SENSE
* The sense device carries 3.75 times the reference at sw = 0 against six
* units of load, so x is released near sw = -28 mV at tt.
xsense sense a sw vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=1 ad=6 as=6 pd=21 ps=21 ; wide for gm, its drain cap sits behind the cascode
xcascode x on sense vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=5 ps=5 ; small drain on x, opens the path while off
xsource_x1 x_load vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=6 ps=6 ; short unit keeps x_load light
xsource_x2 x_load vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=6 ps=6 ; load unit 2
xsource_x3 x_load vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=6 ps=6 ; load unit 3
xsource_x4 x_load vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=6 ps=6 ; load unit 4
xsource_x5 x_load vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=6 ps=6 ; load unit 5
xsource_x6 x_load vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=6 ps=6 ; load unit 6
xswitch_x x on_b x_load vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=5 ps=5 ; 30 uA with a small drop
xidle_x x on vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; holds x at no current while off

* CLAMP
* The clamp gate is the gain output, so x is held at the trip of the gain
* device while the sense excess stays under the three units of the clamp.
xsource_clamp1 clamp_load vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=6 ps=6 ; limits the clamp to 15 uA
xsource_clamp2 clamp_load vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=6 ps=6 ; clamp unit 2
xsource_clamp3 clamp_load vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=6 ps=6 ; clamp unit 3
xswitch_clamp clamp_drain on_b clamp_load vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=5 ps=5 ; same as the load switch
xclamp clamp_drain y x vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; small source on x

* GAIN
xgain y x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; sets the rest level of x at 5 uA
xsource_y1 y_load vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=6 ps=6 ; one unit
xswitch_y y on_b y_load vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=5 ps=5 ; same as the load switch
xidle_y y on_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; clamp off while off

* DETECT
* A copy of the gain device against twice its current gives a rail-to-rail z.
* The clamp loop parks y between the rails, and an inverter on y draws
* crossbar current at high vdda.
xdetect z x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; matches the gain device
xsource_z1 z_load vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=6 ps=6 ; two units, twice the gain current
xsource_z2 z_load vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=6 ps=6 ; second unit
xswitch_z z on_b z_load vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=5 ps=5 ; same as the load switch
xidle_z z on_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; z starts low at every turn-on

* OUTPUT, cond = z and on
xz_b_p z_b z vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=5 ps=5 ; strong rise, this edge turns MN off
xz_b_n z_b z vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; small inverter
xcond_pa cond_mid z_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=5 ps=5 ; series pair of the NOR
xcond_pb cond on_b cond_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=5 ps=5 ; series pair of the NOR
xcond_na cond z_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; fast fall of cond
xcond_nb cond on_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; small NOR input

Cwire_x x vss 3f
Cwire_y y vss 3f
Cwire_z z vss 3f
.ends comparator_n_off


* HIGH-SIDE TURN-OFF DETECTOR

.subckt comparator_p_off sw_sense vdda vss vbp vbn on cond

* ENABLE
xon_b_p on_b on vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the cascode, pass and NOR gates
xon_b_n on_b on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the cascode, pass and NOR gates

* BIAS LINE KICK
* The x sinks are switched at the source and the y and z sinks at the drain,
* so their kicks on vbn at the rise of on are of opposite sign and partly
* cancel. The local decoupling keeps the rest small.
xdecouple vss vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; about 0.6 pF on vbn

* REFERENCE, always biased
xsink_ref a vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same unit as the switched sinks
xref a a vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1/4 of the sense device
xcap_a a vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; about 0.8 pF to vdda against the kick from sw

* SENSE
* The sense well is its source, so its body diode only parallels the one of MP.
* The cascode sits in a vdda well because x is parked well above vss while sw
* is near -0.8 V. The x sinks are switched at the source, because a switch at
* the drain leaves a discharged node that pulls x down by a volt at turn-on.
xsense s a sw_sense sw_sense sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 4 times the reference against 5 units of load, trips 20 mV above vdda
xcascode x on_b s vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; small drain on x, blocks the sense path while off
xsink_x1 x vbn x_off vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 5 uA unit
xsink_x2 x vbn x_off vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; load unit 2
xsink_x3 x vbn x_off vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; load unit 3
xsink_x4 x vbn x_off vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; load unit 4
xsink_x5 x vbn x_off vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; load unit 5
xswitch_x x_off on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; its drop is part of the trip setting

* PARK
* While MP is off, x is held where the gain device would carry about three
* times its load, on the no-current side of the detect trip. A
* forward current then moves x only a few tens of mV to assert cond.
xsink_park p vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one unit
xpark p p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; 0.15 of the gain device at half its current
xpass_n x on_b p vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; passes low park levels
xpass_p x on p vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; passes high park levels

* CLAMP
* The clamp gate is the gain output, so x is held at the trip of the gain
* device. The clamp drain goes to vss without a current limit, because a
* limited clamp lets y run into the rail at high current and recovers slowly.
xswitch_clamp clamp_drain on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as the load switch
xclamp clamp_drain y x vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; small source on x

* GAIN
xgain y x vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sets the rest level of x at 10 uA
xsink_y1 y_load vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; two units for a faster y
xsink_y2 y_load vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; second unit
xswitch_y y on y_load vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as the load switch
xidle_y y on vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamp off while off

* DETECT
xdetect z x vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 1.5 times the gain device, trips after a small fall of x
xsink_z1 z_load vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; four units, twice the gain current
xsink_z2 z_load vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; second unit
xsink_z3 z_load vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; third unit
xsink_z4 z_load vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; fourth unit
xswitch_z z on z_load vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as the load switch
xidle_z z on vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; z starts high at every turn-on

* OUTPUT, cond = on and not z
xcond_pa cond_mid z vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair of the NOR
xcond_pb cond on_b cond_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair of the NOR
xcond_na cond z vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; fast fall of cond
xcond_nb cond on_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small NOR input

Cwire_x x vss 3f
Cwire_y y vss 3f
Cwire_z z vss 3f
.ends comparator_p_off
