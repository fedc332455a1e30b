import re
import shutil
import tempfile
import unittest
from pathlib import Path

from zulu_finnet import stages
from zulu_finnet.liberty import LibertyError, check_with_opensta, check_with_yosys, read_library
from zulu_finnet.liberty.merge import cells_found_twice, configuration_globs, matched_by, merge_libraries
from zulu_finnet.paths import ROOT

SAMPLE = ROOT / "lib"
CELLS = ("DFFHQNx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R")
CONFIGS = sorted((ROOT / "signoff").glob("*.toml"))


def cell_block(text, cell):
    match = re.search(rf"^  cell \({cell}\) \{{\n.*?^  \}}\n", text, re.M | re.S)
    if not match:
        raise AssertionError(f"no cell {cell}")
    return match.group(0)


def header_lines(text):
    head = text.split("\n  cell (", 1)[0]
    return [line for line in head.splitlines()[2:] if "default_max_transition" not in line]


class Merge(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        self.paths = [SAMPLE / "ann" / "tt" / f"{cell}.lib" for cell in CELLS]
        self.target = self.folder / "merged" / "ann" / "tt" / "zulu_finnet_ann_tt.lib"

    def merge(self, paths=None):
        return merge_libraries(self.paths if paths is None else paths, "tt", "zulu_finnet_ann_tt", "zulu-finnet merged", self.target)

    def test_every_cell_as_written(self):
        text = self.merge().read_text()
        for path, cell in zip(self.paths, CELLS):
            self.assertEqual(cell_block(text, cell), cell_block(path.read_text(), cell))
        self.assertEqual([cell.name for cell in read_library(self.target).cells], list(CELLS))

    def test_one_header(self):
        text = self.merge().read_text()
        self.assertEqual(len(re.findall(r"^library \(", text, re.M)), 1)
        self.assertIn("library (zulu_finnet_ann_tt) {", text)
        for path in self.paths:
            self.assertEqual(header_lines(text), header_lines(path.read_text()))

    def limited(self, path, limit):
        """A copy of the library with every pin's max_transition at `limit` ps."""
        copy = self.folder / f"{limit:g}_{path.name}"
        copy.write_text(re.sub(r"max_transition : \S+;", f"max_transition : {limit:g};", path.read_text()))
        return copy

    def test_default_max_transition_is_the_largest(self):
        for limits in ((320, 250), (250, 320), (200, 250)):
            copies = [self.limited(path, limit) for path, limit in zip(self.paths, limits)]
            for order in (copies, copies[::-1]):
                with self.subTest(limits=limits, order=[path.name for path in order]):
                    text = self.merge(order).read_text()
                    found = re.search(r"default_max_transition : (\S+);", text).group(1)
                    self.assertEqual(float(found), max(limits))

    def test_read_by_opensta_and_yosys(self):
        check_with_opensta([self.merge()])
        check_with_yosys([self.target])

    def test_cell_twice_fails(self):
        with self.assertRaisesRegex(LibertyError, "DFFHQNx1_ASAP7_75t_R is in both"):
            self.merge([self.paths[0], self.paths[1], self.paths[0]])

    def test_other_header_fails(self):
        moved = self.folder / CELLS[1]
        moved.write_text(self.paths[1].read_text().replace("nom_voltage : 0.7;", "nom_voltage : 0.71;"))
        with self.assertRaisesRegex(LibertyError, "another header"):
            self.merge([self.paths[0], moved])
        with self.assertRaisesRegex(LibertyError, "another header"):
            self.merge([moved, self.paths[0]])

    def test_no_file_fails(self):
        with self.assertRaisesRegex(LibertyError, "no Liberty files"):
            self.merge([])
        with self.assertRaisesRegex(LibertyError, "no Liberty file"):
            self.merge([self.folder / "missing.lib"])

    def test_garbled_file_fails(self):
        garbled = self.folder / "garbled.lib"
        garbled.write_text(self.paths[0].read_text()[:-40])
        with self.assertRaises(LibertyError):
            self.merge([garbled])


class SignoffGlobs(unittest.TestCase):
    def setUp(self):
        self.root = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.root)
        for model in ("ann", "bsimcmg"):
            for cell in CELLS:
                target = self.root / "build" / "lib" / model / "tt" / f"{cell}.lib"
                target.parent.mkdir(parents=True, exist_ok=True)
                shutil.copy(SAMPLE / model / "tt" / f"{cell}.lib", target)
            merge_libraries(sorted((self.root / "build" / "lib" / model / "tt").glob("*.lib")), "tt",
                            f"zulu_finnet_{model}_tt", "zulu-finnet merged",
                            stages.merged_path(self.root / "build", model, "tt"))

    def test_every_configuration_has_globs(self):
        for config in CONFIGS:
            if config.name == "zulu.limits.toml":
                continue
            with self.subTest(config=config.name):
                self.assertTrue(configuration_globs(config))

    def test_no_configuration_reads_the_merged_libraries(self):
        for config in CONFIGS:
            for model in ("ann", "bsimcmg"):
                with self.subTest(config=config.name, model=model):
                    self.assertEqual(matched_by(stages.merged_path(self.root / "build", model, "tt"),
                                                configuration_globs(config), self.root), [])

    def test_no_cell_twice_in_a_build(self):
        for config in CONFIGS:
            with self.subTest(config=config.name):
                self.assertEqual(cells_found_twice(configuration_globs(config), self.root), {})

    def test_no_cell_twice_in_the_committed_sample(self):
        for config in CONFIGS:
            with self.subTest(config=config.name):
                self.assertEqual(cells_found_twice(configuration_globs(config), ROOT), {})

    def test_merged_library_under_build_lib_is_found(self):
        misplaced = self.root / "build" / "lib" / "ann" / "tt" / "zulu_finnet_ann_tt.lib"
        shutil.copy(stages.merged_path(self.root / "build", "ann", "tt"), misplaced)
        groups = configuration_globs(ROOT / "signoff" / "ann.toml")
        self.assertEqual(matched_by(misplaced, groups, self.root), ["build/lib/ann/tt/*.lib"])
        twice = cells_found_twice(groups, self.root)
        self.assertEqual(sorted(twice), sorted(CELLS))
        self.assertEqual(len(twice[CELLS[0]]), 2)

    def test_the_match_takes_whole_path_steps(self):
        deeper = self.root / "build" / "lib" / "ann" / "tt" / "extra" / "DFFHQNx1_ASAP7_75t_R.lib"
        deeper.parent.mkdir()
        self.assertEqual(matched_by(deeper, [("build/lib/ann/tt/*.lib",)], self.root), [])
        self.assertEqual(matched_by(deeper, [("build/lib/ann/*/*.lib",)], self.root), [])

    def test_garbled_configuration_fails(self):
        garbled = self.root / "garbled.toml"
        garbled.write_text("[[corner]\nlib = [")
        with self.assertRaises(LibertyError):
            configuration_globs(garbled)


class MergedStage(unittest.TestCase):
    def setUp(self):
        self.root = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.root)

    def test_every_written_model_and_corner(self):
        for model in ("ann", "bsimcmg"):
            for cell in CELLS:
                target = self.root / "lib" / model / "tt" / f"{cell}.lib"
                target.parent.mkdir(parents=True, exist_ok=True)
                shutil.copy(SAMPLE / model / "tt" / f"{cell}.lib", target)
        stages.merged(folder=self.root)
        for model in ("ann", "bsimcmg"):
            cells = [cell.name for cell in read_library(stages.merged_path(self.root, model, "tt")).cells]
            self.assertEqual(cells, list(CELLS))

    def test_nothing_written_fails(self):
        with self.assertRaisesRegex(stages.StageFailure, "no cell library"):
            stages.merged(folder=self.root)


if __name__ == "__main__":
    unittest.main()
