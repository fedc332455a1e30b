import contextlib
import functools
import io
import shutil
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from scipy.optimize import least_squares

from zulu_finnet.device import mlp, train
from zulu_finnet.device.dataset import Dataset, Scales
from zulu_finnet.device.mlp import softplus_inverse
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


CONDUCTANCE = 2e-4
FLOOR = 10e-9


def current_target(per_fin, vds):
    """The out 1 target of a per-fin current at Vds (or of a conductance per fin where Vds is 0)."""
    slope = per_fin if vds == 0 else per_fin / vds
    return softplus_inverse(np.sqrt(slope / CONDUCTANCE))


def physical_dataset(rows):
    """Rows (vds, nfin, targets) as a dataset with every entry valid, NaN marking an invalid one."""
    rows = np.asarray(rows, float)
    inputs = np.column_stack([np.full(len(rows), 0.4), rows[:, 0], np.zeros(len(rows)), rows[:, 1],
                              np.full(len(rows), 0.25)])
    targets = rows[:, 2:6]
    return Dataset(inputs=inputs, targets=targets, mask=np.isfinite(targets), weights=np.ones((len(rows), 4)),
                   groups=np.arange(len(rows)), flavours=np.full(len(rows), "R"), nfin=inputs[:, 3].copy(),
                   kinds=np.zeros(len(rows), int), conductance=CONDUCTANCE, thresholds={"R": 0.25},
                   threshold_mean=0.22, threshold_scale=0.03)


SCALES = Scales(np.zeros(5), np.ones(5), np.array([1.5, 2e-18, 3e-18, 4e-18]), np.array([-3.0, 1e-18, -1e-18, 0.0]))


def outputs_for(data, scales, current=None, charge_error=(0.0, 0.0, 0.0)):
    """Standardised outputs y that give each row `current` times its target current and the given per-fin
    errors (C, C, C per V) on outs 2 to 4."""
    t = scales.standard_targets(data)
    y = t.copy()
    if current is not None:
        z = softplus_inverse(np.sqrt(current) * mlp.softplus(scales.output_a[0] * t[:, 0] + scales.output_b[0]))
        y[:, 0] = (z - scales.output_b[0]) / scales.output_a[0]
    for k, error in enumerate(charge_error, 1):
        y[:, k] += error / scales.output_a[k]
    return y


class BoundShares(unittest.TestCase):
    def shares(self, rows, current=None, charge_error=(0.0, 0.0, 0.0)):
        data = physical_dataset(rows)
        shares = train.bound_shares(data, SCALES)
        y = outputs_for(data, SCALES, current, charge_error)
        return shares(y[shares.rows, shares.outputs]), shares

    def current_share(self, per_fin, vds=0.1, nfin=2.0, error=0.06):
        rows = [[vds, nfin, current_target(per_fin, vds), np.nan, np.nan, np.nan]]
        return self.shares(rows, current=1.0 + error)[0][0]

    def test_six_percent_above_the_floor_by_hand(self):
        # 0.06 x 1 / 0.05 and 0.06 x 0.1 / 0.05
        self.assertAlmostEqual(self.current_share(2 * FLOOR), 1.2, places=9)
        self.assertAlmostEqual(self.current_share(0.1 * FLOOR), 0.12, places=9)

    def test_share_at_and_just_under_the_floor(self):
        self.assertAlmostEqual(self.current_share(FLOOR), 1.2, places=9)
        self.assertAlmostEqual(self.current_share(0.999 * FLOOR), 1.2 * 0.999, places=9)

    def test_least_weight_holds(self):
        self.assertAlmostEqual(self.current_share(0.01 * FLOOR), 0.012, places=9)
        self.assertAlmostEqual(self.current_share(0.011 * FLOOR), 0.0132, places=9)
        self.assertAlmostEqual(self.current_share(0.001 * FLOOR), 0.012, places=9)

    def test_current_low_gives_negative_share(self):
        self.assertAlmostEqual(self.current_share(2 * FLOOR, error=-0.06), -1.2, places=9)

    def test_share_is_per_fin(self):
        self.assertAlmostEqual(self.current_share(0.1 * FLOOR, nfin=1.0), self.current_share(0.1 * FLOOR, nfin=3.0),
                               places=12)

    def test_diagonal_current_taken_at_five_millivolts(self):
        # g_ds0 of 1 uS per fin is 5 nA per fin at 5 mV, half the floor
        self.assertAlmostEqual(self.current_share(1e-6, vds=0.0), 0.6, places=9)
        self.assertAlmostEqual(self.current_share(0.5e-9, vds=0.005), 0.06, places=9)

    def test_charge_shares_by_hand(self):
        # 0.2 aC per fin of Qg over 0.4 aC, 0.1 aC of Qd + Qs over 0.4 aC, 2 aC/V of Qd - Qs at 0.2 V, halved
        rows = [[0.2, 3.0, np.nan, 1e-18, -1e-18, 5e-18]]
        found, shares = self.shares(rows, charge_error=(0.2e-18, 0.1e-18, 2e-18))
        np.testing.assert_array_equal(shares.outputs, [1, 2, 3])
        np.testing.assert_allclose(found, [0.5, 0.25, 0.5], rtol=1e-9)

    def test_difference_taken_at_fifty_millivolts_or_more(self):
        for vds, expected in ((0.0, 0.125), (0.02, 0.125), (0.05, 0.125), (0.06, 0.15)):
            with self.subTest(vds=vds):
                found, _ = self.shares([[vds, 1.0, np.nan, np.nan, np.nan, 5e-18]], charge_error=(0, 0, 2e-18))
                self.assertAlmostEqual(found[0], expected, places=9)

    def test_garbled_inputs_fail(self):
        good = [[0.1, 1.0, current_target(FLOOR, 0.1), 1e-18, -1e-18, 5e-18]]
        cases = {"no valid entry": [[0.1, 1.0, np.nan, np.nan, np.nan, np.nan]],
                 "Vd < Vs": [[-0.1, 1.0, current_target(FLOOR, 0.1), 1e-18, -1e-18, 5e-18]]}
        for name, rows in cases.items():
            with self.subTest(name), self.assertRaises(ValueError):
                train.bound_shares(physical_dataset(rows), SCALES)
        data = physical_dataset(good)
        data.targets[0, 1] = np.inf
        with self.assertRaises(ValueError), np.errstate(over="ignore"):
            train.bound_shares(data, SCALES)
        data = physical_dataset(good)
        data.conductance = 0.0
        with self.assertRaises(ValueError):
            train.bound_shares(data, SCALES)
        with self.assertRaises(ValueError), np.errstate(divide="ignore", invalid="ignore", over="ignore"):
            train.bound_shares(physical_dataset(good), Scales(SCALES.input_mean, SCALES.input_scale,
                                                               np.array([0.0, 2e-18, 3e-18, 4e-18]), SCALES.output_b))


def spread_dataset(count, seed):
    """A made-up class: currents over five decades, charges of a few aC per fin, some entries invalid."""
    rng = np.random.default_rng(seed)
    vds = np.where(rng.random(count) < 0.2, 0.0, rng.uniform(0.005, 0.8, count))
    per_fin = 10 ** rng.uniform(-12, -5, count)
    rows = np.column_stack([vds, rng.choice([1.0, 2.0, 3.0], count),
                            [current_target(i, v) for i, v in zip(per_fin, vds)],
                            rng.uniform(-2e-18, 4e-18, count), rng.uniform(-1e-18, 1e-18, count),
                            rng.uniform(0, 1e-17, count)])
    rows[rng.random(count) < 0.2, 3:6] = np.nan
    data = physical_dataset(rows)
    data.inputs[:, 0] = rng.uniform(0, 0.8, count)
    data.inputs[:, 2] = -rng.uniform(0, 0.8, count)
    return data


class StageB(unittest.TestCase):
    def setUp(self):
        self.data = spread_dataset(60, 4)
        self.scales = Scales.fit(self.data)
        self.x = self.scales.standard_inputs(self.data)
        self.shares = train.bound_shares(self.data, self.scales)
        self.layers = [(w, np.random.default_rng(2).normal(0, 0.3, b.shape)) for w, b in mlp.init(5)]

    def test_jacobian_against_finite_differences(self):
        residuals, jacobian = train.share_problem(self.x, self.shares, 1e-6)
        theta = mlp.flatten(self.layers)
        analytic = jacobian(theta)
        numeric = np.empty_like(analytic)
        for k in range(theta.size):
            step = 1e-6 * max(1.0, abs(theta[k]))
            offset = np.zeros_like(theta)
            offset[k] = step
            numeric[:, k] = (residuals(theta + offset) - residuals(theta - offset)) / (2 * step)
        self.assertEqual(analytic.shape, (self.shares.rows.size + mlp.weight_mask().sum(), theta.size))
        np.testing.assert_allclose(analytic, numeric, rtol=1e-5, atol=1e-7 * np.abs(analytic).max())

    def test_residuals_are_shares_over_the_root_count_and_the_decay(self):
        residuals, _ = train.share_problem(self.x, self.shares, 4e-6)
        theta = mlp.flatten(self.layers)
        y = mlp.forward(self.layers, self.x)[0][self.shares.rows, self.shares.outputs]
        found = residuals(theta)
        count = self.shares.rows.size
        np.testing.assert_allclose(found[:count], self.shares(y) / np.sqrt(count), rtol=1e-12)
        np.testing.assert_allclose(found[count:], 2e-3 * theta[mlp.weight_mask()], rtol=1e-12)

    def test_reduced_problem_takes_the_plain_steps(self):
        residuals, jacobian = train.share_problem(self.x, self.shares, 1e-6)
        plain = least_squares(residuals, mlp.flatten(self.layers), jac=jacobian, method="lm", max_nfev=25)
        layers, info = train.stage_b(self.x, self.shares, 1e-6, self.layers, evaluations=25)
        self.assertEqual(info["evaluations"], plain.nfev)
        np.testing.assert_allclose(mlp.flatten(layers), plain.x, rtol=1e-7, atol=1e-9)
        self.assertAlmostEqual(info["cost"], 2 * plain.cost, places=9)

    def test_stage_b_lowers_the_share_cost(self):
        residuals, _ = train.share_problem(self.x, self.shares, 1e-6)
        start = float(np.sum(residuals(mlp.flatten(self.layers)) ** 2))
        _, info = train.stage_b(self.x, self.shares, 1e-6, self.layers, evaluations=40)
        self.assertLess(info["cost"], 0.1 * start)

    def test_masked_targets_do_not_count(self):
        changed = spread_dataset(60, 4)
        changed.targets[~changed.mask] = 1e3
        shares = train.bound_shares(changed, self.scales)
        first, _ = train.stage_b(self.x, self.shares, 1e-6, self.layers, evaluations=10)
        second, _ = train.stage_b(self.x, shares, 1e-6, self.layers, evaluations=10)
        np.testing.assert_array_equal(mlp.flatten(first), mlp.flatten(second))

    def test_weighted_compromise(self):
        # Two rows at one bias point ask for 20 nA and 1 nA per fin, at weights 1 and 0.1: the least
        # 20^2 (p / 20 - 1)^2 + 2^2 (p - 1)^2 is at p = 4.8 nA.
        # Levenberg-Marquardt needs as many residuals as parameters, so the rows are repeated with charge
        # targets, which leave out 1 alone.
        rows = [[0.1, 1.0, current_target(20e-9, 0.1), 1e-18, -1e-18, 5e-18],
                [0.1, 1.0, current_target(1e-9, 0.1), 1e-18, -1e-18, 5e-18]] * 20
        data = physical_dataset(rows)
        shares = train.bound_shares(data, SCALES)
        x = SCALES.standard_inputs(data)
        layers, _ = train.stage_b(x, shares, 1e-14, mlp.init(1), evaluations=100)
        z = SCALES.output_a[0] * mlp.forward(layers, x[:1])[0][0, 0] + SCALES.output_b[0]
        self.assertAlmostEqual(0.1 * CONDUCTANCE * mlp.softplus(z) ** 2, 4.8e-9, delta=2e-12)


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
