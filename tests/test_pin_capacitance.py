import unittest

from zulu_finnet.arcs import pin_capacitance


class LargestCapacitance(unittest.TestCase):
    def test_largest_over_states_in_both_orders(self):
        rows = [("D", True, 0.50), ("D", True, 0.56), ("D", False, 0.55), ("D", False, 0.49)]
        for order in (rows, rows[::-1]):
            with self.subTest(first=order[0]):
                self.assertEqual(pin_capacitance.largest_capacitance(order), {"D": {"rise": 0.56, "fall": 0.55}})

    def test_pin_without_a_falling_ramp_fails(self):
        with self.assertRaises(ValueError):
            pin_capacitance.largest_capacitance([("CLK", True, 0.47)])


if __name__ == "__main__":
    unittest.main()
