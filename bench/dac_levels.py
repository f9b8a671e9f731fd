#!/usr/bin/env python3
#==============================================================================
# dac_levels.py  DAC levels and reference current in the loop
#==============================================================================
"""The dac_levels bench. bench/dac_levels.sp runs the loop's blocks
converting the input through the corner's header and netlist
(bench/spice.py). Each current is averaged over the last 2.7 ns of every
phi1 from cycle 3 on, and the DAC's outputs are split by the bit of that
cycle into its high and low levels. The reference current is the DAC's
input from the bias, and the input current the input stage's draw from the
first summing node. Every figure is printed in uA. SIGNOFF_IIN sets the
input (6 uA when unset) and SIGNOFF_CYCLES the length of the run. A draw
that stops under Sparse is run again with KLU, and klu_reruns says so.
"""
import os
import sys

import numpy as np

import spice
from characterise import window_mean

FIRST = 3                           # first sampled cycle after reset
LEAST_CYCLES = 2                    # cycles of each bit that a level needs
COLUMNS = ("in1", "dac1", "dac2", "ref", "bit")
SOLVER_LINE = ".option noopiter"


def cycle_currents(data, timing, vdd):
    """Per cycle from FIRST on: each current at the end of phi1, and the bit."""
    period, phase, _, first = timing
    time = data[:, 0]
    waves = {name: data[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}
    cycles = int((time[-1] - first - phase) // period) + 1
    if cycles <= FIRST:
        raise ValueError(f"the run holds {cycles} cycles, none after reset")
    table = {name: [] for name in COLUMNS}
    for n in range(FIRST, cycles):
        end1 = first + n * period + phase
        for name in COLUMNS[:-1]:
            table[name].append(window_mean(time, waves[name], end1 - 3e-9, end1 - 0.3e-9))
        table["bit"].append(np.interp(first + n * period + phase / 2, time, waves["bit"]) > vdd / 2)
    return {name: np.array(values) for name, values in table.items()}


def levels(table):
    """The DAC's four levels, the reference and the input current, in A."""
    ones = table["bit"].astype(bool)
    if ones.sum() < LEAST_CYCLES or (~ones).sum() < LEAST_CYCLES:
        raise ValueError(f"{ones.sum()} ones and {(~ones).sum()} zeros, too few for both levels")
    return {
        "dac1_high": table["dac1"][ones].mean(), "dac1_low": table["dac1"][~ones].mean(),
        "dac2_high": table["dac2"][ones].mean(), "dac2_low": table["dac2"][~ones].mean(),
        "reference": table["ref"].mean(), "input1": -table["in1"].mean(),
        "ones": float(ones.sum()), "zeros": float((~ones).sum()),
    }


def read_run(folder):
    timing = np.loadtxt(folder / "dac_levels_timing.txt")
    data = np.loadtxt(folder / "dac_levels.txt", ndmin=2)
    if timing.shape != (4,) or data.ndim != 2 or data.shape[1] != 2 * len(COLUMNS) \
            or data.shape[0] < 100:
        raise ValueError("the dac_levels deck's output is not in the expected form")
    return data, timing


def run_deck(params, folder):
    """Runs the deck with Sparse, and once more with KLU where Sparse stops.
    Both run the same mismatch draw, so either gives the sample's levels.
    Returns the number of reruns."""
    text = (spice.ROOT / "bench" / "dac_levels.sp").read_text()
    if SOLVER_LINE not in text:
        raise ValueError(f"the deck has no '{SOLVER_LINE}' line")
    try:
        spice.simulate(text, "dac_levels", params, folder)
        return 0
    except spice.SimulationError as error:
        print(f"dac_levels.py: {error}; rerun with KLU", file=sys.stderr)
    spice.simulate(text.replace(SOLVER_LINE, ".option klu noopiter"), "dac_levels_klu",
                   params, folder)
    return 1


def main():
    try:
        folder = spice.run_folder()
        params = {"iin": float(os.environ.get("SIGNOFF_IIN", "6e-6"))}
        if os.environ.get("SIGNOFF_CYCLES"):
            params["cycles"] = round(float(os.environ["SIGNOFF_CYCLES"]))
        reruns = run_deck(params, folder)
        data, timing = read_run(folder)
        result = levels(cycle_currents(data, timing, spice.corner_parameter("vdd")))
    except (spice.SimulationError, OSError, ValueError) as error:
        print(f"dac_levels.py: {error}", file=sys.stderr)
        return 1
    for name in ("dac1_high", "dac1_low", "dac2_high", "dac2_low", "reference", "input1"):
        print(f"{name}_ua = {result[name] * 1e6:.6f}")
    print(f"ones = {result['ones']:.0f}")
    print(f"zeros = {result['zeros']:.0f}")
    print(f"klu_reruns = {reruns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
