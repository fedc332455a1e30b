import json
from dataclasses import dataclass, field

import numpy as np

from . import bench, measure, pool
from .kit import Kit
from .paths import BUILD

PS = bench.PS
FF = bench.FF


@dataclass(frozen=True)
class FlopSpec:
    """A rising-edge flip-flop with one data input and an inverting output."""
    name: str
    clock: str
    data: str
    output: str
    inverting: bool
    inputs: tuple
    next_state: str
    function: str
    fixed: dict = field(default_factory=dict)


CELLS = {
    "DFFHQNx1_ASAP7_75t_R": FlopSpec(
        name="DFFHQNx1_ASAP7_75t_R", clock="CLK", data="D", output="QN", inverting=True,
        inputs=("CLK", "D"), next_state="D", function="IQN"),
}


def arc_name(related, pin, timing_type):
    return f"{related}/{pin}/{timing_type}"


def path(model, corner, cell):
    return BUILD / "char" / model / corner / f"{cell}.json"


DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def delay_tables(cm, spec, slews, loads, keep_failures=False):
    """Clock-to-output tables in ps. With keep_failures, a point that fails to simulate or to measure
    is left as NaN in every table and named in the failures instead of stopping the run."""
    grid = [(s, c) for s in slews for c in loads]
    jobs = [bench.flop_delay_job(cm, s * PS, c * FF, spec.clock, spec.data, spec.output,
                                 fixed={pin: level * cm.vdd for pin, level in spec.fixed.items()})
            for s, c in grid]
    arc = arc_name(spec.clock, spec.output, "rising_edge")
    results = pool.run_all(jobs, progress=f"characterise {cm.model} {cm.corner} {cm.cell.split('_')[0]} {arc}",
                           group=len(loads), keep_failures=keep_failures)
    tables = {name: np.full((len(slews), len(loads)), np.nan) for name in DELAY_TABLES}
    excursion = {"below_ground_v": 0.0, "below_node": "", "above_supply_v": 0.0, "above_node": ""}
    retried = []
    failures = []
    print(f"characterise {cm.model} {cm.corner} {cm.cell.split('_')[0]} {arc}: {pool.describe(results)}",
          flush=True)
    for (s, c), result in zip(grid, results):
        try:
            if isinstance(result, Exception):
                raise result
            figures = bench.flop_delay_measure(cm, result, s * PS, c * FF, spec.clock, spec.output,
                                               spec.inverting)
        except (pool.SimulationError, measure.MeasureError) as error:
            if not keep_failures:
                raise
            failures.append({"slew": s, "load": c, "reason": str(error)})
            continue
        if result.retried:
            retried.append([s, c])
        i, j = slews.index(s), loads.index(c)
        for name in DELAY_TABLES:
            tables[name][i, j] = figures[name] / PS
        for side, node in (("below_ground_v", "below_node"), ("above_supply_v", "above_node")):
            if figures["excursion"][side] > excursion[side]:
                excursion[side] = figures["excursion"][side]
                excursion[node] = figures["excursion"][node]
    return arc, tables, excursion, retried, failures


def characterise(cell, corner, model, kit=None, slews=None, loads=None):
    kit = kit or Kit()
    spec = CELLS[cell]
    header = kit.header(corner)
    slews = tuple(slews or header.delay_index[0])
    loads = tuple(loads or header.delay_index[1])
    cm = bench.cell_model(kit, cell, corner, model)

    # CLOCK TO OUTPUT TABLES
    arc, tables, excursion, retried, _ = delay_tables(cm, spec, slews, loads)

    # PIN CAPACITANCE
    cap_jobs = []
    cap_plan = []
    for pin in spec.inputs:
        others = [other for other in spec.inputs if other != pin]
        for state in range(2 ** len(others)):
            fixed = {other: ((state >> k) & 1) * cm.vdd for k, other in enumerate(others)}
            for rising in (True, False):
                cap_jobs.append(bench.capacitance_job(cm, pin, rising, fixed))
                cap_plan.append((pin, rising))
    cap_results = pool.run_all(cap_jobs, progress=f"characterise {model} {corner} {cell.split('_')[0]} capacitance")
    measured = [(pin, rising, bench.capacitance_measure(cm, result, pin, rising) / FF)
                for (pin, rising), result in zip(cap_plan, cap_results)]
    capacitance = largest_capacitance(measured)

    out = {
        "cell": cell, "corner": corner, "model": model,
        "arcs": {arc: {"related_pin": spec.clock, "pin": spec.output, "timing_type": "rising_edge",
                       "index_1": list(slews), "index_2": list(loads),
                       "tables": {name: table.tolist() for name, table in tables.items()}}},
        "capacitance": capacitance,
        "excursion": excursion,
        "retried": retried,
    }
    target = path(model, corner, cell)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(out, indent=1) + "\n")
    return out


def largest_capacitance(measured):
    """Rise and fall capacitance of each pin: the largest over the states of the other inputs."""
    out = {}
    for pin, rising, value in measured:
        entry = out.setdefault(pin, {})
        sense = "rise" if rising else "fall"
        entry[sense] = max(entry.get(sense, value), value)
    for pin, entry in out.items():
        if set(entry) != {"rise", "fall"}:
            raise ValueError(f"pin {pin} lacks a rising or a falling capacitance")
    return out


def load(model, corner, cell):
    target = path(model, corner, cell)
    if not target.is_file():
        raise FileNotFoundError(f"characterisation missing: {target}")
    data = json.loads(target.read_text())
    for arc in data["arcs"].values():
        for name, table in arc["tables"].items():
            values = np.asarray(table, float)
            if values.shape != (len(arc["index_1"]), len(arc["index_2"])) or not np.all(np.isfinite(values)):
                raise ValueError(f"{target}: table {name} is garbled")
    return data


# LIBERTY CELL
def liberty_cell(kit, cell, data, comparison=None):
    """The cell's Liberty view; with a comparison, only the edges that meet the bound are written."""
    from . import liberty
    from .compare import EDGES

    spec = CELLS[cell]
    timings = []
    for name, arc in data["arcs"].items():
        tables = {}
        for edge, names in EDGES.items():
            if comparison is not None and not comparison["arcs"][name]["edges"][edge]:
                continue
            for table in names:
                tables[table] = liberty.Table(arc["index_1"], arc["index_2"], arc["tables"][table])
        if tables:
            timings.append(liberty.Timing(related_pin=arc["related_pin"], timing_type=arc["timing_type"],
                                          timing_sense="non_unate", tables=tables))
    pins = []
    for pin in spec.inputs:
        cap = data["capacitance"][pin]
        pins.append(liberty.Pin(name=pin, direction="input", clock=pin == spec.clock,
                                capacitance=max(cap["rise"], cap["fall"]),
                                rise_capacitance=cap["rise"], fall_capacitance=cap["fall"]))
    loads = [load for arc in data["arcs"].values() for load in arc["index_2"]]
    pins.append(liberty.Pin(name=spec.output, direction="output", function=spec.function,
                            max_capacitance=max(loads), timings=timings))
    return liberty.Cell(name=cell, area=kit.area(cell), pins=pins,
                        sequential=liberty.FlipFlop(clocked_on=spec.clock, next_state=spec.next_state))
