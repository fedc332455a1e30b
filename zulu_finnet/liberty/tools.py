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
