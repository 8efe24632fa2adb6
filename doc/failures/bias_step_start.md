# Bias after a fast supply rise (open)

The steady bench starts with uic and the output precharged, so vdda steps from 0 to up to 3.56 V
within the first nanoseconds. Scratch decks of easvdr_bias with the idle core and vdda stepped or
ramped behind 10 ohm and 2.2 nF give, on the committed netlist (schematic):

| vdda | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0 to 3.4 V in 10 ns | settled by 1.5 us | settled by 2 us | settled by 2 us |
| 0 to 3.6 V in 0.3 us | one more kick, settled by 2.5 us | settled by 3 us | kicks until about 5 us |
| 0 to 4.5 V in 1 us | a kick every 1 to 1.5 us for the 8 us run | the same | settled by 2.5 us |
| 0 to 4.5 V in 10 ns | a kick every 1 to 1.5 us | the same | the same |

The start-up kick lifts ng, xmn_casp drags the cascode line casp towards vss, and while casp
climbs back the displacement current through the cascodes' 20 pF of gate stops the loop again. The
restart test then sees the loop starved and kicks once more. Before the restart test the loop stayed
near zero instead: on the earlier netlist a step to 4.5 V left 0.8 uA at tt and 0.06 uA at
ss_cold after 8 us, and a 0.3 us ramp to 3.6 V left 1.9 and 2.8 uA, still growing.

No bench supply rises past 3.6 V this fast, and a fast rise from a settled loop (3.4 V to 4.5 V in
10 ns) settled at all three corners. On a scratch copy with a gentle kick driven by the restart
test alone, a casp pull-down that stops where a replica of the cascode conducts removed the repeated
kicks, but the bias then took about 0.8 us after the steady bench's start, and at 1.5 V peak the
output fell under the ready level first. The same pull-down beside the hold capacitor's immediate
kick, tried once, kicked repeatedly even at 3.4 V. The row stays open in `signoff/pending`.
