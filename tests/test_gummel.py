import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from tests.test_veriloga import network
from zulu_finnet import pool
from zulu_finnet.device import gummel, veriloga

VTH = 0.3
NFIN = 2


def compiled(folder, net, replace=None):
    """The network exported and compiled into folder, with one planted edit of its source if asked."""
    name = veriloga.module_name(net)
    text = veriloga.source_text(net)
    if replace:
        old, new = replace
        if old not in text:
            raise AssertionError(f"no '{old}' in the exported source")
        text = text.replace(old, new)
        name += "_planted"
    va = folder / f"{name}.va"
    va.write_text(text)
    return veriloga.compile(va, folder / f"{name}.osdi")


def synthetic(kink=0.0, reach=None, flipped=False, offset=0.0):
    """A Gummel result of straight lines Ix = g Vx through zero, one per Vgs, in the frame of gummel.run.

    The Vgs 0.6 row takes its slope times (1 + kink) over Vx in (0, reach], over the whole positive side
    without reach. A flipped row has Ix(-Vx) = +Ix(Vx), and an offset shifts the row by that share of the
    on-current.
    """
    vx = np.linspace(-gummel.SPAN, gummel.SPAN, 2 * round(gummel.SPAN / gummel.STEP) + 1)
    gate = np.array(gummel.GATE)
    slopes = np.array([1e-6, 2e-4, 1e-3, 2e-3])
    current = slopes[:, None] * vx
    positive = np.maximum(vx, 0.0)
    current[2] += kink * slopes[2] * (np.minimum(positive, reach) if reach else positive)
    if flipped:
        current[2] = np.where(vx < 0, current[2][::-1], current[2])
    current[2] += offset * np.max(np.abs(current))
    return {"gate": gate, "vx": vx, "current": current}


def kink_for(jump):
    """The gain step that reads as the given slope jump, |right - left| / right."""
    return jump / (1.0 - jump)


# SWEEPS OF COMPILED MODELS
class Sweep(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = Path(cls.enterClassContext(tempfile.TemporaryDirectory()))
        cls.enterClassContext(mock.patch.object(pool, "BUILD", cls.folder / "build"))
        cls.enterClassContext(mock.patch.dict(os.environ, {"ZULU_JOBS": "1"}))
        cls.networks = {"nmos": network("nmos", 11), "pmos": network("pmos", 12)}
        cls.libraries = {polarity: compiled(cls.folder, net) for polarity, net in cls.networks.items()}

    def check(self, polarity):
        net = self.networks[polarity]
        result = gummel.run(net, self.libraries[polarity], VTH, nfin=NFIN)
        verdict = gummel.judge(result)
        self.assertTrue(verdict["passed"], verdict)
        self.assertEqual([row["vgs"] for row in result["gates"]], list(gummel.GATE))
        self.assertEqual(result["current"].shape, (len(gummel.GATE), 101))

        # the frame is the one documented: Vgs + Vx, 2 Vx and -(Vmid - Vx) seen from the source
        vx = result["vx"]
        for vgs, current in zip(result["gate"], result["current"]):
            forward = vx > 0
            expected, _ = net.evaluate(vgs + vx[forward], 2 * vx[forward], vx[forward] - result["midpoint"], NFIN, VTH)
            np.testing.assert_allclose(current[forward], expected, rtol=1e-9, atol=1e-18)
            self.assertTrue(np.all(current[forward] > 0))
        return result, verdict

    def test_nmos_continuous(self):
        self.check("nmos")

    def test_pmos_continuous(self):
        self.check("pmos")

    def judged(self, replace):
        net = self.networks["nmos"]
        library = compiled(self.folder, net, replace)
        return gummel.judge(gummel.run(net, library, VTH, nfin=NFIN))

    def test_doubled_reverse_current_fails(self):
        verdict = self.judged(("current_r = nfin * vds_r", "current_r = 2.0 * nfin * vds_r"))
        self.assertFalse(verdict["passed"])
        self.assertAlmostEqual(verdict["slope_jump"], 0.5, places=9)
        self.assertAlmostEqual(verdict["odd_error"], 0.5, places=9)

    def test_sign_flipped_reverse_current_fails(self):
        verdict = self.judged(("ids = -polarity * current_r", "ids = polarity * current_r"))
        self.assertFalse(verdict["passed"])
        self.assertAlmostEqual(verdict["slope_jump"], 2.0, places=9)
        self.assertAlmostEqual(verdict["odd_error"], 2.0, places=9)

    def test_reverse_frame_without_body_shift_fails(self):
        verdict = self.judged(("vbs_r = vbs - vds;", "vbs_r = vbs;"))
        self.assertFalse(verdict["passed"])
        self.assertGreater(verdict["odd_error"], 1e-2)

    def test_missing_library_raises(self):
        with self.assertRaises(FileNotFoundError):
            gummel.run(self.networks["nmos"], self.folder / "absent.osdi", VTH)

    def test_span_of_broken_steps_raises(self):
        with self.assertRaises(ValueError):
            gummel.run(self.networks["nmos"], self.libraries["nmos"], VTH, step=0.003)

    def test_short_sweep_raises(self):
        names = ["v(x)", "v(d)", "v(s)", "i(vid)"]
        short = pool.Result(key="short", plots={gummel.RAW: pool.Plot(names, np.zeros((100, 4)))})
        with mock.patch.object(pool, "run_all", return_value=[short] * len(gummel.GATE)):
            with self.assertRaises(pool.SimulationError):
                gummel.run(self.networks["nmos"], self.libraries["nmos"], VTH)


# PLANTED DISCONTINUITIES
class Judge(unittest.TestCase):
    def test_straight_lines_pass(self):
        verdict = gummel.judge(synthetic())
        self.assertTrue(verdict["passed"], verdict)
        self.assertLess(verdict["slope_jump"], 1e-12)

    def test_slope_jump_at_the_tolerance(self):
        # The kink reaches over the first two steps only, so that its odd error stays inside the current bound.
        for share, passed in ((0.98, True), (1.02, False)):
            with self.subTest(share=share):
                result = synthetic(kink=kink_for(share * gummel.SLOPE_TOLERANCE), reach=2 * gummel.STEP)
                verdict = gummel.judge(result)
                self.assertAlmostEqual(verdict["slope_jump"] / gummel.SLOPE_TOLERANCE, share, places=6)
                self.assertEqual(verdict["slope_jump_vgs"], 0.6)
                self.assertLess(verdict["odd_error"], gummel.CURRENT_TOLERANCE)
                self.assertEqual(verdict["passed"], passed)

    def test_factor_of_two_slope_fails(self):
        verdict = gummel.judge(synthetic(kink=1.0))
        self.assertFalse(verdict["passed"])
        self.assertAlmostEqual(verdict["slope_jump"], 0.5, places=9)

    def test_sign_flipped_reverse_branch_fails(self):
        verdict = gummel.judge(synthetic(flipped=True))
        self.assertFalse(verdict["passed"])
        self.assertAlmostEqual(verdict["slope_jump"], 2.0, places=9)
        self.assertAlmostEqual(verdict["odd_error"], 2.0, places=9)

    def test_current_at_zero_fails(self):
        verdict = gummel.judge(synthetic(offset=2 * gummel.CURRENT_TOLERANCE))
        self.assertAlmostEqual(verdict["current_at_zero"] / gummel.CURRENT_TOLERANCE, 2.0, places=6)
        self.assertEqual(verdict["current_at_zero_vgs"], 0.6)
        self.assertFalse(verdict["passed"])

    def test_worst_gate_in_both_orders(self):
        result = synthetic(kink=1.0, offset=2 * gummel.CURRENT_TOLERANCE)
        backwards = {**result, "gate": result["gate"][::-1], "current": result["current"][::-1]}
        for case in (result, backwards):
            verdict = gummel.judge(case)
            self.assertEqual((verdict["slope_jump_vgs"], verdict["current_at_zero_vgs"]), (0.6, 0.6))
            self.assertAlmostEqual(verdict["slope_jump"], 0.5, places=6)

    def test_figures_per_gate(self):
        rows = gummel.figures(synthetic(kink=1.0))
        self.assertEqual([row["vgs"] for row in rows], list(gummel.GATE))
        self.assertAlmostEqual(rows[2]["slope_right"] / rows[2]["slope_left"], 2.0, places=9)
        self.assertLess(rows[1]["slope_jump"], 1e-12)

    def test_garbled_results_raise(self):
        good = synthetic()
        garbled = {
            "none": None,
            "no current": {key: value for key, value in good.items() if key != "current"},
            "missing gate row": {**good, "current": good["current"][:-1]},
            "short row": {**good, "current": good["current"][:, :-1]},
            "short vx": {**good, "vx": good["vx"][:-1]},
            "even vx": {**good, "vx": good["vx"][1:], "current": good["current"][:, 1:]},
            "shifted vx": {**good, "vx": good["vx"] + 1e-4},
            "falling vx": {**good, "vx": good["vx"][::-1]},
            "no gate": {**good, "gate": np.array([]), "current": np.empty((0, good["vx"].size))},
            "nan current": {**good, "current": np.where(good["vx"] == good["vx"][7], np.nan, good["current"])},
            "nan vx": {**good, "vx": np.where(np.arange(good["vx"].size) == 3, np.nan, good["vx"])},
            "dead row": {**good, "current": good["current"] * (np.arange(4) != 1)[:, None]},
        }
        for name, result in garbled.items():
            with self.subTest(name), self.assertRaises(ValueError):
                gummel.judge(result)


if __name__ == "__main__":
    unittest.main()
