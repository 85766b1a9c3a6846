import pytest

from wavestc import cli

PARTS = dict.fromkeys(cli.PARTS, 0.0)


def row(**values):
    return PARTS | values | {"processes": 0}


# Per-arc worst: characterisation 6 s (b, with its one-pair fits), replay 6 s (a), model 1 s
TABLE = {
    ("a", "x"): row(iv=1, ac=1, vt=2, plan=1, transistor=4, model=1),
    ("b", "x"): row(iv=8, onepair=4, transistor=6, model=2),
    ("a", "y"): row(fit=2, transistor=3),
}
ARCS = {"a": 1, "b": 2, "c": 3}


@pytest.mark.parametrize("order", [1, -1])
def test_projection_against_hand_calculation(order):
    table = dict(list(TABLE.items())[::order])
    found = cli.project(table, ARCS, ["x", "y"], 60.0, 4)
    # measured 4 + 12 + 2, then b at y and c at both corners at 6 s per arc
    assert found.characterisation == pytest.approx(18 + 6 * 2 + 6 * 3 * 2, rel=1e-12)
    assert found.replay == pytest.approx(17 + 6 * 2 + 6 * 3 * 2, rel=1e-12)
    assert found.faults == pytest.approx(4 * 3 * (6 + 1), rel=1e-12)
    assert found.minutes == pytest.approx((60 + (66 + 65 + 84) / 2) / 60, rel=1e-12)
    assert found.estimated == (("b", "y"), ("c", "x"), ("c", "y"))


def test_one_corner_takes_only_its_rows():
    table = {key: value for key, value in TABLE.items() if key[0] == "a"}
    found = cli.project(table, {"a": 1}, ["y"], 0.0, 1)
    assert (found.characterisation, found.replay, found.estimated) == (2.0, 3.0, ())
    # the worst per arc still comes from every corner measured: 4 s of characterisation and 1 s of model at x
    assert found.faults == pytest.approx(5.0, rel=1e-12)


def test_arcs_bench_counts_with_the_replay():
    table = {("a", "x"): row(iv=1, arcs=2, transistor=3)}
    found = cli.project(table, {"a": 1}, ["x"], 0.0, 0)
    assert (found.characterisation, found.replay) == (1.0, 5.0)
    assert cli._part("arcs_buf_8__tt_025C_1v80") == ("arcs", "buf_8", "tt_025C_1v80")
    assert cli._part("replay_buf_8__tt_025C_1v80__line_z1__model") == ("model", "buf_8", "tt_025C_1v80")
    assert cli._part("buf_8__tt_025C_1v80__iv") == ("iv", "buf_8", "tt_025C_1v80")


def test_one_pair_fits_count_with_the_characterisation():
    table = {("a", "x"): row(iv=1, fit=2, onepair=3, transistor=4)}
    found = cli.project(table, {"a": 1}, ["x"], 0.0, 0)
    assert (found.characterisation, found.replay) == (6.0, 4.0)
    assert cli._part("onepair_buf_8__tt_025C_1v80") == ("onepair", "buf_8", "tt_025C_1v80")


def just(minutes):
    # Everything on the two cores, nothing serial
    return cli.Projection(minutes * 60 * cli.CI_CORES, 0.0, 0.0, 0.0, ())


def test_sample_budget_at_and_just_past():
    assert just(cli.CI_MINUTES).within
    assert not just(cli.CI_MINUTES + 0.01).within


def test_nothing_measured_fails():
    with pytest.raises(ValueError, match="nothing was measured"):
        cli.project({}, ARCS, ["x"], 0.0, 1)


def test_measured_cell_without_an_arc_count_fails():
    with pytest.raises(KeyError, match="'b'"):
        cli.project(TABLE, {"a": 1, "c": 3}, ["x"], 0.0, 1)
