import contextlib
import functools
import io
import shutil
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from zulu_finnet.device import mlp, train
from zulu_finnet.device.dataset import Dataset
from zulu_finnet.paths import ROOT

LAMBDA = 1e-5
SEED = 3


def candidate(lam, seed, worst):
    return {"lambda": lam, "seed": seed, "selection_worst_pct": worst}


class Choose(unittest.TestCase):
    def test_least_worst_in_both_orders(self):
        low, high = candidate(1e-5, 2, 3.1), candidate(1e-4, 1, 4.7)
        self.assertIs(train.choose([low, high]), low)
        self.assertIs(train.choose([high, low]), low)

    def test_tie_keeps_first(self):
        first, second = candidate(1e-6, 4, 2.5), candidate(1e-5, 1, 2.5)
        self.assertIs(train.choose([first, second]), first)
        self.assertIs(train.choose([second, first]), second)

    def test_empty(self):
        with self.assertRaises(ValueError):
            train.choose([])

    def test_missing_selection_error(self):
        with self.assertRaises(ValueError):
            train.choose([candidate(1e-5, 1, 2.0), {"lambda": 1e-4, "seed": 2}])

    def test_not_finite_selection_error(self):
        for worst in (float("nan"), float("inf")):
            with self.subTest(worst=worst), self.assertRaises(ValueError):
                train.choose([candidate(1e-5, 1, 2.0), candidate(1e-4, 2, worst)])

    def test_null_selection_error(self):
        with self.assertRaises(ValueError):
            train.choose([candidate(1e-5, 1, 2.0), candidate(1e-4, 2, None)])


class WeightedResiduals(unittest.TestCase):
    # Rows 0 and 1 share an input and differ on out 1 only. The four other rows are there because LM
    # needs at least as many residuals as parameters.
    X = np.array([[0.3, -0.2, 0.5, 0.1, -0.4], [0.3, -0.2, 0.5, 0.1, -0.4], [-1.0, 0.4, 0.2, -0.3, 0.6],
                  [0.8, 1.1, -0.7, 0.5, 0.0], [-0.2, -0.9, 1.0, -1.2, 0.3], [1.2, 0.1, -0.4, 0.9, -0.8]])
    T = np.array([[0.0, 0.2, -0.1, 0.3], [1.0, 0.2, -0.1, 0.3], [0.4, -0.5, 0.1, 0.2],
                  [-0.3, 0.6, 0.5, -0.4], [0.7, 0.1, -0.6, 0.0], [-0.1, -0.2, 0.3, 0.5]])
    MASK = np.ones((6, 4), bool)
    LAM = 1e-12

    def fitted(self, weights):
        layers, _ = train.stage_a(self.X, self.T, self.MASK, self.LAM, 1, epochs=300, weights=weights)
        layers, _ = train.stage_b(self.X, self.T, self.MASK, self.LAM, layers, weights=weights)
        return mlp.forward(layers, self.X[:1])[0][0, 0]

    def test_weighted_least_squares(self):
        # minimum of 1 x y^2 + 0.01 x (y - 1)^2 is 0.01 / 1.01
        weights = np.ones((6, 4))
        weights[1, 0] = 0.1
        self.assertAlmostEqual(self.fitted(weights), 0.01 / 1.01, places=4)

    def test_no_weights_give_plain_mean(self):
        self.assertAlmostEqual(self.fitted(None), 0.5, places=4)


def tiny_dataset(rows, seed):
    rng = np.random.default_rng(seed)
    inputs = np.column_stack([rng.uniform(0, 0.8, (rows, 3)), np.full(rows, 2.0), np.full(rows, 0.25)])
    return Dataset(inputs=inputs, targets=rng.normal(size=(rows, 4)), mask=np.ones((rows, 4), bool),
                   weights=np.ones((rows, 4)), groups=np.arange(rows), flavours=np.full(rows, "R"),
                   nfin=inputs[:, 3].copy(), kinds=np.zeros(rows, int), conductance=1e-4,
                   thresholds={"R": 0.25}, threshold_mean=0.22, threshold_scale=0.03)


def tiny_problem():
    return train.Problem("tt", "nmos", ("R",), 25.0, tiny_dataset(6, 1), tiny_dataset(3, 2))


def stand_in_network(seed):
    rng = np.random.default_rng(seed)
    layers = [(w, rng.normal(0, 0.3, b.shape)) for w, b in mlp.init(seed)]
    return mlp.Network("nmos", "tt", layers, np.array([0.3, 0.3, -0.3, 2.0, 0.25]),
                       np.array([0.25, 0.25, 0.25, 1.0, 0.05]), np.array([0.5, 2e-18, 3e-18, 4e-18]),
                       np.array([1.0, 1e-18, -2e-18, 5e-19]), 1e-4, {"R": 0.25},
                       {"lambda": LAMBDA, "seed": SEED, "temperature": 25.0})


class CountingFit:
    """Stands in for fit_problem: counts its calls and returns two fixed networks."""

    def __init__(self):
        self.calls = 0

    def __call__(self, task, lam, seed):
        self.calls += 1
        losses = {"stage_a": {"training": 0.2, "validation": 0.3, "seconds": 0.01},
                  "stage_b": {"training": 0.02, "validation": 0.03, "evaluations": 5, "status": 1,
                              "seconds": 0.01}}
        return stand_in_network(1), stand_in_network(2), losses


class FitCache(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        self.stand_in = CountingFit()
        for patch in (mock.patch.object(train, "FIT_CACHE", self.folder / "fits"),
                      mock.patch.object(train, "fit_problem", self.stand_in)):
            patch.start()
            self.addCleanup(patch.stop)
        self.task = tiny_problem()

    def run_once(self):
        # n_jobs=1 runs in this process, so the patched fit_problem is the one called
        with contextlib.redirect_stdout(io.StringIO()):
            return train.run_fits([("nmos_tt", self.task, LAMBDA, SEED)], "test", workers=1)[0]

    def test_second_run_from_cache(self):
        fresh = self.run_once()
        cached = self.run_once()
        self.assertEqual(self.stand_in.calls, 1)
        self.assertEqual(cached[1].to_json(), fresh[1].to_json())
        self.assertEqual(cached[2]["stage_b"]["training"], 0.02)
        self.assertEqual([path.suffix for path in (self.folder / "fits").iterdir()], [".json"])

    def test_changed_training_module_trains_afresh(self):
        sources = self.folder / "sources"
        sources.mkdir()
        for name in train.DEVICE_MODULES:
            shutil.copy(ROOT / "zulu_finnet" / "device" / f"{name}.py", sources / f"{name}.py")
        digest = functools.partial(train.source_digest, folder=sources)

        with mock.patch.object(train, "source_digest", digest):
            self.run_once()
            with open(sources / "train.py", "a") as handle:
                handle.write("# changed\n")
            self.run_once()
        self.assertEqual(self.stand_in.calls, 2)

    def test_key_follows_dataset_bytes(self):
        first = train.fit_key(self.task, LAMBDA, SEED, "sources")
        self.assertEqual(train.fit_key(tiny_problem(), LAMBDA, SEED, "sources"), first)
        self.task.training.targets[2, 1] = np.nextafter(self.task.training.targets[2, 1], np.inf)
        self.assertNotEqual(train.fit_key(self.task, LAMBDA, SEED, "sources"), first)

    def test_key_follows_lambda(self):
        self.assertNotEqual(train.fit_key(self.task, 1e-5, SEED, "sources"),
                            train.fit_key(self.task, 1e-4, SEED, "sources"))

    def test_key_follows_residual_weights(self):
        first = train.fit_key(self.task, LAMBDA, SEED, "sources")
        self.task.validation.weights[0, 0] = 0.5
        self.assertNotEqual(train.fit_key(self.task, LAMBDA, SEED, "sources"), first)


if __name__ == "__main__":
    unittest.main()
