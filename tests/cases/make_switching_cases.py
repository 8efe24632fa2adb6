"""Writes the switching bench cases of tests/cases. Run from the project root: python3 tests/cases/make_switching_cases.py"""

import os

import numpy as np

import make_cases

PERIOD = 1 / 13.56e6
START = 5e-6
CYCLES = 20
COARSE_STEP = 1e-9
VOUT = 2.55
COIL_PEAK = 9e-3
EDGE = 3e-9
GATE_EDGE = 0.2e-9
REST = 0.03  # sw past the rail while its switch conducts, below the late level
DIP_DELAY = 2e-9
DIP_WIDTH = 1e-9
KICK_DELAY = 1e-9
KICK_WIDTH = 0.8e-9
RISE_DELAY = 3.5e-9

# gate timing of the clean case, in ns
TOFF_N = 0.5
LANDING_N = -0.2
TOFF_P = -0.3
LANDING_P = 0.1

# excursions of the clean case, in V past the rail
DIP_N = 0.15
KICK_N = 0.40
DIP_P = 0.12
KICK_P = 0.22

HOLD_N = 1.1
HOLD_P = 0.7
SPIKE_N = 6e-3
SPIKE_P = 20e-3
SPIKE_WIDTH = 0.2e-9


def search_record(folder, error=0.005):
    record = {"emf_last": [1.8], "search_error": [error], "cycle_period": [PERIOD],
              "target_current": [VOUT / 1000], "search_cycles": [40.0]}
    make_cases.write(folder, "search.txt", [3.0], record, scale_name="run_count", digits=7)


def uniform(value, cycles=CYCLES):
    return [value] * (cycles + 2)


def pulses(time, edges, low, high, level):
    """A gate that crosses level at each (rise, fall) pair, with linear edges of GATE_EDGE."""
    share = (level - low) / (high - low)
    value = np.full_like(time, low)
    for rise, fall in edges:
        start_up = rise - share * GATE_EDGE
        start_down = fall - (1 - share) * GATE_EDGE
        up = np.clip((time - start_up) / GATE_EDGE, 0, 1)
        down = np.clip((time - start_down) / GATE_EDGE, 0, 1)
        value += (high - low) * (up - down) * ((time >= start_up) & (time < start_down + GATE_EDGE))
    return value


def gate_corners(edges, level_share):
    corners = []
    for rise, fall in edges:
        corners += [rise - level_share * GATE_EDGE, rise + (1 - level_share) * GATE_EDGE,
                    fall - (1 - level_share) * GATE_EDGE, fall + level_share * GATE_EDGE]
    return corners


def spike_corners(edges, height):
    """Gate charge returning through the switch's source at each turn-off."""
    corners = [(-1.0, 0.0)]
    for _, fall in edges:
        corners += [(fall - SPIKE_WIDTH, 0.0), (fall, height), (fall + SPIKE_WIDTH, 0.0)]
    return corners + [(1.0, 0.0)]


def switching_case(folder, landing_n=None, landing_p=None, toff_n=None, toff_p=None,
                   dip_n=None, kick_n=None, dip_p=None, kick_p=None, extra_n_pulse=False,
                   cycles=CYCLES, cut=None, garble=False, delay=0.0):
    """Cycle k runs MP's conduction and then MN's. Each list has one value per cycle, from the
    cycle before the file to the one after it."""
    landing_n = landing_n or uniform(LANDING_N, cycles)
    landing_p = landing_p or uniform(LANDING_P, cycles)
    toff_n = toff_n or uniform(TOFF_N, cycles)
    toff_p = toff_p or uniform(TOFF_P, cycles)
    dip_n = dip_n or uniform(DIP_N, cycles)
    kick_n = kick_n or uniform(KICK_N, cycles)
    dip_p = dip_p or uniform(DIP_P, cycles)
    kick_p = kick_p or uniform(KICK_P, cycles)

    # sw corners, each switch's conduction from its arrival at the rail to its kick
    corners = [(START - 2 * PERIOD, -REST)]
    n_edges, p_edges = [], []
    for index in range(cycles + 2):
        cycle = START + (index - 1) * PERIOD
        off_n = cycle + 0.45 * PERIOD + 1e-9 * toff_n[index]
        rise = off_n + RISE_DELAY
        reach_high = rise + EDGE
        off_p = cycle + 0.95 * PERIOD + 1e-9 * toff_p[index]
        fall = off_p + RISE_DELAY
        reach_low = fall + EDGE
        corners += [(off_n, -REST), (off_n + KICK_DELAY - KICK_WIDTH / 2, -REST),
                    (off_n + KICK_DELAY, -kick_n[index]), (off_n + KICK_DELAY + KICK_WIDTH / 2, -REST),
                    (rise, -REST), (reach_high, VOUT), (reach_high + 0.1e-9, VOUT + REST),
                    (reach_high + DIP_DELAY - DIP_WIDTH, VOUT + REST),
                    (reach_high + DIP_DELAY, VOUT + dip_p[index]),
                    (reach_high + DIP_DELAY + DIP_WIDTH, VOUT + REST),
                    (off_p, VOUT + REST), (off_p + KICK_DELAY - KICK_WIDTH / 2, VOUT + REST),
                    (off_p + KICK_DELAY, VOUT + kick_p[index]),
                    (off_p + KICK_DELAY + KICK_WIDTH / 2, VOUT + REST),
                    (fall, VOUT + REST), (reach_low, 0.0), (reach_low + 0.1e-9, -REST),
                    (reach_low + DIP_DELAY - DIP_WIDTH, -REST), (reach_low + DIP_DELAY, -dip_n[index]),
                    (reach_low + DIP_DELAY + DIP_WIDTH, -REST)]
        p_edges.append((reach_high + 1e-9 * landing_p[index], off_p))
        next_off_n = cycle + 1.45 * PERIOD + 1e-9 * toff_n[min(index + 1, cycles + 1)]
        on_n = reach_low + 1e-9 * landing_n[index]
        if extra_n_pulse:
            n_edges += [(on_n, on_n + 1e-9), (on_n + 2e-9, next_off_n)]
        else:
            n_edges.append((on_n, next_off_n))

    # time grid, coarse plus every corner, so the linear pieces are exact
    corner_times = [moment for moment, _ in corners]
    corner_times += gate_corners(n_edges, 0.8 / VOUT) + gate_corners(p_edges, 1.0 / VOUT)
    spike_n = spike_corners(n_edges, SPIKE_N)
    spike_p = spike_corners(p_edges, SPIKE_P)
    corner_times += [moment for moment, _ in spike_n + spike_p]
    first = START + delay
    end = first + (cycles + 0.5) * PERIOD
    time = np.union1d(np.arange(first, end, COARSE_STEP), corner_times + [first, end])
    time = time[(time >= first) & (time <= end)]
    time = np.unique(np.round(time, 13))

    sw = np.interp(time, [moment for moment, _ in corners], [value for _, value in corners])
    phase = (time - START) / PERIOD
    coil = COIL_PEAK * np.sin(2 * np.pi * (phase - 0.45))
    gn = pulses(time, n_edges, 0.0, VOUT, 0.8)
    gp = VOUT - pulses(time, p_edges, 0.0, VOUT, 1.0)
    ripple = 0.02 * np.sin(2 * np.pi * phase)

    columns = {
        "v_acp": sw - VOUT / 2,
        "i_acp": coil,
        "v_sw": sw,
        "v_out": np.full_like(time, VOUT),
        "i_vout": np.clip(coil, 0, None) + np.interp(time, *zip(*spike_p)),
        "i_pgnd": np.clip(-coil, 0, None) + np.interp(time, *zip(*spike_n)),
        "i_vdrv": np.full_like(time, 150e-6),
        "v_gn": gn,
        "v_gp": gp,
        "v_hold_n": HOLD_N + ripple,
        "v_hold_p": HOLD_P - ripple,
    }
    make_cases.write(folder, "switching.txt", time, columns, cut=cut, digits=7)
    if garble:
        path = os.path.join(make_cases.HERE, folder, "switching.txt")
        with open(path) as handle:
            lines = handle.read().splitlines(keepends=True)
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
        with open(path, "w") as handle:
            handle.writelines(lines)


def late_case(folder, reverse=False):
    """MN lands 4 ns late in five of the twenty measured cycles (the last one among them) and MP in
    two, each such landing after the sw dip. MN turns off 12 ns early three times and MP once. The
    deepest dip and kick are early for one switch and late for the other."""
    landing_n = uniform(LANDING_N)
    landing_p = uniform(LANDING_P)
    toff_n = uniform(TOFF_N)
    toff_p = uniform(TOFF_P)
    dip_n, kick_n, dip_p, kick_p = uniform(DIP_N), uniform(KICK_N), uniform(DIP_P), uniform(KICK_P)
    for index in (4, 8, 12, 16, 20):
        landing_n[index] = 4.0
    for index in (7, 14):
        landing_p[index] = 4.0
    for index in (3, 10, 17):
        toff_n[index] = -12.0
    toff_p[9] = -12.0
    dip_n[2] = 0.25
    kick_n[19] = 0.60
    dip_p[19] = 0.20
    kick_p[2] = 0.35
    lists = [landing_n, landing_p, toff_n, toff_p, dip_n, kick_n, dip_p, kick_p]
    if reverse:
        lists = [values[::-1] for values in lists]
    switching_case(folder, *lists)


def main():
    switching_case("switching_clean")
    search_record("switching_clean")
    switching_case("switching_double", extra_n_pulse=True)
    search_record("switching_double")
    late_case("switching_late")
    search_record("switching_late")
    late_case("switching_late_reversed", reverse=True)
    search_record("switching_late_reversed")
    # the window opens while sw rises to vout, ahead of a late MP landing
    landing_p = uniform(LANDING_P)
    landing_p[1] = 4.0
    switching_case("switching_window_edge", landing_p=landing_p, delay=2.31e-9)
    search_record("switching_window_edge")

    switching_case("switching_search_off")
    search_record("switching_search_off", error=0.05)
    switching_case("switching_search_under")
    search_record("switching_search_under", error=-0.021)

    # broken waveforms
    switching_case("switching_truncated", cut=200000)
    search_record("switching_truncated")
    switching_case("switching_garbled", garble=True)
    search_record("switching_garbled")
    switching_case("switching_short", cycles=12)
    search_record("switching_short")


if __name__ == "__main__":
    main()
