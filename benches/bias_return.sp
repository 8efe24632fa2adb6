easvdr bias after a loss of field and its return, loaded by the core
.include ../spice/easvdr.spice

* SUPPLY
* The output of a running rectifier, then 40 cycles with no field and the field back at
* 1.8 V peak before the reservoir is empty: vdda falls from 3.36 V to 0.66 V in 3 us and
* climbs to the passive 1.87 V in 2 us. The 10 ohm and the 2.2 nF reservoir keep vdda within
* about 20 mV of the source. The slow first ramp lets the loop settle before the dip.
.param dip_start = 40u
.param dip_end = 43u
.param return_end = 45u
.param hold_end = 55u
.csparam return_end = {return_end}
vsource source 0 pwl(0 0 20u 3.36 {dip_start} 3.36 {dip_end} 0.66 {return_end} 1.87 {hold_end} 1.87)
rsource source vdda 10
creservoir vdda 0 2.2n

* BIAS AND CORE
* vout, vdda and vdrv are one node at the pad. sw has no coil here, only its pad and a
* bleed, so the core is idle.
xbias vdda 0 ibn ibp ready easvdr_bias
vprobe_ibn ibn_core ibn 0
vprobe_ibp ibp ibp_core 0
xcore sw sw vdda 0 vdda vdda 0 ibn_core ibp_core ready easvdr_core
cpad sw 0 1p
rbleed sw 0 10k

.control
set num_threads=1
save v(vdda) v(ready) i(vprobe_ibn) i(vprobe_ibp)
tran 20n 55u
let i_ibn = i(vprobe_ibn)
let i_ibp = i(vprobe_ibp)
let v_ready = v(ready)
let v_vdda = v(vdda)
let returned = time ge return_end
set wr_singlescale
set wr_vecnames
wrdata bias_return.txt i_ibn i_ibp v_ready v_vdda returned
.endc

.end
