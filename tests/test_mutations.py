# ----------------------------------------------------------------------------
# test_mutations.py    model tests against planted model bugs
# ----------------------------------------------------------------------------

import glob
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
MUTATIONS = os.path.join(ROOT, "tests", "mutations")
EXPECTED = ["offsets_swapped", "residue_gain", "threshold_scale"]

# Mutations that the model tests do not catch yet, with the reason
MISSES = {}


def copy_tree(target):
    shutil.copytree(ROOT, target, ignore=shutil.ignore_patterns(".git", "build", "__pycache__"))


def model_tests(tree):
    """Return code and output of the model tests run in a tree."""
    status = subprocess.run([sys.executable, "-m", "unittest", "tests.test_model"], cwd=tree,
                            capture_output=True, text=True)
    return status.returncode, status.stdout + status.stderr


class Mutations(unittest.TestCase):

    def test_tools_are_there(self):
        for tool in ("verilator", "patch"):
            self.assertIsNotNone(shutil.which(tool), msg=f"{tool} is needed")

    def test_every_mutation_is_there(self):
        found = sorted(os.path.basename(p)[:-6] for p in glob.glob(os.path.join(MUTATIONS, "*.patch")))
        self.assertEqual(found, EXPECTED)
        for path in glob.glob(os.path.join(MUTATIONS, "*.patch")):
            with open(path) as handle:
                self.assertTrue(handle.readline().startswith("Deliberate test bug"), msg=path)

    def test_unchanged_copy_passes(self):
        with tempfile.TemporaryDirectory() as folder:
            tree = os.path.join(folder, "tree")
            copy_tree(tree)
            status, output = model_tests(tree)
        self.assertEqual(status, 0, msg=output)

    def test_each_mutation_fails_the_model_tests(self):
        for name in EXPECTED:
            with self.subTest(mutation=name), tempfile.TemporaryDirectory() as folder:
                tree = os.path.join(folder, "tree")
                copy_tree(tree)
                with open(os.path.join(MUTATIONS, name + ".patch")) as handle:
                    applied = subprocess.run(["patch", "-p1", "--batch", "--forward"], cwd=tree,
                                             stdin=handle, capture_output=True, text=True)
                self.assertEqual(applied.returncode, 0, msg=f"{name} does not apply:\n"
                                 f"{applied.stdout}{applied.stderr}")
                status, _ = model_tests(tree)
                if name in MISSES:
                    self.assertEqual(status, 0, msg=f"{name} is listed as a miss but is caught")
                    print(f"\nmutation {name}: missed, {MISSES[name]}", file=sys.stderr)
                else:
                    self.assertNotEqual(status, 0, msg=f"the model tests pass with {name}")
                    print(f"\nmutation {name}: caught", file=sys.stderr)


if __name__ == "__main__":
    unittest.main()
