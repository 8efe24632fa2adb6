# Limit cycle at 2.0 V peak (open)

At 2.0 V peak (tt) the steady bench does not settle. Over its measured window the output swings
between 2.95 and 3.30 V in a pattern of about eight cycles, five of which carry sw 0.7 to 0.85 V
past both rails, so the input peak moves by about 0.6 V from cycle to cycle and no EMF meets the
asked peak (scratch `signoff sim` run of the steady bench, schematic, search 24.2% off). The cold
start at 1.8 V peak shows the same wobble once the output is above 2.9 V, and its search ends off
target for the same reason.

A scratch copy of the switching bench with the output held at 3.4 V and a fixed EMF of 2.3 V
(tt, 18 cycles) shows one way in. MP turns on with only 2 to 3 mA flowing, cond_p rises about
0.5 ns later and falls again after about 0.9 ns as the current reverses, which is shorter than the
1.5 ns for which the driver's crossed latch waits. The driver therefore keeps MP on until its 4 ns
timeout, and MP carries up to 9 mA of reverse current before it turns off. sw then lands on the
far junction and the next cycles start from the wrong phase. A 40-cycle scratch run of the high
side's first cut, before its fix for a 1.8 V output, showed the same pattern.

Not tried yet: a timeout that ends a conduction whose cond fell before crossed was set, and a
crossed latch whose wait shortens at a high output. The rows reverse_2v0, reverse_2v0_mismatch,
coldstart_1v8 and vout_max_1v8 stay open on this failure.
