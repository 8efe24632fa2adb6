# comparator_p turned MP off in mid-conduction

With a half unit (2.5 uA) added to its 5 uA sense sink, comparator_p tripped about 90 mV above
vdda, so MP turned off with 5 to 20 mA still flowing and its junction carried the rest. The
comparator_ramp bench gave a turn-off delay of -13.4 ns at tt, while ss_cold gave 2.7 ns: the PMOS
pair runs in moderate inversion, where the same current ratio gives a larger offset than in weak
inversion.

Fix: the added sink is 7/4 um (about 1.75 uA). A sweep of its width on comparator_ramp at tt gave
4.6 ns (0.42 um), 2.8 ns (4 um) and -13.4 ns (10 um).
