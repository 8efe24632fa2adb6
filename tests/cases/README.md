# Measurement test cases

Every waveform and record here is written by `make_cases.py` in this folder (run it from the
project root). The waveforms have a known answer: a 250/750 ohm divider fed a 1.5 V sine
(efficiency 75%), the same with the current at acp reversed, a file cut inside a line, a file of
five cycles, reverse pulses of 2% and 1% on the two paths in both orders, 100 uA into vdda with
pulses averaging 30 uA into sw_sense, and a cold-start output that crosses 2.7 V on a crest near
cycle 195, falls back and holds from cycle 232. The divider and the cold start are repeated with
search records that ended off the asked input peak (1.2% under and 1.1% over on the steady bench,
1.5% under on the cold start). `passive_held` holds the output at 1.8 V with half-sine pulses
of 3 mA (mean 3/pi mA), and `passive_held_short` is the same over five cycles.

`make_switching_cases.py` writes the switching bench cases, each 20.5 cycles with the output
held at 2.55 V and piecewise linear edges on a grid that holds every corner:

- `switching_clean`: each gate crosses its threshold at a known time from the current's zero
  crossing and from sw's arrival at the rail. While a switch conducts, sw dips 0.15 V (MN) and
  0.12 V (MP) past the rail, and its turn-off kicks sw 0.40 V and 0.22 V past it. Each turn-off
  adds a gate charge spike of 6 mA (MN) and 20 mA (MP) to the forward current.
- `switching_double`: the same with a second rise of gn in each cycle.
- `switching_late` and `switching_late_reversed`: MN lands 4 ns late in five measured cycles and
  MP in two, after the dip, MN turns off 12 ns early three times and MP once, and the deepest dip
  and kick of each switch come early for one figure and late for the other. The second case is
  the first in reverse cycle order, so its last MN landing is on time.
- `switching_window_edge`: the clean case started 2.31 ns later, so the measured window opens
  while sw rises to vout, just ahead of an MP landing 4 ns late.
- `switching_search_off` and `switching_search_under`: search records left 5% over and 2.1% under
  the output current.
- `switching_truncated`, `switching_garbled` and `switching_short`: a file cut inside a line, a
  letter in a number, and 12.5 cycles.

`make_bias_cases.py` writes the bias_start cases: `bias_ready` (ready rises at 1.62 V of vdda on
the rising sweep and falls at 1.50 V on the falling one), `bias_ready_never` (ready never rises),
`bias_ready_stuck` (ready rises and stays high down to the end of the falling sweep) and `bias_ready_truncated` (a file cut inside
a line).
