# Switch turn-off kicks sw past the rail

With the output held at 2.55 V at tt, sw rose about 0.28 V above vout within 3 ns of MP's turn-off
and fell about 0.12 V below pgnd after MN's, even where the turn-on landed early. The channel and
overlap charge that a fast gate swing pushes into sw has nowhere to go but sw's own few pF,
because the coil current is still near its zero crossing. That excursion lifts the input peak just
as a late turn-on does.

Fix: the last stage of each taper is weak on the turn-off side (20 um of NMOS on gn, 120 um of
PMOS on gp), so the gate's turn-off edge takes about 0.4 ns from 10 to 90% in place of 0.13 ns. The reverse current that builds while the
gate is still swinging then carries the charge away.

| Figure, last cycles of a 20-cycle run | Before | After |
|---|---|---|
| sw above vout within 3 ns of MP's turn-off | 0.28 V | 0.10 V |
| sw below pgnd within 3 ns of MN's turn-off | 0.12 V | 0.03 V |
| MP turn-off after the current's zero crossing | +0.33 ns | +0.53 ns |
| MN turn-off after the current's zero crossing | +0.14 ns | +0.37 ns |
| MN landing after sw reaches pgnd | +0.34 ns | +0.27 ns |

These come from scratch copies of the switching bench with a fixed EMF of 1.74 V and the output
held at 2.55 V (tt, schematic, nominal), on the open-loop turn-on detectors. Both turn-offs land about 0.2 ns
later, well inside the 1.5 ns that the reverse charge allows.
