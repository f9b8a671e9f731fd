#!/usr/bin/env python3
#==============================================================================
# characterise.py  Model parameters from short block simulations
#==============================================================================
"""Runs three decks through the corner's header and netlist (bench/spice.py)
and writes the parameter file of the loop's real-number model
(model/modulator.sv), one "name value" a line, in A, s and fractions.

characterise_loop.sp runs the loop's blocks converting the input for 40
cycles with ammeters at every feed of a summing node. The DAC's levels and
the input stage's currents are read at the end of each phi1. Each
integrator's state is read through its output copy, and its steps are
fitted cycle by cycle to the measured input current, a constant and the
state (leak). The copy of the first integrator sits on the second
integrator's summing node, whose voltage follows that integrator's input,
so the change of that input is a fourth regressor of the first fit. The
offset is then taken over the longest stretch between two cycles with the
same five-bit context, where the copy reads alike at both ends.

characterise_noise.sp freezes each phase and reads the sampling gate with
.noise, an estimate because ngspice has no periodic noise analysis. Each
device's spectrum is weighted by what survives sampling: the integrator's
own devices and the reference reach the state as the difference of two
samples half a period apart, weight 2 sin^2(pi f T / 2), and the input
stage, the DAC and everything else enter in phi1 alone, weight 1. The
photodiode's own noise is left out. The in-band part of each spectrum is
scaled by the oversampling ratio, so that white draws per sample carry it
into the band in full. The reference's noise reaches the summing nodes
through the DAC as well. That share is read from the DAC's high level
through a noiseless 1 ohm resistor and kept as a relative error of the
DAC's levels (its density in the band and its corner), because it lies in
and near the band, where consecutive outputs share it.

characterise_comparator.sp, the search of bench/comparator_offset.sp cut
to eight trials, gives the comparator's threshold after a 0 and after a 1.
"""
import argparse
import math
import os
import pathlib
import re
import sys

import numpy as np

import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent

PERIOD = 48.83e-9
PHASE = 23.4e-9
OSR = 64
BAND = 1 / (2 * OSR * PERIOD)       # 160 kHz
FIRST = 3                           # first sampled cycle of the loop deck
SKIP = 2                            # sampled cycles left out of the fits
CONTEXT = (3, 2)                    # bits before and from a cycle that must match
LEAST_STRETCH = 12                  # cycles the offset's stretch must span
SETTLE_TIME = PHASE - 1e-9          # phase less the non-overlap and switch delay
COLUMNS = ("in1", "in2", "dac1", "dac2", "out1", "out2", "bit")
GROUPS = ("sampling", "holding", "sources", "bias", "dac", "input", "other")

#------------------------------------------------------------------------------
# Loop deck
#------------------------------------------------------------------------------


def window_mean(time, wave, start, stop, points=200):
    return float(np.interp(np.linspace(start, stop, points), time, wave).mean())


def cycle_table(data, timing, vdd):
    """Per cycle: currents at the end of phi1, the second copy over phi2, the bit."""
    period, phase, gap, first = timing
    time = data[:, 0]
    waves = {name: data[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}
    cycles = int((time[-1] - first) // period)
    if cycles < FIRST + 20:
        raise ValueError(f"the loop run holds {cycles} cycles, too few to fit")
    table = {name: np.zeros(cycles) for name in COLUMNS}
    for n in range(cycles):
        end1 = first + n * period + phase
        for name in COLUMNS[:5]:
            table[name][n] = window_mean(time, waves[name], end1 - 3e-9, end1 - 0.3e-9)
        table["out2"][n] = window_mean(time, waves["out2"], end1 + gap + 3e-9,
                                       end1 + gap + phase - 1e-9)
        table["bit"][n] = np.interp(first + n * period + phase / 2, time, waves["bit"]) > vdd / 2
    return table


def stretch(bits, start):
    """The longest pair of cycles with the same bits around each."""
    before, after = CONTEXT
    best = None
    for n1 in range(max(start, before), len(bits) - after):
        for n2 in range(len(bits) - after, n1, -1):
            if np.array_equal(bits[n1 - before:n1 + after], bits[n2 - before:n2 + after]):
                if best is None or n2 - n1 > best[1] - best[0]:
                    best = (n1, n2)
                break
    if best is None or best[1] - best[0] < LEAST_STRETCH:
        raise ValueError("no two cycles far enough apart share their bit context")
    return best


def fit_integrator(copies, inputs, extra, reset, bits, start):
    """Copy per ampere of state, leak a cycle, offset in A, fit residual.
    copies[n] reads the state that inputs[n] moves, one cycle on in copies[n + 1]."""
    steps = copies[1:] - copies[:-1]
    columns = [inputs[:-1], np.ones(len(steps)), copies[:-1]] + [e[:-1] for e in extra]
    matrix = np.column_stack(columns)[start:]
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, steps[start:], rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("the loop's cycles do not determine the integrator's fit")
    residual = steps[start:] - matrix @ coefficients
    gain, leak = coefficients[0], -coefficients[2]
    if abs(gain) < 1e-3:
        raise ValueError("the copy does not follow the integrator's input")
    states = (copies - reset) / gain
    n1, n2 = stretch(bits, start)
    offset = (states[n2] - states[n1] - inputs[n1:n2].sum()
              + leak * states[n1:n2].sum()) / (n2 - n1)
    return gain, leak, offset, float(residual.std()), float(states[n1:n2].mean())


def loop_parameters(table):
    bits = table["bit"].astype(bool)
    kept = np.arange(len(bits)) >= FIRST
    if bits[kept].all() or not bits[kept].any():
        raise ValueError("the bit never changed in the loop run")
    ones, zeros = kept & bits, kept & ~bits
    result = {
        "dac1_high": table["dac1"][ones].mean(), "dac1_low": table["dac1"][zeros].mean(),
        "dac2_high": table["dac2"][ones].mean(), "dac2_low": table["dac2"][zeros].mean(),
        "input1_current": -table["in1"][kept].mean(),
        "input2_current": -table["in2"][kept].mean(),
    }

    # first integrator: state after cycle n read in phi1 of cycle n + 1
    inputs1 = -(table["in1"] + table["dac1"])
    inputs2 = -(table["in2"] + table["dac2"] + table["out1"])
    reset1 = table["out1"][FIRST - 1]
    change2 = np.r_[inputs2[1:] - inputs2[:-1], 0.0]
    gain1, leak1, offset1, residual1, mean1 = fit_integrator(
        table["out1"][FIRST:], inputs1[FIRST:], [change2[FIRST:]], reset1, bits[FIRST:], SKIP)

    # second integrator: state after cycle n read in phi2 of cycle n
    reset2 = table["out2"][FIRST - 1]
    gain2, leak2, offset2, residual2, mean2 = fit_integrator(
        table["out2"][FIRST - 1:-1], inputs2[FIRST:], [], reset2, bits[FIRST:], SKIP)

    result.update({
        "offset1": offset1, "offset2": offset2, "leak1": leak1, "leak2": leak2,
        # the first copy sinks from the second summing node, so its gain is -gain1
        "copy_gain": -gain1, "copy_offset": -reset1,
        "comparator_gain": gain2, "comparator_offset": reset2,
        "fit1_residual": residual1 / abs(gain1), "fit2_residual": residual2 / abs(gain2),
        "state1_mean": mean1, "state2_mean": mean2,
    })
    return result


def run_loop(iin, folder):
    spice.simulate(ROOT / "bench" / "characterise_loop.sp", "characterise_loop",
                   {"iin": iin}, folder)
    timing = np.loadtxt(folder / "characterise_loop_timing.txt")
    data = np.loadtxt(folder / "characterise_loop.txt", ndmin=2)
    if timing.shape != (4,) or data.shape[1] != 2 * len(COLUMNS) or data.shape[0] < 1000:
        raise ValueError("the loop deck's output is not in the expected form")
    return loop_parameters(cycle_table(data, timing, spice.corner_parameter("vdd")))

#------------------------------------------------------------------------------
# Noise deck
#------------------------------------------------------------------------------


def read_raw(path):
    """Frequency and the spectrum of every device of an ASCII ngspice raw file."""
    text = pathlib.Path(path).read_text()
    head, separator, values = text.partition("Values:")
    if not separator:
        raise ValueError(f"{path}: no values")
    names = []
    for line in head.partition("Variables:")[2].splitlines():
        fields = line.split("\t")
        if len(fields) >= 3:
            names.append(fields[2])
    numbers = np.array(values.split(), dtype=float)
    if not names or numbers.size % (len(names) + 1):
        raise ValueError(f"{path}: truncated")
    table = numbers.reshape(-1, len(names) + 1)[:, 1:]
    frequency = table[:, 0]
    spectra = {}
    for index, name in enumerate(names):
        if name.startswith("onoise_") and name != "onoise_spectrum":
            spectra[name[len("onoise_"):]] = table[:, index]
    # device totals are the names that their components extend
    devices = {name: wave for name, wave in spectra.items()
               if any(other.startswith(name + "_") for other in spectra)}
    if not devices:
        raise ValueError(f"{path}: no device contributions")
    return frequency, devices


def memory_gates(netlist):
    """Device name and gate net of each memory transistor of both integrators."""
    gates = {}
    block = None
    lines = pathlib.Path(netlist).read_text().replace("\n+", " ").splitlines()
    for line in lines:
        fields = line.split(";")[0].split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            block = fields[1].lower() if fields[1].lower() in ("integrator1", "integrator2") else None
        elif fields[0].lower() == ".ends":
            block = None
        elif block and fields[0][0] in "xX" and len(fields) > 5 and "nmos" in fields[5]:
            drain, gate, source = (node.lower() for node in fields[1:4])
            if gate in ("ga", "gb") and "x" in (drain, source):
                gates[(block, fields[0].lower())] = gate
    for block in ("integrator1", "integrator2"):
        found = {gate for (name, _), gate in gates.items() if name == block}
        if found != {"ga", "gb"}:
            raise ValueError(f"no memory transistors of {block} in {netlist}")
    return gates


def group(device, own, sampling, gates):
    """Contribution group of a device and whether it reaches the state as a
    difference of two samples."""
    parts = device.split(".")
    instance = parts[1] if len(parts) > 1 else device
    inner = parts[2] if len(parts) > 2 else ""
    if instance == "xpd":
        return None, False
    if instance == own:
        block = {"xint1": "integrator1", "xint2": "integrator2"}[own]
        gate = gates.get((block, inner))
        if gate is None:
            return "sources", True
        return ("sampling" if gate == sampling else "holding"), True
    if instance == "xbias":
        return "bias", True
    if instance == "xdac":
        return "dac", False
    if instance == "xin":
        return "input", False
    return "other", False


def folded_power(frequency, density, paired):
    """Power that sampling at the clock folds into the band, from a spectral
    density squared (per hertz): the density up to 160 kHz, and the density
    at each multiple of the clock times the band's two sides. A paired
    density reaches the state as the difference of two samples half a
    period apart, weight 2 sin^2(pi f T / 2): near zero in the band, 2 at
    odd multiples of the clock and 0 at even ones."""
    weight = 2 * np.sin(np.pi * frequency * PERIOD / 2) ** 2 if paired else np.ones_like(frequency)
    inside = frequency <= BAND
    edge = np.interp(BAND, frequency, density * weight)
    band = np.trapezoid(np.r_[(density * weight)[inside], edge], np.r_[frequency[inside], BAND])
    multiples = np.arange(1, int((frequency[-1] - BAND) * PERIOD) + 1)
    levels = np.interp(np.log(multiples / PERIOD), np.log(frequency), density)
    if paired:
        levels = levels * 2 * (multiples % 2)
    return band + levels.sum() * 2 * BAND


def sampled_noise(path, own, sampling, gates, transfer):
    """Per-sample variance of each group, referred to the summing node: the
    oversampling ratio times the power folded into the band, so that white
    draws a sample carry that power into the band."""
    frequency, devices = read_raw(path)
    totals = {}
    for device, spectrum in devices.items():
        name, paired = group(device, own, sampling, gates)
        if name is None:
            continue
        power = folded_power(frequency, spectrum ** 2, paired)
        totals[name] = totals.get(name, 0.0) + OSR * power / transfer ** 2
    return totals


def read_ac(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (1, 6):
        raise ValueError(f"{path}: expected one frequency and two complex values")
    frequency = data[0, 0]
    return frequency, complex(data[0, 1], data[0, 2]), complex(data[0, 4], data[0, 5])


def delay(frequency, value):
    return -np.angle(value) / (2 * np.pi * frequency)


def settling_error(*delays):
    """Step left after a phase of linear settling, for the slower copier. The
    copier loop's group delay at 100 kHz stands for its time constant."""
    if min(delays) <= 0:
        raise ValueError("a copier loop shows no delay")
    return max(math.exp(-SETTLE_TIME / value) for value in delays)


def run_noise(iin, folder):
    gates = memory_gates(spice.environment("SIGNOFF_NETLIST"))
    result = {}
    variances = {}
    for phase, bit in ((1, 1), (1, 0), (2, 0)):
        where = folder / f"noise_phase{phase}_bit{bit}"
        spice.simulate(ROOT / "bench" / "characterise_noise.sp", "characterise_noise",
                       {"iin": iin, "phase": phase, "bitv": bit,
                        "p1v": "{vdd}" if phase == 1 else 0,
                        "p2v": "{vdd}" if phase == 2 else 0}, where)
        sampling = "ga" if phase == 1 else "gb"
        for own, number in (("xint1", 1), ("xint2", 2)):
            frequency, gate_a, gate_b = read_ac(where / f"characterise_ac_int{number}.txt")
            transfer = gate_a if phase == 1 else gate_b
            if abs(transfer) < 1.0:
                raise ValueError(f"no gain from the summing node to the sampling gate of {own}")
            key = f"{number}_phase{phase}_bit{bit}"
            variances[key] = sampled_noise(where / f"characterise_noise_int{number}.raw", own,
                                           sampling, gates, abs(transfer))
            result[f"delay{number}_phase{phase}"] = delay(frequency, transfer)
        if phase == 1 and bit == 1:
            # The reference reaches each integrator through the DAC as well, as
            # a relative error of its levels that lies in and near the band, so
            # it is kept apart from the per-sample draws (its share through the
            # copier sources cancels, as the paired weight has it).
            frequency, devices = read_raw(where / "characterise_noise_dac1.raw")
            density = np.sqrt(sum(wave ** 2 for device, wave in devices.items()
                                  if device.split(".")[1:2] == ["xbias"]))
            result["reference_density_high"], result["reference_corner"] = reference_spectrum(
                frequency, density)
        if phase == 1 and bit == 1:
            frequency, first, second = read_ac(where / "characterise_ac_input.txt")
            result["input1_gain"] = -first.real
            result["input2_gain"] = -second.real
            result["input_pole"] = delay(frequency, -first)
    return result, variances


def reference_spectrum(frequency, density):
    """The reference's noise at the DAC's output: its rms density in the band
    (A/rtHz) and the frequency where it has fallen by 3 dB from that."""
    inside = frequency <= BAND
    if inside.sum() < 3:
        raise ValueError("the noise spectrum has too few points in the band")
    level = math.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside])
                      / (frequency[inside][-1] - frequency[inside][0]))
    beyond = np.nonzero((frequency > BAND) & (density < level / math.sqrt(2)))[0]
    if level <= 0 or len(beyond) == 0:
        raise ValueError("the reference's noise shows no corner")
    return level, float(frequency[beyond[0]])


def noise_parameters(variances):
    """Per-sample noise of each integrator and phase, in A rms; in phase 1 the
    two DAC codes are averaged."""
    result = {}
    for number in (1, 2):
        phase1 = {name: 0.5 * (variances[f"{number}_phase1_bit1"].get(name, 0.0)
                               + variances[f"{number}_phase1_bit0"].get(name, 0.0))
                  for name in set(variances[f"{number}_phase1_bit1"]) | set(variances[f"{number}_phase1_bit0"])}
        phase2 = variances[f"{number}_phase2_bit0"]
        result[f"noise{number}_phase1"] = math.sqrt(sum(phase1.values()))
        result[f"noise{number}_phase2"] = math.sqrt(sum(phase2.values()))
        for name in GROUPS:
            result[f"noise{number}_{name}"] = math.sqrt(phase1.get(name, 0.0) + phase2.get(name, 0.0))
    return result

#------------------------------------------------------------------------------
# Comparator deck
#------------------------------------------------------------------------------


def run_comparator(folder):
    printed = spice.simulate(ROOT / "bench" / "characterise_comparator.sp",
                             "characterise_comparator", {}, folder)
    try:
        return printed["threshold_up_na"] * 1e-9, printed["threshold_down_na"] * 1e-9
    except KeyError:
        raise ValueError("the comparator's threshold lies outside its search range")

#------------------------------------------------------------------------------
# Parameter file
#------------------------------------------------------------------------------

ORDER = ("input_reference", "input1_current", "input1_gain", "input2_current", "input2_gain",
         "input_pole", "dac1_high", "dac1_low", "dac2_high", "dac2_low", "offset1", "offset2",
         "leak1", "leak2", "settling1", "settling2", "copy_gain", "copy_offset",
         "threshold_after_zero", "threshold_after_one", "noise1_phase1", "noise1_phase2",
         "noise2_phase1", "noise2_phase2", "reference_noise", "reference_corner")


def characterise(iin, folder):
    folder = pathlib.Path(folder)
    loop = run_loop(iin, folder / "loop")
    noise, variances = run_noise(iin, folder)
    after_zero, after_one = run_comparator(folder / "comparator")
    parameters = {"input_reference": iin}
    parameters.update(loop)
    parameters.update(noise)
    parameters.update(noise_parameters(variances))
    parameters["reference_noise"] = parameters["reference_density_high"] / loop["dac1_high"]
    for number in (1, 2):
        parameters[f"settling{number}"] = settling_error(parameters[f"delay{number}_phase1"],
                                                         parameters[f"delay{number}_phase2"])
    # thresholds as the second integrator's state, read through its copy
    for name, level in (("threshold_after_zero", after_zero), ("threshold_after_one", after_one)):
        parameters[name] = (level - loop["comparator_offset"]) / loop["comparator_gain"]
    parameters["comparator_threshold_after_zero"] = after_zero
    parameters["comparator_threshold_after_one"] = after_one
    return parameters


def write_parameters(parameters, path):
    lines = [f"{name} {parameters[name]:.9g}" for name in ORDER]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--iin", type=float, default=6e-6, help="input current, A")
    parser.add_argument("--output", default=None, help="parameter file (default in SIGNOFF_DIR)")
    arguments = parser.parse_args()
    try:
        folder = spice.run_folder() / "characterise"
        parameters = characterise(arguments.iin, folder)
        output = arguments.output or spice.run_folder() / "model_params.txt"
        write_parameters(parameters, output)
    except (spice.SimulationError, OSError, ValueError, KeyError) as error:
        print(f"characterise.py: {error}", file=sys.stderr)
        return 1
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
