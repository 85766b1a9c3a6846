from pathlib import Path

import pytest

from wavestc import pending

CASES = Path(__file__).parent / "cases"
CORNER = "tt_025C_1v80"
OTHER = "ss_100C_1v60"
SAMPLE = [CORNER, "ff_n40C_1v95"]
KNOWN = SAMPLE + [OTHER, "tt_n40C_1v80", "tt_125C_1v80"]


def worst():
    return pending.worst_by_edge(pending.read_records(CASES / "records", ["buf_8"], [CORNER]))


def row(arc, edge, corner=CORNER):
    return pending.LeftOut("buf_8", arc, edge, corner, "reason")


def check(rows):
    return pending.left_out_check(worst(), rows, [CORNER], KNOWN)


def test_worst_keeps_the_larger_ratio_and_its_load():
    entry = worst()[("buf_8", "A", "rise", CORNER)]
    assert entry["delay"] == (1.0001, "resistor_4")
    assert entry["slew"] == (0.4, "resistor_4")


def test_worst_in_both_orders():
    records = [{"method": "two_pair", "cell": "c", "arc": "A", "edge": "rise", "corner": CORNER, "load": name,
                "delay_ratio": value, "slew_ratio": 1.3 - value}
               for name, value in (("first", 0.5), ("second", 0.8))]
    for order in (records, records[::-1]):
        assert pending.worst_by_edge(order)[("c", "A", "rise", CORNER)]["delay"] == (0.8, "second")
        assert pending.worst_by_edge(order)[("c", "A", "rise", CORNER)]["slew"] == (0.8, "first")


def test_just_past_the_bound_misses_and_at_the_bound_passes():
    missed = pending.misses(worst())
    assert ("buf_8", "A", "rise", CORNER) in missed
    assert ("buf_8", "A", "fall", CORNER) not in missed


def test_listed_miss_is_clean():
    assert check([row("A", "rise")]) == []


def test_unlisted_miss_is_a_problem():
    problems = check([])
    assert problems == [f"buf_8/A/rise/{CORNER} misses but is not listed"]


def test_listed_edge_that_passes_must_go():
    problems = check([row("A", "rise"), row("A", "fall")])
    assert problems == [f"left_out:buf_8/A/fall/{CORNER} now passes; remove its row"]


def test_listed_edge_never_measured_is_a_problem():
    problems = check([row("A", "rise"), row("B", "rise")])
    assert problems == [f"left_out:buf_8/B/rise/{CORNER} was not measured here"]


# Rows of corners outside the run

def test_row_of_a_corner_outside_the_run_is_left_alone():
    # The sample runs tt and ff; a row at ss is the full run's, unmeasured here and not a problem
    assert check([row("A", "rise"), row("A", "fall", OTHER), row("B", "rise", OTHER)]) == []


def test_row_of_a_corner_of_neither_run_is_a_problem():
    problems = check([row("A", "rise"), row("A", "fall", "tt_026C_1v80")])
    assert problems == ["left_out:buf_8/A/fall/tt_026C_1v80 names a corner of neither run"]


def test_configuration_corner_with_no_records_fails():
    with pytest.raises(pending.PendingError, match="ff_n40C_1v95/buf_8.csv: missing"):
        pending.read_records(CASES / "records", ["buf_8"], SAMPLE)


def test_every_edge_of_the_run_needs_a_record():
    assert pending.unmeasured(worst(), {"buf_8": ["A"]}, [CORNER]) == []
    assert pending.unmeasured(worst(), {"buf_8": ["A", "B"]}, [CORNER]) == [
        f"buf_8/B/rise/{CORNER} has no record", f"buf_8/B/fall/{CORNER} has no record"]


def test_a_file_cut_to_its_header_leaves_every_edge_unmeasured(tmp_path):
    text = (CASES / "records" / "replay" / CORNER / "buf_8.csv").read_text()
    path = tmp_path / "replay" / CORNER / "buf_8.csv"
    path.parent.mkdir(parents=True)
    path.write_text(text.splitlines()[0] + "\n")
    found = pending.worst_by_edge(pending.read_records(tmp_path, ["buf_8"], [CORNER]))
    assert pending.unmeasured(found, {"buf_8": ["A"]}, [CORNER]) == [
        f"buf_8/A/rise/{CORNER} has no record", f"buf_8/A/fall/{CORNER} has no record"]


@pytest.mark.parametrize("column, value", [("corner", "ff_n40C_1v95"), ("cell", "nor2_8")])
def test_record_of_another_cell_or_corner_fails(tmp_path, column, value):
    import csv

    source = CASES / "records" / "replay" / CORNER / "buf_8.csv"
    with source.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    rows[1][column] = value
    path = tmp_path / "replay" / CORNER / "buf_8.csv"
    path.parent.mkdir(parents=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    with pytest.raises(pending.PendingError, match=f"{path}:3: a record of"):
        pending.read_records(tmp_path, ["buf_8"], [CORNER])


def test_garbled_record_fails():
    with pytest.raises(pending.PendingError, match="garbled"):
        pending.read_records(CASES / "records_garbled", ["buf_8"], [CORNER])


@pytest.mark.parametrize("token", ["nan", "inf", "-inf"])
def test_undecided_ratio_fails(tmp_path, token):
    # The bench writes finite ratios only; a NaN would otherwise lose every comparison and pass
    text = (CASES / "records" / "replay" / CORNER / "buf_8.csv").read_text()
    assert text.count(",0.9,0.3") == 1
    path = tmp_path / "replay" / CORNER / "buf_8.csv"
    path.parent.mkdir(parents=True)
    path.write_text(text.replace(",0.9,0.3", f",0.9,{token}"))
    with pytest.raises(pending.PendingError, match=f"{path}:3: garbled record"):
        pending.read_records(tmp_path, ["buf_8"], [CORNER])


def test_missing_records_fail():
    with pytest.raises(pending.PendingError, match="missing"):
        pending.read_records(CASES / "records", ["nor2_8"], [CORNER])


# The Lines table of doc/results.md

def line_record(cell, edge, load, z0, td, raises, step_t, ring_t, step_m):
    return {"cell": cell, "edge": edge, "load": load, "kind": "line", "z0": str(z0), "td": str(td),
            "td_raises": str(raises), "step_transistor": str(step_t), "ringback_transistor": str(ring_t),
            "step_model": "" if step_m is None else str(step_m)}


def test_lines_table_spans_and_counts():
    from wavestc.cli import lines_table

    records = [
        line_record("buf_8", "rise", "line_z1", 2000, 12e-12, 0, 1.02, 0.80, 1.00),
        line_record("buf_8", "rise", "line_z1", 1500, 10e-12, 1, 0.98, 0.75, 1.01),
        line_record("buf_8", "fall", "line_z1", 1200, 9e-12, 0, 0.05, 0.25, None),
        {"cell": "buf_8", "edge": "rise", "load": "resistor_4", "kind": "resistor"},
    ]
    rows = lines_table(records, ["buf_8"]).splitlines()
    assert rows[2] == ("| buf_8 | fall | line_z1 | 1200 to 1200 Ω | 9.0 to 9.0 ps | 0 of 1 | 0.050 to 0.050 "
                       "| 0.250 to 0.250 | no model step |")
    # the least and greatest come out whichever record holds them
    assert rows[3] == ("| buf_8 | rise | line_z1 | 1500 to 2000 Ω | 10.0 to 12.0 ps | 1 of 2 | 0.980 to 1.020 "
                       "| 0.750 to 0.800 | -0.020 to +0.030 |")
    assert len(rows) == 4


def test_lines_table_refuses_a_garbled_record():
    from wavestc.cli import lines_table

    garbled = line_record("buf_8", "rise", "line_z1", "n/a", 12e-12, 0, 1.02, 0.80, 1.00)
    with pytest.raises(ValueError, match="could not convert string to float: 'n/a'"):
        lines_table([garbled], ["buf_8"])
