# High-side start-up diode lost its current to the substrate

A p+ start-up diode (MPD, a diode-connected pfet_g5v0d10v5 from sw to vout) and MP's own drain
junction are the emitter of a vertical PNP whose base is the n-well at vout and whose collector is
the grounded substrate. With the kit's vertical PNP added beside the IP (`power_parasitics`), most
of the junction current went to the substrate. In a scratch passive cold start (gates held off, 300
cycles, EMF fixed for about 1.8 V peak, 1 kohm) the output settled at 0.84 V at ss_cold and 1.00 V
at tt, against 1.62 V and 1.75 V without the bipolars. The control blocks need 1.35 V.

Fix: the high-side start-up device is a native NMOS (nfet_05v0_nvt, 10 x 20/0.9 um) with gate and
drain at sw and source at vout. Its n+ regions sit in the substrate and are never forward biased
by sw rising, and it clamps sw to vout before MP's junction conducts much. The same scratch run
gave 1.83 V at ss_cold with the bipolars in. The committed bench `passive` holds this case as the
row passive_1v8 (bias held off, EMF searched for 1.8 V peak), which gave 1.76 V at ss_cold on the schematic (`signoff sim signoff/easvdr.toml passive --corner ss_cold`).

The bench model keeps each MOS drain junction and adds the kit PNP beside it, so the emitter
current is counted twice and the substrate share is an estimate: the kit PNP carries about five
times the MOS junction's current at the same voltage, so it takes most of the junction current.
