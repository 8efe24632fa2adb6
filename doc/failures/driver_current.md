# Driver current over its budget

The tapers drew 262 uA from vdrv at tt and 1.5 V peak on the switching bench, against 200 uA, with
one gate rise per switch and cycle. Each taper drove both final devices from one node, so the final
pull-up and pull-down conducted together on every edge, and the high side carried a third stage
of 360 um of gate for a final pair of 420 um.

Fix: each final device has its own small gate driver. The device that must let go is switched by
the strong side of its driver and the one that takes over by the weak side, so the pair never
conducts together, and the weak side sets the edge. The high side lost its third stage. The
switching bench at tt and 1.5 V peak (`signoff sim`, schematic, merged circuit) then printed 183 uA
from vdrv, and the excursions past the rail within 3 ns of each turn-off fell to 0.006 V (MN) and
0.033 V (MP), because the slower turn-off edges let the reverse current carry the gate's kick
away.

Other attempts on the high side, each a scratch run of the switching bench at tt, were not kept:

- a strong final pull-up of 80 to 90 um, which raised MP's kick to 0.075 to 0.11 V;
- an NMOS follower from vdrv for a fast first part of MP's turn-off, which overlapped the
  pull-down for one stage delay (17 uA more) and stopped near 1.4 V on its body effect;
- a strong pull-up limited by a PMOS with its gate on gp, whose current faded long before MP's
  threshold;
- a boost cut by an inverter on gp, which either stalled ngspice at the start or cut too late to
  help;
- a series resistor in the final pull-up, a small gain for 3 uA more.

The slower edge of MP's gate moved the gate charge into the last 0.8 ns before the gate crosses
its threshold. That charge returns through vout, so the bench's count of turn-offs with the
forward current above a quarter of its peak read the charge as forward current and counted every
MP turn-off (20 of 20), while the coil current had already reversed. The bench now takes the
switch current from the coil side of sw, which carries no gate charge, and counts none.
