import json

import numpy as np

from . import characterise
from .arcs import arc_name, edges as arc_edges
from .paths import BUILD

BOUND_SHARE = 0.05
BOUND_PS = 2.0


def allowed(reference):
    """Largest allowed |ANN - BSIM-CMG| of each entry: 5% of the BSIM-CMG value or 2 ps, whichever is more."""
    return np.maximum(BOUND_SHARE * np.abs(reference), BOUND_PS)


def table_error(ann, reference, index_1, index_2):
    """The entry that uses most of its bound, with its error in ps and %, and whether every entry meets it."""
    ann = np.asarray(ann, float)
    reference = np.asarray(reference, float)
    if ann.shape != reference.shape or ann.shape != (len(index_1), len(index_2)):
        raise ValueError(f"tables of shape {ann.shape} and {reference.shape} on a "
                         f"{len(index_1)} x {len(index_2)} grid")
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
        "index_2": float(index_2[j]),
        "largest_abs_ps": float(np.max(np.abs(difference))),
        "meets": bool(np.all(used <= 1.0)),
    }


def compare_cell(corner, cell, loader=characterise.load):
    """Every table of the ANN characterisation against the BSIM-CMG one, and the edges that may be written."""
    ann = loader("ann", corner, cell)
    reference = loader("bsimcmg", corner, cell)
    out = {"cell": cell, "corner": corner, "arcs": {}}
    for name, arc in reference["arcs"].items():
        if name not in ann["arcs"]:
            raise ValueError(f"{cell} {corner}: the ANN characterisation has no arc {name}")
        other = ann["arcs"][name]
        if other["index_1"] != arc["index_1"] or other["index_2"] != arc["index_2"]:
            raise ValueError(f"{cell} {corner} {name}: the two models were characterised on different grids")
        tables = {}
        for table, values in arc["tables"].items():
            tables[table] = table_error(other["tables"][table], values, arc["index_1"], arc["index_2"])
        edges = {edge: all(tables[t]["meets"] for t in names if t in tables)
                 for edge, names in arc_edges(arc).items() if any(t in tables for t in names)}
        out["arcs"][name] = {"procedure": arc["procedure"], "tables": tables, "edges": edges}
    return out


def path(corner, cell):
    return BUILD / "compare" / corner / f"{cell}.json"


def run(corner, cell):
    result = compare_cell(corner, cell)
    target = path(corner, cell)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(result, indent=1) + "\n")
    return result


def load(corner, cell):
    target = path(corner, cell)
    if not target.is_file():
        raise FileNotFoundError(f"comparison missing: {target}")
    return json.loads(target.read_text())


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


def judge_manifest(entries, loader=characterise.load):
    """Compare exactly the listed tables, with no leaving out: a listed table that misses is a failure,
    and so is one with an entry that could not be simulated or measured."""
    if not entries:
        raise ValueError("the manifest lists no arc")
    misses = []
    results = {}
    for entry in entries:
        parts = entry.split("/")
        if len(parts) != 6:
            raise ValueError(f"manifest entry '{entry}' is not CELL/CORNER/RELATED/PIN/TYPE/TABLE")
        cell, corner, related, pin, timing_type, table = parts
        arc = arc_name(related, pin, timing_type)
        key = (cell, corner)
        if key not in results:
            results[key] = (loader("ann", corner, cell), loader("bsimcmg", corner, cell))
        ann, reference = results[key]
        for model, data in (("ANN", ann), ("BSIM-CMG", reference)):
            if arc not in data["arcs"] or table not in data["arcs"][arc]["tables"]:
                raise ValueError(f"manifest entry '{entry}' was not characterised on {model}")
        grid = reference["arcs"][arc]
        values = np.asarray(ann["arcs"][arc]["tables"][table], float)
        missing = np.isnan(values)
        if missing.any():
            failures = ann["arcs"][arc].get("failures", [])
            error = {"meets": False, "not_measured": int(missing.sum()),
                     "reason": failures[0]["reason"] if failures else "no value"}
            if not missing.all():
                reference = np.asarray(grid["tables"][table], float)
                filled = np.where(missing, reference, values)
                measured = table_error(filled, reference, grid["index_1"], grid["index_2"])
                error.update({key: measured[key] for key in ("worst_ps", "worst_pct", "index_1", "index_2")})
            misses.append((entry, error))
            continue
        error = table_error(values, grid["tables"][table], grid["index_1"], grid["index_2"])
        if not error["meets"]:
            misses.append((entry, error))
    return misses
