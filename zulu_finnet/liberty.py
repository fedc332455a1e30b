import bisect
import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .kit import Header
from .paths import ROOT

DIGITS = 6
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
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
READ_SCRIPT = ROOT / "tcl" / "read_liberty.tcl"
TOOL_TIMEOUT = 300

# Kit content that our model leaves out (power, waveforms, SDF conditions)
IGNORED = frozenset((
    "leakage_power", "internal_power", "power_down_function", "driver_waveform_rise",
    "driver_waveform_fall", "input_signal_level", "max_transition", "input_voltage",
    "output_voltage", "rise_capacitance_range", "fall_capacitance_range", "sdf_cond",
    "power_lut_template", "normalized_driver_waveform"))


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
    timings: list = field(default_factory=list)
    state_function: str = None
    internal_node: str = None
    clock_gate: str = None  # clock, enable, test or out

    def __post_init__(self):
        for name in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"):
            setattr(self, name, _rounded(getattr(self, name)))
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


# NUMBERS
def _number(value):
    return f"{_rounded(value):.{DIGITS}g}"


def _numbers(values):
    return ", ".join(_number(v) for v in values)


def _quoted(text):
    if '"' in text or "\n" in text:
        raise LibertyError(f"cannot quote {text!r}")
    return f'"{text}"'


def _word(text):
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_.\[\]]*", text or ""):
        raise LibertyError(f"{text!r} is not a Liberty name")
    return text


# WRITER
def write_library(path, header, library_name, cells, generator):
    if "*/" in generator or "\n" in generator:
        raise LibertyError(f"generator {generator!r} cannot go in a comment")
    conditions = _word(header.operating_conditions)
    lines = [f"/* Generated by {generator} from ngspice runs. Do not edit. */",
             f"library ({_word(library_name)}) {{",
             "  delay_model : table_lookup;"]

    # units
    for name in UNITS:
        lines.append(f"  {name} : {_quoted(header.units[name])};")
    load = [part.strip() for part in header.units["capacitive_load_unit"].split(",")]
    lines.append(f"  capacitive_load_unit ({', '.join(load)});")

    # thresholds and conditions
    for name in sorted(header.thresholds):
        lines.append(f"  {name} : {_number(header.thresholds[name])};")
    lines += [f"  nom_process : {_number(header.process)};",
              f"  nom_temperature : {_number(header.temperature)};",
              f"  nom_voltage : {_number(header.voltage)};",
              f"  voltage_map (VDD, {_number(header.voltage)});",
              "  voltage_map (VSS, 0);",
              f"  operating_conditions ({conditions}) {{",
              f"    process : {_number(header.process)};",
              f"    temperature : {_number(header.temperature)};",
              f"    voltage : {_number(header.voltage)};",
              "  }",
              f"  default_operating_conditions : {conditions};"]

    # templates
    templates = ((DELAY_TEMPLATE, DELAY_VARIABLES, header.delay_index),
                 (CONSTRAINT_TEMPLATE, CONSTRAINT_VARIABLES, header.constraint_index),
                 (PULSE_TEMPLATE, CONSTRAINT_VARIABLES[:1], header.constraint_index[:1]))
    for name, variables, indexes in templates:
        lines.append(f"  lu_table_template ({name}) {{")
        for k, variable in enumerate(variables, 1):
            lines.append(f"    variable_{k} : {variable};")
        for k, index in enumerate(indexes, 1):
            lines.append(f"    index_{k} ({_quoted(_numbers(index))});")
        lines.append("  }")

    for cell in cells:
        lines += _cell_lines(cell)
    lines.append("}")

    text = "\n".join(lines) + "\n"
    Path(path).write_text(text)
    return Path(path)


def _cell_lines(cell):
    lines = [f"  cell ({_word(cell.name)}) {{", f"    area : {_number(cell.area)};"]
    if cell.clock_gating_integrated_cell:
        lines.append(f"    clock_gating_integrated_cell : {_word(cell.clock_gating_integrated_cell)};")
    for name, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        lines += [f"    pg_pin ({name}) {{",
                  f"      pg_type : {kind};",
                  f"      voltage_name : {name};",
                  "    }"]
    for pin in cell.pins:
        lines += _pin_lines(pin)
    lines += _sequential_lines(cell.sequential)
    lines.append("  }")
    return lines


def _pin_lines(pin):
    lines = [f"    pin ({_word(pin.name)}) {{", f"      direction : {pin.direction};"]
    if pin.clock:
        lines.append("      clock : true;")
    if pin.clock_gate:
        lines.append(f"      clock_gate_{pin.clock_gate}_pin : true;")
    for name in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"):
        value = getattr(pin, name)
        if value is not None:
            lines.append(f"      {name} : {_number(value)};")
    for name in ("function", "state_function", "internal_node"):
        value = getattr(pin, name)
        if value is not None:
            lines.append(f"      {name} : {_quoted(value)};")
    if pin.direction != "internal":
        lines += ["      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
    for timing in pin.timings:
        lines += _timing_lines(timing)
    lines.append("    }")
    return lines


def _timing_lines(timing):
    lines = ["      timing () {", f"        related_pin : {_quoted(timing.related_pin)};"]
    if timing.timing_sense:
        lines.append(f"        timing_sense : {_word(timing.timing_sense)};")
    lines.append(f"        timing_type : {_word(timing.timing_type)};")
    for delay, transition in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
        if (delay in timing.tables) != (transition in timing.tables):
            raise LibertyError(f"timing from {timing.related_pin} needs both {delay} and {transition}")
    if timing.when:
        lines.append(f"        when : {_quoted(timing.when)};")
    for name in TABLE_NAMES:
        if name in timing.tables:
            lines += _table_lines(name, timing.tables[name])
    lines.append("      }")
    return lines


def _table_lines(name, table):
    if name in DELAY_TABLES and table.dimensions == 2:
        template = DELAY_TEMPLATE
    elif name in CONSTRAINT_TABLES and table.dimensions == 2:
        template = CONSTRAINT_TEMPLATE
    elif name in CONSTRAINT_TABLES and table.dimensions == 1:
        template = PULSE_TEMPLATE
    else:
        raise LibertyError(f"cannot write a {table.dimensions}-D {name} table")

    lines = [f"        {name} ({template}) {{",
             f"          index_1 ({_quoted(_numbers(table.index_1))});"]
    if table.dimensions == 2:
        lines.append(f"          index_2 ({_quoted(_numbers(table.index_2))});")
        rows = [_quoted(_numbers(row)) for row in table.values]
        lines.append("          values ( \\")
        lines += [f"            {row}, \\" for row in rows[:-1]]
        lines += [f"            {rows[-1]} \\", "          );"]
    else:
        column = [row[0] for row in table.values]
        lines.append(f"          values ({_quoted(_numbers(column))});")
    lines.append("        }")
    return lines


def _sequential_lines(sequential):
    if isinstance(sequential, Statetable):
        rows = [" ".join(row.split()) for row in sequential.rows]
        lines = [f"    statetable ({_quoted(' '.join(sequential.inputs))}, "
                 f"{_quoted(sequential.internal)}) {{"]
        if len(rows) == 1:
            lines.append(f"      table : {_quoted(rows[0])};")
        else:
            lines.append(f'      table : "{rows[0]}, \\')
            lines += [f"               {row}, \\" for row in rows[1:-1]]
            lines.append(f'               {rows[-1]}";')
        return lines + ["    }"]

    if isinstance(sequential, FlipFlop):
        kind = "ff"
        pairs = [("clocked_on", sequential.clocked_on), ("next_state", sequential.next_state)]
    elif isinstance(sequential, Latch):
        kind = "latch"
        pairs = [("enable", sequential.enable), ("data_in", sequential.data_in)]
    else:
        raise LibertyError(f"unknown sequential description {sequential!r}")
    names = ", ".join(_word(name) for name in sequential.names)
    lines = [f"    {kind} ({names}) {{"]
    pairs += [("clear", sequential.clear), ("preset", sequential.preset)]
    for name, value in pairs:
        if value is not None:
            lines.append(f"      {name} : {_quoted(value)};")
    for name in ("clear_preset_var1", "clear_preset_var2"):
        value = getattr(sequential, name)
        if value is not None:
            if value not in CLEAR_PRESET_STATES:
                raise LibertyError(f"{name} must be one of {', '.join(CLEAR_PRESET_STATES)}")
            lines.append(f"      {name} : {value};")
    return lines + ["    }"]


# PARSER
TOKEN = re.compile(r"""
    (?P<space>[ \t\r\n]+|\\[ \t]*\r?\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\\n]|\\[ \t]*\r?\n)*")
  | (?P<word>[A-Za-z0-9_.+\-!\[\]]+)
  | (?P<symbol>[{}():;,])
""", re.X | re.S)


@dataclass
class Group:
    kind: str
    arguments: tuple
    line: int
    attributes: dict = field(default_factory=dict)
    lists: list = field(default_factory=list)  # complex attributes
    groups: list = field(default_factory=list)


def _tokens(text, source):
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            if text.startswith("/*", position):
                raise LibertyError(f"{source}:{line}: unterminated comment")
            raise LibertyError(f"{source}:{line}: unexpected character {text[position]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind == "string":
            value = re.sub(r"\\[ \t]*\r?\n", " ", value[1:-1])
        if kind not in ("space", "comment"):
            yield kind, value, line
        line += match.group().count("\n")
        position = match.end()


class _Parser:
    def __init__(self, text, source):
        self.source = source
        self.tokens = list(_tokens(text, source))
        self.position = 0

    def fail(self, message):
        line = self.tokens[min(self.position, len(self.tokens) - 1)][2] if self.tokens else 1
        raise LibertyError(f"{self.source}:{line}: {message}")

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return None, None, None

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] is None:
            self.fail(f"file ends where {value or kind} is expected")
        if (kind and token[0] != kind) or (value and token[1] != value):
            self.fail(f"unexpected {token[1]!r}, expected {value or kind}")
        self.position += 1
        return token

    def library(self):
        kind, name, line = self.take("word")
        if name != "library":
            self.fail(f"file starts with {name!r}, not library")
        group = self.group(name, line)
        if self.peek()[0] is not None:
            self.fail(f"unparsed {self.peek()[1]!r} after the library group")
        return group

    def arguments(self):
        self.take("symbol", "(")
        values = []
        while True:
            kind, value, _ = self.peek()
            if value == ")" and not values:
                break
            if kind not in ("word", "string"):
                self.fail(f"unexpected {value!r} in an argument list")
            values.append(value)
            self.position += 1
            if self.peek()[1] == ",":
                self.position += 1
            elif self.peek()[1] != ")":
                self.fail(f"unexpected {self.peek()[1]!r} in an argument list")
            else:
                break
        self.take("symbol", ")")
        return tuple(values)

    def group(self, kind, line):
        group = Group(kind, self.arguments(), line)
        self.take("symbol", "{")
        while self.peek()[1] != "}":
            if self.peek()[0] is None:
                self.fail(f"{kind} group opened at line {line} is not closed")
            _, name, name_line = self.take("word")
            if self.peek()[1] == ":":
                self.position += 1
                value_kind, value, value_line = self.peek()
                if value_kind not in ("word", "string"):
                    self.fail(f"attribute {name} has no value")
                self.position += 1

                # A line end may close a simple attribute, as it does in OpenSTA, because the kit
                # leaves out some semicolons.
                if self.peek()[1] == ";":
                    self.position += 1
                elif self.peek()[2] == value_line:
                    self.fail(f"unexpected {self.peek()[1]!r} after attribute {name}")
                if name in group.attributes:
                    self.fail(f"attribute {name} given twice in {kind}")
                group.attributes[name] = value
            elif self.peek()[1] == "(":
                start = self.position
                arguments = self.arguments()
                if self.peek()[1] == "{":
                    self.position = start
                    group.groups.append(self.group(name, name_line))
                else:
                    self.take("symbol", ";")
                    group.lists.append((name, arguments))
            else:
                self.fail(f"unexpected {self.peek()[1]!r} after {name}")
        self.take("symbol", "}")
        return group


# READER
def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty file {path}")
    root = _Parser(path.read_text(), path.name).library()
    name = _name(root, path.name)
    library = Library(name=name, attributes=dict(root.attributes), voltage_map={},
                      operating_conditions={}, templates={}, cells=[])
    context = f"{path.name}: library {name}"

    # complex attributes
    for attribute, arguments in root.lists:
        if attribute == "voltage_map":
            if len(arguments) != 2:
                raise LibertyError(f"{context}: voltage_map needs a name and a voltage")
            library.voltage_map[arguments[0]] = _index(arguments[1], context)[0]
        elif attribute == "capacitive_load_unit":
            library.attributes[attribute] = ",".join(arguments)

    # groups
    for group in root.groups:
        if group.kind == "operating_conditions":
            library.operating_conditions[_name(group, context)] = {
                key: _float(group.attributes, key, f"{context} operating_conditions")
                for key in ("process", "temperature", "voltage")}
        elif group.kind == "lu_table_template":
            template = _name(group, context)
            library.templates[template] = _template(group, f"{context} template {template}")
        elif group.kind == "cell":
            library.cells.append(_cell(group, library.templates, f"{path.name}:{group.line}"))
        elif group.kind not in IGNORED:
            raise LibertyError(f"{context}: unknown group {group.kind}")
    return library


def _build(kind, context, **fields):
    try:
        return kind(**fields)
    except LibertyError as error:
        raise LibertyError(f"{context}: {error}") from None


def _name(group, context):
    if len(group.arguments) != 1:
        raise LibertyError(f"{context}: {group.kind} at line {group.line} needs one name")
    return group.arguments[0]


def _float(attributes, name, context):
    if name not in attributes:
        raise LibertyError(f"{context}: no {name}")
    try:
        return float(attributes[name])
    except ValueError:
        raise LibertyError(f"{context}: {name} is not a number") from None


def _index(text, context):
    try:
        return tuple(float(v) for v in text.split(","))
    except ValueError:
        raise LibertyError(f"{context}: bad number list {text!r}") from None


def _one_list(group, name, context):
    found = [arguments for attribute, arguments in group.lists if attribute == name]
    if not found:
        return None
    if len(found) > 1 or len(found[0]) != 1:
        raise LibertyError(f"{context}: {name} is not one quoted list")
    return _index(found[0][0], context)


def _template(group, context):
    variables = tuple(group.attributes[f"variable_{k}"] for k in (1, 2, 3)
                      if f"variable_{k}" in group.attributes)
    indexes = tuple(_one_list(group, f"index_{k}", context) for k in range(1, len(variables) + 1))
    return variables, tuple(index for index in indexes if index is not None)


def _check_names(group, known, context):
    for name in list(group.attributes) + [n for n, _ in group.lists] + [g.kind for g in group.groups]:
        if name not in known and name not in IGNORED:
            raise LibertyError(f"{context}: unknown {name} in {group.kind}")


def _cell(group, templates, context):
    name = _name(group, context)
    context = f"{context}: cell {name}"
    _check_names(group, {"area", "pg_pin", "pin", "ff", "latch", "statetable",
                         "clock_gating_integrated_cell"}, context)
    pins = [_pin(g, templates, context) for g in group.groups if g.kind == "pin"]
    for pg_pin in (g for g in group.groups if g.kind == "pg_pin"):
        if _name(pg_pin, context) not in ("VDD", "VSS"):
            raise LibertyError(f"{context}: unexpected pg_pin {pg_pin.arguments[0]}")
    sequentials = [_sequential(g, context) for g in group.groups
                   if g.kind in ("ff", "latch", "statetable")]
    if len(sequentials) != 1:
        raise LibertyError(f"{context}: expected one ff, latch or statetable, found {len(sequentials)}")
    return _build(Cell, context, name=name, area=_float(group.attributes, "area", context), pins=pins,
                  sequential=sequentials[0],
                  clock_gating_integrated_cell=group.attributes.get("clock_gating_integrated_cell"))


def _pin(group, templates, context):
    name = _name(group, context)
    context = f"{context} pin {name}"
    attributes = group.attributes
    known = {"direction", "function", "clock", "capacitance", "rise_capacitance",
             "fall_capacitance", "max_capacitance", "state_function", "internal_node",
             "related_power_pin", "related_ground_pin", "timing"}
    known |= {f"clock_gate_{role}_pin" for role in CLOCK_GATE_ROLES}
    _check_names(group, known, context)
    if "direction" not in attributes:
        raise LibertyError(f"{context}: no direction")
    roles = [role for role in CLOCK_GATE_ROLES if attributes.get(f"clock_gate_{role}_pin") == "true"]
    if len(roles) > 1:
        raise LibertyError(f"{context}: more than one clock gate role")
    numbers = {key: _float(attributes, key, context) for key in (
        "capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance") if key in attributes}
    return _build(Pin, context, name=name, direction=attributes["direction"],
                  function=attributes.get("function"), clock=attributes.get("clock") == "true",
                  timings=[_timing(g, templates, context) for g in group.groups if g.kind == "timing"],
                  state_function=attributes.get("state_function"),
                  internal_node=attributes.get("internal_node"),
                  clock_gate=roles[0] if roles else None, **numbers)


def _timing(group, templates, context):
    context = f"{context} timing at line {group.line}"
    _check_names(group, {"related_pin", "timing_type", "timing_sense", "when", *TABLE_NAMES}, context)
    if "related_pin" not in group.attributes:
        raise LibertyError(f"{context}: no related_pin")
    kinds = [g.kind for g in group.groups]
    if len(set(kinds)) != len(kinds):
        raise LibertyError(f"{context}: a table is given twice")
    tables = {g.kind: _table(g, templates, context) for g in group.groups}
    attributes = group.attributes
    return _build(Timing, context, related_pin=attributes["related_pin"],
                  timing_type=attributes.get("timing_type", "combinational"),
                  timing_sense=attributes.get("timing_sense"), when=attributes.get("when"), tables=tables)


def _table(group, templates, context):
    context = f"{context} {group.kind}"
    template = group.arguments[0] if len(group.arguments) == 1 else None
    if template == "scalar":
        variables = ()
    elif template in templates:
        variables = templates[template][0]
    else:
        raise LibertyError(f"{context}: unknown template {template}")

    # Axes are fixed by the table name, so a template with swapped variables is refused.
    expected = DELAY_VARIABLES if group.kind in DELAY_TABLES else CONSTRAINT_VARIABLES
    if variables != expected[:len(variables)]:
        raise LibertyError(f"{context}: template {template} has variables {', '.join(variables)}")

    # indexes
    _check_names(group, {"index_1", "index_2", "values"}, context)
    indexes = [_one_list(group, f"index_{k}", context) for k in (1, 2, 3)]
    for k, index in enumerate(indexes, 1):
        if index is None and k <= len(variables):
            raise LibertyError(f"{context}: no index_{k}")
        if index is not None and k > len(variables):
            raise LibertyError(f"{context}: index_{k} on a {len(variables)}-D template")
    index_1, index_2 = (indexes[0] or ()), (indexes[1] or ())

    # values
    found = [arguments for attribute, arguments in group.lists if attribute == "values"]
    if len(found) != 1:
        raise LibertyError(f"{context}: expected one values list, found {len(found)}")
    rows = [_index(row, context) for row in found[0]]
    if len(variables) == 2:
        if len(rows) != len(index_1):
            raise LibertyError(f"{context}: {len(rows)} values rows, index_1 has {len(index_1)} points")
        for row in rows:
            if len(row) != len(index_2):
                raise LibertyError(f"{context}: a values row has {len(row)} numbers, "
                                   f"index_2 has {len(index_2)}")
        return _build(Table, context, index_1=index_1, index_2=index_2, values=rows)
    if len(rows) != 1 or len(rows[0]) != max(len(index_1), 1):
        raise LibertyError(f"{context}: values do not match a {len(variables)}-D table")
    return _build(Table, context, index_1=index_1, index_2=(), values=[(v,) for v in rows[0]])


def _sequential(group, context):
    context = f"{context} {group.kind}"
    attributes = group.attributes
    if group.kind == "statetable":
        _check_names(group, {"table"}, context)
        if len(group.arguments) != 2 or "table" not in attributes:
            raise LibertyError(f"{context}: needs inputs, internal node and a table")
        rows = tuple(" ".join(row.split()) for row in attributes["table"].split(",") if row.strip())
        return Statetable(inputs=tuple(group.arguments[0].split()), internal=group.arguments[1], rows=rows)

    if group.kind == "ff":
        kind, required = FlipFlop, ("clocked_on", "next_state")
    else:
        kind, required = Latch, ("enable", "data_in")
    optional = ("clear", "preset", "clear_preset_var1", "clear_preset_var2")
    _check_names(group, set(required + optional), context)
    if len(group.arguments) != 2:
        raise LibertyError(f"{context}: needs two state names")
    missing = [name for name in required if name not in attributes]
    if missing:
        raise LibertyError(f"{context}: no {', '.join(missing)}")
    return kind(names=group.arguments, **{name: attributes[name] for name in required + optional
                                         if name in attributes})


# INTERPOLATION
def _bracket(index, value):
    if len(index) < 2:
        return 0, 0.0
    lower = min(max(bisect.bisect_right(index, value) - 1, 0), len(index) - 2)
    return lower, (value - index[lower]) / (index[lower + 1] - index[lower])


def interpolate(table, x, y=0.0):
    """Value at index_1 = x, index_2 = y, extrapolated from the end intervals outside the grid."""
    i, dx = _bracket(table.index_1, x)
    j, dy = _bracket(table.index_2, y)
    values = table.values

    def at(di, dj):
        return values[min(i + di, len(values) - 1)][min(j + dj, len(values[0]) - 1)]

    return ((1 - dx) * (1 - dy) * at(0, 0) + dx * (1 - dy) * at(1, 0)
            + dx * dy * at(1, 1) + (1 - dx) * dy * at(0, 1))


# TOOL CHECKS
def _run(command, env, tool):
    try:
        result = subprocess.run(command, env=env, stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, timeout=TOOL_TIMEOUT)
    except FileNotFoundError:
        raise LibertyError(f"{tool} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise LibertyError(f"{tool} did not finish in {TOOL_TIMEOUT} s") from None
    output = result.stdout + result.stderr
    complaints = [line for line in output.splitlines()
                  if re.match(r"\W*(warning|error)s?\b", line, re.I)]
    if result.returncode != 0 or complaints:
        shown = "\n".join(complaints or output.splitlines()[-20:])
        raise LibertyError(f"{tool} complained (exit status {result.returncode}):\n{shown}")
    return output


def _paths(paths):
    found = [Path(p).resolve() for p in ([paths] if isinstance(paths, (str, Path)) else paths)]
    if not found:
        raise LibertyError("no Liberty files to check")
    for path in found:
        if not path.is_file():
            raise LibertyError(f"no Liberty file {path}")
        if "\n" in str(path) or '"' in str(path):
            raise LibertyError(f"cannot pass {path} to a tool")
    return found


def check_with_opensta(paths):
    files = _paths(paths)
    env = dict(os.environ, LIBERTY_FILES="\n".join(str(p) for p in files))
    return _run(["sta", "-no_init", "-no_splash", "-exit", str(READ_SCRIPT)], env, "OpenSTA")


def check_with_yosys(paths):
    files = _paths(paths)
    script = "; ".join(f'read_liberty -lib "{p}"' for p in files)
    return _run(["yosys", "-Q", "-p", script], dict(os.environ), "Yosys")
