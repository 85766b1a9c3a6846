from pathlib import Path

import pytest

from wavestc import cli, configuration, pending
from wavestc.kit import Kit, read_corners

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "wavestc.limits.toml"
SAMPLE_LIMITS = ROOT / "signoff" / "wavestc_sample.limits.toml"
CORNERS = ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95", "tt_n40C_1v80", "tt_125C_1v80"]
SAMPLE_CORNERS = ["tt_025C_1v80", "ff_n40C_1v95"]
BUILT = {"buf_8": ["A"], "nor2_8": ["A", "B"]}


def problems(case, arcs=BUILT):
    return pending.gate_problems(CASES / "pending" / case, pending.read_spec(LIMITS), arcs, CORNERS)


def sample_problems(case, arcs=BUILT):
    return pending.gate_problems(CASES / "pending" / case, pending.read_spec(SAMPLE_LIMITS), arcs,
                                 SAMPLE_CORNERS, "wavestc_sample")


def unreached(case):
    runs = {"wavestc": pending.read_spec(LIMITS), "wavestc_sample": pending.read_spec(SAMPLE_LIMITS)}
    return pending.unreached_rows(CASES / "pending" / case, runs)


def project_arcs():
    kit = Kit()
    corners = read_corners(LIMITS, kit)
    cells = cli.configured_cells(ROOT / "signoff" / "wavestc.toml")
    return cli._arcs_by_cell(kit, cells, corners[0]), [corner.name for corner in corners]


# The project's own list

def test_project_list_holds_no_unexplained_gate():
    arcs, corners = project_arcs()
    assert pending.gate_problems(ROOT / "signoff" / "pending", pending.read_spec(LIMITS), arcs, corners) == []


def test_project_list_passes_the_list_check_of_both_runs():
    kit = Kit()
    arcs, _ = project_arcs()
    runs = cli._runs(configuration.read(configuration.SAMPLE))
    assert sorted(runs) == ["wavestc", "wavestc_sample"]
    assert cli.list_problems(ROOT / "signoff" / "pending", runs, kit, arcs) == []


def test_locked_rows_are_read_with_cell_quantity_and_corner():
    rows = {row.name: row for row in pending.read_spec(LIMITS)}
    assert rows["buf_8_two_pair_delay_ss_100C_1v60"] == pending.SpecRow(
        "buf_8_two_pair_delay_ss_100C_1v60", "buf_8", "two_pair_delay_ratio", ("ss_100C_1v60",), False)
    assert rows["nor2_8_arc_swing"].quantity == "arc_swing_pct"
    assert rows["mux2i_2_nonlinear_slew"].stretch
    for cell in BUILT:
        for corner in CORNERS:
            for what in ("delay", "slew"):
                assert rows[f"{cell}_two_pair_{what}_{corner}"].corners == (corner,)


# A corner's rows stand only where the cell is left out whole

def test_rows_of_a_corner_where_the_cell_is_left_out_whole_stand():
    assert problems("whole_cell_out") == []


def test_row_of_a_corner_with_a_released_edge_is_refused():
    found = problems("released_edge")
    assert len(found) == 1
    assert "buf_8 has released edges at tt_125C_1v80: A fall" in found[0]


def test_edge_left_out_at_another_corner_does_not_count():
    found = problems("edge_out_elsewhere")
    assert len(found) == 1
    assert "covers buf_8_two_pair_slew_tt_125C_1v80" in found[0] and found[0].endswith(": A fall")


# One corner to a row

def test_wildcard_over_one_corner_stands():
    assert problems("one_corner_wildcard") == []


def test_wildcard_over_two_corners_is_refused():
    found = problems("two_corner_wildcard")
    assert found == [f"{CASES / 'pending' / 'two_corner_wildcard'}:2: wavestc:spec:buf_8_two_pair_delay_tt_*25C_1v80 "
                     "reaches the rows of 2 corners (tt_025C_1v80, tt_125C_1v80)"]


def test_two_pair_row_without_a_corner_is_refused():
    found = problems("no_corner")
    assert len(found) == 1 and found[0].endswith("wavestc:spec:buf_8_two_pair_delay names no row of the specification")


# Rows that never stand

def test_settling_row_never_stands():
    found = problems("settling_on_list")
    assert len(found) == 1 and "buf_8_two_pair_settling, which never stands" in found[0]


def test_swing_row_never_stands():
    found = problems("swing_on_list")
    assert len(found) == 1 and "buf_8_arc_swing, which never stands" in found[0]


def test_stretch_row_never_stands_as_a_signoff_key():
    found = problems("stretch_on_list")
    assert len(found) == 2 and all("a stretch row that fails nothing" in line for line in found)


def test_wildcard_over_a_built_cell_is_refused_on_every_count():
    found = problems("wildcard_gate")
    assert sum("never stands" in line for line in found) == 2
    assert sum("stretch row" in line for line in found) == 4
    assert sum("reaches the rows of 5 corners" in line for line in found) == 1
    assert len(found) == 7


def test_rows_of_unbuilt_cells_and_own_keys_stand():
    assert problems("clean") == []


def test_unbuilt_cell_is_judged_once_built():
    assert len(problems("clean", BUILT | {"clkbuf_4": ["A"]})) > 0


# The full run and CI's sample

def test_project_list_holds_no_unexplained_gate_in_the_sample():
    arcs, _ = project_arcs()
    assert pending.gate_problems(ROOT / "signoff" / "pending", pending.read_spec(SAMPLE_LIMITS), arcs,
                                 SAMPLE_CORNERS, "wavestc_sample") == []


def test_project_list_reaches_a_row_of_every_run_it_names():
    assert unreached(ROOT / "signoff" / "pending") == []


def test_rows_of_a_corner_in_both_runs_stand_in_both():
    assert problems("sample_whole_cell_out") == []
    assert sample_problems("sample_whole_cell_out") == []
    assert unreached("sample_whole_cell_out") == []


def test_row_of_a_corner_outside_the_sample_is_left_alone_there():
    assert problems("outside_sample") == []
    assert sample_problems("outside_sample") == []
    assert unreached("outside_sample") == []


def test_released_edge_is_refused_in_the_sample_as_well():
    found = sample_problems("sample_released_edge")
    assert len(found) == 1 and "buf_8 has released edges at ff_n40C_1v95: A fall" in found[0]
    assert len(problems("sample_released_edge")) == 1


def test_row_keyed_for_both_runs_but_outside_the_sample_is_refused():
    path = CASES / "pending" / "outside_sample_for_both"
    assert unreached("outside_sample_for_both") == [
        f"{path}:2: wavestc*:spec:buf_8_two_pair_delay_tt_125C_1v80 reaches no spec row of wavestc_sample"]


def test_row_whose_key_covers_neither_run_is_refused():
    path = CASES / "pending" / "neither_run"
    assert unreached("neither_run") == [
        f"{path}:2: wavestc_full:spec:buf_8_two_pair_delay_tt_125C_1v80 names neither run (wavestc, wavestc_sample)",
        f"{path}:3: wavestc_sample:spec:buf_8_two_pair_slew_tt_125C_1v80 reaches no spec row of wavestc_sample"]


def test_own_keys_are_not_judged_as_runs():
    assert unreached("clean") == []


def test_row_keyed_for_one_run_where_both_hold_it_is_refused():
    path = CASES / "pending" / "one_run_only"
    assert unreached("one_run_only") == [
        f"{path}:2: wavestc_sample:spec:buf_8_two_pair_delay_tt_025C_1v80 reaches "
        "buf_8_two_pair_delay_tt_025C_1v80, which wavestc also holds, but does not name wavestc",
        f"{path}:3: wavestc:spec:buf_8_two_pair_slew_tt_025C_1v80 reaches "
        "buf_8_two_pair_slew_tt_025C_1v80, which wavestc_sample also holds, but does not name wavestc_sample"]


def test_keys_are_read_as_signoff_reads_them():
    path = CASES / "pending" / "odd_keys"
    assert unreached("odd_keys") == [
        f"{path}:2: wavestc?sample:spec:buf_8_two_pair_delay_tt_025C_1v80 names neither run "
        "(wavestc, wavestc_sample)",
        f"{path}:3: wavestc names no check",
        f"{path}:4: *:spec:buf_8_two_pair_delay_tt_125C_1v80 reaches no spec row of wavestc_sample",
        f"{path}:5: wavestc:spec:buf_8_two_pair_delay_tt_125C_1v80:x reaches no spec row of wavestc"]


@pytest.mark.parametrize("pattern, text, expected", [
    ("wavestc*", "wavestc_sample", True), ("wavestc*", "wavestc", True), ("wavestc", "wavestc_sample", False),
    ("wavestc?sample", "wavestc_sample", False), ("wavestc[_]sample", "wavestc_sample", False),
    ("*_tt_*", "buf_8_two_pair_delay_tt_125C_1v80", True)])
def test_only_a_star_is_a_wildcard(pattern, text, expected):
    assert pending.matches(pattern, text) is expected


# Garbled and missing inputs

def test_row_without_reason_fails():
    with pytest.raises(pending.PendingError, match="no reason"):
        problems("no_reason")


def test_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="missing"):
        pending.gate_problems(tmp_path / "pending", pending.read_spec(LIMITS), BUILT, CORNERS)
    with pytest.raises(pending.PendingError, match="missing"):
        pending.unreached_rows(tmp_path / "pending", {"wavestc": pending.read_spec(LIMITS)})


@pytest.mark.parametrize("case, message", [
    ("figure_without_quantity.toml", "has no figure BENCH_CELL.QUANTITY"),
    ("no_rows.toml", "no \\[\\[spec\\]\\] row"),
    ("broken.toml", "broken.toml: "),
    ("absent.toml", "missing"),
])
def test_garbled_or_missing_specification_fails(case, message):
    with pytest.raises(pending.PendingError, match=message):
        pending.read_spec(CASES / "spec" / case)
