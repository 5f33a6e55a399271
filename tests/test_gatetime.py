# ----------------------------------------------------------------------------
# test_gatetime.py    phase driver timing and the timed gate lines
# ----------------------------------------------------------------------------

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import gatetime  # noqa: E402
import stepgen  # noqa: E402

TCLK = 800e-9
VDD = 1.2


def trapezoid(times, edges, delay, width, start_level):
    """Level at each time of a line that flips width after each edge plus delay."""
    values = []
    for t in times:
        level = start_level
        for edge in edges:
            begin = edge + delay - width / 2
            if t >= begin + width:
                level = 1 - level
            elif t > begin:
                fraction = (t - begin) / width
                level = level + (1 - 2 * level) * fraction
                break
        values.append(VDD * level)
    return values


def clock(times):
    values = []
    for t in times:
        phase = (t - 0.5 * TCLK) % TCLK
        values.append(VDD if phase < 0.5 * TCLK else 0.0)
    return values


class MeasureTest(unittest.TestCase):

    def test_delay_and_ramp_after_each_edge(self):
        times = [k * 0.02e-9 for k in range(int(4.2e-6 / 0.02e-9))]
        rising = [(k + 0.5) * TCLK for k in range(6)]
        # a line that closes 10.4 ns after rising edges 2 and 4, opens 4.2 ns after 3 and 5
        line = trapezoid(times, [rising[2] + 10.4e-9 - 4.2e-9, rising[3], rising[4] + 6.2e-9, rising[5]],
                         4.2e-9, 0.2e-9, 0)
        found = gatetime.measure(times, clock(times), {"g_a": line}, VDD)
        delay, width = found[("g_a", "r", "r")]
        self.assertAlmostEqual(delay, 10.4e-9, delta=0.02e-9)
        self.assertAlmostEqual(width, 0.16e-9, delta=0.03e-9)
        delay, _ = found[("g_a", "f", "r")]
        self.assertAlmostEqual(delay, 4.2e-9, delta=0.02e-9)

    def test_garbled_and_missing_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "gates.txt")
            with open(path, "w") as out:
                out.write("0 0 0 0\n" * 20 + "1e-9 x 1e-9 0\n")
            with self.assertRaises(gatetime.TimingError):
                gatetime.read_columns(path, 2)
            with self.assertRaises(gatetime.TimingError):
                gatetime.read_columns(os.path.join(folder, "none.txt"), 2)

    def test_table_round_trip_and_garbled_rows(self):
        tables = {corner: {("g_a", "r", "r"): (10.4e-9 + k * 1e-9, 0.2e-9)}
                  for k, corner in enumerate(gatetime.CORNERS)}
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "timing.csv")
            with open(path, "w") as out:
                gatetime.write_table(tables, out, "a test")
            read = gatetime.read_table(path)
            self.assertAlmostEqual(read["ss_cold"][("g_a", "r", "r")][0], 11.4e-9)
            with open(path, "a") as out:
                out.write("tt,g_zz,r,r,1.0,0.1\n")
            with self.assertRaises(gatetime.TimingError):
                gatetime.read_table(path)


class CheckTest(unittest.TestCase):

    def test_worst_delay_difference(self):
        table = {("g_a", "r", "r"): (10.4e-9, 0.2e-9), ("g_b", "f", "r"): (4.2e-9, 0.2e-9)}
        measured = {("g_a", "r", "r"): (10.43e-9, 0.21e-9), ("g_b", "f", "r"): (4.1e-9, 0.2e-9)}
        delay, width, worst = gatetime.compare(measured, table)
        self.assertAlmostEqual(delay, 0.1e-9)
        self.assertAlmostEqual(width, 0.01e-9)
        self.assertEqual(worst, ("g_b", "f", "r"))

    def test_transition_missing_from_the_table_fails(self):
        with self.assertRaises(gatetime.TimingError):
            gatetime.compare({("g_x", "r", "r"): (10e-9, 0.2e-9)}, {})
        with self.assertRaises(gatetime.TimingError):
            gatetime.compare({}, {("g_x", "r", "r"): (10e-9, 0.2e-9)})

    def test_supply_picks_the_timing_set(self):
        self.assertEqual(gatetime.corner_for(1.14), "ss_cold")
        self.assertEqual(gatetime.corner_for(1.20), "tt")
        self.assertEqual(gatetime.corner_for(1.32), "ff_hot")


def full_table(close=10.4e-9, early=0.8e-9, late=4.2e-9):
    table = {}
    for group in gatetime.GROUPS:
        opening = late if group in ("a", "b", "c2y", "cdy", "cdx", "nrm", "crs") else early
        table[(f"g_{group}", "r", "r")] = (close, 0.2e-9)
        table[(f"g_{group}", "f", "r")] = (opening, 0.2e-9)
        table[(f"gb_{group}", "f", "r")] = (close + 0.1e-9, 0.2e-9)
        table[(f"gb_{group}", "r", "r")] = (opening + 0.1e-9, 0.2e-9)
    table[("strobe", "r", "f")] = (0.6e-9, 0.1e-9)
    table[("strobe", "f", "r")] = (0.5e-9, 0.1e-9)
    for line, rise, fall in (("ph1", "r", "f"), ("ph1b", "f", "r"), ("ph2", "f", "r"), ("ph2b", "r", "f")):
        table[(line, "r", rise)] = (10e-9, 0.2e-9)
        table[(line, "f", fall)] = (1e-9, 0.2e-9)
    for line in gatetime.LINES:
        table[(line, "s", "s")] = (1 if line.startswith("gb_") or line in ("ph1b", "ph2") else 0, 0.0)
    return table


class GateLineTest(unittest.TestCase):

    def test_closing_and_opening_follow_the_table(self):
        steps = stepgen.parse("sample*2 hold")
        points = stepgen.gate_points(steps, TCLK, full_table())
        # A opens late and B closes 10.4 ns after the edge of period 2
        edge = 2.5 * TCLK
        # open from power-up, A closes 10.4 ns after the first edge
        self.assertEqual(points["g_a"][0], (0.0, 0))
        self.assertAlmostEqual(points["g_a"][1][0], 0.5 * TCLK + 10.4e-9 - 0.125e-9)
        self.assertAlmostEqual(points["g_a"][-2][0], edge + 4.2e-9 + 0.125e-9)
        self.assertEqual(points["g_a"][-2][1], 0)
        self.assertAlmostEqual(points["g_b"][-3][0], edge + 10.4e-9 - 0.125e-9)
        self.assertEqual(points["gb_b"][-1][1], 0)

    def test_strobe_only_in_compare_periods(self):
        steps = stepgen.parse("sample hold compare hold")
        points = stepgen.gate_points(steps, TCLK, full_table())["strobe"]
        highs = [t for t, level in points if level == 1]
        # one pulse, from the falling edge of period 2 to the rising edge of period 3
        self.assertEqual(len(highs), 2)
        self.assertAlmostEqual(highs[0], 3 * TCLK + 0.6e-9 + 0.0625e-9)

    def test_missing_row_fails(self):
        table = full_table()
        del table[("g_x", "f", "r")]
        with self.assertRaises(ValueError):
            stepgen.gate_points(stepgen.parse("sample restore"), TCLK, table)

    def test_sibling_stands_in_for_an_untimed_group(self):
        table = full_table()
        for key in [key for key in table if key[0] in ("g_rn", "gb_rn")]:
            del table[key]
        points = stepgen.gate_points(stepgen.parse("sample transfer:-1"), TCLK, table)
        self.assertEqual(points["g_rn"][-1][1], 1)

    def test_rz_has_no_sibling(self):
        table = full_table()
        for key in [key for key in table if key[0] in ("g_rz", "gb_rz") and key[2] != "s"]:
            del table[key]
        with self.assertRaises(ValueError):
            stepgen.gate_points(stepgen.parse("sample transfer:0"), TCLK, table)


if __name__ == "__main__":
    unittest.main()
