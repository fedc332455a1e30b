from .sweep import Device

CORNERS = ("tt",)
POLARITIES = ("nmos", "pmos")
FLAVOURS = ("R",)
TRAIN_NFINS = (1, 2, 3)
CELLS = ("DFFHQNx1_ASAP7_75t_R",)
MODELS = ("bsimcmg", "ann")
SAMPLE = (("tt", "DFFHQNx1_ASAP7_75t_R"),)


def networks():
    return [(polarity, corner) for corner in CORNERS for polarity in POLARITIES]


def network_name(polarity, corner):
    return f"{polarity}_{corner}"


def devices(polarity):
    return [Device(polarity, flavour) for flavour in FLAVOURS]
