from pathlib import Path

import pytest

from wavestc import cli, replay

CASES = Path(__file__).parent / "cases" / "pending"
ROOT = Path(__file__).resolve().parent.parent


def built_cells():
    return cli.configured_cells(ROOT / "signoff" / "wavestc.toml")


def test_project_list_holds_no_gate_of_a_built_cell():
    assert replay.gated_rows_on_list(ROOT / "signoff" / "pending", built_cells()) == []


def test_row_that_waives_a_gate_at_every_corner_is_found():
    found = replay.gated_rows_on_list(CASES / "gate_on_list", ["buf_8", "nor2_8"])
    assert len(found) == 1 and "buf_8_two_pair_delay" in found[0]


def test_wildcard_reaching_a_swing_row_is_found():
    found = replay.gated_rows_on_list(CASES / "wildcard_gate", ["buf_8", "nor2_8"])
    assert {row.split("covers ")[1] for row in found} == {
        f"nor2_8_{figure}" for figure in replay.GATED_FIGURES}


def test_one_pair_rows_and_unbuilt_cells_may_stand():
    assert replay.gated_rows_on_list(CASES / "clean", ["buf_8", "nor2_8"]) == []


def test_row_without_reason_fails():
    with pytest.raises(replay.BenchError, match="no reason"):
        replay.gated_rows_on_list(CASES / "no_reason", ["buf_8"])


def test_missing_list_fails(tmp_path):
    with pytest.raises(replay.BenchError, match="missing"):
        replay.gated_rows_on_list(tmp_path / "pending", ["buf_8"])
