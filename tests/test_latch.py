"""The latches DHLx1 and DLLx2: their table rows, the latch criteria of setup and hold, the benches' timing,
the D to Q measurement on hand-made waveforms, and the latch group of the Liberty view."""
import dataclasses
import math
import re
import tempfile
import unittest
from pathlib import Path

import numpy as np

from zulu_finnet import bench, measure
from zulu_finnet.arcs import d_to_q, setup_hold
from zulu_finnet.bench import FF, PS, CellModel
from zulu_finnet.cells import CELLS
from zulu_finnet.kit import Kit
from zulu_finnet.liberty import Latch, read_library, write_library
from zulu_finnet.liberty.builder import liberty_cell

DFF = CELLS["DFFHQNx1_ASAP7_75t_R"]
DHL = CELLS["DHLx1_ASAP7_75t_R"]
DLL = CELLS["DLLx2_ASAP7_75t_R"]
VDD = 0.7
THRESHOLDS = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
              "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
              "slew_lower_threshold_pct_rise": 10.0, "slew_lower_threshold_pct_fall": 10.0,
              "slew_upper_threshold_pct_rise": 90.0, "slew_upper_threshold_pct_fall": 90.0,
              "slew_derate_from_library": 1.0}
CM = CellModel("DHLx1_ASAP7_75t_R", "tt", "bsimcmg", Path("DHLx1_ASAP7_75t_R.sp"),
               (Path("7nm_TT.pm"), Path("DHLx1_ASAP7_75t_R.sp")), (Path("bsimcmg.osdi"),),
               ("VSS", "VDD", "CLK", "D", "Q"), VDD, 25.0, THRESHOLDS)
LOAD = 0.72 * FF
GENERATOR = "zulu-finnet liberty stage"


def case_of(spec, timing_type, rising):
    return [case for case in setup_hold.cases(spec) if case[2] == timing_type and case[3] == rising][0]


def ramp_middle(start, slew):
    """50% point of a straight ramp whose 10-90% time is `slew`."""
    return start + 0.625 * slew


# CELL TABLE
class CellRows(unittest.TestCase):
    def test_latch_without_enable_fails(self):
        with self.assertRaises(ValueError):
            dataclasses.replace(DHL, enable=None)

    def test_flop_with_enable_fails(self):
        with self.assertRaises(ValueError):
            dataclasses.replace(DFF, enable="CLK")

    def test_enable_that_is_not_the_clock_fails(self):
        for enable in ("D", "!D", "CLKN", "!!CLK"):
            with self.subTest(enable=enable), self.assertRaises(ValueError):
                dataclasses.replace(DHL, enable=enable)

    def test_transparent_high(self):
        self.assertEqual(DHL.enable, "CLK")
        self.assertTrue(DHL.opening_rising)
        self.assertFalse(DHL.closing_rising)
        self.assertEqual(DHL.clock_timing_type, "rising_edge")
        self.assertEqual(DHL.constraint_types, ("setup_falling", "hold_falling"))

    def test_transparent_low(self):
        self.assertEqual(DLL.enable, "!CLK")
        self.assertFalse(DLL.opening_rising)
        self.assertTrue(DLL.closing_rising)
        self.assertEqual(DLL.clock_timing_type, "falling_edge")
        self.assertEqual(DLL.constraint_types, ("setup_rising", "hold_rising"))

    def test_flop_is_unchanged(self):
        self.assertIsNone(DFF.enable)
        self.assertTrue(DFF.opening_rising)
        self.assertTrue(DFF.closing_rising)
        self.assertEqual(DFF.clock_timing_type, "rising_edge")
        self.assertEqual(DFF.constraint_types, ("setup_rising", "hold_rising"))


# CRITERIA
class HoldCriterion(unittest.TestCase):
    def test_just_under_and_over_ten_percent(self):
        self.assertTrue(setup_hold.holds(0.0699, VDD))
        self.assertFalse(setup_hold.holds(0.0701, VDD))
        self.assertTrue(setup_hold.holds(0.0, VDD))

    def test_boundary_fails(self):
        self.assertFalse(setup_hold.holds(0.07, VDD))
        # 0.1 x 0.7 rounds below 0.07, so only the product itself tests that the bound is strict
        self.assertFalse(setup_hold.holds(setup_hold.DISTURBANCE * VDD, VDD))

    def test_missing_disturbance_is_an_error(self):
        for moved in (None, math.nan, math.inf, -0.001):
            with self.subTest(moved=moved), self.assertRaises(ValueError):
                setup_hold.holds(moved, VDD)

    def test_only_the_latch_hold_goes_without_reference(self):
        self.assertTrue(setup_hold.needs_reference(DHL, case_of(DHL, "setup_falling", True)))
        self.assertFalse(setup_hold.needs_reference(DHL, case_of(DHL, "hold_falling", True)))
        self.assertFalse(setup_hold.needs_reference(DLL, case_of(DLL, "hold_rising", False)))
        self.assertTrue(setup_hold.needs_reference(DFF, case_of(DFF, "hold_rising", True)))


class SetupCriterion(unittest.TestCase):
    def test_just_inside_and_past_the_pushout(self):
        reference = 27.0 * PS
        self.assertTrue(setup_hold.passes(29.699 * PS, reference))
        self.assertFalse(setup_hold.passes(29.701 * PS, reference))

    def test_output_that_never_follows_fails(self):
        self.assertFalse(setup_hold.passes(None, 27.0 * PS))

    def test_missing_reference_is_an_error(self):
        with self.assertRaises(ValueError):
            setup_hold.passes(27.0 * PS, None)


class Disturbance(unittest.TestCase):
    TIME = np.array([0, 10, 20, 30, 40, 50]) * PS

    def test_largest_excursion_in_both_orders(self):
        for voltage in ((0.7, 0.7, 0.72, 0.7, 0.64, 0.7), (0.7, 0.7, 0.68, 0.7, 0.76, 0.7)):
            with self.subTest(voltage=voltage):
                self.assertAlmostEqual(setup_hold.disturbance(self.TIME, voltage, 0.7, 5 * PS), 0.06, places=12)
        for voltage in ((0.0, 0.0, 0.02, 0.0, -0.05, 0.0), (0.0, 0.0, -0.02, 0.0, 0.05, 0.0)):
            with self.subTest(voltage=voltage):
                self.assertAlmostEqual(setup_hold.disturbance(self.TIME, voltage, 0.0, 5 * PS), 0.05, places=12)

    def test_value_at_the_start_counts(self):
        # 0.3 V at 0 ps, before the window, and 0.15 V interpolated at its start
        voltage = (0.3, 0.0, 0.01, 0.0, 0.0, 0.0)
        self.assertAlmostEqual(setup_hold.disturbance(self.TIME, voltage, 0.0, 5 * PS), 0.15, places=12)
        self.assertAlmostEqual(setup_hold.disturbance(self.TIME, voltage, 0.0, 10 * PS), 0.01, places=12)

    def test_excursion_before_the_start_is_left_out(self):
        voltage = (0.0, 0.2, 0.0, 0.03, 0.0, 0.0)
        self.assertAlmostEqual(setup_hold.disturbance(self.TIME, voltage, 0.0, 20 * PS), 0.03, places=12)

    def test_window_after_the_end_fails(self):
        with self.assertRaises(measure.MeasureError):
            setup_hold.disturbance(self.TIME, np.zeros(6), 0.0, 51 * PS)


# LEVELS
class Levels(unittest.TestCase):
    def test_setup_moves_the_output(self):
        for spec, timing_type in ((DHL, "setup_falling"), (DLL, "setup_rising")):
            for rising in (True, False):
                with self.subTest(cell=spec.name, rising=rising):
                    before, after, old, new = setup_hold.levels(spec, case_of(spec, timing_type, rising))
                    self.assertEqual((before, after), (0, 1) if rising else (1, 0))
                    self.assertEqual((old, new), (before, after))

    def test_hold_keeps_the_level_d_had(self):
        for spec, timing_type in ((DHL, "hold_falling"), (DLL, "hold_rising")):
            for rising in (True, False):
                with self.subTest(cell=spec.name, rising=rising):
                    before, after, old, new = setup_hold.levels(spec, case_of(spec, timing_type, rising))
                    self.assertEqual((before, after), (0, 1) if rising else (1, 0))
                    self.assertEqual((old, new), (before, before))


# CONSTRAINT BENCH TIMING
def pwl_of(deck, pin):
    """Times and voltages of a pin's PWL source in a deck."""
    match = re.search(rf"^V{pin} {pin} 0 pwl\((.*)\)$", deck, re.M)
    values = [float(word) for word in match.group(1).split()]
    return np.array(values[0::2]), np.array(values[1::2])


class LatchSchedule(unittest.TestCase):
    OFFSETS = (25 * PS, 0.0, -8 * PS, -300 * PS, 400 * PS)
    SLEWS = ((10 * PS, 10 * PS), (40 * PS, 160 * PS), (320 * PS, 5 * PS))

    def gaps(self, spec, timing_type):
        """(offset, D's 50% point less the judged clock edge's) over offsets, slews and both D edges."""
        for rising in (True, False):
            case = case_of(spec, timing_type, rising)
            for offset in self.OFFSETS:
                for data_slew, clock_slew in self.SLEWS:
                    clock, data, judged, _ = setup_hold.schedule(CM, case, offset, data_slew, clock_slew, LOAD, spec)
                    self.assertEqual(clock, [(judged, clock_slew)])
                    self.assertEqual(len(data), 1)
                    self.assertEqual(data[0][1], data_slew)
                    self.assertGreater(data[0][0], bench.START + setup_hold.PREP_PHASE - 1e-18)
                    self.assertGreater(judged, bench.START + setup_hold.PREP_PHASE - 1e-18)
                    yield offset, ramp_middle(data[0][0], data_slew) - ramp_middle(judged, clock_slew)

    def test_setup_is_d_before_the_closing_edge(self):
        for spec, timing_type in ((DHL, "setup_falling"), (DLL, "setup_rising")):
            for offset, gap in self.gaps(spec, timing_type):
                self.assertAlmostEqual(gap, -offset, delta=1e-18)

    def test_hold_is_d_after_the_closing_edge(self):
        for spec, timing_type in ((DHL, "hold_falling"), (DLL, "hold_rising")):
            for offset, gap in self.gaps(spec, timing_type):
                self.assertAlmostEqual(gap, offset, delta=1e-18)

    def test_stop_follows_both_edges(self):
        for spec in (DHL, DLL):
            for case in setup_hold.cases(spec):
                for offset in self.OFFSETS:
                    for data_slew, clock_slew in self.SLEWS:
                        _, data, judged, stop = setup_hold.schedule(CM, case, offset, data_slew, clock_slew, LOAD,
                                                                    spec)
                        with self.subTest(cell=spec.name, timing_type=case[2], rising=case[3], offset=offset / PS,
                                          slews=(data_slew / PS, clock_slew / PS)):
                            ends = (data[0][0] + bench.ramp_time(CM, data_slew, case[3]),
                                    judged + bench.ramp_time(CM, clock_slew, spec.closing_rising))
                            self.assertGreater(stop, max(ends))

    def test_latch_schedule_is_the_one_schedule_gives(self):
        case = case_of(DHL, "hold_falling", True)
        self.assertEqual(setup_hold.schedule(CM, case, 3 * PS, 10 * PS, 20 * PS, LOAD, DHL),
                         setup_hold.latch_schedule(CM, case, 3 * PS, 10 * PS, 20 * PS, LOAD, DHL))

    def test_bench_closes_the_latch_in_the_right_sense(self):
        for spec, closing_rising in ((DHL, False), (DLL, True)):
            for timing_type in spec.constraint_types:
                for offset in (12 * PS, -7 * PS):
                    case = case_of(spec, timing_type, True)
                    with self.subTest(cell=spec.name, timing_type=timing_type, offset=offset):
                        deck = setup_hold.job(CM, spec, case, offset, 10 * PS, 20 * PS, LOAD).deck
                        clock_time, clock = pwl_of(deck, "CLK")
                        data_time, data = pwl_of(deck, "D")
                        self.assertEqual(len(clock), 3)
                        self.assertEqual((clock[0], clock[-1]), (0.0, VDD) if closing_rising else (VDD, 0.0))
                        self.assertEqual((data[0], data[-1]), (0.0, VDD))
                        closing = measure.crossing(clock_time, clock, VDD / 2, closing_rising)
                        moved = measure.crossing(data_time, data, VDD / 2, True)
                        direction = -1 if timing_type.startswith("setup") else 1
                        # the deck prints times to six digits, 1 fs here
                        self.assertAlmostEqual(moved - closing, direction * offset, delta=2e-15)


# D TO Q
class DataToOutputSchedule(unittest.TestCase):
    def test_each_d_ramp_is_centred_in_its_phase(self):
        for slew in (5, 10, 80, 320):
            for load in (0.72, 46.08):
                with self.subTest(slew=slew, load=load):
                    clock, rise, fall, stop = d_to_q.schedule(CM, slew * PS, load * FF)
                    ramp = bench.ramp_time(CM, slew * PS, True)
                    self.assertAlmostEqual(rise + ramp / 2, clock[0] / 2, delta=1e-18)
                    self.assertAlmostEqual(fall + ramp / 2, (clock[1] + clock[2]) / 2, delta=1e-18)
                    self.assertGreater(rise, 0.0)
                    self.assertLess(fall + ramp, clock[2])
                    self.assertEqual(stop, clock[2])


class DataToOutputMeasure(unittest.TestCase):
    SLEW = 10 * PS

    def result(self, output_points):
        """A fake result of the D to Q bench: its own CLK and D, and Q through the given corners."""
        clock, rise, fall, stop = d_to_q.schedule(CM, self.SLEW, LOAD)
        ramp = bench.ramp_time(CM, self.SLEW, True)
        data_points = [(0.0, 0.0), (rise, 0.0), (rise + ramp, VDD), (fall, VDD), (fall + ramp, 0.0)]
        clock_points = bench.edges(clock, CM, d_to_q.CLOCK_SLEW, 1)
        corners = [t for t, _ in data_points + clock_points + output_points]
        time = np.union1d(np.linspace(0.0, stop, 1201), corners)

        def sampled(points):
            return np.interp(time, [t for t, _ in points], [v for _, v in points])

        plot = {"time": time, "v(CLK)": sampled(clock_points), "v(D)": sampled(data_points),
                "v(Q)": sampled(output_points)}
        return {"tran.raw": plot}

    def output_ramps(self, rise_delay, rise_transition, fall_delay, fall_transition):
        """Q corners: straight ramps whose 50% points trail D's by the delays, with 10-90% transitions."""
        _, rise, fall, _ = d_to_q.schedule(CM, self.SLEW, LOAD)
        rise_middle = ramp_middle(rise, self.SLEW) + rise_delay
        fall_middle = ramp_middle(fall, self.SLEW) + fall_delay
        rise_half, fall_half = rise_transition / 1.6, fall_transition / 1.6
        return [(0.0, 0.0), (rise_middle - rise_half, 0.0), (rise_middle + rise_half, VDD),
                (fall_middle - fall_half, VDD), (fall_middle + fall_half, 0.0)]

    def test_known_delays_and_transitions(self):
        result = self.result(self.output_ramps(21 * PS, 13 * PS, 26 * PS, 11.5 * PS))
        figures = d_to_q.measure_point(CM, DHL, result, self.SLEW, LOAD)
        expected = {"cell_rise": 21 * PS, "rise_transition": 13 * PS, "cell_fall": 26 * PS,
                    "fall_transition": 11.5 * PS}
        self.assertEqual(set(figures), set(expected))
        for name, value in expected.items():
            self.assertAlmostEqual(figures[name], value, delta=1e-15, msg=name)

    def test_output_off_its_starting_rail_fails(self):
        # Q high from the start, so it can't rise with D
        points = [(0.0, VDD)] + self.output_ramps(21 * PS, 13 * PS, 26 * PS, 11.5 * PS)[3:]
        with self.assertRaises(measure.MeasureError):
            d_to_q.measure_point(CM, DHL, self.result(points), self.SLEW, LOAD)

    def test_output_that_never_crosses_fails(self):
        with self.assertRaises(measure.MeasureError):
            d_to_q.measure_point(CM, DHL, self.result([(0.0, 0.0)]), self.SLEW, LOAD)

    def test_output_still_moving_at_closing_fails(self):
        # Q crosses 50% and 90% as D's first edge asks, but reaches VDD only 100 ps after the latch closes
        clock, rise, fall, _ = d_to_q.schedule(CM, self.SLEW, LOAD)
        start = ramp_middle(rise, self.SLEW)
        points = [(0.0, 0.0), (start, 0.0), (clock[0] + 100 * PS, VDD), (fall + 30 * PS, VDD), (fall + 60 * PS, 0.0)]
        with self.assertRaises(measure.MeasureError):
            d_to_q.measure_point(CM, DHL, self.result(points), self.SLEW, LOAD)

    def test_non_finite_waveform_fails(self):
        for pin in ("v(Q)", "v(D)"):
            with self.subTest(pin=pin):
                result = self.result(self.output_ramps(21 * PS, 13 * PS, 26 * PS, 11.5 * PS))
                waveform = result["tran.raw"][pin]
                waveform[len(waveform) // 2] = math.nan
                with self.assertRaises(measure.MeasureError):
                    d_to_q.measure_point(CM, DHL, result, self.SLEW, LOAD)


# LIBERTY
# Every number below is invented for the tests.
SLEWS = [5.0, 40.0]
LOADS = [0.72, 5.76]


def table(base):
    return [[base + 0.1 * slew + 2.0 * load for load in LOADS] for slew in SLEWS]


def characterisation(clock_type, setup_type, hold_type):
    delays = {"cell_rise": table(20), "rise_transition": table(9), "cell_fall": table(22),
              "fall_transition": table(8)}
    constraints = {"rise_constraint": [[4.0, 6.0], [9.0, 11.0]], "fall_constraint": [[12.0, 14.0], [17.0, 19.0]]}
    arcs = {
        f"CLK/Q/{clock_type}": {"related_pin": "CLK", "pin": "Q", "timing_type": clock_type,
                                "index_1": SLEWS, "index_2": LOADS, "tables": delays,
                                "procedure": "clock_to_output"},
        "D/Q/combinational": {"related_pin": "D", "pin": "Q", "timing_type": "combinational",
                              "index_1": SLEWS, "index_2": LOADS, "tables": delays, "procedure": "d_to_q"}}
    for timing_type in (setup_type, hold_type):
        arcs[f"CLK/D/{timing_type}"] = {"related_pin": "CLK", "pin": "D", "timing_type": timing_type,
                                        "index_1": SLEWS, "index_2": SLEWS, "tables": constraints,
                                        "procedure": "setup_hold"}
    capacitance = {"CLK": {"rise": 0.45, "fall": 0.44}, "D": {"rise": 0.55, "fall": 0.56}}
    return {"arcs": arcs, "capacitance": capacitance}


class LatchLiberty(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.kit = Kit()

    def timing(self, cell, pin, related_pin):
        [timing] = [timing for timing in cell.pin(pin).timings if timing.related_pin == related_pin]
        return timing

    def test_transparent_high(self):
        cell = liberty_cell(self.kit, DHL.name, characterisation("rising_edge", "setup_falling", "hold_falling"))
        self.assertEqual(cell.sequential, Latch(enable="CLK", data_in="D"))
        through = self.timing(cell, "Q", "D")
        self.assertEqual((through.timing_type, through.timing_sense), ("combinational", "positive_unate"))
        self.assertEqual(set(through.tables), {"cell_rise", "rise_transition", "cell_fall", "fall_transition"})
        clock = self.timing(cell, "Q", "CLK")
        self.assertEqual((clock.timing_type, clock.timing_sense), ("rising_edge", "non_unate"))
        self.assertEqual({(timing.timing_type, timing.timing_sense) for timing in cell.pin("D").timings},
                         {("setup_falling", None), ("hold_falling", None)})

        with tempfile.TemporaryDirectory() as folder:
            path = write_library(Path(folder) / "latch.lib", self.kit.header("tt"), "latch_high", [cell], GENERATOR)
            text = path.read_text()
            library = read_library(path)
        self.assertIn("latch (IQ, IQN) {", text)
        self.assertIn('enable : "CLK";', text)
        self.assertIn('data_in : "D";', text)
        self.assertIn("timing_sense : positive_unate;", text)
        [read] = library.cells
        self.assertEqual(read.sequential, Latch(enable="CLK", data_in="D"))
        self.assertEqual(self.timing(read, "Q", "D").timing_sense, "positive_unate")

    def test_transparent_low(self):
        cell = liberty_cell(self.kit, DLL.name, characterisation("falling_edge", "setup_rising", "hold_rising"))
        self.assertEqual(cell.sequential, Latch(enable="!CLK", data_in="D"))
        self.assertEqual(self.timing(cell, "Q", "D").timing_sense, "positive_unate")
        clock = self.timing(cell, "Q", "CLK")
        self.assertEqual((clock.timing_type, clock.timing_sense), ("falling_edge", "non_unate"))

        with tempfile.TemporaryDirectory() as folder:
            path = write_library(Path(folder) / "latch.lib", self.kit.header("tt"), "latch_low", [cell], GENERATOR)
            text = path.read_text()
        self.assertIn('enable : "!CLK";', text)
        self.assertIn('data_in : "D";', text)


if __name__ == "__main__":
    unittest.main()
