import numpy as np


class MeasureError(Exception):
    pass


def crossing(time, voltage, level, rising, after=0.0):
    """First time after `after` at which the waveform crosses `level` in the given sense, interpolated linearly."""
    time = np.asarray(time, float)
    voltage = np.asarray(voltage, float)
    if time.size < 2 or time.size != voltage.size:
        raise MeasureError("waveform is too short or its vectors differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise MeasureError("waveform holds non-finite values")
    above = voltage >= level
    if rising:
        edges = np.flatnonzero(~above[:-1] & above[1:])
    else:
        edges = np.flatnonzero(above[:-1] & ~above[1:])
    edges = edges[time[edges + 1] > after]
    for k in edges:
        t0, t1 = time[k], time[k + 1]
        v0, v1 = voltage[k], voltage[k + 1]
        t = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if t >= after:
            return float(t)
    sense = "rising" if rising else "falling"
    raise MeasureError(f"no {sense} crossing of {level:.4g} V after {after:.4g} s")


def delay(time, input_voltage, output_voltage, vdd, input_rising, output_rising, after,
          input_threshold=0.5, output_threshold=0.5):
    """Input threshold crossing to output threshold crossing, both after `after`."""
    start = crossing(time, input_voltage, input_threshold * vdd, input_rising, after)
    end = crossing(time, output_voltage, output_threshold * vdd, output_rising, start)
    return end - start, start


def transition(time, voltage, vdd, rising, after, lower=0.1, upper=0.9, derate=1.0):
    """Time between the lower and upper slew thresholds, divided by the slew derate as Liberty defines it."""
    if rising:
        first = crossing(time, voltage, lower * vdd, True, after)
        second = crossing(time, voltage, upper * vdd, True, first)
    else:
        first = crossing(time, voltage, upper * vdd, False, after)
        second = crossing(time, voltage, lower * vdd, False, first)
    return (second - first) / derate


def level_at(time, voltage, at):
    return float(np.interp(at, time, voltage))


def excursion(time, voltage, rail, start, stop):
    """Largest |voltage - rail| from `start` to `stop`, with the waveform's values at both ends. A window the
    waveform does not cover, or a value in it that is not finite, fails."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("the waveform does not cover the window to judge")
    inside = voltage[(time > start) & (time < stop)]
    window = np.concatenate([np.interp([start, stop], time, voltage), inside])
    if not np.all(np.isfinite(window)):
        raise MeasureError("the waveform holds a value that is not finite in the window to judge")
    return float(np.max(np.abs(window - rail)))


def settled(time, voltage, vdd, high, at, share=0.1):
    """Whether the waveform is within `share` of VDD of the given rail at time `at`."""
    value = level_at(time, voltage, at)
    return value >= (1 - share) * vdd if high else value <= share * vdd


def charge(time, current, start, stop):
    """Integral of the current from start to stop, trapezoid rule on the solver's own points."""
    time = np.asarray(time, float)
    current = np.asarray(current, float)
    # A window may end on the last point to rounding: the deck prints the stop time to 15 digits.
    slack = 1e-9 * max(abs(time[0]), abs(time[-1]))
    if start < time[0] - slack or stop > time[-1] + slack or stop <= start:
        raise MeasureError("integration window lies outside the waveform")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    i = np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]])
    return float(np.trapezoid(i, t))


def ramp(start, duration, low, high):
    """PWL corners of a straight ramp."""
    return [(start, low), (start + duration, high)]


def full_ramp(slew, lower=0.1, upper=0.9, derate=1.0):
    """0-100% time of a straight ramp whose Liberty transition is `slew`."""
    return slew * derate / (upper - lower)
