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


class SecondDeckLines(unittest.TestCase):
    def test_rows_and_the_shunted_cells(self):
        lines = report._second_deck_lines(["| SDFHx2 | tt | bsimcmg | CLK/D/setup_rising(!SE) | rise_constraint | "
                                           "SE=0 SI=0 | 5, 40 | 2 |"], {"SDFHx2"})
        text = "\n".join(lines)
        self.assertIn("SDFHx2 (1e+12 Ohm)", text)
        self.assertIn("| 5, 40 | 2 |", text)

    def test_none_taken_is_said(self):
        text = "\n".join(report._second_deck_lines([], {"DFFHQNx1"}))
        self.assertIn("No run of their constraint entries took the second deck.", text)
        self.assertIn("record these runs: DFFHQNx1.", text)

    def test_nothing_recorded_is_not_said_to_be_none(self):
        text = "\n".join(report._second_deck_lines([], set()))
        self.assertNotIn("No run of their constraint entries took the second deck.", text)
        self.assertIn("is not known here", text)
