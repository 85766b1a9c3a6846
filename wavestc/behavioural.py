"""Ku(t)·Ipu(V) + Kd(t)·Ipd(V) subcircuits for ngspice, one per arc, edge and method."""

from pathlib import Path

import numpy as np

from . import spice

DECKS = Path(__file__).resolve().parent.parent / "decks"
PER_LINE = 4
HOLD = 1.0


def subckt_name(cell_short, arc_name, edge, method):
    arc = arc_name.replace(".", "_").replace("=", "_")
    return f"wavestc__{cell_short}__{arc}__{edge}__{method}"


def _pairs(x, y):
    words = [f"{a:.8e},{b:.8e}" for a, b in zip(x, y)]
    lines = [", ".join(words[i:i + PER_LINE]) for i in range(0, len(words), PER_LINE)]
    return ",\n+ ".join(lines)


def _time_table(time, values):
    """Knots of a coefficient, with flat ends a second either side because pwl() extrapolates."""
    time = np.concatenate(([time[0] - HOLD], time, [time[-1] + HOLD]))
    values = np.concatenate(([values[0]], values, [values[-1]]))
    return _pairs(time, values)


def subckt(name, model, stc):
    """The IBIS tables go in with the IBIS sign: the pull-down sinks its table current from the
    pin, and the pull-up, whose table is referenced to VDD, sources it into the pin."""
    if not stc.extractable:
        raise ValueError(f"{name}: {stc.reason}")
    pulldown_v, pulldown_i = (np.asarray(a, float) for a in model.pulldown)
    pullup_v, pullup_i = (np.asarray(a, float) for a in model.pullup)
    time, ku, kd = stc.time, stc.ku, stc.kd
    start = float(time[0])
    return spice.render(DECKS / "behavioural.sp", {
        "name": name,
        "model": model.name,
        "edge": stc.edge,
        "method": stc.method,
        "pullup": _pairs(*_sorted(pullup_v, pullup_i)),
        "pulldown": _pairs(*_sorted(pulldown_v, pulldown_i)),
        "c_comp": f"{stc.c_comp:.6e}",
        "ku": _time_table(time - start, ku),
        "kd": _time_table(time - start, kd),
        "lead": f"{-start:.6e}",
    })


def _sorted(v, i):
    order = np.argsort(v)
    return v[order], i[order]


def library(title, subckts):
    return f"* {title}\n\n" + "\n".join(subckts)
