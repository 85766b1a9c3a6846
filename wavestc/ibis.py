"""IBIS 5.0 driver models of the cells: writer, reader and table resampling."""

from __future__ import annotations

import heapq
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

IV_ROWS = 100
WAVEFORM_ROWS = 1000

# Settling windows of a waveform table: the lead-in before the input ramp and the last tenth
SETTLE_TAIL = 0.1
SETTLE_ROWS = 5
LINE_LENGTH = 80
NAME_LENGTH = 40
PIN_NAME_LENGTH = 5
SIGNAL_NAME_LENGTH = 20

FILE_REV = "1.0"
SOURCE = "wavestc, ngspice characterisation"
MANUFACTURER = "SkyWater sky130_fd_sc_hd, characterised by wavestc"
CORNER_NOTE = "Corner:"

MODEL_TYPES = ("Output", "3-state")
POLARITIES = ("Non-Inverting", "Inverting")
ENABLES = ("Active-Low", "Active-High")
RESERVED_MODELS = ("POWER", "GND", "NC")
RAMP_KEYS = ("dv_r", "dt_r", "dv_f", "dt_f")

# IBIS scaling factors are case sensitive (M is mega, m is milli).  After the
# factor we accept only a unit, although IBIS itself ignores any trailing text.
_SCALE = {"T": 1e12, "G": 1e9, "M": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_UNITS = {"", "v", "a", "s", "f", "h", "ohm", "ohms"}
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([A-Za-z]*)")
_NAME = re.compile(r"[A-Za-z0-9_]+")
_FILE_NAME = re.compile(r"[a-z0-9_\-]+\.ibs")
_KEYWORD = re.compile(r"\[([^\]]+)\](.*)")


@dataclass
class Waveform:
    r_fixture: float
    v_fixture: float
    time: np.ndarray
    voltage: np.ndarray


@dataclass
class Model:
    name: str
    model_type: str
    polarity: str
    enable: str | None
    c_comp: float
    vdd: float
    temperature: float
    pulldown: tuple[np.ndarray, np.ndarray]
    pullup: tuple[np.ndarray, np.ndarray]
    gnd_clamp: tuple | None = None
    power_clamp: tuple | None = None
    # Keyword-only, so that the two clamps can keep their default ahead of them
    ramp: dict = field(kw_only=True)
    rising: list[Waveform] = field(kw_only=True)
    falling: list[Waveform] = field(kw_only=True)


@dataclass
class Component:
    file_name: str
    component: str
    corner: str
    pins: list[tuple[str, str, str]]
    selector: str
    models: list[Model]
    inputs: dict[str, float]
    notes: list[str]
    # typ values of [Package] as read; the writer always writes zeros
    package: dict[str, float] = field(default_factory=dict)


class IBISError(ValueError):
    pass


def model_name(cell_short: str, arc_name: str) -> str:
    name = f"{cell_short}_{arc_name}"
    if not _NAME.fullmatch(name):
        raise ValueError(f"model name {name!r} has characters IBIS does not allow")
    if len(name) > NAME_LENGTH:
        raise ValueError(f"model name {name!r} is {len(name)} characters, "
                         f"more than {NAME_LENGTH}")
    return name


def parse_number(token: str) -> float:
    match = _NUMBER.fullmatch(token)
    if not match:
        raise ValueError(f"{token!r} is not a number")
    value, suffix = float(match[1]), match[2]
    scale = 1.0
    if suffix and suffix[0] in _SCALE:
        scale, suffix = _SCALE[suffix[0]], suffix[1:]
    if suffix.lower() not in _UNITS:
        raise ValueError(f"{token!r} has an unknown suffix")
    return value * scale


def _format(value: float) -> str:
    if not np.isfinite(value):
        raise ValueError(f"cannot write the non-finite value {value}")
    return f"{value:.7e}"


def _rounded(values: np.ndarray) -> np.ndarray:
    return np.array([float(_format(value)) for value in values])


# Resampling

def _increasing(name: str, x, ys: list) -> tuple[np.ndarray, np.ndarray]:
    x = np.asarray(x, dtype=float)
    ys = [np.asarray(y, dtype=float) for y in ys]
    if x.ndim != 1 or len(x) < 2:
        raise ValueError(f"{name}: a table needs at least two points")
    if any(y.shape != x.shape for y in ys):
        raise ValueError(f"{name}: columns of unequal length")
    ys = np.array(ys)
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(ys))):
        raise ValueError(f"{name}: non-finite value in the table")
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{name}: first column is not strictly increasing")
    return x, ys


def _greedy_points(x: np.ndarray, ys: np.ndarray, max_rows: int,
                   seeds: tuple = ()) -> np.ndarray:
    kept = sorted({0, len(x) - 1, *seeds})
    if max_rows < len(kept):
        raise ValueError(f"max_rows must be at least {len(kept)}, not {max_rows}")
    if len(x) <= max_rows:
        return np.arange(len(x))

    # Each segment of the kept grid is queued with its worst inner point
    segments = []

    def queue(low, high):
        if high - low < 2:
            return
        inner = slice(low + 1, high)
        fraction = (x[inner] - x[low]) / (x[high] - x[low])
        line = ys[:, [low]] + (ys[:, [high]] - ys[:, [low]]) * fraction
        error = np.abs(ys[:, inner] - line).max(axis=0)
        worst = int(np.argmax(error))
        heapq.heappush(segments, (-error[worst], low + 1 + worst, low, high))

    for low, high in zip(kept, kept[1:]):
        queue(low, high)
    while len(kept) < max_rows:
        _, middle, low, high = heapq.heappop(segments)
        kept.append(middle)
        queue(low, middle)
        queue(middle, high)
    return np.sort(kept)


def _worst_error(x, ys, x_new, ys_new) -> float:
    return float(max(np.max(np.abs(np.interp(x, x_new, y_new) - y))
                     for y, y_new in zip(ys, ys_new)))


def resample_iv(v, i, max_rows: int = IV_ROWS):
    v, (i,) = _increasing("I-V table", v, [i])

    # The 0 V point is an inflection that the bend search passes over, and
    # losing it leaves a standing current at the rail, so it is always kept
    seeds = (int(np.argmin(np.abs(v))),) if v[0] < 0 < v[-1] else ()
    kept = _greedy_points(v, i[None, :], max_rows, seeds)
    v_new, i_new = v[kept], i[kept]
    return v_new, i_new, _worst_error(v, [i], v_new, [i_new])


def settling_seeds(time: np.ndarray, lead_in_end: float) -> tuple:
    """Rows kept in both settling windows, so that the settling figure rests on SETTLE_ROWS rows of each.

    The lead-in gets one row more, because a row counts there only when the next row is in it too.
    """
    lead_in = np.flatnonzero(time <= lead_in_end)
    tail = np.flatnonzero(time >= time[-1] - SETTLE_TAIL * (time[-1] - time[0]))
    seeds = set()
    for window, rows in ((lead_in, SETTLE_ROWS + 1), (tail, SETTLE_ROWS)):
        if len(window) < rows:
            raise ValueError(f"a settling window holds {len(window)} samples, fewer than {rows}")
        seeds.update(int(window[round(k)]) for k in np.linspace(0, len(window) - 1, rows))
    return tuple(sorted(seeds))


def resample_edge(time, voltages: list, max_rows: int = WAVEFORM_ROWS, lead_in_end: float | None = None):
    if not voltages:
        raise ValueError("an edge needs at least one waveform")
    time, voltages = _increasing("waveform", time, voltages)
    seeds = () if lead_in_end is None else settling_seeds(time, lead_in_end)
    kept = _greedy_points(time, voltages, max_rows, seeds)
    time_new = time[kept]
    voltages_new = [voltage[kept] for voltage in voltages]
    return time_new, voltages_new, _worst_error(time, voltages, time_new, voltages_new)


# Writer

def _columns(*cells: str) -> str:
    return " ".join(f"{cell:>15}" for cell in cells)


def _heading(*cells: str) -> str:
    return "|" + _columns(*cells)[1:]


def _typ(value: float) -> str:
    return _columns(_format(value), "NA", "NA")


def _check_name(what: str, name: str, length: int = NAME_LENGTH):
    if not _NAME.fullmatch(name) or len(name) > length:
        raise ValueError(f"{what} {name!r} must be letters, digits or '_', "
                         f"at most {length} characters")


def _check_component(component: Component, path: Path):
    name = component.file_name
    if not _FILE_NAME.fullmatch(name) or len(name) > NAME_LENGTH:
        raise ValueError(f"file name {name!r} must be lower case, end in .ibs "
                         f"and be at most {NAME_LENGTH} characters")
    if path.name != name:
        raise ValueError(f"{path}: IBIS wants the file named as [File Name] {name}")
    for what, text in (("component", component.component), ("corner", component.corner)):
        if not re.fullmatch(r"\S+", text):
            raise ValueError(f"{what} {text!r} must be one word")
    for note in component.notes:
        if (note != note.strip() or not note or "|" in note or note.startswith("[")
                or note.startswith(CORNER_NOTE)):
            raise ValueError(f"note {note!r} would not read back as written")

    if not component.models:
        raise ValueError(f"{name}: no driver model")
    _check_name("selector", component.selector)
    known = {component.selector}
    for model in component.models:
        _check_name("model", model.name)
        if model.name in known:
            raise ValueError(f"{name}: name {model.name!r} is used twice")
        known.add(model.name)
        if (model.vdd, model.temperature) != (component.models[0].vdd,
                                              component.models[0].temperature):
            raise ValueError(f"{name}: model {model.name} is at another corner")

    pin_names = [pin for pin, _, _ in component.pins]
    if len(set(pin_names)) != len(pin_names):
        raise ValueError(f"{name}: a pin is listed twice")
    inputs = set()
    for pin in component.inputs:
        if pin not in pin_names:
            raise ValueError(f"{name}: input {pin} is not in the pin list")
        inputs.add(_input_model(component, pin))
    for pin, signal, model in component.pins:
        _check_name("pin", pin, PIN_NAME_LENGTH)
        _check_name("signal", signal, SIGNAL_NAME_LENGTH)
        if model in inputs:
            _check_name("model", model)
        elif model not in RESERVED_MODELS and model != component.selector:
            raise ValueError(f"{name}: pin {pin} uses model {model!r}, "
                             "which is neither the selector nor an input")
    if len(inputs) != len(component.inputs) or inputs & known:
        raise ValueError(f"{name}: every input needs a model name of its own")


def _input_model(component: Component, pin: str) -> str:
    return next(model for name, _, model in component.pins if name == pin)


def _iv_lines(keyword: str, table: tuple) -> tuple[list[str], float]:
    v, i = _increasing(f"[{keyword}]", table[0], [table[1]])
    v_new, i_new, _ = resample_iv(v, i[0])
    v_new, i_new = _rounded(v_new), _rounded(i_new)
    if np.any(np.diff(v_new) <= 0):
        raise ValueError(f"[{keyword}]: voltages collide when written with 8 digits")
    lines = [f"[{keyword}]", _heading("voltage", "I(typ)", "I(min)", "I(max)")]
    lines += [_columns(_format(a), _format(b), "NA", "NA") for a, b in zip(v_new, i_new)]
    return lines, _worst_error(v, i, v_new, [i_new])


def _edge_lines(keyword: str, waveforms: list[Waveform], lead_in_end) -> tuple[list[str], float]:
    time = np.asarray(waveforms[0].time, dtype=float)
    if any(not np.array_equal(waveform.time, time) for waveform in waveforms):
        raise ValueError(f"[{keyword}]: the fixtures of an edge must share one time base")
    voltages = [np.asarray(waveform.voltage, dtype=float) for waveform in waveforms]
    time_new, voltages_new, _ = resample_edge(time, voltages, lead_in_end=lead_in_end)
    time_new = _rounded(time_new)
    voltages_new = [_rounded(voltage) for voltage in voltages_new]
    if np.any(np.diff(time_new) <= 0):
        raise ValueError(f"[{keyword}]: times collide when written with 8 digits")

    lines = []
    for waveform, voltage in zip(waveforms, voltages_new):
        lines += ["", f"[{keyword}]",
                  f"R_fixture = {_format(waveform.r_fixture)}",
                  f"V_fixture = {_format(waveform.v_fixture)}",
                  "V_fixture_min = NA",
                  "V_fixture_max = NA",
                  _heading("time", "V(typ)", "V(min)", "V(max)")]
        lines += [_columns(_format(t), _format(v), "NA", "NA")
                  for t, v in zip(time_new, voltage)]
    return lines, _worst_error(time, voltages, time_new, voltages_new)


def _model_lines(model: Model, lead_in_end) -> tuple[list[str], dict]:
    if model.model_type not in MODEL_TYPES:
        raise ValueError(f"{model.name}: Model_type {model.model_type!r} is not written")
    if model.polarity not in POLARITIES:
        raise ValueError(f"{model.name}: unknown polarity {model.polarity!r}")
    if (model.model_type == "3-state") != (model.enable is not None):
        raise ValueError(f"{model.name}: Enable goes with 3-state models only")
    if model.enable is not None and model.enable not in ENABLES:
        raise ValueError(f"{model.name}: unknown Enable {model.enable!r}")
    if sorted(model.ramp) != sorted(RAMP_KEYS):
        raise ValueError(f"{model.name}: ramp needs exactly {RAMP_KEYS}")
    if not (model.ramp["dt_r"] > 0 and model.ramp["dt_f"] > 0):
        raise ValueError(f"{model.name}: ramp times must be positive")
    if not (model.rising and model.falling):
        raise ValueError(f"{model.name}: needs rising and falling waveforms")

    lines = ["", f"[Model]         {model.name}",
             f"Model_type      {model.model_type}",
             f"Polarity        {model.polarity}"]
    if model.enable is not None:
        lines.append(f"Enable          {model.enable}")
    lines += [f"C_comp          {_typ(model.c_comp)}",
              f"[Temperature Range]  {_typ(model.temperature)}",
              f"[Voltage Range]      {_typ(model.vdd)}"]

    errors = {}
    tables = (("Pulldown", "pulldown", model.pulldown), ("Pullup", "pullup", model.pullup),
              ("GND Clamp", "gnd_clamp", model.gnd_clamp),
              ("POWER Clamp", "power_clamp", model.power_clamp))
    for keyword, key, table in tables:
        if table is not None:
            table_lines, errors[key] = _iv_lines(keyword, table)
            lines += [""] + table_lines

    ramp = model.ramp
    lines += ["", "[Ramp]", "| variable  typ" + " " * 27 + "min  max",
              f"dV/dt_r   {_format(ramp['dv_r'])}/{_format(ramp['dt_r'])}  NA   NA",
              f"dV/dt_f   {_format(ramp['dv_f'])}/{_format(ramp['dt_f'])}  NA   NA",
              f"R_load = {_format(model.rising[0].r_fixture)}"]
    for keyword, key, waveforms in (("Rising Waveform", "rising", model.rising),
                                    ("Falling Waveform", "falling", model.falling)):
        edge_lines, errors[key] = _edge_lines(keyword, waveforms, lead_in_end)
        lines += edge_lines
    return lines, errors


def write(component: Component, path, lead_in_end: float | None = None) -> dict:
    """Write the component; return the worst table error per model and table.

    The errors are those of the tables as written, after resampling and
    rounding to 8 digits, against every input point. With lead_in_end, the
    time at which the input ramp starts, both settling windows of every
    waveform keep SETTLE_ROWS rows.
    """
    path = Path(path)
    _check_component(component, path)
    lines = ["[IBIS Ver]      5.0",
             f"[File Name]     {component.file_name}",
             f"[File Rev]      {FILE_REV}",
             f"[Date]          {component.corner}",
             f"[Source]        {SOURCE}",
             "[Notes]",
             f"{CORNER_NOTE} {component.corner}"]
    lines += component.notes
    lines += ["", f"[Component]     {component.component}",
              f"[Manufacturer]  {MANUFACTURER}",
              "[Package]",
              "| variable" + _columns("typ", "min", "max"),
              f"R_pkg     {_typ(0.0)}",
              f"L_pkg     {_typ(0.0)}",
              f"C_pkg     {_typ(0.0)}",
              "", "[Pin]  signal_name          model_name"]
    lines += [f"{pin:<6} {signal:<20} {model}" for pin, signal, model in component.pins]
    lines += ["", f"[Model Selector] {component.selector}"]
    lines += [f"{model.name:<40} {model.polarity} {model.model_type}"
              for model in component.models]

    errors = {}
    for model in component.models:
        model_lines, errors[model.name] = _model_lines(model, lead_in_end)
        lines += model_lines

    corner = component.models[0]
    for pin, capacitance in component.inputs.items():
        lines += ["", f"[Model]         {_input_model(component, pin)}",
                  "Model_type      Input",
                  f"C_comp          {_typ(capacitance)}",
                  f"[Temperature Range]  {_typ(corner.temperature)}",
                  f"[Voltage Range]      {_typ(corner.vdd)}"]
    lines += ["", "[End]"]

    for number, line in enumerate(lines, 1):
        if len(line) > LINE_LENGTH:
            raise ValueError(f"{path}: line {number} would be {len(line)} characters, "
                             f"more than {LINE_LENGTH}")
    path.write_text("\n".join(lines) + "\n", encoding="ascii")
    return errors


# Reader

_KEYWORDS = {name.lower(): name for name in (
    "IBIS Ver", "Comment Char", "File Name", "File Rev", "Date", "Source", "Notes",
    "Disclaimer", "Copyright", "Component", "Manufacturer", "Package", "Pin",
    "Model Selector", "Model", "Temperature Range", "Voltage Range", "Pulldown",
    "Pullup", "GND Clamp", "POWER Clamp", "Ramp", "Rising Waveform",
    "Falling Waveform", "End")}
_MODEL_KEYWORDS = {"Temperature Range", "Voltage Range", "Pulldown", "Pullup",
                   "GND Clamp", "POWER Clamp", "Ramp", "Rising Waveform",
                   "Falling Waveform"}
_ONE_LINE = {"IBIS Ver", "Comment Char", "File Name", "File Rev", "Date",
             "Component", "Manufacturer"}
_REQUIRED = ("File Name", "File Rev", "Notes", "Component", "Manufacturer",
             "Package", "Pin", "Model Selector")
_MODEL_PARAMETERS = {"model_type", "polarity", "enable", "c_comp",
                     "vinl", "vinh", "vmeas", "vref", "rref", "cref"}


@dataclass
class _Section:
    keyword: str
    line: int
    argument: str
    rows: list[tuple[int, str]] = field(default_factory=list)
    parts: list[_Section] = field(default_factory=list)


def _fields(row: str) -> tuple[str, list[str]]:
    name, *values = re.split(r"[\s=]+", row)
    return name, values


class _Reader:
    def __init__(self, path: Path):
        self.path = path

    def error(self, line: int, keyword: str, message: str) -> IBISError:
        return IBISError(f"{self.path}: line {line}: [{keyword}]: {message}")

    def number(self, token: str, line: int, keyword: str) -> float:
        try:
            return parse_number(token)
        except ValueError as err:
            raise self.error(line, keyword, str(err)) from None

    def optional(self, tokens: list[str], line: int, keyword: str):
        for token in tokens:
            if token.upper() != "NA":
                self.number(token, line, keyword)

    def typ_min_max(self, tokens: list[str], line: int, keyword: str) -> float:
        if len(tokens) != 3:
            raise self.error(line, keyword, f"needs typ, min and max, found {tokens}")
        self.optional(tokens[1:], line, keyword)
        return self.number(tokens[0], line, keyword)

    # File into keyword sections

    def sections(self, text: str) -> list[_Section]:
        comment = "|"
        sections = []
        for number, raw in enumerate(text.splitlines(), 1):
            found = _KEYWORD.match(raw)
            if found and " ".join(found[1].replace("_", " ").split()).lower() == "comment char":
                character = re.fullmatch(r"\s*(\S)_char\s*", found[2])
                if not character:
                    raise self.error(number, "Comment Char", f"bad argument {found[2]!r}")
                comment = character[1]
                sections.append(_Section("Comment Char", number, found[2].strip()))
                continue

            line = raw.split(comment, 1)[0].rstrip()
            if not line.strip():
                continue
            found = _KEYWORD.match(line)
            if found:
                key = " ".join(found[1].replace("_", " ").split()).lower()
                if key not in _KEYWORDS:
                    raise self.error(number, found[1], "unknown or unsupported keyword")
                sections.append(_Section(_KEYWORDS[key], number, found[2].strip()))
            elif not sections:
                raise self.error(number, "IBIS Ver", "text ahead of the first keyword")
            else:
                sections[-1].rows.append((number, line.strip()))
        return sections

    # Tables

    def iv_table(self, section: _Section):
        keyword = section.keyword
        if section.argument:
            raise self.error(section.line, keyword, "unexpected text after the keyword")
        voltage, current = [], []
        for number, row in section.rows:
            if len(voltage) == IV_ROWS:
                raise self.error(number, keyword, f"more than {IV_ROWS} rows")
            cells = row.split()
            if len(cells) != 4:
                raise self.error(number, keyword, f"needs 4 columns, found {len(cells)}")
            voltage.append(self.number(cells[0], number, keyword))
            current.append(self.number(cells[1], number, keyword))
            self.optional(cells[2:], number, keyword)
            if len(voltage) > 1 and voltage[-1] <= voltage[-2]:
                raise self.error(number, keyword, "voltages are not increasing")
        if len(voltage) < 2:
            raise self.error(section.line, keyword, "needs at least two rows")
        return np.array(voltage), np.array(current)

    def waveform(self, section: _Section) -> Waveform:
        keyword = section.keyword
        fixture = {}
        time, voltage = [], []
        for number, row in section.rows:
            if row[0].isalpha():
                name, values = _fields(row)
                key = name.lower()
                if key not in ("r_fixture", "v_fixture", "v_fixture_min", "v_fixture_max"):
                    raise self.error(number, keyword, f"unsupported sub-parameter {name}")
                if len(values) != 1:
                    raise self.error(number, keyword, f"{name} takes one value")
                if key in ("r_fixture", "v_fixture"):
                    fixture[key] = self.number(values[0], number, keyword)
                else:
                    self.optional(values, number, keyword)
                continue
            if len(time) == WAVEFORM_ROWS:
                raise self.error(number, keyword, f"more than {WAVEFORM_ROWS} rows")
            cells = row.split()
            if len(cells) != 4:
                raise self.error(number, keyword, f"needs 4 columns, found {len(cells)}")
            time.append(self.number(cells[0], number, keyword))
            voltage.append(self.number(cells[1], number, keyword))
            self.optional(cells[2:], number, keyword)
            if len(time) > 1 and time[-1] <= time[-2]:
                raise self.error(number, keyword, "times are not increasing")
        for key in ("r_fixture", "v_fixture"):
            if key not in fixture:
                raise self.error(section.line, keyword, f"{key.capitalize()} missing")
        if len(time) < 2:
            raise self.error(section.line, keyword, "needs at least two rows")
        return Waveform(fixture["r_fixture"], fixture["v_fixture"],
                        np.array(time), np.array(voltage))

    def ramp(self, section: _Section) -> dict:
        edges = {"dv/dt_r": "r", "dv/dt_f": "f"}
        ramp = {}
        for number, row in section.rows:
            name, values = _fields(row)
            key = name.lower()
            if key == "r_load":
                self.typ_min_max(values + ["NA", "NA"], number, "Ramp")
                continue
            if key not in edges or "dv_" + edges[key] in ramp:
                raise self.error(number, "Ramp", f"unexpected {name}")
            if len(values) != 3:
                raise self.error(number, "Ramp", f"{name} needs typ, min and max")
            for position, value in enumerate(values):
                if position and value.upper() == "NA":
                    continue
                pair = value.split("/")
                if len(pair) != 2:
                    raise self.error(number, "Ramp", f"{value!r} is not a dV/dt pair")
                dv, dt = (self.number(token, number, "Ramp") for token in pair)
                if position == 0:
                    ramp["dv_" + edges[key]], ramp["dt_" + edges[key]] = dv, dt
        for edge in edges.values():
            if "dv_" + edge not in ramp:
                raise self.error(section.line, "Ramp", f"dV/dt_{edge} missing")
        return ramp

    # Models

    def model(self, section: _Section):
        name = section.argument
        if not re.fullmatch(r"\S{1,40}", name):
            raise self.error(section.line, "Model", f"bad model name {name!r}")
        parameters = {}
        for number, row in section.rows:
            key, values = _fields(row)
            key = key.lower()
            if key not in _MODEL_PARAMETERS:
                raise self.error(number, "Model", f"unknown sub-parameter in {row!r}")
            if key in parameters:
                raise self.error(number, "Model", f"{key} given twice")
            parameters[key] = (number, values)
            if key in ("vinl", "vinh", "vmeas", "vref", "rref", "cref"):
                self.optional(values[:1], number, "Model")

        def parameter(key, spelling):
            if key not in parameters:
                raise self.error(section.line, "Model", f"{spelling} missing from {name}")
            return parameters[key]

        def word(key, spelling, choices):
            number, values = parameter(key, spelling)
            lower = {choice.lower(): choice for choice in choices}
            if len(values) != 1 or values[0].lower() not in lower:
                raise self.error(number, "Model", f"{spelling} must be one of {choices}")
            return lower[values[0].lower()]

        parts = {}
        waveforms = {"Rising Waveform": [], "Falling Waveform": []}
        for part in section.parts:
            if part.keyword in waveforms:
                waveforms[part.keyword].append(self.waveform(part))
            elif part.keyword in parts:
                raise self.error(part.line, part.keyword, f"given twice in {name}")
            else:
                parts[part.keyword] = part

        def part(keyword):
            if keyword not in parts:
                raise self.error(section.line, keyword, f"missing from [Model] {name}")
            return parts[keyword]

        def value_range(keyword):
            found = part(keyword)
            if found.rows:
                raise self.error(found.rows[0][0], keyword, "unexpected line")
            return self.typ_min_max(found.argument.split(), found.line, keyword)

        model_type = word("model_type", "Model_type", MODEL_TYPES + ("Input",))
        number, values = parameter("c_comp", "C_comp")
        c_comp = self.typ_min_max(values, number, "Model")
        if model_type == "Input":
            extra = set(parts) - {"Temperature Range", "Voltage Range"}
            if extra or any(waveforms.values()):
                keyword = sorted(extra)[0] if extra else "Rising Waveform"
                raise self.error(section.line, keyword, f"not read for Input model {name}")
            return name, c_comp

        enable = None
        if model_type == "3-state":
            enable = word("enable", "Enable", ENABLES)
        elif "enable" in parameters:
            raise self.error(parameters["enable"][0], "Model", "Enable on an Output model")
        clamps = {key: self.iv_table(parts[key]) if key in parts else None
                  for key in ("GND Clamp", "POWER Clamp")}
        return Model(name, model_type, word("polarity", "Polarity", POLARITIES), enable,
                     c_comp, value_range("Voltage Range"), value_range("Temperature Range"),
                     self.iv_table(part("Pulldown")), self.iv_table(part("Pullup")),
                     clamps["GND Clamp"], clamps["POWER Clamp"],
                     ramp=self.ramp(part("Ramp")),
                     rising=waveforms["Rising Waveform"],
                     falling=waveforms["Falling Waveform"])

    # Whole file

    def component(self, sections: list[_Section]) -> Component:
        if not sections or sections[0].keyword != "IBIS Ver":
            line = sections[0].line if sections else 1
            raise self.error(line, "IBIS Ver", "the file must begin with [IBIS Ver]")
        ends = [index for index, section in enumerate(sections) if section.keyword == "End"]
        if not ends:
            raise self.error(sections[-1].rows[-1][0] if sections[-1].rows
                             else sections[-1].line, "End", "missing")
        end = sections[ends[0]]
        if end.rows or ends[0] != len(sections) - 1:
            line = end.rows[0][0] if end.rows else sections[ends[0] + 1].line
            raise self.error(line, "End", "text after [End]")

        header = {}
        models = []
        for section in sections[:-1]:
            if section.keyword in _MODEL_KEYWORDS:
                if not models or models[-1] is None:
                    raise self.error(section.line, section.keyword, "outside a [Model]")
                models[-1].parts.append(section)
                continue
            if section.keyword in _ONE_LINE and section.rows:
                raise self.error(section.rows[0][0], section.keyword, "unexpected line")
            if section.keyword == "Model":
                models.append(section)
                continue
            if section.keyword in header:
                raise self.error(section.line, section.keyword, "given twice")
            header[section.keyword] = section
            if models:
                models.append(None)
        for keyword in _REQUIRED:
            if keyword not in header:
                raise self.error(end.line, keyword, "missing")

        version = sections[0].argument
        if not re.fullmatch(r"\d+\.\d+", version):
            raise self.error(sections[0].line, "IBIS Ver", f"bad version {version!r}")
        file_name = header["File Name"]
        if file_name.argument != self.path.name:
            raise self.error(file_name.line, "File Name",
                             f"{file_name.argument!r} is not the name of this file")
        for keyword in ("File Rev", "Component", "Manufacturer", "Model Selector"):
            if not header[keyword].argument:
                raise self.error(header[keyword].line, keyword, "needs an argument")

        notes = header["Notes"]
        lines = [(notes.line, notes.argument)] if notes.argument else []
        lines += notes.rows
        corners = [text[len(CORNER_NOTE):].strip() for _, text in lines
                   if text.startswith(CORNER_NOTE)]
        if len(corners) != 1 or not corners[0]:
            raise self.error(notes.line, "Notes", f"needs one '{CORNER_NOTE}' line")

        package = {}
        for number, row in header["Package"].rows:
            name, values = _fields(row)
            if name.lower() not in ("r_pkg", "l_pkg", "c_pkg") or name.lower() in package:
                raise self.error(number, "Package", f"unexpected {name}")
            package[name.lower()] = self.typ_min_max(values, number, "Package")
        if len(package) != 3:
            raise self.error(header["Package"].line, "Package", "needs R_pkg, L_pkg, C_pkg")

        drivers, receivers = [], {}
        for section in filter(None, models):
            parsed = self.model(section)
            if isinstance(parsed, Model):
                drivers.append(parsed)
            else:
                receivers[parsed[0]] = (section.line, parsed[1])
        names = [model.name for model in drivers] + list(receivers)
        if len(set(names)) != len(names):
            raise self.error(end.line, "Model", "a model name is used twice")

        selector = header["Model Selector"]
        listed = []
        for number, row in selector.rows:
            name = row.split()[0]
            if name not in [model.name for model in drivers] or name in listed:
                raise self.error(number, "Model Selector", f"{name} is not a driver model")
            listed.append(name)
        if sorted(listed) != sorted(model.name for model in drivers):
            raise self.error(selector.line, "Model Selector", "does not list every driver")

        pins, inputs = [], {}
        for number, row in header["Pin"].rows:
            cells = row.split()
            if len(cells) not in (3, 6):
                raise self.error(number, "Pin", f"needs 3 or 6 columns, found {len(cells)}")
            self.optional(cells[3:], number, "Pin")
            pin, signal, model = cells[:3]
            if model in receivers:
                inputs[pin] = receivers[model][1]
            elif model not in RESERVED_MODELS and model != selector.argument:
                raise self.error(number, "Pin", f"model {model} is not in the file")
            pins.append((pin, signal, model))
        for name, (line, _) in receivers.items():
            if name not in [model for _, _, model in pins]:
                raise self.error(line, "Model", f"Input model {name} is on no pin")

        return Component(file_name.argument, header["Component"].argument, corners[0],
                         pins, selector.argument, drivers, inputs,
                         [text for _, text in lines if not text.startswith(CORNER_NOTE)], package)


def read(path) -> Component:
    path = Path(path)
    reader = _Reader(path)
    try:
        text = path.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as err:
        raise IBISError(f"{path}: cannot be read: {err}") from None
    return reader.component(reader.sections(text))
