"""The SHA-256 of each committed weight file, recorded by freeze and checked wherever a stage loads it."""
import hashlib
import shutil
import tempfile
import tomllib
import unittest
from pathlib import Path
from unittest import mock

from zulu_finnet import plan, stages

ROOT = Path(__file__).resolve().parent.parent
CLASS = next(c for c in plan.classes() if c.name == "nmos_rvt_tt")


class Digest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(self.enterContext(tempfile.TemporaryDirectory()))
        self.weights = self.folder / "weights"
        self.weights.mkdir()
        for device_class in plan.classes():
            shutil.copyfile(ROOT / "weights" / f"{device_class.name}.json",
                            self.weights / f"{device_class.name}.json")
        shutil.copyfile(ROOT / "weights" / "networks.toml", self.weights / "networks.toml")
        self.enterContext(mock.patch.object(stages, "WEIGHTS", self.weights))
        self.enterContext(mock.patch.object(stages, "SETTINGS", self.weights / "networks.toml"))
        self.target = self.weights / f"{CLASS.name}.json"

    def record(self, name=CLASS.name):
        return tomllib.loads((self.weights / "networks.toml").read_text())[name].get("sha256")

    def set_record(self, value):
        entries = stages.settings()
        if value is None:
            entries[CLASS.name].pop("sha256")
        else:
            entries[CLASS.name]["sha256"] = value
        stages.write_settings(entries)

    def test_committed_files_agree_with_their_records(self):
        for device_class in plan.classes():
            with self.subTest(device_class.name):
                data = (ROOT / "weights" / f"{device_class.name}.json").read_bytes()
                self.assertEqual(self.record(device_class.name), hashlib.sha256(data).hexdigest())
                stages.committed_network(device_class)

    def test_one_changed_byte_fails(self):
        text = self.target.read_text()
        self.assertIn("0.012589272995407498", text)
        self.target.write_text(text.replace("0.012589272995407498", "0.012589272995407499", 1))
        with self.assertRaisesRegex(stages.StageFailure, "disagrees with its record"):
            stages.committed_network(CLASS)

    def test_the_other_classes_still_load_when_one_file_changes(self):
        self.target.write_text(self.target.read_text() + " ")
        other = next(c for c in plan.classes() if c.name == "pmos_rvt_tt")
        stages.committed_network(other)
        with self.assertRaises(stages.StageFailure):
            stages.thresholds("tt")

    def test_a_missing_record_fails(self):
        self.set_record(None)
        with self.assertRaisesRegex(stages.StageFailure, "records no SHA-256 for nmos_rvt_tt"):
            stages.committed_network(CLASS)

    def test_a_garbled_record_fails(self):
        for value in ("", "92669d6a", self.record().upper(), self.record()[:-1] + "g"):
            with self.subTest(value=value):
                self.set_record(value)
                with self.assertRaisesRegex(stages.StageFailure, "records no SHA-256"):
                    stages.committed_network(CLASS)

    def test_a_missing_weight_file_fails(self):
        self.target.unlink()
        with self.assertRaisesRegex(stages.StageFailure, "network file missing"):
            stages.committed_network(CLASS)

    def test_a_garbled_weight_file_fails_even_with_its_digest_recorded(self):
        self.target.write_text('{"polarity": "nmos"')
        self.set_record(hashlib.sha256(self.target.read_bytes()).hexdigest())
        with self.assertRaises(stages.StageFailure):
            stages.committed_network(CLASS)

    def test_freeze_records_the_digest_of_what_it_writes(self):
        build = self.folder / "build"
        (build / "fit").mkdir(parents=True)
        for device_class in plan.classes():
            shutil.copyfile(ROOT / "weights" / f"{device_class.name}.json",
                            build / "fit" / f"{device_class.name}.json")
        self.set_record(None)
        with mock.patch.object(stages, "BUILD", build):
            stages.freeze()
        self.assertEqual(self.record(), hashlib.sha256(self.target.read_bytes()).hexdigest())
        stages.committed_network(CLASS)
        # the committed file is what freeze writes from the committed networks, byte for byte
        self.assertEqual((self.weights / "networks.toml").read_bytes(),
                         (ROOT / "weights" / "networks.toml").read_bytes())


if __name__ == "__main__":
    unittest.main()
