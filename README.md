# easvdr

easvdr is a 13.56 MHz active voltage doubler rectifier on SKY130 for the inductive power receiver
of a PMIC. The receiving coil drives the switching node sw through an external flying capacitor.
An NMOS active diode (MN) clamps sw to ground on the negative half cycle and a PMOS active diode
(MP) passes sw to the output on the positive one, so the output reaches about twice the input
peak. Each switch has two detectors. A turn-on detector asks for turn-on once sw passes a trip
level on its way to the rail, and a landing loop moves that level from cycle to cycle so that the
gate is up just as sw arrives. A turn-off detector, a common-gate current comparator with an
unbalanced bias, reports forward current above a small offset, and the switch turns off when that
report falls. The low-side turn-off detector draws its sense current straight from the input of
a PMOS transimpedance stage, so the current flows from vdda once. The driver latches the command,
turns a switch on once per conduction of the other, and turns it off only after the turn-off
report has risen and fallen, so an early turn-on cannot arm its own turn-off. Each final pull-up
and pull-down of a driver has its own small gate driver, so the pair never conducts together, and
the turn-off side is weak, so the gate swings off slowly enough for the reverse current to carry
away the charge that the gate swing pushes into sw. A
beta-multiplier bias feeds the detectors, everything runs from the output, and start-up devices
beside the switches bring the output up from 0 V. The bias start-up kicks its loop whenever the
loop current is absent, so the rectifier also starts again when the field returns to a partly
discharged output, and ready stays low while the bias current is absent.

Each landing loop keeps a hold capacitor of about 1 pF that sets its detector's trip level. A late
detector passes a current while sw is more than a few tens of mV past the rail and the switch's
own gate is still off, in the window that opens when the switch is armed. That charge moves the
trip earlier, and a bleed of 0.4 to 0.5 uA moves it back by 25 to 30 mV a cycle, a few tens of ps
of landing. The width of each late device sets where the landing settles, about +0.05 ns at tt.
While
ready is low the hold sits at its early end, and the loops settle within about 20 to 30 cycles of
ready. The early end keeps each trip clear of the other rail (the low-side trip at least about
0.45 V under vdda, the high-side trip at least about 0.3 V above vss), and below about 2.5 V of
output the turn-on may land late on the body junction, as the passive start does.

On the schematic the main figure and the quiescent current are met at the typical corner: in CI
the steady bench at tt and 1.5 V peak gives VCR 1.85, PCE 84.5% and iq 150 uA. They are not met on
the layout: the drawn core, extracted, fails vcr_1v5 and pce_1v5 at tt, ss_cold and ff_hot (see
Layout). The rows at 2.0 V peak, the cold start and the slow corner are still open, and
`signoff/pending` lists every open row with its reason.

Every row of the specification is specified into 1 kohm, and the rectifier is designed for that
load. At 2 kohm and 5 kohm the fixed turn-off offset fails: both switches conduct twice a cycle,
with a large reverse charge. The reverse charge row at 2.0 V peak is judged into 1 kohm only.

```
 coil (EMF, L, R, Ct)   CF 4.7n        +---------------- easvdr ------------------------+
 o---/\/\--UUU--||--o---||---+-- sw ---| power_stage  MN: pgnd-sw   MP: sw-vout          |-- vout --+-- Cres 2.2n
    acp (input terminal)     |         | startup  MND, native MPD, clamp                  |          +-- Rload
                             |         | comparator_n_on/off -> driver_n (latch) -> gn   |
                             +-sw_sense| comparator_p_on/off -> driver_p (latch) -> gp   |
                                       | easvdr_bias: beta multiplier -> ibn, ibp, ready |
                                       +-------------------------------------------------+
```

## Results

Every figure in this table is from the schematic, with the kit's vertical PNP and an
estimated lateral NPN beside the IP in the coil benches. A run of `signoff run` writes its report
to `build/signoff/easvdr/report.json`.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_tt, VCR at 1.5 V peak, 1 kohm | at least 1.6 | 1.85 (met) | | |
| vcr_1v5 | at least 1.6 | 1.85 | 0.85 (output 1.29 V) | 1.81 |
| pce_1v5 | at least 65% | 84.5% | 40.2% | 79.2% |
| reverse_2v0 | at most 3% | no value (search 16.5% off) | no value (search 3.2% off) | no value (search 10.7% off) |
| reverse_2v0_mismatch, 10 samples at tt | at most 3% | no value (searches 9.9 to 31.8% off either way) | | |
| coldstart_1v8, cycles | at most 200 | no value (search 19.0% off) | no value (search 3.0% off) | no value (search 11.3% off) |
| vout_max_1v8 | at most 5.0 V | no value | no value | no value |
| iq_1v5 | at most 200 uA | 150 uA (met) | | |
| bias_startup | at least 2 uA | 6.14 uA | 3.48 uA | 7.83 uA |
| passive_1v8, output with the bias held off | at least 1.35 V | 1.85 V | 1.78 V | 1.91 V |
| clamp_leak_4v0, clamp current at 4.0 V | at most 1 uA | 0.387 uA | 0.242 uA | 0.629 uA |
| pce_1v5_stretch | at least 75% | 84.5% | | |
| vcr_1v2_stretch | at least 1.5 | no value (search 16.9% off) | no value (search 4.1% off) | no value (search 15.1% off) |
| model_agreement | at most 3 points | not built | | |

These are from the `signoff run signoff/easvdr.toml` inside one run of `.ci/run` on a clean clone
of an earlier commit, before the restart test was added to the bias start-up (schematic,
clamp_leak_4v0 on the start-up block alone). "No
value" is a run whose EMF search ended 1% or more off the asked input peak, so the measurement
failed it. The steady run at tt also printed sw 0.09 V past vout and 0.09 V below pgnd, reverse
charge 0.47% on the MN path and 1.90% on the MP path, and one gate pulse per switch and cycle; at
ff_hot sw went 0.11 V past vout and 0.13 V below pgnd, with 3.95% reverse charge on the MP path
and iq 230 uA. At ss_cold and 1.5 V peak MP is never driven (failure note on the high-side
turn-on at ss_cold). At 2.0 V peak the output runs a limit cycle (failure note on the limit cycle
at 2.0 V peak), so no EMF meets the asked peak, and the cold-start searches end off target too.

The restart rows, and the rows that the start-up bears on, were run with `signoff sim` on the
circuit as committed here and gave the same figures in the CI run of 614072c, which had the same
circuit and benches (schematic):

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| restart_1v8, cycles from the field's return | at most 200 | 18 | 27 | 18 |
| bias_return, bias current 5 us after the return | at least 2 uA | 10.1 uA | 6.85 uA | 16.0 uA, and 9.43 uA at -40 C |
| ready_starved | at most 0 ns | 0 ns | 0 ns | 0 ns, and 0 ns at -40 C |
| bias_startup | at least 2 uA | 5.89 uA | 3.35 uA | 7.41 uA |
| function_tt and vcr_1v5 | at least 1.6 | 1.85 | | 1.80 |
| pce_1v5 | at least 65% | 84.2% | | 78.8% |
| iq_1v5 | at most 200 uA | 152 uA | | |
| coldstart_1v8, cycles | at most 200 | no value (search 1.3% off) | 37 | no value (search 1.7% off) |
| vout_max_1v8 | at most 5.0 V | no value | 3.67 V | no value |
| reverse_2v0, CI run only | at most 3% | 2.74% | 2.61% | 4.37% |
| vout_max_2v0_5k, CI run only | at most 5.0 V | 4.39 V | no value (time step too small) | 4.33 V |

In those cold-start runs the output fell to 0.66, 0.83 and 0.54 V while the field was away, and
the input peak before the loss was within 0.4% of 1.8 V at each corner.

The switching bench (`make switching`) holds the output and drives sw from the coil. Run alone at
tt and 1.5 V peak on the committed circuit (`signoff sim signoff/easvdr.toml switching --corner tt
--at vdd=1.5`, schematic, nominal) it ended its search 0.02% off the target current after 26
cycles, let the loops settle for 24 more and measured 20:

| Figure | MN | MP | Budget |
|---|---|---|---|
| turn-off from the current's zero crossing | +0.44 ns | +0.60 ns | within 1.5 ns |
| turn-on landing from sw reaching the rail | +0.02 ns | +0.04 ns | within 0.1 ns |
| excursion past the rail at turn-on | 0.08 V | 0.08 V | 0.1 V |
| excursion past the rail at turn-off | 0.01 V | 0.03 V | 0.1 V |
| cycles landing late, strong turn-offs | 0, 0 | 2 of 20, 0 | |
| gate rises per cycle, quick turn-offs | 1, 0 | 1, 0 | 1, 0 |

vdrv drew 182 uA (budget 200 uA) and the coil current peaked at 9.6 mA. The same bench elsewhere
(each a `signoff sim` run of the committed circuit, schematic, run next to others on a loaded
machine):

| Run | Turn-off MN, MP | Landing MN, MP | Excursion at turn-on MN, MP | vdrv |
|---|---|---|---|---|
| ff_hot, 1.5 V peak | -0.71, +0.81 ns | +0.00, -0.23 ns | 0.10, 0.09 V (0.23 V at MN's turn-off) | 197 uA |
| ss_cold, 1.5 V peak | not finished within the bench's 20 minutes | | | |
| tt, 500 ohm | +1.48, +1.73 ns | +0.42, +0.12 ns | 0.64, 0.14 V | 182 uA |
| tt, 5 kohm | not finished within the bench's 20 minutes | | | |
| tt, 1.2 V peak | +0.97, +1.72 ns | +0.76, +0.08 ns | 0.63, 0.09 V | |
| tt, 2.0 V peak | ngspice stopped on a time step too small at a PNP node | | | |
| tt, output held at 1.8 V | +1.74, +2.75 ns | +2.24, +1.26 ns | 0.72, 0.63 V | |
| ff_hot, output held at 1.8 V | -0.07, +2.59 ns | +1.90, -0.24 ns | 0.60, 0.10 V | 125 uA |

Every run showed one gate rise per switch and cycle. Below about 2.5 V of output the turn-on lands
late on the body junction, as the loops allow. The turn-off over the load is open (failure note on
the turn-off over the load), and so are the corners.

The passive_held bench (`make passive-held`) runs the passive path alone, the core with the bias
held off, at a given EMF and held output. At ff_hot with the output held at 1.8 V, the switching
bench needed an EMF of 1.248 V for 1.81 mA, and at that EMF the passive path delivered 0.23 uA
(`make passive-held CORNER=ff_hot VHELD=1.8 EMF=1.24798`), so once ready has risen the control
delivers far more than the passive path would.

The comparator_ramp bench (`make comparator`, not run in CI) drives each comparator and its driver
with a 7 mV/ns ramp behind 10 ohm and prints the time from the input's zero crossing to the gate's
mid level. It was last run on the circuit before the landing loops and the slower turn-off edge,
at tt (toff_n_ns -2.80, toff_p_ns -2.75), and has not been rerun since.

`doc/failures/` keeps a note on each design failure met so far, with its cause and fix, and on
those still open.

### Crossing corners

Each block's shortest bench was run once at four crossings of the corners (`make crossings`,
`benches/crossings.toml`, schematic): ss at 105 C and ff at -40 C with their own passives, ss at
-40 C with low resistors and capacitors, and ff at 105 C with high ones. bias_start and clamp_iv
ran on the circuit of this commit's parent with the same bias and start-up, and the switching
bench (1.5 V peak, 1 kohm) on commit 7b021bf.

| Crossing | ibias_ua | ready rise, fall | clamp at 4.0 V | clamp trip at 1 mA |
|---|---|---|---|---|
| ss_hot | 7.26 | 1.58, 1.47 V | 0.415 uA | 4.67 V |
| ff_cold | 4.86 | 1.63, 1.53 V | 0.374 uA | 4.34 V |
| ss_res_low | 3.28 | 1.70, 1.60 V | 0.301 uA | 4.63 V |
| ff_res_high | 8.55 | 1.60, 1.48 V | 0.514 uA | 4.35 V |

| Crossing | Turn-off MN, MP | Landing MN, MP | Excursion at turn-on MN, MP |
|---|---|---|---|
| ss_hot | +1.43, +2.19 ns | +0.60, -0.18 ns | 0.61, 0.10 V |
| ff_cold | no figure: the EMF search ended 7.8% off, the output current jumping between 1.3 and 7.7 mA from run to run | | |
| ss_res_low | +0.93, +0.51 ns | -0.01, -0.06 ns | 0.07, 0.18 V |
| ff_res_high | -0.12, +0.90 ns | +0.06, -0.23 ns | 0.10, 0.09 V |

The bias and the clamp meet their rows at every crossing. The switching misses its budgets at
ss_hot (MP turns off late, MN lands late on its body junction), at ff_cold (no steady pattern)
and at ss_res_low (MP's excursion), as at the main corners, and these cases stay listed in
`signoff/pending`.

## Blocks and ports

| Block | File | Function |
|---|---|---|
| Power stage | `spice/power_stage.spice` | MN 300/0.5 um from pgnd to sw, MP 1000/0.5 um from sw to vout |
| Start-up | `spice/startup.spice` | MND, a native NMOS diode from sw to vout, and the shunt clamp from vdda to vss |
| Comparators | `spice/comparator.spice` | bias lines, turn-on detectors with their landing loops, turn-off detectors |
| Drivers | `spice/driver.spice` | arming, command and crossed latches, timeout, interlock and tapered inverters per switch |
| Bias | `spice/easvdr_bias.spice` | beta multiplier with start-up, ibn, ibp and ready |
| Core | `spice/easvdr_core.spice` | comparators, drivers, power stage and start-up, the unit to be drawn |
| Top | `spice/easvdr.spice` | core and bias |

| Port | Direction | Function |
|---|---|---|
| sw | inout | switching node, to the flying capacitor |
| sw_sense | input | comparator_p's connection to sw, joined to sw at the pad |
| vout | output | rectified output, the PMOS path only |
| pgnd | inout | power ground, the NMOS path only |
| vdda | input | supply of bias, comparators and clamp, joined to vout at the pad |
| vdrv | input | driver supply, joined to vout at the pad |
| vss | input | ground of every control circuit, joined to pgnd at the pad |

`spice/power_parasitics.spice` models the bipolars that the MOS models leave out. Benches place it
beside the IP, so the drawn core can still be compared with its schematic.

## Layout

![layout of easvdr_core](doc/layout.png)

`layout/easvdr_core.tcl` draws easvdr_core in Magic from the kit's device generators (`make
layout`, which also extracts it and writes `doc/layout.png`; GDS and extraction stay in `build/`).
Transistors stand in rows with vertical 10 um fingers, and every source, drain and gate rises on
metal2 to its own metal3 track in the channel that the block's NMOS and PMOS rows face. Nets that
reach more than one channel are joined by metal4 trunks, and gn and gp are 2 um wide. MN, MP and
the start-up diodes sit in their own substrate region (81/53) inside a pgnd tap ring, and an
n-well ring at vdda separates them from the control. The sense pairs and unit sources of the
turn-off detectors, the high side's sink units and the clamp's mirror are common-centroid with
dummies. The 3500 um start-up resistor is 70 segments of 50 um.

The placement and track tables in the middle of the script are written by `layout/plan.py` from
the netlists in `spice/` (`make layout-tables`), between two marker lines. The planner lists each
block's rows, its matched groups, its capacitors and its resistors by name, so a new device must
be added to it before the tables are written again.

The drawn core is matched against `spice/` without its estimated wiring (`Cwire_` lines), which
only the schematic simulations carry. `signoff/easvdr_core.toml` holds the drawn core, and in the
run of `signoff run signoff/easvdr_core.toml --only drc,lvs` on the committed layout DRC (the
kit's KLayout deck and Magic's full rules) and LVS passed, with an area of 110,700 um2. Its
fault `tests/faults/no_isosub.patch` leaves the 81/53 marker out, so pgnd and vss join through the
substrate and LVS fails.

The extracted core switches late. Its wiring on the detectors' microamp nodes is 13 to 57 fF
against the 2 to 3 fF of the estimates, 171 fF on gn and 238 fF on gp. On the switching bench at
tt and 1.5 V peak (extracted, before the last changes to comparator_p_on) MN turned off 3.50 ns
after the zero crossing and landed 2.00 ns late, MP landed 1.34 ns late, and vdrv drew 252 uA,
against 0.44, 0.02, 0.04 ns and 182 uA on the schematic. The steady bench on that netlist at tt
ended its EMF search 21.7% off. Extracted and simulated with the real bias and the bipolars beside
it in the coil bench, the drawn core fails vcr_1v5 and pce_1v5 at tt, ss_cold and ff_hot: it
switches late, sw goes well past both rails, the reverse charge of both paths is far above the 3%
of the reverse charge row, and at ss_cold the output falls to the passive level with no gate
pulse. Until the detectors are set up again on the extracted netlist, `signoff/easvdr.toml`
simulates the schematic, and the rows that the specification asks on the extracted core fail
there.

## Benches

| Bench | Deck | Prints |
|---|---|---|
| steady | `benches/steady.sp` | vcr, pce_pct, reverse_pct, iq_ua, and without limits vin_peak, vout, sw overshoot past each rail, gate pulses per cycle and reverse charge by window |
| coldstart | `benches/coldstart.sp` | cycles, vout_max, and after a loss of field return_cycles, vout_off_min, vin_before_off, emf_return |
| passive | `benches/passive.sp` | the steady figures with the bias held off (vout is the row passive_1v8) |
| bias_start | `benches/bias_start.sp` | ibias_ua, ready_v, the gate states while ready is low |
| bias_return | `benches/bias_return.sp` | ibias_ua 5 us after vdda dips from 3.36 to 0.66 V and returns to 1.87 V, ready_starved_ns, vdda_min |
| passive_held | `benches/passive_held.sp` | iout_ma, target_ma, current_ratio, vin_peak and emf of the passive path at a given EMF with the output held |
| switching | `benches/switching.sp` | per switch the turn-off error, turn-on landing, excursions past the rail at turn-on and turn-off, late share, hold voltage, strong turn-offs, gate rises per cycle and quick turn-offs, the overshoot past each rail, idrv_ua, vin_peak, coil_peak_ma |
| comparator_ramp | `benches/comparator_ramp.sp` | toff_n_ns, toff_p_ns |
| clamp_iv | `benches/clamp_iv.sp` | leak_4v0_ua, hold_5v0_ma, trip_1ma_v |
| comparator_offset | `benches/comparator_offset.sp` | trip_n_mv, trip_p_mv, the static trip of each turn-off detector with its offset asserted |
| coldstart_peak | `benches/coldstart_peak.sp` | vout_max, peak_cycle and vin_end of a cold start at a fixed EMF into 5 kohm |

The coldstart_peak bench needs no EMF search. At 5 kohm the coil's drop is under 10 mV, so it
drives the EMF at 1.05 times the fundamental of a square wave of the asked peak, which keeps the
input peak on the high side. The highest output came within 0.1% of its maximum by cycle 41 to 66
at the three corners, so the bench runs 120 cycles.

The steady and coldstart benches start near the steady state, with the output at 1.78 times
the asked peak, the flying capacitor at half of that and the tuning capacitor at -0.8 times the
asked peak, so the tank does not ring up from rest against a loaded output. The EMF starts at
1.18 times the asked peak (4/pi on the passive bench, which starts at the asked peak). Each run
continues from the last one's end state. The output still moves after an EMF step, so its settled
value is extrapolated from the means of the run's last three blocks of three cycles, and the input
peak of the last block (the median of its three cycle peaks) is scaled by it. The input peak follows
the EMF in proportion, so every step is proportional to the peak's error, held within 10%. The
search stops within 0.4%.

| Bench | First run | Later runs | Runs at most | After the search | Cycles at most |
|---|---|---|---|---|---|
| steady, passive | 24 | 12 | 6 | 8 settling, 10 measured | 102 |
| coldstart | 22 | 9 | 3 | 300 from 0 V, 20 settling, 40 without field, up to 260 after it | 40 + 620 |

The steady and passive runs fail if the input peak over the measured window is 1% or more off the
asked one. The cold start has no window, so its search error is the last run's extrapolated one.

After the cold start the coldstart bench sets the EMF from the input peak of the cold start's last
10 cycles, lets it settle for 20 cycles, removes the EMF for 40 cycles and brings it back at the
same amplitude. return_cycles counts the cycles from the return until every cycle's mean output
is at least 1.5 times the asked peak. The run after the return goes on in blocks of 10 cycles
until the output has held for 60 cycles (two output time constants) or for 260 cycles, and a
figure that the run cannot back with 60 held cycles fails. A search that ends 1% or more off
leaves out the cold start's figures, and an input peak 1% or more off before the loss of field
leaves out the return's, each with its reason, so one part can still be judged.

The bias_return bench drives vdda of easvdr_bias and the idle core through 10 ohm and 2.2 nF: a
20 us ramp to 3.36 V, then down to 0.66 V in 3 us and back to 1.87 V in 2 us, the supply of a
rectifier that loses its field for 40 cycles. ready_starved_ns is the time with ready above half
of vdda while the smaller bias current is under 1 uA and vdda is at least 1.35 V.

The switching bench holds the output at vheld (by default 1.7 times the asked peak) behind the
reservoir's ESR and corrects the EMF on the output current instead, with vheld/rload as the target.
Both parameters can be set with `--at`. The coil envelope takes about ten cycles to settle after an
EMF step, so each run's settled current is extrapolated from the means of its last three blocks of
three cycles. The first step assumes that the current grows with the EMF's excess over 2/pi of vheld
(the fundamental of the sw square wave), and later steps are a secant, each limited to 8% of the
EMF. The first run is 16 cycles and later ones 10, and the search stops within 1% after at most five
runs. 24 cycles at the last EMF let the landing loops settle, the 20 cycles after them are the
measured window, and the run fails if their mean output current is 2% or more off the target.

The switching figures are taken over the measured window. Each MN figure (n) below has an MP twin
(p) of the same name.

| Figure | Meaning |
|---|---|
| landing_n_ns, landing_n_late_ns, landing_n_last_ns | gate threshold crossing minus sw reaching the rail, as mean, latest and last cycle |
| sw_on_n_v | largest excursion of sw past the rail from its arrival to the switch's turn-off |
| sw_off_n_v | largest excursion in the 3 ns after the gate's turn-off crossing |
| late_share_n, late_n_ns | share of cycles, and time per cycle, with sw more than 50 mV past the rail while the gate is still off (gn below 0.8 V, gp above vout - 1.0 V) |
| hold_n_v | mean voltage of the landing loop's hold capacitor (xon_n.hold, xon_p.hold) |
| strong_off_n | turn-offs with the switch current, taken from the coil side of sw, above a quarter of its peak |
| search_runs, search_cycles | runs and cycles of the EMF search before the window (also printed by steady and coldstart) |

`easvdr/measure.py` computes the figures from what the decks write and fails on a missing,
garbled, truncated or short waveform. Its tests are in `tests/`, with inputs in `tests/cases/`.

## Set-up and use

The project needs the `signoff` command on PATH, as installed on this kind of machine, together
with ngspice and the SKY130 kit under PDK_ROOT. `signoff run` judges every row of
`signoff/easvdr.toml` at every corner. Only a last line that reads SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on `signoff/pending`.

On a fresh machine, two commands do all the set-up:

```
make steady    # main job: the steady bench at tt, 1.5 V peak, printing its figures
make test      # measurement tests, then signoff run on every configuration, then the pending list
```

`make steady` prints every figure and then the rows it bears on; it exits non-zero when one of
those rows is missed, because `signoff sim` does. On the committed circuit every one of them is met
at tt and it exits 0 (run on a checkout of this circuit). Both create the Python environment in `.venv` (numpy, scipy, matplotlib, pytest) on first use.
`make switching` (tt at 1.2, 1.5 and 2.0 V peak), `make switching-range` (tt at 1.5 V peak with
the output held at 1.8 V, and into 500 ohm and 5 kohm), `make passive-held`, `make coldstart`,
`make passive`, `make bias_start`, `make bias_return`, `make clamp` and `make comparator` run the other benches. CI runs `.ci/run`, which installs make and python3-venv and then calls `make test`.

## Run times

The last run of `.ci/run` (clean clone of 614072c, 8 cores, empty HOME, two scratch cold starts
sharing the machine for its first 25 minutes) took 39 min 2 s and 186 CPU-minutes, over the 30
minute and 150 CPU-minute budget, of which the spec check of `signoff/easvdr.toml` took 28 min 28
s. It ended SIGNOFF FAIL on vout_max_2v0_5k at ss_cold alone (no value, time step too small),
which is now listed in `signoff/pending`. The coldstart bench grew by the loss of field, about 100
to 150 cycles a corner. The time of each bench was not read.

The run of `.ci/run` behind the first results table (clean clone, 8 cores, empty HOME) took 31 min
5 s of wall time and 136 CPU-minutes, and a later run of 5e1954a took 33 min 32 s and 181
CPU-minutes.
