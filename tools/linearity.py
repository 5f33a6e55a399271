#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# linearity.py    DNL and INL from the code histogram of a ramp
# ----------------------------------------------------------------------------
"""DNL and INL from the codes of a slow linear ramp, one integer a line.

The ramp must run beyond both ends of the range, so that codes 0 and
2^bits - 1 are hit. Those two codes collect the overrange and are left
out. The width of every inner code is its count of samples, and the mean
width of the inner codes is 1 LSB, which is an end-point fit of the
transitions. INL is given at the transitions, from the first to the last.

    python3 tools/linearity.py CODES [--bits 10]

prints dnl_lsb (largest |DNL|), dnl_min_lsb, dnl_max_lsb, inl_lsb
(largest |INL|) and missing_codes.
"""

import argparse
import sys

import numpy

import codes

# Fewer samples a code leave the widths too coarse to judge 0.1 LSB.
FEWEST_PER_CODE = 8


class LinearityError(Exception):
    pass


def read_codes(path, bits):
    return codes.read_codes(path, bits, LinearityError)


def measure(codes, bits):
    """DNL of the inner codes and INL at the transitions, in LSB."""
    top = 2 ** bits - 1
    histogram = numpy.bincount(codes, minlength=top + 1)
    if histogram[0] == 0 or histogram[top] == 0:
        raise LinearityError(f"the ramp does not reach both code 0 and code {top}")

    inner = histogram[1:top].astype(float)
    width = numpy.mean(inner)
    if width < FEWEST_PER_CODE:
        raise LinearityError(f"{width:.1f} samples a code, at least {FEWEST_PER_CODE} are needed")

    dnl = inner / width - 1
    inl = numpy.concatenate(([0.0], numpy.cumsum(dnl)))
    return {
        "dnl": dnl,
        "inl": inl,
        "dnl_lsb": float(numpy.max(numpy.abs(dnl))),
        "dnl_min_lsb": float(numpy.min(dnl)),
        "dnl_max_lsb": float(numpy.max(dnl)),
        "inl_lsb": float(numpy.max(numpy.abs(inl))),
        "missing_codes": int(numpy.count_nonzero(inner == 0)),
    }


def main(arguments):
    parser = argparse.ArgumentParser(description="DNL and INL from the histogram of a ramp")
    parser.add_argument("codes", help="text file of integer codes, one a line")
    parser.add_argument("--bits", type=int, default=10)
    options = parser.parse_args(arguments)

    record = read_codes(options.codes, options.bits)
    figures = measure(record, options.bits)
    print(f"linearity: {len(record)} samples of a ramp, {2 ** options.bits - 2} inner codes")
    for name in ("dnl_lsb", "dnl_min_lsb", "dnl_max_lsb", "inl_lsb"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"missing_codes = {figures['missing_codes']}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except LinearityError as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
