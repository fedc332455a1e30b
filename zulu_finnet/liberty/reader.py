import re
from dataclasses import dataclass, field
from pathlib import Path

from .model import (CLOCK_GATE_ROLES, CONSTRAINT_VARIABLES, DELAY_TABLES, DELAY_VARIABLES, TABLE_NAMES, Cell, FlipFlop,
                    Latch, Library, LibertyError, Pin, Statetable, Table, Timing)

# Kit content that our model leaves out (power, waveforms, SDF conditions)
IGNORED = frozenset((
    "leakage_power", "internal_power", "power_down_function", "driver_waveform_rise",
    "driver_waveform_fall", "input_signal_level", "max_transition", "input_voltage",
    "output_voltage", "rise_capacitance_range", "fall_capacitance_range", "sdf_cond",
    "power_lut_template", "normalized_driver_waveform"))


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
             "fall_capacitance", "max_capacitance", "max_transition", "state_function", "internal_node",
             "related_power_pin", "related_ground_pin", "timing"}
    known |= {f"clock_gate_{role}_pin" for role in CLOCK_GATE_ROLES}
    _check_names(group, known, context)
    if "direction" not in attributes:
        raise LibertyError(f"{context}: no direction")
    roles = [role for role in CLOCK_GATE_ROLES if attributes.get(f"clock_gate_{role}_pin") == "true"]
    if len(roles) > 1:
        raise LibertyError(f"{context}: more than one clock gate role")
    numbers = {key: _float(attributes, key, context) for key in (
        "capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance", "max_transition")
        if key in attributes}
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
