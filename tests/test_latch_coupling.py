"""The latch hold criterion counts Q's movement from the closing edge on, so the closing edge's own coupling
into Q is inside its 10% of VDD. With D moved 400 ps after closing, that coupling is all that is left: it
must use a small share of the bound at the fastest and the slowest slews, for both latches and both
edges of D, on BSIM-CMG."""
import unittest

from zulu_finnet import bench, netlist, pool
from zulu_finnet.arcs import setup_hold
from zulu_finnet.bench import PS
from zulu_finnet.cells import CELLS

from tests.scratch import ScratchBuild

LATCHES = ("DHLx1_ASAP7_75t_R", "DLLx2_ASAP7_75t_R")
OFFSET = 400 * PS
SLEWS = (5.0, 320.0)
# Share of VDD that the coupling alone may use: a fifth of the criterion.
SHARE = 0.02


class ClosingEdgeCoupling(ScratchBuild):
    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        for cell in LATCHES:
            netlist.write(cls.kit, cell, "tt", "bsimcmg")

    def test_coupling_uses_little_of_the_hold_bound(self):
        load = setup_hold.load_of(self.kit.header("tt"))
        plan = []
        jobs = []
        for cell in LATCHES:
            spec = CELLS[cell]
            cm = bench.cell_model(self.kit, cell, "tt", "bsimcmg")
            for case in setup_hold.cases(spec):
                if case[2].startswith("hold"):
                    for slew in SLEWS:
                        plan.append((cm, spec, case, slew))
                        jobs.append(setup_hold.job(cm, spec, case, OFFSET, slew * PS, slew * PS, load))
        results = pool.run_all(jobs)
        for (cm, spec, case, slew), result in zip(plan, results):
            moved = setup_hold.latch_disturbance(cm, spec, case, result, OFFSET, slew * PS, slew * PS, load)
            with self.subTest(cell=spec.name, rising=case[3], slew=slew):
                self.assertLess(moved, SHARE * cm.vdd, f"Q moved {moved * 1000:.1f} mV")
                self.assertTrue(setup_hold.holds(moved, cm.vdd))


if __name__ == "__main__":
    unittest.main()
