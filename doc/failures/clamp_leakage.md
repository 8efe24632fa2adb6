# Clamp leakage at ff_hot (resolved)

The first clamp sensed vdda through two long PMOS diodes and a poly resistor. It leaked 0.76 uA at
4.0 V at tt but 1.6 mA at ff_hot, because a string of device thresholds spreads about 0.4 V over
the corners, more than the window between 4.0 V (under 1 uA) and 5.0 V (holding the output).

The trip is now three gate-source drops plus a 3.5 Mohm poly drop, whose slopes over temperature
are opposite, mirrored 1:50 into a 100 um NMOS shunt. `benches/clamp_iv.sp` (signoff sim, each
corner) gives:

| Corner | Leakage at 4.0 V | Current at 5.0 V | Trip at 1 mA |
|---|---|---|---|
| tt | 0.387 uA | 50.8 mA | 4.502 V |
| ss_cold | 0.242 uA | 54.7 mA | 4.558 V |
| ff_hot | 0.629 uA | 39.9 mA | 4.464 V |

The lead capacitor from vdda to the sense node fires the shunt on vdda ramps faster than about
1 V/us. The cold start at 2.0 V peak into 5 kohm has not been run with this clamp.
