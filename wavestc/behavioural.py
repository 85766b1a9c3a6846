"""Ku(t)·Ipu(V) + Kd(t)·Ipd(V) subcircuits for ngspice, one per arc, edge and method."""

import time
from pathlib import Path

import numpy as np

from . import onepair, spice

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


def one_pair(model, cell_short, arc_name, edge, lead_in_end, cache=None):
    """Both one-pair methods of an arc and edge: the index entry of each, the subcircuits of those
    that are extractable, and a build-log line for each."""
    entries, subckts, lines = {}, [], []
    for method in onepair.METHODS:
        started = time.process_time()
        if method == "linear":
            coefficients = onepair.linear(model, edge, lead_in_end)
        else:
            coefficients = onepair.nonlinear(model, edge, lead_in_end, cache)
        cpu = time.process_time() - started
        extras = coefficients.extras
        name = subckt_name(cell_short, arc_name, edge, method)

        # Index entry
        extractable = bool(coefficients.extractable)
        entries[method] = {
            "subckt": name if extractable else None, "extractable": extractable, "reason": coefficients.reason,
            "settling": float(coefficients.settling) if extractable else None,
            "ku_min": float(np.min(coefficients.ku)) if extractable else None,
            "ku_max": float(np.max(coefficients.ku)) if extractable else None,
            "beyond_rail": int(extras.beyond_rail),
            "misfit": None if extras.misfit is None else float(extras.misfit),
            "evaluations": int(extras.evaluations), "cpu_seconds": cpu,
            "t_start": extras.t_start, "t_knee": extras.t_knee, "t_end": extras.t_end}
        if extractable:
            subckts.append(subckt(name, model, coefficients))

        # Log line
        entry = entries[method]
        words = [f"{method}:"]
        if extractable:
            words.append(f"settling {entry['settling']:.4f}, Ku {entry['ku_min']:.4f} to {entry['ku_max']:.4f},")
        words.append(f"{entry['beyond_rail']} points beyond a rail,")
        if entry["misfit"] is not None:
            words.append(f"misfit {entry['misfit'] * 1e3:.2f} mV after {entry['evaluations']} integrations,")
        words.append(f"{cpu:.2f} s of CPU")
        if not extractable:
            words[-1] += f", not extractable: {coefficients.reason}"
        lines.append(" ".join(words))
    return entries, subckts, lines
