import contextlib
import io
import os
import re
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from joblib.externals.loky import reusable_executor

from tests import run

PASSING = """import unittest


class Case(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.value = 2

    def test_one(self):
        self.assertEqual(self.value, 2)

    def test_two(self):
        print("two")
        self.assertEqual(2 * self.value, 4)
"""

FAILING = """import unittest


class Case(unittest.TestCase):
    def test_right(self):
        self.assertEqual(1 + 1, 2)

    def test_wrong(self):
        self.assertEqual(1 + 1, 3)
"""

ERRING = """import unittest


class Case(unittest.TestCase):
    def test_raises(self):
        raise RuntimeError("raised on purpose")
"""

BROKEN = 'raise ImportError("broken on purpose")\n'

CRASHING = """import os
import unittest


class Case(unittest.TestCase):
    def test_exit(self):
        os._exit(3)
"""

POOLED = """import unittest

from joblib import Parallel, delayed


class Case(unittest.TestCase):
    def test_pool(self):
        self.assertEqual(Parallel(n_jobs=2)(delayed(abs)(-i) for i in range(4)), [0, 1, 2, 3])
"""

WRONG = "sample.test_b.Case.test_wrong"


class Runner(unittest.TestCase):
    def package(self, modules, misses=""):
        folder = Path(self.enterContext(tempfile.TemporaryDirectory())) / "sample"
        folder.mkdir()
        (folder / "__init__.py").write_text("")
        (folder / "misses.txt").write_text(misses)
        for name, text in modules.items():
            (folder / f"{name}.py").write_text(text)
        return folder

    def main(self, folder, jobs="2"):
        stdout = io.StringIO()
        with mock.patch.dict(os.environ, {"ZULU_JOBS": jobs}), contextlib.redirect_stdout(stdout):
            code = run.main(folder)
        return code, stdout.getvalue()

    def test_failure_fails_in_either_order(self):
        folder = self.package({"test_a": PASSING, "test_b": FAILING})
        forward = [folder / "test_a.py", folder / "test_b.py"]
        for order in (forward, forward[::-1]):
            with self.subTest(first=order[0].name), mock.patch.object(run, "ordered", return_value=order):
                code, output = self.main(folder)
                self.assertEqual(code, 1)
                self.assertIn(f"1 unlisted failures:\n  {WRONG}\n", output)

    def test_listed_miss_in_worker(self):
        folder = self.package({"test_a": PASSING, "test_b": FAILING}, f"{WRONG} one and one make two\n")
        code, output = self.main(folder)
        self.assertEqual(code, 0)
        self.assertIn(f"{WRONG}: still fails; one and one make two", output)
        self.assertNotIn("unlisted failures", output)

    def test_passing_listed_miss_fails(self):
        folder = self.package({"test_a": PASSING}, "sample.test_a.Case.test_one thought to fail\n")
        code, output = self.main(folder)
        self.assertEqual(code, 1)
        self.assertIn("sample.test_a.Case.test_one: PASSES NOW", output)
        self.assertIn("listed misses that pass must leave sample/misses.txt", output)

    def test_import_failure_fails(self):
        folder = self.package({"test_a": PASSING, "test_broken": BROKEN})
        code, output = self.main(folder)
        self.assertEqual(code, 1)
        self.assertIn("unlisted failures:\n  unittest.loader._FailedTest.sample.test_broken\n", output)
        self.assertIn("broken on purpose", output)

    def test_crashed_worker_fails(self):
        folder = self.package({"test_a": PASSING, "test_crash": CRASHING})
        code, output = self.main(folder)
        self.assertEqual(code, 1)
        self.assertIn("  sample.test_crash\n", output)

    def test_no_test_fails(self):
        for modules in ({}, {"test_empty": "import unittest\n"}):
            with self.subTest(modules=list(modules)):
                code, output = self.main(self.package(modules))
                self.assertEqual(code, 1)
                self.assertIn("no test ran", output)

    def test_line_without_reason_fails(self):
        folder = self.package({"test_a": PASSING}, "# known failures\nsample.test_a.Case.test_one\n")
        with self.assertRaisesRegex(SystemExit, "misses.txt line 2 has no reason"):
            self.main(folder)

    def test_one_and_two_jobs_agree(self):
        modules = {"test_a": PASSING, "test_b": FAILING, "test_c": ERRING, "test_broken": BROKEN}
        folder = self.package(modules, f"{WRONG} one and one make two\n")
        verdicts = {}
        for jobs in ("1", "2"):
            code, output = self.main(folder, jobs)
            summary = output[output.rindex("\nRan "):]
            self.assertIn(f"on {jobs} workers", summary)
            verdicts[jobs] = code, re.sub(r"in \S+ s on \d workers", "", summary)
        self.assertEqual(verdicts["1"], verdicts["2"])
        self.assertEqual(verdicts["1"][0], 1)
        self.assertIn("Ran 6 tests , 3 failed", verdicts["1"][1])

    def test_module_pool_is_shut_down(self):
        folder = self.package({"test_pooled": POOLED})
        with mock.patch.object(sys, "path", list(sys.path)), mock.patch.dict(sys.modules):
            outcome = run.run_module(folder, folder / "test_pooled.py")
        self.assertEqual((outcome["ran"], outcome["failed"]), (1, []))
        self.assertTrue(reusable_executor._executor._flags.shutdown)

    def test_slow_modules_then_larger_first(self):
        folder = self.package({"test_large": PASSING, "test_medium": FAILING, "test_small": BROKEN,
                               "test_slow": BROKEN, "test_slower": BROKEN})
        with mock.patch.object(run, "SLOW", ("test_slower", "test_slow")):
            order = [path.stem for path in run.ordered(folder)]
        self.assertEqual(order, ["test_slower", "test_slow", "test_large", "test_medium", "test_small"])


if __name__ == "__main__":
    unittest.main()
