# ----------------------------------------------------------------------------
# test_residue.py    known answers for the residue fit
# ----------------------------------------------------------------------------

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import residue  # noqa: E402

VREF = 0.5
PLAN = [(0, 0.2), (1, 0.4), (1, 0.3), (1, 0.1), (-1, -0.3), (0, -0.1), (-1, -0.2)]


def cycles(gain_error, offsets, vref=VREF):
    """Cycles of an ideal chain with a known gain error and known offsets."""
    rows = []
    for decision, x in PLAN:
        y = (1 + gain_error) * (2 * x - decision * vref) + offsets[decision]
        rows.append((decision, x, y, vref))
    return rows


def write(folder, rows):
    with open(os.path.join(folder, "residue.txt"), "w") as handle:
        for k, (d, x, y, vref) in enumerate(rows):
            handle.write(f"cycle {k} {d} {x:.9f} {y:.9f} {vref:.9f}\n")


def run(folder):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = residue.main([folder])
    figures = {}
    for line in out.getvalue().splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return status, figures, err.getvalue()


class Fit(unittest.TestCase):

    def test_known_gain_error_and_offsets(self):
        offsets = {-1: -0.7e-3, 0: 0.1e-3, 1: 0.5e-3}
        gain_error, fitted, residual = residue.fit(cycles(-2.5e-3, offsets))
        self.assertAlmostEqual(gain_error, -2.5e-3, places=9)
        for d in offsets:
            self.assertAlmostEqual(fitted[d], offsets[d], places=9)
        self.assertLess(residual, 1e-9)

    def test_sign_and_factor_of_two(self):
        small = residue.fit(cycles(+1e-3, {-1: 0, 0: 0, 1: 0}))[0]
        large = residue.fit(cycles(+2e-3, {-1: 0, 0: 0, 1: 0}))[0]
        self.assertAlmostEqual(small, 1e-3, places=9)
        self.assertAlmostEqual(large / small, 2.0, places=6)
        self.assertAlmostEqual(residue.fit(cycles(-1e-3, {-1: 0, 0: 0, 1: 0}))[0], -1e-3, places=9)

    def test_reference_taken_from_the_cycle(self):
        rows = cycles(0.0, {-1: 0, 0: 0, 1: 0}, vref=0.48)
        self.assertAlmostEqual(residue.fit(rows)[0], 0.0, places=9)

    def test_printed_figures_and_worst_offset_both_orders(self):
        for offsets, worst in (({-1: -0.8e-3, 0: 0.0, 1: 0.3e-3}, -0.8e-3),
                               ({-1: 0.3e-3, 0: 0.0, 1: -0.8e-3}, -0.8e-3)):
            with tempfile.TemporaryDirectory() as folder:
                write(folder, cycles(-1e-3, offsets))
                status, figures, _ = run(folder)
            self.assertEqual(status, 0)
            self.assertAlmostEqual(figures["gain_error_pct"], -0.1, places=4)
            self.assertAlmostEqual(figures["offset_lsb"], worst / 2 * 1024, places=3)


class BadInput(unittest.TestCase):

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            status, figures, err = run(folder)
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})
        self.assertIn("cannot read", err)

    def test_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, cycles(0.0, {-1: 0, 0: 0, 1: 0}))
            with open(os.path.join(folder, "residue.txt"), "a") as handle:
                handle.write("cycle 7 +1 0.3 nan 0.5\n")
            status, figures, err = run(folder)
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})

    def test_decision_out_of_range_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            rows = cycles(0.0, {-1: 0, 0: 0, 1: 0})
            rows[0] = (2, 0.2, 0.4, VREF)
            write(folder, rows)
            status, _, _ = run(folder)
        self.assertEqual(status, 1)

    def test_failed_measure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            rows = cycles(0.0, {-1: 0, 0: 0, 1: 0})
            rows[3] = (1, 9.0, 9.0, VREF)
            write(folder, rows)
            status, figures, err = run(folder)
        self.assertEqual(status, 1)
        self.assertIn("residue range", err)

    def test_one_cycle_of_a_decision_fails(self):
        rows = [r for r in cycles(0.0, {-1: 0, 0: 0, 1: 0}) if not (r[0] == -1 and r[1] == -0.2)]
        with self.assertRaises(residue.ResidueError):
            residue.fit(rows)

    def test_empty_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            open(os.path.join(folder, "residue.txt"), "w").close()
            status, _, err = run(folder)
        self.assertEqual(status, 1)
        self.assertIn("no cycle", err)


if __name__ == "__main__":
    unittest.main()
