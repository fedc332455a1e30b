import json
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from .kit import CELL_SUFFIX, _env_dir
from .liberty import read_library
from .liberty.tools import run_tool
from .paths import DECKS, ROOT

MAP_SCRIPT = ROOT / "tcl" / "map_design.tcl"
TIMING_SCRIPT = ROOT / "tcl" / "mapped_timing.tcl"
TOOL_TIMEOUT = 600

# TIMING SETTINGS (ps and fF)
PERIOD = 1000.0
SLEW = 30.0
IO_DELAY = 0.0
LOAD = 1.0
WORST_COUNT = 5

# Flops with an enable that clock gating takes; one left after it becomes a multiplexer in dfflibmap.
ENABLE_FLOP = re.compile(r"^\$_(DFFE|SDFFE|SDFFCE|DFFSRE|ALDFFE)_")


class MappingError(Exception):
    pass


def settings():
    return {"period_ps": PERIOD, "slew_ps": SLEW, "io_delay_ps": IO_DELAY, "load_ff": LOAD, "worst": WORST_COUNT}


# DESIGNS
@dataclass(frozen=True)
class Part:
    name: str
    module: str
    cells: dict  # cell without suffix: count after mapping
    gates: bool = False  # needs clockgate to pick a clock gate
    generic: dict = field(default_factory=dict)  # Yosys cell type: count after synth
    needs: tuple = ()  # cells of another part that this one needs mapped


@dataclass(frozen=True)
class Design:
    name: str
    top: str  # empty keeps every module
    parts: tuple
    warnings: tuple  # Yosys warnings the design itself raises

    def source(self):
        if self.name == "gcd":
            return _env_dir("FLOW_HOME") / "designs" / "src" / "gcd" / "gcd.v"
        return DECKS / "mapped_parts.v"


LATCH_WARNING = r"Latch inferred for signal `\\{module}\.\\{signal}' from process "
# ABC's own notes on the kit's combinational cells and the combinational network it is given.
ABC_WARNINGS = (r"ABC: Warning: Detected 2 multi-output cells \(for example, \"FAx1_ASAP7_75t_R\"\)\.",
                r"ABC: Warning: The network is combinational \(run \"fraig\" or \"fraig_sweep\"\)\.")

OWN = Design(
    name="own", top="",
    parts=(Part("register with a load enable", "enable_register", {"DFFHQNx1": 8, "ICGx3": 1}, gates=True,
                generic={"$_DFFE_PP_": 8}),
           Part("latch transparent high", "latch_high", {"DHLx1": 1}, generic={"$_DLATCH_P_": 1}),
           Part("latch transparent low", "latch_low", {"DLLx2": 1}, generic={"$_DLATCH_N_": 1})),
    warnings=(LATCH_WARNING.format(module="latch_high", signal="q"),
              LATCH_WARNING.format(module="latch_low", signal="q")) + ABC_WARNINGS)

# gcd's two latch warnings come from a combinational block of its controller; no latch survives synthesis.
GCD = Design(
    name="gcd", top="gcd",
    parts=(Part("flops", "gcd", {"DFFHQNx1": 35}, generic={"$_DFFE_PP_": 32, "$_DFF_P_": 3}),
           Part("clock gating", "gcd", {"ICGx3": 2}, gates=True, needs=("DFFHQNx1",))),
    warnings=(LATCH_WARNING.format(module=r"GcdUnitCtrlRTL_0x4d0fc71ead8d3d9e", signal="do_sub"),
              LATCH_WARNING.format(module=r"GcdUnitCtrlRTL_0x4d0fc71ead8d3d9e", signal="do_swap"))
    + ABC_WARNINGS)

DESIGNS = (OWN, GCD)


def full_name(cell):
    return f"{cell}{CELL_SUFFIX}"


def kept_parts(design, cells):
    """The parts whose cells, and the cells they need of other parts, the library holds, and {part: reason}
    for the others."""
    kept, left = [], {}
    for part in design.parts:
        missing = sorted(cell for cell in (*part.cells, *part.needs) if full_name(cell) not in cells)
        if missing:
            left[part.name] = f"the library holds no {', '.join(missing)}"
        else:
            kept.append(part)
    return kept, left


# YOSYS
def _complaints(output, allowed):
    lines = []
    for line in output.splitlines():
        if re.match(r"^Warnings: \d+ unique messages?, \d+ total$", line.strip()):
            continue
        if not re.search(r"\b(warning|error)s?\b", line, re.I):
            continue
        if any(re.match(pattern, line.strip().removeprefix("Warning: ")) for pattern in allowed):
            continue
        if re.match(r"^\W*(warning|error)s?\b|^ABC: (warning|error)\b", line.strip(), re.I):
            lines.append(line)
    return lines


def _statistics(path):
    """{module: {cell type: count}} from a `stat -json` file."""
    try:
        modules = json.loads(Path(path).read_text())["modules"]
        return {name.removeprefix("\\"): dict(module["num_cells_by_type"]) for name, module in modules.items()}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise MappingError(f"cannot read Yosys's statistics {Path(path).name}: {error}") from None


def judge_counts(design, kept, ours, synthesised, gated, mapped):
    """Problems with the statistics of one run: each kept module must hold its generic flops and latches
    after synth, no enable flop once clock gating ran, and after mapping exactly the expected count of
    each of our cells and no generic cell."""
    problems = []
    modules = dict.fromkeys(part.module for part in kept)
    for module in modules:
        parts = [part for part in kept if part.module == module]
        if module not in mapped or module not in synthesised or module not in gated:
            problems.append(f"{design.name}: module {module} is missing from Yosys's statistics")
            continue

        # after synth
        for part in parts:
            for kind, count in part.generic.items():
                if synthesised[module].get(kind, 0) != count:
                    problems.append(f"{design.name}: {module} holds {synthesised[module].get(kind, 0)} {kind} after "
                                    f"synth, {count} expected")

        # after clock gating
        if any(part.gates for part in parts):
            left = {kind: count for kind, count in gated[module].items() if ENABLE_FLOP.match(kind)}
            if left:
                problems.append(f"{design.name}: {module} keeps flops with an enable after clockgate {left}")

        # after mapping
        expected = {}
        for part in parts:
            for cell, count in part.cells.items():
                expected[full_name(cell)] = expected.get(full_name(cell), 0) + count
        for cell in sorted(set(ours) | set(expected)):
            found = mapped[module].get(cell, 0)
            if found != expected.get(cell, 0):
                problems.append(f"{design.name}: {module} maps to {found} {cell}, {expected.get(cell, 0)} expected")
        generic = sorted(kind for kind in mapped[module] if kind.startswith("$"))
        if generic:
            problems.append(f"{design.name}: {module} keeps the generic cells {', '.join(generic)}")
    extra = sorted(set(mapped) - set(modules))
    if extra:
        problems.append(f"{design.name}: Yosys mapped modules {', '.join(extra)} of no kept part")
    return problems


def map_design(design, merged, kit_liberty, folder):
    """Yosys on one design with the merged library; returns {kept, left, netlist, counts} or raises with
    every problem found."""
    cells = {cell.name for cell in read_library(merged).cells}
    kept, left = kept_parts(design, cells)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("synth.json", "gated.json", "mapped.json", "mapped.v"):
        (folder / name).unlink(missing_ok=True)
    if not kept:
        return {"kept": [], "left": left, "netlist": None, "counts": {}}
    drop = []
    if not design.top:
        try:
            modules = re.findall(r"^\s*module\s+(\w+)", design.source().read_text(), re.M)
        except OSError as error:
            raise MappingError(f"cannot read the design {design.name}: {error}") from None
        drop = sorted(set(modules) - {part.module for part in kept})
    env = dict(os.environ, DESIGN=str(design.source()), TOP=design.top, DROP=" ".join(drop),
               GATE="1" if any(part.gates for part in kept) else "0", MERGED=str(Path(merged).resolve()),
               KIT_LIBERTY="\n".join(str(path) for path in kit_liberty), OUTPUT=str(folder.resolve()))
    output = run_tool(["yosys", "-c", str(MAP_SCRIPT)], env, "Yosys", MappingError,
                      lambda text: _complaints(text, design.warnings), TOOL_TIMEOUT)
    (folder / "yosys.txt").write_text(output)
    synthesised, gated, mapped = (_statistics(folder / name) for name in ("synth.json", "gated.json", "mapped.json"))
    problems = judge_counts(design, kept, cells, synthesised, gated, mapped)
    if problems:
        raise MappingError("; ".join(problems))
    return {"kept": [part.name for part in kept], "left": left, "netlist": folder / "mapped.v",
            "counts": {module: {cell: count for cell, count in sorted(counts.items())}
                       for module, counts in mapped.items()}}


# OPENSTA
NUMBER = r"-?\d+(?:\.\d+)?"
HEADER_LINES = (r"max_delay/setup group \S+", r"Required\s+Actual", r"Endpoint\s+Delay\s+Delay\s+Slack")
END_ROW = re.compile(rf"^(\S+) \((\S+)\)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})(?: \((?:VIOLATED|MET)\))?$")


def parse_endpoints(text):
    """[(endpoint, required, arrival, slack)] in the report's order from the script's `-format end`
    section; a missing section, an unread line or no endpoint fails."""
    match = re.search(r"^=== endpoints\n(.*?)^=== end$", text, re.M | re.S)
    if not match:
        raise MappingError("OpenSTA's report has no endpoint section")
    rows = []
    for line in match.group(1).splitlines():
        line = line.strip()
        if not line or set(line) == {"-"} or any(re.fullmatch(pattern, line) for pattern in HEADER_LINES):
            continue
        row = END_ROW.match(line)
        if not row:
            raise MappingError(f"cannot read this line of OpenSTA's endpoint report: {line!r}")
        rows.append((row.group(1), float(row.group(3)), float(row.group(4)), float(row.group(5))))
    if not rows:
        raise MappingError("OpenSTA reports no setup endpoint")
    return rows


def time_netlist(netlist, top, merged, kit_liberty, count=WORST_COUNT):
    """OpenSTA on a mapped netlist; a warning that names no kit file, an error or a non-zero exit fails.
    Returns the worst `count` setup endpoints of the top module."""
    kit_files = [str(path) for path in kit_liberty]
    libraries = [str(Path(merged).resolve())] + kit_files
    env = dict(os.environ, LIBERTY_FILES="\n".join(libraries), NETLIST=str(Path(netlist).resolve()), TOP=top,
               PERIOD=f"{PERIOD:g}", SLEW=f"{SLEW:g}", IO_DELAY=f"{IO_DELAY:g}", LOAD=f"{LOAD:g}", COUNT=str(count))
    def complaints(text):
        return [line for line in text.splitlines() if re.match(r"\W*(warning|error)s?\b", line, re.I)
                and not any(name in line for name in kit_files)]

    output = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(TIMING_SCRIPT)], env, "OpenSTA", MappingError,
                      complaints, TOOL_TIMEOUT)
    return parse_endpoints(output)
