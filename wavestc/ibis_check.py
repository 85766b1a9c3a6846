"""Second reading of a written IBIS file, by the parser of pyibis-ami."""

from __future__ import annotations

from pathlib import Path

from wavestc import ibis

TABLES = ("pulldown", "pullup", "gnd_clamp", "power_clamp")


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


def check(path) -> dict:
    """Parse one IBIS file with pyibis-ami and compare it with our own reader.

    pyibis-ami skips the waveform tables, so their rows are read by our own
    reader alone.
    """
    path = Path(path)
    parsed = _parse(path)
    components = list(parsed["components"])
    if len(components) != 1:
        raise IBISCheckError(f"{path}: pyibis-ami finds {len(components)} components, not 1")
    theirs = {"component": components[0], "models": _their_models(parsed)}

    try:
        component = ibis.read(path)
    except ValueError as err:
        raise IBISCheckError(f"pyibis-ami accepts a file our reader rejects: {err}") from None
    ours = {"component": component.component, "models": _our_models(component)}

    for key in ("component", "models"):
        if theirs[key] != ours[key]:
            raise IBISCheckError(f"{path}: {key} read by pyibis-ami {theirs[key]} "
                                 f"but by our reader {ours[key]}")
    return {**theirs, "warnings": list(parsed["warnings"])}
