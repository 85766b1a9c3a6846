"""Kit files, corners and the kit Liberty reader."""

import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIBRARY = "sky130_fd_sc_hd"
REFERENCE_CORNER = "tt_025C_1v80"
LIMITS_PATH = Path(__file__).resolve().parent.parent / "signoff" / "wavestc.limits.toml"


class KitError(RuntimeError):
    pass


def _existing(path):
    if not path.is_file():
        raise KitError(f"{path}: missing")
    return path


class Kit:
    def __init__(self, name="sky130A", pdk_root=None):
        if pdk_root is None:
            pdk_root = os.environ.get("PDK_ROOT")
            if not pdk_root:
                raise KitError("PDK_ROOT is not set")
        self.name = name
        self.root = Path(pdk_root) / name
        if not self.root.is_dir():
            raise KitError(f"kit {name} not found under {pdk_root}")
        self.library_dir = self.root / "libs.ref" / LIBRARY
        self._spice_lines = None
        self._subckt_starts = None

    @property
    def model_library(self):
        return _existing(self.root / "libs.tech" / "combined" / "sky130.lib.spice")

    def model_section(self, process):
        """The lines of the library's section for a process, with its includes made absolute.

        Loading the section through `.lib` costs about 9 s of CPU in ngspice 45, and the same
        files included directly cost about 0.5 s, so every deck includes them directly.
        """
        path = self.model_library
        lines = path.read_text().splitlines()
        start = next((number for number, line in enumerate(lines)
                      if line.split()[:2] == [".lib", process]), None)
        if start is None:
            raise KitError(f"{path}: no section .lib {process}")
        body = []
        for number in range(start + 1, len(lines)):
            words = lines[number].split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".endl":
                if words[1:2] not in ([], [process]):
                    raise KitError(f"{path}:{number + 1}: section {process} ends as {words[1]}")
                return "\n".join(body) + "\n"
            if keyword == ".param":
                body.append(lines[number].strip())
            elif keyword in (".include", ".inc") and len(words) == 2:
                included = (path.parent / words[1].strip("\"'")).resolve()
                _existing(included)
                body.append(f'.include "{included}"')
            else:
                raise KitError(f"{path}:{number + 1}: section {process} has a line we do not read: "
                               f"{lines[number].strip()}")
        raise KitError(f"{path}:{start + 1}: section {process} has no .endl")

    def holds(self, path):
        """True for a file of the kit itself, which its version record stands for."""
        return Path(path).resolve().is_relative_to(self.root.resolve())

    @property
    def version_record(self):
        return _existing(self.root / ".config" / "nodeinfo.json").read_text()

    @property
    def spice_path(self):
        return _existing(self.library_dir / "spice" / f"{LIBRARY}.spice")

    def ships_liberty(self, corner_name):
        return (self.library_dir / "lib" / f"{LIBRARY}__{corner_name}.lib").is_file()

    def liberty_path(self, corner_name):
        return _existing(self.library_dir / "lib" / f"{LIBRARY}__{corner_name}.lib")

    def _index_spice(self):
        if self._spice_lines is not None:
            return
        lines = self.spice_path.read_text().splitlines(keepends=True)
        starts = {}
        for number, line in enumerate(lines):
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                starts.setdefault(words[1], []).append(number)
        self._spice_lines = lines
        self._subckt_starts = starts

    def subckt(self, cell):
        self._index_spice()
        path = self.spice_path
        starts = self._subckt_starts.get(cell)
        if not starts:
            raise KitError(f"{path}: no .subckt {cell}")
        if len(starts) > 1:
            numbers = ", ".join(str(start + 1) for start in starts)
            raise KitError(f"{path}: .subckt {cell} defined on lines {numbers}")

        start = starts[0]
        for number in range(start + 1, len(self._spice_lines)):
            first = self._spice_lines[number].split(maxsplit=1)[:1]
            keyword = first[0].lower() if first else ""
            if keyword == ".ends":
                return "".join(self._spice_lines[start:number + 1])
            if keyword == ".subckt":
                break
        raise KitError(f"{path}:{start + 1}: .subckt {cell} has no .ends")

    def subckt_ports(self, cell):
        lines = self.subckt(cell).splitlines()
        header = lines[0].split()[2:]
        for line in lines[1:]:
            if not line.startswith("+"):
                break
            header += line[1:].split()

        ports = []
        for word in header:
            if "=" in word or word.lower() == "params:":
                break
            ports.append(word)
        return ports


# Corners

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    liberty_corner: str
    shipped: bool


def _entry_value(path, number, entry, key, kinds):
    if key not in entry:
        raise KitError(f"{path}: [[corner]] number {number} has no {key}")
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, kinds):
        raise KitError(f"{path}: [[corner]] number {number} has a garbled {key} ({value!r})")
    return value


def read_corners(limits_path=LIMITS_PATH, kit=None):
    path = Path(limits_path)
    try:
        with path.open("rb") as handle:
            limits = tomllib.load(handle)
    except FileNotFoundError:
        raise KitError(f"{path}: missing") from None
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: {error}") from None

    entries = limits.get("corner")
    if not isinstance(entries, list) or not entries:
        raise KitError(f"{path}: no [[corner]] entries")
    if kit is None:
        kit = Kit()

    corners = []
    for number, entry in enumerate(entries, 1):
        name = _entry_value(path, number, entry, "name", str)
        process = _entry_value(path, number, entry, "process", str)
        vdd = _entry_value(path, number, entry, "vdd", (int, float))
        temp = _entry_value(path, number, entry, "temp", (int, float))
        if any(corner.name == name for corner in corners):
            raise KitError(f"{path}: corner {name} is listed twice")

        shipped = kit.ships_liberty(name)
        corner = Corner(name, process, float(vdd), float(temp),
                        name if shipped else REFERENCE_CORNER, shipped)
        if shipped:
            liberty = kit.liberty_path(name)
            _check_header(liberty, read_header(liberty), corner)
        corners.append(corner)

    # Own corners borrow the reference Liberty, so it must be there
    if not all(corner.shipped for corner in corners):
        kit.liberty_path(REFERENCE_CORNER)
    return corners


def _check_header(path, header, corner):
    wrong = []
    if header.default_operating_conditions != corner.name:
        wrong.append(f"default_operating_conditions {header.default_operating_conditions}")
    if header.nom_voltage != corner.vdd:
        wrong.append(f"nom_voltage {header.nom_voltage} V against {corner.vdd} V")
    if header.nom_temperature != corner.temp:
        wrong.append(f"nom_temperature {header.nom_temperature} C against {corner.temp} C")
    if wrong:
        raise KitError(f"{path}: header disagrees with corner {corner.name}: " + ", ".join(wrong))


# Liberty tokens and groups

_TOKEN = re.compile(r"""
      (?P<space>(?:[ \t\r\f\n]|\\[ \t]*\r?\n)+)
    | (?P<comment>/\*.*?\*/)
    | (?P<string>"[^"]*")
    | (?P<punct>[(){}:;,])
    | (?P<word>[^\s(){}:;,"\\]+)
""", re.S | re.X)


@dataclass
class _Group:
    kind: str
    names: list
    line: int
    attributes: dict
    complex_attributes: dict
    groups: list


class _Tokens:
    def __init__(self, text, path, start=0, line=1):
        self.text = text
        self.path = path
        self.position = start
        self.line = line
        self.pending = None

    def fail(self, line, message):
        raise KitError(f"{self.path}:{line}: {message}")

    def peek(self):
        if self.pending is None:
            self.pending = self._read()
        return self.pending

    def next(self):
        token = self.peek()
        self.pending = None
        return token

    def _read(self):
        while self.position < len(self.text):
            match = _TOKEN.match(self.text, self.position)
            if match is None:
                self.fail(self.line, f"cannot read {self.text[self.position:self.position + 20]!r}")
            self.position = match.end()
            line = self.line
            self.line += match.group().count("\n")
            kind = match.lastgroup
            if kind in ("space", "comment"):
                continue
            text = match.group()
            if kind == "string":
                return ("value", text[1:-1], line)
            if kind == "word":
                return ("value", text, line)
            return (text, text, line)
        return ("end", "", self.line)


def _arguments(tokens, name):
    arguments = []
    while True:
        kind, text, line = tokens.next()
        if kind == ")":
            return arguments
        if kind == "value":
            arguments.append(text)
        elif kind != ",":
            tokens.fail(line, f"unexpected {text!r} in {name}(...)")


def _group_head(tokens):
    kind, name, line = tokens.next()
    if kind != "value" or tokens.next()[0] != "(":
        tokens.fail(line, "expected the start of a group")
    arguments = _arguments(tokens, name)
    if tokens.next()[0] != "{":
        tokens.fail(line, f"group {name} has no '{{'")
    return _Group(name, arguments, line, {}, {}, [])


def _parse_body(tokens, group, closed=True):
    while True:
        kind, name, line = tokens.next()
        if kind == "}" and closed:
            return group
        if kind == "end":
            if closed:
                tokens.fail(group.line, f"group {group.kind} is not closed")
            return group
        if kind != "value":
            tokens.fail(line, f"unexpected {name!r}")

        kind, text, separator_line = tokens.next()
        if kind == ":":
            words = []
            while tokens.peek()[0] == "value" and tokens.peek()[2] == line:
                words.append(tokens.next()[1])
            if not words:
                tokens.fail(line, f"attribute {name} has no value")
            if tokens.peek()[0] == ";":
                tokens.next()
            if name in group.attributes:
                tokens.fail(line, f"attribute {name} repeated in group {group.kind}")
            group.attributes[name] = (" ".join(words), line)
        elif kind == "(":
            arguments = _arguments(tokens, name)
            if tokens.peek()[0] == "{":
                tokens.next()
                child = _Group(name, arguments, line, {}, {}, [])
                group.groups.append(_parse_body(tokens, child))
            else:
                if tokens.peek()[0] == ";":
                    tokens.next()
                group.complex_attributes.setdefault(name, []).append((arguments, line))
        else:
            tokens.fail(separator_line, f"expected ':' or '(' after {name}")


def _number(path, line, name, text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise KitError(f"{path}:{line}: {name} is not a number ({text!r})")
    return value


# Liberty header

_THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)
_TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
_CAPACITANCE_UNITS = {"pf": 1e-12, "ff": 1e-15}
_CELL_START = re.compile(r"\s*cell\s*\(")


@dataclass(frozen=True)
class LibertyHeader:
    library: str
    nom_voltage: float
    nom_temperature: float
    default_operating_conditions: str
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    time_unit: float
    capacitive_load_unit: float

    # Thresholds as fractions of the supply
    @property
    def input_threshold_rise(self):
        return self.input_threshold_pct_rise / 100

    @property
    def input_threshold_fall(self):
        return self.input_threshold_pct_fall / 100

    @property
    def output_threshold_rise(self):
        return self.output_threshold_pct_rise / 100

    @property
    def output_threshold_fall(self):
        return self.output_threshold_pct_fall / 100

    @property
    def slew_lower_threshold_rise(self):
        return self.slew_lower_threshold_pct_rise / 100

    @property
    def slew_lower_threshold_fall(self):
        return self.slew_lower_threshold_pct_fall / 100

    @property
    def slew_upper_threshold_rise(self):
        return self.slew_upper_threshold_pct_rise / 100

    @property
    def slew_upper_threshold_fall(self):
        return self.slew_upper_threshold_pct_fall / 100


_HEADERS = {}
_CELLS = {}


def _file_key(path):
    status = path.stat()
    return (str(path.resolve()), status.st_mtime_ns, status.st_size)


def read_header(path):
    """Header of a kit Liberty file, read from the lines before its first cell group."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: missing")
    key = _file_key(path)
    if key not in _HEADERS:
        _HEADERS[key] = _read_header(path)
    return _HEADERS[key]


def _read_header(path):
    lines = []
    with path.open() as handle:
        for line in handle:
            if _CELL_START.match(line):
                break
            lines.append(line)

    tokens = _Tokens("".join(lines), path)
    library = _group_head(tokens)
    if library.kind != "library" or len(library.names) != 1:
        tokens.fail(library.line, "expected library (NAME) {")
    _parse_body(tokens, library, closed=False)

    def attribute(name):
        if name not in library.attributes:
            raise KitError(f"{path}: header has no {name}")
        return library.attributes[name]

    def number(name):
        text, line = attribute(name)
        return _number(path, line, name, text)

    thresholds = {}
    for name in _THRESHOLDS:
        value = number(name)
        if not 0 < value < 100:
            raise KitError(f"{path}:{attribute(name)[1]}: {name} {value} is outside 0 to 100")
        thresholds[name] = value
    for edge in ("rise", "fall"):
        lower = f"slew_lower_threshold_pct_{edge}"
        upper = f"slew_upper_threshold_pct_{edge}"
        if thresholds[lower] >= thresholds[upper]:
            raise KitError(f"{path}:{attribute(lower)[1]}: {lower} is not below {upper}")

    text, line = attribute("time_unit")
    match = re.fullmatch(r"\s*([0-9.]+)\s*([a-z]+)\s*", text)
    if not match or match.group(2) not in _TIME_UNITS:
        raise KitError(f"{path}:{line}: time_unit {text!r} is not a time")
    time_unit = _number(path, line, "time_unit", match.group(1)) * _TIME_UNITS[match.group(2)]

    entries = library.complex_attributes.get("capacitive_load_unit")
    if not entries:
        raise KitError(f"{path}: header has no capacitive_load_unit")
    arguments, line = entries[-1]
    if len(entries) > 1 or len(arguments) != 2 or arguments[1].lower() not in _CAPACITANCE_UNITS:
        raise KitError(f"{path}:{line}: capacitive_load_unit {arguments} is not a capacitance")
    capacitance_unit = (_number(path, line, "capacitive_load_unit", arguments[0])
                        * _CAPACITANCE_UNITS[arguments[1].lower()])

    return LibertyHeader(
        library=library.names[0],
        nom_voltage=number("nom_voltage"),
        nom_temperature=number("nom_temperature"),
        default_operating_conditions=attribute("default_operating_conditions")[0],
        time_unit=time_unit,
        capacitive_load_unit=capacitance_unit,
        **thresholds,
    )


# Liberty cells

@dataclass(frozen=True)
class Timing:
    related_pin: str
    timing_sense: str | None
    timing_type: str | None
    line: int


@dataclass(frozen=True)
class LibertyPin:
    name: str
    direction: str
    function: str | None
    three_state: str | None
    capacitance: float | None
    max_capacitance: float | None
    timing: tuple
    line: int
    lines: dict


@dataclass(frozen=True)
class LibertyCell:
    name: str
    path: Path
    line: int
    pins: dict


@dataclass(frozen=True)
class Liberty:
    path: Path
    header: LibertyHeader
    cells: dict


def _read_pin(path, group, name, header):
    attributes = group.attributes
    lines = {key: line for key, (text, line) in attributes.items()}

    def text(key):
        return attributes[key][0] if key in attributes else None

    def capacitance(key):
        if key not in attributes:
            return None
        value, line = attributes[key]
        return _number(path, line, key, value) * header.capacitive_load_unit

    direction = text("direction")
    if direction is None:
        raise KitError(f"{path}:{group.line}: pin {name} has no direction")
    pin_capacitance = capacitance("capacitance")
    max_capacitance = capacitance("max_capacitance")
    if direction == "input" and pin_capacitance is None:
        raise KitError(f"{path}:{group.line}: input pin {name} has no capacitance")
    if direction == "output" and max_capacitance is None:
        raise KitError(f"{path}:{group.line}: output pin {name} has no max_capacitance")

    timing = []
    for child in group.groups:
        if child.kind != "timing":
            continue
        if "related_pin" not in child.attributes:
            raise KitError(f"{path}:{child.line}: timing group of pin {name} has no related_pin")
        timing.append(Timing(
            related_pin=child.attributes["related_pin"][0],
            timing_sense=child.attributes.get("timing_sense", (None,))[0],
            timing_type=child.attributes.get("timing_type", (None,))[0],
            line=child.line,
        ))

    return LibertyPin(name, direction, text("function"), text("three_state"),
                      pin_capacitance, max_capacitance, tuple(timing), group.line, lines)


def _read_cell(text, path, cell, header):
    # Look for the name first, because a regular expression over the whole file is slow
    pattern = re.compile(r'[ \t]*cell[ \t]*\([ \t]*"?' + re.escape(cell) + r'"?[ \t]*\)')
    starts = []
    position = text.find(cell)
    while position >= 0:
        line_start = text.rfind("\n", 0, position) + 1
        if pattern.match(text, line_start) and line_start not in starts:
            starts.append(line_start)
        position = text.find(cell, position + 1)
    if not starts:
        raise KitError(f"{path}: no cell {cell}")
    line = text.count("\n", 0, starts[0]) + 1
    if len(starts) > 1:
        raise KitError(f"{path}:{line}: cell {cell} appears {len(starts)} times")

    tokens = _Tokens(text, path, starts[0], line)
    group = _parse_body(tokens, _group_head(tokens))

    pins = {}
    for child in group.groups:
        if child.kind in ("bus", "bundle"):
            raise KitError(f"{path}:{child.line}: {child.kind} groups are not read (cell {cell})")
        if child.kind != "pin":
            continue
        for name in child.names:
            if name in pins:
                raise KitError(f"{path}:{child.line}: pin {name} repeated in cell {cell}")
            pins[name] = _read_pin(path, child, name, header)
    return LibertyCell(cell, path, line, pins)


def read_liberty(kit, corner, cells):
    path = kit.liberty_path(corner.liberty_corner)
    header = read_header(path)
    if corner.shipped:
        _check_header(path, header, corner)

    key = _file_key(path)
    missing = [cell for cell in cells if (key, cell) not in _CELLS]
    if missing:
        text = path.read_text()
        for cell in missing:
            _CELLS[(key, cell)] = _read_cell(text, path, cell, header)
    return Liberty(path, header, {cell: _CELLS[(key, cell)] for cell in cells})
