"""Setup and hold of a rising-edge flip-flop by the 10% pushout criterion.

The constraint is the offset between the constrained pin's edge and the clock edge (both at the input
threshold) at which the clock-to-output delay is 10% above its value with the input settled, and the
output still reaches its new rail. A larger setup or hold always passes, so each entry is the least
passing offset of a bracket search (search.py)."""
import numpy as np

from .. import bench, measure, pool
from ..bench import FF, PS
from ..liberty.model import CONSTRAINT_TABLES
from ..plan import CI_CONSTRAINT_POSITIONS
from .naming import arc_name
from .search import SearchError, bracket_search, run_searches

KIND = "setup_hold"
TABLES = CONSTRAINT_TABLES
EDGES = {"rise": ("rise_constraint",), "fall": ("fall_constraint",)}
KINDS = ("setup_rising", "hold_rising")
PUSHOUT = 0.10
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
            for timing_type in KINDS:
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
    level before and after the clock edge that is judged."""
    constraint, state, timing_type, rising = case
    side = dict(state)
    before, after = (0, 1) if rising else (1, 0)

    def output(pin_level):
        stored = evaluate(spec.next_state, {**side, constraint.pin: pin_level})
        return int(stored != spec.inverting)

    # Setup: the clock captures the new level. Hold: it captures the old one, and the pin moves after.
    captured = after if timing_type == "setup_rising" else before
    held = before if timing_type == "setup_rising" else after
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


def schedule(cm, case, offset, data_slew, clock_slew, load):
    """Clock and constrained-pin edges as (start, slew), the judged clock edge's start, and the stop time.

    A first clock edge with a sharp ramp loads the state that the judged edge changes. For setup the pin
    moves once, `offset` before the judged edge; for hold it moves sharply to the captured level after the
    first edge and back `offset` after the judged edge. Offsets are taken between input thresholds."""
    _, _, timing_type, rising = case
    first = bench.START
    data_threshold = threshold_time(cm, data_slew, rising)
    clock_threshold = threshold_time(cm, clock_slew, True)
    if timing_type == "setup_rising":
        judged = max(first + 2 * PREP_PHASE, first + PREP_PHASE + offset + data_threshold - clock_threshold)
        data = [(judged + clock_threshold - offset - data_threshold, data_slew)]
    else:
        prep_ramp = bench.ramp_time(cm, PREP_SLEW, not rising)
        judged = max(first + 2 * PREP_PHASE,
                     first + 2 * PREP_PHASE + prep_ramp - offset + data_threshold - clock_threshold)
        data = [(first + PREP_PHASE, PREP_SLEW), (judged + clock_threshold + offset - data_threshold, data_slew)]
    clock = [(first, PREP_SLEW), (first + PREP_PHASE, PREP_SLEW), (judged, clock_slew)]
    stop = (judged + bench.ramp_time(cm, clock_slew, True) + max(0.0, offset)
            + bench.ramp_time(cm, data_slew, rising) + SETTLE + SETTLE_PER_LOAD * load)
    return clock, data, judged, stop


def job(cm, spec, case, offset, data_slew, clock_slew, load):
    constraint, state, timing_type, rising = case
    before, after, _, _ = levels(spec, case)
    clock, data, _, stop = schedule(cm, case, offset, data_slew, clock_slew, load)
    sources = {pin: level * cm.vdd for pin, level in state}
    sources[spec.clock] = ramps(cm, clock, 0)
    # For hold the pin starts at the level it returns to.
    sources[constraint.pin] = ramps(cm, data, before if timing_type == "setup_rising" else after)
    keep = ("time", f"v({spec.clock})", f"v({constraint.pin})", f"v({spec.output})")
    title = (f"{constraint.pin} {timing_type} {'rise' if rising else 'fall'} {state_label(state)} offset "
             f"{offset / PS:+.4f} ps slews {data_slew / PS:g} {clock_slew / PS:g} ps")
    return bench.transient_job(cm, title, sources, {spec.output: load}, stop, keep=keep,
                               retry_shunt=spec.constraint_retry_shunt)


# MEASUREMENT
def clock_delay(cm, spec, case, result, offset, data_slew, clock_slew, load):
    """Delay from the judged clock edge to the output, or None when the output does not reach and hold
    its new rail; a bench whose output is not at its old rail before the edge is an error."""
    plot = result["tran.raw"]
    time, clock, out = plot["time"], plot[f"v({spec.clock})"], plot[f"v({spec.output})"]
    _, _, old, new = levels(spec, case)
    _, _, judged, stop = schedule(cm, case, offset, data_slew, clock_slew, load)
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
        raise ValueError(f"no settled clock-to-output delay to judge against ({reference})")
    return delay is not None and delay <= (1 + PUSHOUT) * reference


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


def search_cases(cm, spec, case_list, slews, load, phases, start=None, label=""):
    """Every case at every grid point of `phases` (lists of (i, j): constrained slew slews[0][i] or
    slews[i], related slew slews[1][j] or slews[j], in ps), phase by phase and
    wave by wave, each point warm-started from a neighbour of its own phase or an earlier one, or from
    `start[case][i, j]` when given. Returns per case {(i, j): seconds}, runs and failures."""
    rows, columns = (slews, slews) if not isinstance(slews[0], (list, tuple)) else slews
    values = {case: {} for case in case_list}
    runs = {case: {} for case in case_list}
    failures = []
    points = [point for phase in phases for point in phase]

    # The settled delay of every case and point, in one batch.
    reference_jobs = [(case, point) for case in case_list for point in points]
    jobs = [job(cm, spec, case, settled_offset(cm, rows[point[0]] * PS, columns[point[1]] * PS, load),
                rows[point[0]] * PS, columns[point[1]] * PS, load) for case, point in reference_jobs]
    results = pool.run_all(jobs, progress=f"{label} settled delays", group=max(1, len(jobs) // 4),
                           keep_failures=True)
    print(f"{label} settled delays: {pool.describe(results)}", flush=True)
    reference = {}
    for (case, point), result in zip(reference_jobs, results):
        data_slew, clock_slew = rows[point[0]] * PS, columns[point[1]] * PS
        offset = settled_offset(cm, data_slew, clock_slew, load)
        try:
            if isinstance(result, Exception):
                raise result
            delay = clock_delay(cm, spec, case, result, offset, data_slew, clock_slew, load)
            if delay is None:
                raise measure.MeasureError("the output does not change with the input settled")
            reference[case, point] = delay
        except (pool.SimulationError, measure.MeasureError) as error:
            failures.append({"case": case, "point": point, "reason": f"settled delay: {error}"})

    def evaluate(batch):
        batch_jobs = []
        for (case, point), offset in batch:
            batch_jobs.append(job(cm, spec, case, offset, rows[point[0]] * PS, columns[point[1]] * PS, load))
        batch_results = pool.run_all(batch_jobs, keep_failures=True)
        outcomes = []
        for ((case, point), offset), result in zip(batch, batch_results):
            data_slew, clock_slew = rows[point[0]] * PS, columns[point[1]] * PS
            try:
                if isinstance(result, Exception):
                    raise result
                delay = clock_delay(cm, spec, case, result, offset, data_slew, clock_slew, load)
                outcomes.append(passes(delay, reference[case, point]))
            except (pool.SimulationError, measure.MeasureError) as error:
                outcomes.append(error)
        return outcomes

    done = 0
    for phase in phases:
        # Searches with their own estimates need no neighbour, so a phase is then one wave.
        for wave in (waves(phase) if start is None else [phase]):
            searches = {}
            for case in case_list:
                known = values[case]
                for i, j in wave:
                    if (case, (i, j)) not in reference:
                        continue
                    if start is not None:
                        estimate = start[case][i, j]
                    else:
                        estimate = neighbour_estimate(known, i, j, rows, columns)
                        if estimate is None:
                            estimate = first_estimate(rows[i] * PS, columns[j] * PS)
                    if not np.isfinite(estimate):
                        failures.append({"case": case, "point": (i, j), "reason": "no estimate to start from"})
                        continue
                    searches[case, (i, j)] = bracket_search(estimate)
            found, failed = run_searches(searches, evaluate)
            for (case, point), (offset, count) in found.items():
                values[case][point] = offset
                runs[case][point] = count + 1
            for (case, point), reason in failed.items():
                failures.append({"case": case, "point": point, "reason": reason})
            done += len(wave)
            print(f"{label} {done}/{len(points)} points", flush=True)
    return values, runs, failures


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


def arcs_from(spec, case_list, slews, positions, values, runs, failures, keep_failures):
    """Constraint arcs in ps on the index `positions` of `slews`: each table the worst (largest) entry over
    the side states of its pin, NaN where a state's point failed, with the per-state tables, the runs per
    point and the failed points. Without keep_failures a failed point raises SearchError."""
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
            "index_1": index, "index_2": index, "tables": {}, "states": {}, "runs": {}, "failures": [],
            "procedure": KIND})
        if constraint.when:
            arc["when"] = constraint.when
        grid = [[values[case].get((i, j), np.nan) / PS for j in positions] for i in positions]
        count = [[runs[case].get((i, j), 0) for j in positions] for i in positions]
        arc["states"].setdefault(case_table(case), {})[state_label(state)] = grid
        arc["runs"].setdefault(case_table(case), {})[state_label(state)] = count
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
    """Search estimates of every case from a characterised arc set (the BSIM-CMG result), by position."""
    out = {}
    for case in case_list:
        arc = reference["arcs"][case_arc(spec, case)]
        table = np.asarray(arc["states"][case_table(case)][state_label(case[1])], float) * PS
        out[case] = {(i, j): table[i, j] for i in range(table.shape[0]) for j in range(table.shape[1])}
    return out


def load_of(header):
    """The fixed output load of the constraint benches: the smallest load of the delay index."""
    return header.delay_index[1][0] * FF


def characterise(cm, spec, header, scope="full", reference=None):
    """The setup and hold arcs of the cell's constrained pins. On BSIM-CMG each point is warm-started from a
    neighbour and a failed point stops the run; with the BSIM-CMG arcs as `reference` (the ANN run) each
    point starts from the BSIM-CMG entry on the same index and a failed point is kept as NaN."""
    case_list = cases(spec)
    label = f"characterise {cm.model} {cm.corner} {cm.cell.split('_')[0]} setup and hold"
    if reference is None:
        slews = tuple(header.constraint_index[0])
        if tuple(header.constraint_index[1]) != slews:
            raise ValueError("the constraint index has different constrained and related slews")
        positions, phases = scoped_phases(len(slews), scope, CI_CONSTRAINT_POSITIONS)
        values, runs, failures = search_cases(cm, spec, case_list, slews, load_of(header), phases, label=label)
        return {"arcs": arcs_from(spec, case_list, slews, positions, values, runs, failures, False)}
    return {"arcs": fresh_arcs(cm, spec, case_list, reference["arcs"], header, label)}


def fresh_arcs(cm, spec, case_list, reference_arcs, header, label):
    """The arcs of `case_list` searched on `cm` from the entries of `reference_arcs`, on their own index, in
    one batch; failed points are kept as NaN."""
    indexes = {tuple(reference_arcs[case_arc(spec, case)]["index_1"]) for case in case_list}
    indexes |= {tuple(reference_arcs[case_arc(spec, case)]["index_2"]) for case in case_list}
    if len(indexes) != 1:
        raise ValueError(f"{spec.name}: the constraint arcs to search again are on different indexes")
    slews = indexes.pop()
    positions = tuple(range(len(slews)))
    start = starts(spec, case_list, {"arcs": reference_arcs})
    values, runs, failures = search_cases(cm, spec, case_list, slews, load_of(header),
                                          [[(i, j) for i in positions for j in positions]], start, label=label)
    return arcs_from(spec, case_list, slews, positions, values, runs, failures, True)


def remeasure(cm, spec, arc):
    """One characterised constraint arc searched afresh on `cm` from its own entries on its own index.
    Returns (tables, failures); failed points are NaN."""
    from ..kit import Kit

    name = arc_name(arc["related_pin"], arc["pin"], arc["timing_type"], arc.get("when"))
    case_list = [case for case in cases(spec) if case_arc(spec, case) == name]
    fresh = fresh_arcs(cm, spec, case_list, {name: arc}, Kit().header(cm.corner),
                       f"{cm.model} {cm.corner} {cm.cell.split('_')[0]} {name}")[name]
    return fresh["tables"], fresh.get("failures", [])


def direct(cm, spec, arc, points):
    """The arc's tables at off-grid (constrained slew, related slew) points in ps, each point searched
    from the arc's own tables interpolated there; a failed point is NaN. Returns (tables, failures)."""
    from ..kit import Kit
    from ..liberty.interpolation import interpolate
    from ..liberty.model import Table

    header = Kit().header(cm.corner)
    name = arc_name(arc["related_pin"], arc["pin"], arc["timing_type"], arc.get("when"))
    case_list = [case for case in cases(spec) if case_arc(spec, case) == name]
    rows = [x for x, _ in points]
    columns = [y for _, y in points]
    start = {}
    for case in case_list:
        table = Table(arc["index_1"], arc["index_2"], arc["states"][case_table(case)][state_label(case[1])])
        start[case] = {(k, k): interpolate(table, x, y) * PS for k, (x, y) in enumerate(points)}
    values, _, failures = search_cases(cm, spec, case_list, (rows, columns), load_of(header),
                                       [[(k, k) for k in range(len(points))]], start,
                                       label=f"off-grid {cm.model} {cm.corner} {cm.cell.split('_')[0]} {name}")
    out = {}
    for case in case_list:
        entries = [values[case].get((k, k), np.nan) / PS for k in range(len(points))]
        previous = out.get(case_table(case))
        out[case_table(case)] = entries if previous is None else list(np.maximum(previous, entries))
    reasons = [{"table": case_table(f["case"]), "point": list(points[f["point"][0]]), "reason": f["reason"]}
               for f in failures]
    return out, reasons
