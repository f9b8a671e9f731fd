#!/usr/bin/env python3
#==============================================================================
# convert.py  Whole circuit and model converting one input
#==============================================================================
"""The convert bench. bench/convert.sp runs the whole circuit through the
corner's header and netlist (bench/spice.py) at SIGNOFF_IIN (6 uA when
unset), from a long power-down with light. The same input is then
converted by the loop's model (bench/loop_model.py) from the same reset
state, its parameters characterised at this corner and input, and
agreement_pct is the model's decoded mean less the transistors', in % of
the 20 uA span.

The deck writes convert_out.txt (dout, ready, clk) and convert_params.txt
(iin, period, pd release, VDDD). dout is sampled half a period after each
rising clk edge, from the edge on which ready rises, for 256 outputs. The
decoded input is 25 uA x mean - 2.5 uA, and error_pct is its distance from
iin in % of the span. The deck itself prints ready_us, bias_error_pct and
power_mw, which are passed on.

convert_bit.txt (p2, which is phi2 after the phase gate, and the
comparator's latched bit, both VDDA levels) gives decide_max_ns: over the
kept outputs, the longest time from a fall of p2 to a change of the bit,
taken for every change of the bit, so a late flip of a slow decision counts
in full. Where the bit never changes (an input above the DAC's top level
holds it), the code is printed and decide_max_ns is not. The phase gate
delays p1 as much as p2, so p1 rises 1 ns after p2 falls, as phi1 does
after phi2.
"""
import os
import pathlib
import sys

import numpy as np

DECK = pathlib.Path("bench/convert.sp")
DECK_FIGURES = ("ready_us", "bias_error_pct", "power_mw")
SPAN = 20e-6
DAC_FULL = 25e-6
DAC_LOW = 2.5e-6
OUTPUTS = 256


def rising_edges(time, wave, threshold):
    above = wave > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def kept_outputs(time, dout, ready, clk, period, threshold):
    ready_edges = rising_edges(time, ready, threshold)
    if len(ready_edges) == 0:
        raise ValueError("ready never rose")
    clock_edges = rising_edges(time, clk, threshold)
    # the edge that raised ready is the last one before ready crossed
    first = np.searchsorted(clock_edges, ready_edges[0]) - 1
    if first < 0:
        raise ValueError("no clk edge before ready")
    edges = clock_edges[first:first + OUTPUTS]
    if len(edges) < OUTPUTS:
        raise ValueError(f"only {len(edges)} outputs after ready")
    levels = np.interp(edges + period / 2, time, dout)
    if np.any(np.abs(levels - threshold) < 0.25 * threshold):
        raise ValueError("dout is between levels at a sampling point")
    return levels > threshold


def falling_edges(time, wave, threshold):
    return rising_edges(time, -wave, -threshold)


def decision_times(time, phi2, bit, start):
    """Delays from the last fall of p2 to each change of the bit after start."""
    keep = time >= start
    time, phi2, bit = time[keep], phi2[keep], bit[keep]
    high = 0.5 * (phi2.max() + phi2.min())
    if phi2.max() - phi2.min() < 1.0:
        raise ValueError("p2 does not switch after ready")
    falls = falling_edges(time, phi2, high)
    changes = np.sort(np.concatenate([rising_edges(time, bit, high),
                                      falling_edges(time, bit, high)]))
    if len(falls) == 0:
        raise ValueError("p2 never fell after ready")
    if len(changes) == 0:
        return np.array([])
    last_fall = np.searchsorted(falls, changes) - 1
    valid = last_fall >= 0
    return changes[valid] - falls[last_fall[valid]]


def read_run(folder):
    """The input, the 256 kept outputs and the decision delays of a run."""
    params = np.loadtxt(os.path.join(folder, "convert_params.txt"))
    data = np.loadtxt(os.path.join(folder, "convert_out.txt"), ndmin=2)
    if params.shape != (4,) or data.shape[1] < 6 or data.shape[0] < 1000:
        raise ValueError("convert files are not in the expected form")
    iin, period, _, vddd = params
    bits = kept_outputs(data[:, 0], data[:, 1], data[:, 3], data[:, 5], period, vddd / 2)
    loop = np.loadtxt(os.path.join(folder, "convert_bit.txt"), ndmin=2)
    if loop.shape[1] < 4 or loop.shape[0] < 1000:
        raise ValueError("convert_bit.txt is not in the expected form")
    start = rising_edges(data[:, 0], data[:, 3], vddd / 2)[0]
    delays = decision_times(loop[:, 0], loop[:, 1], loop[:, 3], start)
    return iin, bits, delays


def decoded(bits):
    return DAC_FULL * np.mean(bits) - DAC_LOW


def report(iin, bits, delays):
    print(f"ones = {int(bits.sum())}")
    print(f"ones_fraction = {bits.mean():.5f}")
    print(f"decoded_ua = {decoded(bits) * 1e6:.4f}")
    print(f"error_pct = {100 * abs(decoded(bits) - iin) / SPAN:.4f}")
    print(f"bit_changes = {len(delays)}")
    if len(delays) == 0:
        # an overloaded loop holds its bit: the code above stands, but there
        # is no decision to time, so decide_max_ns is left unprinted and its
        # row is not measured
        print("convert.py: the bit never changed after ready, "
              "so decide_max_ns is not measured", file=sys.stderr)
    else:
        print(f"decide_max_ns = {delays.max() * 1e9:.4f}")


def measure(folder):
    """Prints the transistors' figures from the files of a convert run."""
    try:
        iin, bits, delays = read_run(folder)
    except (OSError, ValueError) as error:
        print(f"convert.py: {error}", file=sys.stderr)
        return 1
    report(iin, bits, delays)
    return 0


def agreement_pct(model, transistors):
    """Model less transistors, decoded means of their kept outputs, % of span."""
    if len(model) != OUTPUTS or len(transistors) != OUTPUTS:
        raise ValueError(f"an agreement needs {OUTPUTS} outputs of each")
    return 100 * (decoded(model) - decoded(transistors)) / SPAN


def main():
    import loop_model
    import spice

    iin = float(os.environ.get("SIGNOFF_IIN", "6e-6"))
    try:
        printed = spice.simulate(DECK, "convert", params={"iin": iin})
        folder = spice.run_folder()
        _, bits, delays = read_run(folder)
        for name in DECK_FIGURES:
            if name not in printed:
                raise ValueError(f"the deck printed no {name}")
            print(f"{name} = {printed[name]:.6g}")
        report(iin, bits, delays)

        # the model from the same reset state, characterised at this input
        model = loop_model.characterised_outputs(iin, folder / "model")
        agreement = agreement_pct(model, bits)
    except (OSError, ValueError, spice.SimulationError, loop_model.ModelError) as error:
        print(f"convert.py: {error}", file=sys.stderr)
        return 1
    print(f"model_ones = {int(model.sum())}")
    print(f"model_decoded_ua = {decoded(model) * 1e6:.4f}")
    print(f"agreement_pct = {agreement:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
