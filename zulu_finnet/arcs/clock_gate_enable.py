import sys

import numpy as np

from .. import bench, measure, pool
from ..bench import PS
from ..liberty.model import CONSTRAINT_TABLES
from . import setup_hold
# The procedure's cases are setup_hold's, which its search reads from this module.
from .setup_hold import (DISTURBANCE, PREP_PHASE, PREP_SLEW, SETTLE, SETTLE_PER_LOAD, cases, evaluate, passes,  # noqa: F401
                         ramps, settled_offset, state_label, threshold_time)

KIND = "clock_gate_enable"
# The ANN run starts from the BSIM-CMG entries of this procedure.
SEARCH = True
LABEL = "clock gate enable"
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
                               retry_shunt=spec.constraint_retry_shunt, save_kept=True)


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
            "output_moved": measure.excursion(time, out, 0.0, judged, fall),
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
    """A task: the settled CLK to GCLK delay of every case with a GCLK pulse, by (case, point): its own bench with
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
    results = yield from pool.runs(jobs, progress=f"{label} settled delays", group=max(1, len(jobs) // 4),
                                   keep_failures=True)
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


def search_task(cm, spec, case_list, slews, load, phases, start=None, label="", second=None, sources=None,
                stop_on_failure=False):
    """A task: the setup and hold procedure's search (setup_hold.search_task) with this procedure's
    references, benches and criteria."""
    return (yield from setup_hold.search_task(cm, spec, case_list, slews, load, phases, start, label, second, sources,
                                              stop_on_failure, sys.modules[__name__]))


def search_cases(*args, **kwargs):
    """search_task run alone."""
    return pool.drive(search_task(*args, **kwargs))


# ARCS
def arcs_of(spec, case_list, slews, positions, values, runs, failures, keep_failures, second=None, sources=None):
    """The constraint arcs in the layout of the setup and hold procedure, marked as this procedure's."""
    return setup_hold.arcs_from(spec, case_list, slews, positions, values, runs, failures, keep_failures, second,
                                sources, KIND)


def characterise_task(cm, spec, header, scope="full", reference=None, committed=None):
    """The setup and hold arcs of ENA and SE to the CLK rise, started and searched as setup_hold's are."""
    return (yield from setup_hold.characterise_task(cm, spec, header, scope, reference, committed,
                                                    sys.modules[__name__]))


def characterise(cm, spec, header, scope="full", reference=None, committed=None):
    return pool.drive(characterise_task(cm, spec, header, scope, reference, committed))


def remeasure(cm, spec, arc, committed=None):
    """One characterised arc searched afresh on `cm` from its own entries on its own index, or from
    `committed` as setup_hold.remeasure takes it. Returns (tables, failures); failed points are NaN."""
    return setup_hold.remeasure(cm, spec, arc, sys.modules[__name__], committed)


def direct_task(cm, spec, arc, points, committed=None):
    """A task: the arc's tables at off-grid (constrained slew, CLK slew) points in ps, each point searched
    from its committed value or the arc's own tables interpolated there, as setup_hold.direct_task; a
    failed point is NaN. Returns (tables, failures)."""
    return (yield from setup_hold.direct_task(cm, spec, arc, points, sys.modules[__name__], committed))


def direct(cm, spec, arc, points, committed=None):
    return pool.drive(direct_task(cm, spec, arc, points, committed))
