"""Switching time coefficients Ku(t) and Kd(t) from an IBIS model, as in "Analog SPICE Behavioral
Model for Digital I/O Pin Based on IBIS Model", section 2.3."""

from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import minimize_scalar

SINGULAR = 1 / np.finfo(float).eps
SETTLE_TAIL = 0.1
EDGES = ("rise", "fall")
TIME_TOLERANCE = 1e-15
SIMULATION_STEP = 0.5e-12


class STCError(ValueError):
    pass


@dataclass
class IV:
    """An I-V table as pin voltage against current out of the pin, ascending in voltage."""
    v_pin: np.ndarray
    i_out: np.ndarray

    def __call__(self, v):
        return np.interp(v, self.v_pin, self.i_out)


@dataclass
class STC:
    method: str
    edge: str
    time: np.ndarray
    ku: np.ndarray
    kd: np.ndarray
    c_comp: float
    condition: float
    settling: float
    extractable: bool
    reason: str = ""


def _ascending(v, i):
    order = np.argsort(v)
    return IV(np.asarray(v, float)[order], np.asarray(i, float)[order])


def pulldown_out(model):
    """The IBIS [Pulldown] turned into current out of the pin against pin voltage."""
    v, i = model.pulldown
    return _ascending(v, -np.asarray(i))


def pullup_out(model):
    """The IBIS [Pullup], VDD-referenced, turned into current out of the pin against pin voltage."""
    v, i = model.pullup
    return _ascending(model.vdd - np.asarray(v), -np.asarray(i))


def fixture_current(waveform, c_comp):
    """Current that the pin delivers into the fixture and C_comp."""
    v = waveform.voltage
    return (v - waveform.v_fixture) / waveform.r_fixture + c_comp * np.gradient(v, waveform.time)


def edge_waveforms(model, edge):
    _check_edge(edge)
    waves = model.rising if edge == "rise" else model.falling
    by_fixture = {}
    for wave in waves:
        by_fixture.setdefault(wave.v_fixture, wave)
    return by_fixture


def fixture_pair(model, edge):
    """The waveforms of an edge with V_fixture at VDD and at ground, on one time base."""
    waves = edge_waveforms(model, edge)
    high = waves.get(model.vdd)
    low = waves.get(0.0)
    if high is None or low is None:
        raise STCError(f"{model.name} {edge}: needs waveforms with V_fixture at VDD and at 0")
    if len(high.time) != len(low.time) or np.any(high.time != low.time):
        raise STCError(f"{model.name} {edge}: the two fixtures are not on one time base")
    return high, low


def _check_edge(edge):
    if edge not in EDGES:
        raise STCError(f"edge {edge!r} is neither rise nor fall")


def settling_error(edge, time, ku, kd, lead_in_end):
    """Largest distance of Ku and Kd from their rail values before the ramp and over the last tenth."""
    _check_edge(edge)
    on, off = (ku, kd) if edge == "rise" else (kd, ku)

    # A point counts as lead-in only when its derivative stencil ends by the ramp start
    head = np.zeros(len(time), bool)
    head[:-1] = time[1:] <= lead_in_end + TIME_TOLERANCE
    tail = time >= time[-1] - SETTLE_TAIL * (time[-1] - time[0])
    if not head.any() or not tail.any():
        raise STCError(f"{edge}: the table has no lead-in or no tail")
    return float(max(np.max(np.abs(on[head])), np.max(np.abs(off[head] - 1)),
                     np.max(np.abs(on[tail] - 1)), np.max(np.abs(off[tail]))))


def two_pair(model, edge, lead_in_end, c_comp=None):
    c_comp = model.c_comp if c_comp is None else c_comp
    high, low = fixture_pair(model, edge)
    pullup, pulldown = pullup_out(model), pulldown_out(model)

    matrices = np.empty((len(high.time), 2, 2))
    matrices[:, 0, 0] = pullup(high.voltage)
    matrices[:, 0, 1] = pulldown(high.voltage)
    matrices[:, 1, 0] = pullup(low.voltage)
    matrices[:, 1, 1] = pulldown(low.voltage)
    currents = np.stack([fixture_current(high, c_comp), fixture_current(low, c_comp)], axis=1)

    determinant = np.linalg.det(matrices)
    with np.errstate(divide="ignore", invalid="ignore"):
        condition = np.linalg.cond(matrices)
    worst = float(np.nanmax(condition)) if np.isfinite(condition).any() else np.inf
    if np.any(determinant == 0) or not np.all(np.isfinite(condition)) or worst > SINGULAR:
        bad = int(np.argmax(~np.isfinite(condition) | (condition > SINGULAR) | (determinant == 0)))
        return STC("two_pair", edge, high.time, None, None, c_comp, worst, np.inf, False,
                   f"singular two-pair system at t = {high.time[bad]:.4g} s")

    solution = np.linalg.solve(matrices, currents[..., None])[..., 0]
    ku, kd = solution[:, 0], solution[:, 1]
    settling = settling_error(edge, high.time, ku, kd, lead_in_end)
    return STC("two_pair", edge, high.time, ku, kd, c_comp, worst, settling, True)


def simulate(stc, model, r_load, v_load, v_start, time=None):
    """Pin voltage of the behavioural model on a resistor load, integrated with scipy."""
    pullup, pulldown = pullup_out(model), pulldown_out(model)
    time = stc.time if time is None else time

    def slope(t, v):
        current = (np.interp(t, stc.time, stc.ku) * pullup(v[0])
                   + np.interp(t, stc.time, stc.kd) * pulldown(v[0])
                   - (v[0] - v_load) / r_load)
        return [current / stc.c_comp]

    result = solve_ivp(slope, (time[0], time[-1]), [v_start], t_eval=time, max_step=SIMULATION_STEP,
                       rtol=1e-7, atol=1e-9)
    if not result.success:
        raise STCError(f"{model.name} {stc.edge}: integration failed: {result.message}")
    return result.y[0]


def swing_times(time, voltage):
    """50 percent crossing and 20 to 80 percent time of a waveform, on its own swing."""
    start, end = float(voltage[0]), float(voltage[-1])
    swing = end - start
    if swing == 0:
        raise STCError("the waveform does not switch")
    times = []
    for share in (0.2, 0.5, 0.8):
        level = start + share * swing
        above = (voltage - level) * np.sign(swing) >= 0
        index = int(np.argmax(above))
        if not above[index] or index == 0:
            raise STCError(f"the waveform never crosses {share:.0%} of its swing")
        t0, t1, v0, v1 = time[index - 1], time[index], voltage[index - 1], voltage[index]
        times.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return times[1], times[2] - times[0]


def fit_c_comp(model, lead_in_end, low, high):
    """C_comp for which the two-pair model best reproduces the light fixture (V_fixture VDD/2).

    The fixture is many times R_fix, so its edge is set by the pin capacitance, and the
    fit matches its 50 percent time and 20 to 80 percent time on both edges.
    """
    thirds = {}
    for edge in EDGES:
        third = edge_waveforms(model, edge).get(model.vdd / 2)
        if third is None:
            raise STCError(f"{model.name} {edge}: no waveform with V_fixture at VDD/2")
        thirds[edge] = (third, swing_times(third.time, third.voltage))

    def error(c_comp):
        total = 0.0
        for edge, (third, (t50, slew)) in thirds.items():
            stc = two_pair(model, edge, lead_in_end, c_comp)
            if not stc.extractable:
                return np.inf
            v = simulate(stc, model, third.r_fixture, third.v_fixture, third.voltage[0], third.time)
            model_t50, model_slew = swing_times(third.time, v)
            total += (model_t50 - t50) ** 2 + (model_slew - slew) ** 2
        return total

    result = minimize_scalar(error, bounds=(low, high), method="bounded",
                             options={"xatol": 2e-17, "maxiter": 40})
    if not result.success:
        raise STCError(f"{model.name}: the C_comp fit did not converge: {result.message}")
    return float(result.x)
