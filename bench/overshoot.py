#!/usr/bin/env python3
#==============================================================================
# overshoot.py  Step overshoot from two runs of a loop bench
#==============================================================================
"""Usage: overshoot.py NAME CYCLE PHASE

The deck writes NAME_base.txt and NAME_step.txt (time and one voltage) and
NAME_timing.txt (period, phase length, gap, first phi1 edge) into
$SIGNOFF_DIR. The two runs differ only by a small input step, so their
difference is the step response of the loop alone, free of the clock
feedthrough that both runs share. The step arrives when phase PHASE (1 or 2)
of cycle CYCLE begins; overshoot_pct is how far the difference passes its
final value, in % of the step.
"""
import os
import sys

import numpy as np

POINTS = 4000


def read_wave(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 or data.shape[0] < 50:
        raise ValueError(f"{path}: expected time and one voltage")
    return data[:, 0], data[:, 1]


def overshoot(base, step, start, end):
    grid = np.linspace(start, end, POINTS)
    difference = np.interp(grid, *step) - np.interp(grid, *base)
    initial = np.interp(start - 0.3e-9, *step) - np.interp(start - 0.3e-9, *base)
    final = difference[-1]
    size = final - initial
    if abs(size) < 1e-6:
        raise ValueError("the step moved the node by less than 1 uV")
    beyond = np.max((difference - final) * np.sign(size))
    beyond = beyond if beyond > 0 else 0.0
    return 100 * beyond / abs(size), size


def main():
    if len(sys.argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    name, cycle, phase = sys.argv[1], int(sys.argv[2]), int(sys.argv[3])
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        timing = np.loadtxt(os.path.join(folder, f"{name}_timing.txt"))
        if timing.shape != (4,):
            raise ValueError("timing file needs period, phase, gap and first edge")
        period, length, gap, first = timing
        start = first + cycle * period + (phase - 1) * (length + gap)
        base = read_wave(os.path.join(folder, f"{name}_base.txt"))
        step = read_wave(os.path.join(folder, f"{name}_step.txt"))
        if min(base[0][-1], step[0][-1]) < start + length:
            raise ValueError("runs end before the measured phase")
        percent, size = overshoot(base, step, start, start + length)
    except (OSError, ValueError) as error:
        print(f"overshoot.py: {error}", file=sys.stderr)
        return 1
    print(f"step_mv = {1e3 * size:.4f}")
    print(f"overshoot_pct = {percent:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
