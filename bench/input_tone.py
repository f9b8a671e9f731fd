#!/usr/bin/env python3
#==============================================================================
# input_tone.py  Harmonics of the input stage's output currents
#==============================================================================
"""Reads input_tone.txt (time, current into the first integrator, time,
current into the second) and input_tone_timing.txt (clock period, tone
frequency, start of the record, tone periods in it, tone peak) from
$SIGNOFF_DIR. The record is sampled once a clock period and holds a whole
number of tone periods, so the tone and its harmonics fall on exact bins and
no window is used.
"""
import os
import sys

import numpy as np

HIGHEST = 5                  # harmonics 2 to 5 make the distortion figure
WEIGHTS = (1.0, 0.5)         # nominal gain to the first and second integrator
TOLERANCE = 1e-6             # allowed slip of the record against whole samples


def read_timing(path):
    timing = np.loadtxt(path)
    if timing.shape != (5,) or not np.all(np.isfinite(timing)):
        raise ValueError(f"{path}: expected period, tone frequency, record start, periods, peak")
    period, frequency, start, periods, peak = timing
    count = periods / (frequency * period)
    if periods < 1 or abs(periods - round(periods)) > TOLERANCE or abs(count - round(count)) > TOLERANCE * count:
        raise ValueError("the record is not a whole number of tone periods and clock periods")
    return period, start, int(round(periods)), int(round(count)), peak


def read_run(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 4 or data.shape[0] < 50 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected two pairs of time and current columns")
    return data[:, 0], data[:, 1], data[:, 3]


def spectrum(time, current, period, start, count):
    """Peak amplitude of every bin of the record."""
    instants = start + period * np.arange(count)
    if time[0] > instants[0] or time[-1] < instants[-1]:
        raise ValueError("the run does not cover the record")
    samples = np.interp(instants, time, current)
    amplitudes = 2 * np.abs(np.fft.rfft(samples)) / count
    amplitudes[0] /= 2
    return amplitudes


def harmonics(amplitudes, periods, nominal):
    """Fundamental in A, each harmonic and their total in dBc, and the largest other bin in dBc."""
    fundamental = amplitudes[periods]
    if fundamental < nominal / 2:
        raise ValueError(f"the tone's bin {periods} holds {fundamental:.3g} A against {nominal:.3g} A")
    bins = periods * np.arange(2, HIGHEST + 1)
    if bins[-1] >= len(amplitudes) - 1:
        raise ValueError("the record is too short for the fifth harmonic")
    levels = amplitudes[bins] / fundamental
    others = np.delete(amplitudes, np.concatenate([[0, periods], bins]))
    total = 10 * np.log10(np.sum(levels ** 2))
    return fundamental, 20 * np.log10(levels), total, 20 * np.log10(np.max(others) / fundamental)


def measure(folder):
    period, start, periods, count, peak = read_timing(os.path.join(folder, "input_tone_timing.txt"))
    time, first, second = read_run(os.path.join(folder, "input_tone.txt"))
    results = []
    for current, weight in zip((first, second), WEIGHTS):
        amplitudes = spectrum(time, current, period, start, count)
        results.append(harmonics(amplitudes, periods, weight * peak))
    return results


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        (amplitude1, levels1, total1, floor1), (amplitude2, _, total2, _) = measure(folder)
    except (OSError, ValueError) as error:
        print(f"input_tone.py: {error}", file=sys.stderr)
        return 1
    print(f"hd_dbc = {total1:.3f}")
    for order, level in enumerate(levels1, start=2):
        print(f"hd{order}_dbc = {level:.3f}")
    print(f"floor_dbc = {floor1:.3f}")
    print(f"amplitude_ua = {amplitude1 * 1e6:.5f}")
    print(f"hd_in2_dbc = {total2:.3f}")
    print(f"amplitude_in2_ua = {amplitude2 * 1e6:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
