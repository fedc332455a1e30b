import unittest

import numpy as np

from zulu_finnet.device import charges
from zulu_finnet.device.sweep import GRID

AC = 1e-18

# Q = 0.5 v'Av + c.v per terminal, in aC with v = (vg, vd, vs)
HESSIANS = np.array([
    [[2.0, -0.6, -0.4], [-0.6, 0.3, 0.1], [-0.4, 0.1, 0.5]],
    [[-0.7, 0.9, 0.0], [0.9, 1.5, -0.2], [0.0, -0.2, 0.4]],
    [[-0.9, 0.0, 0.8], [0.0, -0.3, 0.6], [0.8, 0.6, 1.1]],
])
SLOPES = np.array([[0.9, -0.2, -0.3], [-0.4, 0.6, 0.05], [-0.5, 0.1, 0.7]])


def voltages():
    return np.meshgrid(GRID, GRID, GRID, indexing="ij")


def quadratic_charge(terminal, vg, vd, vs):
    v = (vg, vd, vs)
    total = sum(SLOPES[terminal, j] * v[j] for j in range(3))
    total = total + 0.5 * sum(HESSIANS[terminal, j, k] * v[j] * v[k] for j in range(3) for k in range(3))
    return AC * total


def quadratic_field():
    vg, vd, vs = voltages()
    v = (vg, vd, vs)
    field = np.empty((3, 3) + vg.shape)
    for i in range(3):
        for j in range(3):
            field[i, j] = AC * (SLOPES[i, j] + sum(HESSIANS[i, j, k] * v[k] for k in range(3)))
    return field


class Integrate(unittest.TestCase):
    def test_exact_gradient_of_quadratic(self):
        charge = charges.integrate(quadratic_field())
        vg, vd, vs = voltages()
        for i in range(3):
            expected = quadratic_charge(i, vg, vd, vs) - quadratic_charge(i, 0.0, 0.0, 0.0)
            np.testing.assert_allclose(charge[i], expected, rtol=0, atol=1e-12 * AC)

    def test_off_origin_points_by_hand(self):
        charge = charges.integrate(quadratic_field())
        g, d, s = 16, 7, 2
        vg, vd, vs = GRID[g], GRID[d], GRID[s]
        # Qg = 0.62 linear + 0.660875 squared - 0.168 - 0.032 + 0.0035 cross = 1.084375 aC
        self.assertAlmostEqual(charge[0, g, d, s] / AC, 1.084375, places=10)
        self.assertAlmostEqual(charge[1, g, d, s] / AC, float(quadratic_charge(1, vg, vd, vs) / AC), places=10)
        self.assertAlmostEqual(charge[2, g, d, s] / AC, float(quadratic_charge(2, vg, vd, vs) / AC), places=10)

    def test_zero_at_zero_bias(self):
        charge = charges.integrate(quadratic_field())
        np.testing.assert_array_equal(charge[:, 0, 0, 0], 0.0)

    def test_path_order_for_field_with_curl(self):
        # dQ/dVg = vd, dQ/dVd = 0, dQ/dVs = vg: the gate leg at Vd = 0 adds nothing, so Q = vg*vs
        vg, vd, vs = voltages()
        field = np.zeros((3, 3) + vg.shape)
        field[1, 0] = vd
        field[1, 2] = vg
        charge = charges.integrate(field)
        np.testing.assert_allclose(charge[1], vg * vs, rtol=0, atol=1e-13)
        self.assertAlmostEqual(charge[1, 16, 10, 6], 0.8 * 0.3, places=12)
        np.testing.assert_array_equal(charge[0], 0.0)
        np.testing.assert_array_equal(charge[2], 0.0)

    def test_drain_leg_runs_at_zero_source(self):
        # the drain leg runs at Vs = 0, where dQ/dVd = vs vanishes
        vg, vd, vs = voltages()
        field = np.zeros((3, 3) + vg.shape)
        field[0, 1] = vs
        charge = charges.integrate(field)
        np.testing.assert_allclose(charge[0], 0.0, atol=1e-15)


class Agreement(unittest.TestCase):
    def test_offset_is_removed_and_worst_is_found(self):
        vg, vd, vs = voltages()
        reported = np.stack([quadratic_charge(i, vg, vd, vs) + 3 * AC for i in range(3)])
        charge = charges.integrate(quadratic_field())
        charge[2, 9, 4, 1] += 0.2 * AC
        result = charges.agreement(charge, reported)
        swing = np.ptp(quadratic_charge(0, vg, vd, vs))
        self.assertAlmostEqual(result["gate_charge_swing_aC"], swing / AC, places=9)
        self.assertLess(result["qg_worst_aC"], 1e-9)
        self.assertLess(result["qd_worst_aC"], 1e-9)
        self.assertAlmostEqual(result["qs_worst_aC"], 0.2, places=9)
        self.assertAlmostEqual(result["qs_worst_pct_of_gate_swing"], 100 * 0.2 * AC / swing, places=9)

    def test_flat_gate_charge_fails(self):
        reported = np.ones((3,) + (len(GRID),) * 3) * AC
        with self.assertRaises(ValueError):
            charges.agreement(np.zeros_like(reported), reported)


if __name__ == "__main__":
    unittest.main()
