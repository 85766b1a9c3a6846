"""Command line: models, the two benches, and the speed report."""

import argparse
import json
from concurrent.futures import ProcessPoolExecutor
import sys
import time
import tomllib
from pathlib import Path

from . import behavioural, characterise, ibis, replay, spice, stc
from .kit import Kit, read_corners

CONFIGURATION = Path("signoff/wavestc.toml")
LIMITS = Path("signoff/wavestc.limits.toml")


def configured_cells(path=CONFIGURATION):
    with Path(path).open("rb") as handle:
        cells = tomllib.load(handle)["library"]["cells"]
    return [characterise.short_name(cell) for cell in cells]


def fitted_c_comp(path, lead_in_end):
    """C_comp of each arc that best reproduces its light fixture, or the reason the fit failed."""
    values = {}
    for model in ibis.read(path).models:
        try:
            values[model.name] = stc.fit_c_comp(model, lead_in_end, model.c_comp / 10, model.c_comp * 3)
        except stc.STCError as error:
            values[model.name] = f"C_comp fit failed: {error}"
    return values


def build_cell(cell, corner, root, kit, pending, c_comp="fitted"):
    """Characterise one cell at one corner, write its IBIS file, and build the behavioural decks."""
    short = characterise.short_name(characterise.full_name(cell))
    left_out = replay.left_out_set(short, corner.name, pending)
    data = characterise.characterise(cell, corner, root, kit)
    lead_in_end = characterise.RAMP_START - characterise.INPUT_MIDPOINT
    path = replay.ibis_path(root, corner.name, short)
    path.parent.mkdir(parents=True, exist_ok=True)
    errors = ibis.write(characterise.to_component(data), path)
    lines = []
    if c_comp == "fitted":
        by_model = fitted_c_comp(path, lead_in_end)
        fitted = {arc_data.arc.name: by_model[ibis.model_name(short, arc_data.arc.name)]
                  for arc_data in data.arcs}

        # An arc whose fit fails keeps its AC value in the file but is built as not extractable
        failed = {arc: value for arc, value in fitted.items() if isinstance(value, str)}
        by_arc = {arc: value for arc, value in fitted.items() if arc not in failed}
        errors = ibis.write(characterise.to_component(data, by_arc), path)
        lines += [f"{short} {corner.name} {arc}: C_comp {value * 1e15:.3f} fF fitted on the light fixture"
                  for arc, value in by_arc.items()]
        lines += [f"{short} {corner.name} {arc}: {reason}" for arc, reason in failed.items()]
    else:
        failed = {}

    # Everything below reads the IBIS file back, never the arrays in memory
    written = ibis.read(path)
    kept, listed, index = [], [], {}
    for arc_data in data.arcs:
        arc = arc_data.arc
        model = next(model for model in written.models
                     if model.name == ibis.model_name(short, arc.name))
        index[arc.name] = {}
        for edge in characterise.EDGES:
            coefficients = stc.two_pair(model, edge, lead_in_end)
            if arc.name in failed and coefficients.extractable:
                coefficients.extractable, coefficients.reason = False, failed[arc.name]
            name = behavioural.subckt_name(short, arc.name, edge, "two_pair")
            is_left_out = (arc.name, edge) in left_out
            entry = {"subckt": name if coefficients.extractable else None,
                     "extractable": coefficients.extractable, "reason": coefficients.reason,
                     "condition": coefficients.condition, "settling": coefficients.settling,
                     "left_out": is_left_out, "c_comp": coefficients.c_comp}
            index[arc.name][edge] = entry
            if coefficients.extractable:
                (listed if is_left_out else kept).append(
                    behavioural.subckt(name, model, coefficients))
            lines.append(f"{short} {corner.name} {arc.name} {edge}: condition "
                         f"{coefficients.condition:.3g}, settling {coefficients.settling:.4f}"
                         + ("" if coefficients.extractable else f", not extractable: {coefficients.reason}")
                         + (", left out" if is_left_out else ""))
        worst = errors[model.name]
        lines.append(f"{short} {corner.name} {arc.name}: worst resampling error "
                     + ", ".join(f"{table} {value:.3g}" for table, value in worst.items()))

    library = replay.behavioural_path(root, corner.name, short)
    library.parent.mkdir(parents=True, exist_ok=True)
    title = f"wavestc two-pair behavioural models of {data.cell} at {corner.name}, from {path.name}"
    library.write_text(behavioural.library(title, kept))
    left_out_library = replay.behavioural_path(root, corner.name, short, left_out=True)
    if listed:
        left_out_library.write_text(behavioural.library(title + ", left-out arcs", listed))
    elif left_out_library.exists():
        left_out_library.unlink()
    replay.index_path(root, corner.name, short).write_text(json.dumps(index, indent=1) + "\n")
    return lines


def _build_job(job):
    cell, corner, root, pending, c_comp = job
    return build_cell(cell, corner, root, Kit(), pending, c_comp)


def models(arguments, quiet=False):
    kit = Kit()
    corners = [corner for corner in read_corners(LIMITS, kit)
               if not arguments.corners or corner.name in arguments.corners]
    cells = arguments.cells or configured_cells()
    jobs = [(cell, corner, arguments.root, arguments.pending, arguments.c_comp)
            for cell in cells for corner in corners]

    # Processes, not threads: the C_comp fit is Python and would queue on one interpreter
    with ProcessPoolExecutor(max_workers=spice.jobs()) as pool:
        results = list(pool.map(_build_job, jobs))
    log = Path(arguments.root) / "characterise.log"
    text = "\n".join(line for lines in results for line in lines) + "\n"
    log.write_text(text)
    if not quiet:
        sys.stdout.write(text)


def bench(arguments):
    """CPU seconds and processes of every run in the ledger, then a second build that hits the cache."""
    ledger = spice.read_ledger(arguments.root)
    print(f"{'run':40} {'processes':>9} {'cached':>6} {'cpu s':>8}")
    totals = {}
    for entry in ledger:
        total = totals.setdefault(entry["name"], [0, 0, 0.0])
        total[0] += 0 if entry["cached"] else 1
        total[1] += 1 if entry["cached"] else 0
        total[2] += entry["cpu_seconds"]
    for name, (started, cached, cpu) in sorted(totals.items()):
        print(f"{name:40} {started:9d} {cached:6d} {cpu:8.1f}")
    print(f"{'all':40} {sum(v[0] for v in totals.values()):9d} "
          f"{sum(v[1] for v in totals.values()):6d} {sum(v[2] for v in totals.values()):8.1f}")

    before = len(ledger)
    start = time.monotonic()
    arguments.cells, arguments.corners, arguments.c_comp = None, None, "fitted"
    models(arguments, quiet=True)
    again = spice.read_ledger(arguments.root)[before:]
    started = sum(1 for entry in again if not entry["cached"])
    print(f"second build: {time.monotonic() - start:.1f} s, {len(again)} decks, {started} processes started")


def left_out(arguments):
    """Check the left-out rows against the last replay records, or print the rows they call for."""
    cells = configured_cells()
    corners = [corner.name for corner in read_corners(LIMITS)]
    worst = replay.worst_by_edge(replay.read_records(arguments.root, cells, corners))
    if arguments.rows:
        run = f"commit {arguments.rows}, signoff run signoff/wavestc.toml"
        for key, entry in sorted(replay.misses(worst).items()):
            print(replay.left_out_row(key, entry, run))
        return 0
    problems = replay.left_out_check(worst, replay.read_left_out(arguments.pending))
    for problem in problems:
        print(f"left-out check: {problem}")
    print(f"left-out check: {len(worst)} edges measured, {len(problems)} problems")
    return 1 if problems else 0


def results(arguments):
    """Markdown tables of the last replay records: judged figures, then every edge."""
    cells = configured_cells()
    corners = [corner.name for corner in read_corners(LIMITS)]
    records = replay.read_records(arguments.root, cells, corners)
    listed = {(row.cell, row.arc, row.edge, row.corner) for row in replay.read_left_out(arguments.pending)}
    print("| Cell | Corner | two_pair_delay_ratio | two_pair_slew_ratio | two_pair_settling | Left out |")
    print("|---|---|---|---|---|---|")
    for cell in cells:
        for corner in corners:
            index = json.loads(replay.index_path(arguments.root, corner, cell).read_text())
            judged = [r for r in records if r["cell"] == cell and r["corner"] == corner
                      and (cell, r["arc"], r["edge"], corner) not in listed]
            settling = [entry["settling"] for arc, edges in index.items() for edge, entry in edges.items()
                        if (cell, arc, edge, corner) not in listed]
            out = sorted(f"{arc} {edge}" for c, arc, edge, k in listed if c == cell and k == corner)
            figures = (f"{max(r['delay_ratio'] for r in judged):.2f} | {max(r['slew_ratio'] for r in judged):.2f} | "
                       f"{max(settling):.4f}") if judged else "none judged | none judged | none judged"
            print(f"| {cell} | {corner} | {figures} | {', '.join(out) or 'none'} |")
    print()
    print("| Cell | Arc | Edge | Corner | Worst delay ratio (load) | Worst slew ratio (load) |")
    print("|---|---|---|---|---|---|")
    for key, entry in sorted(replay.worst_by_edge(records).items()):
        cell, arc, edge, corner = key
        print(f"| {cell} | {arc} | {edge} | {corner} | {entry['delay'][0]:.2f} ({entry['delay'][1]}) "
              f"| {entry['slew'][0]:.2f} ({entry['slew'][1]}) |")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wavestc")
    parser.add_argument("--root", default="build")
    parser.add_argument("--pending", default=str(replay.PENDING))
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("models")
    build.add_argument("--cells", nargs="*")
    build.add_argument("--corners", nargs="*")
    build.add_argument("--c-comp", choices=("ac", "fitted"), default="fitted")
    commands.add_parser("arcs").add_argument("cell")
    commands.add_parser("replay").add_argument("cell")
    commands.add_parser("bench")
    commands.add_parser("results")
    check = commands.add_parser("left-out")
    check.add_argument("--rows", metavar="COMMIT", help="print the rows that the last records call for")
    arguments = parser.parse_args(argv)

    if arguments.command == "models":
        models(arguments)
    elif arguments.command == "arcs":
        replay.arcs_bench(arguments.cell, arguments.root)
    elif arguments.command == "replay":
        replay.replay_bench(arguments.cell, arguments.root, arguments.pending)
    elif arguments.command == "bench":
        bench(arguments)
    elif arguments.command == "results":
        return results(arguments)
    elif arguments.command == "left-out":
        return left_out(arguments)
    return 0
