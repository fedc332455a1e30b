from ..arcs import PROCEDURES
from ..cells import CELLS
from .model import Cell, FlipFlop, Latch, LibertyError, Pin, Table, Timing


def largest_slews(data):
    """{input pin: the largest slew it was characterised at}: the input slew axis (index_1) of the delay
    arcs it drives, the constrained slew axis (index_1) of its setup and hold and the related slew axis
    (index_2) of the constraints it clocks."""
    found = {}
    for arc in data["arcs"].values():
        if arc["procedure"] == "setup_hold":
            axes = ((arc["pin"], arc["index_1"]), (arc["related_pin"], arc["index_2"]))
        else:
            axes = ((arc["related_pin"], arc["index_1"]),)
        for pin, index in axes:
            found[pin] = max(found.get(pin, float("-inf")), max(index))
    return found


def liberty_cell(kit, cell, data, comparison=None):
    """The cell's Liberty view; with a comparison, only the edges that meet the bound are written."""
    spec = CELLS[cell]
    timings = {}
    for name, arc in data["arcs"].items():
        tables = {}
        for edge, names in PROCEDURES[arc["procedure"]].EDGES.items():
            if comparison is not None and not comparison["arcs"][name]["edges"][edge]:
                continue
            for table in names:
                tables[table] = Table(arc["index_1"], arc["index_2"], arc["tables"][table])
        if tables:
            # A clock edge sets either output edge (non_unate); a latch's Q follows D (positive_unate, negative
            # for an inverting output); constraints have no sense.
            sense = None
            if arc["timing_type"] == "combinational":
                sense = "negative_unate" if spec.inverting else "positive_unate"
            elif arc["pin"] == spec.output:
                sense = "non_unate"
            timings.setdefault(arc["pin"], []).append(
                Timing(related_pin=arc["related_pin"], timing_type=arc["timing_type"], timing_sense=sense,
                       when=arc.get("when"), tables=tables))
    pins = []
    slews = largest_slews(data)
    for pin in spec.inputs:
        cap = data["capacitance"][pin]
        if pin not in slews:
            raise LibertyError(f"{cell}: no arc was characterised with a slew on input {pin}")
        pins.append(Pin(name=pin, direction="input", clock=pin == spec.clock, max_transition=slews[pin],
                        capacitance=max(cap["rise"], cap["fall"]),
                        rise_capacitance=cap["rise"], fall_capacitance=cap["fall"], timings=timings.get(pin, [])))
    loads = [load for arc in data["arcs"].values() if arc["pin"] == spec.output for load in arc["index_2"]]
    pins.append(Pin(name=spec.output, direction="output", function=spec.function,
                    max_capacitance=max(loads), timings=timings.get(spec.output, [])))
    if spec.group == "latch":
        sequential = Latch(enable=spec.enable, data_in=spec.next_state)
    else:
        sequential = FlipFlop(clocked_on=spec.clock, next_state=spec.next_state)
    return Cell(name=cell, area=kit.area(cell), pins=pins, sequential=sequential)
