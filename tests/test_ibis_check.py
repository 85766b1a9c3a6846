"""Tests of the second reading of IBIS files, by pyibis-ami and eda-ibis-parser."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from wavestc import ibis
from wavestc.ibis_check import IBISCheckError, check

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "ibis" / "tt_025C_1v80"
CASES = ROOT / "tests" / "cases" / "ibis"
SMALL = {"small_A": {"pulldown": 7, "pullup": 6}, "small_A_in": {}}
SMALL_EDGES = {"small_A": {"Rising Waveform": [6, 6], "Falling Waveform": [6, 6]},
               "small_A_in": {"Rising Waveform": [], "Falling Waveform": []}}


@pytest.mark.parametrize("cell, drivers", [("buf_8", ["A"]), ("nor2_8", ["A", "B"])])
def test_written_files(cell, drivers):
    result = check(BUILT / f"{cell}.ibs")

    assert result["component"] == f"sky130_fd_sc_hd__{cell}"
    names = [f"{cell}_{pin}" for pin in drivers]
    assert sorted(result["models"]) == sorted(names + [f"{name}_in" for name in names])
    for name in names:
        rows = result["models"][name]
        assert sorted(rows) == ["pulldown", "pullup"]
        assert all(2 <= count <= ibis.IV_ROWS for count in rows.values())
        for counts in result["waveforms"][name].values():
            assert counts and all(2 <= count <= ibis.WAVEFORM_ROWS for count in counts)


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


def test_every_written_file_reads_the_same_in_both_readers():
    from wavestc import cli
    from wavestc.kit import read_corners

    corners = [corner.name for corner in read_corners(ROOT / "signoff" / "wavestc.limits.toml")]
    cells = cli.configured_cells(ROOT / "signoff" / "wavestc.toml")
    for corner in corners:
        for cell in cells:
            check(ROOT / "build" / "ibis" / corner / f"{cell}.ibs")
