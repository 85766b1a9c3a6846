"""Ku(t)·Ipu(V) + Kd(t)·Ipd(V) subcircuits for ngspice, one per arc, edge and method."""

from pathlib import Path

import numpy as np

from . import spice

DECKS = Path(__file__).resolve().parent.parent / "decks"
PER_LINE = 4
KNOT_GAP = 0.5e-12


def subckt_name(cell_short, arc_name, edge, method):
    arc = arc_name.replace(".", "_").replace("=", "_")
    return f"wavestc__{cell_short}__{arc}__{edge}__{method}"


def _pairs(x, y):
    words = [f"{a:.8e},{b:.8e}" for a, b in zip(x, y)]
    lines = [", ".join(words[i:i + PER_LINE]) for i in range(0, len(words), PER_LINE)]
    return ",\n+ ".join(lines)


def _pwl(time, values):
    words = [f"{t:.8e} {v:.8e}" for t, v in zip(time, values)]
    lines = [" ".join(words[i:i + PER_LINE]) for i in range(0, len(words), PER_LINE)]
    return "\n+ ".join(lines)


def _clear_of(time, corners):
    """Knots kept in the Ku and Kd sources: none within KNOT_GAP of an input ramp corner.

    A knot that lands a few femtoseconds from the replay's ramp corner makes two
    breakpoints that ngspice can't step between ("timestep too small"), so we drop it
    and let its neighbours carry the coefficient across the gap.
    """
    keep = np.ones(len(time), bool)
    for corner in corners:
        keep &= np.abs(time - corner) >= KNOT_GAP
    keep[0] = keep[-1] = True
    return keep


def subckt(name, model, stc, corners=()):
    """The IBIS tables go in with the IBIS sign: the pull-down sinks its table current from the
    pin, and the pull-up, whose table is referenced to VDD, sources it into the pin."""
    if not stc.extractable:
        raise ValueError(f"{name}: {stc.reason}")
    pulldown_v, pulldown_i = (np.asarray(a, float) for a in model.pulldown)
    pullup_v, pullup_i = (np.asarray(a, float) for a in model.pullup)
    keep = _clear_of(stc.time, corners)
    time, ku, kd = stc.time[keep], stc.ku[keep], stc.kd[keep]
    start = float(time[0])
    return spice.render(DECKS / "behavioural.sp", {
        "name": name,
        "model": model.name,
        "edge": stc.edge,
        "method": stc.method,
        "pullup": _pairs(*_sorted(pullup_v, pullup_i)),
        "pulldown": _pairs(*_sorted(pulldown_v, pulldown_i)),
        "c_comp": f"{stc.c_comp:.6e}",
        "ku": _pwl(time - start, ku),
        "kd": _pwl(time - start, kd),
        "lead": f"{-start:.6e}",
    })


def _sorted(v, i):
    order = np.argsort(v)
    return v[order], i[order]


def library(title, subckts):
    return f"* {title}\n\n" + "\n".join(subckts)
