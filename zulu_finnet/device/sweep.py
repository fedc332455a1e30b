import json
from dataclasses import dataclass
from string import Template

import numpy as np

from .. import pool
from ..kit import FLAVOURS, Kit
from ..paths import BUILD, DECKS

GRID = np.round(np.arange(17) * 0.05, 3)
FREQUENCY = 1e6
LENGTH = "20n"
TERMINALS = ("g", "d", "s")
NEAR_OFFSETS = (0.005, 0.01, 0.02, 0.035)


@dataclass(frozen=True)
class Device:
    polarity: str
    flavour: str

    @property
    def model(self):
        return f"{self.polarity}_{FLAVOURS[self.flavour]}"

    @property
    def sign(self):
        """Terminal voltages and outputs of pmos are negated into the n-type frame."""
        return 1.0 if self.polarity == "nmos" else -1.0


def _value(x):
    return f"{x:.4f}".rstrip("0").rstrip(".") if x else "0"


def deck(kit, device, corner, nfin):
    header = kit.header(corner)
    sign = device.sign
    lines = []
    charges = []
    for i, vd in enumerate(GRID):
        for j, vs in enumerate(GRID):
            for excited in TERMINALS:
                n = f"{i}_{j}_{excited}"
                ac = {t: " ac 1" if t == excited else "" for t in TERMINALS}
                lines.append(f"VG{n} g{n} g0 dc 0{ac['g']}")
                lines.append(f"VD{n} d{n} 0 dc {_value(sign * vd)}{ac['d']}")
                lines.append(f"VS{n} s{n} 0 dc {_value(sign * vs)}{ac['s']}")
                lines.append(f"N{n} d{n} g{n} s{n} 0 {device.model} l={LENGTH} nfin={nfin}")
            charges += [f"@n{i}_{j}_g[q{t}]" for t in TERMINALS]
    steps = []
    for k, vg in enumerate(GRID):
        steps += [f"alter VG dc = {_value(sign * vg)}", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"write ac_{k}.raw", "destroy all"]
    template = Template((DECKS / "device_sweep.sp").read_text())
    return template.substitute(
        model=device.model, corner=corner, nfin=nfin, polarity=device.polarity, sign=int(sign),
        model_card=kit.model_card(corner).name, temperature=_value(header.temperature),
        devices="\n".join(lines), charges=" ".join(charges),
        gate_stop=_value(sign * GRID[-1]), gate_step=_value(sign * (GRID[1] - GRID[0])),
        ac_steps="\n".join(steps))


def near_deck(kit, device, corner, nfin):
    """DC rows at Vd = Vs + each near-zero offset, for every grid Vs, with the gate swept over the grid."""
    sign = device.sign
    lines = []
    for j, vs in enumerate(GRID):
        for k, offset in enumerate(NEAR_OFFSETS):
            n = f"{j}_{k}"
            lines.append(f"VD{n} d{n} 0 dc {_value(sign * (vs + offset))}")
            lines.append(f"VS{n} s{n} 0 dc {_value(sign * vs)}")
            lines.append(f"N{n} d{n} g0 s{n} 0 {device.model} l={LENGTH} nfin={nfin}")
    template = Template((DECKS / "device_near_zero.sp").read_text())
    return template.substitute(
        model=device.model, corner=corner, nfin=nfin, polarity=device.polarity, sign=int(sign),
        model_card=kit.model_card(corner).name, temperature=_value(kit.header(corner).temperature),
        devices="\n".join(lines), gate_stop=_value(sign * GRID[-1]),
        gate_step=_value(sign * (GRID[1] - GRID[0])))


def job(kit, device, corner, nfin):
    return pool.Job(
        deck=deck(kit, device, corner, nfin),
        files=(kit.model_card(corner),),
        osdi=(kit.osdi(),),
        outputs=("dc.raw", *[f"ac_{k}.raw" for k in range(len(GRID))]),
        name=f"sweep {device.model} {corner} nfin {nfin}")


def near_job(kit, device, corner, nfin):
    return pool.Job(deck=near_deck(kit, device, corner, nfin), files=(kit.model_card(corner),),
                    osdi=(kit.osdi(),), outputs=("dc.raw",),
                    name=f"near-zero rows {device.model} {corner} nfin {nfin}")


def parse(result, device):
    """Id[g, d, s], C[i, j][g, d, s], the drain conductance G[g, d, s] and the model's own charges
    Q[i][g, d, s], in the n-type frame."""
    sign = device.sign
    n = len(GRID)
    dc = result["dc.raw"]
    if len(dc) != n:
        raise pool.SimulationError("DC sweep has the wrong number of gate steps")
    # Vector names by [d, s] and [terminal, d, s] (charges) or [row, col, d, s] (capacitances).
    drains = [[f"i(vd{i}_{j}_g)" for j in range(n)] for i in range(n)]
    charges = [[[f"@n{i}_{j}_g[q{terminal}]" for j in range(n)] for i in range(n)] for terminal in TERMINALS]
    branches = [[[[f"i(v{terminal}{i}_{j}_{excited})" for j in range(n)] for i in range(n)]
                 for excited in TERMINALS] for terminal in TERMINALS]
    excited_drains = [[f"i(vd{i}_{j}_d)" for j in range(n)] for i in range(n)]
    current = -sign * np.real(dc.values[:, dc.columns(drains)])
    reported = sign * np.moveaxis(np.real(dc.values[:, dc.columns(charges)]), 0, 1)
    capacitance = np.empty((3, 3, n, n, n))
    conductance = np.empty((n, n, n))
    omega = 2 * np.pi * FREQUENCY
    for k in range(n):
        ac = result[f"ac_{k}.raw"]
        first = ac.values[0]
        capacitance[:, :, k] = -np.imag(first[ac.columns(branches)]) / omega
        # The 1 V excitation is the same in both frames, so the conductance keeps its sign.
        conductance[k] = -np.real(first[ac.columns(excited_drains)])
    return current, capacitance, conductance, reported


def parse_near(result, device):
    """Id[g, s, offset] at Vd = Vs + offset, in the n-type frame."""
    dc = result["dc.raw"]
    n = len(GRID)
    if len(dc) != n:
        raise pool.SimulationError("near-zero sweep has the wrong number of gate steps")
    current = np.empty((n, n, len(NEAR_OFFSETS)))
    for j in range(n):
        for k in range(len(NEAR_OFFSETS)):
            current[:, j, k] = -device.sign * np.real(dc[f"i(vd{j}_{k})"])
    return current


def path(corner, device, nfin):
    return BUILD / "sweep" / corner / f"{device.model}_nfin{nfin}.npz"


def run(corner, devices, nfins, kit=None):
    from .charges import integrate, agreement

    kit = kit or Kit()
    plan = [(device, nfin) for device in devices for nfin in nfins]
    jobs = [job(kit, device, corner, nfin) for device, nfin in plan]
    jobs += [near_job(kit, device, corner, nfin) for device, nfin in plan]
    results = pool.run_all(jobs, progress=f"sweep {corner}")
    print(f"sweep {corner}: {pool.describe(results)}", flush=True)
    summary = {}
    for (device, nfin), result, near in zip(plan, results, results[len(plan):]):
        current, capacitance, conductance, reported = parse(result, device)
        charge = integrate(capacitance)
        target = path(corner, device, nfin)
        target.parent.mkdir(parents=True, exist_ok=True)
        np.savez(target, grid=GRID, current=current, capacitance=capacitance, conductance=conductance,
                 charge=charge, reported=reported, near_offsets=np.array(NEAR_OFFSETS),
                 near_current=parse_near(near, device), nfin=nfin, key=result.key)
        summary[f"{device.model}_nfin{nfin}"] = agreement(charge, reported)
    out = BUILD / "sweep" / corner / "charge_agreement.json"
    out.write_text(json.dumps(summary, indent=1))
    return summary


def load(corner, device, nfin):
    target = path(corner, device, nfin)
    if not target.is_file():
        raise FileNotFoundError(f"sweep file missing: {target}")
    with np.load(target) as data:
        needed = ("grid", "current", "capacitance", "conductance", "charge", "near_offsets", "near_current")
        for name in needed:
            if name not in data:
                raise ValueError(f"{target}: no {name}")
        out = {name: data[name] for name in data.files}
    n = len(GRID)
    if out["grid"].shape != GRID.shape or not np.allclose(out["grid"], GRID):
        raise ValueError(f"{target}: sweep grid differs from the project's grid")
    if out["near_offsets"].shape != (len(NEAR_OFFSETS),) or not np.allclose(out["near_offsets"], NEAR_OFFSETS):
        raise ValueError(f"{target}: near-zero offsets differ from the project's")
    if (out["current"].shape != (n, n, n) or out["charge"].shape != (3, n, n, n)
            or out["capacitance"].shape != (3, 3, n, n, n) or out["conductance"].shape != (n, n, n)
            or out["near_current"].shape != (n, n, len(NEAR_OFFSETS))):
        raise ValueError(f"{target}: arrays have the wrong shape")
    if not all(np.all(np.isfinite(out[name])) for name in needed):
        raise ValueError(f"{target}: non-finite values")
    return out
