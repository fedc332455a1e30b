import unittest

import numpy as np

from zulu_finnet.device import mlp, verify
from zulu_finnet.device.sweep import GRID

AC = 1e-18
VTH = 0.25


class StubNetwork:
    """Returns fixed predictions and records the bias it was asked for."""

    def __init__(self, current, charges):
        self.current = np.asarray(current, float)
        self.charges = np.asarray(charges, float)
        self.calls = []

    def evaluate(self, vgs, vds, vbs, nfin, vth):
        self.calls.append((vgs, vds, vbs, nfin, vth))
        return self.current, self.charges


def network():
    rng = np.random.default_rng(11)
    layers = [(w, rng.normal(0, 0.3, b.shape)) for w, b in mlp.init(4)]
    return mlp.Network("nmos", "tt", layers, np.array([0.3, 0.3, -0.3, 2.0, 0.25]),
                       np.array([0.25, 0.25, 0.25, 1.0, 0.05]), np.array([0.5, 2e-18, 3e-18, 4e-18]),
                       np.array([1.0, 1e-18, -2e-18, 5e-19]), 1e-4, {"R": VTH}, {"temperature": 25.0})


def judged(points, current, predicted, charges=None, predicted_charges=None):
    n = len(points)
    charges = np.zeros((3, n)) if charges is None else np.asarray(charges, float)
    if predicted_charges is None:
        predicted_charges = np.vstack([charges, -charges.sum(axis=0)])
    stub = StubNetwork(predicted, predicted_charges)
    return verify.summary(np.asarray(points, float), *verify.errors(stub, VTH, np.asarray(points, float),
                                                                     np.asarray(current, float), charges))


def near_faces(points, low=GRID[0], high=GRID[-1]):
    """How many of Vg, Vd, Vs of each point lie 5 to 25 mV inside a face of the cube."""
    voltages = points[:, :3]
    inset = np.minimum(voltages - low, high - voltages)
    return np.sum((inset >= 0.005 - 1e-12) & (inset <= 0.025 + 1e-12), axis=1)


def draw_cells(points):
    """Point count of each |Vds| band (0-50, 50-200, 200-800 mV) by gate-drive band (0.1, 0.45 V)."""
    vg, vd, vs = points[:, 0], points[:, 1], points[:, 2]
    vds = np.abs(vd - vs)
    drive = vg - np.minimum(vd, vs)
    rows = [vds < 0.05, (vds >= 0.05) & (vds < 0.2), vds >= 0.2]
    columns = [drive < 0.1, (drive >= 0.1) & (drive < 0.45), drive >= 0.45]
    return np.array([[int(np.sum(row & column)) for column in columns] for row in rows])


class UnseenPoints(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.points = verify.unseen_points()
        cls.selection = verify.selection_points()

    def test_count_and_halves(self):
        self.assertEqual(self.points.shape, (500, 4))
        reverse = self.points[:, 1] < self.points[:, 2]
        self.assertEqual(int(reverse.sum()), 250)
        self.assertTrue(np.all(self.points[~reverse, 1] > self.points[~reverse, 2]))

    def test_reverse_half_is_not_by_position(self):
        reverse = self.points[:, 1] < self.points[:, 2]
        self.assertTrue(np.any(reverse[:250]))
        self.assertFalse(np.all(reverse[250:]))

    def test_clear_of_grid_lines(self):
        voltages = self.points[:, :3]
        distance = np.abs(voltages / 0.05 - np.round(voltages / 0.05)) * 0.05
        self.assertGreaterEqual(distance.min(), 0.005 - 1e-12)
        self.assertTrue(np.all((voltages > GRID[0]) & (voltages < GRID[-1])))

    def test_fins(self):
        self.assertEqual(sorted(set(self.points[:, 3])), [1.0, 2.0, 3.0, 4.0])

    def test_seeded(self):
        np.testing.assert_array_equal(verify.unseen_points(), self.points)
        self.assertFalse(np.array_equal(verify.unseen_points(seed=8), self.points))

    def test_other_count(self):
        points = verify.unseen_points(count=300, seed=3)
        self.assertEqual(len(points), 300)
        self.assertEqual(int(np.sum(points[:, 1] < points[:, 2])), 150)

    def test_count_too_small_for_quotas(self):
        with self.assertRaises(ValueError):
            verify.unseen_points(count=10, seed=3)

    def test_every_band_holds_its_quota(self):
        for name, points in (("unseen", self.points), ("selection", self.selection)):
            with self.subTest(points=name):
                cells = draw_cells(points)
                self.assertEqual(int(cells.sum()), len(points))
                self.assertGreaterEqual(int(cells.min()), 30, cells.tolist())

    def test_edge_and_corner_share(self):
        for name, points in (("unseen", self.points), ("selection", self.selection)):
            with self.subTest(points=name):
                self.assertGreaterEqual(int(np.sum(near_faces(points) >= 2)), len(points) // 10)

    def test_selection_set(self):
        self.assertEqual(self.selection.shape, (300, 4))
        self.assertEqual(sorted(set(self.selection[:, 3])), [1.0, 2.0, 3.0])
        self.assertEqual(int(np.sum(self.selection[:, 1] < self.selection[:, 2])), 150)
        voltages = self.selection[:, :3]
        distance = np.abs(voltages / 0.05 - np.round(voltages / 0.05)) * 0.05
        self.assertGreaterEqual(distance.min(), 0.005 - 1e-12)

    def test_selection_shares_no_point_with_unseen(self):
        gap = np.abs(self.selection[:, None, :3] - self.points[None, :, :3]).max(axis=2)
        self.assertGreater(gap.min(), 0.0)

    def test_bench_draws_its_own_points(self):
        bench = verify.bench_points()
        self.assertNotIn(verify.BENCH_SEED, (verify.POINT_SEED, verify.SELECTION_SEED))
        self.assertEqual(bench.shape, (500, 4))
        self.assertEqual(sorted(set(bench[:, 3])), [1.0, 2.0, 3.0, 4.0])
        for name, other in (("unseen", self.points), ("selection", self.selection)):
            with self.subTest(other=name):
                gap = np.abs(bench[:, None, :3] - other[None, :, :3]).max(axis=2)
                self.assertGreater(gap.min(), 0.0)


def biased(vds, drive, nfin=1, low=0.3):
    """One point (vg, vd, vs, nfin) at the given Vds and gate drive; Vd < Vs for negative Vds."""
    vd = low + max(vds, 0.0)
    vs = low + max(-vds, 0.0)
    return [low + drive, vd, vs, nfin]


class Bands(unittest.TestCase):
    def test_vds_band_edges(self):
        edges = verify.REPORT_VDS_BINS
        for band, edge in enumerate(edges[1:-1], 1):
            with self.subTest(edge=edge):
                below = verify.vds_bin(np.array([edge - 1e-6, -(edge - 1e-6)]), edges)
                above = verify.vds_bin(np.array([edge + 1e-6, -(edge + 1e-6)]), edges)
                np.testing.assert_array_equal(below, [band - 1, band - 1])
                np.testing.assert_array_equal(above, [band, band])

    def test_last_vds_band_holds_its_upper_edge(self):
        np.testing.assert_array_equal(verify.vds_bin(np.array([0.0, 0.8, -0.8]), verify.REPORT_VDS_BINS), [0, 4, 4])

    def test_drive_band_edges(self):
        drive = np.array([-0.2, 0.0999, 0.1001, 0.4499, 0.4501, 0.8])
        np.testing.assert_array_equal(verify.drive_bin(drive), [0, 0, 1, 1, 2, 2])

    def test_point_lands_in_its_band(self):
        cases = [(0.019999, 0.0999, 0, 0), (0.020001, 0.0999, 1, 0), (-0.020001, 0.0999, 1, 0),
                 (0.019999, 0.1001, 0, 1), (0.049999, 0.4499, 1, 1), (-0.050001, 0.4501, 2, 2),
                 (0.100001, 0.2, 3, 1), (-0.199999, 0.2, 3, 1), (0.200001, 0.05, 4, 0), (0.45, 0.3, 4, 1)]
        for vds, drive, row, column in cases:
            with self.subTest(vds=vds, drive=drive):
                table = verify.bands(np.array([biased(vds, drive)]), np.array([0.01]))
                self.assertEqual(table[row][column], {"points": 1, "worst_pct": 1.0})
                self.assertEqual(sum(cell["points"] for line in table for cell in line), 1)

    def test_drive_from_lower_of_drain_and_source(self):
        # Vg - Vs is -0.15 V, but Vg - Vd is 0.15 V
        table = verify.bands(np.array([[0.35, 0.2, 0.5, 1]]), np.array([0.01]))
        self.assertEqual(table[4][1]["points"], 1)

    def test_worst_in_both_orders(self):
        points = np.array([biased(0.15, 0.3), biased(-0.12, 0.2), biased(0.01, 0.6)])
        for order in ([0, 1, 2], [1, 0, 2], [2, 1, 0]):
            with self.subTest(order=order):
                error = np.array([0.03, 0.07, 0.2])[order]
                table = verify.bands(points[order], error)
                self.assertEqual(table[3][1]["points"], 2)
                self.assertAlmostEqual(table[3][1]["worst_pct"], 7.0, places=9)
                self.assertAlmostEqual(table[0][2]["worst_pct"], 20.0, places=9)

    def test_empty_band(self):
        table = verify.bands(np.array([biased(0.15, 0.3)]), np.array([0.03]))
        self.assertEqual(len(table), 5)
        self.assertTrue(all(len(line) == 3 for line in table))
        self.assertEqual(table[0][0], {"points": 0, "worst_pct": None})
        self.assertEqual(table[4][2], {"points": 0, "worst_pct": None})


class OffStateMedian(unittest.TestCase):
    def median(self, points, current, predicted):
        stub = StubNetwork(predicted, np.zeros((4, len(points))))
        return verify.off_state_median(stub, VTH, np.array(points, float), np.array(current, float))

    def test_by_hand(self):
        # off-state errors 10%, 30% and 20%; the on-state point is left out
        points = [biased(0.4, 0.05), biased(-0.3, 0.02, nfin=2), biased(0.2, -0.1, nfin=3), biased(0.4, 0.5)]
        current = [1e-9, -2e-9, 4e-9, 1e-6]
        predicted = [1.1e-9, -2.6e-9, 4.8e-9, 3e-6]
        result = self.median(points, current, predicted)
        self.assertEqual(result["points"], 3)
        self.assertAlmostEqual(result["median_pct"], 20.0, places=9)

    def test_even_count_takes_mean_of_middle_two(self):
        points = [biased(0.4, 0.05)] * 4
        current = [1e-9] * 4
        predicted = [1.1e-9, 1.3e-9, 1.2e-9, 1.9e-9]
        self.assertAlmostEqual(self.median(points, current, predicted)["median_pct"], 25.0, places=9)

    def test_drive_limit(self):
        points = [biased(0.4, 0.0999), biased(0.4, 0.1001)]
        result = self.median(points, [1e-9, 1e-9], [1.1e-9, 1.5e-9])
        self.assertEqual(result["points"], 1)
        self.assertAlmostEqual(result["median_pct"], 10.0, places=9)

    def test_drive_from_lower_of_drain_and_source(self):
        # Vg - Vs is -0.15 V, but Vg - Vd is 0.15 V: on, and left out
        points = [[0.35, 0.2, 0.5, 1], biased(0.4, 0.05)]
        result = self.median(points, [-1e-9, 1e-9], [-1.5e-9, 1.1e-9])
        self.assertEqual(result["points"], 1)
        self.assertAlmostEqual(result["median_pct"], 10.0, places=9)

    def test_current_limit_per_fin(self):
        # 1 pA per fin at NFIN = 3 is 3 pA
        points = [biased(0.4, 0.05, nfin=3), biased(-0.4, 0.05, nfin=3), biased(0.4, 0.05, nfin=3)]
        current = [3.003e-12, -3.003e-12, 2.997e-12]
        predicted = [3.3033e-12, -3.6036e-12, 0.0]
        result = self.median(points, current, predicted)
        self.assertEqual(result["points"], 2)
        self.assertAlmostEqual(result["median_pct"], 15.0, places=6)

    def test_no_off_state_point(self):
        points = [biased(0.4, 0.3), biased(0.4, 0.05, nfin=2)]
        with self.assertRaises(ValueError):
            self.median(points, [1e-6, 1.5e-12], [1e-6, 1.5e-12])


class Errors(unittest.TestCase):
    def test_by_hand(self):
        points = np.array([[0.62, 0.73, 0.13, 1], [0.33, 0.22, 0.52, 2], [0.12, 0.43, 0.03, 3]])
        current = np.array([1e-6, -1e-9, 2e-9])
        predicted = np.array([1.03e-6, -2e-9, 3.49e-9])
        charges = np.array([[1.0, 2.0, 3.0], [-0.5, -0.25, 0.0], [0.0, 0.1, 0.2]]) * AC
        offsets = np.array([[0.1, 0.0, 0.0], [0.0, -0.3, 0.0], [0.0, 0.0, 0.6]]) * AC
        predicted_charges = np.vstack([charges + offsets, np.zeros((1, 3))])
        stub = StubNetwork(predicted, predicted_charges)
        current_error, charge_error = verify.errors(stub, VTH, points, current, charges)

        # 0.03e-6 / 1e-6; 1e-9 / (10 nA x 2); 1.49e-9 / (10 nA x 3)
        np.testing.assert_allclose(current_error, [0.03, 0.05, 1.49e-9 / 3e-8], rtol=1e-9)
        np.testing.assert_allclose(charge_error, np.abs(predicted_charges[:3] - charges), rtol=0, atol=1e-30)
        self.assertAlmostEqual(charge_error[2, 2] / AC, 0.6, places=9)

        vgs, vds, vbs, nfin, vth = stub.calls[0]
        np.testing.assert_allclose(vgs, [0.49, -0.19, 0.09])
        np.testing.assert_allclose(vds, [0.60, -0.30, 0.40])
        np.testing.assert_allclose(vbs, [-0.13, -0.52, -0.03])
        np.testing.assert_array_equal(nfin, [1, 2, 3])
        self.assertEqual(vth, VTH)


class CurrentBound(unittest.TestCase):
    def test_share_of_current(self):
        point = [[0.62, 0.73, 0.13, 1]]
        self.assertTrue(judged(point, [1e-6], [1.0499e-6])["current_meets"])
        self.assertFalse(judged(point, [1e-6], [1.0501e-6])["current_meets"])
        self.assertFalse(judged(point, [1e-6], [0.9499e-6])["current_meets"])

    def test_floor_scales_with_fins(self):
        # floor 30 nA at NFIN = 3: 1.497 nA is 4.99%, 1.503 nA is 5.01%
        point = [[0.12, 0.43, 0.03, 3]]
        self.assertTrue(judged(point, [1e-9], [2.497e-9])["current_meets"])
        self.assertFalse(judged(point, [1e-9], [2.503e-9])["current_meets"])

    def test_floor_at_one_fin(self):
        point = [[0.12, 0.43, 0.03, 1]]
        self.assertTrue(judged(point, [0.0], [0.499e-9])["current_meets"])
        self.assertFalse(judged(point, [0.0], [0.501e-9])["current_meets"])

    def test_verdict_needs_both(self):
        point = [[0.62, 0.73, 0.13, 1]]
        result = judged(point, [1e-6], [1.0501e-6])
        self.assertTrue(result["charge_meets"])
        self.assertFalse(result["released"])
        self.assertTrue(judged(point, [1e-6], [1.0499e-6])["released"])


class ChargeBound(unittest.TestCase):
    def verdict(self, error, terminal=1):
        point = [[0.62, 0.73, 0.13, 2]]
        charges = np.array([[0.5], [0.2], [0.1]]) * AC
        predicted = np.vstack([charges, np.zeros((1, 1))])
        predicted[terminal, 0] += error
        return judged(point, [1e-6], [1e-6], charges, predicted)

    def test_per_fin_limit(self):
        # 0.798 aC over 2 fins is 0.399 aC per fin
        for terminal in (0, 1, 2):
            with self.subTest(terminal=terminal):
                self.assertTrue(self.verdict(0.798 * AC, terminal)["charge_meets"])
                self.assertFalse(self.verdict(0.802 * AC, terminal)["charge_meets"])
                self.assertFalse(self.verdict(-0.802 * AC, terminal)["released"])

    def test_body_charge_is_not_judged(self):
        point = [[0.62, 0.73, 0.13, 2]]
        charges = np.array([[0.5], [0.2], [0.1]]) * AC
        predicted = np.vstack([charges, [[5 * AC]]])
        self.assertTrue(judged(point, [1e-6], [1e-6], charges, predicted)["charge_meets"])


class WorstPoint(unittest.TestCase):
    POINTS = np.array([[0.62, 0.73, 0.13, 1], [0.33, 0.22, 0.52, 4], [0.12, 0.43, 0.03, 2]])

    def test_current_worst_in_both_orders(self):
        current = np.full(3, 1e-6)
        for order in ([0, 1, 2], [2, 1, 0]):
            with self.subTest(order=order):
                points = self.POINTS[order]
                predicted = current * (1 + np.array([0.02, 0.07, 0.01])[order])
                result = judged(points, current, predicted)
                self.assertAlmostEqual(result["current_worst_pct"], 7.0, places=6)
                self.assertEqual(result["current_worst_point"], [0.33, 0.22, 0.52, 4.0])

        predicted = current * (1 + np.array([0.07, 0.02, 0.01]))
        self.assertEqual(judged(self.POINTS, current, predicted)["current_worst_point"], [0.62, 0.73, 0.13, 1.0])

    def test_charge_worst_is_per_fin(self):
        # 0.3 aC at 1 fin beats 0.8 aC at 4 fins and 0.5 aC at 2 fins
        error = np.zeros((3, 3))
        error[1, 0], error[2, 1], error[0, 2] = 0.3 * AC, 0.8 * AC, 0.5 * AC
        for order in ([0, 1, 2], [2, 1, 0], [1, 2, 0]):
            with self.subTest(order=order):
                result = verify.summary(self.POINTS[order], np.zeros(3), error[:, order])
                self.assertAlmostEqual(result["charge_worst_aC_per_fin"], 0.3, places=9)
                self.assertEqual(result["charge_worst_terminal"], "d")
                self.assertEqual(result["charge_worst_point"], [0.62, 0.73, 0.13, 1.0])

    def test_charge_worst_terminal(self):
        error = np.zeros((3, 3))
        error[2, 2], error[0, 0] = 0.9 * AC, 0.4 * AC
        result = verify.summary(self.POINTS, np.zeros(3), error)
        self.assertEqual(result["charge_worst_terminal"], "s")
        self.assertAlmostEqual(result["charge_worst_aC_per_fin"], 0.45, places=9)
        self.assertEqual(result["charge_worst_point"], [0.12, 0.43, 0.03, 2.0])
        self.assertFalse(result["charge_meets"])


class TestLoss(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        # Inside the swap window evaluate blends the charges of both frames, so they are not the raw
        # outputs of the Vd >= Vs frame; keep to points outside it.
        drawn = verify.unseen_points(count=300, seed=3)
        cls.drawn = drawn[np.abs(drawn[:, 1] - drawn[:, 2]) > mlp.SWAP_WINDOW]

    def setUp(self):
        self.network = network()
        self.points = self.drawn
        vg, vd, vs, nfin = self.points.T
        self.current, charges = self.network.evaluate(vg - vs, vd - vs, -vs, nfin, VTH)
        self.charges = charges[:3]

    def test_network_own_outputs_give_zero(self):
        loss = verify.test_loss(self.network, VTH, self.points, self.current, self.charges)
        self.assertLess(loss, 1e-18)

    def test_gate_charge_offset(self):
        # Qg / NFIN off by 0.3 a_g on every point, one of four outputs: 0.09 / 4
        shifted = self.charges.copy()
        shifted[0] += 0.3 * self.network.output_a[1] * self.points[:, 3]
        loss = verify.test_loss(self.network, VTH, self.points, self.current, shifted)
        self.assertAlmostEqual(loss, 0.0225, places=9)

    def test_swapped_drain_and_source_charges_count(self):
        swapped = self.charges[[0, 2, 1]]
        self.assertGreater(verify.test_loss(self.network, VTH, self.points, self.current, swapped), 1e-3)


if __name__ == "__main__":
    unittest.main()
