import json
import math
import tempfile
import unittest
from pathlib import Path

from zulu_finnet import characterise

CELL = "DFFHQNx1_ASAP7_75t_R"


def arc(index_1, index_2, table, **extra):
    return {"related_pin": "CLK", "pin": "CLK", "timing_type": "min_pulse_width", "index_1": index_1,
            "index_2": index_2, "tables": {"rise_constraint": table}, "procedure": "min_pulse_width", **extra}


class Load(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def load(self, arcs):
        target = characterise.path("bsimcmg", "tt", CELL, Path(self.folder.name))
        target.parent.mkdir(parents=True)
        target.write_text(json.dumps({"cell": CELL, "arcs": arcs}))
        return characterise.load("bsimcmg", "tt", CELL, Path(self.folder.name))

    def test_pulse_table_is_one_column(self):
        data = self.load({"CLK/CLK/min_pulse_width": arc([5.0, 40.0, 320.0], [], [[30.0], [41.0], [330.0]])})
        self.assertEqual(characterise.shape(data["arcs"]["CLK/CLK/min_pulse_width"]), (3, 1))

    def test_two_columns_on_a_slew_index_fail(self):
        with self.assertRaises(ValueError):
            self.load({"CLK/CLK/min_pulse_width": arc([5.0, 40.0], [], [[30.0, 31.0], [41.0, 42.0]])})

    def test_row_per_slew_missing_fails(self):
        with self.assertRaises(ValueError):
            self.load({"CLK/CLK/min_pulse_width": arc([5.0, 40.0, 320.0], [], [[30.0], [41.0]])})

    def test_unexplained_nan_fails_and_recorded_one_loads(self):
        table = [[30.0], [math.nan], [330.0]]
        with self.assertRaises(ValueError):
            self.load({"CLK/CLK/min_pulse_width": arc([5.0, 40.0, 320.0], [], table)})
        self.folder.cleanup()
        self.folder = tempfile.TemporaryDirectory()
        failure = [{"table": "rise_constraint", "state": "D=1", "slew": 40.0, "reason": "no crossing"}]
        data = self.load({"CLK/CLK/min_pulse_width": arc([5.0, 40.0, 320.0], [], table, failures=failure)})
        self.assertTrue(math.isnan(data["arcs"]["CLK/CLK/min_pulse_width"]["tables"]["rise_constraint"][1][0]))

    def test_missing_file_fails(self):
        with self.assertRaises(FileNotFoundError):
            characterise.load("bsimcmg", "tt", CELL, Path(self.folder.name))
