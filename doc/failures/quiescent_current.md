# Quiescent current over its limit

The committed circuit drew 261 uA into vdda and sw_sense at tt and 1.5 V peak, against 200 uA. A
scratch copy with a zero-volt probe in the vdda pin of every device of comparator_n_off (steady
deck with a fixed EMF of 1.91 V, output near 2.8 V, last 5 of 30 cycles) put 147 uA in that block
alone:

| Devices | Mean current |
|---|---|
| fold diode and fold mirror (the sense current, drawn twice) | 42 + 44 uA |
| first-stage sources, always on | 25 uA |
| reference, replica diode and copy | 8 + 10 + 10 uA |
| second stage, park and gates | 6 uA |

Two causes stood out. The sense current reached the transimpedance stage through a PMOS fold, so
every uA of it was drawn from vdda twice, and it grows several times over at the peak forward drop.
And the unit sources (W = 5 um, L = 1 um on vbp) carry about 8.3 uA rather than the 5 uA of their
labels, because the bias diode they mirror is 4 um long.

Earlier attempts that halved the sense current or the fold broke the turn-off timing (double
gate pulses, recorded in the note on late switching).

Fix: the sense device now sinks its current straight from x, the input of a PMOS transimpedance
stage, at about a tenth of the old current, with the x sources and the offset sources taken from
vbp and sized by what they really carry. A native clamp from vdda holds x up at a large forward
drop, because without it x fell near 0 V and took several ns to come back. comparator_p_off keeps
two units in each stage instead of three. The steady bench at tt and 1.5 V peak (`signoff sim`,
schematic) then printed iq 150 uA on the merged circuit.
