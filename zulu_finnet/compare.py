import json

import numpy as np

from . import characterise
from .arcs import PROCEDURES, arc_name, edges as arc_edges
from .paths import BUILD

BOUND_SHARE = 0.05
BOUND_PS = 2.0
PROCEDURE_ORDER = tuple(PROCEDURES)


def allowed(reference):
    """Largest allowed |ANN - BSIM-CMG| of each entry: 5% of the BSIM-CMG value or 2 ps, whichever is more."""
    return np.maximum(BOUND_SHARE * np.abs(reference), BOUND_PS)


def table_error(ann, reference, index_1, index_2):
    """The entry that uses most of its bound, with its error in ps and %, and whether every entry meets it."""
    ann = np.asarray(ann, float)
    reference = np.asarray(reference, float)
    # A table over index_1 alone (a pulse width) is one column.
    columns = max(len(index_2), 1)
    if ann.shape != reference.shape or ann.shape != (len(index_1), columns):
        raise ValueError(f"tables of shape {ann.shape} and {reference.shape} on a "
                         f"{len(index_1)} x {columns} grid")
    if not (np.all(np.isfinite(ann)) and np.all(np.isfinite(reference))):
        raise ValueError("a table holds a non-finite entry")
    difference = ann - reference
    used = np.abs(difference) / allowed(reference)
    i, j = np.unravel_index(int(np.argmax(used)), used.shape)
    return {
        "worst_ps": float(difference[i, j]),
        "worst_pct": float(100 * difference[i, j] / reference[i, j]) if reference[i, j] else float("inf"),
        "bound_used": float(used[i, j]),
        "index_1": float(index_1[i]),
        "index_2": float(index_2[j]) if len(index_2) else None,
        "largest_abs_ps": float(np.max(np.abs(difference))),
        "meets": bool(np.all(used <= 1.0)),
    }


def measured_error(ann, reference, index_1, index_2, failures=()):
    """table_error of an ANN table that may hold NaN where a point failed to simulate, measure or be
    searched: such a table misses, with the count of those points and the first reason, and its worst
    error is taken over the points that were measured."""
    values = np.asarray(ann, float)
    missing = np.isnan(values)
    if not missing.any():
        return table_error(values, reference, index_1, index_2)
    reference = np.asarray(reference, float)
    error = {"meets": False, "not_measured": int(missing.sum()),
             "reason": failures[0]["reason"] if failures else "no value"}
    if not missing.all():
        measured = table_error(np.where(missing, reference, values), reference, index_1, index_2)
        error.update({key: measured[key] for key in ("worst_ps", "worst_pct", "bound_used", "index_1", "index_2",
                                                    "largest_abs_ps")})
    return error


def compare_cell(corner, cell, loader=characterise.load, offgrid=None):
    """Every table of the ANN characterisation against the BSIM-CMG one, and the edges that may be written.

    `offgrid`, where given, holds per arc and table the off-grid result (offgrid.py); a table that misses
    there is a miss too. A table without one is judged on the grid alone, and says so."""
    ann = loader("ann", corner, cell)
    reference = loader("bsimcmg", corner, cell)
    if ann.get("scope") != reference.get("scope"):
        raise ValueError(f"{cell} {corner}: the two models were characterised on different index scopes")
    out = {"cell": cell, "corner": corner, "scope": reference.get("scope", "full"), "arcs": {}}
    for name, arc in reference["arcs"].items():
        if name not in ann["arcs"]:
            raise ValueError(f"{cell} {corner}: the ANN characterisation has no arc {name}")
        other = ann["arcs"][name]
        if other["index_1"] != arc["index_1"] or other["index_2"] != arc["index_2"]:
            raise ValueError(f"{cell} {corner} {name}: the two models were characterised on different grids")
        tables = {}
        for table, values in arc["tables"].items():
            tables[table] = measured_error(other["tables"][table], values, arc["index_1"], arc["index_2"],
                                           other.get("failures", []))
            found = (offgrid or {}).get(name, {}).get(table)
            if found is not None:
                tables[table]["offgrid"] = found
                tables[table]["meets_on_grid"] = tables[table]["meets"]
                tables[table]["meets"] = tables[table]["meets"] and found["meets"]
        edges = {edge: all(tables[t]["meets"] for t in names if t in tables)
                 for edge, names in arc_edges(arc).items() if any(t in tables for t in names)}
        out["arcs"][name] = {"procedure": arc["procedure"], "tables": tables, "edges": edges}
    return out


def path(corner, cell, folder=BUILD):
    return folder / "compare" / corner / f"{cell}.json"


def run(corner, cell, folder=BUILD, offgrid=None):
    result = compare_cell(corner, cell, lambda model, c, name: characterise.load(model, c, name, folder), offgrid)
    target = path(corner, cell, folder)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(result, indent=1) + "\n")
    return result


def load(corner, cell, folder=BUILD):
    target = path(corner, cell, folder)
    if not target.is_file():
        raise FileNotFoundError(f"comparison missing: {target}")
    return json.loads(target.read_text())


def worst_text(error):
    """A table's worst entry as printed: its error in ps and per cent and its index point, the slew in ps
    and, for a two-axis table, the second index (a load in fF, or the clock slew in ps)."""
    at = f"{error['index_1']:g} ps" if error["index_2"] is None else f"{error['index_1']:g} ps, {error['index_2']:g}"
    return f"{error['worst_ps']:+.2f} ps ({error['worst_pct']:+.1f}%) at {at}"


# MANIFEST
def manifest_entries(result):
    """Tables that the ANN library holds: every table of an edge that meets the bound."""
    entries = []
    for name, arc in result["arcs"].items():
        for edge, kept in arc["edges"].items():
            if kept:
                entries += [f"{result['cell']}/{result['corner']}/{name}/{table}"
                            for table in arc_edges(arc)[edge] if table in arc["tables"]]
    return sorted(entries)


def judge_manifest(entries, loader=characterise.load, stop_at_first_miss=False, judged=None):
    """Compare exactly the listed tables, with no leaving out: a listed table that misses is a failure,
    and so is one with an entry that could not be simulated or measured.

    Arcs are judged in the order of the procedure registry (clock to output first), each arc's tables
    together. With stop_at_first_miss the arcs after the first that misses are not judged, and are
    returned as such. Returns (misses, entries not judged); `judged`, a list, receives (entry, error) of
    every table judged."""
    if not entries:
        raise ValueError("the manifest lists no arc")
    parsed = []
    references = {}
    for entry in entries:
        parts = entry.split("/")
        if len(parts) != 6 or not all(parts):
            raise ValueError(f"manifest entry '{entry}' is not CELL/CORNER/RELATED/PIN/TYPE/TABLE")
        cell, corner, related, pin, timing_type, table = parts
        if (cell, corner) not in references:
            references[cell, corner] = loader("bsimcmg", corner, cell)
        arc = arc_name(related, pin, timing_type)
        if arc not in references[cell, corner]["arcs"] or \
                table not in references[cell, corner]["arcs"][arc]["tables"]:
            raise ValueError(f"manifest entry '{entry}' was not characterised on BSIM-CMG")
        procedure = references[cell, corner]["arcs"][arc]["procedure"]
        parsed.append(((PROCEDURE_ORDER.index(procedure), cell, corner, arc), table, entry))
    parsed.sort(key=lambda item: item[0])
    misses = []
    models = {}
    for position, (key, table, entry) in enumerate(parsed):
        _, cell, corner, arc = key
        if stop_at_first_miss and misses and key != parsed[position - 1][0]:
            return misses, [item[2] for item in parsed[position:]]
        if (cell, corner) not in models:
            models[cell, corner] = loader("ann", corner, cell)
        ann = models[cell, corner]
        if arc not in ann["arcs"] or table not in ann["arcs"][arc]["tables"]:
            raise ValueError(f"manifest entry '{entry}' was not characterised on ANN")
        grid = references[cell, corner]["arcs"][arc]
        error = measured_error(ann["arcs"][arc]["tables"][table], grid["tables"][table], grid["index_1"],
                               grid["index_2"], ann["arcs"][arc].get("failures", []))
        if judged is not None:
            judged.append((entry, error))
        if not error["meets"]:
            misses.append((entry, error))
    return misses, []
