#!/usr/bin/env python3
#==============================================================================
# sndr.py  In-band SNDR of a coherent tone in a bitstream
#==============================================================================
"""A bitstream file holds the line "bits N", then N bits written as 0 and 1
on any number of lines, then the line "end". A file that stops early, holds
another character or another count is refused.

The record of N samples holds a coherent tone of tone_bin periods. The bits
are taken as -1 and +1 and weighted by a periodic Hann window, which puts a
coherent tone into bins tone_bin - 1 to tone_bin + 1 exactly and the
record's mean into bins 0 and 1. The band ends at bin N / (2 OSR), which is
160 kHz for OSR 64 at 20.48 MHz. The signal is the power of the tone's
three bins; noise and distortion are the power of every other bin from 2
to the band's edge. Both pass the same window, so their ratio needs no
correction for it.
"""
import argparse
import pathlib
import sys

import numpy as np

OSR = 64


def read_bits(path):
    """The bits of a bitstream file as an array of 0 and 1."""
    text = pathlib.Path(path).read_text()
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty")
    head = lines[0].split()
    if len(head) != 2 or head[0] != "bits" or not head[1].isdigit() or int(head[1]) < 1:
        raise ValueError(f"{path}: first line is not 'bits N'")
    if lines[-1] != "end":
        raise ValueError(f"{path}: truncated, no 'end' line")
    body = "".join("".join(line.split()) for line in lines[1:-1])
    if set(body) - {"0", "1"}:
        raise ValueError(f"{path}: garbled, characters other than 0 and 1")
    count = int(head[1])
    if len(body) != count:
        raise ValueError(f"{path}: holds {len(body)} bits, not {count}")
    return np.frombuffer(body.encode(), dtype=np.uint8) - ord("0")


def band_edge(samples, osr=OSR):
    if samples % (2 * osr):
        raise ValueError(f"{samples} samples are not a whole number of bins of the band")
    return samples // (2 * osr)


def spectrum(samples):
    """Power in each bin of the Hann-weighted record."""
    count = len(samples)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    return np.abs(np.fft.rfft(window * samples)) ** 2


def sndr_db(samples, tone_bin, osr=OSR):
    """SNDR of the tone in the band, in dB. samples are bits (0 and 1) or
    levels; bits are mapped to -1 and +1."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 4 * osr:
        raise ValueError("the record is too short for the band")
    if np.all((samples == 0) | (samples == 1)):
        samples = 2 * samples - 1
    edge = band_edge(len(samples), osr)
    if not 3 <= tone_bin <= edge - 2:
        raise ValueError(f"tone bin {tone_bin} is not inside bins 3 to {edge - 2}")
    power = spectrum(samples)
    bins = np.arange(2, edge + 1)
    signal = power[tone_bin - 1:tone_bin + 2].sum()
    noise = power[bins[np.abs(bins - tone_bin) > 1]].sum()
    if noise <= 0:
        raise ValueError("no noise in the band")
    return 10 * np.log10(signal / noise)


def main():
    parser = argparse.ArgumentParser(description="In-band SNDR of a bitstream file")
    parser.add_argument("path")
    parser.add_argument("--bin", type=int, required=True, help="tone periods in the record")
    parser.add_argument("--osr", type=int, default=OSR)
    arguments = parser.parse_args()
    try:
        result = sndr_db(read_bits(arguments.path), arguments.bin, arguments.osr)
    except (OSError, ValueError) as error:
        print(f"sndr.py: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {result:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
