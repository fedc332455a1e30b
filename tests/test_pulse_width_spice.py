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
GATE_CELL = "ICGx3_ASAP7_75t_R"
GATE_FIRST_CROSSING = 306.25 * PS
GATE_PORTS = ("VSS", "VDD", "ENA", "SE", "CLK", "GCLK")
VDD = 0.7


def gate_measures(stdout):
    """(delay, GCLK before the pulse, GCLK's peak, GCLK at the end) printed by the ICGx3 hand deck, None
    where any of them is missing or not a number."""
    values = []
    for name in ("tgclk-tclk", "gstart", "gpeak", "gend"):
        match = re.search(re.escape(name) + r"\s*=\s*(\S+)", stdout)
        try:
            values.append(float(match.group(1)))
        except (AttributeError, ValueError):
            return None
    return tuple(values)


def gate_passes(run, reference):
    """The ICGx3 hand verdict: GCLK rises no more than 10% later than with a wide pulse, reaches 90% of VDD
    and is below 10% of VDD at the end. A run without its measures fails."""
    if run is None:
        return False
    delay, _, peak, end = run
    return 0 < delay <= 1.1 * reference and peak >= 0.9 * VDD and end < 0.1 * VDD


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


class ClockGateHandBisection(ScratchBuild):
    """The high CLK pulse width of ICGx3 at 10 ps slew with ENA=1 and SE=0, by the product and by a
    bisection of its own hand deck."""

    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        netlist.write(cls.kit, GATE_CELL, "tt", "bsimcmg")
        cls.cm = bench.cell_model(cls.kit, GATE_CELL, "tt", "bsimcmg")
        cls.spec = CELLS[GATE_CELL]
        cls.cases = [case for case in min_pulse_width.cases(cls.spec) if case.high]

    def hand_job(self, width):
        fall_end = GATE_FIRST_CROSSING + width + HALF_RAMP
        deck = Template((CASES / "hand_pulse_icg.sp").read_text()).substitute(
            card=self.kit.model_card("tt").name, netlist=f"{GATE_CELL}.sp", width=f"{width / PS:g} ps",
            fall_end=f"{fall_end:.6g}", peak_end=f"{fall_end + 100 * PS:.6g}")
        return pool.Job(deck=deck, files=(self.kit.model_card("tt"), netlist.path(GATE_CELL, "tt", "bsimcmg")),
                        osdi=(self.kit.osdi(),), name=f"hand pulse ICGx3 {width / PS:g} ps")

    def hand_runs(self, widths):
        results = pool.run_all([self.hand_job(width) for width in widths], keep_failures=True)
        return [None if isinstance(result, Exception) else gate_measures(result.stdout) for result in results]

    def hand_width(self):
        """The least passing width, bisected from 5 ps (failing) and 100 ps (passing)."""
        wide, narrow, broad = self.hand_runs([WIDE, 5 * PS, 100 * PS])
        self.assertIsNotNone(wide, "the wide pulse gives no delay")
        reference = wide[0]
        for run in (wide, narrow, broad):
            if run is not None:
                self.assertLess(run[1], 0.1 * VDD, "GCLK is not low before the pulse")
        self.assertTrue(gate_passes(wide, reference))
        self.assertFalse(gate_passes(narrow, reference))
        self.assertTrue(gate_passes(broad, reference))

        low, high = 5 * PS, 100 * PS
        while high - low > RESOLUTION:
            middle = 0.5 * (low + high)
            if gate_passes(self.hand_runs([middle])[0], reference):
                high = middle
            else:
                low = middle
        return high

    def test_verdict_limits(self):
        reference = 20 * PS
        self.assertTrue(gate_passes((20 * PS, 0.0, 0.69, 0.0), reference))
        self.assertTrue(gate_passes((22 * PS, 0.0, 0.69, 0.0), reference))
        self.assertFalse(gate_passes((22.01 * PS, 0.0, 0.69, 0.0), reference))
        self.assertTrue(gate_passes((20 * PS, 0.0, 0.6301, 0.0), reference))
        self.assertFalse(gate_passes((20 * PS, 0.0, 0.6299, 0.0), reference))
        self.assertTrue(gate_passes((20 * PS, 0.0, 0.69, 0.0699), reference))
        self.assertFalse(gate_passes((20 * PS, 0.0, 0.69, 0.0701), reference))
        self.assertFalse(gate_passes((-1 * PS, 0.0, 0.69, 0.0), reference))
        self.assertFalse(gate_passes(None, reference))

    def test_measures_missing_or_garbled(self):
        whole = "tgclk-tclk = 1.5e-11\ngstart = 1e-05\ngpeak = 6.99e-01 at= 3.3e-10\ngend = 2e-05\n"
        self.assertEqual(gate_measures(whole), (1.5e-11, 1e-05, 0.699, 2e-05))
        self.assertIsNone(gate_measures(whole.replace("gpeak", "gpk")))
        self.assertIsNone(gate_measures(whole.replace("1.5e-11", "failed")))
        self.assertIsNone(gate_measures(""))

    def test_high_pulse_at_10_ps_slew(self):
        self.assertEqual(self.cm.ports, GATE_PORTS)
        self.assertEqual([case.state for case in self.cases], ["ENA=1"])
        values, _, failures = min_pulse_width.search_cases(self.cm, self.spec, self.cases, (10.0,), [[0]],
                                                           0.72 * FF, label="clock gate pulse width test")
        self.assertEqual(failures, [])
        product = values[self.cases[0]][0]
        hand = self.hand_width()
        self.assertLess(abs(product - hand), 0.5 * PS, f"product {product / PS:.2f} ps, hand {hand / PS:.2f} ps")


if __name__ == "__main__":
    unittest.main()
