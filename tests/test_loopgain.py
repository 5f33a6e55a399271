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


def add_tone(value_v, value_i, runs_of_tone, phase):
    voltage_run, current_run = runs_of_tone
    for k in range(3):
        value_v[k] += (voltage_run[k] * phase).real
        value_i[k] += (current_run[k] * phase).real


def append_rows(rows_v, rows_i, t, value_v, value_i, swap, scale_current):
    if swap:
        value_v[0], value_v[1] = value_v[1], value_v[0]
    value_i[2] *= scale_current
    rows_v.append((t, *value_v))
    rows_i.append((t, *value_i))


def write_runs(folder, rows_v, rows_i):
    for name, rows in (("loop_v.txt", rows_v), ("loop_i.txt", rows_i)):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(" time va vb iab\n")
            for row in rows:
                handle.write(" ".join(f"{v:.12e}" for v in row) + "\n")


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
            add_tone(value_v, value_i, runs(f), cmath.exp(2j * math.pi * f * (t - TON)))
        append_rows(rows_v, rows_i, t, value_v, value_i, swap, scale_current)
    write_runs(folder, rows_v, rows_i)
    with open(os.path.join(folder, "loop_setup.txt"), "w") as handle:
        handle.write("tones " + " ".join(f"{f:g}" for f in TONES) + "\n")
        handle.write(f"vtone {VTONE}\nitone {ITONE}\nton {TON}\n")
        handle.write(f"window hold7 {start} {stop}\n")


def true_margin(scale=1.0):
    low, high = math.log(1e5), math.log(1e8)
    for _ in range(200):
        middle = (low + high) / 2
        if abs(scale * true_gain(math.exp(middle))) > 1:
            low = middle
        else:
            high = middle
    crossing = math.exp(low)
    phase = math.degrees(cmath.phase(amplifier(crossing))) \
        - math.degrees(cmath.phase(1 + impedances(crossing)[0] / impedances(crossing)[1]))
    return crossing, 180 + phase


# Switched loop: each step has its own tones, its own loop and a clock ripple
CLOCK = 800e-9
CLOCKED = [
    # name, tone start, window start, window stop, tones, gain scale
    ("cmfb6", 2.0e-6, 4.4e-6, 8.4e-6, [3.0e6, 5.25e6], 1.0),
    ("cmfb7", 8.4e-6, 10.8e-6, 14.8e-6, [2.0e6, 2.75e6], 0.5),
]


def clocked_runs(frequency, scale):
    """Phasors of a loop whose amplifier gain is scaled, as runs() gives them."""
    gain = scale * amplifier(frequency)
    za, zb = impedances(frequency)
    ratio = za / zb
    vz = -2j * VTONE
    vb = vz / (1 + gain + ratio)
    iz = -2j * ITONE
    v = za * iz / (1 + gain + ratio)
    return (vb - vz, vb, vb / zb), (v, v, v / zb)


def background(t, drift, since):
    """Clock ripple on a drifting mean, and a settling tail if asked."""
    ripple = sum(4e-3 / k * math.cos(2 * math.pi * k * t / CLOCK + 0.7 * k) for k in range(1, 12))
    if drift == "settling":
        return (1 + 0.1 * math.exp(-since / 1.6e-6)) * ripple + 3e-3 * math.exp(-since / 2e-6)
    return ripple + 1e-3 * t / 4e-6


def write_clocked(folder, cases=CLOCKED, drift="linear", clock=True, swap=False,
                  scale_current=1.0):
    stop = max(case[3] for case in cases)
    rows_v, rows_i = [], []
    for k in range(int(round(stop / STEP)) + 1):
        t = k * STEP
        since = t - max([case[1] for case in cases if case[1] <= t], default=0.0)
        level = background(t, drift, since)
        value_v = [level, level, 1e-6 * level]
        value_i = [level, level, 1e-6 * level]
        for _, origin, _, end, tones, scale in cases:
            if not origin <= t < end:
                continue
            for f in tones:
                add_tone(value_v, value_i, clocked_runs(f, scale),
                         cmath.exp(2j * math.pi * f * (t - origin)))
        append_rows(rows_v, rows_i, t, value_v, value_i, swap, scale_current)
    write_runs(folder, rows_v, rows_i)
    with open(os.path.join(folder, "loop_setup.txt"), "w") as handle:
        handle.write(f"vtone {VTONE}\nitone {ITONE}\n")
        if clock:
            handle.write(f"clock {CLOCK}\n")
        for name, origin, start, end, tones, _ in cases:
            handle.write(f"window {name} {start} {end} {origin} "
                         + " ".join(f"{f:g}" for f in tones) + "\n")


def clocked_gains(folder):
    setup = loopgain.read_setup(os.path.join(folder, "loop_setup.txt"))
    run_v = loopgain.read_data(os.path.join(folder, "loop_v.txt"))
    run_i = loopgain.read_data(os.path.join(folder, "loop_i.txt"))
    return {name: loopgain.loop_gain(run_v, run_i, setup, start, stop, tones, origin)
            for name, start, stop, origin, tones in setup["windows"]}


def interpolated_margin(tones, scale):
    """The margin the reduction must find from exact gains at the same tones."""
    return loopgain.margin([(f, scale * true_gain(f)) for f in tones])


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



class ClockedLoopTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def analyse(self):
        return {name: (phase_margin, crossing)
                for name, phase_margin, crossing in loopgain.analyse(self.folder)}

    def test_gain_under_drifting_ripple(self):
        write_clocked(self.folder)
        gains = clocked_gains(self.folder)
        for name, *_, scale in CLOCKED:
            for frequency, gain in gains[name]:
                expected = scale * true_gain(frequency)
                self.assertLess(abs(gain / expected - 1), 1e-4, f"{name} at {frequency:g} Hz")

    def test_margins_of_known_loops(self):
        write_clocked(self.folder)
        found = self.analyse()
        for name, *_, tones, scale in CLOCKED:
            crossing, phase_margin = interpolated_margin(tones, scale)
            self.assertLess(abs(found[name][0] - phase_margin), 0.05, name)
            self.assertLess(abs(found[name][1] / crossing - 1), 1e-3, name)
            true_crossing, true_phase = true_margin(scale)
            self.assertLess(abs(found[name][0] - true_phase), 3, name)
            self.assertLess(abs(found[name][1] / true_crossing - 1), 0.1, name)

    def test_settling_tail_stays_small(self):
        write_clocked(self.folder, drift="settling")
        found = self.analyse()
        for name, *_, tones, scale in CLOCKED:
            self.assertLess(abs(found[name][0] - interpolated_margin(tones, scale)[1]), 1, name)

    def test_plain_transform_misreads_the_ripple(self):
        write_clocked(self.folder, clock=False)
        gains = clocked_gains(self.folder)
        errors = [abs(gain / (scale * true_gain(f)) - 1)
                  for name, *_, scale in CLOCKED for f, gain in gains[name]]
        self.assertGreater(max(errors), 0.03)

    def test_lower_window_sets_the_margin_in_both_orders(self):
        lowest = min(interpolated_margin(tones, scale)[1] for *_, tones, scale in CLOCKED)
        for cases in (CLOCKED, CLOCKED[::-1]):
            write_clocked(self.folder, cases=cases)
            results = loopgain.analyse(self.folder)
            self.assertEqual([name for name, _, _ in results], [case[0] for case in cases])
            self.assertGreater(abs(results[0][1] - results[1][1]), 10)
            _, phase_margin = loopgain.worst([(n, p) for n, p, _ in results])
            self.assertLess(abs(phase_margin - lowest), 0.05)

    def test_swapped_sides_move_the_margin(self):
        write_clocked(self.folder, swap=True)
        try:
            found = self.analyse()
        except loopgain.LoopError:
            return
        for name, *_, tones, scale in CLOCKED:
            self.assertGreater(abs(found[name][0] - interpolated_margin(tones, scale)[1]), 10)

    def test_doubled_current_moves_the_gain(self):
        write_clocked(self.folder, scale_current=2.0)
        gains = clocked_gains(self.folder)
        errors = [abs(gain / (scale * true_gain(f)) - 1)
                  for name, *_, scale in CLOCKED for f, gain in gains[name]]
        self.assertGreater(min(errors), 0.1)

    def test_clock_images_are_refused(self):
        loopgain.check_images([0.5e6, 1.0e6], 1.2e-6, 5.2e-6, CLOCK)
        for tones in ([0.5e6, 0.75e6], [0.5e6, 1.75e6], [0.625e6, 1.5e6], [1.0e6, 2.5e6]):
            with self.assertRaises(loopgain.LoopError, msg=tones):
                loopgain.check_images(tones, 1.2e-6, 5.2e-6, CLOCK)
        cases = [("cmfb1", 0.4e-6, 1.2e-6, 5.2e-6, [0.5e6, 0.75e6], 1.0)]
        write_clocked(self.folder, cases=cases)
        self.assertNotEqual(loopgain.main([self.folder]), 0)

    def test_window_of_part_periods_is_refused(self):
        cases = [("cmfb1", 0.4e-6, 1.2e-6, 5.6e-6, [1.0e6, 2.0e6], 1.0)]
        write_clocked(self.folder, cases=cases)
        with self.assertRaises(loopgain.LoopError):
            self.analyse()

    def test_garbled_windows_fail(self):
        for old, new in (("window cmfb6 4.4e-06 8.4e-06 2e-06 3e+06 5.25e+06",
                          "window cmfb6 4.4e-06 8.4e-06 2e-06 3e+06"),
                         ("window cmfb6 4.4e-06 8.4e-06 2e-06", "window cmfb6 4.4e-06 8.4e-06 two"),
                         ("window cmfb6 4.4e-06", "window cmfb6 4.4e-06e"),
                         ("clock 8e-07", "clock -8e-07"),
                         ("clock 8e-07", "clock")):
            write_clocked(self.folder)
            edit(os.path.join(self.folder, "loop_setup.txt"), old, new)
            self.assertNotEqual(loopgain.main([self.folder]), 0, new)

    def test_missing_tones_fail(self):
        write_clocked(self.folder)
        edit(os.path.join(self.folder, "loop_setup.txt"),
             "window cmfb6 4.4e-06 8.4e-06 2e-06 3e+06 5.25e+06", "window cmfb6 4.4e-06 8.4e-06")
        self.assertNotEqual(loopgain.main([self.folder]), 0)


if __name__ == "__main__":
    unittest.main()
