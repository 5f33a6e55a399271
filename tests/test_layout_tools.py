# ----------------------------------------------------------------------------
# test_layout_tools.py    drawn schematic and summing-node capacitance
# ----------------------------------------------------------------------------

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import drawn_schematic  # noqa: E402
import summing_caps  # noqa: E402

SCHEMATIC = """* test cell
.subckt leaf a b vss
xc1 a b cap_cmim w=12.91u l=12.91u
xcw b vss cparasitic c=8f
.ends leaf
.subckt core a b vss
xleaf a b vss leaf
xm1 a b vss vss sg13_lv_nmos w=1u
+ l=0.13u
xwa a vss cparasitic
+ c=4f
.ends core
"""

EXTRACTED = """* core, extracted by Magic
.subckt core xnet_xp inp vss
X0 xnet_xp inp cap_cmim l=12.91u w=12.91u
Cw0 xnet_xp vss 2e-15
Cw1 xnet_xp inp 3f
Cw2 inp xnet_xp 1e-15
.ends
"""


class DrawnSchematicTest(unittest.TestCase):

    def test_estimates_dropped_devices_kept(self):
        text, dropped = drawn_schematic.strip(SCHEMATIC, "core")
        self.assertEqual(dropped, 2)
        self.assertNotIn("cparasitic", text)
        self.assertNotIn("c=4f", text)
        for kept in ("xc1 a b cap_cmim", "xleaf a b vss leaf", "+ l=0.13u", ".ends core"):
            self.assertIn(kept, text)

    def test_garbled_input_fails(self):
        with self.assertRaises(ValueError):
            drawn_schematic.strip(SCHEMATIC, "other")
        with self.assertRaises(ValueError):
            drawn_schematic.strip(SCHEMATIC.replace(".ends leaf", ""), "core")
        with self.assertRaises(ValueError):
            drawn_schematic.strip("xw a 0 cparasitic c=1f\n", "")

    def test_files(self):
        with tempfile.TemporaryDirectory() as folder:
            source, output = os.path.join(folder, "core.sp"), os.path.join(folder, "out.sp")
            with self.assertRaises(FileNotFoundError):
                drawn_schematic.main([source, "-o", output])
            with open(source, "w") as handle:
                handle.write(SCHEMATIC.replace("cparasitic", "cap_cmim"))
            with self.assertRaises(SystemExit):
                drawn_schematic.main([source, "-o", output])
            with open(source, "w") as handle:
                handle.write(SCHEMATIC)
            self.assertEqual(drawn_schematic.main([source, "-o", output]), 0)
            with open(output) as handle:
                self.assertEqual(handle.read().count("sg13_lv_nmos"), 1)


class SummingCapsTest(unittest.TestCase):

    def test_known_sums(self):
        caps = summing_caps.read(EXTRACTED)
        total, ground, largest, share = summing_caps.summary(caps, "xnet_xp")
        self.assertAlmostEqual(total, 6.0)
        self.assertAlmostEqual(ground, 2.0)
        self.assertEqual(largest, "inp")
        self.assertAlmostEqual(share, 4.0)
        self.assertAlmostEqual(summing_caps.summary(caps, "inp")[0], 4.0)

    def test_garbled_input_fails(self):
        with self.assertRaises(ValueError):
            summing_caps.read(EXTRACTED.replace("2e-15", "two"))
        with self.assertRaises(ValueError):
            summing_caps.read(EXTRACTED.replace(".subckt core", ".subckt other"))
        with self.assertRaises(ValueError):
            summing_caps.read(EXTRACTED.replace("Cw1 xnet_xp inp 3f", "Cw1 xnet_xp inp"))
        with self.assertRaises(KeyError):
            summing_caps.summary(summing_caps.read(EXTRACTED), "xnet_xn")

    def test_missing_file_fails(self):
        with self.assertRaises(FileNotFoundError):
            summing_caps.main([os.path.join(tempfile.gettempdir(), "no_such_core.spice")])


if __name__ == "__main__":
    unittest.main()
