#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# residue.py    residue gain error and offsets from held cycles
# ----------------------------------------------------------------------------
"""Fit the residue transfer of the held cycles of the model's residue deck.

Each line of residue.txt is one cycle: "cycle K D X Y VREF", with the
decision D, the stored input X (end of the step before the transfer), the
residue Y (end of step 7) and the reference difference VREF that C1 saw,
all differential volts. With U = 2 X - D VREF two fits are made by least
squares. The gain fit

    Y = (1 + g) U + o_D

takes one gain error g for all decisions and gives the residue_gain row.
With Y5 = X - D VREF, the output of the transfer step, the level fit

    Y = (1 + g) U + o_D + a tanh(Y5 / w)

gives the model's residue. Its step a tanh(Y5 / w) is the part of the
error that follows the level of the transfer step and saturates, which a
gain error and offsets cannot take. The width w is taken from a grid and
the rest by least squares. The level fit needs three cycles at different U
for every decision, so that its residual can show what it leaves. The
offsets are printed referred to the input (o_D / 2), in LSB of a 1.0 V full
scale.
"""

import math
import os
import sys

import linalg

FULL_SCALE = 1.0
LSB = FULL_SCALE / 1024
DECISIONS = (-1, 0, 1)
RANGE = 0.6
# Widths of the level step tried by the level fit, 10 to 300 mV; above
# 300 mV the step is nearly a straight line in y5 and no longer differs
# from the gain and the offsets.
WIDTHS = [0.01 * 30 ** (k / 34) for k in range(35)]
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


def fit_step(cycles):
    """(g, {D: o_D}, a, w, worst residual) of the level fit, w from WIDTHS."""
    for decision in DECISIONS:
        levels = {round(2 * x - d * vref, 6) for d, x, _, vref in cycles if d == decision}
        if len(levels) < 3:
            raise ResidueError(f"decision {decision:+d} needs three cycles at different inputs")
    best = None
    for width in WIDTHS:
        rows, targets = [], []
        for decision, x, y, vref in cycles:
            u = 2 * x - decision * vref
            rows.append([u] + [1.0 if decision == d else 0.0 for d in DECISIONS]
                        + [math.tanh((x - decision * vref) / width)])
            targets.append(y - u)
        columns = len(rows[0])
        normal = [[sum(r[i] * r[j] for r in rows) for j in range(columns)] for i in range(columns)]
        right = [sum(r[i] * t for r, t in zip(rows, targets)) for i in range(columns)]
        solution = solve(normal, right)
        misses = [t - sum(c * v for c, v in zip(solution, r)) for r, t in zip(rows, targets)]
        squares = sum(m * m for m in misses)
        if best is None or squares < best[0]:
            best = (squares, width, solution, max(abs(m) for m in misses))
    _, width, solution, residual = best
    offsets = dict(zip(DECISIONS, solution[1:4]))
    return solution[0], offsets, solution[4], width, residual


def cycle_error(cycles):
    """Worst |Y - U| of the cycles, the error against the ideal residue."""
    return max(abs(y - (2 * x - d * vref)) for d, x, y, vref in cycles)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        cycles = read_cycles(os.path.join(folder, "residue.txt"))
        gain_error, offsets, residual = fit(cycles)
        level = fit_step(cycles)
    except ResidueError as error:
        print(f"residue: {error}", file=sys.stderr)
        return 1
    for decision in DECISIONS:
        print(f"offset_{NAMES[decision]}_lsb = {offsets[decision] / 2 / LSB:.4f}")
    worst = max(offsets.values(), key=abs)
    print(f"fit_residual_mv = {residual * 1e3:.4f}")
    print(f"offset_lsb = {worst / 2 / LSB:.4f}")
    print(f"gain_error_pct = {gain_error * 100:.5f}")
    level_gain, level_offsets, step, width, level_residual = level
    print(f"level_gain_pct = {level_gain * 100:.5f}")
    for decision in DECISIONS:
        print(f"level_offset_{NAMES[decision]}_lsb = {level_offsets[decision] / 2 / LSB:.4f}")
    print(f"level_step_mv = {step * 1e3:.4f}")
    print(f"level_width_mv = {width * 1e3:.2f}")
    print(f"level_residual_mv = {level_residual * 1e3:.4f}")
    print(f"cycle_error_mv = {cycle_error(cycles) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
