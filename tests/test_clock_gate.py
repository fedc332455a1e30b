import dataclasses
import math
import unittest
from unittest import mock

import numpy as np

from zulu_finnet import measure, pool
from zulu_finnet.arcs import clock_gate_enable as enable, gated_clock
from zulu_finnet.arcs.search import SearchError
from zulu_finnet.bench import FF, PS, CellModel
from zulu_finnet.cells import CELLS, Constraint
from zulu_finnet.plan import CI_CONSTRAINT_POSITIONS

ICG = CELLS["ICGx3_ASAP7_75t_R"]
VDD = 0.7
THRESHOLDS = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
              "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
              "slew_lower_threshold_pct_rise": 10.0, "slew_lower_threshold_pct_fall": 10.0,
              "slew_upper_threshold_pct_rise": 90.0, "slew_upper_threshold_pct_fall": 90.0,
              "slew_derate_from_library": 1.0}
CM = CellModel(ICG.name, "tt", "bsimcmg", None, (), (), (), VDD, 25.0, THRESHOLDS)
LOAD = 0.72 * FF
SLEW = 10 * PS
STEP = 0.25 * PS
IQ = "v(xdut.n_m3_d)"
REFERENCE = 20 * PS


def finished(value):
    """A task that asks for no runs."""
    yield from ()
    return value


def case_of(pin, timing_type, rising):
    return [case for case in enable.cases(ICG) if case[0].pin == pin and case[2] == timing_type
            and case[3] == rising][0]


ENABLING = case_of("ENA", "setup_rising", True)
DISABLING = case_of("ENA", "setup_rising", False)
HOLD_LOW = case_of("ENA", "hold_rising", True)
HOLD_HIGH = case_of("ENA", "hold_rising", False)


class Vectors(dict):
    """A plot's vectors by name, looked up as ngspice names them, in lower case."""

    def __getitem__(self, name):
        return super().__getitem__(name.lower())


def pwl(time, corners):
    return np.interp(time, [t for t, _ in corners], [v for _, v in corners])


class Bench:
    """Hand-made waveforms of one clock gate bench on the schedule of a case, offset and 10 ps slews."""

    def __init__(self, case, offset=30 * PS):
        self.case, self.offset = case, offset
        clock, data, self.judged, self.fall, self.stop = enable.schedule(CM, case, offset, SLEW, SLEW, LOAD)
        self.edge = self.judged + 0.625 * SLEW
        self.time = np.arange(0.0, self.stop + STEP / 2, STEP)
        self.clock = pwl(self.time, enable.ramps(CM, clock, 0))
        self.gclk = np.zeros_like(self.time)
        # IQ moves to the captured level 20 ps after the pin starts to move
        _, initial, captured, _ = enable.levels(ICG, case)
        self.iq = np.full_like(self.time, captured * VDD)
        self.iq[self.time < data[0][0] + 20 * PS] = initial * VDD

    def pulse(self, delay, top=VDD, rise=4 * PS):
        """GCLK crossing 50% `delay` after the CLK threshold, up to `top`, back down as CLK falls."""
        arrival = self.edge + delay
        self.gclk = pwl(self.time, [(0, 0), (arrival - rise / 2, 0), (arrival + rise / 2, top),
                                    (self.fall + 5 * PS, top), (self.fall + 15 * PS, 0)])
        return self

    def bump(self, name, at, height, width=40 * PS):
        vector = getattr(self, name)
        vector += pwl(self.time, [(0, 0), (at - width / 2, 0), (at, height), (at + width / 2, 0)])
        return self

    def result(self, drop=None, vectors=None):
        plot = Vectors({"time": self.time, "v(clk)": self.clock, "v(gclk)": self.gclk, IQ: self.iq})
        plot.update(vectors or {})
        if drop:
            del plot[drop]
        return pool.Result(key="bench", plots={"tran.raw": plot})

    def judge(self, reference=REFERENCE, **kwargs):
        return enable.judge(CM, ICG, self.case, self.result(**kwargs), self.offset, SLEW, SLEW, LOAD, reference)

    def figures(self, **kwargs):
        return enable.figures(CM, ICG, self.case, self.result(**kwargs), self.offset, SLEW, SLEW, LOAD)


# LEVELS
class Levels(unittest.TestCase):
    def test_enabling_and_disabling_edges(self):
        # (pin before its edge, IQ before, IQ captured, GCLK pulses)
        self.assertEqual(enable.levels(ICG, ENABLING), (0, 0, 1, 1))
        self.assertEqual(enable.levels(ICG, DISABLING), (1, 1, 0, 0))
        self.assertEqual(enable.levels(ICG, HOLD_LOW), (0, 0, 0, 0))
        self.assertEqual(enable.levels(ICG, HOLD_HIGH), (1, 1, 1, 1))

    def test_scan_enable_mirrors_enable(self):
        for timing_type in ICG.constraint_types:
            for rising in (True, False):
                self.assertEqual(enable.levels(ICG, case_of("SE", timing_type, rising)),
                                 enable.levels(ICG, case_of("ENA", timing_type, rising)))

    def test_a_state_that_hides_the_pin_fails(self):
        constraint = Constraint("SE", when="ENA", states=({"ENA": 1},))
        with self.assertRaises(ValueError):
            enable.levels(ICG, (constraint, constraint.states[0], "setup_rising", True))

    def test_references_only_where_gclk_pulses(self):
        self.assertEqual([enable.needs_reference(ICG, case) for case in (ENABLING, DISABLING, HOLD_LOW, HOLD_HIGH)],
                         [True, False, False, True])

    def test_state_node(self):
        self.assertEqual(enable.state_vector(ICG), IQ)
        with self.assertRaises(ValueError):
            enable.state_vector(dataclasses.replace(ICG, state_node=None))


# TESTBENCH TIMING
class Schedule(unittest.TestCase):
    def gap(self, case, offset, data_slew, clock_slew):
        clock, data, judged, fall, stop = enable.schedule(CM, case, offset, data_slew, clock_slew, LOAD)
        self.assertEqual(clock[0], (judged, clock_slew))
        self.assertGreaterEqual(data[0][0], enable.bench.START + enable.PREP_PHASE - 1e-18)
        self.assertGreater(stop, fall)
        return data[0][0] + 0.625 * data_slew - (judged + 0.625 * clock_slew)

    def test_setup_is_the_pin_before_the_clock(self):
        for offset in (41.5 * PS, -12 * PS, 700 * PS):
            self.assertAlmostEqual(self.gap(ENABLING, offset, 40 * PS, 160 * PS), -offset, delta=1e-18)

    def test_hold_is_the_pin_after_the_clock(self):
        for offset in (25 * PS, -300 * PS):
            self.assertAlmostEqual(self.gap(HOLD_HIGH, offset, 320 * PS, 5 * PS), offset, delta=1e-18)

    def test_high_phase_holds_a_late_pin_and_its_settling(self):
        # 5 ps ramps are 6.25 ps long; 200 ps settling and 12 ps/fF x 0.72 fF follow them
        _, _, judged, fall, _ = enable.schedule(CM, ENABLING, 30 * PS, 5 * PS, 5 * PS, LOAD)
        self.assertAlmostEqual((fall - judged) / PS, 6.25 + 6.25 + 200 + 8.64, places=9)
        _, data, judged, fall, _ = enable.schedule(CM, HOLD_LOW, 80 * PS, 320 * PS, 320 * PS, LOAD)
        self.assertAlmostEqual((fall - judged) / PS, 400 + 80 + 400 + 200 + 8.64, places=9)
        self.assertGreater(fall - (data[0][0] + 400 * PS), 200 * PS)

    def test_bench_drives_every_input(self):
        job = enable.job(CM, ICG, ENABLING, 30 * PS, SLEW, SLEW, LOAD)
        for line in ("VSE SE 0 dc 0", "VCLK CLK 0 pwl(", "VENA ENA 0 pwl("):
            self.assertIn(line, job.deck)
        self.assertIn(IQ, job.keep)
        with self.assertRaises(ValueError):
            enable.job(CM, dataclasses.replace(ICG, inputs=ICG.inputs + ("TE",)), ENABLING, 30 * PS, SLEW, SLEW,
                       LOAD)


# CRITERIA
class Enabling(unittest.TestCase):
    """Setup of the enabling edge: the CLK to GCLK delay at most 10% over the settled one, and a whole pulse."""

    def test_just_inside_and_past_the_pushout(self):
        self.assertTrue(Bench(ENABLING).pulse(21.99 * PS).judge())
        self.assertFalse(Bench(ENABLING).pulse(22.01 * PS).judge())

    def test_no_pulse_fails(self):
        self.assertFalse(Bench(ENABLING).judge())

    def test_pulse_must_reach_the_high_rail(self):
        self.assertTrue(Bench(ENABLING).pulse(15 * PS, top=0.9 * VDD + 0.001).judge())
        self.assertFalse(Bench(ENABLING).pulse(15 * PS, top=0.9 * VDD - 0.001).judge())

    def test_cut_pulse_fails(self):
        for depth, kept in ((0.1 * VDD - 0.001, True), (0.1 * VDD + 0.001, False)):
            bench = Bench(ENABLING).pulse(15 * PS)
            bench.bump("gclk", bench.fall - 60 * PS, -depth)
            with self.subTest(depth=depth):
                self.assertEqual(bench.judge(), kept)

    def test_pulse_cut_after_clk_falls_is_not_judged(self):
        bench = Bench(ENABLING).pulse(15 * PS)
        bench.bump("gclk", bench.fall + 30 * PS, -0.5 * VDD)
        self.assertTrue(bench.judge())

    def test_missing_reference_is_an_error(self):
        for reference in (None, 0.0, math.nan):
            with self.subTest(reference=reference), self.assertRaises(ValueError):
                Bench(ENABLING).pulse(15 * PS).judge(reference)


class HoldHigh(unittest.TestCase):
    """Hold with the pin falling after the rise: a whole pulse, its delay within 10%, and IQ kept at 1."""

    def test_just_inside_and_past_the_pushout(self):
        self.assertTrue(Bench(HOLD_HIGH).pulse(21.99 * PS).judge())
        self.assertFalse(Bench(HOLD_HIGH).pulse(22.01 * PS).judge())

    def test_cut_pulse_fails(self):
        bench = Bench(HOLD_HIGH).pulse(15 * PS)
        bench.gclk[(bench.time > bench.edge + 80 * PS) & (bench.time < bench.fall)] = 0.0
        self.assertFalse(bench.judge())

    def test_iq_at_the_end_of_the_high_phase(self):
        for error, kept in ((0.1 * VDD - 0.001, True), (0.1 * VDD + 0.001, False)):
            bench = Bench(HOLD_HIGH).pulse(15 * PS)
            bench.iq[bench.time > bench.edge + 100 * PS] = VDD - error
            with self.subTest(error=error):
                self.assertEqual(bench.judge(), kept)


class Disabling(unittest.TestCase):
    """Setup of the disabling edge, the no-edge rule: GCLK moves by less than 10% of VDD over the high
    phase and IQ ends it at 0."""

    def test_just_inside_and_past_the_gclk_limit(self):
        for height, passed in ((0.1 * VDD - 0.001, True), (0.1 * VDD + 0.001, False)):
            bench = Bench(DISABLING)
            bench.bump("gclk", bench.edge + 40 * PS, height)
            with self.subTest(height=height):
                self.assertEqual(bench.judge(), passed)

    def test_late_normal_edge_fails(self):
        bench = Bench(DISABLING).pulse(150 * PS)
        bench.iq[bench.time > bench.edge] = VDD
        self.assertFalse(bench.judge())
        self.assertFalse(Bench(DISABLING).pulse(150 * PS).judge())

    def test_iq_at_the_end_of_the_high_phase(self):
        for error, passed in ((0.1 * VDD - 0.001, True), (0.1 * VDD + 0.001, False)):
            bench = Bench(DISABLING)
            bench.iq[bench.time > bench.edge + 100 * PS] = error
            with self.subTest(error=error):
                self.assertEqual(bench.judge(), passed)

    def test_clock_feedthrough_on_iq_passes(self):
        # The CLK rise lifts the storage node by about 80 mV at 5 ps slews while the state is kept.
        bench = Bench(DISABLING)
        bench.bump("iq", bench.edge + 3 * PS, 0.08)
        self.assertTrue(bench.judge())

    def test_needs_no_reference(self):
        self.assertTrue(Bench(DISABLING).judge(None))


class HoldLow(unittest.TestCase):
    def test_just_inside_and_past_the_gclk_limit(self):
        for height, passed in ((0.1 * VDD - 0.001, True), (0.1 * VDD + 0.001, False)):
            bench = Bench(HOLD_LOW)
            bench.bump("gclk", bench.fall - 30 * PS, height)
            with self.subTest(height=height):
                self.assertEqual(bench.judge(), passed)

    def test_gclk_undershoot_counts(self):
        bench = Bench(HOLD_LOW)
        bench.bump("gclk", bench.edge + 10 * PS, -(0.1 * VDD + 0.001))
        self.assertFalse(bench.judge())

    def test_iq_left_high_fails(self):
        bench = Bench(HOLD_LOW)
        bench.iq[bench.time > bench.edge + 100 * PS] = 0.1 * VDD + 0.001
        self.assertFalse(bench.judge())


class Unjudgeable(unittest.TestCase):
    """A bench that can't be judged raises MeasureError rather than failing or passing."""

    def test_missing_waveform(self):
        for name in ("time", "v(clk)", "v(gclk)", IQ):
            with self.subTest(name=name), self.assertRaises(measure.MeasureError):
                Bench(ENABLING).pulse(15 * PS).judge(drop=name)

    def test_garbled_waveforms(self):
        bench = Bench(DISABLING)
        nan = bench.gclk.copy()
        nan[100] = np.nan
        for vectors in ({"v(gclk)": nan}, {IQ: bench.iq[:-3]}, {"time": bench.time[::-1]}, {"time": bench.time[:1],
                        "v(clk)": bench.clock[:1], "v(gclk)": bench.gclk[:1], IQ: bench.iq[:1]}):
            with self.subTest(vectors=sorted(vectors)), self.assertRaises(measure.MeasureError):
                bench.judge(vectors=vectors)

    def test_waveforms_that_end_early(self):
        bench = Bench(HOLD_LOW)
        short = bench.time < bench.fall - 10 * PS
        vectors = {"time": bench.time[short], "v(clk)": bench.clock[short], "v(gclk)": bench.gclk[short],
                   IQ: bench.iq[short]}
        with self.assertRaises(measure.MeasureError):
            bench.judge(vectors=vectors)

    def test_gclk_high_before_the_edge(self):
        bench = Bench(ENABLING).pulse(15 * PS)
        bench.gclk[bench.time < bench.judged + PS] = VDD
        with self.assertRaises(measure.MeasureError):
            bench.judge()

    def test_iq_at_the_wrong_rail_before_the_edge(self):
        for case in (ENABLING, DISABLING):
            bench = Bench(case)
            bench.iq[:] = VDD - bench.iq
            with self.subTest(case=case[2:]), self.assertRaises(measure.MeasureError):
                bench.judge()

    def test_clock_that_does_not_rise(self):
        bench = Bench(DISABLING)
        with self.assertRaises(measure.MeasureError):
            bench.judge(vectors={"v(clk)": np.zeros_like(bench.time)})

    def test_search_takes_the_error_as_a_failed_point(self):
        case = ENABLING

        def fake_run_all(jobs, keep_failures=False, **_):
            return [Bench(case).result(drop=IQ) for _ in jobs]

        with mock.patch.object(enable, "job", lambda *args: None), \
                mock.patch.object(pool, "run_all", fake_run_all), \
                mock.patch.object(enable, "references", lambda *args: finished(({(case, (0, 0)): REFERENCE}, []))):
            values, _, failures = enable.search_cases(CM, ICG, [case], (10.0,), LOAD, [[(0, 0)]])
        self.assertEqual(values[case], {})
        self.assertIn("missing waveform", failures[0]["reason"])


# SEARCH
class Search(unittest.TestCase):
    def test_runs_count_the_settled_bench_of_pulsed_cases(self):
        crossing = {ENABLING: 41.3 * PS, DISABLING: 33.1 * PS}
        tried = {case: 0 for case in crossing}

        def fake_judge(cm, spec, case, result, offset, *rest):
            tried[case] += 1
            return offset >= crossing[case]

        def fake_references(cm, spec, case_list, rows, columns, points, load, label, second):
            return (yield from finished(({(case, point): (REFERENCE if case is ENABLING else None)
                                          for case in case_list for point in points}, [])))

        with mock.patch.object(enable, "job", lambda cm, spec, case, offset, *rest: (case, offset)), \
                mock.patch.object(pool, "run_all", lambda jobs, **_: [pool.Result(key="k") for _ in jobs]), \
                mock.patch.object(enable, "references", fake_references), \
                mock.patch.object(enable, "judge", fake_judge):
            values, runs, failures = enable.search_cases(CM, ICG, [ENABLING, DISABLING], (10.0,), LOAD,
                                                         [[(0, 0)]],
                                                         start={ENABLING: {(0, 0): (40 * PS, "neighbour")},
                                                                DISABLING: {(0, 0): (35 * PS, "neighbour")}})
        self.assertEqual(failures, [])
        for case in crossing:
            self.assertGreaterEqual(values[case][0, 0], crossing[case])
            self.assertLess(values[case][0, 0] - crossing[case], 0.25 * PS)
        # the settled bench counts where GCLK pulses
        self.assertGreaterEqual(tried[ENABLING], 2 + 5)
        self.assertEqual(runs[ENABLING][0, 0], tried[ENABLING] + 1)
        self.assertEqual(runs[DISABLING][0, 0], tried[DISABLING])

    def test_reference_without_a_pulse_fails_its_point(self):
        settled = enable.settled_offset(CM, SLEW, SLEW, LOAD)

        def fake_run_all(jobs, keep_failures=False, **_):
            return [Bench(ENABLING, settled).result() for _ in jobs]

        with mock.patch.object(enable, "job", lambda *args: None), \
                mock.patch.object(pool, "run_all", fake_run_all), \
                mock.patch.object(pool, "describe", lambda results: ""):
            reference, failures = pool.drive(enable.references(CM, ICG, [ENABLING, DISABLING], (10.0,), (10.0,),
                                                               [(0, 0)], LOAD, "", {}))
        self.assertNotIn((ENABLING, (0, 0)), reference)
        self.assertIsNone(reference[DISABLING, (0, 0)])
        self.assertIn("does not pulse", failures[0]["reason"])


# ARCS
def all_values(cases, points, base=10.0):
    return {case: {point: (base + k + sum(point)) * PS for point in points} for k, case in enumerate(cases)}


class Arcs(unittest.TestCase):
    def test_names_and_layout(self):
        cases = enable.cases(ICG)
        points = [(0, 0)]
        arcs = enable.arcs_of(ICG, cases, (5.0,), (0,), all_values(cases, points),
                              {case: {(0, 0): 8} for case in cases}, [], False, {})
        self.assertEqual(sorted(arcs), ["CLK/ENA/hold_rising(!SE)", "CLK/ENA/setup_rising(!SE)",
                                        "CLK/SE/hold_rising(!ENA)", "CLK/SE/setup_rising(!ENA)"])
        arc = arcs["CLK/ENA/setup_rising(!SE)"]
        self.assertEqual(sorted(arc), ["index_1", "index_2", "pin", "procedure", "related_pin", "runs",
                                       "second_deck", "sources", "states", "tables", "timing_type", "when"])
        self.assertEqual((arc["related_pin"], arc["pin"], arc["timing_type"], arc["when"], arc["procedure"]),
                         ("CLK", "ENA", "setup_rising", "!SE", "clock_gate_enable"))
        self.assertEqual(sorted(arc["tables"]), ["fall_constraint", "rise_constraint"])
        self.assertEqual(arc["states"]["rise_constraint"], {"SE=0": [[10.0]]})
        self.assertEqual(arcs["CLK/SE/hold_rising(!ENA)"]["states"]["fall_constraint"], {"ENA=0": [[17.0]]})
        self.assertEqual(enable.EDGES, {"rise": ("rise_constraint",), "fall": ("fall_constraint",)})
        self.assertEqual(enable.TABLES, ("rise_constraint", "fall_constraint"))

    def test_failed_point_stops_bsimcmg_and_is_nan_on_ann(self):
        cases = enable.cases(ICG)
        values = all_values(cases, [(0, 0)])
        del values[DISABLING][0, 0]
        failures = [{"case": DISABLING, "point": (0, 0), "reason": "bracket"}]
        runs = {case: {} for case in cases}
        with self.assertRaises(SearchError):
            enable.arcs_of(ICG, cases, (5.0,), (0,), values, runs, failures, False)
        arc = enable.arcs_of(ICG, cases, (5.0,), (0,), values, runs, failures, True)["CLK/ENA/setup_rising(!SE)"]
        self.assertTrue(np.isnan(arc["tables"]["fall_constraint"][0][0]))
        self.assertEqual(arc["failures"][0]["reason"], "bracket")

    def test_worst_of_two_states_in_both_orders(self):
        spec = dataclasses.replace(ICG, constraints=(Constraint("ENA", when="!SE", states=({"SE": 0},)),
                                                     Constraint("TE", states=({"SE": 0}, {"SE": 1}))))
        pair = [(spec.constraints[1], state, "setup_rising", True) for state in spec.constraints[1].states]
        for first, second, expected in ((10.0, 12.0, 12.0), (14.0, 12.0, 14.0)):
            values = {pair[0]: {(0, 0): first * PS}, pair[1]: {(0, 0): second * PS}}
            arcs = enable.arcs_of(spec, pair, (5.0,), (0,), values, {case: {} for case in pair}, [], False)
            with self.subTest(first=first):
                self.assertEqual(arcs["CLK/TE/setup_rising"]["tables"]["rise_constraint"], [[expected]])


class Scope(unittest.TestCase):
    def header(self):
        slews = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)
        return mock.Mock(constraint_index=(slews, slews), delay_index=(slews, (0.72, 1.44)))

    def test_ci_positions(self):
        self.assertEqual(CI_CONSTRAINT_POSITIONS, (0, 2, 4, 5, 6))
        seen = {}

        def fake_search(cm, spec, case_list, slews, load, phases, start=None, label="", second=None, sources=None,
                        stop_on_failure=False):
            seen["phases"], seen["load"] = phases, load
            points = [point for phase in phases for point in phase]
            return (yield from finished((all_values(case_list, points), {case: {} for case in case_list}, [])))

        with mock.patch.object(enable, "search_task", fake_search):
            arcs = enable.characterise(CM, ICG, self.header(), scope="ci")["arcs"]
        self.assertEqual(seen["phases"], [[(i, j) for i in (0, 2, 4, 5, 6) for j in (0, 2, 4, 5, 6)]])
        self.assertAlmostEqual(seen["load"], 0.72 * FF)
        arc = arcs["CLK/ENA/setup_rising(!SE)"]
        cut = [5.0, 20.0, 80.0, 160.0, 320.0]
        self.assertEqual((arc["index_1"], arc["index_2"]), (cut, cut))
        self.assertEqual(arc["tables"]["rise_constraint"][1][2], 10.0 + 2 + 4)

    def test_ann_starts_from_its_committed_sample_where_it_holds_the_entry(self):
        starts = []

        def fake_search(cm, spec, case_list, slews, load, phases, start=None, label="", second=None, sources=None,
                        stop_on_failure=False):
            starts.append(start)
            points = [point for phase in phases for point in phase]
            return (yield from finished((all_values(case_list, points), {case: {} for case in case_list}, [])))

        class Sample:
            def entries(self, corner, cell, pin, related_pin, timing_type, when, table):
                return {(5.0, 5.0): 7.0 * PS, (320.0, 160.0): 9.0 * PS}

            def state_entries(self, corner, cell, arc, table, state):
                return {}

        with mock.patch.object(enable, "search_task", fake_search):
            reference = enable.characterise(CM, ICG, self.header(), scope="ci")
            # One state put 1 ps under its table at (0, 0): there it is not the worst, and starts from itself.
            arc = reference["arcs"]["CLK/ENA/setup_rising(!SE)"]
            (lowered, grid), = arc["states"]["rise_constraint"].items()
            grid[0][0] -= 1.0
            enable.characterise(CM, ICG, self.header(), scope="ci", reference=reference, committed=Sample())
        for case, by_point in starts[1].items():
            with self.subTest(case=case):
                sources = {point: source for point, (_, source) in by_point.items()}
                moved = (case[0].pin, case[2], case[3]) == ("ENA", "setup_rising", True)
                self.assertEqual((sources.pop((0, 0)), sources.pop((4, 3))),
                                 ("bsimcmg" if moved else "committed", "committed"))
                self.assertEqual(set(sources.values()), {"bsimcmg"})
                self.assertAlmostEqual(by_point[4, 3][0] / PS, 9.0, places=9)

    def test_full_scope_runs_the_ci_index_first(self):
        seen = {}

        def fake_search(cm, spec, case_list, slews, load, phases, start=None, label="", second=None, sources=None,
                        stop_on_failure=False):
            seen["phases"] = phases
            points = [point for phase in phases for point in phase]
            return (yield from finished((all_values(case_list, points), {case: {} for case in case_list}, [])))

        with mock.patch.object(enable, "search_task", fake_search):
            arcs = enable.characterise(CM, ICG, self.header())["arcs"]
        self.assertEqual(len(seen["phases"][0]) + len(seen["phases"][1]), 49)
        self.assertEqual(len(arcs["CLK/SE/hold_rising(!ENA)"]["tables"]["fall_constraint"]), 7)


# CLK TO GCLK
def gated_result(slew, load, rise_delay, fall_delay, rise_time=8 * PS, fall_time=6 * PS, drop=None, change=None):
    """Hand-made CLK and GCLK of the gated clock bench, with 50% delays and 10-90% times of GCLK; `change`
    may alter GCLK, given the time vector and the CLK rise, fall and stop times."""
    rise, fall, stop = gated_clock.schedule(CM, slew, load)
    time = np.arange(0.0, stop + STEP / 2, STEP)
    ramp = 1.25 * slew
    clock = pwl(time, [(0, 0), (rise, 0), (rise + ramp, VDD), (fall, VDD), (fall + ramp, 0)])
    up, down = rise + ramp / 2 + rise_delay, fall + ramp / 2 + fall_delay
    gclk = pwl(time, [(0, 0), (up - 0.625 * rise_time, 0), (up + 0.625 * rise_time, VDD),
                      (down - 0.625 * fall_time, VDD), (down + 0.625 * fall_time, 0)])
    if change:
        change(gclk, time, rise, fall, stop)
    names = ["time", "v(clk)", "v(gclk)"]
    vectors = [time, clock, gclk]
    if drop:
        index = names.index(drop)
        del names[index], vectors[index]
    plot = pool.Plot(names, np.stack(vectors, axis=1))
    plot.extremes = {"low": (-0.02, "v(xdut.n_m3_d)"), "high": (0.75, "v(gclk)")}
    return pool.Result(key="k", plots={"tran.raw": plot})


def sag(gclk, time, rise, fall, stop):
    gclk[(time > fall - 100 * PS) & (time < fall)] = 0.55 * VDD


def return_high(gclk, time, rise, fall, stop):
    gclk[time > stop - 50 * PS] = 0.5 * VDD


def high_from_start(gclk, time, rise, fall, stop):
    gclk[time < rise + PS] = VDD


class GatedClock(unittest.TestCase):
    def test_delays_and_transitions(self):
        figures = gated_clock.measure_point(CM, ICG, gated_result(SLEW, LOAD, 14 * PS, 11 * PS), SLEW, LOAD)
        for name, value in (("cell_rise", 14), ("cell_fall", 11), ("rise_transition", 8), ("fall_transition", 6)):
            self.assertAlmostEqual(figures[name] / PS, value, places=6)
        self.assertAlmostEqual(figures["excursion"]["above_supply_v"], 0.05)

    def test_missing_waveform_fails(self):
        for name in ("v(clk)", "v(gclk)"):
            with self.subTest(name=name), self.assertRaises(measure.MeasureError):
                gated_clock.measure_point(CM, ICG, gated_result(SLEW, LOAD, 14 * PS, 11 * PS, drop=name), SLEW, LOAD)

    def test_output_off_its_rails_fails(self):
        for change in (high_from_start, sag, return_high):
            with self.subTest(change=change.__name__), self.assertRaises(measure.MeasureError):
                gated_clock.measure_point(CM, ICG, gated_result(SLEW, LOAD, 14 * PS, 11 * PS, change=change), SLEW,
                                          LOAD)

    def test_fixed_levels_must_enable_the_gate(self):
        self.assertEqual(gated_clock.enables(ICG), {"ENA": 1, "SE": 0})
        for fixed in ({"ENA": 0, "SE": 0}, {"ENA": 1}):
            with self.subTest(fixed=fixed), self.assertRaises(ValueError):
                gated_clock.enables(dataclasses.replace(ICG, fixed=fixed))

    def test_arc_layout_and_failures(self):
        header = mock.Mock(delay_index=((5.0, 10.0), (0.72, 1.44)))
        good = [gated_result(s * PS, c * FF, 14 * PS, 11 * PS) for s in (5.0, 10.0) for c in (0.72, 1.44)]
        failed = pool.SimulationError("ngspice stopped")

        def fake_run_all(jobs, keep_failures=False, **_):
            if not keep_failures:
                raise failed
            return good[:3] + [failed]

        with mock.patch.object(pool, "run_all", fake_run_all), mock.patch.object(pool, "describe", lambda r: ""), \
                mock.patch.object(gated_clock, "job", lambda *args: None):
            with self.assertRaises(pool.SimulationError):
                gated_clock.characterise(CM, ICG, header)
            out = gated_clock.characterise(CM, ICG, header, reference={"arcs": {}})
        arc = out["arcs"]["CLK/GCLK/combinational"]
        self.assertEqual(sorted(arc), ["failures", "index_1", "index_2", "pin", "procedure", "related_pin",
                                       "tables", "timing_type"])
        self.assertEqual((arc["related_pin"], arc["pin"], arc["timing_type"], arc["procedure"]),
                         ("CLK", "GCLK", "combinational", "gated_clock"))
        self.assertEqual(sorted(arc["tables"]), sorted(gated_clock.TABLES))
        self.assertAlmostEqual(arc["tables"]["cell_rise"][0][0], 14.0, places=6)
        self.assertTrue(np.isnan(arc["tables"]["cell_fall"][1][1]))
        self.assertEqual(arc["failures"], [{"slew": 10.0, "load": 1.44, "reason": "ngspice stopped"}])
        self.assertEqual(gated_clock.EDGES, {"rise": ("cell_rise", "rise_transition"),
                                             "fall": ("cell_fall", "fall_transition")})


if __name__ == "__main__":
    unittest.main()
