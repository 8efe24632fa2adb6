easvdr start-up block, shunt clamp current against vdda
.include ../spice/startup.spice

vvdda vdda 0 dc 0
xstartup vdda vdda 0 vdda 0 startup

.control
dc vvdda 0 5.5 5m

* FIGURES
let iclamp_ua = -i(vvdda)*1e6
let iclamp_ma = -i(vvdda)*1e3
meas dc leak_4v0_ua find iclamp_ua at=4.0
meas dc hold_5v0_ma find iclamp_ma at=5.0
meas dc trip_1ma_v when iclamp_ma=1 cross=1
.endc
.end
