# Bias start-up lost after a short loss of field

A start from 1.8 V peak usually happens with the output not yet empty. With the field removed for
40 cycles and brought back, the output fell from about 3.3 V to under 1 V and the bias did not
start again, so the rectifier stayed at its passive level with no gate pulse.

## Cause

The start-up node start is pulled up by a copy of the loop current and held by the gate capacitance
of xmn_hold, and only a nA leak pulled it down. While vdda fell, the drain junction of xmp_run_cas
to its well dragged start down only to about 1 V. When vdda came back to 1.87 V, the kick devices
saw 0.76 to 0.9 V of gate drive, under their threshold when cold, so the kick stayed off and the
loop stayed in its zero-current state until the leak emptied start, hundreds of microseconds at
ss_cold. With start high, xmp_clear was off and nothing pulled trip up, so ready stayed high with
no bias current.

The bias_return bench (easvdr_bias with the idle core, vdda from 3.36 V down to 0.66 V in 3 us and
back to 1.87 V in 2 us) shows it on the earlier netlist: 0.56 uA of bias current 5 us after the
return at tt, 0.005 uA at ss_cold, and at ss_cold ready high for 10.6 us while the bias current
was under 1 uA. The coldstart bench with the field removed for 40 cycles gives return_cycles 260,
the whole run after the return, at tt and ss_cold: the output fell to 0.65 and 0.84 V and never
held VCR 1.5 again (`signoff sim` runs, schematic).

## Fix

A static test of the loop current now pulls start low whenever the loop is starved, whatever start
held before. The sense line (the loop current on xrsense) drives xmn_starve against a stack of five
0.42/20 um PMOS with their gates at vss, whose 6 to 18 nA at 1.35 V and at most 1.2 uA at 5 V
need no loop. Once sense is under about 0.7 to 0.95 V (ss_cold), starved rises and the native
xmn_restart discharges start. With start low the kick returns and xmp_clear holds ready low.

Attempts that were not kept:

- A comparison of an NMOS copy of the loop current with the stack. The natives' off state still
  carries 0.1 to 0.3 uA, above the stack's 45 to 70 nA at 1.87 V, so the kick never returned.
- The static test driving the kick directly, with the kick of the earlier netlist (10/1 um). After
  vdda stepped to 3.4 V the kick lifted ng to about 1.6 V, xmn_casp dragged casp to vss, and while
  casp climbed back at 1 to 2 V/us the displacement current through the cascodes' gates stopped
  the loop again, so the bias relaxed every 1 to 1.5 us. A scratch run that held the loop at
  3.4 V and pulled casp to 0 V for 0.3 us stopped the loop for good, while a pull to 1 V did not.
- A gentle static kick (1/2 um) with a weak casp pull-down. Every supply step settled, but after
  the steady bench's start from a precharged output the bias took about 0.8 us, the output fell
  under the ready level at 1.5 V peak and the rectifier stayed passive (VCR 0.93 at tt).
- Capacitors from vdda to starved or to trip, to assert them on a step. The one on starved slowed
  the test after a dip, and neither was needed once start kept its hold capacitor.

The kept kick is 1/1 um, under 0.1 mA at 3.4 V, which starts the bias within about 0.3 us of the
steady bench's start.

On the committed circuit the bias_return bench gives 10.1, 6.85 and 16.0 uA at tt, ss_cold and
ff_hot (9.43 uA at ff and -40 C), with ready never high while the bias is absent. The coldstart
bench, which lets the cold start settle, removes the field for 40 cycles and brings it back, holds
VCR 1.5 again 18, 27 and 18 cycles after the return at tt, ss_cold and ff_hot (`signoff sim` runs,
schematic). Fast supply rises past 3.6 V still make the start-up kick repeatedly (note on the bias
after a fast supply rise).
