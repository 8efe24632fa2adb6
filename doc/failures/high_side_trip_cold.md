# High-side turn-on lost at ss_cold

At ss_cold and 1.5 V peak the steady bench settled with the output at 1.28 V and VCR 0.85, below
the passive level of 1.78 V (CI run). From cycle 5 on request_p rose only to 0.1 to 0.9 V in each
cycle, although sw_sense swung about 0.8 V above vout. MP was never driven, so MN was never armed
again, and the output drained to the passive level and below.

## Cause

The request inverter was not the first fault. A scratch copy of the steady bench with a fixed EMF
of 1.91 V at ss_cold (output precharged to 2.55 V, coil at rest) showed the level line of
comparator_p_on at 1.0 to 1.45 V while hold sat at 0 to 0.6 V, so early_b could fall no lower
than about 1 V.

- The steady bench starts with uic, and for the first two cycles the bias start-up holds the
  PMOS gate line far below its settled level (vbp about 2.2 V under vdda) and the NMOS line low.
  The sense source then carried about 30 uA and the level sink almost nothing.
- While ready is low MP is never driven, so sw_sense sits on the body junction above vout for half
  of every cycle and the sense device passes the whole source current into the level line. The
  line rose about 0.6 V in each of those half cycles.
- Once the bias had settled, the level sink (2.8 uA at ss_cold against a 1.7 uA source) pulled
  the line down by only about 40 mV a cycle, while the output fell from 2.5 V to 1.7 V.

With early_b stopped near 1 V and vdda near 2 V, the request inverter's PMOS stayed below its
threshold (about 1.2 V at ss_cold), which is the symptom first seen. The same inverter limits the
trip at low vdda on its own. In a block bench of comparator_p_on alone at ss_cold with vdda
1.35 V and the level line settled near 0.2 V, early_b fell to the line within 1.5 ns, but request
took 9 to 13 ns to rise, because the PMOS then has only about 1.15 V of gate drive.

The level line also rises in normal switching. Every trip empties early_b into it, so each cycle
adds about 0.17 V at 2.55 V. At tt the 5 uA sink removes that within the cycle, but at ss_cold it
carries only 2.8 uA, and with the output held at 2.55 V the line settled 0.4 to 0.6 V above the
follower's level. The trip then stayed near 1.3 V above vss whatever hold was, so the loop lost
its early end (block bench with hold forced, ss_cold, vdda 2.55 V).

## Fix

- The sense path is cut while ready is low. xcut's gate is now a NAND of gate_off and ready, so
  it opens while MP is on (as before) and while ready is low.
- early_b is restored while ready is low (xrestore_ready beside xrestore_enable), so request is
  low when ready rises. The cut alone left early_b floating low, and MP turned on at ready wherever
  sw was.
- The fall of early_b is coupled (about 30 fF) into the gate of a PMOS on request that a diode
  replica holds just below conduction, as in the low side's trip stage. request then rises at
  once at any vdda. The coupling capacitor is kept small because it adds to the charge each trip
  dumps into the level line.
- The restore of early_b stays enabled for a few ns after armed rises (a starved inverter on
  armed). Below about 2 V at ss_cold, MN's turn-on armed MP about 2 ns after sw fell, before
  early_b had reached the request inverter's threshold, and request then stayed high through
  most of the conduction of MN.
- The level sink is 7.5 uA (was 5 uA) and the request inverter's PMOS 8 um (was 16 um), which
  takes about a fifth off early_b's capacitance. A 10 uA sink brought the early end of the trip
  down to 0.81 V at ss_cold and 7.5 uA to 0.91 V, against 1.27 V before.

The block draws 16.3 uA at tt and 2.55 V in the block bench (12.8 uA before). The sink adds
2.5 uA, and the boost reference and the boost's rest current take 0.25 uA each.

## Results

Block bench of comparator_p_on with the bias, a driver and MP's gate load, sw_sense ramped over
3.4 ns to 0.3 V above vdda, ready held high:

| Corner, vdda | Figure | Before | After |
|---|---|---|---|
| ss_cold, 1.35 V | request after sw passes vdda | +9 to +13 ns | -1.25 ns |
| ss_cold, 1.6 V | request released after sw falls | 13.7 ns | 6.2 ns |
| tt, 2.55 V | request released after sw falls | 2.2 ns | 2.3 ns |
| ss_cold, 2.55 V, hold forced to 0 | sw at request (early end), 5 uA sink against 7.5 uA | 1.27 V | 0.91 V |

Whole circuit:

| Bench | Figure | Before | After |
|---|---|---|---|
| steady, fixed EMF 1.91 V, ss_cold, 30 cycles | output in cycle 29 | 1.52 V | 2.85 V |
| switching, ss_cold, 1.5 V peak, last 20 cycles | landing_p, sw_on_p, gp rises per cycle | | -0.15 to -0.18 ns, 0.07 V, 1 |
| switching, tt, 1.5 V peak | landing_p, sw_on_p_v, gp_rises_per_cycle | +0.04 ns, 0.082 V, 1 | -0.04 ns, 0.083 V, 1 |
| steady, tt, 1.5 V peak (nominal) | vcr, iq_ua, sw_over_high_v | 1.849, 149.6 uA, 0.089 V | 1.849, 153.5 uA, 0.094 V |

The switching bench at ss_cold ended its
EMF search 5.3% off the output current, because one search run held the disturbance described
below, so its figures come from the waveform of the last 20 cycles, in which hold was still
climbing from its early end (0.02 to 0.28 V).

On the switching bench at tt the high-side landing alternates between about -0.21 ns for 10 to 12
cycles and +0.09 to +0.16 ns for 8 to 10 cycles, in the committed circuit as well (4 and 16
cycles in its window), so the mean of the 20 measured cycles depends on where the window falls.
An early turn-on pulls sw up to vout itself, so every early landing reads about -0.21 ns.

## Still open

At ss_cold with the output held at 2.55 V and the EMF near 1.67 V, MP is driven in every cycle,
but every five cycles a turn-on about 0.2 ns early is followed by a turn-off 18 ns before the
current's zero crossing. cond_p has not risen 4 ns after the turn-on, so the driver's timeout
ends the conduction, sw rises 0.8 V on the junction, and the late charge puts hold back at its
early end. With the EMF at 1.70 V the same bench runs without it. The fixed-EMF steady copy at ss_cold
shows the same turn-off every three cycles from cycle 14 on, with one cycle (15) in which MP is not
driven at all. The timeout and cond_p belong to the driver and comparator_p_off.
