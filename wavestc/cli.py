"""Command line: models, the two benches, and the speed report."""

import argparse
import json
import shutil
from concurrent.futures import ProcessPoolExecutor
import sys
import time
import tomllib
from pathlib import Path

from . import behavioural, characterise, convergence, ibis, ibis_check, lengths, loads, replay, spice, stc
from .kit import LIMITS_PATH, Kit, read_corners, read_liberty
from .pending import (PENDING, left_out_check, left_out_row, left_out_set, misses, read_left_out,
                      read_records, worst_by_edge)

CONFIGURATION = Path("signoff/wavestc.toml")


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
    left_out = left_out_set(short, corner.name, pending)
    data = characterise.characterise(cell, corner, root, kit)
    lead_in_end = characterise.RAMP_START - characterise.INPUT_MIDPOINT
    path = replay.ibis_path(root, corner.name, short)
    path.parent.mkdir(parents=True, exist_ok=True)
    errors = ibis.write(characterise.to_component(data), path, lead_in_end)
    lines = []
    if c_comp == "fitted":
        started, wall = time.process_time(), time.monotonic()
        by_model = fitted_c_comp(path, lead_in_end)
        spice.record_work(root, f"fit_{short}__{corner.name}", time.process_time() - started,
                          time.monotonic() - wall)
        fitted = {arc_data.arc.name: by_model[ibis.model_name(short, arc_data.arc.name)]
                  for arc_data in data.arcs}

        # An arc whose fit fails keeps its AC value in the file but is built as not extractable
        failed = {arc: value for arc, value in fitted.items() if isinstance(value, str)}
        by_arc = {arc: value for arc, value in fitted.items() if arc not in failed}
        errors = ibis.write(characterise.to_component(data, by_arc), path, lead_in_end)
        lines += [f"{short} {corner.name} {arc}: C_comp {value * 1e15:.3f} fF fitted on the light fixture"
                  for arc, value in by_arc.items()]
        lines += [f"{short} {corner.name} {arc}: {reason}" for arc, reason in failed.items()]
    else:
        failed = {}

    # Everything below reads the IBIS file back, never the arrays in memory
    written = ibis.read(path)
    if any(written.package.values()):
        raise ibis.IBISError(f"{path}: [Package] {written.package} is not zero, "
                             "and the behavioural model has no package")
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
    corners = [corner for corner in read_corners(LIMITS_PATH, kit)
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


# Speed report

SIX_CELLS = ("buf_8", "clkbuf_4", "ebufn_4", "nor2_8", "a21oi_4", "mux2i_2")
CI_CORES = 2
FAULTS = 4
PARTS = ("iv", "ac", "vt", "fit", "plan", "transistor", "model")


def _part(name):
    """Which part of the work a ledger entry is, and its cell and corner."""
    kind, _, rest = name.partition("_")
    if kind not in ("fit", "plan", "replay"):
        kind, rest = "", name
    words = rest.split("__")
    part = kind if kind in ("fit", "plan") else words[-1]
    return part, words[0], words[1] if len(words) > 1 else ""


def _replays(cells, corners, root, pending, step_scale=1.0):
    kit = Kit()
    records = {}
    for cell in cells:
        for corner in corners:
            full = characterise.full_name(cell)
            header, netlist = replay.kit_bench_files(kit, corner, full, Path(root) / "signoff_stand_in")
            found, _, _ = replay.replay_points(full, corner, header, netlist, root, pending,
                                               step_scale, out=lambda line: None)
            records[(cell, corner.name)] = found
    return records


def _halving(cells, corners, root, pending):
    """Each cell at one corner, in the order of the corners, at the set step and at half of it."""
    kit = Kit()
    changes = []
    for number, cell in enumerate(cells):
        corner = corners[number % len(corners)]
        full = characterise.full_name(cell)
        liberty = read_liberty(kit, corner, [full])
        arc_list = characterise.combinational_arcs(liberty.cells[full])
        netlist = {characterise.NETLIST: characterise.netlist_text(kit, full)}
        iv_run = spice.run(characterise.iv_deck(kit, full, corner, arc_list, characterise.NETLIST),
                           f"{cell}__{corner.name}__iv", kit, ["iv.txt"], root, netlist)
        tables = characterise.read_iv(iv_run, arc_list)
        first, second = {}, {}
        for k, arc in enumerate(arc_list):
            fixtures = loads.fit_fixtures(corner.vdd, tables[k]["pullup"], tables[k]["pulldown"])
            for edge in characterise.EDGES:
                for figures, step in ((first, characterise.MAX_STEP), (second, characterise.MAX_STEP / 2)):
                    deck = characterise.vt_deck(kit, full, corner, arc, edge, *fixtures, characterise.NETLIST,
                                                max_step=step)
                    run = spice.run(deck, f"halving_{cell}__{corner.name}__vt", kit, ["vt.txt"], root, netlist)
                    time_base, waves = characterise.read_vt(run)
                    figures.update(convergence.table_times(f"{cell} {arc.name} {edge} {corner.name}",
                                                           time_base, waves))
        changes.append((cell, corner.name, "V-t table times", convergence.largest_change(first, second)))

        replays = [_replays([cell], [corner], root, pending, scale)[(cell, corner.name)] for scale in (1.0, 0.5)]
        differences = [convergence.replay_differences(found) for found in replays]
        changes.append((cell, corner.name, "model minus transistor",
                        convergence.largest_change(*differences)))
    return changes


def bench(arguments):
    """CPU of every part for each cell and corner, the cached rerun, the halving and a projection.

    Everything runs afresh under its own root, so the ledger holds this run alone.
    """
    kit = Kit()
    corners = read_corners(LIMITS_PATH, kit)
    cells = configured_cells()
    root = Path(arguments.root) / "bench"
    shutil.rmtree(root, ignore_errors=True)
    arguments.root, arguments.cells, arguments.corners, arguments.c_comp = str(root), None, None, "fitted"
    start = time.monotonic()
    models(arguments, quiet=True)
    _replays(cells, corners, root, arguments.pending)
    print(f"first build and replay at {len(corners)} corners: {time.monotonic() - start:.1f} s with "
          f"{spice.jobs()} workers")
    ledger = spice.read_ledger(root)

    # CPU by part
    table = {}
    for entry in ledger:
        part, cell, corner = _part(entry["name"])
        if part not in PARTS or cell not in cells:
            continue
        row = table.setdefault((cell, corner), {name: 0.0 for name in PARTS} | {"processes": 0})
        row[part] += entry["cpu_seconds"]
        row["processes"] += 0 if entry["cached"] or part == "fit" else 1
    print("CPU seconds of each part, one core each")
    print(f"{'cell':8} {'corner':14} " + " ".join(f"{name:>10}" for name in PARTS) + f" {'processes':>9}")
    for (cell, corner), row in sorted(table.items()):
        print(f"{cell:8} {corner:14} " + " ".join(f"{row[name]:10.1f}" for name in PARTS)
              + f" {row['processes']:9d}")

    # Cached rerun
    before = len(ledger)
    start = time.monotonic()
    models(arguments, quiet=True)
    _replays(cells, corners, root, arguments.pending)
    again = spice.read_ledger(arguments.root)[before:]
    started = sum(1 for entry in again if not entry["cached"] and entry["key"] != "-")
    print(f"cached rerun: {time.monotonic() - start:.1f} s, {len(again)} entries, {started} ngspice processes started")

    # Halving
    failed = False
    for cell, corner, what, change in _halving(cells, corners, root, arguments.pending):
        verdict = "within" if change.passes else "past"
        failed |= not change.passes
        print(f"halving {cell} at {corner}, {what}: largest change {change.change * 1e12:.4f} ps "
              f"({change.name}), {verdict} the {convergence.LIMIT * 1e12:.2f} ps limit")

    # Six-cell projection
    arcs_of = {cell: len(characterise.combinational_arcs(
        read_liberty(kit, corners[0], [characterise.full_name(cell)]).cells[characterise.full_name(cell)]))
        for cell in SIX_CELLS}
    per_arc = {"characterisation": 0.0, "replay": 0.0, "model": 0.0}
    for (cell, corner), row in table.items():
        count = arcs_of[cell]
        per_arc["characterisation"] = max(per_arc["characterisation"],
                                          (row["iv"] + row["ac"] + row["vt"] + row["fit"]) / count)
        per_arc["replay"] = max(per_arc["replay"], (row["plan"] + row["transistor"] + row["model"]) / count)
        per_arc["model"] = max(per_arc["model"], row["model"] / count)
    total_arcs = sum(arcs_of.values())
    characterisation = per_arc["characterisation"] * total_arcs * len(corners)
    replays = per_arc["replay"] * total_arcs * len(corners)

    # A fault remakes one cell at one corner and replays only its model halves there
    faults = FAULTS * max(arcs_of.values()) * (per_arc["characterisation"] + per_arc["model"])
    print(f"projection for the six cells ({total_arcs} arcs, {len(corners)} corners), from the costliest "
          f"arc measured here: characterisation {per_arc['characterisation']:.1f} s and replay "
          f"{per_arc['replay']:.1f} s of CPU per arc and corner")
    print(f"  characterisation {characterisation / 60:.1f} min, replay {replays / 60:.1f} min, "
          f"{FAULTS} faults {faults / 60:.1f} min of CPU; about "
          f"{(characterisation + replays + faults) / CI_CORES / 60:.1f} min on {CI_CORES} cores, before tests")
    return 1 if failed else 0


def left_out(arguments):
    """Check the left-out rows against the last replay records, or print the rows they call for."""
    cells = configured_cells()
    corners = [corner.name for corner in read_corners(LIMITS_PATH)]
    worst = worst_by_edge(read_records(arguments.root, cells, corners))
    if arguments.rows:
        run = f"commit {arguments.rows}, signoff run signoff/wavestc.toml"
        for key, entry in sorted(misses(worst).items()):
            print(left_out_row(key, entry, run))
        return 0
    problems = left_out_check(worst, read_left_out(arguments.pending))
    for problem in problems:
        print(f"left-out check: {problem}")
    print(f"left-out check: {len(worst)} edges measured, {len(problems)} problems")
    return 1 if problems else 0


def written_files(arguments):
    """Read every IBIS file of the build with the two other parsers, and check what each cell needs."""
    kit = Kit()
    cells = [characterise.full_name(cell) for cell in configured_cells()]
    expected = []
    for corner in read_corners(LIMITS_PATH, kit):
        library = read_liberty(kit, corner, cells)
        for cell in cells:
            short = characterise.short_name(cell)
            arcs = characterise.combinational_arcs(library.cells[cell])
            drivers = [ibis.model_name(short, arc.name) for arc in arcs]
            inputs = [ibis.model_name(short, f"{pin}_in") for pin in sorted({arc.input for arc in arcs})]
            expected.append((corner.name, short, cell, drivers, inputs))
    passed, problems = ibis_check.check_build(arguments.root, expected)
    for line in passed:
        print(f"IBIS check: {line}")
    for problem in problems:
        print(f"IBIS check: FAIL {problem}")
    print(f"IBIS check: {len(passed)} of {len(expected)} files pass")
    return 1 if problems else 0


def results(arguments):
    """Markdown tables of the last replay records: judged figures, then every edge."""
    cells = configured_cells()
    corners = [corner.name for corner in read_corners(LIMITS_PATH)]
    records = read_records(arguments.root, cells, corners)
    listed = {(row.cell, row.arc, row.edge, row.corner) for row in read_left_out(arguments.pending)}
    print("| Cell | Corner | two_pair_delay_ratio | two_pair_slew_ratio | two_pair_settling | Released edges | Left out |")
    print("|---|---|---|---|---|---|---|")
    for cell in cells:
        for corner in corners:
            index = json.loads(replay.index_path(arguments.root, corner, cell).read_text())
            judged = [r for r in records if r["cell"] == cell and r["corner"] == corner
                      and (cell, r["arc"], r["edge"], corner) not in listed]
            settling = [entry["settling"] for edges in index.values() for entry in edges.values()]
            edges = sorted(f"{arc} {edge}" for arc in index for edge in index[arc])
            out = sorted(f"{arc} {edge}" for c, arc, edge, k in listed if c == cell and k == corner)
            kept = [edge for edge in edges if edge not in out]
            figures = (f"{max(r['delay_ratio'] for r in judged):.2f} | {max(r['slew_ratio'] for r in judged):.2f}"
                       if judged else "none judged | none judged")
            figures += f" | {max(settling):.4f}"
            print(f"| {cell} | {corner} | {figures} | {', '.join(kept) or 'none'} | {len(out)} of {len(edges)} |")
    print()
    print("| Cell | Arc | Edge | Corner | Worst delay ratio (load) | Worst slew ratio (load) |")
    print("|---|---|---|---|---|---|")
    for key, entry in sorted(worst_by_edge(records).items()):
        cell, arc, edge, corner = key
        print(f"| {cell} | {arc} | {edge} | {corner} | {entry['delay'][0]:.2f} ({entry['delay'][1]}) "
              f"| {entry['slew'][0]:.2f} ({entry['slew'][1]}) |")
    print()
    print(lines_table(records, cells))
    return 0


def lines_table(records, cells):
    """Z0, TD and far-end levels of the line points, over arcs and corners, as a Markdown table."""
    def span(values, form):
        return f"{form.format(min(values))} to {form.format(max(values))}"

    rows = ["| Cell | Edge | Load | Z0 | TD | TD lengthened after the transistor run | First step, transistor "
            "| Ringback, transistor | Model's step minus the transistor's |",
            "|---|---|---|---|---|---|---|---|---|"]
    for cell in cells:
        for edge in ("fall", "rise"):
            for load in sorted({r["load"] for r in records if r["kind"] == "line"}):
                found = [r for r in records if (r["cell"], r["edge"], r["load"]) == (cell, edge, load)]
                if not found:
                    continue
                step = [float(r["step_transistor"]) for r in found]
                gap = [float(r["step_model"]) - float(r["step_transistor"]) for r in found if r["step_model"]]
                raised = sum(1 for r in found if int(r["td_raises"]) > 0)
                rows.append(f"| {cell} | {edge} | {load} | {span([float(r['z0']) for r in found], '{:.0f}')} Ω "
                            f"| {span([float(r['td']) * 1e12 for r in found], '{:.1f}')} ps "
                            f"| {raised} of {len(found)} | {span(step, '{:.3f}')} "
                            f"| {span([float(r['ringback_transistor']) for r in found], '{:.3f}')} "
                            f"| {span(gap, '{:+.3f}') if gap else 'no model step'} |")
    return "\n".join(rows)


def lengths_table(arguments):
    """The doubled-length candidates of each built cell at tt, as a Markdown table."""
    cells = arguments.cells or configured_cells()
    rows = []
    for cell in cells:
        rows += [(cell, *row) for row in lengths.measure_cell(
            cell, Path(arguments.root) / "lengths", arguments.pending)]
    print("| Cell | Device | Gate | Model | Largest change (point) | Largest on a released edge (point) |")
    print("|---|---|---|---|---|---|")
    for cell, device, top, released in rows:
        def point(item):
            return "none released" if item is None else \
                f"{item.ratio:.2f} ({item.arc} {item.edge} {item.load})"
        print(f"| {cell} | {device.name} | {device.gate} | {device.model} | {point(top)} | {point(released)} |")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wavestc")
    parser.add_argument("--root", default="build")
    parser.add_argument("--pending", default=str(PENDING))
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("models")
    build.add_argument("--cells", nargs="*")
    build.add_argument("--corners", nargs="*")
    build.add_argument("--c-comp", choices=("ac", "fitted"), default="fitted")
    commands.add_parser("arcs").add_argument("cell")
    commands.add_parser("replay").add_argument("cell")
    commands.add_parser("bench")
    commands.add_parser("ibis-check")
    commands.add_parser("results")
    commands.add_parser("lengths").add_argument("--cells", nargs="*")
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
        return bench(arguments)
    elif arguments.command == "lengths":
        return lengths_table(arguments)
    elif arguments.command == "ibis-check":
        return written_files(arguments)
    elif arguments.command == "results":
        return results(arguments)
    elif arguments.command == "left-out":
        return left_out(arguments)
    return 0
