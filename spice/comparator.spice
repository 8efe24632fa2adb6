* Unit current sources carry 5 uA from the 10 uA bias lines. The diodes on ibn
* and ibp are wide to leave the bias block headroom at vdda 1.35 V, ss_cold.

.subckt comparator_bias ibn ibp vdda vss
* 160 um2 diodes, 10 uA each
xdiode_p ibn ibn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=12 as=12 pd=41 ps=41
xdiode_n ibp ibp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=12 as=12 pd=41 ps=41
.ends comparator_bias


* LOW-SIDE COMPARATOR

.subckt comparator_n sw vdda vss vbp vbn state out

* state inverter
xstate_p stateb state vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; small, drives two gates
xstate_n stateb state vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; small, drives two gates

* sources, 5 uA units
xsource_ref a vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=6 as=6 pd=21 ps=21 ; 80 um2 for mirror matching
xsource_sense1 x vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=6 as=6 pd=21 ps=21 ; same unit as the reference
xsource_sense2 x vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=3 as=3 pd=11 ps=11 ; extra 5 uA, turns the switch off before its current reaches zero
xsource_gain1 y vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=6 as=6 pd=21 ps=21 ; two units, twice the replica current
xsource_gain2 y vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=6 as=6 pd=21 ps=21 ; second gain unit
xsource_clamp clamp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=6 as=6 pd=21 ps=21 ; replica current
xsource_early early vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=6 as=6 pd=21 ps=21 ; pulls early up while sw is high

* common-gate pair for turn-off
xref a a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21 ps=21 ; 10/1 um, little capacitance on sw; offset spread not simulated yet
xsense x a sw vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21 ps=21 ; matches the reference device
xcap_a vss a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=35 l=20 ad=3 as=3 pd=11 ps=11 ; about 2 pF against the kick from sw

* early turn-on sensing, enabled while the switch is off
* the sense device passes sw to early once sw is a threshold below vdda, and
* the output gate trips at a fixed fraction of vdda, so Von follows the slew
xsense_early early_drain vdda sw vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=1.2 as=1.2 pd=5 ps=5 ; wide, so early follows sw within a few ns
xenable_early early stateb early_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=1.2 as=1.2 pd=5 ps=5 ; as wide as the sense device
xsense_x x_drain vdda sw vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=5 ps=5 ; small, only pre-charges x
xenable_x x stateb x_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=5 ps=5 ; brings x down with sw, ready for the hand-over
xkeep_early early vss vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.3 ps=1.3 ; long, far weaker than the 5 uA source

* clamp of x one replica drop below the trip of the gain stage
xreplica_top clamp clamp replica vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.4 as=2.4 pd=9 ps=9 ; matches the clamp device
xreplica_gain replica replica vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.4 as=2.4 pd=9 ps=9 ; matches the gain device
xclamp vdda clamp x vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.4 as=2.4 pd=9 ps=9 ; carries the sense excess while the switch conducts

* gain stage, trips at twice the replica current
xgain y x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.4 as=2.4 pd=9 ps=9 ; trips at twice the replica current

* fast pull-up of y at turn-on, enabled while the switch is off
xfast_gate fast x vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=5 ps=5 ; fast pull-up of y at turn-on
xfast_enable y state fast vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=5 ps=5 ; as wide as its gate device

* keepers, hold the off state with no bias
xkeep_x x vss vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.3 ps=1.3 ; long, overridden by the bias
xkeep_y y vdda vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.3 ps=1.3 ; long, overridden by the bias

* output, high while either path asks for turn-on
xy_b_p y_b y vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; small inverter
xy_b_n y_b y vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; small inverter
xout_py out y_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; small NAND input
xout_pe out early vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; strong pull-up sets a high trip on early
xout_ne out early out_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5 ps=5 ; weak side of the skewed input
xout_ny out_mid y_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5 ps=5 ; series device of the NAND

Cwire_x x vss 3f
Cwire_y y vss 3f
.ends comparator_n


* HIGH-SIDE COMPARATOR

.subckt comparator_p sw_sense vdda vss vbp vbn state out

* state inverter
xstate_p stateb state vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; small, drives two gates
xstate_n stateb state vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; small, drives two gates

* sinks, 5 uA units
xsink_ref a vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=6 as=6 pd=21 ps=21 ; 80 um2 for mirror matching
xsink_sense1 x vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=6 as=6 pd=21 ps=21 ; same unit as the reference
xsink_sense2 x vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7 l=4 ad=3 as=3 pd=11 ps=11 ; extra 1.75 uA, the PMOS pair runs in moderate inversion so less is needed
xsink_gain1 y vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=6 as=6 pd=21 ps=21 ; two units, twice the replica current
xsink_gain2 y vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=6 as=6 pd=21 ps=21 ; second gain unit
xsink_clamp clamp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=6 as=6 pd=21 ps=21 ; replica current
xsink_early early vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=6 as=6 pd=21 ps=21 ; pulls early down while sw is low

* common-gate pair for turn-off, each in a well tied to its source
xref a a vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=12 as=12 pd=41 ps=41 ; 10/1 um, matched with the sense device
xsense x a sw_sense sw_sense sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=12 as=12 pd=41 ps=41 ; own well at sw_sense, its current comes from sw_sense
xcap_a vdda a vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=35 l=20 ad=3 as=3 pd=11 ps=11 ; about 2 pF against the kick from sw_sense

* early turn-on sensing, enabled while the switch is off
xsense_early early_drain vss sw_sense sw_sense sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=2.4 as=2.4 pd=9 ps=9 ; wide, so early follows sw within a few ns
xenable_early early state early_drain vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=2.4 as=2.4 pd=9 ps=9 ; as wide as the sense device
xsense_x x_drain vss sw_sense sw_sense sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.4 as=2.4 pd=9 ps=9 ; small, only pre-charges x
xenable_x x state x_drain vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.4 as=2.4 pd=9 ps=9 ; brings x up with sw, ready for the hand-over
xkeep_early early vdda vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.3 ps=1.3 ; long, far weaker than the 5 uA sink

* clamp of x one replica drop above the trip of the gain stage
xreplica_gain replica replica vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=2.4 as=2.4 pd=9 ps=9 ; matches the gain device
xreplica_top clamp clamp replica vdda sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1 ad=2.4 as=2.4 pd=9 ps=9 ; wide to lower the stack, which still leaves its sink no headroom below vdda 2.3 V
xclamp vss clamp x vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9 ps=9 ; narrow, carries the sense excess while the switch conducts

* gain stage, trips at twice the replica current
xgain y x vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=2.4 as=2.4 pd=9 ps=9 ; trips at twice the replica current

* fast pull-down of y at turn-on, enabled while the switch is off
xfast_gate fast x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; fast pull-down of y at turn-on
xfast_enable y stateb fast vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; as wide as its gate device

* keepers, hold the off state with no bias
xkeep_x x vdda vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.3 ps=1.3 ; long, overridden by the bias
xkeep_y y vss vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.13 as=0.13 pd=1.3 ps=1.3 ; long, overridden by the bias

* output, high while either path asks for turn-on
* the early inverter trips low in the swing, so MP is asked on well before sw reaches vdda
xearly_b_p early_b early vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=1.2 as=1.2 pd=5 ps=5 ; weak pull-up sets a low trip on early
xearly_b_n early_b early vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; strong side of the skewed inverter
xout_py out y vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; small NAND input
xout_pe out early_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; small NAND input
xout_ny out y out_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; series device of the NAND
xout_ne out_mid early_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; series device of the NAND

Cwire_x x vss 3f
Cwire_y y vss 3f
.ends comparator_p
