# ----------------------------------------------------------------------------
# test_plots.py    datasheet curves refuse an incomplete run
# ----------------------------------------------------------------------------

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import plots  # noqa: E402

PER_CODE = 16
OVERRANGE = 40


def write_ramp(folder, widths=None, text=None):
    """Ramp codes with PER_CODE samples a code, except where widths says."""
    widths = widths or {}
    if text is None:
        codes = [0] * OVERRANGE
        for code in range(1, 1023):
            codes += [code] * widths.get(code, PER_CODE)
        codes += [1023] * OVERRANGE
        text = "".join(f"{code}\n" for code in codes)
    with open(os.path.join(folder, "ramp_codes.txt"), "w") as handle:
        handle.write(text)


class PlotsTest(unittest.TestCase):
    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            out = os.path.join(folder, "out")
            os.makedirs(out)
            self.assertEqual(plots.main([folder, "--source", "none", "-o", out]), 1)
            self.assertEqual(os.listdir(out), [])

    def test_missing_model_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            loop = os.path.join(folder, "loop", "spec", "hold_loop", "tt")
            os.makedirs(loop)
            out = os.path.join(folder, "out")
            os.makedirs(out)
            arguments = [os.path.join(folder, "loop"), "--source", "none", "-o", out,
                         "--model-run", os.path.join(folder, "absent")]
            self.assertEqual(plots.main(arguments), 1)
            self.assertEqual(os.listdir(out), [])

    def test_garbled_codes_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "codes.txt")
            with open(path, "w") as handle:
                handle.write("12\n3x\n")
            with self.assertRaises(plots.PlotError):
                plots.read_codes(path)


class RampLinearityTest(unittest.TestCase):
    def test_known_widths(self):
        # +0.5 LSB at code 300 and -0.5 LSB at code 700 keep the mean width
        with tempfile.TemporaryDirectory() as folder:
            write_ramp(folder, {300: 24, 700: 8})
            figures = plots.ramp_linearity(folder)
        dnl, inl = figures["dnl"], figures["inl"]
        self.assertEqual(len(dnl), 1022)
        self.assertEqual(len(inl), 1023)
        self.assertAlmostEqual(dnl[299], 0.5, places=9)
        self.assertAlmostEqual(dnl[699], -0.5, places=9)
        # INL at the lower transition of each code, index 0 for code 1
        self.assertAlmostEqual(inl[299], 0.0, places=9)
        self.assertAlmostEqual(inl[300], 0.5, places=9)
        self.assertAlmostEqual(inl[699], 0.5, places=9)
        self.assertAlmostEqual(inl[700], 0.0, places=9)
        self.assertAlmostEqual(figures["inl_lsb"], 0.5, places=9)

    def test_negative_bow(self):
        with tempfile.TemporaryDirectory() as folder:
            write_ramp(folder, {200: 12, 800: 20})
            figures = plots.ramp_linearity(folder)
        self.assertAlmostEqual(figures["inl"][500], -0.25, places=9)

    def test_missing_code_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_ramp(folder, {512: 0})
            with self.assertRaises(plots.PlotError):
                plots.ramp_linearity(folder)

    def test_short_ramp_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_ramp(folder, text="".join(f"{code}\n" for code in range(1, 1023)))
            with self.assertRaises(plots.PlotError):
                plots.ramp_linearity(folder)

    def test_missing_and_garbled_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(plots.PlotError):
                plots.ramp_linearity(folder)
            write_ramp(folder, text="0\n1\nseven\n1023\n")
            with self.assertRaises(plots.PlotError):
                plots.ramp_linearity(folder)


if __name__ == "__main__":
    unittest.main()
