import json
import os
import shutil
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

import numpy as np
from joblib import Parallel, delayed

from . import bench, borrow as borrow_module, bounds
from . import characterise as characterise_module
from . import compare as compare_module
from . import liberty as liberty_module
from . import netlist, offgrid as offgrid_module, pending as pending_module, plan, pool, report
from .arcs import PROCEDURES
from .arcs.grid import Committed
from .cells import CELLS
from .device import gummel, sweep as sweep_module, train as train_module
from .device import verify as verify_module, veriloga as veriloga_module
from .device.mlp import Network
from .kit import CELL_SUFFIX, Kit
from .liberty.builder import liberty_cell
from .paths import BUILD, ROOT

WEIGHTS = ROOT / "weights"
SETTINGS = WEIGHTS / "networks.toml"
SELECTION = WEIGHTS / "selection.json"
FIRST_RECIPE = WEIGHTS / "first_recipe"
STANDARDISED_STAGE_B = WEIGHTS / "standardised_stage_b"
HISTOGRAMS = ROOT / "reports" / "devices"
SAMPLE = ROOT / "lib"
MANIFEST = SAMPLE / "manifest.json"
DEVICE_CONFIG = ROOT / "signoff" / "devices.toml"
GENERATOR = "zulu-finnet"


class StageFailure(Exception):
    pass


def run_name(stage):
    """Names the run that made a figure: the command, the source commit and the date."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        # The reports and the Liberty sample are what a run writes, so they do not count as changes.
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                ":(exclude)reports", ":(exclude)lib"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit, dirty = "unknown", ""
    return f"`zulu-finnet {stage}` at commit {commit}{' with local changes' if dirty else ''} on {date.today()}"


def _models(args):
    return tuple(getattr(args, "model", None) or plan.MODELS)


# DEVICES
def _device_corners(args):
    """The corners whose classes are swept and fitted: every corner in the main job, CI's in the CI scope."""
    return plan.CI_DEVICE_CORNERS if _scope(args) == "ci" else plan.CORNERS


def sweep(args=None):
    kit = Kit()
    agreement = {}
    for corner in _device_corners(args):
        devices = [device for polarity in plan.POLARITIES for device in plan.devices(polarity)]
        agreement[corner] = sweep_module.run(corner, devices, plan.SWEEP_NFINS, kit)
    target = BUILD / "reports" / "charges.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(agreement, indent=1) + "\n")


def settings():
    if not SETTINGS.is_file():
        raise StageFailure(f"network settings missing: {SETTINGS.relative_to(ROOT)}")
    data = tomllib.loads(SETTINGS.read_text())
    for device_class in plan.classes():
        entry = data.get(device_class.name, {})
        if not {"lambda", "seed"} <= set(entry):
            raise StageFailure(f"{SETTINGS.relative_to(ROOT)} has no lambda and seed for {device_class.name}")
    return data


def problem(device_class):
    return train_module.problem(device_class.corner, device_class.polarity, (device_class.flavour,))


def selection_figures(device_class, network, points, reference):
    current, charges = reference
    current_error, _ = verify_module.errors(network, network.thresholds[device_class.flavour], points,
                                            current, charges)
    return {"selection_worst_pct": 100 * float(np.max(current_error)),
            "selection_p99_pct": 100 * float(np.percentile(current_error, 99))}


def select(args=None):
    """Lambda and seed of each class by the worst current error of its stage B fit on the selection set.

    Lambda is chosen on the R class at tt of each polarity and kept for that polarity's other classes;
    every class tries every seed.
    """
    points = verify_module.selection_points()
    candidates = {}
    chosen = {}

    def run(device_classes, lambdas_of, label):
        tasks = []
        for device_class in device_classes:
            task = problem(device_class)
            tasks += [(device_class.name, task, lam, seed)
                      for lam in lambdas_of(device_class) for seed in train_module.SEEDS]
        results = train_module.run_fits(tasks, label)
        by_name = {device_class.name: device_class for device_class in device_classes}
        references = {device_class.name: verify_module.bsimcmg(device_class.corner, device_class.device, points)
                      for device_class in device_classes}
        for (name, _, lam, seed), (_, network, losses) in zip(tasks, results):
            device_class = by_name[name]
            reference = references[name]
            candidates.setdefault(name, []).append({
                "lambda": lam, "seed": seed, **selection_figures(device_class, network, points, reference),
                "training": losses["stage_b"]["training"], "validation": losses["stage_b"]["validation"]})
        for device_class in device_classes:
            chosen[device_class.name] = train_module.choose(candidates[device_class.name])
            best = chosen[device_class.name]
            print(f"select {device_class.name} lambda {best['lambda']:g} seed {best['seed']} "
                  f"selection worst {best['selection_worst_pct']:.2f}%", flush=True)

    first = [device_class for device_class in plan.classes() if device_class.chooses_lambda]
    run(first, lambda device_class: train_module.LAMBDAS, "select lambda")
    lambdas = {device_class.polarity: chosen[device_class.name]["lambda"] for device_class in first}
    others = [device_class for device_class in plan.classes() if not device_class.chooses_lambda]
    run(others, lambda device_class: (lambdas[device_class.polarity],), "select seed")

    lines = ["# Generated by zulu-finnet select (zulu_finnet/stages.py): lambda and seed of the least worst",
             f"# current error of the stage B fit on the {len(points)}-point selection set "
             f"(seed {verify_module.SELECTION_SEED}). Lambda is chosen on the {plan.LAMBDA_FLAVOUR} class at "
             f"{plan.LAMBDA_CORNER} of each polarity.", ""]
    for device_class in plan.classes():
        best = chosen[device_class.name]
        lines += [f"[{device_class.name}]", f"lambda = {best['lambda']!r}", f"seed = {best['seed']}",
                  f"selection_worst_pct = {best['selection_worst_pct']:.4g}", ""]
    SETTINGS.parent.mkdir(parents=True, exist_ok=True)
    SETTINGS.write_text("\n".join(lines))
    SELECTION.write_text(json.dumps({"generated_by": "zulu-finnet select (zulu_finnet/stages.py)",
                                     "selection_seed": verify_module.SELECTION_SEED,
                                     "selection_points": len(points), "candidates": candidates},
                                    indent=1) + "\n")


def fit_classes(device_classes, label, folder):
    """Fits of the given classes with their committed lambda and seed, saved under folder."""
    chosen = settings()
    tasks = [(device_class.name, problem(device_class), chosen[device_class.name]["lambda"],
              chosen[device_class.name]["seed"]) for device_class in device_classes]
    results = train_module.run_fits(tasks, label)
    folder.mkdir(parents=True, exist_ok=True)
    for (name, _, _, _), (stage_a, stage_b, losses) in zip(tasks, results):
        stage_a.save(folder / f"{name}.stage_a.json")
        stage_b.save(folder / f"{name}.json")
        (folder / f"{name}.losses.json").write_text(json.dumps(losses, indent=1) + "\n")
        print(f"{label} {name} validation MSE stage A {losses['stage_a']['validation']:.3g}, "
              f"stage B {losses['stage_b']['validation']:.3g}", flush=True)


def train(args=None):
    fit_classes(plan.classes(_device_corners(args)), "train", BUILD / "fit")


def freeze(args=None):
    for device_class in plan.classes():
        network = Network.load(BUILD / "fit" / f"{device_class.name}.json")
        network.save(WEIGHTS / f"{device_class.name}.json",
                     generator="zulu-finnet freeze (zulu_finnet/stages.py) from the stage B fit of zulu-finnet train")


def committed_network(device_class):
    try:
        return Network.load(WEIGHTS / f"{device_class.name}.json")
    except FileNotFoundError as error:
        raise StageFailure(str(error)) from error


def verify(args=None):
    from .device.dataset import full_grid

    classes = {}
    panels = {}
    drawings = []
    points = verify_module.unseen_points()
    fitted = _device_corners(args)
    for device_class in plan.classes():
        name = device_class.name
        device = device_class.device
        corner = device_class.corner
        networks = {"committed": committed_network(device_class)}
        if corner in fitted:
            networks["fresh_stage_a"] = Network.load(BUILD / "fit" / f"{name}.stage_a.json")
            networks["fresh_stage_b"] = Network.load(BUILD / "fit" / f"{name}.json")
        first = FIRST_RECIPE / f"{device_class.polarity}_{corner}.json"
        if device_class.chooses_lambda and first.is_file():
            networks["first_recipe"] = Network.load(first)
        standardised = STANDARDISED_STAGE_B / f"{name}.json"
        if standardised.is_file():
            networks["standardised_stage_b"] = Network.load(standardised)
        current, charges = verify_module.bsimcmg(corner, device, points)
        mirrored = verify_module.bsimcmg(corner, device, points[:, [0, 2, 1, 3]])
        entry = {"kit_asymmetry": verify_module.asymmetry(points, (current, charges), mirrored)}
        if corner not in fitted:
            entry["not_swept"] = f"this build sweeps and fits the classes of {', '.join(fitted)} only"
        reverse = points[:, 1] < points[:, 2]
        for label, network in networks.items():
            vth = network.thresholds[device.flavour]
            current_error, charge_error = verify_module.errors(network, vth, points, current, charges)
            entry[label] = verify_module.summary(points, current_error, charge_error)
            entry[label]["off_state"] = verify_module.off_state_median(network, vth, points, current)
            if label.startswith("fresh") or label == "committed":
                entry[label]["test_loss"] = verify_module.test_loss(network, vth, points, current, charges)
            for side, rows in (("forward", ~reverse), ("reverse", reverse)):
                entry[label][f"{side}_current_worst_pct"] = 100 * float(current_error[rows].max())
            if label == "committed":
                entry[label]["bands"] = verify_module.bands(points, current_error)
                entry[label]["input_weights"] = verify_module.input_weights(network)
                for key, nfins in (("grid", plan.TRAIN_NFINS), ("grid_nfin4", (4,))):
                    if corner not in fitted:
                        continue
                    grid = [full_grid(corner, device_class.polarity, device.flavour, nfin) for nfin in nfins]
                    entry[label][key] = verify_module.grid_worst(
                        network, vth, np.concatenate([g[0] for g in grid]), np.concatenate([g[1] for g in grid]),
                        np.concatenate([g[2] for g in grid], axis=1))
                entry["plots"] = device_plots(device_class, network, vth, points, current, current_error,
                                              charge_error, drawings, overlay=corner in fitted)
                panels.setdefault(device.flavour, {})[device_class.polarity, corner] = (
                    current_error, 1e18 * np.max(charge_error, axis=0) / points[:, 3])
                entry.update(exported_model_checks(device_class, network, vth))
        classes[name] = entry
        print(f"verify {name} current {entry['committed']['current_worst_pct']:.1f}% "
              f"charge {entry['committed']['charge_worst_aC_per_fin']:.2f} aC per fin", flush=True)
    target = BUILD / "reports" / "devices.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(classes, indent=1) + "\n")
    (BUILD / "reports" / "bounds.json").write_text(json.dumps(bounds.derivation(), indent=1) + "\n")
    flavour_histograms(panels, drawings)
    draw(drawings)
    release(classes)
    report.devices(run_name("verify"))
    failed = [f"{name} ({', '.join(entry['exported_failures'])})" for name, entry in classes.items()
              if entry["exported_failures"]]
    if failed:
        raise StageFailure(f"exported models fail their checks: {'; '.join(failed)}")


def flavour_histograms(panels, drawings):
    """The committed error histograms, one small PNG per flavour under reports/devices, added to `drawings`."""
    from .device import plots

    for flavour, by_class in panels.items():
        drawings.append(delayed(plots.flavour_histograms)(flavour, by_class, HISTOGRAMS / f"errors_{flavour}.png",
                                                          "zulu-finnet verify (zulu_finnet/device/plots.py)"))


def draw(drawings):
    """Draws the plots, each in a worker of its own."""
    if drawings:
        Parallel(n_jobs=min(pool.workers(), len(drawings)))(drawings)


def exported_model_checks(device_class, network, vth):
    """Playback of the compiled module against numpy, and the Gummel symmetry test through Vds = 0."""
    osdi = BUILD / "va" / f"{veriloga_module.module_name(network)}.osdi"
    rows = veriloga_module.playback_points(device_class.polarity, vth)
    playback = veriloga_module.playback_check(network, osdi, rows)
    symmetry = gummel.judge(gummel.run(network, osdi, vth))
    failures = [f"playback {key} {value:.2g}" for key, value in playback.items()
                if not value <= veriloga_module.PLAYBACK_TOLERANCE]
    if not symmetry["passed"]:
        failures.append("Gummel symmetry")
    return {"playback": playback, "gummel": symmetry, "exported_failures": failures}


def device_plots(device_class, network, vth, points, current, current_error, charge_error, drawings,
                 overlay=True):
    """Error histograms and, where the class is swept, the Id-Vg and Id-Vd overlays of one class, as PNG files
    under build/reports: their drawings are added to `drawings`, and their paths returned."""
    from .device import plots

    folder = BUILD / "reports" / "devices"
    folder.mkdir(parents=True, exist_ok=True)
    above = np.abs(current) > verify_module.CURRENT_FLOOR * points[:, 3]
    per_fin = 1e18 * np.max(charge_error, axis=0) / points[:, 3]
    histogram = folder / f"{device_class.name}_errors.png"
    drawings.append(delayed(plots.error_histograms)(device_class.name, current_error[above], per_fin, histogram))
    written = [histogram]
    if overlay:
        data = sweep_module.load(device_class.corner, device_class.device, 1)
        gate_curves, drain_curves = plots.curves_from_sweep(network, vth, data, 1)
        written.append(folder / f"{device_class.name}_overlay.png")
        drawings.append(delayed(plots.overlays)(device_class.name, gate_curves, drain_curves, written[-1]))
    return [str(path.relative_to(BUILD)) for path in written]


def device_status():
    target = BUILD / "reports" / "devices.json"
    if not target.is_file():
        raise StageFailure(f"device check missing: {target.relative_to(ROOT)}")
    return json.loads(target.read_text())


def export_classes(networks, folder=BUILD / "va"):
    """Verilog-A and OSDI of each network; returns the source paths by class name. Each openvaf run is a
    process of its own, and the threads that start them only wait."""
    sources, targets = {}, []
    for name, network in networks.items():
        module = veriloga_module.module_name(network)
        sources[name] = veriloga_module.export(network, folder / f"{module}.va")
        targets.append((sources[name], folder / f"{module}.osdi"))
    with ThreadPoolExecutor(max_workers=pool.workers()) as threads:
        list(threads.map(lambda pair: veriloga_module.compile(*pair), targets))
    return sources


def veriloga(args=None):
    networks = {device_class.name: committed_network(device_class) for device_class in plan.classes()}
    export_classes(networks)
    print(f"veriloga: {len(networks)} modules compiled", flush=True)


def release(status):
    """Copies the Verilog-A of every class that meets both device bounds to build/va/released."""
    released = BUILD / "va" / "released"
    if released.exists():
        shutil.rmtree(released)
    for device_class in plan.classes():
        if status[device_class.name]["committed"]["released"]:
            source = BUILD / "va" / f"{veriloga_module.module_name(committed_network(device_class))}.va"
            released.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, released / source.name)


def refit(args=None):
    """Retrains the named classes with their committed lambda and seed, and exports the fresh fit.

    The Verilog-A modules and the ANN netlists of the corner are remade from the fresh networks, so that
    a fault planted in dataset assembly or training reaches the cells.
    """
    corner = getattr(args, "corner", None) or "tt"
    flavours = tuple(getattr(args, "flavour", None) or plan.FLAVOURS)
    device_classes = [c for c in plan.classes((corner,)) if c.flavour in flavours]
    folder = BUILD / "refit"
    fit_classes(device_classes, "refit", folder)
    fresh = {c.name: Network.load(folder / f"{c.name}.json") for c in device_classes}
    export_classes(fresh)
    values = thresholds(corner)
    for device_class in device_classes:
        values[device_class.polarity, device_class.flavour] = fresh[device_class.name].thresholds[device_class.flavour]
    kit = Kit()
    for cell in plan.CELLS:
        netlist.write(kit, cell, corner, "ann", values)


def device_config(status):
    """Text of signoff/devices.toml: the bench over the three corners and two rows per released class."""
    kit = Kit()
    lines = ["# Generated by zulu-finnet sample (zulu_finnet/stages.py) from the device check; do not edit.",
             'include = "signoff/zulu.limits.toml"', ""]
    for corner in plan.CORNERS:
        header = kit.header(corner)
        lines += ["[[corner]]", f'name = "{corner}"', f'process = "{corner}"', f"vdd = {header.voltage:g}",
                  f"temp = {header.temperature:g}", ""]
    lines += ["[models]",
              'no_liberty = "the device bench holds each released device network to the device bounds at fresh '
              'BSIM-CMG points"', "", "[[bench]]", 'name = "devices"',
              'command = ".venv/bin/python -m zulu_finnet device-bench"', ""]
    draw = f"the bench's {verify_module.POINTS} points (seed {verify_module.BENCH_SEED})"
    bounds_of = (("current_worst_pct", 100 * verify_module.CURRENT_BOUND, "%",
                  f"worst current error at {draw}, share of max(|I|, 10 nA x NFIN)"),
                 ("charge_worst_aC_per_fin", 1e18 * verify_module.CHARGE_BOUND, "aC",
                  f"worst charge error of Qg, Qd and Qs at {draw}, per fin"))
    for device_class in plan.classes():
        if not status[device_class.name]["committed"]["released"]:
            continue
        for figure, bound, unit, about in bounds_of:
            lines += ["[[spec]]", f'name = "{device_class.name}_{figure}"', f'figure = "devices.{device_class.name}_{figure}"',
                      f"max = {bound:g}", f'unit = "{unit}"', f'about = "{about}"',
                      f'corners = ["{device_class.corner}"]',
                      f'reason = "the network of {device_class.name} models that corner only"', ""]
    return "\n".join(lines)


def device_bench(args=None):
    """The sign-off device bench: the classes of one corner at the bench's own draw of points, run afresh
    on BSIM-CMG through the sign-off tool's corner header, printed as "name = number" lines."""
    corner = os.environ.get("SIGNOFF_CORNER")
    header = os.environ.get("SIGNOFF_HEADER")
    if corner not in plan.CORNERS or not header or not Path(header).is_file():
        raise StageFailure(f"the device bench needs SIGNOFF_CORNER (one of {', '.join(plan.CORNERS)}) and "
                           f"SIGNOFF_HEADER naming a file; got {corner!r} and {header!r}")
    kit = Kit()
    points = verify_module.bench_points()
    for device_class in plan.classes((corner,)):
        network = committed_network(device_class)
        # Run directly, not through the cache, so that the bench simulates every time it is asked.
        result = pool.simulate(verify_module.job(kit, device_class.device, corner, points, header))
        current, charges = verify_module.parse(result, device_class.device, points)
        current_error, charge_error = verify_module.errors(
            network, network.thresholds[device_class.flavour], points, current, charges)
        figures = verify_module.summary(points, current_error, charge_error)
        print(f"{device_class.name}_current_worst_pct = {figures['current_worst_pct']:.4f}")
        print(f"{device_class.name}_charge_worst_aC_per_fin = {figures['charge_worst_aC_per_fin']:.4f}")


# CELLS
def thresholds(corner, folder=WEIGHTS):
    out = {}
    for device_class in plan.classes((corner,)):
        target = folder / f"{device_class.name}.json"
        try:
            network = Network.load(target)
        except FileNotFoundError as error:
            raise StageFailure(str(error)) from error
        out[device_class.polarity, device_class.flavour] = network.thresholds[device_class.flavour]
    return out


def netlists(args=None):
    kit = Kit()
    for corner in plan.CELL_CORNERS:
        for cell in plan.CELLS:
            for model in _models(args):
                netlist.write(kit, cell, corner, model, thresholds(corner) if model == "ann" else None)


def _scope(args):
    return getattr(args, "scope", None) or "full"


def _cells(scope, args=None):
    """(corner, cell) of a scope: every cell of the plan in the full one, the CI sample in the CI one; --cell
    names cells of the plan in place of either."""
    chosen = getattr(args, "cell", None)
    if chosen:
        unknown = sorted(set(chosen) - set(plan.CELLS))
        if unknown:
            raise StageFailure(f"no cell {', '.join(unknown)} in the plan")
        return [(corner, cell) for corner in plan.CELL_CORNERS for cell in plan.CELLS if cell in chosen]
    if scope == "ci":
        return list(plan.SAMPLE)
    return [(corner, cell) for corner in plan.CELL_CORNERS for cell in plan.CELLS]


def characterise(args=None, folder=BUILD):
    """Every cell of the scope at each corner on the chosen models, in shared rounds; the searches of the
    BSIM-CMG model start from the committed sample where it holds the entry. A cell that fails is named and
    the stage fails at its end."""
    kit = Kit()
    scope = _scope(args)
    chosen = _cells(scope, args)
    failed = {}
    for corner in dict.fromkeys(corner for corner, _ in chosen):
        cells = [cell for one, cell in chosen if one == corner]
        _, missed = characterise_module.characterise_corner(cells, corner, _models(args), kit, scope, folder,
                                                            Committed(SAMPLE))
        failed.update({f"{cell} at {corner}": reason for cell, reason in missed.items()})
    if failed:
        raise StageFailure("; ".join(f"{cell}: {reason}" for cell, reason in failed.items()))


def compare(args=None, folder=BUILD):
    """Every ANN table against BSIM-CMG on the grid and off it, the manifest of the CI sample's written
    tables, and the cell report."""
    if args is not None and getattr(args, "manifest", None):
        return judge_manifest(args.manifest, getattr(args, "every_arc", False))
    kit = Kit()
    scope = _scope(args)
    chosen = _cells(scope, args)
    for corner in dict.fromkeys(corner for corner, _ in chosen):
        header = kit.header(corner)
        delay_index = tuple(map(tuple, header.delay_index))
        constraint_index = tuple(map(tuple, header.constraint_index))
        full_index = {"clock_to_output": delay_index, "d_to_q": delay_index, "gated_clock": delay_index,
                      "setup_hold": constraint_index, "clock_gate_enable": constraint_index,
                      "min_pulse_width": (constraint_index[0], ())}
        # The off-grid runs of every cell of the corner share their rounds.
        rounds = pool.Rounds(f"compare {corner}")
        cells = [cell for one, cell in chosen if one == corner]
        for cell in cells:
            ann = characterise_module.load("ann", corner, cell, folder)
            reference = characterise_module.load("bsimcmg", corner, cell, folder)
            cm = bench.cell_model(kit, cell, corner, "bsimcmg")
            rounds.add(cell, offgrid_module.cell_task(cm, CELLS[cell], ann, reference, full_index))
        found, errors = rounds.run()
        print(rounds.summary(), flush=True)
        if errors:
            raise StageFailure("off-grid runs failed: " + "; ".join(f"{cell}: {error}" for cell, error in errors.items()))
        for cell in cells:
            offgrid_module.write(found[cell], corner, cell, folder)
            compare_module.run(corner, cell, folder, offgrid_module.tables_of(found[cell]))
    entries = [entry for corner, cell in plan.SAMPLE
               for entry in compare_module.manifest_entries(compare_module.load(corner, cell, folder))]
    target = folder / "compare" / "manifest.json"
    target.write_text(json.dumps(entries, indent=1) + "\n")
    if folder == BUILD:
        (folder / "compare" / "run.txt").write_text(run_name("compare") + "\n")
        report.cells()


class _FreshArcs(dict):
    """The ANN arcs of one cell, each simulated afresh from the BSIM-CMG arc when first asked for."""

    def __init__(self, cm, spec, reference):
        super().__init__()
        self.cm, self.spec, self.reference = cm, spec, reference

    def __contains__(self, name):
        return name in self.reference["arcs"]

    def __missing__(self, name):
        arc = self.reference["arcs"][name]
        tables, failures = PROCEDURES[arc["procedure"]].remeasure(self.cm, self.spec, arc)
        self[name] = {"procedure": arc["procedure"], "tables": tables, "failures": failures}
        return self[name]


def judge_manifest(path, every_arc=False):
    """The fault check: the ANN arcs of the committed manifest, simulated afresh, against BSIM-CMG.

    Arcs are simulated in the registry's order, clock to output first, and the check stops after the first
    arc that misses, since the verdict is then known; every_arc simulates and prints them all."""
    source = ROOT / path
    if not source.is_file():
        raise StageFailure(f"manifest missing: {path}")
    entries = json.loads(source.read_text())
    kit = Kit()
    references, fresh = {}, {}

    def loader(model, corner, cell):
        if (corner, cell) not in references:
            references[corner, cell] = characterise_module.load("bsimcmg", corner, cell)
        if model == "bsimcmg":
            return references[corner, cell]
        if (corner, cell) not in fresh:
            cm = bench.cell_model(kit, cell, corner, "ann")
            fresh[corner, cell] = {"arcs": _FreshArcs(cm, CELLS[cell], references[corner, cell])}
        return fresh[corner, cell]

    judged = []
    try:
        misses, unjudged = compare_module.judge_manifest(entries, loader, stop_at_first_miss=not every_arc,
                                                         judged=judged)
    except (ValueError, FileNotFoundError) as error:
        raise StageFailure(str(error)) from error
    if every_arc:
        for entry, error in judged:
            if "worst_ps" in error:
                print(f"judged: {entry} worst {error['worst_ps']:+.2f} ps ({error['worst_pct']:+.1f}%) at "
                      f"{error['index_1']:g}, {error['index_2']:g}, {error['bound_used']:.2f} of the bound", flush=True)
    for entry, error in misses:
        parts = []
        if "worst_ps" in error:
            parts.append(f"{error['worst_ps']:+.2f} ps ({error['worst_pct']:+.1f}%) "
                         f"at {error['index_1']:g} ps, {error['index_2']:g}")
        if "not_measured" in error:
            parts.append(f"not measured at {error['not_measured']} points: {error['reason']}")
        print(f"arc beyond bound: {entry} {'; '.join(parts)}", flush=True)
    for entry in unjudged:
        print(f"not simulated, an earlier arc already misses: {entry}", flush=True)
    if misses:
        raise StageFailure(f"{len(misses)} of {len(entries)} manifest tables miss the bound"
                           + (f" ({len(unjudged)} not simulated)" if unjudged else ""))
    print(f"all {len(entries)} manifest tables meet the bound", flush=True)


def liberty(args=None, folder=BUILD):
    """One Liberty file a cell, model and corner, each read and checked by the tools. The libraries are
    written and checked side by side in threads, which only wait for the tools' processes; the first
    failure in the order of the cells is raised once all have ended."""
    kit = Kit()
    libraries = [(corner, cell, model) for corner, cell in _cells(_scope(args), args) for model in _models(args)]
    with ThreadPoolExecutor(max_workers=pool.workers()) as threads:
        list(threads.map(lambda one: cell_library(kit, *one, folder), libraries))


def cell_library(kit, corner, cell, model, folder):
    data = characterise_module.load(model, corner, cell, folder)
    keep = None
    if model == "ann":
        keep = compare_module.load(corner, cell, folder)
    built = liberty_cell(kit, cell, data, keep)
    target = folder / "lib" / model / corner / f"{cell}.lib"
    target.parent.mkdir(parents=True, exist_ok=True)
    library_name = f"zulu_finnet_{model}_{corner}_{cell.removesuffix(CELL_SUFFIX)}"
    liberty_module.write_library(target, kit.header(corner), library_name, [built], f"{GENERATOR} liberty")
    liberty_module.check_with_opensta([target])
    liberty_module.check_with_yosys([target])
    if any(constraint.pin == "D" for constraint in CELLS[cell].constraints):
        one_flop(built, target)
    if CELLS[cell].group == "clock_gate":
        clock_gate_check(built, target)
    # An ANN library holds only the pulse widths that meet the bound; the others are on the pending list.
    if any(timing.timing_type == "min_pulse_width" for pin in built.pins for timing in pin.timings):
        pulse_width_check(built, target)
    elif CELLS[cell].pulses and model == "bsimcmg":
        raise StageFailure(f"{target.name}: the cell's pulse widths are not in its library")
    slew_limits(built, target)


# Both off the constraint grid, so OpenSTA interpolates on both axes.
ONE_FLOP_SLEWS = (30.0, 60.0)


def one_flop(built, target):
    """OpenSTA on a one-flop design: D is a checked endpoint wherever the library holds its setup and hold,
    each at the library's table interpolated at the slews set (30 ps on D, 60 ps on CLK)."""
    from .liberty import interpolate
    from .liberty.tools import one_flop_checks, one_flop_design

    spec = CELLS[built.name]
    design = target.with_suffix(".one_flop.v")
    design.write_text(one_flop_design(built.name, spec.inputs, spec.clock, "D", spec.output))
    found = one_flop_checks(target, design, *ONE_FLOP_SLEWS)
    expected = {}
    for timing in built.pin("D").timings:
        check = timing.timing_type.split("_")[0]
        for table_name, table in timing.tables.items():
            edge = table_name.split("_")[0]
            if (check, edge) in expected:
                raise StageFailure(f"{target.name}: D holds more than one {check} {edge} table")
            expected[check, edge] = interpolate(table, *ONE_FLOP_SLEWS)
    rows = {}
    for key, value in sorted(found.items()):
        want = expected.get(key)
        if (value is None) != (want is None) or (value is not None and abs(value - want) > 1e-3):
            raise StageFailure(f"{target.name}: OpenSTA's library {key[0]} time for a {key[1]} D is {value}, the "
                               f"library's table gives {want}")
        rows[f"{key[0]} {key[1]}"] = value
    target.with_suffix(".one_flop.json").write_text(json.dumps(rows, indent=1) + "\n")


# The slew set just past a pin's max_transition, in the library's time unit (ps).
PAST_LIMIT = 1.0


def slew_limits(built, target):
    """OpenSTA on a one-cell design: with every input at its max_transition no pin is a max slew violator,
    and with any one input 1 ps past it that pin, and only that pin, is reported with its own limit."""
    from .liberty.tools import one_cell_design, slew_violations

    spec = CELLS[built.name]
    design = target.with_suffix(".one_cell.v")
    design.write_text(one_cell_design(built.name, spec.inputs, spec.output))
    limits = {pin: built.pin(pin).max_transition for pin in spec.inputs}
    rows = {}
    for moved in (None, *spec.inputs):
        slews = {pin.lower(): limit + (PAST_LIMIT if pin == moved else 0.0) for pin, limit in limits.items()}
        found = slew_violations(target, design, spec.clock.lower(), slews)
        want = {} if moved is None else {f"flop/{moved}": (limits[moved], limits[moved] + PAST_LIMIT)}
        case = "every input at its max_transition" if moved is None else \
            f"{moved} {PAST_LIMIT:g} ps past its max_transition"
        if set(found) != set(want) or any(abs(found[pin][k] - want[pin][k]) > 1e-3 for pin in want for k in (0, 1)):
            raise StageFailure(f"{target.name}: with {case} OpenSTA reports the max slew violators {found}, where "
                               f"{want} was expected")
        rows[case] = {pin: list(values) for pin, values in found.items()}
    target.with_suffix(".slew_limit.json").write_text(json.dumps(rows, indent=1) + "\n")


def clock_gate_check(built, target):
    """OpenSTA on a one-cell design of a clock gate: the setup and hold of a rising and a falling enable (and
    test) pin, with the pins of its `when` held by case analysis, are checked at a clock gating-check
    end-point with the library's tables interpolated at the slews set (30 ps on the pin, 60 ps on CLK). The
    enable pin must hold a check that OpenSTA times."""
    from .liberty import LibertyError, interpolate
    from .liberty.tools import case_levels, clock_gate_checks, one_cell_design

    spec = CELLS[built.name]
    design = target.with_suffix(".one_cell.v")
    design.write_text(one_cell_design(built.name, spec.inputs, spec.output))
    rows = {}
    for pin in built.pins:
        if pin.clock_gate not in ("enable", "test"):
            continue

        # written tables
        expected, whens = {}, set()
        for timing in pin.timings:
            if timing.timing_type not in ("setup_rising", "hold_rising"):
                raise StageFailure(f"{target.name}: the clock gate's {pin.name} holds a {timing.timing_type} arc")
            whens.add(timing.when)
            check = timing.timing_type.split("_")[0]
            for table_name, table in timing.tables.items():
                expected[check, table_name.split("_")[0]] = interpolate(table, *ONE_FLOP_SLEWS)
        if len(whens) > 1:
            raise StageFailure(f"{target.name}: the checks at {pin.name} hold different conditions {sorted(whens)}")

        # OpenSTA
        try:
            levels = case_levels(whens.pop() if whens else None)
            found = clock_gate_checks(target, design, pin.name, *ONE_FLOP_SLEWS, levels)
        except LibertyError as error:
            raise StageFailure(f"{target.name}: {error}") from error
        if pin.clock_gate == "enable" and all(value is None for value in found.values()):
            raise StageFailure(f"{target.name}: OpenSTA checks no setup or hold at the clock gate's enable "
                               f"flop/{pin.name}")
        for key, value in sorted(found.items()):
            want = expected.get(key)
            if (value is None) != (want is None) or (value is not None and abs(value - want) > 1e-3):
                raise StageFailure(f"{target.name}: OpenSTA's clock gating {key[0]} time for a {key[1]} {pin.name} "
                                   f"is {value}, the library's table gives {want}")
        rows[pin.name] = {"levels": levels}
        rows[pin.name].update({f"{check} {edge}": value for (check, edge), value in sorted(found.items())})
    if not any(built.pin(name).clock_gate == "enable" for name in rows):
        raise StageFailure(f"{target.name}: the cell has no clock gate enable pin to check")
    target.with_suffix(".clock_gate.json").write_text(json.dumps(rows, indent=1) + "\n")


def pulse_width_check(built, target):
    """OpenSTA on a one-cell design whose pulsed pin is a clock with a 60 ps and a 200 ps transition: for every
    written min_pulse_width table, a pulse 0.5 ps under the table's width at that slew is the one violation
    reported, a pulse 0.5 ps over it is none, and OpenSTA's required width is the table's."""
    from .liberty import LibertyError, interpolate
    from .liberty.tools import PULSE_MARGIN, PULSE_SLEWS, one_cell_design, pulse_width_violations

    spec = CELLS[built.name]
    design = target.with_suffix(".one_cell.v")
    design.write_text(one_cell_design(built.name, spec.inputs, spec.output))
    rows = {}
    for pin in built.pins:
        for timing in pin.timings:
            if timing.timing_type != "min_pulse_width":
                continue
            passes_to = [other.name for other in built.pins for arc in other.timings
                         if arc.related_pin == pin.name and arc.timing_type.startswith("combinational")]
            for table_name, table in sorted(timing.tables.items()):
                sense = {"rise_constraint": "high", "fall_constraint": "low"}[table_name]
                key = (f"flop/{pin.name}", sense)
                for slew in PULSE_SLEWS:
                    width = interpolate(table, slew)
                    case = {"width": width}
                    for label, pulse in (("under", width - PULSE_MARGIN), ("over", width + PULSE_MARGIN)):
                        try:
                            least, violators = pulse_width_violations(target, design, pin.name, slew, sense, pulse,
                                                                      passes_to)
                        except LibertyError as error:
                            raise StageFailure(f"{target.name}: {error}") from error
                        want = {key} if label == "under" else set()
                        if set(least) != {key} or set(violators) != want or abs(least[key][0] - width) > 1e-3 \
                                or abs(least[key][1] - pulse) > 1e-3 or any(violators[k] != least[k] for k in want):
                            raise StageFailure(f"{target.name}: with a {sense} pulse of {pulse:.4f} ps on {pin.name} "
                                               f"at {slew:g} ps OpenSTA reports the check {least} and the violators "
                                               f"{violators}, where the library's width is {width:.4f} ps")
                        case[label] = {"required": least[key][0], "actual": least[key][1],
                                       "violated": bool(violators)}
                    rows[f"{pin.name} {sense} pulse at {slew:g} ps"] = case
    if not rows:
        raise StageFailure(f"{target.name}: the cell holds no min_pulse_width table to check")
    target.with_suffix(".pulse_width.json").write_text(json.dumps(rows, indent=1) + "\n")


def borrow(args=None):
    """The time-borrowing path, timed by OpenSTA with the ANN libraries and simulated by ngspice on the
    BSIM-CMG netlists; an accuracy gate, so a path delay outside the bound fails."""
    try:
        result = borrow_module.run(Kit(), run=run_name("borrow"))
    except (borrow_module.PathError, bench.measure.MeasureError, pool.SimulationError, FileNotFoundError, ValueError,
            liberty_module.LibertyError) as error:
        raise StageFailure(f"borrowing path: {error}") from error
    for edge, row in result["edges"].items():
        print(f"borrowing path, {edge} at capture/D: OpenSTA {row['sta_ps']:.2f} ps, ngspice {row['spice_ps']:.2f} ps "
              f"({row['error_pct']:+.1f}%, bound {100 * borrow_module.BOUND:g}%); borrowed {row['sta_borrowed_ps']:.2f} "
              f"and {row['spice_borrowed_ps']:.2f} ps", flush=True)
    report.cells()
    missed = [edge for edge, row in result["edges"].items() if not row["meets"]]
    if missed:
        raise StageFailure(f"the borrowing path misses the {100 * borrow_module.BOUND:g}% bound for the "
                           f"{' and '.join(missed)} edge at capture/D")


def sample(args=None):
    """The CI sample, built as CI builds it (its cut constraint index) from the main job's cache, into
    build/sample; its Liberty files and manifest are the committed ones."""
    ci_args = _ci_args(args)
    folder = BUILD / "sample"
    characterise(ci_args, folder)
    compare(ci_args, folder)
    liberty(ci_args, folder)
    for corner, cell in plan.SAMPLE:
        for model in plan.MODELS:
            source = folder / "lib" / model / corner / f"{cell}.lib"
            target = SAMPLE / model / corner / f"{cell}.lib"
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, target)
    shutil.copy(folder / "compare" / "manifest.json", MANIFEST)
    DEVICE_CONFIG.write_text(device_config(device_status()))


def _ci_args(args):
    import argparse

    values = dict(vars(args)) if args is not None else {}
    values["scope"] = "ci"
    return argparse.Namespace(**values)


def pending(args=None):
    status = device_status()
    # The main job's manifest is its CI sample's; CI's is its own build's.
    built = BUILD / "sample" / "compare" / "manifest.json"
    if not built.is_file():
        built = BUILD / "compare" / "manifest.json"
    problems = pending_module.check(status, BUILD / "compare", MANIFEST, built)
    if not DEVICE_CONFIG.is_file() or DEVICE_CONFIG.read_text() != device_config(status):
        problems.append(f"{DEVICE_CONFIG.relative_to(ROOT)} does not hold exactly the released classes of the "
                        "device check; run the main job and commit")
    print(pending_module.printed(), flush=True)
    if problems:
        raise StageFailure("; ".join(problems))


# JOBS
def _timed(stages, args):
    for stage in stages:
        began = time.perf_counter()
        stage(args)
        print(f"stage {stage.__name__} took {time.perf_counter() - began:.0f} s", flush=True)


def ci(args=None):
    _timed((sweep, train, veriloga, verify, netlists, characterise, compare, liberty, borrow, pending), _ci_args(args))


def main_job(args=None):
    _timed((sweep, select, train, freeze, veriloga, verify, netlists, characterise, compare, liberty, borrow,
            sample, pending), args)


def rounding(args=None):
    """Retrains each network with every standardised input scaled by one unit in the last place."""
    chosen = settings()
    lines = ["<!-- Generated by zulu-finnet rounding (zulu_finnet/stages.py). Do not edit. -->",
             "# Rounding study", "",
             f"Made by {run_name('rounding')}. Each network is trained twice with its committed lambda and "
             "seed, once as it is and once with every standardised training input multiplied by 1 + 2^-52, "
             "which stands in for the last-bit differences of another CPU's kernels. The errors are taken "
             "at the unseen points of the device check. The study is run on the classes that choose lambda "
             f"({plan.LAMBDA_FLAVOUR} at {plan.LAMBDA_CORNER}).", "",
             "| Network | Largest weight change, stage A | Largest weight change, stage B | "
             "Current worst, as is | Current worst, perturbed | Charge worst, as is (aC/fin) | "
             "Charge worst, perturbed (aC/fin) |",
             "|---|---|---|---|---|---|---|"]
    points = verify_module.unseen_points()
    for device_class in plan.classes():
        if not device_class.chooses_lambda:
            continue
        entry = chosen[device_class.name]
        runs = [train_module.fit(device_class.corner, device_class.polarity, (device_class.flavour,),
                                 entry["lambda"], entry["seed"], perturb=perturb)
                for perturb in (False, True)]
        current, charges = verify_module.bsimcmg(device_class.corner, device_class.device, points)
        figures = []
        for stage_a, stage_b, _ in runs:
            current_error, charge_error = verify_module.errors(
                stage_b, stage_b.thresholds[device_class.flavour], points, current, charges)
            figures.append(verify_module.summary(points, current_error, charge_error))
        change_a = max(abs(a - b) for a, b in zip(*(flatten(run[0]) for run in runs)))
        change_b = max(abs(a - b) for a, b in zip(*(flatten(run[1]) for run in runs)))
        lines.append(f"| {device_class.name} | {change_a:.3g} | {change_b:.3g} | "
                     f"{figures[0]['current_worst_pct']:.2f}% | {figures[1]['current_worst_pct']:.2f}% | "
                     f"{figures[0]['charge_worst_aC_per_fin']:.3f} | {figures[1]['charge_worst_aC_per_fin']:.3f} |")
    (ROOT / "reports" / "rounding.md").write_text("\n".join(lines) + "\n")


def flatten(network):
    from .device.mlp import flatten as flat

    return flat(network.layers)
