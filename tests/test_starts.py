import contextlib
import io
import unittest
from pathlib import Path

from zulu_finnet import pool
from zulu_finnet.arcs import grid, min_pulse_width, setup_hold
from zulu_finnet.arcs.search import (FS, HALF_WIDTHS, RESOLUTION, SearchError, bracket_search, confirm_search,
                                     doublings, search_from)
from zulu_finnet.bench import PS
from zulu_finnet.cells import CELLS

from tests.test_setup_hold import drive

CASES = Path(__file__).resolve().parent / "cases" / "starts"
CELL = "SDFHx2_ASAP7_75t_R"
SPEC = CELLS[CELL]
SLEWS = (5.0, 40.0, 320.0)
FULL_SLEWS = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)
CI_POINTS = [(i, j) for i in (0, 3, 6) for j in (0, 3, 6)]
GRID = [(i, j) for i in range(3) for j in range(3)]

# Crossings in fs of two setup tables on SLEWS, off the 125 fs steps of the searches
RISE = [[10_791, 4_013, -11_737], [18_042, 10_611, -5_389], [42_777, 32_519, 10_733]]
FALL = [[2_771, -8_263, -47_019], [10_357, -517, -40_493], [42_611, 31_109, -14_381]]


def setup_case(rising):
    return next(case for case in setup_hold.cases(SPEC)
                if case[0].pin == "D" and case[2] == "setup_rising" and case[3] == rising)


def search_grid(tables, start=None, phases=(GRID,)):
    """grid.search_phases on a 3 x 3 grid of SLEWS, as setup_hold.search_task calls it, with an evaluate task
    that passes every offset from the table's crossing up. Returns values and runs in fs, failures and the
    start sources."""
    def evaluate(batch):
        yield from pool.runs([])
        return [offset >= tables[case][point[0]][point[1]] for (case, point), offset in batch]

    sources = {}
    task = grid.search_phases(
        list(tables), [list(phase) for phase in phases], evaluate, lambda case, point: True,
        (lambda i: SLEWS[i], lambda j: SLEWS[j]),
        lambda known, point: setup_hold.neighbour_estimate(known, point[0], point[1], SLEWS, SLEWS),
        lambda point: setup_hold.first_estimate(SLEWS[point[0]] * PS, SLEWS[point[1]] * PS), setup_hold.waves,
        start, "starts", sources)
    with contextlib.redirect_stdout(io.StringIO()):
        values, runs, failures = pool.drive(task)
    found = {case: {point: round(value / FS) for point, value in by_point.items()} for case, by_point in values.items()}
    return found, runs, failures, sources


# LIMITS
class Limits(unittest.TestCase):
    def test_doublings_of_each_half_width(self):
        self.assertEqual(doublings(4000), 8)
        self.assertEqual(doublings(2000), 9)
        self.assertEqual(doublings(500), 11)
        with self.assertRaises(ValueError):
            doublings(0)

    def test_crossing_just_inside_the_reach(self):
        estimate = 7000
        for half_width in sorted(set(HALF_WIDTHS.values())):
            reach = half_width * 2 ** doublings(half_width)
            # The last end tried lies exactly at the reach, and an end equal to the crossing passes.
            for crossing in (estimate + reach, estimate - reach + 1):
                with self.subTest(half_width=half_width, crossing=crossing):
                    (found, _), tried = drive(bracket_search(estimate, half_width), crossing)
                    self.assertGreaterEqual(found, crossing)
                    self.assertLess(found - crossing, RESOLUTION)
                    self.assertEqual(max(abs(offset - estimate) for offset in tried), reach)

    def test_crossing_just_past_the_reach_fails(self):
        estimate = 7000
        for half_width in sorted(set(HALF_WIDTHS.values())):
            reach = half_width * 2 ** doublings(half_width)
            for crossing in (estimate + reach + 1, estimate - reach):
                with self.subTest(half_width=half_width, crossing=crossing), self.assertRaises(SearchError):
                    drive(bracket_search(estimate, half_width), crossing)

    def test_bracket_of_exactly_one_step_is_halved_again(self):
        # From -0.5..+0.5 ps the bracket halves to 0..0.25 ps, exactly RESOLUTION wide, and is cut once more.
        (found, runs), tried = drive(bracket_search(0, 500), 1)
        self.assertEqual(tried, [-500, 500, 0, 250, 125])
        self.assertEqual((found, runs), (125, 5))

    def test_float_estimate_fails(self):
        with self.assertRaises(TypeError):
            next(bracket_search(7000.0, 500))


# REPEAT
class Repeat(unittest.TestCase):
    def test_search_from_its_own_entry_returns_it(self):
        for crossing in (12_345, 12_470, -71_400):
            with self.subTest(crossing=crossing):
                (found, _), _ = drive(bracket_search(20_000, HALF_WIDTHS["neighbour"]), crossing)
                again, tried = drive(search_from(found * FS, "bsimcmg"), crossing)
                self.assertEqual(again, (found, 5))
                self.assertEqual(tried[:2], [found - 500, found + 500])


class Confirm(unittest.TestCase):
    def test_committed_entry_is_checked_in_two_runs(self):
        for crossing in (12_345, 12_470, -71_400):
            with self.subTest(crossing=crossing):
                (found, _), _ = drive(bracket_search(20_000, HALF_WIDTHS["neighbour"]), crossing)
                again, tried = drive(search_from(found * FS, "committed"), crossing)
                self.assertEqual(again, (found, 2))
                self.assertEqual(tried, [found - (RESOLUTION - 1), found])

    def test_limits_of_the_check(self):
        # The entry must pass and the offset RESOLUTION - 1 under it must fail: crossings at each end.
        entry = 10_000
        for crossing, kept in ((entry, True), (entry - RESOLUTION + 2, True), (entry - RESOLUTION + 1, False),
                               (entry + 1, False)):
            with self.subTest(crossing=crossing):
                (found, runs), tried = drive(confirm_search(entry, 500), crossing)
                self.assertEqual(tried[:2], [entry - RESOLUTION + 1, entry])
                self.assertEqual(runs == 2, kept)
                self.assertEqual(runs, len(tried))
                self.assertGreaterEqual(found, crossing)
                self.assertLess(found - crossing, RESOLUTION)

    def test_stale_entry_is_searched_from_again_in_both_senses(self):
        for crossing in (10_000 + 300_000, 10_000 - 300_000):
            with self.subTest(crossing=crossing):
                (found, runs), tried = drive(confirm_search(10_000, 500), crossing)
                self.assertGreaterEqual(found, crossing)
                self.assertLess(found - crossing, RESOLUTION)
                self.assertGreater(runs, 2)
                self.assertEqual(runs, len(tried))

    def test_a_small_shift_reuses_the_two_runs(self):
        # 400 fs under the entry: the step from the passing offset under it fails, and two halvings end it.
        (found, runs), tried = drive(confirm_search(10_000, 500), 9_600)
        self.assertEqual(tried, [9_751, 10_000, 9_251, 9_501, 9_626])
        self.assertEqual((found, runs), (9_626, 5))
        # 400 fs over it: the entry fails, and the step from it passes.
        (found, runs), tried = drive(confirm_search(10_000, 500), 10_400)
        self.assertEqual(tried[:3], [9_751, 10_000, 10_500])
        self.assertGreaterEqual(found, 10_400)
        self.assertLess(found - 10_400, RESOLUTION)

    def test_crossing_past_the_reach_fails(self):
        for crossing in (10_000 + 4 * 1_000_000, 10_000 - 4 * 1_000_000):
            with self.subTest(crossing=crossing), self.assertRaises(SearchError):
                drive(confirm_search(10_000, 500), crossing)

    def test_entry_failing_above_a_passing_offset_fails(self):
        search = confirm_search(10_000, 500)
        next(search)
        search.send(True)  # the offset under the entry passes
        with self.assertRaises(SearchError):
            search.send(False)  # and the entry fails

    def test_float_entry_fails(self):
        with self.assertRaises(TypeError):
            next(confirm_search(7000.0, 500))

    def test_other_sources_start_a_bracket(self):
        _, tried = drive(search_from(10_000 * FS, "bsimcmg"), 10_100)
        self.assertEqual(tried[:2], [9_500, 10_500])


# CHOICE OF SOURCE
class Choose(unittest.TestCase):
    KNOWN = {(i, j): (10 + i + 2 * j) * PS for i, j in CI_POINTS}
    COORDINATES = (lambda i: FULL_SLEWS[i], lambda j: FULL_SLEWS[j])

    def choose(self, start, neighbour, in_first_phase=True, point=(1, 1)):
        return grid.choose("case", point, start, self.KNOWN, CI_POINTS, in_first_phase, self.COORDINATES,
                           lambda known, at: neighbour, lambda at: 980 * PS)

    def test_given_start_beats_a_neighbour_either_way(self):
        for given, neighbour in ((10 * PS, 30 * PS), (30 * PS, 10 * PS)):
            with self.subTest(given=given, neighbour=neighbour):
                start = {"case": {(1, 1): (given, "committed")}}
                self.assertEqual(self.choose(start, neighbour), (given, "committed"))

    def test_interpolated_beats_a_neighbour_in_a_later_phase(self):
        # (10 ps, 10 ps): dx = dy = 5 / 35 = 1/7 from 10, 13, 16 and 19 ps at (5, 5), (40, 5), (5, 40), (40, 40)
        expected = (36 * 10 + 6 * 13 + 6 * 16 + 1 * 19) / 49
        for neighbour in ((expected - 20) * PS, (expected + 20) * PS):
            with self.subTest(neighbour=neighbour):
                estimate, source = self.choose(None, neighbour, in_first_phase=False)
                self.assertEqual(source, "interpolated")
                self.assertAlmostEqual(estimate / PS, expected, places=9)

    def test_first_phase_takes_a_neighbour_over_interpolation(self):
        self.assertEqual(self.choose(None, 30 * PS), (30 * PS, "neighbour"))

    def test_nothing_known_takes_the_first_estimate(self):
        self.assertEqual(self.choose(None, None), (980 * PS, "first"))
        self.assertEqual(self.choose({"case": {}}, None), (980 * PS, "first"))


class Neighbour(unittest.TestCase):
    def test_grid_takes_the_row_over_the_column_either_way(self):
        for row, column in ((4.0, 18.0), (18.0, 4.0)):
            with self.subTest(row=row, column=column):
                known = {(1, 0): row, (0, 1): column}
                self.assertEqual(setup_hold.neighbour_estimate(known, 1, 1, SLEWS, SLEWS), row)

    def test_grid_takes_the_nearer_point(self):
        for near, far in ((4.0, 18.0), (18.0, 4.0)):
            with self.subTest(near=near, far=far):
                known = {(2, 0): far, (1, 2): near}
                self.assertEqual(setup_hold.neighbour_estimate(known, 2, 2, SLEWS, SLEWS), near)

    def test_grid_with_nothing_found(self):
        self.assertIsNone(setup_hold.neighbour_estimate({}, 0, 0, SLEWS, SLEWS))

    def test_pulse_takes_the_nearest_and_the_lower_on_a_tie(self):
        for lower, upper in ((36.5, 103.0), (103.0, 36.5)):
            with self.subTest(lower=lower, upper=upper):
                self.assertEqual(min_pulse_width.neighbour_estimate({0: lower, 2: upper}, 1), lower)
                self.assertEqual(min_pulse_width.neighbour_estimate({0: lower, 3: upper}, 2), upper)
        self.assertIsNone(min_pulse_width.neighbour_estimate({}, 1))


# STALE AND MISSING SAMPLES
class StaleSample(unittest.TestCase):
    TABLES = {setup_case(True): RISE, setup_case(False): FALL}

    @classmethod
    def setUpClass(cls):
        cls.reference, _, failures, cls.reference_sources = search_grid(cls.TABLES)
        if failures:
            raise AssertionError(f"the neighbour-start search failed: {failures}")

    def assertSameEntries(self, found):
        for case, table in self.TABLES.items():
            for i, j in GRID:
                with self.subTest(table=setup_hold.case_table(case), point=(i, j)):
                    self.assertLess(abs(found[case][i, j] - self.reference[case][i, j]), RESOLUTION)
                    self.assertGreaterEqual(found[case][i, j], table[i][j])
                    self.assertLess(found[case][i, j] - table[i][j], RESOLUTION)

    def test_neighbour_search_takes_the_first_estimate_at_one_point(self):
        for case in self.TABLES:
            sources = self.reference_sources[case]
            self.assertEqual(sorted(point for point, source in sources.items() if source == "first"), [(0, 0)])
            self.assertEqual({source for point, source in sources.items() if point != (0, 0)}, {"neighbour"})

    def test_no_sample(self):
        found, _, failures, sources = search_grid(self.TABLES, start=None)
        self.assertEqual(failures, [])
        self.assertSameEntries(found)
        self.assertEqual(grid.source_counts(sources), {"neighbour": 16, "first": 2})

    def test_sample_on_another_index(self):
        committed = grid.Committed(CASES / "other_index")
        start = setup_hold.committed_starts(committed, "tt", SPEC, list(self.TABLES), SLEWS, GRID)
        self.assertEqual(start, {case: {} for case in self.TABLES})
        found, _, failures, sources = search_grid(self.TABLES, start=start)
        self.assertEqual(failures, [])
        self.assertSameEntries(found)
        self.assertEqual(grid.source_counts(sources), {"neighbour": 16, "first": 2})

    def test_entries_300_ps_off(self):
        # the rise table's sample is late by 300 ps and the fall table's early by 300 ps
        start = {case: {(i, j): ((table[i][j] * FS) + sign * 300 * PS, "committed") for i, j in GRID}
                 for (case, table), sign in zip(self.TABLES.items(), (1, -1))}
        found, _, failures, sources = search_grid(self.TABLES, start=start)
        self.assertEqual(failures, [])
        self.assertSameEntries(found)
        self.assertEqual(grid.source_counts(sources), {"committed": 18})


# DR27
class NegativeEntries(unittest.TestCase):
    # a setup fall table with -47 ps at (5, 320) and -71.4 ps at (320, 320)
    TABLE = [[2_750, -8_250, -47_000], [10_375, -500, -40_500], [42_625, 31_125, -71_400]]

    def test_found_from_neighbours_in_waves(self):
        case = setup_case(False)
        found, _, failures, sources = search_grid({case: self.TABLE})
        self.assertEqual(failures, [])
        for i, j in GRID:
            with self.subTest(point=(i, j)):
                self.assertGreaterEqual(found[case][i, j], self.TABLE[i][j])
                self.assertLess(found[case][i, j] - self.TABLE[i][j], RESOLUTION)
        self.assertEqual(sources[case][0, 0], "first")
        self.assertEqual([point for point, source in sources[case].items() if source == "first"], [(0, 0)])

    def test_first_estimate_does_not_reach_them(self):
        self.assertAlmostEqual(setup_hold.first_estimate(320 * PS, 320 * PS) / PS, 980)
        for i, j in ((2, 2), (0, 2)):
            estimate = setup_hold.first_estimate(SLEWS[i] * PS, SLEWS[j] * PS)
            with self.subTest(point=(i, j)), self.assertRaises(SearchError):
                drive(search_from(estimate, "first"), self.TABLE[i][j])

    def test_point_started_alone_fails(self):
        case = setup_case(False)
        found, _, failures, sources = search_grid({case: self.TABLE}, phases=([(2, 2)],))
        self.assertEqual(found[case], {})
        self.assertEqual(sources[case], {(2, 2): "first"})
        self.assertEqual([(failure["case"], failure["point"]) for failure in failures], [(case, (2, 2))])
        self.assertIn("doublings", failures[0]["reason"])


# INTERPOLATION
class Interpolated(unittest.TestCase):
    COORDINATES = (lambda i: FULL_SLEWS[i], lambda j: FULL_SLEWS[j])
    # ps on the CI index, rows 5, 40, 320 ps and columns 5, 40, 320 ps
    ENTRIES = {(0, 0): 10, (0, 3): 4, (0, 6): -12,
               (3, 0): 18, (3, 3): 11, (3, 6): -5,
               (6, 0): 43, (6, 3): 33, (6, 6): 7}
    WIDTHS = {0: 36.5, 3: 41.75, 6: 103}

    def known(self, entries):
        return {point: value * PS for point, value in entries.items()}

    def test_off_the_grid_on_both_axes(self):
        # (20 ps, 80 ps): dx = 15 / 35 = 3/7 between 5 and 40 ps, dy = 40 / 280 = 1/7 between 40 and 320 ps,
        # weights (4/7)(6/7), (3/7)(6/7), (4/7)(1/7), (3/7)(1/7) of (5, 40), (40, 40), (5, 320), (40, 320)
        expected = (24 * 4 + 18 * 11 + 4 * -12 + 3 * -5) / 49
        value = grid.interpolated(self.known(self.ENTRIES), CI_POINTS, self.COORDINATES, (2, 4))
        self.assertAlmostEqual(value / PS, expected, places=9)

    def test_last_interval_of_both_axes(self):
        # (160 ps, 160 ps): dx = dy = 120 / 280 = 3/7 between 40 and 320 ps, weights (4/7)(4/7), (3/7)(4/7),
        # (4/7)(3/7), (3/7)(3/7) of (40, 40), (320, 40), (40, 320), (320, 320)
        expected = (16 * 11 + 12 * 33 + 12 * -5 + 9 * 7) / 49
        value = grid.interpolated(self.known(self.ENTRIES), CI_POINTS, self.COORDINATES, (5, 5))
        self.assertAlmostEqual(value / PS, expected, places=9)

    def test_one_axis(self):
        coordinates = (lambda position: FULL_SLEWS[position],)
        known = self.known(self.WIDTHS)
        # 20 ps: 3/7 of the way from 5 to 40 ps; 160 ps: 3/7 of the way from 40 to 320 ps
        self.assertAlmostEqual(grid.interpolated(known, [0, 3, 6], coordinates, 2) / PS,
                               (4 * 36.5 + 3 * 41.75) / 7, places=9)
        self.assertAlmostEqual(grid.interpolated(known, [0, 3, 6], coordinates, 5) / PS,
                               (4 * 41.75 + 3 * 103) / 7, places=9)

    def test_missing_entry_gives_none(self):
        entries = dict(self.ENTRIES)
        del entries[3, 3]
        self.assertIsNone(grid.interpolated(self.known(entries), CI_POINTS, self.COORDINATES, (2, 4)))
        widths = dict(self.WIDTHS)
        del widths[6]
        self.assertIsNone(grid.interpolated(self.known(widths), [0, 3, 6], (lambda p: FULL_SLEWS[p],), 2))


# COMMITTED SAMPLE
class Committed(unittest.TestCase):
    def test_entries_by_slew_value(self):
        entries = grid.Committed(CASES / "sample").entries("tt", CELL, "D", "CLK", "setup_rising", "!SE",
                                                           "fall_constraint")
        self.assertEqual(len(entries), 9)
        self.assertAlmostEqual(entries[grid.slew_key(5, 320)] / PS, -47)
        self.assertAlmostEqual(entries[grid.slew_key(40, 5)] / PS, 10.375)
        self.assertAlmostEqual(entries[grid.slew_key(320, 320)] / PS, -14.375)

    def test_pulse_width_entries_by_slew_value(self):
        entries = grid.Committed(CASES / "sample").entries("tt", CELL, "CLK", "CLK", "min_pulse_width", None,
                                                           "rise_constraint")
        self.assertEqual(sorted(entries), [(5.0,), (40.0,), (320.0,)])
        self.assertAlmostEqual(entries[grid.slew_key(320)] / PS, 103)

    def test_arc_or_table_not_held(self):
        committed = grid.Committed(CASES / "sample")
        for pin, timing_type, when, table in (("D", "setup_rising", None, "rise_constraint"),
                                              ("D", "hold_rising", "!SE", "rise_constraint"),
                                              ("SI", "setup_rising", "SE", "rise_constraint"),
                                              ("CLK", "min_pulse_width", None, "fall_constraint")):
            with self.subTest(pin=pin, timing_type=timing_type, when=when, table=table):
                self.assertEqual(committed.entries("tt", CELL, pin, "CLK", timing_type, when, table), {})

    def test_missing_file(self):
        committed = grid.Committed(CASES / "sample")
        self.assertEqual(committed.entries("ss", CELL, "D", "CLK", "setup_rising", "!SE", "rise_constraint"), {})
        self.assertEqual(grid.Committed(CASES / "sample", "ann").entries("tt", CELL, "D", "CLK", "setup_rising",
                                                                         "!SE", "rise_constraint"), {})
        self.assertEqual(grid.Committed(CASES / "nowhere").entries("tt", CELL, "D", "CLK", "setup_rising", "!SE",
                                                                   "rise_constraint"), {})

    def test_garbled_sample_fails(self):
        for name in ("unbalanced", "short_row"):
            with self.subTest(sample=name), self.assertRaises(ValueError):
                grid.Committed(CASES / name).entries("tt", CELL, "D", "CLK", "setup_rising", "!SE", "rise_constraint")

    def test_setup_starts_only_where_the_sample_holds_the_slews(self):
        committed = grid.Committed(CASES / "sample")
        case_list = [case for case in setup_hold.cases(SPEC)
                     if case[2] == "setup_rising" and case[0].pin in ("D", "SE")]
        points = [(i, j) for i in range(7) for j in range(7)]
        start = setup_hold.committed_starts(committed, "tt", SPEC, case_list, FULL_SLEWS, points)
        for case in case_list:
            with self.subTest(pin=case[0].pin, table=setup_hold.case_table(case)):
                if case[0].pin == "SE":
                    self.assertEqual(start[case], {})
                    continue
                self.assertEqual(sorted(start[case]), CI_POINTS)
                self.assertEqual({source for _, source in start[case].values()}, {"committed"})
        fall = start[setup_case(False)]
        self.assertAlmostEqual(fall[0, 6][0] / PS, -47)
        self.assertAlmostEqual(fall[3, 0][0] / PS, 10.375)

    def test_pulse_starts_only_where_the_sample_holds_the_slews(self):
        committed = grid.Committed(CASES / "sample")
        case_list = min_pulse_width.cases(SPEC)
        start = min_pulse_width.committed_starts(committed, "tt", SPEC, case_list, FULL_SLEWS, range(7))
        for case in case_list:
            with self.subTest(table=case.table, state=case.state):
                if not case.high:
                    self.assertEqual(start[case], {})
                    continue
                self.assertEqual(sorted(start[case]), [0, 3, 6])
                self.assertEqual([round(value / PS, 6) for value, _ in start[case].values()], [36.5, 41.75, 103])
                self.assertEqual({source for _, source in start[case].values()}, {"committed"})


# COUNTS
class SourceCounts(unittest.TestCase):
    def test_counts_in_the_order_of_the_start_table(self):
        sources = {"a": {(0, 0): "first", (0, 1): "neighbour", (1, 0): "neighbour"},
                   "b": {(0, 0): "committed", (2, 2): "interpolated", (1, 1): "bsimcmg"}}
        counts = grid.source_counts(sources)
        self.assertEqual(list(counts.items()), [("bsimcmg", 1), ("committed", 1), ("interpolated", 1),
                                                ("neighbour", 2), ("first", 1)])

    def test_sources_not_taken_are_left_out(self):
        self.assertEqual(list(grid.source_counts({"a": {(0, 0): "first", (0, 1): "neighbour"}}).items()),
                         [("neighbour", 1), ("first", 1)])
        self.assertEqual(grid.source_counts({}), {})


if __name__ == "__main__":
    unittest.main()
