#!/usr/bin/env python3
#==============================================================================
# int1_step.py  Settling and leak of the first integrator
#==============================================================================
"""Reads the runs that bench/int1_step_runs.py writes into $SIGNOFF_DIR,
each holding the current of the first integrator's output copy. The copy
mirrors copier b's memory gate with its drain at x2, which the second
integrator holds steady in reset, so it reads copier b's own current scaled
by c1. Copier a samples in phi1 and copier b in phi2.

settle_pct: the DAC's bit, from a comparator latch at the loop's timing,
steps copier a by 25 uA from a held state near +15 uA ("up") and one near
-15 uA ("down"), in cycle kstep. The copy is read at the end of that cycle's
phi2. With that phi2 stretched, copier b settles and the copy carries copier
a's error alone; the normal run adds copier b's own error, and the run with
both phases of the cycle stretched is the settled reference. All three share
the history before the cycle. The worse copier of the two states is
reported, in % of the step.

leak_pct: the state is the copy's fall below its reset value, sampled at the
end of each phi1 while copier b holds. Under a DAC pattern that cancels the
input, the state drifts by delta - leak * state a cycle. The run near zero
gives delta, and the runs near +15 uA and -15 uA give the leak of each sign;
the worse is reported.
"""
import os
import sys

import numpy as np

SETTLE_MARGIN = 1e-9      # sample this long before a phase ends
RELEASE_CYCLE = 3         # first sample after reset, released at the fall of phi1 in cycle 2
FIRST_HELD = 26           # the input stage's output filter has settled from the first-cycle level
LEAST_CYCLES = 40         # cycles the leak fit must span
STATES = ("up", "down")
STEP_RUNS = ("normal", "long2", "long")
RUNS = tuple(f"{state}_{run}" for state in STATES for run in STEP_RUNS) + ("plus", "zero", "minus")


def read_run(path):
    """Time and the copy's current."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 or data.shape[0] < 100 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected time and the copy's current")
    return data[:, 0], data[:, 1]


def phase_ends(timing, stretch1, stretch2, cycles, phase):
    """End of phi1 (phase 1) or phi2 (phase 2) of each cycle, less the margin."""
    period, length, gap, first = timing
    starts = first + np.arange(cycles) * (period + stretch1 + stretch2)
    end = length + stretch1 if phase == 1 else 2 * length + stretch1 + gap + stretch2
    return starts + end - SETTLE_MARGIN


def sample(run, timing, stretch1, stretch2, cycles, phase):
    time, copy = run
    ends = phase_ends(timing, stretch1, stretch2, cycles, phase)
    if ends[-1] > time[-1]:
        raise ValueError(f"run ends at {time[-1]:.4g} s, before cycle {cycles - 1} does")
    return np.interp(ends, time, copy)


def step_copies(run, timing, kstep, stretch1, stretch2):
    """The copy at the end of phi2 of the cycle before the step and of the
    step's cycle, which alone is stretched."""
    period, length, gap, first = timing
    before = first + (kstep - 1) * period + 2 * length + gap - SETTLE_MARGIN
    after = before + period + stretch1 + stretch2
    time, copy = run
    if after > time[-1]:
        raise ValueError(f"run ends at {time[-1]:.4g} s, before the step's cycle does")
    return np.interp([before, after], time, copy)


def settling(normal, long2, long_run, timing, kstep, stretch):
    """Error of copier a and of copier b in % of the step."""
    _, copy_normal = step_copies(normal, timing, kstep, 0.0, 0.0)
    _, copy_long2 = step_copies(long2, timing, kstep, 0.0, stretch)
    before, copy_long = step_copies(long_run, timing, kstep, stretch, stretch)
    step = copy_long - before
    if abs(step) < 1e-6:
        raise ValueError("the step moved the copy by less than 1 uA")
    error_a = copy_long2 - copy_long
    error_b = copy_normal - copy_long2
    return 100 * abs(error_a / step), 100 * abs(error_b / step)


def held_states(run, timing, cycles):
    """The copy's fall below its reset value while copier b holds each sample."""
    held = sample(run, timing, 0.0, 0.0, cycles, 1)
    reset = held[RELEASE_CYCLE - 1]
    return reset - held[RELEASE_CYCLE + 1:], np.arange(RELEASE_CYCLE, cycles - 1)


def drift(states, numbers):
    """Drift a cycle and mean state, from cycles of the same pattern phase."""
    keep = numbers >= FIRST_HELD
    states, numbers = states[keep], numbers[keep]
    if numbers[-1] - numbers[0] + 1 < LEAST_CYCLES:
        raise ValueError(f"the leak fit spans {numbers[-1] - numbers[0] + 1} cycles, "
                         f"fewer than {LEAST_CYCLES}")
    slopes = [np.polyfit(numbers[parity::2], states[parity::2], 1)[0] for parity in (0, 1)]
    return float(np.mean(slopes)), float(np.mean(states))


def leak(plus, zero, minus, timing, cycles):
    """Leak in % a cycle of the positive and the negative state."""
    base_slope, base_state = drift(*held_states(zero, timing, cycles))
    result = []
    for run in (plus, minus):
        slope, state = drift(*held_states(run, timing, cycles))
        if abs(state - base_state) < 0.5e-6:
            raise ValueError("a held state lies within 0.5 uA of the run near zero in the copy")
        result.append(-100 * (slope - base_slope) / (state - base_state))
    return result[0], result[1]


def measure(folder):
    """Settling of copiers a and b for each state, and the leak of each sign."""
    values = np.loadtxt(os.path.join(folder, "int1_step_timing.txt"))
    stretch = float(np.loadtxt(os.path.join(folder, "int1_step_stretch.txt")))
    if values.shape != (5,):
        raise ValueError("timing file needs period, phase, gap, first edge and step cycle")
    timing, kstep = tuple(values[:4]), int(round(values[4]))
    if kstep <= RELEASE_CYCLE:
        raise ValueError(f"the step's cycle {kstep} is not after the release")
    runs = {name: read_run(os.path.join(folder, f"int1_step_{name}.txt")) for name in RUNS}
    period, _, _, first = timing
    settle = {}
    for state in STATES:
        settle[state] = settling(*(runs[f"{state}_{run}"] for run in STEP_RUNS),
                                 timing, kstep, stretch)
    cycles = int((runs["zero"][0][-1] - first) // period)
    leak_plus, leak_minus = leak(runs["plus"], runs["zero"], runs["minus"], timing, cycles)
    return settle, leak_plus, leak_minus


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        settle, leak_plus, leak_minus = measure(folder)
    except (OSError, ValueError) as error:
        print(f"int1_step.py: {error}", file=sys.stderr)
        return 1
    for state in STATES:
        print(f"settle_{state}_a_pct = {settle[state][0]:.5f}")
        print(f"settle_{state}_b_pct = {settle[state][1]:.5f}")
    print(f"settle_pct = {max(max(errors) for errors in settle.values()):.5f}")
    print(f"leak_plus_pct = {leak_plus:.5f}")
    print(f"leak_minus_pct = {leak_minus:.5f}")
    # a negative leak is a gain above one, just as far from an ideal integrator
    print(f"leak_pct = {max(abs(leak_plus), abs(leak_minus)):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
