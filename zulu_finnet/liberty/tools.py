import os
import re
import subprocess
from pathlib import Path

from ..paths import ROOT
from .model import LibertyError

READ_SCRIPT = ROOT / "tcl" / "read_liberty.tcl"
TOOL_TIMEOUT = 300


# TOOL CHECKS
def run_tool(command, env, tool, error=LibertyError, complaints=None, timeout=TOOL_TIMEOUT):
    """The tool's output; a missing tool, a time-out, a non-zero exit or a complaint raises `error`. By
    default every line that starts with a warning or an error is a complaint; `complaints` can pick them
    from the output instead."""
    try:
        result = subprocess.run(command, env=env, stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise error(f"{tool} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise error(f"{tool} did not finish in {timeout} s") from None
    output = result.stdout + result.stderr
    if complaints is None:
        found = [line for line in output.splitlines() if re.match(r"\W*(warning|error)s?\b", line, re.I)]
    else:
        found = complaints(output)
    if result.returncode != 0 or found:
        shown = "\n".join(found or output.splitlines()[-20:])
        raise error(f"{tool} complained (exit status {result.returncode}):\n{shown}")
    return output


def _run(command, env, tool):
    return run_tool(command, env, tool)


def _paths(paths):
    found = [Path(p).resolve() for p in ([paths] if isinstance(paths, (str, Path)) else paths)]
    if not found:
        raise LibertyError("no Liberty files to check")
    for path in found:
        if not path.is_file():
            raise LibertyError(f"no Liberty file {path}")
        if "\n" in str(path) or '"' in str(path):
            raise LibertyError(f"cannot pass {path} to a tool")
    return found


def check_with_opensta(paths):
    files = _paths(paths)
    env = dict(os.environ, LIBERTY_FILES="\n".join(str(p) for p in files))
    return _run(["sta", "-no_init", "-no_splash", "-exit", str(READ_SCRIPT)], env, "OpenSTA")


def check_with_yosys(paths):
    files = _paths(paths)
    script = "; ".join(f'read_liberty -lib "{p}"' for p in files)
    return _run(["yosys", "-Q", "-p", script], dict(os.environ), "Yosys")


# ONE-FLOP DESIGN
ONE_FLOP_SCRIPT = ROOT / "tcl" / "one_flop.tcl"
CHECK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+-?\d+(?:\.\d+)?\s+library (setup|hold) time\s*$")
# A latch's setup is printed once, in its time borrowing information, as the setup that limits borrowing.
BORROW_LINE = re.compile(r"^\s*library setup time\s+(-?\d+(?:\.\d+)?)\s*$")


def one_cell_design(cell, inputs, output, module="one_cell"):
    """Verilog of a module with one instance, named flop, of the cell, each pin on a port of its own name in
    lower case."""
    ports = [pin.lower() for pin in (*inputs, output)]
    if len(set(ports)) != len(ports):
        raise LibertyError(f"{cell}: two pins share a port name in lower case")
    lines = [f"module {module} ({', '.join(ports)});"]
    lines += [f"  input {pin.lower()};" for pin in inputs]
    lines += [f"  output {output.lower()};",
              f"  {cell} flop ({', '.join(f'.{pin}({pin.lower()})' for pin in (*inputs, output))});",
              "endmodule"]
    return "\n".join(lines) + "\n"


def one_flop_design(cell, inputs, clock, data, output):
    """Verilog of module one_flop: one instance of the cell, each pin on a port of its own name in lower case."""
    if clock.lower() != "clk" or data.lower() != "d":
        raise LibertyError("the one-flop script names its clock clk and its data d")
    return one_cell_design(cell, inputs, output, "one_flop")


def one_flop_checks(path, design, d_slew, clock_slew):
    """OpenSTA's library setup and hold time at flop/D for a rising and a falling D, in the library's time
    unit: {("setup" or "hold", "rise" or "fall"): value, or None where OpenSTA finds no path}. A report
    that has neither its check line nor 'No paths found' fails."""
    file = _paths(path)[0]
    env = dict(os.environ, LIBERTY_FILE=str(file), DESIGN=str(design), D_SLEW=f"{d_slew:g}",
               CLK_SLEW=f"{clock_slew:g}")
    output = _run(["sta", "-no_init", "-no_splash", "-exit", str(ONE_FLOP_SCRIPT)], env, "OpenSTA")
    sections = re.split(r"^=== (max|min) (rise|fall)\s*$", output, flags=re.M)
    found = {}
    for kind, edge, text in zip(sections[1::3], sections[2::3], sections[3::3]):
        check = "setup" if kind == "max" else "hold"
        values = [float(m.group(1)) for m in map(CHECK_LINE.match, text.splitlines()) if m and m.group(2) == check]
        if check == "setup" and not values:
            values = [float(m.group(1)) for m in map(BORROW_LINE.match, text.splitlines()) if m]
        if len(values) > 1:
            raise LibertyError(f"OpenSTA reports {len(values)} library {check} times for a {edge} D in {file.name}")
        if not values and "No paths found" not in text:
            raise LibertyError(f"OpenSTA's {check} report for a {edge} D in {file.name} has no check line")
        # The delay column subtracts a setup time from the capturing edge and adds a hold time to it; the
        # borrowing information adds the negated setup time to the pulse width.
        found[check, edge] = (-values[0] if check == "setup" else values[0]) if values else None
    if len(found) != 4:
        raise LibertyError(f"OpenSTA's one-flop report of {file.name} has {len(found)} of 4 sections")
    return found


# SLEW LIMITS
SLEW_SCRIPT = ROOT / "tcl" / "slew_limit.tcl"
NUMBER = r"(-?\d+(?:\.\d+)?)"
VIOLATOR_LINE = re.compile(rf"^(\S+)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER} \(VIOLATED\)$")
REPORT_FRAME = re.compile(r"^(max slew|Pin\s+Limit\s+Slew\s+Slack|-+)$")


def slew_violations(path, design, clock, slews):
    """OpenSTA's max slew violators on a one-cell design (module one_cell) with each input port at its
    transition in `slews` ({port: slew in the library's time unit}) and the clock propagated from port
    `clock`: {pin: (limit, slew)}. A report without its markers or with a line it cannot read fails."""
    file = _paths(path)[0]
    for port, slew in slews.items():
        if not re.fullmatch(r"[a-z_][a-z0-9_]*", port) or not slew > 0:
            raise LibertyError(f"cannot set a transition of {slew} on port {port!r}")
    if clock not in slews:
        raise LibertyError(f"the clock port {clock} has no transition")
    env = dict(os.environ, LIBERTY_FILE=str(file), DESIGN=str(design), CLOCK=clock,
               SLEWS=" ".join(f"{port} {slew:.6g}" for port, slew in slews.items()))
    output = _run(["sta", "-no_init", "-no_splash", "-exit", str(SLEW_SCRIPT)], env, "OpenSTA")
    lines = output.splitlines()
    if lines.count("=== max slew violators") != 1 or lines.count("=== end") != 1:
        raise LibertyError(f"OpenSTA's max slew report of {file.name} lacks its markers")
    body = lines[lines.index("=== max slew violators") + 1:lines.index("=== end")]
    found = {}
    for line in body:
        line = line.strip()
        if not line or REPORT_FRAME.match(line):
            continue
        match = VIOLATOR_LINE.match(line)
        if not match:
            raise LibertyError(f"OpenSTA's max slew report of {file.name} has a line not read: {line!r}")
        pin, limit, slew, slack = match.group(1), *map(float, match.groups()[1:])
        if pin in found or abs(limit - slew - slack) > 1e-3:
            raise LibertyError(f"OpenSTA's max slew report of {file.name} is not consistent at {pin}: {line!r}")
        found[pin] = (limit, slew)
    return found


# CLOCK GATE
CLOCK_GATE_SCRIPT = ROOT / "tcl" / "clock_gate.tcl"
GATING_END = "rising clock gating-check end-point clocked by clk"
PATH_HEAD = re.compile(r"^(Startpoint|Endpoint): (\S+) \((.*)\)$")
PATH_FRAME = re.compile(r"^(Path Group: \S+|Path Type: (max|min)|Delay\s+Time\s+Description|-+)$")
PATH_STEP = re.compile(rf"^(?:{NUMBER}\s+)?{NUMBER}\s+(?:([\^v])\s+)?(\S.*)$")


def _pin_and_port(pin):
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", pin):
        raise LibertyError(f"cannot pass the pin {pin!r} to OpenSTA")
    return pin, pin.lower()


def _gating_section(text, pin, kind, edge, source):
    """The check value of one report_checks section, or None for 'No paths found'."""
    check = "setup" if kind == "max" else "hold"
    heads, values, arrivals = {}, [], []
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if lines == ["No paths found."]:
        return None
    for line in lines:
        head = PATH_HEAD.match(line)
        step = PATH_STEP.match(line)
        if head:
            heads[head.group(1)] = head.group(2, 3)
        elif PATH_FRAME.match(line):
            if line.startswith("Path Type") and line.split()[-1] != kind:
                raise LibertyError(f"OpenSTA's {check} report at flop/{pin} in {source} is of path type {line}")
        elif step:
            delay, _, mark, description = step.groups()
            if description == f"library {check} time":
                if delay is None:
                    raise LibertyError(f"OpenSTA's {check} line at flop/{pin} in {source} has no delay: {line!r}")
                values.append(float(delay))
            elif description.startswith(f"flop/{pin} (") and delay is not None:
                arrivals.append(mark)
        else:
            raise LibertyError(f"OpenSTA's {check} report at flop/{pin} in {source} has a line not read: {line!r}")
    port = pin.lower()
    if heads.get("Startpoint", ("",))[0] != port or heads.get("Endpoint") != ("flop", GATING_END):
        raise LibertyError(f"OpenSTA's {check} report at flop/{pin} in {source} is not a path from port {port} "
                           f"to a clock gating-check end-point: {heads}")
    if len(values) != 1 or arrivals != ["^" if edge == "rise" else "v"]:
        raise LibertyError(f"OpenSTA's {check} report for a {edge} {pin} in {source} has {len(values)} library "
                           f"{check} times and arrivals {arrivals}")
    # The delay column subtracts a setup time from the capturing edge and adds a hold time to it.
    return -values[0] if check == "setup" else values[0]


def case_levels(when):
    """{port: level} under which a `when` of pins and inverted pins joined by '&' holds."""
    levels = {}
    for term in when.split("&") if when else ():
        term = term.strip()
        name = term.removeprefix("!")
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name) or name.lower() in levels:
            raise LibertyError(f"cannot hold the pins of the condition '{when}' by case analysis")
        levels[name.lower()] = 0 if term.startswith("!") else 1
    return levels


def clock_gate_checks(path, design, pin, pin_slew, clock_slew, levels=None):
    """OpenSTA's library setup and hold time at the clock gate's flop/<pin>, reported at a clock
    gating-check end-point, for a rising and a falling pin on a one-cell design (module one_cell) with the
    clock on port clk: {("setup" or "hold", "rise" or "fall"): value in the library's time unit, or None where
    OpenSTA finds no path}. `levels` ({port: 0 or 1}) are held by case analysis. A report without its four
    sections, with a line it cannot read, or whose path does not end at a clock gating check fails."""
    file = _paths(path)[0]
    pin, port = _pin_and_port(pin)
    levels = levels or {}
    for other, level in levels.items():
        if not re.fullmatch(r"[a-z_][a-z0-9_]*", other) or level not in (0, 1) or other == port:
            raise LibertyError(f"cannot hold port {other!r} at {level!r}")
    env = dict(os.environ, LIBERTY_FILE=str(file), DESIGN=str(design), PIN=pin, PIN_SLEW=f"{pin_slew:.6g}",
               CLK_SLEW=f"{clock_slew:.6g}", LEVELS=" ".join(f"{other} {level}" for other, level in levels.items()))
    output = _run(["sta", "-no_init", "-no_splash", "-exit", str(CLOCK_GATE_SCRIPT)], env, "OpenSTA")
    lines = output.splitlines()
    if lines.count("=== end") != 1:
        raise LibertyError(f"OpenSTA's clock gate report of {file.name} lacks its end marker")
    sections = re.split(r"^=== (max|min) (rise|fall)$", "\n".join(lines[:lines.index("=== end")]), flags=re.M)
    if sections[0].strip():
        raise LibertyError(f"OpenSTA's clock gate report of {file.name} has lines before its first section")
    found = {}
    for kind, edge, text in zip(sections[1::3], sections[2::3], sections[3::3]):
        key = ("setup" if kind == "max" else "hold", edge)
        if key in found:
            raise LibertyError(f"OpenSTA's clock gate report of {file.name} has two {key[0]} {edge} sections")
        found[key] = _gating_section(text, pin, kind, edge, file.name)
    if len(found) != 4:
        raise LibertyError(f"OpenSTA's clock gate report of {file.name} has {len(found)} of 4 sections")
    return found


# PULSE WIDTH
PULSE_SCRIPT = ROOT / "tcl" / "pulse_width.tcl"
# Several times any written width, so that the other pulse of the period is never the one with the least
# slack, and short, because OpenSTA holds edge times in single precision (low pulses in a 10 ns period were
# reported up to 0.2 fs off).
PULSE_PERIOD = 2000.0
# The check's transitions (one between the kit's grid points, one in its last interval) and how far under
# and over the written width its pulses are.
PULSE_SLEWS = (60.0, 200.0)
PULSE_MARGIN = 0.5
PULSE_LINE = re.compile(rf"^(\S+) \((high|low)\)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER} \((MET|VIOLATED)\)$")
PULSE_FRAME = re.compile(r"^(Required\s+Actual|Pin\s+Width\s+Width\s+Slack|-+)$")


def _pulse_rows(lines, source):
    found = {}
    for line in lines:
        line = line.strip()
        if not line or PULSE_FRAME.match(line):
            continue
        match = PULSE_LINE.match(line)
        if not match:
            raise LibertyError(f"OpenSTA's pulse width report of {source} has a line not read: {line!r}")
        pin, sense = match.group(1, 2)
        required, actual, slack = map(float, match.group(3, 4, 5))
        if (pin, sense) in found or abs(actual - required - slack) > 1e-3 \
                or (slack < 0) != (match.group(6) == "VIOLATED"):
            raise LibertyError(f"OpenSTA's pulse width report of {source} is not consistent at {pin}: {line!r}")
        found[pin, sense] = (required, actual)
    return found


def pulse_width_violations(path, design, pin, slew, sense, width, passes_to=(), period=PULSE_PERIOD):
    """OpenSTA's minimum pulse width check on a one-cell design (module one_cell) whose port for `pin` is a
    propagated clock with transition `slew` and one `sense` ("high" or "low") pulse of `width` per period:
    (the check with the least slack, the violators), each {(pin, sense): (required width, actual width)}.
    The arcs from the pin to the outputs `passes_to` are disabled, for a cell through which the clock would
    otherwise pass. A report without its markers, with a line it cannot read, or with no check at all fails."""
    file = _paths(path)[0]
    pin, _ = _pin_and_port(pin)
    outputs = [_pin_and_port(output)[0] for output in passes_to]
    if sense not in ("high", "low") or not slew > 0 or not 0 < width < period / 2:
        raise LibertyError(f"cannot set a {sense} pulse of {width} with a transition of {slew} in a period of "
                           f"{period}")
    env = dict(os.environ, LIBERTY_FILE=str(file), DESIGN=str(design), PIN=pin, SLEW=f"{slew:.6g}", SENSE=sense,
               WIDTH=f"{width:.6f}", PERIOD=f"{period:.6g}", PASSES_TO=" ".join(outputs))
    output = _run(["sta", "-no_init", "-no_splash", "-exit", str(PULSE_SCRIPT)], env, "OpenSTA")
    lines = output.splitlines()
    markers = ("=== least slack", "=== violators", "=== end")
    if any(lines.count(marker) != 1 for marker in markers) or \
            not lines.index(markers[0]) < lines.index(markers[1]) < lines.index(markers[2]):
        raise LibertyError(f"OpenSTA's pulse width report of {file.name} lacks its markers")
    least = _pulse_rows(lines[lines.index(markers[0]) + 1:lines.index(markers[1])], file.name)
    violators = _pulse_rows(lines[lines.index(markers[1]) + 1:lines.index(markers[2])], file.name)
    if not least:
        raise LibertyError(f"OpenSTA checks no pulse width on {pin} with {file.name}")
    return least, violators
