import json

import numpy as np

from . import bench, pool
from .arcs import PROCEDURES
from .arcs.grid import source_counts
from .cells import CELLS
from .kit import Kit
from .paths import BUILD

MODELS = ("bsimcmg", "ann")


def path(model, corner, cell, folder=BUILD):
    return folder / "char" / model / corner / f"{cell}.json"


def searched(kind):
    """Whether a procedure's ANN run starts from the BSIM-CMG entries of the same procedure."""
    return getattr(PROCEDURES[kind], "SEARCH", False)


def characterise_corner(cells, corner, models=MODELS, kit=None, scope="full", folder=BUILD, committed=None):
    """Every procedure of every cell of one corner on the given models, advanced together in shared rounds,
    each (model, cell) written as one JSON file. A procedure's ANN searches join as soon as the same cell's
    BSIM-CMG entries of it are found; the ANN's other procedures need none and join at once. A cell whose
    task fails is named, its other tasks are stopped and its files removed, and the other cells go on.

    `scope` is the constraint index: "full", or "ci" for the CI sample's smaller one. An ANN run without
    the BSIM-CMG model in `models` reads the BSIM-CMG characterisation of the same scope from `folder`.
    `committed`, {model: grid.Committed}, gives each model's searches its committed sample's entries to start
    from.
    Returns (the Rounds that ran, {cell: reason} of the cells that failed)."""
    kit = kit or Kit()
    header = kit.header(corner)
    models = tuple(model for model in MODELS if model in models)
    rounds = pool.Rounds(f"characterise {corner}")
    failed = {}
    stored = {}

    def reference_of(cell):
        if cell not in stored:
            stored[cell] = load("bsimcmg", corner, cell, folder)
        return stored[cell]

    def add(model, cell, kind, reference=None):
        cm = bench.cell_model(kit, cell, corner, model)
        task = PROCEDURES[kind].characterise_task(cm, CELLS[cell], header, scope, reference,
                                                  (committed or {}).get(model))
        rounds.add((model, cell, kind), task, then=ended)

    def fail(cell, reason):
        if cell in failed:
            return
        failed[cell] = reason
        print(f"characterise {corner} {cell} failed and is left out of later rounds: {reason}", flush=True)
        for name in list(rounds.waiting):
            if name[1] == cell:
                rounds.cancel(name, f"{cell} failed")

    def ended(name):
        model, cell, kind = name
        if name in rounds.errors:
            error = rounds.errors[name]
            fail(cell, f"{model} {kind}: {type(error).__name__}: {error}" if isinstance(error, Exception) else error)
        elif model == "bsimcmg" and "ann" in models and searched(kind) and cell not in failed:
            try:
                add("ann", cell, kind, rounds.values[name])
            except (FileNotFoundError, ValueError) as error:
                fail(cell, f"ann {kind}: {type(error).__name__}: {error}")

    for cell in cells:
        try:
            for kind in CELLS[cell].procedures:
                if "bsimcmg" in models:
                    add("bsimcmg", cell, kind)
                if "ann" in models and (not searched(kind) or "bsimcmg" not in models):
                    add("ann", cell, kind, reference_of(cell) if searched(kind) else {"arcs": {}})
        except (FileNotFoundError, ValueError) as error:
            fail(cell, f"{type(error).__name__}: {error}")
    values, _ = rounds.run()

    for cell in cells:
        for model in models:
            target = path(model, corner, cell, folder)
            if cell in failed:
                target.unlink(missing_ok=True)
                continue
            out = {"cell": cell, "corner": corner, "model": model, "scope": scope, "arcs": {}}
            for kind in CELLS[cell].procedures:
                part = dict(values[model, cell, kind])
                out["arcs"].update(part.pop("arcs", {}))
                out.update(part)
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(json.dumps(out, indent=1) + "\n")
            counts = source_counts(starts_of(out))
            if counts:
                print(f"characterise {model} {corner} {cell.split('_')[0]} points by start source: "
                      + ", ".join(f"{source} {count}" for source, count in counts.items()), flush=True)
    print(rounds.summary(), flush=True)
    return rounds, failed


def characterise(cell, corner, model, kit=None, scope="full", folder=BUILD, committed=None):
    """One cell on one device model, as characterise_corner runs it; a failure raises."""
    _, failed = characterise_corner([cell], corner, (model,), kit, scope, folder, committed)
    if failed:
        raise RuntimeError(f"{cell}: {failed[cell]}")
    return load(model, corner, cell, folder)


def starts_of(data):
    """{(arc, table, state): {point: source}} of a characterisation's searched points."""
    out = {}
    for name, arc in data["arcs"].items():
        for table, states in arc.get("sources", {}).items():
            for state, grid in states.items():
                out[name, table, state] = {(i, j): source for i, row in enumerate(grid)
                                           for j, source in enumerate(row) if source is not None}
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
