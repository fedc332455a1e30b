"""One setup entry of the product against a bisection of a deck of its own, measured with ngspice's .meas.

signoff checks a constraint only at one point and 30% short of it, so this is the project's own check of
the figure: close enough to catch a factor of 2 or an exchanged edge (rise and fall setup of DFFHQNx1
differ by about 8 ps at 10 ps slews)."""
import re
import unittest
from pathlib import Path
from string import Template

from zulu_finnet import bench, netlist, pool
from zulu_finnet.arcs import setup_hold
from zulu_finnet.bench import FF, PS
from zulu_finnet.cells import CELLS

from tests.scratch import ScratchBuild

CASES = Path(__file__).resolve().parent / "cases" / "setup_hold"
CELL = "DFFHQNx1_ASAP7_75t_R"
CLOCK_THRESHOLD = 606.25e-12
RAMP = 12.5e-12
SLEW = 10.0


class HandBisection(ScratchBuild):
    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        netlist.write(cls.kit, CELL, "tt", "bsimcmg")
        cls.cm = bench.cell_model(cls.kit, CELL, "tt", "bsimcmg")

    def hand_run(self, offset):
        """Delay from the judged CLK rise to QN's fall and QN's final level, by the deck's .meas."""
        d_start = CLOCK_THRESHOLD - offset - RAMP / 2
        deck = Template((CASES / "hand_setup.sp").read_text()).substitute(
            offset=f"{offset / PS:g} ps", card=self.kit.model_card("tt").name, netlist=f"{CELL}.sp",
            d_start=f"{d_start:.6g}", d_end=f"{d_start + RAMP:.6g}")
        job = pool.Job(deck=deck, files=(self.kit.model_card("tt"), netlist.path(CELL, "tt", "bsimcmg")),
                       osdi=(self.kit.osdi(),), name=f"hand setup {offset / PS:g} ps")
        try:
            stdout = pool.simulate(job).stdout
        except pool.SimulationError:
            return None, None
        delay = re.search(r"tqn-tclk\s*=\s*(\S+)", stdout)
        final = re.search(r"qend\s*=\s*(\S+)", stdout)
        if delay is None or final is None:
            return None, None
        return float(delay.group(1)), float(final.group(1))

    def hand_setup(self):
        reference, _ = self.hand_run(300 * PS)
        self.assertIsNotNone(reference)

        def passes(offset):
            delay, final = self.hand_run(offset)
            return delay is not None and final < 0.07 and delay <= 1.1 * reference

        low, high = -50 * PS, 100 * PS
        self.assertFalse(passes(low))
        self.assertTrue(passes(high))
        while high - low > 0.1 * PS:
            middle = 0.5 * (low + high)
            if passes(middle):
                high = middle
            else:
                low = middle
        return high

    def test_rising_setup_at_10_ps_slews(self):
        spec = CELLS[CELL]
        case = [c for c in setup_hold.cases(spec) if c[2] == "setup_rising" and c[3]][0]
        values, runs, failures = setup_hold.search_cases(self.cm, spec, [case], (SLEW,), 0.72 * FF, [[(0, 0)]])
        self.assertEqual(failures, [])
        product = values[case][0, 0]
        hand = self.hand_setup()
        self.assertLess(abs(product - hand), 0.5 * PS, f"product {product / PS:.2f} ps, hand {hand / PS:.2f} ps")
        self.assertLessEqual(runs[case][0, 0], 1 + 2 + DOUBLING_ALLOWANCE + 8)


DOUBLING_ALLOWANCE = 8

if __name__ == "__main__":
    unittest.main()
