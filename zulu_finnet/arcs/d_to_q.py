"""A latch's D to Q arc through the transparent phase.

The latch starts transparent, so that its operating point holds no undetermined stored level, closes and
opens again with sharp clock edges, and closes at the end. D rises in the middle of the first transparent
phase and falls in the middle of the second, each with the table's slew, so that no clock edge is near the
judged data edge. Delays and slews are measured from D at the library's thresholds."""
import numpy as np

from .. import bench, measure, pool
from ..bench import FF, PS
from ..liberty.model import DELAY_TABLES, EDGES
from .clock_to_output import phase
from .naming import arc_name
from .points import figures_at

KIND = "d_to_q"
TIMING_TYPE = "combinational"
TABLES = DELAY_TABLES
# The clock only sets the latch open; its edges are sharp.
CLOCK_SLEW = 10 * PS


# TESTBENCH
def schedule(cm, slew, load):
    """Clock edges (close, open, close) of a latch transparent from the start, the start of the rising and
    of the falling D ramp, each centred in its transparent phase, and the stop time."""
    half = phase(cm, slew, load)
    clock = [2 * half, 3 * half, 5 * half]
    rise = half - bench.ramp_time(cm, slew, True) / 2
    fall = 4 * half - bench.ramp_time(cm, slew, False) / 2
    return clock, rise, fall, 5 * half


def job(cm, spec, slew, load):
    clock, rise, fall, stop = schedule(cm, slew, load)
    sources = {pin: level * cm.vdd for pin, level in spec.fixed.items()}
    sources[spec.clock] = bench.edges(clock, cm, CLOCK_SLEW, 1 if spec.opening_rising else 0)
    sources[spec.data] = [(0.0, 0.0), (rise, 0.0), (rise + bench.ramp_time(cm, slew, True), cm.vdd),
                          (fall, cm.vdd), (fall + bench.ramp_time(cm, slew, False), 0.0)]
    keep = ("time", f"v({spec.clock})", f"v({spec.data})", f"v({spec.output})")
    return bench.transient_job(cm, f"{spec.data} to {spec.output} slew {slew / PS:g} ps load {load / FF:g} fF",
                               sources, {spec.output: load}, stop, keep=keep)


def measure_point(cm, spec, result, slew, load):
    """cell_rise, cell_fall, rise_transition and fall_transition in seconds, from D to Q."""
    plot = result["tran.raw"]
    time, data, out = plot["time"], plot[f"v({spec.data})"], plot[f"v({spec.output})"]
    clock, rise, fall, _ = schedule(cm, slew, load)
    th = cm.thresholds
    figures = {}
    for start, closes, rising in ((rise, clock[0], True), (fall, clock[2], False)):
        sense = "rise" if rising else "fall"
        output_rising = rising != spec.inverting
        out_sense = "rise" if output_rising else "fall"
        if not measure.settled(time, out, cm.vdd, not output_rising, start):
            raise measure.MeasureError(f"{spec.output} is not at its starting rail before {spec.data} moves")
        value, data_time = measure.delay(time, data, out, cm.vdd, rising, output_rising, start,
                                         th[f"input_threshold_pct_{sense}"] / 100,
                                         th[f"output_threshold_pct_{out_sense}"] / 100)
        slope = measure.transition(time, out, cm.vdd, output_rising, data_time,
                                   th[f"slew_lower_threshold_pct_{out_sense}"] / 100,
                                   th[f"slew_upper_threshold_pct_{out_sense}"] / 100, th["slew_derate_from_library"])
        if not measure.settled(time, out, cm.vdd, output_rising, closes):
            raise measure.MeasureError(f"{spec.output} does not settle at its new rail before the latch closes")
        figures[f"cell_{out_sense}"] = value
        figures[f"{out_sense}_transition"] = slope
    return figures


# TABLES
def run_points(cm, spec, points, progress=None):
    """A task: tables' figures in ps at (slew, load) points, NaN where a point failed; returns (figures,
    failures)."""
    jobs = [job(cm, spec, s * PS, c * FF) for s, c in points]
    results = yield from pool.runs(jobs, progress=progress, group=max(1, len(jobs) // 7), keep_failures=True)

    def measured(point, result):
        return measure_point(cm, spec, result, point[0] * PS, point[1] * FF)

    return figures_at(points, results, measured, TABLES)


def tables(cm, spec, slews, loads):
    """A task: the four tables on the index as lists of rows in ps, with the failed points."""
    grid = [(s, c) for s in slews for c in loads]
    label = f"characterise {cm.model} {cm.corner} {cm.cell.split('_')[0]} {arc_name(spec.data, spec.output, TIMING_TYPE)}"
    flat, failures = yield from run_points(cm, spec, grid, progress=label)
    return {name: np.reshape(flat[name], (len(slews), len(loads))).tolist() for name in TABLES}, failures


def characterise_task(cm, spec, header, scope="full", reference=None, committed=None):
    """The D to Q arc over the header's delay index. A failed point stops the BSIM-CMG run and is kept as
    NaN in the ANN one, where the comparison counts it as a miss."""
    slews = tuple(header.delay_index[0])
    loads = tuple(header.delay_index[1])
    found, failures = yield from tables(cm, spec, slews, loads)
    if failures and reference is None:
        first = failures[0]
        raise pool.SimulationError(f"{spec.name} D to Q at {first['point']}: {first['reason']}")
    arc = {"related_pin": spec.data, "pin": spec.output, "timing_type": TIMING_TYPE,
           "index_1": list(slews), "index_2": list(loads), "tables": found, "procedure": KIND}
    if failures:
        arc["failures"] = failures
    return {"arcs": {arc_name(spec.data, spec.output, TIMING_TYPE): arc}}


def characterise(cm, spec, header, scope="full", reference=None, committed=None):
    return pool.drive(characterise_task(cm, spec, header, scope, reference, committed))


def remeasure(cm, spec, arc):
    """The tables of one characterised arc, simulated afresh on the same index; failed points are kept."""
    return pool.drive(tables(cm, spec, tuple(arc["index_1"]), tuple(arc["index_2"])))


def direct_task(cm, spec, arc, points):
    """A task: the arc's tables at off-grid (slew, load) points in ps; a failed point is NaN."""
    return (yield from run_points(cm, spec, points))


def direct(cm, spec, arc, points):
    return pool.drive(direct_task(cm, spec, arc, points))
