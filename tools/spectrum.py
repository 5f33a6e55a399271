#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spectrum.py    SNDR, SFDR and ENOB of a coherent sine record
# ----------------------------------------------------------------------------
"""SNDR, SFDR and ENOB of a record of output codes, one integer a line.

The record must be sampled coherently: N samples hold a whole number of
input periods, with the tone in bin J and J and N coprime. No window is
applied, so the tone falls in exactly one bin of the FFT, and a record
whose tone leaks into the bins beside it is refused. DC is removed, and
every other bin up to N/2 counts as noise and distortion.

    python3 tools/spectrum.py CODES [--bits 10]

prints sndr_db, sfdr_db, enob, signal_dbfs and signal_bin.
"""

import argparse
import math
import sys

import numpy

import codes

SHORTEST = 64

# A coherent tone leaves the bins beside it at the noise floor, far below this.
LEAKAGE_DBC = -40.0


class SpectrumError(Exception):
    pass


def read_codes(path, bits):
    return codes.read_codes(path, bits, SpectrumError).astype(float)


def measure(codes, bits):
    """Figures of one coherent record, in dB and bits."""
    count = len(codes)
    if count < SHORTEST:
        raise SpectrumError(f"{count} samples, at least {SHORTEST} are needed")

    # One-sided power of each bin, DC removed
    spectrum = numpy.fft.rfft(codes - numpy.mean(codes))
    power = numpy.abs(spectrum) ** 2 * 2 / count ** 2
    if count % 2 == 0:
        power[-1] /= 2
    power[0] = 0.0

    signal_bin = int(numpy.argmax(power))
    signal = power[signal_bin]
    if signal <= 0.0:
        raise SpectrumError("the record holds no tone")
    if signal_bin == len(power) - 1 and count % 2 == 0:
        raise SpectrumError("the tone lies at the Nyquist frequency")

    # Coherence
    beside = [power[k] for k in (signal_bin - 1, signal_bin + 1) if 0 < k < len(power)]
    if max(beside) > signal * 10 ** (LEAKAGE_DBC / 10):
        raise SpectrumError(f"the tone in bin {signal_bin} leaks into the bins beside it, "
                            "so the record is not coherent")

    rest = numpy.delete(power, [0, signal_bin])
    noise = float(numpy.sum(rest))
    spur = float(numpy.max(rest))
    if noise <= 0.0:
        raise SpectrumError("the record holds no noise or distortion to measure")

    sndr = 10 * math.log10(signal / noise)
    full_scale = (2 ** bits / 2) ** 2 / 2
    return {
        "sndr_db": sndr,
        "sfdr_db": 10 * math.log10(signal / spur),
        "enob": (sndr - 1.76) / 6.02,
        "signal_dbfs": 10 * math.log10(signal / full_scale),
        "signal_bin": signal_bin,
    }


def main(arguments):
    parser = argparse.ArgumentParser(description="SNDR, SFDR and ENOB of a coherent record")
    parser.add_argument("codes", help="text file of integer codes, one a line")
    parser.add_argument("--bits", type=int, default=10)
    options = parser.parse_args(arguments)

    record = read_codes(options.codes, options.bits)
    figures = measure(record, options.bits)
    print(f"spectrum: {len(record)} samples, coherent, no window")
    print(f"sndr_db = {figures['sndr_db']:.3f}")
    print(f"sfdr_db = {figures['sfdr_db']:.3f}")
    print(f"enob = {figures['enob']:.3f}")
    print(f"signal_dbfs = {figures['signal_dbfs']:.3f}")
    print(f"signal_bin = {figures['signal_bin']}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        sys.exit(1)
