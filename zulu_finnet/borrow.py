"""The time-borrowing path: OpenSTA with the ANN libraries against ngspice on the BSIM-CMG netlists.

A DFFHQNx1 (launch) drives the D of a DHLx1 (borrow), whose Q drives a second DFFHQNx1 (capture). By
default the latch's clock opens 20 ps after the flops' clock edge, before the launched data reaches it, so the
latch passes the data while transparent and borrows the difference. When the latch opens later, the latest
path to capture/D can start at the latch's opening edge instead. Both tools time the same cells, wire loads,
clock waveforms and slews; the path delay is the arrival at capture/D after the launching clock edge."""
import functools
import json
import os
import re
from pathlib import Path
from string import Template

import numpy as np

from . import bench, measure, netlist, pool
from .kit import CELL_SUFFIX
from .liberty import interpolate, read_library
from .liberty.merge import merged_path
from .liberty.tools import run_tool
from .paths import BUILD, DECKS, ROOT

DESIGN = DECKS / "borrow_path.v"
SCRIPT = ROOT / "tcl" / "borrow_path.tcl"
TOOL_TIMEOUT = 300
BOUND = 0.10
# Delays, slews (ps) and loads (fF) agree with the Liberty entries to OpenSTA's printed digits.
SUM_TOLERANCE = 0.01

# PATH SETTINGS (ps and fF)
PERIOD = 500.0
LATCH_OPEN = 20.0
LATCH_CLOSE = 220.0
CLOCK_SLEW = 30.0
DIN_SLEW = 30.0
WIRE_Q1N = 3.0
WIRE_LQ = 2.0
LOAD_DOUT = 1.0
FIRST_EDGE = 100.0

SUPPLIES = ("VDD", "VSS")
FLOP = f"DFFHQNx1{CELL_SUFFIX}"
LATCH = f"DHLx1{CELL_SUFFIX}"
INSTANCES = {"launch": (FLOP, {"CLK": "clk", "D": "din", "QN": "q1n"}),
             "borrow": (LATCH, {"CLK": "lclk", "D": "q1n", "Q": "lq"}),
             "capture": (FLOP, {"CLK": "clk", "D": "lq", "QN": "dout"})}
# Forms of the path to capture/D: the data passes the transparent latch, or it starts at the latch's
# opening edge.
THROUGH = "through"
OPENING = "opening"
# The first judged clock edge launches a rising D into the flop, so its QN and the latch's Q fall; the
# second launches a falling D.
JUDGED = {"fall": 1, "rise": 2}


class PathError(Exception):
    pass


# NGSPICE
def _opening(latch_open):
    value = float(latch_open)
    if not 0 <= value < LATCH_CLOSE:
        raise PathError(f"the latch opening at {latch_open} ps is not between the flops' clock edge and the "
                        f"latch closing at {LATCH_CLOSE:g} ps")
    return value


def settings(latch_open=LATCH_OPEN):
    return {"period_ps": PERIOD, "latch_open_ps": _opening(latch_open), "latch_close_ps": LATCH_CLOSE,
            "clock_slew_ps": CLOCK_SLEW, "din_slew_ps": DIN_SLEW, "wire_q1n_ff": WIRE_Q1N, "wire_lq_ff": WIRE_LQ,
            "load_dout_ff": LOAD_DOUT}


def edge_time(cycle):
    """Threshold crossing of the flops' clock edge of a cycle, in seconds."""
    return (FIRST_EDGE + cycle * PERIOD) * bench.PS


def waveforms(cm, latch_open=LATCH_OPEN):
    """PWL corners of clk, lclk and din. The latch starts transparent and each edge is placed by its
    threshold crossing; din moves half a period before the edge that captures it."""
    latch_open = _opening(latch_open)
    pin = functools.partial(bench.placed, cm)
    cycles = range(max(JUDGED.values()) + 1)
    clk = pin([(edge_time(k) + offset * bench.PS, CLOCK_SLEW) for k in cycles for offset in (0, PERIOD / 2)], 0)
    lclk = pin([(edge_time(0) + LATCH_CLOSE * bench.PS, CLOCK_SLEW)]
               + [(edge_time(k) + offset * bench.PS, CLOCK_SLEW) for k in cycles[1:]
                  for offset in (latch_open, LATCH_CLOSE)], 1)
    din = pin([(edge_time(k) - PERIOD / 2 * bench.PS, DIN_SLEW) for k in sorted(JUDGED.values())], 0)
    pins = {"clk": clk, "lclk": lclk, "din": din}

    # An opening close to the closing makes the two lclk ramps overlap.
    for name, points in pins.items():
        if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
            raise PathError(f"the {name} edges overlap with the latch opening at {latch_open:g} ps")
    return pins


def stop_time():
    return edge_time(max(JUDGED.values())) + PERIOD / 2 * bench.PS


def instance_lines(cells):
    """X lines of the three instances; `cells` gives each cell's CellModel for its port order."""
    return bench.instance_lines(INSTANCES, cells, PathError, SUPPLIES)


def job(cells, latch_open=LATCH_OPEN):
    """The path's transient on the cells' netlists, as a pool job."""
    cm = cells[FLOP]
    includes = list(dict.fromkeys(path for cell in (FLOP, LATCH) for path in cells[cell].includes))
    osdi = tuple(dict.fromkeys(path for cell in (FLOP, LATCH) for path in cells[cell].osdi))
    template = Template((DECKS / "borrow_path.sp").read_text())
    pins = waveforms(cm, latch_open)

    def deck(max_step):
        return template.substitute(
            title=f"borrowing path, {cm.model} at {cm.corner}",
            includes="\n".join(f".include {Path(path).name}" for path in includes),
            temperature=f"{cm.temperature:g}", instances="\n".join(instance_lines(cells)), vdd=f"{cm.vdd:g}",
            clk=bench.pwl(pins["clk"]), lclk=bench.pwl(pins["lclk"]), din=bench.pwl(pins["din"]),
            wire_q1n=f"{WIRE_Q1N * bench.FF:g}", wire_lq=f"{WIRE_LQ * bench.FF:g}",
            load_dout=f"{LOAD_DOUT * bench.FF:g}", step=f"{bench.STEP:g}", stop=f"{stop_time():.15g}",
            max_step=f"{max_step:g}")

    return pool.Job(deck=deck(bench.MAX_STEP), files=tuple(includes), osdi=osdi, outputs=("tran.raw",),
                    name=f"{cm.model} {cm.corner} borrowing path",
                    keep=("time", "v(clk)", "v(lclk)", "v(din)", "v(q1n)", "v(lq)"), retry=deck(bench.RETRY_STEP))


def spice_figures(cm, result):
    """Per edge at capture/D, in ps: the path delay from the launching clock edge, the launch stage delay, the
    latch's delay from the later of the data reaching borrow/D and the latch opening, the time the data came
    after the opening (borrowed) or before it (the wait), and the form: THROUGH when the data passed the
    transparent latch, OPENING when it waited for the latch's opening edge."""
    plot = result["tran.raw"]
    time = plot["time"]
    th = cm.thresholds
    # q1n and lq are each an output and an input, so their thresholds must be one level.
    for sense in ("rise", "fall"):
        if th[f"input_threshold_pct_{sense}"] != th[f"output_threshold_pct_{sense}"]:
            raise PathError(f"the library's input and output {sense} thresholds differ")

    def level(rising):
        return th[f"input_threshold_pct_{'rise' if rising else 'fall'}"] / 100 * cm.vdd

    out = {}
    for edge, cycle in JUDGED.items():
        rising = edge == "rise"
        before = edge_time(cycle) - PERIOD / 4 * bench.PS
        clock = measure.crossing(time, plot["v(clk)"], level(True), True, before)
        opens = measure.crossing(time, plot["v(lclk)"], level(True), True, before)
        data = measure.crossing(time, plot["v(q1n)"], level(rising), rising, clock)
        arrival = measure.crossing(time, plot["v(lq)"], level(rising), rising, data)
        closes = measure.crossing(time, plot["v(lclk)"], level(False), False, opens)
        if data >= closes:
            raise PathError(f"the {edge} data reaches borrow/D at {data / bench.PS:.1f} ps, after the latch closes "
                            f"at {closes / bench.PS:.1f} ps")
        if data > opens:
            form, start = THROUGH, data
        else:
            form, start = OPENING, opens
            if arrival < opens:
                raise PathError(f"lq moves at {arrival / bench.PS:.1f} ps, before the latch opens at "
                                f"{opens / bench.PS:.1f} ps ({edge})")
        if not measure.settled(time, plot["v(lq)"], cm.vdd, rising, closes):
            raise PathError(f"lq does not settle at its new rail before the latch closes ({edge})")
        out[edge] = {"form": form, "path_ps": (arrival - clock) / bench.PS, "launch_ps": (data - clock) / bench.PS,
                     "latch_ps": (arrival - start) / bench.PS,
                     "borrowed_ps": (data - opens) / bench.PS if form == THROUGH else 0.0,
                     "wait_ps": (opens - data) / bench.PS if form == OPENING else 0.0}
    return out


# OPENSTA
def run_sta(libraries, sdf_out=None, sdf_in=None, latch_open=LATCH_OPEN):
    """OpenSTA's report of the path; a warning, an error or a non-zero exit fails."""
    latch_open = _opening(latch_open)
    paths = [Path(path).resolve() for path in libraries]
    for path in paths:
        if not path.is_file():
            raise PathError(f"no Liberty file {path}")
    env = dict(os.environ, LIBERTY_FILES="\n".join(str(path) for path in paths), DESIGN=str(DESIGN),
               PERIOD=f"{PERIOD:g}", LATCH_OPEN=f"{latch_open:.15g}", LATCH_CLOSE=f"{LATCH_CLOSE:g}",
               CLOCK_SLEW=f"{CLOCK_SLEW:g}", DIN_SLEW=f"{DIN_SLEW:g}", WIRE_Q1N=f"{WIRE_Q1N:g}",
               WIRE_LQ=f"{WIRE_LQ:g}", LOAD_DOUT=f"{LOAD_DOUT:g}")
    for name, value in (("SDF_OUT", sdf_out), ("SDF_IN", sdf_in)):
        env.pop(name, None)
        if value is not None:
            env[name] = str(Path(value).resolve())
    return run_tool(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], env, "OpenSTA", PathError,
                    timeout=TOOL_TIMEOUT)


NUMBER = r"-?\d+(?:\.\d+)?"
PIN_LINE = re.compile(rf"^\s*(?:({NUMBER})\s+)?({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$")
VALUE_LINE = re.compile(rf"^\s*(?:{NUMBER}\s+)*?({NUMBER})\s+({NUMBER})\s+(time given to startpoint|"
                        r"time borrowed from endpoint)\s*$")
ARRIVAL_LINE = re.compile(rf"^\s*({NUMBER})\s+data arrival time\s*$")
START_LINE = re.compile(r"^Startpoint: (\S+) \((.+)\)\s*$")
STARTS = {"path": "borrow", "borrow": "launch"}


def _path_form(edge, pins, given):
    """The form of a path section and its borrowed time, from the first pin after the latch's Startpoint line:
    its D when the data passes the transparent latch, its CLK when the path starts at the opening edge."""
    first = next(iter(pins), None)
    if first == f"{STARTS['path']}/D":
        if given is None:
            raise PathError(f"OpenSTA's path {edge} report has no 'time given to startpoint' line")
        return THROUGH, given
    if first == f"{STARTS['path']}/CLK":
        if given is not None:
            raise PathError(f"OpenSTA's path {edge} report starts at the latch's opening edge but gives time to "
                            "its startpoint")
        return OPENING, 0.0
    raise PathError(f"OpenSTA's path {edge} report starts at pin {first}, neither the latch's D nor its CLK")


def parse_report(text):
    """{(section, edge): {"start", "pins": {pin: {cap, slew, delay, time, sense}}, "arrival", "borrowed"}} from
    the script's report, with "form" (THROUGH or OPENING) in the path sections. A path section's borrowed time
    is the time given to its startpoint, none when it starts at the latch's opening edge. A missing section,
    a section without its Startpoint line or arrival, a path section whose startpoint is not the latch, a
    borrow section whose startpoint is not the launch flop, or a line of the path that can't be read fails."""
    sections = re.split(r"^=== (path|borrow) (rise|fall)\s*$", text, flags=re.M)
    found = {}
    for kind, edge, body in zip(sections[1::3], sections[2::3], sections[3::3]):
        if "No paths found" in body:
            raise PathError(f"OpenSTA finds no {kind} path for a {edge} edge")
        start, pins, arrival, given, borrowed = None, {}, None, None, None
        lines = iter(body.splitlines())
        for line in lines:
            match = ARRIVAL_LINE.match(line)
            if match:
                arrival = float(match.group(1))
                break
            if line.startswith("Startpoint"):
                match = START_LINE.match(line)
                if not match or start is not None:
                    raise PathError(f"cannot read this line of OpenSTA's {kind} {edge} report: {line!r}")
                start = match.group(1)
                continue
            if not line.strip() or line.startswith(("Endpoint", "Path ", "-")) or "Description" in line:
                continue
            match = PIN_LINE.match(line)
            if match:
                cap, slew, delay, at, sense, pin, _ = match.groups()
                pins[pin] = {"cap": float(cap) if cap else None, "slew": float(slew), "delay": float(delay),
                             "time": float(at), "sense": "rise" if sense == "^" else "fall"}
                continue
            value = VALUE_LINE.match(line)
            if value and value.group(3) == "time given to startpoint":
                given = float(value.group(1))
                continue
            if re.match(rf"^\s*(?:{NUMBER}\s+)*{NUMBER}\s+{NUMBER}\s+(clock \S+ \((rise|fall) edge\)|"
                        r"clock network delay \(ideal\))\s*$", line):
                continue
            raise PathError(f"cannot read this line of OpenSTA's {kind} {edge} report: {line!r}")
        for line in lines:
            value = VALUE_LINE.match(line)
            if value and value.group(3) == "time borrowed from endpoint":
                borrowed = float(value.group(1))
        if arrival is None:
            raise PathError(f"OpenSTA's {kind} {edge} report has no data arrival time")
        if start is None:
            raise PathError(f"OpenSTA's {kind} {edge} report has no Startpoint line")
        if start != STARTS[kind]:
            raise PathError(f"OpenSTA's {kind} {edge} report starts at {start}, not at {STARTS[kind]}")
        section = {"start": start, "pins": pins, "arrival": arrival}
        if kind == "path":
            section["form"], section["borrowed"] = _path_form(edge, pins, given)
        elif given is not None:
            raise PathError(f"OpenSTA's borrow {edge} report gives time to its startpoint, the launch flop")
        elif borrowed is None:
            raise PathError(f"OpenSTA's borrow {edge} report has no 'time borrowed from endpoint' line")
        else:
            section["borrowed"] = borrowed
        found[kind, edge] = section
    if len(found) != 4:
        raise PathError(f"OpenSTA's report holds {len(found)} of 4 sections")
    return found


# LIBERTY SUM
def _cells(libraries):
    cells = {}
    for path in libraries:
        for cell in read_library(path).cells:
            cells[cell.name] = cell
    if FLOP not in cells or LATCH not in cells:
        raise PathError("the libraries lack the flop or the latch of the path")
    return cells


def _table(cells, cell, pin, related, timing_type, name):
    timings = [timing for timing in cells[cell].pin(pin).timings
               if timing.related_pin == related and timing.timing_type == timing_type]
    if len(timings) != 1 or name not in timings[0].tables:
        raise PathError(f"{cell} has no single {related} to {pin} {timing_type} arc with a {name} table")
    return timings[0].tables[name]


def _pins(report, edge):
    launch = report["borrow", edge]["pins"]
    latch = report["path", edge]["pins"]
    first = "borrow/D" if report["path", edge]["form"] == THROUGH else "borrow/CLK"
    try:
        pins = {"q1n": launch["launch/QN"], "launch borrow/D": launch["borrow/D"], first: latch[first],
                "lq": latch["borrow/Q"]}
    except KeyError as missing:
        raise PathError(f"OpenSTA's {edge} report lacks pin {missing}") from None
    if pins["q1n"]["cap"] is None or pins["lq"]["cap"] is None:
        raise PathError(f"OpenSTA's {edge} report gives no load on q1n or lq")
    return pins


def _data_to_q(cells, slew, lq):
    return interpolate(_table(cells, LATCH, "Q", "D", "combinational", f"cell_{lq['sense']}"), slew, lq["cap"])


def _clock_to_q(cells, lq):
    return interpolate(_table(cells, LATCH, "Q", "CLK", "rising_edge", f"cell_{lq['sense']}"), CLOCK_SLEW, lq["cap"])


def liberty_sum(libraries, report, edge, latch_open=LATCH_OPEN, cells=None):
    """The arrival at capture/D of one edge, summed from the Liberty tables at the slews and loads that
    OpenSTA reports. The launch flop's CLK to QN is taken at the clock slew and q1n's load. Through the
    transparent latch, the latch's D to Q at borrow/D's slew and lq's load follows it; from the latch's
    opening edge, the arrival is the opening plus the latch's CLK to Q at the clock slew and lq's load.
    Returns {launch, launch_slew, latch, arrival} in ps, with the opening ahead of the latch in the second
    form. `cells`, the libraries' cells when already read, spares reading them again."""
    cells = cells or _cells(libraries)
    pins = _pins(report, edge)
    q1n, lq = pins["q1n"], pins["lq"]
    sense = q1n["sense"]
    launch_delay = interpolate(_table(cells, FLOP, "QN", "CLK", "rising_edge", f"cell_{sense}"),
                               CLOCK_SLEW, q1n["cap"])
    launch_slew = interpolate(_table(cells, FLOP, "QN", "CLK", "rising_edge", f"{sense}_transition"),
                              CLOCK_SLEW, q1n["cap"])
    if report["path", edge]["form"] == OPENING:
        opening = _opening(latch_open)
        latch_delay = _clock_to_q(cells, lq)
        return {"launch": launch_delay, "launch_slew": launch_slew, "opening": opening, "latch": latch_delay,
                "arrival": opening + latch_delay}
    latch_delay = _data_to_q(cells, pins["borrow/D"]["slew"], lq)
    return {"launch": launch_delay, "launch_slew": launch_slew, "latch": latch_delay,
            "arrival": launch_delay + latch_delay}


def _check_latest(cells, report, edge, pins, opening):
    """OpenSTA reports the later of the two paths to capture/D, and passes data through the latch only when
    it reaches borrow/D after the opening."""
    arrival = report["path", edge]["arrival"]
    lq = pins["lq"]
    if report["path", edge]["form"] == THROUGH:
        data = pins["borrow/D"]["time"]
        if data <= opening:
            raise PathError(f"OpenSTA's {edge} path passes through the latch, but its data reaches borrow/D at "
                            f"{data:.4f} ps, before the latch opens at {opening:g} ps")
        other = opening + _clock_to_q(cells, lq)
        if other > arrival + SUM_TOLERANCE:
            raise PathError(f"OpenSTA's {edge} path passes through the latch to {arrival:.4f} ps, but the latch's "
                            f"opening edge gives {other:.4f} ps by the Liberty tables")
        return
    data = pins["launch borrow/D"]["time"]
    if data > opening:
        other = data + _data_to_q(cells, pins["launch borrow/D"]["slew"], lq)
        if other > arrival + SUM_TOLERANCE:
            raise PathError(f"OpenSTA's {edge} path starts at the latch's opening edge and arrives at "
                            f"{arrival:.4f} ps, but the data through the transparent latch gives {other:.4f} ps "
                            "by the Liberty tables")


def check_sum(libraries, report, latch_open=LATCH_OPEN):
    """OpenSTA's stage delays, launch slew, latch opening and arrival against the Liberty sum of each edge, and
    its form against the later of the two paths by the Liberty tables; then the slews at the latch's pins
    against the launch slew or the clock slew, and each net's load against its wire and the pin capacitance
    of its edge at the pin it drives."""
    cells = _cells(libraries)
    opening = _opening(latch_open)
    rows = {}
    for edge in JUDGED:
        through = report["path", edge]["form"] == THROUGH
        summed = liberty_sum(libraries, report, edge, opening, cells)
        pins = _pins(report, edge)
        reported = {"launch": pins["q1n"]["delay"], "launch_slew": pins["q1n"]["slew"]}
        if not through:
            reported["opening"] = pins["borrow/CLK"]["time"]
        reported.update(latch=pins["lq"]["delay"], arrival=report["path", edge]["arrival"])
        for name, value in reported.items():
            if abs(value - summed[name]) > SUM_TOLERANCE:
                raise PathError(f"OpenSTA's {edge} {name} is {value:.4f} ps, the Liberty sum gives "
                                f"{summed[name]:.4f} ps")
        _check_latest(cells, report, edge, pins, opening)

        slews = {"launch borrow/D": (summed["launch_slew"], "the launch flop's table gives")}
        if through:
            slews["borrow/D"] = slews["launch borrow/D"]
        else:
            slews["borrow/CLK"] = (CLOCK_SLEW, "the clock slew is")
        for name, (expected, source) in slews.items():
            if abs(pins[name]["slew"] - expected) > SUM_TOLERANCE:
                raise PathError(f"OpenSTA's {edge} slew at {name} is {pins[name]['slew']:.4f} ps, {source} "
                                f"{expected:.4f} ps")
        for net, wire, cell in (("q1n", WIRE_Q1N, LATCH), ("lq", WIRE_LQ, FLOP)):
            capacitance = getattr(cells[cell].pin("D"), f"{pins[net]['sense']}_capacitance")
            if capacitance is None or abs(pins[net]["cap"] - (wire + capacitance)) > SUM_TOLERANCE:
                raise PathError(f"OpenSTA's {edge} load on {net} is {pins[net]['cap']:.4f} fF, not the {wire:g} fF "
                                f"wire and {cell} D's {capacitance} fF")
        rows[edge] = {"sta": reported, "liberty": summed}
    return rows


# PATH CHECK
def judge(sta, spice, bound=BOUND):
    """Per edge: OpenSTA's and ngspice's path delay and borrowed time, and whether the path delays agree
    within `bound` of ngspice's. Either form of the path is judged by its arrival at capture/D."""
    out = {}
    for edge in JUDGED:
        sta_path = sta["path", edge]["arrival"]
        spice_path = spice[edge]["path_ps"]
        if not (np.isfinite(sta_path) and np.isfinite(spice_path) and spice_path > 0):
            raise PathError(f"no path delay to judge for the {edge} edge")
        error = (sta_path - spice_path) / spice_path
        row = {"sta_ps": sta_path, "spice_ps": spice_path, "error_pct": 100 * error,
               "sta_borrowed_ps": sta["borrow", edge]["borrowed"], "spice_borrowed_ps": spice[edge]["borrowed_ps"],
               "spice_launch_ps": spice[edge]["launch_ps"], "spice_latch_ps": spice[edge]["latch_ps"],
               "meets": bool(abs(error) <= bound)}
        # Rows of a path through the transparent latch in both tools keep their keys, so the default run's
        # borrow.json is unchanged.
        forms = (sta["path", edge]["form"], spice[edge]["form"])
        if forms != (THROUGH, THROUGH):
            row.update(sta_form=forms[0], spice_form=forms[1], spice_wait_ps=spice[edge]["wait_ps"])
        out[edge] = row
    return out


def run(kit, corner="tt", folder=BUILD, sta_model="ann", spice_model="bsimcmg", run="", latch_open=LATCH_OPEN,
        libraries=None):
    """The whole check: ngspice on the path, OpenSTA with the merged library of `sta_model` (or the
    `libraries` given), the SDF written and read back with the same arrivals, and the Liberty sum, with the
    latch opening `latch_open` ps after the flops' clock edge. Writes folder/path/borrow.json; returns it."""
    latch_open = _opening(latch_open)
    if libraries is None:
        libraries = [merged_path(folder, sta_model, corner)]
    cells = {}
    for cell in (FLOP, LATCH):
        netlist_path = netlist.path(cell, corner, spice_model)
        if not netlist_path.is_file():
            raise PathError(f"netlist missing: {netlist_path}")
        cells[cell] = bench.cell_model(kit, cell, corner, spice_model)
    result = pool.run_all([job(cells, latch_open)])[0]
    spice = spice_figures(cells[FLOP], result)

    target = folder / "path"
    target.mkdir(parents=True, exist_ok=True)
    sdf = target / "borrow_path.sdf"
    text = run_sta(libraries, sdf_out=sdf, latch_open=latch_open)
    (target / "borrow_path.sta.txt").write_text(text)
    sta = parse_report(text)
    again = parse_report(run_sta(libraries, sdf_in=sdf, latch_open=latch_open))
    for key, section in sta.items():
        if abs(again[key]["arrival"] - section["arrival"]) > SUM_TOLERANCE:
            raise PathError(f"with the SDF read back, the {key[0]} {key[1]} arrival is {again[key]['arrival']} ps, "
                            f"not {section['arrival']} ps")
    summed = check_sum(libraries, sta, latch_open)
    out = {"run": run, "corner": corner, "sta_model": sta_model, "spice_model": spice_model,
           "settings": settings(latch_open), "edges": judge(sta, spice), "liberty_sum": summed,
           "sdf": "written and read back with no warning"}
    (target / "borrow.json").write_text(json.dumps(out, indent=1) + "\n")
    return out
