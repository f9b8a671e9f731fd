#!/usr/bin/env python3
#==============================================================================
# spectrum.py  Output spectrum of the model bench's tone
#==============================================================================
"""Draws the spectrum of the bitstreams that the model bench writes in its
run folder: model_tone.txt with the copiers' sampled noise, and
model_tone_quiet.txt without it. Each bin is given in dBFS, where full
scale is a sine over the whole 20 uA span (10 uA peak, 0.8 of the DAC's
25 uA range), so the -6 dBFS tone's own bin reads -6 dBFS under the Hann
window when the DAC's levels are nominal. The SNDR is computed again from
the file and must agree with the figure that the run printed.

    python3 doc/plots/spectrum.py build/plots/model_ff_hot --corner ff_hot
                                  -o doc/model_spectrum.png
"""
import argparse
import sys

import numpy as np

# figure puts bench/ on the path, so it comes first
import figure
import convert
import model
import sndr

SAMPLE_RATE = 20.48e6
FULL_SCALE = (convert.SPAN / 2) / (convert.DAC_FULL / 2)   # sine peak in bit units
AGREEMENT_DB = 0.01


def spectrum_dbfs(bits):
    """Frequency of each bin from 2 to N/2 and its power in dBFS; bins 0 and
    1 hold the record's mean."""
    samples = np.asarray(bits, dtype=float)
    if np.all((samples == 0) | (samples == 1)):
        samples = 2 * samples - 1
    count = len(samples)
    power = sndr.spectrum(samples)
    reference = (FULL_SCALE * count / 4) ** 2       # peak bin of a full-scale sine, Hann
    bins = np.arange(2, len(power))
    level = 10 * np.log10(np.maximum(power[bins], 1e-30) / reference)
    return bins * SAMPLE_RATE / count, level


def read_run(folder, corner):
    """Both records of a model run and the figures that the run printed."""
    needed = ["sndr_db", "sndr_quiet_db", "dac1_high_ua", "dac1_low_ua"]
    path, printed = figure.command_run(folder, "model", corner, needed)
    try:
        noisy = sndr.read_bits(path / "model_tone.txt")
        quiet = sndr.read_bits(path / "model_tone_quiet.txt")
    except (OSError, ValueError) as error:
        raise figure.PlotError(str(error)) from None
    for bits, name in ((noisy, "sndr_db"), (quiet, "sndr_quiet_db")):
        if len(bits) != model.SAMPLES:
            raise figure.PlotError(f"{name}: {len(bits)} samples, not {model.SAMPLES}")
        again = sndr.sndr_db(bits, model.TONE_BIN)
        if abs(again - printed[name]) > AGREEMENT_DB:
            raise figure.PlotError(f"{name}: the record gives {again:.3f} dB, "
                                   f"the run printed {printed[name]:.3f} dB")
    return noisy, quiet, printed


def draw(noisy, quiet, printed, corner, command, output):
    plt = figure.pyplot()
    page, axis = plt.subplots(figsize=(figure.WIDTH, 4.8))
    frequency, level = spectrum_dbfs(quiet)
    axis.semilogx(frequency, level, color="0.65", linewidth=0.6,
                  label=f"without noise, SNDR {printed['sndr_quiet_db']:.2f} dB")
    frequency, level = spectrum_dbfs(noisy)
    axis.semilogx(frequency, level, color="C0", linewidth=0.6,
                  label=f"copiers' sampled noise on, SNDR {printed['sndr_db']:.2f} dB")

    # the tone reads below -6 dBFS where the reference, and so the DAC's
    # range, is above nominal
    tone = level[model.TONE_BIN - 2]
    dac_range = printed["dac1_high_ua"] - printed["dac1_low_ua"]
    axis.annotate(f"tone {tone:.2f} dBFS\n(DAC range {dac_range:.2f} uA)",
                  (frequency[model.TONE_BIN - 2], tone), xytext=(12, -4),
                  textcoords="offset points", fontsize=8)
    band = SAMPLE_RATE / (2 * sndr.OSR)
    axis.axvline(band, color="C3", linestyle="--", linewidth=0.8)
    axis.text(band / 1.06, -45, "band edge\n160 kHz", color="C3", fontsize=8, ha="right")
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_ylim(-160, 5)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Power per bin (dBFS)")
    axis.set_title(f"Model output spectrum at {corner}, -6 dBFS input tone at "
                   f"{model.TONE_BIN * SAMPLE_RATE / model.SAMPLES / 1e3:.2f} kHz, "
                   f"{model.SAMPLES} outputs, Hann window")
    axis.legend(loc="lower right", fontsize=8)
    page.tight_layout(rect=(0, 0.06, 1, 1))
    footnote = (f"Real-number model, blocks characterised at {corner} and 10 uA (first integrator "
                "extracted, other blocks schematic), noise seed 1.\n"
                f"Run: {command}. Plot: doc/plots/spectrum.py.")
    figure.save(plt, page, output, footnote)


def main():
    parser = argparse.ArgumentParser(description="Spectrum of the model bench's tone")
    parser.add_argument("folder", help="folder given to signoff sim --out")
    parser.add_argument("--corner", default="ff_hot")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args()
    command = (f"signoff sim signoff/modulator.toml model --corner {arguments.corner} "
               f"--out {arguments.folder}")
    try:
        noisy, quiet, printed = read_run(arguments.folder, arguments.corner)
        draw(noisy, quiet, printed, arguments.corner, command, arguments.output)
    except (figure.PlotError, OSError, ValueError) as error:
        print(f"spectrum.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
