#!/usr/bin/env python3
#==============================================================================
# int1_step.py  First integrator's step on both views
#==============================================================================
"""Draws the current of the first integrator's output copy around the
25 uA step, from two int1_step run folders: one made with --schematic and
one with the drawn block extracted. Each named run is the bench's file
int1_step_RUN.txt (time and the copy's current i(vout1)), and the window
is given in cycles of the bench's timing file int1_step_timing.txt
(period, phase, gap, first edge and the step's cycle). By default it runs
from the cycle before the step to the end of the step's cycle, where the
normal runs end.

    python3 doc/plots/int1_step.py build/plots/int1_step_schematic
            build/plots/int1_step_extracted --corner tt --runs up_normal down_normal
            -o doc/int1_step.png
"""
import argparse
import sys

import numpy as np

import figure

VIEWS = ("schematic", "extracted")
STYLES = ("-", "--", ":", "-.")


def read_timing(path):
    try:
        timing = np.loadtxt(path / "int1_step_timing.txt")
    except (OSError, ValueError) as error:
        raise figure.PlotError(f"{path}: no timing file ({error})") from None
    if timing.shape != (5,) or not np.all(np.isfinite(timing)) or timing[0] <= 0:
        raise figure.PlotError(f"{path}: the timing file needs period, phase, gap, first edge "
                               "and the step's cycle")
    return timing


def read_copy(path, run):
    """Time and the copy's current of one run."""
    name = path / f"int1_step_{run}.txt"
    try:
        data = np.loadtxt(name, ndmin=2)
    except (OSError, ValueError) as error:
        raise figure.PlotError(f"{name}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 100 or not np.all(np.isfinite(data)):
        raise figure.PlotError(f"{name}: expected time and the copy's current")
    if np.any(np.diff(data[:, 0]) < 0):
        raise figure.PlotError(f"{name}: time runs backwards")
    return data[:, 0], data[:, 1]


def window(time, current, timing, cycles):
    """The part of a run inside the window, time in ns from its start."""
    period, _, _, first, _ = timing
    start, stop = (first + cycle * period for cycle in cycles)
    if time[0] > start or time[-1] < stop:
        raise figure.PlotError(f"the run covers {time[0]:.3g} to {time[-1]:.3g} s, "
                               f"not the window {start:.3g} to {stop:.3g} s")
    keep = (time >= start) & (time <= stop)
    return (time[keep] - start) * 1e9, current[keep]


def default_window(folder, corner):
    """From the cycle before the step to just inside the end of the step's
    cycle, where the normal runs end."""
    path, _ = figure.deck_run(folder, "int1_step", corner, [])
    step = read_timing(path)[4]
    return step - 1.0, step + 0.98


def read_views(folders, corner, runs, cycles):
    """Each view's timing and windowed runs, the same timing in both."""
    views = {}
    for view, folder in zip(VIEWS, folders):
        path, _ = figure.deck_run(folder, "int1_step", corner, [])
        timing = read_timing(path)
        views[view] = (timing, {run: window(*read_copy(path, run), timing, cycles)
                                for run in runs})
    if not np.allclose(views[VIEWS[0]][0], views[VIEWS[1]][0], rtol=1e-6, atol=0):
        raise figure.PlotError("the two views were run with different timing")
    return views


def draw(views, corner, cycles, commands, output):
    plt = figure.pyplot()
    page, axis = plt.subplots(figsize=(figure.WIDTH, 4.6))
    timing = views[VIEWS[0]][0]
    period, phase, gap, _, _ = timing

    # phi2 of each cycle, when copier b samples and the copy follows it
    for cycle in range(int(np.floor(cycles[0])), int(np.ceil(cycles[1]))):
        begin = (cycle - cycles[0]) * period + phase + gap
        axis.axvspan(begin * 1e9, (begin + phase) * 1e9, color="0.92", linewidth=0)

    for color, view in enumerate(VIEWS):
        for style, (run, (time, current)) in zip(STYLES, views[view][1].items()):
            axis.plot(time, current * 1e6, color=f"C{color}", linestyle=style,
                      label=f"{view}, run {run}")
    axis.set_xlim(0, (cycles[1] - cycles[0]) * period * 1e9)
    axis.set_xlabel(f"Time from the start of cycle {cycles[0]:g} (ns); phi2 shaded")
    axis.set_ylabel("Output copy current i(vout1) (uA)")
    axis.set_title(f"First integrator, 25 uA DAC step at {corner}: schematic and extracted layout")
    axis.legend(loc="best", fontsize=8)
    page.tight_layout(rect=(0, 0.07, 1, 1))
    footnote = (f"Runs: {commands[0]}\n{commands[1]}\n"
                "Other blocks on their schematics. Plot: doc/plots/int1_step.py.")
    figure.save(plt, page, output, footnote)


def main():
    parser = argparse.ArgumentParser(description="First integrator's step on both views")
    parser.add_argument("schematic", help="folder of the int1_step run made with --schematic")
    parser.add_argument("extracted", help="folder of the int1_step run on the drawn block")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--runs", nargs="+", default=["up_normal", "down_normal"],
                        help="run names, the RUN of int1_step_RUN.txt")
    parser.add_argument("--window", nargs=2, type=float,
                        metavar=("FIRST", "LAST"), help="window in cycles of the timing file")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args()
    folders = (arguments.schematic, arguments.extracted)
    commands = [f"signoff sim signoff/modulator.toml int1_step --corner {arguments.corner}"
                f"{' --schematic' if view == 'schematic' else ''} --out {folder}"
                for view, folder in zip(VIEWS, folders)]
    try:
        cycles = arguments.window or default_window(folders[0], arguments.corner)
        if not cycles[0] < cycles[1]:
            raise figure.PlotError("the window must end after it starts")
        views = read_views(folders, arguments.corner, arguments.runs, cycles)
        draw(views, arguments.corner, cycles, commands, arguments.output)
    except (figure.PlotError, OSError, ValueError) as error:
        print(f"int1_step.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
