"""Characterisation of a cell at a corner: one I-V deck, one AC deck, and a V-t deck per arc and edge."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import arcs as arcs_module
from . import loads, spice
from .kit import Kit, read_liberty

DECKS = Path(__file__).resolve().parent.parent / "decks"

# Input ramp, the same in the fit and the replay
RAMP_SLEW = 50e-12
RAMP_FULL = RAMP_SLEW / 0.6
RAMP_START = 100e-12
LEAD_IN = 20e-12
INPUT_MIDPOINT = RAMP_START + RAMP_FULL / 2

# Sweeps and windows
SWEEP_STEP = 0.01
AC_FREQUENCY = 1e9
FIRST_WINDOW = 2e-9
TIME_STEP = 0.1e-12
MAX_STEP = 0.5e-12
RELTOL = 1e-4
SETTLE_FRACTION = 0.9
SETTLE_TOLERANCE = 0.001

FIXTURES = ("vdd", "gnd", "light")
NETLIST = "cell.spice"
EDGES = ("rise", "fall")
SUPPLY_NODES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}


class CharacteriseError(RuntimeError):
    pass


@dataclass
class ArcData:
    arc: arcs_module.Arc
    pullup: tuple          # (pin voltage, current out of the pin), output high
    pulldown: tuple        # (pin voltage, current out of the pin), output low
    r_fix: float
    r_light: float
    c_comp_high: float
    c_comp_low: float
    time: dict             # edge -> time, 0 at the input's 50 percent crossing
    waveforms: dict        # edge -> fixture -> pin voltage on the edge's time base

    @property
    def c_comp_ac(self):
        return (self.c_comp_high + self.c_comp_low) / 2

    def v_fixture(self, fixture, vdd):
        return {"vdd": vdd, "gnd": 0.0, "light": vdd / 2}[fixture]

    def r_fixture(self, fixture):
        return self.r_light if fixture == "light" else self.r_fix


@dataclass
class CellData:
    cell: str
    corner: object
    arcs: list
    inputs: dict           # input pin -> capacitance (F)
    runs: list = field(repr=False)

    @property
    def short(self):
        return short_name(self.cell)


def short_name(cell):
    return cell.split("__", 1)[1]


def full_name(cell):
    return cell if "__" in cell else f"sky130_fd_sc_hd__{cell}"


def combinational_arcs(liberty_cell):
    return [arc for arc in arcs_module.list_arcs(liberty_cell) if arc.kind == "combinational"]


def netlist_text(kit, cell):
    return kit.subckt(cell) + "\n"


def ports(kit, cell, nodes):
    names = []
    for port in kit.subckt_ports(cell):
        if port in SUPPLY_NODES:
            names.append(SUPPLY_NODES[port])
        elif port in nodes:
            names.append(nodes[port])
        else:
            raise CharacteriseError(f"{cell}: port {port} has no node")
    return " ".join(names)


def _static(arc, vdd_node="vpwr"):
    return {pin: (vdd_node if level else "0") for pin, level in arc.side.items()}


def input_source(arc, edge):
    """The ramp that drives the arc's input on an edge: start and end level in units of VDD."""
    start = arcs_module.drive_levels(arc, edge)[arc.input][0]
    return start, 1 - start


def _header(kit, corner, netlist_path):
    return {"models": kit.model_section(corner.process), "netlist": netlist_path,
            "temp": corner.temp, "vdd": corner.vdd, "corner": corner.name}


# I-V: every table of a cell and corner on one swept node

def iv_deck(kit, cell, corner, arc_list, netlist_path, header=None):
    vdd = corner.vdd
    instances = []
    for k, arc in enumerate(arc_list, 1):
        high = arcs_module.output_high_input(arc)
        nodes = {"dc_high_ports": {arc.input: "vpwr" if high else "0", arc.output: f"dchigh{k}"},
                 "dc_low_ports": {arc.input: "0" if high else "vpwr", arc.output: f"dclow{k}"}}
        values = {"arc": arc.name, "k": k, "cell": cell}
        for key, mapping in nodes.items():
            values[key] = ports(kit, cell, {**_static(arc), **mapping})
        instances.append(spice.render(DECKS / "characterise_iv_arc.sp", values))
    return spice.render(DECKS / "characterise_iv.sp", {
        **(header or _header(kit, corner, netlist_path)), "cell": cell,
        "instances": "\n".join(instances),
        "sweep_start": -vdd, "sweep_stop": 2 * vdd, "sweep_step": SWEEP_STEP,
        "vectors": " ".join(f"i(vdchigh{k}) i(vdclow{k})" for k in range(1, len(arc_list) + 1))})


def read_iv(run, arc_list):
    """Pull-up and pull-down of each arc as (pin voltage, current out of the pin)."""
    iv = run.table("iv.txt")
    sweep = _column(iv, "v-sweep", run, "iv.txt")
    return [{"pullup": (sweep, _column(iv, f"i(vdchigh{k})", run, "iv.txt")),
             "pulldown": (sweep, _column(iv, f"i(vdclow{k})", run, "iv.txt"))}
            for k in range(1, len(arc_list) + 1)]


# Capacitances: C_comp of each arc and each input pin

def _input_arcs(arc_list):
    first_arc = {}
    for arc in arc_list:
        first_arc.setdefault(arc.input, arc)
    return sorted(first_arc.items())


def ac_deck(kit, cell, corner, arc_list, netlist_path):
    vdd = corner.vdd
    instances, analyses = [], []
    for k, arc in enumerate(arc_list, 1):
        high = arcs_module.output_high_input(arc)
        instances.append(spice.render(DECKS / "characterise_ac_arc.sp", {
            "arc": arc.name, "k": k, "cell": cell,
            "ac_ports": ports(kit, cell, {**_static(arc), arc.input: f"acin{k}", arc.output: f"acout{k}"})}))
        analyses.append(spice.render(DECKS / "characterise_ac_arc.control", {
            "arc": arc.name, "k": k, "high_input": high * vdd, "low_input": (1 - high) * vdd,
            "ac_frequency": AC_FREQUENCY}))
    for pin, arc in _input_arcs(arc_list):
        nodes = {**_static(arc), pin: f"cin{pin}", arc.output: f"cout{pin}"}
        instances.append(spice.render(DECKS / "characterise_ac_input.sp", {
            "pin": pin, "ports": ports(kit, cell, nodes), "cell": cell}))
        analyses.append(spice.render(DECKS / "characterise_ac_input.control",
                                     {"pin": pin, "vdd": vdd, "ac_frequency": AC_FREQUENCY}))
    return spice.render(DECKS / "characterise_ac.sp", {
        **_header(kit, corner, netlist_path), "cell": cell,
        "instances": "\n".join(instances), "analyses": "\n".join(analyses)})


# V-t: one small deck for each arc and edge, its three fixtures on one input ramp

def vt_deck(kit, cell, corner, arc, edge, r_fix, r_light, netlist_path, max_step=MAX_STEP, header=None):
    start, end = input_source(arc, edge)
    values = {**(header or _header(kit, corner, netlist_path)), "cell": cell, "arc": arc.name,
              "edge": edge, "reltol": RELTOL,
              "input_start": "{vdd}" if start else "0", "input_end": "{vdd}" if end else "0",
              "ramp_start": RAMP_START, "ramp_end": RAMP_START + RAMP_FULL,
              "r_fix": f"{r_fix:.6g}", "r_light": f"{r_light:.6g}",
              "tstop": FIRST_WINDOW, "tstep": min(TIME_STEP, max_step), "tmax": max_step,
              "settle_fraction": SETTLE_FRACTION}
    for fixture in FIXTURES:
        values[f"{fixture}_ports"] = ports(kit, cell, {**_static(arc), arc.input: "in",
                                                       arc.output: f"o{fixture}"})
    values["settle_checks"] = "\n".join(
        f"  meas tran late{fixture} find v(o{fixture}) at=$tcheck\n"
        f"  if abs(v(o{fixture})[last] - late{fixture}) > {SETTLE_TOLERANCE * corner.vdd}\n"
        f"    set settled = 0\n"
        f"  end" for fixture in FIXTURES)
    return spice.render(DECKS / "characterise_vt.sp", values)


def read_vt(run):
    """The three fixture waveforms of an edge from the table start on, and their time base."""
    if "outputs not settled" in run.log_text:
        raise CharacteriseError(f"{run.folder}: V-t outputs did not settle")
    vt = run.table("vt.txt")
    time = _column(vt, "time", run, "vt.txt")
    keep = time >= RAMP_START - LEAD_IN
    waves = {fixture: _column(vt, f"v(o{fixture})", run, "vt.txt")[keep] for fixture in FIXTURES}
    return time[keep] - INPUT_MIDPOINT, waves


_PRINTED = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def printed_values(log_text):
    values = {}
    for line in log_text.splitlines():
        match = _PRINTED.match(line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def _value(values, name, run):
    if name not in values:
        raise CharacteriseError(f"{run.folder}: ngspice printed no {name}")
    return values[name]


def _column(table, name, run, file_name):
    if name not in table:
        raise CharacteriseError(f"{run.folder}/{file_name}: no vector {name}")
    return table[name]


def characterise(cell, corner, root="build", kit=None, workers=None):
    """The I-V deck first, since R_fix comes from it, then the AC deck and the V-t decks."""
    kit = kit or Kit()
    cell = full_name(cell)
    short = short_name(cell)
    liberty = read_liberty(kit, corner, [cell])
    arc_list = combinational_arcs(liberty.cells[cell])

    # The netlist goes beside each deck under a fixed name, so the cache key follows its
    # content and not the folder that a copy of the project lives in
    netlist = {NETLIST: netlist_text(kit, cell)}
    iv_run = spice.run(iv_deck(kit, cell, corner, arc_list, NETLIST), f"{short}__{corner.name}__iv",
                       kit, ["iv.txt"], root=root, extra_files=netlist)
    tables = read_iv(iv_run, arc_list)
    fixtures = [loads.fit_fixtures(corner.vdd, table["pullup"], table["pulldown"]) for table in tables]

    jobs = [("ac", None, None)] + [("vt", k, edge) for k in range(len(arc_list)) for edge in EDGES]

    def job(item):
        kind, k, edge = item
        if kind == "ac":
            return spice.run(ac_deck(kit, cell, corner, arc_list, NETLIST), f"{short}__{corner.name}__ac",
                             kit, [], root=root, extra_files=netlist)
        arc = arc_list[k]
        deck_text = vt_deck(kit, cell, corner, arc, edge, *fixtures[k], NETLIST)
        name = f"{short}__{corner.name}__{arc_file_name(arc.name)}__{edge}__vt"
        return spice.run(deck_text, name, kit, ["vt.txt"], root=root, extra_files=netlist)

    runs = spice.pool_map(job, jobs, workers)
    ac_run, vt_runs = runs[0], dict(zip(jobs[1:], runs[1:]))
    values = printed_values(ac_run.log_text)

    arc_data = []
    for k, arc in enumerate(arc_list):
        time, waveforms = {}, {}
        for edge in EDGES:
            time[edge], waveforms[edge] = read_vt(vt_runs[("vt", k, edge)])
        arc_data.append(ArcData(
            arc=arc, pullup=tables[k]["pullup"], pulldown=tables[k]["pulldown"],
            r_fix=fixtures[k][0], r_light=fixtures[k][1],
            c_comp_high=_value(values, f"ccomphigh{k + 1}", ac_run),
            c_comp_low=_value(values, f"ccomplow{k + 1}", ac_run),
            time=time, waveforms=waveforms))

    inputs = {}
    for pin in sorted({arc.input for arc in arc_list}):
        low = _value(values, f"cinlow{pin.lower()}", ac_run)
        high = _value(values, f"cinhigh{pin.lower()}", ac_run)
        inputs[pin] = (low + high) / 2
    return CellData(cell, corner, arc_data, inputs, [iv_run, *runs])


def arc_file_name(arc_name):
    return arc_name.replace(".", "_").replace("=", "_")


def edge_ramp(time, voltage):
    """20 to 80 percent of a waveform's own swing: (dV, dt)."""
    start, end = float(voltage[0]), float(voltage[-1])
    swing = end - start
    levels = (start + 0.2 * swing, start + 0.8 * swing)
    crossings = []
    for level in levels:
        side = np.sign(voltage - level) * np.sign(swing)
        index = np.flatnonzero((side[:-1] < 0) & (side[1:] >= 0))
        if len(index) == 0:
            raise CharacteriseError(f"waveform never crosses {level:.4g} V")
        i = index[0]
        crossings.append(time[i] + (level - voltage[i]) * (time[i + 1] - time[i])
                         / (voltage[i + 1] - voltage[i]))
    return abs(0.6 * swing), crossings[1] - crossings[0]


def polarity(arc):
    return "Non-Inverting" if arc.sense == "positive_unate" else "Inverting"


def side_note(short, arc):
    """The IBIS note that names an arc's model, its moving input and the side state it holds."""
    from . import ibis

    held = " ".join(f"{pin}={level}" for pin, level in sorted(arc.side.items())) or "none"
    return (f"Arc {arc.name}: model {ibis.model_name(short, arc.name)}, {arc.input} moves "
            f"{arc.output}, side state {held}.")


def to_component(data, c_comp=None):
    """The IBIS component of a characterised cell; c_comp maps arc name to the value written."""
    from . import ibis

    vdd = data.corner.vdd
    short = data.short
    models = []
    for arc_data in data.arcs:
        arc = arc_data.arc
        waves = {}
        for edge in EDGES:
            waves[edge] = [ibis.Waveform(arc_data.r_fixture(fixture), arc_data.v_fixture(fixture, vdd),
                                         arc_data.time[edge], arc_data.waveforms[edge][fixture])
                           for fixture in FIXTURES]
        dv_r, dt_r = edge_ramp(arc_data.time["rise"], arc_data.waveforms["rise"]["gnd"])
        dv_f, dt_f = edge_ramp(arc_data.time["fall"], arc_data.waveforms["fall"]["vdd"])
        pullup_v, pullup_out = arc_data.pullup
        pulldown_v, pulldown_out = arc_data.pulldown
        models.append(ibis.Model(
            name=ibis.model_name(short, arc.name),
            model_type="Output", polarity=polarity(arc), enable=None,
            c_comp=(c_comp or {}).get(arc.name, arc_data.c_comp_ac),
            vdd=vdd, temperature=data.corner.temp,
            pulldown=(pulldown_v, -pulldown_out),
            pullup=((vdd - pullup_v)[::-1], -pullup_out[::-1]),
            ramp={"dv_r": dv_r, "dt_r": dt_r, "dv_f": dv_f, "dt_f": dt_f},
            rising=waves["rise"], falling=waves["fall"]))

    output = data.arcs[0].arc.output
    selector = f"{short}_{output}"
    pins = [(pin, pin, ibis.model_name(short, f"{pin}_in")) for pin in sorted(data.inputs)]
    pins += [(output, output, selector), ("VPWR", "VPWR", "POWER"), ("VGND", "VGND", "GND")]
    notes = [f"{data.cell}, from ngspice runs of the kit netlist.",
             "One I-V sweep, one AC deck, and one V-t deck for each arc and edge.",
             "Time zero of every waveform is the input's 50 percent crossing.",
             f"Input ramp: {RAMP_SLEW * 1e12:.0f} ps from 20 to 80 percent."]
    for arc_data in data.arcs:
        notes.append(side_note(short, arc_data.arc))
        notes.append(f"Arc {arc_data.arc.name}: R_fix {arc_data.r_fix:.4g} ohm, light {arc_data.r_light:.4g} ohm.")
        notes.append(f"Arc {arc_data.arc.name}: C_comp by AC "
                     f"{arc_data.c_comp_low * 1e15:.3f} fF low and "
                     f"{arc_data.c_comp_high * 1e15:.3f} fF high.")
    return ibis.Component(
        file_name=f"{short}.ibs", component=data.cell, corner=data.corner.name,
        pins=pins, selector=selector, models=models, inputs=dict(data.inputs), notes=notes)
