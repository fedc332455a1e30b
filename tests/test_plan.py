import tomllib
import unittest
from pathlib import Path

from zulu_finnet import cells, plan
from zulu_finnet.arcs import PROCEDURES

ROOT = Path(__file__).resolve().parent.parent


class Classes(unittest.TestCase):
    def test_eighteen_classes_with_their_own_names(self):
        names = [device_class.name for device_class in plan.classes()]
        self.assertEqual(len(names), 18)
        self.assertEqual(len(set(names)), 18)
        self.assertIn("nmos_rvt_tt", names)
        self.assertIn("pmos_slvt_ff", names)

    def test_lambda_is_chosen_on_one_class_per_polarity(self):
        choosers = [device_class.name for device_class in plan.classes() if device_class.chooses_lambda]
        self.assertEqual(choosers, ["nmos_rvt_tt", "pmos_rvt_tt"])

    def test_one_corner(self):
        names = [device_class.name for device_class in plan.classes(("ss",))]
        self.assertEqual(len(names), 6)
        self.assertTrue(all(name.endswith("_ss") for name in names))


if __name__ == "__main__":
    unittest.main()


class CellTable(unittest.TestCase):
    def test_plan_lists_come_from_the_table(self):
        self.assertEqual(set(plan.CELLS), set(cells.CELLS))
        self.assertTrue(set(cells.CELLS) <= set(cells.KIT_CELLS))
        self.assertEqual(plan.SAMPLE, (("tt", "DFFHQNx1_ASAP7_75t_R"), ("tt", "DHLx1_ASAP7_75t_R"),
                                       ("tt", "ICGx3_ASAP7_75t_R")))

    def test_signoff_cell_lists_match_the_table(self):
        for config in sorted((ROOT / "signoff").glob("*.toml")):
            data = tomllib.loads(config.read_text())
            if "library" not in data:
                continue
            with self.subTest(config=config.name):
                expected = sorted(name for name, spec in cells.CELLS.items() if config.stem in spec.configurations)
                self.assertEqual(sorted(data["library"]["cells"]), expected)

    def test_every_procedure_is_registered(self):
        for spec in cells.CELLS.values():
            self.assertTrue(set(spec.procedures) <= set(PROCEDURES), spec.name)
