#!/usr/bin/env python3
#==============================================================================
# startup.py  Bias error after each start-up case
#==============================================================================
"""Reads startup_CASE.txt (time and, in pairs, VDDA, the five sink
degeneration nodes and the two integrators' copier source nodes) and
startup_CASE_times.txt (check time, end of run) from $SIGNOFF_DIR.

Each bias current is read as the voltage across its degeneration resistor:
the sink node itself, or VDDA less the copier source node. It is averaged
over one clock period about the check time and over the last two periods
of the run, which is the final value. The error is the worst output's, in %
of its final value.
"""
import os
import sys

import numpy as np

CASES = ("ramp", "pd", "dip")
SINKS = 5
SOURCES = 2


def window_mean(time, wave, start, end):
    inside = (time >= start) & (time <= end)
    if inside.sum() < 3:
        raise ValueError(f"fewer than three points between {start:.4g} and {end:.4g} s")
    return float(np.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def case_error(data, check, end, period):
    time = data[:, 0]
    if time[-1] < end - period / 4:
        raise ValueError(f"run ends at {time[-1]:.4g} s, before {end:.4g} s")
    columns = data[:, 1::2]
    if columns.shape[1] != 1 + SINKS + SOURCES:
        raise ValueError("expected VDDA, five sinks and two copier sources")
    vdda = columns[:, 0]
    drops = np.column_stack([columns[:, 1:1 + SINKS], vdda[:, None] - columns[:, 1 + SINKS:]])
    worst = 0.0
    for drop in drops.T:
        final = window_mean(time, drop, end - 2 * period, end)
        if final < 0.05:
            raise ValueError("a bias output is off at the end of the run")
        now = window_mean(time, drop, check - period / 2, check + period / 2)
        worst = max(worst, 100 * abs(now / final - 1))
    return worst


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        period = float(np.loadtxt(os.path.join(folder, "startup_period.txt")))
        errors = {}
        for case in CASES:
            check, end = np.loadtxt(os.path.join(folder, f"startup_{case}_times.txt"))
            data = np.loadtxt(os.path.join(folder, f"startup_{case}.txt"), ndmin=2)
            if data.shape[0] < 50 or not np.all(np.isfinite(data)):
                raise ValueError(f"startup_{case}.txt is not in the expected form")
            errors[case] = case_error(data, check, end, period)
    except (OSError, ValueError) as error:
        print(f"startup.py: {error}", file=sys.stderr)
        return 1
    for case in CASES:
        print(f"{case}_error_pct = {errors[case]:.5f}")
    print(f"startup_error_pct = {max(errors.values()):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
