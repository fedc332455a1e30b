import unittest

import numpy as np

from zulu_finnet import measure

VDD = 0.8

# input rises 10..20 and 60..70, falls 40..50; output falls 12..32, rises 52..56
TIME = np.array([0.0, 10.0, 20.0, 40.0, 50.0, 60.0, 70.0, 80.0])
INPUT = np.array([0.0, 0.0, VDD, VDD, 0.0, 0.0, VDD, VDD])
OUTPUT_TIME = np.array([0.0, 12.0, 32.0, 52.0, 56.0, 80.0])
OUTPUT_VOLTAGE = np.array([VDD, VDD, 0.0, 0.0, VDD, VDD])


class Crossing(unittest.TestCase):
    def test_rising_and_falling_half_supply(self):
        self.assertAlmostEqual(measure.crossing(TIME, INPUT, 0.4, True), 15.0, places=12)
        self.assertAlmostEqual(measure.crossing(TIME, INPUT, 0.4, False), 45.0, places=12)

    def test_off_centre_level(self):
        # 0.24 V is 30% of the 10..20 ramp and 70% of the 40..50 ramp
        self.assertAlmostEqual(measure.crossing(TIME, INPUT, 0.24, True), 13.0, places=12)
        self.assertAlmostEqual(measure.crossing(TIME, INPUT, 0.24, False), 47.0, places=12)

    def test_after_skips_earlier_edge(self):
        self.assertAlmostEqual(measure.crossing(TIME, INPUT, 0.4, True, after=15.001), 65.0, places=12)
        self.assertAlmostEqual(measure.crossing(TIME, INPUT, 0.4, True, after=15.0), 15.0, places=12)
        self.assertAlmostEqual(measure.crossing(TIME, INPUT, 0.4, True, after=18.0), 65.0, places=12)

    def test_no_crossing_after_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.crossing(TIME, INPUT, 0.4, False, after=46.0)
        with self.assertRaises(measure.MeasureError):
            measure.crossing(TIME, INPUT, 0.9, True)

    def test_garbled_waveform_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.crossing([0.0], [0.0], 0.4, True)
        with self.assertRaises(measure.MeasureError):
            measure.crossing(TIME, INPUT[:-1], 0.4, True)
        broken = INPUT.copy()
        broken[3] = np.nan
        with self.assertRaises(measure.MeasureError):
            measure.crossing(TIME, broken, 0.4, True)
        stretched = TIME.copy()
        stretched[-1] = np.inf
        with self.assertRaises(measure.MeasureError):
            measure.crossing(stretched, INPUT, 0.4, True)


class Delay(unittest.TestCase):
    def setUp(self):
        self.time = np.union1d(TIME, OUTPUT_TIME)
        self.input = np.interp(self.time, TIME, INPUT)
        self.output = np.interp(self.time, OUTPUT_TIME, OUTPUT_VOLTAGE)

    def test_input_rise_to_output_fall(self):
        # input at 15, output at 12 + 20 * 0.5 = 22
        value, start = measure.delay(self.time, self.input, self.output, VDD, True, False, 0.0)
        self.assertAlmostEqual(start, 15.0, places=12)
        self.assertAlmostEqual(value, 7.0, places=12)

    def test_input_fall_to_output_rise(self):
        # input at 45, output at 52 + 4 * 0.5 = 54
        value, start = measure.delay(self.time, self.input, self.output, VDD, False, True, 30.0)
        self.assertAlmostEqual(start, 45.0, places=12)
        self.assertAlmostEqual(value, 9.0, places=12)

    def test_output_sense_is_honoured(self):
        # the output only rises at 54, after the input edge at 15
        value, _ = measure.delay(self.time, self.input, self.output, VDD, True, True, 0.0)
        self.assertAlmostEqual(value, 39.0, places=12)

    def test_thresholds(self):
        # input 30% at 13; output falls to 70% of 0.8 V at 12 + 20 * 0.3 = 18
        value, start = measure.delay(self.time, self.input, self.output, VDD, True, False, 0.0,
                                     input_threshold=0.3, output_threshold=0.7)
        self.assertAlmostEqual(start, 13.0, places=12)
        self.assertAlmostEqual(value, 5.0, places=12)

    def test_output_edge_before_input_fails(self):
        early = np.interp(self.time, [0.0, 5.0, 7.0, 80.0], [VDD, VDD, 0.0, 0.0])
        with self.assertRaises(measure.MeasureError):
            measure.delay(self.time, self.input, early, VDD, True, False, 0.0)


class Transition(unittest.TestCase):
    def test_rising_ten_to_ninety(self):
        # 0.08 V at 11, 0.72 V at 19
        self.assertAlmostEqual(measure.transition(TIME, INPUT, VDD, True, 0.0), 8.0, places=12)

    def test_falling_ten_to_ninety(self):
        # 0.72 V at 12 + 2, 0.08 V at 12 + 18
        value = measure.transition(OUTPUT_TIME, OUTPUT_VOLTAGE, VDD, False, 0.0)
        self.assertAlmostEqual(value, 16.0, places=12)

    def test_after_selects_later_edge(self):
        # 0.08 V at 52.4, 0.72 V at 55.6
        value = measure.transition(OUTPUT_TIME, OUTPUT_VOLTAGE, VDD, True, 40.0)
        self.assertAlmostEqual(value, 3.2, places=12)
        self.assertAlmostEqual(measure.transition(TIME, INPUT, VDD, True, 30.0), 8.0, places=12)

    def test_other_thresholds(self):
        # 20% at 12, 80% at 18 on the 10..20 ramp
        value = measure.transition(TIME, INPUT, VDD, True, 0.0, lower=0.2, upper=0.8)
        self.assertAlmostEqual(value, 6.0, places=12)

    def test_derate_divides_measured_time(self):
        # Liberty stores the threshold time divided by slew_derate_from_library: 8 / 0.5 = 16
        value = measure.transition(TIME, INPUT, VDD, True, 0.0, derate=0.5)
        self.assertAlmostEqual(value, 16.0, places=12)

    def test_full_ramp(self):
        self.assertAlmostEqual(measure.full_ramp(8.0), 10.0, places=12)
        self.assertAlmostEqual(measure.full_ramp(6.0, 0.2, 0.8), 10.0, places=12)


class Settled(unittest.TestCase):
    def flat(self, value):
        return [0.0, 10.0], [value, value]

    def test_high_rail_limit(self):
        self.assertTrue(measure.settled(*self.flat(0.7201), VDD, True, 5.0))
        self.assertFalse(measure.settled(*self.flat(0.7199), VDD, True, 5.0))

    def test_low_rail_limit(self):
        self.assertTrue(measure.settled(*self.flat(0.0799), VDD, False, 5.0))
        self.assertFalse(measure.settled(*self.flat(0.0801), VDD, False, 5.0))

    def test_rail_sense(self):
        self.assertFalse(measure.settled(*self.flat(VDD), VDD, False, 5.0))
        self.assertFalse(measure.settled(*self.flat(0.0), VDD, True, 5.0))

    def test_share(self):
        self.assertTrue(measure.settled(*self.flat(0.65), VDD, True, 5.0, share=0.2))
        self.assertFalse(measure.settled(*self.flat(0.65), VDD, True, 5.0))

    def test_time_of_sample(self):
        self.assertTrue(measure.settled(TIME, INPUT, VDD, True, 30.0))
        self.assertFalse(measure.settled(TIME, INPUT, VDD, True, 15.0))
        self.assertTrue(measure.settled(TIME, INPUT, VDD, False, 55.0))


class Charge(unittest.TestCase):
    # 2 uA plateau from 2 to 3 ps, ramps of 1 ps on each side
    TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0]) * 1e-12
    CURRENT = np.array([0.0, 0.0, 2e-6, 2e-6, 0.0, 0.0])

    def test_whole_pulse(self):
        # (1 + 2 + 1) uA ps = 4e-18 C, or 5 aF at 0.8 V
        value = measure.charge(self.TIME, self.CURRENT, 0.0, 5e-12)
        self.assertAlmostEqual(value / 4e-18, 1.0, places=12)
        self.assertAlmostEqual(value / VDD / 5e-18, 1.0, places=12)

    def test_window_between_samples(self):
        # 0.75 + 2 + 0.75 uA ps between 1.5 and 3.5 ps
        value = measure.charge(self.TIME, self.CURRENT, 1.5e-12, 3.5e-12)
        self.assertAlmostEqual(value / 3.5e-18, 1.0, places=12)

    def test_sign_follows_current(self):
        value = measure.charge(self.TIME, -self.CURRENT, 0.0, 5e-12)
        self.assertAlmostEqual(value / -4e-18, 1.0, places=12)

    def test_window_outside_waveform_fails(self):
        for start, stop in ((-1e-12, 4e-12), (1e-12, 6e-12), (3e-12, 3e-12), (3e-12, 2e-12)):
            with self.subTest(start=start, stop=stop), self.assertRaises(measure.MeasureError):
                measure.charge(self.TIME, self.CURRENT, start, stop)


if __name__ == "__main__":
    unittest.main()


class Excursion(unittest.TestCase):
    def setUp(self):
        self.time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
        self.voltage = np.array([0.0, 0.05, -0.08, 0.02, 0.0])

    def test_largest_on_either_side_of_the_rail(self):
        self.assertAlmostEqual(measure.excursion(self.time, self.voltage, 0.0, 0.5, 3.5), 0.08)
        self.assertAlmostEqual(measure.excursion(self.time, -self.voltage, 0.0, 0.5, 3.5), 0.08)
        self.assertAlmostEqual(measure.excursion(self.time, self.voltage, 0.0, 0.5, 1.5), 0.05)

    def test_ends_are_interpolated(self):
        self.assertAlmostEqual(measure.excursion(self.time, self.voltage, 0.0, 1.25, 1.75), 0.0475)

    def test_window_outside_the_waveform_fails(self):
        for start, stop in ((-0.1, 2.0), (1.0, 4.1), (2.0, 2.0), (3.0, 1.0)):
            with self.subTest(start=start, stop=stop), self.assertRaisesRegex(measure.MeasureError, "cover"):
                measure.excursion(self.time, self.voltage, 0.0, start, stop)

    def test_value_not_finite_fails(self):
        for bad in (np.nan, np.inf):
            voltage = self.voltage.copy()
            voltage[2] = bad
            with self.subTest(bad=bad), self.assertRaisesRegex(measure.MeasureError, "not finite"):
                measure.excursion(self.time, voltage, 0.0, 0.5, 3.5)
