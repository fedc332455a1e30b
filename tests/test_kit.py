import re
import tomllib
import unittest
from pathlib import Path

from zulu_finnet.kit import Kit, KitError, cut_subckt, lef_area, read_header

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "kit"
FLOP = "DFFHQNx1_ASAP7_75t_R"
TRANSITIONS = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)
LOADS = (0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08)


def cell_block(text, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", text, re.M | re.S | re.I)
    return match.group(0).replace("\n+", " ")


class KitNames(unittest.TestCase):
    def test_made_up_kit_is_refused(self):
        with self.assertRaises(KitError) as caught:
            Kit("nokit")
        self.assertIn("nokit", str(caught.exception))

    def test_unknown_corner_is_refused(self):
        kit = Kit()
        for call in (kit.header, kit.model_card, kit.seq_liberty):
            with self.assertRaises(KitError) as caught:
                call("typical")
            self.assertIn("typical", str(caught.exception))

    def test_kit_files_are_found(self):
        kit = Kit()
        self.assertTrue(kit.osdi().is_file())
        self.assertTrue(kit.model_card("tt").is_file())
        self.assertTrue(kit.cell_netlist().is_file())
        self.assertTrue(kit.lef().is_file())


class Header(unittest.TestCase):
    def test_corner_conditions(self):
        kit = Kit()
        for corner, voltage, temperature in (("tt", 0.7, 25), ("ss", 0.63, 100), ("ff", 0.77, 0)):
            header = kit.header(corner)
            self.assertEqual(header.corner, corner)
            self.assertAlmostEqual(header.voltage, voltage)
            self.assertAlmostEqual(header.temperature, temperature)

    def test_units_and_thresholds(self):
        header = Kit().header("tt")
        self.assertEqual(header.units["time_unit"], "1ps")
        self.assertEqual(header.units["capacitive_load_unit"], "1,ff")
        for edge in ("rise", "fall"):
            self.assertEqual(header.thresholds[f"input_threshold_pct_{edge}"], 50)
            self.assertEqual(header.thresholds[f"output_threshold_pct_{edge}"], 50)
            self.assertEqual(header.thresholds[f"slew_lower_threshold_pct_{edge}"], 10)
            self.assertEqual(header.thresholds[f"slew_upper_threshold_pct_{edge}"], 90)

    def test_index_grids(self):
        kit = Kit()
        for corner in ("tt", "ss", "ff"):
            header = kit.header(corner)
            self.assertEqual(header.delay_index, (TRANSITIONS, LOADS))
            self.assertEqual(header.constraint_index, (TRANSITIONS, TRANSITIONS))

    def test_made_up_header_reads(self):
        header = read_header(CASES / "header.lib", "tt")
        self.assertEqual(header.library, "zulu_made_up_header")
        self.assertAlmostEqual(header.voltage, 0.75)
        self.assertEqual(header.delay_index[1], (0.5, 1, 2, 4, 8, 16, 32))

    def test_broken_headers_raise(self):
        for name in ("truncated", "garbled_library", "garbled_voltage", "garbled_index"):
            with self.subTest(name), self.assertRaises(KitError):
                read_header(CASES / f"{name}.lib", "tt")


class Cells(unittest.TestCase):
    def test_cut_cell_holds_cell_and_its_parasitics(self):
        kit = Kit()
        text = kit.cut_cell(FLOP)
        names = re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)
        self.assertEqual(names[-1], FLOP)
        self.assertEqual(len(names), len(set(names)))
        self.assertEqual(len(re.findall(r"^\.ends", text, re.M | re.I)), len(names))

        # parasitic blocks named in the kit's own cell
        block = cell_block(kit.cell_netlist().read_text(), FLOP)
        instantiated = set(re.findall(r"\s(PM_\S+)\s*$", block, re.M))
        self.assertTrue(instantiated)
        self.assertEqual(set(names[:-1]), instantiated)
        for name in names[:-1]:
            self.assertTrue(name.startswith(f"PM_{FLOP}%"), name)

    def test_unknown_cell_raises(self):
        with self.assertRaises(KitError) as caught:
            Kit().cut_cell("NOSUCHx1_ASAP7_75t_R")
        self.assertIn("NOSUCHx1_ASAP7_75t_R", str(caught.exception))

    def test_made_up_cell_cuts(self):
        text = cut_subckt((CASES / "undefined_parasitic.sp").read_text(), "ZULUINVx1")
        names = re.findall(r"^\.subckt\s+(\S+)", text, re.M)
        self.assertEqual(names, ["PM_ZULUINVx1%A", "PM_ZULUINVx1%Y", "ZULUINVx1"])

    def test_undefined_parasitic_raises(self):
        with self.assertRaises(KitError) as caught:
            cut_subckt((CASES / "undefined_parasitic.sp").read_text(), "ZULUBUFx1")
        self.assertIn("PM_ZULUBUFx1%Y", str(caught.exception))

    def test_flop_area(self):
        self.assertAlmostEqual(Kit().area(FLOP), 1.08 * 0.27)

    def test_missing_macro_raises(self):
        text = Kit().lef().read_text()
        with self.assertRaises(KitError):
            lef_area(text, "NOSUCHx1_ASAP7_75t_R")
        with self.assertRaises(KitError):
            lef_area(text, "DFFHQNx1")


if __name__ == "__main__":
    unittest.main()


class SignoffCorners(unittest.TestCase):
    """The sign-off configurations carry each corner's supply and temperature, which must be the kit's."""

    def test_corners_agree_with_the_kit_headers(self):
        kit = Kit()
        configs = sorted((ROOT / "signoff").glob("*.toml"))
        seen = 0
        for config in configs:
            for corner in tomllib.loads(config.read_text()).get("corner", []):
                with self.subTest(config=config.name, corner=corner["name"]):
                    header = kit.header(corner["name"])
                    self.assertAlmostEqual(corner["vdd"], header.voltage, places=9)
                    self.assertAlmostEqual(corner["temp"], header.temperature, places=9)
                    self.assertEqual(corner.get("process", corner["name"]), corner["name"])
                    seen += 1
        self.assertGreaterEqual(seen, 5)
