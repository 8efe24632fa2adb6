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

The next step is a turn-off pair with more current (iq has about 80 uA of room) and a gain node that
rests within tens of mV of its trip point at every current, with few fF on it, so turn-off lands on
the zero crossing and sw slews at the coil's own 1 V/ns.
