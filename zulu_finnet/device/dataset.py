from dataclasses import dataclass

import numpy as np

from ..kit import FLAVOURS
from . import sweep
from .mlp import softplus_inverse
from .sweep import GRID, NEAR_OFFSETS, Device

TRAIN_NFINS = (1, 2, 3)
THRESHOLD_CURRENT = 1e-6
THRESHOLD_VDS = 0.05
SPLIT_SEED = 20261219
VALIDATION_SHARE = 0.2
BOLTZMANN_OVER_CHARGE = 8.617333262e-5
CELSIUS = 273.15
WEIGHT_CURRENT = 10e-9
WEIGHT_LEAST = 0.1

# Currents under 1 pA per fin lie inside ngspice's abstol of 1 pA, so their value is not determined
# by the run. The target is held at that level times (1 - exp(-Vds / Vt)), the form of the off-state
# current, so that Id / Vds of the off rows stays finite and flat towards Vds = 0.
CURRENT_RESOLUTION = 1e-12


@dataclass
class Dataset:
    inputs: np.ndarray
    targets: np.ndarray
    mask: np.ndarray
    weights: np.ndarray
    groups: np.ndarray
    flavours: np.ndarray
    nfin: np.ndarray
    kinds: np.ndarray
    conductance: float
    thresholds: dict
    threshold_mean: float
    threshold_scale: float


def thermal_voltage(temperature):
    return BOLTZMANN_OVER_CHARGE * (temperature + CELSIUS)


def current_floor(vds, vt):
    """The least per-fin current target at each Vds: 1 pA x (1 - exp(-Vds / Vt))."""
    return CURRENT_RESOLUTION * -np.expm1(-np.asarray(vds, float) / vt)


def current_weight(current, nfin):
    """Weight of an out 1 residual, shaped like the current bound: min(1, |Id| / (10 nA x NFIN)), at least 0.1."""
    return np.clip(np.abs(current) / (WEIGHT_CURRENT * nfin), WEIGHT_LEAST, 1.0)


def threshold(current, grid=GRID, nfin=1):
    """Gate voltage where Id = 1 uA x NFIN at Vds = 50 mV, Vs = 0, by log-linear interpolation."""
    column = int(np.flatnonzero(np.isclose(grid, THRESHOLD_VDS))[0])
    curve = current[:, column, 0] / nfin
    target = THRESHOLD_CURRENT
    above = np.flatnonzero(curve >= target)
    if curve[0] >= target or not above.size:
        raise ValueError("the threshold current is not crossed on the gate grid")
    k = above[0]
    low, high = np.log(curve[k - 1]), np.log(curve[k])
    if not np.isfinite(low) or curve[k - 1] <= 0:
        raise ValueError("non-positive current below the threshold crossing")
    share = (np.log(target) - low) / (high - low)
    return float(grid[k - 1] + share * (grid[k] - grid[k - 1]))


def rows(grid=GRID):
    """Indices (g, d, s) of the grid points with Vd >= Vs, and their terminal voltages."""
    g, d, s = np.meshgrid(*(np.arange(len(grid)),) * 3, indexing="ij")
    keep = d >= s
    return g[keep], d[keep], s[keep]


def conversion_targets(current, charge, vds, nfin, conductance, vt, drain_conductance=None, charge_slope=None):
    """Network targets z (before standardisation) and their mask; the inverse of the conversion functions.

    At Vds = 0, out 1 takes the drain conductance and out 4 the slope of Qd - Qs along Vds, where given
    (per device, not per fin), and is masked otherwise.
    """
    n = current.size
    targets = np.full((n, 4), np.nan)
    mask = np.ones((n, 4), bool)
    on = vds > 0
    diagonal = vds == 0
    per_fin = np.maximum(current[on] / nfin[on], current_floor(vds[on], vt))
    slope = np.full(n, np.nan)
    slope[on] = per_fin / vds[on]
    difference = np.full(n, np.nan)
    difference[on] = (charge[1] - charge[2])[on] / (nfin[on] * vds[on])
    if drain_conductance is not None:
        slope[diagonal] = np.maximum(drain_conductance[diagonal] / nfin[diagonal], CURRENT_RESOLUTION / vt)
    if charge_slope is not None:
        difference[diagonal] = charge_slope[diagonal] / nfin[diagonal]
    mask[:, 0] = np.isfinite(slope) & (vds >= 0)
    mask[:, 3] = np.isfinite(difference) & (vds >= 0)
    targets[mask[:, 0], 0] = softplus_inverse(np.sqrt(slope[mask[:, 0]] / conductance))
    targets[:, 1] = charge[0] / nfin
    targets[:, 2] = (charge[1] + charge[2]) / nfin
    targets[mask[:, 3], 3] = difference[mask[:, 3]]
    return targets, mask


def grid_rows(data, nfin, conductance, vt):
    """Inputs, targets, mask and weights of the Vd >= Vs grid rows of one sweep, the diagonal with its limits."""
    g, d, s = rows()
    vg, vd, vs = GRID[g], GRID[d], GRID[s]
    vds = vd - vs
    fins = np.full(g.size, float(nfin))
    current = data["current"][g, d, s]
    capacitance = data["capacitance"]
    drain_conductance = data["conductance"][g, d, s]
    charge_slope = (capacitance[1, 1] - capacitance[2, 1])[g, d, s]
    targets, mask = conversion_targets(current, data["charge"][:, g, d, s], vds, fins, conductance, vt,
                                       drain_conductance, charge_slope)
    # A diagonal row is weighted like the nearest near-zero row, whose current is g_ds0 x 5 mV.
    scale = np.where(vds > 0, current, drain_conductance * NEAR_OFFSETS[0])
    weights = np.ones((g.size, 4))
    weights[:, 0] = current_weight(scale, fins)
    inputs = np.stack([vg - vs, vds, -vs, fins], axis=1)
    kinds = np.where(vds > 0, "grid", "diagonal")
    return inputs, targets, mask, weights, kinds


def near_rows(data, nfin, conductance, vt):
    """Rows at Vd = Vs + 5, 10, 20 and 35 mV, out 1 only.

    The target is Id less the diagonal current of the same Vg and Vs. The kit's gate and GIDL current at
    Vds = 0 is not modelled, and over 5 mV it would otherwise appear as a large off-state conductance.
    """
    n = len(GRID)
    g, s, k = np.meshgrid(np.arange(n), np.arange(n), np.arange(len(NEAR_OFFSETS)), indexing="ij")
    g, s, k = g.ravel(), s.ravel(), k.ravel()
    offsets = np.asarray(NEAR_OFFSETS)[k]
    vg, vs = GRID[g], GRID[s]
    fins = np.full(g.size, float(nfin))
    measured = data["near_current"][g, s, k]
    current = measured - data["current"][g, s, s]
    targets, mask = conversion_targets(current, np.zeros((3, g.size)), offsets, fins, conductance, vt)
    targets[:, 1:] = np.nan
    mask[:, 1:] = False
    weights = np.ones((g.size, 4))
    weights[:, 0] = current_weight(measured, fins)
    inputs = np.stack([vg - vs, offsets, -vs, fins], axis=1)
    return inputs, targets, mask, weights, np.full(g.size, "near")


def threshold_statistics(corner, polarity, flavours=tuple(FLAVOURS), loader=sweep.load):
    """Mean and standard deviation of the thresholds of the corner's flavours, for the fifth input."""
    values = [threshold(loader(corner, Device(polarity, flavour), 1)["current"]) for flavour in flavours]
    scale = float(np.std(values))
    if not scale > 0:
        raise ValueError(f"the {polarity} thresholds at {corner} have no spread: {values}")
    return float(np.mean(values)), scale


def assemble(corner, polarity, flavours, nfins=TRAIN_NFINS, seed=SPLIT_SEED, loader=sweep.load,
             temperature=None):
    """Training and validation rows of one network, split by group (flavour and bias point).

    A group is one grid point with Vd >= Vs or one near-zero point; it contributes one NFIN copy.
    """
    if temperature is None:
        from ..kit import Kit

        temperature = Kit().header(corner).temperature
    vt = thermal_voltage(temperature)
    g, d, s = rows()
    vd, vs = GRID[d], GRID[s]
    sweeps = {}
    thresholds = {}
    for flavour in flavours:
        device = Device(polarity, flavour)
        for nfin in nfins:
            sweeps[flavour, nfin] = loader(corner, device, nfin)
        thresholds[flavour] = threshold(sweeps[flavour, nfins[0]]["current"], nfin=nfins[0])

    conductance = 0.0
    for (flavour, nfin), data in sweeps.items():
        current = data["current"][g, d, s]
        vds = vd - vs
        on = vds > 0
        conductance = max(conductance, float(np.max(current[on] / (nfin * vds[on]))))

    threshold_mean, threshold_scale = threshold_statistics(corner, polarity, loader=loader)
    rng = np.random.default_rng(seed)
    parts = []
    group_base = 0
    for flavour in flavours:
        built = {nfin: [np.concatenate(pieces) for pieces in zip(
                    grid_rows(sweeps[flavour, nfin], nfin, conductance, vt),
                    near_rows(sweeps[flavour, nfin], nfin, conductance, vt))] for nfin in nfins}
        count = len(built[nfins[0]][0])
        order = rng.permutation(count)
        validation = np.zeros(count, bool)
        validation[order[:int(round(VALIDATION_SHARE * count))]] = True
        copy = rng.choice(len(nfins), size=count)
        for index, nfin in enumerate(nfins):
            take = copy == index
            inputs, targets, mask, weights, kinds = (array[take] for array in built[nfin])
            inputs = np.concatenate([inputs, np.full((take.sum(), 1), thresholds[flavour])], axis=1)
            parts.append(dict(inputs=inputs, targets=targets, mask=mask, weights=weights,
                              groups=group_base + np.flatnonzero(take), validation=validation[take],
                              flavours=np.full(take.sum(), flavour), nfin=inputs[:, 3], kinds=kinds))
        group_base += count
    merged = {key: np.concatenate([part[key] for part in parts]) for key in parts[0]}
    order = np.argsort(merged["groups"], kind="stable")
    merged = {key: value[order] for key, value in merged.items()}

    def subset(select):
        return Dataset(merged["inputs"][select], merged["targets"][select], merged["mask"][select],
                       merged["weights"][select], merged["groups"][select], merged["flavours"][select],
                       merged["nfin"][select], merged["kinds"][select], conductance, thresholds,
                       threshold_mean, threshold_scale)

    return subset(~merged["validation"]), subset(merged["validation"])


def full_grid(corner, polarity, flavour, nfin, loader=sweep.load):
    """Every Vd >= Vs grid point of one sweep: (vg, vd, vs, nfin) rows, Id and (Qg, Qd, Qs)."""
    data = loader(corner, Device(polarity, flavour), nfin)
    g, d, s = rows()
    points = np.stack([GRID[g], GRID[d], GRID[s], np.full(g.size, float(nfin))], axis=1)
    return points, data["current"][g, d, s], data["charge"][:, g, d, s]


@dataclass
class Scales:
    input_mean: np.ndarray
    input_scale: np.ndarray
    output_a: np.ndarray
    output_b: np.ndarray

    @classmethod
    def fit(cls, training):
        mean = training.inputs.mean(axis=0)
        scale = training.inputs.std(axis=0)
        # A column that is constant to rounding is centred and left unscaled.
        scale[scale <= 1e-9 * np.maximum(1.0, np.abs(mean))] = 1.0
        # The threshold is constant within a class, so it takes the statistics of the corner's flavours.
        mean[4], scale[4] = training.threshold_mean, training.threshold_scale
        a = np.empty(4)
        b = np.empty(4)
        for k in range(4):
            column = training.targets[training.mask[:, k], k]
            b[k] = column.mean()
            a[k] = column.std()
            if not a[k] > 0:
                raise ValueError(f"target {k} has no spread on the training set")
        return cls(mean, scale, a, b)

    def standard_inputs(self, data):
        return (data.inputs - self.input_mean) / self.input_scale

    def standard_targets(self, data):
        return np.where(data.mask, (np.nan_to_num(data.targets) - self.output_b) / self.output_a, 0.0)
