# ----------------------------------------------------------------------------
# test_records.py    tables of the long records
# ----------------------------------------------------------------------------

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import records  # noqa: E402


def sample(run, number, text):
    folder = os.path.join(run, "spec", "offset", f"tt_sample_{number}")
    os.makedirs(folder)
    with open(os.path.join(folder, "run.log"), "w") as out:
        out.write(text)


class MismatchTest(unittest.TestCase):

    def test_statistics_and_failures(self):
        with tempfile.TemporaryDirectory() as run:
            for number, value in ((1, 0.1), (2, -0.1), (3, 0.3), (10, -0.3)):
                sample(run, number, f"y2_v = 1e-5\nvos_lsb = {value}\n")
            sample(run, 4, "vos_lsb = 1000\n")
            sample(run, 5, "Error: ngspice stopped\n")
            values, failed = records.mismatch(run)
            self.assertEqual(sorted(values), [1, 2, 3, 10])
            self.assertEqual([number for number, _ in failed], [4, 5])
            text = records.mismatch_table(values, failed, "a test")
            self.assertIn("Sigma (LSB)                0.2582", text)
            self.assertIn("- sample 4: the bench's failure value", text)
            self.assertIn("- sample 5: Error: ngspice stopped", text)

    def test_no_samples_fail(self):
        with tempfile.TemporaryDirectory() as run:
            with self.assertRaises(records.RecordError):
                records.mismatch(run)
            sample(run, 1, "vos_lsb = 0.1\n")
            with self.assertRaises(records.RecordError):
                records.mismatch(run)


class LinearityTest(unittest.TestCase):

    def test_corner_without_figures_is_listed(self):
        with tempfile.TemporaryDirectory() as run:
            folder = os.path.join(run, "spec", "model", "tt")
            os.makedirs(folder)
            with open(os.path.join(folder, "command.log"), "w") as out:
                out.write("dnl_lsb = 0.21\ninl_lsb = 0.4\nmissing_codes = 0\nsndr_db = 60.5\n")
            text = records.linearity_table(records.linearity(run), "a test", 1024)
            self.assertIn("0.21", text)
            self.assertIn("No figure at ss_cold, ff_hot.", text)
            with self.assertRaises(records.RecordError):
                records.linearity(os.path.join(run, "none"))


if __name__ == "__main__":
    unittest.main()
