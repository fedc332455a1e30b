import dataclasses
import fnmatch
import glob
import tomllib
from pathlib import Path

from .model import LibertyError
from .reader import read_library
from .writer import write_library


# MERGED LIBRARY
def merged_path(folder, model, corner):
    return Path(folder) / "merged" / model / corner / f"zulu_finnet_{model}_{corner}.lib"


def _header_lines(text):
    """The header's lines but for the comment, the library's name and default_max_transition."""
    head = text.split("\n  cell (", 1)[0]
    return [line for line in head.splitlines()
            if not line.startswith(("/*", "library (")) and "default_max_transition" not in line]


def merge_libraries(paths, corner, library_name, generator, target):
    """One library holding every cell of the files, under their common header. The files must agree on
    the header but for the library's name and default_max_transition, which the writer takes from the
    cells, and no cell may appear twice."""
    paths = [Path(path) for path in paths]
    if not paths:
        raise LibertyError(f"no Liberty files to merge into {Path(target).name}")
    cells, found_in, header, header_text = [], {}, None, None
    for path in paths:
        library = read_library(path)
        own = dataclasses.replace(library.header(corner), library=None)
        own_text = _header_lines(path.read_text())
        if header is None:
            header, header_text = own, own_text
        elif own != header or own_text != header_text:
            raise LibertyError(f"{path.name} has another header than {paths[0].name}")
        for cell in library.cells:
            if cell.name in found_in:
                raise LibertyError(f"cell {cell.name} is in both {found_in[cell.name].name} and {path.name}")
            found_in[cell.name] = path
            cells.append(cell)
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    return write_library(target, header, library_name, cells, generator)


# SIGNOFF GLOBS
def configuration_globs(path):
    """The Liberty globs of a signoff configuration, a tuple for each set read together: each corner's
    `lib` list, and each side of a rebuilt pair."""
    with open(path, "rb") as handle:
        try:
            config = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise LibertyError(f"{Path(path).name}: {error}") from error
    groups = []
    for corner in config.get("corner", []):
        lib = corner.get("lib", [])
        groups.append((lib,) if isinstance(lib, str) else tuple(lib))
    for rebuilt in config.get("rebuilt", []):
        groups += [(rebuilt[key],) for key in ("committed", "built") if key in rebuilt]
    return groups


def cells_found_twice(groups, root):
    """{cell: [files]} for each cell that the files of one set of globs hold more than once."""
    twice = {}
    for patterns in groups:
        owners = {}
        names = sorted({name for pattern in patterns for name in glob.glob(str(Path(root) / pattern))})
        for name in names:
            for cell in read_library(name).cells:
                owners.setdefault(cell.name, []).append(name)
        twice.update({cell: files for cell, files in owners.items() if len(files) > 1})
    return twice


def matched_by(path, groups, root):
    """The globs of `groups` that would read `path`."""
    path, root = Path(path).resolve(), Path(root).resolve()
    if not path.is_relative_to(root):
        return []
    parts = path.relative_to(root).parts

    def matches(pattern):
        steps = Path(pattern).parts
        return len(steps) == len(parts) and all(fnmatch.fnmatchcase(part, step) for part, step in zip(parts, steps))

    return [pattern for pattern in dict.fromkeys(pattern for patterns in groups for pattern in patterns)
            if matches(pattern)]
