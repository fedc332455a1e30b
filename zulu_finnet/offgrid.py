"""ANN tables interpolated as OpenSTA does (bilinear) against direct BSIM-CMG runs at points off the grid."""
import json

import numpy as np

from .arcs import PROCEDURES
from .compare import allowed
from .liberty.interpolation import interpolate
from .liberty.model import Table
from .paths import BUILD

COUNT = 10
SEED = 3


def middle(index, k):
    """A point strictly inside interval k of an index: its geometric middle where both ends are positive
    (the kit's axes are doubling series), else its arithmetic middle."""
    low, high = index[k], index[k + 1]
    return float(np.sqrt(low * high)) if low > 0 and high > 0 else 0.5 * (low + high)


def points(index_1, index_2, count=COUNT, seed=SEED):
    """`count` points, each in a different grid cell and off the grid on both axes, one of them in the
    last cell; the other cells are drawn with a fixed seed. A grid with fewer cells gives one point each."""
    if len(index_1) < 2 or len(index_2) < 2:
        raise ValueError("an off-grid point needs two index points on each axis")
    cells = [(i, j) for i in range(len(index_1) - 1) for j in range(len(index_2) - 1)]
    last = cells[-1]
    others = [cells[k] for k in np.random.default_rng(seed).permutation(len(cells)) if cells[k] != last]
    chosen = sorted([last] + others[:count - 1])
    return [(middle(index_1, i), middle(index_2, j)) for i, j in chosen]


def judge(ann, reference, index_1, index_2, at, direct):
    """One table at the off-grid points: the ANN table (and, for the index's own error, the BSIM-CMG
    table) interpolated there against the direct BSIM-CMG values. A point without a direct value fails."""
    direct = np.asarray(direct, float)
    if direct.shape != (len(at),):
        raise ValueError(f"{direct.shape[0] if direct.ndim else 0} direct values for {len(at)} points")
    ann_at = np.array([interpolate(Table(index_1, index_2, ann), x, y) for x, y in at])
    grid_at = np.array([interpolate(Table(index_1, index_2, reference), x, y) for x, y in at])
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


def run_cell(cm, spec, ann, reference, full_index):
    """Off-grid results of every arc of a cell whose tables lie on the library's full index; an arc on a
    cut index (the CI sample's constraint tables) is recorded as not run, with that reason."""
    out = {}
    for name, arc in reference["arcs"].items():
        index = (tuple(arc["index_1"]), tuple(arc["index_2"]))
        if index != full_index[arc["procedure"]]:
            out[name] = {"not_run": "the arc is on the CI sample's cut index; the main job judges the full table "
                                    "off the grid"}
            continue
        at = points(arc["index_1"], arc["index_2"])
        direct, failures = PROCEDURES[arc["procedure"]].direct(cm, spec, arc, at)
        out[name] = {table: judge(ann["arcs"][name]["tables"][table], arc["tables"][table], arc["index_1"],
                                  arc["index_2"], at, direct[table])
                     for table in arc["tables"]}
        if failures:
            out[name]["failures"] = failures
    return out


def path(corner, cell, folder=BUILD):
    return folder / "offgrid" / corner / f"{cell}.json"


def write(result, corner, cell, folder=BUILD):
    target = path(corner, cell, folder)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(result, indent=1) + "\n")


def tables_of(result):
    """The per-table results, without arcs that were not run."""
    return {name: {table: value for table, value in arc.items() if table != "failures"}
            for name, arc in result.items() if "not_run" not in arc}
