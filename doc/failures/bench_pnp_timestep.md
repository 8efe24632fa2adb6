# Time step failure in the bench's PNP model (open)

One steady run at ss_cold and 2.0 V peak stopped with "Timestep too small" at an internal node of
one of the 36 kit PNP instances in `power_parasitics`. The run gives no figure and its row fails.
The instances are identical and in parallel; one device with a matching area factor would give
ngspice fewer nodes to solve, and has not been tried.
