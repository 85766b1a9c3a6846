from pathlib import Path

import pytest

from wavestc import cli, pending

CASES = Path(__file__).parent / "cases" / "one_pair"
CORNER = "tt_025C_1v80"
OTHER = "ss_100C_1v60"
KNOWN = [CORNER, "ff_n40C_1v95", OTHER, "tt_n40C_1v80", "tt_125C_1v80"]
ARCS = {"buf_8": ["A"]}
RUN = "commit abc1234, signoff run signoff/wavestc.toml"


def records():
    return pending.read_records(CASES, ["buf_8"], [CORNER])


def indexes():
    return {("buf_8", CORNER): pending.read_index(CASES / "behavioural" / CORNER / "buf_8.json")}


def rows_of(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return pending.read_one_pair(path)


def clean_rows(*keep):
    return [row for row in pending.read_one_pair(CASES / "clean") if not keep or row.method in keep]


def check(rows, found=None, built=None, arcs=ARCS):
    return pending.one_pair_check(records() if found is None else found, indexes() if built is None else built,
                                  rows, [CORNER], KNOWN, arcs)


def row(method, missed=(), unextractable=(), cell="buf_8", corner=CORNER):
    return pending.OnePair(method, cell, corner, frozenset(missed), frozenset(unextractable), RUN)


# Rows of a clean run

def test_clean_case_has_no_problem():
    assert check(clean_rows()) == []


def test_rows_read_with_their_named_edges():
    linear, nonlinear = clean_rows()
    assert linear == row("linear", missed=[("A", "rise")])
    assert nonlinear == row("nonlinear", unextractable=[("A", "rise")])
    assert linear.key == f"one_pair:linear:buf_8/{CORNER}"


def test_written_rows_read_back_and_pass(tmp_path):
    written = pending.one_pair_rows(records(), indexes(), ["buf_8"], [CORNER], RUN)
    assert written == [
        f"one_pair:linear:buf_8/{CORNER}  A/rise delay ratio 1.00 (resistor_4), slew ratio 0.30 (resistor_4); {RUN}",
        f"one_pair:nonlinear:buf_8/{CORNER}  A/rise not extractable: fit failed, Ku passes 1.2 at 40 ps; {RUN}"]
    read = rows_of(tmp_path, "\n".join(written) + "\n")
    assert read == clean_rows()
    assert check(read) == []


def test_row_with_misses_and_edges_not_extractable_reads_back(tmp_path):
    entry = {"delay": (2.5, "line_z1"), "slew": (0.8, "rc_10_0p25")}
    text = pending.one_pair_row("nonlinear", "nor2_8", OTHER, {("B", "fall"): entry},
                                {("A", "rise"): "denominator 1e-06 A at 0.9 V"}, RUN)
    assert text == (f"one_pair:nonlinear:nor2_8/{OTHER}  A/rise not extractable: denominator 1e-06 A at 0.9 V; "
                    f"B/fall delay ratio 2.50 (line_z1), slew ratio 0.80 (rc_10_0p25); {RUN}")
    assert rows_of(tmp_path, text) == [row("nonlinear", [("B", "fall")], [("A", "rise")], "nor2_8", OTHER)]


@pytest.mark.parametrize("reason", ["", "first; second", "first\nsecond"])
def test_reason_that_would_not_read_back_is_refused(reason):
    with pytest.raises(pending.PendingError, match="cannot stand in a row"):
        pending.one_pair_row("linear", "buf_8", CORNER, {}, {("A", "rise"): reason}, RUN)


# Misses

def test_miss_with_no_row_is_a_problem():
    assert check(clean_rows("nonlinear")) == [f"linear buf_8/A/rise/{CORNER} misses but is not listed"]


def test_row_naming_an_edge_that_passes_is_a_problem():
    rows = [row("linear", [("A", "rise"), ("A", "fall")])] + clean_rows("nonlinear")
    assert check(rows) == [f"one_pair:linear:buf_8/{CORNER} names A/fall as a miss, but it now passes"]


def test_row_naming_an_edge_not_measured_is_a_problem():
    found = [r for r in records() if (r["method"], r["edge"]) != ("linear", "fall")]
    rows = [row("linear", [("A", "rise"), ("A", "fall")])] + clean_rows("nonlinear")
    assert check(rows, found) == [f"linear buf_8/A/fall/{CORNER} was not measured here",
                                  f"one_pair:linear:buf_8/{CORNER} names A/fall, which was not measured here"]


def test_row_naming_an_arc_the_cell_lacks_is_a_problem():
    rows = [row("linear", [("A", "rise"), ("Z", "rise")])] + clean_rows("nonlinear")
    assert check(rows) == [f"one_pair:linear:buf_8/{CORNER} names Z/rise, which is not an arc of buf_8"]


def test_row_of_a_cell_and_corner_with_nothing_to_list_must_go():
    found = [r for r in records() if (r["method"], r["edge"], r["load"]) != ("linear", "rise", "resistor_4")]
    assert check(clean_rows(), found) == [f"one_pair:linear:buf_8/{CORNER} now passes; remove its row"]


def test_just_past_the_bound_misses_and_at_the_bound_passes():
    worst = pending.worst_by_edge(records(), "linear")
    assert worst[("buf_8", "A", "rise", CORNER)]["delay"] == (1.0001, "resistor_4")
    assert worst[("buf_8", "A", "fall", CORNER)]["delay"] == (1.0, "resistor_4")
    assert worst[("buf_8", "A", "fall", CORNER)]["slew"] == (1.0, "resistor_10")
    assert set(pending.misses(worst)) == {("buf_8", "A", "rise", CORNER)}


@pytest.mark.parametrize("what", ["delay", "slew"])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(what, order):
    found = [{"method": "linear", "cell": "c", "arc": "A", "edge": "rise", "corner": CORNER, "load": load,
              "delay_ratio": 0.1, "slew_ratio": 0.1, f"{what}_ratio": value}
             for load, value in (("resistor_4", 0.9), ("line_z1", 0.7))][::order]
    assert pending.worst_by_edge(found, "linear")[("c", "A", "rise", CORNER)][what] == (0.9, "resistor_4")
    assert pending.worst_by_edge(found) == {}


# Edges the build could not extract

def test_edge_not_extractable_and_not_named_is_a_problem():
    assert check(clean_rows("linear")) == [f"nonlinear buf_8/A/rise/{CORNER} is not extractable but not listed"]


def test_edge_not_extractable_named_as_a_miss_is_a_problem():
    rows = clean_rows("linear") + [row("nonlinear", [("A", "rise")])]
    assert check(rows) == [f"one_pair:nonlinear:buf_8/{CORNER} names A/rise as a miss, but it is not extractable"]


def test_extracted_edge_named_as_not_extractable_is_a_problem():
    rows = [row("linear", [("A", "rise")], [("A", "fall")])] + clean_rows("nonlinear")
    assert check(rows) == [
        f"one_pair:linear:buf_8/{CORNER} names A/fall as not extractable, but the build extracted it"]


def test_records_of_an_edge_not_extractable_are_a_problem():
    stray = dict(records()[-1], edge="rise")
    assert check(clean_rows(), records() + [stray]) == [
        f"nonlinear buf_8/A/rise/{CORNER} has records, but the build could not extract it"]


# Missing and garbled inputs

def test_missing_index_fails(tmp_path):
    assert check(clean_rows(), built={}) == [
        f"buf_8 at {CORNER} has no index of the build, so no one_pair row is judged"]
    assert cli._indexes(tmp_path, ["buf_8"], [CORNER]) == {}
    with pytest.raises(pending.PendingError, match="missing"):
        pending.read_index(tmp_path / "buf_8.json")
    with pytest.raises(pending.PendingError, match="has no index of the build"):
        pending.one_pair_rows(records(), {}, ["buf_8"], [CORNER], RUN)


def test_index_without_one_pair_entries_fails():
    built = {("buf_8", CORNER): {"A": {edge: {"extractable": True, "reason": ""} for edge in ("rise", "fall")}}}
    found = check(clean_rows(), built=built)
    assert len(found) == 4 and all(line.endswith("has no one_pair entry in the index of the build") for line in found)


def test_garbled_index_fails(tmp_path):
    path = tmp_path / "buf_8.json"
    path.write_text('{"A": ')
    with pytest.raises(pending.PendingError, match=str(path)):
        pending.read_index(path)


def test_missing_records_fail():
    with pytest.raises(pending.PendingError, match="ff_n40C_1v95/buf_8.csv: missing"):
        pending.read_records(CASES, ["buf_8"], [CORNER, "ff_n40C_1v95"])


def test_record_of_an_unknown_method_fails(tmp_path):
    text = (CASES / "replay" / CORNER / "buf_8.csv").read_text().replace("nonlinear,", "one_pair,")
    path = tmp_path / "replay" / CORNER / "buf_8.csv"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(pending.PendingError, match=f"{path}:8: garbled record, method one_pair"):
        pending.read_records(tmp_path, ["buf_8"], [CORNER])


GOOD = f"A/rise delay ratio 1.00 (resistor_4), slew ratio 0.30 (resistor_4); {RUN}"


@pytest.mark.parametrize("text, message", [
    (f"one_pair:two_pair:buf_8/{CORNER}  {GOOD}", "method two_pair is neither linear nor nonlinear"),
    (f"one_pair:linear:buf_8  {GOOD}", "keyed one_pair:METHOD:CELL/CORNER"),
    (f"one_pair:linear:buf_8/A/{CORNER}  {GOOD}", "keyed one_pair:METHOD:CELL/CORNER"),
    (f"one_pair:linear:buf_8/{CORNER}  A/up delay ratio 1.00 (resistor_4), slew ratio 0.30 (resistor_4); {RUN}",
     "does not start with ARC/EDGE"),
    (f"one_pair:linear:buf_8/{CORNER}  A/rise slow; {RUN}", "neither the worst ratios nor"),
    (f"one_pair:linear:buf_8/{CORNER}  A/rise not extractable: ; {RUN}", "neither the worst ratios nor"),
    (f"one_pair:linear:buf_8/{CORNER}  A/rise delay ratio 1.00 (resistor_4), slew ratio 0.30 (resistor_4)",
     "the last entry of the reason names the run"),
    (f"one_pair:linear:buf_8/{CORNER}  not built yet: the linear method comes in Release 2",
     "the last entry of the reason names the run"),
    (f"one_pair:linear:buf_8/{CORNER}  A/rise not extractable: fit failed; {GOOD}", "A/rise is named twice"),
    (f"one_pair:linear:buf_8/{CORNER}", "has no reason"),
    (f"one_pair:linear:buf_8/{CORNER}  {RUN}", "names no arc and edge"),
    (f"one_pair:linear:buf_8/{CORNER}  {GOOD}\none_pair:linear:buf_8/{CORNER}  {GOOD}", "a second row"),
])
def test_garbled_row_fails(tmp_path, text, message):
    with pytest.raises(pending.PendingError, match=message):
        rows_of(tmp_path, text + "\n")


# Corners and cells of the rows

def test_row_of_a_corner_outside_the_run_is_left_alone():
    assert check(clean_rows() + [row("linear", [("A", "rise")], corner=OTHER)]) == []


def test_row_of_a_corner_of_neither_run_is_a_problem():
    rows = clean_rows() + [row("linear", [("A", "rise")], corner="tt_026C_1v80")]
    assert check(rows) == ["one_pair:linear:buf_8/tt_026C_1v80 names a corner of neither run"]


def test_row_of_a_cell_not_configured_is_a_problem():
    rows = clean_rows() + [row("linear", [("A", "rise")], cell="ebufn_4")]
    assert check(rows) == [f"one_pair:linear:ebufn_4/{CORNER} names ebufn_4, which is not a configured cell"]


# The two methods stay apart

def test_one_pair_miss_leaves_the_left_out_check_alone():
    worst = pending.worst_by_edge(records())
    assert pending.left_out_check(worst, [], [CORNER], KNOWN) == []
    assert pending.unmeasured(worst, ARCS, [CORNER]) == []


def test_two_pair_miss_leaves_the_one_pair_check_alone():
    found = [dict(r, delay_ratio=1.5) if r["method"] == "two_pair" else r for r in records()]
    assert pending.left_out_check(pending.worst_by_edge(found), [], [CORNER], KNOWN) == [
        f"buf_8/A/fall/{CORNER} misses but is not listed", f"buf_8/A/rise/{CORNER} misses but is not listed"]
    assert check(clean_rows(), found) == []


# The table of doc/results.md

def test_one_pair_table_counts_edges_and_takes_median_and_worst():
    rows = cli.one_pair_table(records(), indexes(), ["buf_8"], [CORNER], "linear").splitlines()
    assert rows[2] == f"| buf_8 | {CORNER} | 1 of 2 | 0.95 | 1.00 | 0.55 | 1.00 | 0 |"
    rows = cli.one_pair_table(records(), indexes(), ["buf_8"], [CORNER], "nonlinear").splitlines()
    assert rows[2] == f"| buf_8 | {CORNER} | 1 of 1 | 0.40 | 0.40 | 0.40 | 0.40 | 1 |"
    rows = cli.one_pair_table([], {}, ["buf_8"], [CORNER], "linear").splitlines()
    assert rows[2] == f"| buf_8 | {CORNER} | 0 of 0 | none measured | none measured | none measured | none measured " \
                      "| no index entry |"


def _fit_entry(ku_min, ku_max, misfit, beyond, cpu):
    return {"linear": {"extractable": True, "ku_min": ku_min, "ku_max": ku_max, "settling": 0.001,
                       "beyond_rail": beyond, "misfit": None, "cpu_seconds": 0.01},
            "nonlinear": {"extractable": True, "ku_min": 0.0, "ku_max": 1.0, "settling": 0.0,
                          "beyond_rail": beyond, "misfit": misfit, "cpu_seconds": cpu}}


@pytest.mark.parametrize("order", [1, -1])
def test_fit_table_takes_least_and_greatest_in_both_orders(order):
    from wavestc import cli
    edges = [_fit_entry(-0.2, 1.01, 0.030, 90, 0.5), _fit_entry(-0.1, 1.05, 0.050, 150, 1.5)][::order]
    index = {"A": {"rise": {"one_pair": edges[0]}, "fall": {"one_pair": edges[1]}}}
    table = cli.one_pair_fit_table({("nor2_8", "tt_025C_1v80"): index}, ["nor2_8"], ["tt_025C_1v80"])
    assert "| -0.200 to 1.050 | 90 to 150 |" in table
    assert "| 30.0 to 50.0 |" in table and "| 0.51 to 1.51 |" in table


def test_fit_table_without_an_index_says_so():
    from wavestc import cli
    assert "no index" in cli.one_pair_fit_table({}, ["nor2_8"], ["tt_025C_1v80"])


@pytest.mark.parametrize("order", [1, -1])
def test_load_kind_table_takes_the_worse_ratio_in_both_orders(order):
    from wavestc import cli
    records = [{"method": "linear", "kind": "resistor", "delay_ratio": 1.5, "slew_ratio": 0.2},
               {"method": "linear", "kind": "resistor", "delay_ratio": 0.3, "slew_ratio": 0.9},
               {"method": "linear", "kind": "resistor", "delay_ratio": 0.4, "slew_ratio": 1.0001},
               {"method": "two_pair", "kind": "line", "delay_ratio": 1.0, "slew_ratio": 0.1}][::order]
    table = cli.load_kind_table(records)
    assert "| linear | resistor | 3 | 1 | 1.00 |" in table
    assert "| two_pair | line | 1 | 1 | 1.00 |" in table
