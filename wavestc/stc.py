"""Switching time coefficients Ku(t) and Kd(t) from an IBIS model, as in "Analog SPICE Behavioral
Model for Digital I/O Pin Based on IBIS Model", section 2.3."""

from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp

from .ibis import SETTLE_TAIL

SINGULAR = 1 / np.finfo(float).eps
EDGES = ("rise", "fall")
TIME_TOLERANCE = 1e-15
SIMULATION_STEP = 0.5e-12

# The misfit is flat in C_comp: the half-femtosecond errors of the coarse step move the fit by up to
# 0.1 percent, and the fine step holds it within 0.01 percent of the converged value
COARSE_STEP = 0.2e-12
FINE_STEP = 0.02e-12
NEWTON_LIMIT = 8
SWITCHED_SHARE = 0.9
FIT_GRID = 32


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
    extras: object = None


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
    tail = time >= time[-1] - SETTLE_TAIL * (time[-1] - time[0]) - TIME_TOLERANCE
    if not head.any() or not tail.any():
        raise STCError(f"{edge}: the table has no lead-in or no tail")
    return float(max(np.max(np.abs(on[head])), np.max(np.abs(off[head] - 1)),
                     np.max(np.abs(on[tail] - 1)), np.max(np.abs(off[tail]))))


def _two_pair_matrices(model, edge):
    high, low = fixture_pair(model, edge)
    pullup, pulldown = pullup_out(model), pulldown_out(model)
    matrices = np.empty((len(high.time), 2, 2))
    matrices[:, 0, 0] = pullup(high.voltage)
    matrices[:, 0, 1] = pulldown(high.voltage)
    matrices[:, 1, 0] = pullup(low.voltage)
    matrices[:, 1, 1] = pulldown(low.voltage)
    return high, low, matrices


def two_pair(model, edge, lead_in_end, c_comp=None):
    c_comp = model.c_comp if c_comp is None else c_comp
    high, low, matrices = _two_pair_matrices(model, edge)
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


def coefficient_parts(model, edge, lead_in_end):
    """Time, and Ku and Kd as the columns of base + C_comp·per_farad: the two-pair solution is linear
    in C_comp, so one solve of each part serves every trial value."""
    base = two_pair(model, edge, lead_in_end, 0.0)
    if not base.extractable:
        raise STCError(f"{model.name} {edge}: {base.reason}")
    high, low, matrices = _two_pair_matrices(model, edge)
    slopes = np.stack([np.gradient(high.voltage, high.time), np.gradient(low.voltage, low.time)], axis=1)
    per_farad = np.linalg.solve(matrices, slopes[..., None])[..., 0]
    return base.time, np.stack([base.ku, base.kd], axis=1), per_farad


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


class Drivers:
    """The pullup and pulldown tables as a line on each segment between their joint breakpoints."""

    def __init__(self, pullup, pulldown):
        self.breaks = np.union1d(pullup.v_pin, pulldown.v_pin)
        self.up_intercept, self.up_slope = self._lines(pullup)
        self.down_intercept, self.down_slope = self._lines(pulldown)

    def _lines(self, table):
        # Segment k runs from breaks[k - 1] to breaks[k]; the outer two are flat, as in np.interp
        current = table(self.breaks)
        slope = np.zeros(len(self.breaks) + 1)
        slope[1:-1] = np.diff(current) / np.diff(self.breaks)
        intercept = np.empty(len(self.breaks) + 1)
        intercept[0], intercept[-1] = current[0], current[-1]
        intercept[1:-1] = current[1:] - slope[1:-1] * self.breaks[1:]
        return intercept, slope

    def current(self, v, ku, kd):
        index = self.breaks.searchsorted(v)
        return (ku * (self.up_intercept[index] + self.up_slope[index] * v)
                + kd * (self.down_intercept[index] + self.down_slope[index] * v))

    def solve(self, index, rhs, base, ku, kd):
        """x with base·x - Ku·Ipu(x) - Kd·Ipd(x) = rhs, Ku·Ipu(x) + Kd·Ipd(x), and the segments of x,
        searched from the segments given.

        Each Newton update is exact on its segment, so the search ends once x stays on one segment.
        """
        for _ in range(NEWTON_LIMIT):
            constant = ku * self.up_intercept[index] + kd * self.down_intercept[index]
            slope = ku * self.up_slope[index] + kd * self.down_slope[index]
            x = (rhs + constant) / (base - slope)
            moved = self.breaks.searchsorted(x)
            if not np.count_nonzero(moved != index):
                break
            index = moved
        return x, constant + slope * x, moved

    def settled(self, guess, ku, kd, conductance, v_load):
        """Pin voltage where the drivers balance the load, for constant Ku and Kd."""
        x, _, _ = self.solve(self.breaks.searchsorted(guess), conductance * v_load, conductance, ku, kd)
        return x


def pin_voltages(time, ku, kd, c_comp, drivers, r_load, v_load, v_start, step=FINE_STEP, levels=None):
    """Pin voltage of the behavioural model on a resistor load at the given times, one column per trial.

    Ku and Kd hold one column per trial and are linear between the times; the other arguments
    are one value or one per trial. Each interval is cut into trapezoidal steps of at most `step`.
    With levels, the integration stops once every column has passed its entry, and each later
    row holds the settled voltage of its time, which is right for the final value only.
    """
    trials = ku.shape[1]
    c_comp = np.broadcast_to(np.asarray(c_comp, float), (trials,))
    conductance = np.broadcast_to(1 / np.asarray(r_load, float), (trials,))
    pulled = conductance * v_load
    v = np.broadcast_to(np.asarray(v_start, float), (trials,)).copy()
    counts = np.maximum(1, np.ceil(np.diff(time) / step * (1 - 1e-9))).astype(int)
    ku_steps = np.diff(ku, axis=0) / counts[:, None]
    kd_steps = np.diff(kd, axis=0) / counts[:, None]

    voltages = np.empty((len(time), trials))
    voltages[0] = v
    index = drivers.breaks.searchsorted(v)
    driven = drivers.current(v, ku[0], kd[0])
    if levels is not None:
        direction = np.sign(levels - v)
        passed = direction == 0

    # Trapezoidal step as (2C/h + G)·v1 - I(v1) = (2C/h - G)·v0 + I(v0) + 2·G·V_load
    for j, count in enumerate(counts):
        doubled = c_comp * (2 * count / (time[j + 1] - time[j]))
        base, carried = doubled + conductance, doubled - conductance
        u, d = ku[j], kd[j]
        for _ in range(count):
            u = u + ku_steps[j]
            d = d + kd_steps[j]
            v, driven, index = drivers.solve(index, carried * v + driven + 2 * pulled, base, u, d)
        voltages[j + 1] = v

        if levels is not None:
            passed |= (v - levels) * direction >= 0
            if passed.all():
                rest = slice(j + 2, None)
                voltages[rest] = drivers.settled(np.broadcast_to(v, ku[rest].shape), ku[rest], kd[rest],
                                                  conductance, v_load)
                break
    return voltages


def _check_finite(model):
    for name, (v, i) in (("pullup", model.pullup), ("pulldown", model.pulldown)):
        if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
            raise STCError(f"{model.name}: the {name} table is not finite")
    for edge, waves in (("rise", model.rising), ("fall", model.falling)):
        for wave in waves:
            if not (np.all(np.isfinite(wave.time)) and np.all(np.isfinite(wave.voltage))):
                raise STCError(f"{model.name} {edge}: the waveform with V_fixture {wave.v_fixture:g} V "
                               "is not finite")


def _light_fixtures(model):
    lights = {}
    for edge in EDGES:
        light = edge_waveforms(model, edge).get(model.vdd / 2)
        if light is None:
            raise STCError(f"{model.name} {edge}: no waveform with V_fixture at VDD/2")
        lights[edge] = light
    return lights


def light_fixture_errors(model, lead_in_end):
    """Squared misfit of the 50 percent and 20 to 80 percent times of the light fixture on both
    edges, as a function of a vector of C_comp values, all integrated at once, and the step."""
    _check_finite(model)
    lights = _light_fixtures(model)
    targets = {edge: swing_times(light.time, light.voltage) for edge, light in lights.items()}
    parts = {edge: coefficient_parts(model, edge, lead_in_end) for edge in EDGES}
    drivers = Drivers(pullup_out(model), pulldown_out(model))
    groups = {}
    for edge, light in lights.items():
        groups.setdefault(light.time[0], []).append(edge)

    def squared_errors(trials, step=FINE_STEP):
        total = np.zeros(len(trials))
        for start, edges in groups.items():
            end = max(lights[edge].time[-1] for edge in edges)
            time = np.unique(np.concatenate([lights[edge].time for edge in edges]
                                            + [parts[edge][0] for edge in edges]))
            time = time[(time >= start) & (time <= end)]

            # Columns edge by edge, one per trial value
            ku, kd, loads, levels = [], [], [], []
            for edge in edges:
                light = lights[edge]
                k_time, base, per_farad = parts[edge]
                for column, coefficients in ((0, ku), (1, kd)):
                    coefficients.append(np.interp(time, k_time, base[:, column])[:, None]
                                        + np.interp(time, k_time, per_farad[:, column])[:, None] * trials)
                settled = drivers.settled(np.full(len(trials), light.voltage[-1]), ku[-1][-1], kd[-1][-1],
                                          1 / light.r_fixture, light.v_fixture)
                levels.append(light.voltage[0] + SWITCHED_SHARE * (settled - light.voltage[0]))
                loads.append((light.r_fixture, light.v_fixture, light.voltage[0]))
            r_load, v_load, v_start = (np.repeat(values, len(trials)) for values in zip(*loads))
            voltages = pin_voltages(time, np.hstack(ku), np.hstack(kd), np.tile(trials, len(edges)),
                                    drivers, r_load, v_load, v_start, step, np.concatenate(levels))

            for e, edge in enumerate(edges):
                light = lights[edge]
                rows = np.searchsorted(time, light.time)
                t50, slew = targets[edge]
                for k in range(len(trials)):
                    try:
                        model_t50, model_slew = swing_times(light.time, voltages[rows, e * len(trials) + k])
                    except STCError:
                        total[k] = np.inf
                        continue
                    total[k] += (model_t50 - t50) ** 2 + (model_slew - slew) ** 2
        return np.where(np.isnan(total), np.inf, total)

    return squared_errors


def _vertex(trials, errors, best):
    """Vertex of the parabola through the best point of an even grid and its two neighbours."""
    low, middle, high = errors[best - 1:best + 2]
    curvature = low - 2 * middle + high
    if not np.isfinite(curvature) or curvature <= 0:
        return float(trials[best])
    return float(trials[best] + (trials[1] - trials[0]) * (low - high) / (2 * curvature))


def fit_c_comp(model, lead_in_end, low, high):
    """C_comp for which the two-pair model best reproduces the light fixture (V_fixture VDD/2).

    The fixture is many times R_fix, so its edge is set by the pin capacitance, and the
    fit matches its 50 percent time and 20 to 80 percent time on both edges. A grid over
    the range is refined twice around its best point, each pass in one integration.
    """
    if not 0 < low < high:
        raise STCError(f"{model.name}: empty C_comp range {low:.4g} to {high:.4g} F")
    squared_errors = light_fixture_errors(model, lead_in_end)

    trials = np.geomspace(low, high, FIT_GRID)
    errors = squared_errors(trials, COARSE_STEP)
    if not np.isfinite(errors).any():
        raise STCError(f"{model.name}: no C_comp from {low:.4g} to {high:.4g} F gives a model that switches")
    best = int(np.argmin(errors))
    if best in (0, FIT_GRID - 1):
        bound = "lower" if best == 0 else "upper"
        raise STCError(f"{model.name}: the best C_comp lies at the {bound} bound {trials[best]:.4g} F "
                       "of the search")

    # The coarse step moves the optimum by up to about 0.1 percent, well inside the last bracket
    for step in (COARSE_STEP, FINE_STEP):
        trials = np.linspace(trials[best - 1], trials[best + 1], FIT_GRID)
        errors = squared_errors(trials, step)
        best = int(np.argmin(errors))
        if best in (0, FIT_GRID - 1):
            raise STCError(f"{model.name}: the C_comp misfit has no minimum between "
                           f"{trials[0]:.4g} and {trials[-1]:.4g} F")
    return _vertex(trials, errors, best)
