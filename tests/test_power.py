# ----------------------------------------------------------------------------
# test_power.py    deck assembly, replay, checks and split of the power bench
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import re  # noqa: E402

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

    def test_comb_corners_around_each_replayed_edge(self):
        hi = [(0.0, False), (1.0e-6, True)]
        lo = [(0.0, True), (1.0e-6, False), (0.2e-6, True)]
        text = power.comb_source((hi, lo), 0.5e-6)
        self.assertIn("pwl(0 0 {tfrom + 5.0225e-07} 1m {tfrom + 5.025e-07} 0 "
                      "{tfrom + 5.0275e-07} 1m)", text)
        self.assertIn("Rcomb_replay comb_replay 0 1G", text)

    def test_garbled_rows_fail(self):
        for text in ("time hi lo\n0 0 x\n", "time hi\n0 0\n", "time hi lo\n0 0 0\n1 0\n",
                     "time hi lo\n1 0 0\n0.5 0 0\n", "time hi lo\n"):
            with tempfile.TemporaryDirectory() as folder:
                path = write(folder, "c.txt", text)
                with self.assertRaises(power.PowerError, msg=text):
                    power.transitions(path, 0.6)


VDD = 1.2
NAMES = power.ENABLES


def states_of(ds):
    """Enables of an ideal conversion, one tuple a period."""
    steps = {}
    for p in range(power.PERIODS):
        steps[p] = set()
    for k, p in enumerate(power.TRANSFERS):
        steps[p] = {power.SELECT[ds[k]], "x", "c2y", "nrm"}
    return [tuple(name in steps[p] for name in NAMES) for p in range(power.PERIODS)]


def comparator_rows(ds, start=0.0, period=1.0):
    """A table of hi and lo that holds each decision over its period."""
    rows = [(start, 0.0, VDD)]
    for p, d in zip(power.TAKES, ds):
        hi, lo = {+1: (VDD, VDD), 0: (0.0, VDD), -1: (0.0, 0.0)}[d]
        rows.append((start + (p + 0.5) * period, hi, lo))
        rows.append((start + (p + 1.0) * period, hi, lo))
    rows.append((start + power.PERIODS * period, 0.0, VDD))
    return rows


# Decisions of the analog run at tt, vin = +0.3 V, code 819
D819 = [+1, 0, +1, 0, -1, 0, +1, 0, -1, 0]


class Levels(unittest.TestCase):

    def test_levels_between_rows(self):
        rows = [(0.0, 0.0, 1.2), (1.0, 1.2, 1.2), (2.0, 1.2, 0.0)]
        self.assertEqual(power.levels(rows, [0.0, 0.9, 1.05, 2.0], VDD, "t"),
                         [(False, True), (True, True), (True, True), (True, False)])

    def test_level_between_the_rails_fails(self):
        rows = [(0.0, 0.0), (1.0, 1.2)]
        with self.assertRaises(power.PowerError):
            power.levels(rows, [0.5], VDD, "t")
        self.assertEqual(power.levels(rows, [0.1, 0.9], VDD, "t"), [(False,), (True,)])

    def test_time_outside_the_data_fails(self):
        rows = [(1.0, 0.0), (2.0, 0.0)]
        for time in (0.5, 2.5):
            with self.assertRaises(power.PowerError, msg=time):
                power.levels(rows, [time], VDD, "t")

    def test_table_reads_named_columns(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "e.txt", "time a b\n0 0 1.2\n1e-9 1.2 0\n")
            self.assertEqual(power.table(path, ("a", "b")), [(0.0, 0.0, 1.2), (1e-9, 1.2, 0.0)])
            with self.assertRaises(power.PowerError):
                power.table(path, ("a", "c"))


class Decisions(unittest.TestCase):

    def test_code_of_known_decisions(self):
        self.assertEqual(power.code_of([+1] * 10), 1023)
        self.assertEqual(power.code_of([-1] * 10), 0)
        self.assertEqual(power.code_of([0] * 10), 512)
        self.assertEqual(power.code_of([+1] + [0] * 9), 768)
        self.assertEqual(power.code_of([-1] + [0] * 9), 256)
        self.assertEqual(power.code_of([0] * 9 + [-1]), 511)
        self.assertEqual(power.code_of([0] * 9 + [+1]), 512)
        self.assertEqual(power.code_of(D819), 819)

    def test_decisions_read_from_the_comparators(self):
        rows = comparator_rows(D819, start=2.0)
        self.assertEqual(power.decisions(rows, 2.0, 2.0 + power.PERIODS, VDD), D819)

    def test_hi_without_lo_fails(self):
        rows = comparator_rows([+1] * 10)
        rows[3] = (rows[3][0], VDD, 0.0)
        rows[4] = (rows[4][0], VDD, 0.0)
        with self.assertRaises(power.PowerError):
            power.decisions(rows, 0.0, power.PERIODS, VDD)

    def test_run_with_its_own_decisions_passes(self):
        power.check_run("logic", states_of(D819), D819, 819)

    def test_transfer_that_selects_another_decision_fails(self):
        for recorded, taken in ((+1, -1), (-1, +1), (0, +1), (+1, 0)):
            ds = [recorded] * 10
            states = states_of([taken] * 10)
            with self.assertRaises(power.PowerError, msg=(recorded, taken)):
                power.check_run("logic", states, ds, power.code_of(ds))

    def test_transfer_with_two_or_no_references_fails(self):
        states = states_of(D819)
        both = list(states[power.TRANSFERS[1]])
        both[NAMES.index("rp")] = True
        states[power.TRANSFERS[1]] = tuple(both)
        with self.assertRaises(power.PowerError):
            power.check_run("logic", states, D819, 819)
        states = states_of(D819)
        states[power.TRANSFERS[0]] = tuple(False for _ in NAMES)
        with self.assertRaises(power.PowerError):
            power.check_run("logic", states, D819, 819)

    def test_code_that_the_decisions_do_not_give_fails(self):
        for code in (817, 818, 820):
            with self.assertRaises(power.PowerError, msg=code):
                power.check_run("logic", states_of(D819), D819, code)

    def test_enables_compared_in_both_orders(self):
        analog = states_of(D819)
        power.compare_states(analog, states_of(D819))
        other = list(D819)
        other[2] = -other[2]
        for first, second in ((analog, states_of(other)), (states_of(other), analog)):
            with self.assertRaises(power.PowerError):
                power.compare_states(first, second)
        late = list(analog)
        late[20] = tuple(not v for v in late[20])
        with self.assertRaises(power.PowerError):
            power.compare_states(analog, late)
        with self.assertRaises(power.PowerError):
            power.compare_states(analog, analog[:-1])


# Figures of an analog run whose pins and sources balance at 28.5 uW
ANALOG = {"analog_uw": 28.5,
          "source_vdd_uw": 24.5, "source_vcm_uw": 0.5, "source_vrefp_uw": 1.5,
          "source_vrefn_uw": -0.5, "source_clk_uw": 0.3, "source_vinp_uw": 1.2,
          "source_vinn_uw": 1.0, "source_rst_uw": 0.0,
          "pin_bias_uw": 1.2, "pin_hi_uw": 2.0, "pin_lo_uw": 1.5, "pin_phasegen_uw": 3.0,
          "pin_buffers_uw": 0.8, "pin_ota_uw": 16.0, "pin_cmfb_uw": 0.01,
          "pin_scnet_uw": -0.01, "pin_cmpbias1_uw": 1.1, "pin_cmpbias2_uw": 1.0,
          "pin_cmref_uw": 1.2}


class Split(unittest.TestCase):

    def test_parts_of_a_known_run(self):
        parts, total, error = power.split(ANALOG, 2.0)
        self.assertAlmostEqual(total, 30.5)
        self.assertAlmostEqual(error, 0.0)
        self.assertAlmostEqual(parts["ota_uw"], 16.0 + 1.2 - 1.1 - 1.0 - 1.2)
        self.assertAlmostEqual(parts["cmfb_uw"], 1.21)
        self.assertAlmostEqual(parts["comparators_uw"], 5.6)
        self.assertAlmostEqual(parts["phasegen_uw"], 3.3)
        self.assertAlmostEqual(parts["references_uw"], 1.5)
        self.assertAlmostEqual(parts["inputs_uw"], 2.2)
        self.assertAlmostEqual(parts["logic_uw"], 2.0)

    def test_parts_that_do_not_add_up_fail(self):
        for name, value in (("pin_hi_uw", 2.02), ("pin_ota_uw", 8.0),
                            ("source_vcm_uw", 1.0), ("analog_uw", 28.4)):
            analog = dict(ANALOG, **{name: value})
            with self.assertRaises(power.PowerError, msg=name):
                power.split(analog, 2.0)

    def test_missing_figure_fails(self):
        analog = dict(ANALOG)
        del analog["pin_buffers_uw"]
        with self.assertRaises(power.PowerError):
            power.split(analog, 2.0)


SENSED = """title
.subckt leaf vdd out
R1 vdd out 1k
R2 out 0 1k
.ends leaf
.subckt pair vdd a b
xone vdd a leaf
xtwo vdd
+ b leaf
.ends pair
Vdd vdd 0 1
Rb vdd ib 3k
xtop vdd a b pair
xb ib 0 leaf
.control
xnot a sentence
.endc
.end
"""

SENSORS = ((None, ("xb",), "ib", "bias"), ("pair", ("xone",), "vdd", "one"),
           ("pair", ("xt*",), "vdd", "two"))


class Sensors(unittest.TestCase):

    def test_sources_in_series_with_the_named_pins(self):
        text = power.place_sensors(SENSED, SENSORS)
        lines = text.splitlines()
        self.assertIn("xone vdd_one a leaf", lines)
        self.assertIn("xtwo vdd_two b leaf", lines)
        self.assertIn("xb ib_bias 0 leaf", lines)
        self.assertIn("xtop vdd a b pair", lines)
        self.assertIn("xnot a sentence", lines)
        self.assertLess(lines.index("Vsense_two vdd vdd_two 0"), lines.index(".ends pair"))
        self.assertLess(lines.index("Vsense_bias ib ib_bias 0"), lines.index(".end"))
        self.assertEqual(text.count("Vsense_"), 3)

    def test_sensed_currents_in_ngspice(self):
        body = power.place_sensors(SENSED, SENSORS).replace(
            ".control\nxnot a sentence\n",
            ".control\nop\nprint i(vdd) i(v.xtop.vsense_one) i(v.xtop.vsense_two) i(vsense_bias)\n")
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "case.sp", body)
            result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder,
                                    capture_output=True, text=True)
        found = dict(re.findall(r"^(\S+) = (\S+)$", result.stdout, re.MULTILINE))
        self.assertAlmostEqual(float(found["i(v.xtop.vsense_one)"]), 0.5e-3)
        self.assertAlmostEqual(float(found["i(v.xtop.vsense_two)"]), 0.5e-3)
        self.assertAlmostEqual(float(found["i(vsense_bias)"]), 0.25e-3)
        self.assertAlmostEqual(float(found["i(vdd)"]), -1.25e-3)

    def test_missing_instance_or_node_fails(self):
        for sensors in (((None, ("xc",), "ib", "bias"),),
                        (("pair", ("xone",), "vcc", "one"),),
                        (("leaf", ("xone",), "vdd", "one"),)):
            with self.assertRaises(power.PowerError, msg=sensors):
                power.place_sensors(SENSED, sensors)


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
