# Time step failures in the coil benches (open)

Several coil-bench runs stop with "Timestep too small": in one CI run, steady at ss_cold (1.5 and
2.0 V peak), the cold start at ss_cold, and four of the ten mismatch samples at tt. The node named
is either an internal node of one of the 36 kit PNP instances in `power_parasitics` or the branch
of the vdda probe. The run then gives no figure and its row fails. Both happen while sw is clamped
by a body junction, so they may go with the late switching. One PNP instance with a matching area
factor, in place of 36 in parallel, would give ngspice fewer nodes to solve, and has not been
tried.
