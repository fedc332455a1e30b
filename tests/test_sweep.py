import os
import tempfile
import unittest
from pathlib import Path
from string import Template
from unittest import mock

import numpy as np

from zulu_finnet import pool
from zulu_finnet.device import sweep
from zulu_finnet.kit import Kit
from zulu_finnet.device.sweep import GRID, Device

CASES = Path(__file__).resolve().parent / "cases" / "sweep"
STEP = 0.001
GATE, SOURCE = 9, 2  # Vg 0.45 V, Vs 0.1 V


class DrainConductance(unittest.TestCase):
    """g_ds0 of the AC sweep against a central difference of the DC current from a deck of its own."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.patches = [mock.patch.object(pool, "BUILD", Path(cls.folder.name) / "build"),
                       mock.patch.dict(os.environ, {"ZULU_JOBS": "2"})]
        for patch in cls.patches:
            patch.start()
        cls.kit = Kit()
        cls.devices = [Device("nmos", "R"), Device("pmos", "R")]
        jobs = [sweep.job(cls.kit, device, "tt", 1) for device in cls.devices]
        jobs += [sweep.near_job(cls.kit, device, "tt", 1) for device in cls.devices]
        jobs += [cls.difference_job(device) for device in cls.devices]
        cls.results = pool.run_all(jobs)

    @classmethod
    def tearDownClass(cls):
        for patch in reversed(cls.patches):
            patch.stop()
        cls.folder.cleanup()

    @classmethod
    def difference_job(cls, device):
        sign = device.sign
        vs = GRID[SOURCE]
        deck = Template((CASES / "central_difference.sp").read_text()).substitute(
            model=device.model, polarity=device.polarity, sign=int(sign),
            model_card=cls.kit.model_card("tt").name, temperature=cls.kit.header("tt").temperature,
            vg=sign * GRID[GATE], vs=sign * vs, vd_above=sign * (vs + STEP), vd_below=sign * (vs - STEP))
        return pool.Job(deck, (cls.kit.model_card("tt"),), ("op.raw",), f"central difference {device.model}",
                        (cls.kit.osdi(),))

    def central_difference(self, index, device):
        plot = self.results[4 + index]["op.raw"]
        above = -device.sign * plot["i(vdp)"][0].real
        below = -device.sign * plot["i(vdm)"][0].real
        return (above - below) / (2 * STEP)

    def test_against_central_difference(self):
        for index, device in enumerate(self.devices):
            with self.subTest(device=device.model):
                _, _, conductance, _ = sweep.parse(self.results[index], device)
                expected = self.central_difference(index, device)
                self.assertGreater(expected, 1e-6)
                self.assertAlmostEqual(conductance[GATE, SOURCE, SOURCE] / expected, 1.0, delta=0.02)

    def test_near_zero_rows_agree(self):
        # (Id(Vds = 5 mV) - Id(Vds = 0)) / 5 mV lies within 10% of g_ds0 in strong inversion
        for index, device in enumerate(self.devices):
            with self.subTest(device=device.model):
                current, _, conductance, _ = sweep.parse(self.results[index], device)
                near = sweep.parse_near(self.results[2 + index], device)
                slope = (near[GATE, SOURCE, 0] - current[GATE, SOURCE, SOURCE]) / sweep.NEAR_OFFSETS[0]
                self.assertGreater(slope, 0.0)
                self.assertAlmostEqual(slope / conductance[GATE, SOURCE, SOURCE], 1.0, delta=0.1)


if __name__ == "__main__":
    unittest.main()


class Parse(unittest.TestCase):
    """parse() on raw vectors whose values encode their own position, against the entries that the encoding
    gives at chosen positions."""

    def setUp(self):
        n = len(GRID)
        names, codes = ["v-sweep"], [np.arange(n, dtype=float)]
        for i in range(n):
            for j in range(n):
                names.append(f"i(vd{i}_{j}_g)")
                codes.append(1000 * np.arange(n) + 10 * i + j + 0.5)
                for t, terminal in enumerate(sweep.TERMINALS):
                    names.append(f"@n{i}_{j}_g[q{terminal}]")
                    codes.append(-(1000 * np.arange(n) + 100 * t + 10 * i + j))
        dc = pool.Plot(names, np.stack(codes, axis=1))
        omega = 2 * np.pi * sweep.FREQUENCY
        plots = {"dc.raw": dc}
        for k in range(n):
            ac_names, ac_values = ["frequency"], [sweep.FREQUENCY]
            for i in range(n):
                for j in range(n):
                    for c, excited in enumerate(sweep.TERMINALS):
                        for r, terminal in enumerate(sweep.TERMINALS):
                            ac_names.append(f"i(v{terminal}{i}_{j}_{excited})")
                            ac_values.append(7.0 - 1j * omega * (10000 * k + 1000 * r + 100 * c + 10 * i + j))
            plots[f"ac_{k}.raw"] = pool.Plot(ac_names, np.array([ac_values], dtype=complex))
        self.result = pool.Result(key="hand", plots=plots)

    def test_entries_at_chosen_positions(self):
        n = len(GRID)
        for device in (Device("nmos", "R"), Device("pmos", "L")):
            with self.subTest(device.polarity):
                sign = device.sign
                current, capacitance, conductance, reported = sweep.parse(self.result, device)
                self.assertEqual(current.shape, (n, n, n))
                self.assertEqual(capacitance.shape, (3, 3, n, n, n))
                self.assertEqual(reported.shape, (3, n, n, n))
                # Id at gate step 4, Vd step 7, Vs step 2
                self.assertEqual(current[4, 7, 2], -sign * (4000 + 72 + 0.5))
                # Q of the source (terminal 2) at gate step 3, Vd step 1, Vs step 5
                self.assertEqual(reported[2, 3, 1, 5], sign * -(3000 + 200 + 15))
                # C[d, s] (row d, excited s) at gate step 6, Vd step 8, Vs step 0
                self.assertAlmostEqual(capacitance[1, 2, 6, 8, 0], 60000 + 1000 + 200 + 80, places=6)
                # the drain conductance takes the drain branch with the drain excited, not its charge part
                self.assertEqual(conductance[6, 8, 0], -7.0)

    def test_a_missing_vector_fails(self):
        plots = dict(self.result.plots)
        dc = plots["dc.raw"]
        keep = [k for k, name in enumerate(dc.names) if name != "i(vd3_4_g)"]
        plots["dc.raw"] = pool.Plot([dc.names[k] for k in keep], dc.values[:, keep])
        with self.assertRaisesRegex(pool.SimulationError, r"no vector i\(vd3_4_g\)"):
            sweep.parse(pool.Result(key="hand", plots=plots), Device("nmos", "R"))
