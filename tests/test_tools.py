# ----------------------------------------------------------------------------
# test_tools.py    enable waveforms, step limiters and the stdcell netlist writer
# ----------------------------------------------------------------------------

import json
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import combgen  # noqa: E402
import netlist2spice  # noqa: E402
import stepgen  # noqa: E402


class StepgenTest(unittest.TestCase):

    def test_plan_words(self):
        self.assertEqual(stepgen.parse("sample*3 transfer:+1 residue"),
                         [("sample", "", 3), ("transfer", "+1", 1), ("residue", "", 1)])

    def test_bad_plans_fail(self):
        for plan in ("", "sample*0", "hold:+1", "transfer", "transfer:2", "flip"):
            with self.assertRaises(ValueError, msg=plan):
                stepgen.parse(plan)

    def test_decision_picks_one_reference(self):
        for decision, group in (("+1", "rp"), ("-1", "rn"), ("0", "rz")):
            closed = stepgen.closed_groups("transfer", decision)
            self.assertIn(group, closed)
            self.assertEqual(len(closed & {"rp", "rn", "rz"}), 1)

    def test_edges_follow_the_clock(self):
        points, periods = stepgen.waveforms(stepgen.parse("sample*2 hold"), 800e-9)
        self.assertEqual(periods, 3)
        # A opens and B closes just after the rising edge at 2.5 periods
        self.assertEqual(points["a"][0], (0.0, 1))
        self.assertAlmostEqual(points["a"][-1][0], 2.5 * 800e-9 + stepgen.ENABLE_DELAY
                               + stepgen.EDGE)
        self.assertEqual(points["a"][-1][1], 0)
        self.assertEqual(points["b"][-1][1], 1)

    def test_first_period_of_each_occurrence(self):
        found = dict(stepgen.first_periods(stepgen.parse("sample*3 hold residue hold*2 residue")))
        self.assertEqual(found, {"first_sample_1": 0, "first_hold_1": 3, "first_residue_1": 4,
                                 "first_hold_2": 5, "first_residue_2": 7})

    def test_no_step_shorts_a_reference(self):
        for name in stepgen.STEPS:
            for decision in ("+1", "-1", "0") if name == "transfer" else ("",):
                closed = stepgen.closed_groups(name, decision)
                self.assertFalse({"nrm", "crs"} <= closed, name)
                self.assertFalse({"b", "a"} <= closed, name)


def netlist(cells, ports):
    return {"modules": {"top": {
        "ports": ports,
        "cells": cells,
        "netnames": {"a": {"bits": [2]}, "y": {"bits": [3]}, "z": {"bits": [4]}},
    }}}


PINS = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "sg13g2_buf_1": ["X", "A", "VDD", "VSS"]}


class CombgenTest(unittest.TestCase):
    def written(self, argv):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "limit.inc")
            self.assertEqual(combgen.main(argv + ["-o", path]), 0)
            with open(path) as handle:
                return handle.read()

    def test_tone_ends_with_the_ramp(self):
        text = self.written(["tone", "--end", "0.5e-6", "--freq", "100e6"])
        self.assertIn("u(500n - time)*sin(2*pi*100e6*time)", text)
        self.assertIn("Climit_ramp limit_ramp 0 1p", text)
        self.assertNotIn("pwl", text)

    def test_edge_corners_follow_both_edges(self):
        text = self.written(["edge", "--first", "1e-9", "--last", "2e-9", "--step", "0.5e-9"])
        for corner in ("1.000n", "1.500n", "2.000n", "401.000n", "402.000n", "800.000n"):
            self.assertIn(corner, text)
        self.assertNotIn("2.500n", text)

    def test_bad_limiters_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "limit.inc")
            self.assertEqual(combgen.main(["tone", "--end", "0", "-o", path]), 2)
            self.assertEqual(combgen.main(["tone", "--end", "1e-6", "--freq", "-1", "-o", path]), 2)
            self.assertEqual(combgen.main(["edge", "--last", "0.5e-6", "-o", path]), 2)


class NetlistTest(unittest.TestCase):

    def test_pin_order_is_the_kits(self):
        text, count = netlist2spice.convert(netlist(
            {"u1": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [3]}}},
            {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}}),
            PINS, "top")
        self.assertEqual(count, 1)
        self.assertIn("xu1 y a vdd vss sg13g2_inv_1", text)
        self.assertIn(".subckt top a y vdd vss", text)

    def test_shared_output_gets_a_buffer(self):
        text, _ = netlist2spice.convert(netlist(
            {"u1": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [3]}}},
            {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]},
             "z": {"direction": "output", "bits": [3]}}),
            PINS, "top")
        self.assertIn("xport_z z y vdd vss sg13g2_buf_1", text)

    def test_unknown_cell_fails(self):
        with self.assertRaises(netlist2spice.NetlistError):
            netlist2spice.convert(netlist(
                {"u1": {"type": "sg13g2_nokit_1", "connections": {"A": [2], "Y": [3]}}},
                {"a": {"direction": "input", "bits": [2]}}), PINS, "top")

    def test_unconnected_pin_fails(self):
        with self.assertRaises(netlist2spice.NetlistError):
            netlist2spice.convert(netlist(
                {"u1": {"type": "sg13g2_inv_1", "connections": {"A": [2]}}},
                {"a": {"direction": "input", "bits": [2]}}), PINS, "top")

    def test_garbled_json_fails(self):
        folder = tempfile.mkdtemp()
        path = os.path.join(folder, "broken.json")
        with open(path, "w") as handle:
            handle.write("{ not json")
        cells = os.path.join(folder, "cells.sp")
        with open(cells, "w") as handle:
            handle.write(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
        self.assertNotEqual(netlist2spice.main([path, cells, "--top", "top",
                                                "-o", os.path.join(folder, "out.sp")]), 0)


if __name__ == "__main__":
    unittest.main()


class ConvertReadTest(unittest.TestCase):

    def setUp(self):
        import convert
        self.read = convert.read_result

    def test_code_and_ideal(self):
        text = "conversion 0 vin 0.3 code 819 ideal 819\nerror_lsb = 0\n"
        self.assertEqual(self.read(text), (819, 819))

    def test_lower_case_error_name_is_no_failure(self):
        self.assertEqual(self.read("error_lsb = 1\nconversion 0 vin -0.49 code 11 ideal 10\n"),
                         (11, 10))

    def test_stopped_run_fails(self):
        text = ("doAnalyses: TRAN:  Timestep too small; time = 9.6e-06\n"
                "conversion 0 vin 0.3 code 819 ideal 819\n")
        self.assertIsNone(self.read(text))

    def test_missing_done_fails(self):
        text = "conversion 0 gave no done pulse\nconversion 0 vin 0.3 code -9999 ideal 819\n"
        self.assertIsNone(self.read(text))

    def test_garbled_line_fails(self):
        self.assertIsNone(self.read("conversion 0 vin 0.3 code x ideal 819\n"))
        self.assertIsNone(self.read(""))
