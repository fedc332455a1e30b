import os
import re
import shutil
import struct
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from zulu_finnet import pool
from zulu_finnet.kit import Kit

CASES = Path(__file__).resolve().parent / "cases" / "pool"
DIVIDER = CASES / "divider.inc"

DIVIDER_DECK = """* divider through the pool
.include divider.inc
v1 top 0 1
x1 top middle 0 divider
.control
op
write out.raw
{extra}
.endc
.end
"""

NMOS_DECK = """* one nmos_rvt at full gate and drain bias
.include 7nm_TT.pm
vd d 0 0.7
vg g 0 0.7
N1 d g 0 0 {model} l=20n nfin=1
.control
op
write out.raw
.endc
.end
"""

MISSING_INCLUDE_DECK = """* include of a file that is not there
.include nosuch.inc
v1 top 0 1
r1 top 0 1k
.control
op
write out.raw
.endc
.end
"""

PRINTED_ERROR_DECK = """* divider with a bad control line, which still exits 0
.include divider.inc
v1 top 0 1
x1 top middle 0 divider
.control
op
{line}
write out.raw
.endc
.end
"""

SILENT_DECK = """* divider that writes no raw file
.include divider.inc
v1 top 0 1
x1 top middle 0 divider
.control
op
.endc
.end
"""


def divider_job(extra=""):
    return pool.Job(DIVIDER_DECK.format(extra=extra), (DIVIDER,), ("out.raw",), "divider")


def nmos_job(model="nmos_rvt"):
    kit = Kit()
    return pool.Job(NMOS_DECK.format(model=model), (kit.model_card("tt"),), ("out.raw",),
                    f"nmos {model}", (kit.osdi(),))


def flip_byte(path):
    data = bytearray(path.read_bytes())
    data[len(data) // 2] ^= 0x01
    path.write_bytes(bytes(data))


class PoolCase(unittest.TestCase):
    def setUp(self):
        self.folder = Path(self.enterContext(tempfile.TemporaryDirectory()))
        self.enterContext(mock.patch.object(pool, "BUILD", self.folder / "build"))
        self.enterContext(mock.patch.dict(os.environ, {"ZULU_JOBS": "1"}))


# JOB KEY
class JobKey(PoolCase):
    def copy(self, name, folder="a", source=DIVIDER):
        target = self.folder / folder / name
        target.parent.mkdir(exist_ok=True)
        shutil.copyfile(source, target)
        return target

    def test_equal_inputs_give_equal_keys(self):
        first = pool.Job(DIVIDER_DECK, (self.copy("divider.inc", "a"),), ("out.raw",))
        second = pool.Job(DIVIDER_DECK, (self.copy("divider.inc", "b"),), ("out.raw",))
        self.assertEqual(pool.job_key(first), pool.job_key(first))
        self.assertEqual(pool.job_key(first), pool.job_key(second))

    def test_one_byte_of_a_loaded_file_changes_key(self):
        kit = Kit()
        for kind, source in (("files", DIVIDER), ("files", kit.model_card("tt")), ("osdi", kit.osdi())):
            with self.subTest(source.name):
                path = self.copy(source.name, source=source)
                job = pool.Job(NMOS_DECK, **{kind: (path,)})
                before = pool.job_key(job)
                flip_byte(path)
                self.assertNotEqual(pool.job_key(job), before)
                flip_byte(path)
                self.assertEqual(pool.job_key(job), before)

    def test_keys_of_a_list_are_each_job_key(self):
        jobs = [divider_job(), divider_job("print v(middle)"), nmos_job()]
        self.assertEqual(pool.job_keys(jobs), [pool.job_key(job) for job in jobs])

    def test_deck_text_changes_key(self):
        path = self.copy("divider.inc")
        before = pool.job_key(pool.Job(DIVIDER_DECK, (path,)))
        after = pool.job_key(pool.Job(DIVIDER_DECK.replace("top 0 1", "top 0 2"), (path,)))
        self.assertNotEqual(before, after)

    def test_file_name_changes_key(self):
        before = pool.job_key(pool.Job(DIVIDER_DECK, (self.copy("divider.inc"),)))
        after = pool.job_key(pool.Job(DIVIDER_DECK, (self.copy("divider_copy.inc"),)))
        self.assertNotEqual(before, after)


# RAW FILES
class RawFiles(PoolCase):
    def setUp(self):
        super().setUp()

        # keep a copy of the raw file, since a passing run removes its folder
        self.raw = self.folder / "copy.raw"
        self.result = pool.simulate(divider_job(f"write {self.raw}"))
        self.data = self.raw.read_bytes()

    def write(self, data):
        path = self.folder / "broken.raw"
        path.write_bytes(data)
        return path

    def test_real_raw_file_reads(self):
        plot = pool.read_raw(self.raw)
        self.assertEqual(len(plot), 1)
        self.assertAlmostEqual(plot["v(middle)"][0], 0.75)
        self.assertAlmostEqual(self.result["out.raw"]["v(middle)"][0], 0.75)

    def test_truncated_raw_file_raises(self):
        for cut in (1, 3, 8, 12):
            with self.subTest(cut), self.assertRaises(pool.SimulationError):
                pool.read_raw(self.write(self.data[:-cut]))

    def test_truncated_header_raises(self):
        with self.assertRaises(pool.SimulationError):
            pool.read_raw(self.write(self.data[:self.data.find(b"Binary:")]))

    def test_garbled_raw_file_raises(self):
        marker = self.data.find(b"Binary:\n")
        header, body = self.data[:marker], self.data[marker:]
        garbled = {
            "count": re.sub(rb"No\. Variables: \d+", b"No. Variables: three", header) + body,
            "points": re.sub(rb"No\. Points: \d+\n", b"", header) + body,
            "variable": header.replace(b"\t0\t", b"\tzero\t") + body,
            "noise": bytes(range(256)) * 2,
        }
        for name, data in garbled.items():
            with self.subTest(name), self.assertRaises(pool.SimulationError):
                pool.read_raw(self.write(data))

    def test_non_finite_value_raises(self):
        for value in (float("nan"), float("inf"), float("-inf")):
            with self.subTest(value), self.assertRaises(pool.SimulationError):
                pool.read_raw(self.write(self.data[:-8] + struct.pack("<d", value)))


# ONE RUN
class Simulate(PoolCase):
    def test_ngspice_is_installed(self):
        self.assertIsNotNone(shutil.which(pool.NGSPICE))

    def test_kit_device_runs(self):
        plot = pool.simulate(nmos_job())["out.raw"]
        self.assertGreater(-plot["i(vd)"][0], 1e-6)
        self.assertFalse(any((self.folder / "build" / "run").iterdir()))

    def test_unknown_model_raises(self):
        with self.assertRaises(pool.SimulationError):
            pool.simulate(nmos_job("nosuch_rvt"))

        # failed folder is kept with its init file
        (run,) = (self.folder / "build" / "run").iterdir()
        init = (run / ".spiceinit").read_text().splitlines()
        self.assertEqual(init, ["set num_threads=1", "osdi bsimcmg.osdi"])

    def test_missing_include_raises(self):
        with self.assertRaises(pool.SimulationError):
            pool.simulate(pool.Job(MISSING_INCLUDE_DECK, (), ("out.raw",), "missing include"))

    def test_printed_error_raises(self):
        deck = PRINTED_ERROR_DECK.format(line="let result = nosuch + 1")
        with self.assertRaises(pool.SimulationError):
            pool.simulate(pool.Job(deck, (DIVIDER,), ("out.raw",), "printed error"))

    def test_unknown_command_raises(self):
        deck = PRINTED_ERROR_DECK.format(line="nosuchcommand v(middle)")
        with self.assertRaises(pool.SimulationError):
            pool.simulate(pool.Job(deck, (DIVIDER,), ("out.raw",), "unknown command"))

    def test_missing_output_raises(self):
        with self.assertRaises(pool.SimulationError) as caught:
            pool.simulate(pool.Job(SILENT_DECK, (DIVIDER,), ("out.raw",), "silent"))
        self.assertIn("out.raw", str(caught.exception))


# POOL AND CACHE
class Cache(PoolCase):
    def setUp(self):
        super().setUp()

        # count runs with a wrapper that hands over to the real ngspice
        real = shutil.which("ngspice")
        self.assertIsNotNone(real)
        self.runs = self.folder / "runs"
        wrapper = self.folder / "ngspice-counted"
        wrapper.write_text(f'#!/bin/sh\necho run >> "{self.runs}"\nexec "{real}" "$@"\n')
        wrapper.chmod(0o755)
        self.enterContext(mock.patch.object(pool, "NGSPICE", str(wrapper)))

    def run_count(self):
        return len(self.runs.read_text().splitlines()) if self.runs.exists() else 0

    def stored_results(self):
        return list((self.folder / "build" / "cache").rglob("*.pickle"))

    def test_failed_run_is_not_cached(self):
        job = pool.Job(SILENT_DECK, (DIVIDER,), ("out.raw",), "silent")
        with self.assertRaises(pool.SimulationError):
            pool.run_all([job])
        self.assertEqual(self.run_count(), 1)
        self.assertEqual(self.stored_results(), [])

        with self.assertRaises(pool.SimulationError):
            pool.run_all([job])
        self.assertEqual(self.run_count(), 2)
        self.assertEqual(self.stored_results(), [])

    def test_passing_run_is_cached(self):
        (first,) = pool.run_all([divider_job()])
        self.assertEqual(self.run_count(), 1)
        self.assertEqual(len(self.stored_results()), 1)

        with mock.patch.object(pool, "NGSPICE", str(self.folder / "nosuch-ngspice")):
            (second,) = pool.run_all([divider_job()])
        self.assertEqual(self.run_count(), 1)
        self.assertEqual(second.key, first.key)
        self.assertAlmostEqual(second["out.raw"]["v(middle)"][0], 0.75)

    def test_cached_runs_are_counted(self):
        (first,) = pool.run_all([divider_job()])
        self.assertFalse(first.cached)
        self.assertRegex(pool.describe([first]), r"^1 runs, 0 from the cache, 1 run now in ")
        second, third = pool.run_all([divider_job(), divider_job("print v(middle)")])
        self.assertTrue(second.cached)
        self.assertFalse(third.cached)
        self.assertRegex(pool.describe([second, third]), r"^2 runs, 1 from the cache, 1 run now in ")
        self.assertEqual(pool.describe([second]), "1 runs, 1 from the cache")

    def test_failed_runs_are_counted(self):
        failing = pool.Job(SILENT_DECK, (DIVIDER,), ("out.raw",), "silent")
        results = pool.run_all([divider_job(), failing], keep_failures=True)
        self.assertTrue(pool.describe(results).endswith(", 1 failed"))

    def test_kept_failure_takes_its_place_and_is_not_cached(self):
        failing = pool.Job(SILENT_DECK, (DIVIDER,), ("out.raw",), "silent")
        results = pool.run_all([divider_job(), failing], keep_failures=True)
        self.assertAlmostEqual(results[0]["out.raw"]["v(middle)"][0], 0.75)
        self.assertIsInstance(results[1], pool.SimulationError)
        self.assertEqual(len(self.stored_results()), 1)

        pool.run_all([failing], keep_failures=True)
        self.assertEqual(self.run_count(), 3)

    def test_stalled_transient_runs_its_second_deck_once(self):
        stalled = PRINTED_ERROR_DECK.format(line="echo Timestep too small")
        clean = DIVIDER_DECK.format(extra="")
        job = pool.Job(stalled, (DIVIDER,), ("out.raw",), "stalled", retry=clean)
        (result,) = pool.run_all([job])
        self.assertTrue(result.retried)
        self.assertEqual(self.run_count(), 2)

        twice = pool.Job(stalled, (DIVIDER,), ("out.raw",), "stalled twice", retry=stalled)
        with self.assertRaises(pool.SimulationError):
            pool.run_all([twice])

    def test_singular_matrix_runs_its_second_deck_once(self):
        singular = PRINTED_ERROR_DECK.format(line="echo Warning: singular matrix: check node x")
        job = pool.Job(singular, (DIVIDER,), ("out.raw",), "singular", retry=DIVIDER_DECK.format(extra=""))
        (result,) = pool.run_all([job])
        self.assertTrue(result.retried)

    def test_other_errors_do_not_retry(self):
        job = pool.Job(PRINTED_ERROR_DECK.format(line="nosuchcommand"), (DIVIDER,), ("out.raw",), "bad",
                       retry=DIVIDER_DECK.format(extra=""))
        with self.assertRaises(pool.SimulationError):
            pool.run_all([job])
        self.assertEqual(self.run_count(), 1)

    def test_changed_byte_of_a_loaded_file_misses_the_cache(self):
        included = self.folder / "divider.inc"
        shutil.copyfile(DIVIDER, included)
        job = pool.Job(DIVIDER_DECK.format(extra=""), (included,), ("out.raw",), "divider")
        pool.run_all([job])
        pool.run_all([job])
        self.assertEqual(self.run_count(), 1)

        text = included.read_text()
        included.write_text(text.replace("1k", "2k", 1))
        self.assertEqual(len(included.read_text()), len(text))
        (changed,) = pool.run_all([job])
        self.assertEqual(self.run_count(), 2)
        self.assertFalse(changed.cached)

    def test_cached_results_are_read_without_the_pool(self):
        first = pool.run_all([divider_job()])[0]
        with mock.patch.object(pool, "Parallel", side_effect=AssertionError("the pool was started")):
            (again,) = pool.run_all([divider_job()])
        self.assertTrue(again.cached)
        self.assertEqual(again.key, first.key)
        self.assertAlmostEqual(again["out.raw"]["v(middle)"][0], 0.75)

    def test_a_garbled_stored_result_fails(self):
        (first,) = pool.run_all([divider_job()])
        (path,) = self.stored_results()
        self.assertEqual(path, pool.stored_path(first.key))
        data = path.read_bytes()
        path.write_bytes(data[:len(data) // 2])
        with self.assertRaisesRegex(pool.SimulationError, "garbled cached result"):
            pool.run_all([divider_job()])
        self.assertEqual(self.run_count(), 1)

    def test_a_stored_result_of_another_run_fails(self):
        (first,) = pool.run_all([divider_job()])
        (second,) = pool.run_all([divider_job("print v(middle)")])
        shutil.copyfile(pool.stored_path(first.key), pool.stored_path(second.key))
        with self.assertRaisesRegex(pool.SimulationError, "not the cached result of run"):
            pool.run_all([divider_job("print v(middle)")])

    def test_stored_results_leave_no_partial_file(self):
        pool.run_all([divider_job(), divider_job("print v(middle)")])
        files = sorted(path.name for path in (self.folder / "build" / "cache").rglob("*") if path.is_file())
        self.assertEqual(len(files), 2)
        self.assertTrue(all(name.endswith(".pickle") for name in files), files)

    def test_runs_in_two_workers_are_stored_where_the_caller_keeps_them(self):
        with mock.patch.dict(os.environ, {"ZULU_JOBS": "2"}):
            first = pool.run_all([divider_job(), divider_job("print v(middle)")])
        self.assertEqual(sorted(self.stored_results()), sorted(pool.stored_path(one.key) for one in first))
        with mock.patch.object(pool, "Parallel", side_effect=AssertionError("the pool was started")):
            again = pool.run_all([divider_job(), divider_job("print v(middle)")])
        self.assertTrue(all(one.cached for one in again))

    def test_results_keep_job_order(self):
        jobs = [divider_job(), nmos_job(), divider_job("print v(middle)")]
        results = pool.run_all(jobs)
        self.assertEqual([result.key for result in results], [pool.job_key(job) for job in jobs])
        self.assertIn("i(vd)", results[1]["out.raw"])


class Extremes(unittest.TestCase):
    def test_lowest_and_highest_node_by_name(self):
        import numpy as np

        names = ["time", "v(a)", "v(b)", "i(vsupply)", "v(n.xdut.nm0#t)"]
        values = np.array([[0.0, 0.1, 0.7, -5.0, 9.0],
                           [1.0, -0.2, 0.8, 5.0, -9.0],
                           [2.0, 0.3, 0.6, 0.0, 0.0]])
        plot = pool.Plot(names, values).reduced(["time", "v(a)"])
        self.assertEqual(plot.names, ["time", "v(a)"])
        self.assertEqual(plot.extremes["low"], (-0.2, "v(a)"))
        self.assertEqual(plot.extremes["high"], (0.8, "v(b)"))

        swapped = pool.Plot(["time", "v(b)", "v(a)"], values[:, [0, 2, 1]]).reduced(["time"])
        self.assertEqual(swapped.extremes["low"], (-0.2, "v(a)"))
        self.assertEqual(swapped.extremes["high"], (0.8, "v(b)"))

    def test_missing_kept_vector_fails(self):
        import numpy as np

        plot = pool.Plot(["time", "v(a)"], np.zeros((2, 2)))
        with self.assertRaises(pool.SimulationError):
            plot.reduced(["time", "v(q)"])


if __name__ == "__main__":
    unittest.main()
