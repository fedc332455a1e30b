import json
import shutil
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from zulu_finnet import bounds, pool
from zulu_finnet.bounds import BoundsError, Net
from zulu_finnet.kit import Kit

CASES = Path(__file__).resolve().parent / "cases" / "bounds"
CELL = "TWONETx1"
FF = 1e-15
GATE = {"nmos": 60e-18, "pmos": 70e-18}


def nets_of(name):
    return bounds.cell_nets((CASES / name).read_text(), CELL)


class CellNets(unittest.TestCase):
    def test_capacitance_and_fins_summed_by_hand(self):
        nets = nets_of("two_nets.sp")

        # NET A
        self.assertEqual(nets["A"].nodes, ("A", "N_M0_g", "N_M1_g"))
        self.assertAlmostEqual(nets["A"].wire, (0.1 + 0.2 + 0.01) * FF, delta=1e-24)
        self.assertEqual(nets["A"].fins, 3 + 2)
        self.assertEqual(nets["A"].gate_fins, {"nmos": 3, "pmos": 2})

        # NET Y, M2 ON IT TWICE
        self.assertAlmostEqual(nets["Y"].wire, (0.05 + 0.15 + 0.01 + 0.02) * FF, delta=1e-24)
        self.assertEqual(nets["Y"].fins, 3 + 2 + 1 + 1)
        self.assertEqual(nets["Y"].gate_fins, {"nmos": 1, "pmos": 0})
        self.assertAlmostEqual(nets["Y"].capacitance(GATE), 0.29 * FF, delta=1e-24)

    def test_supply_net_left_out(self):
        self.assertEqual(sorted(nets_of("two_nets.sp")), ["A", "Y"])

    def test_smallest_net_in_both_orders(self):
        # P has less wire, but its four gate fins make it the larger
        wide = Net("P", ("p",), wire=0.1 * FF, gate_fins={"nmos": 4, "pmos": 0})
        plain = Net("Q", ("q",), wire=0.3 * FF)
        self.assertEqual(bounds.smallest([wide, plain], GATE).name, "Q")
        self.assertEqual(bounds.smallest([plain, wide], GATE).name, "Q")

    def test_cell_not_in_the_netlist(self):
        with self.assertRaises(BoundsError):
            bounds.cell_nets((CASES / "two_nets.sp").read_text(), "NOSUCHx1")

    def test_device_without_nfin(self):
        with self.assertRaises(BoundsError):
            nets_of("no_nfin.sp")


class Switching(unittest.TestCase):
    def test_just_past_half_of_vdd(self):
        vdd = 0.7
        time = np.linspace(0, 100e-12, 101)
        ramp = time / time[-1]
        waveforms = {"over": [np.zeros_like(time), 0.51 * vdd * ramp],
                     "under": [vdd - 0.49 * vdd * ramp]}
        switched = bounds.switched_nets(time, waveforms, vdd, 0.0, time[-1])
        self.assertEqual(list(switched), ["over"])
        self.assertAlmostEqual(switched["over"], 0.51 * vdd, delta=1e-12)


class Derivations(unittest.TestCase):
    def test_charge_shift_by_hand(self):
        # 42 fins x 0.4 aC / 9 uA = 1.867 ps
        self.assertAlmostEqual(bounds.charge_shift(42, 9e-6), 1.8667e-12, delta=1e-16)

    def test_current_share_by_hand(self):
        # 0.05 x 10 nA x 500 ps = 0.25 aC against 0.2 fF x 0.7 V = 140 aC
        self.assertAlmostEqual(bounds.current_charge(), 0.25e-18, delta=1e-24)
        self.assertAlmostEqual(bounds.node_share(0.2 * FF, 0.7), 0.25 / 140, delta=1e-9)

    def test_report_section(self):
        data = json.loads((CASES / "derivation.json").read_text())
        lines = bounds.report_lines(data)
        self.assertEqual(lines[0], "## Device bounds from the cells")
        self.assertIn("| STACKx1 | 3 | 16 | noxref_1 | 0.00000 | no capacitance | A | 0.6300 | 0.06% |", lines)
        self.assertIn("| fall | 40.00 | Y (7) | 7 | 0.31 |", lines)


class DevicePoints(unittest.TestCase):
    def setUp(self):
        folder = Path(tempfile.mkdtemp(prefix="zulu-bounds-"))
        self.addCleanup(shutil.rmtree, folder, True)
        for patch in (mock.patch.object(pool, "BUILD", folder),):
            patch.start()
            self.addCleanup(patch.stop)

    def test_gate_capacitance_and_drive_of_one_fin(self):
        gate_result, drive_result = pool.run_all(bounds.device_jobs(Kit()))
        for polarity, value in bounds.gate_capacitance(gate_result).items():
            with self.subTest(polarity=polarity):
                self.assertTrue(10e-18 < value < 200e-18, value)
        for polarity, value in bounds.drive_current(drive_result).items():
            with self.subTest(polarity=polarity):
                self.assertTrue(1e-6 < value < 100e-6, value)


if __name__ == "__main__":
    unittest.main()
