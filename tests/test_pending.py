import json
import shutil
import tempfile
import unittest
from pathlib import Path

from zulu_finnet import pending

CASES = Path(__file__).resolve().parent / "cases" / "pending"
CELL = "DFFHQNx1_ASAP7_75t_R"
FALL_ARC = f"zulu:arc:{CELL}/tt/CLK/QN/rising_edge/fall"
RISE_ARC = f"zulu:arc:{CELL}/tt/CLK/QN/rising_edge/rise"
PMOS = "zulu:device:pmos_rvt_tt"
NMOS = "zulu:device:nmos_rvt_tt"

ROWS = {
    PMOS: "current 7.3% (bound 5%), charge 0.52 aC per fin (bound 0.4)",
    FALL_ARC: "cell_fall +6.00 ps (+6.0%)",
}


def devices():
    return {
        "nmos_rvt_tt": {"committed": {"released": True, "current_worst_pct": 3.1,
                                      "charge_worst_aC_per_fin": 0.12}},
        "pmos_rvt_tt": {"committed": {"released": False, "current_worst_pct": 7.3,
                                      "charge_worst_aC_per_fin": 0.52}},
    }


class Read(unittest.TestCase):
    def test_rows(self):
        rows = pending.read(CASES / "rows.txt")
        self.assertEqual([key for key, _ in rows], [PMOS, FALL_ARC])
        self.assertEqual(rows[1][1], "cell_fall +6.00 ps (+6.0%)")

    def test_row_without_reason_fails(self):
        with self.assertRaisesRegex(pending.PendingError, "line 2"):
            pending.read(CASES / "no_reason.txt")

    def test_garbled_key_fails(self):
        with self.assertRaisesRegex(pending.PendingError, "line 2"):
            pending.read(CASES / "garbled_key.txt")

    def test_duplicate_key_fails(self):
        with self.assertRaisesRegex(pending.PendingError, "pmos_rvt_tt"):
            pending.read(CASES / "duplicate.txt")

    def test_missing_file_fails(self):
        with self.assertRaises(pending.PendingError):
            pending.read(CASES / "no_such_list")

    def test_accuracy_rows(self):
        rows = [("ann:arcs", "x"), ("bsimcmg:reference", "x"), ("ann:arcs:tt", "x"), ("zulu:spec:delay", "x"),
                ("zulu:gate:current", "x"), (PMOS, "x"), ("ann:faults", "x")]
        self.assertEqual(pending.accuracy_rows(rows),
                         ["ann:arcs", "bsimcmg:reference", "ann:arcs:tt", "zulu:spec:delay", "zulu:gate:current"])


class Check(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        self.compare = self.folder / "compare"
        (self.compare / "tt").mkdir(parents=True)
        shutil.copy(CASES / "comparison.json", self.compare / "tt" / f"{CELL}.json")
        shutil.copy(CASES / "manifest.json", self.compare / "manifest.json")
        self.manifest = self.folder / "manifest.json"
        shutil.copy(CASES / "manifest.json", self.manifest)
        self.list = self.folder / "pending"

    def check(self, rows, status=None):
        self.list.write_text("".join(f"{key} {reason}\n" for key, reason in rows.items()))
        return pending.check(status or devices(), self.compare, self.manifest, self.compare / "manifest.json",
                             path=self.list)

    def test_consistent_list_passes(self):
        self.assertEqual(self.check(ROWS), [])

    def test_missing_device_row_fails(self):
        rows = {FALL_ARC: ROWS[FALL_ARC]}
        problems = self.check(rows)
        self.assertEqual(len(problems), 1)
        self.assertIn(PMOS, problems[0])
        self.assertIn("7.3%", problems[0])

    def test_missing_arc_row_fails(self):
        problems = self.check({PMOS: ROWS[PMOS]})
        self.assertEqual(len(problems), 1)
        self.assertIn(FALL_ARC, problems[0])
        self.assertIn("cell_fall +6.00 ps", problems[0])

    def test_listed_miss_without_its_measured_error_fails(self):
        for key, reason in ((PMOS, "misses the current bound"), (PMOS, "current 7.4% (bound 5%), charge 0.52 aC"),
                            (FALL_ARC, "cell_fall +6.01 ps (+6.0%)")):
            with self.subTest(key=key, reason=reason):
                problems = self.check({**ROWS, key: reason})
                self.assertEqual(len(problems), 1)
                self.assertIn("measured error", problems[0])

    def test_listed_miss_with_more_words_passes(self):
        self.assertEqual(self.check({**ROWS, PMOS: ROWS[PMOS] + "; not released"}), [])

    def test_listed_device_that_passes_fails(self):
        problems = self.check({**ROWS, NMOS: "current 6.1%"})
        self.assertEqual(len(problems), 1)
        self.assertIn(NMOS, problems[0])

    def test_listed_arc_that_passes_fails(self):
        problems = self.check({**ROWS, RISE_ARC: "cell_rise +2.50 ps"})
        self.assertEqual(len(problems), 1)
        self.assertIn(RISE_ARC, problems[0])

    def cut_index(self):
        target = self.compare / "tt" / f"{CELL}.json"
        result = json.loads(target.read_text())
        result["scope"] = "ci"
        target.write_text(json.dumps(result))

    def test_cut_index_neither_retires_rows_nor_reads_their_figures(self):
        self.cut_index()
        self.assertEqual(self.check({**ROWS, RISE_ARC: "cell_rise +2.50 ps on the full index"}), [])
        self.assertEqual(self.check({**ROWS, FALL_ARC: "cell_fall +7.10 ps (+7.1%) on the full index"}), [])

    def test_cut_index_miss_still_needs_its_row(self):
        self.cut_index()
        problems = self.check({PMOS: ROWS[PMOS]})
        self.assertEqual(len(problems), 1)
        self.assertIn(FALL_ARC, problems[0])

    def test_accuracy_key_on_list_fails(self):
        for key in ("ann:arcs", "bsimcmg:reference", "zulu:gate:current"):
            with self.subTest(key=key):
                problems = self.check({**ROWS, key: "waiting for the next run"})
                self.assertEqual(len(problems), 1)
                self.assertIn(key, problems[0])

    def test_manifest_differs_from_built_fails(self):
        self.manifest.write_text(json.dumps([f"{CELL}/tt/CLK/QN/rising_edge/cell_rise"]))
        problems = self.check(ROWS)
        self.assertEqual(len(problems), 1)
        self.assertIn("manifest", problems[0])

    def test_missing_manifests_fail(self):
        self.manifest.unlink()
        self.assertEqual(len(self.check(ROWS)), 1)
        (self.compare / "manifest.json").unlink()
        self.assertEqual(len(self.check(ROWS)), 1)

    def test_empty_manifest_needs_faults_row(self):
        for target in (self.manifest, self.compare / "manifest.json"):
            target.write_text("[]\n")
        problems = self.check(ROWS)
        self.assertEqual(len(problems), 1)
        self.assertIn("ann:faults", problems[0])
        self.assertEqual(self.check({**ROWS, "ann:faults": "no ANN arc meets the bound"}), [])

    def test_faults_row_with_arcs_written_fails(self):
        problems = self.check({**ROWS, "ann:faults": "no ANN arc meets the bound"})
        self.assertEqual(len(problems), 1)
        self.assertIn("ann:faults", problems[0])

    def test_no_comparison_fails(self):
        (self.compare / "tt" / f"{CELL}.json").unlink()
        problems = self.check({PMOS: ROWS[PMOS]})
        self.assertEqual(len(problems), 1)
        self.assertIn("no comparison", problems[0])

    def test_garbled_list_fails(self):
        self.list.write_text(f"{PMOS}\n")
        with self.assertRaises(pending.PendingError):
            pending.check(devices(), self.compare, self.manifest, self.compare / "manifest.json", path=self.list)


if __name__ == "__main__":
    unittest.main()
