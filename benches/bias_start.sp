easvdr bias start-up from a cold supply ramp, loaded by the core
.include ../spice/easvdr.spice

* SUPPLY
* The 2 kOhm source and 1 nF decoupling give the ramp a real impedance, so the
* start-up kick and the ready edge load vdda as they would on silicon.
* After the plateau the source sweeps to 2.3 V and back to 1.2 V at 5 mV/us,
* which keeps the ready edges within about 5 mV of their slow values. The core
* draws up to 160 uA through the 2 kOhm, so vdda peaks near 2.0 V.
.param plateau_start = 60u
.param plateau_end = 150u
.csparam plateau_start = {plateau_start}
.csparam plateau_end = {plateau_end}
vsource source 0 pwl(0 0 10u 0 {plateau_start} 1.4 {plateau_end} 1.4 330u 2.3 350u 2.3 570u 1.2)
rsource source vdda 2k
cdecouple vdda 0 1n

* BIAS AND CORE
* vout, vdda and vdrv are one node at the pad. sw has no coil here, only its
* pad and a bleed, so the gates can be watched while the bias is absent.
xbias vdda 0 ibn ibp ready easvdr_bias
vprobe_ibn ibn_core ibn 0
vprobe_ibp ibp ibp_core 0
xcore sw sw vdda 0 vdda vdda 0 ibn_core ibp_core ready easvdr_core
cpad sw 0 1p
rbleed sw 0 10k

.control
set num_threads=1
save v(vdda) v(ready) i(vprobe_ibn) i(vprobe_ibp) v(xcore.gn) v(xcore.gp)
tran 100n 570u
let i_ibn = i(vprobe_ibn)
let i_ibp = i(vprobe_ibp)
let v_ready = v(ready)
let v_vdda = v(vdda)
let v_gn = v(xcore.gn)
let v_gp = v(xcore.gp)
let plateau = (time ge plateau_start) and (time le plateau_end)
set wr_singlescale
set wr_vecnames
wrdata bias_start.txt i_ibn i_ibp v_ready v_vdda v_gn v_gp plateau
.endc

.end
