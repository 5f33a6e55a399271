#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# linalg.py    small dense linear solve for the fits
# ----------------------------------------------------------------------------


class SingularError(Exception):
    pass


def solve(matrix, vector, smallest):
    """Gaussian elimination with partial pivoting; a pivot below smallest is singular."""
    size = len(vector)
    rows = [list(matrix[k]) + [vector[k]] for k in range(size)]
    for k in range(size):
        pivot = max(range(k, size), key=lambda r: abs(rows[r][k]))
        if abs(rows[pivot][k]) < smallest:
            raise SingularError(f"pivot {k} is below {smallest:g}")
        rows[k], rows[pivot] = rows[pivot], rows[k]
        for r in range(k + 1, size):
            factor = rows[r][k] / rows[k][k]
            for c in range(k, size + 1):
                rows[r][c] -= factor * rows[k][c]
    result = [0.0] * size
    for k in reversed(range(size)):
        result[k] = (rows[k][size] - sum(rows[k][c] * result[c] for c in range(k + 1, size))) / rows[k][k]
    return result
