# Time step failures in the coil benches (open)

Several coil-bench runs stop with "Timestep too small": in one CI run, steady at ss_cold (1.5 and
2.0 V peak), the cold start at ss_cold, and four of the ten mismatch samples at tt. The node named
is either an internal node of one of the 36 kit PNP instances in `power_parasitics` or the branch
of the vdda probe. The run then gives no figure and its row fails. Both happen while sw is clamped
by a body junction, so they may go with the late switching. One PNP instance with a matching area
factor, in place of 36 in parallel, would give ngspice fewer nodes to solve, and has not been
tried.

With the second cut of the control, the CI run on the committed circuit stopped this way on the
branch of the vdda probe in steady at tt and ss_cold (1.5 and 2.0 V peak), in all ten mismatch
samples and in the cold start at tt and ss_cold, most in the first EMF run (steady at tt at 1.72
us, with the EMF at 1.91 V). At that point the coil carried 35 mA, sw stood 0.68 V above vout on
MP's body junction and 4.9 mA flowed into vdda. The stop therefore goes with the runaway of the
tank. Which path carries the current into vdda has not been found. The switching bench, whose
output is held, ran to its end.

A scratch run of steady at tt with comparator_p_off taken back to its first cut stopped the same
way, at 5.26 us in the third EMF run, so the high-side detector's clamp loop alone does not cause
it.

In the CI run of 614072c the cold start at 2.0 V peak into 5 kohm at ss_cold (coldstart_peak)
stopped this way at 1.72 us on the branch of the vss probe. The output was at 3.3 V and rising by
about 3 V/us, and ready had just risen and fallen again, because start was still climbing from a
restart kick of the bias. The row vout_max_2v0_5k, met there on the earlier bias start-up, has no
value at ss_cold.
