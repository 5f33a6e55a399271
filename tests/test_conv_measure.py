# ----------------------------------------------------------------------------
# test_conv_measure.py    known answers for the code read-out of conversions
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TCLK = 800e-9
TSTART = 9.5 * TCLK
TCONV = 50 * TCLK


def code_sources(codes, done=True, swap_bits=False):
    """PWL sources that hold each code and the done pulse in period 49."""
    lines = []
    for bit in range(10):
        points = ["0 0"]
        for k, code in enumerate(codes):
            source_bit = 9 - bit if swap_bits else bit
            level = 1.2 if (code >> source_bit) & 1 else 0.0
            start = TSTART + (50 * k + 48) * TCLK
            points.append(f"{start:.9g} 0 {start + 1e-9:.9g} {level}")
            points.append(f"{start + TCLK:.9g} {level} {start + TCLK + 1e-9:.9g} 0")
        lines.append(f"Vcode{bit} code{bit} 0 pwl({' '.join(points)})")
    points = ["0 0"]
    if done:
        for k in range(len(codes)):
            start = TSTART + (50 * k + 48) * TCLK
            points.append(f"{start:.9g} 0 {start + 1e-9:.9g} 1.2 "
                          f"{start + TCLK:.9g} 1.2 {start + TCLK + 1e-9:.9g} 0")
    lines.append(f"Vdone done 0 pwl({' '.join(points)})")
    lines.append("Vbias ibias 0 0.3")
    return "\n".join(lines)


def decision_sources(decisions):
    """Comparator outputs hi and lo that give each conversion's decisions."""
    levels = {+1: (1.2, 1.2), 0: (0.0, 1.2), -1: (0.0, 0.0)}
    hi, lo = ["0 0"], ["0 0"]
    for k, sequence in enumerate(decisions):
        for j, decision in enumerate(sequence):
            start = TSTART + (50 * k + 11 + 4 * j) * TCLK - 0.5 * TCLK
            high, low = levels[decision]
            hi.append(f"{start:.9g} {high}")
            lo.append(f"{start:.9g} {low}")
            hi.append(f"{start + 2 * TCLK:.9g} {high}")
            lo.append(f"{start + 2 * TCLK:.9g} {low}")
    return "\n".join([f"Vhi xadc.hi 0 pwl({' '.join(hi)})",
                      f"Vlo xadc.lo 0 pwl({' '.join(lo)})"])


FIRST = [+1, 0, -1, +1, 0, 0, -1, -1, +1, 0]
SECOND = [-1, -1, 0, +1, +1, -1, 0, +1, 0, -1]


def run(codes, inputs, decisions=(FIRST, SECOND), **options):
    folder = tempfile.mkdtemp()
    try:
        inputs = list(inputs) + [inputs[-1]] * (4 - len(inputs))
        deck = "\n".join([
            "conv_measure known-answer case",
            f".csparam tclk = {TCLK}", ".csparam vrefv = 0.5", ".csparam vddv = 1.2",
            f".csparam tstart = {TSTART}", f".csparam tconv = {TCONV}",
            f".csparam nconv = {len(codes)}",
            *[f".csparam vin{k}v = {v}" for k, v in enumerate(inputs)],
            code_sources(codes, **options),
            decision_sources(list(decisions)[:len(codes)]),
            f".include {ROOT}/benches/conv_measure.inc",
            ".end", ""])
        with open(os.path.join(folder, "case.sp"), "w") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=120)
        found = re.findall(r"^error_lsb = (\S+)", result.stdout, re.MULTILINE)
        if not found:
            raise AssertionError("no error_lsb printed:\n" + result.stdout[-2000:])
        return float(found[-1]), result.stdout
    finally:
        shutil.rmtree(folder)


class ConvMeasureTest(unittest.TestCase):

    def test_exact_codes(self):
        # ideal codes: floor(1024 vin / 1.0 + 512.25)
        error, text = run([640, 30], [0.1255, -0.4700])
        self.assertEqual(error, 0)
        self.assertIn("code 640 ideal 640", text)
        self.assertIn("code 30 ideal 30", text)

    def test_decisions_in_order(self):
        _, text = run([640, 30], [0.1255, -0.4700])
        printed = re.findall(r"^conversion (\d) decisions (.*)$", text, re.MULTILINE)
        self.assertEqual(len(printed), 2)
        for (index, values), expected in zip(printed, (FIRST, SECOND)):
            self.assertEqual([int(float(v)) for v in values.split()], expected, index)

    def test_worst_in_both_orders(self):
        self.assertEqual(run([641, 27], [0.1255, -0.4700])[0], 3)
        self.assertEqual(run([643, 29], [0.1255, -0.4700])[0], 3)

    def test_full_scale_clamps(self):
        self.assertEqual(run([1023, 0], [0.6, -0.6])[0], 0)

    def test_swapped_bits_fail(self):
        self.assertGreater(run([640, 30], [0.1255, -0.4700], swap_bits=True)[0], 2)

    def test_missing_done_fails(self):
        self.assertEqual(run([640, 30], [0.1255, -0.4700], done=False)[0], 9999)


if __name__ == "__main__":
    unittest.main()
