# easvdr

easvdr is a 13.56 MHz active voltage doubler rectifier on SKY130 for the inductive power receiver
of a PMIC. The receiving coil drives the switching node sw through an external flying capacitor.
An NMOS active diode (MN) clamps sw to ground on the negative half cycle and a PMOS active diode
(MP) passes sw to the output on the positive one, so the output reaches about twice the input
peak. Each switch has two detectors. A turn-on detector asks for turn-on once sw comes within a
gate-source drop of the rail, so the gate is up as sw arrives. A turn-off detector, a common-gate
current comparator with an unbalanced bias, reports forward current above a small offset, and the
switch turns off when that report falls. The driver latches the command, turns a switch on once
per conduction of the other, and turns it off only after the turn-off report has risen and fallen,
so an early turn-on cannot arm its own turn-off. A beta-multiplier bias feeds the detectors,
everything runs from the output, and start-up devices beside the switches bring the output up from
0 V.

The circuit does not yet meet the specification's main figure. The low side switches within about
1 ns of its targets on the switching bench, but the high side's turn-off detector is about 2.5 ns
late, and in the series-tuned coil that mistiming runs away. The results below say where it
stands, and `signoff/pending` lists every open row.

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

Every figure is from the schematic (no block is drawn yet), with the kit's vertical PNP and an
estimated lateral NPN beside the IP in the coil benches. A run of `signoff run` writes its report
to `build/signoff/easvdr/report.json`.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_tt, VCR at 1.5 V peak, 1 kohm | at least 1.6 | no value (time step) | | |
| vcr_1v5 | at least 1.6 | no value (time step) | no value (time step) | 1.20 |
| pce_1v5 | at least 65% | no value (time step) | no value (time step) | 70.1% |
| reverse_2v0 | at most 3% | no value (time step) | no value (time step) | no value (EMF search 3.4% off) |
| reverse_2v0_mismatch, 10 samples at tt | at most 3% | no value (time step, every sample) | | |
| coldstart_1v8, cycles | at most 200 | no value (time step) | no value (time step) | no value (EMF search 12.7% off) |
| vout_max_1v8 | at most 5.0 V | no value (time step) | no value (time step) | no value |
| iq_1v5 | at most 200 uA | no value (time step) | | |
| bias_startup | at least 2 uA | 7.42 uA | 4.12 uA | 10.70 uA |
| passive_1v8, output with the bias held off | at least 1.35 V | 1.88 V | 1.78 V | 1.94 V |
| clamp_leak_4v0, clamp current at 4.0 V | at most 1 uA | 0.387 uA | 0.242 uA | 0.629 uA |
| vcr_1v2_stretch | at least 1.5 | 0.78 | 0.72 | 0.90 |
| model_agreement | at most 3 points | not built | | |

These are from the `signoff run signoff/easvdr.toml` inside one run of `.ci/run` on a clean clone
of the committed circuit (schematic, clamp_leak_4v0 on the start-up block alone). "No value" is a
run that failed: ngspice stopped on a time step that was too small (`doc/failures/bench_pnp_timestep.md`),
or the EMF search ended more than 1% off the asked input peak after six runs. The ff_hot run at
1.5 V peak, the one steady run at that peak that gave figures, also printed reverse_pct 12.0%,
iq_ua 191 uA, 0.59 V of overshoot past vout and 0.66 V below pgnd, and one gate pulse per switch
and cycle. At 1.2 V peak the output stayed under the level at which ready rises, so neither switch
was driven and VCR stayed under 1.

`doc/failures/` keeps a note on each design failure met so far, with its cause and fix, and on
those still open.

The switching bench (`make switching`) holds the output and drives sw from the coil. On the
committed circuit at tt and 1.5 V peak (schematic) its EMF search ended 203% off the target output
current after seven runs, so the bench printed no figure and failed, as it must. The same run's
last three cycles, measured by `easvdr.measure` with the search check set aside in a scratch
script that is not part of the project, give:

| Figure | MN | MP | Budget |
|---|---|---|---|
| turn-off from the current's zero crossing | +1.55 ns | +3.0 ns | within 1 ns |
| turn-on landing from sw reaching the rail | +0.82 ns | +0.84 ns | -0.3 to +0.1 ns |
| overshoot past the rail | 0.84 V | 0.82 V | 0.1 V |
| gate rises per cycle | 1 | 1 | 1 |

The coil current peaked at 33 mA against about 10 mA, and vdrv drew 311 uA. With ideal stand-ins
for the turn-off detectors (scratch only) the same control is stable, and
`doc/failures/late_switching.md` records the attempts.

The comparator_ramp bench (`make comparator`, not run in CI) drives each comparator and its driver
with a 7 mV/ns ramp behind 10 ohm and prints the time from the input's zero crossing to the gate's
mid level, which the offset is meant to bring near zero. These figures are from `make comparator`
on the committed circuit (schematic):

| Corner | toff_n_ns | toff_p_ns |
|---|---|---|
| tt | 0.10 | 2.42 |
| ss_cold | 1.09 | 2.46 |

## Blocks and ports

| Block | File | Function |
|---|---|---|
| Power stage | `spice/power_stage.spice` | MN 300/0.5 um from pgnd to sw, MP 1000/0.5 um from sw to vout |
| Start-up | `spice/startup.spice` | MND, a native NMOS diode from sw to vout, and the shunt clamp from vdda to vss |
| Comparators | `spice/comparator.spice` | bias lines, turn-on and turn-off detectors of each switch |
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

## Benches

| Bench | Deck | Prints |
|---|---|---|
| steady | `benches/steady.sp` | vcr, pce_pct, reverse_pct, iq_ua, and without limits vin_peak, vout, sw overshoot past each rail, gate pulses per cycle and reverse charge by window |
| coldstart | `benches/coldstart.sp` | cycles, vout_max |
| passive | `benches/passive.sp` | the steady figures with the bias held off (vout is the row passive_1v8) |
| bias_start | `benches/bias_start.sp` | ibias_ua, ready_v, the gate states while ready is low |
| switching | `benches/switching.sp` | per switch the turn-off error, turn-on landing, gate rises per cycle and quick turn-offs, the overshoot past each rail, idrv_ua, vin_peak, coil_peak_ma |
| comparator_ramp | `benches/comparator_ramp.sp` | toff_n_ns, toff_p_ns |
| clamp_iv | `benches/clamp_iv.sp` | leak_4v0_ua, hold_5v0_ma, trip_1ma_v |

The steady, coldstart and passive benches find the EMF by proportional correction over short runs,
each continuing from the last one's end state, starting at 4/pi of the asked peak and moving at
most 10% a run, until the input peak is within 1% of the asked one, and fail after six runs. The
switching bench holds the output at 1.7 times the asked peak behind the reservoir's ESR and
corrects the EMF on the output current instead, by a secant limited to 4% a run, within 2% after
at most seven runs.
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

Both create the Python environment in `.venv` (numpy, scipy, matplotlib, pytest) on first use.
`make switching` (tt at 1.2, 1.5 and 2.0 V peak), `make coldstart`, `make passive`,
`make bias_start`, `make clamp` and `make comparator` run the other benches. CI runs `.ci/run`, which installs make and python3-venv and then calls `make test`.

## Run times

The run of `.ci/run` behind the results above (clean clone, 8 cores) took 25 min 18 s (target 30 min),
of which the spec check took 24 min 57 s. In that run the steady and cold-start benches at tt
stopped early on a too small time step, so it gives no wall time for them. The last complete runs
at tt, on one ngspice thread in the signoff run of the first cut, took 3 min 47 s for the steady
bench and 7 min 31 s for the cold start (targets 4 and 12 min).
