import numpy as np

from ..liberty import LibertyError, read_library
from ..liberty.interpolation import interpolate
from ..liberty.model import Table
from .search import SOURCES, run_searches, search_from


# COMMITTED SAMPLE
def slew_key(*values):
    return tuple(round(float(value), 6) for value in values)


class Committed:
    """Entries of the committed Liberty sample of one device model, looked up by slew value. A cell or
    corner without a committed file, and an arc or table the file does not hold, give no entries; a file
    that cannot be read fails."""

    def __init__(self, folder, model="bsimcmg"):
        self.folder, self.model = folder, model
        self.libraries = {}
        self.several = None

    def state_entries(self, corner, cell, arc, table, state):
        """{slew key: seconds} of one state of a BSIM-CMG table of more than one state, from the per-state
        entries beside the committed off-grid values (offgrid.json in the folder); none for another model,
        or where the file holds none. A file that cannot be read fails."""
        if self.model != "bsimcmg":
            return {}
        if self.several is None:
            import json

            path = self.folder / "offgrid.json"
            try:
                data = json.loads(path.read_text()) if path.is_file() else {}
            except (OSError, ValueError) as error:
                raise ValueError(f"committed per-state entries {path}: {error}") from error
            self.several = {key: entry["states"] for key, entry in data.items()
                            if isinstance(entry, dict) and "states" in entry}
        found = self.several.get(f"{cell}/{corner}/{arc}")
        if not found:
            return {}
        try:
            grid = found["values"].get(table, {}).get(state)
            if grid is None:
                return {}
            if found["index_2"]:
                return {slew_key(x, y): grid[i][j] * 1e-12 for i, x in enumerate(found["index_1"])
                        for j, y in enumerate(found["index_2"]) if grid[i][j] is not None}
            return {slew_key(x): grid[i][0] * 1e-12 for i, x in enumerate(found["index_1"]) if grid[i][0] is not None}
        except (KeyError, IndexError, TypeError) as error:
            raise ValueError(f"committed per-state entries of {cell} {corner} {arc}: {error}") from error

    def library(self, corner, cell):
        if (corner, cell) not in self.libraries:
            path = self.folder / self.model / corner / f"{cell}.lib"
            found = None
            if path.is_file():
                try:
                    found = read_library(path).cell(cell)
                except LibertyError as error:
                    raise ValueError(f"committed sample {path}: {error}") from error
            self.libraries[corner, cell] = found
        return self.libraries[corner, cell]

    def entries(self, corner, cell, pin, related_pin, timing_type, when, table):
        """{(constrained slew, related slew): seconds}; a table over one index is keyed (slew,)."""
        found = self.library(corner, cell)
        if found is None or not any(one.name == pin for one in found.pins):
            return {}
        for timing in found.pin(pin).timings:
            if (timing.related_pin, timing.timing_type, timing.when or None) != (related_pin, timing_type, when or None):
                continue
            if table not in timing.tables:
                return {}
            values = timing.tables[table]
            if values.index_2:
                return {slew_key(x, y): values.values[i][j] * 1e-12 for i, x in enumerate(values.index_1)
                        for j, y in enumerate(values.index_2)}
            return {slew_key(x): values.values[i][0] * 1e-12 for i, x in enumerate(values.index_1)}
        return {}


# ESTIMATES
def _tuple(point):
    return point if isinstance(point, tuple) else (point,)


def interpolated(known, first_phase, coordinates, point):
    """The entries of the first phase (a full grid of positions) interpolated at `point`, bilinearly on two
    axes or linearly on one; None unless every entry of that grid is known. A point of one axis may be a
    bare position."""
    point = _tuple(point)
    first_phase = [_tuple(p) for p in first_phase]
    known = {_tuple(p): value for p, value in known.items()}
    axes = [sorted({p[k] for p in first_phase}) for k in range(len(point))]
    grid = [tuple(p) for p in np.ndindex(*[len(axis) for axis in axes])]
    if len(first_phase) != len(grid) or len(axes[0]) < 2:
        return None
    values = []
    for cell in grid:
        position = tuple(axes[k][cell[k]] for k in range(len(point)))
        if position not in known:
            return None
        values.append(known[position] / 1e-12)
    index = [[coordinates[k](p) for p in axis] for k, axis in enumerate(axes)]
    if len(point) == 2:
        table = Table(index[0], index[1], np.reshape(values, (len(axes[0]), len(axes[1]))).tolist())
        return interpolate(table, coordinates[0](point[0]), coordinates[1](point[1])) * 1e-12
    table = Table(index[0], (), [[value] for value in values])
    return interpolate(table, coordinates[0](point[0])) * 1e-12


def choose(case, point, start, known, first_phase, in_first_phase, coordinates, neighbour, first):
    """(estimate in seconds, source) of one point, by the rows of the start table."""
    given = start.get(case, {}).get(point) if start else None
    if given is not None:
        return given
    if not in_first_phase:
        estimate = interpolated(known, first_phase, coordinates, point)
        if estimate is not None:
            return estimate, "interpolated"
    estimate = neighbour(known, point)
    if estimate is not None:
        return estimate, "neighbour"
    return first(point), "first"


# PHASES
def search_phases(case_list, phases, evaluate, runnable, coordinates, neighbour, first, waves, start=None,
                  label="", sources=None, stop_on_failure=False, extra_runs=lambda case: 0):
    """A task: every case at every point of `phases`, phase by phase. A phase goes in one wave when every
    point of it has a given start or an interpolated one, else in the waves `waves(phase)` gives, so that
    a point can start from a neighbour. `evaluate` is the task that judges a batch of ((case, point),
    offset in fs). `runnable(case, point)` tells whether the point can be searched (its reference run
    passed). Returns per case {point: seconds} and {point: runs} and the failures; the source of every
    point's start goes to `sources[case][point]`. With stop_on_failure no phase starts after one with a
    failure."""
    values = {case: {} for case in case_list}
    runs = {case: {} for case in case_list}
    failures = []
    if sources is None:
        sources = {}
    total = sum(len(phase) for phase in phases)
    done = 0
    for number, phase in enumerate(phases):
        if stop_on_failure and failures:
            break
        ready = all((start or {}).get(case, {}).get(point) is not None or number > 0
                    for case in case_list for point in phase)
        for wave in ([phase] if ready else waves(phase)):
            searches = {}
            for case in case_list:
                for point in wave:
                    if not runnable(case, point):
                        continue
                    estimate, source = choose(case, point, start, values[case], phases[0], number == 0,
                                              coordinates, neighbour, first)
                    if source not in SOURCES:
                        raise ValueError(f"unknown start source {source}")
                    if not np.isfinite(estimate):
                        failures.append({"case": case, "point": point, "reason": "no estimate to start from"})
                        continue
                    sources.setdefault(case, {})[point] = source
                    searches[case, point] = search_from(estimate, source)
            found, failed = yield from run_searches(searches, evaluate)
            for (case, point), (offset, count) in found.items():
                values[case][point] = offset * 1e-15
                runs[case][point] = count + extra_runs(case)
            for (case, point), reason in failed.items():
                failures.append({"case": case, "point": point, "reason": reason})
            done += len(wave)
            print(f"{label} {done}/{total} points", flush=True)
    return values, runs, failures


def source_counts(sources):
    """Points started from each source, in the order of the start table."""
    counts = {source: 0 for source in SOURCES}
    for by_point in sources.values():
        for source in by_point.values():
            counts[source] += 1
    return {source: count for source, count in counts.items() if count}
