"""Command line: models, the two benches, and the speed report."""

import argparse
import json
import resource
import shutil
import statistics
import subprocess
from concurrent.futures import ProcessPoolExecutor
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import (behavioural, characterise, configuration, convergence, ibis, ibis_check, lengths, loads, onepair,
               replay, spice, stc)
from .kit import Kit, read_liberty
from .pending import (ONE_PAIR_METHODS, PENDING, gate_problems, left_out_check, left_out_row, left_out_set,
                      misses, one_pair_check, one_pair_entry, one_pair_rows, read_index, read_left_out,
                      read_one_pair, read_records, read_spec, unmeasured, unreached_rows, worst_by_edge)



def configured_cells(path=configuration.FULL):
    return list(configuration.read(path).cells)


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
    one_pair_subckts, one_pair_cpu, one_pair_wall = [], 0.0, 0.0
    fits = onepair.FitCache(Path(root) / "fits", path)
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

            # One-pair methods of every edge, left-out ones included
            started, wall = time.process_time(), time.monotonic()
            entry["one_pair"], made, found = behavioural.one_pair(model, short, arc.name, edge, lead_in_end, fits)
            one_pair_cpu += time.process_time() - started
            one_pair_wall += time.monotonic() - wall
            one_pair_subckts += made
            lines += [f"{short} {corner.name} {arc.name} {edge} {line}" for line in found]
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
    replay.one_pair_path(root, corner.name, short).write_text(behavioural.library(
        f"wavestc one-pair behavioural models of {data.cell} at {corner.name}, from {path.name}", one_pair_subckts))
    spice.record_work(root, f"onepair_{short}__{corner.name}", one_pair_cpu, one_pair_wall)
    replay.index_path(root, corner.name, short).write_text(json.dumps(index, indent=1) + "\n")
    return lines


def _build_job(job):
    cell, corner, root, pending, c_comp = job
    return build_cell(cell, corner, root, Kit(), pending, c_comp)


def models(arguments, quiet=False):
    kit = Kit()
    chosen = configuration.read(arguments.configuration)
    corners = [corner for corner in chosen.corners(kit)
               if not arguments.corners or corner.name in arguments.corners]
    if arguments.corners and len(corners) != len(arguments.corners):
        raise SystemExit(f"models: {', '.join(arguments.corners)} are not all corners of {chosen.path}")
    cells = arguments.cells or list(chosen.cells)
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

BRIEF_CELLS = ("buf_8", "clkbuf_4", "ebufn_4", "nor2_8", "a21oi_4", "mux2i_2", "inv_2")
CI_CORES = 2
CI_MINUTES = 45
BRIEF_FAULTS = 4
PARTS = ("iv", "ac", "vt", "fit", "onepair", "arcs", "plan", "transistor", "model")
CHARACTERISATION = ("iv", "ac", "vt", "fit", "onepair")
ONE_PAIR_LIMIT = 2.0       # CPU seconds per edge and corner
REPLAY = ("arcs", "plan", "transistor", "model")


@dataclass
class Projection:
    characterisation: float    # CPU seconds
    replay: float
    faults: float
    tests: float               # seconds on one core; the tests run alone
    estimated: tuple           # (cell, corner) pairs taken at the costliest arc measured

    @property
    def minutes(self):
        return (self.tests + (self.characterisation + self.replay + self.faults) / CI_CORES) / 60

    @property
    def within(self):
        return self.minutes <= CI_MINUTES


def project(table, arcs_of, corners, tests_seconds, faults):
    """The CPU of a configuration's build, replays and faults, and its .ci/run on CI's cores.

    table holds the measured CPU of each part for (cell, corner). A pair not measured, such as
    a cell not built yet, is taken at the costliest arc measured at any corner.
    """
    if not table:
        raise ValueError("nothing was measured to project from")
    worst = {"characterisation": 0.0, "replay": 0.0, "model": 0.0}
    for (cell, _), row in table.items():
        count = arcs_of[cell]
        worst["characterisation"] = max(worst["characterisation"], sum(row[p] for p in CHARACTERISATION) / count)
        worst["replay"] = max(worst["replay"], sum(row[p] for p in REPLAY) / count)
        worst["model"] = max(worst["model"], row["model"] / count)
    characterisation = replays = 0.0
    estimated = []
    for cell, count in arcs_of.items():
        for corner in corners:
            row = table.get((cell, corner))
            if row is None:
                estimated.append((cell, corner))
                characterisation += worst["characterisation"] * count
                replays += worst["replay"] * count
            else:
                characterisation += sum(row[p] for p in CHARACTERISATION)
                replays += sum(row[p] for p in REPLAY)

    # A fault remakes one cell at one corner and replays only its model halves there
    fault_cpu = faults * max(arcs_of.values()) * (worst["characterisation"] + worst["model"])
    return Projection(characterisation, replays, fault_cpu, tests_seconds, tuple(estimated))


def _test_seconds():
    """CPU of the unit tests, run here as CI runs them."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "tests"], capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        raise SystemExit(f"bench: the unit tests failed\n{done.stdout[-2000:]}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def _part(name):
    """Which part of the work a ledger entry is, and its cell and corner."""
    kind, _, rest = name.partition("_")
    if kind not in ("fit", "onepair", "plan", "replay", "arcs"):
        kind, rest = "", name
    words = rest.split("__")
    part = kind if kind in ("fit", "onepair", "plan", "arcs") else words[-1]
    return part, words[0], words[1] if len(words) > 1 else ""


def _replays(cells, corners, root, pending, step_scale=1.0):
    kit = Kit()
    records = {}
    for cell in cells:
        for corner in corners:
            full = characterise.full_name(cell)
            header, netlist = replay.kit_bench_files(kit, corner, full, Path(root) / "signoff_stand_in")
            folder = Path(root) / "arcs" / f"{cell}__{corner.name}"
            folder.mkdir(parents=True, exist_ok=True)
            replay.arc_swings(kit, full, corner, header, netlist, folder, root)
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
    """CPU of every part per arc and corner, the one-pair CPU of each cell's costliest edge, the cached
    rerun, the halving, and the 2-core time of .ci/run projected for both configurations.

    The full configuration runs afresh under its own root, so the ledger holds this run alone.
    """
    kit = Kit()
    full = configuration.read(configuration.FULL)
    corners = full.corners(kit)
    cells = list(full.cells)
    root = Path(arguments.root) / "bench"
    shutil.rmtree(root, ignore_errors=True)
    arguments.root, arguments.cells, arguments.corners, arguments.c_comp = str(root), None, None, "fitted"
    arguments.configuration = str(full.path)
    start = time.monotonic()
    models(arguments, quiet=True)
    _replays(cells, corners, root, arguments.pending)
    print(f"first build and replay at {len(corners)} corners: {time.monotonic() - start:.1f} s with "
          f"{spice.jobs()} workers")
    ledger = spice.read_ledger(root)
    arcs_of = {cell: len(arcs) for cell, arcs in _arcs_by_cell(kit, BRIEF_CELLS, corners[0]).items()}

    # CPU by part
    table = {}
    for entry in ledger:
        part, cell, corner = _part(entry["name"])
        if part not in PARTS or cell not in cells:
            continue
        row = table.setdefault((cell, corner), {name: 0.0 for name in PARTS} | {"processes": 0})
        row[part] += entry["cpu_seconds"]
        row["processes"] += 0 if entry["cached"] or part in ("fit", "onepair") else 1
    print("CPU seconds of each part per arc, one core each")
    print(f"{'cell':8} {'corner':14} {'arcs':>4} " + " ".join(f"{name:>10}" for name in PARTS)
          + f" {'processes':>9}")
    for (cell, corner), row in sorted(table.items()):
        print(f"{cell:8} {corner:14} {arcs_of[cell]:4d} "
              + " ".join(f"{row[name] / arcs_of[cell]:10.2f}" for name in PARTS) + f" {row['processes']:9d}")

    # One-pair CPU of the costliest edge, from the first build's indexes
    print(f"one-pair CPU of the costliest edge, both methods, against {ONE_PAIR_LIMIT:g} s per edge and corner")
    slow = False
    for cell in cells:
        for corner in corners:
            index = json.loads(replay.index_path(root, corner.name, cell).read_text())
            cpu, arc, edge = max((sum(entry["cpu_seconds"] for entry in edges[edge]["one_pair"].values()), arc, edge)
                                 for arc, edges in index.items() for edge in edges)
            verdict = "within" if cpu <= ONE_PAIR_LIMIT else "past"
            slow |= cpu > ONE_PAIR_LIMIT
            print(f"{cell:8} {corner.name:14} {arc} {edge}: {cpu:.2f} s, {verdict} the limit")

    # Cached rerun
    before = len(ledger)
    start = time.monotonic()
    models(arguments, quiet=True)
    _replays(cells, corners, root, arguments.pending)
    again = spice.read_ledger(arguments.root)[before:]
    started = sum(1 for entry in again if not entry["cached"] and entry["key"] != "-")
    print(f"cached rerun: {time.monotonic() - start:.1f} s, {len(again)} entries, {started} ngspice processes started")

    # Halving
    failed = slow
    for cell, corner, what, change in _halving(cells, corners, root, arguments.pending):
        verdict = "within" if change.passes else "past"
        failed |= not change.passes
        print(f"halving {cell} at {corner}, {what}: largest change {change.change * 1e12:.4f} ps "
              f"({change.name}), {verdict} the {convergence.LIMIT * 1e12:.2f} ps limit")

    # Projection of .ci/run for each configuration
    tests = _test_seconds()
    print(f"unit tests: {tests:.1f} s of CPU")
    for path in (configuration.FULL, configuration.SAMPLE):
        chosen = configuration.read(path)
        names = chosen.corner_names(kit)
        faults = max(len(chosen.faults), BRIEF_FAULTS)
        found = project(table, arcs_of, names, tests, faults)
        estimated = ", ".join(f"{cell} at {corner}" for cell, corner in found.estimated) or "none"
        print(f"projection of .ci/run on {CI_CORES} cores for {chosen.name} ({len(arcs_of)} cells, "
              f"{sum(arcs_of.values())} arcs, {len(names)} corners): characterisation "
              f"{found.characterisation / 60:.1f} min, replay {found.replay / 60:.1f} min, {faults} faults "
              f"{found.faults / 60:.1f} min of CPU, tests {found.tests / 60:.1f} min; about "
              f"{found.minutes:.1f} min")
        print(f"  taken at the costliest arc measured, not built here: {estimated}")
        if path == configuration.SAMPLE:
            failed |= not found.within
            print(f"  CI's sample is {'within' if found.within else 'past'} its {CI_MINUTES} min")
    return 1 if failed else 0


def _arcs_by_cell(kit, cells, corner):
    found = {}
    for cell in cells:
        full = characterise.full_name(cell)
        liberty = read_liberty(kit, corner, [full])
        found[cell] = [arc.name for arc in characterise.combinational_arcs(liberty.cells[full])]
    return found


def _runs(chosen):
    """Both configurations by name; the chosen one is one of them."""
    configurations = {config.name: config
                      for config in map(configuration.read, (configuration.FULL, configuration.SAMPLE))}
    configurations[chosen.name] = chosen
    return configurations


def list_problems(pending_path, runs, kit, arcs_by_cell):
    """Rows of the list that may not stand in either run."""
    specs = {name: read_spec(config.limits) for name, config in runs.items()}
    problems = []
    for name, config in runs.items():
        problems += gate_problems(pending_path, specs[name], arcs_by_cell, config.corner_names(kit), name)
    return problems + unreached_rows(pending_path, specs)


def _indexes(root, cells, corners):
    """The build's index of each cell and corner that has one; the list check fails on the others."""
    found = {}
    for corner in corners:
        for cell in cells:
            path = replay.index_path(root, corner, cell)
            if path.is_file():
                found[(cell, corner)] = read_index(path)
    return found


def left_out(arguments):
    """Check the list against the last replay records of the configuration's corners, or print the
    left-out and one_pair rows that those records call for."""
    kit = Kit()
    chosen = configuration.read(arguments.configuration)
    corners = chosen.corners(kit)
    names = [corner.name for corner in corners]
    records = read_records(arguments.root, chosen.cells, names)
    worst = worst_by_edge(records)
    indexes = _indexes(arguments.root, chosen.cells, names)
    if arguments.rows:
        run = f"commit {arguments.rows}, signoff run {arguments.configuration}"
        for key, entry in sorted(misses(worst).items()):
            print(left_out_row(key, entry, run))
        for row in one_pair_rows(records, indexes, chosen.cells, names, run):
            print(row)
        return 0
    runs = _runs(chosen)
    known = {name for config in runs.values() for name in config.corner_names(kit)}
    arcs_by_cell = _arcs_by_cell(kit, chosen.cells, corners[0])
    problems = unmeasured(worst, arcs_by_cell, names)
    problems += left_out_check(worst, read_left_out(arguments.pending), names, known)
    problems += one_pair_check(records, indexes, read_one_pair(arguments.pending), names, known, arcs_by_cell)
    problems += list_problems(arguments.pending, runs, kit, arcs_by_cell)
    for problem in problems:
        print(f"list check: {problem}")
    print(f"list check: {chosen.name} at {', '.join(names)}, {len(worst)} edges measured, "
          f"{len(problems)} problems")
    return 1 if problems else 0


def written_files(arguments):
    """Read every IBIS file of the build with the two other parsers, and check what each cell needs."""
    kit = Kit()
    chosen = configuration.read(arguments.configuration)
    cells = [characterise.full_name(cell) for cell in chosen.cells]
    expected = []
    for corner in chosen.corners(kit):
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
    """Markdown tables of the last replay records: judged figures, every edge, the lines, and each one-pair method."""
    chosen = configuration.read(arguments.configuration)
    cells, corners = list(chosen.cells), chosen.corner_names()
    every_record = read_records(arguments.root, cells, corners)
    records = [record for record in every_record if record["method"] == "two_pair"]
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
    indexes = _indexes(arguments.root, cells, corners)
    for method in ONE_PAIR_METHODS:
        print()
        print(one_pair_table(every_record, indexes, cells, corners, method))
    print()
    print(one_pair_fit_table(indexes, cells, corners))
    print()
    print(load_kind_table(every_record))
    return 0


def load_kind_table(records):
    """Points within the bound and the median of the worse of a point's two ratios, by method and load kind."""
    groups = {}
    for record in records:
        groups.setdefault((record["method"], record["kind"]), []).append(
            max(record["delay_ratio"], record["slew_ratio"]))
    rows = ["| Method | Load kind | Points | Within the bound | Median of the worse ratio |", "|---|---|---|---|---|"]
    for (method, kind), worse in sorted(groups.items()):
        rows.append(f"| {method} | {kind} | {len(worse)} | {sum(1 for value in worse if value <= 1)} "
                    f"| {statistics.median(worse):.2f} |")
    return "\n".join(rows)


def one_pair_fit_table(indexes, cells, corners):
    """What the build wrote for the one-pair coefficients of each cell and corner, over its arcs and edges."""
    rows = ["| Cell | Corner | Linear Ku | Points beyond a rail | Linear settling | Non-linear misfit (mV) "
            "| Non-linear settling | One-pair CPU per edge (s) |",
            "|---|---|---|---|---|---|---|---|"]
    for cell in cells:
        for corner in corners:
            index = indexes.get((cell, corner))
            if index is None:
                rows.append(f"| {cell} | {corner} | no index |  |  |  |  |  |")
                continue
            edges = [index[arc][edge]["one_pair"] for arc in index for edge in characterise.EDGES]
            linear = [entry["linear"] for entry in edges if entry["linear"]["extractable"]]
            nonlinear = [entry["nonlinear"] for entry in edges if entry["nonlinear"]["extractable"]]
            beyond = [entry["linear"]["beyond_rail"] for entry in edges]
            cpu = [sum(method["cpu_seconds"] for method in entry.values()) for entry in edges]
            ku = (f"{min(e['ku_min'] for e in linear):.3f} to {max(e['ku_max'] for e in linear):.3f}"
                  if linear else "none extracted")
            settling = f"{max(e['settling'] for e in linear):.4f}" if linear else "none"
            misfit = (f"{min(e['misfit'] for e in nonlinear) * 1e3:.1f} to "
                      f"{max(e['misfit'] for e in nonlinear) * 1e3:.1f}" if nonlinear else "none extracted")
            shaped = f"{max(e['settling'] for e in nonlinear):.4f}" if nonlinear else "none"
            rows.append(f"| {cell} | {corner} | {ku} | {min(beyond)} to {max(beyond)} | {settling} | {misfit} "
                        f"| {shaped} | {min(cpu):.2f} to {max(cpu):.2f} |")
    return "\n".join(rows)


def one_pair_table(records, indexes, cells, corners, method):
    """Edges within the bound, the median and worst ratios and the edges not extractable of a one-pair method."""
    worst = worst_by_edge(records, method)
    missed = misses(worst)
    rows = [f"| Cell | Corner | Edges within the bound ({method}) | Median delay ratio | Worst delay ratio "
            "| Median slew ratio | Worst slew ratio | Not extractable |",
            "|---|---|---|---|---|---|---|---|"]
    for cell in cells:
        for corner in corners:
            edges = [key for key in worst if (key[0], key[3]) == (cell, corner)]
            within = sum(1 for key in edges if key not in missed)
            found = [r for r in records if (r["method"], r["cell"], r["corner"]) == (method, cell, corner)]
            delay = [r["delay_ratio"] for r in found]
            slew = [r["slew_ratio"] for r in found]
            figures = (f"{statistics.median(delay):.2f} | {max(delay):.2f} | {statistics.median(slew):.2f} "
                       f"| {max(slew):.2f}" if found else " | ".join(["none measured"] * 4))

            # An index written before the one-pair methods has no entry to count
            index = indexes.get((cell, corner), {})
            entries = [one_pair_entry(index, arc, edge, method) for arc in index for edge in characterise.EDGES]
            out = (str(sum(1 for entry in entries if not entry[0])) if index and None not in entries
                   else "no index entry")
            rows.append(f"| {cell} | {corner} | {within} of {len(edges)} | {figures} | {out} |")
    return "\n".join(rows)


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
    parser.add_argument("--configuration", default="signoff/wavestc.toml")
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
