"""Setup and hold of a rising-edge flip-flop, and of a latch to its closing edge.

Each entry is an offset between the constrained pin's edge and the clock edge, both at the input threshold.
A larger setup or hold always passes, so each entry is the least passing offset of a bracket search
(search.py). The criteria (Characterisation in the architecture; design review DR6 for the latches):

- Flip-flop: the clock-to-output delay is no more than 10% above its value with the input settled, and the
  output still reaches its new rail.
- Latch setup: the D to Q delay, measured from D, is no more than 10% above its value with D in the middle
  of the transparent phase, and Q keeps the new level after the latch closes.
- Latch hold: a change of D after the closing edge moves Q by less than 10% of VDD."""
import functools
import sys

import numpy as np

from .. import bench, measure, pool
from ..bench import FF, PS
from ..liberty.model import CONSTRAINT_TABLES
from ..plan import CI_CONSTRAINT_POSITIONS
from .naming import arc_name
from .grid import search_phases, slew_key
from .search import FS, SearchError

KIND = "setup_hold"
# The ANN run starts from the BSIM-CMG entries of this procedure.
SEARCH = True
LABEL = "setup and hold"
TABLES = CONSTRAINT_TABLES
EDGES = {"rise": ("rise_constraint",), "fall": ("fall_constraint",)}
PUSHOUT = 0.10
# A latch's hold: the largest move of Q, as a share of VDD, that a change of D after closing may cause.
DISTURBANCE = 0.10
FIRST_SLEW_FACTOR = 3
FIRST_MARGIN = 20 * PS
# The state-loading edges are sharp and short; only the judged edges carry the table's slews.
PREP_SLEW = 10 * PS
PREP_PHASE = 150 * PS
SETTLE = 200 * PS
SETTLE_PER_LOAD = 12 * PS / FF


# LOGIC
def evaluate(expression, values):
    """A Liberty function of the cell's pins ('!', '&', '|', brackets) at 0/1 pin values."""
    return _evaluate(expression, tuple(sorted((pin, bool(level)) for pin, level in values.items())))


@functools.lru_cache(maxsize=4096)
def _evaluate(expression, items):
    values = dict(items)
    text = expression.replace("(", " ( ").replace(")", " ) ").replace("!", " ! ")
    text = text.replace("&", " & ").replace("|", " | ")
    words = []
    for token in text.split():
        if token in ("(", ")"):
            words.append(token)
        elif token == "!":
            words.append("not")
        elif token == "&":
            words.append("and")
        elif token == "|":
            words.append("or")
        elif token in values:
            words.append(str(bool(values[token])))
        else:
            raise ValueError(f"'{token}' in '{expression}' is not a pin with a value")
    return bool(eval(" ".join(words), {"__builtins__": {}}, {}))


# CASES
def cases(spec):
    """One search case per constrained pin, side state, timing type and edge of the pin."""
    out = []
    for constraint in spec.constraints:
        for state in constraint.states:
            for timing_type in spec.constraint_types:
                for rising in (True, False):
                    out.append((constraint, state, timing_type, rising))
    return out


def case_arc(spec, case):
    constraint, _, timing_type, _ = case
    return arc_name(spec.clock, constraint.pin, timing_type, constraint.when)


def case_table(case):
    return "rise_constraint" if case[3] else "fall_constraint"


def state_label(state):
    return " ".join(f"{pin}={value}" for pin, value in state) or "-"


def levels(spec, case):
    """The constrained pin's level before its measured edge, the level it moves to, and the output's
    level before and after the clock edge that is judged. A latch's hold keeps the output's level."""
    constraint, state, timing_type, rising = case
    side = dict(state)
    before, after = (0, 1) if rising else (1, 0)

    def output(pin_level):
        stored = evaluate(spec.next_state, {**side, constraint.pin: pin_level})
        return int(stored != spec.inverting)

    setup = timing_type.startswith("setup")
    if spec.group == "latch":
        # Setup: Q follows the pin's move before the latch closes. Hold: Q keeps the level the pin had.
        if output(before) == output(after):
            raise ValueError(f"{spec.name} {constraint.pin} in state {state_label(state)} does not change the output")
        return before, after, output(before), output(after) if setup else output(before)
    # Setup: the clock captures the new level. Hold: it captures the old one, and the pin moves after.
    captured = after if setup else before
    held = before if setup else after
    if output(captured) == output(held):
        raise ValueError(f"{spec.name} {constraint.pin} in state {state_label(state)} does not change the output")
    return before, after, output(held), output(captured)


# TESTBENCH
def threshold_time(cm, slew, rising):
    """Time from the start of a straight input ramp to its input threshold."""
    sense = "rise" if rising else "fall"
    return bench.ramp_time(cm, slew, rising) * cm.thresholds[f"input_threshold_pct_{sense}"] / 100


def ramps(cm, events, initial):
    """PWL corners of a pin that starts at `initial` (0 or 1) and ramps at each (start, slew)."""
    level = initial
    points = [(0.0, level * cm.vdd)]
    for start, slew in events:
        points.append((start, level * cm.vdd))
        points.append((start + bench.ramp_time(cm, slew, level == 0), (1 - level) * cm.vdd))
        level = 1 - level
    return points


def schedule(cm, case, offset, data_slew, clock_slew, load, spec=None):
    """Clock and constrained-pin edges as (start, slew), the judged clock edge's start, and the stop time.

    Flip-flop (spec None or group ff): a first clock edge with a sharp ramp loads the state that the judged
    edge changes. For setup the pin moves once, `offset` before the judged edge; for hold it moves sharply
    to the captured level after the first edge and back `offset` after the judged edge. A latch is
    transparent from the start and the judged edge closes it; the pin moves once, `offset` before (setup)
    or after (hold) the judged edge. Offsets are taken between input thresholds."""
    if spec is not None and spec.group == "latch":
        return latch_schedule(cm, case, offset, data_slew, clock_slew, load, spec)
    _, _, timing_type, rising = case
    first = bench.START
    data_threshold = threshold_time(cm, data_slew, rising)
    clock_threshold = threshold_time(cm, clock_slew, True)
    if timing_type.startswith("setup"):
        judged = max(first + 2 * PREP_PHASE, first + PREP_PHASE + offset + data_threshold - clock_threshold)
        data = [(judged + clock_threshold - offset - data_threshold, data_slew)]
    else:
        prep_ramp = bench.ramp_time(cm, PREP_SLEW, not rising)
        judged = max(first + 2 * PREP_PHASE,
                     first + 2 * PREP_PHASE + prep_ramp - offset + data_threshold - clock_threshold)
        data = [(first + PREP_PHASE, PREP_SLEW), (judged + clock_threshold + offset - data_threshold, data_slew)]
    clock = [(first, PREP_SLEW), (first + PREP_PHASE, PREP_SLEW), (judged, clock_slew)]
    # The pin moves after the judged edge for a hold, and for a negative setup.
    late = max(0.0, offset if not timing_type.startswith("setup") else -offset)
    stop = (judged + bench.ramp_time(cm, clock_slew, True) + late
            + bench.ramp_time(cm, data_slew, rising) + SETTLE + SETTLE_PER_LOAD * load)
    return clock, data, judged, stop


def latch_schedule(cm, case, offset, data_slew, clock_slew, load, spec):
    """The latch's schedule (see schedule): the latch is transparent from the start, so that its operating
    point holds no undetermined stored level, and the pin, at its level before the measured edge, moves
    at least PREP_PHASE after the start."""
    _, _, timing_type, rising = case
    first = bench.START
    data_threshold = threshold_time(cm, data_slew, rising)
    clock_threshold = threshold_time(cm, clock_slew, spec.closing_rising)
    sign = 1 if timing_type.startswith("setup") else -1
    judged = max(first + 2 * PREP_PHASE, first + PREP_PHASE + sign * offset + data_threshold - clock_threshold)
    data = [(judged + clock_threshold - sign * offset - data_threshold, data_slew)]
    clock = [(judged, clock_slew)]
    stop = (judged + bench.ramp_time(cm, clock_slew, spec.closing_rising) + max(0.0, -sign * offset)
            + bench.ramp_time(cm, data_slew, rising) + SETTLE + SETTLE_PER_LOAD * load)
    return clock, data, judged, stop


def job(cm, spec, case, offset, data_slew, clock_slew, load):
    constraint, state, timing_type, rising = case
    before, after, _, _ = levels(spec, case)
    clock, data, _, stop = schedule(cm, case, offset, data_slew, clock_slew, load, spec)
    sources = {pin: level * cm.vdd for pin, level in state}
    # A flop's clock starts low; a latch's at its transparent level.
    if spec.group == "latch":
        sources[spec.clock] = ramps(cm, clock, 1 if spec.opening_rising else 0)
    else:
        sources[spec.clock] = ramps(cm, clock, 0)
    # A flop's hold pin starts at the level it returns to; every other pin at its level before its edge.
    starts_after = spec.group == "ff" and not timing_type.startswith("setup")
    sources[constraint.pin] = ramps(cm, data, after if starts_after else before)
    keep = ("time", f"v({spec.clock})", f"v({constraint.pin})", f"v({spec.output})")
    title = (f"{constraint.pin} {timing_type} {'rise' if rising else 'fall'} {state_label(state)} offset "
             f"{offset / PS:+.4f} ps slews {data_slew / PS:g} {clock_slew / PS:g} ps")
    return bench.transient_job(cm, title, sources, {spec.output: load}, stop, keep=keep,
                               retry_shunt=spec.constraint_retry_shunt, save_kept=True)


# MEASUREMENT
def clock_delay(cm, spec, case, result, offset, data_slew, clock_slew, load):
    """Delay from the judged clock edge to the output, or None when the output does not reach and hold
    its new rail; a bench whose output is not at its old rail before the edge is an error."""
    plot = result["tran.raw"]
    time, clock, out = plot["time"], plot[f"v({spec.clock})"], plot[f"v({spec.output})"]
    _, _, old, new = levels(spec, case)
    _, _, judged, stop = schedule(cm, case, offset, data_slew, clock_slew, load, spec)
    th = cm.thresholds
    if not measure.settled(time, out, cm.vdd, bool(old), judged):
        raise measure.MeasureError(f"{spec.output} is not at its starting rail before the judged clock edge")
    sense = "rise" if new else "fall"
    try:
        value, _ = measure.delay(time, clock, out, cm.vdd, True, bool(new), judged,
                                 th["input_threshold_pct_rise"] / 100, th[f"output_threshold_pct_{sense}"] / 100)
    except measure.MeasureError:
        return None
    if not measure.settled(time, out, cm.vdd, bool(new), stop - PS):
        return None
    return value


def passes(delay, reference):
    """The pushout criterion: the output arrived, no more than 10% after its delay with a settled input."""
    if reference is None or not np.isfinite(reference) or reference <= 0:
        raise ValueError(f"no settled delay to judge against ({reference})")
    return delay is not None and delay <= (1 + PUSHOUT) * reference


def latch_data_delay(cm, spec, case, result, offset, data_slew, clock_slew, load):
    """A latch setup bench: the delay from the pin's edge to the output's, or None when the output does not
    follow it or does not keep the new level after the latch closes."""
    plot = result["tran.raw"]
    constraint, _, _, rising = case
    time, data, out = plot["time"], plot[f"v({constraint.pin})"], plot[f"v({spec.output})"]
    _, _, old, new = levels(spec, case)
    _, moves, _, stop = schedule(cm, case, offset, data_slew, clock_slew, load, spec)
    th = cm.thresholds
    if not measure.settled(time, out, cm.vdd, bool(old), moves[0][0]):
        raise measure.MeasureError(f"{spec.output} is not at its starting rail before {constraint.pin} moves")
    sense, out_sense = ("rise" if rising else "fall"), ("rise" if new else "fall")
    try:
        value, _ = measure.delay(time, data, out, cm.vdd, rising, bool(new), moves[0][0],
                                 th[f"input_threshold_pct_{sense}"] / 100,
                                 th[f"output_threshold_pct_{out_sense}"] / 100)
    except measure.MeasureError:
        return None
    if not measure.settled(time, out, cm.vdd, bool(new), stop - PS):
        return None
    return value


def latch_disturbance(cm, spec, case, result, offset, data_slew, clock_slew, load):
    """A latch hold bench: the largest distance of the output from its held rail, in volts, from the first
    of the closing edge and the pin's move to the end."""
    plot = result["tran.raw"]
    time, out = np.asarray(plot["time"]), np.asarray(plot[f"v({spec.output})"])
    _, _, held, _ = levels(spec, case)
    _, moves, judged, _ = schedule(cm, case, offset, data_slew, clock_slew, load, spec)
    start = min(judged, moves[0][0])
    if not measure.settled(time, out, cm.vdd, bool(held), start):
        raise measure.MeasureError(f"{spec.output} is not at its held rail before the latch closes")
    return disturbance(time, out, held * cm.vdd, start)


def disturbance(time, voltage, rail, start):
    """Largest |voltage - rail| from `start` on, with the waveform's value at `start` itself."""
    time = np.asarray(time, float)
    voltage = np.asarray(voltage, float)
    if time.size < 2 or start > time[-1]:
        raise measure.MeasureError("the waveform ends before the window to judge")
    window = np.concatenate([[np.interp(start, time, voltage)], voltage[time > start]])
    return float(np.max(np.abs(window - rail)))


def holds(moved, vdd):
    """The latch hold criterion: Q moved by less than 10% of VDD."""
    if moved is None or not np.isfinite(moved) or moved < 0:
        raise ValueError(f"no output disturbance to judge ({moved})")
    return moved < DISTURBANCE * vdd


def needs_reference(spec, case):
    """Whether the criterion of a case compares with a settled delay (all but a latch's hold)."""
    return spec.group == "ff" or case[2].startswith("setup")


def judge(cm, spec, case, result, offset, data_slew, clock_slew, load, reference):
    """Whether one bench passes its case's criterion; a bench that can't be judged raises MeasureError."""
    if spec.group == "ff":
        return passes(clock_delay(cm, spec, case, result, offset, data_slew, clock_slew, load), reference)
    if case[2].startswith("setup"):
        return passes(latch_data_delay(cm, spec, case, result, offset, data_slew, clock_slew, load), reference)
    return holds(latch_disturbance(cm, spec, case, result, offset, data_slew, clock_slew, load), cm.vdd)


def settled_offset(cm, data_slew, clock_slew, load):
    """An offset at which the input is settled: two whole ramps of the slower input and a margin."""
    return 2 * max(bench.ramp_time(cm, data_slew, True), bench.ramp_time(cm, clock_slew, True)) + SETTLE


# GRID
def first_estimate(data_slew, clock_slew):
    return FIRST_SLEW_FACTOR * max(data_slew, clock_slew) + FIRST_MARGIN


def waves(points):
    """Points of a grid (i, j) grouped by i + j, so that each point follows its neighbours."""
    out = {}
    for point in sorted(points):
        out.setdefault(sum(point), []).append(point)
    return [out[k] for k in sorted(out)]


def neighbour_estimate(known, i, j, rows, columns):
    """The result of the nearest earlier point of the row or column; None when there is none."""
    for step in range(1, max(len(rows), len(columns))):
        for point in ((i, j - step), (i - step, j)):
            if point in known:
                return known[point]
    return None


def axes(slews):
    """Constrained and related slews of a grid given as one list for both axes or as two."""
    return (slews, slews) if not isinstance(slews[0], (list, tuple)) else slews


def search_task(cm, spec, case_list, slews, load, phases, start=None, label="", second=None, sources=None,
                stop_on_failure=False, procedure=None):
    """A task: every case at every grid point of `phases` (lists of (i, j): constrained slew slews[0][i] or
    slews[i], related slew slews[1][j] or slews[j], in ps), phase by phase as grid.search_phases runs them,
    each point from `start[case][i, j]` (seconds and source) where given. Returns per case
    {(i, j): seconds}, runs and failures; with `second` a dict, it also counts there, per case and point,
    the runs that took the job's second deck (a smaller step, or the shunted deck of a cell with
    constraint_retry_shunt), and `sources` gets each point's start source. `procedure` is the module whose
    references, job, judge and needs_reference are used (this one by default)."""
    procedure = procedure or sys.modules[__name__]
    rows, columns = axes(slews)
    points = [point for phase in phases for point in phase]
    if second is None:
        second = {}
    for case in case_list:
        second.setdefault(case, {})

    reference, failures = yield from procedure.references(cm, spec, case_list, rows, columns, points, load, label,
                                                          second)

    def evaluate(batch):
        batch_jobs = []
        for (case, point), offset in batch:
            batch_jobs.append(procedure.job(cm, spec, case, offset * FS, rows[point[0]] * PS, columns[point[1]] * PS,
                                            load))
        batch_results = yield from pool.runs(batch_jobs, keep_failures=True)
        outcomes = []
        for ((case, point), offset), result in zip(batch, batch_results):
            data_slew, clock_slew = rows[point[0]] * PS, columns[point[1]] * PS
            try:
                if isinstance(result, Exception):
                    raise result
                if result.retried:
                    second[case][point] = second[case].get(point, 0) + 1
                outcomes.append(procedure.judge(cm, spec, case, result, offset * FS, data_slew, clock_slew, load,
                                                reference[case, point]))
            except (pool.SimulationError, measure.MeasureError) as error:
                outcomes.append(error)
        return outcomes

    values, runs, failed = yield from search_phases(
        case_list, phases, evaluate, lambda case, point: (case, point) in reference,
        (lambda i: rows[i], lambda j: columns[j]),
        lambda known, point: neighbour_estimate(known, point[0], point[1], rows, columns),
        lambda point: first_estimate(rows[point[0]] * PS, columns[point[1]] * PS), waves, start, label, sources,
        stop_on_failure, lambda case: int(procedure.needs_reference(spec, case)))
    return values, runs, failures + failed


def search_cases(*args, **kwargs):
    """search_task run alone."""
    return pool.drive(search_task(*args, **kwargs))


def references(cm, spec, case_list, rows, columns, points, load, label, second=None):
    """A task: the settled delay that each case's criterion compares with, by (case, point), in one batch: a flop's
    clock-to-output delay with the input settled, a latch's D to Q delay with D in the middle of the
    transparent phase (the d_to_q bench at the constrained slew and the constraint load), and None for a
    latch's hold, which needs none. Returns (references, failures); a failed point has no reference. A
    reference run that took its second deck is counted in `second[case][point]`."""
    from . import d_to_q

    reference, failures = {}, []
    keyed = {}
    for case in case_list:
        for point in points:
            data_slew, clock_slew = rows[point[0]] * PS, columns[point[1]] * PS
            if not needs_reference(spec, case):
                reference[case, point] = None
            elif spec.group == "ff":
                keyed[case, point] = job(cm, spec, case, settled_offset(cm, data_slew, clock_slew, load), data_slew,
                                         clock_slew, load)
            else:
                keyed[case, point] = d_to_q.job(cm, spec, data_slew, load)
    # Points of a latch share one D to Q bench per constrained slew.
    decks = {}
    for key, one in keyed.items():
        decks.setdefault(one.deck, one)
    unique = list(decks.values())
    results = yield from pool.runs(unique, progress=f"{label} settled delays", group=max(1, len(unique) // 4),
                                   keep_failures=True)
    by_deck = {one.deck: result for one, result in zip(unique, results)}
    for (case, point), one in keyed.items():
        data_slew, clock_slew = rows[point[0]] * PS, columns[point[1]] * PS
        result = by_deck[one.deck]
        try:
            if isinstance(result, Exception):
                raise result
            if second is not None and result.retried:
                second.setdefault(case, {})[point] = second[case].get(point, 0) + 1
            if spec.group == "ff":
                delay = clock_delay(cm, spec, case, result, settled_offset(cm, data_slew, clock_slew, load),
                                    data_slew, clock_slew, load)
            else:
                rising = case[3]
                output_rising = rising != spec.inverting
                figures = d_to_q.measure_point(cm, spec, result, data_slew, load)
                delay = figures["cell_rise" if output_rising else "cell_fall"]
            if delay is None:
                raise measure.MeasureError("the output does not change with the input settled")
            reference[case, point] = delay
        except (pool.SimulationError, measure.MeasureError) as error:
            failures.append({"case": case, "point": point, "reason": f"settled delay: {error}"})
    return reference, failures


def scoped_phases(size, scope, ci_positions):
    """The index positions a table is written on, and the grid points of each phase: the CI index alone,
    or the CI index first and then the rest of the full grid, so that the CI index's entries come from
    the same runs in both."""
    subset = [(i, j) for i in ci_positions for j in ci_positions]
    if scope == "ci":
        return tuple(ci_positions), [subset]
    if scope != "full":
        raise ValueError(f"unknown index scope {scope}")
    rest = [(i, j) for i in range(size) for j in range(size) if (i, j) not in subset]
    return tuple(range(size)), [subset, rest]


def arcs_from(spec, case_list, slews, positions, values, runs, failures, keep_failures, second=None, sources=None,
              kind=KIND):
    """Constraint arcs in ps on the index `positions` of `slews`: each table the worst (largest) entry over
    the side states of its pin, NaN where a state's point failed, with the per-state tables, the runs per
    point, the start source of each point, the failed points and, under "second_deck", every entry of which
    some run took the job's second deck (counts from `second`, as search_cases gives them). Without
    keep_failures a failed point raises SearchError."""
    if failures and not keep_failures:
        first = failures[0]
        i, j = first["point"]
        raise SearchError(f"{spec.name} {case_arc(spec, first['case'])} {case_table(first['case'])} "
                          f"{state_label(first['case'][1])} at slews {slews[i]:g}, {slews[j]:g} ps: "
                          f"{first['reason']}")
    index = [slews[k] for k in positions]
    arcs = {}
    for case in case_list:
        constraint, state, timing_type, _ = case
        arc = arcs.setdefault(case_arc(spec, case), {
            "related_pin": spec.clock, "pin": constraint.pin, "timing_type": timing_type,
            "index_1": index, "index_2": index, "tables": {}, "states": {}, "runs": {}, "sources": {},
            "failures": [], "second_deck": [], "procedure": kind})
        if constraint.when:
            arc["when"] = constraint.when
        grid = [[values[case].get((i, j), np.nan) / PS for j in positions] for i in positions]
        count = [[runs[case].get((i, j), 0) for j in positions] for i in positions]
        arc["states"].setdefault(case_table(case), {})[state_label(state)] = grid
        arc["runs"].setdefault(case_table(case), {})[state_label(state)] = count
        started = (sources or {}).get(case, {})
        arc["sources"].setdefault(case_table(case), {})[state_label(state)] = [
            [started.get((i, j)) for j in positions] for i in positions]
        for (i, j), taken in sorted((second or {}).get(case, {}).items()):
            if taken and i in positions and j in positions:
                arc["second_deck"].append({"table": case_table(case), "state": state_label(state),
                                           "data_slew": slews[i], "clock_slew": slews[j], "runs": taken})
    for failure in failures:
        i, j = failure["point"]
        arcs[case_arc(spec, failure["case"])]["failures"].append({
            "table": case_table(failure["case"]), "state": state_label(failure["case"][1]),
            "data_slew": slews[i], "clock_slew": slews[j], "reason": failure["reason"]})
    for arc in arcs.values():
        for table, states in arc["states"].items():
            arc["tables"][table] = np.max(np.array(list(states.values()), float), axis=0).tolist()
        if not arc["failures"]:
            del arc["failures"]
    return arcs


def starts(spec, case_list, reference):
    """Search estimates of every case from a characterised arc set (the BSIM-CMG result), by position, each
    as (seconds, "bsimcmg")."""
    out = {}
    for case in case_list:
        arc = reference["arcs"][case_arc(spec, case)]
        table = np.asarray(arc["states"][case_table(case)][state_label(case[1])], float) * PS
        out[case] = {(i, j): (table[i, j], "bsimcmg") for i in range(table.shape[0]) for j in range(table.shape[1])}
    return out


def committed_starts(committed, corner, spec, case_list, slews, points):
    """Estimates of the points that the committed sample holds an entry for, looked up by slew value, each
    as (seconds, "committed"): a state's own committed entry where the sample keeps the states of its table
    apart, else the written table, the worst of its states."""
    rows, columns = axes(slews)
    out = {}
    for case in case_list:
        constraint, _, timing_type, _ = case
        entries = (committed.state_entries(corner, spec.name, case_arc(spec, case), case_table(case),
                                           state_label(case[1]))
                   or committed.entries(corner, spec.name, constraint.pin, spec.clock, timing_type, constraint.when,
                                        case_table(case)))
        out[case] = {(i, j): (entries[slew_key(rows[i], columns[j])], "committed") for i, j in points
                     if slew_key(rows[i], columns[j]) in entries}
    return out


def load_of(header):
    """The fixed output load of the constraint benches: the smallest load of the delay index."""
    return header.delay_index[1][0] * FF


def characterise_task(cm, spec, header, scope="full", reference=None, committed=None, procedure=None):
    """The setup and hold arcs of the cell's constrained pins. On BSIM-CMG the CI index starts from the
    committed sample where it holds the entry and from neighbours where it does not, the rest of the full
    index from the CI entries interpolated, and a failed point stops the run; with the BSIM-CMG arcs as
    `reference` (the ANN run) each point starts from the ANN's committed sample where it holds the entry and
    from the BSIM-CMG entry on the same index where it does not, and a failed point is kept as NaN."""
    procedure = procedure or sys.modules[__name__]
    case_list = procedure.cases(spec)
    label = f"characterise {cm.model} {cm.corner} {cm.cell.split('_')[0]} {procedure.LABEL}"
    if reference is None:
        slews = tuple(header.constraint_index[0])
        if tuple(header.constraint_index[1]) != slews:
            raise ValueError("the constraint index has different constrained and related slews")
        positions, phases = scoped_phases(len(slews), scope, CI_CONSTRAINT_POSITIONS)
        start = committed_starts(committed, cm.corner, spec, case_list, slews, phases[0]) if committed else None
        second, sources = {}, {}
        values, runs, failures = yield from procedure.search_task(cm, spec, case_list, slews, load_of(header), phases,
                                                                  start, label, second, sources, True)
        return {"arcs": arcs_from(spec, case_list, slews, positions, values, runs, failures, False, second, sources,
                                  procedure.KIND)}
    arcs = yield from fresh_arcs(cm, spec, case_list, reference["arcs"], header, label, procedure, committed)
    return {"arcs": arcs}


def characterise(cm, spec, header, scope="full", reference=None, committed=None):
    return pool.drive(characterise_task(cm, spec, header, scope, reference, committed))


def fresh_arcs(cm, spec, case_list, reference_arcs, header, label, procedure=None, committed=None):
    """A task: the arcs of `case_list` searched on `cm` from the entries of `reference_arcs`, on their own
    index, in one batch, or from the entries of `committed` (grid.Committed of cm's model) where it holds
    them; failed points are kept as NaN."""
    indexes = {tuple(reference_arcs[case_arc(spec, case)]["index_1"]) for case in case_list}
    indexes |= {tuple(reference_arcs[case_arc(spec, case)]["index_2"]) for case in case_list}
    if len(indexes) != 1:
        raise ValueError(f"{spec.name}: the constraint arcs to search again are on different indexes")
    slews = indexes.pop()
    positions = tuple(range(len(slews)))
    procedure = procedure or sys.modules[__name__]
    start = starts(spec, case_list, {"arcs": reference_arcs})
    if committed:
        # The committed sample holds each table's worst state, so it starts a state only where that state
        # is the reference's worst; another state starts from its own reference entry.
        every = [(i, j) for i in positions for j in positions]
        for case, found in committed_starts(committed, cm.corner, spec, case_list, slews, every).items():
            arc = reference_arcs[case_arc(spec, case)]
            own = np.asarray(arc["states"][case_table(case)][state_label(case[1])], float)
            worst = np.asarray(arc["tables"][case_table(case)], float)
            start[case].update({point: value for point, value in found.items() if own[point] == worst[point]})
    second, sources = {}, {}
    values, runs, failures = yield from procedure.search_task(cm, spec, case_list, slews, load_of(header),
                                                              [[(i, j) for i in positions for j in positions]],
                                                              start, label, second, sources, False)
    return arcs_from(spec, case_list, slews, positions, values, runs, failures, True, second, sources,
                     procedure.KIND)


def remeasure(cm, spec, arc, procedure=None, committed=None):
    """One characterised constraint arc searched afresh on `cm` from its own entries on its own index, or
    from those of `committed` (grid.Committed of cm's model) as fresh_arcs takes them. Returns (tables,
    failures); failed points are NaN."""
    from ..kit import Kit

    procedure = procedure or sys.modules[__name__]
    name = arc_name(arc["related_pin"], arc["pin"], arc["timing_type"], arc.get("when"))
    case_list = [case for case in procedure.cases(spec) if case_arc(spec, case) == name]
    fresh = pool.drive(fresh_arcs(cm, spec, case_list, {name: arc}, Kit().header(cm.corner),
                                  f"{cm.model} {cm.corner} {cm.cell.split('_')[0]} {name}", procedure,
                                  committed))[name]
    return fresh["tables"], fresh.get("failures", [])


def direct_task(cm, spec, arc, points, procedure=None, committed=None):
    """A task: the arc's tables at off-grid (constrained slew, related slew) points in ps, each point
    searched from the committed value of its table at that point where `committed` ({table: [ps per
    point]}, the committed off-grid sample) holds a finite one and the state is the table's worst by its
    own entries interpolated there, else from those entries; a failed point is NaN. Returns (tables,
    failures)."""
    from ..kit import Kit
    from ..liberty.interpolation import interpolate
    from ..liberty.model import Table

    procedure = procedure or sys.modules[__name__]
    header = Kit().header(cm.corner)
    name = arc_name(arc["related_pin"], arc["pin"], arc["timing_type"], arc.get("when"))
    case_list = [case for case in procedure.cases(spec) if case_arc(spec, case) == name]
    rows = [x for x, _ in points]
    columns = [y for _, y in points]
    start = {}
    for case in case_list:
        table = Table(arc["index_1"], arc["index_2"], arc["states"][case_table(case)][state_label(case[1])])
        start[case] = {(k, k): (interpolate(table, x, y) * PS, "interpolated") for k, (x, y) in enumerate(points)}
    # A committed value is its table's, the worst of its states: it starts the state whose own entries,
    # interpolated, are the largest there, and every other state keeps its interpolated start.
    for case in case_list:
        given = (committed or {}).get(case_table(case), [])
        rivals = [other for other in case_list if case_table(other) == case_table(case)]
        for k, value in enumerate(given):
            if np.isfinite(value) and start[case][k, k][0] >= max(start[other][k, k][0] for other in rivals):
                start[case][k, k] = (value * PS, "committed")
    values, _, failures = yield from procedure.search_task(cm, spec, case_list, (rows, columns), load_of(header),
                                                           [[(k, k) for k in range(len(points))]], start,
                                                           f"off-grid {cm.model} {cm.corner} {cm.cell.split('_')[0]} {name}")
    out = {}
    for case in case_list:
        entries = [values[case].get((k, k), np.nan) / PS for k in range(len(points))]
        previous = out.get(case_table(case))
        out[case_table(case)] = entries if previous is None else list(np.maximum(previous, entries))
    reasons = [{"table": case_table(f["case"]), "point": list(points[f["point"][0]]), "reason": f["reason"]}
               for f in failures]
    return out, reasons


def direct(cm, spec, arc, points, committed=None):
    return pool.drive(direct_task(cm, spec, arc, points, committed=committed))
