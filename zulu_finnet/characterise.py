import json

import numpy as np

from . import bench
from .arcs import PROCEDURES
from .cells import CELLS
from .kit import Kit
from .paths import BUILD


def path(model, corner, cell):
    return BUILD / "char" / model / corner / f"{cell}.json"


def characterise(cell, corner, model, kit=None):
    """Every procedure of the cell's row on one device model and corner, written as one JSON file."""
    kit = kit or Kit()
    spec = CELLS[cell]
    header = kit.header(corner)
    cm = bench.cell_model(kit, cell, corner, model)
    out = {"cell": cell, "corner": corner, "model": model, "arcs": {}}
    for kind in spec.procedures:
        part = PROCEDURES[kind].characterise(cm, spec, header)
        out["arcs"].update(part.pop("arcs", {}))
        out.update(part)
    target = path(model, corner, cell)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(out, indent=1) + "\n")
    return out


def load(model, corner, cell):
    target = path(model, corner, cell)
    if not target.is_file():
        raise FileNotFoundError(f"characterisation missing: {target}")
    data = json.loads(target.read_text())
    for arc in data["arcs"].values():
        for name, table in arc["tables"].items():
            values = np.asarray(table, float)
            if values.shape != (len(arc["index_1"]), len(arc["index_2"])) or not np.all(np.isfinite(values)):
                raise ValueError(f"{target}: table {name} is garbled")
    return data
