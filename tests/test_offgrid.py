import math
from pathlib import Path
import unittest

import numpy as np

from zulu_finnet import offgrid

# Made-up index and tables; every corner differs.
INDEX_1 = [10.0, 30.0, 70.0, 150.0]
INDEX_2 = [1.0, 3.0, 9.0]
TABLE = [[12.0, 15.0, 21.0], [16.0, 20.0, 28.0], [23.0, 28.0, 41.0], [42.0, 60.0, 90.0]]


SLEWS = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
LOADS = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]


def shares(index, value):
    """Which interval of `index` holds `value`, and how far through it."""
    k = int(np.searchsorted(index, value)) - 1
    return k, (value - index[k]) / (index[k + 1] - index[k])


class Points(unittest.TestCase):
    def test_seven_point_grid(self):
        at = offgrid.points(SLEWS, LOADS)
        self.assertEqual(len(at), 10)
        cells = set()
        for x, y in at:
            (i, a), (j, b) = shares(SLEWS, x), shares(LOADS, y)
            for share in (a, b):
                self.assertGreaterEqual(share, 0.2)
                self.assertLessEqual(share, 0.8)
            cells.add((i, j))
        self.assertEqual(len(cells), 10)
        self.assertIn((5, 5), cells)

    def test_last_interval_of_each_axis_for_every_seed(self):
        for seed in range(20):
            at = offgrid.points(SLEWS, LOADS, seed=seed)
            self.assertIn(5, [shares(SLEWS, x)[0] for x, _ in at], f"seed {seed}")
            self.assertIn(5, [shares(LOADS, y)[0] for _, y in at], f"seed {seed}")

    def test_two_seeds_give_disjoint_points(self):
        first, second = offgrid.points(SLEWS, LOADS, seed=3), offgrid.points(SLEWS, LOADS, seed=4)
        self.assertFalse(set(first) & set(second))
        # Not even one coordinate repeats, so no point sits where the other draw's does on either axis.
        self.assertFalse({x for x, _ in first} & {x for x, _ in second})
        self.assertFalse({y for _, y in first} & {y for _, y in second})

    def test_no_point_at_a_cell_centre(self):
        # The draw it replaces put every point at the geometric centre of its cell.
        for x, y in offgrid.points(SLEWS, LOADS):
            k, _ = shares(SLEWS, x)
            m, _ = shares(LOADS, y)
            self.assertNotEqual((x, y), (math.sqrt(SLEWS[k] * SLEWS[k + 1]), math.sqrt(LOADS[m] * LOADS[m + 1])))

    def test_fixed_draw(self):
        self.assertEqual(offgrid.points(INDEX_1, INDEX_2), offgrid.points(INDEX_1, INDEX_2))

    def test_small_grid_gives_one_point_per_cell(self):
        self.assertEqual(len(offgrid.points(INDEX_1, INDEX_2, count=10)), 6)

    def test_share_of_cells(self):
        # 10 of 36 rounded up: 36 cells give 10, 16 give 5 (4.44), 35 give 10 (9.72), 37 give 11 (10.28)
        for cells, count in ((36, 10), (16, 5), (35, 10), (37, 11), (1, 1), (6, 2)):
            with self.subTest(cells=cells):
                self.assertEqual(offgrid.share_of_cells(cells), count)
        self.assertEqual(len(offgrid.points(INDEX_1, INDEX_2)), 2)
        cut = [5.0, 20.0, 80.0, 160.0, 320.0]
        at = offgrid.points(cut, cut)
        self.assertEqual(len(at), 5)
        self.assertIn((3, 3), {(shares(cut, x)[0], shares(cut, y)[0]) for x, y in at})

    def test_pulse_width_takes_every_interval_up_to_the_count(self):
        self.assertEqual(len(offgrid.points([5.0, 20.0, 80.0, 160.0, 320.0], [])), 4)
        self.assertEqual(len(offgrid.points(SLEWS, [])), 6)

    def test_share_limits(self):
        self.assertEqual(offgrid.inside([-10.0, 30.0], 0, 0.5), 10.0)
        self.assertEqual(offgrid.inside([10.0, 30.0], 0, 0.2), 14.0)
        self.assertEqual(offgrid.inside([10.0, 30.0], 0, 0.8), 26.0)
        for share in (0.2 - 1e-9, 0.8 + 1e-9):
            with self.assertRaises(ValueError):
                offgrid.inside([10.0, 30.0], 0, share)

    def test_one_point_axis_fails(self):
        with self.assertRaises(ValueError):
            offgrid.points([5.0], INDEX_2)

    def test_falling_index_fails(self):
        with self.assertRaises(ValueError):
            offgrid.points([5.0, 20.0, 10.0], INDEX_2)


class Judge(unittest.TestCase):
    def test_hand_interpolation(self):
        # x = 50 halfway from 30 to 70, y = 6 halfway from 3 to 9: (20 + 28 + 28 + 41) / 4 = 29.25
        result = offgrid.judge(TABLE, TABLE, INDEX_1, INDEX_2, [(50.0, 6.0)], [29.25])
        self.assertAlmostEqual(result["ann_ps"][0], 29.25, places=12)
        self.assertAlmostEqual(result["worst_ps"], 0.0, places=12)
        self.assertTrue(result["meets"])

    def test_last_interval(self):
        # dx = (130 - 70) / 80 = 3/4, dy = (7 - 3) / 6 = 2/3:
        # 1/4 * 1/3 * 28 + 3/4 * 1/3 * 60 + 3/4 * 2/3 * 90 + 1/4 * 2/3 * 41
        expected = 28 / 12 + 60 / 4 + 90 / 2 + 41 / 6
        result = offgrid.judge(TABLE, TABLE, INDEX_1, INDEX_2, [(130.0, 7.0)], [expected])
        self.assertAlmostEqual(result["ann_ps"][0], expected, places=12)

    def test_just_past_the_bound(self):
        # at 29.25 ps the bound is 2 ps; at 100 ps it is 5 ps
        for shift, meets in ((2.0, True), (2.01, False), (-2.01, False)):
            with self.subTest(shift=shift):
                result = offgrid.judge(TABLE, TABLE, INDEX_1, INDEX_2, [(50.0, 6.0)], [29.25 - shift])
                self.assertEqual(result["meets"], meets)

    def test_worst_point_in_both_orders(self):
        at = [(50.0, 6.0), (20.0, 2.0)]
        at_second = offgrid.judge(TABLE, TABLE, INDEX_1, INDEX_2, at, [29.25 - 1.0, 15.75 - 1.5])
        self.assertEqual(at_second["point"], [20.0, 2.0])
        at_first = offgrid.judge(TABLE, TABLE, INDEX_1, INDEX_2, at, [29.25 - 1.5, 15.75 - 1.0])
        self.assertEqual(at_first["point"], [50.0, 6.0])

    def test_index_error_is_reported_apart(self):
        ann = [[value + 1.0 for value in row] for row in TABLE]
        result = offgrid.judge(ann, TABLE, INDEX_1, INDEX_2, [(50.0, 6.0)], [29.25])
        self.assertAlmostEqual(result["worst_ps"], 1.0, places=12)
        self.assertAlmostEqual(result["index_error_worst_ps"], 0.0, places=12)

    def test_index_error_worst_point_in_both_orders(self):
        # the ANN equals the BSIM-CMG table; the direct runs sit 1.0 and 1.5 ps below the interpolation
        at = [(50.0, 6.0), (20.0, 2.0)]
        second = offgrid.judge(TABLE, TABLE, INDEX_1, INDEX_2, at, [29.25 - 1.0, 15.75 - 1.5])
        self.assertAlmostEqual(second["index_error_worst_ps"], 1.5, places=12)
        first = offgrid.judge(TABLE, TABLE, INDEX_1, INDEX_2, at, [29.25 - 1.5, 15.75 - 1.0])
        self.assertAlmostEqual(first["index_error_worst_ps"], 1.5, places=12)
        self.assertAlmostEqual(first["index_bound_used"], 0.75, places=12)

    def test_missing_direct_value_fails(self):
        result = offgrid.judge(TABLE, TABLE, INDEX_1, INDEX_2, [(50.0, 6.0), (20.0, 2.0)], [29.25, math.nan])
        self.assertFalse(result["meets"])
        self.assertEqual(result["not_measured"], 1)

    def test_wrong_count_fails(self):
        with self.assertRaises(ValueError):
            offgrid.judge(TABLE, TABLE, INDEX_1, INDEX_2, [(50.0, 6.0)], [29.25, 1.0])


if __name__ == "__main__":
    unittest.main()


# A made-up pulse-width table over slew alone; every entry differs.
PULSE_INDEX = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
PULSE_TABLE = [[30.0], [31.0], [33.0], [44.0], [85.0], [170.0], [335.0]]


class PointsAlongSlew(unittest.TestCase):
    def test_one_point_per_interval_off_the_grid(self):
        at = offgrid.points(PULSE_INDEX, [])
        self.assertEqual(len(at), len(PULSE_INDEX) - 1)
        self.assertEqual([y for _, y in at], [None] * len(at))
        intervals = []
        for x, _ in at:
            k, share = shares(PULSE_INDEX, x)
            self.assertGreaterEqual(share, 0.2)
            self.assertLessEqual(share, 0.8)
            intervals.append(k)
        self.assertEqual(intervals, list(range(len(PULSE_INDEX) - 1)))

    def test_last_interval_with_fewer_points_for_every_seed(self):
        for seed in range(20):
            at = offgrid.points_along(PULSE_INDEX, count=2, seed=seed)
            self.assertEqual(len(at), 2)
            self.assertIn(5, [shares(PULSE_INDEX, x)[0] for x, _ in at], f"seed {seed}")

    def test_two_seeds_give_disjoint_points(self):
        first, second = offgrid.points_along(PULSE_INDEX, seed=3), offgrid.points_along(PULSE_INDEX, seed=4)
        self.assertFalse({x for x, _ in first} & {x for x, _ in second})

    def test_short_or_falling_index_fails(self):
        with self.assertRaises(ValueError):
            offgrid.points([5.0], [])
        with self.assertRaises(ValueError):
            offgrid.points([5.0, 20.0, 10.0], [])

    def test_judge_interpolates_along_slew(self):
        # At 60 ps, half way from 40 to 80 ps, the ANN table (BSIM-CMG + 1 ps at 40 and + 3 ps at 80 ps) gives
        # 44 + 1 + 0.5 * (85 + 3 - 44 - 1) = 66.5 ps against a direct 64 ps. The bound there is 5% of 64 ps,
        # 3.2 ps, so +2.5 ps meets it and uses 0.78 of it.
        ann = [row[:] for row in PULSE_TABLE]
        ann[3][0] += 1.0
        ann[4][0] += 3.0
        found = offgrid.judge(ann, PULSE_TABLE, PULSE_INDEX, [], [(60.0, None)], [64.0])
        self.assertAlmostEqual(found["ann_ps"][0], 66.5)
        self.assertAlmostEqual(found["bsimcmg_interpolated_ps"][0], 64.5)
        self.assertAlmostEqual(found["worst_ps"], 2.5)
        self.assertAlmostEqual(found["bound_used"], 2.5 / 3.2)
        self.assertTrue(found["meets"])
        # In the last interval, 3/4 of the way from 160 to 320 ps: BSIM-CMG 170 + 0.75 * 165 = 293.75 ps.
        found = offgrid.judge(PULSE_TABLE, PULSE_TABLE, PULSE_INDEX, [], [(280.0, None)], [279.0])
        self.assertAlmostEqual(found["ann_ps"][0], 293.75)
        self.assertAlmostEqual(found["worst_ps"], 14.75)
        self.assertFalse(found["meets"])


CASES = Path(__file__).parent / "cases" / "offgrid"
CUT = [5.0, 40.0, 320.0]


class FixedPoints(unittest.TestCase):
    def test_read(self):
        found = offgrid.fixed_points(CASES / "points.csv")
        # A point given for both tables of an arc is run once.
        self.assertEqual(found, {("CELLA", "CLK/D/hold_rising"): [(28.0, 113.0)],
                                 ("CELLA", "CLK/CLK/min_pulse_width"): [(113.0, None)]})

    def test_the_product_file_reads(self):
        found = offgrid.fixed_points()
        self.assertIn((28.0, 113.0), found["DFFHQNx1_ASAP7_75t_R", "CLK/D/hold_rising"])
        self.assertIn((113.0, None), found["ICGx3_ASAP7_75t_R", "CLK/CLK/min_pulse_width"])

    def test_bad_files_fail(self):
        for name in ("missing.csv", "repeated.csv", "wrong_header.csv", "short_row.csv", "garbled_slew.csv",
                     "negative_slew.csv", "no_why.csv"):
            with self.subTest(name=name), self.assertRaises(ValueError):
                offgrid.fixed_points(CASES / name)

    def test_index_limits(self):
        for point, fails in (((5.0, 113.0), False), ((320.0, 113.0), False), ((5.0 - 1e-6, 113.0), True),
                             ((320.0 + 1e-6, 113.0), True), ((28.0, 5.0 - 1e-6), True),
                             ((28.0, 320.0 + 1e-6), True), ((28.0, 320.0), False)):
            with self.subTest(point=point):
                if fails:
                    with self.assertRaises(ValueError):
                        offgrid.check_fixed(point, CUT, CUT, "case")
                else:
                    offgrid.check_fixed(point, CUT, CUT, "case")

    def test_axes_must_match_the_table(self):
        with self.assertRaises(ValueError):
            offgrid.check_fixed((113.0, 20.0), CUT, [], "case")
        with self.assertRaises(ValueError):
            offgrid.check_fixed((113.0, None), CUT, CUT, "case")
        offgrid.check_fixed((113.0, None), CUT, [], "case")


class FakeProcedure:
    """Direct values 1 ps under the plane 10 + x / 10 + y / 100 (x the constrained slew, y the clock's);
    the points asked for are kept."""
    asked = []

    @staticmethod
    def direct_task(cm, spec, arc, points):
        FakeProcedure.asked.append(list(points))
        return {"rise_constraint": [10 + x / 10 + y / 100 - 1.0 for x, y in points]}, []
        yield


def plane_arc():
    values = [[10 + x / 10 + y / 100 for y in CUT] for x in CUT]
    return {"procedure": "fake", "index_1": CUT, "index_2": CUT, "tables": {"rise_constraint": values}}


class CellTask(unittest.TestCase):
    def run_task(self, fixed):
        from types import SimpleNamespace
        from unittest import mock

        from zulu_finnet import pool

        FakeProcedure.asked = []
        reference = {"arcs": {"CLK/D/hold_rising": plane_arc()}}
        with mock.patch.dict(offgrid.PROCEDURES, {"fake": FakeProcedure}):
            return pool.drive(offgrid.cell_task(None, SimpleNamespace(name="CELLA"), reference, reference, fixed))

    def test_fixed_point_runs_on_the_cut_index(self):
        result = self.run_task({("CELLA", "CLK/D/hold_rising"): [(28.0, 113.0)]})
        drawn = offgrid.points(CUT, CUT)
        self.assertEqual(FakeProcedure.asked, [drawn + [(28.0, 113.0)]])
        judged = result["CLK/D/hold_rising"]["rise_constraint"]
        self.assertEqual(judged["points"][-1], [28.0, 113.0])
        # The plane interpolates exactly, so every point is 1 ps off, within the 2 ps bound.
        self.assertAlmostEqual(judged["worst_ps"], 1.0, places=9)
        self.assertTrue(judged["meets"])

    def test_other_cells_points_are_not_run(self):
        self.run_task({("CELLB", "CLK/D/hold_rising"): [(28.0, 113.0)]})
        self.assertEqual(FakeProcedure.asked, [offgrid.points(CUT, CUT)])

    def test_unknown_arc_fails(self):
        with self.assertRaises(ValueError):
            self.run_task({("CELLA", "CLK/D/setup_rising"): [(28.0, 113.0)]})

    def test_point_outside_the_index_fails(self):
        with self.assertRaises(ValueError):
            self.run_task({("CELLA", "CLK/D/hold_rising"): [(400.0, 113.0)]})


class CommittedSample(unittest.TestCase):
    def test_read(self):
        found = offgrid.committed_arcs("tt", "CELLA", CASES / "committed.json")
        self.assertEqual(list(found), ["CLK/D/hold_rising"])
        entry = found["CLK/D/hold_rising"]
        self.assertEqual(entry["points"], [[28.0, 113.0], [13.0, 7.0]])
        self.assertEqual(entry["tables"]["fall_constraint"], [30.5, 2.25])
        self.assertEqual(entry["tables"]["rise_constraint"][0], 4.5)
        self.assertTrue(math.isnan(entry["tables"]["rise_constraint"][1]))

    def test_other_corner_or_cell_gives_none(self):
        self.assertEqual(offgrid.committed_arcs("ss", "CELLA", CASES / "committed.json"), {})
        self.assertEqual(offgrid.committed_arcs("tt", "CELLC", CASES / "committed.json"), {})

    def test_missing_file_gives_none(self):
        self.assertEqual(offgrid.committed_arcs("tt", "CELLA", CASES / "missing.json"), {})

    def test_bad_files_fail(self):
        for name in ("committed_short_table.json", "committed_garbled_value.json", "committed_no_points.json",
                     "committed_cut_short.json", "wrong_header.csv", "committed_no_generator.json"):
            with self.subTest(name=name), self.assertRaises(ValueError):
                offgrid.committed_arcs("tt", "CELLA", CASES / name)

    def test_written_file_reads_back(self):
        import tempfile

        entries = {"CELLA/tt/CLK/D/hold_rising": {"points": [[28.0, 113.0]], "tables": {"rise_constraint": [4.25]}}}
        with tempfile.TemporaryDirectory() as folder:
            target = Path(folder) / "offgrid.json"
            offgrid.write_committed(entries, target)
            found = offgrid.committed_arcs("tt", "CELLA", target)
        self.assertEqual(found, {"CLK/D/hold_rising": {"points": [[28.0, 113.0]],
                                                       "tables": {"rise_constraint": [4.25]}}})

    def test_sample_entries_keep_searched_arcs_with_failures_as_null(self):
        result = {"CLK/D/hold_rising": {"rise_constraint": {"points": [[28.0, 113.0]], "bsimcmg_ps": [math.nan]},
                                        "failures": [{"reason": "bracket"}]},
                  "CLK/QN/rising_edge": {"cell_rise": {"points": [[28.0, 1.0]], "bsimcmg_ps": [20.0]}}}
        entries = offgrid.sample_entries({("tt", "CELLA"): result}, lambda name, cell: "hold" in name)
        self.assertEqual(entries, {"CELLA/tt/CLK/D/hold_rising": {"points": [[28.0, 113.0]],
                                                                  "tables": {"rise_constraint": [None]}}})


class SearchedFake(FakeProcedure):
    SEARCH = True
    given = []

    @staticmethod
    def direct_task(cm, spec, arc, points, committed=None):
        SearchedFake.given.append(committed)
        return {"rise_constraint": [10 + x / 10 + y / 100 - 1.0 for x, y in points]}, []
        yield


class CommittedStarts(unittest.TestCase):
    def run_task(self, committed, procedure):
        from types import SimpleNamespace
        from unittest import mock

        from zulu_finnet import pool

        SearchedFake.given = []
        reference = {"arcs": {"CLK/D/hold_rising": dict(plane_arc(), procedure="fake")}}
        with mock.patch.dict(offgrid.PROCEDURES, {"fake": procedure}):
            pool.drive(offgrid.cell_task(None, SimpleNamespace(name="CELLA"), reference, reference, {}, committed))

    def test_matching_points_pass_the_committed_values(self):
        at = [list(point) for point in offgrid.points(CUT, CUT)]
        tables = {"rise_constraint": [float(k) for k in range(len(at))]}
        self.run_task({"CLK/D/hold_rising": {"points": at, "tables": tables}}, SearchedFake)
        self.assertEqual(SearchedFake.given, [tables])

    def test_other_points_pass_none(self):
        at = [list(point) for point in offgrid.points(CUT, CUT)][:-1]
        self.run_task({"CLK/D/hold_rising": {"points": at, "tables": {"rise_constraint": [0.0] * len(at)}}},
                      SearchedFake)
        self.assertEqual(SearchedFake.given, [None])

    def test_unsearched_procedure_is_not_given_values(self):
        at = [list(point) for point in offgrid.points(CUT, CUT)]
        # FakeProcedure's direct_task takes no committed values; a call with them would fail.
        self.run_task({"CLK/D/hold_rising": {"points": at, "tables": {"rise_constraint": [0.0] * len(at)}}},
                      FakeProcedure)


class StateEntries(unittest.TestCase):
    def test_read_by_slew(self):
        from zulu_finnet.arcs.grid import Committed

        committed = Committed(CASES / "states")
        found = committed.state_entries("tt", "CELLA", "CLK/CLK/min_pulse_width", "rise_constraint", "D 0 to 1")
        self.assertEqual(sorted(found), [(5.0,), (20.0,)])
        self.assertAlmostEqual(found[20.0,] / 1e-12, 31.0, places=9)
        # a failed entry (null) gives no start
        other = committed.state_entries("tt", "CELLA", "CLK/CLK/min_pulse_width", "rise_constraint", "D 1 to 0")
        self.assertEqual(list(other), [(5.0,)])

    def test_none_for_the_ann_another_arc_or_no_file(self):
        from zulu_finnet.arcs.grid import Committed

        args = ("tt", "CELLA", "CLK/CLK/min_pulse_width", "rise_constraint", "D 0 to 1")
        self.assertEqual(Committed(CASES / "states", "ann").state_entries(*args), {})
        self.assertEqual(Committed(CASES / "states").state_entries("ss", *args[1:]), {})
        self.assertEqual(Committed(CASES / "missing").state_entries(*args), {})

    def test_short_grid_fails(self):
        from zulu_finnet.arcs.grid import Committed

        with self.assertRaises(ValueError):
            Committed(CASES / "states_garbled").state_entries("tt", "CELLA", "CLK/CLK/min_pulse_width",
                                                              "rise_constraint", "D 0 to 1")

    def test_sample_entries_keep_the_states_of_tables_of_several(self):
        result = {"CLK/CLK/min_pulse_width": {"rise_constraint": {"points": [[12.5, None]], "bsimcmg_ps": [30.0]},
                                              "fall_constraint": {"points": [[12.5, None]], "bsimcmg_ps": [25.0]}}}
        grid = {"arcs": {"CLK/CLK/min_pulse_width": {
            "index_1": [5.0, 20.0], "index_2": [],
            "states": {"rise_constraint": {"D 0 to 1": [[20.5], [31.0]], "D 1 to 0": [[18.25], [math.nan]]},
                       "fall_constraint": {"D 0 to 1": [[15.0], [26.0]]}}}}}
        entries = offgrid.sample_entries({("tt", "CELLA"): result}, lambda name, cell: True, {("tt", "CELLA"): grid})
        states = entries["CELLA/tt/CLK/CLK/min_pulse_width"]["states"]
        self.assertEqual(states["values"], {"rise_constraint": {"D 0 to 1": [[20.5], [31.0]],
                                                                "D 1 to 0": [[18.25], [None]]}})
        self.assertEqual((states["index_1"], states["index_2"]), ([5.0, 20.0], []))
