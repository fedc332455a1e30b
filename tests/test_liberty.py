import dataclasses
import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from zulu_finnet.kit import Kit
from zulu_finnet.liberty import (
    Cell, FlipFlop, Latch, LibertyError, Pin, Statetable, Table, Timing, check_with_opensta,
    check_with_yosys, interpolate, read_library, write_library)

CASES = Path(__file__).resolve().parent / "cases" / "liberty"
GENERATOR = "zulu-finnet liberty stage"

# MADE-UP TABLES
# Every number below is invented for the tests and none comes from a shipped library.
SLEWS = (4, 9, 18, 36, 72, 150, 300)
LOADS = (0.6, 1.3, 2.6, 5.2, 10.4, 21, 42)
WIDE_SLEWS = (3, 6, 12, 25, 50, 100, 200, 400, 600)
WIDE_RELATED = (3, 7, 15, 30, 60, 120, 240, 480)


def ramp(base, per_slew, per_load, slews=SLEWS, loads=LOADS):
    return Table(slews, loads, [[base + per_slew * s + per_load * c for c in loads] for s in slews])


def arc(rise_base, fall_base):
    return {"cell_rise": ramp(rise_base, 0.09, 2.6), "rise_transition": ramp(6, 0.7, 4.1),
            "cell_fall": ramp(fall_base, 0.08, 2.2), "fall_transition": ramp(5, 0.6, 3.3)}


def constraints(base):
    return {"rise_constraint": ramp(base, 0.2, -0.05, WIDE_SLEWS, WIDE_RELATED),
            "fall_constraint": ramp(base + 3, 0.25, -0.04, WIDE_SLEWS, WIDE_RELATED)}


def pulse(base):
    return Table(SLEWS, (), [(base + 0.1 * s,) for s in SLEWS])


def rise_only(tables):
    return {name: tables[name] for name in ("cell_rise", "rise_transition")}


def fall_only(tables):
    return {name: tables[name] for name in ("cell_fall", "fall_transition")}


FLOP = Cell("DFFHQNx1_ASAP7_75t_R", 0.31, [
    Pin("QN", "output", function="IQN", max_capacitance=40,
        timings=[Timing("CLK", "rising_edge", "non_unate", tables=arc(17, 15))]),
    Pin("CLK", "input", max_transition=320, clock=True, capacitance=0.45, rise_capacitance=0.45,
        fall_capacitance=0.44,
        timings=[Timing("CLK", "min_pulse_width", when="D", tables={"rise_constraint": pulse(21)}),
                 Timing("CLK", "min_pulse_width", when="!D", tables={"fall_constraint": pulse(19)})]),
    Pin("D", "input", max_transition=160, capacitance=0.5123456789,
        timings=[Timing("CLK", "setup_rising", tables=constraints(8)),
                 Timing("CLK", "hold_rising", tables=constraints(-2))]),
], FlipFlop(clocked_on="CLK", next_state="D"))

RESET_FLOP = Cell("DFFASRHQNx1_ASAP7_75t_R", 0.4, [
    Pin("QN", "output", function="IQN", timings=[
        Timing("CLK", "rising_edge", "non_unate", tables=arc(19, 17)),
        Timing("RESETN", "preset", "negative_unate", tables=rise_only(arc(12, 12))),
        Timing("SETN", "clear", "positive_unate", tables=fall_only(arc(11, 11)))]),
    Pin("CLK", "input", max_transition=320, clock=True, capacitance=0.46),
    Pin("D", "input", max_transition=320, capacitance=0.52,
        timings=[Timing("CLK", "setup_rising", tables=constraints(9))]),
    Pin("RESETN", "input", max_transition=320, capacitance=0.7,
        timings=[Timing("CLK", "recovery_rising", tables=constraints(4))]),
    Pin("SETN", "input", max_transition=320, capacitance=1.1,
        timings=[Timing("CLK", "recovery_rising", tables=constraints(5))]),
], FlipFlop(clocked_on="CLK", next_state="D", clear="!RESETN", preset="!SETN",
            clear_preset_var1="L", clear_preset_var2="H"))

LATCH = Cell("DHLx1_ASAP7_75t_R", 0.22, [
    Pin("Q", "output", function="IQ", timings=[
        Timing("CLK", "rising_edge", "non_unate", tables=arc(16, 14)),
        Timing("D", "combinational", "positive_unate", tables=arc(13, 12))]),
    Pin("CLK", "input", max_transition=320, clock=True, capacitance=0.45),
    Pin("D", "input", max_transition=240, capacitance=0.55,
        timings=[Timing("CLK", "setup_falling", tables=constraints(7)),
                 Timing("CLK", "hold_falling", tables=constraints(-1))]),
], Latch(enable="CLK", data_in="D"))

GATE = Cell("ICGx3_ASAP7_75t_R", 0.3, [
    Pin("IQ", "internal", internal_node="IQ"),
    Pin("GCLK", "output", state_function="CLK & IQ", clock_gate="out", timings=[
        Timing("CLK", "combinational_rise", "positive_unate", tables=rise_only(arc(10, 9))),
        Timing("CLK", "combinational_fall", "positive_unate", tables=fall_only(arc(10, 9)))]),
    Pin("CLK", "input", max_transition=320, clock=True, clock_gate="clock", capacitance=2.1),
    Pin("ENA", "input", max_transition=320, clock_gate="enable", capacitance=0.42,
        timings=[Timing("CLK", "setup_rising", tables=constraints(6))]),
    Pin("SE", "input", max_transition=320, clock_gate="test", capacitance=0.43),
], Statetable(inputs=("CLK", "ENA", "SE"), internal="IQ",
              rows=("L L L : - : L", "L L H : - : H", "L H L : - : H", "L H H : - : H", "H - - : - : N")),
    clock_gating_integrated_cell="latch_posedge_precontrol")

CELLS = [FLOP, RESET_FLOP, LATCH, GATE]

# Hand-made 4x3 table whose corners all differ and whose surface is not a plane
HAND = Table((10, 30, 70, 150), (1, 3, 9), ((12, 15, 24), (16, 20, 31), (23, 28, 41), (35, 42, 60)))


# INTERPOLATION
class InterpolateTest(unittest.TestCase):
    def test_grid_points_are_exact(self):
        for i, slew in enumerate(HAND.index_1):
            for j, load in enumerate(HAND.index_2):
                self.assertEqual(interpolate(HAND, slew, load), HAND.values[i][j])

    def test_off_grid_in_both_axes(self):
        # x = 50 lies halfway from 30 to 70, y = 2 halfway from 1 to 3: (16 + 23 + 20 + 28) / 4
        self.assertAlmostEqual(interpolate(HAND, 50, 2), 21.75, places=12)

    def test_last_interval_of_both_axes(self):
        # dx = (90 - 70) / 80 = 1/4, dy = (7 - 3) / 6 = 2/3
        # 3/4 * 1/3 * 28 + 1/4 * 1/3 * 42 + 1/4 * 2/3 * 60 + 3/4 * 2/3 * 41 = 7 + 3.5 + 10 + 20.5
        self.assertAlmostEqual(interpolate(HAND, 90, 7), 41.0, places=12)

    def test_extrapolates_past_both_ends(self):
        # dx = (190 - 70) / 80 = 1.5, dy = (12 - 3) / 6 = 1.5 on the last interval
        # 0.25 * 28 - 0.75 * 42 + 2.25 * 60 - 0.75 * 41 = 7 - 31.5 + 135 - 30.75
        self.assertAlmostEqual(interpolate(HAND, 190, 12), 79.75, places=12)

    def test_extrapolates_below_both_starts(self):
        # dx = (0 - 10) / 20 = -0.5, dy = (0 - 1) / 2 = -0.5 on the first interval
        # 2.25 * 12 - 0.75 * 16 + 0.25 * 20 - 0.75 * 15 = 27 - 12 + 5 - 11.25
        self.assertAlmostEqual(interpolate(HAND, 0, 0), 8.75, places=12)

    def test_agrees_with_opensta(self):
        points = ((50, 2), (90, 7), (190, 12), (0.5, 0.3))
        tables = dict(arc(17, 15), cell_rise=HAND)
        cell = Cell("DFFHQNx1_ASAP7_75t_R", 0.31, [
            Pin("QN", "output", function="IQN",
                timings=[Timing("CLK", "rising_edge", "non_unate", tables=tables)]),
            Pin("CLK", "input", max_transition=320, clock=True, capacitance=0.45),
            Pin("D", "input", max_transition=320, capacitance=0.5),
        ], FlipFlop(clocked_on="CLK", next_state="D"))

        with tempfile.TemporaryDirectory() as folder:
            path = write_library(Path(folder) / "one_arc.lib", Kit().header("tt"), "one_arc", [cell],
                                 GENERATOR)
            env = dict(os.environ, LIBERTY_FILES=str(path),
                       TABLE_POINTS=" ".join(f"{slew} {load}" for slew, load in points))
            result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(CASES / "one_arc.tcl")],
                                    env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                    timeout=120)
        output = result.stdout + result.stderr
        self.assertEqual(result.returncode, 0, output)
        self.assertNotRegex(output, re.compile(r"^(warning|error)", re.I | re.M))

        # OpenSTA reports cell_rise, rise_transition, cell_fall, fall_transition per point
        reported = [float(v) for v in re.findall(r"^Table value = (\S+)", output, re.M)]
        self.assertEqual(len(reported), 4 * len(points), output)
        names = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
        for k, (slew, load) in enumerate(points):
            for n, name in enumerate(names):
                with self.subTest(slew=slew, load=load, table=name):
                    expected = interpolate(tables[name], slew, load)
                    self.assertAlmostEqual(reported[4 * k + n], expected, delta=1e-4 * max(1, abs(expected)))
        self.assertAlmostEqual(reported[0], 21.75, places=4)
        self.assertAlmostEqual(reported[8], 79.75, places=4)


# WRITE AND READ
class WriteReadTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.header = Kit().header("tt")
        cls.path = write_library(Path(cls.folder.name) / "sample.lib", cls.header, "zulu_sample", CELLS,
                                 GENERATOR)
        cls.text = cls.path.read_text()
        cls.library = read_library(cls.path)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_cells_read_back_equal(self):
        self.assertEqual(self.library.cells, CELLS)

    def test_header_reads_back_equal(self):
        self.assertEqual(self.library.header("tt"), dataclasses.replace(self.header, library="zulu_sample"))
        self.assertEqual(self.library.voltage_map, {"VDD": self.header.voltage, "VSS": 0.0})
        self.assertEqual(self.library.attributes["delay_model"], "table_lookup")

    def test_rebuild_is_byte_stable(self):
        again = write_library(Path(self.folder.name) / "again.lib", self.header, "zulu_sample",
                              self.library.cells, GENERATOR)
        self.assertEqual(again.read_bytes(), self.path.read_bytes())

    def test_first_line_says_generated(self):
        first = self.text.splitlines()[0]
        self.assertTrue(first.startswith("/*") and first.endswith("*/"))
        self.assertIn(GENERATOR, first)
        self.assertIn("ngspice", first)
        self.assertIn("not edit", first)

    def test_numbers_keep_six_digits(self):
        self.assertEqual(self.library.cell("DFFHQNx1_ASAP7_75t_R").pin("D").capacitance, 0.512346)
        self.assertIn("capacitance : 0.512346;", self.text)

    def test_tables_keep_their_own_size(self):
        setup = self.library.cell("DFFHQNx1_ASAP7_75t_R").pin("D").timings[0].tables["rise_constraint"]
        self.assertEqual((len(setup.index_1), len(setup.index_2)), (9, 8))
        self.assertEqual(len(setup.values), 9)

    def test_no_driver_waveform(self):
        self.assertNotIn("driver_waveform", self.text)

    def test_opensta_reads_cleanly(self):
        check_with_opensta([self.path])

    def test_yosys_reads_cleanly(self):
        check_with_yosys([self.path])

    def test_unpaired_delay_table_is_refused(self):
        cell = dataclasses.replace(FLOP, pins=[
            Pin("QN", "output", function="IQN",
                timings=[Timing("CLK", "rising_edge", tables={"cell_rise": ramp(17, 0.09, 2.6)})]),
            Pin("CLK", "input", max_transition=320, clock=True), Pin("D", "input", max_transition=320)])
        with self.assertRaises(LibertyError):
            write_library(Path(self.folder.name) / "unpaired.lib", self.header, "unpaired", [cell], GENERATOR)


# GARBLED AND MISSING FILES
class GarbledTest(unittest.TestCase):
    def test_control_file_reads_cleanly(self):
        library = read_library(CASES / "small.lib")
        self.assertEqual([cell.name for cell in library.cells], ["FLOP"])
        check_with_opensta([CASES / "small.lib"])
        check_with_yosys([CASES / "small.lib"])

    def test_garbled_files_raise(self):
        for name in ("unbalanced_braces", "short_row", "missing_index", "stray_token", "unknown_related_pin"):
            with self.subTest(name=name), self.assertRaises(LibertyError):
                read_library(CASES / f"{name}.lib")

    def test_missing_file_raises(self):
        missing = CASES / "no_such.lib"
        for reader in (read_library, check_with_opensta, check_with_yosys):
            with self.subTest(reader=reader.__name__), self.assertRaises(LibertyError):
                reader(missing)

    def test_opensta_warning_raises(self):
        with self.assertRaisesRegex(LibertyError, "port CLK not found"):
            check_with_opensta([CASES / "unknown_related_pin.lib"])

    def test_tool_syntax_error_raises(self):
        for check in (check_with_opensta, check_with_yosys):
            with self.subTest(check=check.__name__), self.assertRaises(LibertyError):
                check([CASES / "unbalanced_braces.lib"])


# KIT LIBRARY
class KitTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        kit = Kit()
        cls.header = kit.header("tt")
        cls.library = read_library(kit.seq_liberty("tt"))

    def test_header_matches_kit_reader(self):
        self.assertEqual(self.library.header("tt"), self.header)

    def test_flop_clock_to_output_tables(self):
        cell = self.library.cell("DFFHQNx1_ASAP7_75t_R")
        self.assertEqual(cell.sequential.clocked_on, "CLK")
        timing, = [t for t in cell.pin("QN").timings if t.timing_type == "rising_edge"]
        self.assertEqual(timing.related_pin, "CLK")
        self.assertEqual(set(timing.tables), {"cell_rise", "rise_transition", "cell_fall", "fall_transition"})
        for name, table in timing.tables.items():
            with self.subTest(table=name):
                self.assertEqual((table.index_1, table.index_2), self.header.delay_index)
                for row in table.values:
                    self.assertEqual(list(row), sorted(row))

    def test_flop_constraint_tables(self):
        types = {t.timing_type: t for t in self.library.cell("DFFHQNx1_ASAP7_75t_R").pin("D").timings}
        self.assertLessEqual({"setup_rising", "hold_rising"}, set(types))
        table = types["setup_rising"].tables["rise_constraint"]
        self.assertEqual((table.index_1, table.index_2), self.header.constraint_index)


if __name__ == "__main__":
    unittest.main()


# THE COMMITTED SAMPLE
class SampleKeepsItsGroups(unittest.TestCase):
    """The committed sample without its constraint groups (a copy in tests/cases) against the sample now: the
    header, the templates, each pin's own attributes and every timing group it held are unchanged; new
    groups may be added (design review DR14). The copy is cut from the sample that the device models and
    netlists of the day write, so it is cut again when either changes; it was last cut when stage B moved
    to bound shares and the resistor floor came in, and its pins' max_transition and the header's
    default_max_transition were added to the copy when the writer began to write them."""

    BEFORE = CASES / "before_constraints"
    SAMPLE = Path(__file__).resolve().parents[1] / "lib"

    def compare(self, before, now):
        self.assertEqual(before.attributes, now.attributes)
        self.assertEqual(before.templates, now.templates)
        self.assertEqual(before.operating_conditions, now.operating_conditions)
        for cell in before.cells:
            current = now.cell(cell.name)
            self.assertEqual((cell.area, cell.sequential), (current.area, current.sequential))
            for pin in cell.pins:
                fresh = current.pin(pin.name)
                for name in ("direction", "function", "clock", "capacitance", "rise_capacitance",
                             "fall_capacitance", "max_capacitance", "max_transition"):
                    self.assertEqual(getattr(pin, name), getattr(fresh, name), f"{pin.name} {name}")
                for timing in pin.timings:
                    self.assertIn(timing, fresh.timings, f"{pin.name} lost a timing group from {timing.related_pin}")

    def test_both_models(self):
        for model in ("bsimcmg", "ann"):
            with self.subTest(model=model):
                before = read_library(self.BEFORE / f"{model}_tt_DFFHQNx1_ASAP7_75t_R.lib")
                now = read_library(self.SAMPLE / model / "tt" / "DFFHQNx1_ASAP7_75t_R.lib")
                self.compare(before, now)

    def test_every_input_limit_is_the_kits_last_slew(self):
        # Every arc of the sample is on the kit's own 7-point slew axis, so each input's limit and the
        # header's default are its last point.
        header = Kit().header("tt")
        last = max(header.delay_index[0][-1], header.constraint_index[0][-1], header.constraint_index[1][-1])
        self.assertEqual(last, 320.0)
        for path in sorted(self.SAMPLE.glob("*/tt/*.lib")):
            library = read_library(path)
            with self.subTest(library=path.name):
                self.assertEqual(float(library.attributes["default_max_transition"]), last)
                for cell in library.cells:
                    for pin in cell.pins:
                        if pin.direction == "input":
                            self.assertEqual(pin.max_transition, last, f"{cell.name} {pin.name}")

    def test_a_changed_group_is_found(self):
        before = read_library(self.BEFORE / "ann_tt_DFFHQNx1_ASAP7_75t_R.lib")
        changed = read_library(self.BEFORE / "ann_tt_DFFHQNx1_ASAP7_75t_R.lib")
        timing = changed.cell("DFFHQNx1_ASAP7_75t_R").pin("QN").timings[0]
        table = timing.tables["cell_rise"]
        values = [list(row) for row in table.values]
        values[3][4] += 0.001
        timing.tables["cell_rise"] = Table(table.index_1, table.index_2, values)
        with self.assertRaises(AssertionError):
            self.compare(before, changed)


# ONE-FLOP DESIGN
class OneFlop(unittest.TestCase):
    """OpenSTA's setup and hold at flop/D against a hand calculation of the library's tables at 30 ps on D
    and 60 ps on CLK, off the grid on both axes, on made-up tables whose corners all differ."""

    INDEX = (5.0, 40.0, 320.0)
    # At (30, 60): rows 5 and 40 at 25/35, columns 40 and 320 at 20/280.
    VALUES = {"setup_rising": ([[10.0, 4.0, -12.0], [18.0, 10.0, -5.0], [43.0, 32.0, 10.0]],
                               [[3.0, -8.0, -47.0], [10.0, -1.0, -41.0], [43.0, 31.0, -14.0]]),
              "hold_rising": ([[-4.0, 1.0, 16.0], [-10.0, -5.0, 10.0], [-28.0, -21.0, -5.0]],
                              [[12.0, 22.0, 56.0], [6.0, 16.0, 51.0], [-9.0, 1.0, 44.0]])}

    def cell(self, kinds=("setup_rising", "hold_rising"), shift=0.0):
        timings = []
        for kind in kinds:
            rise, fall = self.VALUES[kind]
            timings.append(Timing("CLK", kind, tables={
                "rise_constraint": Table(self.INDEX, self.INDEX, [[v + shift for v in row] for row in rise]),
                "fall_constraint": Table(self.INDEX, self.INDEX, fall)}))
        return Cell("DFFHQNx1_ASAP7_75t_R", 0.31, [
            Pin("QN", "output", function="IQN", max_capacitance=40,
                timings=[Timing("CLK", "rising_edge", "non_unate", tables=arc(17, 15))]),
            Pin("CLK", "input", max_transition=320, clock=True, capacitance=0.45),
            Pin("D", "input", max_transition=320, capacitance=0.5, timings=timings),
        ], FlipFlop(clocked_on="CLK", next_state="D"))

    def run_check(self, written, told):
        from zulu_finnet import stages

        with tempfile.TemporaryDirectory() as folder:
            target = write_library(Path(folder) / f"{written.name}.lib", Kit().header("tt"), "one_cell_case",
                                   [written], GENERATOR)
            stages.one_flop(told, target)
            import json
            return json.loads(target.with_suffix(".one_flop.json").read_text())

    def test_hand_interpolation(self):
        found = self.run_check(self.cell(), self.cell())
        # setup rise: at CLK 40, 4 + 5/7 * 6 = 8.2857; at CLK 320, -12 + 5/7 * 7 = -7; then
        # 8.2857 + 1/14 * (-15.2857) = 7.1939
        self.assertAlmostEqual(found["setup rise"], 4 + 30 / 7 - (1 / 14) * (12 + 4 + 30 / 7 - 5), delta=1e-3)
        # hold fall: at CLK 40, 22 - 5/7 * 6 = 17.7143; at CLK 320, 56 - 5/7 * 5 = 52.4286
        self.assertAlmostEqual(found["hold fall"], 17.7143 + (52.4286 - 17.7143) / 14, delta=1e-3)
        # with the axes exchanged the hold fall would be 6 + 10 * 5/7 - ... (about 11.9): far from this
        self.assertGreater(found["hold fall"], 19.0)

    def test_table_that_differs_just_past_the_limit_fails(self):
        from zulu_finnet.stages import StageFailure

        self.assertIn("setup rise", self.run_check(self.cell(shift=0.0005), self.cell()))
        with self.assertRaises(StageFailure):
            self.run_check(self.cell(shift=0.002), self.cell())

    def test_missing_hold_is_seen(self):
        from zulu_finnet.stages import StageFailure

        found = self.run_check(self.cell(kinds=("setup_rising",)), self.cell(kinds=("setup_rising",)))
        self.assertIsNone(found["hold rise"])
        with self.assertRaises(StageFailure):
            self.run_check(self.cell(kinds=("setup_rising",)), self.cell())

    def test_missing_design_fails(self):
        from zulu_finnet.liberty.tools import one_flop_checks

        with tempfile.TemporaryDirectory() as folder:
            target = write_library(Path(folder) / "flop.lib", Kit().header("tt"), "one_flop_case", [self.cell()],
                                   GENERATOR)
            with self.assertRaises(LibertyError):
                one_flop_checks(target, Path(folder) / "absent.v", 30, 60)



class OneLatch(OneFlop):
    """The same check on DHLx1, whose setup OpenSTA prints only in its time borrowing information: the same
    tables as setup_falling and hold_falling, with the latch's own arcs and group."""

    def cell(self, kinds=("setup_rising", "hold_rising"), shift=0.0):
        timings = []
        for kind in kinds:
            rise, fall = self.VALUES[kind]
            timings.append(Timing("CLK", kind.replace("rising", "falling"), tables={
                "rise_constraint": Table(self.INDEX, self.INDEX, [[v + shift for v in row] for row in rise]),
                "fall_constraint": Table(self.INDEX, self.INDEX, fall)}))
        return Cell("DHLx1_ASAP7_75t_R", 0.29, [
            Pin("Q", "output", function="IQ", max_capacitance=40,
                timings=[Timing("CLK", "rising_edge", "non_unate", tables=arc(17, 15)),
                         Timing("D", "combinational", "positive_unate", tables=arc(12, 11))]),
            Pin("CLK", "input", max_transition=320, clock=True, capacitance=0.45),
            Pin("D", "input", max_transition=320, capacitance=0.5, timings=timings),
        ], Latch(enable="CLK", data_in="D"))

    def test_setup_comes_from_the_borrowing_information(self):
        from zulu_finnet.liberty.tools import BORROW_LINE, CHECK_LINE

        self.assertIsNotNone(BORROW_LINE.match("library setup time                      7.3648"))
        self.assertIsNone(CHECK_LINE.match("library setup time                      7.3648"))
        self.assertIsNone(BORROW_LINE.match("library setup time   7.3648  12.0"))


class SlewLimits(unittest.TestCase):
    """max_transition on every input pin and default_max_transition in the header: written, read back, and
    checked by OpenSTA on a one-cell design, where a slew just past a pin's limit must be a violation."""

    def cell(self, clock_limit=320.0, data_limit=160.0):
        return Cell("DFFHQNx1_ASAP7_75t_R", 0.31, [
            Pin("QN", "output", function="IQN", max_capacitance=40,
                timings=[Timing("CLK", "rising_edge", "non_unate", tables=arc(17, 15))]),
            Pin("CLK", "input", max_transition=clock_limit, clock=True, capacitance=0.45),
            Pin("D", "input", max_transition=data_limit, capacitance=0.5,
                timings=[Timing("CLK", "setup_rising", tables=constraints(8))]),
        ], FlipFlop(clocked_on="CLK", next_state="D"))

    def written(self, folder, cells):
        return write_library(Path(folder) / "limits.lib", Kit().header("tt"), "limits_case", cells, GENERATOR)

    def test_default_is_the_largest_pin_limit_in_both_orders(self):
        from zulu_finnet.liberty.writer import default_max_transition

        self.assertEqual(default_max_transition([self.cell(320.0, 160.0)]), 320.0)
        self.assertEqual(default_max_transition([self.cell(160.0, 320.0)]), 320.0)
        self.assertEqual(default_max_transition([self.cell(160.0, 80.0), self.cell(40.0, 240.0)]), 240.0)

    def test_written_and_read_back(self):
        with tempfile.TemporaryDirectory() as folder:
            library = read_library(self.written(folder, [self.cell(320.0, 160.0)]))
        self.assertEqual(library.attributes["default_max_transition"], "320")
        cell = library.cell("DFFHQNx1_ASAP7_75t_R")
        self.assertEqual((cell.pin("CLK").max_transition, cell.pin("D").max_transition), (320.0, 160.0))
        self.assertIsNone(cell.pin("QN").max_transition)

    def test_input_without_a_limit_is_refused(self):
        cell = self.cell()
        cell.pin("D").max_transition = None
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(LibertyError):
            self.written(folder, [cell])

    def test_limit_not_above_zero_is_refused(self):
        with self.assertRaises(LibertyError):
            Pin("D", "input", max_transition=0.0)

    def test_largest_characterised_slews(self):
        from zulu_finnet.liberty.builder import largest_slews

        data = {"arcs": {
            "CLK/QN/rising_edge": {"procedure": "clock_to_output", "pin": "QN", "related_pin": "CLK",
                                   "index_1": [5.0, 80.0, 300.0], "index_2": [0.72, 46.08]},
            "CLK/D/setup_rising": {"procedure": "setup_hold", "pin": "D", "related_pin": "CLK",
                                   "index_1": [5.0, 160.0, 250.0], "index_2": [5.0, 40.0, 320.0]},
            "D/Q/combinational": {"procedure": "d_to_q", "pin": "Q", "related_pin": "D",
                                  "index_1": [5.0, 200.0], "index_2": [0.72, 46.08]}}}
        # CLK: 300 from its delay arc, 320 from the constraint's related axis; D: 250 constrained, 200 delay.
        self.assertEqual(largest_slews(data), {"CLK": 320.0, "D": 250.0})
        data["arcs"]["CLK/D/setup_rising"]["index_2"] = [5.0, 40.0, 290.0]
        data["arcs"]["D/Q/combinational"]["index_1"] = [5.0, 260.0]
        self.assertEqual(largest_slews(data), {"CLK": 300.0, "D": 260.0})

    def test_input_with_no_characterised_slew_fails(self):
        from zulu_finnet.liberty.builder import liberty_cell

        data = {"capacitance": {"CLK": {"rise": 0.4, "fall": 0.4}, "D": {"rise": 0.5, "fall": 0.5}},
                "arcs": {"CLK/QN/rising_edge": {
                    "procedure": "clock_to_output", "pin": "QN", "related_pin": "CLK", "timing_type": "rising_edge",
                    "index_1": [5.0, 320.0], "index_2": [0.72, 46.08],
                    "tables": {name: [[1.0, 2.0], [3.0, 4.0]] for name in
                               ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}}}}
        kit = mock.Mock()
        kit.area.return_value = 0.3
        with self.assertRaises(LibertyError):
            liberty_cell(kit, "DFFHQNx1_ASAP7_75t_R", data)
        data["arcs"]["CLK/D/setup_rising"] = {
            "procedure": "setup_hold", "pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
            "index_1": [5.0, 160.0], "index_2": [5.0, 320.0],
            "tables": {name: [[1.0, 2.0], [3.0, 4.0]] for name in ("rise_constraint", "fall_constraint")}}
        built = liberty_cell(kit, "DFFHQNx1_ASAP7_75t_R", data)
        self.assertEqual((built.pin("CLK").max_transition, built.pin("D").max_transition), (320.0, 160.0))

    def run_check(self, written, told):
        from zulu_finnet import stages

        with tempfile.TemporaryDirectory() as folder:
            target = self.written(folder, [written])
            stages.slew_limits(told, target)
            import json
            return json.loads(target.with_suffix(".slew_limit.json").read_text())

    def test_opensta_reports_one_ps_past_each_limit(self):
        found = self.run_check(self.cell(320.0, 160.0), self.cell(320.0, 160.0))
        self.assertEqual(found["every input at its max_transition"], {})
        self.assertEqual(found["D 1 ps past its max_transition"], {"flop/D": [160.0, 161.0]})
        self.assertEqual(found["CLK 1 ps past its max_transition"], {"flop/CLK": [320.0, 321.0]})

    def test_a_limit_the_library_does_not_hold_fails(self):
        from zulu_finnet.stages import StageFailure

        # The library holds D at 160 ps; a check that expects 161 ps sees no violation at 161 ps.
        with self.assertRaises(StageFailure):
            self.run_check(self.cell(320.0, 160.0), self.cell(320.0, 161.0))
        # ... and one that expects 159 ps sees a violation with every input at its limit.
        with self.assertRaises(StageFailure):
            self.run_check(self.cell(320.0, 160.0), self.cell(320.0, 159.0))

    def test_garbled_report_fails(self):
        from zulu_finnet.liberty import tools

        with tempfile.TemporaryDirectory() as folder:
            target = self.written(folder, [self.cell()])
            design = Path(folder) / "one_cell.v"
            design.write_text(tools.one_cell_design("DFFHQNx1_ASAP7_75t_R", ("CLK", "D"), "QN"))
            slews = {"clk": 320.0, "d": 161.0}
            self.assertEqual(tools.slew_violations(target, design, "clk", slews), {"flop/D": (160.0, 161.0)})
            for output in ("=== max slew violators\nflop/D  160.0000  161.0000  -1.0000 VIOLATED\n=== end\n",
                           "=== max slew violators\nflop/D  160.0000  161.0000  -1.0000 (VIOLATED)\n",
                           "=== max slew violators\nflop/D  160.0000  161.0000  +1.0000 (VIOLATED)\n=== end\n"):
                with self.subTest(output=output), mock.patch.object(tools, "_run", return_value=output):
                    with self.assertRaises(LibertyError):
                        tools.slew_violations(target, design, "clk", slews)
            with self.assertRaises(LibertyError):
                tools.slew_violations(target, Path(folder) / "absent.v", "clk", slews)
            with self.assertRaises(LibertyError):
                tools.slew_violations(target, design, "clk", {"d": 100.0})
