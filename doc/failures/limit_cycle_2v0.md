# Limit cycle at 2.0 V peak (open)

At 2.0 V peak (tt) the steady bench does not settle. Over its measured window the output swings
between 2.95 and 3.30 V in a pattern of about eight cycles, five of which carry sw 0.7 to 0.85 V
past both rails, so the input peak moves by about 0.6 V from cycle to cycle and no EMF meets the
asked peak (scratch `signoff sim` run of the steady bench, schematic, search 24.2% off). The cold
start at 1.8 V peak shows the same wobble once the output is above 2.9 V, and its search ends off
target for the same reason.

A scratch copy of the switching bench with the output held at 3.4 V and a fixed EMF of 2.3 V
(tt, 18 cycles) shows one way in. MP turns on with only 2 to 3 mA flowing, cond_p rises about
0.5 ns later and falls again after about 0.9 ns as the current reverses, which is shorter than the
1.5 ns for which the driver's crossed latch waits. The driver therefore keeps MP on until its 4 ns
timeout, and MP carries up to 9 mA of reverse current before it turns off. sw then lands on the
far junction and the next cycles start from the wrong phase. A 40-cycle scratch run of the high
side's first cut, before its fix for a 1.8 V output, showed the same pattern.

A 24-cycle scratch run of the same deck (held 3.4 V, EMF 2.3 V, tt) on the committed circuit
showed a second way in. In cycle 15 MN turned on, the current reversed, and cond_n stayed high
with 50 mA of reverse current, so MN stayed on for the rest of the run and the tank rang up to
121 mA. In comparator_n_off of that cut, the offset sinks (about 83 uA) outweighed the
transimpedance sources (25 uA). Once the sense current fell to zero, x collapsed, and the native
clamp between x and y conducted backwards with no gate drive. That held y about 0.3 V above x,
short of the second stage's trip, which at vdda 3.4 V needs more drive than at 2.8 V. In a slow
ramp on the block alone the trip was still normal (-26 to -30 mV with the offset, vdda 1.8 to
4.5 V), so only the fast fall of the sense current showed it.

The low-side turn-off detector was since rebuilt for its quiescent current (note on the quiescent
current). Its offset sources no longer outweigh its stage, and its slow-ramp trip stays at +32 to
+34 mV without the offset and -26 to -28 mV with it from vdda 1.8 to 4.5 V. The steady bench at
2.0 V peak on the merged circuit (tt, `signoff sim`) still ended its search 17.2% off, so the
limit cycle has another cause as well.

Three fixes were then made and kept (scratch decks started from an operating point, tt):

- comparator_p_off is parked on the forward side while MP is off (about 3.3 uA into x). When MP
  turned on, the sinks and the cascode's gate swing pulled x down, so cond_p rose, fell about
  1.5 ns later and rose again near 3.2 ns, and the driver's 4 ns timer turned MP off in mid
  conduction with 6 to 11 mA forward.
- Both turn-off offsets come in about 8 ns after offset rises. At 2.0 V peak the current stays
  near 5 mA for several ns after MP turns on, under the offset trip of about 7 mA, so MP had turned
  off at about 10 ns with 7 mA forward and the tank lost its phase. The high-side offset is 1.8
  units instead of 2, because at 2 units sw rose 0.14 V above vout at turn-off.
- The driver's 4 ns timeout is now a check about 2 ns after the gate turns on (driver_check). A
  switch whose cond is then low and whose crossed latch is not set turns off at once.

With the bias settled, the coil bench at 2.0 V peak then ran with one gate rise per switch and
cycle and both turn-offs within 1.5 ns (+0.78 and +0.24 ns with the output free at 3.68 V, and sw
0.11 V past vout at MP's turn-off). On the earlier bias start-up the steady bench at 2.0 V peak
still ended its search 32.9% off (`signoff sim`, tt), because it starts from uic and the bias then
stayed starved for about 7 us (note on the bias after a fast supply rise). The rows reverse_2v0, reverse_2v0_mismatch, coldstart_1v8 and
vout_max_1v8 stay open.
