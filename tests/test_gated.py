import math
import re
import tempfile
import unittest
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from tests.test_borrow import crossings, edit_section, replaced, times, without
from zulu_finnet import gated
from zulu_finnet.bench import PS
from zulu_finnet.gated import GatedPathError
from zulu_finnet.liberty import Table, read_library

CASES = Path(__file__).resolve().parent / "cases" / "gated"
REPORT = (CASES / "report.txt").read_text()
FLOP_LIBRARY = CASES / f"{gated.FLOP}.lib"
GATE_LIBRARY = CASES / f"{gated.GATE}.lib"
LIBRARIES = (FLOP_LIBRARY, GATE_LIBRARY)
SECTIONS = ("path rise", "gating rise", "path fall", "gating fall")

VDD = 0.7
THRESHOLDS = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
              "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
              "slew_lower_threshold_pct_rise": 10.0, "slew_lower_threshold_pct_fall": 10.0,
              "slew_upper_threshold_pct_rise": 90.0, "slew_upper_threshold_pct_fall": 90.0,
              "slew_derate_from_library": 1.0}
CELL = SimpleNamespace(vdd=VDD, thresholds=THRESHOLDS)


# LIBRARY EDITS
def timing_group(lines, pin, timing_type):
    """Line range of the only timing group of `timing_type` in the pin group of `pin`."""
    heads = [i for i, line in enumerate(lines) if line.strip() == f"pin ({pin}) {{"]
    if len(heads) != 1:
        raise AssertionError(f"{len(heads)} pin groups of {pin}")
    marks = []
    depth = 0
    for i in range(heads[0], len(lines)):
        if lines[i].strip() == f"timing_type : {timing_type};":
            marks.append(i)
        depth += lines[i].count("{") - lines[i].count("}")
        if depth == 0:
            break
    if len(marks) != 1:
        raise AssertionError(f"{len(marks)} timing groups of type {timing_type} on {pin}")
    start = max(i for i in range(marks[0]) if lines[i].strip() == "timing () {")
    depth = 0
    for end in range(start, len(lines)):
        depth += lines[end].count("{") - lines[end].count("}")
        if depth == 0:
            return range(start, end + 1)
    raise AssertionError("unclosed timing group")


def value_rows(lines, group, name):
    """Line numbers of the value rows of table `name` in the group."""
    head = [i for i in group if re.match(rf"\s*{name} \(\w+\) \{{$", lines[i])]
    if len(head) != 1:
        raise AssertionError(f"no single {name} table in the group")
    i = head[0]
    while not lines[i].strip().startswith("values ("):
        i += 1
    rows = []
    i += 1
    while lines[i].strip() != ");":
        rows.append(i)
        i += 1
    return rows


def scale_values(text, pin, timing_type, name, factor, entry=None):
    """`text` with table `name` multiplied by `factor`, or with only its (row, column) `entry` multiplied."""
    lines = text.splitlines(True)
    for k, i in enumerate(value_rows(lines, timing_group(lines, pin, timing_type), name)):
        row = re.search(r'"([^"]*)"', lines[i])
        values = [float(value) for value in row.group(1).split(",")]
        values = [factor * value if entry is None or (k, j) == entry else value for j, value in enumerate(values)]
        lines[i] = lines[i][:row.start(1)] + ", ".join(f"{value:.10g}" for value in values) + lines[i][row.end(1):]
    return "".join(lines)


def swap_tables(text, pin, timing_type, first, second):
    lines = text.splitlines(True)
    names = {f"{first} (": f"{second} (", f"{second} (": f"{first} ("}
    pattern = re.compile("|".join(re.escape(name) for name in names))
    for i in timing_group(lines, pin, timing_type):
        lines[i] = pattern.sub(lambda match: names[match.group(0)], lines[i])
    return "".join(lines)


def table(path, cell, pin, timing_type, name):
    timing, = [timing for timing in read_library(path).cell(cell).pin(pin).timings
               if timing.timing_type == timing_type]
    return timing.tables[name]


# REPORT EDITS
def restated_arrival(text, header, old, new):
    """`text` with the arrival of one section moved from `old` to `new` in its two lines, and its slack
    moved with it, so that the summary still agrees."""
    def change(body):
        line = f"{old}   data arrival time"
        if body.count(line) != 2:
            raise AssertionError(f"{line!r} is not in the section twice")
        slack = re.search(r"^\s*(\S+)\s+slack \(MET\)$", body, re.M)
        moved = float(slack.group(1)) - (float(new) - float(old))
        body = body[:slack.start(1)] + f"{moved:.4f}" + body[slack.end(1):]
        return body.replace(line, f"{new}   data arrival time")
    return edit_section(text, header, change)


# REPORT PARSING
class ParseReport(unittest.TestCase):
    def setUp(self):
        self.report = gated.parse_report(REPORT)

    def test_four_sections(self):
        self.assertEqual(set(self.report), {("path", "rise"), ("path", "fall"), ("gating", "rise"),
                                            ("gating", "fall")})

    def test_times(self):
        expected = {("path", "rise"): (85.8951, 500.0, 414.1049, None),
                    ("path", "fall"): (85.5125, 500.0, 414.4875, None),
                    ("gating", "rise"): (72.026, 461.564, 389.5381, 38.436),
                    ("gating", "fall"): (72.3075, 466.7128, 394.4053, 33.2872)}
        for key, times in expected.items():
            with self.subTest(key=key):
                section = self.report[key]
                self.assertEqual((section["arrival"], section["required"], section["slack"], section["setup"]), times)

    def test_launching_clock_edge_is_recorded(self):
        for key, section in self.report.items():
            with self.subTest(key=key):
                self.assertEqual(section["launch"], {"edge": "clock clk (rise edge)", "time": 0.0})

    def test_capture_flop_on_the_inverted_clock_fails(self):
        # A CLK to GCLK arc written negative_unate clocks the capture flop by clk' from the clock's fall.
        text = REPORT.replace("Startpoint: capture (rising edge-triggered flip-flop clocked by clk)",
                              "Startpoint: capture (rising edge-triggered flip-flop clocked by clk')")
        with self.assertRaisesRegex(GatedPathError, "flip-flop clocked by clk'"):
            gated.parse_report(text)

    def test_pins_of_the_clock_path_through_the_gate(self):
        for edge in ("rise", "fall"):
            with self.subTest(edge=edge):
                self.assertEqual(list(self.report["path", edge]["pins"]),
                                 ["clk", "gate/CLK", "gate/GCLK", "capture/CLK", "capture/QN", "dout"])
                self.assertEqual(self.report["path", edge]["clock_pins"], {})

    def test_pins_of_the_gating_check(self):
        for edge in ("rise", "fall"):
            with self.subTest(edge=edge):
                self.assertEqual(list(self.report["gating", edge]["pins"]),
                                 ["clk", "launch/CLK", "launch/QN", "gate/ENA"])
                self.assertEqual(list(self.report["gating", edge]["clock_pins"]), ["clk", "gate/CLK"])

    def test_gate_and_capture_pins(self):
        pins = self.report["path", "fall"]["pins"]
        self.assertEqual(pins["gate/GCLK"], {"cap": 4.4698, "slew": 42.2813, "delay": 24.3956, "time": 24.3956,
                                             "sense": "rise"})
        self.assertEqual(pins["capture/QN"], {"cap": 1.0, "slew": 22.2298, "delay": 61.1169, "time": 85.5125,
                                              "sense": "fall"})
        self.assertEqual(pins["capture/CLK"], {"cap": None, "slew": 42.2813, "delay": 0.0, "time": 24.3956,
                                               "sense": "rise"})

    def test_launch_output(self):
        expected = {"rise": {"cap": 3.41, "slew": 42.5831, "delay": 72.026, "time": 72.026, "sense": "rise"},
                    "fall": {"cap": 3.43, "slew": 40.0247, "delay": 72.3075, "time": 72.3075, "sense": "fall"}}
        for edge, pin in expected.items():
            with self.subTest(edge=edge):
                self.assertEqual(self.report["gating", edge]["pins"]["launch/QN"], pin)

    def test_clock_steps(self):
        steps = self.report["gating", "rise"]["steps"]
        self.assertEqual(steps["library setup time"], {"delay": -38.436, "time": 461.564})
        self.assertEqual(steps["clock clk (rise edge)"], {"delay": 500.0, "time": 500.0})
        self.assertEqual(self.report["path", "rise"]["steps"]["output external delay"], {"delay": 0.0, "time": 500.0})

    def test_missing_section_fails(self):
        for header in SECTIONS:
            with self.subTest(header=header), self.assertRaisesRegex(GatedPathError, "3 of 4 sections"):
                gated.parse_report(edit_section(REPORT, header, lambda body: "").replace(f"=== {header}\n", ""))

    def test_repeated_section_fails(self):
        start = REPORT.index("=== gating fall")
        with self.assertRaisesRegex(GatedPathError, "two gating fall"):
            gated.parse_report(REPORT + REPORT[start:])

    def test_no_paths_found_fails(self):
        for header in SECTIONS:
            with self.subTest(header=header), self.assertRaisesRegex(GatedPathError, "finds no"):
                gated.parse_report(edit_section(REPORT, header, lambda body: "No paths found.\n\n"))

    def test_section_without_arrival_fails(self):
        for header in SECTIONS:
            with self.subTest(header=header), self.assertRaises(GatedPathError):
                gated.parse_report(edit_section(REPORT, header, without("data arrival time")))

    def test_section_without_required_time_fails(self):
        for header in SECTIONS:
            with self.subTest(header=header), self.assertRaises(GatedPathError):
                gated.parse_report(edit_section(REPORT, header, without("data required time")))
        # the section stops after its arrival and clock path
        with self.assertRaisesRegex(GatedPathError, "no required time"):
            gated.parse_report(edit_section(REPORT, "gating rise", lambda body: body[:body.index("library setup")]
                                            + "library setup time\n"))

    def test_section_without_slack_fails(self):
        for header in SECTIONS:
            with self.subTest(header=header), self.assertRaisesRegex(GatedPathError, "no slack"):
                gated.parse_report(edit_section(REPORT, header, without("slack (MET)")))

    def test_gating_without_library_setup_fails(self):
        for header in ("gating rise", "gating fall"):
            with self.subTest(header=header), self.assertRaisesRegex(GatedPathError, "library setup time"):
                gated.parse_report(edit_section(REPORT, header, without("library setup time")))

    def test_path_without_output_delay_fails(self):
        for header in ("path rise", "path fall"):
            with self.subTest(header=header), self.assertRaisesRegex(GatedPathError, "output external delay"):
                gated.parse_report(edit_section(REPORT, header, without("output external delay")))

    def test_truncated_section_fails(self):
        # the section stops after its last pin line, before the arrival
        cut = {"path rise": "85.8951 ^ dout (out)\n", "gating fall": "72.3075 v gate/ENA (ICGx3_ASAP7_75t_R)\n"}
        for header, last in cut.items():
            with self.subTest(header=header), self.assertRaisesRegex(GatedPathError, "no arrival time"):
                gated.parse_report(edit_section(REPORT, header, lambda body: body[:body.index(last) + len(last)]))

    def test_other_endpoint_fails(self):
        for header, old, new in (("gating rise", "gate (rising clock gating-check end-point clocked by clk)",
                                  "gate (rising edge-triggered flip-flop clocked by clk)"),
                                 ("path fall", "dout (output port clocked by clk)", "capture/D (rising edge)")):
            with self.subTest(header=header), self.assertRaisesRegex(GatedPathError, "ends at"):
                gated.parse_report(edit_section(REPORT, header, replaced(old, new)))
        with self.assertRaisesRegex(GatedPathError, "ends at None"):
            gated.parse_report(edit_section(REPORT, "path rise", without("Endpoint:")))

    def test_other_startpoint_fails(self):
        for header, old, new in (("gating fall", "launch (rising edge-triggered flip-flop clocked by clk)",
                                  "din (input port clocked by clk)"),
                                 ("path rise", "capture (rising edge-triggered flip-flop clocked by clk)",
                                  "launch (rising edge-triggered flip-flop clocked by clk)")):
            with self.subTest(header=header), self.assertRaisesRegex(GatedPathError, "starts at"):
                gated.parse_report(edit_section(REPORT, header, replaced(old, new)))
        with self.assertRaisesRegex(GatedPathError, "starts at None"):
            gated.parse_report(edit_section(REPORT, "gating rise", without("Startpoint:")))

    def test_garbled_lines_fail(self):
        lines = ("   4.4698   42.2813   24.3956   24.3956 ? gate/GCLK (ICGx3_ASAP7_75t_R)\n",
                 "   4.4698   42.2813   24.3956   24.3956 ^ gate/GCLK\n",
                 "            42.2813   24.3956 ^ gate/GCLK (ICGx3_ASAP7_75t_R)\n",
                 "                      12.0000   36.3956   wire delay\n",
                 "                       0.0000    0.0000   clock network delay (ideal)\n",
                 "                     250.0000  250.0000   clock clk (fall edge)\n",
                 "                       0.0000    0.0000   output external delay\n")
        anchors = {"path rise": "            42.2813    0.0000   24.3956 ^ capture/CLK",
                   "gating fall": "                       0.0000  500.0000   clock reconvergence pessimism"}
        for header, anchor in anchors.items():
            for line in lines:
                with self.subTest(header=header, line=line), self.assertRaisesRegex(GatedPathError, "cannot read"):
                    gated.parse_report(edit_section(REPORT, header, replaced(anchor, line + anchor)))

    def test_repeated_step_fails(self):
        line = "                     -38.4360  461.5640   library setup time\n"
        with self.assertRaisesRegex(GatedPathError, "cannot read"):
            gated.parse_report(edit_section(REPORT, "gating rise", replaced(line, line + line)))

    def test_summary_that_disagrees_fails(self):
        for old, new in (("-85.8951   data arrival time", "-85.8952   data arrival time"),
                         ("-------\n                               500.0000   data required time",
                          "-------\n                               500.0001   data required time")):
            with self.subTest(old=old), self.assertRaisesRegex(GatedPathError, "cannot read"):
                gated.parse_report(edit_section(REPORT, "path rise", replaced(old, new)))

    def test_slack_off_the_times_fails(self):
        # 461.5640 - 72.0260 = 389.5380
        for slack, passes in (("389.5479", True), ("389.5481", False), ("389.5281", True), ("389.5279", False)):
            text = edit_section(REPORT, "gating rise", replaced("389.5381   slack", f"{slack}   slack"))
            with self.subTest(slack=slack):
                if passes:
                    gated.parse_report(text)
                else:
                    with self.assertRaisesRegex(GatedPathError, "slack"):
                        gated.parse_report(text)

    def test_violated_slack_is_read(self):
        text = edit_section(REPORT, "path rise", replaced("414.1049   slack (MET)", "-14.1049   slack (VIOLATED)"))
        with self.assertRaisesRegex(GatedPathError, "slack of -14.1049"):
            gated.parse_report(text)


# LIBERTY SUM
class LibertySum(unittest.TestCase):
    def setUp(self):
        self.folder = Path(self.enterContext(tempfile.TemporaryDirectory()))
        self.report = gated.parse_report(REPORT)

    def copy(self, source, text=None):
        path = self.folder / source.name
        path.write_text(source.read_text() if text is None else text)
        return path

    def assertMisses(self, libraries, expected, report=None):
        """check_sum fails naming exactly the `expected` figures ("rise gate", "fall load on en")."""
        with self.assertRaises(GatedPathError) as caught:
            gated.check_sum(libraries, self.report if report is None else report)
        self.assertEqual(set(re.findall(r"^OpenSTA's (.+?) (?:is|requires) ", str(caught.exception), re.M)),
                         set(expected))

    def test_gate_delay_by_hand(self):
        # cell_rise between slews 20 and 80 ps and loads 0.72 and 5.76 fF: dx = 10 / 60, dy = 3.7498 / 5.04
        dx, dy = 1 / 6, 3.7498 / 5.04
        by_hand = (1 - dx) * (1 - dy) * 14.3568 + dx * (1 - dy) * 19.2432 + dx * dy * 32.1456 + (1 - dx) * dy * 26.6544
        self.assertAlmostEqual(by_hand, 24.395708, places=6)
        for edge in ("rise", "fall"):
            with self.subTest(edge=edge):
                self.assertAlmostEqual(gated.liberty_sum(LIBRARIES, self.report, edge)["gate"], by_hand, places=9)
                self.assertAlmostEqual(self.report["path", edge]["pins"]["gate/GCLK"]["delay"], by_hand, delta=0.0005)

    def test_gating_setup_by_hand(self):
        # rise_constraint between ENA slews 40 and 320 ps and CLK slews 5 and 40 ps
        dx, dy = 2.5831 / 280, 25 / 35
        by_hand = (1 - dx) * (1 - dy) * 44 + dx * (1 - dy) * 61 + dx * dy * 52 + (1 - dx) * dy * 36
        self.assertAlmostEqual(gated.liberty_sum(LIBRARIES, self.report, "rise")["setup"], by_hand, places=9)
        self.assertAlmostEqual(self.report["gating", "rise"]["setup"], by_hand, delta=0.0005)

    def test_arrival_is_the_sum_of_the_stages(self):
        for edge in ("rise", "fall"):
            with self.subTest(edge=edge):
                summed = gated.liberty_sum(LIBRARIES, self.report, edge)
                pins = self.report["path", edge]["pins"]
                self.assertEqual(summed["arrival"], summed["gate"] + summed["capture"])
                self.assertAlmostEqual(summed["arrival"], self.report["path", edge]["arrival"], delta=0.001)
                self.assertAlmostEqual(summed["capture"], pins["capture/QN"]["delay"], delta=0.001)
                self.assertAlmostEqual(summed["gate_slew"], pins["capture/CLK"]["slew"], delta=0.001)

    def test_check_sum_passes_the_case(self):
        rows = gated.check_sum(LIBRARIES, self.report)
        self.assertEqual(set(rows), {"rise", "fall"})
        self.assertEqual(rows["rise"]["sta"], {"gate": 24.3956, "gate_slew": 42.2813, "capture": 61.4995,
                                               "arrival": 85.8951, "launch": 72.026, "launch_slew": 42.5831,
                                               "setup": 38.436})
        self.assertEqual(rows["fall"]["sta"], {"gate": 24.3956, "gate_slew": 42.2813, "capture": 61.1169,
                                               "arrival": 85.5125, "launch": 72.3075, "launch_slew": 40.0247,
                                               "setup": 33.2872})

    def test_unchanged_copies_pass(self):
        gated.check_sum([self.copy(FLOP_LIBRARY), self.copy(GATE_LIBRARY)], self.report)

    def test_arrival_just_inside_and_just_past_the_tolerance(self):
        # the summed rise arrival is 85.895234 ps against 85.8951 printed
        for printed, passes in (("85.9050", True), ("85.9054", False), ("85.8853", True), ("85.8851", False)):
            text = restated_arrival(REPORT, "path rise", "85.8951", printed)
            with self.subTest(printed=printed):
                self.assertEqual(gated.parse_report(text)["path", "rise"]["arrival"], float(printed))
                if passes:
                    gated.check_sum(LIBRARIES, gated.parse_report(text))
                else:
                    self.assertMisses(LIBRARIES, {"rise arrival"}, gated.parse_report(text))

    def test_fall_arrival_alone_past_the_tolerance_fails(self):
        text = restated_arrival(REPORT, "path fall", "85.5125", "85.5227")
        self.assertMisses(LIBRARIES, {"fall arrival"}, gated.parse_report(text))

    def test_gate_rise_and_fall_exchanged_fails(self):
        gate = self.copy(GATE_LIBRARY, swap_tables(GATE_LIBRARY.read_text(), "GCLK", "combinational", "cell_rise",
                                                   "cell_fall"))
        self.assertNotEqual(table(gate, gated.GATE, "GCLK", "combinational", "cell_rise"),
                            table(GATE_LIBRARY, gated.GATE, "GCLK", "combinational", "cell_rise"))
        # gclk rises on both edges of dout
        self.assertMisses([FLOP_LIBRARY, gate], {"rise gate", "fall gate", "rise arrival", "fall arrival"})

    def test_gate_transitions_exchanged_fails(self):
        gate = self.copy(GATE_LIBRARY, swap_tables(GATE_LIBRARY.read_text(), "GCLK", "combinational",
                                                   "rise_transition", "fall_transition"))
        # capture is timed at the slew OpenSTA reports, so its delay still agrees
        self.assertMisses([FLOP_LIBRARY, gate], {"rise gate_slew", "fall gate_slew", "rise slew at capture/CLK",
                                                 "fall slew at capture/CLK"})

    def test_flop_rise_and_fall_exchanged_fails(self):
        flop = self.copy(FLOP_LIBRARY, swap_tables(FLOP_LIBRARY.read_text(), "QN", "rising_edge", "cell_rise",
                                                   "cell_fall"))
        self.assertMisses([flop, GATE_LIBRARY], {"rise capture", "fall capture", "rise launch", "fall launch",
                                                 "rise arrival", "fall arrival"})

    def test_flop_transitions_exchanged_fails(self):
        flop = self.copy(FLOP_LIBRARY, swap_tables(FLOP_LIBRARY.read_text(), "QN", "rising_edge", "rise_transition",
                                                   "fall_transition"))
        self.assertMisses([flop, GATE_LIBRARY], {"rise launch_slew", "fall launch_slew", "rise slew at gate/ENA",
                                                 "fall slew at gate/ENA"})

    def test_setup_rise_and_fall_exchanged_fails(self):
        gate = self.copy(GATE_LIBRARY, swap_tables(GATE_LIBRARY.read_text(), "ENA", "setup_rising", "rise_constraint",
                                                   "fall_constraint"))
        self.assertMisses([FLOP_LIBRARY, gate], {"rise setup", "fall setup", "rise gating check",
                                                 "fall gating check"})

    def test_test_pin_setup_is_not_taken(self):
        # SE's setup tables are not on the path, so an exchange there changes nothing
        gate = self.copy(GATE_LIBRARY, swap_tables(GATE_LIBRARY.read_text(), "SE", "setup_rising", "rise_constraint",
                                                   "fall_constraint"))
        gated.check_sum([FLOP_LIBRARY, gate], self.report)

    def test_gate_table_doubled_fails(self):
        gate = self.copy(GATE_LIBRARY, scale_values(GATE_LIBRARY.read_text(), "GCLK", "combinational", "cell_rise", 2))
        self.assertEqual(table(gate, gated.GATE, "GCLK", "combinational", "cell_rise").values[0][0], 2 * 13.1352)
        self.assertMisses([FLOP_LIBRARY, gate], {"rise gate", "fall gate", "rise arrival", "fall arrival"})

    def test_one_doubled_value_fails(self):
        # (row 1, column 1) is a corner of the cell both edges are interpolated in; (row 3, column 2) is not
        cases = (("GCLK", "combinational", "cell_rise", (1, 1),
                  {"rise gate", "fall gate", "rise arrival", "fall arrival"}),
                 ("ENA", "setup_rising", "fall_constraint", (1, 0), {"fall setup", "fall gating check"}))
        for pin, timing_type, name, entry, expected in cases:
            gate = self.copy(GATE_LIBRARY, scale_values(GATE_LIBRARY.read_text(), pin, timing_type, name, 2, entry))
            with self.subTest(name=name):
                self.assertMisses([FLOP_LIBRARY, gate], expected)
        gate = self.copy(GATE_LIBRARY, scale_values(GATE_LIBRARY.read_text(), "GCLK", "combinational", "cell_rise", 2,
                                                    (3, 2)))
        gated.check_sum([FLOP_LIBRARY, gate], self.report)

    def test_flop_fall_doubled_fails(self):
        flop = self.copy(FLOP_LIBRARY, scale_values(FLOP_LIBRARY.read_text(), "QN", "rising_edge", "cell_fall", 2))
        self.assertMisses([flop, GATE_LIBRARY], {"fall capture", "fall launch", "fall arrival"})

    def test_setup_axes_exchanged_does_not_give_opensta(self):
        constraint = table(GATE_LIBRARY, gated.GATE, "ENA", "setup_rising", "rise_constraint")
        slew = self.report["gating", "rise"]["pins"]["gate/ENA"]["slew"]
        right = gated.gating_setup(constraint, slew, gated.CLOCK_SLEW)
        wrong = gated.gating_setup(constraint, gated.CLOCK_SLEW, slew)
        self.assertAlmostEqual(right, self.report["gating", "rise"]["setup"], delta=0.001)
        self.assertGreater(abs(wrong - right), 1.0)

    def test_changed_enable_slew_fails(self):
        old = "            42.5831    0.0000   72.0260 ^ gate/ENA"
        text = edit_section(REPORT, "gating rise", replaced(old, old.replace("42.5831", "48.0000")))
        self.assertMisses(LIBRARIES, {"rise setup", "rise gating check", "rise slew at gate/ENA"},
                          gated.parse_report(text))

    def test_changed_capture_clock_slew_fails(self):
        old = "            42.2813    0.0000   24.3956 ^ capture/CLK"
        text = edit_section(REPORT, "path fall", replaced(old, old.replace("42.2813", "50.0000")))
        self.assertMisses(LIBRARIES, {"fall capture", "fall arrival", "fall slew at capture/CLK"},
                          gated.parse_report(text))

    def test_changed_clock_slew_fails(self):
        for header, old, pin in (("gating fall", "            30.0000    0.0000    0.0000 ^ launch/CLK", "launch/CLK"),
                                 ("gating rise", "            30.0000    0.0000  500.0000 ^ gate/CLK",
                                  "checked gate/CLK"),
                                 ("path rise", "            30.0000    0.0000    0.0000 ^ gate/CLK", "gate/CLK")):
            edge = header.split()[1]
            for slew, passes in (("30.0099", True), ("30.0101", False), ("29.9901", True), ("29.9899", False)):
                report = gated.parse_report(edit_section(REPORT, header, replaced(old, old.replace("30.0000", slew))))
                with self.subTest(header=header, slew=slew):
                    if passes:
                        gated.check_sum(LIBRARIES, report)
                    else:
                        self.assertMisses(LIBRARIES, {f"{edge} clock slew at {pin}"}, report)

    def test_gating_check_on_another_edge_fails(self):
        # the same setup taken off a clock edge 10 ps later
        text = REPORT
        for old, new in (("500.0000  500.0000   clock clk (rise edge)", "510.0000  510.0000   clock clk (rise edge)"),
                         ("461.5640   library setup time", "471.5640   library setup time"),
                         ("461.5640   data required time", "471.5640   data required time"),
                         ("461.5640   data required time", "471.5640   data required time"),
                         ("389.5381   slack", "399.5381   slack")):
            text = edit_section(text, "gating rise", replaced(old, new))
        self.assertEqual(gated.parse_report(text)["gating", "rise"]["setup"], 38.436)
        self.assertMisses(LIBRARIES, {"rise gating check"}, gated.parse_report(text))

    def test_load_off_the_pin_capacitance_fails(self):
        # gclk rises on both edges of dout, so both are timed with capture/CLK's rise capacitance
        cases = ((GATE_LIBRARY, "rise_capacitance : 0.41;", "rise_capacitance : 0.43;", {"rise load on en"}),
                 (GATE_LIBRARY, "fall_capacitance : 0.43;", "fall_capacitance : 0.41;", {"fall load on en"}),
                 (FLOP_LIBRARY, "rise_capacitance : 0.469761;", "rise_capacitance : 0.48;",
                  {"rise load on gclk", "fall load on gclk"}),
                 (FLOP_LIBRARY, "fall_capacitance : 0.469777;", "fall_capacitance : 0.48;", set()))
        for source, old, new, expected in cases:
            text = source.read_text()
            self.assertEqual(text.count(old), 1)
            path = self.copy(source, text.replace(old, new))
            libraries = [path, GATE_LIBRARY] if source == FLOP_LIBRARY else [FLOP_LIBRARY, path]
            with self.subTest(old=old):
                if expected:
                    self.assertMisses(libraries, expected)
                else:
                    gated.check_sum(libraries, self.report)

    def test_enable_capacitances_exchanged_fails(self):
        text = GATE_LIBRARY.read_text()
        text = text.replace("rise_capacitance : 0.41;", "rise_capacitance : X;").replace(
            "fall_capacitance : 0.43;", "fall_capacitance : 0.41;").replace("rise_capacitance : X;",
                                                                          "rise_capacitance : 0.43;")
        self.assertMisses([FLOP_LIBRARY, self.copy(GATE_LIBRARY, text)], {"rise load on en", "fall load on en"})

    def test_output_load_fails(self):
        old = "   1.0000   21.2397   61.4995   85.8951 ^ capture/QN"
        text = edit_section(REPORT, "path rise", replaced(old, old.replace("1.0000", "1.0200")))
        self.assertMisses(LIBRARIES, {"rise load on dout", "rise capture", "rise arrival"}, gated.parse_report(text))

    def test_missing_pin_fails(self):
        text = edit_section(REPORT, "path rise", without("gate/GCLK"))
        with self.assertRaisesRegex(GatedPathError, "lacks pin 'gate/GCLK'"):
            gated.check_sum(LIBRARIES, gated.parse_report(text))

    def test_missing_cell_fails(self):
        for libraries in ([FLOP_LIBRARY], [GATE_LIBRARY], [FLOP_LIBRARY, FLOP_LIBRARY]):
            with (self.subTest(libraries=[path.name for path in libraries]),
                  self.assertRaisesRegex(GatedPathError, "lack the flop or the clock gate")):
                gated.check_sum(libraries, self.report)

    def test_unreadable_library_fails(self):
        broken = self.copy(GATE_LIBRARY, GATE_LIBRARY.read_text()[:-40])
        with self.assertRaisesRegex(GatedPathError, "cannot read"):
            gated.check_sum([FLOP_LIBRARY, broken], self.report)


# GATING SETUP INTERPOLATION
# Made-up constraint table over (ENA slew, CLK slew) whose corners all differ
SETUP = Table((5, 40, 120, 320), (5, 20, 60), ((40, 33, 21), (44, 36, 23), (52, 43, 29), (66, 55, 38)))


class GatingSetup(unittest.TestCase):
    def test_grid_points_are_exact(self):
        for i, enable in enumerate(SETUP.index_1):
            for j, clock in enumerate(SETUP.index_2):
                self.assertEqual(gated.gating_setup(SETUP, enable, clock), SETUP.values[i][j])

    def test_off_grid_in_both_axes(self):
        # ENA at 80 ps halfway from 40 to 120, CLK at 12.5 ps halfway from 5 to 20: (44 + 36 + 52 + 43) / 4
        self.assertAlmostEqual(gated.gating_setup(SETUP, 80, 12.5), 43.75, places=12)

    def test_last_interval_of_both_axes(self):
        # dx = (270 - 120) / 200 = 3/4, dy = (50 - 20) / 40 = 3/4
        # 1/16 * 43 + 3/16 * 55 + 9/16 * 38 + 3/16 * 29 = 2.6875 + 10.3125 + 21.375 + 5.4375
        self.assertAlmostEqual(gated.gating_setup(SETUP, 270, 50), 39.8125, places=12)

    def test_axes_are_not_exchangeable(self):
        # ENA at 12.5 ps and CLK at 80 ps, past the CLK grid: dx = 7.5 / 35, dy = 60 / 40 on the last interval
        dx, dy = 7.5 / 35, 1.5
        by_hand = (1 - dx) * (1 - dy) * 33 + dx * (1 - dy) * 36 + dx * dy * 23 + (1 - dx) * dy * 21
        self.assertAlmostEqual(gated.gating_setup(SETUP, 12.5, 80), by_hand, places=12)
        self.assertNotAlmostEqual(gated.gating_setup(SETUP, 12.5, 80), 43.75, places=3)


# JUDGEMENT
def sta_report(rise, fall, ena_rise=70.0, ena_fall=70.0):
    report = {}
    for edge, arrival, ena in (("rise", rise, ena_rise), ("fall", fall, ena_fall)):
        pins = {"gate/GCLK": {"delay": 25.0}, "capture/QN": {"delay": arrival - 25.0}}
        report["path", edge] = {"pins": pins, "arrival": arrival}
        report["gating", edge] = {"pins": {}, "arrival": ena}
    return report


def spice(rise, fall, ena_rise=70.0, ena_fall=70.0):
    return {edge: {"path_ps": path, "gate_ps": 25.0, "capture_ps": path - 25.0, "ena_ps": ena}
            for edge, path, ena in (("rise", rise, ena_rise), ("fall", fall, ena_fall))}


class Judge(unittest.TestCase):
    def test_ten_percent_above_meets(self):
        out = gated.judge(sta_report(110.0, 88.0, 77.0, 66.0), spice(100.0, 80.0, 70.0, 60.0))
        for edge in ("rise", "fall"):
            with self.subTest(edge=edge):
                self.assertTrue(out[edge]["meets"])
                self.assertTrue(out[edge]["ena_meets"])
                self.assertAlmostEqual(out[edge]["error_pct"], 10.0, places=9)
                self.assertAlmostEqual(out[edge]["ena_error_pct"], 10.0, places=9)

    def test_just_past_ten_percent_above_misses(self):
        out = gated.judge(sta_report(110.001, 88.0008, 77.0007, 66.0006), spice(100.0, 80.0, 70.0, 60.0))
        for edge in ("rise", "fall"):
            with self.subTest(edge=edge):
                self.assertFalse(out[edge]["meets"])
                self.assertFalse(out[edge]["ena_meets"])

    def test_ten_percent_below_meets(self):
        out = gated.judge(sta_report(90.0, 72.0, 63.0, 54.0), spice(100.0, 80.0, 70.0, 60.0))
        for edge in ("rise", "fall"):
            with self.subTest(edge=edge):
                self.assertTrue(out[edge]["meets"])
                self.assertTrue(out[edge]["ena_meets"])
        self.assertAlmostEqual(out["rise"]["error_pct"], -10.0, places=9)

    def test_just_past_ten_percent_below_misses(self):
        out = gated.judge(sta_report(89.999, 71.9992, 62.9993, 53.9994), spice(100.0, 80.0, 70.0, 60.0))
        for edge in ("rise", "fall"):
            with self.subTest(edge=edge):
                self.assertFalse(out[edge]["meets"])
                self.assertFalse(out[edge]["ena_meets"])

    def test_each_edge_is_judged_alone(self):
        for rise, fall, expected in ((110.0, 88.0008, (True, False)), (110.001, 88.0, (False, True)),
                                     (89.999, 72.0, (False, True)), (90.0, 71.9992, (True, False))):
            out = gated.judge(sta_report(rise, fall), spice(100.0, 80.0))
            with self.subTest(rise=rise, fall=fall):
                self.assertEqual((out["rise"]["meets"], out["fall"]["meets"]), expected)

    def test_enable_is_judged_alone(self):
        out = gated.judge(sta_report(100.0, 80.0, 77.0007, 63.0), spice(100.0, 80.0, 70.0, 70.0))
        self.assertEqual([out[edge][name] for edge in ("rise", "fall") for name in ("meets", "ena_meets")],
                         [True, False, True, True])
        out = gated.judge(sta_report(100.0, 80.0, 70.0, 62.9993), spice(100.0, 80.0, 70.0, 70.0))
        self.assertEqual([out[edge][name] for edge in ("rise", "fall") for name in ("meets", "ena_meets")],
                         [True, True, True, False])

    def test_figures_are_carried(self):
        out = gated.judge(sta_report(105.0, 84.0, 73.5, 70.0), spice(100.0, 80.0))
        self.assertEqual(out["rise"], {"sta_ps": 105.0, "spice_ps": 100.0, "error_pct": 5.0, "meets": True,
                                       "sta_gate_ps": 25.0, "spice_gate_ps": 25.0, "sta_capture_ps": 80.0,
                                       "spice_capture_ps": 75.0, "sta_ena_ps": 73.5, "spice_ena_ps": 70.0,
                                       "ena_error_pct": 5.0, "ena_meets": True})

    def test_report_without_the_gate_fails(self):
        report = sta_report(100.0, 80.0)
        del report["path", "fall"]["pins"]["gate/GCLK"]
        with self.assertRaisesRegex(GatedPathError, "fall report lacks"):
            gated.judge(report, spice(100.0, 80.0))

    def test_no_spice_figure_fails(self):
        for name in ("path_ps", "ena_ps"):
            for value in (math.nan, 0.0, -5.0, math.inf):
                for edge in ("rise", "fall"):
                    figures = spice(100.0, 80.0)
                    figures[edge][name] = value
                    with self.subTest(name=name, value=value, edge=edge), self.assertRaises(GatedPathError):
                        gated.judge(sta_report(100.0, 80.0), figures)

    def test_no_sta_arrival_fails(self):
        for report in (sta_report(math.nan, 80.0), sta_report(100.0, 80.0, ena_fall=math.inf)):
            with self.assertRaises(GatedPathError):
                gated.judge(report, spice(100.0, 80.0))


# NGSPICE FIGURES
# Rising clock edges at 100 + 500 k ps for k = 0 to 4, falling edges 250 ps later. Each edge is a straight
# ramp (start, duration) in ps whose 50% point is halfway. gclk pulses on every edge but the gated one (3).
CLK_EDGES = [(start + 500 * k, 20) for k in range(5) for start in (90, 340)]
GCLK_EDGES = [(115, 10), (355, 10), (615, 10), (855, 10), (1118, 10), (1355, 10), (2120, 10), (2355, 10)]
DOUT_EDGES = [(1170, 12), (2172, 16)]
EN_EDGES = [(1160, 16), (1663, 14)]
STOP_PS = 2500.0


def corners(edges, initial):
    level = initial
    points = [(0.0, level * VDD)]
    for start, duration in edges:
        points += [(start, level * VDD), (start + duration, (1 - level) * VDD)]
        level = 1 - level
    return points + [(STOP_PS, level * VDD)]


def fake_result(gclk=GCLK_EDGES, dout=DOUT_EDGES, en=EN_EDGES, extra=None):
    """A plot of straight ramps; `extra` adds corners (time ps, volts) to a net's waveform."""
    pins = {"clk": corners(CLK_EDGES, 0), "gclk": corners(gclk, 0), "dout": corners(dout, 1), "en": corners(en, 1)}
    for name, points in (extra or {}).items():
        pins[name] = sorted(pins[name] + points)
    time_ps = np.unique([t for points in pins.values() for t, _ in points])
    plot = {"time": time_ps * PS}
    for name, points in pins.items():
        t, v = zip(*points)
        plot[f"v({name})"] = np.interp(time_ps, t, v)
    return {"tran.raw": plot}


def halfway(edge):
    start, duration = edge
    return start + duration / 2


class SpiceFigures(unittest.TestCase):
    def test_clock_edges_fall_on_their_cycles(self):
        for k in range(5):
            with self.subTest(cycle=k):
                self.assertAlmostEqual(gated.edge_time(k) / PS, halfway(CLK_EDGES[2 * k]), delta=1e-9)
        self.assertEqual((gated.JUDGED, gated.ENABLE, gated.GATED), ({"fall": 2, "rise": 4}, {"fall": 2, "rise": 3}, 3))

    def test_figures_in_numbers(self):
        out = gated.spice_figures(CELL, fake_result())
        # fall: dout 1176 and gclk 1123 after the edge at 1100, en 1168; rise: dout 2180 and gclk 2125 after
        # 2100, en 1670 after 1600
        expected = {"fall": (76.0, 23.0, 53.0, 68.0), "rise": (80.0, 25.0, 55.0, 70.0)}
        for edge, figures in expected.items():
            got = tuple(out[edge][name] for name in ("path_ps", "gate_ps", "capture_ps", "ena_ps"))
            with self.subTest(edge=edge):
                np.testing.assert_allclose(got, figures, rtol=0, atol=1e-6)

    def test_gclk_pulse_on_the_gated_edge_fails(self):
        with self.assertRaisesRegex(GatedPathError, "gclk leaves its low rail"):
            gated.spice_figures(CELL, fake_result(gclk=sorted(GCLK_EDGES + [(1615, 10), (1855, 10)])))

    def test_gclk_runt_on_the_gated_edge(self):
        # a runt of 0.06 V passes and one of 0.08 V, past 10% of 0.7 V, fails
        for peak, passes in ((0.06, True), (0.08, False)):
            result = fake_result(extra={"gclk": [(1612.0, 0.0), (1625.0, peak), (1638.0, 0.0)]})
            with self.subTest(peak=peak):
                if passes:
                    gated.spice_figures(CELL, result)
                else:
                    with self.assertRaisesRegex(GatedPathError, "gclk leaves"):
                        gated.spice_figures(CELL, result)

    def test_dout_moving_on_the_gated_edge_fails(self):
        with self.assertRaisesRegex(GatedPathError, "dout leaves its low rail"):
            gated.spice_figures(CELL, fake_result(dout=[DOUT_EDGES[0], (1672, 16)]))

    def test_missing_enable_edge_fails(self):
        with self.assertRaisesRegex(GatedPathError, "no rising crossing"):
            gated.spice_figures(CELL, fake_result(en=EN_EDGES[:1]))

    def test_late_enable_edge_fails(self):
        with self.assertRaisesRegex(GatedPathError, "en rises at 1867.0 ps, after the high phase"):
            gated.spice_figures(CELL, fake_result(en=[EN_EDGES[0], (1860, 14)]))

    def test_missing_capture_edge_fails(self):
        with self.assertRaisesRegex(GatedPathError, "no rising crossing"):
            gated.spice_figures(CELL, fake_result(dout=DOUT_EDGES[:1]))

    def test_dout_not_settled_fails(self):
        # dout crosses 50% at 2330 ps but is at 0.385 V when the clock falls at 2350 ps
        with self.assertRaisesRegex(GatedPathError, "dout does not settle"):
            gated.spice_figures(CELL, fake_result(dout=[DOUT_EDGES[0], (2130, 400)]))

    def test_gclk_not_settled_fails(self):
        with self.assertRaisesRegex(GatedPathError, "gclk does not settle"):
            gated.spice_figures(CELL, fake_result(gclk=GCLK_EDGES[:4] + [(1100, 200), (1355, 10)] + GCLK_EDGES[6:]))

    def test_dout_before_gclk_fails(self):
        with self.assertRaisesRegex(GatedPathError, "before gclk rises"):
            gated.spice_figures(CELL, fake_result(dout=[(1100, 12), DOUT_EDGES[1]]))

    def test_dout_not_high_before_the_judged_fall_fails(self):
        with self.assertRaisesRegex(GatedPathError, "dout is not at its old rail"):
            gated.spice_figures(CELL, fake_result(dout=[(600, 12), (1000, 12), (1170, 12), (2172, 16)]))

    def test_differing_thresholds_fail(self):
        cell = SimpleNamespace(vdd=VDD, thresholds=dict(THRESHOLDS, output_threshold_pct_fall=55.0))
        with self.assertRaisesRegex(GatedPathError, "fall thresholds differ"):
            gated.spice_figures(cell, fake_result())

    def test_nan_in_a_waveform_fails(self):
        for name in ("time", "v(clk)", "v(gclk)", "v(dout)", "v(en)"):
            result = fake_result()
            result["tran.raw"][name][len(result["tran.raw"][name]) // 2] = math.nan
            with self.subTest(name=name), self.assertRaises(GatedPathError):
                gated.spice_figures(CELL, result)


# STIMULI
class Waveforms(unittest.TestCase):
    def setUp(self):
        self.pins = gated.waveforms(CELL)

    def assertTimes(self, got, expected_ps):
        np.testing.assert_allclose(np.array(got) / PS, expected_ps, rtol=0, atol=1e-6)

    def level(self, name, at):
        t, v = zip(*self.pins[name])
        return float(np.interp(at, t, v))

    def test_corners_move_forward_in_time(self):
        for name, points in self.pins.items():
            with self.subTest(name=name):
                t = [time for time, _ in points]
                self.assertEqual(t[0], 0.0)
                self.assertTrue(all(b > a for a, b in zip(t, t[1:])), t)

    def test_levels_are_the_rails(self):
        for name, points in self.pins.items():
            with self.subTest(name=name):
                self.assertLessEqual({v for _, v in points}, {0.0, VDD})

    def test_clock_edges_on_their_cycles(self):
        clk = self.pins["clk"]
        self.assertEqual(clk[0][1], 0.0)
        self.assertTimes(times(clk, VDD / 2, True), [gated.edge_time(k) / PS for k in range(5)])
        self.assertTimes(times(clk, VDD / 2, False), [gated.edge_time(k) / PS + gated.PERIOD / 2 for k in range(5)])
        for k in range(5):
            with self.subTest(cycle=k):
                at = gated.edge_time(k)
                self.assertAlmostEqual(self.level("clk", at), VDD / 2, places=12)
                self.assertLess(self.level("clk", at - 1 * PS), VDD / 2)
                self.assertGreater(self.level("clk", at + 1 * PS), VDD / 2)

    def test_data_move_half_a_period_before_their_edge(self):
        for name in ("din", "dcap"):
            with self.subTest(name=name):
                points = self.pins[name]
                self.assertEqual(points[0][1], 0.0)
                self.assertTimes(times(points, VDD / 2, True), [gated.edge_time(2) / PS - gated.PERIOD / 2])
                self.assertTimes(times(points, VDD / 2, False), [gated.edge_time(3) / PS - gated.PERIOD / 2])

    def test_levels_taken_at_each_edge(self):
        # din high at edge 2 makes en fall and low at edge 3 makes it rise; dcap high at edge 2 makes dout
        # fall, and low at the gated edge 3 would make it rise had the gate passed the edge
        expected = {"din": (0, 0, VDD, 0, 0), "dcap": (0, 0, VDD, 0, 0)}
        for name, levels in expected.items():
            got = tuple(self.level(name, gated.edge_time(k)) for k in range(5))
            with self.subTest(name=name):
                self.assertEqual(got, levels)

    def test_slews(self):
        # 10% to 90% of every ramp takes the clock or data slew
        for name, slew in (("clk", gated.CLOCK_SLEW), ("din", gated.DATA_SLEW), ("dcap", gated.DATA_SLEW)):
            points = self.pins[name]
            low, high = crossings(points, 0.1 * VDD), crossings(points, 0.9 * VDD)
            with self.subTest(name=name):
                self.assertEqual(len(low), len(high))
                for (t_low, _), (t_high, _) in zip(low, high):
                    self.assertAlmostEqual(abs(t_high - t_low) / PS, slew, delta=1e-6)

    def test_stop_time_follows_the_last_edge(self):
        self.assertAlmostEqual(gated.stop_time() / PS, gated.edge_time(4) / PS + 0.75 * gated.PERIOD, delta=1e-6)
        self.assertGreater(gated.stop_time(), gated.edge_time(4) + gated.PERIOD / 2 * PS)


# INSTANCES
FLOP_PORTS = ("VSS", "VDD", "CLK", "D", "QN")
GATE_PORTS = ("VSS", "VDD", "ENA", "SE", "CLK", "GCLK")


class InstanceLines(unittest.TestCase):
    def test_pins_map_to_nets(self):
        cells = {gated.FLOP: SimpleNamespace(ports=FLOP_PORTS), gated.GATE: SimpleNamespace(ports=GATE_PORTS)}
        self.assertEqual(gated.instance_lines(cells),
                         ["Xlaunch VSS VDD clk din en DFFHQNx1_ASAP7_75t_R",
                          "Xgate VSS VDD en se clk gclk ICGx3_ASAP7_75t_R",
                          "Xcapture VSS VDD gclk dcap dout DFFHQNx1_ASAP7_75t_R"])

    def test_port_order_follows_the_cell(self):
        cells = {gated.FLOP: SimpleNamespace(ports=FLOP_PORTS),
                 gated.GATE: SimpleNamespace(ports=("GCLK", "CLK", "SE", "ENA", "VDD", "VSS"))}
        self.assertEqual(gated.instance_lines(cells)[1], "Xgate gclk clk se en VDD VSS ICGx3_ASAP7_75t_R")

    def test_missing_pin_fails(self):
        for flop, gate in ((FLOP_PORTS, ("VSS", "VDD", "ENA", "CLK", "GCLK")), (FLOP_PORTS, FLOP_PORTS),
                           (("VSS", "VDD", "D", "QN"), GATE_PORTS)):
            cells = {gated.FLOP: SimpleNamespace(ports=flop), gated.GATE: SimpleNamespace(ports=gate)}
            with self.subTest(flop=flop, gate=gate), self.assertRaises(GatedPathError):
                gated.instance_lines(cells)

    def test_unmapped_port_fails(self):
        cells = {gated.FLOP: SimpleNamespace(ports=FLOP_PORTS), gated.GATE: SimpleNamespace(ports=GATE_PORTS + ("TE",))}
        with self.assertRaisesRegex(GatedPathError, "TE has no net"):
            gated.instance_lines(cells)


# OPENSTA
class RunSta(unittest.TestCase):
    def test_missing_library_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(GatedPathError, "no Liberty file"):
                gated.run_sta([FLOP_LIBRARY, Path(folder) / GATE_LIBRARY.name])

    def test_opensta_reproduces_the_report(self):
        self.assertEqual(gated.parse_report(gated.run_sta(LIBRARIES)), gated.parse_report(REPORT))

    def test_sdf_read_back_gives_the_same_times(self):
        with tempfile.TemporaryDirectory() as folder:
            sdf = Path(folder) / "gated_path.sdf"
            written = gated.parse_report(gated.run_sta(LIBRARIES, sdf_out=sdf))
            self.assertIn("(IOPATH CLK GCLK", sdf.read_text())
            again = gated.parse_report(gated.run_sta(LIBRARIES, sdf_in=sdf))
        for key, section in written.items():
            with self.subTest(key=key):
                self.assertEqual((again[key]["arrival"], again[key]["required"]),
                                 (section["arrival"], section["required"]))

    def test_library_without_the_gate_fails_before_any_run(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(GatedPathError, "lack the flop or the clock gate"):
                gated.run(None, [FLOP_LIBRARY], folder=Path(folder))
            self.assertEqual(list(Path(folder).iterdir()), [])


if __name__ == "__main__":
    unittest.main()
