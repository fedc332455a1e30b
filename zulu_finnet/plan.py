from dataclasses import dataclass

from .cells import CELLS as CELL_TABLE
from .device.sweep import Device
from .kit import CORNERS, FLAVOURS as KIT_FLAVOURS, MODELS, POLARITIES

FLAVOURS = tuple(KIT_FLAVOURS)
TRAIN_NFINS = (1, 2, 3)
SWEEP_NFINS = (1, 2, 3, 4)
CELL_CORNERS = ("tt",)
# CI sweeps and fits these corners' classes; its cells use the tt classes alone.
CI_DEVICE_CORNERS = ("tt",)
# The CI sample's constraint tables: these positions of the kit's 7-point slew index on both axes.
CI_CONSTRAINT_POSITIONS = (0, 2, 4, 5, 6)
CELLS = tuple(CELL_TABLE)
SAMPLE = tuple((corner, name) for name, spec in CELL_TABLE.items() for corner in spec.sample_corners)

# Lambda is chosen on this class of each polarity and kept for the polarity's other classes.
LAMBDA_FLAVOUR = "R"
LAMBDA_CORNER = "tt"


@dataclass(frozen=True)
class DeviceClass:
    polarity: str
    flavour: str
    corner: str

    @property
    def device(self):
        return Device(self.polarity, self.flavour)

    @property
    def name(self):
        return f"{self.device.model}_{self.corner}"

    @property
    def chooses_lambda(self):
        return self.flavour == LAMBDA_FLAVOUR and self.corner == LAMBDA_CORNER


def classes(corners=CORNERS):
    return [DeviceClass(polarity, flavour, corner)
            for corner in corners for polarity in POLARITIES for flavour in FLAVOURS]


def devices(polarity):
    return [Device(polarity, flavour) for flavour in FLAVOURS]
