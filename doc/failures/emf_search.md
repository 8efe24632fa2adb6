# EMF search does not settle (open)

The steady and coldstart benches find the EMF by proportional correction. With the switching of
the first cut, the input peak does not fall in proportion with the EMF: at 1.5 V peak, tt, runs of
EMF 1.73, 1.13 and 1.00 V gave input peaks of 2.25, 1.69 and 0.88 V, because below some EMF the
output falls under the control blocks' supply and the rectifier drops to its passive level. The
search then ends more than 1% off after six runs, and the measurement fails the run as it must.
This follows from the late switching and is not a fault of the search.
