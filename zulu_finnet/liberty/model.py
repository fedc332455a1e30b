import math
from dataclasses import dataclass, field

from ..kit import Header

DIGITS = 6
EDGES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
DELAY_TABLES = tuple(table for pair in EDGES.values() for table in pair)
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
TABLE_NAMES = DELAY_TABLES + CONSTRAINT_TABLES
DELAY_TEMPLATE = "ramp_delay"
CONSTRAINT_TEMPLATE = "ramp_constraint"
PULSE_TEMPLATE = "ramp_pulse"
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_VARIABLES = ("constrained_pin_transition", "related_pin_transition")
UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
CLEAR_PRESET_STATES = ("L", "H", "N", "T", "X")
CLOCK_GATE_ROLES = ("clock", "enable", "test", "out")

class LibertyError(Exception):
    pass


# DATA MODEL
def _rounded(value):
    if value is None:
        return None
    value = float(value)
    if not math.isfinite(value):
        raise LibertyError(f"cannot write {value} to Liberty")
    return float(f"{value:.{DIGITS}g}") + 0.0


@dataclass(frozen=True)
class Table:
    index_1: tuple
    index_2: tuple
    values: tuple

    def __post_init__(self):
        # Numbers are held at the precision they are written with, so a library reads back equal.
        index_1 = tuple(_rounded(v) for v in self.index_1)
        index_2 = tuple(_rounded(v) for v in self.index_2)
        values = tuple(tuple(_rounded(v) for v in row) for row in self.values)
        object.__setattr__(self, "index_1", index_1)
        object.__setattr__(self, "index_2", index_2)
        object.__setattr__(self, "values", values)

        if not index_1 and index_2:
            raise LibertyError("table has index_2 but no index_1")
        for name, index in (("index_1", index_1), ("index_2", index_2)):
            if any(b <= a for a, b in zip(index, index[1:])):
                raise LibertyError(f"table {name} is not strictly increasing: {index}")
        rows = max(len(index_1), 1)
        columns = max(len(index_2), 1)
        if len(values) != rows:
            raise LibertyError(f"table has {len(values)} rows of values for {rows} index_1 points")
        for row in values:
            if len(row) != columns:
                raise LibertyError(f"table row has {len(row)} values for {columns} index_2 points")

    @property
    def dimensions(self):
        return (len(self.index_1) > 0) + (len(self.index_2) > 0)


@dataclass
class Timing:
    related_pin: str
    timing_type: str
    timing_sense: str = None
    when: str = None
    tables: dict = field(default_factory=dict)

    def __post_init__(self):
        for name in self.tables:
            if name not in TABLE_NAMES:
                raise LibertyError(f"unknown timing table {name}")


@dataclass
class Pin:
    name: str
    direction: str
    function: str = None
    clock: bool = False
    capacitance: float = None
    rise_capacitance: float = None
    fall_capacitance: float = None
    max_capacitance: float = None
    # The largest slew the pin was characterised at (input pins).
    max_transition: float = None
    timings: list = field(default_factory=list)
    state_function: str = None
    internal_node: str = None
    clock_gate: str = None  # clock, enable, test or out

    def __post_init__(self):
        for name in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance", "max_transition"):
            setattr(self, name, _rounded(getattr(self, name)))
        if self.max_transition is not None and not self.max_transition > 0:
            raise LibertyError(f"pin {self.name} has max_transition {self.max_transition}")
        if self.direction not in ("input", "output", "inout", "internal"):
            raise LibertyError(f"pin {self.name} has direction {self.direction}")
        if self.clock_gate is not None and self.clock_gate not in CLOCK_GATE_ROLES:
            raise LibertyError(f"pin {self.name} has clock gate role {self.clock_gate}")


@dataclass(frozen=True)
class FlipFlop:
    clocked_on: str
    next_state: str
    clear: str = None
    preset: str = None
    clear_preset_var1: str = None
    clear_preset_var2: str = None
    names: tuple = ("IQ", "IQN")


@dataclass(frozen=True)
class Latch:
    enable: str
    data_in: str
    clear: str = None
    preset: str = None
    clear_preset_var1: str = None
    clear_preset_var2: str = None
    names: tuple = ("IQ", "IQN")


@dataclass(frozen=True)
class Statetable:
    inputs: tuple
    internal: str
    rows: tuple  # "L L L : - : L" per row


@dataclass
class Cell:
    name: str
    area: float
    pins: list
    sequential: object  # FlipFlop, Latch or Statetable
    clock_gating_integrated_cell: str = None

    def __post_init__(self):
        self.area = _rounded(self.area)
        if not isinstance(self.sequential, (FlipFlop, Latch, Statetable)):
            raise LibertyError(f"cell {self.name} has no ff, latch or statetable")
        names = {pin.name for pin in self.pins}
        for pin in self.pins:
            for timing in pin.timings:
                if timing.related_pin not in names:
                    raise LibertyError(f"cell {self.name} pin {pin.name} times from {timing.related_pin}, "
                                       "which the cell does not have")

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise LibertyError(f"cell {self.name} has no pin {name}")


@dataclass
class Library:
    name: str
    attributes: dict  # simple library attributes as written
    voltage_map: dict
    operating_conditions: dict  # name: {process, temperature, voltage}
    templates: dict  # name: (variables, indexes)
    cells: list

    def cell(self, name):
        for cell in self.cells:
            if cell.name == name:
                return cell
        raise LibertyError(f"library {self.name} has no cell {name}")

    def header(self, corner):
        def number(name):
            return float(self.attributes[name])

        conditions_name = self.attributes.get("default_operating_conditions")
        if conditions_name not in self.operating_conditions:
            raise LibertyError(f"library {self.name} has no default operating_conditions")
        conditions = self.operating_conditions[conditions_name]
        units = {name: self.attributes[name] for name in UNITS}
        units["capacitive_load_unit"] = self.attributes["capacitive_load_unit"]
        thresholds = {name: number(name) for name in sorted(self.attributes)
                      if name.endswith(("_threshold_pct_rise", "_threshold_pct_fall"))
                      or name == "slew_derate_from_library"}
        return Header(
            corner=corner,
            library=self.name,
            voltage=conditions["voltage"],
            temperature=conditions["temperature"],
            process=conditions["process"],
            operating_conditions=conditions_name,
            units=units,
            thresholds=thresholds,
            delay_index=self._template_index(DELAY_VARIABLES),
            constraint_index=self._template_index(CONSTRAINT_VARIABLES),
        )

    def _template_index(self, variables):
        for name in sorted(self.templates):
            found, indexes = self.templates[name]
            if found == variables and len(indexes) == 2:
                return indexes
        raise LibertyError(f"library {self.name} has no template over {', '.join(variables)}")
