"""Tests of the second reading of IBIS files, by pyibis-ami and eda-ibis-parser."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from wavestc import ibis
from wavestc.ibis_check import IBISCheckError, check, check_build, check_written

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ibis"
SMALL = {"small_A": {"pulldown": 7, "pullup": 6}, "small_A_in": {}}
SMALL_EDGES = {"small_A": {"Rising Waveform": [6, 6], "Falling Waveform": [6, 6]},
               "small_A_in": {"Rising Waveform": [], "Falling Waveform": []}}


def test_small_file():
    result = check(CASES / "small.ibs")
    assert result["component"] == "synthetic"
    assert result["models"] == SMALL
    assert result["waveforms"] == SMALL_EDGES


def test_garbled_cell():
    with pytest.raises(IBISCheckError, match=r"garbled\.ibs: pyibis-ami: .*line 39: \[Pulldown\]"):
        check(CASES / "garbled.ibs")


def test_garbled_waveform(tmp_path):
    # pyibis-ami skips waveform tables and eda-ibis-parser keeps rows as text until the
    # comparison, so our own reader is the first to refuse this one
    path = tmp_path / "small.ibs"
    text = (CASES / "small.ibs").read_text()
    old = "  4.0000000e-10   7.5000000e-01"
    assert text.count(old) == 2
    path.write_text(text.replace(old, "  4.0000000e-10   7.5x00000e-01", 1))

    with pytest.raises(IBISCheckError, match="our reader rejects"):
        check(path)


def test_missing_file(tmp_path):
    with pytest.raises(IBISCheckError, match="absent.ibs"):
        check(tmp_path / "absent.ibs")


def test_missing_package(monkeypatch):
    monkeypatch.setitem(sys.modules, "pyibisami.ibis.parser", None)
    with pytest.raises(IBISCheckError, match="pyibis-ami is not installed"):
        check(CASES / "small.ibs")


def test_missing_waveform_parser(monkeypatch):
    monkeypatch.setitem(sys.modules, "ibis_parser", None)
    with pytest.raises(IBISCheckError, match="eda-ibis-parser is not installed"):
        check(CASES / "small.ibs")


# IBIS's kilo is a lower-case k, which eda-ibis-parser 0.1.1 drops as a unit
@pytest.mark.parametrize("new, message", [
    ("7.5000000e-04k", r"time and V\(typ\) 4.0000000e-10 7.5000000e-04 by eda-ibis-parser "
                       r"but 4.0000000e-10 7.5000000e-01 by our reader"),
    ("+7.5000000e-01", r"eda-ibis-parser cannot read '\+7.5000000e-01'"),
])
def test_changed_waveform_row(tmp_path, new, message):
    path = tmp_path / "small.ibs"
    text = (CASES / "small.ibs").read_text()
    old = "  4.0000000e-10   7.5000000e-01"
    path.write_text(text.replace(old, old.replace("7.5000000e-01", new), 1))

    with pytest.raises(IBISCheckError, match=r"\[Model\] small_A: \[Rising Waveform\] 1 at line 59: "
                                             r"row 3: " + message):
        check(path)


@pytest.mark.parametrize("keep_rest, message", [
    (True, r"small\.ibs: eda-ibis-parser: IBISError: Unexpected line '1.0000000e-09   1.5' "
           r"in \[Rising Waveform\] at line 70 .*\(our reader: .*line 70"),
    (False, r"small\.ibs: pyibis-ami: .*\[End\]"),
])
def test_waveform_cut_short(tmp_path, keep_rest, message):
    path = tmp_path / "small.ibs"
    text = (CASES / "small.ibs").read_text()
    last = "  1.0000000e-09   1.5000000e+00              NA              NA\n"
    start = text.index(last)
    rest = text[start + len(last):] if keep_rest else ""
    path.write_text(text[:start] + last[:21] + "\n" + rest)

    with pytest.raises(IBISCheckError, match=message):
        check(path)


def _fewer_rows(component):
    v, i = component.models[0].pulldown
    component.models[0].pulldown = (v[:-1], i[:-1])


def _more_rows(component):
    v, i = component.models[0].pulldown
    component.models[0].pulldown = (np.append(v, 4.5), np.append(i, i[-1]))


def _read_changed(monkeypatch, change):
    # our reader returns the file with one change, so the two readers disagree
    read = ibis.read

    def changed(path):
        component = read(path)
        change(component)
        return component

    monkeypatch.setattr(ibis, "read", changed)


def _no_input(component):
    component.inputs = {}


def _renamed(component):
    component.component = "nokit"


@pytest.mark.parametrize("change, key", [(_fewer_rows, "models"), (_more_rows, "models"),
                                         (_no_input, "models"), (_renamed, "component")])
def test_disagreement(monkeypatch, change, key):
    _read_changed(monkeypatch, change)
    with pytest.raises(IBISCheckError, match=f"small.ibs: {key} read by pyibis-ami"):
        check(CASES / "small.ibs")


def _no_falling(component):
    component.models[0].falling.pop()


def _other_fixture(component):
    component.models[0].rising[1].r_fixture = 500.0


def _short_waveform(component):
    waveform = component.models[0].falling[0]
    waveform.time, waveform.voltage = waveform.time[:-1], waveform.voltage[:-1]


def _later_row(component):
    component.models[0].rising[0].time[-1] *= 1.0000001


@pytest.mark.parametrize("change, message", [
    (_no_falling, r"small_A: 2 \[Falling Waveform\] tables by eda-ibis-parser but 1"),
    (_other_fixture, r"\[Rising Waveform\] 2 at line 72: R_fixture 6.0000000e\+02 by "
                     r"eda-ibis-parser but 5.0000000e\+02"),
    (_short_waveform, r"\[Falling Waveform\] 1 at line 85: 6 rows by eda-ibis-parser but 5"),
    (_later_row, r"\[Rising Waveform\] 1 at line 59: row 6: time and V\(typ\) "
                 r"1.0000000e-09 1.5000000e\+00 by eda-ibis-parser but 1.0000001e-09"),
])
def test_waveform_disagreement(monkeypatch, change, message):
    _read_changed(monkeypatch, change)
    with pytest.raises(IBISCheckError, match=message):
        check(CASES / "small.ibs")


# Files of a build

SMALL_MODELS = (["small_A"], ["small_A_in"])


def build_tree(root, corners):
    for corner in corners:
        folder = root / "ibis" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "small.ibs", folder / "small.ibs")


def expected(corners, component="synthetic", models=SMALL_MODELS):
    return [(corner, "small", component, *models) for corner in corners]


def test_build_passes(tmp_path):
    build_tree(tmp_path, ["tt_025C_1v80", "ss_100C_1v60"])
    passed, problems = check_build(tmp_path, expected(["tt_025C_1v80", "ss_100C_1v60"]))
    assert problems == []
    assert len(passed) == 2
    assert passed[1].endswith("ss_100C_1v60/small.ibs: synthetic, 1 driver and 1 input models, "
                              "the same in both readers")


def test_missing_file_fails_and_the_rest_are_checked(tmp_path):
    build_tree(tmp_path, ["tt_025C_1v80"])
    passed, problems = check_build(tmp_path, expected(["ss_100C_1v60", "tt_025C_1v80"]))
    assert len(passed) == 1 and "tt_025C_1v80" in passed[0]
    assert len(problems) == 1
    assert "ss_100C_1v60/small.ibs: cannot be read" in problems[0]


def test_nothing_to_check_fails(tmp_path):
    passed, problems = check_build(tmp_path, [])
    assert passed == [] and problems == [f"{tmp_path}: no files to check"]


def test_garbled_file_in_a_build_fails(tmp_path):
    folder = tmp_path / "ibis" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "garbled.ibs", folder / "small.ibs")
    _, problems = check_build(tmp_path, expected(["tt_025C_1v80"]))
    assert len(problems) == 1 and "pyibis-ami" in problems[0]


@pytest.mark.parametrize("component, models, message", [
    ("nokit", SMALL_MODELS, r"\[Component\] synthetic, expected nokit"),
    ("synthetic", (["small_A", "small_B"], ["small_A_in"]),
     r"models \['small_A', 'small_A_in'\], expected \['small_A', 'small_A_in', 'small_B'\]"),
    ("synthetic", (["small_A"], []), r"models .*, expected \['small_A'\]"),
])
def test_written_file_is_not_what_the_cell_needs(component, models, message):
    with pytest.raises(IBISCheckError, match=message):
        check_written(CASES / "small.ibs", component, *models)


# small.ibs has 7 [Pulldown] and 6 [Pullup] rows, and 6 rows in each waveform table
@pytest.mark.parametrize("iv_rows, waveform_rows, message", [
    (7, 6, None),
    (6, 6, r"\[Model\] small_A: 7 \[pulldown\] rows, not 2 to 6"),
    (7, 5, r"\[Model\] small_A: 6 \[Rising Waveform\] rows, not 2 to 5"),
])
def test_row_limits_at_and_just_past(iv_rows, waveform_rows, message):
    def run():
        return check_written(CASES / "small.ibs", "synthetic", *SMALL_MODELS, iv_rows, waveform_rows)

    if message is None:
        assert run().endswith("the same in both readers")
    else:
        with pytest.raises(IBISCheckError, match=message):
            run()


def test_driver_without_a_rising_waveform_fails(tmp_path):
    path = tmp_path / "small.ibs"
    text = (CASES / "small.ibs").read_text()
    start, end = text.index("[Rising Waveform]"), text.index("[Falling Waveform]")
    path.write_text(text[:start] + text[end:])

    with pytest.raises(IBISCheckError, match=r"\[Model\] small_A has no \[Rising Waveform\]"):
        check_written(path, "synthetic", *SMALL_MODELS)


def test_command_on_an_empty_build_fails(tmp_path, monkeypatch, capsys):
    from wavestc import cli
    from wavestc.kit import LIMITS_PATH, read_corners

    monkeypatch.chdir(ROOT)
    count = len(cli.configured_cells()) * len(read_corners(LIMITS_PATH))
    assert cli.main(["--root", str(tmp_path), "ibis-check"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == f"IBIS check: 0 of {count} files pass"
    assert len(lines) == count + 1 and all(line.startswith("IBIS check: FAIL ") for line in lines[:-1])
    assert any(f"{tmp_path}/ibis/tt_025C_1v80/buf_8.ibs: cannot be read" in line for line in lines)
