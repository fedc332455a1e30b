import shutil
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from zulu_finnet import dataset, mlp, sweep
from zulu_finnet.sweep import GRID, Device

POINTS = len(GRID)
FLAVOURS = ("R", "L")
SHIFT = {"R": 0.1, "L": 0.0}
SUBTHRESHOLD_SLOPE = 0.08


def synthetic_current(flavour, nfin):
    """Drain current on the grid; not proportional to NFIN, so that a wrong copy shows."""
    vg, vd, vs = np.meshgrid(GRID, GRID, GRID, indexing="ij")
    vds = vd - vs
    gate = np.exp((vg - vs - SHIFT[flavour]) / SUBTHRESHOLD_SLOPE)
    return nfin * (1 + 0.05 * nfin) * 1e-8 * gate * (1 - np.exp(-vds / 0.03))


def synthetic_charge(flavour, nfin):
    vg, vd, vs = np.meshgrid(GRID, GRID, GRID, indexing="ij")
    offset = SHIFT[flavour]
    scale = nfin * (1 + 0.02 * nfin) * 1e-17
    gate = scale * (vg - 0.3 * vd - 0.3 * vs + offset)
    drain = scale * (-0.4 * vg + 0.25 * vd - 0.05 * vs)
    source = scale * (-0.35 * vg - 0.05 * vd + 0.3 * vs)
    return np.stack([gate, drain, source])


def synthetic_loader(corner, device, nfin):
    return {"current": synthetic_current(device.flavour, nfin),
            "charge": synthetic_charge(device.flavour, nfin)}


class Threshold(unittest.TestCase):
    def exponential(self, scale, nfin=1):
        vg = GRID[:, None, None] + 0 * GRID[None, :, None] + 0 * GRID[None, None, :]
        other = 1 + np.arange(POINTS)[None, :, None] + 3 * np.arange(POINTS)[None, None, :]
        return nfin * scale * np.exp(vg / SUBTHRESHOLD_SLOPE) * other / other[:, 1:2, 0:1]

    def test_log_linear_crossing(self):
        # 1 uA = 1 nA x exp(vg / 80 mV) at vg = 0.08 ln 1000 = 0.5526 V
        vth = dataset.threshold(self.exponential(1e-9))
        self.assertAlmostEqual(vth, SUBTHRESHOLD_SLOPE * np.log(1000), places=10)

    def test_per_fin(self):
        vth = dataset.threshold(self.exponential(1e-9, nfin=3), nfin=3)
        self.assertAlmostEqual(vth, SUBTHRESHOLD_SLOPE * np.log(1000), places=10)

    def test_never_crossed_fails(self):
        with self.assertRaises(ValueError):
            dataset.threshold(self.exponential(1e-14))

    def test_crossed_at_first_point_fails(self):
        with self.assertRaises(ValueError):
            dataset.threshold(self.exponential(1e-5))

    def test_zero_current_below_crossing_fails(self):
        current = self.exponential(1e-9)
        current[:12] = 0.0
        with np.errstate(divide="ignore"), self.assertRaises(ValueError):
            dataset.threshold(current)


class Targets(unittest.TestCase):
    def test_row_count(self):
        # 17 gate points x 17 x 18 / 2 pairs with Vd >= Vs
        g, d, s = dataset.rows()
        self.assertEqual(g.size, 2601)
        self.assertTrue(np.all(d >= s))

    def test_mask_counts_on_grid(self):
        g, d, s = dataset.rows()
        vds = GRID[d] - GRID[s]
        for flavour in FLAVOURS:
            for nfin in (1, 2, 3):
                with self.subTest(flavour=flavour, nfin=nfin):
                    current = synthetic_current(flavour, nfin)[g, d, s]
                    charge = synthetic_charge(flavour, nfin)[:, g, d, s]
                    targets, mask = dataset.conversion_targets(
                        current, charge, vds, np.full(g.size, float(nfin)), 1e-3)
                    self.assertEqual(mask.sum(axis=0).tolist(), [2312, 2601, 2601, 2312])
                    self.assertTrue(np.all(np.isfinite(targets[mask])))
                    self.assertTrue(np.all(np.isnan(targets[~mask])))

    def test_round_trip_through_conversions(self):
        rng = np.random.default_rng(5)
        n = 40
        z = rng.uniform(-3, 3, (n, 4))
        vds = rng.uniform(0.05, 0.8, n)
        vds[:5] = 0.0
        nfin = rng.integers(1, 5, n).astype(float)
        conductance = 2e-4
        current = nfin * vds * conductance * mlp.softplus(z[:, 0]) ** 2
        total = nfin * z[:, 2]
        difference = nfin * vds * z[:, 3]
        charge = np.stack([nfin * z[:, 1], 0.5 * (total + difference), 0.5 * (total - difference)])
        targets, mask = dataset.conversion_targets(current, charge, vds, nfin, conductance)
        np.testing.assert_allclose(targets[mask], z[mask], rtol=1e-9, atol=1e-9)
        np.testing.assert_array_equal(mask[:5], [[False, True, True, False]] * 5)

    def test_round_trip_through_network(self):
        network = network_for_test()
        g, d, s = dataset.rows()
        vg, vd, vs = GRID[g], GRID[d], GRID[s]
        nfin = 1.0 + (g + d + s) % 4
        current, charges = network.evaluate(vg - vs, vd - vs, -vs, nfin, 0.25)
        targets, mask = dataset.conversion_targets(current, charges[:3], vd - vs, nfin, network.conductance)
        inputs = np.stack([vg - vs, vd - vs, -vs, nfin, np.full(g.size, 0.25)], axis=1)
        z = network.output_a * network.raw(inputs) + network.output_b
        np.testing.assert_allclose(targets[mask], z[mask], rtol=1e-9, atol=1e-9)

    def test_current_below_resolution_is_held(self):
        vds = np.array([0.1])
        targets, _ = dataset.conversion_targets(np.array([0.0]), np.zeros((3, 1)), vds, np.array([2.0]), 1e-4)
        # sqrt(1 pA / (0.1 V x 1e-4 S)) = 1e-3.5
        self.assertAlmostEqual(targets[0, 0], float(mlp.softplus_inverse(10 ** -3.5)), places=12)


def network_for_test():
    rng = np.random.default_rng(11)
    layers = [(w, rng.normal(0, 0.3, b.shape)) for w, b in mlp.init(4)]
    return mlp.Network("nmos", "tt", layers, np.array([0.3, 0.3, -0.3, 2.0, 0.25]),
                       np.array([0.25, 0.25, 0.25, 1.0, 0.05]), np.array([0.5, 2e-18, 3e-18, 4e-18]),
                       np.array([1.0, 1e-18, -2e-18, 5e-19]), 1e-4, {"R": 0.25})


class Assemble(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.training, cls.validation = dataset.assemble("tt", "nmos", FLAVOURS, loader=synthetic_loader)

    def test_groups_are_split_whole(self):
        self.assertFalse(set(self.training.groups) & set(self.validation.groups))

    def test_one_copy_per_group(self):
        groups = np.sort(np.concatenate([self.training.groups, self.validation.groups]))
        np.testing.assert_array_equal(groups, np.arange(len(FLAVOURS) * 2601))

    def test_split_share(self):
        # round(0.2 x 2601) = 520 validation groups per flavour
        self.assertEqual(len(self.validation.groups), 2 * 520)
        self.assertEqual(len(self.training.groups), 2 * 2081)

    def test_copies_spread_over_fins(self):
        nfin = np.concatenate([self.training.nfin, self.validation.nfin])
        for fins in (1, 2, 3):
            self.assertGreater(np.mean(nfin == fins), 0.28)

    def test_targets_finite_where_masked(self):
        for part in (self.training, self.validation):
            self.assertTrue(np.all(np.isfinite(part.targets[part.mask])))
            self.assertTrue(np.all(np.isfinite(part.inputs)))

    def test_rows_match_their_own_copy(self):
        g, d, s = dataset.rows()
        for part in (self.training, self.validation):
            flavour_index = part.groups // g.size
            point = part.groups % g.size
            self.assertEqual(part.flavours.tolist(), [FLAVOURS[k] for k in flavour_index])
            vg, vd, vs = GRID[g[point]], GRID[d[point]], GRID[s[point]]
            expected_inputs = np.stack([vg - vs, vd - vs, -vs, part.nfin,
                                        [part.thresholds[f] for f in part.flavours]], axis=1)
            np.testing.assert_allclose(part.inputs, expected_inputs, rtol=0, atol=1e-15)
            for flavour in FLAVOURS:
                for nfin in (1, 2, 3):
                    select = (part.flavours == flavour) & (part.nfin == nfin)
                    at = (g[point[select]], d[point[select]], s[point[select]])
                    targets, mask = dataset.conversion_targets(
                        synthetic_current(flavour, nfin)[at], synthetic_charge(flavour, nfin)[:, *at],
                        vd[select] - vs[select], part.nfin[select], part.conductance)
                    np.testing.assert_array_equal(mask, part.mask[select])
                    np.testing.assert_allclose(targets[mask], part.targets[select][mask], rtol=1e-12)

    def test_thresholds_and_conductance(self):
        for flavour in FLAVOURS:
            expected = dataset.threshold(synthetic_current(flavour, 1))
            self.assertEqual(self.training.thresholds[flavour], expected)
        # largest Id / (NFIN Vds) is flavour L, NFIN 3 at 0.8 V, 50 mV: 1.15e-8 e^10 (1 - e^-5/3) / 0.05
        self.assertAlmostEqual(self.training.conductance / 4.109226871569e-3, 1.0, places=11)

    def test_repeatable(self):
        again, _ = dataset.assemble("tt", "nmos", FLAVOURS, loader=synthetic_loader)
        np.testing.assert_array_equal(again.groups, self.training.groups)
        np.testing.assert_array_equal(again.targets, self.training.targets)
        other, _ = dataset.assemble("tt", "nmos", FLAVOURS, seed=1, loader=synthetic_loader)
        self.assertFalse(np.array_equal(other.groups, self.training.groups))

    def test_scales(self):
        scales = dataset.Scales.fit(self.training)
        standard = scales.standard_targets(self.training)
        self.assertTrue(np.all(np.isfinite(standard)))
        np.testing.assert_array_equal(standard[~self.training.mask], 0.0)
        for k in range(4):
            column = standard[self.training.mask[:, k], k]
            self.assertAlmostEqual(column.mean(), 0.0, places=9)
            self.assertAlmostEqual(column.std(), 1.0, places=9)


class SweepLoad(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        self.file = self.folder / "nmos_rvt_nfin1.npz"
        patcher = mock.patch.object(sweep, "path", lambda corner, device, nfin: self.file)
        patcher.start()
        self.addCleanup(patcher.stop)
        self.arrays = {"grid": GRID, "current": synthetic_current("R", 1),
                       "capacitance": np.zeros((3, 3) + (POINTS,) * 3), "charge": synthetic_charge("R", 1)}

    def write(self, **changes):
        arrays = {**self.arrays, **changes}
        np.savez(self.file, **{name: value for name, value in arrays.items() if value is not None})

    def load(self):
        return sweep.load("tt", Device("nmos", "R"), 1)

    def test_good_file(self):
        self.write()
        data = self.load()
        np.testing.assert_array_equal(data["current"], self.arrays["current"])
        np.testing.assert_array_equal(data["charge"], self.arrays["charge"])

    def test_missing_file_fails(self):
        with self.assertRaises(FileNotFoundError):
            self.load()

    def test_missing_array_fails(self):
        self.write(charge=None)
        with self.assertRaises(ValueError):
            self.load()

    def test_wrong_shape_fails(self):
        for name, shape in (("current", (POINTS, POINTS, POINTS - 1)), ("charge", (POINTS,) * 3),
                            ("charge", (2,) + (POINTS,) * 3)):
            with self.subTest(name=name, shape=shape):
                self.write(**{name: np.ones(shape)})
                with self.assertRaises(ValueError):
                    self.load()

    def test_non_finite_fails(self):
        for name in ("current", "charge", "capacitance"):
            for bad in (np.nan, np.inf):
                with self.subTest(name=name, bad=bad):
                    broken = self.arrays[name].copy()
                    broken.flat[123] = bad
                    self.write(**{name: broken})
                    with self.assertRaises(ValueError):
                        self.load()

    def test_other_grid_fails(self):
        self.write(grid=np.round(np.arange(POINTS) * 0.04, 3))
        with self.assertRaises(ValueError):
            self.load()


if __name__ == "__main__":
    unittest.main()
