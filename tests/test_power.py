# ----------------------------------------------------------------------------
# test_power.py    deck assembly and comparator replay of the power bench
# ----------------------------------------------------------------------------

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import deck  # noqa: E402
import power  # noqa: E402


SPICE = '[spice]\noptions = "method=trap reltol=3e-4"\ninit = ["set xtrtol=7"]\n'


def write(folder, name, text):
    path = os.path.join(folder, name)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return path


class Expand(unittest.TestCase):

    def test_nested_includes_are_inlined(self):
        with tempfile.TemporaryDirectory() as root:
            write(root, "signoff/cricyc.toml", SPICE)
            write(root, "a/inner.inc", "R1 a b 1k\n")
            write(root, "a/outer.inc", "C1 a 0 1p\n.include $ROOT/a/inner.inc\n")
            top = write(root, "top.sp", "title\n.include $ROOT/a/outer.inc\n"
                                        ".include local.inc\n.end\n")
            text = deck.assemble(top, root, ["/h.spice"])
        lines = text.splitlines()
        self.assertEqual(lines[0], "title")
        self.assertEqual(lines[1], ".include /h.spice")
        self.assertEqual(lines[2], ".option method=trap reltol=3e-4")
        self.assertIn("C1 a 0 1p", lines)
        self.assertIn("R1 a b 1k", lines)
        self.assertIn(".include local.inc", lines)
        self.assertNotIn("$ROOT", text)

    def test_missing_include_fails(self):
        with tempfile.TemporaryDirectory() as root:
            write(root, "signoff/cricyc.toml", SPICE)
            top = write(root, "top.sp", "title\n.include $ROOT/gone.inc\n.end\n")
            with self.assertRaises(deck.DeckError):
                deck.assemble(top, root, [])

    def test_deck_without_end_fails(self):
        with tempfile.TemporaryDirectory() as root:
            write(root, "signoff/cricyc.toml", SPICE)
            top = write(root, "top.sp", "title\nR1 a 0 1k\n")
            with self.assertRaises(deck.DeckError):
                deck.assemble(top, root, [])


class Transitions(unittest.TestCase):

    def test_edges_of_both_outputs(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "c.txt", "time hi lo\n0 0 1.2\n1e-6 0 1.2\n"
                                          "1.1e-6 1.2 1.2\n2e-6 1.2 0.1\n3e-6 0.0 0.1\n")
            hi, lo = power.transitions(path, 0.6)
        self.assertEqual(hi, [(0.0, False), (1.1e-6, True), (3e-6, False)])
        self.assertEqual(lo, [(0.0, True), (2e-6, False)])

    def test_source_levels_follow_the_edges(self):
        text = power.pwl_source("hi", "hi", [(0.0, False), (1e-6, True)], 1.2, 0.5e-6)
        self.assertIn("pwl(0 0 {tfrom + 5.02e-07} 0 {tfrom + 5.03e-07} 1.2)", text)
        self.assertIn("Rhi hi_s hi 1k", text)

    def test_edges_before_the_window_set_the_first_level(self):
        edges = [(0.0, False), (0.1e-6, True), (2e-6, False), (3e-6, True)]
        text = power.pwl_source("lo", "lo", edges, 1.2, 1e-6)
        self.assertIn("pwl(0 1.2 {tfrom + 1.002e-06} 1.2 "
                      "{tfrom + 1.003e-06} 0 {tfrom + 2.002e-06} 0 {tfrom + 2.003e-06} 1.2)", text)
        text = power.pwl_source("lo", "lo", edges[:2], 1.2, 1e-6)
        self.assertIn("pwl(0 1.2)", text)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(power.PowerError):
                power.transitions(os.path.join(folder, "none.txt"), 0.6)

    def test_garbled_rows_fail(self):
        for text in ("time hi lo\n0 0 x\n", "time hi\n0 0\n", "time hi lo\n0 0 0\n1 0\n",
                     "time hi lo\n1 0 0\n0.5 0 0\n", "time hi lo\n"):
            with tempfile.TemporaryDirectory() as folder:
                path = write(folder, "c.txt", text)
                with self.assertRaises(power.PowerError, msg=text):
                    power.transitions(path, 0.6)


class Window(unittest.TestCase):

    def test_printed_window(self):
        start, end = power.window("x\nanalog_uw = 25.7\nwindow = 6.8E-06 4.68E-05\n")
        self.assertEqual((start, end), (6.8e-6, 4.68e-5))

    def test_missing_or_garbled_window_fails(self):
        for text in ("analog_uw = 25.7\n", "window = 6.8E-06\n", "window = x 4.68E-05\n",
                     "window = 4.68E-05 6.8E-06\n", "window = 0 4.68E-05\n"):
            with self.assertRaises(power.PowerError, msg=text):
                power.window(text)


class Settings(unittest.TestCase):

    def test_options_and_init_come_from_the_configuration(self):
        with tempfile.TemporaryDirectory() as root:
            write(root, "signoff/cricyc.toml", SPICE)
            options, init = deck.settings(root)
        self.assertEqual(options, ".option method=trap reltol=3e-4")
        self.assertEqual(init, ["set xtrtol=7"])

    def test_missing_or_garbled_configuration_fails(self):
        for text in (None, "[spice]\ninit = []\n", "[library]\n", "[spice\n",
                     '[spice]\noptions = 3\n'):
            with tempfile.TemporaryDirectory() as root:
                if text is not None:
                    write(root, "signoff/cricyc.toml", text)
                with self.assertRaises(deck.DeckError, msg=text):
                    deck.settings(root)


class Failed(unittest.TestCase):

    def test_stops_errors_and_failed_measures_are_seen(self):
        for text in ("doAnalyses: TRAN:  Timestep too small; time = 4e-07",
                     "tran simulation(s) aborted", "Error: no such vector y",
                     "Simulation interrupted due to error!",
                     " meas tran y7 find y at=9.995000e-06 failed!", "ERROR: d_cosim",
                     "error: no model", "note: Measure y2 failed"):
            self.assertTrue(deck.failed("Circuit: x\n" + text + "\n"), text)

    def test_clean_log_passes(self):
        self.assertFalse(deck.failed("Circuit: x\nNo. of Data Rows : 5683\ny2 = 1e-4\n"
                                     "error_lsb = 1\n"))


class Figures(unittest.TestCase):

    def test_printed_figures(self):
        found = power.figures("x\nanalog_uw = 12.5\nnote = abc\nlogic_uw = 3e0\n")
        self.assertEqual(found, {"analog_uw": 12.5, "logic_uw": 3.0})


if __name__ == "__main__":
    unittest.main()
