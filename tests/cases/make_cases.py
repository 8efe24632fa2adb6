"""Writes the waveform cases of tests/cases. Run from the project root: python3 tests/cases/make_cases.py"""

import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
PERIOD = 1 / 13.56e6
POINTS_PER_CYCLE = 50
STEADY_COLUMNS = ["v_acp", "i_acp", "v_sw", "v_out", "i_vout", "i_pgnd", "i_vdda", "i_sense", "v_gn", "v_gp"]


def write(folder, name, scale, columns, cut=None, scale_name="t", digits=6):
    os.makedirs(os.path.join(HERE, folder), exist_ok=True)
    names = list(columns)
    lines = [" ".join([scale_name] + names)]
    for row in range(len(scale)):
        lines.append(" ".join(f"{value:.{digits}e}" for value in [scale[row]] + [columns[n][row] for n in names]))
    text = "\n".join(lines) + "\n"
    if cut is not None:
        text = text[:cut]
    with open(os.path.join(HERE, folder, name), "w") as handle:
        handle.write(text)


def search_record(folder, error=0.004, rload=1000.0, asked=1.5, runs=2.0, cycles=62.0):
    record = {"emf_last": [1.7], "vin_last": [asked * (1 + error)], "search_error": [error],
              "cycle_period": [PERIOD], "load_resistance": [rload], "asked_peak": [asked],
              "search_cycles": [cycles]}
    write(folder, "search.txt", [runs], record, scale_name="run_count")


def half_sine_pulses(time, peak, phase):
    """Forward current pulses on one half of each cycle."""
    wave = np.sin(2 * np.pi * time / PERIOD + phase)
    return peak * np.clip(wave, 0, None)


def steady_base(cycles=10.5):
    time = np.arange(int(cycles * POINTS_PER_CYCLE) + 1) * PERIOD / POINTS_PER_CYCLE + 5e-6
    acp = 1.5 * np.sin(2 * np.pi * time / PERIOD)
    columns = {
        "v_acp": acp,
        "i_acp": acp / 1000.0,
        "v_sw": 1.275 + acp,
        "v_out": 0.75 * acp,
        "i_vout": half_sine_pulses(time, 8e-3, 0.0),
        "i_pgnd": half_sine_pulses(time, 8e-3, np.pi),
        "i_vdda": np.full_like(time, 100e-6),
        "i_sense": np.zeros_like(time),
        "v_gn": np.zeros_like(time),
        "v_gp": np.full_like(time, 2.55),
    }
    return time, columns


def add_reverse(time, current, share, before_peak):
    """Add a reverse pulse of the given share of forward charge, next to each forward peak."""
    forward = np.trapezoid(np.clip(current, 0, None), time)
    peaks = time[np.flatnonzero((current[1:-1] > current[:-2]) & (current[1:-1] >= current[2:])) + 1]
    offset = -0.32 * PERIOD if before_peak else 0.32 * PERIOD
    width = 0.03 * PERIOD
    pulse = np.zeros_like(time)
    for peak in peaks:
        pulse += np.exp(-0.5 * ((time - peak - offset) / width) ** 2)
    pulse_charge = np.trapezoid(pulse, time)
    scale = share * forward / pulse_charge
    return current - scale * pulse


def main():
    # resistive divider: 250 ohm over 750 ohm, fed a sine, efficiency 75 %
    time, columns = steady_base()
    search_record("divider", rload=750.0)
    write("divider", "steady.txt", time, columns)

    # the same with the current at acp reversed
    reversed_columns = dict(columns, i_acp=-columns["i_acp"])
    search_record("reversed_sign", rload=750.0)
    write("reversed_sign", "steady.txt", time, reversed_columns)

    # cut inside a line
    search_record("truncated", rload=750.0)
    write("truncated", "steady.txt", time, columns, cut=20000)

    # only five cycles
    short_time, short_columns = steady_base(cycles=5)
    search_record("short", rload=750.0)
    write("short", "steady.txt", short_time, short_columns)

    # reverse charge: 2 % on the NMOS path before its peak, 1 % on the PMOS path after
    time, columns = steady_base()
    worse_n = dict(columns,
                   i_pgnd=add_reverse(time, columns["i_pgnd"], 0.02, before_peak=True),
                   i_vout=add_reverse(time, columns["i_vout"], 0.01, before_peak=False))
    search_record("reverse_n_worse")
    write("reverse_n_worse", "steady.txt", time, worse_n)
    worse_p = dict(columns,
                   i_pgnd=add_reverse(time, columns["i_pgnd"], 0.01, before_peak=True),
                   i_vout=add_reverse(time, columns["i_vout"], 0.02, before_peak=False))
    search_record("reverse_p_worse")
    write("reverse_p_worse", "steady.txt", time, worse_p)

    # the divider after a search that ended 1.2 % under and 1.1 % over the asked peak
    search_record("steady_search_under", error=-0.012, rload=750.0, runs=6.0, cycles=84.0)
    write("steady_search_under", "steady.txt", time, columns)
    search_record("steady_search_over", error=0.011, rload=750.0, runs=6.0, cycles=84.0)
    write("steady_search_over", "steady.txt", time, columns)

    # quiescent current: 100 uA into vdda, pulses averaging 30 uA into sw_sense
    time, columns = steady_base()
    phase = np.mod(time / PERIOD, 1.0)
    sense = np.where(phase < 0.25, 120e-6, 0.0)
    iq_columns = dict(columns, i_sense=sense)
    search_record("iq_split")
    write("iq_split", "steady.txt", time, iq_columns)

    # the divider with its output falling 5 % over the window
    time, columns = steady_base()
    sag = 1 - 0.05 * (time - time[0]) / (time[-1] - time[0])
    search_record("drifting", rload=750.0)
    write("drifting", "steady.txt", time, dict(columns, v_out=columns["v_out"] * sag + 2.0 * sag))

    # cold start: the output crosses 2.7 V on a crest at cycle 195 and falls back
    cold_time = np.arange(300 * 20 + 1) * PERIOD / 20
    cycle = cold_time / PERIOD
    level = 2.6 * (1 - np.exp(-cycle / 40))
    crest = 0.25 * np.exp(-0.5 * ((cycle - 197) / 4) ** 2)
    late = np.where(cycle > 230, 0.4 * (1 - np.exp(-(cycle - 230) / 5)), 0.0)
    cold = level + crest + late

    # 20 cycles at the corrected EMF, then the field is lost for 40 cycles and the output
    # decays to 0.9 V. After the return a crest crosses 2.7 V near return cycle 30 and the
    # output holds from return cycle 48, or stays at the passive 1.87 V for the 260 cycles of
    # a whole run.
    settle_time = 300 * PERIOD + np.arange(1, 20 * 20 + 1) * PERIOD / 20
    settle = np.full_like(settle_time, cold[-1])
    off_time = 320 * PERIOD + np.arange(1, 40 * 20 + 1) * PERIOD / 20
    off_cycle = off_time / PERIOD - 320
    off = 0.9 + (cold[-1] - 0.9) * (1 - off_cycle / 40) ** 3
    cases = (("coldstart_crest", 0.002, 1.805, 110), ("coldstart_search_off", -0.015, 1.805, 110),
             ("coldstart_no_restart", 0.002, 1.805, 260), ("coldstart_return_short", 0.002, 1.805, 100),
             ("coldstart_return_off", 0.002, 1.83, 110))
    for name, error, vin_before, back in cases:
        record = {"emf_last": [2.0], "vin_last": [1.8 * (1 + error)], "search_error": [error],
                  "cycle_period": [PERIOD], "asked_peak": [1.8], "search_cycles": [33.0]}
        write(name, "search.txt", [3.0], record, scale_name="run_count")
        back_time = 360 * PERIOD + np.arange(1, back * 20 + 1) * PERIOD / 20
        back_cycle = back_time / PERIOD - 360
        if name == "coldstart_no_restart":
            restart = 1.87 - 0.97 * np.exp(-back_cycle / 10)
        else:
            restart = (0.9 + 1.6 * (1 - np.exp(-back_cycle / 10))
                       + 0.4 * np.exp(-0.5 * ((back_cycle - 30) / 3) ** 2)
                       + np.where(back_cycle > 46, 0.6 * (1 - np.exp(-(back_cycle - 46) / 2)), 0.0))
        write(name, "coldstart.txt", np.concatenate([cold_time, settle_time, off_time, back_time]),
              {"v_out": np.concatenate([cold, settle, off, restart])})
        field = {"settle": [20.0], "off": [40.0], "back": [float(back)], "emf_return": [2.02],
                 "vin_before": [vin_before]}
        write(name, "field.txt", [300.0], field, scale_name="cold")

    # passive path with the output held at 1.8 V, half-sine pulses of 3 mA, mean 3/pi mA
    for name, cycles in (("passive_held", 10.5), ("passive_held_short", 5)):
        held_time = np.arange(int(cycles * POINTS_PER_CYCLE) + 1) * PERIOD / POINTS_PER_CYCLE
        held = {"v_acp": 1.6 * np.sin(2 * np.pi * held_time / PERIOD),
                "v_out": np.full_like(held_time, 1.8),
                "i_vout": half_sine_pulses(held_time, 3e-3, 0.0)}
        write(name, "held.txt", held_time, held)
        record = {"cycle_period": [PERIOD], "held_output": [1.8], "load_resistance": [1000.0]}
        write(name, "record.txt", [1.9], record, scale_name="emf_last")


if __name__ == "__main__":
    main()
