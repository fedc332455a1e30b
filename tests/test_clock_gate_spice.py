import re
import unittest
from pathlib import Path
from string import Template

from zulu_finnet import bench, netlist, pool
from zulu_finnet.arcs import clock_gate_enable
from zulu_finnet.bench import FF, PS
from zulu_finnet.cells import CELLS

from tests.scratch import ScratchBuild

CASES = Path(__file__).resolve().parent / "cases" / "clock_gate"
CELL = "ICGx3_ASAP7_75t_R"
CLOCK_THRESHOLD = 606.25e-12
RAMP = 12.5e-12
SLEW = 10.0
# The hand deck's high phase ends where CLK starts to fall.
HIGH_END = 999e-12


class HandBisection(ScratchBuild):
    """One ENA setup entry of the product (the enabling edge, rise_constraint) against a bisection of a deck of
    its own with the pushout rule measured by ngspice's .meas. The enabling and disabling setups differ by
    about 8 ps at 10 ps slews, so an exchanged edge or a factor of 2 shows."""

    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        netlist.write(cls.kit, CELL, "tt", "bsimcmg")
        cls.cm = bench.cell_model(cls.kit, CELL, "tt", "bsimcmg")

    def hand_run(self, offset):
        """Delay from the judged CLK rise to GCLK's rise, and GCLK just before CLK falls, by the deck's .meas."""
        ena_start = CLOCK_THRESHOLD - offset - RAMP / 2
        deck = Template((CASES / "hand_setup.sp").read_text()).substitute(
            offset=f"{offset / PS:g} ps", card=self.kit.model_card("tt").name, netlist=f"{CELL}.sp",
            ena_start=f"{ena_start:.6g}", ena_end=f"{ena_start + RAMP:.6g}")
        job = pool.Job(deck=deck, files=(self.kit.model_card("tt"), netlist.path(CELL, "tt", "bsimcmg")),
                       osdi=(self.kit.osdi(),), name=f"hand clock gate setup {offset / PS:g} ps")
        try:
            stdout = pool.simulate(job).stdout
        except pool.SimulationError:
            return None, None
        delay = re.search(r"tgclk-tclk\s*=\s*(\S+)", stdout)
        level = re.search(r"gend\s*=\s*(\S+)", stdout)
        if delay is None or level is None:
            return None, None
        return float(delay.group(1)), float(level.group(1))

    def hand_setup(self):
        reference, _ = self.hand_run(300 * PS)
        self.assertIsNotNone(reference)

        def passes(offset):
            delay, level = self.hand_run(offset)
            return delay is not None and level > 0.63 and delay <= 1.1 * reference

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

    def test_enabling_setup_at_10_ps_slews(self):
        spec = CELLS[CELL]
        case = [c for c in clock_gate_enable.cases(spec) if c[0].pin == "ENA" and c[2] == "setup_rising" and c[3]][0]
        values, runs, failures = clock_gate_enable.search_cases(self.cm, spec, [case], (SLEW,), 0.72 * FF, [[(0, 0)]])
        self.assertEqual(failures, [])
        product = values[case][0, 0]
        hand = self.hand_setup()
        self.assertLess(abs(product - hand), 0.5 * PS, f"product {product / PS:.2f} ps, hand {hand / PS:.2f} ps")
        self.assertLessEqual(runs[case][0, 0], 1 + 2 + 8 + 8)


if __name__ == "__main__":
    unittest.main()
