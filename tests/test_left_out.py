from pathlib import Path

import pytest

from wavestc import replay

CASES = Path(__file__).parent / "cases"
CORNER = "tt_025C_1v80"


def worst():
    return replay.worst_by_edge(replay.read_records(CASES / "records", ["buf_8"], [CORNER]))


def row(arc, edge):
    return replay.LeftOut("buf_8", arc, edge, CORNER, "reason")


def test_worst_keeps_the_larger_ratio_and_its_load():
    entry = worst()[("buf_8", "A", "rise", CORNER)]
    assert entry["delay"] == (1.0001, "resistor_4")
    assert entry["slew"] == (0.4, "resistor_4")


def test_worst_in_both_orders():
    records = [{"cell": "c", "arc": "A", "edge": "rise", "corner": CORNER, "load": name,
                "delay_ratio": value, "slew_ratio": 0.0}
               for name, value in (("first", 0.5), ("second", 0.8))]
    assert replay.worst_by_edge(records)[("c", "A", "rise", CORNER)]["delay"] == (0.8, "second")
    assert replay.worst_by_edge(records[::-1])[("c", "A", "rise", CORNER)]["delay"] == (0.8, "second")


def test_just_past_the_bound_misses_and_at_the_bound_passes():
    missed = replay.misses(worst())
    assert ("buf_8", "A", "rise", CORNER) in missed
    assert ("buf_8", "A", "fall", CORNER) not in missed


def test_listed_miss_is_clean():
    assert replay.left_out_check(worst(), [row("A", "rise")]) == []


def test_unlisted_miss_is_a_problem():
    problems = replay.left_out_check(worst(), [])
    assert problems == [f"buf_8/A/rise/{CORNER} misses but is not listed"]


def test_listed_edge_that_passes_must_go():
    problems = replay.left_out_check(worst(), [row("A", "rise"), row("A", "fall")])
    assert problems == [f"left_out:buf_8/A/fall/{CORNER} now passes; remove its row"]


def test_listed_edge_never_measured_is_a_problem():
    problems = replay.left_out_check(worst(), [row("A", "rise"), row("B", "rise")])
    assert problems == [f"left_out:buf_8/B/rise/{CORNER} was not measured here"]


def test_garbled_record_fails():
    with pytest.raises(replay.BenchError, match="garbled"):
        replay.read_records(CASES / "records_garbled", ["buf_8"], [CORNER])


def test_missing_records_fail():
    with pytest.raises(replay.BenchError, match="missing"):
        replay.read_records(CASES / "records", ["nor2_8"], [CORNER])
