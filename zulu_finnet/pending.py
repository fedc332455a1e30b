import fnmatch
import json
import re

from .arcs import edges as arc_edges
from .paths import ROOT

PENDING = ROOT / "signoff" / "pending"

# Accuracy gates never stand on the list: their misses are named by part instead.
ACCURACY_KEYS = ("*:arcs", "*:arcs:*", "*:reference", "*:reference:*", "*:spec:*", "zulu:gate:*")
KEY = re.compile(r"^[A-Za-z0-9_*.-]+:[A-Za-z0-9_*.-]+(:\S+)?$")


class PendingError(Exception):
    pass


def read(path=PENDING):
    """Rows of the pending list as (key, reason); a row without a reason or with a garbled key fails."""
    if not path.is_file():
        raise PendingError(f"pending list missing: {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) != 2 or not KEY.match(parts[0]):
            raise PendingError(f"{path.name} line {number} is not 'KEY reason': {line!r}")
        rows.append((parts[0], parts[1].strip()))
    keys = [key for key, _ in rows]
    duplicates = sorted({key for key in keys if keys.count(key) > 1})
    if duplicates:
        raise PendingError(f"{path.name} lists {', '.join(duplicates)} more than once")
    return rows


def accuracy_rows(rows):
    return [key for key, _ in rows if any(fnmatch.fnmatchcase(key, pattern) for pattern in ACCURACY_KEYS)]


def device_key(name):
    return f"zulu:device:{name}"


def arc_key(cell, corner, arc, edge):
    return f"zulu:arc:{cell}/{corner}/{arc}/{edge}"


def table_miss(table):
    """The measured figures of a table that misses: on the grid, off it, and points not measured."""
    parts = []
    on_grid = table.get("meets_on_grid", table["meets"])
    if not on_grid:
        if "worst_ps" in table:
            parts.append(f"{table['worst_ps']:+.2f} ps ({table['worst_pct']:+.1f}%)")
        if "not_measured" in table:
            parts.append(f"not measured at {table['not_measured']} points")
    found = table.get("offgrid")
    if found is not None and not found["meets"]:
        if "worst_ps" in found:
            parts.append(f"off the grid {found['worst_ps']:+.2f} ps ({found['worst_pct']:+.1f}%)")
        else:
            parts.append(f"off the grid not measured at {found['not_measured']} points")
    return " and ".join(parts)


def expected(devices, comparisons):
    """Rows the build requires and rows it forbids, from the device check and the arc comparison."""
    required, forbidden = {}, set()
    for name, entry in devices.items():
        summary = entry["committed"]
        if summary["released"]:
            forbidden.add(device_key(name))
        else:
            required[device_key(name)] = (
                f"current {summary['current_worst_pct']:.1f}% (bound 5%), "
                f"charge {summary['charge_worst_aC_per_fin']:.2f} aC per fin (bound 0.4)")
    for result in comparisons:
        for arc, data in result["arcs"].items():
            for edge, kept in data["edges"].items():
                key = arc_key(result["cell"], result["corner"], arc, edge)
                if kept:
                    forbidden.add(key)
                else:
                    tables = data["tables"]
                    required[key] = ", ".join(
                        f"{table} {table_miss(tables[table])}"
                        for table in arc_edges(data)[edge] if table in tables and not tables[table]["meets"])
    return required, forbidden


def check(devices, compare_folder, manifest, built, path=PENDING):
    """Problems that fail CI: a missing or stale row, an accuracy gate on the list, a stale manifest.

    The rows of arcs are the full library's. A comparison on the CI sample's cut constraint index finds the
    same entries at its points as the full one, and no more: there an arc that misses must have its row,
    but a row is neither retired nor checked for its figures, which are the full table's."""
    rows = read(path)
    keys = {key for key, _ in rows}
    problems = [f"accuracy check {key} stands on the pending list" for key in accuracy_rows(rows)]
    comparisons = [json.loads(file.read_text()) for file in sorted(compare_folder.glob("*/*.json"))]
    if not comparisons:
        problems.append(f"no comparison under {compare_folder}")
    cut = {f"zulu:arc:{result['cell']}/{result['corner']}/" for result in comparisons
           if result.get("scope", "full") == "ci"}

    def on_cut_index(key):
        return any(key.startswith(prefix) for prefix in cut)

    required, forbidden = expected(devices, comparisons)
    reasons = dict(rows)
    for key, measured in sorted(required.items()):
        if key not in keys:
            problems.append(f"{key} misses ({measured}) but is not on the pending list")
        elif not reasons[key].startswith(measured) and not on_cut_index(key):
            problems.append(f"{key} must give its measured error: its reason should begin '{measured}'")
    for key in sorted(forbidden & keys):
        if not on_cut_index(key):
            problems.append(f"{key} meets its bound and must leave the pending list")

    if not built.is_file():
        problems.append(f"built manifest missing: {built}")
    elif not manifest.is_file():
        problems.append(f"committed manifest missing: {manifest}")
    elif json.loads(built.read_text()) != json.loads(manifest.read_text()):
        problems.append("the ANN arcs written differ from the committed manifest; run the main job and commit")
    else:
        empty = not json.loads(manifest.read_text())
        if empty and "ann:faults" not in keys:
            problems.append("no ANN arc meets the bound, so ann:faults must stand on the pending list")
        if not empty and "ann:faults" in keys:
            problems.append("ANN arcs meet the bound, so ann:faults must leave the pending list")
    return problems


def printed(path=PENDING):
    rows = read(path)
    width = max((len(key) for key, _ in rows), default=0)
    lines = [f"signoff/pending: {len(rows)} open rows"]
    lines += [f"  {key:<{width}}  {reason}" for key, reason in rows]
    return "\n".join(lines)
