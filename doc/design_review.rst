Design review
=============

The plan was read against the specification before any circuit was drawn, by working concrete
cases by hand. A second reading added the parasitic bipolars of the power stage. Each finding is
one row below, with the test or run that covers it and whether that run has been made. Figures
quoted here come from the schematic at the corner named, in the runs that the README lists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - tt, 1.5 V peak, 1 kohm: a switch that turns on only after sw crosses its rail lets the body
       junction clamp sw 0.7 to 0.9 V past it, the input peak grows by about 0.8 V and VCR falls
       to about 1
     - high
     - Anticipated turn-on. The comparator's unbalance is switched by its own switch's state, so
       an off switch is asked on a margin Von before the rail. No capacitance is added on sw.
     - steady prints sw_over_high_v and sw_over_low_v; rows function_tt and vcr_1v5 (run at every
       corner in CI: function_tt met with VCR 1.79, sw 0.16 V past vout and 0.09 V below pgnd at
       tt; vcr_1v5 open at ss_cold, where the control falls out at a low output)
   * - F2
     - cold start with no bias current: a common-gate comparator output falls to "on", both
       switches close and short the reservoir
     - high
     - ready from the bias holds gn low and gp high below half the nominal bias current, and
       keepers hold the comparator outputs off with no bias
     - bias_start prints the gate states while ready is low (run, gn stays under 0.11 V at tt);
       coldstart_1v8 (run, not met). The fault bias_kick_off ties off both kick devices of the
       bias start-up; with it applied, bias_start gave 0.0 uA at tt and no ready at ss_cold
       (scratch `signoff sim` runs), so bias_startup fails
   * - F3
     - 1.8 V peak at ss_cold with the bias off: the passive output is near 1.5 V, under a 1.6 V
       minimum for the control blocks
     - high
     - every control block works from vdda 1.35 V at ss_cold, native devices allowed in the bias,
       and bias_start ramps vdda only to 1.4 V
     - bias_startup at every corner (run); passive_1v8, the output with the bias held off at
       1.8 V peak, at every corner (run); coldstart_1v8 at every corner (run, not met)
   * - F4
     - cold start from an EMF step: the coil envelope rings with the reservoir and vout overshoots
       past the 5 V gate rating (4.9 V at 1.8 V peak into 1 kohm, 6.3 V at 2.0 V peak into 5 kohm)
     - high
     - shunt clamp from vdda to vss in the start-up block, conducting by about 4.4 V
     - project row vout_max_1v8 (coldstart at every corner, run); 2.0 V peak into 5 kohm is not
       run yet (pending)
   * - F5
     - a cold-start count judged over too short a tail passes a crest crossing at cycle 195
     - medium
     - 300 cycles, threshold 1.5 times the asked input peak, a short waveform fails
     - measurement tests with a crest-crossing case and a truncated file (run)
   * - F6
     - 2.0 V peak: MN's turn-off kicks sw through Cgd, or body current re-triggers the comparator,
       giving 2 or 3 extra pulses a cycle
     - high
     - a latch per switch ignores its comparator from its own turn-off until the other switch
       has conducted
     - steady prints gn_pulses_per_cycle and gp_pulses_per_cycle; reverse_2v0 (run, not met)
   * - F7
     - 2.0 V peak: driver_p draws MP's gate charge through Cgs from the vout pin, which counts as
       reverse charge
     - high
     - switch sizes near 300 um and 1000 um, and the reverse charge split into the turn-on window
       and the end of conduction so the share can be tracked
     - steady prints reverse_turn_on_pct and reverse_end_pct; reverse_2v0 (run, not met)
   * - F8
     - 10 mismatch samples at 2.0 V: an offset sigma of 5 mV is 2 ns of turn-off timing, so most
       seed sets fail
     - medium
     - offset sigma at most 2 mV per comparator, pair and mirrors sized from the kit's mismatch
       coefficients
     - rows offset_spread_n and offset_spread_p on the comparator_offset bench, 30 samples at tt
       and 2.0 V (run, not met: 6.9 and 9.0 mV); reverse_2v0_mismatch (run, not met);
       `make mismatch` runs 100 seeds (built, not yet run)
   * - F9
     - drawn core: pgnd and vss both tap the substrate, extraction joins them and LVS fails
     - high
     - power stage in its own substrate region with a pgnd tap ring
     - the fault no_isosub leaves the 81/53 marker out; by hand, `signoff extract` then reported
       pgnd and vss shorted through the substrate, and a whole run of
       `signoff/easvdr_core.toml` on the first drawn core passed its faults check (run)
   * - F10
     - turn-off against a 7 mV/ns ramp, not a step: 30 uA branches give about 4 ns at tt and
       5.5 ns at ss_cold
     - medium
     - delay budget stated for a 7 mV/ns ramp, gain after the common-gate stage, offset sized from
       the delay
     - comparator_ramp bench at tt and ss_cold (run, figures in the README)
   * - F11
     - comparator_p's sense branch draws from sw, so iq read at vdda alone is low
     - medium
     - comparator_p senses sw through its own port sw_sense, and iq_ua adds the current into
       sw_sense
     - measurement test with a known split (run); iq_1v5 (run)
   * - B1
     - cold start from 0 V at 1.8 V peak, ss_cold: MP's drain junction is the emitter of a vertical
       PNP into the grounded substrate, and MN's drain injects electrons that the n-well ring at
       vdda collects, so less of the junction current reaches vout than the MOS models say
     - high
     - the benches add the kit's vertical PNP and an estimated lateral NPN beside the IP
       (power_parasitics), and coldstart_1v8 must hold with them
     - coldstart, steady and passive carry power_parasitics at every corner; passive_1v8 (run).
       The high side starts through a native NMOS diode, whose n+ regions the PNP does not have

A third reading followed the first cut's runaway in the coil bench and gave the rows below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 1.5 V peak, tt: the loaded tank's current crosses zero at 1.7 mA/ns (15 mV/ns across 9
       ohm), twice a sine's slope, so timing sized on a sine current is wrong on the coil
     - high
     - the switching bench keeps the coil and holds only the output, with the EMF corrected on the
       output current
     - switching bench at tt, 1.5 V peak (run, search 0.43% off the output current, figures in the
       README); 1.2 and 2.0 V peak and the other corners not yet run on the landing loops
   * - R2
     - 2.0 V peak: an early turn-on meets the turn-off offset the wrong way, turns off at once and
       leaves the half cycle to the body junction
     - high
     - the driver turns a switch off only after cond (forward current above the trip) has risen
       and held for about 1.5 ns and then fallen; the turn-off offset is switched in about 4 ns
       after that; a switch whose cond has not risen about 4 ns after turn-on turns off as soon
       as cond is low
     - switching bench counts quick_off_n and quick_off_p (run as a scratch run at tt, 1.5 V
       peak: none); 2.0 V peak not yet run
   * - R3
     - 1.2 V peak: a Von that is a fixed fraction of vdda lands late at low output and early at high
       output
     - medium
     - turn-on detectors with their own trips: for MN a native common-gate stage on a level line
       a drop above vss, for MP an NMOS on sw_sense against vss; each restores its sense node
       within 1 to 3 ns once sw leaves the rail, so a late request cannot turn a switch on into
       the other's half cycle
     - superseded by the landing loops (rows L1 to L4); switching bench landing at 1.5 V peak, tt
       (run: -0.11 ns for MN, -0.15 ns for MP)
   * - R4
     - a clamp trip set by one kind of drop moves by more than the 11% window over the corners
     - high
     - trip of three gate-source drops plus a poly drop, mirrored 1:50 into the shunt
     - row clamp_leak_4v0 at every corner (run); vout_max from a cold start at 2.0 V peak into 5
       kohm not yet built (pending)
   * - R5
     - 2.0 V peak with 10 pF on sw returned to pgnd: each edge pushes 34 pC out of pgnd against its
       forward direction
     - medium
     - no capacitor on sw beyond the switches, the start-up devices and the pad; each pF returned
       to pgnd or vout costs 1.36% at 2.0 V peak
     - steady at 2.0 V prints reverse charge by window; reverse_2v0 (run, not met)

Not taken: measuring the input by its fundamental amplitude. A square input caps VCR at pi/2, so
the input peak is read as the peak of the terminal voltage.

A fourth reading followed the second cut, whose open-loop turn-on landed later as the output fell,
and a fifth followed its waveforms. Each row changed the plan: every turn-on is now held by a
landing loop, and the turn-off edge is slowed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - tt, 1.5 V peak, 2.55 V out: a late window closed by the turn-on command closes one driver
       delay (0.7 to 0.9 ns) before the gate, so a landing up to that late is never seen and the
       loop drifts to its late end
     - high
     - the window of each late detector is closed by the switch's own gate (a skewed inverter
       that trips near the switch's threshold), and the late current is integrated on the hold
       capacitor, so no fast decision is needed
     - switching bench prints landing_n_ns, landing_p_ns, late_share and hold voltages, after 24
       settling cycles (run at tt, 1.5 V peak: +0.02 ns for MN and +0.04 ns for MP once the late
       devices were narrowed, failure note on the landing point; ff_hot: +0.00 and -0.23 ns;
       ss_cold did not finish within the bench's time limit)
   * - L2
     - a bleed of 3 ps a cycle needs 370 to 500 cycles to travel from the early end, longer than
       any run
     - high
     - the bleed moves the hold about 25 to 30 mV a cycle on about 1 pF (about 25 ps of landing),
       so the loops settle within about 20 to 30 cycles of ready
     - scratch runs of the switching bench with a fixed EMF (settled by cycle 26 for MN and 29 for
       MP, doc/failures/late_switching.md); coldstart_1v8 (CI)
   * - L3
     - 1.5 V peak, 5 kohm: the peak drop across a 10 ohm switch is under a fixed turn-off offset,
       so the switch turns off at its minimum on-time; at 500 ohm it turns off late
     - high
     - not fixed yet: the turn-off offset is still a fixed current ratio; a turn-off loop was
       tried on a scratch copy and not kept (failure note on the turn-off over the load)
     - switching bench at 500 ohm and 5 kohm (`make switching-range`, run at tt on the committed
       circuit: at 500 ohm MN turns off 1.48 ns and MP 1.73 ns after the zero crossing; the 5 kohm
       run did not finish within the bench's time limit); open in signoff/pending
   * - L4
     - a loop that only delays from the other switch's turn-off never starts; an early end beyond
       the other rail turns a switch on while the other conducts
     - high
     - the loops set the turn-on trip level, so a plain trip at the rail always remains; the early
       end keeps the low-side trip at least about 0.45 V under vdda and the high-side trip at least
       about 0.3 V above vss (vfloor), and the drivers still wait for the other switch's gate to
       be off
     - scratch runs of the switching bench at tt with the output held at 1.8 V (run: one turn-on a
       cycle on each side, landing +1.3 ns for MN and +1.1 ns for MP, MP never on before sw is
       0.88 V above pgnd); coldstart_1v8 at every corner (CI, open)
   * - L5
     - steady and cold-start budgets of 4 and 12 minutes are half the measured cost, and 19 steady
       runs and 3 cold starts need over 170 CPU-minutes against 150
     - medium
     - budgets counted in cycles: steady at most 120 cycles with its search, cold start at most 40
       cycles of search and 300 from 0 V
     - `.ci/run` on a clean clone, its time in the README (run: 20 min 37 s and 109 CPU-minutes
       on 8 cores)
   * - W1
     - tt, 1.5 V peak: MP's gate swing alone lifts sw 0.27 V above vout and MN's pulls it 0.12 V
       below pgnd, whatever the landing
     - high
     - each final device of a driver has its own gate driver, weak on the turn-off side, so the
       reverse current that builds while the gate swings carries the charge away
     - switching bench prints sw_off_n_v and sw_off_p_v (run at tt, 1.5 V peak: 0.01 V for MN and
       0.03 V for MP against 0.1 V); the failure notes on the turn-off kick and the driver current
   * - W2
     - ss_cold, 1.5 V peak: in one MP conduction of three the detector ends the conduction about 5
       ns after turn-on and the junction carries the rest of the half cycle
     - high
     - cond is taken only after it has held about 1.5 ns (crossed latch), and the loops remove
       the early landings behind the reverse spikes
     - switching bench prints strong_off_n and strong_off_p, with the switch current taken from the
       coil side of sw so that a slow gate edge's charge is not counted (run at tt: 0 and 0); at
       ss_cold not yet run

Two later findings came from runs and reading after the core was drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - field lost for 40 cycles at 1.8 V peak: start kept 1 V, the kick stayed off
     - high
     - a static test of the loop current pulls start low
     - rows restart_1v8, bias_return, ready_starved
   * - S2
     - the documents left the drawn core's failures and the 1 kohm load unsaid
     - medium
     - README and pending state both
     - documents only
