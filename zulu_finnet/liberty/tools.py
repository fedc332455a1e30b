import os
import re
import subprocess
from pathlib import Path

from ..paths import ROOT
from .model import LibertyError

READ_SCRIPT = ROOT / "tcl" / "read_liberty.tcl"
TOOL_TIMEOUT = 300


# TOOL CHECKS
def _run(command, env, tool):
    try:
        result = subprocess.run(command, env=env, stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, timeout=TOOL_TIMEOUT)
    except FileNotFoundError:
        raise LibertyError(f"{tool} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise LibertyError(f"{tool} did not finish in {TOOL_TIMEOUT} s") from None
    output = result.stdout + result.stderr
    complaints = [line for line in output.splitlines()
                  if re.match(r"\W*(warning|error)s?\b", line, re.I)]
    if result.returncode != 0 or complaints:
        shown = "\n".join(complaints or output.splitlines()[-20:])
        raise LibertyError(f"{tool} complained (exit status {result.returncode}):\n{shown}")
    return output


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
