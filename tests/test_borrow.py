"""The time-borrowing path: OpenSTA's report read back, the Liberty sum of its stages checked against it on the
committed run of tests/cases/borrow and on copies with tables or slews changed, the same for a path that starts
at the latch's opening edge (the late opening at 85 ps, timed by OpenSTA on the sample libraries), the 10%
judgement, the ngspice figures on hand-placed straight-line waveforms, the stimuli and the instance lines."""
import functools
import json
import math
import re
import tempfile
import unittest
from pathlib import Path
from types import SimpleNamespace
from unittest import mock

import numpy as np

from zulu_finnet import borrow, measure
from zulu_finnet.bench import PS
from zulu_finnet.borrow import PathError
from zulu_finnet.liberty import interpolate, read_library
from zulu_finnet.paths import ROOT

CASES = Path(__file__).resolve().parent / "cases" / "borrow"
REPORT = (CASES / "report.txt").read_text()
FLOP_LIBRARY = CASES / f"{borrow.FLOP}.lib"
LATCH_LIBRARY = CASES / f"{borrow.LATCH}.lib"
LIBRARIES = (FLOP_LIBRARY, LATCH_LIBRARY)
SECTIONS = ("path rise", "borrow rise", "path fall", "borrow fall")
SAMPLE_LIBRARIES = tuple(ROOT / "lib" / "ann" / "tt" / f"{cell}.lib" for cell in (borrow.FLOP, borrow.LATCH))
LATE_OPENING = 85.0

VDD = 0.7
THRESHOLDS = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
              "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
              "slew_lower_threshold_pct_rise": 10.0, "slew_lower_threshold_pct_fall": 10.0,
              "slew_upper_threshold_pct_rise": 90.0, "slew_upper_threshold_pct_fall": 90.0,
              "slew_derate_from_library": 1.0}
CELL = SimpleNamespace(vdd=VDD, thresholds=THRESHOLDS)


# REPORT EDITS
def section_span(text, header):
    head = f"=== {header}\n"
    start = text.index(head) + len(head)
    end = text.find("\n=== ", start)
    return start, len(text) if end < 0 else end + 1


def section(text, header):
    start, end = section_span(text, header)
    return text[start:end]


def edit_section(text, header, change):
    """`text` with `change` applied to the body of the section headed '=== `header`'."""
    start, end = section_span(text, header)
    return text[:start] + change(text[start:end]) + text[end:]


def replaced(old, new):
    def change(body):
        if old not in body:
            raise AssertionError(f"{old!r} is not in the section")
        return body.replace(old, new, 1)
    return change


def without(phrase):
    def change(body):
        if phrase not in body:
            raise AssertionError(f"{phrase!r} is not in the section")
        return "".join(line for line in body.splitlines(True) if phrase not in line)
    return change


# LIBRARY EDITS
def timing_group(lines, timing_type):
    """Line range of the only timing group of `timing_type`."""
    marks = [i for i, line in enumerate(lines) if line.strip() == f"timing_type : {timing_type};"]
    if len(marks) != 1:
        raise AssertionError(f"{len(marks)} timing groups of type {timing_type}")
    start = max(i for i in range(marks[0]) if lines[i].strip() == "timing () {")
    depth = 0
    for end in range(start, len(lines)):
        depth += lines[end].count("{") - lines[end].count("}")
        if depth == 0:
            return range(start, end + 1)
    raise AssertionError("unclosed timing group")


def scale_table(text, timing_type, name, factor):
    lines = text.splitlines(True)
    group = timing_group(lines, timing_type)
    head = [i for i in group if lines[i].strip() == f"{name} (ramp_delay) {{"]
    if len(head) != 1:
        raise AssertionError(f"no single {name} table in the {timing_type} group")
    i = head[0]
    while not lines[i].strip().startswith("values ("):
        i += 1
    i += 1
    while lines[i].strip() != ");":
        row = re.search(r'"([^"]*)"', lines[i])
        values = ", ".join(f"{factor * float(value):.10g}" for value in row.group(1).split(","))
        lines[i] = lines[i][:row.start(1)] + values + lines[i][row.end(1):]
        i += 1
    return "".join(lines)


def drop_timing_group(text, timing_type):
    lines = text.splitlines(True)
    group = timing_group(lines, timing_type)
    return "".join(lines[:group.start] + lines[group.stop:])


def swap_tables(text, timing_type, first, second):
    lines = text.splitlines(True)
    names = {f"{first} (": f"{second} (", f"{second} (": f"{first} ("}
    pattern = re.compile("|".join(re.escape(name) for name in names))
    for i in timing_group(lines, timing_type):
        lines[i] = pattern.sub(lambda match: names[match.group(0)], lines[i])
    return "".join(lines)


@functools.cache
def sta_text(libraries, latch_open):
    return borrow.run_sta(libraries, latch_open=latch_open)


def late_opening_text():
    return sta_text(SAMPLE_LIBRARIES, LATE_OPENING)


# REPORT PARSING
class ParseReport(unittest.TestCase):
    def setUp(self):
        self.report = borrow.parse_report(REPORT)

    def test_four_sections(self):
        self.assertEqual(set(self.report), {("path", "rise"), ("path", "fall"), ("borrow", "rise"),
                                            ("borrow", "fall")})

    def test_arrivals(self):
        self.assertEqual(self.report["path", "rise"]["arrival"], 112.5464)
        self.assertEqual(self.report["path", "fall"]["arrival"], 114.9194)
        self.assertEqual(self.report["borrow", "rise"]["arrival"], 72.7232)
        self.assertEqual(self.report["borrow", "fall"]["arrival"], 72.8442)

    def test_borrowed_times_from_both_sections(self):
        for edge, borrowed in (("rise", 52.7232), ("fall", 52.8442)):
            with self.subTest(edge=edge):
                self.assertEqual(self.report["path", edge]["borrowed"], borrowed)
                self.assertEqual(self.report["borrow", edge]["borrowed"], borrowed)

    def test_pins_before_the_arrival(self):
        for edge in ("rise", "fall"):
            with self.subTest(edge=edge):
                self.assertEqual(set(self.report["path", edge]["pins"]), {"borrow/D", "borrow/Q", "capture/D"})
                self.assertEqual(set(self.report["borrow", edge]["pins"]), {"launch/CLK", "launch/QN", "borrow/D"})

    def test_launch_output(self):
        expected = {"rise": {"cap": 3.5537, "slew": 44.0592, "delay": 72.7232, "time": 72.7232, "sense": "rise"},
                    "fall": {"cap": 3.5489, "slew": 40.8958, "delay": 72.8442, "time": 72.8442, "sense": "fall"}}
        for edge, pin in expected.items():
            with self.subTest(edge=edge):
                self.assertEqual(self.report["borrow", edge]["pins"]["launch/QN"], pin)

    def test_latch_pins(self):
        expected = {"rise": ({"cap": None, "slew": 44.0592, "delay": 0.0, "time": 72.7232, "sense": "rise"},
                             {"cap": 2.5623, "slew": 28.7071, "delay": 39.8231, "time": 112.5464, "sense": "rise"}),
                    "fall": ({"cap": None, "slew": 40.8958, "delay": 0.0, "time": 72.8442, "sense": "fall"},
                             {"cap": 2.5578, "slew": 24.3272, "delay": 42.0752, "time": 114.9194, "sense": "fall"})}
        for edge, (d, q) in expected.items():
            with self.subTest(edge=edge):
                self.assertEqual(self.report["path", edge]["pins"]["borrow/D"], d)
                self.assertEqual(self.report["path", edge]["pins"]["borrow/Q"], q)

    def test_launch_clock_has_no_load(self):
        self.assertEqual(self.report["borrow", "rise"]["pins"]["launch/CLK"],
                         {"cap": None, "slew": 30.0, "delay": 0.0, "time": 0.0, "sense": "rise"})

    def test_missing_section_fails(self):
        for header in SECTIONS:
            with self.subTest(header=header), self.assertRaisesRegex(PathError, "3 of 4 sections"):
                borrow.parse_report(edit_section(REPORT, header, lambda body: "")
                                    .replace(f"=== {header}\n", ""))

    def test_no_paths_found_fails(self):
        for header in SECTIONS:
            with self.subTest(header=header), self.assertRaisesRegex(PathError, "finds no"):
                borrow.parse_report(edit_section(REPORT, header, lambda body: "No paths found.\n\n"))

    def test_section_without_arrival_fails(self):
        for header in SECTIONS:
            with self.subTest(header=header), self.assertRaises(PathError):
                borrow.parse_report(edit_section(REPORT, header, without("data arrival time")))

    def test_truncated_section_fails(self):
        # the section stops after its last pin line, before the arrival
        cut = {"path rise": "112.5464 ^ capture/D (DFFHQNx1_ASAP7_75t_R)\n",
               "borrow fall": "72.8442 v borrow/D (DHLx1_ASAP7_75t_R)\n"}
        for header, last in cut.items():
            with self.subTest(header=header), self.assertRaisesRegex(PathError, "no data arrival time"):
                borrow.parse_report(edit_section(REPORT, header, lambda body: body[:body.index(last) + len(last)]))

    def test_unreadable_path_line_fails(self):
        lines = ("   2.5623   28.7071   39.8231  112.5464 ? borrow/Q (DHLx1_ASAP7_75t_R)\n",
                 "            44.0592   72.7232 ^ borrow/D (DHLx1_ASAP7_75t_R)\n",
                 "   2.5623   28.7071   39.8231  112.5464 ^ borrow/Q\n",
                 "                      12.0000   84.7232   wire delay\n")
        anchors = {"path rise": "   2.5623   28.7071   39.8231  112.5464 ^ borrow/Q",
                   "borrow fall": "   3.5489   40.8958   72.8442   72.8442 v launch/QN"}
        for header, anchor in anchors.items():
            for line in lines:
                with self.subTest(header=header, line=line), self.assertRaises(PathError):
                    borrow.parse_report(edit_section(REPORT, header, replaced(anchor, line + anchor)))

    def test_path_without_time_given_fails(self):
        for header in ("path rise", "path fall"):
            with self.subTest(header=header), self.assertRaisesRegex(PathError, "time given"):
                borrow.parse_report(edit_section(REPORT, header, without("time given to startpoint")))

    def test_paths_pass_through_the_latch(self):
        for edge in ("rise", "fall"):
            with self.subTest(edge=edge):
                self.assertEqual(self.report["path", edge]["form"], borrow.THROUGH)
                self.assertEqual(self.report["path", edge]["start"], "borrow")
                self.assertEqual(self.report["borrow", edge]["start"], "launch")
                self.assertNotIn("form", self.report["borrow", edge])

    def test_missing_startpoint_line_fails(self):
        for header in SECTIONS:
            with self.subTest(header=header), self.assertRaisesRegex(PathError, "no Startpoint line"):
                borrow.parse_report(edit_section(REPORT, header, without("Startpoint")))

    def test_garbled_startpoint_line_fails(self):
        line = "Startpoint: borrow (positive level-sensitive latch clocked by lclk)\n"
        for new in ("Startpoint: borrow\n", "Startpoint borrow (positive level-sensitive latch clocked by lclk)\n",
                    line + line):
            with self.subTest(new=new), self.assertRaisesRegex(PathError, "cannot read"):
                borrow.parse_report(edit_section(REPORT, "path rise", replaced(line, new)))

    def test_other_startpoint_fails(self):
        latch = "Startpoint: borrow (positive level-sensitive latch clocked by lclk)"
        flop = "Startpoint: launch (rising edge-triggered flip-flop clocked by clk)"
        for header, old, new, message in (("path rise", latch, flop, "starts at launch, not at borrow"),
                                          ("path fall", latch, flop, "starts at launch, not at borrow"),
                                          ("borrow rise", flop, latch, "starts at borrow, not at launch"),
                                          ("borrow fall", flop, latch, "starts at borrow, not at launch")):
            with self.subTest(header=header), self.assertRaisesRegex(PathError, message):
                borrow.parse_report(edit_section(REPORT, header, replaced(old, new)))

    def test_latch_clock_with_time_given_fails(self):
        # the first pin makes it a path from the opening edge, which takes no time given to its startpoint
        old = "            44.0592    0.0000   72.7232 ^ borrow/D (DHLx1_ASAP7_75t_R)"
        new = "            30.0000    0.0000   20.0000 ^ borrow/CLK (DHLx1_ASAP7_75t_R)"
        with self.assertRaisesRegex(PathError, "opening edge but gives time"):
            borrow.parse_report(edit_section(REPORT, "path rise", replaced(old, new)))

    def test_path_from_another_pin_fails(self):
        for pin in ("borrow/EN", "launch/D", "capture/CLK"):
            with self.subTest(pin=pin), self.assertRaisesRegex(PathError, f"starts at pin {pin}"):
                borrow.parse_report(edit_section(REPORT, "path fall", replaced("v borrow/D (", f"v {pin} (")))

    def test_time_given_in_a_borrow_section_fails(self):
        anchor = "            30.0000    0.0000    0.0000 ^ launch/CLK"
        given = "                      12.0000   12.0000   time given to startpoint\n"
        for header in ("borrow rise", "borrow fall"):
            with self.subTest(header=header), self.assertRaisesRegex(PathError, "gives time to its startpoint"):
                borrow.parse_report(edit_section(REPORT, header, replaced(anchor, given + anchor)))

    def test_borrow_section_without_time_borrowed_fails(self):
        for header in ("borrow rise", "borrow fall"):
            with self.subTest(header=header), self.assertRaisesRegex(PathError, "time borrowed from endpoint"):
                borrow.parse_report(edit_section(REPORT, header, without("time borrowed from endpoint")))


class ParseOpeningForm(unittest.TestCase):
    """The late-opening report: the latch opens at 85 ps, after the launched data reached it."""
    CLOCK_LINE = "            30.0000    0.0000   85.0000 ^ borrow/CLK (DHLx1_ASAP7_75t_R)"

    def setUp(self):
        self.text = late_opening_text()
        self.report = borrow.parse_report(self.text)

    def test_the_latch_starts_both_forms(self):
        # the startpoint names the latch in either form; only the through form gives time to it
        for edge in ("rise", "fall"):
            body = section(self.text, f"path {edge}")
            with self.subTest(edge=edge):
                self.assertIn("Startpoint: borrow (positive level-sensitive latch clocked by lclk)\n", body)
                self.assertIn(self.CLOCK_LINE, body)
                self.assertNotIn("time given to startpoint", body)
        self.assertIn("Startpoint: borrow (positive level-sensitive latch clocked by lclk)\n",
                      section(REPORT, "path rise"))

    def test_paths_start_at_the_opening_edge(self):
        for edge in ("rise", "fall"):
            path = self.report["path", edge]
            with self.subTest(edge=edge):
                self.assertEqual(path["form"], borrow.OPENING)
                self.assertEqual(path["start"], "borrow")
                self.assertEqual(list(path["pins"]), ["borrow/CLK", "borrow/Q", "capture/D"])
                self.assertEqual(path["pins"]["borrow/CLK"], {"cap": None, "slew": borrow.CLOCK_SLEW, "delay": 0.0,
                                                              "time": LATE_OPENING, "sense": "rise"})
                self.assertEqual(path["pins"]["borrow/Q"]["sense"], edge)
                self.assertEqual(path["arrival"], path["pins"]["borrow/Q"]["time"])
                self.assertEqual(path["arrival"], path["pins"]["capture/D"]["time"])

    def test_nothing_is_borrowed(self):
        for edge in ("rise", "fall"):
            with self.subTest(edge=edge):
                self.assertEqual(self.report["path", edge]["borrowed"], 0.0)
                self.assertEqual(self.report["borrow", edge]["borrowed"], 0.0)
                self.assertEqual(self.report["borrow", edge]["start"], "launch")
                self.assertLess(self.report["borrow", edge]["arrival"], LATE_OPENING)

    def test_time_given_to_the_opening_edge_fails(self):
        given = "                      12.0000   97.0000   time given to startpoint\n"
        for header in ("path rise", "path fall"):
            with self.subTest(header=header), self.assertRaisesRegex(PathError, "opening edge but gives time"):
                borrow.parse_report(edit_section(self.text, header, replaced(self.CLOCK_LINE,
                                                                             given + self.CLOCK_LINE)))

    def test_latch_data_without_time_given_fails(self):
        # read from its first pin, the path passes through the latch and must give time to it
        for header in ("path rise", "path fall"):
            with self.subTest(header=header), self.assertRaisesRegex(PathError, "no 'time given to startpoint'"):
                borrow.parse_report(edit_section(self.text, header, replaced("^ borrow/CLK (", "^ borrow/D (")))

    def test_missing_startpoint_line_fails(self):
        for header in SECTIONS:
            with self.subTest(header=header), self.assertRaisesRegex(PathError, "no Startpoint line"):
                borrow.parse_report(edit_section(self.text, header, without("Startpoint")))

    def test_missing_arrival_fails(self):
        def cut(body):
            end = body.index("capture/D (DFFHQNx1_ASAP7_75t_R)\n") + len("capture/D (DFFHQNx1_ASAP7_75t_R)\n")
            return body[:end]

        for header in ("path rise", "path fall"):
            with self.subTest(header=header), self.assertRaises(PathError):
                borrow.parse_report(edit_section(self.text, header, without("data arrival time")))
            with self.subTest(header=header), self.assertRaisesRegex(PathError, "no data arrival time"):
                borrow.parse_report(edit_section(self.text, header, cut))

    def test_unreadable_line_fails(self):
        for line in ("            30.0000    0.0000   85.0000 ? borrow/CLK (DHLx1_ASAP7_75t_R)\n",
                     "                      85.0000 ^ borrow/CLK (DHLx1_ASAP7_75t_R)\n",
                     "                       0.0000   85.0000   clock lclk (open edge)\n"):
            with self.subTest(line=line), self.assertRaisesRegex(PathError, "cannot read"):
                borrow.parse_report(edit_section(self.text, "path rise", replaced(self.CLOCK_LINE,
                                                                                  line + self.CLOCK_LINE)))

    def test_missing_section_fails(self):
        for header in ("path rise", "path fall"):
            with self.subTest(header=header), self.assertRaisesRegex(PathError, "3 of 4 sections"):
                borrow.parse_report(edit_section(self.text, header, lambda body: "").replace(f"=== {header}\n", ""))


# LIBERTY SUM
class LibertySum(unittest.TestCase):
    def setUp(self):
        self.folder = Path(self.enterContext(tempfile.TemporaryDirectory()))
        self.report = borrow.parse_report(REPORT)

    def copy(self, source, text=None):
        path = self.folder / source.name
        path.write_text(source.read_text() if text is None else text)
        return path

    def test_sum_agrees_with_the_report(self):
        for edge in ("rise", "fall"):
            with self.subTest(edge=edge):
                summed = borrow.liberty_sum(LIBRARIES, self.report, edge)
                qn = self.report["borrow", edge]["pins"]["launch/QN"]
                self.assertAlmostEqual(summed["launch"], qn["delay"], delta=0.01)
                self.assertAlmostEqual(summed["launch_slew"], qn["slew"], delta=0.01)
                self.assertAlmostEqual(summed["latch"], self.report["path", edge]["pins"]["borrow/Q"]["delay"],
                                       delta=0.01)
                self.assertAlmostEqual(summed["arrival"], self.report["path", edge]["arrival"], delta=0.01)
                self.assertEqual(summed["arrival"], summed["launch"] + summed["latch"])

    def test_check_sum_passes_the_committed_run(self):
        rows = borrow.check_sum(LIBRARIES, self.report)
        self.assertEqual(set(rows), {"rise", "fall"})
        self.assertEqual(rows["rise"]["sta"], {"launch": 72.7232, "launch_slew": 44.0592, "latch": 39.8231,
                                               "arrival": 112.5464})
        self.assertEqual(rows["fall"]["sta"], {"launch": 72.8442, "launch_slew": 40.8958, "latch": 42.0752,
                                               "arrival": 114.9194})

    def test_unchanged_copies_pass(self):
        borrow.check_sum([self.copy(FLOP_LIBRARY), self.copy(LATCH_LIBRARY)], self.report)

    def test_latch_cell_rise_doubled_fails(self):
        latch = self.copy(LATCH_LIBRARY, scale_table(LATCH_LIBRARY.read_text(), "combinational", "cell_rise", 2))
        table = [timing for timing in read_library(latch).cells[0].pin("Q").timings
                 if timing.related_pin == "D"][0].tables["cell_rise"]
        self.assertEqual(table.values[0][0], 2 * 22.2476)
        with self.assertRaisesRegex(PathError, "rise latch"):
            borrow.check_sum([FLOP_LIBRARY, latch], self.report)

    def test_latch_rise_and_fall_exchanged_fails(self):
        latch = self.copy(LATCH_LIBRARY, swap_tables(LATCH_LIBRARY.read_text(), "combinational", "cell_rise",
                                                     "cell_fall"))
        with self.assertRaisesRegex(PathError, "latch"):
            borrow.check_sum([FLOP_LIBRARY, latch], self.report)

    def test_flop_transitions_exchanged_fails(self):
        flop = self.copy(FLOP_LIBRARY, swap_tables(FLOP_LIBRARY.read_text(), "rising_edge", "rise_transition",
                                                   "fall_transition"))
        # the delays are untouched, so only the launch slew can catch it
        for edge in ("rise", "fall"):
            summed = borrow.liberty_sum([flop, LATCH_LIBRARY], self.report, edge)
            self.assertAlmostEqual(summed["launch"], self.report["borrow", edge]["pins"]["launch/QN"]["delay"],
                                   delta=0.01)
        with self.assertRaisesRegex(PathError, "launch_slew"):
            borrow.check_sum([flop, LATCH_LIBRARY], self.report)

    def test_changed_latch_input_slew_fails(self):
        old = {"rise": "44.0592    0.0000   72.7232 ^ borrow/D", "fall": "40.8958    0.0000   72.8442 v borrow/D"}
        for edge, line in old.items():
            with self.subTest(edge=edge), self.assertRaisesRegex(PathError, f"{edge} latch"):
                text = edit_section(REPORT, f"path {edge}", replaced(line, "48.0000" + line[7:]))
                borrow.check_sum(LIBRARIES, borrow.parse_report(text))

    def test_changed_borrow_section_slew_fails(self):
        # borrow/D of the launch path must carry the slew the latch is timed at
        old = {"rise": "44.0592    0.0000   72.7232 ^ borrow/D", "fall": "40.8958    0.0000   72.8442 v borrow/D"}
        for edge, line in old.items():
            text = edit_section(REPORT, f"borrow {edge}", replaced(line, "48.0000" + line[7:]))
            with self.assertRaises(PathError, msg=f"{edge} edge"):
                borrow.check_sum(LIBRARIES, borrow.parse_report(text))

    def test_latch_timed_off_the_launch_slew_fails(self):
        # borrow/D at 48 ps with the latch delay and arrival restated from the tables at 48 ps, while the
        # flop gives q1n a 44.06 ps slew
        table = [timing for timing in read_library(LATCH_LIBRARY).cells[0].pin("Q").timings
                 if timing.related_pin == "D"][0].tables["cell_rise"]
        delay = round(interpolate(table, 48.0, 2.5623), 4)
        arrival = 72.7232 + delay
        self.assertGreater(abs(delay - 39.8231), 0.5)
        text = REPORT
        for old, new in (("44.0592    0.0000   72.7232 ^ borrow/D", "48.0000    0.0000   72.7232 ^ borrow/D"),
                         ("39.8231  112.5464 ^ borrow/Q", f"{delay:.4f}  {arrival:.4f} ^ borrow/Q"),
                         ("112.5464   data arrival time", f"{arrival:.4f}   data arrival time")):
            text = edit_section(text, "path rise", replaced(old, new))
        report = borrow.parse_report(text)
        self.assertEqual(report["path", "rise"]["pins"]["borrow/D"]["slew"], 48.0)
        self.assertEqual(report["path", "rise"]["arrival"], round(arrival, 4))
        with self.assertRaises(PathError):
            borrow.check_sum(LIBRARIES, report)

    def test_arrival_just_inside_and_just_past_the_tolerance(self):
        # the summed rise arrival is 112.54655 ps against 112.5464 printed, 0.00015 ps apart
        line = "                               112.5464   data arrival time"
        for printed, passes in (("112.5555", True), ("112.5577", False)):
            text = edit_section(REPORT, "path rise", replaced(line, line.replace("112.5464", printed)))
            with self.subTest(printed=printed):
                if passes:
                    borrow.check_sum(LIBRARIES, borrow.parse_report(text))
                else:
                    with self.assertRaisesRegex(PathError, "rise arrival"):
                        borrow.check_sum(LIBRARIES, borrow.parse_report(text))

    def test_load_off_the_pin_capacitance_fails(self):
        # the capture flop's D capacitance is not on any delay path, so only the load check can see it
        for sense, edge in (("rise", "rise"), ("fall", "fall")):
            text = FLOP_LIBRARY.read_text()
            old = {"rise": "rise_capacitance : 0.5623;", "fall": "fall_capacitance : 0.557847;"}[sense]
            self.assertEqual(text.count(old), 1)
            flop = self.copy(FLOP_LIBRARY, text.replace(old, old.replace(" : 0.5", " : 0.6")))
            with self.subTest(sense=sense), self.assertRaisesRegex(PathError, f"{edge} load on lq"):
                borrow.check_sum([flop, LATCH_LIBRARY], self.report)

    def test_missing_latch_fails(self):
        for libraries in ([FLOP_LIBRARY], [FLOP_LIBRARY, FLOP_LIBRARY], [LATCH_LIBRARY]):
            with (self.subTest(libraries=[path.name for path in libraries]),
                  self.assertRaisesRegex(PathError, "lack the flop or the latch")):
                borrow.check_sum(libraries, self.report)


    def test_through_rows_keep_their_keys(self):
        rows = borrow.check_sum(LIBRARIES, self.report)
        for edge in ("rise", "fall"):
            with self.subTest(edge=edge):
                self.assertEqual(list(rows[edge]["sta"]), ["launch", "launch_slew", "latch", "arrival"])
                self.assertEqual(list(rows[edge]["liberty"]), ["launch", "launch_slew", "latch", "arrival"])

    def test_missing_clock_to_q_arc_fails(self):
        # the through form needs it too, to see that the opening edge is not the later path
        latch = self.copy(LATCH_LIBRARY, drop_timing_group(LATCH_LIBRARY.read_text(), "rising_edge"))
        with self.assertRaisesRegex(PathError, "no single CLK to Q rising_edge arc"):
            borrow.check_sum([FLOP_LIBRARY, latch], self.report)

    def test_data_before_the_opening_fails(self):
        # the committed run's data reaches borrow/D at 72.84 ps (fall) and 72.72 ps (rise)
        with self.assertRaisesRegex(PathError, "fall path passes through the latch, but its data reaches borrow/D"):
            borrow.check_sum(LIBRARIES, self.report, latch_open=72.85)


class LateOpening(unittest.TestCase):
    """The latch opens at 85 ps, after the launched data reached it, so OpenSTA starts the latest path to
    capture/D at the latch's opening edge; OpenSTA runs on the committed sample libraries."""
    def setUp(self):
        self.folder = Path(self.enterContext(tempfile.TemporaryDirectory()))
        self.text = late_opening_text()
        self.report = borrow.parse_report(self.text)

    def copy_latch(self, text):
        path = self.folder / SAMPLE_LIBRARIES[1].name
        path.write_text(text)
        return [SAMPLE_LIBRARIES[0], path]

    def test_arrival_is_the_liberty_sum(self):
        for edge in ("rise", "fall"):
            summed = borrow.liberty_sum(SAMPLE_LIBRARIES, self.report, edge, LATE_OPENING)
            path = self.report["path", edge]
            with self.subTest(edge=edge):
                self.assertEqual(path["form"], borrow.OPENING)
                self.assertEqual(list(summed), ["launch", "launch_slew", "opening", "latch", "arrival"])
                self.assertEqual(summed["opening"], LATE_OPENING)
                self.assertEqual(summed["arrival"], LATE_OPENING + summed["latch"])
                self.assertLessEqual(abs(summed["latch"] - path["pins"]["borrow/Q"]["delay"]), borrow.SUM_TOLERANCE)
                self.assertLessEqual(abs(summed["arrival"] - path["arrival"]), borrow.SUM_TOLERANCE)

    def test_check_sum_passes(self):
        rows = borrow.check_sum(SAMPLE_LIBRARIES, self.report, LATE_OPENING)
        for edge in ("rise", "fall"):
            with self.subTest(edge=edge):
                self.assertEqual(list(rows[edge]["sta"]), ["launch", "launch_slew", "opening", "latch", "arrival"])
                self.assertEqual(rows[edge]["sta"]["opening"], LATE_OPENING)
                self.assertEqual(rows[edge]["sta"]["arrival"], self.report["path", edge]["arrival"])

    def test_arrival_just_inside_and_just_past_the_tolerance(self):
        for edge in ("rise", "fall"):
            summed = borrow.liberty_sum(SAMPLE_LIBRARIES, self.report, edge, LATE_OPENING)["arrival"]
            line = f"{self.report['path', edge]['arrival']:.4f}   data arrival time"
            for shift, passes in ((0.009, True), (-0.009, True), (0.011, False), (-0.011, False)):
                text = edit_section(self.text, f"path {edge}",
                                    replaced(line, f"{summed + shift:.4f}   data arrival time"))
                with self.subTest(edge=edge, shift=shift):
                    if passes:
                        borrow.check_sum(SAMPLE_LIBRARIES, borrow.parse_report(text), LATE_OPENING)
                    else:
                        with self.assertRaisesRegex(PathError, f"{edge} arrival"):
                            borrow.check_sum(SAMPLE_LIBRARIES, borrow.parse_report(text), LATE_OPENING)

    def test_opening_just_inside_and_just_past_the_tolerance(self):
        for shift, passes in ((0.009, True), (-0.009, True), (0.011, False), (-0.011, False)):
            with self.subTest(shift=shift):
                if passes:
                    borrow.check_sum(SAMPLE_LIBRARIES, self.report, LATE_OPENING + shift)
                else:
                    with self.assertRaisesRegex(PathError, "fall opening"):
                        borrow.check_sum(SAMPLE_LIBRARIES, self.report, LATE_OPENING + shift)

    def test_default_opening_fails(self):
        with self.assertRaisesRegex(PathError, "fall opening is 85.0000 ps, the Liberty sum gives 20.0000 ps"):
            borrow.check_sum(SAMPLE_LIBRARIES, self.report)

    def test_latch_clock_to_q_doubled_fails(self):
        libraries = self.copy_latch(scale_table(SAMPLE_LIBRARIES[1].read_text(), "rising_edge", "cell_fall", 2))
        with self.assertRaisesRegex(PathError, "fall latch"):
            borrow.check_sum(libraries, self.report, LATE_OPENING)

    def test_latch_clock_slew_changed_fails(self):
        text = edit_section(self.text, "path rise", replaced(ParseOpeningForm.CLOCK_LINE,
                                                             ParseOpeningForm.CLOCK_LINE.replace("30.0000", "31.0000")))
        with self.assertRaisesRegex(PathError, "rise slew at borrow/CLK is 31.0000 ps"):
            borrow.check_sum(SAMPLE_LIBRARIES, borrow.parse_report(text), LATE_OPENING)

    def test_missing_clock_to_q_arc_fails(self):
        libraries = self.copy_latch(drop_timing_group(SAMPLE_LIBRARIES[1].read_text(), "rising_edge"))
        with self.assertRaisesRegex(PathError, "DHLx1_ASAP7_75t_R has no single CLK to Q rising_edge arc"):
            borrow.liberty_sum(libraries, self.report, "rise", LATE_OPENING)
        with self.assertRaisesRegex(PathError, "no single CLK to Q rising_edge arc"):
            borrow.check_sum(libraries, self.report, LATE_OPENING)

    def test_slow_latch_data_is_no_rival_while_the_data_waits(self):
        # the data waits at borrow/D, so OpenSTA times no path through the latch however slow its D to Q
        text = SAMPLE_LIBRARIES[1].read_text()
        for name in ("cell_rise", "cell_fall"):
            text = scale_table(text, "combinational", name, 5)
        libraries = self.copy_latch(text)
        borrow.check_sum(libraries, self.report, LATE_OPENING)
        again = borrow.parse_report(borrow.run_sta(libraries, latch_open=LATE_OPENING))
        self.assertEqual({again["path", edge]["form"] for edge in ("rise", "fall")}, {borrow.OPENING})
        self.assertEqual(again, self.report)


class LatestPath(unittest.TestCase):
    """OpenSTA reports the later of the path through the transparent latch and the path from its opening edge;
    each order is made by a latch table scaled in a copy of the committed run's library."""
    def setUp(self):
        self.folder = Path(self.enterContext(tempfile.TemporaryDirectory()))

    def copy_latch(self, timing_type, name, factor):
        path = self.folder / LATCH_LIBRARY.name
        path.write_text(scale_table(LATCH_LIBRARY.read_text(), timing_type, name, factor))
        return [FLOP_LIBRARY, path]

    def test_forms_differ_by_edge(self):
        # opening at 60 ps: rise 60 + 53.30 beats 72.72 + 39.82 ps, fall 72.84 + 42.08 beats 60 + 50.14 ps
        report = borrow.parse_report(sta_text(LIBRARIES, 60.0))
        self.assertEqual(report["path", "rise"]["form"], borrow.OPENING)
        self.assertEqual(report["path", "fall"]["form"], borrow.THROUGH)
        self.assertGreater(report["borrow", "rise"]["borrowed"], 0)
        rows = borrow.check_sum(LIBRARIES, report, 60.0)
        self.assertEqual(rows["rise"]["sta"]["opening"], 60.0)
        self.assertNotIn("opening", rows["fall"]["sta"])

    def test_later_opening_edge_fails_the_through_path(self):
        libraries = self.copy_latch("rising_edge", "cell_rise", 2)
        with self.assertRaisesRegex(PathError, "rise path passes through the latch to 112.5464 ps, but the latch's "
                                               "opening edge gives"):
            borrow.check_sum(libraries, borrow.parse_report(REPORT))
        again = borrow.parse_report(borrow.run_sta(libraries))
        self.assertEqual(again["path", "rise"]["form"], borrow.OPENING)
        self.assertEqual(again["path", "fall"]["form"], borrow.THROUGH)
        borrow.check_sum(libraries, again)

    def test_later_data_fails_the_opening_edge_path(self):
        libraries = self.copy_latch("combinational", "cell_rise", 1.1)
        report = borrow.parse_report(sta_text(LIBRARIES, 60.0))
        with self.assertRaisesRegex(PathError, "rise path starts at the latch's opening edge and arrives at "
                                               "113.3002 ps, but the data through the transparent latch gives"):
            borrow.check_sum(libraries, report, 60.0)
        again = borrow.parse_report(borrow.run_sta(libraries, latch_open=60.0))
        self.assertEqual(again["path", "rise"]["form"], borrow.THROUGH)
        borrow.check_sum(libraries, again, 60.0)


# JUDGEMENT
THROUGH_BOTH = (borrow.THROUGH, borrow.THROUGH)
OPENING_BOTH = (borrow.OPENING, borrow.OPENING)
THROUGH_KEYS = ["sta_ps", "spice_ps", "error_pct", "sta_borrowed_ps", "spice_borrowed_ps", "spice_launch_ps",
                "spice_latch_ps", "meets"]


def sta_report(rise, fall, forms=THROUGH_BOTH):
    """Forms of the rise and fall paths; a path from the opening edge borrows nothing."""
    report = {}
    for (edge, arrival), form in zip((("rise", rise), ("fall", fall)), forms):
        borrowed = 50.0 if form == borrow.THROUGH else 0.0
        report["path", edge] = {"start": "borrow", "form": form, "pins": {}, "arrival": arrival, "borrowed": borrowed}
        report["borrow", edge] = {"start": "launch", "pins": {}, "arrival": 70.0, "borrowed": borrowed}
    return report


def spice(rise, fall, forms=THROUGH_BOTH):
    figures = {}
    for (edge, path), form in zip((("rise", rise), ("fall", fall)), forms):
        through = form == borrow.THROUGH
        figures[edge] = {"form": form, "path_ps": path, "launch_ps": 60.0,
                         "latch_ps": path - (60.0 if through else 75.0),
                         "borrowed_ps": 40.0 if through else 0.0, "wait_ps": 0.0 if through else 15.0}
    return figures


class Judge(unittest.TestCase):
    def test_ten_percent_above_meets(self):
        out = borrow.judge(sta_report(110.0, 88.0), spice(100.0, 80.0))
        self.assertTrue(out["rise"]["meets"])
        self.assertTrue(out["fall"]["meets"])
        self.assertAlmostEqual(out["rise"]["error_pct"], 10.0, places=9)
        self.assertAlmostEqual(out["fall"]["error_pct"], 10.0, places=9)

    def test_just_past_ten_percent_above_misses(self):
        out = borrow.judge(sta_report(110.001, 88.0008), spice(100.0, 80.0))
        self.assertFalse(out["rise"]["meets"])
        self.assertFalse(out["fall"]["meets"])

    def test_ten_percent_below_meets(self):
        out = borrow.judge(sta_report(90.0, 72.0), spice(100.0, 80.0))
        self.assertTrue(out["rise"]["meets"])
        self.assertTrue(out["fall"]["meets"])
        self.assertAlmostEqual(out["rise"]["error_pct"], -10.0, places=9)

    def test_just_past_ten_percent_below_misses(self):
        out = borrow.judge(sta_report(89.999, 71.9992), spice(100.0, 80.0))
        self.assertFalse(out["rise"]["meets"])
        self.assertFalse(out["fall"]["meets"])

    def test_each_edge_is_judged_alone(self):
        out = borrow.judge(sta_report(110.0, 88.0008), spice(100.0, 80.0))
        self.assertTrue(out["rise"]["meets"])
        self.assertFalse(out["fall"]["meets"])

    def test_figures_are_carried(self):
        out = borrow.judge(sta_report(105.0, 84.0), spice(100.0, 80.0))
        self.assertEqual(out["rise"], {"sta_ps": 105.0, "spice_ps": 100.0, "error_pct": 5.0, "sta_borrowed_ps": 50.0,
                                       "spice_borrowed_ps": 40.0, "spice_launch_ps": 60.0, "spice_latch_ps": 40.0,
                                       "meets": True})

    def test_no_spice_delay_fails(self):
        for delay in (math.nan, 0.0, -5.0, math.inf):
            for edge in ("rise", "fall"):
                figures = spice(100.0, 80.0)
                figures[edge]["path_ps"] = delay
                with self.subTest(delay=delay, edge=edge), self.assertRaises(PathError):
                    borrow.judge(sta_report(100.0, 80.0), figures)

    def test_no_sta_arrival_fails(self):
        with self.assertRaises(PathError):
            borrow.judge(sta_report(math.nan, 80.0), spice(100.0, 80.0))

    def test_through_rows_keep_their_keys(self):
        out = borrow.judge(sta_report(105.0, 84.0), spice(100.0, 80.0))
        self.assertEqual(list(out["rise"]), THROUGH_KEYS)
        self.assertEqual(list(out["fall"]), THROUGH_KEYS)

    def test_opening_rows_carry_the_forms(self):
        out = borrow.judge(sta_report(105.0, 84.0, OPENING_BOTH), spice(100.0, 80.0, OPENING_BOTH))
        self.assertEqual(out["rise"], {"sta_ps": 105.0, "spice_ps": 100.0, "error_pct": 5.0, "sta_borrowed_ps": 0.0,
                                       "spice_borrowed_ps": 0.0, "spice_launch_ps": 60.0, "spice_latch_ps": 25.0,
                                       "meets": True, "sta_form": "opening", "spice_form": "opening",
                                       "spice_wait_ps": 15.0})
        self.assertEqual(list(out["fall"]), THROUGH_KEYS + ["sta_form", "spice_form", "spice_wait_ps"])

    def test_opening_form_ten_percent_limits(self):
        for sta_rise, sta_fall, meets in ((110.0, 88.0, True), (90.0, 72.0, True), (110.001, 88.0008, False),
                                          (89.999, 71.9992, False)):
            out = borrow.judge(sta_report(sta_rise, sta_fall, OPENING_BOTH), spice(100.0, 80.0, OPENING_BOTH))
            with self.subTest(sta=(sta_rise, sta_fall)):
                self.assertEqual((out["rise"]["meets"], out["fall"]["meets"]), (meets, meets))

    def test_forms_are_judged_per_edge_and_tool(self):
        # rise from the opening edge in OpenSTA only, then fall waiting in ngspice only
        out = borrow.judge(sta_report(105.0, 84.0, (borrow.OPENING, borrow.THROUGH)), spice(100.0, 80.0))
        self.assertEqual((out["rise"]["sta_form"], out["rise"]["spice_form"], out["rise"]["spice_wait_ps"]),
                         ("opening", "through", 0.0))
        self.assertEqual(list(out["fall"]), THROUGH_KEYS)
        out = borrow.judge(sta_report(105.0, 84.0), spice(100.0, 80.0, (borrow.THROUGH, borrow.OPENING)))
        self.assertEqual(list(out["rise"]), THROUGH_KEYS)
        self.assertEqual((out["fall"]["sta_form"], out["fall"]["spice_form"], out["fall"]["spice_wait_ps"]),
                         ("through", "opening", 15.0))
        self.assertTrue(out["fall"]["meets"])


# NGSPICE FIGURES
# Clock edges of the two judged cycles at 600 and 1100 ps; the latch opens at 620 and 1120 ps and closes
# at 820 and 1320 ps. Each edge is a straight ramp (start, duration) in ps whose 50% point is halfway.
CLK_EDGES = [(90, 20), (340, 20), (590, 20), (840, 20), (1090, 20), (1340, 20)]
LCLK_EDGES = [(308, 24), (608, 24), (808, 24), (1108, 24), (1308, 24)]
Q1N_EDGES = [(629.5, 16), (1133.25, 16)]
LQ_EDGES = [(658.625, 12), (1165.75, 12)]
STOP_PS = 1400.0


def corners(edges, initial):
    level = initial
    points = [(0.0, level * VDD)]
    for start, duration in edges:
        points += [(start, level * VDD), (start + duration, (1 - level) * VDD)]
        level = 1 - level
    return points + [(STOP_PS, level * VDD)]


def fake_result(q1n=Q1N_EDGES, lq=LQ_EDGES, lclk=LCLK_EDGES):
    pins = {"clk": corners(CLK_EDGES, 0), "lclk": corners(lclk, 1), "din": corners([(330, 40), (830, 40)], 0),
            "q1n": corners(q1n, 1), "lq": corners(lq, 1)}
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
    def test_clock_edges_fall_on_the_judged_cycles(self):
        self.assertAlmostEqual(borrow.edge_time(1) / PS, halfway(CLK_EDGES[2]), delta=1e-9)
        self.assertAlmostEqual(borrow.edge_time(2) / PS, halfway(CLK_EDGES[4]), delta=1e-9)
        self.assertAlmostEqual(halfway(LCLK_EDGES[1]) - halfway(CLK_EDGES[2]), borrow.LATCH_OPEN, delta=1e-9)
        self.assertAlmostEqual(halfway(LCLK_EDGES[2]) - halfway(CLK_EDGES[2]), borrow.LATCH_CLOSE, delta=1e-9)

    def test_figures_of_both_edges(self):
        out = borrow.spice_figures(CELL, fake_result())
        self.assertEqual(set(out), {"rise", "fall"})
        # q1n and lq fall after cycle 1 and rise after cycle 2
        for edge, k in (("fall", 0), ("rise", 1)):
            clock = halfway(CLK_EDGES[2 + 2 * k])
            opens = halfway(LCLK_EDGES[1 + 2 * k])
            data = halfway(Q1N_EDGES[k])
            arrival = halfway(LQ_EDGES[k])
            with self.subTest(edge=edge):
                self.assertAlmostEqual(out[edge]["path_ps"], arrival - clock, delta=1e-6)
                self.assertAlmostEqual(out[edge]["launch_ps"], data - clock, delta=1e-6)
                self.assertAlmostEqual(out[edge]["latch_ps"], arrival - data, delta=1e-6)
                self.assertAlmostEqual(out[edge]["borrowed_ps"], data - opens, delta=1e-6)

    def test_figures_in_numbers(self):
        out = borrow.spice_figures(CELL, fake_result())
        # fall: 664.625 - 600, 637.5 - 600, 664.625 - 637.5, 637.5 - 620
        expected = {"fall": (64.625, 37.5, 27.125, 17.5, 0.0), "rise": (71.75, 41.25, 30.5, 21.25, 0.0)}
        for edge, figures in expected.items():
            got = tuple(out[edge][name] for name in ("path_ps", "launch_ps", "latch_ps", "borrowed_ps", "wait_ps"))
            np.testing.assert_allclose(got, figures, rtol=0, atol=1e-6)
            self.assertEqual(out[edge]["form"], borrow.THROUGH)

    def test_data_before_the_latch_opens_waits(self):
        # q1n moves through 608 ps (1108 ps) and lq follows at 636 ps (1136 ps), after the latch opens at
        # 620 ps (1120 ps): path, launch, latch from the opening, nothing borrowed, the wait
        for edge, q1n, lq in (("fall", [(600, 16), Q1N_EDGES[1]], [(630, 12), LQ_EDGES[1]]),
                              ("rise", [Q1N_EDGES[0], (1100, 16)], [LQ_EDGES[0], (1130, 12)])):
            out = borrow.spice_figures(CELL, fake_result(q1n=q1n, lq=lq))
            other = "rise" if edge == "fall" else "fall"
            with self.subTest(edge=edge):
                self.assertEqual(out[edge]["form"], borrow.OPENING)
                self.assertEqual(out[other]["form"], borrow.THROUGH)
                got = tuple(out[edge][name] for name in ("path_ps", "launch_ps", "latch_ps", "borrowed_ps", "wait_ps"))
                np.testing.assert_allclose(got, (36.0, 8.0, 16.0, 0.0, 12.0), rtol=0, atol=1e-6)

    def test_data_just_before_and_just_after_the_opening(self):
        # q1n crosses at 619.99 ps and 620.01 ps against the opening at 620 ps; lq crosses at 636 ps
        for start, form, borrowed, wait in ((611.99, borrow.OPENING, 0.0, 0.01), (612.01, borrow.THROUGH, 0.01, 0.0)):
            out = borrow.spice_figures(CELL, fake_result(q1n=[(start, 16), Q1N_EDGES[1]], lq=[(630, 12), LQ_EDGES[1]]))
            with self.subTest(start=start):
                self.assertEqual(out["fall"]["form"], form)
                self.assertAlmostEqual(out["fall"]["borrowed_ps"], borrowed, delta=1e-6)
                self.assertAlmostEqual(out["fall"]["wait_ps"], wait, delta=1e-6)
                self.assertAlmostEqual(out["fall"]["path_ps"], 36.0, delta=1e-6)
                self.assertAlmostEqual(out["fall"]["latch_ps"], 636 - max(start + 8, 620), delta=1e-6)

    def test_data_after_the_latch_closes_fails(self):
        # q1n falls through 830 ps, after the latch closed at 820 ps
        with self.assertRaisesRegex(PathError, "after the latch closes at 820.0 ps"):
            borrow.spice_figures(CELL, fake_result(q1n=[(822, 16), Q1N_EDGES[1]], lq=[(839, 12), LQ_EDGES[1]]))
        with self.assertRaisesRegex(PathError, "after the latch closes at 1320.0 ps"):
            borrow.spice_figures(CELL, fake_result(q1n=[Q1N_EDGES[0], (1322, 16)], lq=[LQ_EDGES[0], (1338, 12)]))

    def test_data_just_after_the_latch_closes_fails(self):
        # q1n crosses at 820.01 ps; at 819.99 ps lq has not settled when the latch closes
        with self.assertRaisesRegex(PathError, "after the latch closes"):
            borrow.spice_figures(CELL, fake_result(q1n=[(812.01, 16), Q1N_EDGES[1]], lq=[(830, 12), LQ_EDGES[1]]))
        with self.assertRaisesRegex(PathError, "settle"):
            borrow.spice_figures(CELL, fake_result(q1n=[(811.99, 16), Q1N_EDGES[1]], lq=[(830, 12), LQ_EDGES[1]]))
        with self.assertRaisesRegex(PathError, "after the latch closes"):
            borrow.spice_figures(CELL, fake_result(q1n=[Q1N_EDGES[0], (1312.01, 16)], lq=[LQ_EDGES[0], (1330, 12)]))

    def test_lq_moving_before_the_latch_opens_fails(self):
        # q1n moves through 608 ps and lq through 611 ps, while the latch is still closed until 620 ps
        with self.assertRaisesRegex(PathError, "lq moves at 611.0 ps, before the latch opens at 620.0 ps"):
            borrow.spice_figures(CELL, fake_result(q1n=[(600, 16), Q1N_EDGES[1]], lq=[(605, 12), LQ_EDGES[1]]))
        with self.assertRaisesRegex(PathError, "before the latch opens at 1120.0 ps"):
            borrow.spice_figures(CELL, fake_result(q1n=[Q1N_EDGES[0], (1100, 16)], lq=[LQ_EDGES[0], (1105, 12)]))

    def test_lq_not_settled_after_waiting_fails(self):
        # the data waits for the opening, then lq crosses 50% at 790 ps and is still at 0.28 V at 820 ps
        with self.assertRaisesRegex(PathError, "settle"):
            borrow.spice_figures(CELL, fake_result(q1n=[(600, 16), Q1N_EDGES[1]], lq=[(640, 300), LQ_EDGES[1]]))

    def test_lq_not_settled_when_the_latch_closes_fails(self):
        # lq crosses 50% at 790 ps but is still at 0.28 V when the latch closes at 820 ps
        result = fake_result(lq=[(640, 300), LQ_EDGES[1]])
        plot = result["tran.raw"]
        self.assertAlmostEqual(measure.level_at(plot["time"], plot["v(lq)"], 820 * PS), 0.28, places=9)
        with self.assertRaisesRegex(PathError, "settle"):
            borrow.spice_figures(CELL, result)
        with self.assertRaisesRegex(PathError, "settle"):
            borrow.spice_figures(CELL, fake_result(lq=[LQ_EDGES[0], (1150, 300)]))

    def test_nan_in_a_waveform_fails(self):
        for name in ("time", "v(clk)", "v(lclk)", "v(q1n)", "v(lq)"):
            result = fake_result()
            result["tran.raw"][name][len(result["tran.raw"][name]) // 2] = math.nan
            with self.subTest(name=name), self.assertRaises((measure.MeasureError, PathError)):
                borrow.spice_figures(CELL, result)


# STIMULI
def crossings(points, level):
    """(time, rising) of every crossing of `level` by the PWL corners, each by linear interpolation."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if min(v0, v1) < level <= max(v0, v1) and v0 != v1:
            found.append((float(np.interp(level, sorted((v0, v1)), (t0, t1) if v0 < v1 else (t1, t0))), v1 > v0))
    return found


def times(points, level, rising):
    return [t for t, sense in crossings(points, level) if sense == rising]


class Waveforms(unittest.TestCase):
    def setUp(self):
        self.pins = borrow.waveforms(CELL)

    def assertTimes(self, got, expected_ps):
        np.testing.assert_allclose(np.array(got) / PS, expected_ps, rtol=0, atol=1e-6)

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

    def test_clock_edges_at_edge_time(self):
        clk = self.pins["clk"]
        rising = times(clk, VDD / 2, True)
        for k in (1, 2):
            with self.subTest(cycle=k):
                at = borrow.edge_time(k)
                t, v = zip(*clk)
                self.assertAlmostEqual(float(np.interp(at, t, v)), VDD / 2, places=12)
                self.assertLess(float(np.interp(at - 1 * PS, t, v)), VDD / 2)
                self.assertGreater(float(np.interp(at + 1 * PS, t, v)), VDD / 2)
        self.assertTimes(rising, [borrow.edge_time(k) / PS for k in (0, 1, 2)])

    def test_clock_is_low_half_a_period(self):
        falling = times(self.pins["clk"], VDD / 2, False)
        self.assertTimes(falling, [borrow.edge_time(k) / PS + borrow.PERIOD / 2 for k in (0, 1, 2)])

    def test_latch_opens_and_closes(self):
        lclk = self.pins["lclk"]
        self.assertEqual(lclk[0][1], VDD)
        opens = times(lclk, VDD / 2, True)
        closes = times(lclk, VDD / 2, False)
        self.assertTimes(opens, [borrow.edge_time(k) / PS + borrow.LATCH_OPEN for k in (1, 2)])
        self.assertTimes(closes, [borrow.edge_time(k) / PS + borrow.LATCH_CLOSE for k in (0, 1, 2)])
        for k in (1, 2):
            t, v = zip(*lclk)
            for offset in (borrow.LATCH_OPEN, borrow.LATCH_CLOSE):
                self.assertAlmostEqual(float(np.interp(borrow.edge_time(k) + offset * PS, t, v)), VDD / 2, places=12)

    def test_data_moves_half_a_period_before_its_edge(self):
        din = self.pins["din"]
        self.assertEqual(din[0][1], 0.0)
        rising = times(din, VDD / 2, True)
        falling = times(din, VDD / 2, False)
        # a rising D captured at cycle 1 makes QN fall; a falling D at cycle 2 makes it rise
        self.assertEqual(borrow.JUDGED, {"fall": 1, "rise": 2})
        self.assertTimes(rising, [borrow.edge_time(1) / PS - borrow.PERIOD / 2])
        self.assertTimes(falling, [borrow.edge_time(2) / PS - borrow.PERIOD / 2])

    def test_slews(self):
        # 10% to 90% of every ramp takes the clock or data slew
        for name, slew in (("clk", borrow.CLOCK_SLEW), ("lclk", borrow.CLOCK_SLEW), ("din", borrow.DIN_SLEW)):
            points = self.pins[name]
            low, high = crossings(points, 0.1 * VDD), crossings(points, 0.9 * VDD)
            with self.subTest(name=name):
                self.assertEqual(len(low), len(high))
                for (t_low, rising), (t_high, _) in zip(low, high):
                    self.assertAlmostEqual(abs(t_high - t_low) / PS, slew, delta=1e-6)

    def test_stop_time_follows_the_last_edge(self):
        self.assertAlmostEqual(borrow.stop_time() / PS, borrow.edge_time(2) / PS + borrow.PERIOD / 2, delta=1e-6)
        self.assertGreater(borrow.stop_time(), borrow.edge_time(2) + borrow.LATCH_CLOSE * PS)

    def test_latch_opening_is_a_parameter(self):
        moved = borrow.waveforms(CELL, LATE_OPENING)
        self.assertEqual(moved["clk"], self.pins["clk"])
        self.assertEqual(moved["din"], self.pins["din"])
        self.assertTimes(times(moved["lclk"], VDD / 2, True),
                         [borrow.edge_time(k) / PS + LATE_OPENING for k in (1, 2)])
        self.assertTimes(times(moved["lclk"], VDD / 2, False),
                         [borrow.edge_time(k) / PS + borrow.LATCH_CLOSE for k in (0, 1, 2)])
        self.assertEqual(borrow.waveforms(CELL, borrow.LATCH_OPEN), self.pins)

    def test_opening_outside_the_cycle_fails(self):
        for opening in (-0.001, borrow.LATCH_CLOSE, 300.0, math.nan, math.inf):
            with self.subTest(opening=opening), self.assertRaisesRegex(PathError, "not between"):
                borrow.waveforms(CELL, opening)
            with self.subTest(opening=opening), self.assertRaisesRegex(PathError, "not between"):
                borrow.settings(opening)
            with self.subTest(opening=opening), self.assertRaisesRegex(PathError, "not between"):
                borrow.run_sta(LIBRARIES, latch_open=opening)

    def test_opening_ramp_over_the_closing_fails(self):
        # 37.5 ps ramps: an opening at 182.5 ps ends its ramp as the closing ramp starts at 201.25 ps
        borrow.waveforms(CELL, 0.0)
        borrow.waveforms(CELL, 182.49)
        with self.assertRaisesRegex(PathError, "lclk edges overlap"):
            borrow.waveforms(CELL, 182.5)


class Settings(unittest.TestCase):
    def test_default_record_is_unchanged(self):
        self.assertEqual(json.dumps(borrow.settings()),
                         '{"period_ps": 500.0, "latch_open_ps": 20.0, "latch_close_ps": 220.0, "clock_slew_ps": 30.0, '
                         '"din_slew_ps": 30.0, "wire_q1n_ff": 3.0, "wire_lq_ff": 2.0, "load_dout_ff": 1.0}')

    def test_opening_is_recorded(self):
        moved = borrow.settings(85)
        self.assertEqual(moved["latch_open_ps"], 85.0)
        self.assertIsInstance(moved["latch_open_ps"], float)
        self.assertEqual({**moved, "latch_open_ps": borrow.LATCH_OPEN}, borrow.settings())


# INSTANCES
FLOP_PORTS = ("VSS", "VDD", "CLK", "D", "QN")
LATCH_PORTS = ("VSS", "VDD", "CLK", "D", "Q")


class InstanceLines(unittest.TestCase):
    def test_pins_map_to_nets(self):
        cells = {borrow.FLOP: SimpleNamespace(ports=FLOP_PORTS), borrow.LATCH: SimpleNamespace(ports=LATCH_PORTS)}
        self.assertEqual(borrow.instance_lines(cells),
                         ["Xlaunch VSS VDD clk din q1n DFFHQNx1_ASAP7_75t_R",
                          "Xborrow VSS VDD lclk q1n lq DHLx1_ASAP7_75t_R",
                          "Xcapture VSS VDD clk lq dout DFFHQNx1_ASAP7_75t_R"])

    def test_port_order_follows_the_cell(self):
        cells = {borrow.FLOP: SimpleNamespace(ports=("QN", "D", "CLK", "VDD", "VSS")),
                 borrow.LATCH: SimpleNamespace(ports=LATCH_PORTS)}
        self.assertEqual(borrow.instance_lines(cells)[0], "Xlaunch q1n din clk VDD VSS DFFHQNx1_ASAP7_75t_R")

    def test_missing_pin_fails(self):
        for flop, latch in ((("VSS", "VDD", "CLK", "D", "Q"), LATCH_PORTS), (FLOP_PORTS, FLOP_PORTS),
                            (("VSS", "VDD", "D", "QN"), LATCH_PORTS)):
            cells = {borrow.FLOP: SimpleNamespace(ports=flop), borrow.LATCH: SimpleNamespace(ports=latch)}
            with self.subTest(flop=flop, latch=latch), self.assertRaises(PathError):
                borrow.instance_lines(cells)

    def test_unmapped_port_fails(self):
        cells = {borrow.FLOP: SimpleNamespace(ports=FLOP_PORTS + ("SE",)), borrow.LATCH: SimpleNamespace(ports=LATCH_PORTS)}
        with self.assertRaisesRegex(PathError, "SE has no net"):
            borrow.instance_lines(cells)


# OPENSTA
class RunSta(unittest.TestCase):
    def test_missing_library_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(PathError, "no Liberty file"):
                borrow.run_sta([FLOP_LIBRARY, Path(folder) / LATCH_LIBRARY.name])

    def test_opensta_reproduces_the_report(self):
        self.assertEqual(borrow.parse_report(borrow.run_sta(LIBRARIES)), borrow.parse_report(REPORT))

    def test_default_opening_reproduces_the_text(self):
        self.assertEqual(sta_text(LIBRARIES, borrow.LATCH_OPEN), REPORT)


# WHOLE CHECK
# The latch opens at 685 and 1185 ps; lq follows at 735 and 1238 ps, 135 and 138 ps after the clock edges.
LCLK_LATE = [(308, 24), (673, 24), (808, 24), (1173, 24), (1308, 24)]
LQ_LATE = [(729, 12), (1232, 12)]


class Run(unittest.TestCase):
    """run() with the committed run's libraries and OpenSTA, and the ngspice job replaced by straight-line
    waveforms."""
    def check(self, result, **options):
        folder = Path(self.enterContext(tempfile.TemporaryDirectory()))
        target = folder / "lib" / "ann" / "tt"
        target.mkdir(parents=True)
        for library in LIBRARIES:
            (target / library.name).write_text(library.read_text())
        netlist_file = folder / "cell.sp"
        netlist_file.write_text("")
        openings = []

        def job(cells, latch_open):
            openings.append(latch_open)
            return "job"

        with (mock.patch.object(borrow.netlist, "path", return_value=netlist_file),
              mock.patch.object(borrow.bench, "cell_model", return_value=CELL),
              mock.patch.object(borrow, "job", side_effect=job),
              mock.patch.object(borrow.pool, "run_all", return_value=[result])):
            out = borrow.run(None, folder=folder, run="test", libraries=sorted(target.glob("*.lib")), **options)
        self.assertEqual((folder / "path" / "borrow.json").read_text(), json.dumps(out, indent=1) + "\n")
        return folder, out, openings

    def test_default_run_keeps_its_record(self):
        folder, out, openings = self.check(fake_result())
        self.assertEqual(openings, [borrow.LATCH_OPEN])
        self.assertEqual((folder / "path" / "borrow_path.sta.txt").read_text(), REPORT)
        self.assertEqual(out["settings"], borrow.settings())
        self.assertEqual(list(out), ["run", "corner", "sta_model", "spice_model", "settings", "edges", "liberty_sum",
                                     "sdf"])
        for edge in ("rise", "fall"):
            with self.subTest(edge=edge):
                self.assertEqual(list(out["edges"][edge]), THROUGH_KEYS)
                self.assertEqual(list(out["liberty_sum"][edge]["sta"]), ["launch", "launch_slew", "latch", "arrival"])

    def test_late_opening(self):
        folder, out, openings = self.check(fake_result(lq=LQ_LATE, lclk=LCLK_LATE), latch_open=LATE_OPENING)
        self.assertEqual(openings, [LATE_OPENING])
        self.assertEqual(out["settings"]["latch_open_ps"], LATE_OPENING)
        self.assertIn("85.0000 ^ borrow/CLK", (folder / "path" / "borrow_path.sta.txt").read_text())
        for edge, spice_path in (("fall", 135.0), ("rise", 138.0)):
            row = out["edges"][edge]
            with self.subTest(edge=edge):
                self.assertEqual((row["sta_form"], row["spice_form"]), (borrow.OPENING, borrow.OPENING))
                self.assertAlmostEqual(row["spice_ps"], spice_path, delta=1e-6)
                self.assertAlmostEqual(row["spice_wait_ps"], 685 - 637.5 if edge == "fall" else 1185 - 1141.25,
                                       delta=1e-6)
                self.assertEqual(row["sta_borrowed_ps"], 0.0)
                self.assertTrue(row["meets"])
                self.assertEqual(out["liberty_sum"][edge]["sta"]["opening"], LATE_OPENING)

    def test_opening_outside_the_cycle_stops_the_run(self):
        with self.assertRaisesRegex(PathError, "not between"):
            self.check(fake_result(), latch_open=borrow.LATCH_CLOSE)

    def test_the_merged_library_is_read_by_default(self):
        folder = Path(self.enterContext(tempfile.TemporaryDirectory()))
        netlist_file = folder / "cell.sp"
        netlist_file.write_text("")
        with (mock.patch.object(borrow.netlist, "path", return_value=netlist_file),
              mock.patch.object(borrow.bench, "cell_model", return_value=CELL),
              mock.patch.object(borrow, "job", return_value="job"),
              mock.patch.object(borrow.pool, "run_all", return_value=[fake_result()])):
            with self.assertRaisesRegex(PathError, r"no Liberty file .*merged/ann/tt/zulu_finnet_ann_tt\.lib"):
                borrow.run(None, folder=folder, run="test")


if __name__ == "__main__":
    unittest.main()
