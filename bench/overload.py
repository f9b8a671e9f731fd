#!/usr/bin/env python3
#==============================================================================
# overload.py  Reading after an overload against the undisturbed one
#==============================================================================
"""Usage: overload.py RECOVERY

Reads overload.txt (time, bit) and overload_timing.txt (period, phase length,
first phi1 edge, first cycle after reset, outputs skipped, window length,
overload cycles) from $SIGNOFF_DIR. An output is the bit in the middle of
phi1, where the sequencer registers it. error_pct compares the mean of the
window that starts RECOVERY outputs after the light's return with the mean
of the window that follows the skipped outputs after reset, in % of span.
"""
import os
import sys

import numpy as np

SPAN = 20e-6
DAC_RANGE = 25e-6
DAC_LOW = -2.5e-6
LIMIT_PCT = 1.0              # recovered_cycles counts windows within this


def read_timing(path):
    timing = np.loadtxt(path)
    if timing.shape != (7,) or not np.all(np.isfinite(timing)):
        raise ValueError(f"{path}: expected period, phase, first edge, first cycle, skip, window, overload")
    period, phase, edge, first, skip, window, overload = timing
    return period, phase, edge, int(first), int(skip), int(window), int(overload)


def outputs(time, bit, period, phase, edge, first, threshold):
    count = int((time[-1] - edge - phase / 2) // period) + 1 - first
    if count < 1:
        raise ValueError("the run ends before the first output")
    middles = edge + (first + np.arange(count)) * period + phase / 2
    levels = np.interp(middles, time, bit)
    if np.any(np.abs(levels - threshold) < 0.6 * threshold):
        raise ValueError("a bit is not at a rail in the middle of phi1")
    return (levels > threshold).astype(int)


def decoded(bits):
    return DAC_RANGE * np.mean(bits) + DAC_LOW


def measure(folder, recovery, vdd):
    period, phase, edge, first, skip, window, overload = read_timing(
        os.path.join(folder, "overload_timing.txt"))
    data = np.loadtxt(os.path.join(folder, "overload.txt"), ndmin=2)
    if data.shape[1] < 2 or data.shape[0] < 100 or not np.all(np.isfinite(data)):
        raise ValueError("overload.txt: expected time and bit columns")
    bits = outputs(data[:, 0], data[:, 1], period, phase, edge, first, vdd / 2)
    back = skip + window + overload
    if len(bits) < back + recovery + window:
        raise ValueError(f"the run holds {len(bits)} outputs, {back + recovery + window} needed")

    reference = decoded(bits[skip:skip + window])
    errors = [100 * abs(decoded(bits[back + start:back + start + window]) - reference) / SPAN
              for start in range(recovery + 1)]
    recovered = recovery
    while recovered > 0 and errors[recovered - 1] <= LIMIT_PCT:
        recovered -= 1
    return {
        "error_pct": errors[recovery],
        "reference_ua": reference * 1e6,
        "recovered_ua": decoded(bits[back + recovery:back + recovery + window]) * 1e6,
        "overload_ua": decoded(bits[back - window:back]) * 1e6,
        "recovered_cycles": recovered if errors[recovery] <= LIMIT_PCT else -1,
    }


def main():
    if len(sys.argv) != 2 or not sys.argv[1].isdigit():
        print(__doc__, file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    try:
        figures = measure(folder, int(sys.argv[1]), vdd)
    except (OSError, ValueError) as error:
        print(f"overload.py: {error}", file=sys.stderr)
        return 1
    print(f"recovery_cycles = {int(sys.argv[1])}")
    for name in ("error_pct", "reference_ua", "recovered_ua", "overload_ua"):
        print(f"{name} = {figures[name]:.6f}")
    print(f"recovered_cycles = {figures['recovered_cycles']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
