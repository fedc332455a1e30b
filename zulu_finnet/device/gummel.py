from pathlib import Path
from string import Template

import numpy as np

from .. import pool
from ..paths import DECKS
from . import veriloga

GATE = (0.2, 0.4, 0.6, 0.8)
STEP = 0.001
SPAN = 0.05
RAW = "gummel.raw"
VOLTAGE_CLEARANCE = 1e-9

# TOLERANCES
# Sound exports measured 2e-14 or less and planted swap faults 0.3 or more, so the current bound sits a
# thousand times above the 1e-9 to which the deck solves each current and far below any fault.
CURRENT_TOLERANCE = 1e-6

# The slope bound is ten times the current bound but under the 25 times at which a kink over the first two
# 1 mV steps of the 50 mV span would fail on its odd error before its slope.
SLOPE_TOLERANCE = 1e-5


def _voltage(value):
    return f"{value:.9g}"


# DECK
def deck(network, vgs, vth, nfin=1, step=STEP, span=SPAN):
    """One DC sweep of Vx from -span to span at gate drive vgs, in real terminal voltages.

    In the n-type frame Vd = Vmid + Vx, Vs = Vmid - Vx, Vg = Vmid + Vgs and Vb = 0; pmos takes every node
    voltage negated.
    """
    name = veriloga.module_name(network)
    sign = veriloga.SIGNS[network.polarity]

    # Vmid equals the span, so that Vd and Vs stay in the 0 to 0.8 V box of the sweeps and the gate,
    # at Vmid + Vgs, leaves it by no more than the span.
    midpoint = span
    template = Template((DECKS / "gummel.sp").read_text())
    return template.substitute(
        module=name, gate=_voltage(vgs), middle=_voltage(midpoint), nfin=_voltage(nfin),
        polarity=network.polarity, sign=int(sign), mirror=int(-sign), vth=_voltage(vth),
        midpoint=_voltage(sign * midpoint), gate_voltage=_voltage(sign * (midpoint + vgs)),
        start=_voltage(-span), stop=_voltage(span), step=_voltage(step))


def _parse(result, sign, count):
    """Vx and the current into the drain, in the n-type frame."""
    plot = result[RAW]
    if len(plot) != count:
        raise pool.SimulationError(f"Gummel sweep wrote {len(plot)} points where {count} were expected")
    vx = np.real(plot["v(x)"])
    vds = sign * np.real(plot["v(d)"] - plot["v(s)"])
    if np.max(np.abs(vds - 2 * vx)) > VOLTAGE_CLEARANCE:
        raise pool.SimulationError("Gummel sweep: Vd - Vs is not 2 Vx")
    return vx, sign * np.real(plot["i(vid)"])


# SWEEP
def run(network, osdi_path, vth, nfin=1, gate=GATE, step=STEP, span=SPAN):
    """Gummel symmetry sweep of the exported model in ngspice, one DC sweep per gate drive.

    Vx runs from -span to span in steps of step, with Vd = Vmid + Vx, Vs = Vmid - Vx, Vg = Vmid + Vgs for
    each Vgs in gate and the body at 0, in the n-type frame (node voltages negated for pmos), and Vmid equal
    to the span, so that Vd and Vs run from 0 to twice the span. Returns a
    dict with gate (Vgs per row), vx, current[gate, vx] into the drain in the n-type frame, and gates,
    the figures of each Vgs as figures() gives them.
    """
    osdi_path = Path(osdi_path)
    if not osdi_path.is_file():
        raise FileNotFoundError(f"OSDI library missing: {osdi_path}")
    gate = tuple(float(vgs) for vgs in gate)
    if not gate:
        raise ValueError("no gate drive to sweep")
    steps = round(span / step)
    if steps < 2 or abs(steps * step - span) > VOLTAGE_CLEARANCE:
        raise ValueError(f"span {span} V is not a whole number of steps of {step} V, two or more")

    name = veriloga.module_name(network)
    sign = veriloga.SIGNS[network.polarity]
    jobs = [pool.Job(deck(network, vgs, vth, nfin, step, span), outputs=(RAW,), osdi=(osdi_path,),
                     name=f"gummel {name} Vgs {vgs:g}")
            for vgs in gate]
    results = pool.run_all(jobs)

    sweeps = [_parse(result, sign, 2 * steps + 1) for result in results]
    vx = sweeps[0][0]
    if any(np.max(np.abs(other - vx)) > VOLTAGE_CLEARANCE for other, _ in sweeps):
        raise pool.SimulationError("Gummel sweeps differ in their Vx points")
    out = {"module": name, "polarity": network.polarity, "vth": float(vth), "nfin": nfin,
           "midpoint": span, "gate": np.array(gate), "vx": vx,
           "current": np.stack([current for _, current in sweeps])}
    out["gates"] = figures(out)
    return out


# FIGURES
def _array(result, key):
    if not isinstance(result, dict) or key not in result:
        raise ValueError(f"Gummel result has no {key}")
    values = np.asarray(result[key], float)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"Gummel result {key} holds non-finite values")
    return values


def figures(result):
    """Per Vgs: the current at Vx = 0 relative to the on-current, the odd symmetry error and the slope jump.

    The on-current is the largest |Ix| of the whole result. The odd symmetry error is max |Ix(Vx) + Ix(-Vx)|
    relative to max |Ix| of the same Vgs. The slopes at Vx = 0 are second-order one-sided differences over
    the two points on each side, so that the curvature of a smooth curve does not read as a jump; the jump
    is |right - left| relative to the larger of the two, 0.5 for a factor of 2 and 2 for a sign error.
    """
    gate = _array(result, "gate")
    vx = _array(result, "vx")
    current = _array(result, "current")
    if gate.ndim != 1 or not gate.size:
        raise ValueError("Gummel result gate must list one Vgs or more")
    if vx.ndim != 1 or vx.size < 5 or vx.size % 2 == 0:
        raise ValueError(f"Gummel result vx must have an odd length of 5 or more, not {vx.shape}")
    if current.shape != (gate.size, vx.size):
        raise ValueError(f"Gummel result current has shape {current.shape}, not {(gate.size, vx.size)}")

    # SYMMETRIC UNIFORM VX THROUGH ZERO
    centre = vx.size // 2
    spacing = np.diff(vx)
    h = float(np.mean(spacing))
    if h <= 0 or np.max(np.abs(spacing - h)) > VOLTAGE_CLEARANCE:
        raise ValueError("Gummel result vx is not a rising uniform sweep")
    if abs(vx[centre]) > VOLTAGE_CLEARANCE or np.max(np.abs(vx + vx[::-1])) > VOLTAGE_CLEARANCE:
        raise ValueError("Gummel result vx is not symmetric about zero")

    on_current = float(np.max(np.abs(current)))
    if on_current == 0:
        raise ValueError("Gummel result carries no current")

    out = []
    for vgs, ix in zip(gate, current):
        peak = np.max(np.abs(ix))
        if peak == 0:
            raise ValueError(f"Gummel result carries no current at Vgs {vgs:g} V")
        right = (-3 * ix[centre] + 4 * ix[centre + 1] - ix[centre + 2]) / (2 * h)
        left = (3 * ix[centre] - 4 * ix[centre - 1] + ix[centre - 2]) / (2 * h)
        larger = max(abs(left), abs(right))
        if larger == 0:
            raise ValueError(f"Gummel result has no slope at Vx = 0 at Vgs {vgs:g} V")
        out.append({
            "vgs": float(vgs),
            "current_at_zero": float(abs(ix[centre]) / on_current),
            "odd_error": float(np.max(np.abs(ix + ix[::-1])) / peak),
            "slope_left": float(left),
            "slope_right": float(right),
            "slope_jump": float(abs(right - left) / larger),
        })
    return out


def judge(result, current_tolerance=CURRENT_TOLERANCE, slope_tolerance=SLOPE_TOLERANCE):
    """Worst figures over the gate drives of a Gummel result, the Vgs of each, and the verdict.

    The current at Vx = 0 and the odd symmetry error are held to current_tolerance, the slope jump to
    slope_tolerance. A garbled result raises ValueError.
    """
    rows = figures(result)
    out = {}
    for key in ("current_at_zero", "odd_error", "slope_jump"):
        worst = max(rows, key=lambda row: row[key])
        out[key] = worst[key]
        out[f"{key}_vgs"] = worst["vgs"]
    out["current_tolerance"] = current_tolerance
    out["slope_tolerance"] = slope_tolerance
    out["passed"] = bool(out["current_at_zero"] <= current_tolerance and out["odd_error"] <= current_tolerance
                         and out["slope_jump"] <= slope_tolerance)
    return out
