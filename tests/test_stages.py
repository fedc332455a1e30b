import os
import tomllib
import unittest
from unittest import mock

from zulu_finnet import plan, stages


def status(released):
    return {device_class.name: {"committed": {"released": device_class.name in released}}
            for device_class in plan.classes()}


class DeviceConfig(unittest.TestCase):
    def test_two_rows_per_released_class_at_its_corner(self):
        config = tomllib.loads(stages.device_config(status({"pmos_lvt_ff", "nmos_rvt_ss"})))
        rows = {row["name"]: row for row in config["spec"]}
        self.assertEqual(sorted(rows), ["nmos_rvt_ss_charge_worst_aC_per_fin", "nmos_rvt_ss_current_worst_pct",
                                        "pmos_lvt_ff_charge_worst_aC_per_fin", "pmos_lvt_ff_current_worst_pct"])
        self.assertEqual(rows["pmos_lvt_ff_current_worst_pct"]["max"], 5)
        self.assertEqual(rows["pmos_lvt_ff_charge_worst_aC_per_fin"]["max"], 0.4)
        self.assertEqual(rows["nmos_rvt_ss_current_worst_pct"]["corners"], ["ss"])
        self.assertEqual(rows["nmos_rvt_ss_current_worst_pct"]["figure"], "devices.nmos_rvt_ss_current_worst_pct")
        self.assertEqual([corner["name"] for corner in config["corner"]], ["tt", "ss", "ff"])

    def test_unreleased_classes_have_no_rows(self):
        self.assertNotIn("spec", tomllib.loads(stages.device_config(status(set()))))

    def test_missing_class_fails(self):
        broken = status(set())
        del broken["nmos_slvt_tt"]
        with self.assertRaises(KeyError):
            stages.device_config(broken)


class DeviceBench(unittest.TestCase):
    def test_needs_the_corner_and_header(self):
        for environment in ({}, {"SIGNOFF_CORNER": "tt"}, {"SIGNOFF_CORNER": "typical", "SIGNOFF_HEADER": __file__},
                            {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "/nonexistent/header.spice"}):
            with self.subTest(environment=environment), mock.patch.dict(os.environ, environment, clear=False):
                for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER"):
                    if name not in environment:
                        os.environ.pop(name, None)
                with self.assertRaises(stages.StageFailure):
                    stages.device_bench()


if __name__ == "__main__":
    unittest.main()


class DeviceSample(unittest.TestCase):
    def test_ci_sweeps_and_fits_the_tt_classes_only(self):
        import argparse

        ci = stages._ci_args(argparse.Namespace())
        self.assertEqual(stages._device_corners(ci), ("tt",))
        self.assertEqual([c.name for c in plan.classes(stages._device_corners(ci))],
                         [c.name for c in plan.classes() if c.corner == "tt"])
        self.assertEqual(stages._device_corners(argparse.Namespace(scope="full")), plan.CORNERS)
        self.assertEqual(stages._device_corners(None), plan.CORNERS)

    def test_ci_fits_the_corner_of_its_cells_and_of_the_label_fault(self):
        self.assertTrue(set(plan.CELL_CORNERS) <= set(plan.CI_DEVICE_CORNERS))
        self.assertIn("tt", plan.CI_DEVICE_CORNERS)


class Manifest(unittest.TestCase):
    """The CI sample's manifest from a build folder with and without the sample cells' comparisons."""

    def setUp(self):
        import tempfile
        from pathlib import Path

        self.folder = Path(self.enterContext(tempfile.TemporaryDirectory()))
        (self.folder / "compare" / "tt").mkdir(parents=True)
        self.target = self.folder / "compare" / "manifest.json"

    def result(self, cell):
        import json

        arc = {"procedure": "clock_to_output", "edges": {"rise": True, "fall": False},
               "tables": {"cell_rise": {}, "rise_transition": {}, "cell_fall": {}, "fall_transition": {}}}
        path = self.folder / "compare" / "tt" / f"{cell}.json"
        path.write_text(json.dumps({"cell": cell, "corner": "tt", "arcs": {"CLK/QN/rising_edge": arc}}))

    def test_a_one_cell_folder_gets_no_manifest_and_names_the_missing_cells(self):
        import io
        from contextlib import redirect_stdout

        self.result("DLLx2_ASAP7_75t_R")
        self.target.write_text("[]\n")
        printed = io.StringIO()
        with redirect_stdout(printed):
            self.assertIsNone(stages.write_manifest(self.folder))
        self.assertFalse(self.target.exists())
        for corner, cell in plan.SAMPLE:
            self.assertIn(f"{cell} at {corner}", printed.getvalue())

    def test_the_sample_cells_give_their_kept_tables(self):
        import json

        for _, cell in plan.SAMPLE:
            self.result(cell)
        entries = stages.write_manifest(self.folder)
        self.assertEqual(json.loads(self.target.read_text()), entries)
        self.assertEqual(len(entries), 2 * len(plan.SAMPLE))
        self.assertTrue(all(entry.endswith(("/cell_rise", "/rise_transition")) for entry in entries))

    def test_a_garbled_comparison_fails(self):
        for _, cell in plan.SAMPLE:
            self.result(cell)
        (self.folder / "compare" / "tt" / f"{plan.SAMPLE[0][1]}.json").write_text('{"cell": ')
        with self.assertRaises(ValueError):
            stages.write_manifest(self.folder)
