* The bias diodes carry 10 uA at L = 4 um. A source of another length does not
* scale with W/L alone: a W = 5, L = 1 PMOS on vbp carries about 8 uA and the
* NMOS twin on vbn about 5.3 uA at tt. The diodes are wide to leave the bias
* block headroom at vdda 1.35 V, ss_cold.

.subckt comparator_bias ibn ibp vdda vss
* 160 um2 diodes, 10 uA each
xdiode_p ibn ibn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=12 as=12 pd=41 ps=41
xdiode_n ibp ibp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=12 as=12 pd=41 ps=41
.ends comparator_bias


* LOW-SIDE TURN-ON DETECTOR

* Von is set by hold and sits about 0.45 V below it. The sense node early can
* fall no lower than sw, and an inverter on it tripped only near 1 V, so its
* fall is coupled into the gate of a PMOS held just off by a diode replica.
* Each cycle the late detector pumps hold up by the charge it sees while sw is
* at or below vss and MN's gate is still off, and the bleed pulls hold down.
.subckt comparator_n_on sw vdda vss vbp vbn ready armed gate request

* HOLD
xcap_hold vss hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=16 ad=6 as=6 pd=21 ps=21 ; about 1 pF, keeps the sense gate's kick near 0.25 V
xbleed hold vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.6 as=0.6 pd=3 ps=3 ; about 0.5 uA, hold falls 25 mV a cycle
xreset hold ready vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; parks hold at vdda, the early end, within a cycle

* SENSE
xsource_early early vbp early_supply vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=6 as=6 pd=21 ps=21 ; 5 uA
xsupply_early early_supply enable_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; off while MN conducts, saves about 2.5 uA
xsense early hold sw vss sky130_fd_pr__nfet_05v0_nvt w=40 l=1 ad=12 as=12 pd=41 ps=41 ; native and wide, early falls within 0.15 ns of the trip
xkeep_early early vss vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.3 ps=1.3 ; long, holds early high with no bias

* RESTORE
* The restore is released once MN is armed again, because Von sits up to 2 V
* above vss, where high_b is still low, and a restore left on fights the trip.
xhigh_n high_b sw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; high_b falls once sw rises past about 1 V
xhigh_p high_b sw vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; no static current at either rail
xrestore_armed restore armed vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; same as xrestore
xrestore early high_b restore vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; restores early within about 1 ns of sw rising

* TRIP
* The trip stage is switched off and trip is cleared once MN's gate is on,
* because trip otherwise fell over 15 ns while trip_gate recovered and both
* inverters behind it drew a crowbar current along that ramp.
xdiode_ref ref ref vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.4 as=2.4 pd=9 ps=9 ; half of xtrip_p
xsink_ref ref vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; 0.5 uA
xcap_ref vss ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=15 ad=6 as=6 pd=21 ps=21 ; about 0.9 pF, takes the coupled charge back each cycle
xbias_res ref trip_gate vss sky130_fd_pr__res_high_po_0p35 l=40 ; about 43 kohm, about 5 ns with the coupling
xcouple early trip_gate sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; about 100 fF, passes about 3/4 of early's fall
xtrip_p trip trip_gate trip_supply vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.8 as=4.8 pd=17 ps=17 ; twice the reference, 1 uA at rest
xsupply_trip trip_supply enable_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.8 as=4.8 pd=17 ps=17 ; as wide as xtrip_p, little drop on the trip edge
xclear_trip trip enable_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; drops trip within a few ns of MN's gate
xtrip_n trip vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=0.5 ad=0.38 as=0.38 pd=2.1 ps=2.1 ; 2.5 uA, short for a small drain
xkeep_trip trip vdda vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.3 ps=1.3 ; long, holds trip low with no bias

* OUTPUT
xtrip_b_p trip_b trip vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; weak side, low threshold
xtrip_b_n trip_b trip vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=5 ps=5 ; fast fall into the output's gate
xrequest_p request trip_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.8 as=4.8 pd=17 ps=17 ; drives the driver's set gate
xrequest_n request trip_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; weak side

* LATE DETECTOR
* late_drain is precharged while sw is high and MN is not yet armed. Left
* discharged by sw, it dumped its charge into the pump at every arming and
* cancelled the bleed.
xsource_line late_line vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.5 as=1.5 pd=6 ps=6 ; 1.25 uA, a quarter unit
xreplica late_line late_line vss vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=2 ad=0.13 as=0.13 pd=1.3 ps=1.3 ; long, at a quarter of the current the late device conducts from sw near vss
xcap_line late_line vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; about 0.2 pF against the kick from sw
xlate late_drain late_line sw vss sky130_fd_pr__nfet_05v0_nvt w=10 l=1 ad=3 as=3 pd=11 ps=11 ; its width sets where the landing settles, about +0.05 ns at tt
xwindow_gate late_mid gate_low late_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; small, little charge on late_mid
xwindow_enable pump enable late_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; same as xwindow_gate
xprecharge restore sw late_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; NMOS, stops a threshold under vdda near the pump's rest level
xpump_diode pump pump vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=5 ps=5 ; small, little charge to move before the copy conducts
xpump hold pump vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 ad=9.6 as=9.6 pd=33 ps=33 ; 8 times the late current

* WINDOW
xenable_b_pa enable_b armed vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; slow edges, minimum logic
xenable_b_pb enable_b ready vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; as xenable_b_pa
xenable_b_na enable_b armed enable_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; as xenable_b_pa
xenable_b_nb enable_mid ready vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; as xenable_b_pa
xenable_p enable enable_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; as xenable_b_pa
xenable_n enable enable_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; as xenable_b_pa
xgate_low_p gate_low gate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.3 ps=1.3 ; weak, trips near MN's threshold
xgate_low_n gate_low gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=5 ps=5 ; fast fall, closes the window at the gate

Cwire_early early vss 2f
Cwire_trip trip vss 2f
.ends comparator_n_on


* HIGH-SIDE TURN-ON DETECTOR

* request rises once sw_sense passes the level line plus a native drop. The
* level line follows hold (or vfloor, whichever is higher) through a matched
* native follower, so the trip sits near max(hold, vfloor) above vss. A late
* landing pulls hold down (earlier) and a steady bleed raises it each cycle.
* The mirror can take hold below vfloor while the landing stays late (vdda
* below about 2.7 V), so hold then needs a few more cycles to climb back.
.subckt comparator_p_on sw_sense vdda vss vbp vbn ready armed gate request

* LEVEL LINE
xfollow vdda hold level vss sky130_fd_pr__nfet_05v0_nvt w=40 l=1 ad=12 as=12 pd=41 ps=41 ; matches the sense device
xfollow_floor vdda vfloor level vss sky130_fd_pr__nfet_05v0_nvt w=40 l=1 ad=12 as=12 pd=41 ps=41 ; holds the trip above vfloor at the early end
xsink_level level vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=1 ad=2.25 as=2.25 pd=8.5 ps=8.5 ; 7.5 uA, removes what each trip dumps into the line within a cycle
xcap_level level vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; about 1.8 pF against the kick from sw_sense

* FLOOR
xsource_floor vfloor vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=5 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; about 1 uA
xdiode_floor vfloor vfloor vss vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; narrow and long, about 0.3 V at tt, the early end
xcap_floor vfloor vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; about 0.8 pF, steadies the early end

* sense
xsource_early early_top vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=3 as=3 pd=11 ps=11 ; 2.5 uA, also limits the sense current
xkeep_early early_top vss vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.3 ps=1.3 ; long, holds early_b high with no bias
xcut early_b cut early_top vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=5 ps=5 ; opens while MP is on or ready is low
xrestore restore_mid sw_sense vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; restores early_b within 1 to 2 ns of sw_sense falling
xrestore_enable early_b armed_late restore_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; open once armed has held a few ns, so the restore never fights the trip
xrestore_ready early_b ready restore_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; also restores while ready is low, so request is low when ready rises
xsense early_b sw_sense level vss sky130_fd_pr__nfet_05v0_nvt w=40 l=1 ad=12 as=12 pd=41 ps=41 ; native, trips near the level line

* output, high while sw_sense is above the trip
xrequest_p request early_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.4 as=2.4 pd=9 ps=9 ; holds request, xboost gives the edge
xrequest_n request early_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; weak side, raises the threshold
Cwire_early early_b vss 2f

* BOOST
* Below about 1.6 V at ss_cold, early_b stops at the level line, less than a
* PMOS threshold under vdda, and the request inverter alone took about 10 ns.
* The fall of early_b is coupled into a PMOS that a diode replica holds just
* below conduction, so request rises at once at any vdda.
xdiode_boost boost_ref boost_ref vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=5 ps=5 ; as wide as xboost
xsink_boost boost_ref vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.15 as=0.15 pd=1.6 ps=1.6 ; 0.25 uA
xcap_boost boost_ref vdda sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; about 0.2 pF to vdda, so the rest point follows vdda's ripple
xres_boost boost_ref boost_gate vss sky130_fd_pr__res_high_po_0p35 l=100 ; about 100 kohm, holds the kick for a few ns
xcouple_boost early_b boost_gate sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; about 30 fF, small beside early_b and the level line
xboost request boost_gate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=5 ps=5 ; 0.25 uA at rest, held off by xrequest_n

* WINDOW
xgate_on_p gate_on gate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.4 as=2.4 pd=9 ps=9 ; strong side, trips near vdda - 1.0 V
xgate_on_n gate_on gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.13 as=0.13 pd=1.3 ps=1.3 ; weak side
xgate_off_p gate_off gate_on vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xgate_off_n gate_off gate_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; strong side, gate_late follows gate_on quickly
xgate_late_p gate_late gate_off vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; strong side, closes the window
xgate_late_n gate_late gate_off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6
xarmed_b_p armed_b armed vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xarmed_b_n armed_b armed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xready_b_p ready_b ready vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xready_b_n ready_b ready vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6

* The restore stays on for a few ns after armed rises. MN's turn-on arms MP
* about 2 ns after sw falls, and below about 2 V at ss_cold early_b had not
* reached the request inverter's threshold by then, so request stayed high for
* 30 ns, over the whole conduction of MN.
xarmed_slow_p armed_slow armed vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; fast reset, the restore stops at once as MP turns on
xarmed_slow_n armed_slow armed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.13 as=0.13 pd=1.3 ps=1.3 ; starved, sets the delay
xcap_armed vss armed_slow vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.6 as=0.6 pd=3 ps=3 ; delay capacitance
xarmed_late_p armed_late armed_slow vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xarmed_late_n armed_late armed_slow vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6

* The sense path is cut while ready is low. During the bias start-up the source
* line runs far above its current, and the sense device, held on by sw_sense
* for half of every passive cycle, pumped the level line to about 1.4 V.
xcut_p_gate cut gate_off vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xcut_p_ready cut ready vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xcut_n_gate cut gate_off cut_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xcut_n_ready cut_mid ready vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6

* LATE DETECTOR
xreplica late_gate late_gate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.13 as=0.13 pd=1.3 ps=1.3 ; its length sets where the landing settles
xsink_replica late_gate vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; about 1 uA, settles late_gate within a few cycles of start
xcap_late late_gate vdda sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; about 0.25 pF against the kick from sw_sense
xswitch_armed late_b armed_b sw_sense sw_sense sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.8 as=4.8 pd=17 ps=17 ; wide, late_b must follow sw_sense within tens of ps
xlate late_d late_gate late_b vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.45 as=0.45 pd=2.6 ps=2.6 ; its width sets where the landing settles, about +0.05 ns at tt
* The window switch is a PMOS because late_c sits about 1 V above vss, which an
* NMOS with its gate at vdda cannot pass near vdda 1.8 V.
xswitch_gate late_c gate_late late_d vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=5 ps=5 ; off once MP's gate is on
xclear_armed late_b armed_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; empties late_b between windows
xclear late_d gate_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; empties late_d while MP is on, so its charge never reaches the mirror
xclear_ready late_c ready_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; mutes the mirror until ready, so the passive cycles cannot pull vfloor down through xreset
xmirror_in late_c late_c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.3 ps=1.3 ; small, little charge to reach its threshold
xmirror_out hold late_c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.5 ad=14.4 as=14.4 pd=49 ps=49 ; 1:114, late charge moves the trip earlier

* HOLD
xbleed hold vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.13 as=0.13 pd=1.3 ps=1.3 ; about 0.4 uA, about 30 mV a cycle on hold
xreset hold ready_b vfloor vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; early end while ready is low
xcap_hold hold vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; about 1 pF
.ends comparator_p_on


* LOW-SIDE TURN-OFF DETECTOR

* The sense current is drawn straight from x, the input of a PMOS
* transimpedance stage, so it flows from vdda once. x sits a PMOS drop below
* vdda, so at vdda 1.35 V, ss_cold, the sense device keeps about 0.1 V and
* the offset trip shrinks to about -31 mV.
* While MN is off a small sink holds y on the forward side, so z stays low
* and cond follows on at once.
.subckt comparator_n_off sw vdda vss vbp vbn on offset cond

* ENABLE
xon_b_p on_b on vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3
xon_b_n on_b on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xoffset_b_p offset_b offset vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xoffset_b_n offset_b offset offset_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
* The offset sources come in about 8 ns after offset rises, as on the high
* side. At 1.5 V peak the drop 4 ns after offset was only just past the offset
* trip, and a step there took z to within 0.3 V of turning MN off at 5 mA.
xlimit offset_tail vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; about 1 uA, sets the offset delay
xcap_offset vss offset_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; with xlimit, half the offset current 7.6 to 8.4 ns after offset

* REFERENCE
xsource_ref a vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; about 2.4 uA, same as a unit source
xref a a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.6 as=0.6 pd=3 ps=3 ; half the sense device
xcap_a a vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; about 0.8 pF, the kick from sw stays near 2 mV

* SENSE
xsense s a sw vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.2 as=1.2 pd=5 ps=5 ; about 5 uA at sw = 0, gm/I about 12/V at the trip
xcascode x on s vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; blocks the path while off, small drain on x

* X SOURCES
xsource_x1 x vbp x_on vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; two units, about 2 uA each at x, trip near +15 mV
xsource_x2 x vbp x_on vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; unit 2
xswitch_x x_on on_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; switched at the source, no dead node on x
xpark x vbn park vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; about 1 uA, y 0.2 V above x while off
xswitch_park park on_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6

* TURN-OFF OFFSET
xsource_offset1 x vbp x_offset vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; 2.8 units, trip near -42 mV at tt
xsource_offset2 x vbp x_offset vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; offset unit 2
xsource_offset3 x vbp x_offset vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=1 ad=0.24 as=0.24 pd=1.8 ps=1.8 ; 0.8 unit, sets the landing
xswitch_offset x_offset offset_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; same as the unit switch

* TRANSIMPEDANCE STAGE
xtia y x vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=5 ps=5 ; x rests a PMOS drop below vdda
xsink_t y vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=3 as=3 pd=11 ps=11 ; about 10 uA, sets the stage's speed
xfeedback x y vss sky130_fd_pr__res_xhigh_po_0p35 l=27 ; about 200 kohm
* The clamp feeds x from vdda at a large forward drop. Without it x fell to
* near 0 V at twice the sense current and took several ns to come back.
xclamp vdda y x vss sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.13 as=0.13 pd=1.3 ps=1.3 ; native, conducts once y is about 0.5 V above x

* SECOND STAGE
xgain z y vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=5 ps=5 ; same density as xtia, trips at x = y
xsink_z z vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=3 as=3 pd=11 ps=11 ; as xsink_t, no current while z is low

* OUTPUT, cond = on and not z
xcond_pa cond_mid on_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=5 ps=5 ; series pair of the NOR
xcond_pb cond z cond_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=5 ps=5 ; series pair of the NOR
xcond_na cond z vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.4 as=2.4 pd=9 ps=9 ; strong, low threshold, a small rise of z turns MN off
xcond_nb cond on_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; small NOR input

Cwire_x x vss 3f
Cwire_y y vss 3f
Cwire_z z vss 3f
.ends comparator_n_off


* HIGH-SIDE TURN-OFF DETECTOR

* The sense device has its source and well on sw_sense and feeds the
* transimpedance stage directly. Sinks, offset and park are as on the low side.
.subckt comparator_p_off sw_sense vdda vss vbp vbn on offset cond

* ENABLE
xon_b_p on_b on vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the cascode and NOR gates
xon_b_n on_b on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the cascode and NOR gates
xdecouple vss vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; about 0.6 pF on vbn

* REFERENCE AND REPLICA
xsink_ref a vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; about 5.3 uA
xref a a vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1/4 of the sense device
xcap_a a vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; about 0.8 pF to vdda against the kick from sw
xreplica replica_s a vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as xref, sets the sink unit
xcascode_replica m vss replica_s vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches the sense device's drain, holds the trip at 4.5 V
xmirror m m vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; gate line of the x sinks

* SENSE
* The cascode sits in a vdda well because x is held near 1 V while sw_sense
* is near -0.8 V.
xsense s a sw_sense sw_sense sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 4 times the reference at sw_sense = vdda
xcascode x on_b s vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; wide, keeps the pole at s short
xsink_x1 x m x_on vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; four units of about 4.5 uA, trip a few mV past zero
xsink_x2 x m x_on vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; sink unit 2
xsink_x3 x m x_on vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; sink unit 3
xsink_x4 x m x_on vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; sink unit 4
xswitch_x x_on on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; switched at the source, no dead node on x

* PARK
* While MP is off a small source holds y on the forward side, so z stays high
* through the enable. Without it the sinks and the cascode's gate swing pulled
* x down as MP turned on, z fell for about 2 ns at a 3.4 V output, and cond
* dropped back before the driver's crossed latch was set.
xpark x vbp park vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.6 as=0.6 pd=3 ps=3 ; about 3.3 uA, y about 0.27 V below x while off
xswitch_park park on vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; open while MP is off

* TURN-OFF OFFSET
xsink_offset1 x m x_offset vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 1.8 units, about 36 mV more at tt
xsink_offset2 x m x_offset vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.8 unit, sets MP's turn-off at a 3.4 V output
xswitch_offset x_offset offset_late vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as the sink switch

* OFFSET DELAY
* The offset sinks come in about 8 ns after offset rises. At 2.0 V peak the
* current stays near 5 mA for several ns after MP turns on, under the offset
* trip of about 7 mA, so an offset switched in with offset turned MP off in mid
* conduction whenever the current rose a little more slowly than usual.
xoffset_b_p offset_b offset vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xoffset_b_n offset_b offset vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xlate_limit late_tail vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; about 2 uA, sets the offset delay
xlate_p offset_late offset_b late_tail vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xlate_n offset_late offset_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; fast reset
xcap_delay vss offset_late vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1.5 ad=1.2 as=1.2 pd=5 ps=5 ; half the offset current 7.9 to 8.5 ns after offset

* TRANSIMPEDANCE STAGE
xtia y x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; x rests at its gate-source drop
xsource_t1 y vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=6 ps=6 ; two units, about 16 uA
xsource_t2 y vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=6 ps=6 ; unit 2
xfeedback x y vss sky130_fd_pr__res_high_po_0p35 l=80 ; about 87 kohm
xclamp x x y vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; limits y's fall at a large forward current

* SECOND STAGE
xgain z y z_on vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same density as xtia, trips at x = y
xswitch_z z_on on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.4 as=2.4 pd=9 ps=9 ; wide, turn-off edge
xsource_z1 z vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=6 ps=6 ; two units, as the first stage
xsource_z2 z vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.5 as=1.5 pd=6 ps=6 ; unit 2
xpark_z z on vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; parks z high while off

* OUTPUT, cond = on and z
xz_b_p z_b z vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; high threshold, small fall of z turns MP off
xz_b_n z_b z vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.13 as=0.13 pd=1.3 ps=1.3 ; weak side
xcond_pa cond_mid z_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair of the NOR
xcond_pb cond on_b cond_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair of the NOR
xcond_na cond z_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; fast fall of cond
xcond_nb cond on_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small NOR input

Cwire_x x vss 3f
Cwire_y y vss 3f
Cwire_z z vss 3f
.ends comparator_p_off
