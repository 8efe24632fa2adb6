comparator turn-off delay for a 7 mV/ns ramp
.include ../spice/comparator.spice
.include ../spice/driver.spice

.param vsupply=2.55 slope=7e6 vstart=0.06 thold=40n
.param tramp={2*vstart/slope}

* SUPPLY AND BIAS
vdda vdda 0 {vsupply}
ibn ibn 0 10u
ibp vdda ibp 10u
xbias ibn ibp vdda 0 comparator_bias
vready ready 0 pwl(0 0 2n 0 3n {vsupply})

* LOW SIDE
* The source starts below vss so the switch turns on, then ramps up through
* 0 V behind 10 ohm, the on resistance of a switch.
vsource_n source_n 0 pwl(0 {-vstart} {thold} {-vstart} {thold+tramp} {vstart})
rsource_n source_n sw 10
xon_n sw vdda 0 ibn ibp ready armed_n gn request_n comparator_n_on
xoff_n sw vdda 0 ibn ibp state_n offset_n cond_n comparator_n_off
xdriver_n request_n cond_n 0 ready vdda 0 gn state_n offset_n armed_n driver_n
xload_n 0 gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=30 ad=112.5 as=120 pd=330 ps=352

* HIGH SIDE
vsource_p source_p 0 pwl(0 {vsupply+vstart} {thold} {vsupply+vstart} {thold+tramp} {vsupply-vstart})
rsource_p source_p sw_sense 10
xon_p sw_sense vdda 0 ibn ibp ready armed_p gp request_p comparator_p_on
xoff_p sw_sense vdda 0 ibn ibp state_p offset_p cond_p comparator_p_off
xdriver_p request_p cond_p 0 ready vdda 0 gp state_p offset_p armed_p driver_p
xload_p vdda gp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=100 ad=375 as=382 pd=1100 ps=1120

.control
set num_threads=1
save v(sw) v(sw_sense) v(gn) v(gp)
tran 20p 70n 0 50p
meas tran zero_n when v(sw)=0 rise=1
meas tran off_n when v(gn)=1.275 fall=1
meas tran zero_p when v(sw_sense)=2.55 fall=1
meas tran off_p when v(gp)=1.275 rise=1
let toff_n_ns = (off_n - zero_n)*1e9
let toff_p_ns = (off_p - zero_p)*1e9
print toff_n_ns toff_p_ns
.endc
.end
