"""The one-pair linear and non-linear STC methods of "Analog SPICE Behavioral Model for Digital I/O Pin
Based on IBIS Model", section 2.3, from one fixture of each edge."""

import hashlib
import json
import sys
import tempfile
from bisect import bisect_left
from dataclasses import dataclass
from pathlib import Path

import lmfit
import numpy as np
import scipy

from . import ibis, stc
from .stc import STC, STCError, Drivers, fixture_current, pulldown_out, pullup_out, settling_error

METHODS = ("linear", "nonlinear")
DENOMINATOR_SHARE = 0.05
INTERVAL_SHARE = 0.01
PF_SHARE = 0.5

# Fit of the non-linear shapes
FIT_STEPS = 400
JACOBIAN_STEP = 1e-4
WINDOW_MARGIN = 0.25
KNEE_TRIALS = np.linspace(0.1, 0.9, 9)
START_TRIALS = np.array([-0.15, -0.05, 0.05, 0.15])
LENGTH_TRIALS = np.array([0.6, 0.8, 1.0, 1.25, 1.6])
REFINED_TRIALS = np.linspace(-0.5, 0.5, 5)
GRID_LEVELS = 2
KNEE_BOUNDS = (0.01, 0.99)
EVALUATION_CAP = 120
FIT_TOLERANCE = 1e-5
SHAPE_POINTS = 400
SCALAR_TRIALS = 4
PS = 1e-12


@dataclass
class Extras:
    """What a one-pair method reports besides its coefficients."""
    beyond_rail: int = 0
    misfit: float | None = None
    evaluations: int = 0
    t_start: float | None = None
    t_knee: float | None = None
    t_end: float | None = None


def fixture(model, edge):
    """The one fixture of an edge: to ground for a rise and to VDD for a fall, as in the paper's Fig. 9."""
    stc._check_edge(edge)
    v_fixture = 0.0 if edge == "rise" else model.vdd
    wave = stc.edge_waveforms(model, edge).get(v_fixture)
    if wave is None:
        raise STCError(f"{model.name} {edge}: needs a waveform with V_fixture at {v_fixture:g} V")
    return wave


def rail_values(edge):
    """(Ku, Kd) at the start and at the end of an edge."""
    return ((0.0, 1.0), (1.0, 0.0)) if edge == "rise" else ((1.0, 0.0), (0.0, 1.0))


def midpoint_time(time, voltage):
    """First crossing of the midpoint of the waveform's own swing."""
    start, end = float(voltage[0]), float(voltage[-1])
    level = (start + end) / 2
    beyond = (voltage - level) * np.sign(end - start) >= 0
    if end == start or not beyond.any():
        raise STCError("the waveform does not switch")
    index = int(np.argmax(beyond))
    if index == 0:
        return float(time[0])
    t0, t1, v0, v1 = time[index - 1], time[index], voltage[index - 1], voltage[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def beyond_rail(voltage, vdd):
    return (voltage < 0) | (voltage > vdd)


# Linear: Ku + Kd = 1

def linear(model, edge, lead_in_end):
    wave = fixture(model, edge)
    stc._check_finite(model)
    time, v = wave.time, wave.voltage
    pull_up, pull_down = pullup_out(model)(v), pulldown_out(model)(v)
    current = fixture_current(wave, model.c_comp)
    denominator = pull_up - pull_down

    # Beyond a rail the pull-down or pull-up conducts in reverse and the denominator can pass through zero
    beyond = beyond_rail(v, model.vdd)
    between = ~beyond
    larger = np.maximum(np.abs(pull_up), np.abs(pull_down))
    small = between & (np.abs(denominator) < DENOMINATOR_SHARE * larger)
    extras = Extras(beyond_rail=int(np.count_nonzero(beyond)))
    if small.any():
        k = int(np.argmax(small))
        reason = (f"denominator {denominator[k]:.3g} A at {v[k]:.4g} V, t = {time[k]:.4g} s, below "
                  f"{DENOMINATOR_SHARE:.0%} of {larger[k]:.3g} A")
        result = STC("linear", edge, time, None, None, model.c_comp, np.nan, np.inf, False, reason)
        result.extras = extras
        return result

    try:
        after = time >= midpoint_time(time, v)
    except STCError as error:
        result = STC("linear", edge, time, None, None, model.c_comp, np.nan, np.inf, False, str(error))
        result.extras = extras
        return result

    ku = np.empty(len(time))
    ku[between] = (current[between] - pull_down[between]) / denominator[between]
    (ku_start, _), (ku_end, _) = rail_values(edge)
    ku[beyond & ~after] = ku_start
    ku[beyond & after] = ku_end
    kd = 1 - ku
    settling = settling_error(edge, time, ku, kd, lead_in_end)
    result = STC("linear", edge, time, ku, kd, model.c_comp, np.nan, settling, True)
    result.extras = extras
    return result


# Non-linear: square-law, then linear, with the turning-off device done at Pf

def switching_interval(time, voltage, vdd, edge):
    """t_start, where the waveform has left its first level by 1 percent of VDD in the edge's own
    direction, and t_end, from which it stays within 1 percent of VDD of its last level."""
    stc._check_edge(edge)
    direction = 1.0 if edge == "rise" else -1.0
    margin = INTERVAL_SHARE * vdd
    first, last = float(voltage[0]), float(voltage[-1])
    if (last - first) * direction <= 2 * margin:
        raise STCError(f"{edge}: the waveform does not switch in its own direction")

    # A kick against the edge moves the pin the other way first, and is not the start
    left = (voltage - first) * direction >= margin
    k = int(np.argmax(left))
    t_start = _crossing(time, voltage, k, first + direction * margin)

    outside = np.abs(voltage - last) > margin
    j = len(voltage) - 1 - int(np.argmax(outside[::-1]))
    if not outside[j] or j == len(voltage) - 1:
        raise STCError(f"{edge}: the waveform never settles within {INTERVAL_SHARE:.0%} of VDD")
    t_end = _crossing(time, voltage, j + 1, last - direction * margin)
    return t_start, t_end


def _crossing(time, voltage, index, level):
    if index == 0:
        return float(time[0])
    t0, t1, v0, v1 = time[index - 1], time[index], voltage[index - 1], voltage[index]
    if v1 == v0:
        return float(t1)
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def on_shape(t, t_start, t_knee, t_end):
    """0 before t_start, a·(t - t_start)² to the knee, then a line reaching 1 at t_end; value and slope
    are continuous at the knee. t is a column; the times are one value or one per trial."""
    t = np.asarray(t, float)
    rising = t_knee - t_start
    linear_part = t_end - t_knee
    a = 1.0 / (rising * (rising + 2 * linear_part))
    square = a * np.clip(t - t_start, 0, None) ** 2
    line = a * rising ** 2 + 2 * a * rising * (t - t_knee)
    return np.where(t <= t_start, 0.0, np.where(t <= t_knee, square, np.where(t <= t_end, line, 1.0)))


def off_shape(t, t_start, t_knee, t_end):
    """1 at t_start down to 0 at the Pf point, halfway through the switching interval: the turning-on
    shape mirrored and compressed into that half, knee included."""
    pf = t_start + PF_SHARE * (t_end - t_start)
    knee = t_start + PF_SHARE * (t_knee - t_start)
    return 1.0 - on_shape(t, t_start, knee, pf)


def shapes(edge, t, t_start, t_knee, t_end):
    """(Ku, Kd) of the non-linear method."""
    on = on_shape(t, t_start, t_knee, t_end)
    off = off_shape(t, t_start, t_knee, t_end)
    return (on, off) if edge == "rise" else (off, on)


class _Forward:
    """The fixture's pin voltage for trial shapes, integrated as the C_comp fit integrates it."""

    def __init__(self, model, edge, wave, window):
        self.model, self.edge, self.wave = model, edge, wave
        self.drivers = Drivers(pullup_out(model), pulldown_out(model))
        self.time = np.linspace(*window, FIT_STEPS + 1)
        self.step = self.time[1] - self.time[0]
        self.target = np.interp(self.time, wave.time, wave.voltage)
        self.passes = 0

        # The subcircuit rests at its start coefficients until t_start, so the fit starts there too and
        # not at the waveform, whose kick against the edge may already be under way at the window start
        (ku, kd), _ = rail_values(edge)
        self.v_start = float(self.drivers.settled(np.array([wave.voltage[0]]), np.array([ku]), np.array([kd]),
                                                  np.array([1 / wave.r_fixture]), wave.v_fixture)[0])

    def residuals(self, t_start, t_knee, t_end):
        t_start, t_knee, t_end = (np.atleast_1d(np.asarray(x, float))[None, :] for x in (t_start, t_knee, t_end))
        ku, kd = shapes(self.edge, self.time[:, None], t_start, t_knee, t_end)
        self.passes += 1
        if ku.shape[1] > SCALAR_TRIALS:
            voltages = stc.pin_voltages(self.time, ku, kd, self.model.c_comp, self.drivers, self.wave.r_fixture,
                                        self.wave.v_fixture, self.v_start, self.step)
        else:
            voltages = np.column_stack([self._one(ku[:, k], kd[:, k]) for k in range(ku.shape[1])])
        return voltages - self.target[:, None]

    def _one(self, ku, kd):
        """stc.pin_voltages for one trial on the even grid, in plain floats: numpy's cost per call
        on one-element arrays made this ten times slower, and lmfit asks for one trial at a time."""
        breaks = self.drivers.breaks.tolist()
        up_intercept, up_slope = self.drivers.up_intercept.tolist(), self.drivers.up_slope.tolist()
        down_intercept, down_slope = self.drivers.down_intercept.tolist(), self.drivers.down_slope.tolist()
        conductance = 1 / self.wave.r_fixture
        pulled = conductance * self.wave.v_fixture
        doubled = self.model.c_comp * 2 / self.step
        base, carried = doubled + conductance, doubled - conductance
        ku, kd = ku.tolist(), kd.tolist()

        v = self.v_start
        index = bisect_left(breaks, v)
        driven = (ku[0] * (up_intercept[index] + up_slope[index] * v)
                  + kd[0] * (down_intercept[index] + down_slope[index] * v))
        voltages = [v]
        for u, d in zip(ku[1:], kd[1:]):
            rhs = carried * v + driven + 2 * pulled
            for _ in range(stc.NEWTON_LIMIT):
                constant = u * up_intercept[index] + d * down_intercept[index]
                slope = u * up_slope[index] + d * down_slope[index]
                x = (rhs + constant) / (base - slope)
                moved = bisect_left(breaks, x)
                if moved == index:
                    break
                index = moved
            v, driven, index = x, constant + slope * x, moved
            voltages.append(v)
        return np.array(voltages)


def _times(start, knee, length):
    """Shape times in seconds from the fit's parameters, start and length in picoseconds."""
    start, length = np.asarray(start) * PS, np.asarray(length) * PS
    return start, start + np.asarray(knee) * length, start + length


def fit_nonlinear(model, edge, cap=EVALUATION_CAP):
    """Fitted t_start, knee and t_end of the non-linear shapes, with the worst misfit and the number
    of integrations, or an STCError when the fit does not converge within the cap."""
    wave = fixture(model, edge)
    t_start, t_end = switching_interval(wave.time, wave.voltage, model.vdd, edge)
    length = t_end - t_start
    window = (max(wave.time[0], t_start - WINDOW_MARGIN * length),
              min(wave.time[-1], t_end + WINDOW_MARGIN * length))
    forward = _Forward(model, edge, wave, window)

    # Grids of trials, each in one vectorised pass, the second about the best of the first
    axes = ((t_start + START_TRIALS * length) / PS, KNEE_TRIALS, LENGTH_TRIALS * length / PS)
    for level in range(GRID_LEVELS):
        starts, knees, lengths = (grid.ravel() for grid in np.meshgrid(*axes, indexing="ij"))
        costs = np.sum(forward.residuals(*_times(starts, knees, lengths)) ** 2, axis=0)
        costs[~np.isfinite(costs)] = np.inf
        if not np.isfinite(costs).any():
            raise STCError(f"{model.name} {edge}: no trial of the grid gives a finite pin voltage")
        best = int(np.argmin(costs))
        spans = (np.ptp(axis) / (len(axis) - 1) for axis in axes)
        axes = tuple(centre + span * REFINED_TRIALS for centre, span in zip(
            (starts[best], knees[best], lengths[best]), spans))
        axes = (axes[0], np.clip(axes[1], *KNEE_BOUNDS), np.clip(axes[2], 0.1 * length / PS, None))

    # Refinement, with the Jacobian's columns integrated in one pass as well
    parameters = lmfit.Parameters()
    parameters.add("start", value=starts[best], min=window[0] / PS, max=window[1] / PS)
    parameters.add("knee", value=knees[best], min=KNEE_BOUNDS[0], max=KNEE_BOUNDS[1])
    parameters.add("length", value=lengths[best], min=0.1 * length / PS, max=4 * length / PS)
    names = ("start", "knee", "length")
    steps = np.array([JACOBIAN_STEP * length / PS, JACOBIAN_STEP, JACOBIAN_STEP * length / PS])

    def objective(values):
        return forward.residuals(*_times(*(values[name].value for name in names)))[:, 0]

    def jacobian(values):
        base = np.array([values[name].value for name in names])
        trials = base[:, None] + np.hstack([np.zeros((3, 1)), np.diag(steps)])
        columns = forward.residuals(*_times(*trials))
        return (columns[:, 1:] - columns[:, :1]) / steps

    result = lmfit.minimize(objective, parameters, method="leastsq", Dfun=jacobian, max_nfev=cap,
                            xtol=FIT_TOLERANCE, ftol=FIT_TOLERANCE)
    if result.aborted or not result.success:
        raise STCError(f"{model.name} {edge}: the non-linear fit did not converge within {cap} evaluations "
                       f"({result.message})")
    found = tuple(float(x) for x in _times(*(result.params[name].value for name in names)))
    misfit = float(np.max(np.abs(forward.residuals(*found))))
    if not np.isfinite(misfit):
        raise STCError(f"{model.name} {edge}: the fitted shapes give a pin voltage that is not finite")
    return found, misfit, forward.passes


def shape_table(wave_time, found):
    """Time base of the subcircuit: the waveform's own rows, the knots of the shapes, and an even grid
    over the interval, so that pwl() follows the square-law part."""
    t_start, t_knee, t_end = found
    pf = t_start + PF_SHARE * (t_end - t_start)
    knee_off = t_start + PF_SHARE * (t_knee - t_start)
    extra = np.concatenate([np.linspace(t_start, t_end, SHAPE_POINTS), [t_start, t_knee, t_end, pf, knee_off]])
    extra = extra[(extra > wave_time[0]) & (extra < wave_time[-1])]
    return np.unique(np.concatenate([wave_time, extra]))


def nonlinear(model, edge, lead_in_end, cache=None):
    """Coefficients of the non-linear method; a fit that fails makes the edge not extractable."""
    wave = fixture(model, edge)
    stc._check_finite(model)
    beyond = int(np.count_nonzero(beyond_rail(wave.voltage, model.vdd)))
    try:
        found, misfit, evaluations = cache.fit(model, edge) if cache else fit_nonlinear(model, edge)
    except STCError as error:
        result = STC("nonlinear", edge, wave.time, None, None, model.c_comp, np.nan, np.inf, False, str(error))
        result.extras = Extras(beyond_rail=beyond)
        return result
    time = shape_table(wave.time, found)
    ku, kd = shapes(edge, time, *found)
    settling = settling_error(edge, time, ku, kd, lead_in_end)
    result = STC("nonlinear", edge, time, ku, kd, model.c_comp, np.nan, settling, True)
    result.extras = Extras(beyond_rail=beyond, misfit=misfit, evaluations=evaluations, t_start=found[0],
                           t_knee=found[1], t_end=found[2])
    return result


class FitCache:
    """Non-linear fits kept by the content of the IBIS file and of the fitting code."""

    def __init__(self, folder, ibis_path):
        self.folder = Path(folder)
        self.stem = hashlib.sha256(Path(ibis_path).read_bytes() + CODE).hexdigest()

    def _path(self, model, edge):
        key = hashlib.sha256(f"{self.stem} {model.name} {edge}".encode()).hexdigest()[:32]
        return self.folder / f"{key}.json"

    def fit(self, model, edge):
        path = self._path(model, edge)
        if path.is_file():
            entry = json.loads(path.read_text())
            if "error" in entry:
                raise STCError(entry["error"])
            return tuple(entry["times"]), entry["misfit"], entry["evaluations"]
        self.folder.mkdir(parents=True, exist_ok=True)
        try:
            found, misfit, evaluations = fit_nonlinear(model, edge)
        except STCError as error:
            _write(path, {"error": str(error)})
            raise
        _write(path, {"times": list(found), "misfit": misfit, "evaluations": evaluations})
        return found, misfit, evaluations


def _write(path, entry):
    with tempfile.NamedTemporaryFile("w", dir=path.parent, suffix=".partial", delete=False) as handle:
        handle.write(json.dumps(entry) + "\n")
    Path(handle.name).replace(path)


def _code():
    """The fitting code as imported, the IBIS reader's included, and the versions of the libraries."""
    sources = b"".join(Path(module.__file__).read_bytes() for module in (stc, ibis, sys.modules[__name__]))
    versions = f"numpy {np.__version__} scipy {scipy.__version__} lmfit {lmfit.__version__}".encode()
    return sources + versions


CODE = _code()
