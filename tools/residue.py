#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# residue.py    residue gain error and offsets from held cycles
# ----------------------------------------------------------------------------
"""Fit the residue transfer of the held cycles that the residue bench writes.

Each line of residue.txt is one cycle: "cycle K D X Y VREF", with the
decision D, the stored input X (end of the step before the transfer), the
residue Y (end of step 7) and the reference difference VREF that C1 saw,
all differential volts. With U = 2 X - D VREF the fit is

    Y = (1 + g) U + o_D

by least squares, one gain error g and one offset for each decision, so
every decision needs at least two cycles at different U. The offsets are
printed referred to the input (o_D / 2), in LSB of a 1.0 V full scale.
"""

import math
import os
import sys

import linalg

FULL_SCALE = 1.0
LSB = FULL_SCALE / 1024
DECISIONS = (-1, 0, 1)
RANGE = 0.6
NAMES = {-1: "minus", 0: "zero", 1: "plus"}


class ResidueError(Exception):
    pass


def read_cycles(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ResidueError(f"cannot read {path}: {error}")
    cycles = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] != "cycle" or len(words) != 6:
                raise ValueError("expected 'cycle K D X Y VREF'")
            decision = int(float(words[2]))
            if decision not in DECISIONS or float(words[2]) != decision:
                raise ValueError(f"decision {words[2]} is not -1, 0 or +1")
            x, y, vref = (float(w) for w in words[3:])
            if not all(math.isfinite(v) for v in (x, y, vref)):
                raise ValueError("a value is not finite")
            if max(abs(x), abs(y)) > RANGE or not 0 < vref <= RANGE:
                raise ValueError(f"a value lies beyond the residue range of +-{RANGE} V")
        except ValueError as error:
            raise ResidueError(f"{path}:{number}: cannot read '{line}': {error}")
        cycles.append((decision, x, y, vref))
    if not cycles:
        raise ResidueError(f"{path}: no cycle")
    return cycles


def solve(matrix, vector):
    try:
        return linalg.solve(matrix, vector, 1e-15)
    except linalg.SingularError:
        raise ResidueError("the cycles do not determine the fit")


def fit(cycles):
    """(g, {D: o_D}, worst residual) of Y = (1 + g) U + o_D."""
    present = sorted({d for d, *_ in cycles})
    for decision in DECISIONS:
        spread = {round(2 * x - decision * vref, 6) for d, x, _, vref in cycles if d == decision}
        if decision not in present or len(spread) < 2:
            raise ResidueError(f"decision {decision:+d} needs two cycles at different inputs")
    columns = 1 + len(DECISIONS)
    normal = [[0.0] * columns for _ in range(columns)]
    right = [0.0] * columns
    for decision, x, y, vref in cycles:
        u = 2 * x - decision * vref
        row = [u] + [1.0 if decision == d else 0.0 for d in DECISIONS]
        target = y - u
        for i in range(columns):
            right[i] += row[i] * target
            for j in range(columns):
                normal[i][j] += row[i] * row[j]
    solution = solve(normal, right)
    gain_error = solution[0]
    offsets = dict(zip(DECISIONS, solution[1:]))
    residual = max(abs(y - (1 + gain_error) * (2 * x - d * vref) - offsets[d])
                   for d, x, y, vref in cycles)
    return gain_error, offsets, residual


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        gain_error, offsets, residual = fit(read_cycles(os.path.join(folder, "residue.txt")))
    except ResidueError as error:
        print(f"residue: {error}", file=sys.stderr)
        return 1
    for decision in DECISIONS:
        print(f"offset_{NAMES[decision]}_lsb = {offsets[decision] / 2 / LSB:.4f}")
    worst = max(offsets.values(), key=abs)
    print(f"fit_residual_mv = {residual * 1e3:.4f}")
    print(f"offset_lsb = {worst / 2 / LSB:.4f}")
    print(f"gain_error_pct = {gain_error * 100:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
