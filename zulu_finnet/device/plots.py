from pathlib import Path

import numpy as np
from matplotlib import rcParams
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from .sweep import GRID
from .verify import CHARGE_BOUND, CURRENT_BOUND

CHARGE_BOUND_AC = 1e18 * CHARGE_BOUND
BINS = 40
FIGURE_SIZE = (10.0, 4.0)
RESOLUTION = 110
SMALL_SIZE = (8.0, 4.5)
SMALL_RESOLUTION = 72
# Errors above 1.5 times the bound are drawn in the last bin.
SHARE_AXIS = 1.5


def _values(name, values):
    values = np.asarray(values, float)
    if values.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds non-finite values")
    return values


def _panels(title):
    figure = Figure(figsize=FIGURE_SIZE)
    FigureCanvasAgg(figure)
    figure.suptitle(title)
    return figure, figure.subplots(1, 2)


def _save(figure, target):
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(target, format="png", dpi=RESOLUTION)
    return target


def _bound_lines(axes, values, bound, label):
    axes.axvline(bound, color="tab:red", linestyle="--", label=label)
    if values.min() < 0:
        axes.axvline(-bound, color="tab:red", linestyle="--")


# ERROR HISTOGRAMS
def error_histograms(flavour, current_error, charge_error_aC, target):
    """Histograms of the current and charge errors of one device class, written as a PNG to target.

    flavour names the class in the title, e.g. "nmos_rvt_tt". current_error holds the current error as a
    share of the BSIM-CMG current, only for the points whose BSIM-CMG current is above the 10 nA x NFIN
    floor: the caller drops the others. charge_error_aC is in aC per fin, either one value per point
    (already the worst of Qg, Qd and Qs) or rows (Qg, Qd, Qs) of shape (3, points), of which the worst
    magnitude is taken. Returns the path written.
    """
    current = 100 * _values("current error", current_error).ravel()
    charge = _values("charge error", charge_error_aC)
    if charge.ndim == 2 and charge.shape[0] == 3:
        charge = np.max(np.abs(charge), axis=0)
    elif charge.ndim != 1:
        raise ValueError(f"charge error must have one value per point or shape (3, points), not {charge.shape}")

    figure, (left, right) = _panels(flavour)

    # CURRENT
    left.hist(current, bins=BINS, color="tab:blue")
    _bound_lines(left, current, 100 * CURRENT_BOUND, f"bound {100 * CURRENT_BOUND:g}%")
    left.set_xlabel("current error (%)")
    left.set_ylabel("points")
    left.set_title(f"Id above 10 nA x NFIN: {current.size} points, worst {np.max(np.abs(current)):.2f}%",
                   fontsize="medium")
    left.legend(fontsize="small")

    # CHARGE
    right.hist(charge, bins=BINS, color="tab:green")
    _bound_lines(right, charge, CHARGE_BOUND_AC, f"bound {CHARGE_BOUND_AC:g} aC")
    right.set_xlabel("worst of Qg, Qd, Qs error (aC per fin)")
    right.set_ylabel("points")
    right.set_title(f"charges: {charge.size} points, worst {np.max(np.abs(charge)):.3f} aC", fontsize="medium")
    right.legend(fontsize="small")

    return _save(figure, target)


def flavour_histograms(flavour, panels, target, generator):
    """One figure for a flavour: a panel per polarity (rows) and corner (columns), each with the current
    and charge errors of that class as shares of their bounds, written as a small PNG to target.

    panels maps (polarity, corner) to (current_error, charge_error_aC): the current error as a share of
    max(|I|, 10 nA x NFIN) at every point, and the worst of Qg, Qd and Qs error in aC per fin. generator
    is written into the PNG's metadata. Returns the path written.
    """
    if not panels:
        raise ValueError(f"no classes for flavour {flavour}")
    polarities = sorted({polarity for polarity, _ in panels})
    corners = list(dict.fromkeys(corner for _, corner in panels))
    figure = Figure(figsize=SMALL_SIZE)
    FigureCanvasAgg(figure)
    figure.suptitle(f"{flavour} flavour: error over bound at the unseen points", fontsize="medium")
    axes = np.atleast_2d(figure.subplots(len(polarities), len(corners), sharex=True))
    edges = np.linspace(0.0, SHARE_AXIS, BINS + 1)
    for (polarity, corner), (current_error, charge_error) in panels.items():
        current = _values(f"{polarity} {corner} current error", current_error).ravel() / CURRENT_BOUND
        charge = _values(f"{polarity} {corner} charge error", charge_error).ravel() / CHARGE_BOUND_AC
        if current.size != charge.size:
            raise ValueError(f"{polarity} {corner}: {current.size} current and {charge.size} charge errors")
        panel = axes[polarities.index(polarity), corners.index(corner)]
        panel.hist(np.clip(current, 0.0, SHARE_AXIS), bins=edges, color="tab:blue", alpha=0.6, label="current")
        panel.hist(np.clip(charge, 0.0, SHARE_AXIS), bins=edges, color="tab:green", alpha=0.6, label="charge")
        panel.axvline(1.0, color="tab:red", linestyle="--")
        panel.set_title(f"{polarity} {corner}: worst {100 * CURRENT_BOUND * current.max():.2f}%, "
                        f"{CHARGE_BOUND_AC * charge.max():.3f} aC", fontsize="small")
        panel.tick_params(labelsize="x-small")
    for panel in axes[-1]:
        panel.set_xlabel("error / bound", fontsize="small")
    for panel in axes[:, 0]:
        panel.set_ylabel("points", fontsize="small")
    axes[0, 0].legend(fontsize="x-small")
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(target, format="png", dpi=SMALL_RESOLUTION, metadata={"Software": generator})
    return target


# CURVE OVERLAYS
def _checked_curves(kind, curves):
    if not curves:
        raise ValueError(f"no {kind} curves")
    checked = []
    for curve in curves:
        if len(curve) != 4:
            raise ValueError(f"{kind} curve must be (label, x, bsim, ann)")
        label, x, bsim, ann = curve
        x, bsim, ann = (_values(f"{kind} curve {label}", values) for values in (x, bsim, ann))
        if x.ndim != 1 or bsim.shape != x.shape or ann.shape != x.shape:
            raise ValueError(f"{kind} curve {label}: x, bsim and ann differ in length "
                             f"({x.shape}, {bsim.shape}, {ann.shape})")
        if x.size < 2:
            raise ValueError(f"{kind} curve {label} has fewer than two points")
        checked.append((str(label), x, bsim, ann))
    return checked


def overlays(name, gate_curves, drain_curves, target):
    """Id-Vg on a log axis and Id-Vd on a linear axis, network against BSIM-CMG, written as a PNG to target.

    Each curve is (label, x, bsim, ann): the swept voltage in V and the two currents in A. The Id-Vg panel
    plots magnitudes. Returns the path written.
    """
    gate_curves = _checked_curves("Id-Vg", gate_curves)
    drain_curves = _checked_curves("Id-Vd", drain_curves)

    figure, (left, right) = _panels(name)
    colours = rcParams["axes.prop_cycle"].by_key()["color"]

    # ID-VG
    for k, (label, x, bsim, ann) in enumerate(gate_curves):
        colour = colours[k % len(colours)]
        left.plot(x, np.abs(bsim), color=colour, label=f"{label} BSIM-CMG")
        left.plot(x, np.abs(ann), color=colour, linestyle="--", marker=".", label=f"{label} ANN")
    left.set_yscale("log", nonpositive="mask")
    left.set_xlabel("Vgs (V)")
    left.set_ylabel("|Id| (A)")
    left.grid(True, which="both", alpha=0.3)
    left.legend(fontsize="small")

    # ID-VD
    for k, (label, x, bsim, ann) in enumerate(drain_curves):
        colour = colours[k % len(colours)]
        right.plot(x, 1e6 * bsim, color=colour, label=f"{label} BSIM-CMG")
        right.plot(x, 1e6 * ann, color=colour, linestyle="--", marker=".", label=f"{label} ANN")
    right.set_xlabel("Vds (V)")
    right.set_ylabel("Id (uA)")
    right.grid(True, alpha=0.3)
    right.legend(fontsize="small")

    return _save(figure, target)


def _grid_index(value, quantity):
    index = int(np.argmin(np.abs(GRID - value)))
    if abs(GRID[index] - value) > 1e-9:
        raise ValueError(f"{quantity} {value} V is not on the 50 mV sweep grid")
    return index


def curves_from_sweep(network, vth, sweep_data, nfin, gate_vds=(0.05, 0.7), drain_vgs=(0.3, 0.5, 0.7)):
    """Id-Vg curves at each gate_vds and Id-Vd curves at each drain_vgs, at Vs = 0, in the n-type frame.

    sweep_data is what zulu_finnet.sweep.load gives for the same device and nfin. Returns
    (gate_curves, drain_curves), lists of (label, x, bsim, ann) for overlays.
    """
    current = np.asarray(sweep_data["current"], float)
    if current.shape != (len(GRID),) * 3:
        raise ValueError(f"sweep current has shape {current.shape}, not {(len(GRID),) * 3}")
    if "nfin" in sweep_data and int(sweep_data["nfin"]) != nfin:
        raise ValueError(f"sweep is for nfin {int(sweep_data['nfin'])}, not {nfin}")
    zero = np.zeros_like(GRID)

    gate_curves = []
    for vds in gate_vds:
        d = _grid_index(vds, "Vds")
        ann, _ = network.evaluate(GRID, np.full_like(GRID, GRID[d]), zero, nfin, vth)
        gate_curves.append((f"Vds {GRID[d]:g} V", GRID.copy(), current[:, d, 0].copy(), ann))

    drain_curves = []
    for vgs in drain_vgs:
        g = _grid_index(vgs, "Vgs")
        ann, _ = network.evaluate(np.full_like(GRID, GRID[g]), GRID, zero, nfin, vth)
        drain_curves.append((f"Vgs {GRID[g]:g} V", GRID.copy(), current[g, :, 0].copy(), ann))
    return gate_curves, drain_curves
