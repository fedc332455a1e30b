import unittest
from unittest import mock

import numpy as np

from zulu_finnet import pool
from zulu_finnet.device import mlp, veriloga
from zulu_finnet.paths import BUILD

FOLDER = BUILD / "test" / "veriloga"
POINTS = 20
THRESHOLDS = (0.25, 0.3, 0.35)


def network(polarity, seed):
    rng = np.random.default_rng(seed)
    sizes = mlp.SIZES
    layers = [(rng.normal(0.0, 0.8, (fan_out, fan_in)), rng.normal(0.0, 0.3, fan_out))
              for fan_in, fan_out in zip(sizes[:-1], sizes[1:])]
    return mlp.Network(
        polarity=polarity, corner="tt", layers=layers,
        input_mean=np.array([0.4, 0.4, 0.0, 2.5, 0.3]),
        input_scale=np.array([0.25, 0.25, 0.2, 1.2, 0.05]),
        output_a=np.array([1.3, 2e-17, 3e-17, 1e-17]),
        output_b=np.array([0.4, 1e-17, 1e-17, 0.0]),
        conductance=1.2e-4, thresholds={"R": 0.3})


class Playback(unittest.TestCase):
    def check(self, polarity, seed):
        net = network(polarity, seed)
        name = veriloga.module_name(net)
        va = veriloga.export(net, FOLDER / f"{name}.va")
        self.assertIn(f"module {name}(d, g, s, b);", va.read_text())
        osdi = veriloga.compile(va, FOLDER / f"{name}.osdi")

        sign = veriloga.SIGNS[polarity]
        rows = veriloga.playback_points(polarity, THRESHOLDS, POINTS, seed)
        current, charges = veriloga.playback(net, osdi, rows)

        vg, vd, vs, vb, nfin, vth = rows.T
        expected_current, expected_charges = net.evaluate(
            sign * (vg - vs), sign * (vd - vs), sign * (vb - vs), nfin, vth)
        expected_current = sign * expected_current
        expected_charges = sign * expected_charges[:3]

        # reference well above floor
        self.assertGreater(np.min(np.abs(expected_current)), 1e-9)
        self.assertGreater(np.median(np.abs(expected_charges)), 1e-19)
        self.assertEqual(np.count_nonzero(sign * (vd - vs) < 0), POINTS // 2)
        self.assertEqual(np.count_nonzero(np.abs(vd - vs) < mlp.SWAP_WINDOW), 4)

        np.testing.assert_allclose(current, expected_current, rtol=1e-6, atol=1e-15)
        np.testing.assert_allclose(charges, expected_charges, rtol=1e-6, atol=1e-24)

        # the product's own comparison agrees, and sees a network that is not the compiled one
        gaps = veriloga.playback_check(net, osdi, rows)
        self.assertLessEqual(max(gaps.values()), veriloga.PLAYBACK_TOLERANCE)
        other = network(polarity, seed)
        other.output_a = other.output_a * np.array([1.02, 1.02, 1.0, 1.0])
        gaps = veriloga.playback_check(other, osdi, rows)
        self.assertGreater(gaps["current"], 1e-3)
        self.assertGreater(gaps["charge"], 1e-3)

    def test_nmos(self):
        self.check("nmos", 11)

    def test_pmos(self):
        self.check("pmos", 12)


class Failures(unittest.TestCase):
    def test_garbled_source(self):
        va = FOLDER / "garbled.va"
        va.parent.mkdir(parents=True, exist_ok=True)
        text = veriloga.source_text(network("nmos", 3))
        va.write_text(text.replace("analog begin", "analog begn", 1))
        with self.assertRaises(veriloga.CompileError) as caught:
            veriloga.compile(va, FOLDER / "garbled.osdi")
        self.assertIn("error", str(caught.exception))
        self.assertFalse((FOLDER / "garbled.osdi").exists())

    def test_compiler_writes_nothing(self):
        va = veriloga.export(network("nmos", 4), FOLDER / "silent.va")
        with mock.patch.object(veriloga, "OPENVAF", "true"):
            with self.assertRaises(veriloga.CompileError):
                veriloga.compile(va, FOLDER / "silent.osdi")

    def test_missing_library(self):
        with self.assertRaises(FileNotFoundError):
            veriloga.playback(network("nmos", 5), FOLDER / "absent.osdi",
                              veriloga.playback_points("nmos", THRESHOLDS, POINTS, 5))

    def test_unknown_module(self):
        net = network("nmos", 6)
        va = veriloga.export(net, FOLDER / "renamed.va")
        osdi = veriloga.compile(va, FOLDER / "renamed.osdi")
        net.corner = "ff"
        with self.assertRaises(pool.SimulationError):
            veriloga.playback(net, osdi, veriloga.playback_points("nmos", THRESHOLDS, POINTS, 6))


if __name__ == "__main__":
    unittest.main()
