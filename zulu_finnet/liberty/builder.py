import itertools

from ..arcs import PROCEDURES
from ..arcs.setup_hold import evaluate
from ..cells import CELLS
from .model import Cell, FlipFlop, Latch, LibertyError, Pin, Statetable, Table, Timing

# A latch transparent while the clock is low ahead of an AND gate, with the test input in front of the latch.
CLOCK_GATE_KIND = "latch_posedge_precontrol"
STATE_NODE = "IQ"


# SLEW LIMITS
CONSTRAINT_PROCEDURES = ("setup_hold", "clock_gate_enable")
PULSE_PROCEDURES = ("min_pulse_width",)
DELAY_PROCEDURES = ("clock_to_output", "d_to_q", "gated_clock")


def _slew_axes(name, arc):
    """(pin, slew index) pairs of an arc: a constraint's constrained slew (index_1) and related slew
    (index_2), a pulse width's slew on its own pin (index_1) and a delay arc's input slew on its related pin
    (index_1)."""
    procedure = arc["procedure"]
    if procedure in CONSTRAINT_PROCEDURES:
        return ((arc["pin"], arc["index_1"]), (arc["related_pin"], arc["index_2"]))
    if procedure in PULSE_PROCEDURES:
        return ((arc["pin"], arc["index_1"]),)
    if procedure in DELAY_PROCEDURES:
        return ((arc["related_pin"], arc["index_1"]),)
    raise LibertyError(f"arc {name}: no slew axes are known for the procedure {procedure}")


def largest_slews(data):
    """{input pin: the largest slew it was characterised at}, over the input slew of the delay arcs it
    drives, both slew axes of the constraints it is constrained or clocked by, and its pulse widths."""
    found = {}
    for name, arc in data["arcs"].items():
        for pin, index in _slew_axes(name, arc):
            found[pin] = max(found.get(pin, float("-inf")), max(index))
    return found


# CLOCK GATE
def clock_gate_roles(spec):
    """{pin: clock gate role}: the clock, the enable (the constrained data pin), the output and the one
    remaining input as the test pin."""
    others = [pin for pin in spec.inputs if pin not in (spec.clock, spec.data)]
    if len(others) != 1:
        raise LibertyError(f"{spec.name}: a clock gate needs exactly one test input besides "
                           f"{spec.clock} and {spec.data}, found {others}")
    return {spec.clock: "clock", spec.data: "enable", others[0]: "test", spec.output: "out"}


def statetable_rows(spec):
    """Rows of the clock gate's statetable over its inputs in order: IQ takes next_state for every input
    combination while the enable holds, and keeps its value (N) otherwise."""
    transparent = "L" if spec.enable == f"!{spec.clock}" else "H"
    closed = "H" if transparent == "L" else "L"
    others = [pin for pin in spec.inputs if pin != spec.clock]
    rows = []
    for levels in itertools.product("LH", repeat=len(others)):
        values = dict(zip(others, (level == "H" for level in levels)))
        try:
            state = "H" if evaluate(spec.next_state, values) else "L"
        except ValueError as error:
            raise LibertyError(f"{spec.name}: {error}") from None
        inputs = dict(zip(others, levels), **{spec.clock: transparent})
        rows.append(f"{' '.join(inputs[pin] for pin in spec.inputs)} : - : {state}")
    inputs = dict.fromkeys(others, "-") | {spec.clock: closed}
    rows.append(f"{' '.join(inputs[pin] for pin in spec.inputs)} : - : N")
    return tuple(rows)


# CELL
def liberty_cell(kit, cell, data, comparison=None):
    """The cell's Liberty view; with a comparison, only the edges that meet the bound are written."""
    spec = CELLS[cell]
    timings = {}
    for name, arc in data["arcs"].items():
        tables = {}
        held = 0
        for edge, names in PROCEDURES[arc["procedure"]].EDGES.items():
            # A pulse width arc holds only the senses its cell is measured for.
            present = [table for table in names if table in arc["tables"]]
            if not present:
                continue
            if len(present) != len(names):
                raise LibertyError(f"{cell}: arc {name} holds {present} of the {edge} tables {list(names)}")
            held += 1
            if comparison is not None and not comparison["arcs"][name]["edges"][edge]:
                continue
            for table in names:
                tables[table] = Table(arc["index_1"], arc["index_2"], arc["tables"][table])
        if not held:
            raise LibertyError(f"{cell}: arc {name} holds no table of its procedure {arc['procedure']}")
        if tables:
            # A clock edge sets either output edge (non_unate); a latch's Q follows D and a clock gate's GCLK
            # follows CLK (positive_unate, negative for an inverting output); constraints have no sense.
            sense = None
            if arc["timing_type"] == "combinational":
                sense = "negative_unate" if spec.inverting else "positive_unate"
            elif arc["pin"] == spec.output:
                sense = "non_unate"
            timings.setdefault(arc["pin"], []).append(
                Timing(related_pin=arc["related_pin"], timing_type=arc["timing_type"], timing_sense=sense,
                       when=arc.get("when"), tables=tables))

    # pins
    roles = clock_gate_roles(spec) if spec.group == "clock_gate" else {}
    pins = []
    slews = largest_slews(data)
    for pin in spec.inputs:
        cap = data["capacitance"][pin]
        if pin not in slews:
            raise LibertyError(f"{cell}: no arc was characterised with a slew on input {pin}")
        pins.append(Pin(name=pin, direction="input", clock=pin == spec.clock, max_transition=slews[pin],
                        capacitance=max(cap["rise"], cap["fall"]), rise_capacitance=cap["rise"],
                        fall_capacitance=cap["fall"], clock_gate=roles.get(pin), timings=timings.get(pin, [])))
    loads = [load for arc in data["arcs"].values() if arc["pin"] == spec.output for load in arc["index_2"]]
    if not loads:
        raise LibertyError(f"{cell}: no arc was characterised with a load on output {spec.output}")
    if spec.group == "clock_gate":
        pins.append(Pin(name=spec.output, direction="output", state_function=spec.function,
                        clock_gate=roles[spec.output], max_capacitance=max(loads),
                        timings=timings.get(spec.output, [])))
        pins.append(Pin(name=STATE_NODE, direction="internal", internal_node=STATE_NODE))
    else:
        pins.append(Pin(name=spec.output, direction="output", function=spec.function,
                        max_capacitance=max(loads), timings=timings.get(spec.output, [])))

    # sequential group
    kind = None
    if spec.group == "clock_gate":
        sequential = Statetable(inputs=spec.inputs, internal=STATE_NODE, rows=statetable_rows(spec))
        kind = CLOCK_GATE_KIND
    elif spec.group == "latch":
        sequential = Latch(enable=spec.enable, data_in=spec.next_state)
    else:
        sequential = FlipFlop(clocked_on=spec.clock, next_state=spec.next_state)
    return Cell(name=cell, area=kit.area(cell), pins=pins, sequential=sequential,
                clock_gating_integrated_cell=kind)
