# ----------------------------------------------------------------------------
# test_residue.py    known answers for the residue fit
# ----------------------------------------------------------------------------

import io
import math
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import residue  # noqa: E402

VREF = 0.5
PLAN = [(0, 0.1031), (0, 0.2062), (1, 0.4124), (1, 0.3248), (1, 0.1496), (0, -0.2008),
        (-1, -0.4016), (-1, -0.3032), (-1, -0.1064)]


def cycles(gain_error, offsets, vref=VREF):
    """Cycles of an ideal chain with a known gain error and known offsets."""
    return level_cycles({d: gain_error for d in offsets}, offsets, vref)


def level_cycles(gains, offsets, vref=VREF, bend=0.0, step=0.0, width=0.1):
    """Cycles with a gain error and an offset for each decision, a step in
    Y5 = X - D VREF of height step and width width, and a bend U**2."""
    rows = []
    for decision, x in PLAN:
        u = 2 * x - decision * vref
        y = ((1 + gains[decision]) * u + offsets[decision] + bend * u * u
             + step * math.tanh((x - decision * vref) / width))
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


class Levels(unittest.TestCase):

    OFFSETS = {-1: 0.3e-3, 0: -0.1e-3, 1: 0.6e-3}
    WIDTH = residue.WIDTHS[12]

    def test_gain_offsets_and_step_of_each_sign(self):
        for gain, step in ((-1.5e-3, -0.4e-3), (+0.8e-3, +0.25e-3)):
            rows = level_cycles({d: gain for d in residue.DECISIONS}, self.OFFSETS,
                                step=step, width=self.WIDTH)
            fitted, offsets, height, width, residual = residue.fit_step(rows)
            self.assertAlmostEqual(fitted, gain, places=9)
            for d in residue.DECISIONS:
                self.assertAlmostEqual(offsets[d], self.OFFSETS[d], places=9)
            self.assertAlmostEqual(height, step, places=9)
            self.assertAlmostEqual(width, self.WIDTH, places=12)
            self.assertLess(residual, 1e-11)

    def test_no_step_gives_a_zero_height(self):
        rows = level_cycles({d: -1e-3 for d in residue.DECISIONS}, self.OFFSETS)
        gain, _, height, _, residual = residue.fit_step(rows)
        self.assertAlmostEqual(gain, -1e-3, places=9)
        self.assertLess(abs(height), 1e-9)
        self.assertLess(residual, 1e-11)

    def test_error_of_another_form_shows_in_the_residual(self):
        gains = {-1: -1.5e-3, 0: +0.8e-3, 1: -0.4e-3}
        _, _, _, _, residual = residue.fit_step(level_cycles(gains, self.OFFSETS))
        self.assertGreater(residual, 2e-5)

    def test_cycle_error_against_the_ideal_residue(self):
        rows = level_cycles({-1: 0, 0: 0, 1: 0}, {-1: 0, 0: 0, 1: 0})
        self.assertLess(residue.cycle_error(rows), 1e-15)
        rows[7] = (-1, -0.3032, 2 * -0.3032 + VREF - 0.7e-3, VREF)
        self.assertAlmostEqual(residue.cycle_error(rows), 0.7e-3, places=12)

    def test_printed_level_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, level_cycles({d: -1.5e-3 for d in residue.DECISIONS}, self.OFFSETS,
                                       step=-0.4e-3, width=self.WIDTH))
            status, figures, _ = run(folder)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["level_gain_pct"], -0.15, places=4)
        self.assertAlmostEqual(figures["level_step_mv"], -0.4, places=3)
        self.assertAlmostEqual(figures["level_offset_plus_lsb"], 0.6e-3 / 2 * 1024, places=3)
        self.assertLess(figures["level_residual_mv"], 1e-3)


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
        rows = [r for r in cycles(0.0, {-1: 0, 0: 0, 1: 0}) if r[0] != -1 or r[1] == -0.4016]
        with self.assertRaises(residue.ResidueError):
            residue.fit(rows)

    def test_two_cycles_of_a_decision_fail_the_level_fit(self):
        rows = [r for r in cycles(0.0, {-1: 0, 0: 0, 1: 0}) if r[1] != -0.3032]
        residue.fit(rows)
        with self.assertRaises(residue.ResidueError):
            residue.fit_step(rows)

    def test_empty_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            open(os.path.join(folder, "residue.txt"), "w").close()
            status, _, err = run(folder)
        self.assertEqual(status, 1)
        self.assertIn("no cycle", err)


if __name__ == "__main__":
    unittest.main()
