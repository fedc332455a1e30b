import numpy as np

from .. import bench, measure, pool
from ..bench import FF, PS
from ..liberty.model import DELAY_TABLES, EDGES
from .naming import arc_name
from .points import figures_at

KIND = "clock_to_output"
TABLES = DELAY_TABLES


# TESTBENCH
def phase(cm, slew, load):
    """Half clock period: the ramp, and time for the output to cross and settle into its load."""
    ramp = max(bench.ramp_time(cm, slew, True), bench.ramp_time(cm, slew, False))
    return 200 * PS + 1.25 * ramp + 12 * PS / FF * load


def schedule(cm, slew, load):
    """Clock edges, starting from the clock's idle level: an active edge that loads 0, one that loads 1 (a
    flop's QN falls, a latch's Q rises as it opens), and one that loads 0 again. The data input moves
    half a phase after each clock edge that closes a latch or ends a flop's clock pulse."""
    half = phase(cm, slew, load)
    first = bench.START
    second = first + 2 * half
    third = second + 2 * half
    clock = [first, first + half, second, second + half, third]
    data = [first + 1.5 * half, second + 1.5 * half]
    return clock, data, second, third, third + 2 * half


def job(cm, slew, load, clock_pin="CLK", data_pin="D", output="QN", fixed=None, clock_rising=True, latch=False):
    """The bench; `clock_rising` False makes the active edges fall. A latch starts transparent, in place of
    the first active edge, so that its operating point holds no undetermined stored level."""
    clock, data, _, _, stop = schedule(cm, slew, load)
    sources = {pin: value for pin, value in (fixed or {}).items()}
    if latch:
        sources[clock_pin] = bench.edges(clock[1:], cm, slew, 1 if clock_rising else 0)
    else:
        sources[clock_pin] = bench.edges(clock, cm, slew, 0 if clock_rising else 1)
    sources[data_pin] = bench.edges(data, cm, slew, 0)
    keep = ("time", f"v({clock_pin})", f"v({data_pin})", f"v({output})")
    return bench.transient_job(cm, f"{clock_pin} to {output} slew {slew / PS:g} ps load {load / FF:g} fF",
                         sources, {output: load}, stop, keep=keep)


def measure_point(cm, result, slew, load, clock_pin="CLK", output="QN", inverting=True, clock_rising=True):
    """cell_rise, cell_fall, rise_transition and fall_transition in seconds, and the node excursion."""
    plot = result["tran.raw"]
    time, clock, out = plot["time"], plot[f"v({clock_pin})"], plot[f"v({output})"]
    _, _, second, third, _ = schedule(cm, slew, load)
    half = phase(cm, slew, load)
    vdd = cm.vdd
    th = cm.thresholds
    figures = {}
    for edge_start, rising_output, name in ((second, not inverting, "fall" if inverting else "rise"),
                                            (third, inverting, "rise" if inverting else "fall")):
        if not measure.settled(time, out, vdd, not rising_output, edge_start):
            raise measure.MeasureError(f"{output} is not at its starting rail before the clock edge")
        value, clock_time = measure.delay(
            time, clock, out, vdd, clock_rising, rising_output, edge_start,
            th[f"input_threshold_pct_{'rise' if clock_rising else 'fall'}"] / 100,
            th[f"output_threshold_pct_{'rise' if rising_output else 'fall'}"] / 100)
        sense = "rise" if rising_output else "fall"
        slope = measure.transition(
            time, out, vdd, rising_output, clock_time,
            th[f"slew_lower_threshold_pct_{sense}"] / 100, th[f"slew_upper_threshold_pct_{sense}"] / 100,
            th["slew_derate_from_library"])
        if not measure.settled(time, out, vdd, rising_output, edge_start + 2 * half - PS):
            raise measure.MeasureError(f"{output} does not settle at its new rail")
        figures[f"cell_{name}"] = value
        figures[f"{name}_transition"] = slope
    figures["excursion"] = _excursion(plot, vdd)
    return figures


def _excursion(plot, vdd):
    low, low_node = plot.extremes["low"]
    high, high_node = plot.extremes["high"]
    return {"below_ground_v": max(0.0, -low), "below_node": low_node,
            "above_supply_v": max(0.0, high - vdd), "above_node": high_node}



# TABLES
def tables(cm, spec, slews, loads, keep_failures=False):
    """A task: clock-to-output tables in ps. With keep_failures, a point that fails to simulate or to measure
    is left as NaN in every table and named in the failures instead of stopping the run."""
    grid = [(s, c) for s in slews for c in loads]
    jobs = [job(cm, s * PS, c * FF, spec.clock, spec.data, spec.output,
                fixed={pin: level * cm.vdd for pin, level in spec.fixed.items()}, clock_rising=spec.opening_rising,
                latch=spec.group == "latch")
            for s, c in grid]
    arc = arc_name(spec.clock, spec.output, spec.clock_timing_type)
    results = yield from pool.runs(jobs, progress=f"characterise {cm.model} {cm.corner} {cm.cell.split('_')[0]} {arc}",
                                   group=len(loads), keep_failures=keep_failures)
    tables = {name: np.full((len(slews), len(loads)), np.nan) for name in TABLES}
    excursion = {"below_ground_v": 0.0, "below_node": "", "above_supply_v": 0.0, "above_node": ""}
    retried = []
    failures = []
    for (s, c), result in zip(grid, results):
        try:
            if isinstance(result, Exception):
                raise result
            figures = measure_point(cm, result, s * PS, c * FF, spec.clock, spec.output, spec.inverting,
                                    spec.opening_rising)
        except (pool.SimulationError, measure.MeasureError) as error:
            if not keep_failures:
                raise
            failures.append({"slew": s, "load": c, "reason": str(error)})
            continue
        if result.retried:
            retried.append([s, c])
        i, j = slews.index(s), loads.index(c)
        for name in TABLES:
            tables[name][i, j] = figures[name] / PS
        for side, node in (("below_ground_v", "below_node"), ("above_supply_v", "above_node")):
            if figures["excursion"][side] > excursion[side]:
                excursion[side] = figures["excursion"][side]
                excursion[node] = figures["excursion"][node]
    return arc, tables, excursion, retried, failures


def characterise_task(cm, spec, header, scope="full", reference=None, committed=None):
    """The clock-to-output arc over the header's delay index: a flop's active edge, or a latch's opening
    edge with the data input changed while the latch was closed."""
    slews = tuple(header.delay_index[0])
    loads = tuple(header.delay_index[1])
    arc, tables_ps, excursion, retried, _ = yield from tables(cm, spec, slews, loads)
    return {"arcs": {arc: {"related_pin": spec.clock, "pin": spec.output, "timing_type": spec.clock_timing_type,
                           "index_1": list(slews), "index_2": list(loads),
                           "tables": {key: table.tolist() for key, table in tables_ps.items()},
                           "procedure": KIND}},
            "excursion": excursion, "retried": retried}


def characterise(cm, spec, header, scope="full", reference=None, committed=None):
    return pool.drive(characterise_task(cm, spec, header, scope, reference, committed))


def remeasure(cm, spec, arc):
    """The tables of one characterised arc, simulated afresh on the same index; failed points are kept."""
    _, tables_ps, _, _, failures = pool.drive(tables(cm, spec, tuple(arc["index_1"]), tuple(arc["index_2"]),
                                                     keep_failures=True))
    return {key: value.tolist() for key, value in tables_ps.items()}, failures


def direct_task(cm, spec, arc, points):
    """A task: the arc's tables at off-grid (slew, load) points in ps; a failed point is NaN. Returns
    (tables, failures)."""
    jobs = [job(cm, s * PS, c * FF, spec.clock, spec.data, spec.output,
                fixed={pin: level * cm.vdd for pin, level in spec.fixed.items()}, clock_rising=spec.opening_rising,
                latch=spec.group == "latch")
            for s, c in points]

    def measured(point, result):
        return measure_point(cm, result, point[0] * PS, point[1] * FF, spec.clock, spec.output, spec.inverting,
                             spec.opening_rising)

    results = yield from pool.runs(jobs, keep_failures=True)
    return figures_at(points, results, measured, TABLES)


def direct(cm, spec, arc, points):
    return pool.drive(direct_task(cm, spec, arc, points))
