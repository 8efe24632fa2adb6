.subckt power_parasitics sw vout pgnd vdda

* VERTICAL PNP

* The p+ at sw emits into the n-well at vout and the substrate collects.
* Each kit device has a 3.4 x 3.4 um emitter. MP's drain (375 um2) needs 32,
* MPD's sw stripes (41 um2) need 4.
xvpnp1 pgnd vout sw sky130_fd_pr__pnp_05v5_W3p40L3p40
xvpnp2 pgnd vout sw sky130_fd_pr__pnp_05v5_W3p40L3p40
xvpnp3 pgnd vout sw sky130_fd_pr__pnp_05v5_W3p40L3p40
xvpnp4 pgnd vout sw sky130_fd_pr__pnp_05v5_W3p40L3p40
xvpnp5 pgnd vout sw sky130_fd_pr__pnp_05v5_W3p40L3p40
xvpnp6 pgnd vout sw sky130_fd_pr__pnp_05v5_W3p40L3p40
xvpnp7 pgnd vout sw sky130_fd_pr__pnp_05v5_W3p40L3p40
xvpnp8 pgnd vout sw sky130_fd_pr__pnp_05v5_W3p40L3p40
xvpnp9 pgnd vout sw sky130_fd_pr__pnp_05v5_W3p40L3p40
xvpnp10 pgnd vout sw sky130_fd_pr__pnp_05v5_W3p40L3p40
xvpnp11 pgnd vout sw sky130_fd_pr__pnp_05v5_W3p40L3p40
xvpnp12 pgnd vout sw sky130_fd_pr__pnp_05v5_W3p40L3p40
xvpnp13 pgnd vout sw sky130_fd_pr__pnp_05v5_W3p40L3p40
xvpnp14 pgnd vout sw sky130_fd_pr__pnp_05v5_W3p40L3p40
xvpnp15 pgnd vout sw sky130_fd_pr__pnp_05v5_W3p40L3p40
xvpnp16 pgnd vout sw sky130_fd_pr__pnp_05v5_W3p40L3p40
xvpnp17 pgnd vout sw sky130_fd_pr__pnp_05v5_W3p40L3p40
xvpnp18 pgnd vout sw sky130_fd_pr__pnp_05v5_W3p40L3p40
xvpnp19 pgnd vout sw sky130_fd_pr__pnp_05v5_W3p40L3p40
xvpnp20 pgnd vout sw sky130_fd_pr__pnp_05v5_W3p40L3p40
xvpnp21 pgnd vout sw sky130_fd_pr__pnp_05v5_W3p40L3p40
xvpnp22 pgnd vout sw sky130_fd_pr__pnp_05v5_W3p40L3p40
xvpnp23 pgnd vout sw sky130_fd_pr__pnp_05v5_W3p40L3p40
xvpnp24 pgnd vout sw sky130_fd_pr__pnp_05v5_W3p40L3p40
xvpnp25 pgnd vout sw sky130_fd_pr__pnp_05v5_W3p40L3p40
xvpnp26 pgnd vout sw sky130_fd_pr__pnp_05v5_W3p40L3p40
xvpnp27 pgnd vout sw sky130_fd_pr__pnp_05v5_W3p40L3p40
xvpnp28 pgnd vout sw sky130_fd_pr__pnp_05v5_W3p40L3p40
xvpnp29 pgnd vout sw sky130_fd_pr__pnp_05v5_W3p40L3p40
xvpnp30 pgnd vout sw sky130_fd_pr__pnp_05v5_W3p40L3p40
xvpnp31 pgnd vout sw sky130_fd_pr__pnp_05v5_W3p40L3p40
xvpnp32 pgnd vout sw sky130_fd_pr__pnp_05v5_W3p40L3p40
xvpnp33 pgnd vout sw sky130_fd_pr__pnp_05v5_W3p40L3p40
xvpnp34 pgnd vout sw sky130_fd_pr__pnp_05v5_W3p40L3p40
xvpnp35 pgnd vout sw sky130_fd_pr__pnp_05v5_W3p40L3p40
xvpnp36 pgnd vout sw sky130_fd_pr__pnp_05v5_W3p40L3p40

* LATERAL NPN

* The n+ at sw (MN drain, MND source) injects electrons into the substrate
* when sw goes below pgnd, and the n-well guard ring at vdda collects some.
* We estimate the collected share at a tenth of the junction current, because
* most electrons go down into the substrate and recombine or reach the p+ taps
* that sit between MN and the ring. Four kit devices give that share at about
* 10 mA of junction current (sw near -0.9 V).
xlnpn1 vdda pgnd sw pgnd sky130_fd_pr__npn_05v5_W1p00L1p00
xlnpn2 vdda pgnd sw pgnd sky130_fd_pr__npn_05v5_W1p00L1p00
xlnpn3 vdda pgnd sw pgnd sky130_fd_pr__npn_05v5_W1p00L1p00
xlnpn4 vdda pgnd sw pgnd sky130_fd_pr__npn_05v5_W1p00L1p00

.ends power_parasitics
