"""The rules of the open list, signoff/pending, against the bench records and the locked specification."""

import csv
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .characterise import EDGES

PENDING = Path("signoff/pending")
CORNER_FIGURES = ("two_pair_delay_ratio", "two_pair_slew_ratio")
CELL_FIGURES = ("two_pair_settling", "arc_swing_pct")


class PendingError(RuntimeError):
    pass


# Left-out rows

@dataclass(frozen=True)
class LeftOut:
    cell: str
    arc: str
    edge: str
    corner: str
    reason: str


def _rows(path):
    """Numbered (key, reason) of every row; comments and blank lines are skipped."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: missing")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if text and not text.startswith("#"):
            key, _, reason = text.partition(" ")
            yield number, key, reason.strip()


def read_left_out(path=PENDING):
    """Rows keyed left_out:CELL/ARC/EDGE/CORNER in signoff/pending."""
    rows = []
    for number, key, reason in _rows(path):
        if not key.startswith("left_out:"):
            continue
        parts = key[len("left_out:"):].split("/")
        if len(parts) != 4 or not all(parts) or not reason:
            raise PendingError(f"{path}:{number}: a left_out row is left_out:CELL/ARC/EDGE/CORNER and a reason")
        if parts[2] not in EDGES:
            raise PendingError(f"{path}:{number}: edge {parts[2]} is neither rise nor fall")
        rows.append(LeftOut(*parts, reason))
    return rows


def left_out_set(cell_short, corner_name, path=PENDING):
    return {(row.arc, row.edge) for row in read_left_out(path)
            if row.cell == cell_short and row.corner == corner_name}


# Spec rows of the locked specification

@dataclass(frozen=True)
class SpecRow:
    name: str
    cell: str
    quantity: str
    corners: tuple
    stretch: bool


def read_spec(path):
    """Every [[spec]] row, with the cell and quantity of its figure (BENCH_CELL.QUANTITY)."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: missing")
    try:
        with path.open("rb") as handle:
            entries = tomllib.load(handle).get("spec")
    except tomllib.TOMLDecodeError as error:
        raise PendingError(f"{path}: {error}") from None
    if not entries:
        raise PendingError(f"{path}: no [[spec]] row")
    rows = []
    for entry in entries:
        name, figure = entry.get("name"), entry.get("figure", "")
        bench, _, quantity = figure.partition(".")
        kind, _, cell = bench.partition("_")
        if not name or not quantity or kind not in ("arcs", "replay") or not cell:
            raise PendingError(f"{path}: spec row {name} has no figure BENCH_CELL.QUANTITY")
        rows.append(SpecRow(name, cell, quantity, tuple(entry.get("corners", ())),
                            bool(entry.get("stretch", False))))
    return rows


# Gated rows on the list

def matches(pattern, text):
    """signoff's key match: * stands for any run of characters, and nothing else is special."""
    return re.fullmatch(".*".join(re.escape(part) for part in pattern.split("*")), text) is not None


def _covers(key, name, spec_rows):
    """Spec rows that a pending key NAME:spec:ITEM reaches; signoff allows * in NAME and ITEM."""
    parts = key.split(":", 2)
    if len(parts) < 2 or not matches(parts[0], name) or parts[1] not in ("spec", "*"):
        return []
    item = parts[2] if len(parts) > 2 else "*"
    return [row for row in spec_rows if matches(item, row.name)]


def unreached_rows(pending, runs, prefix="wavestc"):
    """Sign-off rows of the list that the runs would not read as the key means.

    runs maps each configuration's name to its spec rows. A key is signoff's when its NAME starts
    with the project's prefix or matches a run's name. It must name at least one run and a check,
    and a spec key must reach a row of every run that it names and name every run that holds
    a row it reaches, so that no row stands in one run and fails in the other.
    """
    problems = []
    for number, key, _ in _rows(pending):
        parts = key.split(":", 2)
        named = [name for name in runs if matches(parts[0], name)]
        if not parts[0].startswith(prefix) and not named:
            continue
        where = f"{pending}:{number}: {key}"
        if not named:
            problems.append(f"{where} names neither run ({', '.join(runs)})")
            continue
        if len(parts) < 2 or not parts[1]:
            problems.append(f"{where} names no check")
            continue
        if parts[1] != "spec":
            continue
        reached = set()
        for name in named:
            rows = _covers(key, name, runs[name])
            if not rows:
                problems.append(f"{where} reaches no spec row of {name}")
            reached |= {row.name for row in rows}
        for name in runs:
            held = sorted(reached & {row.name for row in runs[name]})
            if name not in named and held:
                problems.append(f"{where} reaches {held[0]}, which {name} also holds, but does not name {name}")
    return problems


def _looks_like_spec(key, name, cells):
    parts = key.split(":")
    return (len(parts) == 3 and parts[0] == name and parts[1] == "spec"
            and any(parts[2].startswith(f"{cell}_") for cell in cells))


def gate_problems(pending, spec_rows, arcs_by_cell, corners, name="wavestc"):
    """Rows of the list that stand for a gate of a built cell where they may not.

    A two-pair delay or slew row may stand only at a corner where the left-out rows name every
    arc and edge of the cell, one corner to a row. Settling, swing and stretch rows never stand.
    """
    left = {(row.cell, row.arc, row.edge, row.corner) for row in read_left_out(pending)}
    problems = []
    for number, key, reason in _rows(pending):
        where = f"{pending}:{number}: {key}"
        if not reason:
            raise PendingError(f"{pending}:{number}: row {key} has no reason")
        covered = [row for row in _covers(key, name, spec_rows) if row.cell in arcs_by_cell]
        if not covered and _looks_like_spec(key, name, arcs_by_cell) and "*" not in key:
            problems.append(f"{where} names no row of the specification")
        for row in covered:
            if row.stretch:
                problems.append(f"{where} covers {row.name}, a stretch row that fails nothing")
            elif row.quantity in CELL_FIGURES:
                problems.append(f"{where} covers {row.name}, which never stands on the list")
        gated = [row for row in covered if row.quantity in CORNER_FIGURES and not row.stretch]
        reached = sorted({corner for row in gated for corner in (row.corners or corners)})
        if len(reached) > 1:
            problems.append(f"{where} reaches the rows of {len(reached)} corners ({', '.join(reached)})")
            continue
        for row in gated:
            corner = reached[0]
            released = [f"{arc} {edge}" for arc in arcs_by_cell[row.cell] for edge in EDGES
                        if (row.cell, arc, edge, corner) not in left]
            if released:
                problems.append(f"{where} covers {row.name}, but {row.cell} has released edges at "
                                f"{corner}: {', '.join(released)}")
    return problems


# Left-out rows against the measured records

def records_path(root, corner_name, cell_short):
    return Path(root) / "replay" / corner_name / f"{cell_short}.csv"


def read_records(root, cells, corners):
    """Replay records of the given cells and corners, as written by the last bench runs."""
    records = []
    for corner in corners:
        for cell in cells:
            path = records_path(root, corner, cell)
            if not path.is_file():
                raise PendingError(f"{path}: missing; the replay bench has not run here")
            with path.open(newline="") as handle:
                for number, row in enumerate(csv.DictReader(handle), 2):
                    # A ratio that is not finite is undecided, never a pass
                    try:
                        row["delay_ratio"] = float(row["delay_ratio"])
                        row["slew_ratio"] = float(row["slew_ratio"])
                    except (KeyError, ValueError):
                        raise PendingError(f"{path}:{number}: garbled record") from None
                    if not (math.isfinite(row["delay_ratio"]) and math.isfinite(row["slew_ratio"])):
                        raise PendingError(f"{path}:{number}: garbled record, a ratio is not finite")
                    if (row.get("cell"), row.get("corner")) != (cell, corner):
                        raise PendingError(f"{path}:{number}: a record of {row.get('cell')} at "
                                           f"{row.get('corner')} in the file of {cell} at {corner}")
                    records.append(row)
    return records


def worst_by_edge(records):
    """Worst delay and slew ratio of each (cell, arc, edge, corner), with the load that gave it."""
    worst = {}
    for record in records:
        key = (record["cell"], record["arc"], record["edge"], record["corner"])
        entry = worst.setdefault(key, {"delay": (-1.0, ""), "slew": (-1.0, "")})
        for what in ("delay", "slew"):
            value = record[f"{what}_ratio"]
            if value > entry[what][0]:
                entry[what] = (value, record["load"])
    return worst


def unmeasured(worst, arcs_by_cell, corners):
    """Edges of the run that have no scored record, for example after a bench wrote a cut-short file."""
    return [f"{cell}/{arc}/{edge}/{corner} has no record" for corner in corners
            for cell, arcs in arcs_by_cell.items() for arc in arcs for edge in EDGES
            if (cell, arc, edge, corner) not in worst]


def misses(worst, limit=1.0):
    """Edges whose worst delay or slew ratio is past the limit."""
    return {key: entry for key, entry in worst.items()
            if entry["delay"][0] > limit or entry["slew"][0] > limit}


def left_out_check(worst, rows, corners, known_corners, limit=1.0):
    """Problems with the left-out rows of the run's corners: a listed edge that now passes, a listed
    edge with no record, or a miss that is not listed.

    Rows of other corners are left alone, but a row of a corner that no configuration has is a problem.
    """
    problems = [f"left_out:{row.cell}/{row.arc}/{row.edge}/{row.corner} names a corner of neither run"
                for row in rows if row.corner not in known_corners]
    listed = {(row.cell, row.arc, row.edge, row.corner) for row in rows if row.corner in corners}
    missed = misses(worst, limit)
    problems += [f"left_out:{'/'.join(key)} now passes; remove its row" for key in sorted(listed)
                 if key in worst and key not in missed]
    problems += [f"left_out:{'/'.join(key)} was not measured here" for key in sorted(listed)
                 if key not in worst]
    problems += [f"{'/'.join(key)} misses but is not listed" for key in sorted(missed)
                 if key not in listed]
    return problems


def left_out_row(key, entry, run):
    delay, delay_load = entry["delay"]
    slew, slew_load = entry["slew"]
    return (f"left_out:{'/'.join(key)}  worst delay ratio {delay:.2f} ({delay_load}), "
            f"slew ratio {slew:.2f} ({slew_load}); {run}")
