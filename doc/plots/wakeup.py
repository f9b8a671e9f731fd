#!/usr/bin/env python3
#==============================================================================
# wakeup.py  Bias settling and sequencer release after power-down
#==============================================================================
"""Draws the wake-up from two short benches, each against the time after
the fall of pd. bias_startup writes the five bias outputs into their
stand-in consumer diodes (bias_startup_out.txt) and the time of its release
(bias_startup_release.txt), at each corner in the folder; the final value
of each output is its mean over the last 0.5 us of the run, as in the deck.
wakeup writes pd, int_reset and ready of the sequencer in d_cosim
(wakeup_out.txt), whose release is the fall of pd through half its swing.

    python3 doc/plots/wakeup.py --bias build/plots/bias_startup
                                --wakeup build/plots/wakeup --corner tt
                                -o doc/wakeup.png
"""
import argparse
import sys

import numpy as np

import figure

BIAS_OUTPUTS = ("ib_in", "ib_i1", "ib_i2", "ib_dac", "ib_cmp")
FINAL_WINDOW = 0.5e-6
CHECK_TIME = 1.5e-6                 # the specification's point after release
LOGIC = ("pd", "int_reset", "ready")


def columns(path, waves):
    """Time and each wave of a wrdata file, which repeats time before every wave."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise figure.PlotError(f"{path}: {error}") from None
    if data.shape[1] != 2 * waves or data.shape[0] < 100 or not np.all(np.isfinite(data)):
        raise figure.PlotError(f"{path}: expected {waves} waves of time and value")
    time = data[:, 0]
    if np.any(np.diff(time) < 0) or np.any(data[:, 0::2] != time[:, None]):
        raise figure.PlotError(f"{path}: time columns disagree or run backwards")
    return time, data[:, 1::2]


def bias_run(path):
    """Time after release, each output's current and its final value."""
    time, currents = columns(path / "bias_startup_out.txt", len(BIAS_OUTPUTS))
    try:
        release = float(np.loadtxt(path / "bias_startup_release.txt"))
    except (OSError, ValueError, TypeError) as error:
        raise figure.PlotError(f"{path}: no release time ({error})") from None
    if not time[0] < release < time[-1] - FINAL_WINDOW:
        raise figure.PlotError(f"{path}: release at {release:.3g} s is outside the run")
    final = currents[time >= time[-1] - FINAL_WINDOW].mean(axis=0)
    if np.any(final <= 0):
        raise figure.PlotError(f"{path}: a bias output ends without current")
    return time - release, currents, final


def worst_error_pct(currents, final):
    """The largest distance of any output from its final value, % of it."""
    return 100 * np.max(np.abs(currents / final - 1), axis=1)


def crossing(time, wave, level, rising, after=-np.inf):
    """First time after after at which wave crosses level in one direction."""
    above = wave > level
    edges = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    edges = edges[time[edges + 1] > after]
    if len(edges) == 0:
        raise figure.PlotError("a logic wave never switches")
    index = edges[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def logic_run(path):
    """Time after the fall of pd, the logic waves in units of their swing,
    and the fall of int_reset and the rise of ready after the release."""
    time, waves = columns(path / "wakeup_out.txt", len(LOGIC))
    swing = waves[:, 0].max()
    if swing <= 0 or waves[:, 0].min() > 0.1 * swing:
        raise figure.PlotError(f"{path}: pd does not switch")
    release = crossing(time, waves[:, 0], swing / 2, rising=False)
    cleared = crossing(time, waves[:, 1], swing / 2, rising=False, after=release)
    ready = crossing(time, waves[:, 2], swing / 2, rising=True, after=release)
    return time - release, waves / swing, cleared - release, ready - release


def draw(bias, logic, logic_corner, command_bias, command_logic, output):
    plt = figure.pyplot()
    page, (currents_axis, error_axis, logic_axis) = plt.subplots(
        3, 1, sharex=True, figsize=(figure.WIDTH, 7.4),
        gridspec_kw={"height_ratios": (3, 2.2, 1.8)})
    stop = 3.0e-6
    peak = 0.0

    for index, (corner, (time, currents, final)) in enumerate(bias.items()):
        color = f"C{index}"
        keep = time <= stop
        us = time[keep] * 1e6
        currents_axis.plot(us, currents[keep, 1] * 1e6, color=color,
                           label=f"{corner}, ib_in, ib_i1, ib_i2")
        currents_axis.plot(us, currents[keep, 3] * 1e6, color=color, linestyle="--",
                           label=f"{corner}, ib_dac, ib_cmp")
        # the core's overshoot, not the release's spike through gate capacitance
        peak = max(peak, currents[keep & (time > 0.05e-6)].max() * 1e6)
        error = worst_error_pct(currents, final)
        at_check = np.interp(CHECK_TIME, time, error)
        error_axis.semilogy(us, np.maximum(error[keep], 1e-4), color=color,
                            label=f"{corner}: {at_check:.3f} % at 1.5 us")
    currents_axis.set_ylabel("Bias output (uA)")
    currents_axis.set_ylim(-0.5, max(13.5, 1.05 * peak))
    currents_axis.legend(loc="lower right", fontsize=7, ncol=3)
    currents_axis.set_title("Wake-up after the fall of pd: bias outputs (bias_startup) "
                            f"and sequencer (wakeup at {logic_corner})")

    error_axis.axhline(1, color="C3", linewidth=0.8)
    error_axis.axvline(CHECK_TIME * 1e6, color="C3", linewidth=0.8, linestyle=":")
    error_axis.text(0.04, 1.3, "1 % at 1.5 us", color="C3", fontsize=8)
    error_axis.set_ylim(1e-3, 200)
    error_axis.set_ylabel("Error from final (%)")
    error_axis.legend(loc="upper right", fontsize=7)

    time, waves, cleared, ready = logic
    keep = time <= stop
    for index, name in enumerate(LOGIC):
        offset = 1.5 * (len(LOGIC) - 1 - index)
        logic_axis.plot(time[keep] * 1e6, waves[keep, index] + offset, color="k")
    logic_axis.set_yticks([1.5 * (len(LOGIC) - 1 - index) + 0.5 for index in range(len(LOGIC))])
    logic_axis.set_yticklabels(LOGIC)
    logic_axis.grid(axis="y", visible=False)
    logic_axis.annotate(f"{cleared * 1e6:.3f} us", (cleared * 1e6, 1.5 + 0.5), xytext=(4, 2),
                        textcoords="offset points", fontsize=8)
    logic_axis.annotate(f"{ready * 1e6:.3f} us", (ready * 1e6, 0.5), xytext=(-52, 2),
                        textcoords="offset points", fontsize=8)
    logic_axis.set_ylim(-0.3, 4.3)
    logic_axis.set_xlim(-0.1, stop * 1e6)
    logic_axis.set_xlabel("Time after the fall of pd (us)")
    logic_axis.set_ylabel("Logic (VDDD)")

    page.tight_layout(rect=(0, 0.06, 1, 1))
    page.align_ylabels()
    footnote = ("Bias block on its schematic into stand-in consumer diodes; the error is the "
                "worst of its five outputs. Sequencer RTL in d_cosim. Plot: doc/plots/wakeup.py."
                f"\nRuns: {command_bias}\n{command_logic}")
    figure.save(plt, page, output, footnote)


def main():
    parser = argparse.ArgumentParser(description="Bias settling and sequencer release")
    parser.add_argument("--bias", required=True, help="folder of the bias_startup runs")
    parser.add_argument("--wakeup", required=True, help="folder of the wakeup run")
    parser.add_argument("--corner", default="tt", help="corner of the wakeup run")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args()
    try:
        bias = {}
        for corner in figure.corners(arguments.bias, "bias_startup"):
            path, _ = figure.deck_run(arguments.bias, "bias_startup", corner, ["iref_ua"])
            bias[corner] = bias_run(path)
        path, _ = figure.deck_run(arguments.wakeup, "wakeup", arguments.corner,
                                  ["ready_us", "reset_edges"])
        logic = logic_run(path)
        command_bias = (f"signoff sim signoff/modulator.toml bias_startup --corner "
                        f"{','.join(bias)} --out {arguments.bias}")
        command_logic = (f"signoff sim signoff/modulator.toml wakeup --corner "
                         f"{arguments.corner} --out {arguments.wakeup}")
        draw(bias, logic, arguments.corner, command_bias, command_logic, arguments.output)
    except (figure.PlotError, OSError, ValueError) as error:
        print(f"wakeup.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
