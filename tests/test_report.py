import unittest

from zulu_finnet import report


class Worse(unittest.TestCase):
    def test_larger_share_of_bound_in_both_orders(self):
        small = ({"bound_used": 0.4}, "CLK/D/setup_rising", "rise_constraint")
        large = ({"bound_used": 0.6}, "CLK/D/setup_rising", "fall_constraint")
        self.assertIs(report.worse(report.worse(None, small), large), large)
        self.assertIs(report.worse(report.worse(None, large), small), large)

    def test_unmeasured_result_is_not_taken(self):
        measured = ({"bound_used": 0.4}, "CLK/D/hold_rising", "rise_constraint")
        for result in (None, {"meets": False, "not_measured": 3}):
            with self.subTest(result=result):
                self.assertIs(report.worse(measured, (result, "CLK/D/hold_rising", "fall_constraint")), measured)
                self.assertIsNone(report.worse(None, (result, "CLK/D/hold_rising", "fall_constraint")))


if __name__ == "__main__":
    unittest.main()
