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
CAPACITANCE_SLEW = 20 * PS
CAPACITANCE_SETTLE = 300 * PS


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
    ports = _ports(path.read_text(), cell)
    return CellModel(cell, corner, model, path, includes, osdi, ports, header.voltage,
                     header.temperature, dict(header.thresholds))


def _ports(text, cell):
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return tuple(words[2:])
    raise ValueError(f"no .subckt {cell} in the netlist")


# SOURCES
def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def ramp_time(cm, slew, rising):
    """0-100% time of the straight input ramp whose Liberty transition is `slew`, by the library's thresholds."""
    sense = "rise" if rising else "fall"
    th = cm.thresholds
    return measure.full_ramp(slew, th[f"slew_lower_threshold_pct_{sense}"] / 100,
                             th[f"slew_upper_threshold_pct_{sense}"] / 100, th["slew_derate_from_library"])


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


def transient_job(cm, title, sources, loads, stop, keep):
    lines = []
    for pin, value in sources.items():
        if isinstance(value, (int, float)):
            lines.append(f"V{pin} {pin} 0 dc {value:.6g}")
        else:
            lines.append(f"V{pin} {pin} 0 {pwl(value)}")
    load_lines = [f"CLOAD{pin} {pin} 0 {farads:.6g}" for pin, farads in loads.items()]
    template = Template((DECKS / "cell_transient.sp").read_text())

    def deck(max_step):
        return template.substitute(
            title=f"{cm.cell} {title}, {cm.model} at {cm.corner}",
            includes="\n".join(f".include {Path(path).name}" for path in cm.includes),
            temperature=f"{cm.temperature:g}", ports=" ".join(cm.ports), cell=cm.cell,
            vdd=f"{cm.vdd:g}", sources="\n".join(lines), loads="\n".join(load_lines),
            step=f"{STEP:g}", stop=f"{stop:.15g}", max_step=f"{max_step:g}")

    return pool.Job(deck=deck(MAX_STEP), files=tuple(cm.includes), osdi=tuple(cm.osdi),
                    outputs=("tran.raw",), name=f"{cm.model} {cm.corner} {cm.cell} {title}",
                    keep=tuple(keep), retry=deck(RETRY_STEP))


# FLIP-FLOP CLOCK TO OUTPUT
def phase(cm, slew, load):
    """Half clock period: the ramp, and time for the output to cross and settle into its load."""
    ramp = max(ramp_time(cm, slew, True), ramp_time(cm, slew, False))
    return 200 * PS + 1.25 * ramp + 12 * PS / FF * load


def flop_delay_schedule(cm, slew, load):
    """Clock edges: one to load 0, one to load 1 (QN falls), one to load 0 again (QN rises)."""
    half = phase(cm, slew, load)
    first = START
    second = first + 2 * half
    third = second + 2 * half
    clock = [first, first + half, second, second + half, third]
    data = [first + 1.5 * half, second + 1.5 * half]
    return clock, data, second, third, third + 2 * half


def flop_delay_job(cm, slew, load, clock_pin="CLK", data_pin="D", output="QN", fixed=None):
    clock, data, _, _, stop = flop_delay_schedule(cm, slew, load)
    sources = {pin: value for pin, value in (fixed or {}).items()}
    sources[clock_pin] = edges(clock, cm, slew, 0)
    sources[data_pin] = edges(data, cm, slew, 0)
    keep = ("time", f"v({clock_pin})", f"v({data_pin})", f"v({output})")
    return transient_job(cm, f"{clock_pin} to {output} slew {slew / PS:g} ps load {load / FF:g} fF",
                         sources, {output: load}, stop, keep=keep)


def flop_delay_measure(cm, result, slew, load, clock_pin="CLK", output="QN", inverting=True):
    """cell_rise, cell_fall, rise_transition and fall_transition in seconds, and the node excursion."""
    plot = result["tran.raw"]
    time, clock, out = plot["time"], plot[f"v({clock_pin})"], plot[f"v({output})"]
    _, _, second, third, _ = flop_delay_schedule(cm, slew, load)
    half = phase(cm, slew, load)
    vdd = cm.vdd
    th = cm.thresholds
    figures = {}
    for edge_start, rising_output, name in ((second, not inverting, "fall" if inverting else "rise"),
                                            (third, inverting, "rise" if inverting else "fall")):
        if not measure.settled(time, out, vdd, not rising_output, edge_start):
            raise measure.MeasureError(f"{output} is not at its starting rail before the clock edge")
        value, clock_time = measure.delay(
            time, clock, out, vdd, True, rising_output, edge_start,
            th["input_threshold_pct_rise"] / 100,
            th[f"output_threshold_pct_{'rise' if rising_output else 'fall'}"] / 100)
        sense = "rise" if rising_output else "fall"
        slope = measure.transition(
            time, out, vdd, rising_output, clock_time,
            th[f"slew_lower_threshold_pct_{sense}"] / 100, th[f"slew_upper_threshold_pct_{sense}"] / 100,
            th["slew_derate_from_library"])
        if not measure.settled(time, out, vdd, rising_output, edge_start + 2 * half - PS):
            raise measure.MeasureError(f"{output} does not settle at its new rail")
        figures[f"cell_{name}"] = value
        figures[f"{name}_transition"] = slope
    figures["excursion"] = _excursion(plot, vdd)
    return figures


def _excursion(plot, vdd):
    low, low_node = plot.extremes["low"]
    high, high_node = plot.extremes["high"]
    return {"below_ground_v": max(0.0, -low), "below_node": low_node,
            "above_supply_v": max(0.0, high - vdd), "above_node": high_node}


# PIN CAPACITANCE
def capacitance_job(cm, pin, rising, fixed):
    sources = dict(fixed)
    sources[pin] = edges([START], cm, CAPACITANCE_SLEW, 0 if rising else 1)
    stop = START + ramp_time(cm, CAPACITANCE_SLEW, rising) + CAPACITANCE_SETTLE
    state = " ".join(f"{name}={value / cm.vdd:.0f}" for name, value in fixed.items())
    return transient_job(cm, f"{pin} capacitance {'rise' if rising else 'fall'} {state}", sources, {},
                         stop, keep=("time", f"v({pin})", f"i(v{pin})"))


def capacitance_measure(cm, result, pin, rising):
    """Charge drawn through the pin over the whole ramp and its settling, divided by the swing."""
    plot = result["tran.raw"]
    stop = START + ramp_time(cm, CAPACITANCE_SLEW, rising) + CAPACITANCE_SETTLE
    charge = -measure.charge(plot["time"], plot[f"i(v{pin})"], START, stop)
    value = charge / cm.vdd if rising else -charge / cm.vdd
    if value <= 0:
        raise measure.MeasureError(f"{pin} draws no charge on its {'rising' if rising else 'falling'} ramp")
    return value
