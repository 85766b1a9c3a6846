"""The arcs and replay benches that signoff runs, one ngspice process per cell and corner."""

import csv
import fnmatch
import json
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import arcs as arcs_module
from . import characterise, ibis, loads, measure, spice, stc
from .kit import Kit, read_corners, read_liberty

DECKS = Path(__file__).resolve().parent.parent / "decks"
RECEIVER = "sky130_fd_sc_hd__inv_2"
PENDING = Path("signoff/pending")
METHOD = "two_pair"
SHORT_WINDOW = 2e-9
RC_WINDOW_TAUS = 12
TIME_STEP = 0.1e-12
MAX_STEP = 1e-12
LONG_STEPS = 5000


class BenchError(RuntimeError):
    pass


# Left-out arcs

@dataclass(frozen=True)
class LeftOut:
    cell: str
    arc: str
    edge: str
    corner: str
    reason: str


def read_left_out(path=PENDING):
    """Rows keyed left_out:CELL/ARC/EDGE/CORNER in signoff/pending."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#") or not text.startswith("left_out:"):
            continue
        key, _, reason = text.partition(" ")
        parts = key[len("left_out:"):].split("/")
        if len(parts) != 4 or not all(parts) or not reason.strip():
            raise BenchError(f"{path}:{number}: a left_out row is left_out:CELL/ARC/EDGE/CORNER and a reason")
        if parts[2] not in characterise.EDGES:
            raise BenchError(f"{path}:{number}: edge {parts[2]} is neither rise nor fall")
        rows.append(LeftOut(*parts, reason.strip()))
    return rows


def left_out_set(cell_short, corner_name, path=PENDING):
    return {(row.arc, row.edge) for row in read_left_out(path)
            if row.cell == cell_short and row.corner == corner_name}


# Build products

def ibis_path(root, corner_name, cell_short):
    return Path(root) / "ibis" / corner_name / f"{cell_short}.ibs"


def behavioural_path(root, corner_name, cell_short, left_out=False):
    suffix = ".left_out.sp" if left_out else ".sp"
    return Path(root) / "behavioural" / corner_name / f"{cell_short}{suffix}"


def index_path(root, corner_name, cell_short):
    return Path(root) / "behavioural" / corner_name / f"{cell_short}.json"


def records_path(root, corner_name, cell_short):
    return Path(root) / "replay" / corner_name / f"{cell_short}.csv"


# Corner from the signoff environment

def corner_from_environment(limits="signoff/wavestc.limits.toml", kit=None):
    name = os.environ.get("SIGNOFF_CORNER")
    if not name:
        raise BenchError("SIGNOFF_CORNER is not set: the benches run under signoff")
    corners = {corner.name: corner for corner in read_corners(limits, kit)}
    if name not in corners:
        raise BenchError(f"corner {name} is not in {limits}")
    corner = corners[name]
    for variable, value in (("SIGNOFF_VDD", corner.vdd), ("SIGNOFF_TEMP", corner.temp)):
        given = os.environ.get(variable)
        if given is None or float(given) != float(value):
            raise BenchError(f"{variable}={given} disagrees with {value} for {name}")
    return corner


def _signoff_file(variable):
    value = os.environ.get(variable)
    if not value or not Path(value).is_file():
        raise BenchError(f"{variable} does not name a file")
    return Path(value).resolve()


def thresholds(header, edge):
    if edge == "rise":
        return measure.Thresholds.from_pct(header.output_threshold_pct_rise,
                                           header.slew_lower_threshold_pct_rise,
                                           header.slew_upper_threshold_pct_rise)
    return measure.Thresholds.from_pct(header.output_threshold_pct_fall,
                                       header.slew_lower_threshold_pct_fall,
                                       header.slew_upper_threshold_pct_fall)


def input_threshold(header, direction):
    pct = header.input_threshold_pct_rise if direction == "rise" else header.input_threshold_pct_fall
    return pct / 100


# Netlist helpers

def _ports(kit, cell, arc, edge, input_nodes, output_node):
    levels = arcs_module.drive_levels(arc, edge)
    start = levels[arc.input][0]
    nodes = {pin: ("vpwr" if level[0] else "0") for pin, level in levels.items()}
    nodes[arc.input] = input_nodes[start]
    nodes[arc.output] = output_node
    ports = []
    for port in kit.subckt_ports(cell):
        if port in characterise.SUPPLY_NODES:
            ports.append(characterise.SUPPLY_NODES[port])
        else:
            ports.append(nodes[port])
    return " ".join(ports), "rise" if start == 0 else "fall"


def _figure_name(*parts):
    return "_".join(part.replace(".", "_").replace("=", "_") for part in parts)


# Arcs bench

def arcs_bench(cell, root="build"):
    """Least transistor output swing over the declared arcs, as percent of VDD, into a receiver."""
    kit = Kit()
    cell = characterise.full_name(cell)
    corner = corner_from_environment(kit=kit)
    header_path = _signoff_file("SIGNOFF_HEADER")
    netlist_path = _signoff_file("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    arc_list = characterise.combinational_arcs(read_liberty(kit, corner, [cell]).cells[cell])

    instances, vectors, cases = [], [], []
    for k, arc in enumerate(arc_list, 1):
        for edge in characterise.EDGES:
            node = f"y{k}{edge}"
            ports, _ = _ports(kit, cell, arc, edge, {0: "in_rise", 1: "in_fall"}, node)
            instances.append(f"xdut{k}{edge} {ports} {cell}")
            instances.append(f"xrx{k}{edge} {node} 0 0 vpwr vpwr rx{k}{edge} {RECEIVER}")
            vectors.append(f"v({node})")
            cases.append((arc, edge, node))

    deck = spice.render(DECKS / "arcs.sp", {
        "cell": cell, "corner": corner.name, "header": header_path, "netlist": netlist_path,
        "receiver": "receiver.spice", "ramp_start": characterise.RAMP_START,
        "ramp_end": characterise.RAMP_START + characterise.RAMP_FULL,
        "instances": "\n".join(instances), "tstop": SHORT_WINDOW, "tstep": TIME_STEP,
        "tmax": MAX_STEP, "vectors": " ".join(vectors)})
    name = f"arcs_{characterise.short_name(cell)}__{corner.name}"
    result = spice.run_here(deck, folder, ["arcs.txt"], name,
                            root, {"receiver.spice": kit.subckt(RECEIVER) + "\n"})
    table = result.table("arcs.txt")

    swings = {}
    for arc, edge, node in cases:
        wave = table[f"v({node})"]
        swings[_figure_name(arc.name, edge)] = 100 * abs(wave[-1] - wave[0]) / corner.vdd
    least = min(swings.values())
    for name, value in swings.items():
        print(f"arc_swing_pct_{name} = {value:.4f}")
    print(f"arc_swing_pct = {least:.4f}")
    return least


# Replay bench

def _stc_of(component, arc_name, edge, lead_in_end):
    model_name = ibis.model_name(characterise.short_name(component.component), arc_name)
    model = next((model for model in component.models if model.name == model_name), None)
    if model is None:
        raise BenchError(f"{component.file_name}: no model {model_name}")
    return model, stc.two_pair(model, edge, lead_in_end)


def replay_bench(cell, root="build", pending=PENDING):
    kit = Kit()
    cell = characterise.full_name(cell)
    short = characterise.short_name(cell)
    corner = corner_from_environment(kit=kit)
    header_path = _signoff_file("SIGNOFF_HEADER")
    netlist_path = _signoff_file("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    liberty = read_liberty(kit, corner, [cell])
    header = liberty.header
    max_capacitance = liberty.cells[cell].pins[
        characterise.combinational_arcs(liberty.cells[cell])[0].output].max_capacitance
    arc_list = characterise.combinational_arcs(liberty.cells[cell])
    left_out = left_out_set(short, corner.name, pending)

    component = ibis.read(ibis_path(root, corner.name, short))
    index = json.loads(index_path(root, corner.name, short).read_text())
    library = behavioural_path(root, corner.name, short)
    left_out_library = behavioural_path(root, corner.name, short, left_out=True)
    lead_in_end = characterise.RAMP_START - characterise.INPUT_MIDPOINT
    midpoint = characterise.INPUT_MIDPOINT

    cases, instances, vectors, settling = [], [], [], {}
    unextractable = []
    window = 2 * SHORT_WINDOW
    for k, arc in enumerate(arc_list, 1):
        for edge in characterise.EDGES:
            entry = index[arc.name][edge]
            listed = (arc.name, edge) in left_out
            model, coefficients = _stc_of(component, arc.name, edge, lead_in_end)
            if not coefficients.extractable or not entry["extractable"]:
                if not listed:
                    reason = coefficients.reason if not coefficients.extractable else entry["reason"]
                    unextractable.append(f"{arc.name} {edge}: {reason}")
                continue
            if not listed:
                settling[_figure_name(arc.name, edge)] = coefficients.settling
            pullup, pulldown = stc.pullup_out(model), stc.pulldown_out(model)
            planned = loads.plan_loads(
                corner.vdd, (pullup.v_pin, pullup.i_out), (pulldown.v_pin, pulldown.i_out),
                model.rising[0].r_fixture,
                model.ramp["dt_r"] if edge == "rise" else model.ramp["dt_f"],
                max_capacitance, thresholds(header, edge), edge,
                [(wave.r_fixture, wave.v_fixture) for wave in model.rising + model.falling])
            resistance = loads.r_weak(corner.vdd, (pullup.v_pin, pullup.i_out),
                                      (pulldown.v_pin, pulldown.i_out))
            for j, load in enumerate(planned):
                tag = f"{k}{edge[0]}{j}"
                ports, direction = _ports(kit, cell, arc, edge, {0: "in_rise", 1: "in_fall"}, f"pt{tag}")
                instances.append(f"xt{tag} {ports} {cell}")
                instances.append(load.spice(f"pt{tag}", "vpwr", "0", f"lt{tag}").rstrip())
                instances.append(f"xm{tag} pm{tag} vpwr 0 {entry['subckt']} td={midpoint:.9e}")
                instances.append(load.spice(f"pm{tag}", "vpwr", "0", f"lm{tag}").rstrip())
                probes = (load.probe_node(f"pt{tag}", f"lt{tag}"), load.probe_node(f"pm{tag}", f"lm{tag}"))
                vectors += [f"v({node})" for node in probes]
                cases.append((arc, edge, load, direction, probes, listed))
                if load.kind == "rc":
                    window = max(window, midpoint + RC_WINDOW_TAUS * resistance * load.c)

    if unextractable:
        for line in unextractable:
            print(f"note: not extractable: {line}")

    includes = [f'.include "{library.resolve()}"']
    if left_out and left_out_library.is_file():
        includes.append(f'.include "{left_out_library.resolve()}"')
    deck = spice.render(DECKS / "replay.sp", {
        "cell": cell, "corner": corner.name, "header": header_path, "netlist": netlist_path,
        "receiver": "receiver.spice", "models": "\n".join(includes),
        "ramp_start": characterise.RAMP_START,
        "ramp_end": characterise.RAMP_START + characterise.RAMP_FULL,
        "instances": "\n".join(instances), "tstep": TIME_STEP,
        "short_stop": SHORT_WINDOW, "short_max": MAX_STEP,
        "long_stop": window, "long_max": max(MAX_STEP, window / LONG_STEPS),
        "vectors": " ".join(["v(in_rise)", "v(in_fall)"] + vectors)})
    result = spice.run_here(deck, folder, ["short.txt", "long.txt"], f"replay_{short}__{corner.name}", root,
                            {"receiver.spice": kit.subckt(RECEIVER) + "\n"})
    tables = {"short": _increasing(result.table("short.txt")),
              "long": _increasing(result.table("long.txt"))}

    records = []
    delay_ratios, slew_ratios = {}, {}
    for arc, edge, load, direction, (probe_t, probe_m), listed in cases:
        table = tables["long" if load.kind == "rc" else "short"]
        time = table["time"]
        th = thresholds(header, edge)
        v_in = table[f"v(in_{direction})"]
        in_level = input_threshold(header, direction) * corner.vdd
        t_in = measure.crossing(time, v_in, in_level, direction)
        if t_in is None:
            raise BenchError(f"input ramp never crossed {in_level} V")
        level = th.delay * corner.vdd
        out_t = measure.crossing(time, table[f"v({probe_t})"], level, edge)
        out_m = measure.crossing(time, table[f"v({probe_m})"], level, edge)
        slew_t = measure.slew(time, table[f"v({probe_t})"], corner.vdd, edge, th)
        slew_m = measure.slew(time, table[f"v({probe_m})"], corner.vdd, edge, th)
        if out_t is None or slew_t is None:
            raise BenchError(f"{short} {arc.name} {edge} on {load.name}: the transistor output "
                             f"does not cross its thresholds within {time[-1]:.3g} s")
        delay_t = out_t - t_in
        delay_m = None if out_m is None else out_m - t_in
        delay_score = measure.score(delay_m, delay_t, time[-1] - t_in)
        slew_score = measure.score(slew_m, slew_t, time[-1])
        for what, score in (("delay", delay_score), ("slew", slew_score)):
            if score.missing:
                print(f"note: {arc.name} {edge} on {load.name}: the model's {what} never crossed; "
                      f"scored to the window end")
        name = _figure_name(arc.name, edge)
        if not listed:
            delay_ratios[f"{name}_{load.name}"] = delay_score.ratio
            slew_ratios[f"{name}_{load.name}"] = slew_score.ratio
        records.append({
            "method": METHOD, "cell": short, "arc": arc.name, "edge": edge, "load": load.name,
            "kind": load.kind, "r": load.r, "c": load.c, "z0": load.z0, "td": load.td,
            "corner": corner.name, "left_out": listed,
            "delay_transistor": delay_t, "delay_model": delay_m, "delay_ratio": delay_score.ratio,
            "slew_transistor": slew_t, "slew_model": slew_m, "slew_ratio": slew_score.ratio})

    _write_records(records_path(root, corner.name, short), records)
    _print_figures(records, delay_ratios, slew_ratios, settling, unextractable)
    return records


def _increasing(table):
    """Samples with strictly increasing time; ngspice prints steps shorter than its ten digits as repeats."""
    time = table["time"]
    if np.any(np.diff(time) < 0):
        raise BenchError("ngspice wrote a time that goes back")
    keep = np.append(np.diff(time) > 0, True)
    return {name: values[keep] for name, values in table.items()}


def _write_records(path, records):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(records[0]) if records else ["method"])
        writer.writeheader()
        writer.writerows(records)


def _print_figures(records, delay_ratios, slew_ratios, settling, unextractable):
    by_arc = {}
    for record in records:
        key = (record["arc"], record["edge"], record["left_out"])
        worst = by_arc.setdefault(key, [0.0, 0.0])
        worst[0] = max(worst[0], record["delay_ratio"])
        worst[1] = max(worst[1], record["slew_ratio"])
    for (arc, edge, listed), (delay_worst, slew_worst) in sorted(by_arc.items()):
        prefix = "left_out" if listed else METHOD
        name = _figure_name(arc, edge)
        print(f"{prefix}_delay_ratio_{name} = {delay_worst:.4f}")
        print(f"{prefix}_slew_ratio_{name} = {slew_worst:.4f}")

    if unextractable:
        print("note: the two-pair figures are not printed, because an arc is not extractable")
        return
    if not delay_ratios:
        print("note: every arc of this cell is left out at this corner; the two-pair figures "
              "have no judged point")
        return
    print(f"{METHOD}_delay_ratio = {measure.worst(delay_ratios)[1]:.4f}")
    print(f"{METHOD}_slew_ratio = {measure.worst(slew_ratios)[1]:.4f}")
    print(f"{METHOD}_settling = {measure.worst(settling)[1]:.5f}")


# Gates that may never stand on the pending list

GATED_FIGURES = ("two_pair_delay", "two_pair_slew", "two_pair_settling", "arc_swing")


def gated_rows_on_list(pending, cells, name="wavestc"):
    """Pending rows that cover an accuracy or swing row of a built cell, which has no corner."""
    path = Path(pending)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    gated = [f"{cell}_{figure}" for cell in cells for figure in GATED_FIGURES]
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        key, _, reason = text.partition(" ")
        if not reason.strip():
            raise BenchError(f"{path}:{number}: row {key} has no reason")
        parts = key.split(":")
        if len(parts) < 2 or not fnmatch.fnmatchcase(name, parts[0]) or parts[1] not in ("spec", "*"):
            continue
        item = parts[2] if len(parts) > 2 else "*"
        found += [f"{path}:{number}: {key} covers {row}" for row in gated
                  if fnmatch.fnmatchcase(row, item)]
    return found


# Left-out rows against the measured records

def read_records(root, cells, corners):
    """Replay records of the given cells and corners, as written by the last bench runs."""
    records = []
    for corner in corners:
        for cell in cells:
            path = records_path(root, corner, cell)
            if not path.is_file():
                raise BenchError(f"{path}: missing; the replay bench has not run here")
            with path.open(newline="") as handle:
                for number, row in enumerate(csv.DictReader(handle), 2):
                    try:
                        row["delay_ratio"] = float(row["delay_ratio"])
                        row["slew_ratio"] = float(row["slew_ratio"])
                    except (KeyError, ValueError):
                        raise BenchError(f"{path}:{number}: garbled record") from None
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


def misses(worst, limit=1.0):
    """Edges whose worst delay or slew ratio is past the limit."""
    return {key: entry for key, entry in worst.items()
            if entry["delay"][0] > limit or entry["slew"][0] > limit}


def left_out_check(worst, rows, limit=1.0):
    """Problems with the left-out rows: a listed edge that now passes, or a miss that is not listed."""
    listed = {(row.cell, row.arc, row.edge, row.corner) for row in rows}
    missed = misses(worst, limit)
    problems = [f"left_out:{'/'.join(key)} now passes; remove its row" for key in sorted(listed)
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


def unjustified_gates(pending, arcs_by_cell, corners, name="wavestc"):
    """Gated rows on the list of a cell that is not left out whole at any corner.

    A spec row has no corner, so it may stand only for a cell whose every arc and edge
    is left out at some corner, where the bench has nothing to judge. The left-out check
    goes on judging every other corner edge by edge.
    """
    left = {(row.cell, row.arc, row.edge, row.corner) for row in read_left_out(pending)}
    problems = []
    for found in gated_rows_on_list(pending, list(arcs_by_cell), name):
        gated = found.rsplit("covers ", 1)[1]
        cell = next(cell for cell in arcs_by_cell if gated.startswith(f"{cell}_"))
        if gated.endswith("arc_swing"):
            problems.append(f"{found}, a transistor-only row that no left-out arc explains")
            continue
        whole = [corner for corner in corners
                 if all((cell, arc, edge, corner) in left
                        for arc in arcs_by_cell[cell] for edge in characterise.EDGES)]
        if not whole:
            problems.append(f"{found}, but {cell} is not left out whole at any corner")
    return problems
