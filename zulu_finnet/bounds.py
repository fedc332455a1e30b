import tempfile
from dataclasses import dataclass, field, replace
from pathlib import Path
from string import Template

import numpy as np

from . import bench, measure, netlist, pool
from .arcs import clock_to_output
from .cells import KIT_CELLS
from .device.sweep import _value
from .device.verify import CHARGE_BOUND, CURRENT_BOUND, CURRENT_FLOOR
from .kit import Kit
from .netlist import DEVICE_MODELS, NetlistError, logical_lines, read_device, spice_number
from .paths import DECKS

CELLS = KIT_CELLS
SUPPLIES = ("vdd", "vss")
WINDOW = 500e-12  # longest characterised window
ARC_CELL = "DFFHQNx1_ASAP7_75t_R"
ARC_CORNER = "tt"
ARC_INPUTS = ("CLK", "D")
GATE_CORNER = "tt"
DRIVE_CORNER = "ss"
SWITCH_SHARE = 0.5
SETTLE_SHARE = 0.9
PS = 1e-12
FF = 1e-15
AC = 1e-18
UA = 1e-6



class BoundsError(Exception):
    pass


@dataclass
class Net:
    name: str
    nodes: tuple
    wire: float = 0.0
    fins: int = 0
    gate_fins: dict = field(default_factory=lambda: {"nmos": 0, "pmos": 0})

    def capacitance(self, gate):
        """Wire capacitance and the gate capacitance of the gate fins, with `gate` in farads per fin."""
        return self.wire + sum(count * gate[polarity] for polarity, count in self.gate_fins.items())


# CELL NETS
def _blocks(text):
    """Lines of each .subckt by name, continuation lines joined."""
    blocks = {}
    name = None
    for group in logical_lines(text):
        line = " ".join(part.lstrip("+") for part in group)
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise BoundsError(f"'{line.strip()}' names no subcircuit")
            name = words[1]
            if name in blocks:
                raise BoundsError(f"subcircuit {name} is defined twice")
            blocks[name] = [line]
        elif keyword == ".ends":
            name = None
        elif name is not None:
            blocks[name].append(line)
    return blocks


def _wire(lines, name):
    total = 0.0
    for line in lines[1:]:
        words = line.split()
        if words[0][:1].lower() == "c":
            if len(words) < 4:
                raise BoundsError(f"{name}: capacitor line '{line}' has no value")
            total += spice_number(words[3])
    return total


def cell_nets(text, cell):
    """Signal nets of a cut cell by name, with their nodes, wire capacitance and terminal fins."""
    blocks = _blocks(text)
    if cell not in blocks:
        raise BoundsError(f"cell {cell} is not in the netlist")
    top = blocks[cell]

    # NETS OF THE PARASITIC SUBCIRCUITS
    nets = {}
    owner = {}
    for line in top[1:]:
        words = line.split()
        if words[0][:1].lower() != "x":
            continue
        subckt = words[-1]
        if subckt not in blocks:
            raise BoundsError(f"{cell} instantiates {subckt}, which the netlist does not define")
        ports = blocks[subckt][0].split()[2:]
        if len(ports) != len(words) - 2:
            raise BoundsError(f"{words[0]} has {len(words) - 2} nodes where {subckt} has {len(ports)} ports")
        name = subckt.rpartition("%")[2]
        nodes = tuple(words[2:-1])
        if name in nets or any(node in owner for node in nodes):
            raise BoundsError(f"net {name} of {cell} is parasitic twice or shares a node")
        for node in nodes:
            owner[node] = name
        if name.lower() not in SUPPLIES:
            nets[name] = Net(name, nodes, _wire(blocks[subckt], subckt))

    def net_of(node):
        """The signal net of a node, or None on a supply.

        The extraction leaves some stack nodes out of every parasitic subcircuit. Each such node is
        taken as a net of its own with no wire, so that its fins still count.
        """
        name = owner.get(node, node)
        if name.lower() in SUPPLIES:
            return None
        if name not in nets:
            nets[name] = Net(name, (node,))
            owner[node] = name
        return nets[name]

    # COUPLING AND DEVICES
    for line in top[1:]:
        words = line.split()
        first = words[0][:1].lower()
        if first == "c":
            if len(words) < 4:
                raise BoundsError(f"{cell}: coupling line '{line}' has no value")
            value = spice_number(words[3])
            touched = {}
            for node in words[1:3]:
                net = net_of(node)
                if net is not None:
                    touched[net.name] = net
            for net in touched.values():
                net.wire += value
        elif first == "m":
            try:
                device = read_device(line)
                nfin = device.nfin
            except NetlistError as error:
                raise BoundsError(f"{cell}: {error}") from error
            if nfin is None:
                raise BoundsError(f"{cell}: device {device.name} has no nfin")
            if device.model.lower() not in DEVICE_MODELS:
                raise BoundsError(f"{cell}: device {device.name} uses model {device.model}")
            polarity = DEVICE_MODELS[device.model.lower()][0]
            drain, gate, source = device.nodes[:3]
            for terminal, node in (("d", drain), ("g", gate), ("s", source)):
                net = net_of(node)
                if net is None:
                    continue
                net.fins += nfin
                if terminal == "g":
                    net.gate_fins[polarity] += nfin
        elif first != "x":
            raise BoundsError(f"{cell}: element '{words[0]}' is neither a device, a coupling nor a net")
    return nets


def smallest(nets, gate):
    """The net of least capacitance."""
    if not nets:
        raise BoundsError("no signal net to choose from")
    return min(nets, key=lambda net: net.capacitance(gate))


def _net_figures(net, gate):
    return {"net": net.name, "capacitance_fF": net.capacitance(gate) / FF, "wire_fF": net.wire / FF,
            "gate_fins": sum(net.gate_fins.values()), "fins": net.fins}


def cell_figures(text, cell, gate):
    nets = list(cell_nets(text, cell).values())
    gated = [net for net in nets if sum(net.gate_fins.values())]
    return {"signal_nets": len(nets), "terminal_fins": sum(net.fins for net in nets),
            "smallest": _net_figures(smallest(nets, gate), gate),
            "smallest_gated": _net_figures(smallest(gated, gate), gate)}


# DEVICE OPERATING POINTS
def device_job(kit, corner, what, gate, drain):
    header = kit.header(corner)
    deck = Template((DECKS / "device_bounds.sp").read_text()).substitute(
        what=what, corner=corner, model_card=kit.model_card(corner).name,
        temperature=_value(header.temperature), gate=f"{gate:.6f}", drain=f"{drain:.6f}",
        length=netlist.LENGTH_TEXT)
    return pool.Job(deck=deck, files=(kit.model_card(corner),), osdi=(kit.osdi(),), outputs=("op.raw",),
                    name=f"device bounds {what} {corner}")


def device_jobs(kit):
    """Gate capacitance at |Vgs| = VDD and Vds = 0, and drive at |Vgs| = VDD and |Vds| = VDD / 2."""
    gate_vdd = kit.header(GATE_CORNER).voltage
    drive_vdd = kit.header(DRIVE_CORNER).voltage
    return [device_job(kit, GATE_CORNER, "gate capacitance", gate_vdd, 0.0),
            device_job(kit, DRIVE_CORNER, "drive", drive_vdd, drive_vdd / 2)]


def gate_capacitance(result):
    plot = result["op.raw"]
    out = {}
    for polarity, name in (("nmos", "nn"), ("pmos", "np")):
        value = float(plot[f"@{name}[cgg]"][0].real)
        if not value > 0:
            raise BoundsError(f"Cgg of one {polarity} fin is {value}")
        out[polarity] = value
    return out


def drive_current(result):
    """Current into the drain of each one-fin device, positive in the n-type frame."""
    plot = result["op.raw"]
    out = {}
    for polarity, source, sign in (("nmos", "vdn", 1.0), ("pmos", "vdp", -1.0)):
        value = -sign * float(plot[f"i({source})"][0].real)
        if not value > 0:
            raise BoundsError(f"one {polarity} fin drives {value} A at full gate")
        out[polarity] = value
    return out


# CLOCK TO OUTPUT SWITCHING
def arc_model(kit, folder, cell=ARC_CELL, corner=ARC_CORNER):
    """The cell on BSIM-CMG with its netlist written into `folder`, so that the stage's own file is left alone."""
    header = kit.header(corner)
    target = Path(folder) / f"{cell}.sp"
    target.write_text(netlist.bsimcmg_netlist(kit, cell))
    try:
        ports = bench.subckt_ports(target.read_text(), cell)
    except ValueError as error:
        raise BoundsError(str(error)) from error
    return bench.CellModel(cell, corner, "bsimcmg", target, (kit.model_card(corner), target), (kit.osdi(),),
                           ports, header.voltage, header.temperature, dict(header.thresholds))


def vector(node, ports):
    """Raw-file name of a cell node. A port is the bench node of the same name."""
    if node.lower() in {port.lower() for port in ports}:
        return f"v({node.lower()})"
    return f"v(xdut.{node.lower()})"


def arc_slew_load(kit, corner=ARC_CORNER):
    """The first entries of the delay index, the shortest arc that the 2 ps bound governs."""
    slews, loads = kit.header(corner).delay_index
    return slews[0] * PS, loads[0] * FF


def arc_job(cm, nets, slew, load):
    job = clock_to_output.job(cm, slew, load)
    keep = ["time", "v(CLK)", "v(QN)"]
    for net in nets:
        keep += [vector(node, cm.ports) for node in net.nodes]
    return replace(job, keep=tuple(dict.fromkeys(name.lower() for name in keep)), name=f"{job.name}, every net")


def swing(time, voltage, start, stop):
    """Highest less lowest voltage between start and stop, the ends interpolated."""
    time = np.asarray(time, float)
    voltage = np.asarray(voltage, float)
    inside = (time > start) & (time < stop)
    values = np.concatenate([[np.interp(start, time, voltage)], voltage[inside],
                             [np.interp(stop, time, voltage)]])
    return float(values.max() - values.min())


def switched_nets(time, waveforms, vdd, start, stop):
    """Nets of which some node swings by more than half of VDD between start and stop, with that swing."""
    out = {}
    for name, voltages in waveforms.items():
        largest = max(swing(time, voltage, start, stop) for voltage in voltages)
        if largest > SWITCH_SHARE * vdd:
            out[name] = largest
    return out


def _order(name):
    return (0, int(name), "") if name.isdigit() else (1, 0, name)


def arc_edges(cm, result, nets, slew, load):
    """Switched nets of the QN fall and the QN rise of the clock-to-output transient."""
    plot = result["tran.raw"]
    time = plot["time"].real
    clock = plot["v(CLK)"].real
    output = plot["v(QN)"].real
    vdd = cm.vdd
    _, _, second, third, _ = clock_to_output.schedule(cm, slew, load)

    # The input pins are left out, since their ideal sources supply any charge error and the delay never sees it.
    waveforms = {net.name: [plot[vector(node, cm.ports)].real for node in net.nodes]
                 for net in nets if net.name not in ARC_INPUTS}
    fins = {net.name: net.fins for net in nets}
    edges = []
    for start, rising in ((second, False), (third, True)):
        if not measure.settled(time, output, vdd, not rising, start):
            raise measure.MeasureError("QN is not at its starting rail before the clock edge")
        clock_time = measure.crossing(time, clock, 0.5 * vdd, True, start)
        middle = measure.crossing(time, output, 0.5 * vdd, rising, clock_time)
        settle_level = SETTLE_SHARE if rising else 1 - SETTLE_SHARE
        settle = measure.crossing(time, output, settle_level * vdd, rising, middle)
        switched = switched_nets(time, waveforms, vdd, clock_time, settle)
        edges.append({
            "output": "rise" if rising else "fall",
            "clock_ps": clock_time / PS, "output_50_ps": middle / PS, "output_90_ps": settle / PS,
            "switched": [{"net": name, "fins": fins[name], "swing_v": value}
                         for name, value in sorted(switched.items(), key=lambda item: _order(item[0]))],
            "fins": sum(fins[name] for name in switched),
        })
    return edges


# DERIVATIONS
def charge_shift(fins, drive):
    """Arc shift in seconds when every switched fin carries the whole charge bound against the drive."""
    return fins * CHARGE_BOUND / drive


def current_charge():
    """Charge per fin that the current bound lets through at the floor over the longest window."""
    return CURRENT_BOUND * CURRENT_FLOOR * WINDOW


def node_share(capacitance, vdd):
    """Share of the node's swing charge that the current bound moves, None on a node of no capacitance."""
    charge = capacitance * vdd
    return current_charge() / charge if charge > 0 else None


def derivation(kit=None):
    kit = kit or Kit()
    tt = kit.header(GATE_CORNER)
    ss = kit.header(DRIVE_CORNER)

    # NETS OF THE SIX CELLS
    texts = {cell: kit.cut_cell(cell) for cell in CELLS}
    arc_nets = list(cell_nets(texts[ARC_CELL], ARC_CELL).values())

    # OPERATING POINTS AND THE TRANSIENT
    slew, load = arc_slew_load(kit)
    with tempfile.TemporaryDirectory(prefix="zulu-bounds-") as folder:
        cm = arc_model(kit, folder)
        jobs = [*device_jobs(kit), arc_job(cm, arc_nets, slew, load)]
        gate_result, drive_result, arc_result = pool.run_all(jobs)
    gate = gate_capacitance(gate_result)
    drives = drive_current(drive_result)
    weakest = min(drives, key=drives.get)
    drive = drives[weakest]
    edges = arc_edges(cm, arc_result, arc_nets, slew, load)

    # CELL FIGURES
    cells = {}
    for cell in CELLS:
        figures = cell_figures(texts[cell], cell, gate)
        figures["all_nets_shift_ps"] = charge_shift(figures["terminal_fins"], drive) / PS
        for key in ("smallest", "smallest_gated"):
            share = node_share(figures[key]["capacitance_fF"] * FF, tt.voltage)
            figures[key]["current_share_pct"] = None if share is None else 100 * share
        cells[cell] = figures

    for edge in edges:
        edge["shift_ps"] = charge_shift(edge["fins"], drive) / PS
    worst = max(edges, key=lambda edge: edge["fins"])
    return {
        "devices": {
            "gate": {"corner": GATE_CORNER, "vdd": tt.voltage, "temperature": tt.temperature,
                     "cgg_aF_per_fin": {polarity: value / AC for polarity, value in gate.items()}},
            "drive": {"corner": DRIVE_CORNER, "vdd": ss.voltage, "temperature": ss.temperature,
                      "current_uA_per_fin": {polarity: value / UA for polarity, value in drives.items()},
                      "weakest": weakest, "weakest_uA": drive / UA},
        },
        "cells": cells,
        "arc": {"cell": ARC_CELL, "corner": ARC_CORNER, "slew_ps": slew / PS, "load_fF": load / FF,
                "edges": edges, "fins": worst["fins"], "shift_ps": worst["shift_ps"]},
        "current": {"bound_pct": round(100 * CURRENT_BOUND, 9), "floor_nA_per_fin": round(CURRENT_FLOOR / 1e-9, 9),
                    "window_ps": round(WINDOW / PS, 9), "charge_aC_per_fin": round(current_charge() / AC, 9),
                    "vdd": tt.voltage},
        "charge": {"bound_aC_per_fin": round(CHARGE_BOUND / AC, 9)},
    }


# REPORT
def _share(value):
    return "no capacitance" if value is None else f"{value:.2f}%"


def report_lines(data):
    devices = data["devices"]
    gate, drive = devices["gate"], devices["drive"]
    current, charge, arc = data["current"], data["charge"], data["arc"]
    short = {cell: cell.split("_")[0] for cell in data["cells"]}
    lines = [
        "## Device bounds from the cells",
        "",
        "The two device bounds are checked against the kit's six cells, read from the extracted netlist and "
        "run on BSIM-CMG. A net's capacitance is its wire capacitance, coupling included, plus the gate "
        "capacitance of the gate fins on it. Its terminal fins count every gate, drain and source on one of "
        "its nodes. The supplies are left out.",
        "",
        "| Corner | Device | \\|Vgs\\| (V) | \\|Vds\\| (V) | Temperature (C) | Cgg (aF per fin) | Id (uA per fin) |",
        "|---|---|---|---|---|---|---|",
    ]
    for polarity in ("nmos", "pmos"):
        lines.append(f"| {gate['corner']} | {polarity}_rvt | {gate['vdd']:g} | 0 | {gate['temperature']:g} | "
                     f"{gate['cgg_aF_per_fin'][polarity]:.2f} | |")
    for polarity in ("nmos", "pmos"):
        lines.append(f"| {drive['corner']} | {polarity}_rvt | {drive['vdd']:g} | {drive['vdd'] / 2:g} | "
                     f"{drive['temperature']:g} | | {drive['current_uA_per_fin'][polarity]:.2f} |")

    lines += [
        "",
        f"The current bound lets {current['bound_pct']:g}% of {current['floor_nA_per_fin']:g} nA per fin "
        f"through for {current['window_ps']:g} ps, {current['charge_aC_per_fin']:.3f} aC per fin. Below, "
        f"that charge is set against the smallest net of each cell swung over {current['vdd']:g} V, "
        "and against the smallest net that carries a gate. A net with no gate holds little more than the "
        "diffusion of a stack, whose junction charge the wire figure leaves out.",
        "",
        "| Cell | Signal nets | Terminal fins | Smallest net | C (fF) | Share | Smallest net with a gate | "
        "C (fF) | Share |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for cell, figures in data["cells"].items():
        low, gated = figures["smallest"], figures["smallest_gated"]
        lines.append(f"| {short[cell]} | {figures['signal_nets']} | {figures['terminal_fins']} | {low['net']} | "
                     f"{low['capacitance_fF']:.5f} | {_share(low['current_share_pct'])} | {gated['net']} | "
                     f"{gated['capacitance_fF']:.4f} | {_share(gated['current_share_pct'])} |")

    bound = charge["bound_aC_per_fin"]
    lines += [
        "",
        f"The charge bound is {bound:g} aC per fin. The weakest drive is one {drive['weakest']}_rvt fin at "
        f"{drive['corner']}, {drive['weakest_uA']:.2f} uA. If every switched fin is off by the whole bound "
        "in the same sense, the arc moves by the fins times the bound over that drive. For each cell all "
        "its terminal fins give a ceiling on any arc.",
        "",
        "| Cell | Terminal fins | Shift at the weakest drive (ps) |",
        "|---|---|---|",
    ]
    for cell, figures in data["cells"].items():
        lines.append(f"| {short[cell]} | {figures['terminal_fins']} | {figures['all_nets_shift_ps']:.2f} |")

    lines += [
        "",
        f"The {short[arc['cell']]} CLK to QN arc was run at {arc['corner']} with a {arc['slew_ps']:g} ps slew "
        f"and a {arc['load_fF']:g} fF load. A net counts as switched when one of its nodes moves by more than "
        "half of VDD between the CLK 50% crossing and the QN 90% point. CLK and D are left out, since "
        "the bench drives them from ideal sources.",
        "",
        "| QN edge | CLK to QN 50% (ps) | Switched nets | Fins | Shift at the weakest drive (ps) |",
        "|---|---|---|---|---|",
    ]
    for edge in arc["edges"]:
        names = ", ".join(f"{entry['net']} ({entry['fins']})" for entry in edge["switched"])
        lines.append(f"| {edge['output']} | {edge['output_50_ps'] - edge['clock_ps']:.2f} | {names} | "
                     f"{edge['fins']} | {edge['shift_ps']:.2f} |")
    return lines
