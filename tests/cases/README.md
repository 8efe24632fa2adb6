# Measurement test cases

Every waveform and record here is written by `make_cases.py` in this folder (run it from the
project root). The waveforms have a known answer: a 250/750 ohm divider fed a 1.5 V sine
(efficiency 75%), the same with the current at acp reversed, a file cut inside a line, a file of
five cycles, reverse pulses of 2% and 1% on the two paths in both orders, 100 uA into vdda with
pulses averaging 30 uA into sw_sense, and a cold-start output that crosses 2.7 V on a crest near
cycle 195, falls back and holds from cycle 232.

`make_switching_cases.py` writes the switching bench cases: `switching_clean` (3.5 cycles with
the output held at 2.55 V, each gate crossing its threshold at a known time from the current's
zero crossing and from sw's arrival at the rail, sw 0.05 V past each rail), `switching_double`
(the same with a second rise of gn in each cycle) and `switching_search_off` (a search record
left 5% off the output current).

`make_bias_cases.py` writes the bias_start cases: `bias_ready` (ready rises at 1.62 V of vdda on
the rising sweep and falls at 1.50 V on the falling one), `bias_ready_never` (ready never rises),
`bias_ready_stuck` (ready rises and stays high down to the end of the falling sweep) and `bias_ready_truncated` (a file cut inside
a line).
