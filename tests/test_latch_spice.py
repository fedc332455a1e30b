"""Two constraint entries of DHLx1 from the product against bisections of decks of its own, measured with
ngspice's .meas: the hold by Q's largest excursion after the latch closes, the setup by the D to Q delay
against its value with D in the middle of the transparent phase, and by Q's final level."""
import re
import unittest
from pathlib import Path
from string import Template

from zulu_finnet import bench, netlist, pool
from zulu_finnet.arcs import d_to_q, setup_hold
from zulu_finnet.bench import FF, PS
from zulu_finnet.cells import CELLS

from tests.scratch import ScratchBuild

CASES = Path(__file__).resolve().parent / "cases" / "latch"
CELL = "DHLx1_ASAP7_75t_R"
VDD = 0.7
SLEW = 10.0
# A 10 ps slew (10-90%) is a 12.5 ps ramp; CLK falls from 600 ps, so its 50% point is at 606.25 ps.
RAMP = 12.5e-12
CLOCK_START = 600e-12
CLOCK_THRESHOLD = CLOCK_START + RAMP / 2
# D's 50% point halfway through the transparent phase, from 0 to the start of the CLK fall
MIDDLE = CLOCK_THRESHOLD - CLOCK_START / 2
PUSHOUT = 1.1
DISTURBANCE = 0.1 * VDD
# Q settled at a rail: within 10% of VDD of it
NEAR_RAIL = 0.1 * VDD
TOLERANCE = 0.5 * PS


class HandBisection(ScratchBuild):
    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        netlist.write(cls.kit, CELL, "tt", "bsimcmg")
        cls.cm = bench.cell_model(cls.kit, CELL, "tt", "bsimcmg")
        cls.spec = CELLS[CELL]
        cls.load = setup_hold.load_of(cls.kit.header("tt"))

    # HAND DECKS
    def simulate(self, deck, offset, d_start):
        text = Template((CASES / deck).read_text()).substitute(
            offset=f"{offset / PS:g} ps", card=self.kit.model_card("tt").name, netlist=f"{CELL}.sp",
            load=f"{self.load / FF:g}f", d_start=f"{d_start:.9g}", d_end=f"{d_start + RAMP:.9g}")
        job = pool.Job(deck=text, files=(self.kit.model_card("tt"), netlist.path(CELL, "tt", "bsimcmg")),
                       osdi=(self.kit.osdi(),), name=f"hand {deck} {offset / PS:g} ps")
        return pool.simulate(job).stdout

    def measured(self, stdout, name):
        match = re.search(rf"^{name}\s*=\s*(\S+)", stdout, re.M)
        self.assertIsNotNone(match, f"no {name} in the ngspice output")
        return float(match.group(1))

    def hand_disturbance(self, offset):
        """Q's largest distance from ground after the CLK fall starts, D rising `offset` after its 50% point."""
        stdout = self.simulate("hand_hold.sp", offset, CLOCK_THRESHOLD + offset - RAMP / 2)
        return max(abs(self.measured(stdout, "qhigh")), abs(self.measured(stdout, "qlow")))

    def hand_delay(self, offset):
        """D's fall to Q's fall and Q's level at the end, D falling `offset` before the CLK fall's 50% point;
        (None, None) where Q never falls."""
        try:
            stdout = self.simulate("hand_setup.sp", offset, CLOCK_THRESHOLD - offset - RAMP / 2)
        except pool.SimulationError as error:
            if "tdq" not in str(error) or "out of interval" not in str(error):
                raise
            return None, None
        return self.measured(stdout, "tdq"), self.measured(stdout, "qend")

    def bisect(self, passes):
        """The least passing offset, to 0.1 ps, between -50 ps (failing) and 100 ps (passing)."""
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

    def product(self, timing_type, rising):
        case = [c for c in setup_hold.cases(self.spec) if c[2] == timing_type and c[3] == rising][0]
        values, _, failures = setup_hold.search_cases(self.cm, self.spec, [case], (SLEW,), self.load, [[(0, 0)]])
        self.assertEqual(failures, [])
        return values[case][0, 0]

    # ENTRIES
    def test_hold_of_a_rising_d(self):
        self.assertEqual(self.cm.vdd, VDD)
        product = self.product("hold_falling", True)
        hand = self.bisect(lambda offset: self.hand_disturbance(offset) < DISTURBANCE)
        self.assertLess(abs(product - hand), TOLERANCE, f"product {product / PS:.2f} ps, hand {hand / PS:.2f} ps")

    def test_setup_of_a_falling_d(self):
        self.assertEqual(self.cm.vdd, VDD)
        reference, final = self.hand_delay(MIDDLE)
        self.assertIsNotNone(reference)
        self.assertLess(final, NEAR_RAIL)

        def passes(offset):
            delay, final = self.hand_delay(offset)
            return delay is not None and delay <= PUSHOUT * reference and final <= NEAR_RAIL

        product = self.product("setup_falling", False)
        hand = self.bisect(passes)
        self.assertLess(abs(product - hand), TOLERANCE, f"product {product / PS:.2f} ps, hand {hand / PS:.2f} ps")

    def test_the_level_part_decides_this_entry(self):
        # Here Q falls back before the pushout reaches 10%, so the entry above does not exercise the delay part.
        reference, _ = self.hand_delay(MIDDLE)

        def delay_only(offset):
            delay, _ = self.hand_delay(offset)
            return delay is not None and delay <= PUSHOUT * reference

        def both(offset):
            delay, final = self.hand_delay(offset)
            return delay is not None and delay <= PUSHOUT * reference and final <= NEAR_RAIL

        self.assertLess(self.bisect(delay_only), self.bisect(both) - 0.2 * PS)

    def test_mid_transparent_delay(self):
        result = pool.run_all([d_to_q.job(self.cm, self.spec, SLEW * PS, self.load)])[0]
        product = d_to_q.measure_point(self.cm, self.spec, result, SLEW * PS, self.load)["cell_fall"]
        hand, _ = self.hand_delay(MIDDLE)
        # D rose earlier in the product's bench, and its fall then reaches Q about 0.2 ps sooner than from the
        # operating point of the hand deck.
        self.assertLess(abs(product - hand), TOLERANCE, f"product {product / PS:.2f} ps, hand {hand / PS:.2f} ps")


if __name__ == "__main__":
    unittest.main()
