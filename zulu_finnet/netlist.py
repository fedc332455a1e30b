import math
import re
from dataclasses import dataclass

from .device.veriloga import class_module
from .kit import CORNERS, FLAVOURS, MODELS, POLARITIES
from .paths import BUILD

LENGTH = 20e-9
LENGTH_TEXT = "20n"
RESISTOR_FLOOR = 1e-3
RESISTOR_FLOOR_TEXT = "1e-3"
DEVICE_MODELS = {f"{polarity}_{name}": (polarity, flavour)
                 for polarity in POLARITIES for flavour, name in FLAVOURS.items()}
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
RESISTOR = re.compile(r"^(\s*\S+\s+\S+\s+\S+\s+)(\S+)")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.I)


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str
    parameters: dict
    comment: str

    @property
    def length(self):
        value = self.parameters.get("l")
        return None if value is None else spice_number(value)

    @property
    def nfin(self):
        value = self.parameters.get("nfin")
        if value is None:
            return None
        count = spice_number(value)
        if count < 1 or count != int(count):
            raise NetlistError(f"device {self.name} has nfin={value}, which is not a whole fin count")
        return int(count)


def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise NetlistError(f"'{text}' is not a SPICE number")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


# LINES
def logical_lines(text):
    """Physical lines grouped with their '+' continuation lines."""
    groups = []
    for line in text.splitlines():
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def _is_device(line):
    return line[:1].lower() in ("m", "n")


def read_device(line):
    body, dollar, comment = line.partition("$")
    if dollar and body and not body[-1].isspace():
        raise NetlistError(f"device line '{line.strip()}' has '$' inside a word")
    body = re.sub(r"\s*=\s*", "=", body)
    words = body.split()
    if len(words) < 6 or any("=" in word for word in words[:6]) or any("=" not in word for word in words[6:]):
        raise NetlistError(f"device line '{line.strip()}' is not 'name d g s b model parameters'")
    name = words[0]
    parameters = {}
    for word in words[6:]:
        key, value = word.split("=", 1)
        if key.lower() in parameters:
            raise NetlistError(f"device {name} sets {key} twice")
        parameters[key.lower()] = value
    return Device(name, tuple(words[1:5]), words[5], parameters, " ".join((dollar + comment).split()))


def _joined(group):
    return " ".join(part.lstrip("+") for part in group)


def devices(text):
    return [read_device(_joined(group)) for group in logical_lines(text) if _is_device(group[0])]


def lengths(text):
    return [(device.name, device.length) for device in devices(text)]


def fins(text):
    return [(device.name, device.model, device.nfin) for device in devices(text)]


# SUBSTITUTION
def nfin_parameter(count):
    return f"nfin={count}"


def _checked(device):
    stop = "which stops the substitution"
    if device.model.lower() not in DEVICE_MODELS:
        raise NetlistError(f"device {device.name} uses model {device.model}, {stop}")
    if device.length is None:
        raise NetlistError(f"device {device.name} has no length, {stop}")
    if not math.isclose(device.length, LENGTH, rel_tol=1e-6):
        raise NetlistError(
            f"device {device.name} has L={device.parameters['l']}, not {LENGTH_TEXT}, {stop}")
    if device.nfin is None:
        raise NetlistError(f"device {device.name} has no nfin, {stop}")
    unknown = sorted(set(device.parameters) - {"l", "w", "nfin"})
    if unknown:
        raise NetlistError(f"device {device.name} sets {', '.join(unknown)}, {stop}")
    return DEVICE_MODELS[device.model.lower()]


def _instance(device, model, length):
    words = [f"N{device.name}", *device.nodes, model]
    if length:
        words.append(f"l={length}")
    words.append(nfin_parameter(device.nfin))
    if device.comment:
        words.append(device.comment)
    return " ".join(words)


# RESISTOR FLOOR
def floored_resistor(group):
    """A resistor's lines with a value under RESISTOR_FLOOR raised to it, and whether it was raised.

    The kit's extraction holds resistors of 10 uOhm. Their conductance of 1e5 S turns the last bit of a
    node voltage into about 1e-11 A, more than ngspice's current tolerance of 1 pA, so Newton can fail to
    converge on a circuit that is not moving at all.
    """
    match = RESISTOR.match(group[0])
    if not match:
        raise NetlistError(f"resistor line '{group[0].strip()}' is not 'name n1 n2 value'")
    try:
        value = spice_number(match.group(2))
    except NetlistError as error:
        raise NetlistError(f"resistor {group[0].split()[0]}: {error}") from None
    if not value > 0:
        raise NetlistError(f"resistor {group[0].split()[0]} has the value {match.group(2)}")
    if value >= RESISTOR_FLOOR:
        return group, False
    return [match.group(1) + RESISTOR_FLOOR_TEXT + group[0][match.end(2):]] + group[1:], True


def raised_resistors(text):
    """How many resistors of a netlist lie under the floor."""
    return sum(floored_resistor(group)[1] for group in logical_lines(text) if group[0][:1].lower() == "r")


def substitute(text, rewrite):
    """Rewrite every MOS line of a cut cell and raise every resistor under the floor; every other line is
    kept as it is."""
    lines = []
    names = set()
    for group in logical_lines(text):
        first = group[0]
        if first[:1] == ".":
            if first.lower().startswith(".subckt"):
                names = set()
            lines.extend(group)
            continue

        if first[:1].lower() == "m":
            device = read_device(_joined(group))
            group = [rewrite(device)]
        elif first[:1].lower() == "r":
            group, _ = floored_resistor(group)

        name = group[0].split()[0].lower() if group[0][:1].isalpha() else None
        if name:
            if name in names:
                raise NetlistError(f"element {group[0].split()[0]} is defined twice in one subcircuit")
            names.add(name)
        lines.extend(group)
    return "\n".join(lines) + "\n"


def bsimcmg_netlist(kit, cell):
    def rewrite(device):
        _checked(device)
        return _instance(device, device.model, LENGTH_TEXT)

    return substitute(kit.cut_cell(cell), rewrite)


def ann_model(polarity, flavour):
    return f"ann_{polarity}_{FLAVOURS[flavour]}"


def ann_netlist(kit, cell, corner, thresholds):
    _check_corner(corner)
    used = []

    def rewrite(device):
        kind = _checked(device)
        if kind not in used:
            used.append(kind)
        return _instance(device, ann_model(*kind), None)

    body = substitute(kit.cut_cell(cell), rewrite)

    cards = []
    for polarity, flavour in sorted(used):
        threshold = (thresholds or {}).get((polarity, flavour))
        if threshold is None:
            raise NetlistError(f"{cell} uses {polarity} {flavour} but no threshold was given for it")
        if not math.isfinite(threshold):
            raise NetlistError(f"threshold of {polarity} {flavour} is {threshold}")
        module = class_module(polarity, flavour, corner)
        cards.append(f".model {ann_model(polarity, flavour)} {module} vth={float(threshold)!r}")
    return "\n".join(cards) + "\n" + body


# FILES
def _check_corner(corner):
    if corner not in CORNERS:
        raise NetlistError(f"unknown corner '{corner}': corners are {', '.join(CORNERS)}")


def path(cell, corner, model):
    return BUILD / "netlists" / model / corner / f"{cell}.sp"


def write(kit, cell, corner, model, thresholds=None):
    _check_corner(corner)
    if model == "bsimcmg":
        text = bsimcmg_netlist(kit, cell)
    elif model == "ann":
        if thresholds is None:
            raise NetlistError("the ANN netlist needs the threshold of every polarity and flavour")
        text = ann_netlist(kit, cell, corner, thresholds)
    else:
        raise NetlistError(f"unknown model '{model}': models are {', '.join(MODELS)}")

    source = kit.cell_netlist().name
    raised = raised_resistors(kit.cut_cell(cell))
    head = (f"* Generated by zulu-finnet's netlist stage from the kit's netlist {source}: "
            f"{cell}, {model}, {corner}; {raised} resistors under {RESISTOR_FLOOR:g} Ohm raised to it\n")
    target = path(cell, corner, model)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(head + text)
    return target
