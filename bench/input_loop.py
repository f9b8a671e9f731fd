#!/usr/bin/env python3
#==============================================================================
# input_loop.py  Input stage step response from paired runs
#==============================================================================
"""Reads input_loop_timing.txt and the four runs LEVEL_base and LEVEL_step
(LEVEL low and high) from $SIGNOFF_DIR. Each run file holds time and value
columns for i(vam1), i(vam2), i(vpin) and the two degeneration voltages of
the mirror's input side, which carries the regulation loop's output ahead
of the outputs' low-pass. A step run differs from its base only by a 1 uA
photodiode step as phi1 of cycle STEP_CYCLE begins, so the difference is the
step response of the input stage, free of what the phases do to both runs.
"""
import os
import sys

import numpy as np

STEP_CYCLE = 4
LAST_CYCLE = 5
COLUMNS = 10
POINTS = 8000


def read_run(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != COLUMNS or data.shape[0] < 100:
        raise ValueError(f"{path}: expected {COLUMNS} columns of a transient")
    time = data[:, 0]
    return {
        "time": time,
        "out1": data[:, 1],
        "out2": data[:, 3],
        "pin": data[:, 5],
        "mirror": data[:, 7] + data[:, 9],
    }


def windows(timing):
    period, phase, _, first = timing
    start = first + STEP_CYCLE * period
    settled = (first + LAST_CYCLE * period + phase / 2,
               first + LAST_CYCLE * period + phase - 1e-9)
    return start, settled


def difference(base, step, name, grid):
    return (np.interp(grid, step["time"], step[name])
            - np.interp(grid, base["time"], base[name]))


def overshoot(base, step, name, start, settled):
    """Overshoot in % of the step, from the step to the end of the record,
    against the mean of the difference over the settled window."""
    end = min(base["time"][-1], step["time"][-1])
    if end < settled[1]:
        raise ValueError("runs end before the settled window")
    before = np.linspace(start - 5e-9, start - 0.5e-9, 50)
    initial = np.mean(difference(base, step, name, before))
    final = np.mean(difference(base, step, name, np.linspace(*settled, 200)))
    size = final - initial
    grid = np.linspace(start, end, POINTS)
    response = difference(base, step, name, grid)
    scale = np.max(np.abs(response - initial))
    if scale == 0 or abs(size) < 0.5 * scale:
        raise ValueError(f"{name}: no step in the difference of the runs")
    beyond = np.max((response - final) * np.sign(size))
    return 100 * max(beyond, 0.0) / abs(size)


def cycle_mean(run, name, timing):
    period, _, _, first = timing
    grid = np.linspace(first + LAST_CYCLE * period, first + (LAST_CYCLE + 1) * period, 2000)
    return np.mean(np.interp(grid, run["time"], run[name]))


def figures(runs, timing):
    start, settled = windows(timing)
    result = {}
    for level in ("low", "high"):
        base, step = runs[f"{level}_base"], runs[f"{level}_step"]
        result[f"overshoot_{level}_pct"] = overshoot(base, step, "mirror", start, settled)
        result[f"pin_overshoot_{level}_pct"] = overshoot(base, step, "pin", start, settled)
    result["overshoot_pct"] = max(result["overshoot_low_pct"], result["overshoot_high_pct"])

    dark, bright = runs["low_base"], runs["high_base"]
    light = cycle_mean(bright, "pin", timing) - cycle_mean(dark, "pin", timing)
    result["gain1"] = (cycle_mean(bright, "out1", timing) - cycle_mean(dark, "out1", timing)) / light
    result["gain2"] = (cycle_mean(bright, "out2", timing) - cycle_mean(dark, "out2", timing)) / light
    result["offset1_na"] = 1e9 * (cycle_mean(dark, "out1", timing) - cycle_mean(dark, "pin", timing))
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        timing = np.loadtxt(os.path.join(folder, "input_loop_timing.txt"))
        if timing.shape != (4,):
            raise ValueError("timing file needs period, phase, gap and first edge")
        runs = {}
        for level in ("low", "high"):
            for kind in ("base", "step"):
                name = f"{level}_{kind}"
                runs[name] = read_run(os.path.join(folder, f"input_loop_{name}.txt"))
        result = figures(runs, timing)
    except (OSError, ValueError) as error:
        print(f"input_loop.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
