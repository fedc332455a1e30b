from dataclasses import dataclass

import numpy as np

from . import sweep
from .mlp import softplus_inverse
from .sweep import GRID, Device

TRAIN_NFINS = (1, 2, 3)
THRESHOLD_CURRENT = 1e-6
THRESHOLD_VDS = 0.05
SPLIT_SEED = 20261219
VALIDATION_SHARE = 0.2

# Currents under 1 pA per fin lie inside ngspice's abstol of 1 pA, so their value is
# not determined by the run; the current target is held at that level instead.
CURRENT_RESOLUTION = 1e-12


@dataclass
class Dataset:
    inputs: np.ndarray
    targets: np.ndarray
    mask: np.ndarray
    groups: np.ndarray
    flavours: np.ndarray
    nfin: np.ndarray
    conductance: float
    thresholds: dict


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


def conversion_targets(current, charge, vds, nfin, conductance):
    """Network targets z (before standardisation) and their mask; the inverse of the conversion functions."""
    n = current.size
    targets = np.full((n, 4), np.nan)
    mask = np.ones((n, 4), bool)
    off_diagonal = vds > 0
    mask[:, 0] = mask[:, 3] = off_diagonal
    per_fin = np.maximum(current[off_diagonal] / nfin[off_diagonal], CURRENT_RESOLUTION)
    scaled = np.sqrt(per_fin / (vds[off_diagonal] * conductance))
    targets[off_diagonal, 0] = softplus_inverse(scaled)
    targets[:, 1] = charge[0] / nfin
    targets[:, 2] = (charge[1] + charge[2]) / nfin
    targets[off_diagonal, 3] = (charge[1] - charge[2])[off_diagonal] / (nfin[off_diagonal] * vds[off_diagonal])
    return targets, mask


def assemble(corner, polarity, flavours, nfins=TRAIN_NFINS, seed=SPLIT_SEED, loader=sweep.load):
    """Training and validation rows of one network, split by group (flavour and bias point)."""
    g, d, s = rows()
    vg, vd, vs = GRID[g], GRID[d], GRID[s]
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

    rng = np.random.default_rng(seed)
    parts = []
    group_base = 0
    for flavour in flavours:
        count = g.size
        order = rng.permutation(count)
        validation = np.zeros(count, bool)
        validation[order[:int(round(VALIDATION_SHARE * count))]] = True
        copy = rng.choice(len(nfins), size=count)
        for k, nfin in enumerate(nfins):
            take = copy == k
            data = sweeps[flavour, nfin]
            current = data["current"][g, d, s][take]
            charge = data["charge"][:, g, d, s][:, take]
            vds = (vd - vs)[take]
            fins = np.full(take.sum(), float(nfin))
            targets, mask = conversion_targets(current, charge, vds, fins, conductance)
            inputs = np.stack([(vg - vs)[take], vds, -vs[take], fins,
                               np.full(take.sum(), thresholds[flavour])], axis=1)
            parts.append(dict(inputs=inputs, targets=targets, mask=mask,
                              groups=group_base + np.flatnonzero(take), validation=validation[take],
                              flavours=np.full(take.sum(), flavour), nfin=fins))
        group_base += count
    merged = {key: np.concatenate([part[key] for part in parts]) for key in parts[0]}
    order = np.argsort(merged["groups"], kind="stable")
    merged = {key: value[order] for key, value in merged.items()}

    def subset(select):
        return Dataset(merged["inputs"][select], merged["targets"][select], merged["mask"][select],
                       merged["groups"][select], merged["flavours"][select], merged["nfin"][select],
                       conductance, thresholds)

    return subset(~merged["validation"]), subset(merged["validation"])


def full_grid(corner, polarity, flavour, nfin, loader=sweep.load):
    """Every Vd >= Vs row of one sweep, with targets, for the per-device mask counts and reports."""
    data = loader(corner, Device(polarity, flavour), nfin)
    g, d, s = rows()
    vds = GRID[d] - GRID[s]
    fins = np.full(g.size, float(nfin))
    return data["current"][g, d, s], data["charge"][:, g, d, s], vds, fins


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
        # A column that is constant to rounding (one flavour, say) is centred and left unscaled.
        scale[scale <= 1e-9 * np.maximum(1.0, np.abs(mean))] = 1.0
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
