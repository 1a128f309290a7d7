#!/usr/bin/env python3
"""Irisum bitstream spectrum and SNDR."""

import argparse
import sys
from pathlib import Path

import numpy as np

CLOCK_HZ = 512e3
BAND_HZ = 2e3

# Half-width of the four-term Blackman-Harris main lobe, in bins
LOBE_BINS = 4


class SpectrumError(Exception):
    pass


def read_bitstream(path):
    """One 0 or 1 a line."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"{path}: no such bitstream file")
    bits = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if text not in ("0", "1"):
            raise SpectrumError(f"{path}:{number}: expected 0 or 1, read {text!r}")
        bits.append(int(text))
    if len(bits) < 64:
        raise SpectrumError(f"{path}: {len(bits)} bits, too few for a spectrum")
    return np.array(bits)


def blackman_harris(length):
    """Four-term Blackman-Harris window, periodic form."""
    phase = 2.0 * np.pi * np.arange(length) / length
    return (0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase)
            - 0.01168 * np.cos(3 * phase))


def power_spectrum(samples):
    windowed = (samples - np.mean(samples)) * blackman_harris(len(samples))
    return np.abs(np.fft.rfft(windowed)) ** 2


def sndr(samples, tone_bin, rate_hz=CLOCK_HZ, band_hz=BAND_HZ):
    """SNDR in dB of a tone on tone_bin, over the band from DC to band_hz.

    The tone takes its main lobe, and the bins next to DC are left out
    because the window spreads the bitstream's mean into them.
    """
    samples = np.asarray(samples, dtype=float)
    length = len(samples)
    band_bin = int(round(band_hz / rate_hz * length))
    if band_bin > length // 2:
        raise SpectrumError(f"band {band_hz} Hz is above half the rate {rate_hz} Hz")
    if not LOBE_BINS < tone_bin < band_bin - LOBE_BINS:
        raise SpectrumError(f"tone bin {tone_bin} is not inside the band (bins 1 to {band_bin})")
    power = power_spectrum(samples)
    signal_bins = np.arange(tone_bin - LOBE_BINS, tone_bin + LOBE_BINS + 1)
    noise_bins = np.setdiff1d(np.arange(LOBE_BINS, band_bin + 1), signal_bins)
    signal = power[signal_bins].sum()
    noise = power[noise_bins].sum()
    if noise <= 0.0:
        raise SpectrumError("no noise in the band")
    return 10.0 * np.log10(signal / noise)


def bitstream_sndr(bits, tone_bin):
    """SNDR of a 0/1 bitstream taken as +-1."""
    return sndr(2.0 * np.asarray(bits) - 1.0, tone_bin)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bitstream", help="file of 0 and 1, one a line")
    parser.add_argument("--bin", type=int, required=True, help="tone bin")
    args = parser.parse_args(argv)
    try:
        bits = read_bitstream(args.bitstream)
        value = bitstream_sndr(bits, args.bin)
    except SpectrumError as error:
        print(f"irisum_spectrum: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
