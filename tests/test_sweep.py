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
                       mock.patch.object(pool, "_memory", None),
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
