import shutil
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from zulu_finnet.device import dataset, mlp, sweep
from zulu_finnet.device.sweep import GRID, NEAR_OFFSETS, Device

POINTS = len(GRID)
FLAVOURS = ("R", "L")
SHIFT = {"R": 0.1, "L": 0.0, "SL": -0.05}
SUBTHRESHOLD_SLOPE = 0.08
TEMPERATURE = 25.0
VT = dataset.thermal_voltage(TEMPERATURE)
GATE_LEAKAGE = 9e-12
NEAR_ROWS = POINTS * POINTS * len(NEAR_OFFSETS)
GROUPS = 2601 + NEAR_ROWS


def synthetic_current(flavour, nfin, vd=None, vs=None, vg=None):
    """Drain current; not proportional to NFIN, so that a wrong copy shows."""
    if vd is None:
        vg, vd, vs = np.meshgrid(GRID, GRID, GRID, indexing="ij")
    vds = vd - vs
    gate = np.exp((vg - vs - SHIFT[flavour]) / SUBTHRESHOLD_SLOPE)
    return nfin * (1 + 0.05 * nfin) * 1e-8 * gate * (1 - np.exp(-vds / 0.03))


def synthetic_conductance(flavour, nfin):
    """dId / dVd of synthetic_current."""
    vg, vd, vs = np.meshgrid(GRID, GRID, GRID, indexing="ij")
    gate = np.exp((vg - vs - SHIFT[flavour]) / SUBTHRESHOLD_SLOPE)
    return nfin * (1 + 0.05 * nfin) * 1e-8 * gate * np.exp(-(vd - vs) / 0.03) / 0.03


def synthetic_near(flavour, nfin, leakage=0.0):
    vg, vs, offset = np.meshgrid(GRID, GRID, np.array(NEAR_OFFSETS), indexing="ij")
    return synthetic_current(flavour, nfin, vd=vs + offset, vs=vs, vg=vg) + leakage * nfin


def synthetic_charge(flavour, nfin):
    vg, vd, vs = np.meshgrid(GRID, GRID, GRID, indexing="ij")
    offset = SHIFT[flavour]
    scale = nfin * (1 + 0.02 * nfin) * 1e-17
    gate = scale * (vg - 0.3 * vd - 0.3 * vs + offset)
    drain = scale * (-0.4 * vg + 0.25 * vd - 0.05 * vs)
    source = scale * (-0.35 * vg - 0.05 * vd + 0.3 * vs)
    return np.stack([gate, drain, source])


def synthetic_capacitance(flavour, nfin):
    """dQi / dVj of synthetic_charge, constant over the grid."""
    scale = nfin * (1 + 0.02 * nfin) * 1e-17
    matrix = scale * np.array([[1.0, -0.3, -0.3], [-0.4, 0.25, -0.05], [-0.35, -0.05, 0.3]])
    return np.broadcast_to(matrix[:, :, None, None, None], (3, 3) + (POINTS,) * 3).copy()


def synthetic_loader(corner, device, nfin, leakage=0.0):
    """A sweep whose diagonal carries a gate leakage current, as the kit's does at Vds = 0."""
    current = synthetic_current(device.flavour, nfin)
    diagonal = np.arange(POINTS)
    current[:, diagonal, diagonal] += leakage * nfin
    return {"current": current, "charge": synthetic_charge(device.flavour, nfin),
            "capacitance": synthetic_capacitance(device.flavour, nfin),
            "conductance": synthetic_conductance(device.flavour, nfin),
            "near_current": synthetic_near(device.flavour, nfin, leakage)}


def leaky_loader(corner, device, nfin):
    return synthetic_loader(corner, device, nfin, GATE_LEAKAGE)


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
                    fins = np.full(g.size, float(nfin))
                    targets, mask = dataset.conversion_targets(current, charge, vds, fins, 1e-3, VT)
                    self.assertEqual(mask.sum(axis=0).tolist(), [2312, 2601, 2601, 2312])
                    self.assertTrue(np.all(np.isnan(targets[~mask])))
                    limits = synthetic_conductance(flavour, nfin)[g, d, s], np.full(g.size, 3e-18)
                    targets, mask = dataset.conversion_targets(current, charge, vds, fins, 1e-3, VT, *limits)
                    self.assertEqual(mask.sum(axis=0).tolist(), [2601] * 4)
                    self.assertTrue(np.all(np.isfinite(targets)))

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
        targets, mask = dataset.conversion_targets(current, charge, vds, nfin, conductance, VT)
        np.testing.assert_allclose(targets[mask], z[mask], rtol=1e-9, atol=1e-9)
        np.testing.assert_array_equal(mask[:5], [[False, True, True, False]] * 5)

        # the Vds = 0 limits of Id / Vds and (Qd - Qs) / Vds
        limit = nfin * conductance * mlp.softplus(z[:, 0]) ** 2
        slope = nfin * z[:, 3]
        targets, mask = dataset.conversion_targets(current, charge, vds, nfin, conductance, VT, limit, slope)
        self.assertTrue(mask.all())
        np.testing.assert_allclose(targets, z, rtol=1e-9, atol=1e-9)

    def test_round_trip_through_network(self):
        network = network_for_test()
        g, d, s = dataset.rows()
        vg, vd, vs = GRID[g], GRID[d], GRID[s]
        nfin = 1.0 + (g + d + s) % 4
        current, charges = network.evaluate(vg - vs, vd - vs, -vs, nfin, 0.25)
        targets, mask = dataset.conversion_targets(current, charges[:3], vd - vs, nfin, network.conductance, VT)
        inputs = np.stack([vg - vs, vd - vs, -vs, nfin, np.full(g.size, 0.25)], axis=1)
        z = network.output_a * network.raw(inputs) + network.output_b
        np.testing.assert_allclose(targets[mask], z[mask], rtol=1e-9, atol=1e-9)

    def test_thermal_voltage_by_hand(self):
        # k T / q at 298.15 K: 1.380649e-23 x 298.15 / 1.602176634e-19 = 25.693 mV
        self.assertAlmostEqual(dataset.thermal_voltage(25.0), 0.0256926, places=6)
        self.assertAlmostEqual(dataset.thermal_voltage(100.0) / dataset.thermal_voltage(0.0), 373.15 / 273.15,
                               places=12)

    def test_current_floor_is_thermal(self):
        # 1 pA x (1 - e^-1) at Vds = Vt, 1 pA at large Vds, 1 pA / Vt as Vds falls to zero
        self.assertAlmostEqual(dataset.current_floor(VT, VT), 1e-12 * (1 - np.exp(-1)), places=25)
        self.assertAlmostEqual(dataset.current_floor(0.8, VT), 1e-12, places=25)
        self.assertAlmostEqual(dataset.current_floor(1e-6, VT) / 1e-6, 1e-12 / VT, delta=1e-12 / VT * 1e-4)

    def test_current_just_above_floor_is_kept(self):
        vds = np.array([0.005, 0.005])
        floor = dataset.current_floor(0.005, VT)
        current = np.array([1.001, 0.999]) * floor * 2
        targets, _ = dataset.conversion_targets(current, np.zeros((3, 2)), vds, np.array([2.0, 2.0]), 1e-4, VT)
        kept = float(mlp.softplus_inverse(np.sqrt(1.001 * floor / (0.005 * 1e-4))))
        held = float(mlp.softplus_inverse(np.sqrt(floor / (0.005 * 1e-4))))
        self.assertAlmostEqual(targets[0, 0], kept, places=12)
        self.assertAlmostEqual(targets[1, 0], held, places=12)

    def test_diagonal_conductance_held_at_floor_slope(self):
        vds = np.zeros(2)
        limit = np.array([1.001, 0.999]) * 1e-12 / VT * 3
        targets, _ = dataset.conversion_targets(np.zeros(2), np.zeros((3, 2)), vds, np.array([3.0, 3.0]), 1e-4, VT,
                                                limit, np.zeros(2))
        kept = float(mlp.softplus_inverse(np.sqrt(1.001e-12 / VT / 1e-4)))
        held = float(mlp.softplus_inverse(np.sqrt(1e-12 / VT / 1e-4)))
        self.assertAlmostEqual(targets[0, 0], kept, places=12)
        self.assertAlmostEqual(targets[1, 0], held, places=12)

    def test_current_weight_limits(self):
        # 10 nA per fin weighs 1; 1 nA per fin weighs 0.1; both are held beyond
        nfin = np.full(6, 2.0)
        current = np.array([20.02e-9, 19.98e-9, 2.002e-9, 1.998e-9, -19.98e-9, 0.0])
        weights = dataset.current_weight(current, nfin)
        np.testing.assert_allclose(weights, [1.0, 0.999, 0.1001, 0.1, 0.999, 0.1], rtol=1e-12)


def network_for_test():
    rng = np.random.default_rng(11)
    layers = [(w, rng.normal(0, 0.3, b.shape)) for w, b in mlp.init(4)]
    return mlp.Network("nmos", "tt", layers, np.array([0.3, 0.3, -0.3, 2.0, 0.25]),
                       np.array([0.25, 0.25, 0.25, 1.0, 0.05]), np.array([0.5, 2e-18, 3e-18, 4e-18]),
                       np.array([1.0, 1e-18, -2e-18, 5e-19]), 1e-4, {"R": 0.25})


class Assemble(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.training, cls.validation = dataset.assemble("tt", "nmos", FLAVOURS, loader=synthetic_loader,
                                                        temperature=TEMPERATURE)

    def test_groups_are_split_whole(self):
        self.assertFalse(set(self.training.groups) & set(self.validation.groups))

    def test_one_copy_per_group(self):
        groups = np.sort(np.concatenate([self.training.groups, self.validation.groups]))
        np.testing.assert_array_equal(groups, np.arange(len(FLAVOURS) * GROUPS))

    def test_split_share(self):
        # 2601 grid and 1156 near-zero groups; round(0.2 x 3757) = 751 validation groups per flavour
        self.assertEqual(len(self.validation.groups), 2 * 751)
        self.assertEqual(len(self.training.groups), 2 * 3006)

    def test_kinds_and_their_outputs(self):
        rows = np.concatenate([self.training.kinds, self.validation.kinds])
        self.assertEqual(sorted(np.unique(rows)), ["diagonal", "grid", "near"])
        self.assertEqual(int(np.sum(rows == "diagonal")), 2 * 289)
        self.assertEqual(int(np.sum(rows == "near")), 2 * NEAR_ROWS)
        for part in (self.training, self.validation):
            near = part.kinds == "near"
            np.testing.assert_array_equal(part.mask[near], [[True, False, False, False]] * int(near.sum()))
            self.assertTrue(part.mask[~near].all())

    def test_copies_spread_over_fins(self):
        nfin = np.concatenate([self.training.nfin, self.validation.nfin])
        for fins in (1, 2, 3):
            self.assertGreater(np.mean(nfin == fins), 0.28)

    def test_targets_finite_where_masked(self):
        for part in (self.training, self.validation):
            self.assertTrue(np.all(np.isfinite(part.targets[part.mask])))
            self.assertTrue(np.all(np.isfinite(part.inputs)))

    def test_grid_rows_match_their_own_copy(self):
        g, d, s = dataset.rows()
        for part in (self.training, self.validation):
            grid = part.kinds != "near"
            flavour_index = part.groups[grid] // GROUPS
            point = part.groups[grid] % GROUPS
            self.assertTrue(np.all(point < 2601))
            flavours = part.flavours[grid]
            nfin = part.nfin[grid]
            self.assertEqual(flavours.tolist(), [FLAVOURS[k] for k in flavour_index])
            vg, vd, vs = GRID[g[point]], GRID[d[point]], GRID[s[point]]
            expected_inputs = np.stack([vg - vs, vd - vs, -vs, nfin, [part.thresholds[f] for f in flavours]], axis=1)
            np.testing.assert_allclose(part.inputs[grid], expected_inputs, rtol=0, atol=1e-15)
            for flavour in FLAVOURS:
                for fins in (1, 2, 3):
                    select = (flavours == flavour) & (nfin == fins)
                    at = (g[point[select]], d[point[select]], s[point[select]])
                    limits = (synthetic_conductance(flavour, fins)[at],
                              np.full(select.sum(), fins * (1 + 0.02 * fins) * 1e-17 * 0.3))
                    targets, mask = dataset.conversion_targets(
                        synthetic_current(flavour, fins)[at], synthetic_charge(flavour, fins)[:, *at],
                        vd[select] - vs[select], nfin[select], part.conductance, VT, *limits)
                    np.testing.assert_array_equal(mask, part.mask[grid][select])
                    np.testing.assert_allclose(targets[mask], part.targets[grid][select][mask], rtol=1e-12)

    def test_diagonal_targets_by_hand(self):
        # Vg 0.5, Vd = Vs = 0.1 V, flavour R: g_ds0 = 1e-8 (1 + 0.05 n) e^((0.5 - 0.1 - 0.1) / 0.08) / 0.03 per fin
        part = self.training
        rows = np.flatnonzero((part.kinds == "diagonal") & (part.flavours == "R")
                              & np.isclose(part.inputs[:, 0], 0.4) & np.isclose(part.inputs[:, 2], -0.1))
        self.assertEqual(len(rows), 1)
        row = rows[0]
        nfin = part.nfin[row]
        conductance = 1e-8 * (1 + 0.05 * nfin) * np.exp(0.3 / 0.08) / 0.03
        expected = mlp.softplus_inverse(np.sqrt(conductance / part.conductance))
        self.assertAlmostEqual(part.targets[row, 0], float(expected), places=9)
        # d(Qd - Qs) / dVd = (0.25 + 0.05) x 1e-17 (1 + 0.02 n) per fin
        self.assertAlmostEqual(part.targets[row, 3] / (0.3e-17 * (1 + 0.02 * nfin)), 1.0, places=9)

    def test_near_rows_by_hand(self):
        # Vg 0.3, Vs 0.2, Vd 0.21 V, flavour L: Id = 1e-8 (1 + 0.05 n) n e^(0.1 / 0.08) (1 - e^(-1/3))
        part = self.training
        rows = np.flatnonzero((part.kinds == "near") & (part.flavours == "L") & np.isclose(part.inputs[:, 0], 0.1)
                              & np.isclose(part.inputs[:, 1], 0.01) & np.isclose(part.inputs[:, 2], -0.2))
        self.assertEqual(len(rows), 1)
        row = rows[0]
        nfin = part.nfin[row]
        per_fin = 1e-8 * (1 + 0.05 * nfin) * np.exp(0.1 / 0.08) * (1 - np.exp(-1 / 3))
        expected = mlp.softplus_inverse(np.sqrt(per_fin / (0.01 * part.conductance)))
        self.assertAlmostEqual(part.targets[row, 0], float(expected), places=9)
        self.assertAlmostEqual(part.weights[row, 0], min(1.0, per_fin / 10e-9), places=9)

    def test_near_rows_subtract_the_diagonal_current(self):
        leaky, _ = dataset.assemble("tt", "nmos", FLAVOURS, loader=leaky_loader, temperature=TEMPERATURE)
        near = self.training.kinds == "near"
        np.testing.assert_allclose(leaky.targets[near, 0], self.training.targets[near, 0], rtol=1e-9)
        off = near & (self.training.inputs[:, 0] < -0.2)
        self.assertGreater(off.sum(), 100)

    def test_weights(self):
        for part in (self.training, self.validation):
            self.assertTrue(np.all((part.weights[:, 0] >= 0.1) & (part.weights[:, 0] <= 1.0)))
            np.testing.assert_array_equal(part.weights[:, 1:], 1.0)
            self.assertTrue(np.any(part.weights[:, 0] == 0.1) and np.any(part.weights[:, 0] == 1.0))

    def test_threshold_statistics_of_the_three_flavours(self):
        values = [dataset.threshold(synthetic_current(flavour, 1)) for flavour in ("R", "L", "SL")]
        # 1 uA = 1e-8 x 1.05 x e^((vg - shift) / 80 mV) x (1 - e^(-5/3)) at vg = shift + 0.08 ln(1e-6 / 8.5e-9)
        hand = [shift + 0.08 * np.log(1e-6 / (1.05e-8 * (1 - np.exp(-5 / 3)))) for shift in (0.1, 0.0, -0.05)]
        np.testing.assert_allclose(values, hand, atol=2e-3)
        self.assertAlmostEqual(self.training.threshold_mean, float(np.mean(values)), places=12)
        self.assertAlmostEqual(self.training.threshold_scale, float(np.std(values)), places=12)
        scales = dataset.Scales.fit(self.training)
        self.assertEqual((scales.input_mean[4], scales.input_scale[4]),
                         (self.training.threshold_mean, self.training.threshold_scale))

    def test_thresholds_without_spread_fail(self):
        def same(corner, device, nfin):
            return synthetic_loader(corner, Device(device.polarity, "R"), nfin)

        with self.assertRaises(ValueError):
            dataset.threshold_statistics("tt", "nmos", loader=same)

    def test_one_class_gives_finite_inputs(self):
        training, _ = dataset.assemble("tt", "nmos", ("R",), loader=synthetic_loader, temperature=TEMPERATURE)
        scales = dataset.Scales.fit(training)
        self.assertTrue(np.all(np.isfinite(scales.standard_inputs(training))))

    def test_thresholds_and_conductance(self):
        for flavour in FLAVOURS:
            expected = dataset.threshold(synthetic_current(flavour, 1))
            self.assertEqual(self.training.thresholds[flavour], expected)
        # largest Id / (NFIN Vds) is flavour L, NFIN 3 at 0.8 V, 50 mV: 1.15e-8 e^10 (1 - e^-5/3) / 0.05
        self.assertAlmostEqual(self.training.conductance / 4.109226871569e-3, 1.0, places=11)

    def test_repeatable(self):
        again, _ = dataset.assemble("tt", "nmos", FLAVOURS, loader=synthetic_loader, temperature=TEMPERATURE)
        np.testing.assert_array_equal(again.groups, self.training.groups)
        np.testing.assert_array_equal(again.targets, self.training.targets)
        other, _ = dataset.assemble("tt", "nmos", FLAVOURS, seed=1, loader=synthetic_loader, temperature=TEMPERATURE)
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
                       "capacitance": np.zeros((3, 3) + (POINTS,) * 3), "charge": synthetic_charge("R", 1),
                       "conductance": synthetic_conductance("R", 1), "near_offsets": np.array(NEAR_OFFSETS),
                       "near_current": synthetic_near("R", 1)}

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
        for name in ("charge", "conductance", "near_current", "near_offsets"):
            with self.subTest(name=name):
                self.write(**{name: None})
                with self.assertRaises(ValueError):
                    self.load()

    def test_other_near_offsets_fail(self):
        self.write(near_offsets=np.array([0.005, 0.01, 0.02, 0.03]))
        with self.assertRaises(ValueError):
            self.load()

    def test_wrong_shape_fails(self):
        for name, shape in (("current", (POINTS, POINTS, POINTS - 1)), ("charge", (POINTS,) * 3),
                            ("charge", (2,) + (POINTS,) * 3), ("conductance", (POINTS, POINTS)),
                            ("near_current", (POINTS, POINTS, 3))):
            with self.subTest(name=name, shape=shape):
                self.write(**{name: np.ones(shape)})
                with self.assertRaises(ValueError):
                    self.load()

    def test_non_finite_fails(self):
        for name in ("current", "charge", "capacitance", "conductance", "near_current"):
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
