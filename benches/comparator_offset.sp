easvdr turn-off detectors, trip with the offset asserted on a slow ramp
.include ../spice/easvdr.spice

.param vsupply = {1.7*vdd}
.csparam vsupply = {vsupply}

* SUPPLY AND BIAS
* The bias generator and the core's diode loads set the gate lines as in the
* IP. The supply is clean, so only mismatch moves the trip.
vvdda vdda 0 dc {vsupply}
xbias vdda 0 ibn ibp ready easvdr_bias
xlines ibn ibp vdda 0 comparator_bias

* DETECTORS
* Both detectors are enabled with their offset from 1 us. The inputs ramp at
* 14 mV/us through 10 ohm from the forward side through zero, so the trip is
* the static one.
venable enable 0 pwl(0 0 1u 0 1.01u {vsupply})
vramp_n ramp_n 0 pwl(0 -80m 2u -80m 12u 60m)
rsource_n ramp_n sw 10
vramp_p ramp_p vdda pwl(0 80m 2u 80m 12u -60m)
rsource_p ramp_p sw_sense 10
xoff_n sw vdda 0 ibn ibp enable enable cond_n comparator_n_off
xoff_p sw_sense vdda 0 ibn ibp enable enable cond_p comparator_p_off
cload_n cond_n 0 5f
cload_p cond_p 0 5f

.control
set num_threads=1
tran 5n 12u

* FIGURES
let half = vsupply/2
let drop_p = v(sw_sense) - v(vdda)
meas tran trip_n_time when v(cond_n)=half fall=1 from=1.5u
meas tran trip_p_time when v(cond_p)=half fall=1 from=1.5u
meas tran trip_n_v find v(sw) at=trip_n_time
meas tran trip_p_v find drop_p at=trip_p_time
let trip_n_mv = trip_n_v*1000
let trip_p_mv = trip_p_v*1000
print trip_n_mv trip_p_mv
.endc
.end
