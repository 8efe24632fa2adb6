easvdr highest output of a cold start, light load
.include ../spice/easvdr.spice
.include ../spice/power_parasitics.spice

.param rload = 5k
.param fsw = 13.56e6
.param vout_start = 0
.param peak_cycles = 120
.csparam peak_cycles = {peak_cycles}
.csparam fsw = {fsw}

* EMF
* At 5 kohm the coil's own drop is under 10 mV, so the EMF for a given input
* peak is within about 1% of the fundamental of a square wave of that peak.
* 5% more covers the drop in the switches and keeps the figure on the high
* side, which is the side that the thick-oxide rating needs.
vamp amp 0 dc {1.05*4/3.14159265*vdd}
.include coil.inc
.include reservoir.inc
xdut sw sw_sense vout pgnd vdda vdrv vss easvdr

.save v(acp) v(out)

.control
set num_threads=1
option method=gear
let period = 1/fsw
let t_stop = peak_cycles*period
tran 0.5n $&t_stop 0 250p uic

* FIGURES
meas tran vout_max max v(out)
let vout_near = 0.999*vout_max
meas tran vout_max_time when v(out)=$&vout_near cross=1
let t_late = t_stop - 10*period
meas tran acp_high max v(acp) from=$&t_late to=$&t_stop
meas tran acp_low min v(acp) from=$&t_late to=$&t_stop
let vin_end = (acp_high - acp_low)/2
let peak_cycle = vout_max_time/period
print vin_end peak_cycle
.endc
.end
