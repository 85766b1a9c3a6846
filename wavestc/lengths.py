"""The doubled-length fault: the output-stage device is chosen by measurement.

Every device whose drain is on the output net is a candidate. The transistor cell runs with
that device's l doubled, on the loads that the replay bench plans for the real cell (a line
keeps the planned TD in both runs, never lengthened), and each delay is compared with the real
cell's under the replay bound, max(5 %, 2 ps).
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import characterise, measure, replay
from .kit import LIMITS_PATH, Kit, read_corners, read_liberty
from .pending import PENDING

CORNER = "tt_025C_1v80"
_LENGTH = re.compile(r"(?i)(?<=\s)l=(\S+)")


class LengthError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str


def devices(subckt_text):
    """The MOSFET instances of a kit subcircuit: X lines with drain, gate, source, body and model."""
    found = []
    for number, line in enumerate(subckt_text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        if len(words) < 6 or "=" in "".join(words[1:6]):
            raise LengthError(f"line {number}: cannot read {line.strip()!r} as a device")
        found.append(Device(*words[:6]))
    if not found:
        raise LengthError("the subcircuit holds no device")
    return found


def output_devices(subckt_text, output):
    """Devices whose drain, the first terminal of the instance, is the output net."""
    return [device for device in devices(subckt_text) if device.drain == output]


def double_length(subckt_text, name):
    """The subcircuit text with one device's l doubled, written in the unit suffix it had."""
    lines = subckt_text.splitlines(keepends=True)
    hits = [k for k, line in enumerate(lines) if line.split()[:1] == [name]]
    if len(hits) != 1:
        raise LengthError(f"device {name} is on {len(hits)} lines, not one")
    line = lines[hits[0]]
    lengths = _LENGTH.findall(line)
    if len(lengths) != 1:
        raise LengthError(f"device {name} has {len(lengths)} l= values, not one")
    match = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", lengths[0])
    if match is None:
        raise LengthError(f"device {name}: cannot read l={lengths[0]}")
    value = float(match.group(1)) * 2
    lines[hits[0]] = _LENGTH.sub(f"l={value:g}{match.group(2)}", line)
    return "".join(lines)


@dataclass(frozen=True)
class Change:
    cell: str
    device: str
    arc: str
    edge: str
    load: str
    delay_real: float
    delay_changed: float
    ratio: float
    released: bool


def change(cell, device, real, changed):
    """The delay change of one replay point under the replay bound, from two transistor records."""
    keys = ("arc", "edge", "load")
    if tuple(real[key] for key in keys) != tuple(changed[key] for key in keys):
        raise LengthError(f"{cell} {device}: records of different points: "
                          f"{[real[key] for key in keys]} and {[changed[key] for key in keys]}")
    if real["td"] != changed["td"]:
        raise LengthError(f"{cell} {device}: {real['load']} has TD {real['td']} and {changed['td']}")
    delay_real, delay_changed = real["delay_transistor"], changed["delay_transistor"]
    for value in (delay_real, delay_changed):
        if value is None or not math.isfinite(value):
            raise LengthError(f"{cell} {device}: no delay at {[real[key] for key in keys]}")
    # The bound is the replay's: the real cell is the reference
    ratio = measure.ratio(delay_changed, delay_real)
    return Change(cell, device, real["arc"], real["edge"], real["load"], delay_real, delay_changed,
                  ratio, not real["left_out"])


def largest(changes, released_only=False):
    """The change with the greatest ratio, on released points alone if asked."""
    pool = [item for item in changes if item.released or not released_only]
    if not pool:
        raise LengthError("no change to pick the largest from")
    return max(pool, key=lambda item: item.ratio)


def measure_cell(cell, root="build/lengths", pending=PENDING):
    """Every candidate of one cell at CORNER: its largest change overall and on released points."""
    kit = Kit()
    full = characterise.full_name(cell)
    short = characterise.short_name(full)
    corner = next(corner for corner in read_corners(LIMITS_PATH, kit) if corner.name == CORNER)
    liberty = read_liberty(kit, corner, [full])
    output = characterise.combinational_arcs(liberty.cells[full])[0].output
    header, netlist = replay.kit_bench_files(kit, corner, full, Path(root) / "netlists")
    real, _, _ = replay.replay_points(full, corner, header, netlist, root, pending,
                                      out=lambda line: None, with_model=False, lengthen=False)
    rows = []
    text = netlist.read_text()
    for device in output_devices(text, output):
        changed_path = netlist.with_name(f"{short}_{device.name}.spice")
        changed_path.write_text(double_length(text, device.name))
        changed, _, _ = replay.replay_points(full, corner, header, netlist, root, pending,
                                             out=lambda line: None, transistor_netlist=changed_path,
                                             with_model=False, lengthen=False)
        found = [change(short, device.name, a, b) for a, b in zip(real, changed, strict=True)]
        rows.append((device, largest(found),
                     largest(found, released_only=True) if any(item.released for item in found) else None))
    return rows
