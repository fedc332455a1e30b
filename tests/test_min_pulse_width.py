import math
import unittest
from types import SimpleNamespace
from unittest import mock

import numpy as np

from zulu_finnet import measure, pool
from zulu_finnet.arcs import min_pulse_width
from zulu_finnet.arcs.search import RESOLUTION, SearchError
from zulu_finnet.bench import FF, PS, CellModel
from zulu_finnet.cells import CELLS

DFF = CELLS["DFFHQNx1_ASAP7_75t_R"]
SDF = CELLS["SDFHx2_ASAP7_75t_R"]
DHL = CELLS["DHLx1_ASAP7_75t_R"]
DLL = CELLS["DLLx2_ASAP7_75t_R"]
ICG = CELLS["ICGx3_ASAP7_75t_R"]
THRESHOLDS = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
              "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
              "slew_lower_threshold_pct_rise": 10.0, "slew_lower_threshold_pct_fall": 10.0,
              "slew_upper_threshold_pct_rise": 90.0, "slew_upper_threshold_pct_fall": 90.0,
              "slew_derate_from_library": 1.0}
VDD = 0.7
LOAD = 0.72 * FF
SLEWS = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)
HEADER = SimpleNamespace(constraint_index=(SLEWS, SLEWS), delay_index=(SLEWS, (0.72, 1.44, 2.88)))


def cell_model(spec):
    return CellModel(spec.name, "tt", "bsimcmg", None, (), (), (), VDD, 25.0, THRESHOLDS)


def finished(value):
    """A task that asks for no runs."""
    yield from ()
    return value


def case_of(spec, table, state):
    return [case for case in min_pulse_width.cases(spec) if case.table == table and case.state == state][0]


def plot_of(spec, case, width, slew, delay, peak=None, final=None, old=None, cut=None):
    """A synthetic bench result: the clock as the schedule drives it, and the output moving `delay`
    after the judged clock edge's threshold (staying put when delay is None) to `peak` volts, then to
    `final` volts, by default the rails that levels() gives."""
    cm = cell_model(spec)
    plan = min_pulse_width.schedule(cm, spec, case, width, slew, LOAD)
    was, new, end = min_pulse_width.levels(spec, case)
    old = was * VDD if old is None else old
    peak = new * VDD if peak is None else peak
    final = (end * VDD if end != new else peak) if final is None else final
    clock_times, clock_values = zip(*plan.clock)
    time = np.arange(0.0, plan.stop + 0.05 * PS, 0.1 * PS)
    time = np.union1d(time, clock_times)
    clock = np.interp(time, clock_times, clock_values)
    judged = measure.crossing(time, clock, 0.5 * VDD, plan.judged_rising, plan.judged)
    corners = [(0.0, old)]
    if delay is not None:
        corners += [(judged + delay - 2 * PS, old), (judged + delay + 2 * PS, peak)]
        if end != new:
            back = measure.crossing(time, clock, 0.5 * VDD, not plan.judged_rising, judged) + delay
            corners += [(back - 2 * PS, peak), (back + 2 * PS, final)]
        else:
            corners += [(plan.stop - 30 * PS, peak), (plan.stop - 20 * PS, final)]
    corners.append((plan.stop, corners[-1][1]))
    out_times, out_values = zip(*corners)
    time = np.union1d(time, out_times)
    values = np.stack([time, np.interp(time, clock_times, clock_values), np.interp(time, out_times, out_values)],
                      axis=1)
    if cut is not None:
        values = values[time <= cut]
    return pool.Result(key="synthetic", plots={
        "tran.raw": pool.Plot(["time", f"v({spec.clock})".lower(), f"v({spec.output})".lower()], values)})


# STIMULUS
class Stimulus(unittest.TestCase):
    def crossings(self, shape, high):
        times, values = zip(*shape.points)
        first = measure.crossing(times, values, 0.5 * VDD, high)
        return first, measure.crossing(times, values, 0.5 * VDD, not high, first)

    def test_width_between_threshold_crossings(self):
        cm = cell_model(DFF)
        for high in (True, False):
            for slew, width in ((10 * PS, 36.5 * PS), (320 * PS, 90 * PS), (320 * PS, 600 * PS)):
                with self.subTest(high=high, slew=slew, width=width):
                    shape = min_pulse_width.pulse_shape(cm, 500 * PS, width, slew, high)
                    first, second = self.crossings(shape, high)
                    self.assertAlmostEqual(second - first, width, delta=1e-18)
                    np.testing.assert_allclose(np.array(shape.crossings) / PS, np.array([first, second]) / PS,
                                               rtol=0, atol=1e-6)
                    self.assertEqual(shape.points[0], (500 * PS, 0.0 if high else VDD))

    def test_overlapping_ramps_make_a_clipped_triangle(self):
        # 320 ps slews ramp over 400 ps, so a 90 ps pulse never reaches the far rail
        cm = cell_model(DFF)
        for high in (True, False):
            with self.subTest(high=high):
                shape = min_pulse_width.pulse_shape(cm, 500 * PS, 90 * PS, 320 * PS, high)
                self.assertEqual(len(shape.points), 3)
                apex = shape.points[1][1]
                # the lines meet at (90 + 400) / 800 of the swing
                self.assertAlmostEqual(apex if high else VDD - apex, VDD * 490 / 800, delta=1e-12)
                # both edges keep the table's slope
                (t0, v0), (t1, v1), (t2, v2) = shape.points
                self.assertAlmostEqual(abs(v1 - v0) / (t1 - t0), VDD / (400 * PS), delta=VDD / (400 * PS) * 1e-9)
                self.assertAlmostEqual(abs(v2 - v1) / (t2 - t1), VDD / (400 * PS), delta=VDD / (400 * PS) * 1e-9)

    def test_just_below_and_just_above_the_overlap(self):
        # at 10 ps slews a ramp takes 12.5 ps, and the ramps of a pulse narrower than 12.5 ps overlap
        cm = cell_model(DFF)
        below = min_pulse_width.pulse_shape(cm, 500 * PS, 12.49 * PS, 10 * PS, True)
        above = min_pulse_width.pulse_shape(cm, 500 * PS, 12.51 * PS, 10 * PS, True)
        self.assertEqual(len(below.points), 3)
        self.assertLess(below.points[1][1], VDD)
        self.assertGreater(below.points[1][1], 0.99 * VDD)
        self.assertEqual(len(above.points), 4)
        self.assertEqual([v for _, v in above.points], [0.0, VDD, VDD, 0.0])
        for shape, width in ((below, 12.49 * PS), (above, 12.51 * PS)):
            first, second = self.crossings(shape, True)
            self.assertAlmostEqual(second - first, width, delta=1e-18)

    def test_width_of_zero_or_less_cannot_be_driven(self):
        cm = cell_model(DFF)
        for width in (0.0, -1 * PS, -40 * PS, math.nan):
            with self.subTest(width=width):
                self.assertFalse(min_pulse_width.crosses(cm, width, 10 * PS, True))
        self.assertTrue(min_pulse_width.crosses(cm, 0.01 * PS, 10 * PS, True))
        with self.assertRaises(ValueError):
            min_pulse_width.pulse_shape(cm, 500 * PS, -1 * PS, 10 * PS, False)

    def test_wide_pulse_is_two_ramps_and_the_margin(self):
        cm = cell_model(DFF)
        self.assertAlmostEqual(min_pulse_width.wide_width(cm, 320 * PS), 1000 * PS, delta=1e-18)
        self.assertAlmostEqual(min_pulse_width.wide_width(cm, 5 * PS), 212.5 * PS, delta=1e-18)


# CASES AND BENCHES
class Cases(unittest.TestCase):
    def test_states_and_levels(self):
        self.assertEqual([(c.table, c.state) for c in min_pulse_width.cases(DFF)],
                         [("rise_constraint", "D 0 to 1"), ("rise_constraint", "D 1 to 0"),
                          ("fall_constraint", "D 0 to 1"), ("fall_constraint", "D 1 to 0")])
        # QN is inverting: D moving to 1 takes QN from 1 to 0
        self.assertEqual(min_pulse_width.levels(DFF, case_of(DFF, "rise_constraint", "D 0 to 1")), (1, 0, 0))
        self.assertEqual(min_pulse_width.levels(DHL, case_of(DHL, "rise_constraint", "D 1 to 0")), (1, 0, 0))
        # the scan flop takes D with SE and SI low
        self.assertEqual(min_pulse_width.levels(SDF, case_of(SDF, "fall_constraint", "D 0 to 1")), (1, 0, 0))
        # the clock gate's high pulse returns GCLK low; its low pulse leaves GCLK high
        self.assertEqual(min_pulse_width.levels(ICG, case_of(ICG, "rise_constraint", "ENA=1")), (0, 1, 0))
        self.assertEqual(min_pulse_width.levels(ICG, case_of(ICG, "fall_constraint", "ENA 0 to 1")), (0, 1, 1))

    def test_latches_have_their_opening_pulse_only(self):
        self.assertEqual({c.table for c in min_pulse_width.cases(DHL)}, {"rise_constraint"})
        self.assertEqual({c.table for c in min_pulse_width.cases(DLL)}, {"fall_constraint"})

    def test_flop_high_pulse_bench(self):
        cm = cell_model(DFF)
        case = case_of(DFF, "rise_constraint", "D 0 to 1")
        plan = min_pulse_width.schedule(cm, DFF, case, 40 * PS, 20 * PS, LOAD)
        levels = [v for _, v in plan.clock]
        # a sharp loading pulse, then the judged one
        self.assertEqual(levels[:5], [0.0, 0.0, VDD, VDD, 0.0])
        self.assertEqual(plan.clock[5][0], plan.shape.start)
        self.assertLess(plan.clock[4][0], plan.data[1][0])
        self.assertLess(plan.data[2][0], plan.shape.start)
        self.assertEqual((plan.judged, plan.judged_rising), (plan.shape.start, True))

    def test_flop_low_pulse_judges_the_rise_that_ends_it(self):
        cm = cell_model(DFF)
        case = case_of(DFF, "fall_constraint", "D 1 to 0")
        plan = min_pulse_width.schedule(cm, DFF, case, 40 * PS, 20 * PS, LOAD)
        self.assertEqual([v for _, v in plan.clock][:3], [0.0, 0.0, VDD])
        self.assertEqual((plan.judged, plan.judged_rising), (plan.shape.second_start, True))
        # the data pin moves while the clock is high
        self.assertGreater(plan.data[1][0], plan.clock[2][0])
        self.assertLess(plan.data[2][0], plan.shape.start)

    def test_transparent_low_latch_judges_the_fall(self):
        cm = cell_model(DLL)
        case = case_of(DLL, "fall_constraint", "D 0 to 1")
        plan = min_pulse_width.schedule(cm, DLL, case, 40 * PS, 20 * PS, LOAD)
        # transparent at the start, closed by a sharp rise before D moves
        self.assertEqual([v for _, v in plan.clock][:3], [0.0, 0.0, VDD])
        self.assertEqual((plan.judged, plan.judged_rising), (plan.shape.start, False))

    def test_every_pin_is_driven(self):
        cm = cell_model(ICG)
        deck = min_pulse_width.job(cm, ICG, case_of(ICG, "rise_constraint", "ENA=1"), 30 * PS, 10 * PS, LOAD).deck
        self.assertIn("VENA ENA 0 dc 0.7", deck)
        self.assertIn("VSE SE 0 dc 0", deck)
        self.assertIn("VCLK CLK 0 pwl(", deck)
        deck = min_pulse_width.job(cm, ICG, case_of(ICG, "fall_constraint", "ENA 0 to 1"), 30 * PS, 10 * PS,
                                   LOAD).deck
        self.assertIn("VENA ENA 0 pwl(", deck)
        deck = min_pulse_width.job(cell_model(SDF), SDF, case_of(SDF, "rise_constraint", "D 1 to 0"), 30 * PS,
                                   10 * PS, LOAD).deck
        for line in ("VSE SE 0 dc 0", "VSI SI 0 dc 0", "VD D 0 pwl("):
            self.assertIn(line, deck)


# CRITERION
class Criterion(unittest.TestCase):
    def judge(self, spec, case, result, width=40 * PS, slew=20 * PS, reference=50 * PS):
        return min_pulse_width.judge(cell_model(spec), spec, case, result, width, slew, LOAD, reference)

    def test_delay_just_inside_and_just_past_ten_percent(self):
        for spec, table, state in ((DFF, "rise_constraint", "D 0 to 1"), (DFF, "fall_constraint", "D 1 to 0"),
                                   (DLL, "fall_constraint", "D 0 to 1"), (ICG, "fall_constraint", "ENA 0 to 1")):
            case = case_of(spec, table, state)
            with self.subTest(cell=spec.name, table=table, state=state):
                self.assertTrue(self.judge(spec, case, plot_of(spec, case, 40 * PS, 20 * PS, 54.99 * PS)))
                self.assertFalse(self.judge(spec, case, plot_of(spec, case, 40 * PS, 20 * PS, 55.01 * PS)))

    def test_delay_is_taken_from_the_judged_edge(self):
        case = case_of(DFF, "fall_constraint", "D 0 to 1")
        delay = min_pulse_width.response(cell_model(DFF), DFF, case, plot_of(DFF, case, 40 * PS, 20 * PS, 30 * PS),
                                         40 * PS, 20 * PS, LOAD)
        self.assertAlmostEqual(delay, 30 * PS, delta=1e-3 * PS)

    def test_output_missing_its_new_rail_just_past_ten_percent(self):
        # QN rises to 0.7 V: it must end at 0.63 V or more
        case = case_of(DFF, "rise_constraint", "D 1 to 0")
        self.assertTrue(self.judge(DFF, case, plot_of(DFF, case, 40 * PS, 20 * PS, 45 * PS, final=0.631)))
        self.assertFalse(self.judge(DFF, case, plot_of(DFF, case, 40 * PS, 20 * PS, 45 * PS, final=0.629)))
        # QN falls to 0 V: it must end at 0.07 V or less
        case = case_of(DFF, "rise_constraint", "D 0 to 1")
        self.assertTrue(self.judge(DFF, case, plot_of(DFF, case, 40 * PS, 20 * PS, 45 * PS, final=0.069)))
        self.assertFalse(self.judge(DFF, case, plot_of(DFF, case, 40 * PS, 20 * PS, 45 * PS, final=0.071)))

    def test_gated_clock_must_reach_its_high_rail_and_return(self):
        case = case_of(ICG, "rise_constraint", "ENA=1")
        self.assertTrue(self.judge(ICG, case, plot_of(ICG, case, 40 * PS, 20 * PS, 20 * PS, peak=0.631)))
        self.assertFalse(self.judge(ICG, case, plot_of(ICG, case, 40 * PS, 20 * PS, 20 * PS, peak=0.629)))
        self.assertTrue(self.judge(ICG, case, plot_of(ICG, case, 40 * PS, 20 * PS, 20 * PS, final=0.069)))
        self.assertFalse(self.judge(ICG, case, plot_of(ICG, case, 40 * PS, 20 * PS, 20 * PS, final=0.071)))

    def test_output_that_never_moves_fails(self):
        case = case_of(DHL, "rise_constraint", "D 0 to 1")
        self.assertFalse(self.judge(DHL, case, plot_of(DHL, case, 40 * PS, 20 * PS, None)))

    def test_output_away_from_its_old_rail_is_a_bench_error(self):
        case = case_of(DFF, "rise_constraint", "D 0 to 1")
        with self.assertRaises(measure.MeasureError):
            self.judge(DFF, case, plot_of(DFF, case, 40 * PS, 20 * PS, 45 * PS, old=0.5 * VDD))

    def test_missing_reference_is_an_error(self):
        case = case_of(DFF, "rise_constraint", "D 0 to 1")
        for reference in (None, 0.0, math.nan):
            with self.subTest(reference=reference), self.assertRaises(ValueError):
                self.judge(DFF, case, plot_of(DFF, case, 40 * PS, 20 * PS, 45 * PS), reference=reference)


class GarbledWaveform(unittest.TestCase):
    case = case_of(DFF, "rise_constraint", "D 0 to 1")

    def judge(self, result):
        return min_pulse_width.judge(cell_model(DFF), DFF, self.case, result, 40 * PS, 20 * PS, LOAD, 50 * PS)

    def good(self):
        return plot_of(DFF, self.case, 40 * PS, 20 * PS, 45 * PS)

    def test_the_good_waveform_passes(self):
        self.assertTrue(self.judge(self.good()))

    def test_no_transient(self):
        with self.assertRaises(measure.MeasureError):
            self.judge(pool.Result(key="empty"))

    def test_missing_vector(self):
        plot = self.good()["tran.raw"]
        reduced = pool.Plot(["time", "v(clk)"], plot.values[:, :2])
        with self.assertRaises(pool.SimulationError):
            self.judge(pool.Result(key="k", plots={"tran.raw": reduced}))

    def test_non_finite_value(self):
        plot = self.good()["tran.raw"]
        values = plot.values.copy()
        values[len(values) // 2, 2] = math.nan
        with self.assertRaises(measure.MeasureError):
            self.judge(pool.Result(key="k", plots={"tran.raw": pool.Plot(plot.names, values)}))

    def test_vectors_of_different_length(self):
        plot = self.good()["tran.raw"]
        garbled = {"time": plot["time"], "v(clk)": plot["v(clk)"][:-5], "v(qn)": plot["v(qn)"]}
        with self.assertRaises(measure.MeasureError):
            self.judge(pool.Result(key="k", plots={"tran.raw": garbled}))
        del garbled["v(qn)"]
        with self.assertRaises(measure.MeasureError):
            self.judge(pool.Result(key="k", plots={"tran.raw": garbled}))

    def test_waveform_that_ends_early(self):
        plan = min_pulse_width.schedule(cell_model(DFF), DFF, self.case, 40 * PS, 20 * PS, LOAD)
        with self.assertRaises(measure.MeasureError):
            self.judge(plot_of(DFF, self.case, 40 * PS, 20 * PS, 45 * PS, cut=plan.stop - 10 * PS))

    def test_clock_that_is_not_the_pulse_driven(self):
        # a bench of a 41 ps pulse judged as the 40 ps one
        with self.assertRaises(measure.MeasureError):
            self.judge(plot_of(DFF, self.case, 41 * PS, 20 * PS, 45 * PS))


# SEARCH
class FakeBench:
    """Stands in for ngspice: a pulse at least `least` wide moves the output `delay` after the judged edge,
    a narrower one leaves it alone; `garbled` gives every run but the wide one a NaN."""

    def __init__(self, least, delay=45 * PS, garbled=False, never=(), dead=False):
        self.least, self.delay, self.garbled, self.never, self.dead = least, delay, garbled, never, dead
        self.widths = []

    def job(self, cm, spec, case, width, slew, load):
        self.widths.append(width)
        return (spec, case, width, slew)

    def run_all(self, jobs, keep_failures=False, **_):
        out = []
        for spec, case, width, slew in jobs:
            wide = width == min_pulse_width.wide_width(cell_model(spec), slew)
            moves = not self.dead and (wide or (width >= self.least and case.state not in self.never))
            result = plot_of(spec, case, width, slew, self.delay if moves else None)
            if self.garbled and not wide:
                values = result["tran.raw"].values.copy()
                values[-1, 2] = math.nan
                result = pool.Result(key="k", plots={"tran.raw": pool.Plot(result["tran.raw"].names, values)})
            out.append(result)
        return out

    def patches(self):
        return (mock.patch.object(min_pulse_width, "job", self.job),
                mock.patch.object(pool, "run_all", self.run_all))


def run_search(fake, spec, cases, slews, phases, start=None, keep_failures=False):
    first, second = fake.patches()
    with first, second, mock.patch("builtins.print"):
        return min_pulse_width.search_cases(cell_model(spec), spec, cases, slews, phases, LOAD, start,
                                            keep_failures=keep_failures)


class Search(unittest.TestCase):
    def test_width_of_zero_or_less_fails_without_a_run(self):
        fake = FakeBench(least=3 * PS)
        case = case_of(DFF, "rise_constraint", "D 0 to 1")
        # from 2 ps with a neighbour's 4 ps half-width the search's first low end is -2 ps
        values, runs, failures = run_search(fake, DFF, [case], (10.0,), [[0]],
                                            start={case: {0: (2 * PS, "neighbour")}})
        self.assertEqual(failures, [])
        self.assertGreaterEqual(values[case][0], 3 * PS)
        self.assertLess(values[case][0] - 3 * PS, RESOLUTION)
        self.assertTrue(all(width > 0 for width in fake.widths))
        # the -2 ps end is counted as a step of the search but ran nothing
        self.assertEqual(runs[case][0], len(fake.widths) + 1)

    def test_garbled_waveform_never_passes(self):
        case = case_of(DFF, "rise_constraint", "D 0 to 1")
        values, _, failures = run_search(FakeBench(least=30 * PS, garbled=True), DFF, [case], (10.0,), [[0]],
                                         keep_failures=True)
        self.assertEqual(values[case], {})
        self.assertIn("non-finite", failures[0]["reason"])
        with self.assertRaises(SearchError):
            run_search(FakeBench(least=30 * PS, garbled=True), DFF, [case], (10.0,), [[0]])

    def test_wide_pulse_that_moves_nothing_fails_the_point(self):
        case = case_of(DLL, "fall_constraint", "D 1 to 0")
        fake = FakeBench(least=30 * PS, dead=True)
        values, _, failures = run_search(fake, DLL, [case], (10.0,), [[0]], keep_failures=True)
        self.assertEqual(values[case], {})
        self.assertEqual(len(fake.widths), 1)
        self.assertTrue(failures[0]["reason"].startswith("wide pulse"))
        with self.assertRaises(SearchError):
            run_search(FakeBench(least=30 * PS, dead=True), DLL, [case], (10.0,), [[0]])

    def test_failed_point_names_cell_table_state_and_slew(self):
        cases = [case for case in min_pulse_width.cases(DFF) if case.high]
        with self.assertRaises(SearchError) as raised:
            run_search(FakeBench(least=30 * PS, never=("D 1 to 0",)), DFF, cases, (10.0,), [[0]])
        for text in ("DFFHQNx1_ASAP7_75t_R", "rise_constraint", "D 1 to 0", "10 ps"):
            self.assertIn(text, str(raised.exception))

    def test_failed_point_is_kept_with_a_reference(self):
        cases = [case for case in min_pulse_width.cases(DFF) if case.high]
        values, runs, failures = run_search(FakeBench(least=30 * PS, never=("D 1 to 0",)), DFF, cases, (10.0,),
                                            [[0]], keep_failures=True)
        arcs = min_pulse_width.arcs_from(cases, (10.0,), (0,), values, runs, failures, 0.72)
        arc = arcs["CLK/CLK/min_pulse_width"]
        self.assertTrue(np.isnan(arc["tables"]["rise_constraint"][0][0]))
        self.assertEqual([(f["table"], f["state"], f["slew"]) for f in arc["failures"]],
                         [("rise_constraint", "D 1 to 0", 10.0)])

    def test_slews_run_in_order_from_the_neighbour(self):
        fake = FakeBench(least=30 * PS)
        case = case_of(DFF, "rise_constraint", "D 0 to 1")
        values, runs, _ = run_search(fake, DFF, [case], (5.0, 40.0), [[0, 1]])
        # One phase without given starts goes a slew at a time. Both wide pulses run first; the first slew starts
        # from 3 x 5 ps + 20 ps, so its ends are 31 and 39 ps.
        self.assertEqual(fake.widths[:2], [min_pulse_width.wide_width(cell_model(DFF), slew * PS)
                                           for slew in (5.0, 40.0)])
        self.assertAlmostEqual(fake.widths[2], 31 * PS, delta=1e-18)
        self.assertAlmostEqual(fake.widths[3], 39 * PS, delta=1e-18)
        # the second slew starts from the first one's result
        later = 2 + runs[case][0] - 1
        self.assertAlmostEqual(fake.widths[later], values[case][0] - 4 * PS, delta=1e-18)
        self.assertEqual(len(fake.widths), 2 + runs[case][0] - 1 + runs[case][1] - 1)

    def test_neighbour_estimate_takes_the_nearest_and_the_lower_on_a_tie(self):
        self.assertEqual(min_pulse_width.neighbour_estimate({0: 1.0, 2: 3.0}, 1), 1.0)
        self.assertEqual(min_pulse_width.neighbour_estimate({2: 3.0, 0: 1.0}, 1), 1.0)
        self.assertEqual(min_pulse_width.neighbour_estimate({0: 1.0, 6: 7.0}, 5), 7.0)
        self.assertEqual(min_pulse_width.neighbour_estimate({6: 7.0, 0: 1.0}, 1), 1.0)
        self.assertIsNone(min_pulse_width.neighbour_estimate({}, 1))


# ARCS
class WorstOverStates(unittest.TestCase):
    def arc(self, first, second):
        cases = [case for case in min_pulse_width.cases(DFF) if case.high]
        values = {cases[0]: {k: v * PS for k, v in enumerate(first)},
                  cases[1]: {k: v * PS for k, v in enumerate(second)}}
        runs = {case: {0: 9, 1: 10} for case in cases}
        return min_pulse_width.arcs_from(cases, (5.0, 40.0), (0, 1), values, runs, [], 0.72)["CLK/CLK/min_pulse_width"]

    def test_largest_width_in_both_orders(self):
        for first, second in (((30.0, 20.0), (25.0, 35.0)), ((25.0, 35.0), (30.0, 20.0))):
            with self.subTest(first=first):
                arc = self.arc(first, second)
                self.assertEqual(arc["tables"]["rise_constraint"], [[30.0], [35.0]])
                self.assertEqual(arc["states"]["rise_constraint"]["D 0 to 1"], [[first[0]], [first[1]]])
                self.assertEqual(arc["runs"]["rise_constraint"]["D 1 to 0"], [[9], [10]])
                self.assertNotIn("failures", arc)


class Characterise(unittest.TestCase):
    def characterise(self, spec, scope, reference=None):
        calls = []

        def fake_search(cm, spec, case_list, slews, phases, load, start=None, label="", keep_failures=False,
                        sources=None):
            calls.append({"phases": phases, "start": start, "keep_failures": keep_failures, "load": load})
            values = {case: {p: (10 + p + case.high) * PS for phase in phases for p in phase} for case in case_list}
            runs = {case: {p: 8 for phase in phases for p in phase} for case in case_list}
            return (yield from finished((values, runs, [])))

        with mock.patch.object(min_pulse_width, "search_task", fake_search):
            out = min_pulse_width.characterise(cell_model(spec), spec, HEADER, scope, reference)
        return out, calls

    def test_ci_scope_positions_and_shape(self):
        out, calls = self.characterise(DFF, "ci")
        arc = out["arcs"]["CLK/CLK/min_pulse_width"]
        self.assertEqual(arc["index_1"], [5.0, 20.0, 80.0, 160.0, 320.0])
        self.assertEqual(arc["index_2"], [])
        self.assertEqual(arc["load"], 0.72)
        self.assertEqual((arc["related_pin"], arc["pin"], arc["timing_type"], arc["procedure"]),
                         ("CLK", "CLK", "min_pulse_width", "min_pulse_width"))
        for table in ("rise_constraint", "fall_constraint"):
            self.assertEqual(np.shape(arc["tables"][table]), (5, 1))
            self.assertEqual(sorted(arc["states"][table]), ["D 0 to 1", "D 1 to 0"])
        self.assertEqual(arc["tables"]["fall_constraint"], [[10.0], [12.0], [14.0], [15.0], [16.0]])
        self.assertEqual(calls[0]["phases"], [[0, 2, 4, 5, 6]])
        self.assertAlmostEqual(calls[0]["load"], LOAD, delta=1e-24)
        self.assertFalse(calls[0]["keep_failures"])

    def test_full_scope_runs_the_ci_slews_first(self):
        out, calls = self.characterise(DFF, "full")
        arc = out["arcs"]["CLK/CLK/min_pulse_width"]
        self.assertEqual(arc["index_1"], list(SLEWS))
        self.assertEqual(np.shape(arc["tables"]["rise_constraint"]), (7, 1))
        self.assertEqual(calls[0]["phases"], [[0, 2, 4, 5, 6], [1, 3]])

    def test_latch_tables_hold_its_own_sense_only(self):
        for spec, table in ((DHL, "rise_constraint"), (DLL, "fall_constraint")):
            with self.subTest(cell=spec.name):
                out, _ = self.characterise(spec, "ci")
                self.assertEqual(list(out["arcs"]["CLK/CLK/min_pulse_width"]["tables"]), [table])

    def test_bad_scope_fails(self):
        for scope in ("partial", "CI", None):
            with self.subTest(scope=scope), self.assertRaises(ValueError):
                self.characterise(DFF, scope)

    def test_reference_starts_every_point_from_its_own_state(self):
        reference, _ = self.characterise(ICG, "ci")
        arc = reference["arcs"]["CLK/CLK/min_pulse_width"]
        arc["states"]["rise_constraint"]["ENA=1"] = [[21.0], [30.0], [42.0], [60.0], [84.0]]
        _, calls = self.characterise(ICG, "ci", reference)
        start = calls[0]["start"]
        self.assertEqual(calls[0]["phases"], [[0, 2, 4, 5, 6]])
        self.assertTrue(calls[0]["keep_failures"])
        case = case_of(ICG, "rise_constraint", "ENA=1")
        self.assertEqual({p: (round(v / PS, 9), source) for p, (v, source) in start[case].items()},
                         {0: (21.0, "bsimcmg"), 2: (30.0, "bsimcmg"), 4: (42.0, "bsimcmg"), 5: (60.0, "bsimcmg"),
                          6: (84.0, "bsimcmg")})
        case = case_of(ICG, "fall_constraint", "ENA 0 to 1")
        self.assertEqual({p: (round(v / PS, 9), source) for p, (v, source) in start[case].items()},
                         {0: (10.0, "bsimcmg"), 2: (12.0, "bsimcmg"), 4: (14.0, "bsimcmg"), 5: (15.0, "bsimcmg"),
                          6: (16.0, "bsimcmg")})

    def test_remeasure_keeps_a_failed_point_as_nan(self):
        reference, _ = self.characterise(DFF, "ci")
        arc = reference["arcs"]["CLK/CLK/min_pulse_width"]
        calls = []

        def fake_search(cm, spec, case_list, slews, phases, load, start=None, label="", keep_failures=False,
                        sources=None):
            calls.append((slews, phases, start, keep_failures))
            values = {case: {p: start[case][p][0] for p in phases[0]} for case in case_list}
            failed = case_list[1]
            del values[failed][2]
            return (yield from finished((values, {case: {} for case in case_list},
                                         [{"case": failed, "position": 2, "reason": "bracket"}])))

        with mock.patch.object(min_pulse_width, "search_task", fake_search):
            tables, failures = min_pulse_width.remeasure(cell_model(DFF), DFF, arc)
        slews, phases, _, keep_failures = calls[0]
        self.assertEqual((slews, phases, keep_failures), ((5.0, 20.0, 80.0, 160.0, 320.0), [[0, 1, 2, 3, 4]], True))
        self.assertEqual(tables["rise_constraint"][0], [11.0])
        self.assertTrue(np.isnan(tables["rise_constraint"][2][0]))
        self.assertEqual(np.shape(tables["fall_constraint"]), (5, 1))
        self.assertEqual(failures, [{"table": "rise_constraint", "state": "D 1 to 0", "slew": 80.0,
                                     "reason": "bracket"}])

    def test_direct_starts_from_the_state_interpolated_in_slew(self):
        reference, _ = self.characterise(DHL, "ci")
        arc = reference["arcs"]["CLK/CLK/min_pulse_width"]
        arc["states"]["rise_constraint"]["D 0 to 1"] = [[20.0], [25.0], [30.0], [65.0], [100.0]]
        calls = []

        def fake_search(cm, spec, case_list, slews, phases, load, start=None, label="", keep_failures=False,
                        sources=None):
            calls.append(start)
            values = {case: {p: start[case][p][0] + PS * (case.state == "D 1 to 0") for p in phases[0]}
                      for case in case_list}
            return (yield from finished((values, {}, [])))

        with mock.patch.object(min_pulse_width, "search_task", fake_search):
            tables, failures = min_pulse_width.direct(cell_model(DHL), DHL, arc, [(50.0, None), (240.0, None)])
        case = case_of(DHL, "rise_constraint", "D 0 to 1")
        (first, first_source), (second, second_source) = calls[0][case][0], calls[0][case][1]
        # 50 ps halfway from 20 to 80 ps (25 to 30), 240 ps halfway from 160 to 320 ps (65 to 100)
        np.testing.assert_allclose(np.array([first, second]) / PS, [27.5, 82.5])
        self.assertEqual((first_source, second_source), ("interpolated", "interpolated"))
        # the other state comes out at 15.0 and 17.5 ps, so the first state is the worse at both points
        np.testing.assert_allclose(tables["rise_constraint"], [27.5, 82.5])
        self.assertEqual(failures, [])


if __name__ == "__main__":
    unittest.main()


class CommittedStarts(unittest.TestCase):
    """The ANN's and the off-grid searches start from committed values where they are given."""

    class Sample:
        """A committed sample holding widths at 5 and 160 ps only, in seconds."""
        def entries(self, corner, cell, pin, related_pin, timing_type, when, table):
            return {(5.0,): 11.5 * PS, (160.0,): 31.25 * PS}

        def state_entries(self, corner, cell, arc, table, state):
            return {}

    def test_ann_starts_from_its_committed_sample_where_it_holds_the_width(self):
        reference, _ = Characterise().characterise(DFF, "ci")
        calls = []

        def fake_search(cm, spec, case_list, slews, phases, load, start=None, label="", keep_failures=False,
                        sources=None):
            calls.append(start)
            values = {case: {p: start[case][p][0] for p in phases[0]} for case in case_list}
            return (yield from finished((values, {case: {} for case in case_list}, [])))

        with mock.patch.object(min_pulse_width, "search_task", fake_search):
            min_pulse_width.characterise(cell_model(DFF), DFF, HEADER, "ci", reference, self.Sample())
        for case, start in calls[0].items():
            with self.subTest(case=case):
                self.assertEqual({p: source for p, (_, source) in start.items()},
                                 {0: "committed", 2: "bsimcmg", 4: "bsimcmg", 5: "committed", 6: "bsimcmg"})
                self.assertAlmostEqual(start[5][0] / PS, 31.25, places=9)

    def test_ann_state_under_the_worst_starts_from_its_own_entry(self):
        reference, _ = Characterise().characterise(DFF, "ci")
        arc = reference["arcs"]["CLK/CLK/min_pulse_width"]
        # "D 0 to 1" lies 3 ps under the table at every slew; "D 1 to 0" is the table.
        arc["states"]["rise_constraint"]["D 0 to 1"] = [[row[0] - 3.0] for row in arc["tables"]["rise_constraint"]]
        calls = []

        def fake_search(cm, spec, case_list, slews, phases, load, start=None, label="", keep_failures=False,
                        sources=None):
            calls.append(start)
            values = {case: {p: start[case][p][0] for p in phases[0]} for case in case_list}
            return (yield from finished((values, {case: {} for case in case_list}, [])))

        with mock.patch.object(min_pulse_width, "search_task", fake_search):
            min_pulse_width.characterise(cell_model(DFF), DFF, HEADER, "ci", reference, self.Sample())
        under = case_of(DFF, "rise_constraint", "D 0 to 1")
        self.assertEqual({source for _, source in calls[0][under].values()}, {"bsimcmg"})
        worst = case_of(DFF, "rise_constraint", "D 1 to 0")
        self.assertEqual(calls[0][worst][0][1], "committed")

    def test_direct_starts_from_finite_committed_values(self):
        reference, _ = Characterise().characterise(DHL, "ci")
        arc = reference["arcs"]["CLK/CLK/min_pulse_width"]
        calls = []

        def fake_search(cm, spec, case_list, slews, phases, load, start=None, label="", keep_failures=False,
                        sources=None):
            calls.append(start)
            return (yield from finished(({case: {p: start[case][p][0] for p in phases[0]} for case in case_list},
                                         {}, [])))

        with mock.patch.object(min_pulse_width, "search_task", fake_search):
            tables, _ = min_pulse_width.direct(cell_model(DHL), DHL, arc, [(50.0, None), (240.0, None)],
                                               {"rise_constraint": [33.0, float("nan")]})
        case = case_of(DHL, "rise_constraint", "D 0 to 1")
        self.assertEqual([calls[0][case][k][1] for k in (0, 1)], ["committed", "interpolated"])
        self.assertAlmostEqual(calls[0][case][0][0] / PS, 33.0, places=9)
        # The other state lies under it at both points, so the table's committed value does not start it.
        other = case_of(DHL, "rise_constraint", "D 1 to 0")
        self.assertEqual([calls[0][other][k][1] for k in (0, 1)], ["interpolated", "interpolated"])

    def test_direct_committed_value_goes_to_the_worse_state_in_either_order(self):
        reference, _ = Characterise().characterise(DHL, "ci")
        arc = reference["arcs"]["CLK/CLK/min_pulse_width"]
        for worse in ("D 0 to 1", "D 1 to 0"):
            with self.subTest(worse=worse):
                for state in arc["states"]["rise_constraint"]:
                    arc["states"]["rise_constraint"][state] = [[40.0 if state == worse else 20.0]] * 5
                calls = []

                def fake_search(cm, spec, case_list, slews, phases, load, start=None, label="", keep_failures=False,
                                sources=None):
                    calls.append(start)
                    return (yield from finished(({case: {p: start[case][p][0] for p in phases[0]}
                                                  for case in case_list}, {}, [])))

                with mock.patch.object(min_pulse_width, "search_task", fake_search):
                    min_pulse_width.direct(cell_model(DHL), DHL, arc, [(50.0, None)], {"rise_constraint": [41.0]})
                sources = {case.state: start[0][1] for case, start in calls[0].items() if case.table == "rise_constraint"}
                self.assertEqual(sources[worse], "committed")
                self.assertEqual(set(sources.values()), {"committed", "interpolated"})


class StateStarts(unittest.TestCase):
    def test_a_state_of_its_own_beats_the_table(self):
        class Sample:
            def entries(self, corner, cell, pin, related_pin, timing_type, when, table):
                return {(5.0,): 30.0 * PS, (20.0,): 40.0 * PS}

            def state_entries(self, corner, cell, arc, table, state):
                return {(5.0,): 21.0 * PS} if state == "D 0 to 1" else {}

        cases = [case for case in min_pulse_width.cases(DFF) if case.table == "rise_constraint"]
        found = min_pulse_width.committed_starts(Sample(), "tt", DFF, cases, (5.0, 20.0), (0, 1))
        by_state = {case.state: {p: round(v / PS, 9) for p, (v, _) in start.items()} for case, start in found.items()}
        self.assertEqual(by_state["D 0 to 1"], {0: 21.0})
        self.assertEqual(by_state["D 1 to 0"], {0: 30.0, 1: 40.0})
