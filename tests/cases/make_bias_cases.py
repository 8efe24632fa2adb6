"""Writes the bias_ready cases of tests/cases. Run from the project root: python3 tests/cases/make_bias_cases.py"""

import numpy as np

import make_cases

STEP = 0.5e-6
RISE_LEVEL = 1.62
FALL_LEVEL = 1.50
EDGE = 2e-6

# vdda breakpoints: ramp, plateau, sweep top and end
SUPPLY = [(0.0, 0.0), (10e-6, 0.0), (60e-6, 1.3), (150e-6, 1.3), (330e-6, 2.1), (350e-6, 2.1), (570e-6, 1.1)]


def write(folder, time, columns, cut=None):
    make_cases.write(folder, "bias_start.txt", time, columns, cut=cut, scale_name="time", digits=8)


def crossing_time(level, first, last):
    """Time at which the supply passes level between corners first and last."""
    (time_a, value_a), (time_b, value_b) = SUPPLY[first], SUPPLY[last]
    return time_a + (level - value_a) / (value_b - value_a) * (time_b - time_a)


def edge(time, centre):
    return 1 / (1 + np.exp(-np.clip((time - centre) / EDGE, -60, 60)))


def base():
    time = np.arange(int(round(SUPPLY[-1][0] / STEP)) + 1) * STEP
    vdda = np.interp(time, [t for t, _ in SUPPLY], [v for _, v in SUPPLY])
    rise = crossing_time(RISE_LEVEL, 3, 4)
    fall = crossing_time(FALL_LEVEL, 5, 6)

    # ibn settles at 6.5 uA on the plateau and reaches 10 uA on the sweep, ibp stays higher
    started = np.clip(time - 60e-6, 0, None)
    headroom = np.clip((vdda - 1.3) / 0.3, 0, 1) * (time > 150e-6)
    ibn = 6.5e-6 * (1 - np.exp(-started / 5e-6)) + 3.5e-6 * headroom
    columns = {
        "i_ibn": ibn,
        "i_ibp": ibn + 2e-6,
        "v_ready": vdda * (edge(time, rise) - edge(time, fall)),
        "v_vdda": vdda,
        "v_gn": np.full_like(time, 0.05),
        "v_gp": vdda - 0.2,
        "plateau": ((time >= 60e-6) & (time <= 150e-6)).astype(float),
    }
    return time, columns


def main():
    # ready rises at 1.62 V and falls at 1.50 V
    time, columns = base()
    write("bias_ready", time, columns)

    # ready held low through the sweep
    write("bias_ready_never", time, dict(columns, v_ready=np.zeros_like(time)))

    # ready rises and stays high down to 1.1 V
    rise = crossing_time(RISE_LEVEL, 3, 4)
    stuck = columns["v_vdda"] * edge(time, rise)
    write("bias_ready_stuck", time, dict(columns, v_ready=stuck))

    # cut inside a line during the sweep
    write("bias_ready_truncated", time, columns, cut=70000)


if __name__ == "__main__":
    main()
