import copy
import json
import math
import unittest
from pathlib import Path

import numpy as np

from zulu_finnet import compare

CASES = Path(__file__).resolve().parent / "cases" / "compare"
CELL = "DFFHQNx1_ASAP7_75t_R"
ARC = "CLK/QN/rising_edge"
SLEWS = [5.0, 40.0]
LOADS = [0.72, 2.88]


def case_loader(overrides=None):
    """Characterisations read from the case files, with tables of either model replaced."""
    data = {model: json.loads((CASES / f"{model}.json").read_text()) for model in ("ann", "bsimcmg")}
    for (model, table), values in (overrides or {}).items():
        data[model]["arcs"][ARC]["tables"][table] = values

    def load(model, corner, cell):
        if (corner, cell) != ("tt", CELL):
            raise FileNotFoundError(f"no characterisation of {cell} at {corner}")
        return copy.deepcopy(data[model])

    return load


def entry(table):
    return f"{CELL}/tt/{ARC}/{table}"


class Bound(unittest.TestCase):
    def single(self, ann, reference):
        return compare.table_error([[ann]], [[reference]], [5.0], [0.72])

    def test_floor_at_small_value(self):
        self.assertTrue(self.single(12.0, 10.0)["meets"])
        self.assertFalse(self.single(12.01, 10.0)["meets"])
        self.assertTrue(self.single(8.0, 10.0)["meets"])
        self.assertFalse(self.single(7.99, 10.0)["meets"])

    def test_share_at_large_value(self):
        self.assertTrue(self.single(105.0, 100.0)["meets"])
        self.assertFalse(self.single(105.01, 100.0)["meets"])
        self.assertTrue(self.single(95.0, 100.0)["meets"])
        self.assertFalse(self.single(94.99, 100.0)["meets"])

    def test_share_of_negative_value(self):
        self.assertTrue(self.single(-105.0, -100.0)["meets"])
        self.assertFalse(self.single(-105.01, -100.0)["meets"])

    def test_allowed(self):
        np.testing.assert_allclose(compare.allowed([10.0, 40.0, 60.0, -80.0]), [2.0, 2.0, 3.0, 4.0])


class TableError(unittest.TestCase):
    REFERENCE = [[10.0, 200.0], [30.0, 100.0]]

    def test_worst_is_share_of_bound_not_largest_error(self):
        # 3 ps of a 2 ps bound outweighs 8 ps of a 10 ps bound
        ann = [[13.0, 208.0], [30.0, 100.0]]
        error = compare.table_error(ann, self.REFERENCE, SLEWS, LOADS)
        self.assertEqual((error["index_1"], error["index_2"]), (5.0, 0.72))
        self.assertAlmostEqual(error["worst_ps"], 3.0, places=12)
        self.assertAlmostEqual(error["worst_pct"], 30.0, places=12)
        self.assertAlmostEqual(error["bound_used"], 1.5, places=12)
        self.assertAlmostEqual(error["largest_abs_ps"], 8.0, places=12)
        self.assertFalse(error["meets"])

    def test_worst_entry_in_both_orders(self):
        first = compare.table_error([[10.0, 200.0], [32.5, 99.0]], self.REFERENCE, SLEWS, LOADS)
        self.assertEqual((first["index_1"], first["index_2"]), (40.0, 0.72))
        self.assertAlmostEqual(first["worst_ps"], 2.5, places=12)

        second = compare.table_error([[10.0, 200.0], [31.0, 96.0]], self.REFERENCE, SLEWS, LOADS)
        self.assertEqual((second["index_1"], second["index_2"]), (40.0, 2.88))
        self.assertAlmostEqual(second["worst_ps"], -4.0, places=12)
        self.assertAlmostEqual(second["worst_pct"], -4.0, places=12)
        self.assertTrue(second["meets"])

    def test_worst_row_and_column_are_not_swapped(self):
        reference = [[10.0, 10.0, 10.0], [10.0, 10.0, 10.0]]
        ann = [[10.0, 10.0, 10.0], [10.0, 10.0, 13.0]]
        error = compare.table_error(ann, reference, [5.0, 40.0], [0.72, 1.44, 2.88])
        self.assertEqual((error["index_1"], error["index_2"]), (40.0, 2.88))

    def test_mismatched_shapes_fail(self):
        with self.assertRaises(ValueError):
            compare.table_error([[10.0, 200.0]], self.REFERENCE, SLEWS, LOADS)
        with self.assertRaises(ValueError):
            compare.table_error(self.REFERENCE, self.REFERENCE, SLEWS, LOADS + [5.76])
        with self.assertRaises(ValueError):
            compare.table_error(self.REFERENCE, self.REFERENCE, SLEWS + [80.0], LOADS)

    def test_non_finite_entry_fails(self):
        for bad in (math.nan, math.inf):
            ann = [[10.0, 200.0], [30.0, bad]]
            with self.subTest(bad=bad), self.assertRaises(ValueError):
                compare.table_error(ann, self.REFERENCE, SLEWS, LOADS)
            with self.subTest(bad=bad, side="reference"), self.assertRaises(ValueError):
                compare.table_error(self.REFERENCE, ann, SLEWS, LOADS)


class PulseTableError(unittest.TestCase):
    """A table over slew alone (a pulse width) is one column with an empty index_2."""
    REFERENCE = [[30.0], [40.0], [300.0]]
    INDEX = [5.0, 40.0, 320.0]

    def test_worst_in_both_orders(self):
        first = compare.table_error([[32.5], [40.0], [310.0]], self.REFERENCE, self.INDEX, [])
        self.assertEqual((first["index_1"], first["index_2"]), (5.0, None))
        self.assertAlmostEqual(first["bound_used"], 1.25, places=12)
        self.assertFalse(first["meets"])
        second = compare.table_error([[31.0], [40.0], [316.0]], self.REFERENCE, self.INDEX, [])
        self.assertEqual(second["index_1"], 320.0)
        self.assertAlmostEqual(second["bound_used"], 16.0 / 15.0, places=12)

    def test_just_inside_the_bound(self):
        error = compare.table_error([[32.0], [40.0], [315.0]], self.REFERENCE, self.INDEX, [])
        self.assertTrue(error["meets"])
        self.assertAlmostEqual(error["bound_used"], 1.0, places=12)

    def test_two_columns_on_a_slew_index_fail(self):
        with self.assertRaises(ValueError):
            compare.table_error([[30.0, 30.0]] * 3, [[30.0, 30.0]] * 3, self.INDEX, [])

    def test_printed_on_one_axis(self):
        error = compare.table_error([[32.5], [40.0], [310.0]], self.REFERENCE, self.INDEX, [])
        self.assertEqual(compare.worst_text(error), "+2.50 ps (+8.3%) at 5 ps")


class WorstText(unittest.TestCase):
    def test_two_axes(self):
        error = {"worst_ps": -1.234, "worst_pct": -3.21, "index_1": 40.0, "index_2": 2.88}
        self.assertEqual(compare.worst_text(error), "-1.23 ps (-3.2%) at 40 ps, 2.88")

    def test_a_missing_figure_fails(self):
        with self.assertRaises(KeyError):
            compare.worst_text({"worst_ps": 1.0, "worst_pct": 1.0, "index_1": 5.0})


class CompareCell(unittest.TestCase):
    def test_case_cell(self):
        result = compare.compare_cell("tt", CELL, loader=case_loader())
        arc = result["arcs"][ARC]
        self.assertEqual(arc["edges"], {"rise": True, "fall": False})

        # cell_fall misses by 6 ps at 100 ps, 1.2 of its 5 ps bound
        fall = arc["tables"]["cell_fall"]
        self.assertAlmostEqual(fall["worst_ps"], 6.0, places=12)
        self.assertAlmostEqual(fall["bound_used"], 1.2, places=12)
        self.assertEqual((fall["index_1"], fall["index_2"]), (40.0, 2.88))

        # rise_transition worst is -1.5 ps at 10 ps
        rise = arc["tables"]["rise_transition"]
        self.assertAlmostEqual(rise["worst_ps"], -1.5, places=12)
        self.assertEqual((rise["index_1"], rise["index_2"]), (40.0, 0.72))

    def test_manifest_entries_keep_passing_edge(self):
        result = compare.compare_cell("tt", CELL, loader=case_loader())
        self.assertEqual(compare.manifest_entries(result), [entry("cell_rise"), entry("rise_transition")])

    def test_one_table_decides_its_edge(self):
        loader = case_loader({("ann", "rise_transition"): [[9.0, 21.0], [8.5, 42.01]]})
        result = compare.compare_cell("tt", CELL, loader=loader)
        self.assertEqual(result["arcs"][ARC]["edges"], {"rise": False, "fall": False})
        self.assertEqual(compare.manifest_entries(result), [])

    def test_different_grids_fail(self):
        def load(model, corner, cell):
            data = case_loader()(model, corner, cell)
            if model == "ann":
                data["arcs"][ARC]["index_2"] = [0.72, 5.76]
            return data

        with self.assertRaises(ValueError):
            compare.compare_cell("tt", CELL, loader=load)

    def test_missing_arc_fails(self):
        def load(model, corner, cell):
            data = case_loader()(model, corner, cell)
            if model == "ann":
                data["arcs"] = {}
            return data

        with self.assertRaises(ValueError):
            compare.compare_cell("tt", CELL, loader=load)


class JudgeManifest(unittest.TestCase):
    def test_passing_entries(self):
        entries = [entry("cell_rise"), entry("rise_transition")]
        self.assertEqual(compare.judge_manifest(entries, loader=case_loader()), ([], []))

    def test_listed_table_that_misses(self):
        entries = [entry("cell_rise"), entry("cell_fall")]
        misses, _ = compare.judge_manifest(entries, loader=case_loader())
        self.assertEqual([name for name, _ in misses], [entry("cell_fall")])
        self.assertAlmostEqual(misses[0][1]["worst_ps"], 6.0, places=12)

    def test_unmeasured_point_is_a_miss(self):
        reference = case_loader()("bsimcmg", "tt", CELL)["arcs"][ARC]["tables"]["cell_rise"]
        partly = [row[:] for row in reference]
        partly[0][1] = float("nan")
        failures = [{"slew": 5.0, "load": 2.88, "reason": "no falling crossing"}]

        def load(model, corner, cell):
            data = case_loader({("ann", "cell_rise"): partly})(model, corner, cell)
            data["arcs"][ARC]["failures"] = failures
            return data

        misses, _ = compare.judge_manifest([entry("cell_rise")], loader=load)
        self.assertEqual(len(misses), 1)
        self.assertEqual(misses[0][1]["not_measured"], 1)
        self.assertEqual(misses[0][1]["reason"], "no falling crossing")
        self.assertEqual(misses[0][1]["worst_ps"], 0.0)

        nothing = [[float("nan")] * len(row) for row in reference]
        misses, _ = compare.judge_manifest([entry("cell_rise")],
                                           loader=case_loader({("ann", "cell_rise"): nothing}))
        self.assertEqual(misses[0][1]["not_measured"], 4)
        self.assertNotIn("worst_ps", misses[0][1])

    def test_clock_to_output_first_and_stop_after_a_miss(self):
        data = {model: json.loads((CASES / f"{model}.json").read_text()) for model in ("ann", "bsimcmg")}
        for model in data:
            setup = copy.deepcopy(data[model]["arcs"][ARC])
            setup.update({"procedure": "setup_hold", "pin": "D", "timing_type": "setup_rising"})
            setup["tables"] = {"rise_constraint": setup["tables"]["cell_rise"]}
            data[model]["arcs"]["CLK/D/setup_rising"] = setup
        asked = []

        def load(model, corner, cell):
            asked.append(model)
            return copy.deepcopy(data[model])

        setup_entry = f"{CELL}/tt/CLK/D/setup_rising/rise_constraint"
        # the setup entry sorts first by name, but clock to output is judged first and misses (cell_fall)
        misses, unjudged = compare.judge_manifest([setup_entry, entry("cell_fall")], load, stop_at_first_miss=True)
        self.assertEqual([name for name, _ in misses], [entry("cell_fall")])
        self.assertEqual(unjudged, [setup_entry])
        judged = []
        misses, unjudged = compare.judge_manifest([setup_entry, entry("cell_fall")], load, judged=judged)
        self.assertEqual((len(misses), unjudged), (1, []))
        self.assertEqual([name for name, _ in judged], [entry("cell_fall"), setup_entry])
        misses, unjudged = compare.judge_manifest([setup_entry, entry("cell_rise")], load, stop_at_first_miss=True)
        self.assertEqual((misses, unjudged), ([], []))

    def test_empty_manifest_fails(self):
        with self.assertRaises(ValueError):
            compare.judge_manifest([], loader=case_loader())

    def test_malformed_entry_fails(self):
        for bad in (f"{CELL}/tt/cell_rise", entry("cell_rise") + "/extra", ""):
            with self.subTest(entry=bad), self.assertRaises(ValueError):
                compare.judge_manifest([entry("rise_transition"), bad], loader=case_loader())

    def test_entry_not_characterised_fails(self):
        with self.assertRaises(ValueError):
            compare.judge_manifest([entry("cell_rise_power")], loader=case_loader())
        with self.assertRaises(ValueError):
            compare.judge_manifest([f"{CELL}/tt/D/QN/rising_edge/cell_rise"], loader=case_loader())

    def test_missing_characterisation_fails(self):
        with self.assertRaises(FileNotFoundError):
            compare.judge_manifest([f"{CELL}/ss/{ARC}/cell_rise"], loader=case_loader())


if __name__ == "__main__":
    unittest.main()
