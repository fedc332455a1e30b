import copy
import dataclasses
import json
import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path
from types import SimpleNamespace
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


# CLOCK GATE AND PULSE WIDTHS
# Stand-ins for the procedures that are not yet registered; a registered one is used as it is.
CONSTRAINT_EDGES = {"rise": ("rise_constraint",), "fall": ("fall_constraint",)}
STAND_INS = {"gated_clock": SimpleNamespace(EDGES={"rise": ("cell_rise", "rise_transition"),
                                                   "fall": ("cell_fall", "fall_transition")}),
             "clock_gate_enable": SimpleNamespace(EDGES=CONSTRAINT_EDGES),
             "min_pulse_width": SimpleNamespace(EDGES=CONSTRAINT_EDGES)}
ICG = "ICGx3_ASAP7_75t_R"


def procedures():
    from zulu_finnet.arcs import PROCEDURES

    return mock.patch.dict(PROCEDURES, {kind: stand_in for kind, stand_in in STAND_INS.items()
                                        if kind not in PROCEDURES})


def icg_data():
    return json.loads((CASES / "icg_characterisation.json").read_text())


def built_cell(cell, data, comparison=None):
    from zulu_finnet.liberty.builder import liberty_cell

    kit = mock.Mock()
    kit.area.return_value = 0.29
    with procedures():
        return liberty_cell(kit, cell, data, comparison)


def written(folder, cells, name="case"):
    return write_library(Path(folder) / f"{cells[0].name}.lib", Kit().header("tt"), f"{name}_case", cells,
                         GENERATOR)


def shifted(cell, pin_name, timing_type, table_name, shift):
    """A copy of the cell with one table moved by `shift` ps everywhere."""
    cell = copy.deepcopy(cell)
    for timing in cell.pin(pin_name).timings:
        if timing.timing_type == timing_type:
            table = timing.tables[table_name]
            timing.tables[table_name] = Table(table.index_1, table.index_2,
                                              [[v + shift for v in row] for row in table.values])
    return cell


class ClockGateCell(unittest.TestCase):
    """ICGx3 built from made-up characterisation data: its statetable, clock gate roles and arcs, written and
    read back, and read by OpenSTA and Yosys."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.built = built_cell(ICG, icg_data())
        cls.path = written(cls.folder.name, [cls.built])
        cls.text = cls.path.read_text()
        cls.cell = read_library(cls.path).cell(ICG)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_statetable_rows_follow_the_spec(self):
        from zulu_finnet.cells import CELLS as SPECS
        from zulu_finnet.liberty.builder import statetable_rows

        spec = SPECS[ICG]
        self.assertEqual(statetable_rows(spec), ("L L L : - : L", "L L H : - : H", "L H L : - : H",
                                                 "L H H : - : H", "H - - : - : N"))
        self.assertEqual(statetable_rows(dataclasses.replace(spec, next_state="ENA & !SE")),
                         ("L L L : - : L", "L L H : - : L", "L H L : - : H", "L H H : - : L", "H - - : - : N"))
        with self.assertRaises(LibertyError):
            statetable_rows(dataclasses.replace(spec, next_state="ENA | TE"))

    def test_reads_back_equal(self):
        self.assertEqual(self.cell, self.built)

    def test_statetable_and_roles_read_back(self):
        cell = self.cell
        self.assertEqual(cell.sequential, Statetable(
            inputs=("CLK", "ENA", "SE"), internal="IQ",
            rows=("L L L : - : L", "L L H : - : H", "L H L : - : H", "L H H : - : H", "H - - : - : N")))
        self.assertEqual(cell.clock_gating_integrated_cell, "latch_posedge_precontrol")
        self.assertEqual({pin.name: pin.clock_gate for pin in cell.pins},
                         {"CLK": "clock", "ENA": "enable", "SE": "test", "GCLK": "out", "IQ": None})
        self.assertEqual({pin.name: pin.clock for pin in cell.pins},
                         {"CLK": True, "ENA": False, "SE": False, "GCLK": False, "IQ": False})
        gclk, state = cell.pin("GCLK"), cell.pin("IQ")
        self.assertEqual((gclk.state_function, gclk.function), ("CLK & IQ", None))
        self.assertEqual((state.direction, state.internal_node, state.timings), ("internal", "IQ", []))
        self.assertIn('state_function : "CLK & IQ";', self.text)
        self.assertIn("clock_gate_enable_pin : true;", self.text)

    def test_arcs(self):
        cell = self.cell
        timing, = cell.pin("GCLK").timings
        self.assertEqual((timing.related_pin, timing.timing_type, timing.timing_sense),
                         ("CLK", "combinational", "positive_unate"))
        self.assertEqual(set(timing.tables), {"cell_rise", "rise_transition", "cell_fall", "fall_transition"})
        for pin, other in (("ENA", "SE"), ("SE", "ENA")):
            with self.subTest(pin=pin):
                found = {(t.timing_type, t.when, t.timing_sense, t.related_pin) for t in cell.pin(pin).timings}
                self.assertEqual(found, {("setup_rising", f"!{other}", None, "CLK"),
                                         ("hold_rising", f"!{other}", None, "CLK")})
        self.assertEqual(cell.pin("GCLK").max_capacitance, 46.08)

    def test_opensta_and_yosys_read_cleanly(self):
        check_with_opensta([self.path])
        check_with_yosys([self.path])

    def test_a_gate_needs_one_test_pin(self):
        from zulu_finnet.cells import CELLS as SPECS
        from zulu_finnet.liberty.builder import clock_gate_roles

        spec = SPECS[ICG]
        self.assertEqual(clock_gate_roles(spec), {"CLK": "clock", "ENA": "enable", "SE": "test", "GCLK": "out"})
        for inputs in (("CLK", "ENA"), ("CLK", "ENA", "SE", "TE")):
            with self.subTest(inputs=inputs), self.assertRaises(LibertyError):
                clock_gate_roles(dataclasses.replace(spec, inputs=inputs))


class PulseArcs(unittest.TestCase):
    """min_pulse_width arcs: a timing group on the pin with 1-D tables, and the comparison's filter."""

    NAME = "CLK/CLK/min_pulse_width"

    def comparison(self, data, **edges):
        found = {"arcs": {name: {"edges": {"rise": True, "fall": True}} for name in data["arcs"]}}
        found["arcs"][self.NAME]["edges"].update(edges)
        return found

    def test_written_as_a_timing_group_with_1d_tables(self):
        built = built_cell(ICG, icg_data())
        timing, = built.pin("CLK").timings
        self.assertEqual((timing.related_pin, timing.timing_type, timing.timing_sense, timing.when),
                         ("CLK", "min_pulse_width", None, None))
        self.assertEqual(timing.tables["rise_constraint"],
                         Table((5, 20, 80, 320), (), ((31,), (38,), (75,), (290,))))
        with tempfile.TemporaryDirectory() as folder:
            path = written(folder, [built])
            text = path.read_text()
            read, = read_library(path).cell(ICG).pin("CLK").timings
        self.assertEqual(read, timing)
        self.assertEqual(read.tables["fall_constraint"].dimensions, 1)
        clock = text[text.index("pin (CLK)"):text.index("pin (ENA)")]
        self.assertIn("timing_type : min_pulse_width;", clock)
        self.assertIn('rise_constraint (ramp_pulse) {\n          index_1 ("5, 20, 80, 320");\n'
                      '          values ("31, 38, 75, 290");', clock)
        self.assertNotRegex(text, r"min_pulse_width\s*\(|constraint_high|constraint_low")

    def test_comparison_filter_applies(self):
        data = icg_data()
        built = built_cell(ICG, data, self.comparison(data, fall=False))
        timing, = built.pin("CLK").timings
        self.assertEqual(set(timing.tables), {"rise_constraint"})
        built = built_cell(ICG, data, self.comparison(data, rise=False))
        self.assertEqual(set(built.pin("CLK").timings[0].tables), {"fall_constraint"})
        built = built_cell(ICG, data, self.comparison(data, rise=False, fall=False))
        self.assertEqual(built.pin("CLK").timings, [])

    def test_one_sense_of_a_latch(self):
        data = icg_data()
        del data["arcs"][self.NAME]["tables"]["fall_constraint"]
        comparison = {"arcs": {name: {"edges": {"rise": True, "fall": True}} for name in data["arcs"]}}
        del comparison["arcs"][self.NAME]["edges"]["fall"]
        for given in (None, comparison):
            with self.subTest(comparison=given is not None):
                timing, = built_cell(ICG, data, given).pin("CLK").timings
                self.assertEqual(set(timing.tables), {"rise_constraint"})

    def test_an_edge_with_part_of_its_tables_is_refused(self):
        data = icg_data()
        del data["arcs"]["CLK/GCLK/combinational"]["tables"]["rise_transition"]
        with self.assertRaises(LibertyError):
            built_cell(ICG, data)
        data = icg_data()
        data["arcs"][self.NAME]["tables"] = {}
        with self.assertRaises(LibertyError):
            built_cell(ICG, data)


class SlewLimitsPerPin(unittest.TestCase):
    """max_transition from every slew axis: a delay arc's input slew on its related pin, both axes of a
    clock gate's constraints, and a pulse width's slew on its own pin."""

    def data(self, delay=320.0, related=300.0, pulse=280.0, enable=250.0, test=240.0):
        return {"arcs": {
            "CLK/GCLK/combinational": {"procedure": "gated_clock", "pin": "GCLK", "related_pin": "CLK",
                                       "index_1": [5.0, delay], "index_2": [0.72, 46.08],
                                       "tables": {"cell_rise": [], "rise_transition": []}},
            "CLK/ENA/setup_rising(!SE)": {"procedure": "clock_gate_enable", "pin": "ENA", "related_pin": "CLK",
                                          "index_1": [5.0, enable], "index_2": [5.0, related],
                                          "tables": {"rise_constraint": []}},
            "CLK/SE/hold_rising(!ENA)": {"procedure": "clock_gate_enable", "pin": "SE", "related_pin": "CLK",
                                         "index_1": [5.0, test], "index_2": [5.0, 40.0],
                                         "tables": {"fall_constraint": []}},
            "CLK/CLK/min_pulse_width": {"procedure": "min_pulse_width", "pin": "CLK", "related_pin": "CLK",
                                        "index_1": [5.0, pulse], "index_2": [],
                                        "tables": {"rise_constraint": []}}}}

    def test_each_axis_sets_the_limit_in_turn(self):
        from zulu_finnet.liberty.builder import largest_slews

        self.assertEqual(largest_slews(self.data()), {"CLK": 320.0, "ENA": 250.0, "SE": 240.0})
        self.assertEqual(largest_slews(self.data(delay=280.0, related=320.0, pulse=300.0))["CLK"], 320.0)
        self.assertEqual(largest_slews(self.data(delay=280.0, related=300.0, pulse=320.0))["CLK"], 320.0)
        self.assertEqual(largest_slews(self.data(enable=240.0, test=250.0)),
                         {"CLK": 320.0, "ENA": 240.0, "SE": 250.0})

    def test_written_per_pin(self):
        data = icg_data()
        data["arcs"]["CLK/ENA/setup_rising(!SE)"]["index_1"] = [5.0, 40.0, 160.0]
        data["arcs"]["CLK/ENA/hold_rising(!SE)"]["index_1"] = [5.0, 40.0, 200.0]
        data["arcs"]["CLK/CLK/min_pulse_width"]["index_1"] = [5.0, 20.0, 80.0, 400.0]
        built = built_cell(ICG, data)
        self.assertEqual({pin.name: pin.max_transition for pin in built.pins},
                         {"CLK": 400.0, "ENA": 200.0, "SE": 320.0, "GCLK": None, "IQ": None})

    def test_an_unknown_procedure_is_refused(self):
        from zulu_finnet.liberty.builder import largest_slews

        data = self.data()
        data["arcs"]["CLK/CLK/min_pulse_width"]["procedure"] = "recovery_removal"
        with self.assertRaises(LibertyError):
            largest_slews(data)


class ClockGateCheck(unittest.TestCase):
    """OpenSTA's clock gating setup and hold at ENA and SE against a hand calculation of the made-up tables at
    30 ps on the pin and 60 ps on CLK: off the grid (5, 40, 320 ps) on both axes, CLK in the last interval."""

    def run_check(self, written_cell, told):
        from zulu_finnet import stages

        with tempfile.TemporaryDirectory() as folder:
            target = written(folder, [written_cell], "clock_gate")
            stages.clock_gate_check(told, target)
            return json.loads(target.with_suffix(".clock_gate.json").read_text())

    def test_hand_interpolation(self):
        built = built_cell(ICG, icg_data())
        for pin in ("ENA", "SE"):
            for timing in built.pin(pin).timings:
                for table in timing.tables.values():
                    corners = [table.values[i][j] for i in (0, -1) for j in (0, -1)]
                    self.assertEqual(len(set(corners)), 4, f"{pin} {timing.timing_type}")
        found = self.run_check(built, built)
        self.assertEqual((found["ENA"]["levels"], found["SE"]["levels"]), ({"se": 0}, {"ena": 0}))
        # ENA setup rise: at CLK 40, 33 + 5/7 * 3; at CLK 320, 18 + 5/7 * 2; then 1/14 of the way between
        self.assertAlmostEqual(found["ENA"]["setup rise"], 35.142857 + (19.428571 - 35.142857) / 14, delta=1e-3)
        # ENA hold fall: at CLK 40, 13 - 5/7 * 3; at CLK 320, 30 - 5/7 * 4
        self.assertAlmostEqual(found["ENA"]["hold fall"], 10.857143 + (27.142857 - 10.857143) / 14, delta=1e-3)
        # with the axes exchanged the hold fall would be about 7.1
        self.assertGreater(found["ENA"]["hold fall"], 11.0)
        self.assertAlmostEqual(found["SE"]["setup fall"], 31 + 5 / 7 * 2 + (14 + 5 / 7 * 3 - 31 - 5 / 7 * 2) / 14,
                               delta=1e-3)

    def test_table_that_differs_just_past_the_limit_fails(self):
        from zulu_finnet.stages import StageFailure

        built = built_cell(ICG, icg_data())
        for pin, kind, table in (("ENA", "setup_rising", "rise_constraint"), ("ENA", "hold_rising", "fall_constraint"),
                                 ("SE", "setup_rising", "fall_constraint")):
            with self.subTest(pin=pin, kind=kind, table=table):
                self.run_check(shifted(built, pin, kind, table, 0.0005), built)
                with self.assertRaises(StageFailure):
                    self.run_check(shifted(built, pin, kind, table, 0.002), built)

    def test_no_check_at_the_enable_fails(self):
        from zulu_finnet.stages import StageFailure

        built = built_cell(ICG, icg_data())
        bare = copy.deepcopy(built)
        bare.pin("ENA").timings = []
        with self.assertRaises(StageFailure):
            self.run_check(bare, built)
        with self.assertRaisesRegex(StageFailure, "checks no setup or hold"):
            self.run_check(bare, bare)
        held = copy.deepcopy(built)
        for timing in held.pin("ENA").timings:
            timing.when = "SE"
        with self.assertRaisesRegex(StageFailure, "checks no setup or hold"):
            self.run_check(built, held)

    def test_missing_hold_is_seen(self):
        from zulu_finnet.stages import StageFailure

        built = built_cell(ICG, icg_data())
        setup_only = copy.deepcopy(built)
        setup_only.pin("ENA").timings = [t for t in built.pin("ENA").timings if t.timing_type == "setup_rising"]
        found = self.run_check(setup_only, setup_only)
        self.assertIsNone(found["ENA"]["hold rise"])
        with self.assertRaises(StageFailure):
            self.run_check(setup_only, built)

    def test_case_levels(self):
        from zulu_finnet.liberty.tools import case_levels

        self.assertEqual(case_levels("!SE"), {"se": 0})
        self.assertEqual(case_levels("ENA & !SE"), {"ena": 1, "se": 0})
        self.assertEqual(case_levels(None), {})
        for when in ("SE | ENA", "!(SE)", "SE & !SE"):
            with self.subTest(when=when), self.assertRaises(LibertyError):
                case_levels(when)

    def test_garbled_report_fails(self):
        from zulu_finnet.liberty import tools

        section = """Startpoint: ena (input port clocked by clk)
Endpoint: flop (rising clock gating-check end-point clocked by clk)
Path Group: clk
Path Type: {kind}

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock clk (rise edge)
   0.0000    0.0000 {mark} ena (in)
   0.0000    0.0000 {mark} flop/ENA (ICGx3_ASAP7_75t_R)
             0.0000   data arrival time
{time:9.4f} {time:9.4f}   clock clk (rise edge)
          {time:9.4f} ^ flop/CLK (ICGx3_ASAP7_75t_R)
{delay:9.4f} {required:9.4f}   library {check} time
           {required:9.4f}   slack (MET)
"""

        def report(skip=None, **changes):
            parts = []
            for kind, edge in (("max", "rise"), ("max", "fall"), ("min", "rise"), ("min", "fall")):
                if (kind, edge) == skip:
                    continue
                time, delay = (1000.0, -16.5) if kind == "max" else (0.0, 2.25)
                text = section.format(kind=kind, mark="^" if edge == "rise" else "v", time=time, delay=delay,
                                      required=time + delay, check="setup" if kind == "max" else "hold")
                for old, new in changes.items():
                    text = text.replace(old.replace("_", " "), new)
                parts.append(f"=== {kind} {edge}\n{text}")
            return "\n".join(parts) + "\n=== end\n"

        with tempfile.TemporaryDirectory() as folder:
            path = written(folder, [built_cell(ICG, icg_data())])
            design = Path(folder) / "one_cell.v"
            design.write_text(tools.one_cell_design(ICG, ("CLK", "ENA", "SE"), "GCLK"))
            with mock.patch.object(tools, "_run", return_value=report()):
                self.assertEqual(tools.clock_gate_checks(path, design, "ENA", 30, 60),
                                 {("setup", "rise"): 16.5, ("setup", "fall"): 16.5, ("hold", "rise"): 2.25,
                                  ("hold", "fall"): 2.25})
            garbled = {"a section left out": report(skip=("min", "fall")),
                       "no end marker": report().replace("=== end\n", ""),
                       "a line not read": report(**{"0.0000   data arrival time": "data arrival time"}),
                       "an ordinary endpoint": report(**{"clock gating-check end-point": "flip-flop"}),
                       "another startpoint": report(**{"Startpoint: ena": "Startpoint: se"}),
                       "no check line": report(library_setup_time="library setup"),
                       "the wrong edge": report(**{"v flop/ENA": "^ flop/ENA"}),
                       "the wrong path type": report(**{"Path Type: min": "Path Type: max"})}
            for case, output in garbled.items():
                with self.subTest(case=case), mock.patch.object(tools, "_run", return_value=output):
                    with self.assertRaises(LibertyError):
                        tools.clock_gate_checks(path, design, "ENA", 30, 60)
            with self.assertRaises(LibertyError):
                tools.clock_gate_checks(path, Path(folder) / "absent.v", "ENA", 30, 60)


class PulseWidthCheck(unittest.TestCase):
    """OpenSTA's minimum pulse width check with pulses 0.5 ps under and over the written width at 60 ps
    (between grid points) and 200 ps (the last interval) on made-up tables."""

    # At 60 ps, 2/3 of the way from 20 to 80 ps; at 200 ps, half way from 80 to 320 ps.
    WIDTHS = {("high", 60): 38 + 2 / 3 * 37, ("high", 200): 75 + 215 / 2,
              ("low", 60): 33 + 2 / 3 * 33, ("low", 200): 66 + 204 / 2}

    def flop(self, senses=("rise_constraint", "fall_constraint"), shift=0.0):
        index = (5.0, 40.0, 320.0)
        values = {"rise_constraint": [(30.0 + shift,), (47.0 + shift,), (300.0 + shift,)],
                  "fall_constraint": [(25.0,), (41.0,), (280.0,)]}
        return Cell("DFFHQNx1_ASAP7_75t_R", 0.31, [
            Pin("QN", "output", function="IQN", max_capacitance=40,
                timings=[Timing("CLK", "rising_edge", "non_unate", tables=arc(17, 15))]),
            Pin("CLK", "input", max_transition=320, clock=True, capacitance=0.45, timings=[
                Timing("CLK", "min_pulse_width", tables={name: Table(index, (), values[name]) for name in senses})]),
            Pin("D", "input", max_transition=320, capacitance=0.5,
                timings=[Timing("CLK", "setup_rising", tables=constraints(8))]),
        ], FlipFlop(clocked_on="CLK", next_state="D"))

    def run_check(self, written_cell, told):
        from zulu_finnet import stages

        with tempfile.TemporaryDirectory() as folder:
            target = written(folder, [written_cell], "pulse_width")
            stages.pulse_width_check(told, target)
            return json.loads(target.with_suffix(".pulse_width.json").read_text())

    def test_clock_gate_just_under_and_over(self):
        built = built_cell(ICG, icg_data())
        found = self.run_check(built, built)
        self.assertEqual(len(found), 4)
        for (sense, slew), width in self.WIDTHS.items():
            with self.subTest(sense=sense, slew=slew):
                case = found[f"CLK {sense} pulse at {slew} ps"]
                self.assertAlmostEqual(case["width"], width, places=9)
                self.assertAlmostEqual(case["under"]["required"], width, delta=1e-3)
                self.assertAlmostEqual(case["under"]["actual"], width - 0.5, delta=1e-3)
                self.assertAlmostEqual(case["over"]["actual"], width + 0.5, delta=1e-3)
                self.assertEqual((case["under"]["violated"], case["over"]["violated"]), (True, False))

    def test_flop_both_senses(self):
        found = self.run_check(self.flop(), self.flop())
        # high at 60 ps: 47 + 20/280 * 253; low at 200 ps: 41 + 160/280 * 239
        self.assertAlmostEqual(found["CLK high pulse at 60 ps"]["width"], 47 + 253 / 14, places=9)
        self.assertAlmostEqual(found["CLK low pulse at 200 ps"]["under"]["required"], 41 + 239 * 4 / 7, delta=1e-3)
        self.assertEqual(len(found), 4)

    def test_table_that_differs_just_past_the_limit_fails(self):
        from zulu_finnet.stages import StageFailure

        self.run_check(self.flop(shift=0.0005), self.flop())
        for shift in (0.002, -0.002, 0.6, -0.6):
            with self.subTest(shift=shift), self.assertRaises(StageFailure):
                self.run_check(self.flop(shift=shift), self.flop())

    def test_a_sense_the_library_lacks_fails(self):
        from zulu_finnet.stages import StageFailure

        found = self.run_check(self.flop(senses=("rise_constraint",)), self.flop(senses=("rise_constraint",)))
        self.assertEqual(sorted(found), ["CLK high pulse at 200 ps", "CLK high pulse at 60 ps"])
        with self.assertRaises(StageFailure):
            self.run_check(self.flop(senses=("rise_constraint",)), self.flop())
        with self.assertRaisesRegex(StageFailure, "no min_pulse_width table"):
            self.run_check(self.flop(senses=()), self.flop(senses=()))

    def test_clock_passing_through_the_gate_is_not_checked(self):
        from zulu_finnet.liberty import tools

        with tempfile.TemporaryDirectory() as folder:
            path = written(folder, [built_cell(ICG, icg_data())])
            design = Path(folder) / "one_cell.v"
            design.write_text(tools.one_cell_design(ICG, ("CLK", "ENA", "SE"), "GCLK"))
            least, violators = tools.pulse_width_violations(path, design, "CLK", 60, "high", 40, ("GCLK",))
            self.assertEqual((set(least), set(violators)), ({("flop/CLK", "high")}, {("flop/CLK", "high")}))
            with self.assertRaisesRegex(LibertyError, "checks no pulse width"):
                tools.pulse_width_violations(path, design, "CLK", 60, "high", 40)

    def test_garbled_report_fails(self):
        from zulu_finnet.liberty import tools

        frame = ("                                      Required    Actual\n"
                 "Pin                                      Width     Width     Slack\n"
                 "------------------------------------------------------------------\n")
        under = "flop/CLK (high)                        62.6667   62.1667   -0.5000 (VIOLATED)\n"

        def report(least, violators):
            return f"=== least slack\n{least}\n=== violators\n{violators}\n=== end\n"

        with tempfile.TemporaryDirectory() as folder:
            path = written(folder, [self.flop()])
            design = Path(folder) / "one_cell.v"
            design.write_text(tools.one_cell_design("DFFHQNx1_ASAP7_75t_R", ("CLK", "D"), "QN"))
            with mock.patch.object(tools, "_run", return_value=report(frame + under, frame + under)):
                self.assertEqual(tools.pulse_width_violations(path, design, "CLK", 60, "high", 62.1667),
                                 ({("flop/CLK", "high"): (62.6667, 62.1667)},) * 2)
            garbled = {"no end marker": report(frame + under, frame + under).replace("=== end\n", ""),
                       "markers out of order": "=== violators\n=== least slack\n=== end\n",
                       "no check": report("", ""),
                       "a line not read": report(frame + under.replace("(high)", "[high]"), ""),
                       "slack not actual less required": report(frame + under.replace("-0.5000", "-0.4000"), ""),
                       "a violation with positive slack": report(
                           frame + under.replace("62.1667   -0.5000", "63.1667    0.5000"), ""),
                       "a line twice": report(frame + under + under, "")}
            for case, output in garbled.items():
                with self.subTest(case=case), mock.patch.object(tools, "_run", return_value=output):
                    with self.assertRaises(LibertyError):
                        tools.pulse_width_violations(path, design, "CLK", 60, "high", 62.1667)
            for sense, width in (("middle", 50.0), ("high", 0.0), ("high", 1000.0)):
                with self.subTest(sense=sense, width=width), self.assertRaises(LibertyError):
                    tools.pulse_width_violations(path, design, "CLK", 60, sense, width)
            with self.assertRaises(LibertyError):
                tools.pulse_width_violations(path, Path(folder) / "absent.v", "CLK", 60, "high", 50)
