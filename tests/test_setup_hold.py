import math
import unittest

import numpy as np

from zulu_finnet import pool
from zulu_finnet.arcs import search, setup_hold
from zulu_finnet.arcs.search import RESOLUTION, SearchError, bracket_search, doublings, run_searches
from zulu_finnet.bench import FF, PS, CellModel
from zulu_finnet.cells import CELLS, Constraint

DFF = CELLS["DFFHQNx1_ASAP7_75t_R"]
SDF = CELLS["SDFHx2_ASAP7_75t_R"]
THRESHOLDS = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
              "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
              "slew_lower_threshold_pct_rise": 10.0, "slew_lower_threshold_pct_fall": 10.0,
              "slew_upper_threshold_pct_rise": 90.0, "slew_upper_threshold_pct_fall": 90.0,
              "slew_derate_from_library": 1.0}
CM = CellModel("DFFHQNx1_ASAP7_75t_R", "tt", "bsimcmg", None, (), (), (), 0.7, 25.0, THRESHOLDS)
HALF_WIDTH = 4000  # fs


def drive(search_generator, crossing):
    """Runs one search against the synthetic criterion 'passes from `crossing` up', in fs."""
    tried = []
    try:
        offset = next(search_generator)
        while True:
            tried.append(offset)
            offset = search_generator.send(offset >= crossing)
    except StopIteration as stop:
        return stop.value, tried


def finished(value):
    """A task that asks for no runs."""
    yield from ()
    return value


# SEARCH
class BracketSearch(unittest.TestCase):
    def test_crossing_inside_the_first_bracket(self):
        (found, runs), tried = drive(bracket_search(10000, HALF_WIDTH), 11300)
        self.assertGreaterEqual(found, 11300)
        self.assertLess(found - 11300, RESOLUTION)
        # two ends, then 8 ps halved until under 0.25 ps: six bisections
        self.assertEqual(runs, 8)
        self.assertEqual(len(tried), runs)
        self.assertEqual(tried[:2], [6000, 14000])

    def test_crossing_below_the_first_bracket(self):
        (found, runs), tried = drive(bracket_search(10000, HALF_WIDTH), -40000)
        self.assertGreaterEqual(found, -40000)
        self.assertLess(found + 40000, RESOLUTION)
        # 4 -> 8 -> 16 -> 32 -> 64 ps: four doublings, each trying only the new low end
        self.assertEqual(tried[2:6], [2000, -6000, -22000, -54000])
        # then 32 ps (from -54 to -22) halved until under 0.25 ps: eight bisections
        self.assertEqual(runs, 2 + 4 + 8)

    def test_crossing_above_the_first_bracket(self):
        (found, _), tried = drive(bracket_search(0, HALF_WIDTH), 100000)
        self.assertGreaterEqual(found, 100000)
        self.assertLess(found - 100000, RESOLUTION)
        self.assertEqual(tried[2:6], [8000, 16000, 32000, 64000])

    def test_just_inside_the_eighth_doubling(self):
        reach = HALF_WIDTH * 2 ** doublings(HALF_WIDTH)
        self.assertEqual(reach, 1024000)
        (found, runs), _ = drive(bracket_search(0, HALF_WIDTH), -reach + 10)
        self.assertLess(abs(found + reach), RESOLUTION + 10)
        (found, runs), _ = drive(bracket_search(0, HALF_WIDTH), reach - 10)
        self.assertLess(abs(found - reach), RESOLUTION)

    def test_just_past_the_eighth_doubling_fails(self):
        reach = HALF_WIDTH * 2 ** doublings(HALF_WIDTH)
        for crossing in (-reach - 10, reach + 10):
            with self.subTest(crossing=crossing), self.assertRaises(SearchError):
                drive(bracket_search(0, HALF_WIDTH), crossing)

    def test_inverted_criterion_fails(self):
        generator = bracket_search(0, HALF_WIDTH)
        next(generator)
        generator.send(True)
        with self.assertRaises(SearchError):
            generator.send(False)


class RunSearches(unittest.TestCase):
    def test_lockstep_with_a_failed_run(self):
        crossings = {"a": 3000, "b": -7000, "c": 0}
        batches = []

        def evaluate(batch):
            batches.append(len(batch))
            return (yield from finished([RuntimeError("ngspice stopped") if key == "c" else offset >= crossings[key]
                                         for key, offset in batch]))

        found, failed = pool.drive(run_searches({key: bracket_search(0, HALF_WIDTH) for key in crossings},
                                                evaluate))
        self.assertEqual(sorted(found), ["a", "b"])
        self.assertLess(found["a"][0] - 3000, RESOLUTION)
        self.assertLess(found["b"][0] + 7000, RESOLUTION)
        self.assertEqual(failed, {"c": "ngspice stopped"})
        self.assertEqual(batches[0], 3)

    def test_wrong_number_of_outcomes_fails(self):
        with self.assertRaises(ValueError):
            pool.drive(run_searches({"a": bracket_search(0, HALF_WIDTH)}, lambda batch: finished([])))


# CRITERION
class Criterion(unittest.TestCase):
    def test_just_past_ten_percent(self):
        self.assertTrue(setup_hold.passes(55.0 * PS, 50.0 * PS))
        self.assertFalse(setup_hold.passes(55.001 * PS, 50.0 * PS))
        self.assertTrue(setup_hold.passes(40.0 * PS, 50.0 * PS))

    def test_output_that_never_arrives_fails(self):
        self.assertFalse(setup_hold.passes(None, 50.0 * PS))

    def test_missing_reference_is_an_error(self):
        for reference in (None, 0.0, -1.0, math.nan):
            with self.subTest(reference=reference), self.assertRaises(ValueError):
                setup_hold.passes(50.0 * PS, reference)


# LOGIC AND LEVELS
class Logic(unittest.TestCase):
    def test_scan_mux(self):
        for se in (0, 1):
            for si in (0, 1):
                for d in (0, 1):
                    self.assertEqual(setup_hold.evaluate(SDF.next_state, {"SE": se, "SI": si, "D": d}),
                                     bool(si if se else d))

    def test_garbled_function_fails(self):
        for expression in ("D & Q", "D + SE", "D &"):
            with self.subTest(expression=expression), self.assertRaises((ValueError, SyntaxError)):
                setup_hold.evaluate(expression, {"D": 1, "SE": 0})

    def test_levels_of_the_flop(self):
        # QN is inverting: setup of a rising D captures 1, so QN moves from 1 to 0
        cases = {(case[2], case[3]): case for case in setup_hold.cases(DFF)}
        self.assertEqual(setup_hold.levels(DFF, cases["setup_rising", True]), (0, 1, 1, 0))
        self.assertEqual(setup_hold.levels(DFF, cases["setup_rising", False]), (1, 0, 0, 1))
        # hold of a rising D captures the old 0 while the flop holds 1, so QN moves from 0 to 1
        self.assertEqual(setup_hold.levels(DFF, cases["hold_rising", True]), (0, 1, 0, 1))
        self.assertEqual(setup_hold.levels(DFF, cases["hold_rising", False]), (1, 0, 1, 0))

    def test_select_pin_changes_the_output_in_both_states(self):
        for case in setup_hold.cases(SDF):
            with self.subTest(case=case):
                _, _, old, new = setup_hold.levels(SDF, case)
                self.assertNotEqual(old, new)

    def test_a_state_that_hides_the_pin_fails(self):
        # with SE = 1 the flop stores SI, so D cannot move the output
        constraint = Constraint("D", states=({"SE": 1, "SI": 0},))
        with self.assertRaises(ValueError):
            setup_hold.levels(SDF, (constraint, constraint.states[0], "setup_rising", True))


# TESTBENCH TIMING
class Schedule(unittest.TestCase):
    def threshold_gap(self, case, offset, data_slew, clock_slew):
        clock, data, judged, stop = setup_hold.schedule(CM, case, offset, data_slew, clock_slew, 0.72 * FF)
        # straight ramps from 10-90% slews: the 50% point is 0.625 x slew after the ramp starts
        clock_threshold = judged + 0.625 * clock_slew
        data_threshold = data[-1][0] + 0.625 * data_slew
        self.assertEqual(clock[-1], (judged, clock_slew))
        self.assertGreater(stop, max(clock_threshold, data_threshold))
        return data_threshold - clock_threshold

    def test_setup_offset_is_data_before_clock(self):
        case = [c for c in setup_hold.cases(DFF) if c[2] == "setup_rising" and c[3]][0]
        for offset in (25 * PS, -12 * PS):
            self.assertAlmostEqual(self.threshold_gap(case, offset, 40 * PS, 160 * PS), -offset, delta=1e-18)

    def test_hold_offset_is_data_after_clock(self):
        case = [c for c in setup_hold.cases(DFF) if c[2] == "hold_rising" and not c[3]][0]
        for offset in (25 * PS, -300 * PS):
            self.assertAlmostEqual(self.threshold_gap(case, offset, 320 * PS, 5 * PS), offset, delta=1e-18)

    def test_hold_bench_returns_the_pin_after_loading(self):
        case = [c for c in setup_hold.cases(DFF) if c[2] == "hold_rising" and c[3]][0]
        clock, data, judged, _ = setup_hold.schedule(CM, case, -300 * PS, 20 * PS, 20 * PS, 0.72 * FF)
        # the pin moves to the captured level after the first edge, and its judged edge comes later
        self.assertGreater(data[0][0], clock[0][0])
        self.assertGreater(data[1][0], data[0][0] + setup_hold.bench.ramp_time(CM, setup_hold.PREP_SLEW, False))


# GRID
class Grid(unittest.TestCase):
    def test_waves_follow_neighbours(self):
        self.assertEqual(setup_hold.waves([(1, 1), (0, 0), (0, 1), (1, 0)]), [[(0, 0)], [(0, 1), (1, 0)], [(1, 1)]])

    def test_neighbour_estimate_prefers_the_row(self):
        known = {(0, 0): 1.0, (1, 0): 2.0, (0, 1): 3.0}
        self.assertEqual(setup_hold.neighbour_estimate(known, 1, 1, range(3), range(3)), 2.0)
        self.assertEqual(setup_hold.neighbour_estimate({(0, 1): 3.0}, 1, 1, range(3), range(3)), 3.0)
        self.assertIsNone(setup_hold.neighbour_estimate({}, 1, 1, range(3), range(3)))

    def test_ci_index_comes_first_in_the_full_scope(self):
        positions, phases = setup_hold.scoped_phases(7, "full", (0, 3, 6))
        self.assertEqual(positions, tuple(range(7)))
        self.assertEqual(phases[0], [(i, j) for i in (0, 3, 6) for j in (0, 3, 6)])
        self.assertEqual(len(phases[0]) + len(phases[1]), 49)
        positions, phases = setup_hold.scoped_phases(7, "ci", (0, 3, 6))
        self.assertEqual((positions, len(phases)), ((0, 3, 6), 1))
        with self.assertRaises(ValueError):
            setup_hold.scoped_phases(7, "partial", (0, 3, 6))


class WorstOverStates(unittest.TestCase):
    def arcs(self, first, second, failures=()):
        constraint = SDF.constraints[2]
        cases = [case for case in setup_hold.cases(SDF) if case[0] is constraint
                 and case[2] == "setup_rising" and case[3]]
        values = {cases[0]: {(0, 0): first[0] * PS, (0, 1): first[1] * PS},
                  cases[1]: {(0, 0): second[0] * PS, (0, 1): second[1] * PS}}
        runs = {case: {(0, 0): 8, (0, 1): 9} for case in cases}
        failed = [{"case": cases[1], "point": point, "reason": "bracket"} for point in failures]
        for failure in failed:
            del values[cases[1]][failure["point"]]
        return setup_hold.arcs_from(SDF, cases, (5.0, 40.0), (0,), values, runs, failed, bool(failures)), cases

    def test_largest_entry_in_both_orders(self):
        for first, second, worst in (((10, -3), (12, -5), [12]), ((14, -3), (12, -5), [14])):
            with self.subTest(first=first):
                arcs, _ = self.arcs(first, second)
                arc = arcs["CLK/SE/setup_rising"]
                self.assertEqual(arc["tables"]["rise_constraint"], [worst])
                self.assertEqual(sorted(arc["states"]["rise_constraint"]), ["D=0 SI=1", "D=1 SI=0"])

    def test_failed_state_leaves_nan_and_its_reason(self):
        arcs, _ = self.arcs((10, -3), (12, -5), failures=[(0, 0)])
        arc = arcs["CLK/SE/setup_rising"]
        self.assertTrue(np.isnan(arc["tables"]["rise_constraint"][0][0]))
        self.assertEqual(arc["failures"][0]["reason"], "bracket")

    def test_failed_point_stops_a_reference_run(self):
        with self.assertRaises(SearchError):
            constraint = SDF.constraints[2]
            cases = [case for case in setup_hold.cases(SDF) if case[0] is constraint]
            setup_hold.arcs_from(SDF, cases, (5.0,), (0,), {case: {} for case in cases},
                                 {case: {} for case in cases},
                                 [{"case": cases[0], "point": (0, 0), "reason": "bracket"}], False)


class SecondDeck(unittest.TestCase):
    """Entries of which a run took its job's second deck are counted per case and point and recorded."""

    def test_counted_in_the_search_and_the_reference(self):
        from unittest import mock

        case = [c for c in setup_hold.cases(DFF) if c[2] == "setup_rising" and c[3]][0]
        crossing = 30 * PS
        # Runs at offsets above 40 ps take the second deck; so does the reference run at point (0, 1).
        decks = []

        def fake_job(cm, spec, one, offset, data_slew, clock_slew, load):
            decks.append(offset)
            return offset

        def fake_run_all(jobs, keep_failures=False, **_):
            return [pool.Result(key="k", retried=offset > 40 * PS) for offset in jobs]

        def fake_references(cm, spec, case_list, rows, columns, points, load, label, second=None):
            second.setdefault(case, {})[(0, 1)] = 1
            return (yield from finished(({(case, point): 50 * PS for point in points}, [])))

        second = {}
        with mock.patch.object(setup_hold, "job", fake_job), mock.patch.object(pool, "run_all", fake_run_all), \
                mock.patch.object(setup_hold, "references", fake_references), \
                mock.patch.object(setup_hold, "judge",
                                  lambda cm, spec, c, result, offset, *rest: offset >= crossing):
            values, runs, failures = setup_hold.search_cases(
                CM, DFF, [case], (5.0, 40.0), 0.72 * FF, [[(0, 0), (0, 1)]],
                start={case: {(0, 0): (30 * PS, "neighbour"), (0, 1): (50 * PS, "neighbour")}}, second=second)
        self.assertFalse(failures)
        # Both starts take a neighbour's 4 ps half-width. (0, 0) starts at 30 ps: its ends are 26 and 34 ps,
        # and bisection stays under 40 ps.
        self.assertNotIn((0, 0), second[case])
        # (0, 1) starts at 50 ps: its ends 46 and 54 ps pass, and so does 42 ps, its first doubling; every
        # later offset is under 40 ps.
        tried_above = sum(1 for offset in decks if offset > 40 * PS)
        self.assertEqual(tried_above, 3)
        self.assertEqual(second[case][(0, 1)], 1 + tried_above)
        arcs = setup_hold.arcs_from(DFF, [case], (5.0, 40.0), (0, 1), values, runs, failures, False, second)
        recorded = arcs["CLK/D/setup_rising"]["second_deck"]
        self.assertEqual([(e["data_slew"], e["clock_slew"]) for e in recorded], [(5.0, 40.0)])
        self.assertEqual(recorded[0]["runs"], 1 + tried_above)

    def test_none_recorded_is_an_empty_list(self):
        arcs, _ = WorstOverStates().arcs((10, -3), (12, -5))
        self.assertEqual(arcs["CLK/SE/setup_rising"]["second_deck"], [])


if __name__ == "__main__":
    unittest.main()
