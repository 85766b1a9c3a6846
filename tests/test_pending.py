from pathlib import Path

import pytest

from wavestc import cli, replay

CASES = Path(__file__).parent / "cases" / "pending"
ROOT = Path(__file__).resolve().parent.parent


def built_cells():
    return cli.configured_cells(ROOT / "signoff" / "wavestc.toml")


def project_arcs():
    from wavestc import characterise
    from wavestc.kit import Kit, read_corners, read_liberty

    kit = Kit()
    corners = read_corners(ROOT / "signoff" / "wavestc.limits.toml", kit)
    cells = {}
    for cell in built_cells():
        full = characterise.full_name(cell)
        liberty = read_liberty(kit, corners[0], [full])
        cells[cell] = [arc.name for arc in characterise.combinational_arcs(liberty.cells[full])]
    return cells, [corner.name for corner in corners]


def test_project_list_holds_no_unexplained_gate():
    arcs, corners = project_arcs()
    assert replay.unjustified_gates(ROOT / "signoff" / "pending", arcs, corners) == []


def test_gate_may_stand_for_a_cell_left_out_whole_at_a_corner():
    assert replay.unjustified_gates(CASES / "whole_cell_out", {"buf_8": ["A"]},
                                    ["tt_025C_1v80", "tt_125C_1v80"]) == []


def test_gate_may_not_stand_when_one_edge_is_out():
    problems = replay.unjustified_gates(CASES / "one_edge_out", {"buf_8": ["A"]},
                                        ["tt_025C_1v80", "tt_125C_1v80"])
    assert len(problems) == 1 and "not left out whole" in problems[0]


def test_swing_row_never_stands():
    problems = replay.unjustified_gates(CASES / "swing_on_list", {"buf_8": ["A"]}, ["tt_125C_1v80"])
    assert len(problems) == 1 and "transistor-only" in problems[0]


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
