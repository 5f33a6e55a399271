# ----------------------------------------------------------------------------
# test_loopgain.py    known answers for the Tian loop-gain reduction
# ----------------------------------------------------------------------------

import cmath
import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import loopgain  # noqa: E402

TONES = [0.75e6, 1.75e6, 2.75e6, 4.25e6, 5.75e6, 7.25e6, 9.25e6, 11.75e6]
TON = 15e-6
VTONE = 0.5e-3
ITONE = 20e-9
STEP = 2e-9


def amplifier(frequency):
    """Open-circuit OTA gain -G from vb to va: two poles."""
    return 3000 / ((1 + 1j * frequency / 2e3) * (1 + 1j * frequency / 9e6))


def impedances(frequency):
    omega = 2 * math.pi * frequency
    za = 4e3 + 1 / (1j * omega * 20e-12)
    zb = 1 / (1 / 30e3 + 1j * omega * 1.5e-12)
    return za, zb


def true_gain(frequency):
    za, zb = impedances(frequency)
    return amplifier(frequency) / (1 + za / zb)


def runs(frequency):
    """Phasors (va, vb, iab) of the voltage run and the current run."""
    gain = amplifier(frequency)
    za, zb = impedances(frequency)
    ratio = za / zb
    vz = -2j * VTONE
    vb = vz / (1 + gain + ratio)
    voltage_run = (vb - vz, vb, vb / zb)
    iz = -2j * ITONE
    v = za * iz / (1 + gain + ratio)
    current_run = (v, v, v / zb)
    return voltage_run, current_run


def write_case(folder, start=16e-6, stop=20e-6, swap=False, scale_current=1.0):
    times = [TON + k * STEP for k in range(int((stop + 1e-6 - TON) / STEP))]
    rows_v, rows_i = [], []
    for t in times:
        value_v = [0.0, 0.0, 0.0]
        value_i = [0.0, 0.0, 0.0]
        for f in TONES:
            phase = cmath.exp(2j * math.pi * f * (t - TON))
            voltage_run, current_run = runs(f)
            for k in range(3):
                value_v[k] += (voltage_run[k] * phase).real
                value_i[k] += (current_run[k] * phase).real
        if swap:
            value_v[0], value_v[1] = value_v[1], value_v[0]
        value_i[2] *= scale_current
        rows_v.append((t, *value_v))
        rows_i.append((t, *value_i))
    for name, rows in (("loop_v.txt", rows_v), ("loop_i.txt", rows_i)):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(" time va vb iab\n")
            for row in rows:
                handle.write(" ".join(f"{v:.12e}" for v in row) + "\n")
    with open(os.path.join(folder, "loop_setup.txt"), "w") as handle:
        handle.write("tones " + " ".join(f"{f:g}" for f in TONES) + "\n")
        handle.write(f"vtone {VTONE}\nitone {ITONE}\nton {TON}\n")
        handle.write(f"window hold7 {start} {stop}\n")


def true_margin():
    low, high = math.log(1e5), math.log(1e8)
    for _ in range(200):
        middle = (low + high) / 2
        if abs(true_gain(math.exp(middle))) > 1:
            low = middle
        else:
            high = middle
    crossing = math.exp(low)
    phase = math.degrees(cmath.phase(amplifier(crossing))) \
        - math.degrees(cmath.phase(1 + impedances(crossing)[0] / impedances(crossing)[1]))
    return crossing, 180 + phase


def gains(folder, start=16e-6, stop=20e-6):
    setup = loopgain.read_setup(os.path.join(folder, "loop_setup.txt"))
    run_v = loopgain.read_data(os.path.join(folder, "loop_v.txt"))
    run_i = loopgain.read_data(os.path.join(folder, "loop_i.txt"))
    return loopgain.loop_gain(run_v, run_i, setup, start, stop)


def edit(path, old, new):
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(text.replace(old, new, 1))


class LoopGainTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_gain_at_each_tone(self):
        write_case(self.folder)
        for frequency, gain in gains(self.folder):
            expected = true_gain(frequency)
            self.assertLess(abs(gain / expected - 1), 1e-3, f"at {frequency:g} Hz")

    def test_margin_of_known_loop(self):
        write_case(self.folder)
        (name, phase_margin, crossing), = loopgain.analyse(self.folder)
        true_crossing, true_phase = true_margin()
        self.assertEqual(name, "hold7")
        self.assertLess(abs(phase_margin - true_phase), 1.5)
        self.assertLess(abs(crossing / true_crossing - 1), 0.05)

    def test_swapped_sides_move_the_margin(self):
        write_case(self.folder, swap=True)
        try:
            (_, phase_margin, _), = loopgain.analyse(self.folder)
        except loopgain.LoopError:
            return
        self.assertGreater(abs(phase_margin - true_margin()[1]), 10)

    def test_doubled_current_moves_the_gain(self):
        write_case(self.folder, scale_current=2.0)
        errors = [abs(gain / true_gain(f) - 1) for f, gain in gains(self.folder)]
        self.assertGreater(max(errors), 0.1)

    def test_worst_in_both_orders(self):
        self.assertEqual(loopgain.worst([("hold7", 50.0), ("hold8", 70.0)]), ("hold7", 50.0))
        self.assertEqual(loopgain.worst([("hold7", 70.0), ("hold8", 50.0)]), ("hold8", 50.0))

    def test_missing_file_fails(self):
        write_case(self.folder)
        os.remove(os.path.join(self.folder, "loop_i.txt"))
        self.assertNotEqual(loopgain.main([self.folder]), 0)

    def test_garbled_row_fails(self):
        write_case(self.folder)
        with open(os.path.join(self.folder, "loop_v.txt"), "a") as handle:
            handle.write("1.0e-5 nan 0.1 0.2\n")
        self.assertNotEqual(loopgain.main([self.folder]), 0)

    def test_wrong_columns_fail(self):
        write_case(self.folder)
        edit(os.path.join(self.folder, "loop_v.txt"), " time va vb iab", " time vb va iab")
        self.assertNotEqual(loopgain.main([self.folder]), 0)

    def test_no_crossover_fails(self):
        write_case(self.folder)
        edit(os.path.join(self.folder, "loop_setup.txt"),
             "tones 750000 1.75e+06 2.75e+06 4.25e+06 5.75e+06 7.25e+06 9.25e+06 1.175e+07",
             "tones 9.25e+06 1.175e+07")
        self.assertNotEqual(loopgain.main([self.folder]), 0)


if __name__ == "__main__":
    unittest.main()
