"""Writes the bias_return cases of tests/cases. Run from the project root: python3 tests/cases/make_bias_return_cases.py"""

import numpy as np

import make_cases

STEP = 20e-9
RETURN_END = 45e-6

# vdda breakpoints: ramp, plateau, dip, return and hold
SUPPLY = [(0.0, 0.0), (20e-6, 3.36), (40e-6, 3.36), (43e-6, 0.66), (45e-6, 1.87), (55e-6, 1.87)]


def write(folder, time, columns, cut=None):
    make_cases.write(folder, "bias_return.txt", time, columns, cut=cut, scale_name="time", digits=8)


def window(time, start, end):
    return ((time >= start) & (time < end)).astype(float)


def main():
    time = np.arange(int(round(SUPPLY[-1][0] / STEP)) + 1) * STEP
    vdda = np.interp(time, [t for t, _ in SUPPLY], [v for _, v in SUPPLY])

    # ibn runs at 10 uA and ibp at 8 uA, except in the first 8 us and from 42.5 to 44.5 us,
    # and ready follows vdda while the bias runs and vdda is above 1.6 V
    running = 1 - window(time, 42.5e-6, 44.5e-6) - window(time, 0, 8e-6)
    ready = vdda * running * (vdda > 1.6)
    returned = (time >= RETURN_END).astype(float)
    columns = {"i_ibn": 10e-6 * running, "i_ibp": 8e-6 * running, "v_ready": ready, "v_vdda": vdda,
               "returned": returned}
    write("bias_return_restart", time, columns)

    # the same with ibn the smaller current, and ready high from 43.2 to 43.6 us, with vdda
    # under 1.35 V, and from 44.28 to 44.68 us, of which the 220 ns up to 44.5 us fall while
    # the bias is absent and vdda is above 1.35 V
    late = ready + vdda * (window(time, 43.2e-6, 43.6e-6) + window(time, 44.28e-6, 44.68e-6))
    write("bias_return_ready_late", time, dict(columns, i_ibn=6e-6 * running, v_ready=late))

    # cut inside a line after the return
    write("bias_return_truncated", time, columns, cut=200000)

    # no return marked
    write("bias_return_unmarked", time, dict(columns, returned=np.zeros_like(time)))


if __name__ == "__main__":
    main()
