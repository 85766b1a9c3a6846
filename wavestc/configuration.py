"""Sign-off configurations: the name, cells and corners of signoff/wavestc.toml and of CI's sample."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from .kit import read_corners

ROOT = Path(__file__).resolve().parent.parent
FULL = ROOT / "signoff" / "wavestc.toml"
SAMPLE = ROOT / "signoff" / "wavestc_sample.toml"
CELL_PREFIX = "sky130_fd_sc_hd__"


class ConfigurationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Configuration:
    path: Path
    name: str
    cells: tuple           # short names, in the configuration's order
    limits: Path           # the included file that holds kind, corners and spec rows
    faults: tuple = ()     # names of the [[fault]] entries

    def corners(self, kit=None):
        return read_corners(self.limits, kit)

    def corner_names(self, kit=None):
        return [corner.name for corner in self.corners(kit)]


def _load(path):
    try:
        with Path(path).open("rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise ConfigurationError(f"{path}: missing") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigurationError(f"{path}: {error}") from None


def _parts(path, root, seen):
    """The file and every file that it includes, depth first, each once."""
    path = Path(path)
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    data = _load(path)
    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]
    if not isinstance(included, list) or not all(isinstance(name, str) for name in included):
        raise ConfigurationError(f"{path}: include is neither a path nor a list of paths")
    parts = [(path, data)]
    for name in included:
        parts += _parts(root / name, root, seen)
    return parts


def read(path=FULL):
    """A configuration and its included files; paths in it are relative to the project's root."""
    path = Path(path)
    root = path.resolve().parent.parent
    parts = _parts(path, root, set())

    # Name, which signoff takes from the file's name unless the file gives one
    name = parts[0][1].get("name", path.stem)
    if not isinstance(name, str) or not name or "$" in name:
        raise ConfigurationError(f"{path}: name {name!r} is not a plain name; vars are not expanded here")

    # Limits part
    limits = [part for part, data in parts if "corner" in data]
    if len(limits) != 1:
        raise ConfigurationError(f"{path}: {len(limits)} of its files hold [[corner]] entries, not 1")

    # Cells
    listed = [data["library"]["cells"] for _, data in parts if "cells" in data.get("library", {})]
    if len(listed) != 1 or not listed[0]:
        raise ConfigurationError(f"{path}: no single [library] cells list")
    cells = []
    for cell in listed[0]:
        if not isinstance(cell, str) or not cell.startswith(CELL_PREFIX) or cell == CELL_PREFIX:
            raise ConfigurationError(f"{path}: cell {cell!r} is not a {CELL_PREFIX}* name")
        cells.append(cell[len(CELL_PREFIX):])

    # Planted faults
    faults = tuple(entry.get("name", entry.get("patch", "")) for _, data in parts for entry in data.get("fault", []))
    return Configuration(path, name, tuple(cells), limits[0], faults)
