import shutil
import subprocess
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


class Patches(unittest.TestCase):
    def configured(self):
        entries = []
        for config in sorted((ROOT / "signoff").glob("*.toml")):
            entries += tomllib.loads(config.read_text()).get("fault", [])
        return entries

    def test_every_patch_is_configured_once(self):
        named = sorted(entry["patch"] for entry in self.configured() if "patch" in entry)
        present = sorted(str(path.relative_to(ROOT)) for path in FAULTS.glob("*.patch"))
        self.assertEqual(named, present)

    def test_patches_say_what_they_are_and_apply(self):
        with tempfile.TemporaryDirectory() as folder:
            copy = Path(folder) / "copy"
            shutil.copytree(ROOT / "zulu_finnet", copy / "zulu_finnet")
            shutil.copytree(ROOT / "weights", copy / "weights")
            # Faults drawn at review and not caught yet stand in review/ and on the pending list.
            for path in sorted(FAULTS.glob("*.patch")) + sorted((FAULTS / "review").glob("*.patch")):
                with self.subTest(patch=path.name):
                    self.assertTrue(path.read_text().startswith("Deliberate test bug:"))
                    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(path)], cwd=copy,
                                            capture_output=True, text=True)
                    self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
                    self.assertNotIn("offset", result.stdout)
                    self.assertNotIn("fuzz", result.stdout)


if __name__ == "__main__":
    unittest.main()


class ReviewFaults(unittest.TestCase):
    def test_each_review_fault_stands_on_the_pending_list(self):
        keys = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines() if line.strip()]
        for path in sorted((FAULTS / "review").glob("*.patch")):
            with self.subTest(patch=path.name):
                self.assertIn(f"zulu:fault:{path.stem}", keys)
