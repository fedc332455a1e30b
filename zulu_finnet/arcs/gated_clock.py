import numpy as np

from .. import bench, measure, pool
from ..bench import FF, PS
from ..liberty.model import DELAY_TABLES, EDGES
from .clock_gate_enable import waveforms
from .clock_to_output import phase
from .naming import arc_name
from .points import figures_at
from .setup_hold import evaluate

KIND = "gated_clock"
TABLES = DELAY_TABLES
TIMING_TYPE = "combinational"


# TESTBENCH
def schedule(cm, slew, load):
    """The CLK rise, the CLK fall and the stop time. CLK starts low, so that the latch is transparent at the
    operating point and IQ already holds the enabled level when CLK rises."""
    half = phase(cm, slew, load)
    rise = bench.START
    fall = rise + half
    return rise, fall, fall + half


def enables(spec):
    """The fixed levels of every input but the clock, which must open the gate."""
    missing = set(spec.inputs) - {spec.clock} - set(spec.fixed)
    if missing:
        raise ValueError(f"{spec.name}: no fixed level for {', '.join(sorted(missing))}")
    if not evaluate(spec.next_state, spec.fixed):
        raise ValueError(f"{spec.name}: the fixed levels {spec.fixed} do not enable the gate")
    return dict(spec.fixed)


def job(cm, spec, slew, load):
    rise, fall, stop = schedule(cm, slew, load)
    sources = {pin: level * cm.vdd for pin, level in enables(spec).items()}
    sources[spec.clock] = bench.edges([rise, fall], cm, slew, 0)
    keep = ("time", f"v({spec.clock})", f"v({spec.output})")
    return bench.transient_job(cm, f"{spec.clock} to {spec.output} slew {slew / PS:g} ps load {load / FF:g} fF",
                               sources, {spec.output: load}, stop, keep=keep)


# MEASUREMENT
def measure_point(cm, spec, result, slew, load):
    """cell_rise and rise_transition from the CLK rise, cell_fall and fall_transition from the CLK fall, in
    seconds, and the node excursion. The output must be settled at its old rail before each edge and at its
    new one before the next."""
    time, clock, out = waveforms(result, ("time", f"v({spec.clock})", f"v({spec.output})"))
    rise, fall, stop = schedule(cm, slew, load)
    if time[-1] < stop - PS:
        raise measure.MeasureError("the waveforms end before the bench does")
    vdd = cm.vdd
    th = cm.thresholds
    figures = {}
    for start, end, rising in ((rise, fall, True), (fall, stop, False)):
        sense = "rise" if rising else "fall"
        if not measure.settled(time, out, vdd, not rising, start):
            raise measure.MeasureError(f"{spec.output} is not at its starting rail before the {spec.clock} {sense}")
        value, clock_time = measure.delay(time, clock, out, vdd, rising, rising, start,
                                          th[f"input_threshold_pct_{sense}"] / 100,
                                          th[f"output_threshold_pct_{sense}"] / 100)
        slope = measure.transition(time, out, vdd, rising, clock_time, th[f"slew_lower_threshold_pct_{sense}"] / 100,
                                   th[f"slew_upper_threshold_pct_{sense}"] / 100, th["slew_derate_from_library"])
        if not measure.settled(time, out, vdd, rising, end - PS):
            raise measure.MeasureError(f"{spec.output} does not settle at its new rail after the {spec.clock} {sense}")
        figures[f"cell_{sense}"] = value
        figures[f"{sense}_transition"] = slope
    figures["excursion"] = excursion(result["tran.raw"], vdd)
    return figures


def excursion(plot, vdd):
    low, low_node = plot.extremes["low"]
    high, high_node = plot.extremes["high"]
    return {"below_ground_v": max(0.0, -low), "below_node": low_node,
            "above_supply_v": max(0.0, high - vdd), "above_node": high_node}


# TABLES
def tables(cm, spec, slews, loads, keep_failures=False):
    """A task: CLK to GCLK tables in ps over (slew, load). With keep_failures a point that fails to simulate or to
    measure is NaN in every table and named in the failures; without, it stops the run."""
    grid = [(s, c) for s in slews for c in loads]
    jobs = [job(cm, spec, s * PS, c * FF) for s, c in grid]
    name = arc_name(spec.clock, spec.output, TIMING_TYPE)
    label = f"characterise {cm.model} {cm.corner} {cm.cell.split('_')[0]} {name}"
    results = yield from pool.runs(jobs, progress=label, group=len(loads), keep_failures=keep_failures)
    out = {table: np.full((len(slews), len(loads)), np.nan) for table in TABLES}
    worst = {"below_ground_v": 0.0, "below_node": "", "above_supply_v": 0.0, "above_node": ""}
    retried, failures = [], []
    for (s, c), result in zip(grid, results):
        try:
            if isinstance(result, Exception):
                raise result
            figures = measure_point(cm, spec, result, s * PS, c * FF)
        except (pool.SimulationError, measure.MeasureError) as error:
            if not keep_failures:
                raise
            failures.append({"slew": s, "load": c, "reason": str(error)})
            continue
        if result.retried:
            retried.append([s, c])
        i, j = slews.index(s), loads.index(c)
        for table in TABLES:
            out[table][i, j] = figures[table] / PS
        for side, node in (("below_ground_v", "below_node"), ("above_supply_v", "above_node")):
            if figures["excursion"][side] > worst[side]:
                worst[side] = figures["excursion"][side]
                worst[node] = figures["excursion"][node]
    return name, out, worst, retried, failures


def characterise_task(cm, spec, header, scope="full", reference=None, committed=None):
    """The CLK to GCLK arc over the header's delay index with the gate enabled. On BSIM-CMG a failed point
    stops the run; on ANN (with `reference`) it is NaN and named under "failures"."""
    slews = tuple(header.delay_index[0])
    loads = tuple(header.delay_index[1])
    name, tables_ps, worst, retried, failures = yield from tables(cm, spec, slews, loads,
                                                                  keep_failures=reference is not None)
    arc = {"related_pin": spec.clock, "pin": spec.output, "timing_type": TIMING_TYPE,
           "index_1": list(slews), "index_2": list(loads),
           "tables": {table: values.tolist() for table, values in tables_ps.items()}, "procedure": KIND}
    if failures:
        arc["failures"] = failures
    return {"arcs": {name: arc}, "excursion": worst, "retried": retried}


def characterise(cm, spec, header, scope="full", reference=None, committed=None):
    return pool.drive(characterise_task(cm, spec, header, scope, reference, committed))


def remeasure(cm, spec, arc):
    """The tables of one characterised arc, simulated afresh on its own index; failed points are NaN."""
    _, tables_ps, _, _, failures = pool.drive(tables(cm, spec, tuple(arc["index_1"]), tuple(arc["index_2"]),
                                                     keep_failures=True))
    return {table: values.tolist() for table, values in tables_ps.items()}, failures


def direct_task(cm, spec, arc, points):
    """A task: the arc's tables at off-grid (slew, load) points in ps; a failed point is NaN. Returns
    (tables, failures)."""
    jobs = [job(cm, spec, s * PS, c * FF) for s, c in points]

    def measured(point, result):
        return measure_point(cm, spec, result, point[0] * PS, point[1] * FF)

    results = yield from pool.runs(jobs, keep_failures=True)
    return figures_at(points, results, measured, TABLES)


def direct(cm, spec, arc, points):
    return pool.drive(direct_task(cm, spec, arc, points))
