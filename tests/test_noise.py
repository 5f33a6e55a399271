# ----------------------------------------------------------------------------
# test_noise.py    known answers for the sampled-noise estimate
# ----------------------------------------------------------------------------

import math
import os
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import noise  # noqa: E402
import stepgen  # noqa: E402

KT = noise.BOLTZMANN * 300.15


def sweep(low, high, per_decade=20):
    count = round(per_decade * math.log10(high / low))
    return [low * 10 ** (k / per_decade) for k in range(count + 1)]


def lowpass(frequencies, resistance, capacitance):
    corner = 1 / (2 * math.pi * resistance * capacitance)
    return [math.sqrt(4 * KT * resistance / (1 + (f / corner) ** 2)) for f in frequencies]


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def spectrum_text(frequencies, columns):
    lines = [" ".join(["frequency"] + list(columns))]
    for k, f in enumerate(frequencies):
        lines.append(" ".join([f"{f:.9e}"] + [f"{column[k]:.9e}" for column in columns.values()]))
    return "\n".join(lines) + "\n"


class Integration(unittest.TestCase):

    def test_rc_lowpass_gives_kt_over_c(self):
        # 2 kohm into 1 pF, corner 80 MHz, swept far beyond both sides
        frequencies = sweep(1e3, 1e13)
        variance = noise.integrate(frequencies, lowpass(frequencies, 2e3, 1e-12), (1e3, 1e13))
        self.assertAlmostEqual(variance / (KT / 1e-12), 1.0, delta=0.005)

    def test_white_band(self):
        frequencies = sweep(1e4, 1e6)
        variance = noise.integrate(frequencies, [1e-8] * len(frequencies), (1e4, 1e6))
        self.assertAlmostEqual(variance / (1e-16 * (1e6 - 1e4)), 1.0, delta=0.005)

    def test_band_is_honoured(self):
        frequencies = sweep(1e3, 1e7)
        whole = noise.integrate(frequencies, [1e-8] * len(frequencies), (1e3, 1e7))
        upper = noise.integrate(frequencies, [1e-8] * len(frequencies), (1e6, 1e7))
        self.assertAlmostEqual(upper / whole, (1e7 - 1e6) / (1e7 - 1e3), delta=0.005)

    def test_band_beyond_the_sweep_fails(self):
        frequencies = sweep(1e4, 1e9)
        with self.assertRaises(noise.NoiseError):
            noise.integrate(frequencies, [1e-8] * len(frequencies), (1e3, 1e9))

    def test_differential_ktc(self):
        # 2kT/C at 1 pF and 27 C is 8.29e-9 V^2, 91.0 uV
        self.assertAlmostEqual(noise.ktc_uv(1e-12, 27.0), 91.05, delta=0.05)
        self.assertAlmostEqual(noise.ktc_uv(1e-12, 85.0), 99.45, delta=0.05)


class Referral(unittest.TestCase):

    def test_store_counts_half_of_the_cycle_charges(self):
        model = noise.combine({"sample": 100e-6, "store": 80e-6,
                               "transfer": 60e-6, "restore": 60e-6})
        self.assertAlmostEqual(model["sample"], 100e-6, places=12)
        self.assertAlmostEqual(model["store"], math.sqrt(8200) * 1e-6, places=12)
        weight = (1 - 0.25 ** 9) / 0.75
        self.assertAlmostEqual(model["input"], math.sqrt(1e4 + weight * 8200) * 1e-6, places=12)

    def test_enables_follow_the_step_table(self):
        lines = noise.enable_lines("transfer")
        self.assertEqual(len(lines), len(stepgen.GROUPS))
        closed = {line.split()[0][4:] for line in lines if "{1*vdd}" in line}
        self.assertEqual(closed, {"x", "c2y", "nrm", "rz"})


class Split(unittest.TestCase):

    def setUp(self):
        self.frequencies = sweep(1e4, 1e8)
        self.flat = [1e-8] * len(self.frequencies)

    def densities(self, total):
        return {
            "onoise_spectrum": [total] * len(self.frequencies),
            "onoise_n.xdut.xcore.xnet.xap.xn.nsg13_lv_nmos": self.flat,
            "onoise_n.xdut.xcore.xnet.xap.xn.nsg13_lv_nmos_idid": self.flat,
            "onoise_n.xdut.xcore.xota.xm1a.nsg13_lv_nmos_idid": [2e-8] * len(self.frequencies),
            "onoise_rinp": self.flat,
        }

    def test_groups_add_up(self):
        variances = noise.split(self.frequencies, self.densities(math.sqrt(6) * 1e-8), (1e4, 1e8))
        self.assertAlmostEqual(variances["ota"] / variances["network"], 4.0, places=6)
        self.assertAlmostEqual(variances["bench"] / variances["network"], 1.0, places=6)
        self.assertEqual(variances["cmfb"], 0.0)

    def test_sources_that_miss_the_total_fail(self):
        with self.assertRaises(noise.NoiseError):
            noise.split(self.frequencies, self.densities(2e-8), (1e4, 1e8))

    def test_groups(self):
        self.assertEqual(noise.group_of("onoise_r.xdut.xcore.xota.xrza.r1"), "ota")
        self.assertEqual(noise.group_of("onoise_n.xdut.xhi.xmipn.nsg13_lv_nmos"), "other")
        self.assertEqual(noise.group_of("onoise_rcm"), "bench")


class Files(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="test_noise_")
        self.frequencies = sweep(1e3, 1e5)

    def test_spectrum_round_trip(self):
        columns = {"onoise_spectrum": [3e-8] * len(self.frequencies),
                   "onoise_r.xdut.xcore.xnet.r1": [3e-8] * len(self.frequencies)}
        path = write(self.folder, "s.txt", spectrum_text(self.frequencies, columns))
        frequencies, densities = noise.read_spectrum(path)
        self.assertEqual(len(frequencies), 41)
        self.assertAlmostEqual(densities["onoise_spectrum"][7], 3e-8, places=18)

    def test_missing_spectrum_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.read_spectrum(os.path.join(self.folder, "none.txt"))

    def test_garbled_spectrum_fails(self):
        columns = {"onoise_spectrum": [3e-8] * len(self.frequencies)}
        text = spectrum_text(self.frequencies, columns)
        for broken in (text.replace("3.000000000e-08", "nan", 1),
                       text.replace("3.000000000e-08", "x", 1),
                       text.replace("onoise_spectrum", "inoise_spectrum"),
                       "\n".join(text.splitlines()[:2]),
                       text.replace(" 3.000000000e-08\n", "\n", 1),
                       text.replace("3.000000000e-08", "-3e-08", 1)):
            path = write(self.folder, "s.txt", broken)
            with self.assertRaises(noise.NoiseError):
                noise.read_spectrum(path)

    def state_text(self, skip=None):
        lines = []
        for step in noise.STEPS:
            for name in noise.LEVELS:
                if (step, name) != skip:
                    lines.append(f"{step} {name} {2e-6 if name == 'itail' else 0.6}")
        return "\n" + "\n".join(lines) + "\n"

    def test_levels_round_trip(self):
        levels = noise.read_levels(write(self.folder, "l.txt", self.state_text()))
        self.assertEqual(levels["restore"]["c2bn"], 0.6)

    def test_missing_or_garbled_levels_fail(self):
        for text in (self.state_text(skip=("store", "cmc")),
                     self.state_text().replace("0.6", "abc", 1),
                     self.state_text() + "store cmc\n",
                     self.state_text() + "hold yp 0.6\n"):
            with self.assertRaises(noise.NoiseError):
                noise.read_levels(write(self.folder, "l.txt", text))
        with self.assertRaises(noise.NoiseError):
            noise.read_levels(os.path.join(self.folder, "none.txt"))


class OperatingPoint(unittest.TestCase):

    settled = {"yp": 0.61, "yn": 0.59, "xp": 0.601, "xn": 0.600, "cmc": 0.31, "itail": 4.5e-6}

    def test_match_passes(self):
        point = dict(self.settled, yp=0.6115, itail=4.56e-6)
        noise.check_operating_point("store", self.settled, point)

    def test_output_off_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.check_operating_point("store", self.settled, dict(self.settled, yn=0.595))

    def test_railed_output_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.check_operating_point("store", self.settled, dict(self.settled, yp=1.19, yn=0.01))

    def test_tail_current_off_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.check_operating_point("store", self.settled, dict(self.settled, itail=4.2e-6))

    def op_text(self):
        lines = [f"op {k} {v}" for k, v in self.settled.items()]
        lines += [f"gate {group} 1.2 0.0" for group in noise.GATES]
        return "\n" + "\n".join(lines) + "\n"

    def test_operating_point_file(self):
        folder = tempfile.mkdtemp(prefix="test_noise_")
        point, gates = noise.read_operating_point(write(folder, "op.txt", self.op_text()))
        self.assertEqual(point["itail"], 4.5e-6)
        self.assertEqual(gates["crs"], (1.2, 0.0))
        for broken in (self.op_text().replace("op cmc 0.31\n", ""),
                       self.op_text().replace("gate nrm 1.2 0.0\n", ""),
                       self.op_text().replace("gate nrm 1.2 0.0", "gate nrm 1.2")):
            with self.assertRaises(noise.NoiseError):
                noise.read_operating_point(write(folder, "op.txt", broken))

    def gates(self, step):
        closed = stepgen.closed_groups(step, noise.DECISION.get(step, ""))
        return {group: (1.2, 0.0) if group in closed else (0.0, 1.2) for group in noise.GATES}

    def test_gates_of_the_step_pass(self):
        for step in noise.STEPS:
            noise.check_gates(step, self.gates(step))

    def test_gate_of_another_step_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.check_gates("restore", self.gates("store"))

    def test_gate_between_rails_fails(self):
        gates = self.gates("store")
        gates["nrm"] = (0.7, 0.5)
        with self.assertRaises(noise.NoiseError):
            noise.check_gates("store", gates)


if __name__ == "__main__":
    unittest.main()
