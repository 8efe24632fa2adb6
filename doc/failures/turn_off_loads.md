# Turn-off over the load (open)

The turn-off offset is a fixed ratio of bias currents, so it anticipates the zero crossing by a
fixed voltage. The drop across a switch falls at a slope in proportion to the load current, so the
anticipation time does not hold over the load. On the committed circuit (switching bench, tt, 1.5
V peak, schematic, `signoff sim ... --at rload=500`) MN turned off 1.48 ns and MP 1.73 ns after the
zero crossing at 500 ohm, against 0.44 and 0.60 ns at 1 kohm, and MN's landing went 0.42 ns late
with sw 0.64 V below pgnd. Before the detectors were rebuilt for their quiescent current, both
switches pulsed twice a cycle at 5 kohm and MN landed 0.50 ns late at 500 ohm (scratch runs, tt).

Attempt: a turn-off loop in comparator_n_off, tried on a scratch copy of the earlier detector with
a fixed EMF of 1.74 V and the output held at 2.55 V (tt, 40 cycles). A hold capacitor of about
1 pF set the offset sink in place of the six fixed units. A native detector, windowed while MN is
off and not yet armed, pulled the hold down (later turn-off) while sw was below pgnd after MN's
turn-off, and a bleed of about 0.1 uA raised it (earlier). Such a loop would settle where the
reverse current just carries away the gate's kick, at any load. It was not kept:

- Without the offset that detector turned MN off 4.5 ns after the zero crossing, so the offset
  had to cover most of the detector's own delay, and the turn-off moved by about 0.5 ns for each
  25 mV of hold near the settling point.
- The first switching cycles after ready put sw 0.74 V below pgnd and pumped the hold to its late
  end within two cycles, even with the window held to about 4 ns and the pump limited to about
  16 uA. The bleed then needed over 100 cycles to bring it back.

A loop of this kind needs a bounded late end and a start that skips the first cycles. The rows
stay open in `signoff/pending` (switching_loads).
