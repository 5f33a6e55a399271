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
VTONE = 0.5e-3
ITONE = 20e-9
STEP = 2e-9
CLOCK = 800e-9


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


def responses(frequency, scale):
    """Phasors (va, vb, iab) under the voltage tones and under the current tones."""
    gain = scale * amplifier(frequency)
    za, zb = impedances(frequency)
    ratio = za / zb
    vz = -2j * VTONE
    vb = vz / (1 + gain + ratio)
    iz = -2j * ITONE
    v = za * iz / (1 + gain + ratio)
    return (vb - vz, vb, vb / zb), (v, v, v / zb)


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


def interpolated_margin(tones, scale):
    """The margin the reduction must find from exact gains at the same tones."""
    return loopgain.margin([(f, scale * true_gain(f)) for f in tones])


# Windows of one run: name, voltage tones on, voltage span start, current
# tones on (voltage off), current span start, current tones off, own tones
# or None, gain scale
HELD = [
    ("hold7", 15e-6, 16e-6, 20e-6, 21e-6, 25e-6, None, 1.0),
    ("hold8", 25e-6, 26e-6, 30e-6, 31e-6, 35e-6, None, 0.5),
]
CLOCKED = [
    ("cmfb6", 2.0e-6, 4.4e-6, 8.4e-6, 10.8e-6, 14.8e-6, [3.0e6, 5.25e6], 1.0),
    ("cmfb7", 14.8e-6, 17.2e-6, 21.2e-6, 23.6e-6, 27.6e-6, [2.0e6, 2.75e6], 0.5),
]


def ripple_background(t, drift, since):
    """Clock ripple on a drifting mean, and a settling tail if asked."""
    ripple = sum(4e-3 / k * math.cos(2 * math.pi * k * t / CLOCK + 0.7 * k) for k in range(1, 12))
    if drift == "settling":
        return (1 + 0.1 * math.exp(-since / 1.6e-6)) * ripple + 3e-3 * math.exp(-since / 2e-6)
    return ripple + 1e-3 * t / 4e-6


def window_line(case):
    name, von, vstart, ion, istart, ioff, tones, _ = case
    line = f"window {name} {vstart:g} {ion:g} {von:g} {istart:g} {ioff:g} {ion:g}"
    if tones:
        line += " " + " ".join(f"{f:g}" for f in tones)
    return line


def write_run(folder, cases, first=None, drift=None, clock=True, swap=False,
              scale_current=1.0):
    """One transient in which each window plays voltage tones, then current tones."""
    first = min(case[1] for case in cases) - 1e-6 if first is None else first
    stop = max(case[5] for case in cases)
    starts = sorted([case[1] for case in cases] + [case[3] for case in cases])
    rows = []
    for k in range(int(round(first / STEP)), int(round(stop / STEP)) + 1):
        t = k * STEP
        level = 0.0
        if drift:
            since = t - max([s for s in starts if s <= t], default=0.0)
            level = ripple_background(t, drift, since)
        value = [level, level, 1e-6 * level]
        for _, von, _, ion, _, ioff, tones, scale in cases:
            if von <= t < ion:
                kind, origin = 0, von
            elif ion <= t < ioff:
                kind, origin = 1, ion
            else:
                continue
            for f in tones or TONES:
                response = responses(f, scale)[kind]
                phase = cmath.exp(2j * math.pi * f * (t - origin))
                for column in range(3):
                    value[column] += (response[column] * phase).real
                if kind == 1:
                    value[2] += (scale_current - 1) * (response[2] * phase).real
        if swap:
            value[0], value[1] = value[1], value[0]
        rows.append((t, *value))
    with open(os.path.join(folder, "loop.txt"), "w") as handle:
        handle.write(" time va vb iab\n")
        for row in rows:
            handle.write(" ".join(f"{v:.12e}" for v in row) + "\n")
    with open(os.path.join(folder, "loop_setup.txt"), "w") as handle:
        if any(case[6] is None for case in cases):
            handle.write("tones " + " ".join(f"{f:g}" for f in TONES) + "\n")
        handle.write(f"vtone {VTONE}\nitone {ITONE}\n")
        if drift and clock:
            handle.write(f"clock {CLOCK}\n")
        for case in cases:
            handle.write(window_line(case) + "\n")


def gains(folder):
    setup = loopgain.read_setup(os.path.join(folder, "loop_setup.txt"))
    rows = loopgain.read_data(os.path.join(folder, "loop.txt"))
    return {window.name: loopgain.loop_gain(rows, setup, window) for window in setup["windows"]}


def edit(path, old, new):
    with open(path) as handle:
        text = handle.read()
    if old not in text:
        raise AssertionError(f"'{old}' is not in {path}")
    with open(path, "w") as handle:
        handle.write(text.replace(old, new, 1))


class RunFolder(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.setup_path = os.path.join(self.folder, "loop_setup.txt")

    def analyse(self):
        return {name: (phase_margin, crossing)
                for name, phase_margin, crossing in loopgain.analyse(self.folder)}

    def assert_gains(self, cases, tolerance):
        found = gains(self.folder)
        for name, *_, scale in cases:
            for frequency, gain in found[name]:
                expected = scale * true_gain(frequency)
                self.assertLess(abs(gain / expected - 1), tolerance, f"{name} at {frequency:g} Hz")


class LoopGainTest(RunFolder):

    def test_gain_at_each_tone(self):
        write_run(self.folder, HELD)
        self.assert_gains(HELD, 1e-3)

    def test_margins_of_known_loops(self):
        write_run(self.folder, HELD)
        found = self.analyse()
        self.assertEqual(list(found), ["hold7", "hold8"])
        for name, *_, scale in HELD:
            true_crossing, true_phase = true_margin(scale)
            self.assertLess(abs(found[name][0] - true_phase), 1.5, name)
            self.assertLess(abs(found[name][1] / true_crossing - 1), 0.05, name)
        self.assertGreater(found["hold8"][0] - found["hold7"][0], 5)

    def test_window_moved_by_one_step_reads_the_other_loop(self):
        write_run(self.folder, HELD)
        edit(self.setup_path, "window hold8 2.6e-05 3e-05 2.5e-05 3.1e-05 3.5e-05 3e-05",
             "window hold8 1.6e-05 2e-05 1.5e-05 2.1e-05 2.5e-05 2e-05")
        found = self.analyse()
        self.assertLess(abs(found["hold8"][0] - found["hold7"][0]), 0.01)

    def test_spans_named_the_wrong_way_round_fail(self):
        write_run(self.folder, HELD[:1])
        edit(self.setup_path, "window hold7 1.6e-05 2e-05 1.5e-05 2.1e-05 2.5e-05 2e-05",
             "window hold7 2.1e-05 2.5e-05 2e-05 1.6e-05 2e-05 1.5e-05")
        try:
            found = self.analyse()
        except loopgain.LoopError:
            return
        self.assertGreater(abs(found["hold7"][0] - true_margin()[1]), 10)

    def test_swapped_sides_move_the_margin(self):
        write_run(self.folder, HELD[:1], swap=True)
        try:
            found = self.analyse()
        except loopgain.LoopError:
            return
        self.assertGreater(abs(found["hold7"][0] - true_margin()[1]), 10)

    def test_doubled_current_moves_the_gain(self):
        write_run(self.folder, HELD[:1], scale_current=2.0)
        errors = [abs(gain / true_gain(f) - 1) for f, gain in gains(self.folder)["hold7"]]
        self.assertGreater(max(errors), 0.1)

    def test_worst_in_both_orders(self):
        self.assertEqual(loopgain.worst([("hold7", 50.0), ("hold8", 70.0)]), ("hold7", 50.0))
        self.assertEqual(loopgain.worst([("hold7", 70.0), ("hold8", 50.0)]), ("hold8", 50.0))

    def test_missing_file_fails(self):
        write_run(self.folder, HELD[:1])
        os.remove(os.path.join(self.folder, "loop.txt"))
        self.assertNotEqual(loopgain.main([self.folder]), 0)

    def test_garbled_row_fails(self):
        write_run(self.folder, HELD[:1])
        with open(os.path.join(self.folder, "loop.txt"), "a") as handle:
            handle.write("2.6e-5 nan 0.1 0.2\n")
        self.assertNotEqual(loopgain.main([self.folder]), 0)

    def test_wrong_columns_fail(self):
        write_run(self.folder, HELD[:1])
        edit(os.path.join(self.folder, "loop.txt"), " time va vb iab", " time vb va iab")
        self.assertNotEqual(loopgain.main([self.folder]), 0)

    def test_run_shorter_than_the_window_fails(self):
        write_run(self.folder, HELD[:1])
        edit(self.setup_path, "2.1e-05 2.5e-05 2e-05", "2.1e-05 2.6e-05 2e-05")
        self.assertNotEqual(loopgain.main([self.folder]), 0)

    def test_no_crossover_fails(self):
        write_run(self.folder, HELD[:1])
        edit(self.setup_path, "tones " + " ".join(f"{f:g}" for f in TONES), "tones 9.25e+06 1.175e+07")
        self.assertNotEqual(loopgain.main([self.folder]), 0)

    def test_garbled_windows_fail(self):
        line = "window hold7 1.6e-05 2e-05 1.5e-05 2.1e-05 2.5e-05 2e-05"
        for new in ("window hold7 1.6e-05 2e-05 1.5e-05 2.1e-05 2.5e-05",
                    "window 1.6e-05 2e-05 1.5e-05 2.1e-05 2.5e-05 2e-05 3e-05",
                    "window hold7 1.6e-05 2e-05 1.5e-05 2.1e-05 2.5e-05 two",
                    "window hold7 1.6e-05 2e-05 1.5e-05 2.1e-05 2.5e-05 2e-05 1e+06",
                    "window hold7 1.6e-05 2e-05 1.7e-05 2.1e-05 2.5e-05 2e-05",
                    "window hold7 2e-05 1.6e-05 1.5e-05 2.1e-05 2.5e-05 2e-05",
                    "window hold7 1.6e-05 2e-05 1.5e-05 2.1e-05 2.5e-05 1.9e-05",
                    "window hold7 1.6e-05 2.1e-05 1.5e-05 2.1e-05 2.5e-05 2e-05",
                    line + "\n" + line):
            write_run(self.folder, HELD[:1])
            edit(self.setup_path, line, new)
            self.assertNotEqual(loopgain.main([self.folder]), 0, new)

    def test_garbled_keys_fail(self):
        for old, new in (("vtone 0.0005", "vtone"), ("vtone 0.0005", "vtone 0.0005 2"),
                         ("itone 2e-08", "itone -2e-08"), ("itone 2e-08", "itone 2e-08\nitone 2e-08"),
                         ("itone 2e-08", "ton 2e-08")):
            write_run(self.folder, HELD[:1])
            edit(self.setup_path, old, new)
            self.assertNotEqual(loopgain.main([self.folder]), 0, new)


class ClockedLoopTest(RunFolder):

    def test_gain_under_drifting_ripple(self):
        write_run(self.folder, CLOCKED, first=0.0, drift="linear")
        self.assert_gains(CLOCKED, 1e-4)

    def test_margins_of_known_loops(self):
        write_run(self.folder, CLOCKED, first=0.0, drift="linear")
        found = self.analyse()
        for name, *_, tones, scale in CLOCKED:
            crossing, phase_margin = interpolated_margin(tones, scale)
            self.assertLess(abs(found[name][0] - phase_margin), 0.05, name)
            self.assertLess(abs(found[name][1] / crossing - 1), 1e-3, name)
            true_crossing, true_phase = true_margin(scale)
            self.assertLess(abs(found[name][0] - true_phase), 3, name)
            self.assertLess(abs(found[name][1] / true_crossing - 1), 0.1, name)

    def test_settling_tail_stays_small(self):
        write_run(self.folder, CLOCKED, first=0.0, drift="settling")
        found = self.analyse()
        for name, *_, tones, scale in CLOCKED:
            self.assertLess(abs(found[name][0] - interpolated_margin(tones, scale)[1]), 1, name)

    def test_plain_transform_misreads_the_ripple(self):
        write_run(self.folder, CLOCKED, first=0.0, drift="linear", clock=False)
        found = gains(self.folder)
        errors = [abs(gain / (scale * true_gain(f)) - 1)
                  for name, *_, scale in CLOCKED for f, gain in found[name]]
        self.assertGreater(max(errors), 0.03)

    def test_lower_window_sets_the_margin_in_both_orders(self):
        lowest = min(interpolated_margin(tones, scale)[1] for *_, tones, scale in CLOCKED)
        for cases in (CLOCKED, CLOCKED[::-1]):
            write_run(self.folder, cases, first=0.0, drift="linear")
            results = loopgain.analyse(self.folder)
            self.assertEqual([name for name, _, _ in results], [case[0] for case in cases])
            self.assertGreater(abs(results[0][1] - results[1][1]), 10)
            _, phase_margin = loopgain.worst([(n, p) for n, p, _ in results])
            self.assertLess(abs(phase_margin - lowest), 0.05)

    def test_swapped_sides_move_the_margin(self):
        write_run(self.folder, CLOCKED, first=0.0, drift="linear", swap=True)
        try:
            found = self.analyse()
        except loopgain.LoopError:
            return
        for name, *_, tones, scale in CLOCKED:
            self.assertGreater(abs(found[name][0] - interpolated_margin(tones, scale)[1]), 10)

    def test_doubled_current_moves_the_gain(self):
        write_run(self.folder, CLOCKED, first=0.0, drift="linear", scale_current=2.0)
        found = gains(self.folder)
        errors = [abs(gain / (scale * true_gain(f)) - 1)
                  for name, *_, scale in CLOCKED for f, gain in found[name]]
        self.assertGreater(min(errors), 0.1)

    def test_clock_images_are_refused(self):
        loopgain.check_images([0.5e6, 1.0e6], 1.2e-6, 5.2e-6, CLOCK)
        for tones in ([0.5e6, 0.75e6], [0.5e6, 1.75e6], [0.625e6, 1.5e6], [1.0e6, 2.5e6]):
            with self.assertRaises(loopgain.LoopError, msg=tones):
                loopgain.check_images(tones, 1.2e-6, 5.2e-6, CLOCK)
        cases = [("cmfb1", 0.4e-6, 1.2e-6, 5.2e-6, 6.0e-6, 10.0e-6, [0.5e6, 0.75e6], 1.0)]
        write_run(self.folder, cases, first=0.0, drift="linear")
        self.assertNotEqual(loopgain.main([self.folder]), 0)

    def test_span_of_part_periods_is_refused(self):
        for case in (("cmfb1", 0.4e-6, 1.2e-6, 5.6e-6, 6.4e-6, 10.4e-6, [1.0e6, 2.0e6], 1.0),
                     ("cmfb1", 0.4e-6, 1.2e-6, 5.2e-6, 6.0e-6, 10.4e-6, [1.0e6, 2.0e6], 1.0)):
            write_run(self.folder, [case], first=0.0, drift="linear")
            with self.assertRaises(loopgain.LoopError, msg=case):
                self.analyse()

    def test_garbled_windows_fail(self):
        line = "window cmfb6 4.4e-06 8.4e-06 2e-06 1.08e-05 1.48e-05 8.4e-06 3e+06 5.25e+06"
        for old, new in ((line, line[:-len(" 5.25e+06")]),
                         ("8.4e-06 2e-06", "8.4e-06 two"),
                         ("window cmfb6 4.4e-06", "window cmfb6 4.4e-06e"),
                         ("1.08e-05 1.48e-05 8.4e-06", "1.08e-05 1.48e-05 1.2e-05"),
                         ("clock 8e-07", "clock -8e-07"),
                         ("clock 8e-07", "clock")):
            write_run(self.folder, CLOCKED, first=0.0, drift="linear")
            edit(self.setup_path, old, new)
            self.assertNotEqual(loopgain.main([self.folder]), 0, new)

    def test_missing_tones_fail(self):
        write_run(self.folder, CLOCKED, first=0.0, drift="linear")
        edit(self.setup_path, " 3e+06 5.25e+06", "")
        self.assertNotEqual(loopgain.main([self.folder]), 0)


if __name__ == "__main__":
    unittest.main()
