"""Figures of the easvdr benches, computed from the waveforms that the decks write."""

import math
import os
import sys

import numpy as np

WINDOW_CYCLES = 10
MAX_DRIFT_PCT = 2.0
SEARCH_TOLERANCE = 0.01
COLDSTART_CYCLES = 300
COLDSTART_VCR = 1.5
# After the field's return the output must hold for two output time constants (2.2 nF into
# 1 kohm is 30 cycles), unless the run has reached its last cycle.
RETURN_HELD = 60
RETURN_CYCLES = 260
# The bias counts as absent under 1 uA, half the bias_startup limit, and the control blocks are
# specified from a 1.35 V supply.
BIAS_ABSENT = 1e-6
CONTROL_SUPPLY = 1.35
BIAS_SETTLE = 5e-6
MIN_POINTS_PER_CYCLE = 40
SWITCHING_CYCLES = 20
SWITCHING_CURRENT_TOLERANCE = 0.02
QUICK_TURN_OFF = 2e-9
SW_OFF_SPAN = 3e-9
LATE_EXCURSION = 0.05
STRONG_OFF_SHARE = 0.25
EDGE_GUARD = 1e-9
EDGE_LEAD = 0.5e-9
# Gate levels at which MN and MP conduct 0.1 uA per square at tt (scratch DC sweep of the
# switches). They move by about 0.15 V over the corners, which is tens of ps on a gate edge.
GATE_THRESHOLD_N = 0.8
GATE_THRESHOLD_P = 1.0


class MeasureError(Exception):
    pass


# READING

def read_rows(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        text = handle.read()
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: truncated, no final newline")
    lines = text.splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    if not rows:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return header, data


def read_table(path, columns):
    header, data = read_rows(path, columns)
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    table = {name: data[:, header.index(name)] for name in columns}
    table["time"] = data[:, 0]
    if np.any(np.diff(table["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return table


def read_record(path, names):
    """Read the one-row record that a deck writes beside its waveform."""
    header, data = read_rows(path, names)
    if len(data) != 1:
        raise MeasureError(f"{path}: {len(data)} rows, expected one")
    return {name: float(data[0, header.index(name)]) for name in names}


# WAVEFORM HELPERS

def mean(time, value):
    return np.trapezoid(value, time) / (time[-1] - time[0])


def charge(time, current):
    """Forward (positive) and reverse (negative) charge of a current."""
    forward = np.trapezoid(np.clip(current, 0, None), time)
    reverse = np.trapezoid(np.clip(-current, 0, None), time)
    return forward, reverse


def last_cycles(table, period, cycles):
    """Cut the last whole cycles out of a table, and check the sampling."""
    time = table["time"]
    start = time[-1] - cycles * period
    if time[0] > start + 1e-3 * period:
        raise MeasureError(f"waveform covers {(time[-1] - time[0]) / period:.2f} cycles, needs {cycles}")
    keep = time >= start
    if np.count_nonzero(keep) < MIN_POINTS_PER_CYCLE * cycles:
        raise MeasureError("too few points in the measured cycles")
    return {name: value[keep] for name, value in table.items()}


def rising_edges(time, value, level):
    above = value > level
    return time[1:][above[1:] & ~above[:-1]]


def crossings(time, value, level, rising, arm):
    """Times at which value crosses level in one direction.

    A crossing counts only once value has been past arm, on the other side of
    level, since the last one, so ringing near the level is not counted twice.
    """
    times = []
    armed = False
    for index in range(1, len(time)):
        before, after = value[index - 1], value[index]
        if (before < arm) if rising else (before > arm):
            armed = True
        crossed = (before < level <= after) if rising else (before > level >= after)
        if armed and crossed:
            share = (level - before) / (after - before)
            times.append(time[index - 1] + share * (time[index] - time[index - 1]))
            armed = False
    return np.array(times)


def nearest_after(events, moments, earliest, latest):
    """For each moment, the event lying between moment+earliest and moment+latest closest to it."""
    found = []
    for moment in moments:
        near = events[(events >= moment + earliest) & (events <= moment + latest)]
        if len(near):
            found.append(near[np.argmin(np.abs(near - moment))] - moment)
    return np.array(found)


def time_above(time, value):
    """Time for which a piecewise linear value is above zero."""
    before, after = value[:-1], value[1:]
    step = np.diff(time)
    both = (before > 0) & (after > 0)
    one = (before > 0) != (after > 0)
    share = np.clip(np.maximum(before, after), 0, None) / (np.abs(before) + np.abs(after) + 1e-30)
    return float(np.sum(step * both) + np.sum(step * share * one))


def reverse_split(time, current):
    """Reverse charge before and after the forward peak nearest to it.

    Reverse charge before a conduction peak is drawn in the turn-on window,
    after it at the end of conduction.
    """
    forward = np.clip(current, 0, None)
    reverse = np.clip(-current, 0, None)
    conducting = forward > 0.2 * forward.max()
    starts = np.flatnonzero(conducting[1:] & ~conducting[:-1]) + 1
    ends = np.flatnonzero(~conducting[1:] & conducting[:-1]) + 1
    peaks = []
    for start in starts:
        later = ends[ends > start]
        stop = later[0] if len(later) else len(time)
        peaks.append(time[start + np.argmax(forward[start:stop])])
    if not peaks:
        return 0.0, 0.0
    peaks = np.array(peaks)
    nearest = peaks[np.argmin(np.abs(time[:, None] - peaks[None, :]), axis=1)]
    before = np.where(time < nearest, reverse, 0.0)
    after = np.where(time >= nearest, reverse, 0.0)
    return np.trapezoid(before, time), np.trapezoid(after, time)


# BENCHES

def steady(folder):
    record = read_record(os.path.join(folder, "search.txt"),
                         ["run_count", "vin_last", "search_error", "cycle_period", "load_resistance",
                          "search_cycles"])
    if abs(record["search_error"]) >= SEARCH_TOLERANCE:
        raise MeasureError(f"EMF search ended {100 * record['search_error']:+.2f}% off the asked "
                           f"input peak after {record['run_count']:.0f} runs")
    columns = ["v_acp", "i_acp", "v_sw", "v_out", "i_vout", "i_pgnd", "i_vdda", "i_sense", "v_gn", "v_gp"]
    table = read_table(os.path.join(folder, "steady.txt"), columns)
    period = record["cycle_period"]
    window = last_cycles(table, period, WINDOW_CYCLES)
    time = window["time"]

    vin_peak = (window["v_acp"].max() - window["v_acp"].min()) / 2
    vout = mean(time, window["v_out"])
    first = time <= time[0] + period
    last = time >= time[-1] - period
    vout_rms = np.sqrt(mean(time, window["v_out"] ** 2))
    drift_pct = 100 * (mean(time[last], window["v_out"][last]) - mean(time[first], window["v_out"][first])) / vout_rms
    if abs(drift_pct) > MAX_DRIFT_PCT:
        raise MeasureError(f"output drifts {drift_pct:+.2f}% over the measured cycles, not in steady state")
    power_in = mean(time, window["v_acp"] * window["i_acp"])
    power_out = mean(time, window["v_out"] ** 2) / record["load_resistance"]
    if power_in <= 0:
        raise MeasureError("input power is not positive: reversed current sign at acp")

    shares = {}
    for path, current in (("n", window["i_pgnd"]), ("p", window["i_vout"])):
        forward, reverse = charge(time, current)
        if forward <= 0:
            raise MeasureError(f"no forward charge on the {path} path")
        turn_on, end = reverse_split(time, current)
        shares[path] = (reverse / forward, turn_on / forward, end / forward)
    worse = max(shares, key=lambda path: shares[path][0])

    drive = window["v_out"]
    gn_pulses = len(rising_edges(time, window["v_gn"] - drive / 2, 0.0))
    gp_pulses = len(rising_edges(time, drive / 2 - window["v_gp"], 0.0))

    figures = {
        "vcr": vout / vin_peak,
        "pce_pct": 100 * power_out / power_in,
        "reverse_pct": 100 * shares[worse][0],
        "iq_ua": 1e6 * (mean(time, window["i_vdda"]) + mean(time, window["i_sense"])),
        "vin_peak": vin_peak,
        "vout": vout,
        "vout_drift_pct": drift_pct,
        "sw_over_high_v": float(np.max(window["v_sw"] - window["v_out"])),
        "sw_over_low_v": float(np.max(-window["v_sw"])),
        "gn_pulses_per_cycle": gn_pulses / WINDOW_CYCLES,
        "gp_pulses_per_cycle": gp_pulses / WINDOW_CYCLES,
        "reverse_n_pct": 100 * shares["n"][0],
        "reverse_p_pct": 100 * shares["p"][0],
        "reverse_turn_on_pct": 100 * shares[worse][1],
        "reverse_end_pct": 100 * shares[worse][2],
        "search_runs": round(record["run_count"]),
        "search_cycles": round(record["search_cycles"]),
    }
    return figures


def cycles_to_hold(cycle_means, threshold):
    """First cycle after which every cycle's mean stays at or above the threshold."""
    below = np.flatnonzero(np.asarray(cycle_means) < threshold)
    return int(below[-1] + 1) if len(below) else 0


def cycle_means(time, value, start, period, count):
    means = []
    for cycle in range(count):
        keep = (time >= start + cycle * period) & (time <= start + (cycle + 1) * period)
        if np.count_nonzero(keep) < 8:
            raise MeasureError(f"cycle {cycle + 1} after {1e6 * start:.3f} us: too few points")
        means.append(mean(time[keep], value[keep]))
    return means


class PartialFigures(dict):
    """Figures of a bench whose runs feed several rows, with the reasons for those left out."""

    def __init__(self, figures, problems):
        super().__init__(figures)
        self.problems = problems


def coldstart(folder):
    record = read_record(os.path.join(folder, "search.txt"),
                         ["run_count", "vin_last", "search_error", "cycle_period", "asked_peak",
                          "search_cycles"])
    field = read_record(os.path.join(folder, "field.txt"),
                        ["cold", "settle", "off", "back", "emf_return", "vin_before"])
    table = read_table(os.path.join(folder, "coldstart.txt"), ["v_out"])
    period = record["cycle_period"]
    time = table["time"]
    vout = table["v_out"]
    if round(field["cold"]) != COLDSTART_CYCLES:
        raise MeasureError(f"cold start of {field['cold']:.0f} cycles, expected {COLDSTART_CYCLES}")
    back = round(field["back"])
    if back < 1 or back > RETURN_CYCLES:
        raise MeasureError(f"{back} cycles after the field's return, expected 1 to {RETURN_CYCLES}")
    field_off = (field["cold"] + field["settle"]) * period
    field_on = field_off + field["off"] * period
    run_end = field_on + back * period
    if time[0] > 1e-3 * period or time[-1] < run_end - 1e-3 * period:
        raise MeasureError(f"waveform covers {time[-1] / period:.1f} cycles, needs {run_end / period:.1f}")
    threshold = COLDSTART_VCR * record["asked_peak"]
    figures = {"search_runs": round(record["run_count"]), "search_cycles": round(record["search_cycles"])}
    problems = []

    # cold start at the searched EMF
    if abs(record["search_error"]) >= SEARCH_TOLERANCE:
        problems.append(f"EMF search ended {100 * record['search_error']:+.2f}% off the asked input peak, "
                        f"so the cold start has no figures")
    else:
        cold_means = cycle_means(time, vout, 0.0, period, COLDSTART_CYCLES)
        cold = time <= COLDSTART_CYCLES * period
        figures.update(cycles=cycles_to_hold(cold_means, threshold), vout_max=float(vout[cold].max()),
                       vout_end=cold_means[-1])

    # return of the field at the EMF set from the settled cold start
    before_error = field["vin_before"] / record["asked_peak"] - 1
    if abs(before_error) >= SEARCH_TOLERANCE:
        problems.append(f"input peak {100 * before_error:+.2f}% off the asked one before the field's loss, "
                        f"so the return has no figures")
    else:
        return_means = cycle_means(time, vout, field_on, period, back)
        return_cycles = cycles_to_hold(return_means, threshold)
        if back - return_cycles < RETURN_HELD and back < RETURN_CYCLES:
            raise MeasureError(f"the run ends {back - return_cycles} cycles after the output holds again, "
                               f"needs {RETURN_HELD}")
        off = (time >= field_off) & (time <= field_on)
        figures.update(return_cycles=return_cycles, vout_off_min=float(vout[off].min()),
                       vin_before_off=field["vin_before"], emf_return=field["emf_return"])

    if len(problems) == 2:
        raise MeasureError("; ".join(problems))
    return PartialFigures(figures, problems)


def bias_start(folder):
    table = read_table(os.path.join(folder, "bias_start.txt"),
                       ["i_ibn", "i_ibp", "v_ready", "v_vdda", "v_gn", "v_gp", "plateau"])
    time = table["time"]
    vdda = table["v_vdda"]
    marked = np.flatnonzero(table["plateau"] > 0.5)
    if len(marked) < 2 or np.any(np.diff(marked) != 1):
        raise MeasureError("the waveform marks no single 1.4 V plateau")
    plateau_start, plateau_end = time[marked[0]], time[marked[-1]]
    if time[-1] <= plateau_end:
        raise MeasureError("the waveform ends on the plateau, before the supply sweep")

    # bias current at the end of the plateau
    settled = (time >= plateau_end - 0.2 * (plateau_end - plateau_start)) & (time <= plateau_end)
    if np.count_nonzero(settled) < 2:
        raise MeasureError("too few points at the end of the plateau")
    figures = {"ibias_ua": 1e6 * min(mean(time[settled], table["i_ibn"][settled]),
                                     mean(time[settled], table["i_ibp"][settled]))}

    # ready levels on the supply sweep
    sweep = time > plateau_end
    margin = table["v_ready"][sweep] - vdda[sweep] / 2
    rises = crossings(time[sweep], margin, 0.0, True, -0.3)
    if len(rises) == 0:
        raise MeasureError("ready never rises on the supply sweep")
    falls = crossings(time[sweep], margin, 0.0, False, 0.3)
    falls = falls[falls > rises[0]]
    if len(falls) == 0:
        raise MeasureError("ready never falls on the supply sweep")
    figures["ready_rise_v"] = float(np.interp(rises[0], time, vdda))
    figures["ready_fall_v"] = float(np.interp(falls[0], time, vdda))

    absent = table["v_ready"] < vdda / 2
    if np.any(absent):
        figures["gn_max_absent_v"] = float(table["v_gn"][absent].max())
        figures["gp_low_absent_v"] = float((vdda - table["v_gp"])[absent].max())
    return figures


def bias_return(folder):
    table = read_table(os.path.join(folder, "bias_return.txt"),
                       ["i_ibn", "i_ibp", "v_ready", "v_vdda", "returned"])
    time = table["time"]
    marked = np.flatnonzero(table["returned"] > 0.5)
    if len(marked) < 2 or np.any(np.diff(marked) != 1) or marked[-1] != len(time) - 1:
        raise MeasureError("the waveform marks no single stretch after the supply's return")
    back = time[marked[0]]
    if time[-1] < back + 1.5 * BIAS_SETTLE:
        raise MeasureError(f"the waveform ends {1e6 * (time[-1] - back):.2f} us after the supply's return")

    ibias = np.minimum(table["i_ibn"], table["i_ibp"])
    settled = time >= back + BIAS_SETTLE
    if np.count_nonzero(settled) < 2:
        raise MeasureError("too few points after the bias has had time to settle")

    vdda = table["v_vdda"]
    starved = (table["v_ready"] > vdda / 2) & (ibias < BIAS_ABSENT) & (vdda >= CONTROL_SUPPLY)
    return {
        "ibias_ua": 1e6 * min(mean(time[settled], table["i_ibn"][settled]),
                              mean(time[settled], table["i_ibp"][settled])),
        "ready_starved_ns": 1e9 * float(np.sum(np.diff(time)[starved[:-1]])),
        "vdda_min": float(vdda[np.argmax(vdda[time <= back]):marked[0]].min()),
    }


def switching(folder):
    record = read_record(os.path.join(folder, "search.txt"),
                         ["run_count", "emf_last", "search_error", "cycle_period", "target_current",
                          "search_cycles"])
    if abs(record["search_error"]) >= SWITCHING_CURRENT_TOLERANCE:
        raise MeasureError(f"EMF search ended {100 * record['search_error']:+.2f}% off the output "
                           f"current after {record['run_count']:.0f} runs")
    columns = ["v_acp", "i_acp", "v_sw", "v_out", "i_vout", "i_pgnd", "i_vdrv", "v_gn", "v_gp",
               "v_hold_n", "v_hold_p"]
    table = read_table(os.path.join(folder, "switching.txt"), columns)
    period = record["cycle_period"]
    window = last_cycles(table, period, SWITCHING_CYCLES)
    vout = mean(window["time"], window["v_out"])
    coil = window["i_acp"]
    arm = 0.2 * np.max(np.abs(coil))

    # Events are found on the whole file, which starts half a cycle ahead of the window, so
    # the first edges of the window are armed. Only events inside the window are counted.
    time = table["time"]
    start = window["time"][0]

    def inside(events):
        return events[events >= start]

    # the coil current flows out of sw while MN conducts and into it while MP does
    end_n = crossings(time, table["i_acp"], 0.0, True, -arm)
    end_p = crossings(time, table["i_acp"], 0.0, False, arm)
    reach_low = crossings(time, table["v_sw"], 0.0, False, vout / 2)
    reach_high = crossings(time, table["v_sw"] - table["v_out"], 0.0, True, -vout / 2)

    # gate events, MN on with gn high and MP on with gp low
    level_p = vout - GATE_THRESHOLD_P
    on_n = crossings(time, table["v_gn"], GATE_THRESHOLD_N, True, GATE_THRESHOLD_N / 2)
    off_n = crossings(time, table["v_gn"], GATE_THRESHOLD_N, False, GATE_THRESHOLD_N * 1.5)
    on_p = crossings(time, table["v_gp"], level_p, False, level_p + GATE_THRESHOLD_P / 2)
    off_p = crossings(time, table["v_gp"], level_p, True, level_p - GATE_THRESHOLD_P / 2)

    # excursion past each rail and gate state
    past = {"n": -table["v_sw"], "p": table["v_sw"] - table["v_out"]}
    gate_off = {"n": table["v_gn"] < GATE_THRESHOLD_N, "p": table["v_gp"] > level_p}
    forward = {"n": -table["i_acp"], "p": table["i_acp"]}

    figures = {}
    half = period / 2
    for name, ends, reaches, ons, offs in (("n", end_n, reach_low, on_n, off_n),
                                           ("p", end_p, reach_high, on_p, off_p)):
        turn_off = nearest_after(offs, inside(ends), -half / 2, half / 2)
        landing = nearest_after(ons, inside(reaches), -half / 2, half / 2)
        if len(turn_off) == 0 or len(landing) == 0:
            raise MeasureError(f"the {name} switch has no gate edge near its current's zero "
                               f"crossing or near sw reaching its rail")
        quick = sum(np.any((offs > on) & (offs <= on + QUICK_TURN_OFF)) for on in inside(ons))

        # excursions, from arrival to turn-off and just after turn-off
        on_excursion = []
        for reach in inside(reaches):
            later = offs[(offs > reach) & (offs < reach + period)]
            stop = later[0] if len(later) else reach + half
            keep = (time >= reach) & (time <= stop)
            if np.any(keep):
                on_excursion.append(np.max(past[name][keep]))
        off_excursion = []
        for off in inside(offs):
            keep = (time >= off) & (time <= off + SW_OFF_SPAN)
            if np.any(keep):
                off_excursion.append(np.max(past[name][keep]))
        if not on_excursion or not off_excursion:
            raise MeasureError(f"the {name} switch has no conduction inside the measured cycles")

        # arrivals at the rail ahead of the gate
        late_cycles = 0
        late_time = 0.0
        excess = np.where(gate_off[name], past[name] - LATE_EXCURSION, -1.0)
        for reach in inside(reaches):
            later = np.concatenate((ons[ons > reach], offs[offs > reach]))
            stop = min(later.min(), reach + half) if len(later) else reach + half
            keep = (time >= reach) & (time <= stop)
            if np.any(excess[keep] > 0):
                late_cycles += 1
                late_time += time_above(time[keep], excess[keep])

        # The gate charge of MN and MP returns through pgnd and vout, and a slow turn-off edge
        # spreads it over the last ns before the gate crosses its threshold, so the switch
        # current is taken from the coil side of sw. The peak is taken away from the edges and
        # the current at turn-off just ahead of the falling edge.
        edges = np.concatenate((ons, offs))
        quiet = (time >= start) & (np.min(np.abs(time[:, None] - edges[None, :]), axis=1) > EDGE_GUARD)
        peak = np.max(forward[name][quiet])
        strong = sum(np.interp(off - EDGE_LEAD, time, forward[name]) > STRONG_OFF_SHARE * peak
                     for off in inside(offs))

        figures[f"toff_{name}_ns"] = 1e9 * float(np.mean(turn_off))
        figures[f"toff_{name}_late_ns"] = 1e9 * float(np.max(turn_off))
        figures[f"landing_{name}_ns"] = 1e9 * float(np.mean(landing))
        figures[f"landing_{name}_late_ns"] = 1e9 * float(np.max(landing))
        figures[f"landing_{name}_last_ns"] = 1e9 * float(landing[-1])
        figures[f"sw_on_{name}_v"] = float(np.max(on_excursion))
        figures[f"sw_off_{name}_v"] = float(np.max(off_excursion))
        figures[f"late_share_{name}"] = min(late_cycles / SWITCHING_CYCLES, 1.0)
        figures[f"late_{name}_ns"] = 1e9 * late_time / SWITCHING_CYCLES
        figures[f"hold_{name}_v"] = mean(window["time"], window[f"v_hold_{name}"])
        figures[f"strong_off_{name}"] = float(strong)
        figures[f"g{name}_rises_per_cycle"] = len(inside(ons)) / SWITCHING_CYCLES
        figures[f"quick_off_{name}"] = float(quick)

    figures["sw_over_low_v"] = float(np.max(-window["v_sw"]))
    figures["sw_over_high_v"] = float(np.max(window["v_sw"] - window["v_out"]))
    figures["idrv_ua"] = 1e6 * mean(window["time"], window["i_vdrv"])
    figures["vin_peak"] = (window["v_acp"].max() - window["v_acp"].min()) / 2
    figures["coil_peak_ma"] = 1e3 * float(np.max(np.abs(coil)))
    figures["emf"] = record["emf_last"]
    figures["current_error_pct"] = 100 * record["search_error"]
    figures["search_runs"] = round(record["run_count"])
    figures["search_cycles"] = round(record["search_cycles"])
    return figures


def passive_held(folder):
    record = read_record(os.path.join(folder, "record.txt"),
                         ["emf_last", "cycle_period", "held_output", "load_resistance"])
    table = read_table(os.path.join(folder, "held.txt"), ["v_acp", "v_out", "i_vout"])
    window = last_cycles(table, record["cycle_period"], WINDOW_CYCLES)
    current = mean(window["time"], window["i_vout"])
    target = record["held_output"] / record["load_resistance"]
    return {
        "iout_ma": 1e3 * current,
        "target_ma": 1e3 * target,
        "current_ratio": current / target,
        "vin_peak": (window["v_acp"].max() - window["v_acp"].min()) / 2,
        "emf": record["emf_last"],
    }


BENCHES = {"steady": steady, "switching": switching, "coldstart": coldstart, "bias_start": bias_start,
           "bias_return": bias_return, "passive_held": passive_held}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m easvdr.measure {{{'|'.join(BENCHES)}}} [folder]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure {argv[1]}: {error}", file=sys.stderr)
        return 1
    for problem in getattr(figures, "problems", []):
        print(f"measure {argv[1]}: {problem}", file=sys.stderr)
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"measure {argv[1]}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
