# High-side turn-on lost at ss_cold (open)

At ss_cold and 1.5 V peak the steady bench settles with the output at 1.28 V and VCR 0.85, below
the passive level of 1.78 V (CI run). A scratch copy of the steady bench with a fixed EMF of 1.91 V
at ss_cold (output precharged to 2.55 V, coil at rest, 40 cycles) shows why. ready rises in cycle
5 and MN turns on once, but from then on request_p rises only to 0.1 to 0.9 V in each cycle,
although sw_sense swings about 0.8 V above vout. MP is never driven, so MN is never armed again,
and the output drains to the passive level and below.

The request inverter of comparator_p_on has a strong PMOS, so request_p rises only once early_b
falls about one PMOS threshold under vdda. At ss_cold that threshold is near 1.2 V, and at vdda
near 2.0 V early_b does not fall that far. The same trip was lost at tt below about 2.2 V before
the level sink was made twice the sense source (failure note on late switching).

Not tried yet: a request stage whose trip does not depend on the PMOS threshold (a current
comparison of the sense current against the source, as the low side's coupled trip stage does),
and a check of the level line's rise while the sense device conducts.
