"""ANN tables interpolated as OpenSTA does (bilinear) against direct BSIM-CMG runs at points off the grid."""
import csv
import json

import numpy as np

from . import pool
from .arcs import PROCEDURES
from .compare import allowed
from .liberty.interpolation import interpolate
from .liberty.model import Table
from .paths import BUILD, ROOT

COUNT = 10
# A table over two indexes gets points in this share of its grid cells, rounded up: 10 of the 36 cells of
# the kit's 7 x 7 index, 5 of the 16 of the CI sample's 5 x 5 cut one. A table over one index gets one
# point in each of up to COUNT intervals.
FULL_CELLS = 36
SEED = 3
# Points run in every build that characterises their cell, on whatever index its tables lie, besides
# the drawn ones.
FIXED_POINTS = ROOT / "zulu_finnet" / "offgrid_points.csv"
FIXED_COLUMNS = ("cell", "arc", "table", "index_1_ps", "index_2_ps", "why")


# Each coordinate lies between these shares of its interval, so that no point is within a fifth of an
# interval of a grid line, and no two draws put a point at the same place.
SHARE_RANGE = (0.2, 0.8)


def inside(index, k, share):
    """The point at `share` of the way through interval k of an index, on a linear scale (OpenSTA
    interpolates linearly); share must lie in SHARE_RANGE."""
    if not SHARE_RANGE[0] <= share <= SHARE_RANGE[1]:
        raise ValueError(f"share {share} of an interval is outside {SHARE_RANGE}")
    low, high = index[k], index[k + 1]
    return float(low + share * (high - low))


def share_of_cells(cells):
    """Points of a table with `cells` grid cells: COUNT of every FULL_CELLS, rounded up, at least one."""
    return max(1, -(-COUNT * cells // FULL_CELLS))


def points(index_1, index_2, count=None, seed=SEED):
    """`count` points (share_of_cells() by default), each in a different grid cell and off the grid on
    both axes, one of them in the last cell (the last interval of both axes); the other cells, and each
    point's place in its cell (a share of 20% to 80% of the interval on each axis), are drawn with the
    seed. A grid with fewer cells gives one point each."""
    if len(index_2) == 0:
        return points_along(index_1, COUNT if count is None else count, seed)
    if len(index_1) < 2 or len(index_2) < 2:
        raise ValueError("an off-grid point needs two index points on each axis")
    for index in (index_1, index_2):
        if any(b <= a for a, b in zip(index, index[1:])):
            raise ValueError(f"index {list(index)} does not rise")
    rng = np.random.default_rng(seed)
    cells = [(i, j) for i in range(len(index_1) - 1) for j in range(len(index_2) - 1)]
    count = share_of_cells(len(cells)) if count is None else count
    last = cells[-1]
    others = [cells[k] for k in rng.permutation(len(cells)) if cells[k] != last]
    chosen = sorted([last] + others[:count - 1])
    shares = rng.uniform(*SHARE_RANGE, size=(len(chosen), 2))
    return [(inside(index_1, i, a), inside(index_2, j, b)) for (i, j), (a, b) in zip(chosen, shares)]


def points_along(index_1, count=COUNT, seed=SEED):
    """Points of a table over index_1 alone (a pulse width), as (x, None): one in each of `count` intervals,
    the last interval always among them and the others drawn with the seed, each at a share of 20% to 80%
    of its interval. An index with fewer intervals gives one point each."""
    if len(index_1) < 2:
        raise ValueError("an off-grid point needs two index points")
    if any(b <= a for a, b in zip(index_1, index_1[1:])):
        raise ValueError(f"index {list(index_1)} does not rise")
    rng = np.random.default_rng(seed)
    last = len(index_1) - 2
    others = [k for k in rng.permutation(last + 1) if k != last]
    chosen = sorted([last] + others[:count - 1])
    shares = rng.uniform(*SHARE_RANGE, size=len(chosen))
    return [(inside(index_1, k, share), None) for k, share in zip(chosen, shares)]


def judge(ann, reference, index_1, index_2, at, direct):
    """One table at the off-grid points: the ANN table (and, for the index's own error, the BSIM-CMG
    table) interpolated there against the direct BSIM-CMG values. A point without a direct value fails."""
    direct = np.asarray(direct, float)
    if direct.shape != (len(at),):
        raise ValueError(f"{direct.shape[0] if direct.ndim else 0} direct values for {len(at)} points")
    ann_at = np.array([interpolate(Table(index_1, index_2, ann), x, y or 0.0) for x, y in at])
    grid_at = np.array([interpolate(Table(index_1, index_2, reference), x, y or 0.0) for x, y in at])
    out = {"points": [list(point) for point in at], "ann_ps": ann_at.tolist(), "bsimcmg_ps": direct.tolist(),
           "bsimcmg_interpolated_ps": grid_at.tolist()}
    if not np.all(np.isfinite(direct)) or not np.all(np.isfinite(ann_at)):
        out.update({"meets": False, "not_measured": int(np.sum(~np.isfinite(direct) | ~np.isfinite(ann_at)))})
        return out
    difference = ann_at - direct
    used = np.abs(difference) / allowed(direct)
    k = int(np.argmax(used))
    own = grid_at - direct
    out.update({"worst_ps": float(difference[k]),
                "worst_pct": float(100 * difference[k] / direct[k]) if direct[k] else float("inf"),
                "bound_used": float(used[k]), "point": list(at[k]),
                "index_error_worst_ps": float(own[int(np.argmax(np.abs(own) / allowed(direct)))]),
                "index_bound_used": float(np.max(np.abs(own) / allowed(direct))),
                "meets": bool(np.all(used <= 1.0))})
    return out


def fixed_points(path=FIXED_POINTS):
    """{(cell, arc): [(index_1, index_2 or None)]} of the fixed off-grid points, in file order. A missing
    file, a header other than FIXED_COLUMNS, a row with a missing or unreadable value, or a point given
    twice fails."""
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"fixed off-grid points: {error}") from error
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or tuple(rows[0]) != FIXED_COLUMNS:
        raise ValueError(f"{path.name}: the header must be {','.join(FIXED_COLUMNS)}")
    out = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(FIXED_COLUMNS) or not all(row[k].strip() for k in (0, 1, 2, 3, 5)):
            raise ValueError(f"{path.name}: row {number} {row} is not {','.join(FIXED_COLUMNS)}")
        cell, arc, table, first, second, _ = (value.strip() for value in row)
        try:
            point = (float(first), float(second) if second else None)
        except ValueError as error:
            raise ValueError(f"{path.name}: row {number}: {error}") from error
        if not all(np.isfinite(value) and value > 0 for value in point if value is not None):
            raise ValueError(f"{path.name}: row {number}: a slew must be finite and positive")
        found = out.setdefault((cell, arc), {})
        if (point, table) in found:
            raise ValueError(f"{path.name}: row {number} repeats {cell} {arc} {table} at {point}")
        found[point, table] = number
    return {key: list(dict.fromkeys(point for point, _ in found)) for key, found in out.items()}


def check_fixed(point, index_1, index_2, where):
    """A fixed point must lie inside the index on each axis (a point on an index line of one axis is
    interpolated along the other; one on lines of both is a grid point run again)."""
    for value, index in ((point[0], index_1), (point[1], index_2)):
        if not index:
            if value is not None:
                raise ValueError(f"{where}: {point} gives a second slew to a table over one index")
            continue
        if value is None:
            raise ValueError(f"{where}: {point} lacks the second slew of a table over two indexes")
        if not index[0] <= value <= index[-1]:
            raise ValueError(f"{where}: {value} ps lies outside the index {list(index)}")


def cell_task(cm, spec, ann, reference, fixed=None, committed=None):
    """A task: off-grid results of every arc of a cell on the arc's own index (the full one, or the CI
    sample's cut one), the drawn points and the cell's fixed points (`fixed_points()` by default) run
    together, the arcs' runs advanced together. A searched arc whose points are those of its entry in
    `committed` (committed_arcs() of the cell and corner) starts each point from the committed value."""
    fixed = fixed_points() if fixed is None else fixed
    committed = committed or {}
    unknown = [arc for cell, arc in fixed if cell == spec.name and arc not in reference["arcs"]]
    if unknown:
        raise ValueError(f"fixed off-grid points of {spec.name} name arcs it does not have: {', '.join(unknown)}")
    out, tasks, drawn = {}, {}, {}
    for name, arc in reference["arcs"].items():
        extra = fixed.get((spec.name, name), [])
        for point in extra:
            check_fixed(point, arc["index_1"], arc["index_2"], f"{spec.name} {name}")
        at = points(arc["index_1"], arc["index_2"])
        drawn[name] = at + [point for point in extra if point not in at]
        procedure = PROCEDURES[arc["procedure"]]
        given = committed.get(name)
        if getattr(procedure, "SEARCH", False) and given and given["points"] == [list(p) for p in drawn[name]]:
            tasks[name] = procedure.direct_task(cm, spec, arc, drawn[name], committed=given["tables"])
        else:
            tasks[name] = procedure.direct_task(cm, spec, arc, drawn[name])
    found = yield from pool.gather(tasks)
    for name, arc in reference["arcs"].items():
        direct, failures = found[name]
        at = drawn[name]
        out[name] = {table: judge(ann["arcs"][name]["tables"][table], arc["tables"][table], arc["index_1"],
                                  arc["index_2"], at, direct[table])
                     for table in arc["tables"]}
        if failures:
            out[name]["failures"] = failures
    return out


def run_cell(cm, spec, ann, reference, fixed=None):
    """cell_task run alone."""
    return pool.drive(cell_task(cm, spec, ann, reference, fixed))


# COMMITTED OFF-GRID SAMPLE
# The direct BSIM-CMG values of the CI sample's searched arcs at their off-grid points, written by the
# main job's sample stage; CI's searches start from them as the cell searches start from lib/.
COMMITTED = ROOT / "lib" / "offgrid.json"


def _ps(value):
    return None if value is None or not np.isfinite(value) else round(value, 6)


def sample_entries(results, searched, characterised=None):
    """{"CELL/CORNER/ARC": {"points", "tables"[, "states"]}} of the searched arcs in {(corner, cell):
    cell_task result}, each table the direct BSIM-CMG values at the arc's points (NaN where a point failed,
    as null). Where `characterised` ({(corner, cell): BSIM-CMG characterisation}) gives an arc a table of
    more than one state, "states" holds each such table's entries per state on the arc's own index."""
    out = {}
    for (corner, cell), result in sorted(results.items()):
        for name, arc in sorted(result.items()):
            tables = {table: value for table, value in arc.items() if table != "failures"}
            if not searched(name, cell) or not tables:
                continue
            first = next(iter(tables.values()))
            entry = {"points": first["points"],
                     "tables": {table: [_ps(value) for value in found["bsimcmg_ps"]] for table, found in tables.items()}}
            grid = (characterised or {}).get((corner, cell), {"arcs": {}})["arcs"].get(name)
            several = {table: {state: [[_ps(value) for value in row] for row in values]
                               for state, values in states.items()}
                       for table, states in (grid or {}).get("states", {}).items() if len(states) > 1}
            if several:
                entry["states"] = {"index_1": grid["index_1"], "index_2": grid["index_2"], "values": several}
            out[f"{cell}/{corner}/{name}"] = entry
    return out


GENERATED = ("Generated by the sample stage of zulu-finnet (zulu_finnet/offgrid.py and zulu_finnet/stages.py): "
             "direct BSIM-CMG values in ps at the off-grid points of the CI sample's searched arcs, and the "
             "BSIM-CMG entries of each state of its tables of more than one state. Do not edit.")


def write_committed(entries, path=COMMITTED):
    """The committed off-grid sample: sample_entries() under a line that names its generator."""
    path.write_text(json.dumps({"generated": GENERATED, **entries}, indent=1) + "\n")


def committed_arcs(corner, cell, path=COMMITTED):
    """{arc: {"points", "tables"}} of one cell and corner in the committed off-grid sample; none where the
    file is missing or holds no entry for them. A file that cannot be read, or an entry without its points
    or with a table of another length, fails."""
    if not path.is_file():
        return {}
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ValueError(f"committed off-grid sample {path}: {error}") from error
    if not isinstance(data, dict):
        raise ValueError(f"committed off-grid sample {path}: not an object")
    if data.get("generated") != GENERATED:
        raise ValueError(f"committed off-grid sample {path}: no line naming its generator")
    prefix = f"{cell}/{corner}/"
    out = {}
    for key, entry in data.items():
        if not key.startswith(prefix):
            continue
        if not isinstance(entry, dict) or not isinstance(entry.get("points"), list) \
                or not isinstance(entry.get("tables"), dict):
            raise ValueError(f"committed off-grid sample {path}: {key} is garbled")
        for table, values in entry["tables"].items():
            if not isinstance(values, list) or len(values) != len(entry["points"]):
                raise ValueError(f"committed off-grid sample {path}: {key} {table} does not match its points")
        try:
            tables = {table: [np.nan if value is None else float(value) for value in values]
                      for table, values in entry["tables"].items()}
        except (TypeError, ValueError) as error:
            raise ValueError(f"committed off-grid sample {path}: {key}: {error}") from error
        out[key[len(prefix):]] = {"points": entry["points"], "tables": tables}
    return out


def path(corner, cell, folder=BUILD):
    return folder / "offgrid" / corner / f"{cell}.json"


def write(result, corner, cell, folder=BUILD):
    target = path(corner, cell, folder)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(result, indent=1) + "\n")


def tables_of(result):
    """The per-table results."""
    return {name: {table: value for table, value in arc.items() if table != "failures"}
            for name, arc in result.items()}
