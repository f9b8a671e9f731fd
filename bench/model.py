#!/usr/bin/env python3
#==============================================================================
# model.py  SNDR of the loop's model, characterised at the corner
#==============================================================================
"""The model bench. The blocks are characterised at the corner that signoff
gives (bench/characterise.py) at 10 uA, the centre of the tone. The model
then runs with its noise on and a fixed seed: the sequencer wakes it from
power-down with the tone already on, 1024 outputs after ready are dropped
as a settling lead-in, and the next 16384 are the record. The tone is
-6 dBFS, 5 uA peak about 10 uA, on bin 41 (51.25 kHz), so its second and
third harmonics fall in the band. The record without noise gives the
quantisation's own share.

input_noise_na is the input-referred noise in 160 kHz, an estimate from
.noise: the first integrator's two per-sample draws pass to the input
unshaped, so each brings its variance over the oversampling ratio into the
band; the second
integrator's draws reach the input through a first difference and the
first integrator's copy, so they bring their variance times
(pi/OSR)^2 / 3 / copy_gain^2 over the ratio. The reference's relative noise
in the band scales the DAC's mean level, which equals the input (10 uA).
The photodiode's shot noise is not counted.
"""
import math
import sys

import characterise
import loop_model
import sndr
import spice

LEVEL = 10e-6
PEAK = 5e-6
TONE_BIN = 41
SAMPLES = 16384
LEAD = 1024
SEED = 1

# printed figures: parameter, name, scale
FIGURES = (
    ("input1_current", "input1_current_ua", 1e6), ("input1_gain", "input1_gain", 1),
    ("input2_current", "input2_current_ua", 1e6), ("input2_gain", "input2_gain", 1),
    ("input_pole", "input_pole_ns", 1e9),
    ("dac1_high", "dac1_high_ua", 1e6), ("dac1_low", "dac1_low_ua", 1e6),
    ("dac2_high", "dac2_high_ua", 1e6), ("dac2_low", "dac2_low_ua", 1e6),
    ("offset1", "offset1_na", 1e9), ("offset2", "offset2_na", 1e9),
    ("leak1", "leak1_pct", 100), ("leak2", "leak2_pct", 100),
    ("settling1", "settling1_pct", 100), ("settling2", "settling2_pct", 100),
    ("copy_gain", "copy_gain", 1), ("copy_offset", "copy_offset_na", 1e9),
    ("threshold_after_zero", "threshold_after_zero_ua", 1e6),
    ("threshold_after_one", "threshold_after_one_ua", 1e6),
    ("comparator_threshold_after_zero", "comparator_after_zero_na", 1e9),
    ("comparator_threshold_after_one", "comparator_after_one_na", 1e9),
    ("noise1_phase1", "noise1_phase1_na", 1e9), ("noise1_phase2", "noise1_phase2_na", 1e9),
    ("noise2_phase1", "noise2_phase1_na", 1e9), ("noise2_phase2", "noise2_phase2_na", 1e9),
    ("reference_noise", "reference_noise_ppm_rthz", 1e6), ("reference_corner", "reference_corner_mhz", 1e-6),
    ("fit1_residual", "fit1_residual_na", 1e9), ("fit2_residual", "fit2_residual_na", 1e9),
    ("state1_mean", "state1_mean_ua", 1e6), ("state2_mean", "state2_mean_ua", 1e6),
)


def input_noise(parameters, level=LEVEL, osr=sndr.OSR):
    """Input-referred noise in the band, A rms, and its parts: the first
    integrator's, the second's, and the reference's at the DAC's mean level,
    which equals the input."""
    first = (parameters["noise1_phase1"] ** 2 + parameters["noise1_phase2"] ** 2) / osr
    shaping = (math.pi / osr) ** 2 / 3 / parameters["copy_gain"] ** 2
    second = (parameters["noise2_phase1"] ** 2 + parameters["noise2_phase2"] ** 2) / osr * shaping
    band = 1 / (2 * osr * characterise.PERIOD)
    reference = (parameters["reference_noise"] * level) ** 2 * band
    total = math.sqrt(first + second + reference) / parameters["input1_gain"]
    return total, math.sqrt(first), math.sqrt(second), math.sqrt(reference)


def main():
    try:
        folder = spice.run_folder()
        parameters = characterise.characterise(LEVEL, folder / "characterise")
        path = folder / "model_params.txt"
        characterise.write_parameters(parameters, path)
        bits = loop_model.run(path, folder, LEVEL, PEAK, TONE_BIN, SAMPLES, LEAD,
                              noise=True, seed=SEED, name="model_tone")
        quiet = loop_model.run(path, folder, LEVEL, PEAK, TONE_BIN, SAMPLES, LEAD,
                               noise=False, name="model_tone_quiet")
        result = sndr.sndr_db(bits, TONE_BIN)
        result_quiet = sndr.sndr_db(quiet, TONE_BIN)
        noise, first, second, reference = input_noise(parameters)
    except (spice.SimulationError, loop_model.ModelError, OSError, ValueError, KeyError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {result:.3f}")
    print(f"sndr_quiet_db = {result_quiet:.3f}")
    print(f"input_noise_na = {noise * 1e9:.4f}")
    print(f"input_noise_int1_na = {first * 1e9:.4f}")
    print(f"input_noise_int2_na = {second * 1e9:.4f}")
    print(f"input_noise_reference_na = {reference * 1e9:.4f}")
    for name, figure, scale in FIGURES:
        print(f"{figure} = {parameters[name] * scale:.6g}")
    for number in (1, 2):
        for group in characterise.GROUPS:
            print(f"noise{number}_{group}_na = {parameters[f'noise{number}_{group}'] * 1e9:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
