# ----------------------------------------------------------------------------
# test_plots.py    datasheet curves refuse an incomplete run
# ----------------------------------------------------------------------------

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import plots  # noqa: E402


class PlotsTest(unittest.TestCase):
    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            out = os.path.join(folder, "out")
            os.makedirs(out)
            self.assertEqual(plots.main([folder, "--source", "none", "-o", out]), 1)
            self.assertEqual(os.listdir(out), [])

    def test_garbled_codes_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "codes.txt")
            with open(path, "w") as handle:
                handle.write("12\n3x\n")
            with self.assertRaises(plots.PlotError):
                plots.read_codes(path)


if __name__ == "__main__":
    unittest.main()
