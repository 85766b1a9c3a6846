"""One ngspice process per cell and corner: I-V sweeps, C_comp, and V-t under R_fix."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import arcs as arcs_module
from . import spice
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
SETTLE_FRACTION = 0.9
SETTLE_TOLERANCE = 0.001

FIXTURES = ("vdd", "gnd", "light")

# The light fixture is LIGHT_SCALE times R_weak to VDD/2, three times the lightest replay load
LIGHT_SCALE = 30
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
    waveforms: dict        # edge -> fixture -> pin voltage on the shared time base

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
    time: np.ndarray       # 0 at the input's 50 percent crossing
    arcs: list
    inputs: dict           # input pin -> capacitance (F)
    run: object = field(repr=False)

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


def _ports(kit, cell, nodes):
    ports = []
    for port in kit.subckt_ports(cell):
        if port in SUPPLY_NODES:
            ports.append(SUPPLY_NODES[port])
        elif port in nodes:
            ports.append(nodes[port])
        else:
            raise CharacteriseError(f"{cell}: port {port} has no node")
    return " ".join(ports)


def _static(arc, vdd_node="vpwr"):
    return {pin: (vdd_node if level else "0") for pin, level in arc.side.items()}


def _arc_blocks(kit, cell, arc, k, vdd):
    high = arcs_module.output_high_input(arc)
    nodes = {"dc_high_ports": {arc.input: "vpwr" if high else "0", arc.output: f"dchigh{k}"},
             "dc_low_ports": {arc.input: "0" if high else "vpwr", arc.output: f"dclow{k}"},
             "ac_ports": {arc.input: f"acin{k}", arc.output: f"acout{k}"}}
    for edge in EDGES:
        start = arcs_module.drive_levels(arc, edge)[arc.input][0]
        source = "in_rise" if start == 0 else "in_fall"
        for fixture in FIXTURES:
            nodes[f"{edge}_{fixture}_ports"] = {arc.input: source, arc.output: f"o{k}{edge}{fixture}"}
    values = {"arc": arc.name, "k": k, "cell": cell}
    for key, mapping in nodes.items():
        values[key] = _ports(kit, cell, {**_static(arc), **mapping})
    netlist = spice.render(DECKS / "characterise_arc.sp", values)
    control = spice.render(DECKS / "characterise_arc.control",
                           {"arc": arc.name, "k": k, "vmid": vdd / 2, "light_scale": LIGHT_SCALE})
    ac_control = spice.render(DECKS / "characterise_arc_ac.control", {
        "arc": arc.name, "k": k, "high_input": high * vdd, "low_input": (1 - high) * vdd,
        "ac_frequency": AC_FREQUENCY})
    return netlist, control, ac_control


def _input_blocks(kit, cell, pin, arc, vdd):
    ports = _ports(kit, cell, {**_static(arc), pin: f"cin{pin}", arc.output: f"cout{pin}"})
    netlist = spice.render(DECKS / "characterise_input.sp", {"pin": pin, "ports": ports, "cell": cell})
    control = spice.render(DECKS / "characterise_input.control",
                           {"pin": pin, "vdd": vdd, "ac_frequency": AC_FREQUENCY})
    return netlist, control


def output_nodes(arc_list):
    return [f"o{k}{edge}{fixture}" for k in range(1, len(arc_list) + 1)
            for edge in EDGES for fixture in FIXTURES]


def deck(kit, cell, corner, arc_list, netlist_path):
    vdd = corner.vdd
    arc_netlists, arc_controls, ac_controls = [], [], []
    for k, arc in enumerate(arc_list, 1):
        netlist, control, ac_control = _arc_blocks(kit, cell, arc, k, vdd)
        arc_netlists.append(netlist)
        arc_controls.append(control)
        ac_controls.append(ac_control)

    input_netlists, input_controls = [], []
    first_arc = {}
    for arc in arc_list:
        first_arc.setdefault(arc.input, arc)
    for pin, arc in sorted(first_arc.items()):
        netlist, control = _input_blocks(kit, cell, pin, arc, vdd)
        input_netlists.append(netlist)
        input_controls.append(control)

    outputs = output_nodes(arc_list)
    checks = "\n".join(
        f"  meas tran late{node} find v({node}) at=$tcheck\n"
        f"  if abs(v({node})[last] - late{node}) > {SETTLE_TOLERANCE * vdd}\n"
        f"    set settled = 0\n"
        f"  end" for node in outputs)
    return spice.render(DECKS / "characterise.sp", {
        "cell": cell, "corner": corner.name, "model_library": kit.model_library,
        "process": corner.process, "netlist": netlist_path,
        "temp": corner.temp, "vdd": vdd,
        "ramp_start": RAMP_START, "ramp_end": RAMP_START + RAMP_FULL,
        "arcs": "\n".join(arc_netlists), "inputs": "\n".join(input_netlists),
        "sweep_start": -vdd, "sweep_stop": 2 * vdd, "sweep_step": SWEEP_STEP,
        "iv_vectors": " ".join(f"i(vdchigh{k}) i(vdclow{k})" for k in range(1, len(arc_list) + 1)),
        "arc_control": "\n".join(arc_controls), "ac_control": "\n".join(ac_controls),
        "input_control": "\n".join(input_controls),
        "tstop": FIRST_WINDOW, "tstep": TIME_STEP, "tmax": MAX_STEP,
        "settle_fraction": SETTLE_FRACTION, "settle_checks": checks,
        "vt_vectors": " ".join(f"v({node})" for node in outputs)})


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


def read_run(run, cell, corner, arc_list):
    if "outputs not settled" in run.log_text:
        raise CharacteriseError(f"{run.folder}: V-t outputs of {cell} at {corner.name} did not settle")
    values = printed_values(run.log_text)
    vt = run.table("vt.txt")
    iv = run.table("iv.txt")
    time = _column(vt, "time", run, "vt.txt")
    keep = time >= RAMP_START - LEAD_IN
    table_time = time[keep] - INPUT_MIDPOINT

    arc_data = []
    for k, arc in enumerate(arc_list, 1):
        sweep = _column(iv, "v-sweep", run, "iv.txt")
        tables = {"pullup": (sweep, _column(iv, f"i(vdchigh{k})", run, "iv.txt")),
                  "pulldown": (sweep, _column(iv, f"i(vdclow{k})", run, "iv.txt"))}
        waveforms = {edge: {fixture: _column(vt, f"v(o{k}{edge}{fixture})", run, "vt.txt")[keep]
                            for fixture in FIXTURES} for edge in EDGES}
        arc_data.append(ArcData(
            arc=arc, pullup=tables["pullup"], pulldown=tables["pulldown"],
            r_fix=_value(values, f"rfix{k}", run),
            r_light=_value(values, f"rlight{k}", run),
            c_comp_high=_value(values, f"ccomphigh{k}", run),
            c_comp_low=_value(values, f"ccomplow{k}", run),
            waveforms=waveforms))

    inputs = {}
    for pin in sorted({arc.input for arc in arc_list}):
        low = _value(values, f"cinlow{pin.lower()}", run)
        high = _value(values, f"cinhigh{pin.lower()}", run)
        inputs[pin] = (low + high) / 2
    return CellData(cell, corner, table_time, arc_data, inputs, run)


def characterise(cell, corner, root="build", kit=None):
    kit = kit or Kit()
    cell = full_name(cell)
    liberty = read_liberty(kit, corner, [cell])
    arc_list = combinational_arcs(liberty.cells[cell])

    # The netlist goes beside the deck under a fixed name, so the cache key follows its
    # content and not the folder that a copy of the project lives in
    text = netlist_text(kit, cell)
    deck_text = deck(kit, cell, corner, arc_list, NETLIST)
    run = spice.run(deck_text, f"{short_name(cell)}__{corner.name}", kit, ["vt.txt", "iv.txt"],
                    root=root, extra_files={NETLIST: text})
    return read_run(run, cell, corner, arc_list)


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
                                         data.time, arc_data.waveforms[edge][fixture])
                           for fixture in FIXTURES]
        dv_r, dt_r = edge_ramp(data.time, arc_data.waveforms["rise"]["gnd"])
        dv_f, dt_f = edge_ramp(data.time, arc_data.waveforms["fall"]["vdd"])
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
    pins = [(pin, pin, f"{short}_{pin}_in") for pin in sorted(data.inputs)]
    pins += [(output, output, selector), ("VPWR", "VPWR", "POWER"), ("VGND", "VGND", "GND")]
    notes = [f"{data.cell}, one ngspice run of the kit netlist.",
             "Time zero of every waveform is the input's 50 percent crossing.",
             f"Input ramp: {RAMP_SLEW * 1e12:.0f} ps from 20 to 80 percent."]
    for arc_data in data.arcs:
        notes.append(f"Arc {arc_data.arc.name}: R_fix {arc_data.r_fix:.4g} ohm, light {arc_data.r_light:.4g} ohm.")
        notes.append(f"Arc {arc_data.arc.name}: C_comp by AC "
                     f"{arc_data.c_comp_low * 1e15:.3f} fF low and "
                     f"{arc_data.c_comp_high * 1e15:.3f} fF high.")
    return ibis.Component(
        file_name=f"{short}.ibs", component=data.cell, corner=data.corner.name,
        pins=pins, selector=selector, models=models, inputs=dict(data.inputs), notes=notes)
