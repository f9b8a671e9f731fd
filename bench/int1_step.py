#!/usr/bin/env python3
#==============================================================================
# int1_step.py  Settling and leak of the first integrator
#==============================================================================
"""Reads the two runs that bench/int1_step.sp writes into $SIGNOFF_DIR.

settle_pct is the error of the first integrator's copier at the end of one
normal phase after the DAC's 0 to 1 step, against the same step in a run whose
phi1 is five times longer, in % of the step. leak_pct is the state lost per
cycle, from a least-squares fit of the sampled state sequence
c[n+1] - c[n] = -leak * c[n] + a * bit[n] + b.
"""
import os
import sys

import numpy as np

SETTLE_MARGIN = 1e-9      # sample the copy this long before phi1 falls
RELEASE_CYCLE = 3         # first whole sample after reset, released at the fall of phi1 in cycle 2
FIRST_CYCLE = 5           # leak fit starts once the state has left its reset value


def read_run(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 4 or data.shape[0] < 100:
        raise ValueError(f"{path}: expected time, copy current, time, bit columns")
    return data[:, 0], data[:, 1], data[:, 3]


def sample_cycles(time, copy, bit, timing, stretch, threshold):
    period, phase, _, first = timing
    period = period + stretch
    count = int((time[-1] - first) // period)
    if count < 3:
        raise ValueError("run too short for one cycle")
    ends = first + np.arange(count) * period + phase + stretch - SETTLE_MARGIN
    middles = first + np.arange(count) * period + phase / 2
    copies = np.interp(ends, time, copy)
    bits = (np.interp(middles, time, bit) > threshold).astype(int)
    return copies, bits


def settling(normal, long_run):
    copies, bits = normal
    ref_copies, ref_bits = long_run
    for k in range(RELEASE_CYCLE + 1, min(len(bits), len(ref_bits)) - 1):
        if bits[k - 1] == 0 and bits[k] == 1:
            break
    else:
        raise ValueError("no 0 to 1 step of the DAC in the normal run")
    if not np.array_equal(bits[:k + 1], ref_bits[:k + 1]):
        raise ValueError("the long run took other decisions before the step")
    step = ref_copies[k + 1] - ref_copies[k]
    if abs(step) <= 0:
        raise ValueError("the step moved nothing")
    error = (copies[k + 1] - copies[k]) - step
    return 100 * abs(error / step), k


def leak_fit(copies, bits):
    """Leak in % a cycle and the rms residual of the fit in amperes."""
    states = copies[FIRST_CYCLE:]
    decisions = bits[FIRST_CYCLE:]
    if len(states) < 12 or decisions[:-1].min() == decisions[:-1].max():
        raise ValueError("too few cycles or no DAC activity to fit the leak")
    design = np.column_stack([states[:-1], decisions[:-1], np.ones(len(states) - 1)])
    coefficients, *_ = np.linalg.lstsq(design, np.diff(states), rcond=None)
    residual = np.diff(states) - design @ coefficients
    return -100 * coefficients[0], float(np.sqrt(np.mean(residual ** 2)))


def leak(copies, bits):
    return leak_fit(copies, bits)[0]


def measure(folder, vdd):
    timing = np.loadtxt(os.path.join(folder, "int1_step_timing.txt"))
    stretch = float(np.loadtxt(os.path.join(folder, "int1_step_stretch.txt")))
    if timing.shape != (4,):
        raise ValueError("timing file needs period, phase, gap and first edge")
    normal = sample_cycles(*read_run(os.path.join(folder, "int1_step_normal.txt")),
                           timing, 0.0, vdd / 2)
    long_run = sample_cycles(*read_run(os.path.join(folder, "int1_step_long.txt")),
                             timing, stretch, vdd / 2)
    settle, cycle = settling(normal, long_run)
    leak_pct, residual = leak_fit(*normal)
    return settle, leak_pct, cycle, residual


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    try:
        settle, leak_pct, cycle, residual = measure(folder, vdd)
    except (OSError, ValueError) as error:
        print(f"int1_step.py: {error}", file=sys.stderr)
        return 1
    print(f"step_cycle = {cycle}")
    print(f"settle_pct = {settle:.5f}")
    # a negative fit is a gain above one, just as far from an ideal integrator
    print(f"leak_pct = {abs(leak_pct):.5f}")
    print(f"leak_sign = {np.sign(leak_pct):.0f}")
    # what the fit leaves unexplained, in nA a cycle, to judge the leak by
    print(f"leak_fit_rms_na = {residual * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
