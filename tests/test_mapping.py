import dataclasses
import json
import shutil
import tempfile
import unittest
from pathlib import Path

from zulu_finnet import mapping
from zulu_finnet.kit import Kit
from zulu_finnet.liberty import interpolate, read_library
from zulu_finnet.liberty.merge import merge_libraries
from zulu_finnet.mapping import GCD, OWN, MappingError, judge_counts, kept_parts
from zulu_finnet.paths import ROOT

SAMPLE = ROOT / "lib"
FLOP, LATCH, LOW_LATCH, GATE = (f"{name}_ASAP7_75t_R" for name in ("DFFHQNx1", "DHLx1", "DLLx2", "ICGx3"))


def part(design, name):
    return next(one for one in design.parts if one.name == name)


class KeptParts(unittest.TestCase):
    def test_every_part_with_every_cell(self):
        kept, left = kept_parts(OWN, {FLOP, LATCH, LOW_LATCH, GATE})
        self.assertEqual(kept, list(OWN.parts))
        self.assertEqual(left, {})

    def test_parts_without_their_cells_are_named(self):
        kept, left = kept_parts(OWN, {FLOP, LATCH})
        self.assertEqual([one.name for one in kept], ["latch transparent high"])
        self.assertEqual(left, {"register with a load enable": "the library holds no ICGx3",
                                "latch transparent low": "the library holds no DLLx2"})

    def test_clock_gating_needs_the_flops(self):
        kept, left = kept_parts(GCD, {GATE})
        self.assertEqual(kept, [])
        self.assertEqual(left["clock gating"], "the library holds no DFFHQNx1")
        kept, left = kept_parts(GCD, {FLOP})
        self.assertEqual([one.name for one in kept], ["flops"])
        self.assertEqual(left, {"clock gating": "the library holds no ICGx3"})


class JudgeCounts(unittest.TestCase):
    def setUp(self):
        self.kept = list(OWN.parts)
        self.ours = {FLOP, LATCH, LOW_LATCH, GATE}
        self.synthesised = {"enable_register": {"$_DFFE_PP_": 8}, "latch_high": {"$_DLATCH_P_": 1},
                            "latch_low": {"$_DLATCH_N_": 1}}
        self.gated = {"enable_register": {"$_DFF_P_": 8, GATE: 1}, "latch_high": {"$_DLATCH_P_": 1},
                      "latch_low": {"$_DLATCH_N_": 1}}
        self.mapped = {"enable_register": {FLOP: 8, GATE: 1, "INVx1_ASAP7_75t_R": 8}, "latch_high": {LATCH: 1},
                       "latch_low": {LOW_LATCH: 1}}

    def judge(self):
        return judge_counts(OWN, self.kept, self.ours, self.synthesised, self.gated, self.mapped)

    def test_expected_counts_pass(self):
        self.assertEqual(self.judge(), [])

    def test_one_flop_more_or_less_fails(self):
        for count in (7, 9):
            with self.subTest(count=count):
                self.mapped["enable_register"][FLOP] = count
                self.assertEqual(self.judge(), [f"own: enable_register maps to {count} {FLOP}, 8 expected"])

    def test_transparent_low_latch_behind_an_inverter_fails(self):
        self.mapped["latch_low"] = {LATCH: 1, "INVx1_ASAP7_75t_R": 1}
        self.assertEqual(self.judge(), [f"own: latch_low maps to 1 {LATCH}, 0 expected",
                                        f"own: latch_low maps to 0 {LOW_LATCH}, 1 expected"])

    def test_enable_left_after_clock_gating_fails(self):
        self.gated["enable_register"] = {"$_DFFE_PP_": 8}
        self.assertIn("own: enable_register keeps flops with an enable after clockgate {'$_DFFE_PP_': 8}",
                      self.judge())

    def test_enable_flop_types(self):
        for kind in ("$_DFFE_PP_", "$_DFFE_NN_", "$_SDFFE_PP0P_", "$_SDFFCE_PN1N_", "$_DFFSRE_PPPP_", "$_ALDFFE_PPP_"):
            with self.subTest(kind=kind):
                self.assertTrue(mapping.ENABLE_FLOP.match(kind))
        for kind in ("$_DFF_P_", "$_SDFF_PP0_", "$_DFFSR_PPP_", "$_DLATCH_P_", "$_MUX_", FLOP):
            with self.subTest(kind=kind):
                self.assertFalse(mapping.ENABLE_FLOP.match(kind))

    def test_generic_cell_left_fails(self):
        self.mapped["latch_high"] = {"$_DLATCH_P_": 1}
        self.assertIn("own: latch_high keeps the generic cells $_DLATCH_P_", self.judge())

    def test_design_other_than_expected_fails(self):
        self.synthesised["enable_register"] = {"$_DFFE_PP_": 7, "$_DFF_P_": 1}
        self.assertEqual(self.judge(), ["own: enable_register holds 7 $_DFFE_PP_ after synth, 8 expected"])

    def test_missing_or_extra_module_fails(self):
        del self.mapped["latch_low"]
        self.assertEqual(self.judge(), ["own: module latch_low is missing from Yosys's statistics"])
        self.mapped["latch_low"] = {LOW_LATCH: 1}
        self.mapped["spare"] = {}
        self.assertEqual(self.judge(), ["own: Yosys mapped modules spare of no kept part"])

    def test_a_cell_of_ours_no_part_expects_fails(self):
        self.mapped["latch_high"][GATE] = 1
        self.assertEqual(self.judge(), [f"own: latch_high maps to 1 {GATE}, 0 expected"])


class Complaints(unittest.TestCase):
    def test_allowed_warnings_pass(self):
        text = ("Warning: Latch inferred for signal `\\latch_high.\\q' from process `\\latch_high.$proc$x.v:11$2': "
                "$auto$proc_dlatch.cc:547:proc_dlatch$20\n"
                'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").\n'
                "Warnings: 2 unique messages, 2 total\n")
        self.assertEqual(mapping._complaints(text, OWN.warnings), [])

    def test_other_warnings_fail(self):
        for line in ("Warning: Latch inferred for signal `\\enable_register.\\q' from process `\\x'",
                     "Warning: Cell type DFFHQNx1_ASAP7_75t_R has no area",
                     "ABC: Warning: something else",
                     "ERROR: ABC failed with status B"):
            with self.subTest(line=line):
                self.assertEqual(mapping._complaints(line + "\n", OWN.warnings), [line])

    def test_a_latch_warning_of_one_design_is_not_the_others(self):
        line = ("Warning: Latch inferred for signal `\\latch_high.\\q' from process `\\latch_high.$proc$x.v:11$2': "
                "$auto")
        self.assertEqual(mapping._complaints(line, GCD.warnings), [line])


END_REPORT = """=== endpoints
max_delay/setup group clk

                                     Required  Actual
Endpoint                               Delay   Delay   Slack
------------------------------------------------------------
_599_/D (DFFHQNx1_ASAP7_75t_R)        986.1229  630.0291  356.0938 (MET)
q[3] (output)                         1000.0000  45.7471  954.2529 (MET)
_12_/D (DFFHQNx1_ASAP7_75t_R)         300.0000  310.5000  -10.5000 (VIOLATED)

=== end
"""


class ParseEndpoints(unittest.TestCase):
    def test_rows_in_order(self):
        self.assertEqual(mapping.parse_endpoints(END_REPORT),
                         [("_599_/D", 986.1229, 630.0291, 356.0938), ("q[3]", 1000.0, 45.7471, 954.2529),
                          ("_12_/D", 300.0, 310.5, -10.5)])

    def test_missing_section_fails(self):
        with self.assertRaisesRegex(MappingError, "no endpoint section"):
            mapping.parse_endpoints(END_REPORT.replace("=== end\n", ""))

    def test_unread_line_fails(self):
        with self.assertRaisesRegex(MappingError, "cannot read"):
            mapping.parse_endpoints(END_REPORT.replace("45.7471", "45.74x1"))
        with self.assertRaisesRegex(MappingError, "cannot read"):
            mapping.parse_endpoints(END_REPORT.replace("(MET)\nq", "(MET)\nNo paths found.\nq"))

    def test_no_endpoint_fails(self):
        text = "=== endpoints\nmax_delay/setup group clk\n\n=== end\n"
        with self.assertRaisesRegex(MappingError, "no setup endpoint"):
            mapping.parse_endpoints(text)


class YosysRuns(unittest.TestCase):
    """Yosys and OpenSTA on a library merged from the committed sample (DFFHQNx1 and DHLx1)."""

    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp())
        cls.merged = merge_libraries([SAMPLE / "ann" / "tt" / f"{cell}.lib" for cell in (FLOP, LATCH)], "tt",
                                     "zulu_finnet_ann_tt", "zulu-finnet merged", cls.folder / "merged.lib")
        cls.kit_liberty = Kit().combinational_liberty("tt")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def test_own_design_maps_the_parts_the_library_holds(self):
        result = mapping.map_design(OWN, self.merged, self.kit_liberty, self.folder / "own")
        self.assertEqual(result["kept"], ["latch transparent high"])
        self.assertEqual(sorted(result["left"]), ["latch transparent low", "register with a load enable"])
        self.assertEqual(result["counts"], {"latch_high": {LATCH: 1}})

    def test_two_parts_keep_their_own_modules(self):
        merged = merge_libraries([SAMPLE / "ann" / "tt" / f"{cell}.lib" for cell in (FLOP, LATCH, GATE)], "tt",
                                 "zulu_finnet_ann_tt", "zulu-finnet merged", self.folder / "with_gate.lib")
        result = mapping.map_design(OWN, merged, self.kit_liberty, self.folder / "with_gate")
        self.assertEqual(result["kept"], ["register with a load enable", "latch transparent high"])
        self.assertEqual(result["left"], {"latch transparent low": "the library holds no DLLx2"})
        self.assertEqual(result["counts"]["enable_register"][FLOP], 8)
        self.assertEqual(result["counts"]["enable_register"][GATE], 1)
        self.assertEqual(result["counts"]["latch_high"], {LATCH: 1})

    def test_gcd_with_the_clock_gate(self):
        merged = merge_libraries([SAMPLE / "bsimcmg" / "tt" / f"{cell}.lib" for cell in (FLOP, GATE)], "tt",
                                 "zulu_finnet_bsimcmg_tt", "zulu-finnet merged", self.folder / "gcd_gate.lib")
        result = mapping.map_design(GCD, merged, self.kit_liberty, self.folder / "gcd_gate")
        self.assertEqual(result["kept"], ["flops", "clock gating"])
        self.assertEqual((result["counts"]["gcd"][FLOP], result["counts"]["gcd"][GATE]), (35, 2))

    def test_gcd_flops_without_a_clock_gate(self):
        result = mapping.map_design(GCD, self.merged, self.kit_liberty, self.folder / "gcd")
        self.assertEqual(result["kept"], ["flops"])
        self.assertEqual(result["left"], {"clock gating": "the library holds no ICGx3"})
        self.assertEqual(result["counts"]["gcd"][FLOP], 35)
        rows = mapping.time_netlist(result["netlist"], "gcd", self.merged, self.kit_liberty)
        self.assertEqual(len(rows), mapping.WORST_COUNT)
        slacks = [row[3] for row in rows]
        self.assertEqual(slacks, sorted(slacks))

    def test_silent_fallback_is_caught(self):
        # Yosys maps a transparent-low latch onto DHLx1 behind an inverter when the library has no DLLx2.
        fallback = dataclasses.replace(OWN, parts=(dataclasses.replace(part(OWN, "latch transparent low"),
                                                                       cells={"DHLx1": 1}),))
        result = mapping.map_design(fallback, self.merged, self.kit_liberty, self.folder / "fallback")
        self.assertEqual(result["counts"]["latch_low"][LATCH], 1)
        statistics = {name: mapping._statistics(self.folder / "fallback" / name)
                      for name in ("synth.json", "gated.json", "mapped.json")}
        problems = judge_counts(OWN, [part(OWN, "latch transparent low")], {FLOP, LATCH, LOW_LATCH},
                                statistics["synth.json"], statistics["gated.json"], statistics["mapped.json"])
        self.assertEqual(problems, [f"own: latch_low maps to 1 {LATCH}, 0 expected",
                                    f"own: latch_low maps to 0 {LOW_LATCH}, 1 expected"])

    def test_latch_arrival_against_the_liberty_table(self):
        result = mapping.map_design(OWN, self.merged, self.kit_liberty, self.folder / "latch")
        rows = dict((row[0], row[2]) for row in mapping.time_netlist(result["netlist"], "latch_high", self.merged,
                                                                      self.kit_liberty))
        # q's latest arrival is the later of D to Q from the input and CLK to Q from the opening edge, both at 0.
        timings = read_library(self.merged).cell(LATCH).pin("Q").timings
        self.assertEqual(sorted(timing.related_pin for timing in timings), ["CLK", "D"])
        expected = max(interpolate(timing.tables[name], mapping.SLEW, mapping.LOAD)
                       for timing in timings for name in ("cell_rise", "cell_fall"))
        self.assertAlmostEqual(rows["q"], mapping.IO_DELAY + expected, delta=1e-3)

    def test_garbled_statistics_fail(self):
        broken = self.folder / "broken.json"
        broken.write_text('{"modules": {"\\\\own": {"num_cells": 3')
        with self.assertRaisesRegex(MappingError, "cannot read Yosys's statistics"):
            mapping._statistics(broken)
        broken.write_text(json.dumps({"design": {}}))
        with self.assertRaisesRegex(MappingError, "cannot read Yosys's statistics"):
            mapping._statistics(broken)
        with self.assertRaisesRegex(MappingError, "cannot read Yosys's statistics"):
            mapping._statistics(self.folder / "missing.json")

    def test_missing_design_fails(self):
        missing = dataclasses.replace(OWN, name="missing")
        original = mapping.Design.source
        mapping.Design.source = lambda self: Path("/nonexistent/design.v")
        try:
            with self.assertRaisesRegex(MappingError, "cannot read the design missing"):
                mapping.map_design(missing, self.merged, self.kit_liberty, self.folder / "missing")
        finally:
            mapping.Design.source = original


if __name__ == "__main__":
    unittest.main()


class MappingStage(unittest.TestCase):
    """The stage on merged libraries of the committed sample, which hold neither ICGx3 nor DLLx2."""

    @classmethod
    def setUpClass(cls):
        from zulu_finnet import stages

        cls.stages = stages
        cls.folder = Path(tempfile.mkdtemp())
        for model in ("ann", "bsimcmg"):
            merge_libraries([SAMPLE / model / "tt" / f"{cell}.lib" for cell in (FLOP, LATCH)], "tt",
                            f"zulu_finnet_{model}_tt", "zulu-finnet merged", stages.merged_path(cls.folder, model, "tt"))

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def test_ci_scope_names_the_parts_left_out(self):
        from types import SimpleNamespace

        self.stages.mapping(SimpleNamespace(scope="ci"), folder=self.folder)
        data = json.loads((self.folder / "mapping" / "mapping.json").read_text())
        for model in ("ann", "bsimcmg"):
            own = data["libraries"][model]["tt"]["own"]
            self.assertEqual(own["kept"], ["latch transparent high"])
            self.assertEqual(own["left"]["latch transparent low"], "the library holds no DLLx2")
            gcd = data["libraries"][model]["tt"]["gcd"]
            self.assertEqual(len(gcd["worst"]["gcd"]), mapping.WORST_COUNT)
        self.assertEqual(data["libraries"]["ann"]["tt"]["gcd"]["netlist"],
                         data["libraries"]["bsimcmg"]["tt"]["gcd"]["netlist"])

    def test_full_scope_fails_on_a_part_left_out(self):
        from types import SimpleNamespace

        with self.assertRaisesRegex(self.stages.StageFailure, "latch transparent low left out"):
            self.stages.mapping(SimpleNamespace(scope="full"), folder=self.folder)

    def test_no_merged_library_fails(self):
        with self.assertRaisesRegex(self.stages.StageFailure, "no merged library"):
            self.stages.mapping(None, folder=self.folder / "empty")


class RunTool(unittest.TestCase):
    def run_shell(self, script, complaints=None):
        from zulu_finnet.liberty.tools import run_tool

        return run_tool(["sh", "-c", script], {"PATH": "/usr/bin:/bin"}, "sh", MappingError, complaints, 30)

    def test_clean_output_is_returned(self):
        self.assertEqual(self.run_shell("echo done"), "done\n")

    def test_warning_line_or_exit_status_fails(self):
        with self.assertRaisesRegex(MappingError, "sh complained \\(exit status 0\\):\nWarning: x"):
            self.run_shell("echo 'Warning: x'")
        with self.assertRaisesRegex(MappingError, "exit status 3"):
            self.run_shell("exit 3")

    def test_complaints_picked_by_the_caller(self):
        self.assertEqual(self.run_shell("echo 'Warning: kit'", lambda text: []), "Warning: kit\n")
        with self.assertRaisesRegex(MappingError, "odd"):
            self.run_shell("echo odd", lambda text: [line for line in text.splitlines() if "odd" in line])

    def test_missing_tool_fails(self):
        from zulu_finnet.liberty.tools import run_tool

        with self.assertRaisesRegex(MappingError, "no-such-tool is not on PATH"):
            run_tool(["no-such-tool"], {"PATH": "/nonexistent"}, "no-such-tool", MappingError)


class GarbledMergedLibrary(unittest.TestCase):
    def test_the_stage_names_the_library(self):
        from types import SimpleNamespace

        from zulu_finnet import stages

        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        target = stages.merged_path(folder, "ann", "tt")
        target.parent.mkdir(parents=True)
        target.write_text((SAMPLE / "ann" / "tt" / f"{FLOP}.lib").read_text()[:-200])
        with self.assertRaisesRegex(stages.StageFailure, "own on zulu_finnet_ann_tt.lib"):
            stages.mapping(SimpleNamespace(scope="ci"), folder=folder)
