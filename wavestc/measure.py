"""Threshold crossings, delay, slew and the error ratio of a replay point."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

DIRECTIONS = ("rise", "fall")
DEPARTURE = 0.02


class MeasureError(ValueError):
    pass


def _finite(name: str, value) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a number: {value!r}") from error
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite: {number}")
    return number


def _direction(name: str, direction: str) -> str:
    if direction not in DIRECTIONS:
        raise MeasureError(f"{name} must be 'rise' or 'fall', got {direction!r}")
    return direction


def _waveform(time, voltage) -> tuple[np.ndarray, np.ndarray]:
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or voltage.ndim != 1:
        raise MeasureError("time and voltage must be one-dimensional")
    if time.size != voltage.size:
        raise MeasureError(f"time has {time.size} points but voltage has {voltage.size}")
    if time.size < 2:
        raise MeasureError(f"a waveform needs at least 2 points, got {time.size}")
    if np.isnan(time).any() or np.isnan(voltage).any():
        raise MeasureError("waveform contains NaN")
    if not np.isfinite(time).all() or not np.isfinite(voltage).all():
        raise MeasureError("waveform contains an infinite value")
    if not (np.diff(time) > 0).all():
        index = int(np.argmin(np.diff(time) > 0))
        raise MeasureError(f"time does not increase after sample {index} (t = {time[index]})")
    return time, voltage


def crossing(time, voltage, level: float, direction: str, start: float | None = None) -> float | None:
    time, voltage = _waveform(time, voltage)
    level = _finite("level", level)
    _direction("direction", direction)
    if start is not None:
        start = _finite("start", start)

    # segments that cross
    before, after = voltage[:-1], voltage[1:]
    if direction == "rise":
        crosses = (before < level) & (after >= level)
    else:
        crosses = (before > level) & (after <= level)

    for index in np.flatnonzero(crosses):
        fraction = (level - before[index]) / (after[index] - before[index])
        t = float(time[index] + fraction * (time[index + 1] - time[index]))
        if start is None or t >= start:
            return t
    return None


@dataclass(frozen=True)
class Thresholds:
    delay: float
    slew_low: float
    slew_high: float

    def __post_init__(self):
        for name in ("delay", "slew_low", "slew_high"):
            _finite(name, getattr(self, name))
        if not 0 < self.delay < 1:
            raise MeasureError(f"delay threshold {self.delay} is not a fraction of VDD")
        if not 0 < self.slew_low < self.slew_high < 1:
            raise MeasureError(
                f"slew thresholds {self.slew_low} and {self.slew_high} must satisfy 0 < low < high < 1"
            )

    @classmethod
    def from_pct(cls, delay_pct: float, low_pct: float, high_pct: float) -> Thresholds:
        return cls(
            delay=_finite("delay_pct", delay_pct) / 100,
            slew_low=_finite("low_pct", low_pct) / 100,
            slew_high=_finite("high_pct", high_pct) / 100,
        )


def _vdd(vdd) -> float:
    vdd = _finite("vdd", vdd)
    if vdd <= 0:
        raise MeasureError(f"vdd must be positive, got {vdd}")
    return vdd


def delay(time, v_in, v_out, vdd: float, in_direction: str, out_direction: str, th: Thresholds) -> float | None:
    vdd = _vdd(vdd)
    level = th.delay * vdd
    t_in = crossing(time, v_in, level, in_direction)
    if t_in is None:
        raise MeasureError(f"input never crosses {level:.4g} V ({in_direction})")

    # The output may switch before the input reaches its threshold, so it is
    # searched from the first sample and the delay can come out negative.
    t_out = crossing(time, v_out, level, out_direction)
    if t_out is None:
        return None
    return t_out - t_in


def slew(time, v_out, vdd: float, out_direction: str, th: Thresholds) -> float | None:
    vdd = _vdd(vdd)
    low, high = th.slew_low * vdd, th.slew_high * vdd
    first, second = (low, high) if _direction("out_direction", out_direction) == "rise" else (high, low)

    t_first = crossing(time, v_out, first, out_direction)
    if t_first is None:
        return None
    t_second = crossing(time, v_out, second, out_direction, start=t_first)
    if t_second is None:
        return None
    return t_second - t_first


@dataclass(frozen=True)
class LineStep:
    arrival: float
    end: float
    step: float
    ringback: float


def line_step(time, voltage, vdd: float, direction: str, td: float,
              departure: float = DEPARTURE) -> LineStep:
    """First step at the far end of a line and the ringback after it.

    The far end arrives when it first leaves its start by `departure` of VDD in the
    direction of its edge. The step is its level two TD later, the last moment before
    the driver's first reflection can arrive. The ringback is the level farthest back
    toward the start from then to the end of the window.
    """
    time, voltage = _waveform(time, voltage)
    vdd = _vdd(vdd)
    _direction("direction", direction)
    td = _finite("td", td)
    if td <= 0:
        raise MeasureError(f"TD must be positive, got {td}")
    sign = 1 if direction == "rise" else -1
    arrival = crossing(time, voltage, voltage[0] + sign * departure * vdd, direction)
    if arrival is None:
        raise MeasureError(f"the far end never leaves {voltage[0]:.4g} V by {departure:g} of VDD")
    reflected = arrival + 2 * td
    if reflected > time[-1]:
        raise MeasureError(f"the window ends at {time[-1]:.4g} s, before the reflection at {reflected:.4g} s")
    step = float(np.interp(reflected, time, voltage))
    after = np.append(step, voltage[time > reflected])
    ringback = float(after.min() if direction == "rise" else after.max())
    return LineStep(arrival, reflected, step, ringback)


def ratio(t_model: float, t_ref: float, rel: float = 0.05, floor: float = 2e-12) -> float:
    t_model = _finite("t_model", t_model)
    t_ref = _finite("t_ref", t_ref)
    rel = _finite("rel", rel)
    floor = _finite("floor", floor)
    if rel < 0 or floor <= 0:
        raise MeasureError(f"bound needs rel >= 0 and floor > 0, got rel={rel}, floor={floor}")
    return abs(t_model - t_ref) / max(rel * abs(t_ref), floor)


@dataclass(frozen=True)
class Score:
    ratio: float
    missing: bool


def score(
    t_model: float | None,
    t_ref: float | None,
    window_end: float,
    rel: float = 0.05,
    floor: float = 2e-12,
) -> Score:
    if t_ref is None:
        raise MeasureError("transistor output never crossed its threshold")
    window_end = _finite("window_end", window_end)
    t_ref = _finite("t_ref", t_ref)
    if window_end < t_ref:
        raise MeasureError(f"window ends at {window_end} before the transistor time {t_ref}")

    # A behavioural output stuck on the wrong side did run, so it is charged
    # at least the rest of the window instead of stopping the bench.
    if t_model is None:
        return Score(ratio(window_end, t_ref, rel, floor), missing=True)
    return Score(ratio(t_model, t_ref, rel, floor), missing=False)


def worst(items: dict[str, float]) -> tuple[str, float]:
    if not items:
        raise MeasureError("no values to pick the worst from")
    values = {name: _finite(name, value) for name, value in items.items()}
    name = max(values, key=values.__getitem__)
    return name, values[name]
