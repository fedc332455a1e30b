import json

import numpy as np

from . import bench
from .arcs import PROCEDURES
from .cells import CELLS
from .kit import Kit
from .paths import BUILD


def path(model, corner, cell, folder=BUILD):
    return folder / "char" / model / corner / f"{cell}.json"


def characterise(cell, corner, model, kit=None, scope="full", folder=BUILD):
    """Every procedure of the cell's row on one device model and corner, written as one JSON file.

    `scope` is the constraint index: "full", or "ci" for the CI sample's smaller one. The ANN run reads
    the BSIM-CMG result of the same scope, from which its searches start."""
    kit = kit or Kit()
    spec = CELLS[cell]
    header = kit.header(corner)
    cm = bench.cell_model(kit, cell, corner, model)
    reference = load("bsimcmg", corner, cell, folder) if model != "bsimcmg" else None
    out = {"cell": cell, "corner": corner, "model": model, "scope": scope, "arcs": {}}
    for kind in spec.procedures:
        part = PROCEDURES[kind].characterise(cm, spec, header, scope=scope, reference=reference)
        out["arcs"].update(part.pop("arcs", {}))
        out.update(part)
    target = path(model, corner, cell, folder)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(out, indent=1) + "\n")
    return out


def shape(arc):
    """Rows and columns of an arc's tables: a table over index_1 alone (a pulse width) is one column."""
    return len(arc["index_1"]), max(len(arc["index_2"]), 1)


def load(model, corner, cell, folder=BUILD):
    """A characterisation; a table of the wrong shape fails, and so does a NaN entry that no recorded
    failure accounts for."""
    target = path(model, corner, cell, folder)
    if not target.is_file():
        raise FileNotFoundError(f"characterisation missing: {target}")
    data = json.loads(target.read_text())
    for arc in data["arcs"].values():
        for name, table in arc["tables"].items():
            values = np.asarray(table, float)
            if values.shape != shape(arc):
                raise ValueError(f"{target}: table {name} is garbled")
            if np.isinf(values).any() or (np.isnan(values).any() and not arc.get("failures")):
                raise ValueError(f"{target}: table {name} is garbled")
    return data
