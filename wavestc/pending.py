"""The rules of the open list, signoff/pending, against the bench records and the locked specification."""

import csv
import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .characterise import EDGES

PENDING = Path("signoff/pending")
ONE_PAIR_METHODS = ("linear", "nonlinear")
METHODS = ("two_pair",) + ONE_PAIR_METHODS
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
                    if row.get("method") not in METHODS:
                        raise PendingError(f"{path}:{number}: garbled record, method {row.get('method')} "
                                           f"is none of {', '.join(METHODS)}")
                    if (row.get("cell"), row.get("corner")) != (cell, corner):
                        raise PendingError(f"{path}:{number}: a record of {row.get('cell')} at "
                                           f"{row.get('corner')} in the file of {cell} at {corner}")
                    records.append(row)
    return records


def worst_by_edge(records, method="two_pair"):
    """Worst delay and slew ratio of each (cell, arc, edge, corner) of one method, with the load that gave it."""
    worst = {}
    for record in records:
        if record["method"] != method:
            continue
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


def _ratios(entry):
    delay, delay_load = entry["delay"]
    slew, slew_load = entry["slew"]
    return f"delay ratio {delay:.2f} ({delay_load}), slew ratio {slew:.2f} ({slew_load})"


def left_out_row(key, entry, run):
    return f"left_out:{'/'.join(key)}  worst {_ratios(entry)}; {run}"


# One-pair rows

@dataclass(frozen=True)
class OnePair:
    method: str
    cell: str
    corner: str
    missed: frozenset          # (arc, edge) named with its worst ratios
    unextractable: frozenset   # (arc, edge) named as not extractable
    run: str

    @property
    def key(self):
        return f"one_pair:{self.method}:{self.cell}/{self.corner}"


RATIOS = re.compile(r"delay ratio \d+\.\d+ \([^\s()]+\), slew ratio \d+\.\d+ \([^\s()]+\)")
UNEXTRACTABLE = "not extractable: "


def read_one_pair(path=PENDING):
    """Rows keyed one_pair:METHOD:CELL/CORNER, one to a method, cell and corner.

    The reason is entries joined by "; ". Each but the last is ARC/EDGE and either the worst ratios,
    as left_out rows give them, or "not extractable: " and the build's reason. The last names the run.
    """
    rows, seen = [], set()
    for number, key, reason in _rows(path):
        if not key.startswith("one_pair:"):
            continue
        where = f"{path}:{number}: {key}"
        method, _, place = key[len("one_pair:"):].partition(":")
        if method not in ONE_PAIR_METHODS:
            raise PendingError(f"{where}: method {method} is neither {' nor '.join(ONE_PAIR_METHODS)}")
        parts = place.split("/")
        if len(parts) != 2 or not all(parts) or ":" in place:
            raise PendingError(f"{where}: a one_pair row is keyed one_pair:METHOD:CELL/CORNER")
        if (method, *parts) in seen:
            raise PendingError(f"{where}: a second row of {method} {parts[0]} at {parts[1]}")
        seen.add((method, *parts))
        if not reason:
            raise PendingError(f"{where}: the row has no reason")

        *entries, run = reason.split("; ")
        if not run.startswith("commit ") or not run[len("commit "):].strip():
            raise PendingError(f"{where}: the last entry of the reason names the run, commit COMMIT and the run")
        if not entries:
            raise PendingError(f"{where}: the row names no arc and edge")
        missed, unextractable = set(), set()
        for entry in entries:
            edge_key, _, text = entry.partition(" ")
            arc, slash, edge = edge_key.partition("/")
            if not arc or not slash or edge not in EDGES:
                raise PendingError(f"{where}: entry '{entry}' does not start with ARC/EDGE, the edge rise or fall")
            if (arc, edge) in missed | unextractable:
                raise PendingError(f"{where}: {arc}/{edge} is named twice")
            if RATIOS.fullmatch(text):
                missed.add((arc, edge))
            elif text.startswith(UNEXTRACTABLE) and text[len(UNEXTRACTABLE):].strip():
                unextractable.add((arc, edge))
            else:
                raise PendingError(f"{where}: entry '{entry}' gives neither the worst ratios nor "
                                   f"'{UNEXTRACTABLE}REASON'")
        rows.append(OnePair(method, *parts, frozenset(missed), frozenset(unextractable), run))
    return rows


def one_pair_row(method, cell, corner, misses, unextractable, run):
    """The row of a method, cell and corner; misses as worst_by_edge gives them, unextractable with the reasons."""
    entries = []
    for arc, edge in sorted(set(misses) | set(unextractable)):
        if (arc, edge) in misses and (arc, edge) in unextractable:
            raise PendingError(f"{method} {cell}/{arc}/{edge}/{corner} is both a miss and not extractable")
        if (arc, edge) in misses:
            entries.append(f"{arc}/{edge} {_ratios(misses[(arc, edge)])}")
            continue
        reason = unextractable[(arc, edge)].strip()
        # The reader splits the row at "; ", so a reason holding one would not read back
        if not reason or "; " in reason or "\n" in reason:
            raise PendingError(f"{method} {cell}/{arc}/{edge}/{corner}: the reason '{reason}' cannot stand in a row")
        entries.append(f"{arc}/{edge} {UNEXTRACTABLE}{reason}")
    return f"one_pair:{method}:{cell}/{corner}  {'; '.join(entries + [run])}"


def read_index(path):
    """The build's index of one cell and corner (arc, edge and what the build made of it)."""
    try:
        index = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise PendingError(f"{path}: missing; make models has not run here") from None
    except json.JSONDecodeError as error:
        raise PendingError(f"{path}: {error}") from None
    if not isinstance(index, dict):
        raise PendingError(f"{path}: the index is not a table of arcs")
    return index


def one_pair_entry(index, arc, edge, method):
    """Whether the build could extract the method on an arc and edge, and why not; None where the index has no entry."""
    entry = index.get(arc, {}).get(edge, {}).get("one_pair", {}).get(method)
    if not isinstance(entry, dict) or not isinstance(entry.get("extractable"), bool):
        return None
    return entry["extractable"], str(entry.get("reason", ""))


def one_pair_rows(records, indexes, cells, corners, run, limit=1.0):
    """The one_pair rows that the records and the build's indexes call for."""
    rows = []
    for method in ONE_PAIR_METHODS:
        missed = misses(worst_by_edge(records, method), limit)
        for cell in cells:
            for corner in corners:
                if (cell, corner) not in indexes:
                    raise PendingError(f"{cell} at {corner} has no index of the build")
                index = indexes[(cell, corner)]
                found = {(arc, edge): entry for (c, arc, edge, k), entry in missed.items()
                         if (c, k) == (cell, corner)}
                out = {}
                for arc in index:
                    for edge in EDGES:
                        entry = one_pair_entry(index, arc, edge, method)
                        if entry is not None and not entry[0]:
                            out[(arc, edge)] = entry[1]
                if found or out:
                    rows.append(one_pair_row(method, cell, corner, found, out, run))
    return rows


def one_pair_check(records, indexes, rows, corners, known_corners, arcs_by_cell, limit=1.0):
    """Problems with the one_pair rows of the run's corners, as left_out_check finds them for the two-pair method.

    indexes maps (cell, corner) to the build's index; a cell and corner without one fails.
    """
    problems = []
    for row in rows:
        if row.corner not in known_corners:
            problems.append(f"{row.key} names a corner of neither run")
        elif row.corner in corners and row.cell not in arcs_by_cell:
            problems.append(f"{row.key} names {row.cell}, which is not a configured cell")
    by_key = {(row.method, row.cell, row.corner): row for row in rows}
    worst = {method: worst_by_edge(records, method) for method in ONE_PAIR_METHODS}

    for cell, arcs in arcs_by_cell.items():
        for corner in corners:
            index = indexes.get((cell, corner))
            if index is None:
                problems.append(f"{cell} at {corner} has no index of the build, so no one_pair row is judged")
                continue
            for method in ONE_PAIR_METHODS:
                row = by_key.get((method, cell, corner))
                problems += _one_pair_problems(method, cell, corner, arcs, index, worst[method], row, limit)
    return problems


def _one_pair_problems(method, cell, corner, arcs, index, worst, row, limit):
    key = f"one_pair:{method}:{cell}/{corner}"
    named_missed = row.missed if row else frozenset()
    named_out = row.unextractable if row else frozenset()
    problems, listed, undecided = [], False, False
    for arc in arcs:
        for edge in EDGES:
            where = f"{method} {cell}/{arc}/{edge}/{corner}"
            entry = one_pair_entry(index, arc, edge, method)
            measured = worst.get((cell, arc, edge, corner))
            if entry is None:
                problems.append(f"{where} has no one_pair entry in the index of the build")
                undecided = True
                continue

            # Not extractable
            if not entry[0]:
                listed = True
                if (arc, edge) in named_missed:
                    problems.append(f"{key} names {arc}/{edge} as a miss, but it is not extractable")
                elif (arc, edge) not in named_out:
                    problems.append(f"{where} is not extractable but not listed")
                if measured:
                    problems.append(f"{where} has records, but the build could not extract it")
                continue

            # Extractable
            if (arc, edge) in named_out:
                problems.append(f"{key} names {arc}/{edge} as not extractable, but the build extracted it")
            if not measured:
                undecided = True
                problems.append(f"{where} was not measured here")
                if (arc, edge) in named_missed:
                    problems.append(f"{key} names {arc}/{edge}, which was not measured here")
                continue
            if measured["delay"][0] > limit or measured["slew"][0] > limit:
                listed = True
                if (arc, edge) not in named_missed:
                    problems.append(f"{where} misses but is not listed")
            elif (arc, edge) in named_missed:
                problems.append(f"{key} names {arc}/{edge} as a miss, but it now passes")

    problems += [f"{key} names {arc}/{edge}, which is not an arc of {cell}"
                 for arc, edge in sorted(named_missed | named_out) if arc not in arcs]
    if row and not listed and not undecided:
        return [f"{key} now passes; remove its row"]
    return problems
