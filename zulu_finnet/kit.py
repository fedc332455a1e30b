import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path
from types import MappingProxyType

KITS = ("asap7",)
CORNERS = ("tt", "ss", "ff")
POLARITIES = ("nmos", "pmos")
MODELS = ("bsimcmg", "ann")
FLAVOURS = {"R": "rvt", "L": "lvt", "SL": "slvt"}
LIBERTY_FLAVOURS = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
CELL_SUFFIX = "_ASAP7_75t_R"


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Header:
    corner: str
    library: str
    voltage: float
    temperature: float
    process: float
    operating_conditions: str
    units: dict
    thresholds: dict
    delay_index: tuple
    constraint_index: tuple


def _env_dir(name):
    value = os.environ.get(name)
    if not value:
        raise KitError(f"${name} is not set")
    path = Path(value)
    if not path.is_dir():
        raise KitError(f"${name} = {value} is not a folder")
    return path


class Kit:
    def __init__(self, name="asap7"):
        if name not in KITS:
            raise KitError(f"unknown kit '{name}': this project runs on {', '.join(KITS)} only")
        self.name = name
        self.root = _env_dir("PDK_ROOT") / name
        if not self.root.is_dir():
            raise KitError(f"kit {name} is not installed under $PDK_ROOT")
        self.platform = _env_dir("FLOW_HOME") / "platforms" / name

    # FILES
    def osdi(self):
        return self._exists(self.root / "models" / "osdi" / "bsimcmg.osdi")

    def model_card(self, corner):
        _check_corner(corner)
        return self._exists(self.root / "models" / "ngspice" / f"7nm_{corner.upper()}.pm")

    def cell_netlist(self, flavour="R"):
        return self._exists(self.root / "netlist" / f"asap7sc7p5t_28_{flavour}.sp")

    def seq_liberty(self, corner, flavour="R"):
        _check_corner(corner)
        pattern = f"asap7sc7p5t_SEQ_{LIBERTY_FLAVOURS[flavour]}_{corner.upper()}_nldm_*.lib"
        found = sorted((self.platform / "lib" / "NLDM").glob(pattern))
        if len(found) != 1:
            raise KitError(f"expected one file {pattern}, found {len(found)}")
        return found[0]

    def combinational_liberty(self, corner, flavour="R"):
        _check_corner(corner)
        # ABC needs all four groups: given SIMPLE alone, or SIMPLE and INVBUF in either order, yosys-abc
        # stops on gcd with "ABC failed with status B".
        names = ("SIMPLE", "INVBUF", "AO", "OA")
        files = []
        for group in names:
            pattern = f"asap7sc7p5t_{group}_{LIBERTY_FLAVOURS[flavour]}_{corner.upper()}_nldm_*.lib*"
            found = sorted((self.platform / "lib" / "NLDM").glob(pattern))
            if not found:
                raise KitError(f"no file {pattern}")
            files.append(found[0])
        return files

    def lef(self, flavour="R"):
        found = sorted((self.platform / "lef").glob(f"asap7sc7p5t_28_{flavour}_1x_*.lef"))
        if len(found) != 1:
            raise KitError(f"expected one cell LEF of flavour {flavour}, found {len(found)}")
        return found[0]

    def _exists(self, path):
        if not path.is_file():
            raise KitError(f"kit file missing: {path}")
        return path

    # HEADER
    def header(self, corner, flavour="R"):
        return read_header(self.seq_liberty(corner, flavour), corner)

    # CELLS
    def cut_cell(self, cell, flavour="R"):
        return cut_subckt(self.cell_netlist(flavour).read_text(), cell)

    def area(self, cell, flavour="R"):
        return lef_area(self.lef(flavour).read_text(), cell)


def _check_corner(corner):
    if corner not in CORNERS:
        raise KitError(f"unknown corner '{corner}': corners are {', '.join(CORNERS)}")


def _attribute(text, name):
    match = re.search(rf"^\s*{name}\s*:\s*\"?([^;\"]+)\"?\s*;", text, re.M)
    if not match:
        raise KitError(f"Liberty header has no {name}")
    return match.group(1).strip()


def _index(text, template, which):
    block = re.search(rf"lu_table_template\s*\(\s*{template}\s*\)\s*\{{(.*?)\}}", text, re.S)
    if not block:
        raise KitError(f"Liberty header has no lu_table_template {template}")
    match = re.search(rf"{which}\s*\(\s*\"([^\"]+)\"\s*\)", block.group(1))
    if not match:
        raise KitError(f"template {template} has no {which}")
    return tuple(float(v) for v in match.group(1).split(","))


@lru_cache(maxsize=None)
def read_header(path, corner):
    try:
        return _read_header(path, corner)
    except ValueError as error:
        raise KitError(f"{path}: {error}") from error


def _read_header(path, corner):
    text = Path(path).read_text()
    head = text.split("cell (", 1)[0]
    library = re.search(r"library\s*\(\s*(\S+?)\s*\)", head)
    if not library:
        raise KitError(f"{path} is not a Liberty library")
    conditions = re.search(r"operating_conditions\s*\(\s*(\S+?)\s*\)\s*\{(.*?)\}", head, re.S)
    if not conditions:
        raise KitError(f"{path} has no operating_conditions")
    body = conditions.group(2)
    units = {key: _attribute(head, key) for key in (
        "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
        "pulling_resistance_unit")}
    load = re.search(r"capacitive_load_unit\s*\(\s*([^)]+)\)", head)
    if not load:
        raise KitError(f"{path} has no capacitive_load_unit")
    units["capacitive_load_unit"] = load.group(1).replace(" ", "")
    thresholds = {key: float(_attribute(head, key)) for key in (
        "input_threshold_pct_rise", "input_threshold_pct_fall",
        "output_threshold_pct_rise", "output_threshold_pct_fall",
        "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
        "slew_derate_from_library")}
    return Header(
        corner=corner,
        library=library.group(1),
        voltage=float(_attribute(body, "voltage")),
        temperature=float(_attribute(body, "temperature")),
        process=float(_attribute(body, "process")),
        operating_conditions=conditions.group(1),
        units=MappingProxyType(units),
        thresholds=MappingProxyType(thresholds),
        delay_index=(_index(head, "delay_template_7x7", "index_1"),
                     _index(head, "delay_template_7x7", "index_2")),
        constraint_index=(_index(head, "constraint_template_7x7", "index_1"),
                          _index(head, "constraint_template_7x7", "index_2")),
    )


@lru_cache(maxsize=8)
def _subckt_blocks(text):
    """Each .subckt block of a netlist by name."""
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)[^\n]*\n.*?^\.ends[^\n]*\n?", text, re.M | re.S | re.I):
        blocks[match.group(1)] = match.group(0)
    return MappingProxyType(blocks)


def cut_subckt(text, cell):
    """The cell's .subckt and every PM_ subcircuit that it instantiates."""
    blocks = _subckt_blocks(text)
    if cell not in blocks:
        raise KitError(f"cell {cell} is not in the kit's netlist")
    top = blocks[cell]
    joined = re.sub(r"\n\+", " ", top)
    used = []
    for line in joined.splitlines():
        if line[:1].lower() == "x":
            name = line.split()[-1]
            if name not in blocks:
                raise KitError(f"{cell} instantiates {name}, which the netlist does not define")
            if name not in used:
                used.append(name)
    return "".join(blocks[name] for name in used) + top


def lef_area(text, cell):
    match = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}", text, re.M | re.S)
    if not match:
        raise KitError(f"cell {cell} is not in the kit's LEF")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(1))
    if not size:
        raise KitError(f"LEF macro {cell} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)
