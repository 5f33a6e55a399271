# ----------------------------------------------------------------------------
# test_spectrum.py    known answers for the coherent FFT figures
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
TOOL = os.path.join(HERE, "..", "tools", "spectrum.py")

COUNT = 4096
MIDDLE = 32768
AMPLITUDE = 30000.0


def tones(parts, count=COUNT, middle=MIDDLE):
    """Integer codes of a sum of (bin, amplitude) tones."""
    n = numpy.arange(count)
    signal = numpy.full(count, float(middle))
    for index, (bin_, amplitude) in enumerate(parts):
        signal += amplitude * numpy.sin(2 * math.pi * bin_ * n / count + 0.3 * index)
    return numpy.round(signal).astype(int)


def run(codes=None, text=None, bits=16):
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


class KnownTones(unittest.TestCase):

    def test_one_spur_sets_sndr_and_sfdr(self):
        result, figures = run(tones([(101, AMPLITUDE), (337, AMPLITUDE / 1000)]))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["sndr_db"], 60.0, delta=0.1)
        self.assertAlmostEqual(figures["sfdr_db"], 60.0, delta=0.1)
        self.assertAlmostEqual(figures["enob"], (60.0 - 1.76) / 6.02, delta=0.02)
        self.assertAlmostEqual(figures["signal_dbfs"], 20 * math.log10(AMPLITUDE / 32768), delta=0.01)
        self.assertEqual(figures["signal_bin"], 101)

    def test_twice_the_spur_costs_six_db(self):
        _, figures = run(tones([(101, AMPLITUDE), (337, AMPLITUDE / 500)]))
        self.assertAlmostEqual(figures["sndr_db"], 60.0 - 20 * math.log10(2), delta=0.1)

    def test_two_spurs_add_in_power(self):
        expected = -10 * math.log10(1e-6 + 0.25e-6)
        _, figures = run(tones([(101, AMPLITUDE), (337, AMPLITUDE / 1000),
                                (555, AMPLITUDE / 2000)]))
        self.assertAlmostEqual(figures["sndr_db"], expected, delta=0.1)
        self.assertAlmostEqual(figures["sfdr_db"], 60.0, delta=0.1)

    def test_largest_spur_in_either_order(self):
        for low, high in ((1000, 2000), (2000, 1000)):
            _, figures = run(tones([(101, AMPLITUDE), (337, AMPLITUDE / low),
                                    (555, AMPLITUDE / high)]))
            self.assertAlmostEqual(figures["sfdr_db"], 60.0, delta=0.1)

    def test_tone_found_above_and_below_its_spur(self):
        for signal_bin, spur_bin in ((101, 1501), (1501, 101)):
            _, figures = run(tones([(signal_bin, AMPLITUDE), (spur_bin, AMPLITUDE / 1000)]))
            self.assertEqual(figures["signal_bin"], signal_bin)
            self.assertAlmostEqual(figures["sndr_db"], 60.0, delta=0.1)

    def test_ideal_ten_bit_quantiser(self):
        _, figures = run(tones([(1021, 511.0)], middle=511.5), bits=10)
        self.assertAlmostEqual(figures["sndr_db"], 6.02 * 10 + 1.76, delta=0.3)
        self.assertAlmostEqual(figures["enob"], 10.0, delta=0.05)


class BadRecords(unittest.TestCase):

    def assertRefused(self, result, words):
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(words, result.stderr)
        self.assertNotIn(" = ", result.stdout)

    def test_missing_file(self):
        result, _ = run()
        self.assertRefused(result, "cannot read")

    def test_empty_file(self):
        result, _ = run(text="\n\n")
        self.assertRefused(result, "no codes")

    def test_garbled_line(self):
        codes = list(tones([(101, AMPLITUDE)]))
        text = "".join(f"{code}\n" for code in codes[:50]) + "51 2.5e3\n"
        result, _ = run(text=text)
        self.assertRefused(result, "codes.txt:51: '51 2.5e3' is not an integer code")

    def test_code_out_of_range(self):
        result, _ = run(tones([(101, 511.0)], middle=511.5).tolist() + [1024], bits=10)
        self.assertRefused(result, "code 1024 is outside 0 to 1023")

    def test_short_record(self):
        result, _ = run(tones([(3, AMPLITUDE)], count=32))
        self.assertRefused(result, "at least 64")

    def test_record_not_coherent(self):
        n = numpy.arange(COUNT)
        codes = numpy.round(MIDDLE + AMPLITUDE * numpy.sin(2 * math.pi * 101.37 * n / COUNT))
        result, _ = run(codes.astype(int))
        self.assertRefused(result, "not coherent")

    def test_constant_record(self):
        result, _ = run([512] * COUNT, bits=10)
        self.assertRefused(result, "no tone")


if __name__ == "__main__":
    unittest.main()
