# ----------------------------------------------------------------------------
# test_model.py    known answers for the model, its parameters and conv2
# ----------------------------------------------------------------------------

import io
import math
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import conv2  # noqa: E402
import model  # noqa: E402

LSB = 1.0 / 1024
VREF = 0.5
DECISIONS = {-1: "minus", 0: "zero", 1: "plus"}


def ideal_code(vin):
    return min(1023, max(0, math.floor(1024 * vin + 512.25)))


def reference(vin, parameters, vref=VREF):
    """(code, closest approach to a threshold) of the algorithm in Python.

    Values pass through the text of the plusargs and the inputs file, as
    they reach the model.
    """
    value = {name: float(f"{number:.9e}") for name, number in parameters.items()}
    x, total, margin = float(f"{vin:.12e}"), 0, math.inf
    for k in range(10):
        margin = min(margin, abs(x - value["threshold_hi"]), abs(x - value["threshold_lo"]))
        d = 1 if x > value["threshold_hi"] else -1 if not x > value["threshold_lo"] else 0
        total += d * (512 >> k)
        level = (value["step"] * math.tanh((x - d * vref) / value["step_width"])
                 if value["step_width"] > 0 else 0.0)
        x = (1.0 + value["gain"]) * (2.0 * x - d * vref) + value["offset_" + DECISIONS[d]] + level
    return (1024 + total) >> 1, margin


def clear_inputs(parameters, count=240, gap=1e-6):
    """Inputs over the whole range whose conversion passes no threshold closer than gap."""
    inputs = [-0.5123 + 1.0241 * (k + 0.377) / count for k in range(count)]
    return [v for v in inputs if reference(v, parameters)[1] > gap]


def settle_rows(tau, steps):
    """Rows of an exponential step of time constant tau from each start."""
    rows = []
    for start, end in steps:
        error = lambda t: (start - end) * math.exp(-t / tau)  # noqa: E731
        rows.append((start, end + error(100e-9), end + error(200e-9), end + error(390e-9), end))
    return rows


def write_settle(folder, rows):
    path = os.path.join(folder, "settle.txt")
    with open(path, "w") as handle:
        handle.write("\n")
        for k, row in enumerate(rows):
            handle.write(f"settle {k} " + " ".join(f"{v:.12e}" for v in row) + "\n")
    return path


class Settling(unittest.TestCase):

    def test_time_constant_of_an_exponential(self):
        tau, strobe = model.settling(settle_rows(25e-9, [(0.2, 0.4), (0.1, -0.3)]))
        self.assertAlmostEqual(tau * 1e9, 25.0, places=6)
        self.assertAlmostEqual(strobe, 0.4 * math.exp(-390 / 25), places=12)

    def test_slowest_cycle_is_taken_in_both_orders(self):
        slow = settle_rows(40e-9, [(0.1, -0.3)])
        fast = settle_rows(20e-9, [(0.2, 0.4)])
        for rows in (slow + fast, fast + slow):
            tau, _ = model.settling(rows)
            self.assertAlmostEqual(tau * 1e9, 40.0, places=6)

    def test_small_steps_give_no_time_constant(self):
        with self.assertRaises(model.ModelError):
            model.settling(settle_rows(25e-9, [(0.2, 0.21)]))

    def test_file_round_trip(self):
        rows = settle_rows(30e-9, [(0.2, 0.4)])
        with tempfile.TemporaryDirectory() as folder:
            read = model.read_settle(write_settle(folder, rows))
        self.assertEqual(len(read), 1)
        for a, b in zip(read[0], rows[0]):
            self.assertAlmostEqual(a, b, places=11)

    def test_missing_or_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(model.ModelError):
                model.read_settle(os.path.join(folder, "settle.txt"))
            for text in ("", "settle 0 0.1 0.2\n", "settle 0 0.1 0.2 x 0.3 0.4\n",
                         "cycle 0 0.1 0.2 0.2 0.3 0.4\n", "settle 0 0.1 0.2 0.2 0.3 nan\n"):
                path = os.path.join(folder, "settle.txt")
                with open(path, "w") as handle:
                    handle.write(text)
                with self.assertRaises(model.ModelError, msg=text):
                    model.read_settle(path)


class Records(unittest.TestCase):

    def test_sine_is_coherent_at_its_bin(self):
        values = model.sine(samples=64, cycles=5, amplitude=0.4)
        self.assertEqual(len(values), 64)
        self.assertAlmostEqual(values[0], 0.0)
        self.assertAlmostEqual(max(values), 0.4, places=2)
        self.assertEqual(math.gcd(model.SINE_BIN, model.SINE_SAMPLES), 1)
        self.assertGreaterEqual(model.SINE_SAMPLES, 4096)

    def test_ramp_passes_both_ends_with_64_samples_a_code(self):
        values = model.ramp()
        self.assertLess(values[0], -0.5)
        self.assertGreater(values[-1], 0.5)
        per_code = len(values) / (1024 * (values[-1] - values[0]))
        self.assertGreaterEqual(per_code, 64)


class Model(unittest.TestCase):

    INPUTS = [0.0, 0.3, -0.3, 0.1255, -0.47, 0.5, -0.5, 0.525, -0.525, 0.12, -0.13]

    @classmethod
    def setUpClass(cls):
        cls.build = tempfile.TemporaryDirectory()
        cls.binary = model.compile_model(cls.build.name, ROOT)

    @classmethod
    def tearDownClass(cls):
        cls.build.cleanup()

    def run_model(self, parameters, inputs):
        with tempfile.TemporaryDirectory() as folder:
            _, codes = model.convert(folder, self.binary, "case", inputs,
                                     model.plusargs(parameters, 0.5))
        return codes

    def test_ideal_parameters_give_ideal_codes(self):
        codes = self.run_model(model.ideal_parameters(), self.INPUTS)
        self.assertEqual(codes, [ideal_code(v) for v in self.INPUTS])

    def test_common_offset_shifts_the_input(self):
        parameters = model.ideal_parameters()
        for name in ("offset_minus", "offset_zero", "offset_plus"):
            parameters[name] = 8 * LSB
        inputs = [0.0003, 0.2003, -0.2997, 0.4103]
        codes = self.run_model(parameters, inputs)
        self.assertEqual(codes, [ideal_code(v + 8 * LSB) for v in inputs])

    def test_thresholds_within_the_redundancy_move_only_the_last_decision(self):
        parameters = model.ideal_parameters()
        parameters["threshold_hi"] = 0.2
        parameters["threshold_lo"] = -0.05
        parameters["settle_tau"] = 30e-9
        codes = self.run_model(parameters, self.INPUTS)
        errors = [abs(c - ideal_code(v)) for c, v in zip(codes, self.INPUTS)]
        self.assertLessEqual(max(errors), 1)
        self.assertEqual(codes[:2], [512, 819])

    def test_threshold_beyond_the_redundancy_shows(self):
        parameters = model.ideal_parameters()
        parameters["threshold_hi"] = 0.3
        codes = self.run_model(parameters, [0.14, 0.28])
        errors = [abs(c - ideal_code(v)) for c, v in zip(codes, [0.14, 0.28])]
        self.assertGreater(max(errors), 8)

    def known_answer(self, parameters):
        inputs = clear_inputs(parameters)
        self.assertGreater(len(inputs), 200)
        expected = [reference(v, parameters)[0] for v in inputs]
        self.assertEqual(self.run_model(parameters, inputs), expected)
        return inputs, expected

    def test_gain_error_of_each_sign(self):
        for sign in (+1, -1):
            parameters = model.ideal_parameters()
            parameters["gain"] = sign * 0.013
            inputs, expected = self.known_answer(parameters)
            errors = [c - ideal_code(v) for c, v in zip(expected, inputs)]
            self.assertGreater(max(abs(e) for e in errors), 3, msg=f"sign {sign}")

    def test_unequal_offsets_of_the_decisions(self):
        parameters = model.ideal_parameters()
        parameters.update(offset_minus=-9 * LSB, offset_zero=2 * LSB, offset_plus=14 * LSB,
                          gain=0.002)
        inputs, expected = self.known_answer(parameters)
        swapped = dict(parameters, offset_minus=parameters["offset_plus"],
                       offset_plus=parameters["offset_minus"])
        self.assertNotEqual(expected, [reference(v, swapped)[0] for v in inputs])

    def test_measured_thresholds_with_a_gain_error(self):
        parameters = model.ideal_parameters()
        parameters.update(threshold_hi=0.1839, threshold_lo=-0.0712, gain=-0.004,
                          offset_plus=3 * LSB)
        self.known_answer(parameters)

    def test_level_step_of_each_sign(self):
        for sign in (+1, -1):
            parameters = model.ideal_parameters()
            parameters.update(step=sign * 6 * LSB, step_width=0.05, gain=0.001)
            inputs, expected = self.known_answer(parameters)
            flat = dict(parameters, step_width=0.0)
            self.assertNotEqual(expected, [reference(v, flat)[0] for v in inputs])

    def test_thresholds_moved_by_the_limit_keep_the_codes(self):
        parameters = model.ideal_parameters()
        parameters.update(gain=-0.001, step=-0.6e-3, step_width=0.15)
        with tempfile.TemporaryDirectory() as folder, redirect_stdout(io.StringIO()):
            within = model.threshold_shift(folder, self.binary, parameters, VREF, 0.06,
                                           samples=600)
            beyond = model.threshold_shift(folder, self.binary, parameters, VREF, 0.15,
                                           samples=600)
        self.assertEqual(within, 1)
        self.assertGreater(beyond, 8)

    def test_missing_model_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(model.ModelError):
                model.convert(folder, os.path.join(folder, "none"), "case", [0.1],
                              model.plusargs(model.ideal_parameters(), 0.5))


def level_cycles(gain, offsets, levels, step=0.0, width=0.1, vref=VREF, bend=0.0):
    rows = []
    for d, x in levels:
        u = 2 * x - d * vref
        y = ((1 + gain) * u + offsets[d] + step * math.tanh((x - d * vref) / width)
             + bend * u * u)
        rows.append((d, x, y, vref))
    return rows


class Parameters(unittest.TestCase):

    LEVELS = [(0, 0.1031), (0, 0.2062), (1, 0.4124), (1, 0.3248), (1, 0.1496), (0, -0.2008),
              (-1, -0.4016), (-1, -0.3032), (-1, -0.1064)]
    GAIN = -0.7e-3
    OFFSETS = {-1: -0.2e-3, 0: 0.05e-3, 1: 0.4e-3}
    STEP = -0.3e-3
    WIDTH = model.residue.WIDTHS[10]
    THRESHOLDS = {"threshold_hi_mv": 123.906, "threshold_lo_mv": -121.5}

    def mapped(self, bend=0.0, cm=8.5, thresholds=None, step=None):
        cycles = level_cycles(self.GAIN, self.OFFSETS, self.LEVELS,
                              self.STEP if step is None else step, self.WIDTH, bend=bend)
        rows = settle_rows(25e-9, [(x, y) for _, x, y, _ in cycles])
        return model.parameters_from(cycles, rows, {} if cm is None else {"cm_error_mv": cm},
                                     self.THRESHOLDS if thresholds is None else thresholds)

    def test_block_figures_become_model_parameters(self):
        found = self.mapped()
        self.assertAlmostEqual(found["gain"], self.GAIN, places=9)
        for d, name in DECISIONS.items():
            self.assertAlmostEqual(found["offset_" + name], self.OFFSETS[d], places=9)
        self.assertAlmostEqual(found["step"], self.STEP, places=9)
        self.assertAlmostEqual(found["step_width"], self.WIDTH, places=12)
        self.assertAlmostEqual(found["threshold_hi"], 0.123906, places=9)
        self.assertAlmostEqual(found["threshold_lo"], -0.1215, places=9)
        self.assertAlmostEqual(found["settle_tau"], 25e-9, places=15)
        self.assertAlmostEqual(found["cm_error"], 8.5e-3, places=12)
        self.assertLess(found["level_residual"], 1e-11)
        self.assertGreater(found["gain_fit_residual"], 1e-5)

    def test_one_gain_for_the_row(self):
        for gain in (-0.8e-3, +0.4e-3):
            cycles = level_cycles(gain, self.OFFSETS, self.LEVELS)
            rows = settle_rows(25e-9, [(x, y) for _, x, y, _ in cycles])
            found = model.parameters_from(cycles, rows, {"cm_error_mv": 1.0}, self.THRESHOLDS)
            self.assertAlmostEqual(found["gain_error"], gain, places=10)
            self.assertAlmostEqual(found["gain"], gain, places=9)
            self.assertLess(found["gain_fit_residual"], 1e-12)

    def test_parameters_reach_the_model_by_name(self):
        words = model.plusargs(self.mapped(), VREF)
        found = {w[1:].partition("=")[0]: float(w.partition("=")[2]) for w in words}
        self.assertAlmostEqual(found["gain"], self.GAIN, places=9)
        for d, name in DECISIONS.items():
            self.assertAlmostEqual(found["offset_" + name], self.OFFSETS[d], places=9)
        self.assertAlmostEqual(found["step"], self.STEP, places=9)
        self.assertAlmostEqual(found["step_width"], self.WIDTH, places=9)
        self.assertAlmostEqual(found["threshold_hi"], 0.123906, places=9)
        self.assertAlmostEqual(found["settle_tau"], 25.0, places=4)

    def test_residual_beyond_the_bound_is_reported(self):
        self.assertLess(self.mapped(bend=1e-4)["level_residual"], model.LEVEL_RESIDUAL)
        self.assertGreater(self.mapped(bend=3e-3)["level_residual"], model.LEVEL_RESIDUAL)

    def test_residue_fit_row_holds_the_bound_of_the_code(self):
        import tomllib
        with open(os.path.join(ROOT, "signoff", "cricyc.toml"), "rb") as handle:
            rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
        row = rows["residue_fit"]
        self.assertEqual(row["figure"], "model.fit_residual_mv")
        self.assertEqual(row["unit"], "mV")
        self.assertAlmostEqual(row["max"], model.LEVEL_RESIDUAL * 1e3, places=12)

    def test_missing_or_wrong_state_fails(self):
        for cm in (None, 60.0, -1.0):
            with self.assertRaises(model.ModelError, msg=cm):
                self.mapped(cm=cm)
        with self.assertRaises(model.ModelError):
            self.mapped(thresholds={"threshold_hi_mv": 123.9})

    def test_threshold_limit_of_the_row(self):
        self.assertAlmostEqual(model.threshold_limit(ROOT), 0.060, places=12)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(model.ModelError):
                model.threshold_limit(folder)
            os.mkdir(os.path.join(folder, "signoff"))
            with open(os.path.join(folder, "signoff", "cricyc.toml"), "w") as handle:
                handle.write('[[spec]]\nname = "comparator_threshold"\nmax = 60\nunit = "mV"\n')
            with self.assertRaises(model.ModelError):
                model.threshold_limit(folder)

    def test_thresholds_moved_four_ways(self):
        moved = model.moved_thresholds(model.ideal_parameters(), VREF, 0.06)
        pairs = sorted((round(p["threshold_hi"], 9), round(p["threshold_lo"], 9)) for p in moved)
        self.assertEqual(pairs, [(0.065, -0.185), (0.065, -0.065), (0.185, -0.185), (0.185, -0.065)])


class Conv2(unittest.TestCase):

    LOG = ("conversion 0 vin 0.1255 code 640 ideal 640\n"
           "conversion 0 decisions 1 0 1\n"
           "conversion 1 vin -0.47 code 31 ideal 30\n"
           "error_lsb = 1\n")

    def test_codes_of_a_conversion_log(self):
        self.assertEqual(conv2.conversions(self.LOG), [(0.1255, 640, 640), (-0.47, 31, 30)])

    def test_missing_or_garbled_conversions_fail(self):
        for text in ("", self.LOG.splitlines()[0] + "\n",
                     self.LOG.replace("code 31", "code 31.5"),
                     self.LOG.replace("code 31", "code 1024"),
                     self.LOG.replace("ideal 30", "ideal -1")):
            with self.assertRaises(model.ModelError, msg=text):
                conv2.conversions(text)

    def test_error_of_the_deck(self):
        converted = conv2.conversions(self.LOG)
        self.assertEqual(conv2.error_lsb(self.LOG, converted), 1)
        self.assertEqual(conv2.error_lsb(self.LOG.replace("error_lsb = 1", "error_lsb = 9999"),
                                         converted), 9999)

    def test_error_below_a_code_error_or_missing_fails(self):
        converted = conv2.conversions(self.LOG)
        for text in (self.LOG.replace("error_lsb = 1", "error_lsb = 0"),
                     self.LOG.replace("error_lsb = 1\n", ""),
                     self.LOG.replace("error_lsb = 1", "error_lsb = x"),
                     self.LOG + "error_lsb = 1\n"):
            with self.assertRaises(model.ModelError, msg=text):
                conv2.error_lsb(text, converted)

    def test_larger_difference_in_both_orders(self):
        self.assertEqual(conv2.difference([640, 31], [641, 28]), 3)
        self.assertEqual(conv2.difference([640, 31], [637, 30]), 3)
        self.assertEqual(conv2.difference([31, 640], [28, 641]), 3)
        with self.assertRaises(model.ModelError):
            conv2.difference([640], [640, 30])

if __name__ == "__main__":
    unittest.main()
