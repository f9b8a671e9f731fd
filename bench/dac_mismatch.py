#!/usr/bin/env python3
#==============================================================================
# dac_mismatch.py  Statistics of the DAC's levels over mismatch samples
#==============================================================================
"""Usage: dac_mismatch.py RUNS --samples N [--table FILE] [--iin A]

RUNS is the output folder of `signoff sim ... dac_levels --samples N`. Each
sample's figures are read from spec/dac_levels/CORNER_sample_K/command.log,
written to the table (one row a sample, in uA) and summed up: the mean,
sigma, 3 sigma and range of each level, of each DAC's span (high less low),
of the reference and of the input current, with sigma and 3 sigma in % of
the mean's magnitude.

The loop holds the mean of the first DAC's output equal to the input
stage's draw I, so the ones fraction is (I - L) / (H - L) for the levels H
and L, and the decoded input is 25 uA x fraction - 2.5 uA. The shift of the
reading at --iin is that decoded input less the decoded input at the mean
levels, in % of the 20 uA span, first with I held at --iin (the DAC alone)
and then with each sample's own draw (DAC and input stage).
"""
import argparse
import csv
import pathlib
import re
import sys

import numpy as np

SPAN = 20e-6
DAC_FULL = 25e-6
DAC_LOW = 2.5e-6
FIGURES = ("dac1_high_ua", "dac1_low_ua", "dac2_high_ua", "dac2_low_ua",
           "reference_ua", "input1_ua")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"_sample_(\d+)$")


def read_sample(path):
    """The figures of one sample's command log, in uA."""
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match[1] in FIGURES:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise ValueError(f"{path}: {match[1]} reads '{match[2]}'")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    if not all(np.isfinite(value) for value in found.values()):
        raise ValueError(f"{path}: a figure is not finite")
    return found


def collect(runs, samples):
    """Sample number and figures of every sample, in the order of the seeds."""
    found = {}
    for log in pathlib.Path(runs).glob("spec/dac_levels/*/command.log"):
        match = SAMPLE.search(log.parent.name)
        if match:
            found[int(match[1])] = read_sample(log)
    expected = set(range(1, samples + 1))
    if set(found) != expected:
        missing = sorted(expected - set(found))
        extra = sorted(set(found) - expected)
        raise ValueError(f"{runs}: samples missing {missing}, unexpected {extra}")
    return [(number, found[number]) for number in sorted(found)]


def write_table(rows, path):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(("sample",) + FIGURES)
        for number, figures in rows:
            writer.writerow([number] + [f"{figures[name]:.6f}" for name in FIGURES])


def decoded(iin, high, low):
    """Decoded input for the loop's balance on the first DAC's levels, in A."""
    return DAC_FULL * (iin - low) / (high - low) - DAC_LOW


def statistics(rows, iin):
    """Mean, sigma, minimum and maximum of each quantity, in its own unit."""
    if len(rows) < 3:
        raise ValueError("at least three samples are needed for a sigma")
    table = {name: np.array([figures[name] for _, figures in rows]) for name in FIGURES}
    quantities = {
        "dac1_high_ua": table["dac1_high_ua"], "dac1_low_ua": table["dac1_low_ua"],
        "dac1_span_ua": table["dac1_high_ua"] - table["dac1_low_ua"],
        "dac2_high_ua": table["dac2_high_ua"], "dac2_low_ua": table["dac2_low_ua"],
        "dac2_span_ua": table["dac2_high_ua"] - table["dac2_low_ua"],
        "reference_ua": table["reference_ua"], "input1_ua": table["input1_ua"],
    }
    if np.any(quantities["dac1_span_ua"] <= 0) or np.any(quantities["dac2_span_ua"] <= 0):
        raise ValueError("a sample's high level is not above its low level")

    # shift of the reading at iin, % of span
    high, low = table["dac1_high_ua"] * 1e-6, table["dac1_low_ua"] * 1e-6
    centre = decoded(iin, high.mean(), low.mean())
    quantities["shift_dac_pct"] = 100 * (decoded(iin, high, low) - centre) / SPAN
    draw = table["input1_ua"] * 1e-6
    quantities["shift_all_pct"] = 100 * (decoded(draw, high, low)
                                         - decoded(draw.mean(), high.mean(), low.mean())) / SPAN

    result = {}
    for name, values in quantities.items():
        result[name] = {"mean": float(values.mean()), "sigma": float(values.std(ddof=1)),
                        "min": float(values.min()), "max": float(values.max())}
    return result


def report(result, iin):
    lines = [f"{'quantity':<16}{'mean':>11}{'sigma':>10}{'min':>11}{'max':>11}"
             f"{'sigma %':>10}{'3 sigma %':>11}"]
    for name, entry in result.items():
        if name.startswith("shift"):
            continue
        relative = 100 * entry["sigma"] / abs(entry["mean"])
        lines.append(f"{name:<16}{entry['mean']:>11.4f}{entry['sigma']:>10.4f}"
                     f"{entry['min']:>11.4f}{entry['max']:>11.4f}{relative:>10.3f}"
                     f"{3 * relative:>11.3f}")
    span = result["dac1_span_ua"]
    span_3sigma = 3 * span["sigma"] / span["mean"]
    lines.append(f"reading at {iin * 1e6:g} uA, % of the 20 uA span:")
    lines.append(f"  span alone, 3 sigma x iin / span: {100 * span_3sigma * iin / SPAN:.3f}")
    for name, words in (("shift_dac_pct", "both levels"), ("shift_all_pct", "levels and input draw")):
        entry = result[name]
        lines.append(f"  {words}, sigma {entry['sigma']:.3f}, 3 sigma {3 * entry['sigma']:.3f},"
                     f" range {entry['min']:.3f} to {entry['max']:.3f}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", help="output folder of the sampled dac_levels runs")
    parser.add_argument("--samples", type=int, required=True, help="samples expected")
    parser.add_argument("--table", help="CSV table of the samples to write")
    parser.add_argument("--iin", type=float, default=6e-6, help="input of the reading, A")
    arguments = parser.parse_args()
    try:
        rows = collect(arguments.runs, arguments.samples)
        if arguments.table:
            write_table(rows, arguments.table)
        result = statistics(rows, arguments.iin)
    except (OSError, ValueError) as error:
        print(f"dac_mismatch.py: {error}", file=sys.stderr)
        return 1
    print(report(result, arguments.iin))
    return 0


if __name__ == "__main__":
    sys.exit(main())
