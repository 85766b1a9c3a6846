from pathlib import Path

import pytest

from wavestc import configuration

CASES = Path(__file__).parent / "cases" / "configuration" / "signoff"


def test_cells_and_corners_come_from_the_included_files(kit):
    found = configuration.read(CASES / "small.toml")
    assert found.name == "small"
    assert found.cells == ("inv_2", "buf_8")
    assert found.limits == CASES / "small.limits.toml"
    assert found.corner_names(kit) == ["tt_025C_1v80", "tt_125C_1v80"]


def test_one_include_as_a_string_and_a_name_of_its_own(kit):
    found = configuration.read(CASES / "single.toml")
    assert (found.name, found.cells) == ("single_run", ("nor2_8",))
    assert found.corner_names(kit) == ["tt_025C_1v80", "tt_125C_1v80"]


def test_nested_includes_are_read_once_with_their_faults():
    found = configuration.read(CASES / "nested.toml")
    assert found.cells == ("inv_2", "buf_8")
    assert found.faults == ("first",)


def test_project_configurations(kit):
    full, sample = configuration.read(configuration.FULL), configuration.read(configuration.SAMPLE)
    assert (full.name, sample.name) == ("wavestc", "wavestc_sample")
    assert full.cells == sample.cells
    assert "inv_2" in full.cells
    assert sample.corner_names(kit) == ["tt_025C_1v80", "ff_n40C_1v95"]
    assert len(full.corner_names(kit)) == 5
    assert full.faults == sample.faults and len(full.faults) == 3


@pytest.mark.parametrize("case, message", [
    ("two_limits.toml", "2 of its files hold \\[\\[corner\\]\\] entries, not 1"),
    ("no_cells.toml", "no single \\[library\\] cells list"),
    ("foreign_cell.toml", "cell 'nokit__inv_2' is not a sky130_fd_sc_hd__\\* name"),
    ("absent_include.toml", "absent.toml: missing"),
    ("broken.toml", "broken.toml: "),
    ("absent.toml", "absent.toml: missing"),
    ("vars_name.toml", "name 'small_\\$variant' is not a plain name"),
    ("include_number.toml", "include is neither a path nor a list of paths"),
    ("empty_cell.toml", "cell 'sky130_fd_sc_hd__' is not a"),
])
def test_garbled_or_missing_configuration_fails(case, message):
    with pytest.raises(configuration.ConfigurationError, match=message):
        configuration.read(CASES / case)
