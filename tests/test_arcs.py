from dataclasses import replace

import pytest

from wavestc.arcs import (
    ArcError, Expression, ExpressionError, arc_key, drive_levels, edges, list_arcs,
    output_high_input, parse_arc_key,
)
from wavestc.kit import Kit, read_corners, read_liberty

NEGATIVE = "negative_unate"
POSITIVE = "positive_unate"
COMBINATIONAL = "combinational"

# name, input, side, kind, sense
EXPECTED = {
    "sky130_fd_sc_hd__buf_8": [
        ("A", "A", {}, COMBINATIONAL, POSITIVE),
    ],
    "sky130_fd_sc_hd__clkbuf_4": [
        ("A", "A", {}, COMBINATIONAL, POSITIVE),
    ],
    "sky130_fd_sc_hd__ebufn_4": [
        ("A", "A", {"TE_B": 0}, COMBINATIONAL, POSITIVE),
        ("TE_B_A_0", "TE_B", {"A": 0}, "three_state", NEGATIVE),
        ("TE_B_A_1", "TE_B", {"A": 1}, "three_state", NEGATIVE),
    ],
    "sky130_fd_sc_hd__nor2_8": [
        ("A", "A", {"B": 0}, COMBINATIONAL, NEGATIVE),
        ("B", "B", {"A": 0}, COMBINATIONAL, NEGATIVE),
    ],
    "sky130_fd_sc_hd__a21oi_4": [
        ("A1", "A1", {"A2": 1, "B1": 0}, COMBINATIONAL, NEGATIVE),
        ("A2", "A2", {"A1": 1, "B1": 0}, COMBINATIONAL, NEGATIVE),
        ("B1_A1_0_A2_0", "B1", {"A1": 0, "A2": 0}, COMBINATIONAL, NEGATIVE),
        ("B1_A1_0_A2_1", "B1", {"A1": 0, "A2": 1}, COMBINATIONAL, NEGATIVE),
        ("B1_A1_1_A2_0", "B1", {"A1": 1, "A2": 0}, COMBINATIONAL, NEGATIVE),
    ],
    "sky130_fd_sc_hd__mux2i_2": [
        ("A0_A1_0_S_0", "A0", {"A1": 0, "S": 0}, COMBINATIONAL, NEGATIVE),
        ("A0_A1_1_S_0", "A0", {"A1": 1, "S": 0}, COMBINATIONAL, NEGATIVE),
        ("A1_A0_0_S_1", "A1", {"A0": 0, "S": 1}, COMBINATIONAL, NEGATIVE),
        ("A1_A0_1_S_1", "A1", {"A0": 1, "S": 1}, COMBINATIONAL, NEGATIVE),
        ("S_A0_0_A1_1", "S", {"A0": 0, "A1": 1}, COMBINATIONAL, NEGATIVE),
        ("S_A0_1_A1_0", "S", {"A0": 1, "A1": 0}, COMBINATIONAL, POSITIVE),
    ],
}


@pytest.fixture(scope="module")
def cells():
    kit = Kit()
    tt = next(corner for corner in read_corners(kit=kit) if corner.name == "tt_025C_1v80")
    return read_liberty(kit, tt, list(EXPECTED)).cells


@pytest.fixture(scope="module")
def arcs(cells):
    return {cell: {arc.name: arc for arc in list_arcs(cells[cell])} for cell in EXPECTED}


def with_pin(cell, pin, **changes):
    pins = dict(cell.pins)
    pins[pin] = replace(pins[pin], **changes)
    return replace(cell, pins=pins)


# Listing

@pytest.mark.parametrize("cell", list(EXPECTED))
def test_listing_matches_the_table(cells, cell):
    listed = [(arc.name, arc.input, arc.side, arc.kind, arc.sense) for arc in list_arcs(cells[cell])]
    assert listed == EXPECTED[cell]
    assert all(list(arc.side) == sorted(arc.side) for arc in list_arcs(cells[cell]))


def test_eighteen_arcs(arcs):
    assert sum(len(found) for found in arcs.values()) == 18


# Arc keys

@pytest.mark.parametrize("cell", list(EXPECTED))
def test_arc_key_round_trip(cells, cell):
    inputs = [name for name, pin in cells[cell].pins.items() if pin.direction == "input"]
    listed = list_arcs(cells[cell])
    for arc in listed:
        moving, side = parse_arc_key(arc.name, inputs)
        assert moving == arc.input
        assert side == ({} if arc.name == arc.input else arc.side)
        assert arc_key(moving, side) == arc.name


def test_arc_key_sorts_the_side_pins():
    assert arc_key("B1", {"A2": 1, "A1": 0}) == "B1_A1_0_A2_1"
    assert arc_key("TE_B", {"A": 0}) == "TE_B_A_0"


@pytest.mark.parametrize("key", [
    "B1.A1=0.A2=1",      # the old spelling
    "B1_A1_0_A2_2",      # a level that is not 0 or 1
    "B1_A1_0_A2",        # a pin without its level
    "B1_A2_1_A1_0",      # side pins out of order
    "B1_A1_0_A1_1",      # a side pin twice
    "B1_B1_0",           # the moving input in its own side state
    "C1_A1_0",           # an input the cell does not have
    "b1_A1_0_A2_1",      # another case
    "",
])
def test_garbled_arc_key_fails(key):
    with pytest.raises(ArcError):
        parse_arc_key(key, ["A1", "A2", "B1"])


def test_arc_key_with_an_underscore_pin():
    assert parse_arc_key("TE_B_A_1", ["A", "TE_B"]) == ("TE_B", {"A": 1})
    assert parse_arc_key("A_TE_B_0", ["A", "TE_B"]) == ("A", {"TE_B": 0})


def test_garbled_function_names_the_line(cells):
    nor = cells["sky130_fd_sc_hd__nor2_8"]
    broken = with_pin(nor, "Y", function="(!A&!B")
    line = nor.pins["Y"].lines["function"]
    with pytest.raises(ArcError, match=f"{nor.path}:{line}: function"):
        list_arcs(broken)


def test_function_of_a_missing_pin_fails(cells):
    broken = with_pin(cells["sky130_fd_sc_hd__nor2_8"], "Y", function="(!A&!C)")
    with pytest.raises(ArcError, match="C, which is not an input"):
        list_arcs(broken)


def test_timing_sense_off_the_function_fails(cells):
    nor = cells["sky130_fd_sc_hd__nor2_8"]
    y = nor.pins["Y"]
    flipped = (replace(y.timing[0], timing_sense=POSITIVE),) + y.timing[1:]
    with pytest.raises(ArcError, match="A has"):
        list_arcs(with_pin(nor, "Y", timing=flipped))


@pytest.mark.parametrize("keep", [
    lambda timing: timing.timing_type != "three_state_disable",
    lambda timing: timing.timing_type != "three_state_enable",
])
def test_missing_three_state_timing_fails(cells, keep):
    ebuf = cells["sky130_fd_sc_hd__ebufn_4"]
    kept = tuple(timing for timing in ebuf.pins["Z"].timing if keep(timing))
    with pytest.raises(ArcError, match="TE_B has enable"):
        list_arcs(with_pin(ebuf, "Z", timing=kept))


def test_inverted_enable_fails(cells):
    ebuf = cells["sky130_fd_sc_hd__ebufn_4"]
    with pytest.raises(ArcError, match="TE_B has enable"):
        list_arcs(with_pin(ebuf, "Z", three_state="(!TE_B)"))


# Levels

def test_combinational_levels(arcs):
    nor = arcs["sky130_fd_sc_hd__nor2_8"]["A"]
    assert edges(nor) == ("rise", "fall")
    assert drive_levels(nor, "rise") == {"A": (1, 0), "B": (0, 0)}
    assert drive_levels(nor, "fall") == {"A": (0, 1), "B": (0, 0)}
    assert output_high_input(nor) == 0
    assert output_high_input(arcs["sky130_fd_sc_hd__buf_8"]["A"]) == 1

    select = arcs["sky130_fd_sc_hd__mux2i_2"]
    assert drive_levels(select["S_A0_1_A1_0"], "rise") == {"A0": (1, 1), "A1": (0, 0), "S": (0, 1)}
    assert drive_levels(select["S_A0_0_A1_1"], "rise") == {"A0": (0, 0), "A1": (1, 1), "S": (1, 0)}
    assert output_high_input(select["S_A0_1_A1_0"]) == 1
    assert output_high_input(select["S_A0_0_A1_1"]) == 0


def test_three_state_levels(arcs):
    high = arcs["sky130_fd_sc_hd__ebufn_4"]["TE_B_A_1"]
    low = arcs["sky130_fd_sc_hd__ebufn_4"]["TE_B_A_0"]
    assert edges(high) == ("enable", "disable")
    assert drive_levels(high, "enable") == {"A": (1, 1), "TE_B": (1, 0)}
    assert drive_levels(high, "disable") == {"A": (1, 1), "TE_B": (0, 1)}
    assert drive_levels(low, "enable") == {"A": (0, 0), "TE_B": (1, 0)}
    assert output_high_input(high) == 0
    with pytest.raises(ArcError, match="never drives the output high"):
        output_high_input(low)


@pytest.mark.parametrize("cell, name, edge", [
    ("sky130_fd_sc_hd__buf_8", "A", "enable"),
    ("sky130_fd_sc_hd__ebufn_4", "TE_B_A_1", "rise"),
    ("sky130_fd_sc_hd__ebufn_4", "A", "up"),
])
def test_wrong_edge_fails(arcs, cell, name, edge):
    with pytest.raises(ArcError, match=f"no {edge} edge"):
        drive_levels(arcs[cell][name], edge)


# Expressions

@pytest.mark.parametrize("text, levels, value", [
    ("(!A&!B)", {"A": 0, "B": 0}, 1),
    ("(!A&!B)", {"A": 1, "B": 0}, 0),
    ("A'", {"A": 1}, 0),
    ("A''", {"A": 1}, 1),
    ("!A'", {"A": 0}, 0),
    ("A B", {"A": 1, "B": 1}, 1),
    ("A B", {"A": 1, "B": 0}, 0),
    ("A !B", {"A": 1, "B": 0}, 1),
    ("A + B*C", {"A": 1, "B": 0, "C": 0}, 1),
    ("A ^ B & C", {"A": 1, "B": 0, "C": 0}, 0),
    ("A | B ^ C", {"A": 1, "B": 1, "C": 1}, 1),
    ("!(A | 0) * 1", {"A": 0}, 1),
    ("(!A0&!S) | (!A1&S)", {"A0": 1, "A1": 0, "S": 1}, 1),
    ("(!A0&!S) | (!A1&S)", {"A0": 1, "A1": 0, "S": 0}, 0),
])
def test_expression_values(text, levels, value):
    assert Expression(text).evaluate(levels) == value


@pytest.mark.parametrize("text", ["A &", "(A | B", "A | B)", "A $ B", "", "  ", "A & | B", "10", "!", "()"])
def test_garbled_expression_fails(text):
    with pytest.raises(ExpressionError):
        Expression(text)


def test_expression_without_a_level_fails():
    with pytest.raises(ExpressionError, match="no level for B"):
        Expression("A & B").evaluate({"A": 1})


# IBIS notes

def test_side_note_names_the_held_pins(arcs):
    from wavestc.characterise import side_note

    a21oi = arcs["sky130_fd_sc_hd__a21oi_4"]
    assert side_note("a21oi_4", a21oi["A1"]) == \
        "Arc A1: model a21oi_4_A1, A1 moves Y, side state A2=1 B1=0."
    assert side_note("a21oi_4", a21oi["B1_A1_0_A2_1"]) == \
        "Arc B1_A1_0_A2_1: model a21oi_4_B1_A1_0_A2_1, B1 moves Y, side state A1=0 A2=1."
    assert side_note("buf_8", arcs["sky130_fd_sc_hd__buf_8"]["A"]).endswith("side state none.")
