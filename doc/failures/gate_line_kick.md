# Common-gate bias line kicked by sw

The gate line of each common-gate pair had only its own gate capacitance. When sw swung across
the rail, the sense device's gate-source capacitance pulled the line by up to 1 V (comparator_p,
seen in the loop bench with an ideal current into sw), and the diode-connected reference device
turned off, so the line recovered only at the 5 uA of its source, over tens of ns. The turn-off
trip point moved by far more than the offset that sets it.

Fix: the sense devices are 10/1 um, and each line carries a 35/20 um MOS capacitor. The line now
moves by about 80 mV and recovers within a few ns, long before the switch turns off.
