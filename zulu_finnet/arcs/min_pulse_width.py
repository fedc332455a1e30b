from dataclasses import dataclass

import numpy as np

from .. import bench, measure, pool
from ..bench import FF, PS
from ..liberty.interpolation import interpolate
from ..liberty.model import CONSTRAINT_TABLES, Table
from ..plan import CI_CONSTRAINT_POSITIONS
from .naming import arc_name
from .grid import search_phases, slew_key
from .search import FS, SearchError
from .setup_hold import PREP_PHASE, PREP_SLEW, SETTLE, SETTLE_PER_LOAD, evaluate, first_estimate, passes

KIND = "min_pulse_width"
# The ANN run starts from the BSIM-CMG entries of this procedure.
SEARCH = True
TABLES = CONSTRAINT_TABLES
EDGES = {"rise": ("rise_constraint",), "fall": ("fall_constraint",)}
RAIL = 0.10  # share of VDD
# The reference pulse is both full ramps of its slew and this margin wide between its threshold crossings,
# so that its flat top lasts at least the margin at every slew.
WIDE_MARGIN = 200 * PS
# Largest difference between the width driven and the width found on the simulated clock.
WIDTH_TOLERANCE = 0.05 * PS


# CASES
@dataclass(frozen=True)
class Case:
    """One pulse of a pin, with the data pin's level before and after the state-loading edges."""
    pin: str
    high: bool
    state: str
    data_from: int
    data_to: int

    @property
    def table(self):
        return "rise_constraint" if self.high else "fall_constraint"

    @property
    def arc(self):
        return arc_name(self.pin, self.pin, KIND)


def cases(spec):
    """A flop's or latch's pulse with the data pin moving 0 to 1 and 1 to 0 before it; a clock gate's high
    pulse with the gate enabled, and its low pulse with ENA rising while the clock is high."""
    out = []
    for pulse in spec.pulses:
        if pulse.pin != spec.clock:
            raise ValueError(f"{spec.name}: no pulse bench for {pulse.pin}, which is not the clock")
        if spec.group == "clock_gate":
            if pulse.high:
                level = spec.fixed[spec.data]
                out.append(Case(pulse.pin, True, f"{spec.data}={level}", level, level))
            else:
                out.append(Case(pulse.pin, False, f"{spec.data} 0 to 1", 0, 1))
            continue
        if spec.group == "latch" and pulse.high != spec.opening_rising:
            raise ValueError(f"{spec.name}: a {'high' if pulse.high else 'low'} pulse does not open the latch")
        for old, new in ((0, 1), (1, 0)):
            out.append(Case(pulse.pin, pulse.high, f"{spec.data} {old} to {new}", old, new))
    return out


def levels(spec, case):
    """The output's level before the pulse, the level it takes in answer to the judged edge, and its level
    at the end of the bench."""
    side = {pin: level for pin, level in spec.fixed.items()}
    if spec.group == "clock_gate":
        stored_old = int(evaluate(spec.next_state, {**side, spec.data: case.data_from}))
        stored_new = int(evaluate(spec.next_state, {**side, spec.data: case.data_to}))
        base = 0 if case.high else 1

        def gated(clock, stored):
            return int(evaluate(spec.function, {spec.clock: clock, "IQ": stored}))

        old, new, end = gated(base, stored_old), gated(1, stored_new), gated(base, stored_new)
    else:
        def output(level):
            return int(evaluate(spec.next_state, {**side, spec.data: level}) != spec.inverting)

        old, new = output(case.data_from), output(case.data_to)
        end = new
    if old == new:
        raise ValueError(f"{spec.name} {case.table} {case.state}: the pulse does not move {spec.output}")
    return old, new, end


def judged_first(spec, case):
    """Whether the judged edge is the pulse's first: the edge that moves the output (a flop's active edge,
    a latch's opening, the clock gate's rise)."""
    return case.high == spec.opening_rising


def loading_edges(spec, case):
    """How many sharp clock edges come before the judged pulse: a flop loads the old state on a rise (and
    falls again before a high pulse), a latch closes from its transparent level, and a clock gate rises
    to hold IQ low before a low pulse."""
    if spec.group == "ff":
        return 2 if case.high else 1
    if spec.group == "latch":
        return 1
    return 0 if case.high else 1


# STIMULUS
@dataclass(frozen=True)
class Shape:
    points: list
    start: float
    crossings: tuple
    second_start: float
    end: float


def threshold_shares(cm, high):
    """The input thresholds of a pulse's first and second edge, as shares of its swing from the base level."""
    th = cm.thresholds
    rise, fall = th["input_threshold_pct_rise"] / 100, th["input_threshold_pct_fall"] / 100
    return (rise, fall) if high else (1 - fall, 1 - rise)


def pulse_shape(cm, start, width, slew, high):
    """PWL corners of one pulse whose first ramp starts at `start` and whose threshold crossings lie `width`
    apart. Where the two ramps overlap, their lines meet below the far rail and the pulse is that
    triangle. A pulse too narrow to cross both thresholds raises ValueError."""
    first = bench.ramp_time(cm, slew, high)
    second = bench.ramp_time(cm, slew, not high)
    share_first, share_second = threshold_shares(cm, high)
    first_crossing = start + share_first * first
    second_start = first_crossing + width - (1 - share_second) * second
    if second_start >= start + first:
        corners = [(start, 0.0), (start + first, 1.0), (second_start, 1.0), (second_start + second, 0.0)]
        apex_time = second_start
    else:
        apex_time = (1 + start / first + second_start / second) / (1 / first + 1 / second)
        apex = (apex_time - start) / first
        if apex <= max(share_first, share_second):
            raise ValueError(f"a {width / PS:.4g} ps pulse of {slew / PS:g} ps slew does not cross its thresholds")
        corners = [(start, 0.0), (apex_time, apex), (second_start + second, 0.0)]
    points = [(t, cm.vdd * (share if high else 1 - share)) for t, share in corners]
    return Shape(points, start, (first_crossing, first_crossing + width), apex_time, second_start + second)


def crosses(cm, width, slew, high):
    """Whether a pulse of this width can be driven: it is positive and crosses both thresholds."""
    if not width > 0:
        return False
    try:
        pulse_shape(cm, 0.0, width, slew, high)
    except ValueError:
        return False
    return True


def wide_width(cm, slew):
    return bench.ramp_time(cm, slew, True) + bench.ramp_time(cm, slew, False) + WIDE_MARGIN


# TESTBENCH
@dataclass(frozen=True)
class Schedule:
    clock: list
    data: list
    shape: Shape
    judged: float
    judged_rising: bool
    stop: float


def schedule(cm, spec, case, width, slew, load):
    """The clock's and data pin's PWL corners, the judged pulse, the start of its judged edge and the stop
    time. The loading edges come PREP_PHASE apart from bench.START with PREP_SLEW ramps, the data pin
    moves sharply PREP_PHASE after the last of them, and the judged pulse starts PREP_PHASE later."""
    count = loading_edges(spec, case)
    base = 0 if case.high else 1
    level = base if count % 2 == 0 else 1 - base
    clock = [(0.0, level * cm.vdd)]
    for k in range(count):
        at = bench.START + k * PREP_PHASE
        clock += [(at, level * cm.vdd), (at + bench.ramp_time(cm, PREP_SLEW, level == 0), (1 - level) * cm.vdd)]
        level = 1 - level
    moves = bench.START + count * PREP_PHASE
    data = [(0.0, case.data_from * cm.vdd)]
    if case.data_to != case.data_from:
        ramp = bench.ramp_time(cm, PREP_SLEW, case.data_to == 1)
        data += [(moves, case.data_from * cm.vdd), (moves + ramp, case.data_to * cm.vdd)]
    shape = pulse_shape(cm, moves + PREP_PHASE, width, slew, case.high)
    clock += shape.points
    judged = shape.start if judged_first(spec, case) else shape.second_start
    stop = shape.end + SETTLE + SETTLE_PER_LOAD * load
    return Schedule(clock, data, shape, judged, spec.opening_rising, stop)


def job(cm, spec, case, width, slew, load):
    plan = schedule(cm, spec, case, width, slew, load)
    sources = {pin: level * cm.vdd for pin, level in spec.fixed.items()}
    sources[spec.clock] = plan.clock
    sources[spec.data] = plan.data if case.data_to != case.data_from else case.data_from * cm.vdd
    missing = [pin for pin in spec.inputs if pin not in sources]
    if missing:
        raise ValueError(f"{spec.name}: no level for {', '.join(missing)} in the pulse bench")
    keep = ("time", f"v({spec.clock})", f"v({spec.output})")
    title = (f"{case.pin} {'high' if case.high else 'low'} pulse {case.state} width {width / PS:+.4f} ps "
             f"slew {slew / PS:g} ps")
    return bench.transient_job(cm, title, sources, {spec.output: load}, plan.stop, keep=keep,
                               retry_shunt=spec.constraint_retry_shunt, save_kept=True)


# MEASUREMENT
def waveforms(result, spec, stop):
    """Time, clock and output of a bench, checked to be whole: one length, finite, time rising, to the end."""
    plots = getattr(result, "plots", None) or {}
    if "tran.raw" not in plots:
        raise measure.MeasureError("the bench has no transient waveform")
    plot = plots["tran.raw"]
    vectors = []
    for name in ("time", f"v({spec.clock})".lower(), f"v({spec.output})".lower()):
        try:
            vectors.append(np.real(np.asarray(plot[name])).astype(float))
        except KeyError:
            raise measure.MeasureError(f"no vector {name} in the waveform") from None
    time, clock, out = vectors
    if time.ndim != 1 or time.size < 2 or clock.shape != time.shape or out.shape != time.shape:
        raise measure.MeasureError("the waveform is too short or its vectors differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(clock)) and np.all(np.isfinite(out))):
        raise measure.MeasureError("the waveform holds non-finite values")
    if np.any(np.diff(time) < 0):
        raise measure.MeasureError("the waveform's time goes backwards")
    if time[-1] < stop - PS:
        raise measure.MeasureError(f"the waveform ends at {time[-1] / PS:.1f} ps, before the bench's "
                                   f"{stop / PS:.1f} ps")
    return time, clock, out


def response(cm, spec, case, result, width, slew, load):
    """Delay from the judged clock edge to the output, or None when the output does not take its new
    state or does not end at its final rail. A bench whose clock is not the pulse driven, or whose output
    is not at its old rail before the judged edge, raises MeasureError."""
    plan = schedule(cm, spec, case, width, slew, load)
    time, clock, out = waveforms(result, spec, plan.stop)
    old, new, end = levels(spec, case)
    th = cm.thresholds
    vdd = cm.vdd

    # The clock pulse as driven
    sense_first, sense_second = ("rise", "fall") if case.high else ("fall", "rise")
    first = measure.crossing(time, clock, th[f"input_threshold_pct_{sense_first}"] / 100 * vdd, case.high,
                             plan.shape.start)
    second = measure.crossing(time, clock, th[f"input_threshold_pct_{sense_second}"] / 100 * vdd, not case.high,
                              first)
    if abs((second - first) - width) > WIDTH_TOLERANCE:
        raise measure.MeasureError(f"the clock pulse is {(second - first) / PS:.3f} ps wide where "
                                   f"{width / PS:.3f} ps was driven")

    # Old rail before the judged edge
    for at in (plan.shape.start, plan.judged):
        if not measure.settled(time, out, vdd, bool(old), at, RAIL):
            raise measure.MeasureError(f"{spec.output} is not at its old rail before the judged clock edge")

    # Delay and new rail
    sense = "rise" if plan.judged_rising else "fall"
    out_sense = "rise" if new else "fall"
    try:
        delay, _ = measure.delay(time, clock, out, vdd, plan.judged_rising, bool(new), plan.judged,
                                 th[f"input_threshold_pct_{sense}"] / 100,
                                 th[f"output_threshold_pct_{out_sense}"] / 100)
    except measure.MeasureError:
        return None
    after = out[time >= plan.judged]
    reached = after.max() >= (1 - RAIL) * vdd if new else after.min() <= RAIL * vdd
    if not reached or not measure.settled(time, out, vdd, bool(end), plan.stop - PS, RAIL):
        return None
    return delay


def judge(cm, spec, case, result, width, slew, load, reference):
    """Whether one bench passes: the output takes its new state and ends at its final rail, no more than
    10% later than with a wide pulse. A bench that can't be judged raises MeasureError."""
    return passes(response(cm, spec, case, result, width, slew, load), reference)


# SEARCH
def references(cm, spec, case_list, slews, positions, load):
    """A task: the delay of each (case, position) with a wide pulse, in one batch; returns (delays,
    failures)."""
    keys = [(case, position) for case in case_list for position in positions]
    jobs = [job(cm, spec, case, wide_width(cm, slews[position] * PS), slews[position] * PS, load)
            for case, position in keys]
    results = yield from pool.runs(jobs, keep_failures=True)
    delays, failures = {}, []
    for (case, position), result in zip(keys, results):
        slew = slews[position] * PS
        try:
            if isinstance(result, Exception):
                raise result
            delay = response(cm, spec, case, result, wide_width(cm, slew), slew, load)
            if delay is None:
                raise measure.MeasureError(f"{spec.output} does not take its new state")
            delays[case, position] = delay
        except (pool.SimulationError, measure.MeasureError) as error:
            failures.append({"case": case, "position": position, "reason": f"wide pulse: {error}"})
    return delays, failures


def neighbour_estimate(known, position):
    """The result at the nearest position already found, the lower one on a tie; None when there is none."""
    if not known:
        return None
    return known[min(known, key=lambda other: (abs(other - position), other))]


def failure_text(spec, failure, slews):
    case = failure["case"]
    return (f"{spec.name} {case.arc} {case.table} {case.state} at {slews[failure['position']]:g} ps: "
            f"{failure['reason']}")


def search_task(cm, spec, case_list, slews, phases, load, start=None, label="", keep_failures=False, sources=None):
    """A task: every case at the positions of `slews` (ps) in `phases`, phase by phase as
    grid.search_phases runs them (a first phase without given starts goes one slew at a time, each from the
    nearest slew already found, the first from first_estimate of its slew). `start[case][position]` is
    (seconds, source) where given. Returns per case {position: seconds}, per case {position: runs, the
    wide-pulse run included} and the failures; without keep_failures a failure raises SearchError naming
    its cell, table, state and slew, and no later phase starts."""
    positions = [position for phase in phases for position in phase]
    reference, failures = yield from references(cm, spec, case_list, slews, positions, load)
    if failures and not keep_failures:
        raise SearchError(failure_text(spec, failures[0], slews))

    def evaluate(batch):
        outcomes = [False] * len(batch)
        slots, jobs = [], []
        for n, ((case, position), width) in enumerate(batch):
            slew = slews[position] * PS
            if crosses(cm, width * FS, slew, case.high):
                slots.append(n)
                jobs.append(job(cm, spec, case, width * FS, slew, load))
        results = yield from pool.runs(jobs, keep_failures=True)
        for n, result in zip(slots, results):
            (case, position), width = batch[n]
            try:
                if isinstance(result, Exception):
                    raise result
                outcomes[n] = judge(cm, spec, case, result, width * FS, slews[position] * PS, load,
                                    reference[case, position])
            except (pool.SimulationError, measure.MeasureError) as error:
                outcomes[n] = error
        return outcomes

    # The first slew starts from 3 x the slew plus 20 ps, as a first setup entry does.
    values, runs, failed = yield from search_phases(
        case_list, phases, evaluate, lambda case, position: (case, position) in reference,
        (lambda position: slews[position],), neighbour_estimate,
        lambda position: first_estimate(slews[position] * PS, slews[position] * PS),
        lambda phase: [[position] for position in phase], start, label, sources, not keep_failures,
        lambda case: 1)
    failures += [{"case": f["case"], "position": f["point"], "reason": f["reason"]} for f in failed]
    if failures and not keep_failures:
        raise SearchError(failure_text(spec, failures[0], slews))
    return values, runs, failures


def search_cases(*args, **kwargs):
    """search_task run alone."""
    return pool.drive(search_task(*args, **kwargs))


# ARCS
def scoped_phases(size, scope, ci_positions=CI_CONSTRAINT_POSITIONS):
    """The index positions written, and the phases: the CI positions first, so that they come from the
    same runs in both scopes, then the rest."""
    if scope == "ci":
        return tuple(ci_positions), [list(ci_positions)]
    if scope != "full":
        raise ValueError(f"unknown index scope {scope}")
    rest = [position for position in range(size) if position not in ci_positions]
    return tuple(range(size)), [list(ci_positions), rest]


def failure_rows(failures, slews):
    return [{"table": f["case"].table, "state": f["case"].state, "slew": slews[f["position"]], "reason": f["reason"]}
            for f in failures]


def arcs_from(case_list, slews, positions, values, runs, failures, load_ff, sources=None):
    """One arc per pulsed pin on the index `positions` of `slews`, in ps as columns: each table the worst
    (largest) width over its states, NaN where a state's point failed, with the per-state tables, the runs
    per point, the start source of each point and the failed points."""
    index = [slews[position] for position in positions]
    arcs = {}
    for case in case_list:
        arc = arcs.setdefault(case.arc, {
            "related_pin": case.pin, "pin": case.pin, "timing_type": KIND, "index_1": index, "index_2": [],
            "load": load_ff, "tables": {}, "states": {}, "runs": {}, "sources": {}, "procedure": KIND})
        arc["states"].setdefault(case.table, {})[case.state] = [
            [values[case].get(position, np.nan) / PS] for position in positions]
        arc["runs"].setdefault(case.table, {})[case.state] = [[runs[case].get(position, 0)] for position in positions]
        started = (sources or {}).get(case, {})
        arc["sources"].setdefault(case.table, {})[case.state] = [[started.get(position)] for position in positions]
    for arc in arcs.values():
        for table, states in arc["states"].items():
            arc["tables"][table] = worst(states.values())
    for failure, row in zip(failures, failure_rows(failures, slews)):
        arcs[failure["case"].arc].setdefault("failures", []).append(row)
    return arcs


def worst(grids):
    """Entry by entry, the largest of several column tables; NaN where any of them is NaN."""
    return np.max(np.array(list(grids), float), axis=0).tolist()


def starts(case_list, arcs, slews, positions):
    """Search estimates of every case at `positions` of `slews`, from its own state's entries in
    characterised arcs, each as (seconds, "bsimcmg"); a slew the arc does not hold fails."""
    out = {}
    for case in case_list:
        arc = arcs[case.arc]
        column = [row[0] for row in arc["states"][case.table][case.state]]
        by_slew = dict(zip(arc["index_1"], column))
        missing = [slews[position] for position in positions if slews[position] not in by_slew]
        if missing:
            raise ValueError(f"{case.arc} holds no {case.table} entry at {missing} ps")
        out[case] = {position: (by_slew[slews[position]] * PS, "bsimcmg") for position in positions}
    return out


def committed_starts(committed, corner, spec, case_list, slews, positions):
    """Estimates of the positions that the committed sample holds a width for, looked up by slew value, each
    as (seconds, "committed"): a state's own committed entry where the sample keeps the states of its table
    apart, else the written table, the worst of its states."""
    out = {}
    for case in case_list:
        entries = (committed.state_entries(corner, spec.name, case.arc, case.table, case.state)
                   or committed.entries(corner, spec.name, case.pin, case.pin, KIND, None, case.table))
        out[case] = {position: (entries[slew_key(slews[position])], "committed") for position in positions
                     if slew_key(slews[position]) in entries}
    return out


def worst_starts(start, committed, corner, spec, case_list, slews, positions, arcs):
    """Puts the committed entries into `start` where the case's state is the worst of its table in `arcs`.
    The committed sample holds each table's worst state, so another state keeps its own start."""
    for case, found in committed_starts(committed, corner, spec, case_list, slews, positions).items():
        arc = arcs[case.arc]
        own = dict(zip(arc["index_1"], (row[0] for row in arc["states"][case.table][case.state])))
        worst = dict(zip(arc["index_1"], (row[0] for row in arc["tables"][case.table])))
        start[case].update({position: value for position, value in found.items()
                            if own[slews[position]] == worst[slews[position]]})


def label_of(cm, text):
    return f"{text} {cm.model} {cm.corner} {cm.cell.split('_')[0]} min pulse width"


def characterise_task(cm, spec, header, scope="full", reference=None, committed=None):
    """The pulse width arcs of the cell's pulsed pins. On BSIM-CMG the CI slews start from the committed
    sample, or where it holds none run in order, each from the result at its nearest slew already found;
    the other slews start from the CI entries interpolated, and a failed point stops the run. With the
    BSIM-CMG arcs as `reference` (the ANN run) every point starts from the ANN's committed sample where it
    holds the width and from its own BSIM-CMG entry where it does not, all in one wave, and a failed point is
    kept as NaN."""
    slews = tuple(header.constraint_index[0])
    positions, phases = scoped_phases(len(slews), scope)
    case_list = cases(spec)
    load_ff = header.delay_index[1][0]
    label = label_of(cm, "characterise")
    sources = {}
    if reference is None:
        start = committed_starts(committed, cm.corner, spec, case_list, slews, phases[0]) if committed else None
        values, runs, failures = yield from search_task(cm, spec, case_list, slews, phases, load_ff * FF, start,
                                                        label, False, sources)
        return {"arcs": arcs_from(case_list, slews, positions, values, runs, failures, load_ff, sources)}
    start = starts(case_list, reference["arcs"], slews, positions)
    if committed:
        worst_starts(start, committed, cm.corner, spec, case_list, slews, positions, reference["arcs"])
    values, runs, failures = yield from search_task(cm, spec, case_list, slews, [list(positions)], load_ff * FF,
                                                    start, label, True, sources)
    return {"arcs": arcs_from(case_list, slews, positions, values, runs, failures, load_ff, sources)}


def characterise(cm, spec, header, scope="full", reference=None, committed=None):
    return pool.drive(characterise_task(cm, spec, header, scope, reference, committed))


def arc_cases(spec, arc):
    name = arc_name(arc["related_pin"], arc["pin"], arc["timing_type"])
    found = [case for case in cases(spec) if case.arc == name and case.table in arc["tables"]]
    if not found:
        raise ValueError(f"{spec.name} has no pulse for the arc {name}")
    return found


def remeasure(cm, spec, arc, committed=None):
    """One characterised arc searched afresh on `cm` from its own per-state entries on its own index, or
    from the entries of `committed` (grid.Committed of cm's model) where it holds them and the state is the
    arc's worst there, as the ANN's characterisation starts. Returns (tables, failures); failed points are
    NaN."""
    case_list = arc_cases(spec, arc)
    slews = tuple(arc["index_1"])
    positions = tuple(range(len(slews)))
    start = starts(case_list, {case_list[0].arc: arc}, slews, positions)
    if committed:
        worst_starts(start, committed, cm.corner, spec, case_list, slews, positions, {case_list[0].arc: arc})
    values, runs, failures = search_cases(cm, spec, case_list, slews, [list(positions)], arc["load"] * FF, start,
                                          label=label_of(cm, "remeasure"), keep_failures=True)
    fresh = arcs_from(case_list, slews, positions, values, runs, failures, arc["load"])[case_list[0].arc]
    return fresh["tables"], fresh.get("failures", [])


def direct_task(cm, spec, arc, points, committed=None):
    """A task: the arc's tables at off-grid slews, as (slew_ps, y) with y ignored, each point searched from
    the committed value of its table there where `committed` ({table: [ps per point]}) holds a finite one
    and the state is the table's worst by its own entries interpolated there, else from those entries,
    interpolated linearly in slew. Returns ({table: [ps per point]}, failures); a failed point is NaN."""
    case_list = arc_cases(spec, arc)
    slews = tuple(float(slew) for slew, _ in points)
    positions = list(range(len(slews)))
    start = {}
    for case in case_list:
        table = Table(arc["index_1"], (), arc["states"][case.table][case.state])
        start[case] = {position: (interpolate(table, slew) * PS, "interpolated") for position, slew in enumerate(slews)}
    # A committed value is its table's, the worst of its states: it starts the state whose own entries,
    # interpolated, are the largest there, and every other state keeps its interpolated start.
    for case in case_list:
        rivals = [other for other in case_list if other.table == case.table]
        for position, value in enumerate((committed or {}).get(case.table, [])):
            if np.isfinite(value) and start[case][position][0] >= max(start[other][position][0] for other in rivals):
                start[case][position] = (value * PS, "committed")
    values, _, failures = yield from search_task(cm, spec, case_list, slews, [positions], arc["load"] * FF, start,
                                                 label_of(cm, "off-grid"), True)
    out = {}
    for case in case_list:
        entries = [values[case].get(position, np.nan) / PS for position in positions]
        out[case.table] = entries if case.table not in out else worst([out[case.table], entries])
    return out, failure_rows(failures, slews)


def direct(cm, spec, arc, points, committed=None):
    return pool.drive(direct_task(cm, spec, arc, points, committed))
