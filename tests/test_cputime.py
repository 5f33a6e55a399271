# ----------------------------------------------------------------------------
# test_cputime.py    known answers for the CPU table of a check
# ----------------------------------------------------------------------------

import os
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import cputime  # noqa: E402


def stat_line(command, utime, stime):
    fields = ["S"] + ["0"] * 10 + [str(utime), str(stime)] + ["0"] * 30
    return f"4242 ({command}) " + " ".join(fields) + "\n"


class StatTest(unittest.TestCase):

    def test_user_and_system_ticks(self):
        ticks = cputime.TICK
        self.assertAlmostEqual(cputime.stat_seconds(stat_line("ngspice", 3 * ticks, ticks)), 4.0)
        self.assertAlmostEqual(cputime.stat_seconds(stat_line("ng spice (b)", ticks, 0)), 1.0)

    def test_garbled_stat_fails(self):
        for text in ("", "4242 (ngspice) S 0 0", stat_line("ngspice", "x", 1)):
            with self.assertRaises(cputime.CpuError, msg=text):
                cputime.stat_seconds(text)


class RunTest(unittest.TestCase):

    def test_signoff_dir_first_then_folder(self):
        run = "/p/build/signoff/cricyc/spec/conv2/tt"
        self.assertEqual(cputime.run_of({"SIGNOFF_DIR": run}, "/p", "/p"), "cricyc/spec/conv2/tt")
        self.assertEqual(cputime.run_of({}, run + "/", "/p"), "cricyc/spec/conv2/tt")
        self.assertIsNone(cputime.run_of({}, "/p/build", "/p"))
        self.assertIsNone(cputime.run_of({"SIGNOFF_DIR": ""}, "/tmp", "/p"))

    def test_another_tree_is_left_out(self):
        run = "/q/build/signoff/cricyc/spec/conv2/tt"
        self.assertIsNone(cputime.run_of({"SIGNOFF_DIR": run}, run, "/p"))

    def test_fault_copy_is_named(self):
        run = "/var/tmp/signoff-ab12/cmfb_sign/build/signoff/cricyc/spec/startup/tt"
        self.assertEqual(cputime.run_of({}, run, "/p"), "copy cmfb_sign/cricyc/spec/startup/tt")


class TotalsTest(unittest.TestCase):

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".tsv", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.remove, handle.name)
        return handle.name

    def test_processes_add_up_by_run(self):
        path = self.write("10\t5\ta/tt\t2.50\n11\t6\ta/tt\t1.25\n12\t7\tb/tt\t4.00\n")
        self.assertEqual(cputime.totals(path), {"a/tt": 3.75, "b/tt": 4.0})

    def test_garbled_or_empty_fails(self):
        for text in ("", "10\t5\ta/tt\n", "10\t5\ta/tt\tx\n", "10\t5\ta/tt\t-1\n"):
            with self.assertRaises(cputime.CpuError, msg=repr(text)):
                cputime.totals(self.write(text))
        with self.assertRaises(cputime.CpuError):
            cputime.totals("/nonexistent/watch.tsv")


if __name__ == "__main__":
    unittest.main()
