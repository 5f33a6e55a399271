#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# codes.py    reader of a record of output codes
# ----------------------------------------------------------------------------

import numpy


def read_codes(path, bits, error):
    """Integer codes of a record, one a line, raising the caller's error class."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as failure:
        raise error(f"cannot read {path}: {failure.strerror}")
    codes = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text:
            continue
        try:
            code = int(text)
        except ValueError:
            raise error(f"{path}:{number}: '{text}' is not an integer code")
        if not 0 <= code < 2 ** bits:
            raise error(f"{path}:{number}: code {code} is outside 0 to {2 ** bits - 1}")
        codes.append(code)
    if not codes:
        raise error(f"{path}: no codes")
    return numpy.array(codes, dtype=int)
