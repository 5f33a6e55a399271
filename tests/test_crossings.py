# ----------------------------------------------------------------------------
# test_crossings.py    figure read-out and limits of the crossing runs
# ----------------------------------------------------------------------------

import os
import sys
import tempfile
import tomllib
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import crossings  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


class ReadOut(unittest.TestCase):

    def test_figures_of_one_bench(self):
        output = ("settle ff_hot_low: yfinal=0.48, t_settle_ns=245.7, note=abc\n"
                  "hold_loop ff_hot_low: pm_deg=71.2\n")
        self.assertEqual(crossings.parse("settle", output),
                         {"settle.yfinal": 0.48, "settle.t_settle_ns": 245.7})
        self.assertEqual(crossings.parse("hold_loop", output), {"hold_loop.pm_deg": 71.2})

    def test_no_line_gives_no_figure(self):
        self.assertEqual(crossings.parse("settle", "row hold_settling, not measured\n"), {})


class Judge(unittest.TestCase):

    def test_bounds_both_ways(self):
        self.assertEqual(crossings.judge("f", 61.0, (60, None, "r")), "met")
        self.assertEqual(crossings.judge("f", 59.0, (60, None, "r")), "missed")
        self.assertEqual(crossings.judge("f", 349.0, (None, 350, "r")), "met")
        self.assertEqual(crossings.judge("f", 351.0, (None, 350, "r")), "missed")
        self.assertEqual(crossings.judge("f", -2.5, (-2, 2, "r")), "missed")
        self.assertEqual(crossings.judge("f", None, (-2, 2, "r")), "no figure")


class Configuration(unittest.TestCase):

    def test_written_configuration_reads_back(self):
        with open(os.path.join(ROOT, "signoff", "cricyc.toml"), "rb") as handle:
            config = tomllib.load(handle)
        with open(os.path.join(ROOT, config["include"]), "rb") as handle:
            limits = tomllib.load(handle)
        text = crossings.configuration(config, limits, ["settle", "hold_loop"])
        written = tomllib.loads(text)
        self.assertEqual([c["name"] for c in written["corner"]],
                         [c["name"] for c in crossings.CROSSINGS])
        self.assertEqual([b["name"] for b in written["bench"]], ["settle", "hold_loop"])
        self.assertEqual(written["spice"], config["spice"])
        with self.assertRaises(KeyError):
            crossings.configuration(config, limits, ["nosuchbench"])


if __name__ == "__main__":
    unittest.main()


class TableTest(unittest.TestCase):

    def test_title_rules_and_count_of_misses(self):
        rows = [("ota_gain", "ota_ac.gain_db", "min 66", "ff_hot_low", 82.3, "met"),
                ("residue_gain", "model.gain_error_pct", "-0.1 to 0.1", "ff_hot_low", -0.114, "missed"),
                ("hold_phase_margin", "hold_loop.pm_deg", "min 60", "ff_hot_wcs", None, "no figure")]
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "crossings.rst")
            crossings.write_table(path, rows, "test run")
            with open(path) as handle:
                lines = handle.read().splitlines()
        self.assertEqual(len(lines[0]), len(lines[1]))
        self.assertEqual(lines[0], lines[2])
        self.assertIn("     - none", lines)
        self.assertEqual(lines[-1], "1 figures met their limits and 2 were missed or not printed. "
                                    "Every such case stands in signoff/pending with its reason.")
