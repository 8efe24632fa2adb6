# Measurement test cases

Every waveform and record here is written by `make_cases.py` in this folder (run it from the
project root). The waveforms have a known answer: a 250/750 ohm divider fed a 1.5 V sine
(efficiency 75%), the same with the current at acp reversed, a file cut inside a line, a file of
five cycles, reverse pulses of 2% and 1% on the two paths in both orders, 100 uA into vdda with
pulses averaging 30 uA into sw_sense, and a cold-start output that crosses 2.7 V on a crest near
cycle 195, falls back and holds from cycle 232. The divider and the cold start are repeated with
search records that ended off the asked input peak (1.2% under and 1.1% over on the steady bench,
1.5% under on the cold start).

Each cold start goes on with 20 cycles at the corrected EMF and 40 cycles without field, in which
the output falls to 0.9 V. After the field's return a crest crosses 2.7 V near return cycle 30 and
the output holds from return cycle 48 (`coldstart_crest`, 110 cycles after the return). In
`coldstart_no_restart` the output stays at the passive 1.87 V for the whole 260 cycles,
`coldstart_return_short` ends 100 cycles after the return, 52 cycles after the hold begins, and
`coldstart_return_off` records an input peak of 1.83 V before the loss of field, 1.67% over the
asked 1.8 V. `passive_held` holds the output at 1.8 V with half-sine pulses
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

`make_bias_return_cases.py` writes the bias_return cases on the bench's supply waveform (a 20 us
ramp to 3.36 V, down to 0.66 V from 40 to 43 us and back to 1.87 V at 45 us). In
`bias_return_restart` ibn runs at 10 uA and ibp at 8 uA except in the first 8 us and from 42.5
to 44.5 us, and ready follows vdda while the bias runs and vdda is above 1.6 V. `bias_return_ready_late` has ibn at 6
uA and ready also high from 43.2 to 43.6 us, with vdda under 1.35 V, and from 44.28 to 44.68 us,
of which 220 ns fall while the bias is absent and vdda is above 1.35 V. `bias_return_truncated` is
cut inside a line and `bias_return_unmarked` marks no return.

`make_bias_cases.py` writes the bias_start cases: `bias_ready` (ready rises at 1.62 V of vdda on
the rising sweep and falls at 1.50 V on the falling one), `bias_ready_never` (ready never rises),
`bias_ready_stuck` (ready rises and stays high down to the end of the falling sweep) and `bias_ready_truncated` (a file cut inside
a line).
