"""The resistor floor against the kit's own values: one CLK to QN deck each of DFFHQNx1 and SDFHx2 on
BSIM-CMG, run with the netlist as the kit extracts it and with every resistor under 1 mOhm raised to 1 mOhm.
Only the netlist differs between the two runs of a cell. SDFHx2's deck holds SE and SI low, as its CLK to
QN table does."""
import unittest
from pathlib import Path
from unittest import mock

from zulu_finnet import bench, netlist, pool
from zulu_finnet.arcs import clock_to_output
from zulu_finnet.bench import FF, PS
from zulu_finnet.cells import CELLS as CELL_TABLE

from tests.scratch import ScratchBuild

CELLS = ("DFFHQNx1_ASAP7_75t_R", "SDFHx2_ASAP7_75t_R")
SLEW = 10 * PS
LOAD = 5.76 * FF
AGREEMENT = 0.01 * PS


class FloorAgainstKitValues(ScratchBuild):
    def figures(self, cell, floor):
        folder = Path(self.folder.name) / f"floor_{floor:g}"
        with mock.patch.object(netlist, "RESISTOR_FLOOR", floor), mock.patch.object(netlist, "BUILD", folder):
            text = netlist.write(self.kit, cell, "tt", "bsimcmg").read_text()
            cm = bench.cell_model(self.kit, cell, "tt", "bsimcmg")
        spec = CELL_TABLE[cell]
        job = clock_to_output.job(cm, SLEW, LOAD, spec.clock, spec.data, spec.output,
                                  fixed={pin: level * cm.vdd for pin, level in spec.fixed.items()})
        result = pool.simulate(job)
        return text, clock_to_output.measure_point(cm, result, SLEW, LOAD)

    def agree(self, cell, first, second):
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            with self.subTest(cell=cell, table=name):
                self.assertLess(abs(first[name] - second[name]), AGREEMENT,
                                f"{first[name] / PS:.4f} against {second[name] / PS:.4f} ps")

    def test_delays_agree(self):
        for cell in CELLS:
            kit_text, kit_values = self.figures(cell, 0.0)
            floor_text, floor_values = self.figures(cell, netlist.RESISTOR_FLOOR)
            self.assertIn(" 1e-05 ", kit_text)
            self.assertNotIn(" 1e-05 ", floor_text)
            self.agree(cell, floor_values, kit_values)


if __name__ == "__main__":
    unittest.main()
