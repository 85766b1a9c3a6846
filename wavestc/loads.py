"""Replay loads from the test set of "Analog SPICE Behavioral Model for Digital I/O Pin
Based on IBIS Model" (section 3, Fig. 8), scaled to on-chip values."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from wavestc.measure import DEPARTURE, MeasureError, Thresholds, crossing

EDGES = ("rise", "fall")
KINDS = ("resistor", "rc", "line")

RESISTOR_SCALES = (4, 10)
RC_RESISTOR_SCALE = 10
RC_CAPACITANCE_SCALES = (0.05, 0.1, 0.25, 1)
LINE_SCALES = (1, 3)
LINE_SIDE_SCALE = 2
LINE_FIXTURE_SCALE = 2.5
LINE_SECTIONS = 20
FIXTURE_CLEARANCE = 2

# The light fixture is LIGHT_SCALE times R_weak to VDD/2, three times the lightest replay load
LIGHT_SCALE = 30

FAR_MARGIN = 0.05
STEP_MARGIN = 0.10
Z0_STEP = 1.1
Z0_TRIES = 20
TD_STEP = 1.1

RECEIVER = "sky130_fd_sc_hd__inv_2"


class LoadError(ValueError):
    pass


def _positive(name: str, value) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise LoadError(f"{name} is not a number: {value!r}") from error
    if not math.isfinite(number) or number <= 0:
        raise LoadError(f"{name} must be positive and finite, got {number}")
    return number


def _edge(edge: str) -> str:
    if edge not in EDGES:
        raise LoadError(f"edge must be 'rise' or 'fall', got {edge!r}")
    return edge


def _table(name: str, table) -> tuple[np.ndarray, np.ndarray]:
    try:
        v_pin, i_out = table
    except (TypeError, ValueError) as error:
        raise LoadError(f"{name} table must be a pair (v_pin, i_out)") from error
    v_pin = np.asarray(v_pin, dtype=float)
    i_out = np.asarray(i_out, dtype=float)
    if v_pin.ndim != 1 or i_out.ndim != 1 or v_pin.size != i_out.size:
        raise LoadError(f"{name} table needs two 1-D arrays of one length")
    if v_pin.size < 2:
        raise LoadError(f"{name} table has {v_pin.size} points")
    if not (np.isfinite(v_pin).all() and np.isfinite(i_out).all()):
        raise LoadError(f"{name} table contains NaN or an infinite value")
    if not (np.diff(v_pin) > 0).all():
        raise LoadError(f"{name} table voltages do not increase")
    return v_pin, i_out


def pin_current(table, v_pin: float) -> float:
    voltages, currents = _table("I-V", table)
    if not voltages[0] <= v_pin <= voltages[-1]:
        raise LoadError(f"{v_pin} V lies outside the I-V table ({voltages[0]} to {voltages[-1]} V)")
    return float(np.interp(v_pin, voltages, currents))


def _root(function, low: float, high: float, what: str) -> float:
    at_low, at_high = function(low), function(high)
    if at_low == 0:
        return low
    if at_high == 0:
        return high
    if (at_low > 0) == (at_high > 0):
        raise LoadError(f"{what} has no solution between {low} and {high} V")
    return float(brentq(function, low, high, xtol=1e-12))


def r_weak(vdd: float, pullup, pulldown) -> float:
    vdd = _positive("vdd", vdd)
    source = pin_current(pullup, vdd / 2)
    sink = pin_current(pulldown, vdd / 2)

    # Pull-up current leaves the pin and pull-down current enters it, so a sign
    # the other way round means swapped or mislabelled tables.
    if source <= 0:
        raise LoadError(f"pull-up current at VDD/2 is {source} A, expected > 0")
    if sink >= 0:
        raise LoadError(f"pull-down current at VDD/2 is {sink} A, expected < 0")
    return (vdd / 2) / min(abs(source), abs(sink))


def two_figures(value: float) -> float:
    """Rounded to two significant figures, as R_fix is written."""
    value = _positive("resistance", value)
    digits = 10 ** (math.floor(math.log10(value)) - 1)
    return digits * math.floor(value / digits + 0.5)


def fit_fixtures(vdd: float, pullup, pulldown) -> tuple[float, float]:
    """R_fix and the light fixture of an arc from its own I-V, currents out of the pin.

    R_fix is VDD/2 over the mean of the two currents at VDD/2, so each fixture settles
    near mid-rail, and the light fixture is LIGHT_SCALE times R_weak.
    """
    vdd = _positive("vdd", vdd)
    source = abs(pin_current(pullup, vdd / 2))
    sink = abs(pin_current(pulldown, vdd / 2))
    r_fix = two_figures((vdd / 2) / ((source + sink) / 2))
    r_light = two_figures(LIGHT_SCALE * (vdd / 2) / min(source, sink))
    return r_fix, r_light


def settled_level(vdd: float, table, r: float, edge: str) -> float:
    vdd = _positive("vdd", vdd)
    r = _positive("r", r)
    _table("I-V", table)

    def balance(v: float) -> float:
        return pin_current(table, v) - (v - vdd / 2) / r

    if _edge(edge) == "rise":
        return _root(balance, vdd / 2, vdd, "settled level")
    return _root(balance, 0.0, vdd / 2, "settled level")


def check_far_threshold(vdd: float, table, r: float, edge: str, thresholds: Thresholds) -> float:
    level = settled_level(vdd, table, r, edge)
    if edge == "rise":
        limit = (thresholds.slew_high + FAR_MARGIN) * vdd
        passes = level >= limit
    else:
        limit = (thresholds.slew_low - FAR_MARGIN) * vdd
        passes = level <= limit
    if not passes:
        raise LoadError(
            f"{r:.4g} ohm to VDD/2 settles at {level:.4g} V on a {edge}, short of the {limit:.4g} V needed"
        )
    return level


def far_step(vdd: float, table, z0: float, edge: str) -> float:
    vdd = _positive("vdd", vdd)
    z0 = _positive("z0", z0)
    _table("I-V", table)
    start = 0.0 if _edge(edge) == "rise" else vdd

    def balance(v: float) -> float:
        return pin_current(table, v) - (v - start) / z0

    v_launch = _root(balance, 0.0, vdd, "line launch level")

    # open far end doubles the launched step
    return min(max(start + 2 * (v_launch - start), 0.0), vdd)


def step_clears(vdd: float, step: float, thresholds: Thresholds, edge: str) -> bool:
    """The first far-end step passes every threshold, the last of them by STEP_MARGIN of VDD."""
    levels = (thresholds.slew_low, thresholds.delay, thresholds.slew_high)
    if _edge(edge) == "rise":
        return step >= (max(levels) + STEP_MARGIN) * vdd
    return step <= (min(levels) - STEP_MARGIN) * vdd


def line_z0(vdd: float, table, z0: float, edge: str, thresholds: Thresholds) -> tuple[float, float]:
    z0 = _positive("z0", z0)

    # A larger Z0 launches a larger step, so the first factor that clears is the least
    for k in range(Z0_TRIES + 1):
        factor = Z0_STEP**k
        if step_clears(vdd, far_step(vdd, table, z0 * factor, edge), thresholds, edge):
            return z0 * factor, factor
    raise LoadError(
        f"no Z0 up to {Z0_STEP}^{Z0_TRIES} times {z0:.4g} ohm gives a far-end step past the thresholds"
    )


def side_resistance(vdd: float, driver) -> float:
    """(VDD/2) over the switching side's own current at VDD/2."""
    vdd = _positive("vdd", vdd)
    current = abs(pin_current(driver, vdd / 2))
    if current == 0:
        raise LoadError("the switching side carries no current at VDD/2")
    return (vdd / 2) / current


def line_impedances(vdd: float, driver, r_fix: float, edge: str,
                    thresholds: Thresholds) -> list[tuple[str, float, float]]:
    """Name, Z0 and search factor of each line, LINE_SCALES times the larger of two floors.

    Until its first reflection returns, a line is a resistor of Z0 to the starting rail, so Z0
    stays LINE_FIXTURE_SCALE times R_fix clear of the fit fixtures. It also stays LINE_SIDE_SCALE
    times the switching side's own resistance above it, so that the first step overshoots and
    crosses the last threshold well before it levels out.
    """
    r_fix = _positive("r_fix", r_fix)
    base = max(LINE_SIDE_SCALE * side_resistance(vdd, driver), LINE_FIXTURE_SCALE * r_fix)
    lines = []
    for scale in LINE_SCALES:
        z0, factor = line_z0(vdd, driver, scale * base, edge, thresholds)
        lines.append((f"line_z{_tag(scale)}", z0, factor))
    return lines


def line_time(time, far, vdd: float, edge: str, thresholds: Thresholds) -> float:
    """TD of a line, from its far end with no reflection from the driver.

    That far end is the first wave alone, so the first step at the real line's far end, two
    TD after it leaves its start by DEPARTURE of VDD, is this wave's level at the same delay.
    TD is TD_STEP times half the wave's time from its departure to passing the last threshold
    by STEP_MARGIN. The TD_STEP of headroom covers the ladder, whose dispersion differs a
    little between the two TD.
    """
    vdd = _positive("vdd", vdd)
    levels = (thresholds.slew_low, thresholds.delay, thresholds.slew_high)
    if _edge(edge) == "rise":
        sign, target = 1, (max(levels) + STEP_MARGIN) * vdd
    else:
        sign, target = -1, (min(levels) - STEP_MARGIN) * vdd
    far = np.asarray(far, dtype=float)
    start = far.flat[0] if far.size else 0.0

    # the waveform itself is checked by crossing()
    try:
        leaves = crossing(time, far, start + sign * DEPARTURE * vdd, edge)
        reaches = crossing(time, far, target, edge)
    except MeasureError as error:
        raise LoadError(f"far-end waveform: {error}") from None
    if leaves is None or reaches is None:
        raise LoadError(f"the first wave never reaches {target:.4g} V by {time[-1]:.4g} s")
    return TD_STEP * (reaches - leaves) / 2


def longer_line(load: "Load") -> "Load":
    """The same line with TD longer by TD_STEP, after its transistor run stepped short."""
    if load.kind != "line":
        raise LoadError(f"{load.name} is not a line")
    return Load("line", load.name, z0=load.z0, td=load.td * TD_STEP, z0_factor=load.z0_factor)


def _number(value: float) -> str:
    return f"{value:.9g}"


def _tag(scale: float) -> str:
    return f"{scale:g}".replace(".", "p")


@dataclass(frozen=True)
class Load:
    kind: str
    name: str
    r: float | None = None
    c: float | None = None
    z0: float | None = None
    td: float | None = None
    v_mid: float | None = None
    z0_factor: float | None = None

    def __post_init__(self):
        if self.kind not in KINDS:
            raise LoadError(f"unknown load kind {self.kind!r}")
        needed = {
            "resistor": ("r", "v_mid"),
            "rc": ("r", "c", "v_mid"),
            "line": ("z0", "td", "z0_factor"),
        }[self.kind]
        for field in ("r", "c", "z0", "td", "v_mid", "z0_factor"):
            value = getattr(self, field)
            if field in needed:
                _positive(f"{self.name} {field}", value)
            elif value is not None:
                raise LoadError(f"{self.kind} load {self.name} takes no {field}")

    @property
    def ltra_l(self) -> float:
        return self.z0 * self.td

    @property
    def ltra_c(self) -> float:
        return self.td / self.z0

    def probe_node(self, pin: str, prefix: str) -> str:
        return f"{prefix}_far" if self.kind == "line" else pin

    def spice(self, pin: str, vdd_node: str, gnd_node: str, prefix: str) -> str:
        if self.kind == "line":
            # ngspice's LTRA and T stalled on these lines ("timestep too small"), so the
            # lossless line is an LC ladder of LINE_SECTIONS sections, the same on both sides
            inductance = self.ltra_l / LINE_SECTIONS
            capacitance = self.ltra_c / LINE_SECTIONS
            nodes = [pin] + [f"{prefix}_{k}" for k in range(1, LINE_SECTIONS)] + [f"{prefix}_far"]
            lines = []
            for k in range(LINE_SECTIONS):
                lines.append(f"L{prefix}_{k} {nodes[k]} {nodes[k + 1]} {_number(inductance)}")
                lines.append(f"C{prefix}_{k} {nodes[k + 1]} {gnd_node} {_number(capacitance)}")
            lines.append(f"X{prefix}_rx {prefix}_far {gnd_node} {gnd_node} {vdd_node} {vdd_node} "
                         f"{prefix}_y {RECEIVER}")
        else:
            lines = [
                f"V{prefix}_mid {prefix}_mid {gnd_node} {_number(self.v_mid)}",
                f"R{prefix} {pin} {prefix}_mid {_number(self.r)}",
            ]
            if self.kind == "rc":
                lines.append(f"C{prefix} {pin} {gnd_node} {_number(self.c)}")
        return "\n".join(lines) + "\n"


def check_unseen(r: float, v_end: float, fit_fixtures) -> None:
    """Refuse a replay load within FIXTURE_CLEARANCE of a fit fixture with the same end voltage."""
    for r_fixture, v_fixture in fit_fixtures:
        if math.isclose(v_fixture, v_end, abs_tol=1e-9) and (
                r_fixture / FIXTURE_CLEARANCE < r < r_fixture * FIXTURE_CLEARANCE):
            raise LoadError(f"{r:.4g} ohm to {v_end:.4g} V lies within a factor of {FIXTURE_CLEARANCE} "
                            f"of the fit fixture {r_fixture:.4g} ohm, so the fit has seen it")


def plan_loads(
    vdd: float,
    pullup,
    pulldown,
    r_fix: float,
    line_times: dict,
    max_capacitance: float,
    thresholds: Thresholds,
    edge: str,
    fit_fixtures=(),
) -> list[Load]:
    """The eight replay loads of an edge; line_times maps each line's name to its TD."""
    vdd = _positive("vdd", vdd)
    max_capacitance = _positive("max_capacitance", max_capacitance)
    driver = pullup if _edge(edge) == "rise" else pulldown
    resistance = r_weak(vdd, pullup, pulldown)
    loads = []

    # resistor to VDD/2
    for scale in RESISTOR_SCALES:
        r = scale * resistance
        check_far_threshold(vdd, driver, r, edge, thresholds)
        check_unseen(r, vdd / 2, fit_fixtures)
        loads.append(Load("resistor", f"resistor_{_tag(scale)}", r=r, v_mid=vdd / 2))

    # R to VDD/2 with C to ground
    r = RC_RESISTOR_SCALE * resistance
    check_far_threshold(vdd, driver, r, edge, thresholds)
    check_unseen(r, vdd / 2, fit_fixtures)
    for scale in RC_CAPACITANCE_SCALES:
        name = f"rc_{_tag(RC_RESISTOR_SCALE)}_{_tag(scale)}"
        loads.append(Load("rc", name, r=r, c=scale * max_capacitance, v_mid=vdd / 2))

    # line into a receiver, a resistor to the starting rail until its first reflection returns
    for name, z0, factor in line_impedances(vdd, driver, r_fix, edge, thresholds):
        if name not in line_times:
            raise LoadError(f"no TD for {name}")
        check_unseen(z0, 0.0 if edge == "rise" else vdd, fit_fixtures)
        loads.append(Load("line", name, z0=z0, td=_positive(f"{name} TD", line_times[name]), z0_factor=factor))

    return loads
