"""The resistor floor against the kit's own values: one CLK to QN deck of DFFHQNx1 on BSIM-CMG, run with the
netlist as the kit extracts it and with every resistor under 1 mOhm raised to 1 mOhm. Only the netlist
differs between the two runs."""
import unittest
from pathlib import Path
from unittest import mock

from zulu_finnet import bench, netlist, pool
from zulu_finnet.arcs import clock_to_output
from zulu_finnet.bench import FF, PS

from tests.scratch import ScratchBuild

CELL = "DFFHQNx1_ASAP7_75t_R"
SLEW = 10 * PS
LOAD = 5.76 * FF
AGREEMENT = 0.01 * PS


class FloorAgainstKitValues(ScratchBuild):
    def figures(self, floor):
        folder = Path(self.folder.name) / f"floor_{floor:g}"
        with mock.patch.object(netlist, "RESISTOR_FLOOR", floor), mock.patch.object(netlist, "BUILD", folder):
            text = netlist.write(self.kit, CELL, "tt", "bsimcmg").read_text()
            cm = bench.cell_model(self.kit, CELL, "tt", "bsimcmg")
        result = pool.simulate(clock_to_output.job(cm, SLEW, LOAD))
        return text, clock_to_output.measure_point(cm, result, SLEW, LOAD)

    def test_delays_agree(self):
        kit_text, kit_values = self.figures(0.0)
        floor_text, floor_values = self.figures(netlist.RESISTOR_FLOOR)
        self.assertIn(" 1e-05 ", kit_text)
        self.assertNotIn(" 1e-05 ", floor_text)
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            with self.subTest(table=name):
                self.assertLess(abs(floor_values[name] - kit_values[name]), AGREEMENT,
                                f"{floor_values[name] / PS:.4f} against {kit_values[name] / PS:.4f} ps")


if __name__ == "__main__":
    unittest.main()
