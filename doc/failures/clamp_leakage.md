# Clamp leakage at ff_hot (open)

The shunt clamp senses vdda through two long PMOS diodes and a poly resistor. In a scratch I-V run
of the start-up block it leaks 0.76 uA at 4.0 V at tt and 0.58 uA at ss_cold, but 1.6 mA at
ff_hot, where it reaches 1 mA at 3.98 V. A sense string of device thresholds spreads about 0.4 V
over the corners, too much to meet both the 1 uA target at 4.0 V, ff_hot, and 5.0 V at ss_cold.
A string referred to the bias current would not spread this way; the start-up block has no bias
port yet.
