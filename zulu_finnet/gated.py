import json
import os
import re
from pathlib import Path
from string import Template

import numpy as np

from . import bench, measure, netlist, pool
from .borrow import ARRIVAL_LINE, NUMBER, PIN_LINE
from .kit import CELL_SUFFIX, KitError
from .liberty import LibertyError, interpolate, read_library
from .liberty.tools import run_tool
from .paths import BUILD, DECKS, ROOT

DESIGN = DECKS / "gated_path.v"
DECK = DECKS / "gated_path.sp"
SCRIPT = ROOT / "tcl" / "gated_path.tcl"
TOOL_TIMEOUT = 300
BOUND = 0.10
# Delays, slews (ps) and loads (fF) agree with the Liberty entries to OpenSTA's printed digits.
SUM_TOLERANCE = 0.01

# PATH SETTINGS (ps and fF)
PERIOD = 500.0
CLOCK_SLEW = 30.0
DATA_SLEW = 30.0
WIRE_EN = 3.0
WIRE_GCLK = 4.0
LOAD_DOUT = 1.0
FIRST_EDGE = 100.0
# A gated output stays within this share of VDD of its rail.
QUIET_SHARE = 0.1

SUPPLIES = ("VDD", "VSS")
FLOP = f"DFFHQNx1{CELL_SUFFIX}"
GATE = f"ICGx3{CELL_SUFFIX}"
INSTANCES = {"launch": (FLOP, {"CLK": "clk", "D": "din", "QN": "en"}),
             "gate": (GATE, {"CLK": "clk", "ENA": "en", "SE": "se", "GCLK": "gclk"}),
             "capture": (FLOP, {"CLK": "gclk", "D": "dcap", "QN": "dout"})}

# CLOCK EDGES
# Edge 0 enables the gate and edge 1 sets dout high. Edge 2 clocks a rising dcap into capture (dout falls)
# and a rising din into launch (en falls), so the low phase after it latches the gate off. Edge 3 is gated,
# while launch takes a falling din (en rises). Edge 4 clocks a low dcap into capture (dout rises).
JUDGED = {"fall": 2, "rise": 4}
ENABLE = {"fall": 2, "rise": 3}
GATED = 3
LAST_EDGE = 4
# dcap falls ahead of the gated edge, so a clock pulse that passed the gate there would move dout.
DIN_EDGES = (2, 3)
DCAP_EDGES = (2, 3)


class GatedPathError(Exception):
    pass


# NGSPICE
def settings():
    return {"period_ps": PERIOD, "clock_slew_ps": CLOCK_SLEW, "data_slew_ps": DATA_SLEW, "wire_en_ff": WIRE_EN,
            "wire_gclk_ff": WIRE_GCLK, "load_dout_ff": LOAD_DOUT}


def edge_time(cycle):
    """Threshold crossing of the rising clock edge of a cycle, in seconds."""
    return (FIRST_EDGE + cycle * PERIOD) * bench.PS


def waveforms(cm):
    """PWL corners of clk, din and dcap. The data move half a period before the edge that takes them."""
    half = PERIOD / 2 * bench.PS
    clock_events = [(edge_time(k) + offset, CLOCK_SLEW) for k in range(LAST_EDGE + 1) for offset in (0, half)]
    clk = bench.placed(cm, clock_events, 0)
    din = bench.placed(cm, [(edge_time(k) - half, DATA_SLEW) for k in DIN_EDGES], 0)
    dcap = bench.placed(cm, [(edge_time(k) - half, DATA_SLEW) for k in DCAP_EDGES], 0)
    return {"clk": clk, "din": din, "dcap": dcap}


def stop_time():
    return edge_time(LAST_EDGE) + 0.75 * PERIOD * bench.PS


def instance_lines(cells):
    """X lines of the three instances; `cells` gives each cell's CellModel for its port order."""
    return bench.instance_lines(INSTANCES, cells, GatedPathError, SUPPLIES)


def job(cells):
    """The path's transient on the cells' netlists, as a pool job."""
    cm = cells[FLOP]
    includes = list(dict.fromkeys(path for cell in (FLOP, GATE) for path in cells[cell].includes))
    osdi = tuple(dict.fromkeys(path for cell in (FLOP, GATE) for path in cells[cell].osdi))
    template = Template(DECK.read_text())
    pins = waveforms(cm)

    def deck(max_step):
        return template.substitute(
            title=f"clock gate path, {cm.model} at {cm.corner}",
            includes="\n".join(f".include {Path(path).name}" for path in includes),
            temperature=f"{cm.temperature:g}", instances="\n".join(instance_lines(cells)), vdd=f"{cm.vdd:g}",
            clk=bench.pwl(pins["clk"]), din=bench.pwl(pins["din"]), dcap=bench.pwl(pins["dcap"]),
            wire_en=f"{WIRE_EN * bench.FF:g}", wire_gclk=f"{WIRE_GCLK * bench.FF:g}",
            load_dout=f"{LOAD_DOUT * bench.FF:g}", step=f"{bench.STEP:g}", stop=f"{stop_time():.15g}",
            max_step=f"{max_step:g}")

    return pool.Job(deck=deck(bench.MAX_STEP), files=tuple(includes), osdi=osdi, outputs=("tran.raw",),
                    name=f"{cm.model} {cm.corner} clock gate path",
                    keep=("time", "v(clk)", "v(din)", "v(dcap)", "v(en)", "v(gclk)", "v(dout)"),
                    retry=deck(bench.RETRY_STEP))


def spice_figures(cm, result):
    """Per dout edge, in ps: the arrival at dout after its clock edge (path), the gate's CLK to GCLK and
    capture's CLK to QN within it, and the arrival at gate/ENA after the edge that launches an en of that
    sense. The gated edge must leave gclk and dout at their low rail."""
    try:
        return _spice_figures(cm, result)
    except (measure.MeasureError, pool.SimulationError) as error:
        raise GatedPathError(f"ngspice waveforms: {error}") from error


def _spice_figures(cm, result):
    plot = result["tran.raw"]
    time = np.asarray(plot["time"], float)
    th = cm.thresholds
    # en and gclk are each an output and an input, so their thresholds must be one level.
    for sense in ("rise", "fall"):
        if th[f"input_threshold_pct_{sense}"] != th[f"output_threshold_pct_{sense}"]:
            raise GatedPathError(f"the library's input and output {sense} thresholds differ")

    def level(rising):
        return th[f"input_threshold_pct_{'rise' if rising else 'fall'}"] / 100 * cm.vdd

    half = PERIOD / 2 * bench.PS
    clk = plot["v(clk)"]

    def clock_edge(cycle):
        return measure.crossing(time, clk, level(True), True, edge_time(cycle) - half / 2)

    def edge(name, rising, start, settle=half):
        """The net's crossing in the high phase after `start`, from its old rail to its new one, where it
        must be `settle` after the edge."""
        voltage = plot[f"v({name})"]
        sense = "rise" if rising else "fall"
        if not measure.settled(time, voltage, cm.vdd, not rising, start - half / 2):
            raise GatedPathError(f"{name} is not at its old rail a quarter period before the clock edge at "
                                 f"{start / bench.PS:.1f} ps that should make it {sense}")
        at = measure.crossing(time, voltage, level(rising), rising, start)
        if at > start + half:
            raise GatedPathError(f"{name} {sense}s at {at / bench.PS:.1f} ps, after the high phase of the clock edge "
                                 f"at {start / bench.PS:.1f} ps")
        if not measure.settled(time, voltage, cm.vdd, rising, start + settle):
            raise GatedPathError(f"{name} does not settle at its new rail by {(start + settle) / bench.PS:.1f} ps")
        return at

    # gated edge
    gated_edge = clock_edge(GATED)
    start, stop = edge_time(GATED) - half / 2, edge_time(GATED) + 3 * half / 2
    for name in ("gclk", "dout"):
        moved = measure.excursion(time, np.asarray(plot[f"v({name})"], float), 0.0, start, stop)
        if moved > QUIET_SHARE * cm.vdd:
            raise GatedPathError(f"{name} leaves its low rail around the gated clock edge at "
                                 f"{gated_edge / bench.PS:.1f} ps (by {moved:.3f} V)")

    out = {}
    for sense, cycle in JUDGED.items():
        rising = sense == "rise"
        clock = clock_edge(cycle)
        # gclk follows the clock's fall, so it is checked a quarter period after its rise.
        gclk = edge("gclk", True, clock, half / 2)
        dout = edge("dout", rising, clock)
        if dout < gclk:
            raise GatedPathError(f"dout {sense}s at {dout / bench.PS:.1f} ps, before gclk rises")
        launch = clock_edge(ENABLE[sense])
        en = edge("en", rising, launch)
        out[sense] = {"path_ps": (dout - clock) / bench.PS, "gate_ps": (gclk - clock) / bench.PS,
                      "capture_ps": (dout - gclk) / bench.PS, "ena_ps": (en - launch) / bench.PS}
    return out


# OPENSTA
def run_sta(libraries, sdf_out=None, sdf_in=None):
    """OpenSTA's report of the path; a warning, an error or a non-zero exit fails."""
    paths = [Path(path).resolve() for path in libraries]
    for path in paths:
        if not path.is_file():
            raise GatedPathError(f"no Liberty file {path}")
    env = dict(os.environ, LIBERTY_FILES="\n".join(str(path) for path in paths), DESIGN=str(DESIGN),
               PERIOD=f"{PERIOD:g}", CLOCK_SLEW=f"{CLOCK_SLEW:g}", DATA_SLEW=f"{DATA_SLEW:g}",
               WIRE_EN=f"{WIRE_EN:g}", WIRE_GCLK=f"{WIRE_GCLK:g}", LOAD_DOUT=f"{LOAD_DOUT:g}")
    for name, value in (("SDF_OUT", sdf_out), ("SDF_IN", sdf_in)):
        env.pop(name, None)
        if value is not None:
            env[name] = str(Path(value).resolve())
    return run_tool(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], env, "OpenSTA", GatedPathError,
                    timeout=TOOL_TIMEOUT)


SECTION = re.compile(r"^=== (path|gating) (rise|fall)\s*$", re.M)
HEADER_LINE = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type): (.+)$")
COLUMNS_LINE = re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$")
RULE_LINE = re.compile(r"^-+$")
STEP_LINE = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s+(clock \S+ \((?:rise|fall) edge\)|clock source latency|"
                       r"clock network delay \(propagated\)|clock reconvergence pessimism|output external delay|"
                       r"library setup time)\s*$")
REQUIRED_LINE = re.compile(rf"^\s*({NUMBER})\s+data required time\s*$")
SLACK_LINE = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$")
# Each section must start and end at these
STARTS = {"path": "capture (rising edge-triggered flip-flop clocked by clk)",
          "gating": "launch (rising edge-triggered flip-flop clocked by clk)"}
ENDPOINTS = {"path": "dout (output port clocked by clk)",
             "gating": "gate (rising clock gating-check end-point clocked by clk)"}
LAUNCH_STEPS = ("clock clk (rise edge)", "clock source latency")
CAPTURE_STEPS = {"path": ("clock clk (rise edge)", "clock network delay (propagated)", "clock reconvergence pessimism",
                          "output external delay"),
                 "gating": ("clock clk (rise edge)", "clock source latency", "clock reconvergence pessimism",
                            "library setup time")}


def _pin(match):
    cap, slew, delay, at, sense, pin, _ = match.groups()
    return pin, {"cap": float(cap) if cap else None, "slew": float(slew), "delay": float(delay), "time": float(at),
                 "sense": "rise" if sense == "^" else "fall"}


def _section(kind, edge, body):
    """One section read line by line: the data path up to its arrival, the clock path up to the required
    time, then the summary."""
    where = f"OpenSTA's {kind} {edge} report"
    if "No paths found" in body:
        raise GatedPathError(f"OpenSTA finds no {kind} path for a {edge} edge")
    found = {"start": None, "endpoint": None, "launch": None, "pins": {}, "clock_pins": {}, "arrival": None,
             "required": None, "steps": {}, "slack": None}
    part = "data"
    for line in body.splitlines():
        if not line.strip() or RULE_LINE.match(line) or COLUMNS_LINE.match(line):
            continue
        header = HEADER_LINE.match(line)
        if header and part == "data" and not found["pins"]:
            if header.group(1) in ("Startpoint", "Endpoint"):
                found["start" if header.group(1) == "Startpoint" else "endpoint"] = header.group(2).strip()
            continue
        pin = PIN_LINE.match(line)
        if pin and part in ("data", "required"):
            name, figures = _pin(pin)
            found["pins" if part == "data" else "clock_pins"][name] = figures
            continue
        step = STEP_LINE.match(line)
        if step and part == "data" and step.group(3).startswith("clock ") and step.group(3).endswith(" edge)") \
                and found["launch"] is None:
            found["launch"] = {"edge": step.group(3), "time": float(step.group(2))}
            continue
        if step and part == "data" and step.group(3) in LAUNCH_STEPS:
            continue
        if step and part == "required":
            name = step.group(3)
            if name in CAPTURE_STEPS[kind] and name not in found["steps"]:
                found["steps"][name] = {"delay": float(step.group(1)), "time": float(step.group(2))}
                continue
        arrival = ARRIVAL_LINE.match(line)
        if arrival and part == "data":
            found["arrival"] = float(arrival.group(1))
            part = "required"
            continue
        required = REQUIRED_LINE.match(line)
        if required and part == "required":
            found["required"] = float(required.group(1))
            part = "summary"
            continue
        if part == "summary":
            if required and float(required.group(1)) == found["required"]:
                continue
            if arrival and float(arrival.group(1)) == -found["arrival"]:
                continue
            slack = SLACK_LINE.match(line)
            if slack and found["slack"] is None:
                found["slack"] = float(slack.group(1))
                continue
        raise GatedPathError(f"cannot read this line of {where}: {line!r}")

    if found["start"] != STARTS[kind]:
        raise GatedPathError(f"{where} starts at {found['start']!r}, not {STARTS[kind]!r}")
    if found["endpoint"] != ENDPOINTS[kind]:
        raise GatedPathError(f"{where} ends at {found['endpoint']!r}, not {ENDPOINTS[kind]!r}")
    for name in ("arrival", "required", "slack"):
        if found[name] is None:
            raise GatedPathError(f"{where} has no {name} time" if name != "slack" else f"{where} has no slack")
    last = CAPTURE_STEPS[kind][-1]
    if last not in found["steps"]:
        raise GatedPathError(f"{where} has no '{last}' line")
    if abs(found["required"] - found["arrival"] - found["slack"]) > SUM_TOLERANCE:
        raise GatedPathError(f"{where} gives a slack of {found['slack']} ps for {found['required']} ps required "
                             f"and {found['arrival']} ps arrival")
    # The library setup time is printed as the step that takes it off the required time.
    found["setup"] = -found["steps"]["library setup time"]["delay"] if kind == "gating" else None
    return found


def parse_report(text):
    """{(section, edge): {"start", "endpoint", "pins", "clock_pins", "arrival", "required", "steps", "slack",
    "setup"}}
    from the script's report, each pin as {cap, slew, delay, time, sense}; a missing section, a section
    without its arrival or required time, or one that holds a line that can't be read fails."""
    sections = SECTION.split(text)
    found = {}
    for kind, edge, body in zip(sections[1::3], sections[2::3], sections[3::3]):
        if (kind, edge) in found:
            raise GatedPathError(f"OpenSTA's report holds two {kind} {edge} sections")
        found[kind, edge] = _section(kind, edge, body)
    if len(found) != 4:
        raise GatedPathError(f"OpenSTA's report holds {len(found)} of 4 sections")
    return found


# LIBERTY SUM
def _cells(libraries):
    cells = {}
    for path in libraries:
        try:
            library = read_library(path)
        except (LibertyError, OSError) as error:
            raise GatedPathError(f"cannot read {path}: {error}") from error
        for cell in library.cells:
            cells[cell.name] = cell
    if FLOP not in cells or GATE not in cells:
        raise GatedPathError("the libraries lack the flop or the clock gate of the path")
    return cells


def _table(cells, cell, pin, related, timing_type, name):
    timings = [timing for timing in cells[cell].pin(pin).timings
               if timing.related_pin == related and timing.timing_type == timing_type]
    if len(timings) != 1 or name not in timings[0].tables:
        raise GatedPathError(f"{cell} has no single {related} to {pin} {timing_type} {name} table")
    return timings[0].tables[name]


def gating_setup(table, enable_slew, clock_slew):
    """The clock gating setup time from a constraint table over (ENA slew, CLK slew)."""
    return interpolate(table, enable_slew, clock_slew)


def _pins(report, edge):
    path = report["path", edge]
    gating = report["gating", edge]
    try:
        pins = {"gate/CLK": path["pins"]["gate/CLK"], "gclk": path["pins"]["gate/GCLK"],
                "capture/CLK": path["pins"]["capture/CLK"], "dout": path["pins"]["capture/QN"],
                "launch/CLK": gating["pins"]["launch/CLK"], "en": gating["pins"]["launch/QN"],
                "gate/ENA": gating["pins"]["gate/ENA"], "checked gate/CLK": gating["clock_pins"]["gate/CLK"]}
    except KeyError as missing:
        raise GatedPathError(f"OpenSTA's {edge} report lacks pin {missing}") from None
    for net in ("gclk", "dout", "en"):
        if pins[net]["cap"] is None:
            raise GatedPathError(f"OpenSTA's {edge} report gives no load on {net}")
    return pins


def liberty_sum(libraries, report, edge, cells=None):
    """The figures of one dout edge from the Liberty tables at the slews and loads that OpenSTA reports:
    the gate's CLK to GCLK delay and slew at the clock slew and gclk's load, capture's CLK to QN at gclk's
    slew and dout's load and the arrival at dout as their sum; launch's CLK to QN delay and slew at the
    clock slew and en's load, and the gate's ENA setup at en's slew and the clock slew. In ps. `cells`, the
    libraries' cells when already read, spares reading them again."""
    cells = cells or _cells(libraries)
    pins = _pins(report, edge)
    gclk, dout, en = pins["gclk"], pins["dout"], pins["en"]

    def arc(cell, pin, related, timing_type, sense, slew, load):
        delay = interpolate(_table(cells, cell, pin, related, timing_type, f"cell_{sense}"), slew, load)
        transition = interpolate(_table(cells, cell, pin, related, timing_type, f"{sense}_transition"), slew, load)
        return delay, transition

    gate, gate_slew = arc(GATE, "GCLK", "CLK", "combinational", gclk["sense"], CLOCK_SLEW, gclk["cap"])
    capture, _ = arc(FLOP, "QN", "CLK", "rising_edge", dout["sense"], pins["capture/CLK"]["slew"], dout["cap"])
    launch, launch_slew = arc(FLOP, "QN", "CLK", "rising_edge", en["sense"], CLOCK_SLEW, en["cap"])
    constraint = _table(cells, GATE, "ENA", "CLK", "setup_rising", f"{pins['gate/ENA']['sense']}_constraint")
    setup = gating_setup(constraint, pins["gate/ENA"]["slew"], CLOCK_SLEW)
    return {"gate": gate, "gate_slew": gate_slew, "capture": capture, "arrival": gate + capture,
            "launch": launch, "launch_slew": launch_slew, "setup": setup}


def check_sum(libraries, report):
    """OpenSTA's stage delays, slews, arrival and gating setup against the Liberty sum of each edge; then the
    clock slew at every clock pin, the slews the next stage is timed at, the required time of the gating
    check, and each net's load against its wire and the pin capacitance of its edge at the pin it drives.
    Every miss of both edges is named in the one error."""
    cells = _cells(libraries)
    rows = {}
    misses = []
    for edge in JUDGED:
        summed = liberty_sum(libraries, report, edge, cells)
        pins = _pins(report, edge)
        gating = report["gating", edge]
        reported = {"gate": pins["gclk"]["delay"], "gate_slew": pins["gclk"]["slew"],
                    "capture": pins["dout"]["delay"], "arrival": report["path", edge]["arrival"],
                    "launch": pins["en"]["delay"], "launch_slew": pins["en"]["slew"], "setup": gating["setup"]}
        for name, value in reported.items():
            if abs(value - summed[name]) > SUM_TOLERANCE:
                misses.append(f"OpenSTA's {edge} {name} is {value:.4f} ps, the Liberty tables give "
                              f"{summed[name]:.4f} ps")

        # slews
        for name in ("gate/CLK", "launch/CLK", "checked gate/CLK"):
            if abs(pins[name]["slew"] - CLOCK_SLEW) > SUM_TOLERANCE:
                misses.append(f"OpenSTA's {edge} clock slew at {name} is {pins[name]['slew']:.4f} ps, "
                              f"not {CLOCK_SLEW:g} ps")
        for name, source, slew in (("capture/CLK", "gate", summed["gate_slew"]),
                                   ("gate/ENA", "launch", summed["launch_slew"])):
            if abs(pins[name]["slew"] - slew) > SUM_TOLERANCE:
                misses.append(f"OpenSTA's {edge} slew at {name} is {pins[name]['slew']:.4f} ps, the {source} table "
                              f"gives {slew:.4f} ps")

        # gating check against the next clock edge
        required = PERIOD - summed["setup"]
        if abs(gating["required"] - required) > SUM_TOLERANCE:
            misses.append(f"OpenSTA's {edge} gating check requires {gating['required']:.4f} ps, not "
                          f"{required:.4f} ps")

        # loads
        for net, wire, cell, pin in (("gclk", WIRE_GCLK, FLOP, "CLK"), ("en", WIRE_EN, GATE, "ENA"),
                                     ("dout", LOAD_DOUT, None, None)):
            sense = pins[net]["sense"]
            capacitance = 0.0 if cell is None else getattr(cells[cell].pin(pin), f"{sense}_capacitance")
            if capacitance is None or abs(pins[net]["cap"] - (wire + capacitance)) > SUM_TOLERANCE:
                named = "" if cell is None else f" and {cell} {pin}'s {sense} {capacitance} fF"
                misses.append(f"OpenSTA's {edge} load on {net} is {pins[net]['cap']:.4f} fF, not the {wire:g} fF "
                              f"wire{named}")
        rows[edge] = {"sta": reported, "liberty": summed}
    if misses:
        raise GatedPathError("\n".join(misses))
    return rows


# PATH CHECK
def _error(name, edge, sta, spice):
    if not (np.isfinite(sta) and np.isfinite(spice) and spice > 0):
        raise GatedPathError(f"no {name} to judge for the {edge} edge")
    return (sta - spice) / spice


def judge(sta, spice, bound=BOUND):
    """Per dout edge: OpenSTA's and ngspice's arrival at dout and at gate/ENA, and whether each agrees
    within `bound` of ngspice's."""
    out = {}
    for edge in JUDGED:
        sta_path = sta["path", edge]["arrival"]
        sta_ena = sta["gating", edge]["arrival"]
        path_error = _error("arrival at dout", edge, sta_path, spice[edge]["path_ps"])
        ena_error = _error("arrival at gate/ENA", edge, sta_ena, spice[edge]["ena_ps"])
        pins = sta["path", edge]["pins"]
        if "gate/GCLK" not in pins or "capture/QN" not in pins:
            raise GatedPathError(f"OpenSTA's path {edge} report lacks the gate or the capture flop")
        out[edge] = {"sta_ps": sta_path, "spice_ps": spice[edge]["path_ps"], "error_pct": 100 * path_error,
                     "meets": bool(abs(path_error) <= bound),
                     "sta_gate_ps": pins["gate/GCLK"]["delay"], "spice_gate_ps": spice[edge]["gate_ps"],
                     "sta_capture_ps": pins["capture/QN"]["delay"], "spice_capture_ps": spice[edge]["capture_ps"],
                     "sta_ena_ps": sta_ena, "spice_ena_ps": spice[edge]["ena_ps"], "ena_error_pct": 100 * ena_error,
                     "ena_meets": bool(abs(ena_error) <= bound)}
    return out


def run(kit, libraries, corner="tt", folder=BUILD, spice_model="bsimcmg", run=""):
    """The whole check: ngspice on the path, OpenSTA with `libraries`, the SDF written and read back with the
    same arrivals, and the Liberty sum. Writes folder/path/gated.json and the report; returns the figures."""
    libraries = [Path(path) for path in libraries]
    _cells(libraries)
    cells = {}
    for cell in (FLOP, GATE):
        netlist_path = netlist.path(cell, corner, spice_model)
        if not netlist_path.is_file():
            raise GatedPathError(f"netlist missing: {netlist_path}")
        try:
            cells[cell] = bench.cell_model(kit, cell, corner, spice_model)
        except (FileNotFoundError, ValueError, KitError) as error:
            raise GatedPathError(f"{cell}: {error}") from error
    try:
        result = pool.run_all([job(cells)])[0]
    except pool.SimulationError as error:
        raise GatedPathError(str(error)) from error
    spice = spice_figures(cells[FLOP], result)

    target = Path(folder) / "path"
    target.mkdir(parents=True, exist_ok=True)
    sdf = target / "gated_path.sdf"
    text = run_sta(libraries, sdf_out=sdf)
    (target / "gated_path.sta.txt").write_text(text)
    sta = parse_report(text)
    again = parse_report(run_sta(libraries, sdf_in=sdf))
    for key, section in sta.items():
        for name in ("arrival", "required"):
            if abs(again[key][name] - section[name]) > SUM_TOLERANCE:
                raise GatedPathError(f"with the SDF read back, the {key[0]} {key[1]} {name} time is "
                                     f"{again[key][name]} ps, not {section[name]} ps")
    summed = check_sum(libraries, sta)
    out = {"run": run, "corner": corner, "libraries": [str(path) for path in libraries], "spice_model": spice_model,
           "settings": settings(), "bound_pct": 100 * BOUND, "edges": judge(sta, spice), "liberty_sum": summed,
           "sdf": "written and read back with no warning"}
    (target / "gated.json").write_text(json.dumps(out, indent=1) + "\n")
    return out
