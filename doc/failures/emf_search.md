# EMF search does not settle (open)

The steady and coldstart benches find the EMF by proportional correction. With the switching of
the first cut, the input peak did not fall in proportion with the EMF: at 1.5 V peak, tt, runs of
EMF 1.73, 1.13 and 1.00 V gave input peaks of 2.25, 1.69 and 0.88 V, because below some EMF the
output falls under the control blocks' supply and the rectifier drops to its passive level, from
which later runs could not bring it back.

The search now starts at 4/pi times the asked peak (the fundamental of a square wave of that
peak) and limits each correction to 10%, so one run cannot drop the output to the passive level.
It still ends off target while the switching runs away, and the measurement fails the run as it
must. The switching bench corrects the EMF on the output current instead. A secant limited to 4% a
step, on the mean current of each run's last three cycles, ended 9.8% off after nine runs at tt,
1.5 V peak, because the coil envelope had not settled. It now extrapolates each run's settled
current from the means of its last three blocks of three cycles and takes its first step from
the EMF's excess over the fundamental of the sw square wave.
