from pathlib import Path
from string import Template

import numpy as np

from .. import pool
from ..kit import Kit
from ..paths import DECKS
from .sweep import GRID, LENGTH, _value

POINT_SEED = 7
POINTS = 500
SELECTION_SEED = 11
SELECTION_POINTS = 300
NFINS = (1, 2, 3, 4)
SELECTION_NFINS = (1, 2, 3)
BENCH_SEED = 13
GRID_CLEARANCE = 0.005
CURRENT_BOUND = 0.05
CURRENT_FLOOR = 10e-9
CHARGE_BOUND = 0.4e-18
OFF_DRIVE = 0.1
OFF_CURRENT = 1e-12

# STRATIFIED DRAW
DRAW_VDS_BINS = (0.0, 0.05, 0.2, 0.8)
DRIVE_BINS = (0.1, 0.45)
BIN_LEAST = 30
EDGE_SHARE = 10
EDGE_NEAR = (0.005, 0.025)
REPORT_VDS_BINS = (0.0, 0.02, 0.05, 0.1, 0.2, 0.8)


def gate_drive(points):
    """Vg less the lower of Vd and Vs, the gate-source voltage of the frame the network sees."""
    return points[:, 0] - np.minimum(points[:, 1], points[:, 2])


def drive_bin(drive):
    return np.digitize(drive, DRIVE_BINS)


def vds_bin(vds, edges):
    """Index of the |Vds| band of each point; the last band includes its upper edge."""
    index = np.searchsorted(edges, np.abs(vds), side="right") - 1
    return np.clip(index, 0, len(edges) - 2)


def _draw_bin(triples):
    triples = np.atleast_2d(triples)
    vds = np.abs(triples[:, 1] - triples[:, 2])
    drive = triples[:, 0] - np.minimum(triples[:, 1], triples[:, 2])
    return vds_bin(vds, DRAW_VDS_BINS) * (len(DRIVE_BINS) + 1) + drive_bin(drive)


def unseen_points(count=POINTS, seed=POINT_SEED, nfins=NFINS, grid=GRID):
    """Bias points (vg, vd, vs, nfin) in the n-type frame, none within 5 mV of a grid line.

    Every |Vds| band by gate-drive band holds at least 30 points, one point in ten lies within 5 to
    25 mV of two or three faces of the cube, and half of the points have Vd < Vs.
    """
    rng = np.random.default_rng(seed)
    step = grid[1] - grid[0]
    low, high = float(grid[0]), float(grid[-1])
    bins = len(DRAW_VDS_BINS) - 1
    cells = bins * (len(DRIVE_BINS) + 1)

    def off_grid(v):
        nearest = np.round((v - low) / step) * step + low
        return bool(np.all(np.abs(v - nearest) >= GRID_CLEARANCE))

    edges = count // EDGE_SHARE
    triples = []

    # EDGE AND CORNER POINTS
    while len(triples) < edges:
        v = rng.uniform(low, high, 3)
        for axis in rng.choice(3, size=int(rng.choice((2, 3))), replace=False):
            inset = rng.uniform(*EDGE_NEAR)
            v[axis] = low + inset if rng.random() < 0.5 else high - inset
        if off_grid(v):
            triples.append(v)

    # BAND QUOTAS
    filled = np.bincount(_draw_bin(np.array(triples)), minlength=cells) if triples else np.zeros(cells, int)
    needed = int(np.sum(np.maximum(BIN_LEAST - filled, 0)))
    if len(triples) + needed > count:
        raise ValueError(f"{count} points cannot hold {BIN_LEAST} in each of {cells} bands and {edges} edge points")
    for cell in range(cells):
        while filled[cell] < BIN_LEAST:
            v = rng.uniform(low, high, 3)
            if off_grid(v) and _draw_bin(v)[0] == cell:
                triples.append(v)
                filled[cell] += 1

    # THE REST, UNIFORM
    while len(triples) < count:
        v = rng.uniform(low, high, 3)
        if off_grid(v):
            triples.append(v)

    triples = np.array(triples)
    reverse = np.zeros(count, bool)
    reverse[rng.permutation(count)[:count // 2]] = True
    upper = np.maximum(triples[:, 1], triples[:, 2])
    lower = np.minimum(triples[:, 1], triples[:, 2])
    vd = np.where(reverse, lower, upper)
    vs = np.where(reverse, upper, lower)
    nfin = rng.choice(np.asarray(nfins, float), size=count)
    return np.stack([triples[:, 0], vd, vs, nfin], axis=1)


def selection_points():
    """The off-grid selection set: drawn as the unseen points, with its own seed and NFIN 1 to 3."""
    return unseen_points(SELECTION_POINTS, SELECTION_SEED, SELECTION_NFINS)


def bench_points():
    """The sign-off device bench's own draw: drawn as the unseen points, with its own seed."""
    return unseen_points(POINTS, BENCH_SEED, NFINS)


def deck(kit, device, corner, points, header=None):
    """The operating points of one device class; with header, the models and temperature come from that
    file (the sign-off tool's corner header) instead of the kit's model card."""
    sign = device.sign
    lines = []
    saves = []
    for k, (vg, vd, vs, nfin) in enumerate(points):
        lines += [f"VG{k} g{k} 0 dc {sign * vg:.6f}", f"VD{k} d{k} 0 dc {sign * vd:.6f}",
                  f"VS{k} s{k} 0 dc {sign * vs:.6f}",
                  f"N{k} d{k} g{k} s{k} 0 {device.model} l={LENGTH} nfin={int(nfin)}"]
        saves.append(f"save i(vd{k}) @n{k}[qg] @n{k}[qd] @n{k}[qs]")
    references = []
    for nfin in sorted({int(n) for n in points[:, 3]}):
        references.append(f"NZ{nfin} 0 0 0 0 {device.model} l={LENGTH} nfin={nfin}")
        saves.append(f"save @nz{nfin}[qg] @nz{nfin}[qd] @nz{nfin}[qs]")
    if header is None:
        setup = f".include {kit.model_card(corner).name}\n.temp {_value(kit.header(corner).temperature)}"
    else:
        setup = f".include {Path(header).name}"
    return Template((DECKS / "device_points.sp").read_text()).substitute(
        model=device.model, corner=corner, count=len(points), polarity=device.polarity,
        sign=int(sign), setup=setup, devices="\n".join(lines),
        references="\n".join(references), saves="\n".join(saves))


def job(kit, device, corner, points, header=None):
    files = (kit.model_card(corner),) if header is None else (Path(header),)
    return pool.Job(deck=deck(kit, device, corner, points, header), files=files,
                    osdi=(kit.osdi(),), outputs=("op.raw",),
                    name=f"unseen points {device.model} {corner}")


def parse(result, device, points):
    """BSIM-CMG current into the drain and Qg, Qd, Qs less their zero-bias values, in the n-type frame."""
    plot = result["op.raw"]
    sign = device.sign
    n = len(points)
    current = np.array([-sign * plot[f"i(vd{k})"][0] for k in range(n)])
    charges = np.empty((3, n))
    for k, nfin in enumerate(points[:, 3]):
        for t, terminal in enumerate("gds"):
            value = plot[f"@n{k}[q{terminal}]"][0] - plot[f"@nz{int(nfin)}[q{terminal}]"][0]
            charges[t, k] = sign * value
    return current, charges


def bsimcmg(corner, device, points, kit=None):
    kit = kit or Kit()
    result = pool.run_all([job(kit, device, corner, points)])[0]
    return parse(result, device, points)


def errors(network, vth, points, current, charges):
    """Current error as a share of max(|I|, floor x NFIN) and charge errors in coulombs."""
    vg, vd, vs, nfin = points.T
    predicted, predicted_charges = network.evaluate(vg - vs, vd - vs, -vs, nfin, vth)
    current_error = np.abs(predicted - current) / np.maximum(np.abs(current), CURRENT_FLOOR * nfin)
    charge_error = np.abs(predicted_charges[:3] - charges)
    return current_error, charge_error


def summary(points, current_error, charge_error):
    """Worst and 99th-percentile errors, the worst points, and the verdict against both bounds."""
    nfin = points[:, 3]
    per_fin = charge_error / nfin
    worst_current = int(np.argmax(current_error))
    worst_charge = np.unravel_index(int(np.argmax(per_fin)), per_fin.shape)
    out = {
        "points": int(len(points)),
        "current_worst_pct": 100 * float(current_error[worst_current]),
        "current_p99_pct": 100 * float(np.percentile(current_error, 99)),
        "current_worst_point": [round(float(v), 4) for v in points[worst_current]],
        "charge_worst_aC_per_fin": 1e18 * float(per_fin[worst_charge]),
        "charge_p99_aC_per_fin": 1e18 * float(np.percentile(per_fin, 99)),
        "charge_worst_terminal": "gds"[worst_charge[0]],
        "charge_worst_point": [round(float(v), 4) for v in points[worst_charge[1]]],
    }
    out["current_meets"] = bool(np.all(current_error <= CURRENT_BOUND))
    out["charge_meets"] = bool(np.all(per_fin <= CHARGE_BOUND))
    out["released"] = out["current_meets"] and out["charge_meets"]
    return out


def off_state_median(network, vth, points, current):
    """Median of |I_ann - I_bsim| / |I_bsim| where the gate drive is under 0.1 V and |I_bsim| is over 1 pA per fin."""
    vg, vd, vs, nfin = points.T
    off = (gate_drive(points) < OFF_DRIVE) & (np.abs(current) > OFF_CURRENT * nfin)
    if not np.any(off):
        raise ValueError("no off-state point above 1 pA per fin")
    predicted, _ = network.evaluate(vg - vs, vd - vs, -vs, nfin, vth)
    share = np.abs(predicted[off] - current[off]) / np.abs(current[off])
    return {"median_pct": 100 * float(np.median(share)), "points": int(off.sum())}


def bands(points, current_error):
    """Worst current error and point count in each |Vds| band by gate-drive band."""
    vds = points[:, 1] - points[:, 2]
    rows = vds_bin(vds, REPORT_VDS_BINS)
    columns = drive_bin(gate_drive(points))
    table = []
    for row in range(len(REPORT_VDS_BINS) - 1):
        line = []
        for column in range(len(DRIVE_BINS) + 1):
            select = (rows == row) & (columns == column)
            line.append({"points": int(select.sum()),
                         "worst_pct": 100 * float(current_error[select].max()) if select.any() else None})
        table.append(line)
    return table


def grid_worst(network, vth, points, current, charges):
    """Worst current and charge errors over grid points, as for the unseen points."""
    current_error, charge_error = errors(network, vth, points, current, charges)
    out = summary(points, current_error, charge_error)
    return {key: out[key] for key in ("points", "current_worst_pct", "current_worst_point",
                                      "charge_worst_aC_per_fin", "charge_worst_point")}


def input_weights(network):
    """Norm of the first-layer weights of each input, on the standardised input and per unit of the input.

    The inputs are Vgs, Vds, Vbs (V), NFIN and the threshold (V).
    """
    weights = network.layers[0][0]
    standard = np.linalg.norm(weights, axis=0)
    names = ("vgs", "vds", "vbs", "nfin", "vth")
    return {name: {"standardised": float(standard[k]), "per_unit": float(standard[k] / network.input_scale[k]),
                   "share": float(standard[k] / standard.sum())} for k, name in enumerate(names)}


def test_loss(network, vth, points, current, charges):
    """MSE of the standardised network outputs at the unseen points, each point taken into its Vd >= Vs frame."""
    from .dataset import conversion_targets, thermal_voltage

    vg, vd, vs, nfin = points.T
    swap = vd < vs
    source = np.where(swap, vd, vs)
    drain = np.where(swap, vs, vd)
    frame_current = np.where(swap, -current, current)
    frame_charges = np.stack([charges[0], np.where(swap, charges[2], charges[1]),
                              np.where(swap, charges[1], charges[2])])
    vds = drain - source
    targets, mask = conversion_targets(frame_current, frame_charges, vds, nfin, network.conductance,
                                       thermal_voltage(network.settings["temperature"]))
    standard = np.where(mask, (np.nan_to_num(targets) - network.output_b) / network.output_a, 0.0)
    inputs = np.stack([vg - source, vds, -source, nfin, np.full(len(points), vth)], axis=1)
    y = network.raw(inputs)
    return float(np.sum(((y - standard) * mask) ** 2) / np.count_nonzero(mask))


def asymmetry(points, measured, mirrored):
    """How far the model itself is from Id(Vg, Vd, Vs) = -Id(Vg, Vs, Vd) with Qd and Qs exchanged."""
    current, charges = measured
    current_m, charges_m = mirrored
    nfin = points[:, 3]
    current_gap = np.abs(current + current_m) / np.maximum(np.abs(current), CURRENT_FLOOR * nfin)
    charge_gap = np.max(np.abs(np.stack([charges[0] - charges_m[0], charges[1] - charges_m[2],
                                         charges[2] - charges_m[1]])), axis=0) / nfin
    return {"current_worst_pct": 100 * float(current_gap.max()),
            "charge_worst_aC_per_fin": 1e18 * float(charge_gap.max())}
