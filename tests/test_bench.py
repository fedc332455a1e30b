import tempfile
import unittest
from pathlib import Path
from unittest import mock

from zulu_finnet import bench, pool
from zulu_finnet.arcs import pin_capacitance

CASES = Path(__file__).resolve().parent / "cases" / "bench"
THRESHOLDS = {
    "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 10.0, "slew_lower_threshold_pct_fall": 10.0,
    "slew_upper_threshold_pct_rise": 90.0, "slew_upper_threshold_pct_fall": 90.0,
    "slew_derate_from_library": 1.0,
}


def capacitor_cell():
    netlist = CASES / "capacitor_cell.sp"
    return bench.CellModel(cell="CAPCELL", corner="tt", model="bsimcmg", netlist=netlist, includes=(netlist,),
                           osdi=(), ports=("VSS", "VDD", "CLK", "D", "QN"), vdd=0.7, temperature=25.0,
                           thresholds=THRESHOLDS)


class Bench(unittest.TestCase):
    def setUp(self):
        folder = Path(tempfile.mkdtemp(prefix="zulu-bench-"))
        for patch in (mock.patch.object(pool, "BUILD", folder),):
            patch.start()
            self.addCleanup(patch.stop)

    def test_capacitance_of_a_known_capacitor(self):
        cm = capacitor_cell()
        for pin, farads in (("CLK", 0.47e-15), ("D", 0.56e-15)):
            for rising in (True, False):
                with self.subTest(pin=pin, rising=rising):
                    fixed = {other: 0.0 for other in ("CLK", "D") if other != pin}
                    result = pool.run_all([pin_capacitance.job(cm, pin, rising, fixed)])[0]
                    self.assertAlmostEqual(pin_capacitance.measure_point(cm, result, pin, rising), farads,
                                           delta=0.005e-15)

    def test_capacitance_job_retries_with_a_shunt(self):
        job = pin_capacitance.job(capacitor_cell(), "D", True, {"CLK": 0.0})
        self.assertIn("\n.options klu noopiter\n", job.deck)
        self.assertIn("\n.control\noptran 0 1 1 10p 1n 0\n", job.deck)
        self.assertEqual(job.retry, job.deck.replace("\n.options klu noopiter\n",
                                                     "\n.options klu noopiter rshunt=1e+12\n"))
        other = bench.transient_job(capacitor_cell(), "t", {"D": 0.0}, {}, 1e-10, ("time",))
        self.assertIn("\n.options klu noopiter\n", other.retry)
        self.assertNotEqual(other.retry, other.deck)

    def test_input_ramp_has_the_table_slew(self):
        cm = capacitor_cell()
        points = bench.edges([100e-12], cm, 40e-12, 0)
        (_, low), (start, _), (end, high) = points
        self.assertEqual((low, high), (0.0, 0.7))
        # 10% to 90% of a straight ramp is 0.8 of it: 40 ps / 0.8 = 50 ps
        self.assertAlmostEqual(end - start, 50e-12, delta=1e-18)
