import functools
import os
from dataclasses import dataclass
from pathlib import Path
from string import Template

from . import measure, netlist, pool
from .paths import BUILD, DECKS

PS = 1e-12
FF = 1e-15
START = 50 * PS
STEP = 1 * PS
MAX_STEP = 1 * PS
RETRY_STEP = 0.9 * PS
# ngspice's noopiter skips the operating point's direct attempt, which fails on the BSIM-CMG cells, and leaves
# their waveforms bit for bit the same. On the ANN it moves delays by about 0.01 ps, so the ANN decks go without it.
NOOPITER_MODELS = ("bsimcmg",)


@dataclass(frozen=True)
class CellModel:
    """What a testbench needs to simulate one cell on one device model at one corner."""
    cell: str
    corner: str
    model: str
    netlist: Path
    includes: tuple
    osdi: tuple
    ports: tuple
    vdd: float
    temperature: float
    thresholds: dict


def cell_model(kit, cell, corner, model):
    header = kit.header(corner)
    path = netlist.path(cell, corner, model)
    if not path.is_file():
        raise FileNotFoundError(f"netlist missing: {path}")
    if model == "bsimcmg":
        includes = (kit.model_card(corner), path)
        osdi = (kit.osdi(),)
    elif model == "ann":
        includes = (path,)
        modules = sorted({line.split()[2] for line in path.read_text().splitlines()
                          if line.startswith(".model ann_") and len(line.split()) > 2})
        if not modules:
            raise ValueError(f"{path} names no ANN module")
        osdi = tuple(BUILD / "va" / f"{module}.osdi" for module in modules)
        for library in osdi:
            if not library.is_file():
                raise FileNotFoundError(f"compiled model missing: {library}")
    else:
        raise ValueError(f"unknown device model {model}")
    ports = subckt_ports(path.read_text(), cell)
    return CellModel(cell, corner, model, path, includes, osdi, ports, header.voltage,
                     header.temperature, dict(header.thresholds))


def subckt_ports(text, cell):
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return tuple(words[2:])
    raise ValueError(f"no .subckt {cell} in the netlist")


@functools.lru_cache(maxsize=None)
def _template(name):
    """A deck template of decks/, read once a process."""
    return Template((DECKS / name).read_text())


# SOURCES
def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def ramp_time(cm, slew, rising):
    """0-100% time of the straight input ramp whose Liberty transition is `slew`, by the library's thresholds."""
    sense = "rise" if rising else "fall"
    th = cm.thresholds
    return measure.full_ramp(slew, th[f"slew_lower_threshold_pct_{sense}"] / 100,
                             th[f"slew_upper_threshold_pct_{sense}"] / 100, th["slew_derate_from_library"])


def placed(cm, events, initial):
    """PWL corners of a pin that starts at `initial` (0 or 1) and toggles at each (threshold crossing in s,
    slew in ps) event, each ramp placed by its crossing of the library's input threshold."""
    level = initial
    points = [(0.0, level * cm.vdd)]
    for at, slew in events:
        rising = level == 0
        sense = "rise" if rising else "fall"
        ramp = ramp_time(cm, slew * PS, rising)
        start = at - ramp * cm.thresholds[f"input_threshold_pct_{sense}"] / 100
        points += [(start, level * cm.vdd), (start + ramp, (1 - level) * cm.vdd)]
        level = 1 - level
    return points


def instance_lines(instances, cells, error, supplies=("VDD", "VSS")):
    """X lines of a path's instances, {name: (cell, {port: net})}, in each cell's port order from `cells`
    (its CellModel); a net on a pin the cell lacks, or a pin left without a net, raises `error`."""
    lines = []
    for name, (cell, nets) in instances.items():
        ports = cells[cell].ports
        unknown = set(nets) - set(ports)
        if unknown:
            raise error(f"{cell} has no pin {', '.join(sorted(unknown))}")
        unmapped = set(ports) - set(nets) - set(supplies)
        if unmapped:
            raise error(f"{cell} pin {', '.join(sorted(unmapped))} has no net on the path")
        lines.append(f"X{name} " + " ".join(nets.get(port, port) for port in ports) + f" {cell}")
    return lines


def edges(events, cm, slew, initial):
    """PWL corners for a pin that starts at `initial` (0 or 1) and ramps at each event time."""
    level = initial
    points = [(0.0, level * cm.vdd)]
    for start in events:
        points.append((start, level * cm.vdd))
        ramp = ramp_time(cm, slew, rising=level == 0)
        level = 1 - level
        points.append((start + ramp, level * cm.vdd))
    return points


def transient_job(cm, title, sources, loads, stop, keep, optran=None, retry_shunt=None, save_kept=False):
    """A transient of the cell. Its second deck, run once if the first stalls or meets a singular matrix,
    takes a smaller step, or with retry_shunt the same step with every node tied to ground through that
    many ohms (ngspice's rshunt). `optran` replaces ngspice's settings of the transient run that finds the
    operating point where iteration, gmin and source stepping fail (its `optran` command). With save_kept
    the decks save the kept vectors alone, in place of every node."""
    options = ["klu"]
    if cm.model in NOOPITER_MODELS:
        options.append("noopiter")
        # The optran command's first flag sets noopiter afresh after the options line is read, so it is
        # written 0 here too.
        if optran is not None:
            optran = " ".join(["0", *optran.split()[1:]])

    # ngspice writes the time scale whatever the save line names, so it is left off the line.
    saved = "all"
    if save_kept:
        saved = " ".join(name for name in keep if name.lower() != "time")
        if not saved:
            raise ValueError("a bench that saves its kept vectors keeps none but time")

    lines = []
    for pin, value in sources.items():
        if isinstance(value, (int, float)):
            lines.append(f"V{pin} {pin} 0 dc {value:.6g}")
        else:
            lines.append(f"V{pin} {pin} 0 {pwl(value)}")
    load_lines = [f"CLOAD{pin} {pin} 0 {farads:.6g}" for pin, farads in loads.items()]
    template = _template("cell_transient.sp")
    includes = "\n".join(f".include {os.path.basename(path)}" for path in cm.includes)

    def deck(max_step, shunt=None):
        words = options + ([f"rshunt={shunt:g}"] if shunt is not None else [])
        return template.substitute(
            title=f"{cm.cell} {title}, {cm.model} at {cm.corner}",
            includes=includes,
            temperature=f"{cm.temperature:g}", options=" ".join(words), ports=" ".join(cm.ports), cell=cm.cell,
            vdd=f"{cm.vdd:g}", sources="\n".join(lines), loads="\n".join(load_lines), saved=saved,
            step=f"{STEP:g}", stop=f"{stop:.15g}", max_step=f"{max_step:g}")

    if optran is not None:
        plain = deck

        def deck(max_step, shunt=None):
            text = plain(max_step, shunt)
            changed = text.replace("\n.control\n", f"\n.control\noptran {optran}\n", 1)
            if changed == text:
                raise ValueError("the cell deck template has no control section for optran")
            return changed

    retry = deck(RETRY_STEP) if retry_shunt is None else deck(MAX_STEP, retry_shunt)
    return pool.Job(deck=deck(MAX_STEP), files=tuple(cm.includes), osdi=tuple(cm.osdi),
                    outputs=("tran.raw",), name=f"{cm.model} {cm.corner} {cm.cell} {title}",
                    keep=tuple(keep), retry=retry)
