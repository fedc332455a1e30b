import numpy as np
from scipy.integrate import cumulative_trapezoid

from .sweep import GRID


def integrate(capacitance, grid=GRID):
    """Terminal charges from the capacitance matrix, zero at zero bias.

    The path runs along Vg at Vd = Vs = 0, then along Vd at Vs = 0, then along Vs.
    """
    rows = capacitance.shape[0]
    charge = np.empty((rows,) + capacitance.shape[2:])
    for i in range(rows):
        along_gate = cumulative_trapezoid(capacitance[i, 0, :, 0, 0], grid, initial=0)
        along_drain = cumulative_trapezoid(capacitance[i, 1, :, :, 0], grid, axis=1, initial=0)
        along_source = cumulative_trapezoid(capacitance[i, 2], grid, axis=2, initial=0)
        charge[i] = (along_gate[:, None, None] + along_drain[:, :, None] + along_source)
    return charge


def agreement(charge, reported):
    """Worst difference between the integrated charges and the model's own, at every grid point."""
    reference = reported - reported[:, :1, :1, :1]
    swing = float(np.ptp(reference[0]))
    if swing <= 0:
        raise ValueError("gate charge does not change over the grid")
    out = {"gate_charge_swing_aC": swing * 1e18}
    for t, terminal in enumerate("gds"):
        worst = float(np.max(np.abs(charge[t] - reference[t])))
        out[f"q{terminal}_worst_aC"] = worst * 1e18
        out[f"q{terminal}_worst_pct_of_gate_swing"] = 100 * worst / swing
    return out
