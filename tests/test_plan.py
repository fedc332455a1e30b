import unittest

from zulu_finnet import plan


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
