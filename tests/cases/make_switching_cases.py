"""Writes the switching bench cases of tests/cases. Run from the project root: python3 tests/cases/make_switching_cases.py"""

import numpy as np

import make_cases

PERIOD = 1 / 13.56e6
STEP = 50e-12
VOUT = 2.55
EDGE = 3e-9
GATE_EDGE = 0.2e-9
CYCLES = 3.5
OVERSHOOT = 0.05

# gate timing of the clean case, in ns
TOFF_N = 0.5
LANDING_N = -0.2
TOFF_P = -0.3
LANDING_P = 0.1


def search_record(folder, error=0.005):
    record = {"emf_last": [1.8], "search_error": [error], "cycle_period": [PERIOD],
              "target_current": [VOUT / 1000]}
    make_cases.write(folder, "search.txt", [3.0], record, scale_name="run_count", digits=7)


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


def clean_case(folder, split_n=False):
    time = 5e-6 + np.arange(int(CYCLES * PERIOD / STEP) + 1) * STEP
    phase = (time / PERIOD) % 1.0
    base = time - phase * PERIOD

    # sw rises at 0.45 of each cycle and falls at 0.95, in EDGE
    # and passes each rail by OVERSHOOT, so the rail crossings are sharp
    reach = (VOUT + OVERSHOOT) / VOUT
    rising = np.clip((phase * PERIOD - 0.45 * PERIOD) / EDGE, 0, reach)
    falling = np.clip((phase * PERIOD - 0.95 * PERIOD) / EDGE, 0, reach)
    wrap = np.clip((phase * PERIOD + 0.05 * PERIOD) / EDGE, 0, reach) * (phase < 0.45)
    high = VOUT * rising * (phase >= 0.45) * (phase < 0.95) + (VOUT - VOUT * falling) * (phase >= 0.95)
    sw = np.where(phase < 0.45, VOUT - VOUT * wrap, high)
    coil = 9e-3 * np.sin(2 * np.pi * (phase - 0.45))

    starts = base[0] + PERIOD * np.arange(-1, int(CYCLES) + 2)
    n_edges, p_edges = [], []
    for start in starts:
        on_n = start - 0.05 * PERIOD + EDGE + LANDING_N * 1e-9
        off_n = start + 0.45 * PERIOD + TOFF_N * 1e-9
        if split_n:
            n_edges += [(on_n, on_n + 1e-9), (on_n + 2e-9, off_n)]
        else:
            n_edges.append((on_n, off_n))
        p_edges.append((start + 0.45 * PERIOD + EDGE + LANDING_P * 1e-9, start + 0.95 * PERIOD + TOFF_P * 1e-9))
    gn = pulses(time, n_edges, 0.0, VOUT, 0.8)
    gp = VOUT - pulses(time, p_edges, 0.0, VOUT, 1.0)

    columns = {
        "v_acp": sw - VOUT / 2,
        "i_acp": coil,
        "v_sw": sw,
        "v_out": np.full_like(time, VOUT),
        "i_vout": np.clip(coil, 0, None),
        "i_pgnd": np.clip(-coil, 0, None),
        "i_vdrv": np.full_like(time, 150e-6),
        "v_gn": gn,
        "v_gp": gp,
    }
    make_cases.write(folder, "switching.txt", time, columns, digits=7)


def main():
    clean_case("switching_clean")
    search_record("switching_clean")
    clean_case("switching_double", split_n=True)
    search_record("switching_double")
    clean_case("switching_search_off")
    search_record("switching_search_off", error=0.05)


if __name__ == "__main__":
    main()
