#!/usr/bin/env python3
"""Irisum sinc-squared decimator reference."""

import argparse
import sys
from pathlib import Path

import numpy as np

import irisum_spectrum as spectrum

CLOCK_HZ = 512_000
RATIO = 128
WORD_BITS = 16
BAND_HZ = 2_000
TONE_HZ = 500

# Word SNDR leaves out one tone period of words, the partial word and the loop's start
SETTLE_WORDS = 8


class Sinc2Error(Exception):
    pass


def read_bitstream(path):
    """A bitstream file of one 0 or 1 a line, as an array of 0 and 1."""
    try:
        bits = spectrum.read_bitstream(path)
    except spectrum.SpectrumError as error:
        raise Sinc2Error(str(error)) from None
    if len(bits) < RATIO:
        raise Sinc2Error(f"{path}: {len(bits)} bits, fewer than the {RATIO} of one word")
    return bits.astype(np.int64)


def kernel(ratio=RATIO):
    """The sinc-squared impulse response 1, 2, ..., ratio, ..., 2, 1."""
    box = np.ones(ratio, dtype=np.int64)
    return np.convolve(box, box)


def words(bits, ratio=RATIO):
    """The words of the RTL, one for every ratio bits from reset.

    Word m is completed by bit ratio * m + ratio - 1. Bits before reset count
    as 0 (mid scale), so word 0 covers only its own ratio bits.
    """
    samples = 2 * np.asarray(bits, dtype=np.int64) - 1
    full = np.convolve(samples, kernel(ratio))
    return full[ratio - 1::ratio][: len(samples) // ratio]


def cic_words(bits, ratio=RATIO, width=WORD_BITS):
    """The same words from wrapping integrators and combs, as the RTL computes them."""
    modulus = 1 << width
    samples = 2 * np.asarray(bits, dtype=np.int64) - 1
    integral2 = np.cumsum(np.cumsum(samples) % modulus) % modulus
    held = integral2[ratio - 1::ratio]
    comb1 = np.diff(held, prepend=0) % modulus
    comb2 = np.diff(comb1, prepend=0) % modulus
    return np.where(comb2 >= modulus // 2, comb2 - modulus, comb2)


def write_words(path, values):
    """One word a line as four hex digits of two's complement."""
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("".join(f"{int(value) & 0xFFFF:04x}\n" for value in values))


def tone(count, amplitude=0.5, tone_bin=None):
    """A tone on bin tone_bin of count cycles, by default the bin nearest 500 Hz."""
    if tone_bin is None:
        tone_bin = round(TONE_HZ * count / CLOCK_HZ)
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(count) / count)


def sndr(signal, rate, frequency=TONE_HZ, band=BAND_HZ):
    """SNDR in dB of a tone, noise and distortion summed from DC to band."""
    tone_bin = int(round(frequency * len(signal) / rate))
    try:
        return spectrum.sndr(signal, tone_bin, rate, band)
    except spectrum.SpectrumError as error:
        raise Sinc2Error(str(error)) from None


def response(frequency, ratio=RATIO, rate=CLOCK_HZ):
    """Gain of the kernel at frequency, relative to DC."""
    taps = kernel(ratio)
    turn = np.exp(-2j * np.pi * frequency * np.arange(len(taps)) / rate)
    return abs(np.sum(taps * turn)) / taps.sum()


def droop_db(frequency=BAND_HZ, ratio=RATIO, rate=CLOCK_HZ):
    return -20 * np.log10(response(frequency, ratio, rate))


def command_words(args):
    bits = read_bitstream(args.stream)
    values = words(bits)
    write_words(args.output, values)
    print(f"{args.output}: {len(values)} words from {len(bits)} bits")


def command_sndr(args):
    bits = read_bitstream(args.stream)
    settled = words(bits)[SETTLE_WORDS:]
    print(f"bits = {len(bits)}")
    print(f"words = {len(settled)}")
    print(f"sndr_bitstream_db = {sndr(2.0 * bits - 1, CLOCK_HZ, args.frequency):.2f}")
    print(f"sndr_words_db = {sndr(settled, CLOCK_HZ / RATIO, args.frequency):.2f}")


def command_droop(args):
    print(f"droop_db = {droop_db(args.frequency):.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    expected = commands.add_parser("words", help="write the words the RTL must give")
    expected.add_argument("stream")
    expected.add_argument("output")
    expected.set_defaults(run=command_words)

    measure = commands.add_parser("sndr", help="SNDR of a tone's bitstream and words")
    measure.add_argument("stream")
    measure.add_argument("--frequency", type=float, default=TONE_HZ)
    measure.set_defaults(run=command_sndr)

    droop = commands.add_parser("droop", help="filter droop relative to DC")
    droop.add_argument("--frequency", type=float, default=BAND_HZ)
    droop.set_defaults(run=command_droop)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (Sinc2Error, OSError) as error:
        print(f"irisum_sinc2: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
