# ----------------------------------------------------------------------------
# test_linearity.py    known answers for the ramp-histogram DNL and INL
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
import tempfile
import unittest

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
TOOL = os.path.join(HERE, "..", "tools", "linearity.py")
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import linearity  # noqa: E402

TOP = 1023
PER_CODE = 16
OVERRANGE = 40


def ramp(widths=None, per_code=PER_CODE):
    """Codes of a ramp with per_code samples a code, except where widths says."""
    widths = widths or {}
    codes = [0] * OVERRANGE
    for code in range(1, TOP):
        codes += [code] * widths.get(code, per_code)
    return codes + [TOP] * OVERRANGE


def run(codes=None, text=None, bits=10):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "codes.txt")
        if codes is not None:
            text = "".join(f"{code}\n" for code in codes)
        if text is not None:
            with open(path, "w") as handle:
                handle.write(text)
        result = subprocess.run([sys.executable, TOOL, path, "--bits", str(bits)],
                                capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


class KnownRamps(unittest.TestCase):

    def test_ideal_ramp(self):
        result, figures = run(ramp())
        self.assertEqual(result.returncode, 0, result.stderr)
        for name in ("dnl_lsb", "dnl_min_lsb", "dnl_max_lsb", "inl_lsb", "missing_codes"):
            self.assertEqual(figures[name], 0.0, name)

    def test_known_widths(self):
        # +0.5, +0.25 and -0.75 LSB, which keep the mean width at 16 samples
        _, figures = run(ramp({300: 24, 500: 20, 700: 4}))
        self.assertAlmostEqual(figures["dnl_max_lsb"], 0.5, places=4)
        self.assertAlmostEqual(figures["dnl_min_lsb"], -0.75, places=4)
        self.assertAlmostEqual(figures["dnl_lsb"], 0.75, places=4)
        self.assertAlmostEqual(figures["inl_lsb"], 0.75, places=4)
        self.assertEqual(figures["missing_codes"], 0)

    def test_inl_keeps_its_sign(self):
        figures = linearity.measure(numpy.array(ramp({300: 8, 700: 24})), 10)
        self.assertAlmostEqual(figures["inl"][300], -0.5, places=6)
        self.assertAlmostEqual(figures["inl"][299], 0.0, places=6)
        self.assertAlmostEqual(figures["inl"][700], 0.0, places=6)
        self.assertAlmostEqual(figures["dnl"][299], -0.5, places=6)

    def test_worst_dnl_in_either_order(self):
        cases = [({300: 24, 700: 4}, 0.75), ({300: 4, 700: 24}, 0.75),
                 ({300: 28, 700: 12}, 0.75), ({300: 12, 700: 28}, 0.75)]
        for widths, worst in cases:
            _, figures = run(ramp(widths))
            mean = (PER_CODE * (TOP - 1) + sum(w - PER_CODE for w in widths.values())) / (TOP - 1)
            expected = max(abs(w / mean - 1) for w in widths.values())
            self.assertAlmostEqual(figures["dnl_lsb"], expected, places=4, msg=str(widths))
            self.assertAlmostEqual(figures["dnl_lsb"], worst, delta=0.01, msg=str(widths))

    def test_missing_code(self):
        _, figures = run(ramp({400: 0, 401: 32}))
        self.assertEqual(figures["missing_codes"], 1)
        self.assertAlmostEqual(figures["dnl_min_lsb"], -1.0, places=4)
        self.assertAlmostEqual(figures["dnl_max_lsb"], 1.0, places=4)


class BadRecords(unittest.TestCase):

    def assertRefused(self, result, words):
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(words, result.stderr)
        self.assertNotIn(" = ", result.stdout)

    def test_missing_file(self):
        result, _ = run()
        self.assertRefused(result, "cannot read")

    def test_empty_file(self):
        result, _ = run(text="")
        self.assertRefused(result, "no codes")

    def test_garbled_line(self):
        text = "".join(f"{code}\n" for code in ramp()[:99]) + "0x1f\n"
        result, _ = run(text=text)
        self.assertRefused(result, "codes.txt:100: '0x1f' is not an integer code")

    def test_negative_code(self):
        result, _ = run(ramp() + [-1])
        self.assertRefused(result, "code -1 is outside 0 to 1023")

    def test_ramp_short_of_an_end(self):
        result, _ = run([code for code in ramp() if code != TOP])
        self.assertRefused(result, "does not reach both code 0 and code 1023")

    def test_too_few_samples(self):
        result, _ = run(ramp(per_code=4))
        self.assertRefused(result, "at least 8")


if __name__ == "__main__":
    unittest.main()
