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


def read(path=FULL):
    """A configuration and its included files; paths in it are relative to the project's root."""
    path = Path(path)
    top = _load(path)
    root = path.resolve().parent.parent
    included = top.get("include", [])
    if isinstance(included, str):
        included = [included]
    parts = [(path, top)] + [(root / name, _load(root / name)) for name in included]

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
        if not isinstance(cell, str) or not cell.startswith(CELL_PREFIX):
            raise ConfigurationError(f"{path}: cell {cell!r} is not a {CELL_PREFIX}* name")
        cells.append(cell[len(CELL_PREFIX):])
    return Configuration(path, top.get("name", path.stem), tuple(cells), limits[0])

