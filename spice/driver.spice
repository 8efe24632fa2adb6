* LOGIC GATES

.subckt driver_inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=5 ps=5
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3
.ends driver_inverter

.subckt driver_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=5 ps=5
xpb y b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=5 ps=5
xna y a mid vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=5 ps=5
xnb mid b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=5 ps=5
.ends driver_nand2

* y = NOT((cond OR crossed_b) AND (hold OR (request AND enable)))
* cond reaches the taper through this gate alone once crossed is set.
.subckt driver_drive request enable hold cond crossed_b y vdd vss
xp_cond y cond stop_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.8 as=4.8 pd=17 ps=17 ; series pair, turn-off edge as fast as one w8
xp_crossed stop_mid crossed_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.8 as=4.8 pd=17 ps=17 ; series pair
xp_hold y hold mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.8 as=4.8 pd=17 ps=17
xp_request mid request vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.8 as=4.8 pd=17 ps=17
xp_enable mid enable vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.8 as=4.8 pd=17 ps=17
xn_cond y cond low vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=3 as=3 pd=11 ps=11
xn_crossed y crossed_b low vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=3 as=3 pd=11 ps=11
xn_hold low hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=3 as=3 pd=11 ps=11
xn_request low request set vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 ad=4.5 as=4.5 pd=16 ps=16
xn_enable set enable vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 ad=4.5 as=4.5 pd=16 ps=16
.ends driver_drive

.subckt driver_nand3 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=5 ps=5
xpb y b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=5 ps=5
xpc y c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=5 ps=5
xna y a mid1 vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.8 as=1.8 pd=7 ps=7
xnb mid1 b mid2 vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.8 as=1.8 pd=7 ps=7
xnc mid2 c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.8 as=1.8 pd=7 ps=7
.ends driver_nand3

.subckt driver_nor2 a b y vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.4 as=2.4 pd=9 ps=9
xpb y b mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=1.2 as=1.2 pd=5 ps=5
xna y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3
xnb y b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3
.ends driver_nor2

.subckt driver_nor3 a b c y vdd vss
xpa mid1 a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.6 as=3.6 pd=13 ps=13
xpb mid2 b mid1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.6 as=3.6 pd=13 ps=13
xpc y c mid2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.6 as=3.6 pd=13 ps=13
xna y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3
xnb y b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3
xnc y c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3
.ends driver_nor3


* CONTROL

* The switch turns on when request rises while armed, ready is high and the
* other switch is off. armed is set while the other switch is on or ready is
* low, and cleared once this switch is on, so a switch conducts once between
* two conductions of the other. Once on, the switch stays on until cond has
* risen and fallen (its forward current has passed the detector's trip and
* come back to it). If cond is low once the gate has been on for about 1.4 to
* 2 ns and the crossed latch is not yet set, the switch turns off at once. An
* early turn-on therefore cannot arm its own turn-off, and a turn-on into a
* reversing current ends within about 2 ns.
.subckt driver_control request cond other ready drive_b state offset armed vdd vss

* arming
xready_b ready ready_b vdd vss driver_inverter
xset_b other ready_b set_b vdd vss driver_nor2
xset set_b set vdd vss driver_inverter
xarmed state armed_b armed vdd vss driver_nor2
xarmed_b set armed armed_b vdd vss driver_nor2
xenable armed_b ready_b other enable vdd vss driver_nor3

* command latch, set through two gates from request
xgo_b request enable go_b vdd vss driver_nand2
xhold go_b hold_reset hold vdd vss driver_nand2
xhold_reset hold stop_all_b hold_reset vdd vss driver_nand2
xstop_all stop stop_late ready_b other stop_all vdd vss driver_or4
xstop_all_b stop_all stop_all_b vdd vss driver_inverter
xhold_b hold hold_b vdd vss driver_inverter

* crossed latch, set once cond has held for about 1.5 ns
* A detector can ring as cond rises, and a short low pulse then would turn the
* switch off in mid conduction.
xsettled cond settled vdd vss driver_blank
xcrossed hold_b crossed_b crossed vdd vss driver_nor2
xcrossed_b settled crossed crossed_b vdd vss driver_nor2

* turn-off offset, switched in about 4 ns after crossed
* A switch turned on at a few mA would otherwise see its current below the
* offset while the current is still rising, and turn off at once.
xoffset crossed offset vdd vss driver_timer

* stop, resets the command latch once cond falls after crossed; the drive gate
* takes cond itself, so this path only ends hold
xcond_b cond cond_b vdd vss driver_inverter
xstop_b crossed cond_b stop_b vdd vss driver_nand2
xstop stop_b stop vdd vss driver_inverter

* check, ends a conduction whose cond is low about 2 ns after the gate turns on
* Both detectors hold cond high from the enable, so a low cond here means the
* current has already reversed. Timed from hold over 4 ns, such a conduction
* ran on with up to 15 mA of reverse current at 2.0 V peak.
xtimer state timer vdd vss driver_check
xlate_b timer crossed_b cond_b late_b vdd vss driver_nand3
xlate late_b stop_late vdd vss driver_inverter

* drive, request and cond's fall each reach the taper through one gate
xdrive request enable hold cond crossed_b drive_b vdd vss driver_drive
.ends driver_control

.subckt driver_or4 a b c d y vdd vss
xab a b ab_b vdd vss driver_nor2
xcd c d cd_b vdd vss driver_nor2
xy ab_b cd_b y vdd vss driver_nand2
.ends driver_or4

* rises about 1.5 ns after a rises at tt, falls at once with a
.subckt driver_blank a y vdd vss
xp slow a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; fast reset
xn slow a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.8 ad=0.13 as=0.13 pd=1.3 ps=1.3 ; starved, sets the delay
xcap vss slow vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=5 ps=5 ; delay capacitance
xinv slow y vdd vss driver_inverter
.ends driver_blank

* rises about 1.4 ns (3.4 V) to 1.9 ns (2.55 V) after a rises at tt, falls at
* once with a
.subckt driver_check a y vdd vss
xp slow a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; fast reset
xn slow a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.1 ad=0.13 as=0.13 pd=1.3 ps=1.3 ; starved, sets the delay
xcap vss slow vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=5 ps=5 ; delay capacitance
xinv slow y vdd vss driver_inverter
.ends driver_check

* rises about 4 ns after a rises at tt, falls at once with a
.subckt driver_timer a y vdd vss
xp slow a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; fast reset
xn slow a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.5 ad=0.13 as=0.13 pd=1.3 ps=1.3 ; starved, sets the delay
xcap vss slow vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.2 as=1.2 pd=5 ps=5 ; delay capacitance
xinv slow y vdd vss driver_inverter
.ends driver_timer


* LOW-SIDE DRIVER

.subckt driver_n request cond other ready vdrv vss gn state offset armed
xcontrol request cond other ready drive_b state offset armed vdrv vss driver_control

* taper, final pair driven apart
* Each final device has its own gate driver. The final device that must let go
* is switched by the strong side of its driver and the one that takes over by
* the weak side, so the pair never conducts together and the weak side sets
* the edge.
xstage1 drive_b stage1 vdrv vss driver_inverter
xpull_up_p pull_up_b stage1 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.4 as=2.4 pd=9 ps=9 ; releases the pull-up first at turn-off
xpull_up_n pull_up_b stage1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=5 ps=5 ; turn-on edge, after the pull-down has let go
xpull_down_p pull_down stage1 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2 ps=2 ; weak, the pull-down comes in late and slowly
xpull_down_n pull_down stage1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.9 as=0.9 pd=4 ps=4 ; releases the pull-down first at turn-on
xfinal_p gn pull_up_b vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=22.5 as=30 pd=66 ps=88 ; about 0.4 ns rise into MN's 0.6 pF
xfinal_n gn pull_down vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.6 as=3.6 pd=13 ps=13 ; weak, a 0.7 ns fall lets the reverse current carry MN's kick

* state, taken at the gate itself
xstate_b gn gn_b vdrv vss driver_inverter
xstate gn_b state vdrv vss driver_inverter

Cwire_gn gn vss 20f
.ends driver_n


* HIGH-SIDE DRIVER

.subckt driver_p request cond other ready vdrv vss gp state offset armed
xcontrol request cond other ready drive_b state offset armed vdrv vss driver_control

* final pair driven apart, gp low turns MP on
* As in driver_n, the weak side of each gate driver brings its final device in
* only after the other has let go. Two inversions are enough because drive_b
* already has the polarity of gp.
xpull_up_p pull_up_b drive_b vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=6 as=12 pd=18 ps=36 ; releases the pull-up first at turn-on
xpull_up_n pull_up_b drive_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3 ; weak, sets how late MP's turn-off lands
xpull_down_p pull_down drive_b vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=3 ad=15 as=15 pd=44 ps=44 ; turn-on edge of MP
xpull_down_n pull_down drive_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.6 as=3.6 pd=13 ps=13 ; releases the pull-down first at turn-off
xfinal_p gp pull_up_b vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=22.5 as=30 pd=66 ps=88 ; weak, a 0.8 ns rise lets the reverse current carry MP's kick
xfinal_n gp pull_down vss vss sky130_fd_pr__nfet_g5v0d10v5 w=130 l=0.5 nf=13 ad=52.5 as=52.5 pd=154 ps=154 ; 0.2 ns fall into MP's 2 pF

* state, taken at the gate itself, high while MP is on
xstate gp state vdrv vss driver_inverter

Cwire_gp gp vss 40f
.ends driver_p
