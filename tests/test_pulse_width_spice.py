import re
import unittest
from pathlib import Path
from string import Template

from zulu_finnet import bench, netlist, pool
from zulu_finnet.arcs import min_pulse_width
from zulu_finnet.bench import FF, PS
from zulu_finnet.cells import CELLS

from tests.scratch import ScratchBuild

CASES = Path(__file__).resolve().parent / "cases" / "min_pulse_width"
CELL = "DFFHQNx1_ASAP7_75t_R"
FIRST_CROSSING = 506.25 * PS
HALF_RAMP = 6.25 * PS
WIDE = 225 * PS
RESOLUTION = 0.1 * PS


class HandBisection(ScratchBuild):
    """The high pulse width of DFFHQNx1 at 10 ps slews, by the product and by a bisection of the hand deck,
    for each of the two states."""

    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        netlist.write(cls.kit, CELL, "tt", "bsimcmg")
        cls.cm = bench.cell_model(cls.kit, CELL, "tt", "bsimcmg")
        cls.spec = CELLS[CELL]
        cls.cases = [case for case in min_pulse_width.cases(cls.spec) if case.high]

    def hand_job(self, case, width):
        d_old, d_new = case.data_from * 0.7, case.data_to * 0.7
        # QN is inverting: D rising takes it down
        deck = Template((CASES / "hand_pulse.sp").read_text()).substitute(
            card=self.kit.model_card("tt").name, netlist=f"{CELL}.sp", d_old=f"{d_old:g}", d_new=f"{d_new:g}",
            width=f"{width / PS:g} ps", fall_end=f"{FIRST_CROSSING + width + HALF_RAMP:.6g}",
            out_edge="fall" if case.data_to else "rise")
        return pool.Job(deck=deck, files=(self.kit.model_card("tt"), netlist.path(CELL, "tt", "bsimcmg")),
                        osdi=(self.kit.osdi(),), name=f"hand pulse {case.state} {width / PS:g} ps")

    def hand_runs(self, widths):
        """(delay, QN before the pulse, QN at the end) of each (case, width), None where a .meas failed."""
        results = pool.run_all([self.hand_job(case, width) for case, width in widths], keep_failures=True)
        out = []
        for result in results:
            if isinstance(result, Exception):
                out.append(None)
                continue
            found = [re.search(pattern + r"\s*=\s*(\S+)", result.stdout) for pattern in ("tqn-tclk", "qstart", "qend")]
            out.append(None if None in found else tuple(float(match.group(1)) for match in found))
        return out

    def hand_widths(self):
        """Each state's least passing width, both bisected side by side."""
        references = {}
        for case, run in zip(self.cases, self.hand_runs([(case, WIDE) for case in self.cases])):
            self.assertIsNotNone(run, f"{case.state}: the wide pulse gives no delay")
            references[case] = run[0]

        def passes(batch):
            verdicts = []
            for (case, _), run in zip(batch, self.hand_runs(batch)):
                if run is None:
                    verdicts.append(False)
                    continue
                delay, start, end = run
                # QN's rails are the inverse of D's levels
                old, new = 0.7 * (1 - case.data_from), 0.7 * (1 - case.data_to)
                self.assertLess(abs(start - old), 0.07, f"{case.state}: QN is not at its old rail")
                verdicts.append(0 < delay <= 1.1 * references[case] and abs(end - new) <= 0.07)
            return verdicts

        low = {case: 5 * PS for case in self.cases}
        high = {case: 100 * PS for case in self.cases}
        self.assertEqual(passes([(case, low[case]) for case in self.cases]), [False, False])
        self.assertEqual(passes([(case, high[case]) for case in self.cases]), [True, True])
        while any(high[case] - low[case] > RESOLUTION for case in self.cases):
            batch = [(case, 0.5 * (low[case] + high[case])) for case in self.cases]
            for (case, middle), verdict in zip(batch, passes(batch)):
                if verdict:
                    high[case] = middle
                else:
                    low[case] = middle
        return high

    def test_high_pulse_at_10_ps_slews(self):
        values, runs, failures = min_pulse_width.search_cases(self.cm, self.spec, self.cases, (10.0,), [[0]],
                                                              0.72 * FF, label="pulse width test")
        self.assertEqual(failures, [])
        hand = self.hand_widths()
        for case in self.cases:
            product = values[case][0]
            with self.subTest(state=case.state):
                self.assertLess(abs(product - hand[case]), 0.5 * PS,
                                f"product {product / PS:.2f} ps, hand {hand[case] / PS:.2f} ps")


if __name__ == "__main__":
    unittest.main()
