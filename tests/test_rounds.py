import contextlib
import io
import json
import math
import os
import tempfile
import unittest
from pathlib import Path
from types import SimpleNamespace
from unittest import mock

from zulu_finnet import characterise, pool, stages
from zulu_finnet.arcs.search import SearchError

CELL = "DFFHQNx1_ASAP7_75t_R"


def job(name):
    return pool.Job(f"* {name}\n.end\n")


def name_of(one):
    return one.deck.split("\n")[0][2:]


class FakePool:
    """Stands in for pool.run_all: records the jobs of each call by name and answers each with a Result whose
    stdout is its name. `seconds` and `cached` give a job's ngspice time and cache flag by name; every call
    moves `clock` on by `step` seconds."""

    def __init__(self, seconds=None, cached=(), step=0.0):
        self.calls = []
        self.seconds, self.cached = seconds or {}, set(cached)
        self.clock, self.step = 0.0, step

    def __call__(self, jobs, **options):
        names = [name_of(one) for one in jobs]
        self.calls.append(names)
        self.clock += self.step
        return [pool.Result(key=pool.job_key(one), stdout=name, seconds=self.seconds.get(name, 0.0),
                            cached=name in self.cached) for one, name in zip(jobs, names)]

    def now(self):
        return self.clock


def asking(*rounds):
    """A task that asks for the named jobs of each round in turn and returns the names it was answered with."""
    answers = []
    for names in rounds:
        results = yield pool.Batch([job(name) for name in names])
        answers.append([result.stdout for result in results])
    return answers


def quietly(function, *args, **kwargs):
    with contextlib.redirect_stdout(io.StringIO()):
        return function(*args, **kwargs)


# SHARED ROUNDS
class Rounds(unittest.TestCase):
    def setUp(self):
        self.pool = FakePool()
        self.enterContext(mock.patch.object(pool, "run_all", self.pool))
        self.rounds = pool.Rounds("test")

    def run_three(self):
        self.rounds.add("a", asking(["a1", "a2"], ["a3"]))
        self.rounds.add("b", asking(["b1"]))
        self.rounds.add("c", asking(["c1", "c2"], ["c3"], ["c4"]))
        return quietly(self.rounds.run)

    def test_every_waiting_job_goes_in_one_round(self):
        self.run_three()
        self.assertEqual(self.pool.calls, [["a1", "a2", "b1", "c1", "c2"], ["a3", "c3"], ["c4"]])
        self.assertEqual(self.rounds.rounds, 3)

    def test_results_go_back_to_their_own_task_in_order(self):
        values, errors = self.run_three()
        self.assertEqual(errors, {})
        self.assertEqual(values, {"a": [["a1", "a2"], ["a3"]], "b": [["b1"]], "c": [["c1", "c2"], ["c3"], ["c4"]]})

    def test_identical_jobs_run_once(self):
        self.rounds.add("a", asking(["shared", "a1"]))
        self.rounds.add("b", asking(["b1", "shared"]))
        values, _ = quietly(self.rounds.run)
        self.assertEqual(self.pool.calls, [["shared", "a1", "b1"]])
        self.assertEqual(values, {"a": [["shared", "a1"]], "b": [["b1", "shared"]]})

    def test_failed_task_is_recorded_and_the_others_finish(self):
        def failing():
            yield pool.Batch([job("bad1")])
            raise SearchError("no crossing")

        self.rounds.add("a", asking(["a1"], ["a2"]))
        self.rounds.add("bad", failing())
        values, errors = quietly(self.rounds.run)
        self.assertEqual(values, {"a": [["a1"], ["a2"]]})
        self.assertEqual(list(errors), ["bad"])
        self.assertIsInstance(errors["bad"], SearchError)
        self.assertEqual(self.pool.calls, [["a1", "bad1"], ["a2"]])

    def test_cancel_stops_a_waiting_task(self):
        closed = []

        def long():
            try:
                yield from asking(["b1"], ["b2"])
            finally:
                closed.append(True)

        self.rounds.add("a", asking(["a1"]), then=lambda name: self.rounds.cancel("b", "a ended"))
        self.rounds.add("b", long())
        values, errors = quietly(self.rounds.run)
        self.assertEqual(values, {"a": [["a1"]]})
        self.assertEqual(errors, {"b": "a ended"})
        self.assertEqual(closed, [True])
        self.assertEqual(self.pool.calls, [["a1", "b1"]])

    def test_cancel_before_the_rounds(self):
        self.rounds.add("a", asking(["a1"]))
        self.rounds.cancel("a", "not wanted")
        values, errors = quietly(self.rounds.run)
        self.assertEqual((values, errors), ({}, {"a": "not wanted"}))
        self.assertEqual(self.pool.calls, [])

    def test_task_added_from_then_joins_the_next_round(self):
        self.rounds.add("a", asking(["a1"]), then=lambda name: self.rounds.add("c", asking(["c1"])))
        self.rounds.add("b", asking(["b1"], ["b2"]))
        values, _ = quietly(self.rounds.run)
        # the order of tasks within a round is free
        self.assertEqual([sorted(call) for call in self.pool.calls], [["a1", "b1"], ["b2", "c1"]])
        self.assertEqual(values["c"], [["c1"]])


# UTILISATION
class Utilisation(unittest.TestCase):
    def run_rounds(self):
        # 2 s and 3 s run now and 5 s from the cache in the first round, 4 s in the second; 5 s of wall each
        fake = FakePool(seconds={"a1": 2.0, "a2": 3.0, "b1": 5.0, "a3": 4.0}, cached={"b1"}, step=5.0)
        rounds = pool.Rounds("test")
        with mock.patch.object(pool, "run_all", fake), mock.patch.object(pool.time, "perf_counter", fake.now):
            rounds.add("a", asking(["a1", "a2"], ["a3"]))
            rounds.add("b", asking(["b1"]))
            quietly(rounds.run)
        return rounds

    def test_fresh_seconds_over_wall_and_workers(self):
        rounds = self.run_rounds()
        self.assertEqual((rounds.fresh_seconds, rounds.fresh_runs, rounds.cached_runs), (9.0, 3, 1))
        self.assertEqual(rounds.wall, 10.0)
        # (2 + 3 + 4) s / (10 s x 3 workers)
        with mock.patch.dict(os.environ, {"ZULU_JOBS": "3"}):
            self.assertAlmostEqual(rounds.utilisation(), 9 / 30)
        self.assertAlmostEqual(rounds.utilisation(2), 9 / 20)

    def test_summary_prints_the_figure(self):
        rounds = self.run_rounds()
        with mock.patch.dict(os.environ, {"ZULU_JOBS": "3"}):
            text = rounds.summary()
        self.assertIn("3 runs now and 1 from the cache", text)
        self.assertIn("9 s in ngspice over 10 s on 3 workers", text)
        self.assertIn("utilisation 30%", text)

    def test_no_wall_time_is_nan(self):
        rounds = pool.Rounds("test")
        with mock.patch.dict(os.environ, {"ZULU_JOBS": "3"}):
            self.assertTrue(math.isnan(rounds.utilisation()))
        rounds.fresh_seconds = 9.0
        self.assertTrue(math.isnan(rounds.utilisation(3)))


# GATHER
class Gather(unittest.TestCase):
    def test_one_batch_split_back_to_its_tasks(self):
        task = pool.gather({"a": asking(["a1", "a2"]), "b": asking(["b1"])})
        batch = next(task)
        self.assertEqual([name_of(one) for one in batch.jobs], ["a1", "a2", "b1"])
        self.assertTrue(batch.keep_failures)
        with self.assertRaises(StopIteration) as stop:
            task.send([pool.Result(key=name, stdout=name) for name in ("a1", "a2", "b1")])
        self.assertEqual(stop.exception.value, {"a": [["a1", "a2"]], "b": [["b1"]]})

    def test_empty_batch_is_answered_at_once(self):
        answered = []

        def empty_first():
            answered.append((yield pool.Batch([])))
            return (yield from asking(["c1"]))

        def empty_only():
            answered.append((yield pool.Batch([])))
            return "done"

        task = pool.gather({"c": empty_first(), "d": empty_only()})
        batch = next(task)
        self.assertEqual([name_of(one) for one in batch.jobs], ["c1"])
        self.assertEqual(answered, [[], []])
        with self.assertRaises(StopIteration) as stop:
            task.send([pool.Result(key="c1", stdout="c1")])
        self.assertEqual(stop.exception.value, {"c": [["c1"]], "d": "done"})


# RUNS
class Runs(unittest.TestCase):
    def answer(self, task, results):
        next(task)
        try:
            task.send(results)
        except StopIteration as stop:
            return stop.value
        raise AssertionError("the task asked for more runs")

    def test_failed_run_raises_inside_the_task(self):
        def task():
            try:
                yield from pool.runs([job("a"), job("b")])
            except pool.SimulationError as error:
                return f"caught {error}"
            return "not raised"

        failure = pool.SimulationError("b: ngspice exit 1")
        self.assertEqual(self.answer(task(), [pool.Result(key="a"), failure]), "caught b: ngspice exit 1")

    def test_kept_failure_is_handed_back(self):
        def task():
            return (yield from pool.runs([job("a"), job("b")], keep_failures=True))

        done, failure = pool.Result(key="a"), pool.SimulationError("b: ngspice exit 1")
        results = self.answer(task(), [done, failure])
        self.assertIs(results[0], done)
        self.assertIs(results[1], failure)

    def test_wrong_result_count_fails(self):
        def task():
            return (yield from pool.runs([job("a"), job("b")], keep_failures=True))

        with self.assertRaises(ValueError):
            self.answer(task(), [pool.Result(key="a")])


# CORNER
def procedure(kind, search, log):
    """A stand-in procedure module: each task asks for two rounds of one run and logs its start, its reference and
    its end; a cell whose spec names the kind as `failing` fails on BSIM-CMG after the first round."""
    def characterise_task(cm, spec, header, scope, reference, committed):
        name = (cm.model, cm.cell, kind)
        log.append(("start", name, reference, committed))
        yield pool.Batch([job(f"{cm.model} {cm.cell} {kind} 1")])
        if cm.model == "bsimcmg" and spec.failing == kind:
            raise SearchError("every offset passes at slews 5, 5 ps")
        yield pool.Batch([job(f"{cm.model} {cm.cell} {kind} 2")])
        value = {"arcs": {f"{kind} {cm.model}": {"tables": {}}}}
        log.append(("end", name, value))
        return value

    return SimpleNamespace(KIND=kind, SEARCH=search, characterise_task=characterise_task)


class Corner(unittest.TestCase):
    def setUp(self):
        self.folder = Path(self.enterContext(tempfile.TemporaryDirectory()))
        self.log = []
        self.pool = FakePool()
        procedures = {"search": procedure("search", True, self.log), "plain": procedure("plain", False, self.log)}
        cells = {"GOOD": SimpleNamespace(procedures=("search", "plain"), failing=None),
                 "BAD": SimpleNamespace(procedures=("search", "plain"), failing="search")}
        for patcher in (mock.patch.object(characterise, "PROCEDURES", procedures),
                        mock.patch.object(characterise, "CELLS", cells),
                        mock.patch.object(characterise.bench, "cell_model",
                                          lambda kit, cell, corner, model: SimpleNamespace(cell=cell, corner=corner,
                                                                                           model=model)),
                        mock.patch.object(pool, "run_all", self.pool),
                        mock.patch.dict(os.environ, {"ZULU_JOBS": "2"})):
            self.enterContext(patcher)
        self.kit = SimpleNamespace(header=lambda corner: SimpleNamespace(corner=corner))
        self.committed = {"bsimcmg": SimpleNamespace(folder="sample", model="bsimcmg"),
                          "ann": SimpleNamespace(folder="sample", model="ann")}

        # a stale result of the failing cell
        for model in characterise.MODELS:
            stale = characterise.path(model, "tt", "BAD", self.folder)
            stale.parent.mkdir(parents=True, exist_ok=True)
            stale.write_text("{}\n")

    def run_corner(self):
        return quietly(characterise.characterise_corner, ["GOOD", "BAD"], "tt", kit=self.kit, folder=self.folder,
                       committed=self.committed)

    def started(self, name):
        return [entry for entry in self.log if entry[0] == "start" and entry[1] == name]

    def position(self, kind, name):
        return next(k for k, entry in enumerate(self.log) if entry[0] == kind and entry[1] == name)

    def test_failing_cell_is_named_with_its_reason(self):
        _, failed = self.run_corner()
        self.assertEqual(list(failed), ["BAD"])
        self.assertIn("bsimcmg search", failed["BAD"])
        self.assertIn("SearchError: every offset passes at slews 5, 5 ps", failed["BAD"])

    def test_failing_cell_has_no_files(self):
        self.run_corner()
        for model in characterise.MODELS:
            with self.subTest(model=model):
                self.assertFalse(characterise.path(model, "tt", "BAD", self.folder).exists())

    def test_failing_cell_is_left_out_of_later_rounds(self):
        rounds, _ = self.run_corner()
        self.assertEqual(rounds.errors[("bsimcmg", "BAD", "plain")], "BAD failed")
        self.assertEqual(rounds.errors[("ann", "BAD", "plain")], "BAD failed")
        self.assertEqual(self.started(("ann", "BAD", "search")), [])
        later = [name for call in self.pool.calls[1:] for name in call]
        self.assertEqual([name for name in later if "BAD" in name], [])

    def test_other_cell_is_written_for_both_models(self):
        self.run_corner()
        for model in characterise.MODELS:
            with self.subTest(model=model):
                data = json.loads(characterise.path(model, "tt", "GOOD", self.folder).read_text())
                self.assertEqual((data["cell"], data["corner"], data["model"]), ("GOOD", "tt", model))
                self.assertEqual(sorted(data["arcs"]), [f"plain {model}", f"search {model}"])

    def test_ann_search_follows_its_own_bsimcmg_search(self):
        self.run_corner()
        self.assertLess(self.position("end", ("bsimcmg", "GOOD", "search")),
                        self.position("start", ("ann", "GOOD", "search")))
        (_, _, reference, _), = self.started(("ann", "GOOD", "search"))
        ended = self.log[self.position("end", ("bsimcmg", "GOOD", "search"))]
        self.assertEqual(reference, ended[2])
        self.assertIn("ann GOOD search 1", self.pool.calls[2])

    def test_ann_non_search_starts_in_the_first_round(self):
        self.run_corner()
        (_, _, reference, _), = self.started(("ann", "GOOD", "plain"))
        self.assertEqual(reference, {"arcs": {}})
        self.assertIn("ann GOOD plain 1", self.pool.calls[0])

    def test_each_model_gets_its_own_committed_sample(self):
        self.run_corner()
        for entry in self.log:
            if entry[0] == "start":
                with self.subTest(task=entry[1]):
                    self.assertIs(entry[3], self.committed[entry[1][0]])


class Stage(unittest.TestCase):
    def characterise(self, failed):
        arguments = SimpleNamespace(scope=None, cell=[CELL], model=None)
        with tempfile.TemporaryDirectory() as folder, \
                mock.patch.object(stages, "Kit", lambda: SimpleNamespace()), \
                mock.patch.object(stages.characterise_module, "characterise_corner",
                                  return_value=(None, failed)) as corner:
            stages.characterise(arguments, Path(folder))
        return corner

    def test_failed_cell_fails_the_stage(self):
        with self.assertRaises(stages.StageFailure) as raised:
            self.characterise({CELL: "bsimcmg setup_hold: SearchError: every offset passes"})
        self.assertIn(f"{CELL} at tt: bsimcmg setup_hold: SearchError: every offset passes", str(raised.exception))

    def test_no_failure_passes(self):
        corner = self.characterise({})
        self.assertEqual(corner.call_args.args[:2], ([CELL], "tt"))


if __name__ == "__main__":
    unittest.main()
