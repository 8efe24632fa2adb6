* LOGIC GATES

.subckt driver_inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=3 ps=3
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
.ends driver_inverter

.subckt driver_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.8 as=1.8 pd=7 ps=7
xpb y b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.8 as=1.8 pd=7 ps=7
xna y a mid vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.8 as=1.8 pd=7 ps=7
xnb mid b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.8 as=1.8 pd=7 ps=7
.ends driver_nand2

.subckt driver_nor2 a b y vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=5 ps=5
xpb y b mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=5 ps=5
xna y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xnb y b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
.ends driver_nor2

.subckt driver_nor3 a b c y vdd vss
xpa mid1 a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.8 as=1.8 pd=7 ps=7
xpb mid2 b mid1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.8 as=1.8 pd=7 ps=7
xpc y c mid2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.8 as=1.8 pd=7 ps=7
xna y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xnb y b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
xnc y c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
.ends driver_nor3


* ARMING

* armed is set once the other switch has conducted, or while ready is low, and
* cleared once this switch is on. The switch may turn on only while armed (or
* already commanded on), ready is high and the other switch is off. The hold
* is taken from the command, not from the gate, so a request that falls and
* rises again before the gate has moved cannot turn the switch back on.
.subckt driver_arming other state on ready enable vdd vss
xready_b ready ready_b vdd vss driver_inverter
xset_b other ready_b set_b vdd vss driver_nor2
xset set_b set vdd vss driver_inverter
xarmed state armed_b armed vdd vss driver_nor2
xarmed_b set armed armed_b vdd vss driver_nor2
xhold armed on hold_b vdd vss driver_nor2
xenable ready_b other hold_b enable vdd vss driver_nor3
.ends driver_arming


* LOW-SIDE DRIVER

.subckt driver_n req other ready vdrv vss gn state
xarming other state on ready enable vdrv vss driver_arming
xgate req enable on_b vdrv vss driver_nand2
xon on_b on vdrv vss driver_inverter

* taper to MN's 0.6 pF, about 5 per stage
xstage1_p stage1 on_b vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.8 as=4.8 pd=17 ps=17
xstage1_n stage1 on_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.4 as=2.4 pd=9 ps=9
xstage2_p stage2 stage1 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=70 l=0.5 nf=7 ad=26 as=28 pd=77 ps=82
xstage2_n stage2 stage1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=35 l=0.5 nf=4 ad=12 as=14 pd=38 ps=44
xfinal_p gn stage2 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=75 as=80 pd=220 ps=234
xfinal_n gn stage2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=37.5 as=40 pd=110 ps=117

* state, taken at the gate itself
xstate_b gn gn_b vdrv vss driver_inverter
xstate gn_b state vdrv vss driver_inverter

Cwire_gn gn vss 20f
.ends driver_n


* HIGH-SIDE DRIVER

.subckt driver_p req other ready vdrv vss gp state
xarming other state on ready enable vdrv vss driver_arming
xgate req enable on_b vdrv vss driver_nand2
xon on_b on vdrv vss driver_inverter

* taper to MP's 2 pF, about 5 per stage, gp low turns MP on
xstage1_p stage1 on_b vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.8 as=4.8 pd=17 ps=17
xstage1_n stage1 on_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.4 as=2.4 pd=9 ps=9
xstage2_p stage2 stage1 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=64 l=0.5 nf=4 ad=24 as=24 pd=70 ps=70
xstage2_n stage2 stage1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.5 nf=2 ad=12 as=12 pd=35 ps=35
xstage3_p stage3 stage2 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 nf=24 ad=90 as=94 pd=264 ps=274
xstage3_n stage3 stage2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=12 ad=45 as=49 pd=132 ps=142
xfinal_p gp stage3 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=600 l=0.5 nf=60 ad=225 as=232 pd=660 ps=680
xfinal_n gp stage3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=30 ad=112 as=120 pd=330 ps=352

* state, taken at the gate itself, high while MP is on
xstate gp state vdrv vss driver_inverter

Cwire_gp gp vss 40f
.ends driver_p
