"""Tests of the pyibis-ami reading of IBIS files."""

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


def test_small_file():
    result = check(CASES / "small.ibs")
    assert result["component"] == "synthetic"
    assert result["models"] == SMALL


def test_garbled_cell():
    with pytest.raises(IBISCheckError, match=r"garbled\.ibs: pyibis-ami: .*line 39: \[Pulldown\]"):
        check(CASES / "garbled.ibs")


def test_garbled_waveform(tmp_path):
    # pyibis-ami skips waveform tables, so our own reader has to refuse this one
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


def _fewer_rows(component):
    v, i = component.models[0].pulldown
    component.models[0].pulldown = (v[:-1], i[:-1])


def _more_rows(component):
    v, i = component.models[0].pulldown
    component.models[0].pulldown = (np.append(v, 4.5), np.append(i, i[-1]))


def _no_input(component):
    component.inputs = {}


def _renamed(component):
    component.component = "nokit"


@pytest.mark.parametrize("change, key", [(_fewer_rows, "models"), (_more_rows, "models"),
                                         (_no_input, "models"), (_renamed, "component")])
def test_disagreement(monkeypatch, change, key):
    read = ibis.read

    def changed(path):
        component = read(path)
        change(component)
        return component

    monkeypatch.setattr(ibis, "read", changed)
    with pytest.raises(IBISCheckError, match=f"small.ibs: {key} read by pyibis-ami"):
        check(CASES / "small.ibs")


def test_every_written_file_reads_the_same_in_both_readers():
    from wavestc import cli
    from wavestc.kit import read_corners

    corners = [corner.name for corner in read_corners(ROOT / "signoff" / "wavestc.limits.toml")]
    cells = cli.configured_cells(ROOT / "signoff" / "wavestc.toml")
    for corner in corners:
        for cell in cells:
            check(ROOT / "build" / "ibis" / corner / f"{cell}.ibs")
