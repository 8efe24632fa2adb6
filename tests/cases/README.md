# Measurement test cases

Every waveform and record here is written by `make_cases.py` in this folder (run it from the
project root). The waveforms have a known answer: a 250/750 ohm divider fed a 1.5 V sine
(efficiency 75%), the same with the current at acp reversed, a file cut inside a line, a file of
five cycles, reverse pulses of 2% and 1% on the two paths in both orders, 100 uA into vdda with
pulses averaging 30 uA into sw_sense, and a cold-start output that crosses 2.7 V on a crest near
cycle 195, falls back and holds from cycle 232.
