"""The arcs and replay benches that signoff runs, one ngspice process per cell and corner."""

import csv
import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import arcs as arcs_module
from . import characterise, ibis, loads, measure, onepair, spice, stc
from .kit import Kit, read_corners, read_liberty
from .pending import PENDING, left_out_set, records_path

DECKS = Path(__file__).resolve().parent.parent / "decks"
RECEIVER = "sky130_fd_sc_hd__inv_2"
METHOD = "two_pair"
SHORT_WINDOW = 2e-9
RC_WINDOW_TAUS = 4
TIME_STEP = 0.1e-12
MAX_STEP = 0.25e-12
LINE_MAX_STEP = 0.2e-12
LONG_STEPS = 10000
HALVES = ("transistor", "model")
LINE_ROUNDS = 4
LINE_GAIN = 0.001
LINE_PLAN_WINDOW = 0.6e-9
LINE_PLAN_TD = 20e-12

# Node letter of each method's instance in the model half, where the transistor half has t
SIDES = {METHOD: "m", "linear": "l", "nonlinear": "n"}


class BenchError(RuntimeError):
    pass


# Build products

def ibis_path(root, corner_name, cell_short):
    return Path(root) / "ibis" / corner_name / f"{cell_short}.ibs"


def behavioural_path(root, corner_name, cell_short, left_out=False):
    suffix = ".left_out.sp" if left_out else ".sp"
    return Path(root) / "behavioural" / corner_name / f"{cell_short}{suffix}"


def one_pair_path(root, corner_name, cell_short):
    return Path(root) / "behavioural" / corner_name / f"{cell_short}.one_pair.sp"


def index_path(root, corner_name, cell_short):
    return Path(root) / "behavioural" / corner_name / f"{cell_short}.json"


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


def kit_bench_files(kit, corner, cell, folder):
    """A header and netlist like the ones signoff writes, for runs outside signoff."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / f"header_{corner.name}.spice"
    header.write_text(f"* {corner.name}\n{kit.model_section(corner.process)}"
                      f".options reltol={characterise.RELTOL}\n.temp {corner.temp:g}\n"
                      f".param vdd={corner.vdd:g}\n")
    netlist = folder / f"{characterise.short_name(cell)}.spice"
    netlist.write_text(kit.subckt(cell) + "\n")
    return header.resolve(), netlist.resolve()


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
    corner = corner_from_environment(kit=kit)
    swings = arc_swings(kit, cell, corner, _signoff_file("SIGNOFF_HEADER"), _signoff_file("SIGNOFF_NETLIST"),
                        Path(os.environ.get("SIGNOFF_DIR", ".")), root)
    least = min(swings.values())
    for name, value in swings.items():
        print(f"arc_swing_pct_{name} = {value:.4f}")
    print(f"arc_swing_pct = {least:.4f}")
    return least


def arc_swings(kit, cell, corner, header_path, netlist_path, folder, root="build"):
    """Transistor output swing of each declared arc and edge, as percent of VDD, into a receiver."""
    cell = characterise.full_name(cell)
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
    return swings


# Load plan, from the transistor side alone

@dataclass
class ArcPlan:
    """What the loads of an arc are scaled from: the signoff netlist's own I-V and line first waves."""
    pullup: tuple
    pulldown: tuple
    r_fix: float
    r_light: float
    r_weak: float
    line_time: dict        # edge -> line name -> TD


def signoff_header(header_path, netlist_path, corner):
    """Deck header values that include the signoff header in place of the kit's model section."""
    return {"models": f'.include "{header_path}"', "netlist": str(netlist_path), "temp": corner.temp,
            "vdd": corner.vdd, "corner": corner.name}


def line_plan_deck(kit, cell, corner, cases, header_path, netlist_path):
    """The first wave of every line case at its far end, with no reflection from the driver.

    The driver launches into a resistor of Z0 to its starting rail, which is the line's input
    until a reflection returns. Twice that launch, through Z0, drives a copy of the line and
    its receiver, so the far end's reflection is absorbed at the source.
    """
    instances, vectors = [], ["v(in_rise)", "v(in_fall)"]
    for case in cases:
        pin, source = f"pt{case.tag}", f"st{case.tag}"
        ports, _ = _ports(kit, cell, case.arc, case.edge, {0: "in_rise", 1: "in_fall"}, pin)
        rail = "0" if case.edge == "rise" else "vpwr"
        z0 = f"{case.load.z0:.9g}"
        instances += [f"xt{case.tag} {ports} {cell}", f"rt{case.tag} {pin} {rail} {z0}",
                      f"et{case.tag} {source} {rail} {pin} {rail} 2",
                      f"rst{case.tag} {source} ft{case.tag} {z0}",
                      case.load.spice(f"ft{case.tag}", "vpwr", "0", f"lt{case.tag}").rstrip()]
        vectors.append(f"v({case.load.probe_node(f'ft{case.tag}', f'lt{case.tag}')})")
    return spice.render(DECKS / "replay.sp", {
        "cell": cell, "corner": corner.name, "load": "each line fed without reflection from the driver",
        "half": "transistor",
        "includes": f'.include "{header_path}"\n.include "{netlist_path}"\n.include "receiver.spice"',
        "reltol": characterise.RELTOL, "ramp_start": characterise.RAMP_START,
        "ramp_end": characterise.RAMP_START + characterise.RAMP_FULL, "instances": "\n".join(instances),
        "tstep": TIME_STEP, "tstop": LINE_PLAN_WINDOW, "tmax": characterise.MAX_STEP,
        "vectors": " ".join(vectors)})


def plan_arcs(kit, cell, corner, arc_list, header_path, netlist_path, root, liberty_header):
    """DC sweep and line first waves of the transistor cell, cached like the transistor halves.

    The model under test is never read here, so a fault in it changes neither the loads
    nor the transistor halves.
    """
    short = characterise.short_name(cell)
    header = signoff_header(header_path, netlist_path, corner)
    iv_run = spice.run(characterise.iv_deck(kit, cell, corner, arc_list, netlist_path, header),
                       f"plan_{short}__{corner.name}__iv", kit, ["iv.txt"], root=root)
    tables = characterise.read_iv(iv_run, arc_list)
    fixtures = [loads.fit_fixtures(corner.vdd, table["pullup"], table["pulldown"]) for table in tables]

    # Each line's first wave, with the Z0 that the I-V gives it
    line_cases = []
    for k, arc in enumerate(arc_list):
        for edge in characterise.EDGES:
            driver = tables[k]["pullup"] if edge == "rise" else tables[k]["pulldown"]
            impedances = loads.line_impedances(corner.vdd, driver, fixtures[k][0], edge,
                                               thresholds(liberty_header, edge))
            for j, (name, z0, factor) in enumerate(impedances):
                load = loads.Load("line", name, z0=z0, td=LINE_PLAN_TD, z0_factor=factor)
                line_cases.append(Case(arc, edge, load, edge, f"{k}{edge[0]}{j}", False, False))
    deck = line_plan_deck(kit, cell, corner, line_cases, header_path, netlist_path)
    lines_run = spice.run(deck, f"plan_{short}__{corner.name}__lines", kit, ["replay.txt"], root,
                          {"receiver.spice": kit.subckt(RECEIVER) + "\n"})
    waves = _increasing(lines_run.table("replay.txt"))

    plans = []
    for k, arc in enumerate(arc_list):
        line_time = {edge: {case.load.name: loads.line_time(waves["time"], waves[f"v(lt{case.tag}_far)"],
                                                            corner.vdd, edge, thresholds(liberty_header, edge))
                            for case in line_cases if case.arc is arc and case.edge == edge}
                     for edge in characterise.EDGES}
        pullup, pulldown = tables[k]["pullup"], tables[k]["pulldown"]
        plans.append(ArcPlan(pullup, pulldown, *fixtures[k], loads.r_weak(corner.vdd, pullup, pulldown),
                             line_time))
    return plans, [iv_run, lines_run]


def plan_edge_loads(plan, corner, header, edge, max_capacitance):
    fit_fixtures = [(plan.r_fix, corner.vdd), (plan.r_fix, 0.0), (plan.r_light, corner.vdd / 2)]
    return loads.plan_loads(corner.vdd, plan.pullup, plan.pulldown, plan.r_fix, plan.line_time[edge],
                            max_capacitance, thresholds(header, edge), edge, fit_fixtures)


# Replay bench

@dataclass
class Case:
    arc: object
    edge: str
    load: object
    direction: str
    tag: str
    listed: bool
    modelled: bool
    raises: int = 0
    one_pair: tuple = ()

    @property
    def methods(self):
        """The methods with an instance in the model half: two-pair where modelled, then each one-pair."""
        return ((METHOD,) if self.modelled else ()) + tuple(self.one_pair)


def _stc_of(component, arc_name, edge, lead_in_end):
    model_name = ibis.model_name(characterise.short_name(component.component), arc_name)
    model = next((model for model in component.models if model.name == model_name), None)
    if model is None:
        raise BenchError(f"{component.file_name}: no model {model_name}")
    return model, stc.two_pair(model, edge, lead_in_end)


def _window(cases, plans_by_arc, load_kind):
    if load_kind == "line":
        return SHORT_WINDOW, LINE_MAX_STEP
    if load_kind != "rc":
        return SHORT_WINDOW, MAX_STEP
    window = 2 * SHORT_WINDOW
    for case in cases:
        window = max(window, characterise.INPUT_MIDPOINT
                     + RC_WINDOW_TAUS * plans_by_arc[case.arc.name].r_weak * case.load.c)
    return window, max(MAX_STEP, window / LONG_STEPS)


def replay_decks(kit, cell, corner, load_name, cases, plans_by_arc, header_path, netlist_path,
                 libraries, index, step_scale=1.0, halves=HALVES):
    """The transistor half and the model half of one load: every arc and edge on it, nothing else."""
    load_kind = cases[0].load.kind
    window, max_step = _window(cases, plans_by_arc, load_kind)
    max_step *= step_scale
    midpoint = characterise.INPUT_MIDPOINT
    decks = {}
    for half in halves:
        instances, vectors = [], ["v(in_rise)", "v(in_fall)"]
        for case in cases:
            if half == "transistor":
                ports, _ = _ports(kit, cell, case.arc, case.edge, {0: "in_rise", 1: "in_fall"}, f"pt{case.tag}")
                connected = [("t", f"{ports} {cell}")]
            else:
                connected = [(SIDES[method], f"p{SIDES[method]}{case.tag} vpwr 0 "
                              f"{_subckt(index, case.arc.name, case.edge, method)} td={midpoint:.9e}")
                             for method in case.methods]

            # Each instance drives its own copy of the load
            for side, ports in connected:
                pin, prefix = f"p{side}{case.tag}", f"l{side}{case.tag}"
                instances.append(f"x{side}{case.tag} {ports}")
                instances.append(case.load.spice(pin, "vpwr", "0", prefix).rstrip())
                vectors.append(f"v({case.load.probe_node(pin, prefix)})")
        includes = []
        if half == "transistor" or load_kind == "line":
            includes.append(f'.include "{header_path}"')
        else:
            includes.append(f".param vdd={corner.vdd}")
        if half == "transistor":
            includes.append(f'.include "{netlist_path}"')
        else:
            includes += [f'.include "{library}"' for library in libraries]
        if load_kind == "line":
            includes.append('.include "receiver.spice"')
        decks[half] = spice.render(DECKS / "replay.sp", {
            "cell": cell, "corner": corner.name, "load": load_name, "half": half,
            "includes": "\n".join(includes), "reltol": characterise.RELTOL,
            "ramp_start": characterise.RAMP_START,
            "ramp_end": characterise.RAMP_START + characterise.RAMP_FULL,
            "instances": "\n".join(instances), "tstep": min(TIME_STEP, max_step),
            "tstop": window, "tmax": max_step, "vectors": " ".join(vectors)})
    return decks


def _subckt(index, arc_name, edge, method):
    entry = index[arc_name][edge]
    return entry["subckt"] if method == METHOD else entry["one_pair"][method]["subckt"]


def settling_lines(component, index, arc_list, left_out):
    """The settling figure over every arc and edge, left-out ones included, since it judges the file.

    Returns the lines to print, the unlisted edges that are not extractable and the modelled edges.
    """
    lead_in_end = characterise.RAMP_START - characterise.INPUT_MIDPOINT
    settling, unextractable, listed_unextractable, modelled = {}, [], [], set()
    for arc in arc_list:
        for edge in characterise.EDGES:
            entry = index[arc.name][edge]
            _, coefficients = _stc_of(component, arc.name, edge, lead_in_end)
            if not coefficients.extractable or not entry["extractable"]:
                reason = coefficients.reason if not coefficients.extractable else entry["reason"]
                listed = (arc.name, edge) in left_out
                (listed_unextractable if listed else unextractable).append(f"{arc.name} {edge}: {reason}")
                continue
            modelled.add((arc.name, edge))
            settling[_figure_name(arc.name, edge)] = coefficients.settling
    lines = [f"note: not extractable: {line}" for line in unextractable + listed_unextractable]
    if settling and not lines:
        lines.append(f"{METHOD}_settling = {measure.worst(settling)[1]:.5f}")
    else:
        lines.append(f"note: {METHOD}_settling is not printed, because an arc is not extractable")
    return lines, unextractable, modelled


def _one_pair(index, arc_name, edge, method):
    entry = index[arc_name][edge].get("one_pair", {}).get(method)
    if entry is None:
        raise BenchError(f"the index has no {method} entry for {arc_name} {edge}, so it was built before "
                         "the one-pair methods")
    return entry


def one_pair_lines(index, arc_list):
    """Each one-pair method's figures of every arc and edge, as the build wrote them into the index,
    since the bench never fits.

    Returns the lines to print and the one-pair methods with a subcircuit for each arc and edge.
    """
    lines, methods = [], {}
    for method in onepair.METHODS:
        for arc in arc_list:
            for edge in characterise.EDGES:
                entry = _one_pair(index, arc.name, edge, method)
                name = _figure_name(arc.name, edge)
                if entry["extractable"]:
                    methods[(arc.name, edge)] = methods.get((arc.name, edge), ()) + (method,)
                    lines += [f"{method}_settling_{name} = {entry['settling']:.5f}",
                              f"{method}_ku_min_{name} = {entry['ku_min']:.4f}",
                              f"{method}_ku_max_{name} = {entry['ku_max']:.4f}"]
                else:
                    lines.append(f"note: {method} not extractable: {arc.name} {edge}: {entry['reason']}")
                lines.append(f"{method}_beyond_rail_{name} = {entry['beyond_rail']}")
                if entry["misfit"] is not None:
                    lines.append(f"{method}_misfit_mv_{name} = {entry['misfit'] * 1e3:.3f}")
    return lines, methods


def one_pair_unextractable(index):
    """The arcs and edges of the index that each one-pair method could not extract."""
    return {method: [(arc, edge) for arc in index for edge in characterise.EDGES
                     if not _one_pair(index, arc, edge, method)["extractable"]]
            for method in onepair.METHODS}


def replay_points(cell, corner, header_path, netlist_path, root="build", pending=PENDING,
                  step_scale=1.0, workers=None, out=print, transistor_netlist=None, with_model=True,
                  lengthen=True):
    """Every replay point of a cell at a corner, as records, one for each method measured; prints
    settling and the one-pair figures of the index before any load is planned.

    The loads are planned on netlist_path. transistor_netlist, when given, is the cell that the
    transistor halves run instead; without the model (with_model False) no IBIS file is read.
    With lengthen False, a line keeps the planned TD even where its transistor step falls short.
    """
    kit = Kit()
    cell = characterise.full_name(cell)
    short = characterise.short_name(cell)
    liberty = read_liberty(kit, corner, [cell])
    header = liberty.header
    arc_list = characterise.combinational_arcs(liberty.cells[cell])
    max_capacitance = liberty.cells[cell].pins[arc_list[0].output].max_capacitance
    left_out = left_out_set(short, corner.name, pending)

    # Coefficients from the IBIS file as written, and their settling over every arc and edge
    unextractable, modelled, index, one_pair = [], set(), {}, {}
    if with_model:
        component = ibis.read(ibis_path(root, corner.name, short))
        index = json.loads(index_path(root, corner.name, short).read_text())
        lines, unextractable, modelled = settling_lines(component, index, arc_list, left_out)
        found, one_pair = one_pair_lines(index, arc_list)
        for line in lines + found:
            out(line)
    sys.stdout.flush()

    # Loads, planned from the transistor side
    plans, plan_runs = plan_arcs(kit, cell, corner, arc_list, header_path, netlist_path, root, header)
    plans_by_arc = {arc.name: plan for arc, plan in zip(arc_list, plans)}
    by_load = {}
    for k, arc in enumerate(arc_list, 1):
        for edge in characterise.EDGES:
            for j, load in enumerate(plan_edge_loads(plans[k - 1], corner, header, edge, max_capacitance)):
                _, direction = _ports(kit, cell, arc, edge, {0: "in_rise", 1: "in_fall"}, "probe")
                by_load.setdefault(load.name, []).append(Case(
                    arc, edge, load, direction, f"{k}{edge[0]}{j}", (arc.name, edge) in left_out,
                    (arc.name, edge) in modelled, one_pair=one_pair.get((arc.name, edge), ())))

    # Two decks for each load; a line whose transistor step falls short gets a longer TD and reruns
    libraries = [behavioural_path(root, corner.name, short).resolve()]
    if left_out and behavioural_path(root, corner.name, short, left_out=True).is_file():
        libraries.append(behavioural_path(root, corner.name, short, left_out=True).resolve())
    if one_pair:
        libraries.append(one_pair_path(root, corner.name, short).resolve())
    receiver = {"receiver.spice": kit.subckt(RECEIVER) + "\n"}

    def decks(load_name, cases, halves, suffix=""):
        texts = replay_decks(kit, cell, corner, load_name, cases, plans_by_arc, header_path,
                             transistor_netlist or netlist_path, libraries, index, step_scale, halves)
        extra = receiver if cases[0].load.kind == "line" else {}
        return [(cases, half, text, f"replay_{short}__{corner.name}__{load_name}{suffix}__{half}", extra)
                for half, text in texts.items()]

    def run(jobs):
        found = spice.pool_map(lambda job: spice.run(job[2], job[3], kit, ["replay.txt"], root, job[4]),
                               jobs, workers)
        for (cases, half, *_), result in zip(jobs, found):
            table = _increasing(result.table("replay.txt"))
            for case in cases:
                tables[(case.tag, half)] = table
        return list(found)

    tables, runs = {}, []
    lines = {name: cases for name, cases in by_load.items() if cases[0].load.kind == "line"}
    jobs = [job for name, cases in by_load.items()
            for job in decks(name, cases, HALVES if name not in lines and _instanced(cases) else ("transistor",))]
    runs += run(jobs)
    last_step = {}
    for attempt in range(1, LINE_ROUNDS + 1 if lengthen else 1):
        short_steps = {}
        for name, cases in lines.items():
            for case in cases:
                step = line_step(case, tables[(case.tag, "transistor")], header, corner, "t")
                if loads.step_clears(corner.vdd, step.step, thresholds(header, case.edge), case.edge):
                    continue
                gain = abs(step.step - last_step.get(case.tag, step.step + corner.vdd))
                if gain < LINE_GAIN * corner.vdd:
                    raise BenchError(f"{short} {corner.name}: {case.arc.name} {case.edge} on {case.load.name} "
                                     f"steps to {step.step / corner.vdd:.4f} of VDD, no further than with "
                                     f"the shorter TD")
                last_step[case.tag] = step.step
                case.load = loads.longer_line(case.load)
                case.raises += 1
                short_steps.setdefault(name, []).append(case)
        if not short_steps:
            break
        if attempt == LINE_ROUNDS:
            raise BenchError(f"{short} {corner.name}: a line still steps short of the thresholds after "
                             f"{LINE_ROUNDS} longer TD: "
                             + ", ".join(f"{case.arc.name} {case.edge} {case.load.name}"
                                         for cases in short_steps.values() for case in cases))
        runs += run([job for name, cases in short_steps.items()
                     for job in decks(name, cases, ("transistor",), f"__longer{attempt}")])
    runs += run([job for name, cases in lines.items() if _instanced(cases)
                 for job in decks(name, cases, ("model",))])

    # One record for each method measured, and a two-pair record of every case
    records = []
    for cases in by_load.values():
        for case in cases:
            transistor = tables[(case.tag, "transistor")]
            model = tables[(case.tag, "model")] if case.methods else None
            records.append(_score(case, header, corner, short, transistor, model if case.modelled else None, out))
            records += [_score(case, header, corner, short, transistor, model, out, method)
                        for method in case.one_pair]
    return records, plan_runs + runs, unextractable


def _instanced(cases):
    return any(case.methods for case in cases)


def _line_levels(case, header, corner, transistor, model, model_side=SIDES[METHOD]):
    """First step and ringback at the far end of a line, as shares of VDD; the model's may be missing."""
    levels = {"z0_factor": case.load.z0_factor, "td_raises": case.raises if case.load.kind == "line" else None}
    for half, table, side in (("transistor", transistor, "t"), ("model", model, model_side)):
        levels[f"step_{half}"] = levels[f"ringback_{half}"] = None
        if case.load.kind != "line" or table is None:
            continue
        try:
            step = line_step(case, table, header, corner, side)
        except BenchError:
            if half == "transistor":
                raise
            continue
        levels[f"step_{half}"] = step.step / corner.vdd
        levels[f"ringback_{half}"] = step.ringback / corner.vdd
    return levels


def line_step(case, table, header, corner, side):
    """First far-end step and ringback of a line case, from one half's table."""
    time = table["time"]
    wave = table[f"v({case.load.probe_node(f'p{side}{case.tag}', f'l{side}{case.tag}')})"]
    try:
        return measure.line_step(time, wave, corner.vdd, case.edge, case.load.td)
    except measure.MeasureError as error:
        raise BenchError(f"{case.arc.name} {case.edge} on {case.load.name}: {error}") from None


def _score(case, header, corner, short, transistor, model, out, method=METHOD):
    """One record of a case: the transistor half against one method's instance, or alone when model is None."""
    th = thresholds(header, case.edge)
    level = th.delay * corner.vdd
    in_level = input_threshold(header, case.direction) * corner.vdd
    record = {"method": method, "cell": short, "arc": case.arc.name, "edge": case.edge,
              "load": case.load.name, "kind": case.load.kind, "r": case.load.r, "c": case.load.c,
              "z0": case.load.z0, "td": case.load.td, "corner": corner.name, "left_out": case.listed}
    times = {}
    for half, table, side in (("transistor", transistor, "t"), ("model", model, SIDES[method])):
        if table is None:
            times[half] = (None, None, None)
            continue
        time = table["time"]
        t_in = measure.crossing(time, table[f"v(in_{case.direction})"], in_level, case.direction)
        if t_in is None:
            raise BenchError(f"input ramp never crossed {in_level} V")
        wave = table[f"v({case.load.probe_node(f'p{side}{case.tag}', f'l{side}{case.tag}')})"]
        out_time = measure.crossing(time, wave, level, case.edge)
        slew = measure.slew(time, wave, corner.vdd, case.edge, th)
        times[half] = (None if out_time is None else out_time - t_in, slew, (time[-1], t_in))
    delay_t, slew_t, (end, t_in) = times["transistor"]
    if delay_t is None or slew_t is None:
        raise BenchError(f"{short} {case.arc.name} {case.edge} on {case.load.name}: the transistor output "
                         f"does not cross its thresholds within {end:.3g} s")
    record.update({"delay_transistor": delay_t, "slew_transistor": slew_t})
    record.update(_line_levels(case, header, corner, transistor, model, SIDES[method]))
    if model is None:
        record.update({"delay_model": None, "delay_ratio": math.nan, "slew_model": None, "slew_ratio": math.nan})
        return record
    delay_m, slew_m, _ = times["model"]
    delay_score = measure.score(delay_m, delay_t, end - t_in)
    slew_score = measure.score(slew_m, slew_t, end)
    label = "model" if method == METHOD else f"{method} model"
    for what, score in (("delay", delay_score), ("slew", slew_score)):
        if score.missing:
            out(f"note: {case.arc.name} {case.edge} on {case.load.name}: the {label}'s {what} never crossed; "
                f"scored to the window end")
    record.update({"delay_model": delay_m, "delay_ratio": delay_score.ratio,
                   "slew_model": slew_m, "slew_ratio": slew_score.ratio})
    return record


def replay_bench(cell, root="build", pending=PENDING):
    kit = Kit()
    cell = characterise.full_name(cell)
    short = characterise.short_name(cell)
    corner = corner_from_environment(kit=kit)
    header_path = _signoff_file("SIGNOFF_HEADER")
    netlist_path = _signoff_file("SIGNOFF_NETLIST")
    records, runs, unextractable = replay_points(cell, corner, header_path, netlist_path, root, pending)
    scored = [record for record in records if not math.isnan(record["delay_ratio"])]
    _write_records(records_path(root, corner.name, short), scored)
    _print_lines(records)
    _print_figures(scored, unextractable)
    index = json.loads(index_path(root, corner.name, short).read_text())
    for line in one_pair_figures(scored, one_pair_unextractable(index)):
        print(line)
    started = [run for run in runs if not run.cached]
    print(f"note: {len(runs)} ngspice decks, {len(started)} run here, {sum(run.cpu_seconds for run in runs):.1f} s "
          f"of CPU, {len(runs) - len(started)} from the cache")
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


def _print_lines(records):
    """First far-end step and ringback of the transistor on each line, over its arcs and edges."""
    by_load = {}
    for record in records:
        if record["kind"] == "line" and record["method"] == METHOD:
            by_load.setdefault(record["load"], []).append(record)
    for name, found in sorted(by_load.items()):
        rise = [record for record in found if record["edge"] == "rise"]
        fall = [record for record in found if record["edge"] == "fall"]
        parts = []
        if rise:
            parts.append(f"rising steps to {min(r['step_transistor'] for r in rise):.3f} of VDD or more, "
                         f"ringback to {min(r['ringback_transistor'] for r in rise):.3f}")
        if fall:
            parts.append(f"falling steps to {max(r['step_transistor'] for r in fall):.3f} or less, "
                         f"ringback to {max(r['ringback_transistor'] for r in fall):.3f}")
        raised = sum(1 for record in found if record["td_raises"])
        print(f"note: {name}: {'; '.join(parts)}; TD lengthened after the transistor run on "
              f"{raised} of {len(found)} edges")


def _print_figures(records, unextractable):
    records = [record for record in records if record["method"] == METHOD]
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
    judged = [record for record in records if not record["left_out"]]
    if not judged:
        print("note: every arc of this cell is left out at this corner; the two-pair figures "
              "have no judged point")
        return
    delay_ratios = {f"{_figure_name(r['arc'], r['edge'])}_{r['load']}": r["delay_ratio"] for r in judged}
    slew_ratios = {f"{_figure_name(r['arc'], r['edge'])}_{r['load']}": r["slew_ratio"] for r in judged}
    print(f"{METHOD}_delay_ratio = {measure.worst(delay_ratios)[1]:.4f}")
    print(f"{METHOD}_slew_ratio = {measure.worst(slew_ratios)[1]:.4f}")


def one_pair_figures(records, unextractable):
    """Each one-pair method's worst ratios of every arc and edge, and over the cell at the corner,
    left-out edges included.

    unextractable holds each method's arcs and edges that the build could not extract. Any of
    them withholds that method's figures over the cell, since they would judge the rest alone.
    """
    lines = []
    for method in onepair.METHODS:
        by_edge = {}
        for record in records:
            if record["method"] != method:
                continue
            point = f"{_figure_name(record['arc'], record['edge'])}_{record['load']}"
            delay, slew = by_edge.setdefault((record["arc"], record["edge"]), ({}, {}))
            delay[point] = record["delay_ratio"]
            slew[point] = record["slew_ratio"]
        for (arc, edge), (delay, slew) in sorted(by_edge.items()):
            name = _figure_name(arc, edge)
            lines.append(f"{method}_delay_ratio_{name} = {measure.worst(delay)[1]:.4f}")
            lines.append(f"{method}_slew_ratio_{name} = {measure.worst(slew)[1]:.4f}")

        if unextractable[method]:
            edges = ", ".join(f"{arc} {edge}" for arc, edge in unextractable[method])
            lines.append(f"note: {method}_delay_ratio and {method}_slew_ratio are not printed, because "
                         f"{method} could not extract {edges}")
            continue
        delay_ratios = {point: value for delay, _ in by_edge.values() for point, value in delay.items()}
        slew_ratios = {point: value for _, slew in by_edge.values() for point, value in slew.items()}
        lines.append(f"{method}_delay_ratio = {measure.worst(delay_ratios)[1]:.4f}")
        lines.append(f"{method}_slew_ratio = {measure.worst(slew_ratios)[1]:.4f}")
    return lines
