.include easvdr_core.spice
.include easvdr_bias.spice

.subckt easvdr sw sw_sense vout pgnd vdda vdrv vss
xcore sw sw_sense vout pgnd vdda vdrv vss ibn ibp ready easvdr_core
xbias vdda vss ibn ibp ready easvdr_bias
.ends easvdr
