#!/usr/bin/env python3
#==============================================================================
# offset.py  Reading at zero input from the INT1 drift
#==============================================================================
"""Reads offset_run.txt and offset_timing.txt from $SIGNOFF_DIR.

With the photodiode dark and the DAC code at one in ten, every current taken
from the reference cancels over a pattern, so the first integrator's drift
per cycle is the reading at zero input. The drift is scaled by the copy's own
response to the DAC's 25 uA step, which refers it to the input exactly as the
loop would, and is printed in % of the 20 uA span.
"""
import os
import sys

import numpy as np

SPAN = 20e-6
DAC_STEP = 25e-6
FIRST = 14                # the first ten cycles after reset still settle
PATTERNS = 1              # one whole pattern of ten cycles
SETTLE_MARGIN = 1e-9


def samples(time, copy, bit, timing, threshold):
    period, phase, _, first = timing
    cycles = np.arange(FIRST, FIRST + 10 * PATTERNS + 1)
    ends = first + cycles * period + phase - SETTLE_MARGIN
    if ends[-1] > time[-1]:
        raise ValueError("run ends before the last sampled cycle")
    middles = first + cycles * period + phase / 2
    return np.interp(ends, time, copy), (np.interp(middles, time, bit) > threshold)


def offset_pct(copies, bits):
    steps = np.diff(copies)
    ones = bits[:-1]
    if ones.sum() != PATTERNS or (~ones).sum() != 9 * PATTERNS:
        raise ValueError(f"expected {PATTERNS} DAC ones in {10 * PATTERNS} cycles")
    gain = (steps[ones].mean() - steps[~ones].mean()) / DAC_STEP
    if gain <= 0:
        raise ValueError("the copy does not follow the DAC step")
    # excess current into the integrator is read as less light
    drift = (copies[-1] - copies[0]) / (len(copies) - 1)
    return -100 * drift / gain / SPAN


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    try:
        timing = np.loadtxt(os.path.join(folder, "offset_timing.txt"))
        data = np.loadtxt(os.path.join(folder, "offset_run.txt"), ndmin=2)
        if timing.shape != (4,) or data.shape[1] < 4 or data.shape[0] < 100:
            raise ValueError("offset files are not in the expected form")
        copies, bits = samples(data[:, 0], data[:, 1], data[:, 3], timing, vdd / 2)
        result = offset_pct(copies, bits)
    except (OSError, ValueError) as error:
        print(f"offset.py: {error}", file=sys.stderr)
        return 1
    print(f"offset_pct = {result:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
