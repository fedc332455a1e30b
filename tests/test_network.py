import json
import shutil
import tempfile
import unittest
from pathlib import Path

import numpy as np

from zulu_finnet.device import mlp, train

STEP = 1e-6


def random_layers(seed):
    rng = np.random.default_rng(seed)
    return [(w, rng.normal(0, 0.3, b.shape)) for w, b in mlp.init(seed)]


def network():
    return mlp.Network("nmos", "tt", random_layers(3), np.array([0.3, 0.3, -0.3, 2.0, 0.25]),
                       np.array([0.25, 0.25, 0.25, 1.0, 0.05]), np.array([0.5, 2e-18, 3e-18, 4e-18]),
                       np.array([1.0, 1e-18, -2e-18, 5e-19]), 1e-4, {"R": 0.25, "L": 0.2},
                       {"lambda": 1e-5, "seed": 3})


class Gradients(unittest.TestCase):
    def setUp(self):
        rng = np.random.default_rng(8)
        self.layers = random_layers(1)
        self.theta = mlp.flatten(self.layers)
        self.x = rng.normal(size=(3, 5))
        self.weights = rng.normal(size=(3, 4))

    def outputs(self, theta):
        return mlp.forward(mlp.unflatten(theta), self.x)[0]

    def test_gradient_against_central_difference(self):
        _, activations = mlp.forward(self.layers, self.x)
        analytic = mlp.gradient(self.layers, activations, self.weights)
        numeric = np.empty_like(self.theta)
        for p in range(self.theta.size):
            step = np.zeros_like(self.theta)
            step[p] = STEP
            numeric[p] = (np.sum(self.weights * self.outputs(self.theta + step))
                          - np.sum(self.weights * self.outputs(self.theta - step))) / (2 * STEP)
        np.testing.assert_allclose(analytic, numeric, rtol=1e-6, atol=1e-8)

    def test_jacobian_against_central_difference(self):
        _, activations = mlp.forward(self.layers, self.x)
        analytic = mlp.jacobian(self.layers, activations)
        self.assertEqual(analytic.shape, (3, 4, self.theta.size))
        for p in range(self.theta.size):
            step = np.zeros_like(self.theta)
            step[p] = STEP
            numeric = (self.outputs(self.theta + step) - self.outputs(self.theta - step)) / (2 * STEP)
            np.testing.assert_allclose(analytic[:, :, p], numeric, rtol=1e-6, atol=1e-8)

    def test_gradient_is_weighted_jacobian(self):
        _, activations = mlp.forward(self.layers, self.x)
        np.testing.assert_allclose(mlp.gradient(self.layers, activations, self.weights),
                                   np.einsum("nk,nkp->p", self.weights, mlp.jacobian(self.layers, activations)),
                                   rtol=1e-12, atol=1e-14)


class Parameters(unittest.TestCase):
    def test_flatten_round_trip(self):
        layers = random_layers(2)
        theta = mlp.flatten(layers)
        self.assertEqual(theta.size, 5 * 10 + 10 + 10 * 5 + 5 + 5 * 4 + 4)
        for (w, b), (w_back, b_back) in zip(layers, mlp.unflatten(theta)):
            np.testing.assert_array_equal(w, w_back)
            np.testing.assert_array_equal(b, b_back)

    def test_unflatten_wrong_size_fails(self):
        theta = mlp.flatten(random_layers(2))
        with self.assertRaises(ValueError):
            mlp.unflatten(theta[:-1])
        with self.assertRaises(ValueError):
            mlp.unflatten(np.append(theta, 0.0))

    def test_weight_mask(self):
        layers = [(np.full(w.shape, 1.0), np.full(b.shape, 0.0)) for w, b in mlp.init(0)]
        np.testing.assert_array_equal(mlp.weight_mask(), mlp.flatten(layers) == 1.0)

    def test_init_is_seeded(self):
        np.testing.assert_array_equal(mlp.flatten(mlp.init(5)), mlp.flatten(mlp.init(5)))
        self.assertFalse(np.array_equal(mlp.flatten(mlp.init(5)), mlp.flatten(mlp.init(6))))

    def test_softplus_inverse(self):
        z = np.concatenate([np.linspace(-700, -40, 67), np.linspace(-40, 40, 801), np.linspace(40, 700, 67)])
        np.testing.assert_allclose(mlp.softplus_inverse(mlp.softplus(z)), z, rtol=1e-12, atol=1e-12)


class Evaluate(unittest.TestCase):
    def setUp(self):
        self.network = network()
        rng = np.random.default_rng(4)
        self.vgs = rng.uniform(0, 0.8, 12)
        self.vds = -rng.uniform(0.02, 0.7, 12)
        self.vbs = -rng.uniform(0, 0.7, 12)
        self.nfin = rng.integers(1, 5, 12).astype(float)

    def test_hand_assembly(self):
        vgs, vds, vbs, nfin = 0.6, 0.35, -0.1, 3.0
        current, charges = self.network.evaluate(vgs, vds, vbs, nfin, 0.25)
        y = self.network.raw([[vgs, vds, vbs, nfin, 0.25]])[0]
        z = self.network.output_a * y + self.network.output_b
        self.assertAlmostEqual(current / (3 * 0.35 * 1e-4 * mlp.softplus(z[0]) ** 2), 1.0, places=12)
        self.assertAlmostEqual(charges[0] / (3 * z[1]), 1.0, places=12)
        self.assertAlmostEqual(charges[1] / (1.5 * (z[2] + 0.35 * z[3])), 1.0, places=12)
        self.assertAlmostEqual(charges[2] / (1.5 * (z[2] - 0.35 * z[3])), 1.0, places=12)

    def test_drain_source_swap(self):
        current, charges = self.network.evaluate(self.vgs, self.vds, self.vbs, self.nfin, 0.25)
        mirror_current, mirror = self.network.evaluate(self.vgs - self.vds, -self.vds, self.vbs - self.vds,
                                                       self.nfin, 0.25)
        self.assertTrue(np.all(mirror_current > 0))
        np.testing.assert_allclose(current, -mirror_current, rtol=1e-12)
        np.testing.assert_allclose(charges[0], mirror[0], rtol=1e-12)
        np.testing.assert_allclose(charges[1], mirror[2], rtol=1e-12)
        np.testing.assert_allclose(charges[2], mirror[1], rtol=1e-12)
        np.testing.assert_allclose(charges[3], mirror[3], rtol=1e-12, atol=1e-30)

    def test_body_closes_the_sum(self):
        for vds in (self.vds, -self.vds):
            _, charges = self.network.evaluate(self.vgs, vds, self.vbs, self.nfin, 0.25)
            np.testing.assert_allclose(charges[3], -(charges[0] + charges[1] + charges[2]), rtol=1e-12, atol=1e-30)

    def test_zero_at_zero_drain_source(self):
        current, charges = self.network.evaluate(self.vgs, 0.0, self.vbs, self.nfin, 0.25)
        np.testing.assert_array_equal(current, 0.0)
        np.testing.assert_array_equal(charges[1] - charges[2], 0.0)
        self.assertTrue(np.all(charges[1] != 0.0))


class SaveLoad(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def test_round_trip(self):
        original = network()
        target = self.folder / "net" / "nmos_tt.json"
        original.save(target, generator="zulu-finnet tests")
        loaded = mlp.Network.load(target)
        self.assertEqual(json.loads(target.read_text())["generated_by"], "zulu-finnet tests")
        self.assertEqual(loaded.to_json(), original.to_json())
        args = (np.linspace(0, 0.8, 9), np.linspace(-0.4, 0.4, 9), -0.1, 2.0, 0.25)
        for left, right in zip(original.evaluate(*args), loaded.evaluate(*args)):
            np.testing.assert_array_equal(left, right)

    def test_missing_file_fails(self):
        with self.assertRaises(FileNotFoundError):
            mlp.Network.load(self.folder / "none.json")

    def test_sizes_that_disagree_fail(self):
        target = self.folder / "nmos_tt.json"
        network().save(target)
        data = json.loads(target.read_text())
        data["sizes"] = [5, 12, 5, 4]
        target.write_text(json.dumps(data))
        with self.assertRaises(ValueError):
            mlp.Network.load(target)


class Training(unittest.TestCase):
    EPOCHS = 300

    def setUp(self):
        rng = np.random.default_rng(21)
        self.x = rng.normal(size=(40, 5))
        self.t = np.tanh(self.x @ rng.normal(0, 0.5, (5, 4)))
        self.mask = rng.random((40, 4)) > 0.2

    def test_mse_by_hand(self):
        layers = [(np.zeros(w.shape), np.zeros(b.shape)) for w, b in mlp.init(0)]
        layers[0][0][0, 0] = 2.0
        layers[0][1][3] = 3.0
        layers[-1][1][:] = 1.0
        x = np.zeros((2, 5))
        t = np.array([[1.0, 2.0, 3.0, 4.0], [0.0, 0.0, 0.0, 0.0]])
        mask = np.array([[True, False, True, False], [True, True, False, False]])
        # masked residuals 0, -2, 1, 1 over 4 entries
        self.assertAlmostEqual(train.mse(layers, x, t, mask), 1.5, places=12)
        self.assertAlmostEqual(train.loss(layers, x, t, mask, 0.01), 1.5 + 0.01 * 4.0, places=12)

    def test_stage_a_lowers_loss(self):
        start = train.mse(mlp.init(1), self.x, self.t, self.mask)
        layers, history = train.stage_a(self.x, self.t, self.mask, 1e-5, 1, epochs=self.EPOCHS)
        self.assertAlmostEqual(history[0][1], start, places=12)
        self.assertLess(train.mse(layers, self.x, self.t, self.mask), 0.3 * start)

    def test_stage_a_is_repeatable(self):
        first, _ = train.stage_a(self.x, self.t, self.mask, 1e-5, 2, epochs=50)
        second, _ = train.stage_a(self.x, self.t, self.mask, 1e-5, 2, epochs=50)
        other, _ = train.stage_a(self.x, self.t, self.mask, 1e-5, 3, epochs=50)
        np.testing.assert_array_equal(mlp.flatten(first), mlp.flatten(second))
        self.assertFalse(np.array_equal(mlp.flatten(first), mlp.flatten(other)))

    def test_masked_targets_do_not_count(self):
        changed = self.t.copy()
        changed[~self.mask] = 1e3
        layers = mlp.init(1)
        self.assertEqual(train.mse(layers, self.x, self.t, self.mask), train.mse(layers, self.x, changed, self.mask))
        first, _ = train.stage_a(self.x, self.t, self.mask, 1e-5, 1, epochs=50)
        second, _ = train.stage_a(self.x, changed, self.mask, 1e-5, 1, epochs=50)
        np.testing.assert_array_equal(mlp.flatten(first), mlp.flatten(second))

    def test_unmasked_target_counts(self):
        changed = self.t.copy()
        row, column = np.argwhere(self.mask)[0]
        changed[row, column] += 1.0
        layers = mlp.init(1)
        self.assertNotEqual(train.mse(layers, self.x, self.t, self.mask),
                            train.mse(layers, self.x, changed, self.mask))


if __name__ == "__main__":
    unittest.main()
