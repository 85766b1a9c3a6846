"""Second reading of a written IBIS file, by pyibis-ami and eda-ibis-parser."""

from __future__ import annotations

from pathlib import Path

from wavestc import ibis

TABLES = ("pulldown", "pullup", "gnd_clamp", "power_clamp")
EDGES = (("Rising Waveform", "rising"), ("Falling Waveform", "falling"))


class IBISCheckError(ValueError):
    pass


def _parse(path: Path) -> dict:
    try:
        from pyibisami.ibis.parser import parse_ibis_file
    except ImportError as err:
        raise IBISCheckError(f"{path}: pyibis-ami is not installed: {err}") from None
    try:
        text = path.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as err:
        raise IBISCheckError(f"{path}: cannot be read: {err}") from None

    # Anything the parser throws is a failed check, not a crash of the caller
    try:
        message, parsed = parse_ibis_file(text)
    except Exception as err:
        raise IBISCheckError(f"{path}: pyibis-ami: {type(err).__name__}: {err}") from None
    if not parsed:
        raise IBISCheckError(f"{path}: pyibis-ami: {message} ({_our_view(path)})")
    return parsed


def _our_view(path: Path) -> str:
    # pyibis-ami points at the start of the [Model] it gave up on, our reader at the row
    try:
        ibis.read(path)
    except ValueError as err:
        return f"our reader: {err}"
    return "our reader accepts it"


def _their_models(parsed: dict) -> dict:
    models = {}
    for name, model in parsed["models"].items():
        curves = model.iv_data.curves if model.iv_data else {}
        models[name] = {table: len(curves[table].v) for table in TABLES if table in curves}
    return models


def _our_models(component: ibis.Component) -> dict:
    models = {}
    for model in component.models:
        models[model.name] = {table: len(getattr(model, table)[0]) for table in TABLES
                              if getattr(model, table) is not None}
    for pin, _, name in component.pins:
        if pin in component.inputs:
            models[name] = {}
    return models


# Waveform tables by eda-ibis-parser

def _parse_edges(path: Path) -> dict:
    """Every [Model] block with its waveform blocks, as eda-ibis-parser reads them.

    The rows stay text here and are converted in the comparison, so that a
    number our reader rejects is reported by our reader, with its line.
    """
    try:
        from ibis_parser import IBISError, IBISParser
    except ImportError as err:
        raise IBISCheckError(f"{path}: eda-ibis-parser is not installed: {err}") from None

    try:
        parser = IBISParser(str(path))
        parser.reader()
        blocks = parser.get_blocks("Model", quiet=True)
    except Exception as err:
        # IBISError names itself in its text
        reason = str(err) if isinstance(err, IBISError) else f"{type(err).__name__}: {err}"
        raise IBISCheckError(f"{path}: eda-ibis-parser: {reason} ({_our_view(path)})") from None

    models = {}
    for block in blocks:
        if block.title in models:
            raise IBISCheckError(f"{path}: eda-ibis-parser finds [Model] {block.title} twice")
        models[block.title] = {keyword: block.get_blocks(keyword, quiet=True)
                               for keyword, _ in EDGES}
    return models


def _node(block, name: str):
    # IBIS sub-parameter names are case blind, the parser's attribute names are not
    found = [node for node in block.nodes if node.name.lower() == name.lower()]
    return found[0] if len(found) == 1 else None


def _number(text: str, where: str) -> float:
    from ibis_parser import IBISParser

    try:
        return IBISParser.string2float(text, die_on_error=True)
    except Exception as err:
        raise IBISCheckError(f"{where}: eda-ibis-parser cannot read {text!r}: {err}") from None


def _digits(value: float) -> str:
    return f"{value:.7e}"


def _compare_table(block, waveform: ibis.Waveform, where: str):
    for name, ours in (("R_fixture", waveform.r_fixture), ("V_fixture", waveform.v_fixture)):
        node = _node(block, name)
        if node is None:
            raise IBISCheckError(f"{where}: eda-ibis-parser finds no single {name}")
        theirs = _number(node.get(), where)
        if _digits(theirs) != _digits(ours):
            raise IBISCheckError(f"{where}: {name} {_digits(theirs)} by eda-ibis-parser "
                                 f"but {_digits(ours)} by our reader")

    table = _node(block, "table")
    rows = table.content if table is not None else []
    if len(rows) != len(waveform.time):
        raise IBISCheckError(f"{where}: {len(rows)} rows by eda-ibis-parser "
                             f"but {len(waveform.time)} by our reader")

    for index, (row, time, voltage) in enumerate(zip(rows, waveform.time, waveform.voltage)):
        at = f"{where}: row {index + 1}"
        theirs = [_digits(_number(text, at)) for text in row[:2]]
        ours = [_digits(time), _digits(voltage)]
        if theirs != ours:
            raise IBISCheckError(f"{at}: time and V(typ) {' '.join(theirs)} by eda-ibis-parser "
                                 f"but {' '.join(ours)} by our reader")


def _compare_edges(path: Path, edges: dict, component: ibis.Component) -> dict:
    ours = {model.name: model for model in component.models}
    inputs = {name for pin, _, name in component.pins if pin in component.inputs}
    if sorted(edges) != sorted(set(ours) | inputs):
        raise IBISCheckError(f"{path}: [Model] blocks by eda-ibis-parser {sorted(edges)} "
                             f"but by our reader {sorted(set(ours) | inputs)}")

    summary = {}
    for name, blocks in edges.items():
        summary[name] = {}
        for keyword, attribute in EDGES:
            waveforms = getattr(ours[name], attribute) if name in ours else []
            if len(blocks[keyword]) != len(waveforms):
                raise IBISCheckError(f"{path}: [Model] {name}: {len(blocks[keyword])} "
                                     f"[{keyword}] tables by eda-ibis-parser "
                                     f"but {len(waveforms)} by our reader")
            for index, (block, waveform) in enumerate(zip(blocks[keyword], waveforms)):
                line = block.line_number_range[0]
                where = f"{path}: [Model] {name}: [{keyword}] {index + 1} at line {line}"
                _compare_table(block, waveform, where)
            summary[name][keyword] = [len(waveform.time) for waveform in waveforms]
    return summary


def check(path) -> dict:
    """Read one IBIS file with pyibis-ami and eda-ibis-parser and compare both with our reader.

    pyibis-ami skips the waveform tables, so their rows are compared with
    eda-ibis-parser alone.
    """
    path = Path(path)
    parsed = _parse(path)
    components = list(parsed["components"])
    if len(components) != 1:
        raise IBISCheckError(f"{path}: pyibis-ami finds {len(components)} components, not 1")
    theirs = {"component": components[0], "models": _their_models(parsed)}
    edges = _parse_edges(path)

    try:
        component = ibis.read(path)
    except ValueError as err:
        raise IBISCheckError("pyibis-ami and eda-ibis-parser parse a file "
                             f"our reader rejects: {err}") from None
    ours = {"component": component.component, "models": _our_models(component)}

    for key in ("component", "models"):
        if theirs[key] != ours[key]:
            raise IBISCheckError(f"{path}: {key} read by pyibis-ami {theirs[key]} "
                                 f"but by our reader {ours[key]}")
    waveforms = _compare_edges(path, edges, component)
    return {**theirs, "waveforms": waveforms, "warnings": list(parsed["warnings"])}


# Files of a build

def check_written(path, component: str, drivers: list[str], inputs: list[str],
                  iv_rows: int = ibis.IV_ROWS, waveform_rows: int = ibis.WAVEFORM_ROWS) -> str:
    """check() of one written file, and what the writer promises for its cell.

    That is the cell's name, a driver model for every arc with both I-V tables
    and both edges, an input model for every input pin, and row counts within
    the IBIS limits.
    """
    path = Path(path)
    result = check(path)
    if result["component"] != component:
        raise IBISCheckError(f"{path}: [Component] {result['component']}, expected {component}")
    expected = sorted(drivers + inputs)
    if sorted(result["models"]) != expected:
        raise IBISCheckError(f"{path}: models {sorted(result['models'])}, expected {expected}")

    for name in drivers:
        tables = result["models"][name]
        for table in ("pulldown", "pullup"):
            count = tables.get(table, 0)
            if not 2 <= count <= iv_rows:
                raise IBISCheckError(f"{path}: [Model] {name}: {count} [{table}] rows, "
                                     f"not 2 to {iv_rows}")
        for keyword, counts in result["waveforms"][name].items():
            if not counts:
                raise IBISCheckError(f"{path}: [Model] {name} has no [{keyword}]")
            for count in counts:
                if not 2 <= count <= waveform_rows:
                    raise IBISCheckError(f"{path}: [Model] {name}: {count} [{keyword}] rows, "
                                         f"not 2 to {waveform_rows}")
    return (f"{path}: {component}, {len(drivers)} driver and {len(inputs)} input models, "
            f"the same in both readers")


def check_build(root, expected) -> tuple[list[str], list[str]]:
    """Every written file of a build; expected holds (corner, cell, component, drivers, inputs).

    Returns the lines of the files that pass and the problems of those that
    do not, so that one bad file does not hide the rest.
    """
    passed, problems = [], []
    for corner, cell, component, drivers, inputs in expected:
        path = Path(root) / "ibis" / corner / f"{cell}.ibs"
        try:
            passed.append(check_written(path, component, drivers, inputs))
        except IBISCheckError as error:
            problems.append(str(error))
    if not expected:
        problems.append(f"{root}: no files to check")
    return passed, problems
