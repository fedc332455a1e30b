import numpy as np

from .. import bench, measure, pool
from ..bench import PS
from ..liberty.model import CONSTRAINT_TABLES
from ..plan import CI_CONSTRAINT_POSITIONS
from .naming import arc_name
from .search import bracket_search, run_searches
from .setup_hold import (DISTURBANCE, PREP_PHASE, PREP_SLEW, SETTLE, SETTLE_PER_LOAD, arcs_from, case_arc,
                         case_table, cases, evaluate, first_estimate, load_of, neighbour_estimate, passes, ramps,
                         scoped_phases, settled_offset, starts, state_label, threshold_time, waves)

KIND = "clock_gate_enable"
TABLES = CONSTRAINT_TABLES
EDGES = {"rise": ("rise_constraint",), "fall": ("fall_constraint",)}
STATE = "IQ"


# LEVELS
def levels(spec, case):
    """The pin's level before its edge, IQ before the edge, IQ captured at the judged CLK rise, and whether
    GCLK pulses in the high phase that follows. Setup captures the pin's new level, hold its old one."""
    constraint, state, timing_type, rising = case
    side = dict(state)
    before, after = (0, 1) if rising else (1, 0)
    stored = {level: int(evaluate(spec.next_state, {**side, constraint.pin: level})) for level in (0, 1)}
    if stored[0] == stored[1]:
        raise ValueError(f"{spec.name} {constraint.pin} in state {state_label(state)} does not change {STATE}")
    captured = stored[after] if timing_type.startswith("setup") else stored[before]
    if evaluate(spec.function, {spec.clock: 0, STATE: stored[before]}):
        raise ValueError(f"{spec.name}: {spec.output} is not low while {spec.clock} is low")
    pulse = int(evaluate(spec.function, {spec.clock: 1, STATE: captured}))
    return before, stored[before], captured, pulse


def needs_reference(spec, case):
    """Whether the case's criterion compares with a settled delay: every case in which GCLK pulses."""
    return bool(levels(spec, case)[3])


def state_vector(spec):
    """IQ's node inside the bench's instance Xdut, as ngspice names it."""
    if not spec.state_node:
        raise ValueError(f"{spec.name} names no node for {STATE}")
    return f"v(xdut.{spec.state_node.lower()})"


# TESTBENCH
def schedule(cm, case, offset, data_slew, clock_slew, load):
    """CLK's edges and the pin's edge as (start, slew), the judged CLK rise's start, the start of the CLK
    fall that ends the high phase, and the stop time.

    CLK starts low, so that the latch is transparent at the operating point and IQ holds the pin's starting
    level. The judged rise comes at least 2 PREP_PHASE after the start, and the pin moves at least
    PREP_PHASE after the start, `offset` before the judged rise (setup) or after it (hold), between input
    thresholds. The high phase lasts the CLK ramp, the time by which the pin moves after the CLK threshold,
    the pin's ramp, SETTLE and SETTLE_PER_LOAD x load (221 ps at 5 ps slews and 0.72 fF, 1009 ps at 320 ps
    slews), so that a slow partial edge of GCLK or IQ is seen. CLK then falls sharply, and the bench stops
    SETTLE and SETTLE_PER_LOAD x load after that ramp."""
    _, _, timing_type, rising = case
    first = bench.START
    data_threshold = threshold_time(cm, data_slew, rising)
    clock_threshold = threshold_time(cm, clock_slew, True)
    sign = 1 if timing_type.startswith("setup") else -1
    judged = max(first + 2 * PREP_PHASE, first + PREP_PHASE + sign * offset + data_threshold - clock_threshold)
    data = [(judged + clock_threshold - sign * offset - data_threshold, data_slew)]
    late = max(0.0, -sign * offset)
    fall = (judged + bench.ramp_time(cm, clock_slew, True) + late + bench.ramp_time(cm, data_slew, rising)
            + SETTLE + SETTLE_PER_LOAD * load)
    clock = [(judged, clock_slew), (fall, PREP_SLEW)]
    stop = fall + bench.ramp_time(cm, PREP_SLEW, False) + SETTLE + SETTLE_PER_LOAD * load
    return clock, data, judged, fall, stop


def job(cm, spec, case, offset, data_slew, clock_slew, load):
    constraint, state, timing_type, rising = case
    before = levels(spec, case)[0]
    clock, data, _, _, stop = schedule(cm, case, offset, data_slew, clock_slew, load)
    sources = {pin: level * cm.vdd for pin, level in state}
    sources[spec.clock] = ramps(cm, clock, 0)
    sources[constraint.pin] = ramps(cm, data, before)
    missing = set(spec.inputs) - set(sources)
    if missing:
        raise ValueError(f"{spec.name}: the state {state_label(state)} leaves {', '.join(sorted(missing))} undriven")
    keep = ("time", f"v({spec.clock})", f"v({constraint.pin})", f"v({spec.output})", state_vector(spec))
    title = (f"{constraint.pin} {timing_type} {'rise' if rising else 'fall'} {state_label(state)} offset "
             f"{offset / PS:+.4f} ps slews {data_slew / PS:g} {clock_slew / PS:g} ps")
    return bench.transient_job(cm, title, sources, {spec.output: load}, stop, keep=keep,
                               retry_shunt=spec.constraint_retry_shunt)


# MEASUREMENT
def waveforms(result, names):
    """The named vectors of the bench's plot, time first; a missing, short, non-finite or unordered one
    raises MeasureError."""
    try:
        plot = result["tran.raw"]
        vectors = [np.asarray(plot[name], float) for name in names]
    except (KeyError, TypeError, pool.SimulationError) as error:
        raise measure.MeasureError(f"missing waveform: {error}") from None
    time = vectors[0]
    if time.ndim != 1 or time.size < 2 or any(vector.shape != time.shape for vector in vectors):
        raise measure.MeasureError("the waveforms are too short or differ in length")
    if not all(np.all(np.isfinite(vector)) for vector in vectors):
        raise measure.MeasureError("a waveform holds non-finite values")
    if np.any(np.diff(time) < 0):
        raise measure.MeasureError("the time vector runs backwards")
    return vectors


def excursion(time, voltage, rail, start, stop):
    """Largest |voltage - rail| from `start` to `stop`, with the waveform's values at both ends."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise measure.MeasureError("the waveform does not cover the window to judge")
    inside = voltage[(time > start) & (time < stop)]
    window = np.concatenate([np.interp([start, stop], time, voltage), inside])
    return float(np.max(np.abs(window - rail)))


def pulse_delay(cm, time, clock, out, judged, fall):
    """Delay from the judged CLK rise to GCLK's rise, or None when GCLK does not rise, or does not reach
    its high rail (within DISTURBANCE x VDD) and stay there until CLK starts to fall."""
    th = cm.thresholds
    try:
        delay, edge = measure.delay(time, clock, out, cm.vdd, True, True, judged,
                                    th["input_threshold_pct_rise"] / 100, th["output_threshold_pct_rise"] / 100)
        top = (1 - DISTURBANCE) * cm.vdd
        reached = measure.crossing(time, out, top, True, edge + delay)
    except measure.MeasureError:
        return None
    if reached >= fall:
        return None
    # Samples after the crossing itself, so that the crossing's own level does not judge the pulse.
    after = out[(time > reached) & (time < fall)]
    lowest = min(float(np.min(after)) if after.size else np.inf, float(np.interp(fall, time, out)))
    return delay if lowest >= top else None


def figures(cm, spec, case, result, offset, data_slew, clock_slew, load):
    """What the criterion of one bench judges: the CLK to GCLK delay of a pulse (None where there is no
    whole pulse), how far GCLK moves from its low rail between the start of the judged CLK rise and the
    start of the CLK fall, and how far IQ is from the captured rail at the start of the fall. A bench whose
    GCLK or IQ is not at its starting rail before the judged edge, or whose waveforms are missing or
    garbled, raises MeasureError."""
    constraint = case[0]
    names = ("time", f"v({spec.clock})", f"v({spec.output})", state_vector(spec))
    time, clock, out, state = waveforms(result, names)
    _, initial, captured, pulse = levels(spec, case)
    _, data, judged, fall, _ = schedule(cm, case, offset, data_slew, clock_slew, load)
    vdd = cm.vdd
    if time[-1] < fall:
        raise measure.MeasureError("the waveforms end before the high phase does")
    if not measure.settled(time, out, vdd, False, judged):
        raise measure.MeasureError(f"{spec.output} is not at its low rail before the judged {spec.clock} rise")
    if not measure.settled(time, state, vdd, bool(initial), min(judged, data[0][0])):
        raise measure.MeasureError(f"{STATE} is not at its starting rail before {constraint.pin} or "
                                   f"{spec.clock} moves")
    edge = measure.crossing(time, clock, cm.thresholds["input_threshold_pct_rise"] / 100 * vdd, True, judged)
    if edge >= fall:
        raise measure.MeasureError(f"{spec.clock} does not rise before its fall")

    # IQ is judged where CLK starts to fall, not over the whole phase: a 5 ps CLK rise couples about 80 mV
    # into the storage node while the state is kept, more than 10% of VDD.
    return {"delay": pulse_delay(cm, time, clock, out, judged, fall) if pulse else None,
            "output_moved": excursion(time, out, 0.0, judged, fall),
            "state_error": abs(float(np.interp(fall, time, state)) - captured * vdd)}


def verdict(spec, case, measured, reference, vdd):
    """The case's criterion on its figures. With a GCLK pulse: the delay no more than PUSHOUT above the
    settled one and the whole pulse, and for hold IQ within DISTURBANCE x VDD of the captured rail. With no
    pulse: GCLK moves by less than DISTURBANCE x VDD and IQ is within it of the captured rail."""
    _, _, _, pulse = levels(spec, case)
    limit = DISTURBANCE * vdd
    if pulse:
        kept = case[2].startswith("setup") or measured["state_error"] < limit
        return passes(measured["delay"], reference) and kept
    return measured["output_moved"] < limit and measured["state_error"] < limit


def judge(cm, spec, case, result, offset, data_slew, clock_slew, load, reference):
    """Whether one bench passes its case's criterion; a bench that can't be judged raises MeasureError."""
    measured = figures(cm, spec, case, result, offset, data_slew, clock_slew, load)
    return verdict(spec, case, measured, reference, cm.vdd)


# SEARCH
def references(cm, spec, case_list, rows, columns, points, load, label, second):
    """The settled CLK to GCLK delay of every case with a GCLK pulse, by (case, point): its own bench with
    the pin moved long before (setup) or long after (hold) the judged CLK rise. Returns (references,
    failures); a case without a pulse has None, and a failed point has no entry."""
    reference, failures, keyed = {}, [], {}
    for case in case_list:
        for point in points:
            if not needs_reference(spec, case):
                reference[case, point] = None
                continue
            data_slew, clock_slew = rows[point[0]] * PS, columns[point[1]] * PS
            keyed[case, point] = settled_offset(cm, data_slew, clock_slew, load)
    jobs = [job(cm, spec, case, offset, rows[point[0]] * PS, columns[point[1]] * PS, load)
            for (case, point), offset in keyed.items()]
    results = pool.run_all(jobs, progress=f"{label} settled delays", group=max(1, len(jobs) // 4),
                           keep_failures=True)
    print(f"{label} settled delays: {pool.describe(results)}", flush=True)
    for ((case, point), offset), result in zip(keyed.items(), results):
        data_slew, clock_slew = rows[point[0]] * PS, columns[point[1]] * PS
        try:
            if isinstance(result, Exception):
                raise result
            if result.retried:
                second.setdefault(case, {})[point] = second[case].get(point, 0) + 1
            delay = figures(cm, spec, case, result, offset, data_slew, clock_slew, load)["delay"]
            if delay is None:
                raise measure.MeasureError(f"{spec.output} does not pulse with the pin settled")
            reference[case, point] = delay
        except (pool.SimulationError, measure.MeasureError) as error:
            failures.append({"case": case, "point": point, "reason": f"settled delay: {error}"})
    return reference, failures


def search_cases(cm, spec, case_list, slews, load, phases, start=None, label="", second=None):
    """Every case at every grid point of `phases` (lists of (i, j): constrained slew slews[0][i] or
    slews[i], CLK slew slews[1][j] or slews[j], in ps), phase by phase and wave by wave, each point
    warm-started from a neighbour of its own phase or an earlier one, or from `start[case][i, j]` when
    given. Returns per case {(i, j): seconds}, runs and failures; with `second` a dict, it also counts
    there, per case and point, the runs that took the job's second deck."""
    rows, columns = (slews, slews) if not isinstance(slews[0], (list, tuple)) else slews
    values = {case: {} for case in case_list}
    runs = {case: {} for case in case_list}
    points = [point for phase in phases for point in phase]
    if second is None:
        second = {}
    for case in case_list:
        second.setdefault(case, {})

    reference, failures = references(cm, spec, case_list, rows, columns, points, load, label, second)

    def evaluate_batch(batch):
        batch_jobs = [job(cm, spec, case, offset, rows[point[0]] * PS, columns[point[1]] * PS, load)
                      for (case, point), offset in batch]
        outcomes = []
        for ((case, point), offset), result in zip(batch, pool.run_all(batch_jobs, keep_failures=True)):
            try:
                if isinstance(result, Exception):
                    raise result
                if result.retried:
                    second[case][point] = second[case].get(point, 0) + 1
                outcomes.append(judge(cm, spec, case, result, offset, rows[point[0]] * PS,
                                      columns[point[1]] * PS, load, reference[case, point]))
            except (pool.SimulationError, measure.MeasureError) as error:
                outcomes.append(error)
        return outcomes

    done = 0
    for phase in phases:
        # Searches with their own estimates need no neighbour, so a phase is then one wave.
        for wave in (waves(phase) if start is None else [phase]):
            searches = {}
            for case in case_list:
                for i, j in wave:
                    if (case, (i, j)) not in reference:
                        continue
                    if start is not None:
                        estimate = start[case][i, j]
                    else:
                        estimate = neighbour_estimate(values[case], i, j, rows, columns)
                        if estimate is None:
                            estimate = first_estimate(rows[i] * PS, columns[j] * PS)
                    if not np.isfinite(estimate):
                        failures.append({"case": case, "point": (i, j), "reason": "no estimate to start from"})
                        continue
                    searches[case, (i, j)] = bracket_search(estimate)
            found, failed = run_searches(searches, evaluate_batch)
            for (case, point), (offset, count) in found.items():
                values[case][point] = offset
                runs[case][point] = count + int(needs_reference(spec, case))
            for (case, point), reason in failed.items():
                failures.append({"case": case, "point": point, "reason": reason})
            done += len(wave)
            print(f"{label} {done}/{len(points)} points", flush=True)
    return values, runs, failures


# ARCS
def arcs_of(spec, case_list, slews, positions, values, runs, failures, keep_failures, second=None):
    """The constraint arcs in the layout of the setup and hold procedure, marked as this procedure's."""
    arcs = arcs_from(spec, case_list, slews, positions, values, runs, failures, keep_failures, second)
    for arc in arcs.values():
        arc["procedure"] = KIND
    return arcs


def worst(tables):
    """The entrywise largest of equal-length lists; NaN where any of them is NaN."""
    out = None
    for entries in tables:
        out = list(entries) if out is None else [float(x) for x in np.maximum(out, entries)]
    return out


def characterise(cm, spec, header, scope="full", reference=None):
    """The setup and hold arcs of ENA and SE to the CLK rise. On BSIM-CMG each point is warm-started from a
    neighbour and a failed point stops the run; with the BSIM-CMG arcs as `reference` (the ANN run) each
    point starts from the BSIM-CMG entry on the same index and a failed point is kept as NaN."""
    case_list = cases(spec)
    label = f"characterise {cm.model} {cm.corner} {cm.cell.split('_')[0]} clock gate enable"
    if reference is None:
        slews = tuple(header.constraint_index[0])
        if tuple(header.constraint_index[1]) != slews:
            raise ValueError("the constraint index has different constrained and related slews")
        positions, phases = scoped_phases(len(slews), scope, CI_CONSTRAINT_POSITIONS)
        second = {}
        values, runs, failures = search_cases(cm, spec, case_list, slews, load_of(header), phases, label=label,
                                              second=second)
        return {"arcs": arcs_of(spec, case_list, slews, positions, values, runs, failures, False, second)}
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
    second = {}
    values, runs, failures = search_cases(cm, spec, case_list, slews, load_of(header),
                                          [[(i, j) for i in positions for j in positions]], start, label=label,
                                          second=second)
    return arcs_of(spec, case_list, slews, positions, values, runs, failures, True, second)


def remeasure(cm, spec, arc):
    """One characterised arc searched afresh on `cm` from its own entries on its own index. Returns
    (tables, failures); failed points are NaN."""
    from ..kit import Kit

    name = arc_name(arc["related_pin"], arc["pin"], arc["timing_type"], arc.get("when"))
    case_list = [case for case in cases(spec) if case_arc(spec, case) == name]
    fresh = fresh_arcs(cm, spec, case_list, {name: arc}, Kit().header(cm.corner),
                       f"{cm.model} {cm.corner} {cm.cell.split('_')[0]} {name}")[name]
    return fresh["tables"], fresh.get("failures", [])


def direct(cm, spec, arc, points):
    """The arc's tables at off-grid (constrained slew, CLK slew) points in ps, each point searched from the
    arc's own tables interpolated there; a failed point is NaN. Returns (tables, failures)."""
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
    by_table = {}
    for case in case_list:
        entries = [values[case].get((k, k), np.nan) / PS for k in range(len(points))]
        by_table.setdefault(case_table(case), []).append(entries)
    out = {table: worst(lists) for table, lists in by_table.items()}
    reasons = [{"table": case_table(f["case"]), "point": list(points[f["point"][0]]), "reason": f["reason"]}
               for f in failures]
    return out, reasons
