import tempfile
import unittest
from pathlib import Path

import numpy as np

from tests.test_veriloga import network
from zulu_finnet.device import plots
from zulu_finnet.device.sweep import GRID

SIGNATURE = b"\x89PNG\r\n\x1a\n"


def sweep_data(nfin):
    """A made-up sweep on GRID: a square-law current with a linear region, in the n-type frame."""
    vg, vd, vs = np.meshgrid(GRID, GRID, GRID, indexing="ij")
    drive = np.maximum(vg - vs - 0.25, 0.0) + 1e-3
    vds = vd - vs
    current = nfin * 2e-4 * drive * np.tanh(vds / drive)
    return {"grid": GRID, "current": current, "nfin": np.array(nfin)}


class PlotCase(unittest.TestCase):
    def setUp(self):
        self.folder = Path(self.enterContext(tempfile.TemporaryDirectory()))

    def assertPng(self, path):
        self.assertTrue(path.is_file())
        self.assertGreater(path.stat().st_size, len(SIGNATURE))
        self.assertEqual(path.read_bytes()[:len(SIGNATURE)], SIGNATURE)


# ERROR HISTOGRAMS
class ErrorHistograms(PlotCase):
    def setUp(self):
        super().setUp()
        rng = np.random.default_rng(5)
        self.current = rng.uniform(0.0, 0.06, 200)
        self.charge = rng.uniform(0.0, 0.5, (3, 200))

    def test_png_written(self):
        target = self.folder / "reports" / "nmos_rvt_tt.png"
        path = plots.error_histograms("nmos_rvt_tt", self.current, self.charge, target)
        self.assertEqual(path, target)
        self.assertPng(target)

    def test_worst_charge_per_point_accepted(self):
        path = plots.error_histograms("pmos_slvt_tt", self.current, self.charge.max(axis=0),
                                      self.folder / "worst.png")
        self.assertPng(path)

    def test_empty_arrays_raise(self):
        for current, charge in ((np.array([]), self.charge), (self.current, np.empty((3, 0)))):
            with self.subTest(current=current.shape, charge=charge.shape), self.assertRaises(ValueError):
                plots.error_histograms("nmos_rvt_tt", current, charge, self.folder / "empty.png")
        self.assertFalse((self.folder / "empty.png").exists())

    def test_non_finite_values_raise(self):
        current = self.current.copy()
        current[3] = np.nan
        with self.assertRaises(ValueError):
            plots.error_histograms("nmos_rvt_tt", current, self.charge, self.folder / "nan.png")

    def test_charge_of_wrong_shape_raises(self):
        with self.assertRaises(ValueError):
            plots.error_histograms("nmos_rvt_tt", self.current, np.zeros((2, 4, 5)), self.folder / "shape.png")


class FlavourHistograms(PlotCase):
    def setUp(self):
        super().setUp()
        rng = np.random.default_rng(6)
        self.panels = {(polarity, corner): (rng.uniform(0.0, 0.03, 50), rng.uniform(0.0, 0.3, 50))
                       for polarity in ("nmos", "pmos") for corner in ("tt", "ss", "ff")}

    def test_png_written_with_its_generator(self):
        target = self.folder / "reports" / "errors_R.png"
        path = plots.flavour_histograms("R", self.panels, target, "zulu-finnet verify")
        self.assertEqual(path, target)
        self.assertPng(target)
        self.assertIn(b"Software\x00zulu-finnet verify", target.read_bytes())

    def test_no_class_raises(self):
        with self.assertRaises(ValueError):
            plots.flavour_histograms("R", {}, self.folder / "none.png", "test")

    def test_garbled_panel_raises(self):
        current, charge = self.panels["nmos", "tt"]
        bad_current = current.copy()
        bad_current[4] = np.inf
        for name, panel in (("lengths differ", (current, charge[:-1])), ("not finite", (bad_current, charge)),
                            ("empty", (current[:0], charge[:0]))):
            with self.subTest(name), self.assertRaises(ValueError):
                plots.flavour_histograms("R", {**self.panels, ("nmos", "tt"): panel}, self.folder / "bad.png", "test")
        self.assertFalse((self.folder / "bad.png").exists())


# CURVE OVERLAYS
class Overlays(PlotCase):
    def setUp(self):
        super().setUp()
        self.network = network("nmos", 11)
        self.gate_curves, self.drain_curves = plots.curves_from_sweep(self.network, 0.3, sweep_data(2), 2)

    def test_curves_from_sweep(self):
        self.assertEqual([curve[0] for curve in self.gate_curves], ["Vds 0.05 V", "Vds 0.7 V"])
        self.assertEqual([curve[0] for curve in self.drain_curves], ["Vgs 0.3 V", "Vgs 0.5 V", "Vgs 0.7 V"])
        current = sweep_data(2)["current"]

        # gate curve at Vds 0.7, drain curve at Vgs 0.5, both at Vs 0
        _, x, bsim, ann = self.gate_curves[1]
        np.testing.assert_array_equal(x, GRID)
        np.testing.assert_array_equal(bsim, current[:, 14, 0])
        np.testing.assert_allclose(ann, self.network.evaluate(GRID, 0.7, 0.0, 2, 0.3)[0], rtol=1e-12)
        _, x, bsim, ann = self.drain_curves[1]
        np.testing.assert_array_equal(bsim, current[10, :, 0])
        np.testing.assert_allclose(ann, self.network.evaluate(0.5, GRID, 0.0, 2, 0.3)[0], rtol=1e-12)

    def test_png_written(self):
        target = self.folder / "reports" / "overlay.png"
        path = plots.overlays("nmos_rvt_tt nfin 2", self.gate_curves, self.drain_curves, target)
        self.assertEqual(path, target)
        self.assertPng(target)

    def test_mismatched_curve_length_raises(self):
        label, x, bsim, ann = self.drain_curves[0]
        for curve in ((label, x[:-1], bsim, ann), (label, x, bsim, ann[:-2]), (label, x, bsim[:, None], ann)):
            with self.subTest(shapes=[np.shape(v) for v in curve[1:]]), self.assertRaises(ValueError):
                plots.overlays("nmos_rvt_tt", self.gate_curves, [curve], self.folder / "bad.png")
        self.assertFalse((self.folder / "bad.png").exists())

    def test_missing_curves_raise(self):
        with self.assertRaises(ValueError):
            plots.overlays("nmos_rvt_tt", [], self.drain_curves, self.folder / "none.png")
        with self.assertRaises(ValueError):
            plots.overlays("nmos_rvt_tt", self.gate_curves, [("Vgs 0.3 V", GRID, GRID)], self.folder / "none.png")

    def test_off_grid_voltage_raises(self):
        with self.assertRaises(ValueError):
            plots.curves_from_sweep(self.network, 0.3, sweep_data(2), 2, gate_vds=(0.07,))

    def test_other_nfin_raises(self):
        with self.assertRaises(ValueError):
            plots.curves_from_sweep(self.network, 0.3, sweep_data(1), 2)


if __name__ == "__main__":
    unittest.main()
