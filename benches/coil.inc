* COIL AND EXTERNAL PARTS
* The EMF amplitude is the DC value of vamp, so the search can alter it between runs.
bemf emf 0 v = v(amp)*sin(2*pi*fsw*time)
lcoil emf coil_r 1u
rcoil coil_r coil_c 2.84
ctune coil_c ct_out 141.96p
vacp ct_out acp 0
rbleed acp 0 100meg
cfly acp cf_esr 4.7n ic={-vout_start/2}
rfly_esr cf_esr sw_pad 50m
cpad sw_pad 0 1p

* PORT PROBES
vsw sw_pad sw 0
vsense sw_pad sw_sense 0
vvout vout out 0
vvdda out vdda 0
vvdrv out vdrv 0
vpgnd 0 pgnd 0
vvss 0 vss 0

xparasitics sw vout pgnd vdda power_parasitics
