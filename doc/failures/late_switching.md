# Late turn-on and late turn-off in the coil bench (open)

In the coil bench at tt both switches turn on after sw has crossed the rail, so both body junctions
clamp sw about 0.8 V beyond it and the input peak grows by that much. The best VCR reached is about
1.2 (scratch runs of 1.5 us with a fixed EMF near 1.4 to 1.7 V, whose output had not fully
settled), against 1.6.

The chain has three parts, each measured in scratch runs:

- Turn-off lands 2 to 7 ns after the current's zero crossing, later in the coil bench than on the
  comparator_ramp bench, because the gain node of the turn-off pair rests on its clamp hundreds of
  mV from the gain stage's trip point and is charged by a few uA.
- The reverse current left at turn-off (5 to 15 mA) slews sw to the other rail at 2 to 6 V/ns.
- The early path and the driver together need about 1.5 ns from the Von trip to the gate
  threshold (the driver alone 0.64 ns for MN and 0.81 ns for MP on a step), so at those slews sw
  arrives first.

Attempts, each run at tt on the coil bench with a fixed EMF:

1. Turn-off offsets swept (NMOS added source 1 to 40 um, PMOS added sink 4 to 11 um). The NMOS
   path's reverse charge fell from 20% to 2%, the PMOS path stayed at 10 to 25%, and the overshoot
   stayed near 0.8 V on both sides.
2. Driver taper enlarged, which took the driver delay from 0.74 to 0.64 ns (MN) and from 0.97 to
   0.81 ns (MP). No change in overshoot.
3. comparator_p's clamp and gain devices made smaller to cut the gain node's capacitance, and its
   early path gated at the output instead of by a pass device. The PMOS path's reverse charge fell
   to 11%. No change in overshoot.

4. The wells of comparator_p's early pass devices moved from vdda to their sources, to remove
   their body effect. The early node then followed sw from about 1.5 V instead of 1.8 V, and
   neither the overshoot nor VCR changed, because the driver still takes about 1.1 ns at vdrv
   2.25 V from the request to MP's gate. This change was not kept in the committed circuit.

5. comparator_p's turn-off gain node rebuilt as an NMOS diode at x mirrored 16:2 into the gain
   device, with the offset set by that ratio. The PMOS path's reverse charge fell from 20% to
   12% at EMF 1.4 V and VCR did not rise (1.14). Not kept.

Two causes were found on the way. comparator_p's replica stack needs 2.29 V of its 2.3 V vdda at
tt, so its sink carries 0.38 uA instead of 5 uA and the clamp holds x 0.3 to 0.5 V above the gain
stage's trip; at vdda 1.35 V it cannot work at all. And at 5 uA the sense pair's gm is about
100 uA/V, so on a ramp of 11 to 15 mV/ns its current overdrive grows by only about 1.5 uA/ns.
Any gain node that needs several uA or hundreds of mV to trip takes several ns.

## Second cut of the control

The control was then rebuilt in separate parts, each checked on a short bench and then on the
switching bench (`benches/switching.sp`, output held at 2.55 V, tt, 1.5 V peak):

- Turn-on detectors of their own. comparator_n_on is a native common-gate device on a line one
  long-NMOS drop above vss, comparator_p_on an NMOS whose gate is sw_sense and whose source sits
  on a decoupled line a PMOS drop and a poly resistor below vdda. On a 1 V/ns ramp they trip at
  about 1.0 V above vss and 1.2 V below vdda.
- A driver latch that turns the switch off only once cond (forward current above the offset)
  has risen, held for about 1.5 ns and fallen, or after a timeout of about 15 ns if it never
  rises, so an early turn-on cannot arm its own turn-off and a ringing detector cannot end a
  conduction.
- A driver turn-on path of one complex gate and the taper. The request-to-gate delay fell from
  1.5 to 0.7 ns for MN and to 0.9 ns for MP.
- comparator_n_off, a common-gate current comparator whose gain node is held at its trip by a
  clamp loop. With the first-cut driver it turns MN off -0.08, +0.61 and +1.11 ns from the zero
  crossing at 0.78, 1.7 and 3.4 mA/ns (block bench, tt).
- comparator_p_off, the same clamp loop with complementary devices and its gain node parked next
  to the trip while MP is off: +1.76, +2.54 and +2.67 ns at the same slopes, valid 1.15 ns after
  MP turns on.

Attempts on the switching bench, tt, 1.5 V peak (scratch variants of the circuit, each a run of
the committed bench on a copy of the project):

6. The turn-on detectors and the new latch with both turn-off detectors replaced by ideal
   stand-ins (10 mV offset, 0.5 ns delay). Stable: coil peak 10 mA, one gate rise per cycle,
   turn-off +0.8 and +1.0 ns, landing +0.6 ns, overshoot 0.67 and 0.57 V.
7. Real comparator_n_off with the ideal high-side stand-in and the faster turn-on path: coil peak
   12.6 mA, one gate rise per cycle, turn-off +1.05 and +1.06 ns, landing +0.47 and +0.42 ns,
   overshoot 0.64 and 0.60 V. The EMF search had not settled after seven runs.
8. The high-side stand-in given 19 mV and 2.5 ns, or 40 mV and 2.5 ns: the tank runs away (coil
   peak 28 to 31 mA, 1.33 gate rises per cycle).
9. The first cut's common-gate PMOS pair with a follower clamp as comparator_p_off: runaway
   (coil peak 33 mA). It took up to 12 ns after MP turned on before cond rose, and in one cycle
   MP turned on early at 2.2 V, the current reversed before sw reached vout, cond never rose and
   MP held 33 mA of reverse current until the timeout.
10. That cut's gain node precharged while MP is off, with a 6 ns timeout. cond_p never rose and
    both switches fell back to their body junctions. Not kept.
11. A timeout of 3.3 ns with the ideal high-side stand-in: two gate rises per cycle. Not kept.
12. The clamp-loop cut of comparator_p_off (the committed one): coil peak 16 mA with a glitch of
    cond in one cycle that turned MP off at 12.7 mA. With the 1.5 ns hold on cond the glitch is
    gone, one gate rise per cycle, but MP turns off +3.0 ns late and the tank runs away (coil
    peak 33 mA). In the traces the sense gate line is kicked about 35 mV by the swing of the sense
    device's well at every edge and recovers in about 16 ns, so the trip at turn-on sits near 80
    mV, and the clamp holds the gain node about 150 mV from the detect trip at high current.
13. The sense well moved to vdda against that kick: +3.1 ns, runaway. Wider sense devices, a
    cap from sw_sense into the cascode's source (0.05 to 0.4 pF) and three times the sense current
    each made the block bench 0.3 to 2 ns later. Not kept.
14. An auto-zeroed detector (three capacitively coupled gain stages shorted to their trip while
    MP is off, the input plate moved from vdda to sw_sense at release): +1.35 ns on the block
    bench, valid 0.43 ns after MP turns on, but its offset is set by charge at release and moved
    from -3 ns to +1.7 ns with a fraction of a fF. In the whole circuit 1.67 gate rises per
    cycle. Not kept.
15. Reverse-current detectors that end a conduction whose cond never rose once sw passes 45 mV
    the wrong way: with the real detectors still a runaway, with the ideal high-side stand-in
    1.67 gate rises per cycle. Not kept.

So the remaining fault is comparator_p_off, whose decision is about 2.5 ns slower than the low
side's, together with a low side that can take several ns after turn-on before cond rises at a
small current. The system tolerates a high-side detector of about 0.5 ns and 10 mV and not one
of 2.5 ns. The next cut should keep the sense gate line stiff (a buffered line, or a replica of
the kick), keep the gain stage off its rail so the clamp sits within tens of mV of the trip, and
park both decision nodes so cond is valid within 1 ns at a few mA.

## Third cut of the turn-off detectors

We traced the slow high-side decision to three separate causes, each measured on a block bench
with the real MP driven by a current ramp (tt, vdda 2.55 V) and then on the switching bench at a
fixed EMF of 1.74 V:

- The clamp loop held the gain node up to 150 mV from its trip, so at turn-off the gain output
  had to slew about 1.2 V on 10 uA. Both detectors now feed the sense current into a
  transimpedance stage (an NMOS common-source stage with an 87 kohm poly feedback resistor), so
  x stays within tens of mV of its rest level and y moves about 0.1 V per ns at 15 mV/ns. A second
  common-source stage of the same density trips where x and y are equal.
- In the whole circuit the sense gate line was kicked about 60 mV by the sw edge and took about
  15 ns to recover, so cond rose only once MP carried about 9 mA. The x sinks are now mirrored
  from a replica device on the same gate line, so sense and sinks move together. cond then rose
  2.7 ns after turn-on at 4 mA instead of 12 ns.
- The second stage pulled z up on 15 uA at turn-on. z is now parked on the forward side while the
  switch is off, which took the validity to 0.9 ns at 3.6 to 4 mA in the whole circuit.

The low side folds its NMOS sense current through a 1:1 PMOS mirror into the same stage. A
complementary PMOS stage, built first, turned off 0.3 to 1 ns later at 1.7 mA/ns, because its
PMOS amplifiers carry about twice the capacitance for the same gm. A cut with the stage as designed on the block bench by a helper
(NMOS transimpedance stage, kick cancelled by a capacitor) kept a validity of 9 ns in the whole
circuit and was not taken.

A fixed offset large enough for the turn-off (about 30 to 40 mV) delays cond at turn-on, because
the current at turn-on is only 3.5 to 4 mA at 1.5 V peak. So the detectors trip a few mV past
zero while the switch is young, and the driver switches the offset in about 4 ns after cond has
settled. Switched in at once, it turned a switch off at 5.5 mA while the current was still rising.
If cond has not risen about 4 ns after turn-on, the driver turns the switch off as soon as cond is
low, in place of the 15 ns timeout that let a switch carry 13 mA of reverse current.

Attempts on the way, not kept: a lead capacitor from sw_sense into the sense node or into x
(0.05 to 0.3 pF, 0.2 to 0.7 ns later, because it loads the cascode's source or the stage's input),
a native switch in place of the high-side cascode (1.6 ns validity, trip 56 mV at 4.5 V), and a
native clamp on the high side (no change).

Results of the committed cut:

| Bench | Figure | Low side | High side |
|---|---|---|---|
| block, 8 mA, 1.7 mA/ns, tt, offset on | turn-off from the zero crossing | +0.43 ns | -0.60 ns |
| block, 8 mA, 3.4 mA/ns, tt, offset on | turn-off from the zero crossing | +1.58 ns | +1.12 ns |
| switching, fixed EMF 1.74 V, tt, last cycle | turn-off | +0.61 ns | -0.24 ns |
| same | cond valid after turn-on | 0.87 ns | 0.92 ns |
| same | landing | +0.41 ns | +0.40 ns |
| same | overshoot | 0.49 V | 0.47 V |

The turn-on now sets the overshoot. On a 1.5 V/ns ramp the turn-on detectors trip 0.5 to 0.65 ns
after sw passes their static trip (1.45 V above vss and 1.0 V above vss at vdda 2.55 V), because
the sense node follows sw down once the sense device conducts and the request inverter switches
only when its input is well past its threshold, and the drivers take another 0.7 and 0.9 ns.
A wider request inverter moved the low-side trip from 0.54 to 0.69 V and the high-side trip from
0.87 to 1.0 V below vdda (kept). A series resistor in the low-side level stack gained little at
2.55 V, because the level line then runs into vdda. At vdda 1.8 V the high-side detector trips only
once sw has reached vdda, so at a low output the turn-on is late on both sides and the output
settles low (steady at tt: VCR 1.10, output 1.68 V).

## Fourth cut: turn-on detectors that release, and one gate from cond to the taper

Scratch runs of the steady bench at tt and 1.5 V peak on the third cut (schematic, nominal run
without the mismatch samples) showed how the output fell to the low state:

- The search's first EMF (4/pi times 1.5 V) and the output precharged to 2.55 V leave the coil
  to ring up for about four cycles before the bias is ready, so the switches start at 21 to 28 mA
  of coil current, three times the steady value. The turn-offs were 1 to 2 ns late there, and the
  sw overshoot of 0.8 to 0.9 V lifted the measured input peak, so each run cut the EMF by 10% and
  the output fell through 2.0 V to 1.7 V, where the drivers are too slow to recover.
- The trigger of the fall was a shoot-through, seen with the EMF stepped down 10% after 16 cycles:
  request_p stayed high for 15 to 20 ns after sw fell, because the 5 uA source of the high-side
  turn-on detector recharges its sense node (about 70 fF) only slowly after the sense device's
  gate-drain capacitance has pulled it down. When a turn-off of MN came early, the driver of MP
  found request_p still high and turned MP on with sw at -0.75 V, and the coil current jumped from
  5 to 22 mA. The low-side detector held request_n high 3 to 7 ns after sw rose in the same way.
- At vdda 1.8 V (switching bench with the output held at 1.8 V) the path from cond to the gate took
  2.0 ns (MN) and 2.3 ns (MP), and from request to the gate 2.0 and 2.5 ns.

Fixes kept:

- A PMOS from vdda to the high-side sense node with its gate on sw_sense restores the node within
  1 to 2 ns once sw_sense falls (a scratch ramp bench of the two turn-on detectors at 1.5 V/ns,
  tt, schematic: 15 to 20 ns before).
  The low side gets a small inverter on sw whose output turns on a PMOS restore of its sense node
  once sw is high (1 to 3 ns, from 3 to 7 ns). Neither moves the trip by more than 40 mV.
- The drive gate takes cond and crossed_b itself, as (cond OR crossed_b) in place of the stop
  signal, so cond reaches the taper through one gate. cond to gate went from 1.06 to 0.73 ns (MN)
  and from 1.25 to 0.91 ns (MP) at an output of 2.55 V, and from 1.97 to 1.38 ns and 2.31 to
  1.72 ns at 1.8 V (scratch copies of the switching deck at a fixed EMF, tt, schematic).

Tried and not kept: half the low-side offset (three units; MN then turned off 1.7 ns late), 1.5
times the PMOS widths of both tapers with twice the NMOS of the drive gate (turn-on 0.1 ns faster,
turn-off 0.2 ns slower), a longer or narrower level device in the low-side turn-on detector (no
change below 2.55 V, where the request inverter's threshold sets the trip), a wider request
inverter there (0.1 V earlier at 2.2 V, slower release), and a low-side turn-on detector that
senses sw with a PMOS against vdda (trips at sw = 0 at 1.8 V).

With both fixes, the steady bench at tt no longer falls to the passive level: its search ran six
runs and settled with the output at 2.19 V, VCR 1.40, PCE 76.9%, reverse charge 2.0%, iq 221 uA,
overshoot 0.40 V past vout and 0.61 V below pgnd, one gate rise per switch and cycle (scratch run,
schematic, nominal without mismatch samples; the search ended 4.4% above the asked peak, so the
bench itself fails the run). At that output both switches land 0.5 to 0.6 ns late and turn off
0.4 to 0.7 ns late, because every driver stage is about 40% slower at 2.2 V than at 2.55 V, and
the overshoot lifts the input peak so that the VCR stays under 1.6. The open work is a faster
driver at low vdrv, or a turn-on trip that moves earlier as vdrv falls.

Three more attempts on the same steady bench (scratch runs, schematic, tt, nominal) ended lower,
each with its search still moving: one more high-side offset unit (output 1.95 V, VCR 1.21), that
and one more low-side unit (2.05 V, VCR 1.31), and MP at 600 um with the last two stages of its
taper at 0.6 times their width (1.88 V, VCR 1.18). In every run the measured input peak rose as
the EMF fell over the last runs: below about 2.5 V the overshoot grows faster than the output
falls, so the input peak is not monotonic in the output and the search walks down. The row stays
pending with the best figure above.

## Low-side turn-on landing loop

comparator_n_on now takes Von from a hold node (about 1 pF). The native sense device has its gate on
hold, so Von sits about 0.45 V below it. A late detector (a native device with its source on sw and
its gate on a replica line) conducts while sw is near or below vss, through a window that opens with
armed and ready and closes when gn passes about 0.8 V. Its current is mirrored eight times into
hold, and a 0.5 uA bleed pulls hold down by about 25 mV a cycle. The replica line runs from a
quarter unit (1.25 uA). While ready is low, hold is parked at vdda, which is the early end.

We found that the sense node early cannot fall below sw, so an inverter on early trips only near 1 V
whatever Von is. A fold into a PMOS diode has the same limit, because the diode sits about 1 V below
vdda. The fall of early is therefore coupled (about 100 fF) into the gate of a PMOS that a diode
replica holds just below conduction, and that PMOS drives the request buffer. The late path's drain
is precharged while sw is high and MN is not armed. Without that, the node left discharged by sw
dumped its charge into the pump at every arming and cancelled the bleed.

Scratch runs of the switching deck with a fixed EMF, tt, 1.5 V peak, 1 kohm, schematic, starting
from rest, so the loop starts from its early end when ready rises (about cycle 6):

| Output held at | Figure | Result |
|---|---|---|
| 2.55 V (EMF 1.74 V) | landing_n, cycles 8 to 21 | -0.08 to -0.11 ns |
| same | landing_n, cycles 26 to 38 | +0.04 to +0.05 ns, settled |
| same | hold, top of its ripple, settled | 2.29 V (2.66 V at ready) |
| same | gn rises per cycle, MN on time | 1 (2 in cycle 6, as ready rises), 34 ns |
| same | mean current of comparator_n_on from vdda | 19 uA |
| 1.8 V (EMF 1.24 V) | landing_n | +1.26 ns, hold at its early end |
| same | sw below vout when early starts to fall | 0.47 V |
| same | mean current of comparator_n_on from vdda | 15 uA |

The landing jumps by 70 ps between cycles 21 and 22, so it moves in a step rather than smoothly with
hold near the settled point. The budget of the block is 15 uA, so about 4 uA must still be found at
2.55 V. The main shares are the early source (4.3 uA), the trip stage (about 4 uA), the request
buffer charging the driver's input (3.6 uA) and the late line (1.25 uA). At 1.8 V the loop sits at
its early end and MN lands on its body junction, as allowed below 2.7 V. The project's switching
bench (tt, 1.5 V) gave landing_n -0.11 ns with one gn rise per cycle, because its five runs end 26
cycles after the start, about 20 cycles after ready, and the loop had not yet left its early end.

## High-side trip lost below 2.2 V

On the steady bench at tt (output precharged to 2.55 V, fixed EMF 1.91 V), MP never turned on once
ready rose at cycle 4, so MN was never armed again and the output fell to the passive level. The
sense device of comparator_p_on could sink only the 5 uA of its level line's sink against the 5 uA
source on its drain, and at vdda near 2 V the source won. The sink now carries twice the source's
current (first 10 against 5 uA, later 5 against 2.5 uA). The same scratch
run then switched once per cycle from cycle 16 on, with the output near 2.82 V.

## Quiescent current over the limit with both loops

With both loops in, the steady bench at tt and 1.5 V peak drew 268 uA into vdda and sw_sense
(CI-style run of the steady bench, schematic), against 200 uA. A scratch run with a 0 V probe in
each block's supply pin (steady_fixed deck, EMF 1.91 V, output near 2.83 V, tt) split it as
follows.

| Block | Current |
|---|---|
| comparator_n_off | 138 uA |
| comparator_p_off | 45 uA |
| easvdr_bias | 30 uA |
| comparator_n_on | 22 uA |
| comparator_p_on | 20 uA |
| comparator_bias | 10 uA |
| sw_sense, both high-side detectors | 15 uA |

Most of comparator_n_off's current is the sense current during MN's conduction, which the fold
mirror draws twice from vdda. Two attempts to halve it were run on the same scratch deck and not
kept:

- The sense device at half width with half the sinks (ratios kept): 90 uA, but the turn-offs
  went early and late by turns, with two gate rises in some cycles and sw 0.8 V past the rails.
- The fold mirror at half width with half the sinks: 120 uA, with the same two-pulse pattern
  every third cycle.

The low-side turn-off detector only holds its timing at its present currents, so the row stays
open until it is rebuilt.

## High-side landing loop near vdda 1.8 V

With the output held at 1.8 V, the late path of comparator_p_on passed no charge. Its window switch
was an NMOS with its gate at vdda, and the mirror input it fed sat a gate-source drop above vfloor,
so the switch was cut off. Hold drifted late and MP stopped switching after about 30 cycles.

We changed the late path as follows:

- The window switch is a PMOS gated by gate_late, two inverters after gate_on, so the window still
  closes on MP's own gate but no longer depends on vdda.
- The mirror sources sit on vss. On vfloor, the late charge lifted the early end to about 0.5 V at
  1.8 V out. Hold can now fall below vfloor, where the floor follower sets the trip.
- The mirror input is held at vss while ready is low. Late charge from the passive cycles otherwise
  pulled vfloor to vss through xreset, and the trip started near 0.1 V when ready rose.
- The replica is 2 um long (was 1.4 um), which moved the settled landing from about +0.11 ns to
  about +0.05 ns.
- The level sink is 5 uA and the sense source 2.5 uA, which keeps the 2:1 ratio of the fix above and
  brings the block under 15 uA at 2.55 V.

Scratch runs of the switching deck with a fixed EMF, tt, 1.5 V peak, 1 kohm, schematic, from rest
(ready rises in cycle 6). Landing is the gp crossing of vout - 1 V less the time sw reaches vout.

| Output held at | Figure | Result |
|---|---|---|
| 1.8 V (EMF 1.24 V) | MP turn-ons | one per cycle, cycles 8 to 29 (run end) |
| same | landing, cycles 13 to 29 | +1.11 to +1.18 ns, hold at its early end (4 mV) |
| same | sw at request, at MP turn-on | 0.88 V, 2.13 V |
| same | mean current from vdda and sw_sense | 9.8 uA and 2.9 uA |
| 2.55 V (EMF 1.74 V) | landing, cycles 8 to 39 | -0.12 to -0.22 ns, hold climbing 22 mV a cycle |
| same | landing, cycles 41 to 54 | +0.02 to +0.07 ns, +0.03 to +0.05 ns over the last six |
| same | hold, settled | 0.71 to 0.75 V |
| same | gp rises per cycle | 1 (2 in cycle 6, as ready rises) |
| same | mean current from vdda and sw_sense | 11.9 uA and 1.4 uA |

With the output held at 3.4 V (EMF 2.3 V, 2.0 V peak, 70 cycles) the stage did not switch cleanly,
and the loop never left its early end. In cycles 6 to 11 MP turned on near the time sw reached vout
but turned off about 4.5 ns later with the coil current still positive, so sw rose 0.6 to 0.8 V
above vout on the junction and the late path pulled hold to vss. In cycles 13 to 35 gp never fell,
request_p stayed high and gn stayed at vdda, and from cycle 57 on most cycles again showed two gp
rises with on times of 4.5 ns. A 40-cycle run with the previous level sink (10 uA) and sense source
(5 uA) behaved the same way, so the halved currents are not the cause. The early turn-off and the
stuck cycles are still open, and the 3.4 V case must be rerun once they are understood.
