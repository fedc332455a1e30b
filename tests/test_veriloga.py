import re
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


class Contributions(unittest.TestCase):
    """Each terminal's charge reaches the circuit: a ddt contribution of its own on d, g, s and b."""

    def test_each_terminal_carries_its_charge(self):
        for polarity in ("nmos", "pmos"):
            text = veriloga.source_text(network(polarity, 7))
            for terminal in "dgsb":
                with self.subTest(polarity=polarity, terminal=terminal):
                    found = re.search(rf"\n\s*I\({terminal}\)\s*<\+\s*ddt\(q{terminal}\);", text)
                    self.assertIsNotNone(found, f"no ddt contribution on {terminal}")


# A module whose gate charge follows V(d, s) alone: C_gd = +c and C_gs = -c, C_sd = -c and C_ss = +c, and the
# drain carries no charge, so a row and column swap or a sign error shows.
TRANSCAPACITOR = """\
`include "disciplines.vams"
module zulu_nfet_rvt_tt(d, g, s, b);
    inout d, g, s, b;
    electrical d, g, s, b;
    parameter real vth = 0.0;
    (*type="instance"*) parameter real nfin = 1.0 from (0:inf);
    analog begin
        I(g) <+ ddt(2e-17 * nfin * V(d, s));
        I(s) <+ ddt(-2e-17 * nfin * V(d, s));
        I(b) <+ 0.0;
    end
endmodule
"""


class ACPlayback(unittest.TestCase):
    def check(self, polarity, seed):
        net = network(polarity, seed)
        name = veriloga.module_name(net)
        osdi = veriloga.compile(veriloga.export(net, FOLDER / f"ac_{name}.va"), FOLDER / f"ac_{name}.osdi")
        rows = veriloga.playback_points(polarity, THRESHOLDS, POINTS, seed)
        measured = veriloga.ac_playback(net, osdi, rows)
        self.assertEqual(measured.shape, (POINTS, 4, 4))
        # most entries lie well above the floor, so the relative comparison is what judges them
        self.assertGreater(np.median(np.abs(measured)), 10 * veriloga.CAPACITANCE_FLOOR)
        gaps = veriloga.ac_playback_check(net, osdi, rows)
        self.assertLessEqual(gaps["capacitance"], veriloga.CAPACITANCE_TOLERANCE)
        self.assertLessEqual(gaps["column_sum"], veriloga.COLUMN_SUM_TOLERANCE)
        other = network(polarity, seed)
        other.output_a = other.output_a * np.array([1.0, 1.02, 1.0, 1.0])
        self.assertGreater(veriloga.ac_playback_check(other, osdi, rows)["capacitance"], 1e-3)

    def test_nmos(self):
        self.check("nmos", 11)

    def test_pmos(self):
        self.check("pmos", 12)

    def test_a_missing_contribution_is_seen(self):
        net = network("nmos", 13)
        text = veriloga.source_text(net)
        self.assertIn("        I(g) <+ ddt(qg);\n", text)
        va = FOLDER / "no_gate_charge" / f"{veriloga.module_name(net)}.va"
        va.parent.mkdir(parents=True, exist_ok=True)
        va.write_text(text.replace("        I(g) <+ ddt(qg);\n", ""))
        osdi = veriloga.compile(va, va.with_suffix(".osdi"))
        gaps = veriloga.ac_playback_check(net, osdi, veriloga.playback_points("nmos", THRESHOLDS, POINTS, 13))
        self.assertGreater(gaps["capacitance"], 0.5)
        self.assertGreater(gaps["column_sum"], 0.5)

    def test_transcapacitance_by_hand(self):
        va = FOLDER / "transcapacitor" / "zulu_nfet_rvt_tt.va"
        va.parent.mkdir(parents=True, exist_ok=True)
        va.write_text(TRANSCAPACITOR)
        osdi = veriloga.compile(va, va.with_suffix(".osdi"))
        row = np.array([[0.3, 0.6, 0.1, 0.0, 3.0, 0.3]])
        measured = veriloga.ac_playback(network("nmos", 14), osdi, row)[0]
        c = 3 * 2e-17
        expected = np.zeros((4, 4))
        expected[0, 1], expected[0, 2] = c, -c
        expected[2, 1], expected[2, 2] = -c, c
        np.testing.assert_allclose(measured, expected, rtol=1e-9, atol=1e-30)


class ACGaps(unittest.TestCase):
    def setUp(self):
        rng = np.random.default_rng(3)
        self.expected = rng.uniform(1e-17, 5e-17, (3, 4, 4))
        # columns that sum to zero, as a conserving module's do
        self.expected[:, 3, :] = -self.expected[:, :3, :].sum(axis=1)

    def test_just_inside_and_just_past_the_capacitance_bound(self):
        bound = veriloga.CAPACITANCE_TOLERANCE
        for factor, passes in ((0.9, True), (1.1, False)):
            measured = self.expected.copy()
            measured[1, 0, 2] *= 1 + factor * bound
            measured[1, 3, 2] -= measured[1, 0, 2] - self.expected[1, 0, 2]
            gap = veriloga.ac_gaps(measured, self.expected)["capacitance"]
            self.assertAlmostEqual(gap, factor * bound, delta=1e-3 * bound)
            self.assertEqual(gap <= bound, passes)

    def test_just_inside_and_just_past_the_column_sum_bound(self):
        bound = veriloga.COLUMN_SUM_TOLERANCE
        largest = np.abs(self.expected[2, :, 1]).max()
        for factor, passes in ((0.9, True), (1.1, False)):
            measured = self.expected.copy()
            measured[2, 1, 1] += factor * bound * largest
            figure = veriloga.ac_gaps(measured, self.expected)["column_sum"]
            self.assertAlmostEqual(figure, factor * bound, delta=0.02 * bound)
            self.assertEqual(figure <= bound, passes)

    def test_the_largest_gap_in_either_order(self):
        for first, second in ((2e-6, 5e-6), (5e-6, 2e-6)):
            measured = self.expected.copy()
            measured[0, 1, 1] *= 1 + first
            measured[2, 2, 0] *= 1 + second
            self.assertAlmostEqual(veriloga.ac_gaps(measured, self.expected)["capacitance"], 5e-6, delta=1e-9)

    def test_small_entries_are_taken_at_the_floor(self):
        expected = self.expected.copy()
        expected[0, 3, 3] = 1e-23
        measured = expected.copy()
        measured[0, 3, 3] = 0.0
        self.assertAlmostEqual(veriloga.ac_gaps(measured, expected)["capacitance"],
                               1e-23 / veriloga.CAPACITANCE_FLOOR, delta=1e-12)

    def test_garbled_inputs_fail(self):
        with self.assertRaises(ValueError):
            veriloga.ac_gaps(self.expected[:, :3, :], self.expected[:, :3, :])
        with self.assertRaises(ValueError):
            veriloga.ac_gaps(self.expected[:2], self.expected)
        broken = self.expected.copy()
        broken[1, 1, 1] = np.nan
        with self.assertRaises(ValueError):
            veriloga.ac_gaps(broken, self.expected)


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
