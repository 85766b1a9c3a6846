import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from wavestc import behavioural, characterise, cli, ibis, loads, measure, pending, replay, spice, stc
from wavestc.arcs import Arc
from wavestc.kit import Corner, Kit, read_corners, read_liberty
from wavestc.pending import LeftOut, PendingError

PS = 1e-12
VDD = 1.8
TT = Corner("tt_025C_1v80", "tt", VDD, 25.0, "tt_025C_1v80", True)

PENDING = """\
# Open items of wavestc: one row each, with its reason.
left_out:buf_8/A/rise/tt_025C_1v80 Ku does not settle before the ramp
left_out:buf_8/A/fall/ss_100C_1v60 condition above the limit
left_out:nor2_8/B/fall/tt_025C_1v80 line load rings past the window
signoff:buf_8 not a left_out row
"""


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


# Left-out rows

def test_read_left_out_rows(tmp_path):
    rows = pending.read_left_out(write(tmp_path, PENDING))
    assert rows == [
        LeftOut("buf_8", "A", "rise", "tt_025C_1v80", "Ku does not settle before the ramp"),
        LeftOut("buf_8", "A", "fall", "ss_100C_1v60", "condition above the limit"),
        LeftOut("nor2_8", "B", "fall", "tt_025C_1v80", "line load rings past the window")]


@pytest.mark.parametrize("row, message", [
    ("left_out:buf_8/A/rise/tt_025C_1v80", "a left_out row is left_out:CELL"),
    ("left_out:buf_8/A/rise/tt_025C_1v80   ", "a left_out row is left_out:CELL"),
    ("left_out:buf_8/A/tt_025C_1v80 no edge", "a left_out row is left_out:CELL"),
    ("left_out:buf_8/A/rise/tt_025C_1v80/x too many parts", "a left_out row is left_out:CELL"),
    ("left_out:buf_8//rise/tt_025C_1v80 empty arc", "a left_out row is left_out:CELL"),
    ("left_out:buf_8/A/up/tt_025C_1v80 edge spelt wrong", "edge up is neither rise nor fall"),
])
def test_garbled_left_out_row_fails(tmp_path, row, message):
    path = write(tmp_path, PENDING + row + "\n")
    with pytest.raises(PendingError, match=f"pending:6: {message}"):
        pending.read_left_out(path)


def test_missing_pending_file_fails(tmp_path):
    with pytest.raises(PendingError, match="pending: missing"):
        pending.read_left_out(tmp_path / "pending")


def test_left_out_set_filters_cell_and_corner(tmp_path):
    path = write(tmp_path, PENDING)
    assert pending.left_out_set("buf_8", "tt_025C_1v80", path) == {("A", "rise")}
    assert pending.left_out_set("buf_8", "ss_100C_1v60", path) == {("A", "fall")}
    assert pending.left_out_set("nor2_8", "tt_025C_1v80", path) == {("B", "fall")}
    assert pending.left_out_set("nor2_8", "ss_100C_1v60", path) == set()


# Left-out arcs in the build of the behavioural decks

def smooth_step(time, start, width):
    x = np.clip((time - start) / width, 0, 1)
    return 0.5 - 0.5 * np.cos(np.pi * x)


def fake_cell_data(r_up=300.0, r_down=200.0, r_fix=500.0, r_light=15e3):
    """buf_8 with linear tables and fixture waveforms of known Ku and Kd, C_comp 0."""
    time = np.linspace(characterise.RAMP_START - characterise.LEAD_IN, 500 * PS, 600)
    time = time - characterise.INPUT_MIDPOINT
    on = smooth_step(time, -15 * PS, 150 * PS)
    coefficients = {"rise": (on, 1 - on), "fall": (1 - on, on)}
    waveforms = {}
    for edge, (ku, kd) in coefficients.items():
        waveforms[edge] = {}
        for fixture, v_fixture, r in (("vdd", VDD, r_fix), ("gnd", 0.0, r_fix),
                                      ("light", VDD / 2, r_light)):
            waveforms[edge][fixture] = ((ku * VDD / r_up + v_fixture / r)
                                        / (ku / r_up + kd / r_down + 1 / r))
    v = np.linspace(-VDD, 2 * VDD, 10)
    arc = Arc("sky130_fd_sc_hd__buf_8", "A", "X", {}, "combinational", "positive_unate",
              "A", (0, 1))
    arc_data = characterise.ArcData(arc, (v, (VDD - v) / r_up), (v, -v / r_down), r_fix,
                                    r_light, 0.0, 0.0, {"rise": time, "fall": time}, waveforms)
    return characterise.CellData("sky130_fd_sc_hd__buf_8", TT, [arc_data], {"A": 2e-15}, runs=[])


@pytest.fixture
def built(tmp_path, monkeypatch):
    # The characterisation run is replaced by the fake data; the rest of the build is real
    monkeypatch.setattr(characterise, "characterise", lambda cell, corner, root, kit:
                        fake_cell_data())

    def build(pending_text):
        lines = cli.build_cell("buf_8", TT, tmp_path, None, write(tmp_path, pending_text), "ac")
        index = json.loads(replay.index_path(tmp_path, TT.name, "buf_8").read_text())
        return lines, index

    return build


def test_listed_arc_goes_to_the_left_out_library(built, tmp_path):
    lines, index = built(PENDING)
    rise = behavioural.subckt_name("buf_8", "A", "rise", "two_pair")
    fall = behavioural.subckt_name("buf_8", "A", "fall", "two_pair")
    assert index["A"]["rise"]["left_out"] and not index["A"]["fall"]["left_out"]
    assert index["A"]["rise"]["extractable"] and index["A"]["fall"]["extractable"]

    kept = replay.behavioural_path(tmp_path, TT.name, "buf_8").read_text()
    listed = replay.behavioural_path(tmp_path, TT.name, "buf_8", left_out=True).read_text()
    assert f".subckt {fall} " in kept and rise not in kept
    assert f".subckt {rise} " in listed and fall not in listed
    assert [line.endswith(", left out") for line in lines if " A rise:" in line] == [True]
    assert [line.endswith(", left out") for line in lines if " A fall:" in line] == [False]


def test_build_refuses_a_file_with_a_package(built, monkeypatch):
    read = ibis.read

    def with_package(path):
        component = read(path)
        component.package["r_pkg"] = 1.0
        return component

    monkeypatch.setattr(ibis, "read", with_package)
    with pytest.raises(ibis.IBISError, match=r"buf_8.ibs: \[Package\] .*'r_pkg': 1.0.* is not zero"):
        built(PENDING)


def arc_a():
    return [Arc("sky130_fd_sc_hd__buf_8", "A", "X", {}, "combinational", "positive_unate", "A", (0, 1))]


@pytest.mark.parametrize("rise, fall", [(0.03, 0.01), (0.01, 0.03)])
def test_settling_covers_left_out_edges(built, tmp_path, monkeypatch, rise, fall):
    built(PENDING)
    component = ibis.read(replay.ibis_path(tmp_path, TT.name, "buf_8"))
    index = json.loads(replay.index_path(tmp_path, TT.name, "buf_8").read_text())
    real = stc.two_pair

    # A rise is listed; the worse of the two edges is the figure, in either order
    def given_settling(model, edge, lead_in_end, c_comp=None):
        found = real(model, edge, lead_in_end, c_comp)
        found.settling = rise if edge == "rise" else fall
        return found

    monkeypatch.setattr(stc, "two_pair", given_settling)
    lines, unextractable, modelled = replay.settling_lines(component, index, arc_a(), {("A", "rise")})
    assert lines == ["two_pair_settling = 0.03000"]
    assert unextractable == [] and modelled == {("A", "rise"), ("A", "fall")}


def test_settling_is_not_printed_when_a_listed_edge_is_not_extractable(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "characterise", lambda cell, corner, root, kit:
                        fake_cell_data())
    monkeypatch.setattr(stc, "fit_c_comp", lambda *arguments: (_ for _ in ()).throw(stc.STCError("no fit")))
    cli.build_cell("buf_8", TT, tmp_path, None, write(tmp_path, PENDING), "fitted")
    component = ibis.read(replay.ibis_path(tmp_path, TT.name, "buf_8"))
    index = json.loads(replay.index_path(tmp_path, TT.name, "buf_8").read_text())
    lines, unextractable, modelled = replay.settling_lines(component, index, arc_a(), {("A", "rise")})
    assert not any(line.startswith("two_pair_settling") for line in lines)
    assert lines[-1] == "note: two_pair_settling is not printed, because an arc is not extractable"
    assert unextractable == ["A fall: C_comp fit failed: no fit"] and modelled == set()


def test_stale_left_out_library_is_removed(built, tmp_path):
    built(PENDING)
    _, index = built("# nothing left out\n")
    assert not index["A"]["rise"]["left_out"]
    assert not replay.behavioural_path(tmp_path, TT.name, "buf_8", left_out=True).exists()
    kept = replay.behavioural_path(tmp_path, TT.name, "buf_8").read_text()
    for edge in characterise.EDGES:
        assert f".subckt {behavioural.subckt_name('buf_8', 'A', edge, 'two_pair')} " in kept


def test_build_fails_without_pending_file(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "characterise", lambda cell, corner, root, kit:
                        fake_cell_data())
    with pytest.raises(PendingError, match="missing"):
        cli.build_cell("buf_8", TT, tmp_path, None, tmp_path / "absent")


# Replay delay on a capacitor

R_UP = 1000.0
R_DOWN = 700.0
C_LOAD = 1e-12
C_COMP = 0.5e-12
TD = 0.2e-9
SWITCH = 1 * PS


def linear_model():
    v = np.array([-VDD, 0.0, 2 * VDD])
    return ibis.Model(
        name="buf_8_A", model_type="Output", polarity="Non-Inverting", enable=None,
        c_comp=C_COMP, vdd=VDD, temperature=25.0,
        pulldown=(v, v / R_DOWN), pullup=(v, -v / R_UP),
        ramp={"dv_r": 1.08, "dt_r": 40 * PS, "dv_f": 1.08, "dt_f": 40 * PS},
        rising=[], falling=[])


def switch(edge):
    # Ku and Kd swap over SWITCH from the input's 50 percent crossing on
    time = np.array([-60 * PS, 0.0, SWITCH, 100 * PS])
    on = np.array([0.0, 0.0, 1.0, 1.0])
    ku, kd = (on, 1 - on) if edge == "rise" else (1 - on, on)
    return stc.STC("two_pair", edge, time, ku, kd, C_COMP, 1.0, 0.0, True)


def test_replay_delay_on_a_capacitor(tmp_path):
    model = linear_model()
    subckts = [behavioural.subckt(f"step_{edge}", model, switch(edge)) for edge in characterise.EDGES]
    deck = "\n".join([
        "* wavestc replay of a switching linear driver into a capacitor", *subckts,
        f"vpwr vpwr 0 {VDD}",
        f"vrise in_rise 0 pwl(0 0 {TD - 20 * PS} 0 {TD + 20 * PS} {VDD})",
        f"vfall in_fall 0 pwl(0 {VDD} {TD - 20 * PS} {VDD} {TD + 20 * PS} 0)",
        f"xr pr vpwr 0 step_rise td={TD}", f"cr pr 0 {C_LOAD}",
        f"xf pf vpwr 0 step_fall td={TD}", f"cf pf 0 {C_LOAD}",
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
        f"tran 1p {TD + 6e-9} 0 5p", "wrdata out.txt v(in_rise) v(in_fall) v(pr) v(pf)",
        ".endc", ".end"]) + "\n"
    table = spice.run_here(deck, tmp_path / "rc", ["out.txt"], "rc", tmp_path).table("out.txt")
    assert table["v(pr)"][0] == pytest.approx(0.0, abs=1e-6)
    assert table["v(pf)"][0] == pytest.approx(VDD, abs=1e-6)

    # The pin charges through the pull-up's R into C plus C_comp; the linear swap of
    # Ku and Kd acts as a step at its middle
    th = measure.Thresholds.from_pct(50, 20, 80)
    for edge, resistance, in_node in (("rise", R_UP, "in_rise"), ("fall", R_DOWN, "in_fall")):
        expected = SWITCH / 2 + resistance * (C_LOAD + C_COMP) * math.log(2)
        found = measure.delay(table["time"], table[f"v({in_node})"], table[f"v(p{edge[0]})"],
                              VDD, in_node[3:], edge, th)
        assert found == pytest.approx(expected, rel=0.01, abs=0), edge


def test_failed_c_comp_fit_marks_the_arc_and_the_build_goes_on(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "characterise", lambda cell, corner, root, kit:
                        fake_cell_data())

    def no_fit(model, lead_in_end, low, high):
        raise stc.STCError("the waveform never crosses 50% of its swing")

    monkeypatch.setattr(stc, "fit_c_comp", no_fit)
    lines = cli.build_cell("buf_8", TT, tmp_path, None, write(tmp_path, PENDING), "fitted")
    index = json.loads(replay.index_path(tmp_path, TT.name, "buf_8").read_text())
    for edge in ("rise", "fall"):
        assert not index["A"][edge]["extractable"] and index["A"][edge]["subckt"] is None
        assert "C_comp fit failed" in index["A"][edge]["reason"]
    assert any("C_comp fit failed" in line for line in lines)
    assert ".subckt" not in replay.behavioural_path(tmp_path, TT.name, "buf_8").read_text()


# Bench ports from the kit netlist

@pytest.fixture(scope="module")
def kit_arcs():
    kit = Kit()
    tt = next(corner for corner in read_corners(kit=kit) if corner.name == "tt_025C_1v80")
    cells = ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__nor2_8"]
    library = read_liberty(kit, tt, cells)
    return kit, {cell: {arc.name: arc for arc in characterise.combinational_arcs(library.cells[cell])}
                 for cell in cells}


# Ports in the netlist's order: buf_8 is A VGND VNB VPB VPWR X, nor2_8 is A B VGND VNB VPB VPWR Y
@pytest.mark.parametrize("cell, arc, edge, ports, direction", [
    ("buf_8", "A", "rise", "in_rise 0 0 vpwr vpwr out", "rise"),
    ("buf_8", "A", "fall", "in_fall 0 0 vpwr vpwr out", "fall"),
    ("nor2_8", "A", "rise", "in_fall 0 0 0 vpwr vpwr out", "fall"),
    ("nor2_8", "A", "fall", "in_rise 0 0 0 vpwr vpwr out", "rise"),
    ("nor2_8", "B", "rise", "0 in_fall 0 0 vpwr vpwr out", "fall"),
])
def test_bench_ports_drive_the_input_from_its_start_level(kit_arcs, cell, arc, edge, ports, direction):
    kit, arcs = kit_arcs
    full = f"sky130_fd_sc_hd__{cell}"
    found = replay._ports(kit, full, arcs[full][arc], edge, {0: "in_rise", 1: "in_fall"}, "out")
    assert found == (ports, direction)


# Scoring one load from saved tables

HEADER = SimpleNamespace(**{f"{name}_{edge}": value for edge in ("rise", "fall") for name, value in (
    ("input_threshold_pct", 50.0), ("output_threshold_pct", 50.0),
    ("slew_lower_threshold_pct", 20.0), ("slew_upper_threshold_pct", 80.0))})


def ramp(time, start, width, low=0.0, high=VDD):
    return low + (high - low) * np.clip((time - start) / width, 0, 1)


def score_tables(model_start):
    """The input crosses 0.9 V at 50 ps, the transistor output at 200 ps with 120 ps of 20 to 80 percent."""
    time = np.arange(0, 1001) * PS
    transistor = {"time": time, "v(in_rise)": ramp(time, 0, 100 * PS), "v(pt1)": ramp(time, 100 * PS, 200 * PS)}
    model = dict(transistor)
    model["v(pm1)"] = ramp(time, model_start, 200 * PS) if model_start is not None else np.zeros_like(time)
    return transistor, model


def score_case():
    load = loads.Load("resistor", "r_light", r=15e3, v_mid=VDD / 2)
    return replay.Case(arc_a()[0], "rise", load, "rise", "1", listed=False, modelled=True)


def test_score_against_hand_calculation():
    # The model is 10 ps late on 150 ps of delay, with the transistor's slew
    transistor, model = score_tables(110 * PS)
    notes = []
    record = replay._score(score_case(), HEADER, TT, "buf_8", transistor, model, notes.append)
    assert record["delay_transistor"] / PS == pytest.approx(150.0, abs=1e-6)
    assert record["slew_transistor"] / PS == pytest.approx(120.0, abs=1e-6)
    assert record["delay_ratio"] == pytest.approx(10 / 7.5, abs=1e-6)
    assert record["slew_ratio"] == pytest.approx(0.0, abs=1e-6)
    assert notes == []


def test_score_charges_a_missing_model_edge_to_the_window_end():
    # The window ends at the last sample, 1000 ps: 950 ps after the input for the delay
    transistor, model = score_tables(None)
    notes = []
    record = replay._score(score_case(), HEADER, TT, "buf_8", transistor, model, notes.append)
    assert record["delay_model"] is None and record["slew_model"] is None
    assert record["delay_ratio"] == pytest.approx((950 - 150) / 7.5, abs=1e-6)
    assert record["slew_ratio"] == pytest.approx((1000 - 120) / 6.0, abs=1e-6)
    assert len(notes) == 2 and "the model's delay never crossed" in notes[0]


# Load windows

def window_case(arc_name, kind, c=0.0):
    return SimpleNamespace(arc=SimpleNamespace(name=arc_name), load=SimpleNamespace(kind=kind, c=c))


RC_PLANS = {"A": SimpleNamespace(r_weak=1e3), "B": SimpleNamespace(r_weak=2e3)}


@pytest.mark.parametrize("order", [1, -1])
def test_rc_window_takes_the_longest_time_constant(order):
    # A: 1 kohm and 5 pF, 141.667 ps + 4 x 5 ns; B: 2 kohm and 0.1 pF, well inside the 4 ns floor
    cases = [window_case("A", "rc", 5e-12), window_case("B", "rc", 0.1e-12)][::order]
    window, step = replay._window(cases, RC_PLANS, "rc")
    assert window * 1e9 == pytest.approx(20.141667, rel=0, abs=1e-6)
    assert step * 1e12 == pytest.approx(2.0141667, rel=0, abs=1e-6)


def test_rc_window_floor_is_twice_the_short_window():
    # 141.667 ps + 4 x 0.2 ns = 0.942 ns is under the 4 ns floor; the step is 4 ns / 10000
    window, step = replay._window([window_case("B", "rc", 0.1e-12)], RC_PLANS, "rc")
    assert window * 1e9 == pytest.approx(4.0, rel=0, abs=1e-9)
    assert step * 1e12 == pytest.approx(0.4, rel=0, abs=1e-9)


@pytest.mark.parametrize("kind, window, step", [("line", 2.0, 0.2), ("resistor", 2.0, 0.25),
                                                ("capacitor", 2.0, 0.25)])
def test_window_of_the_other_loads(kind, window, step):
    found = replay._window([window_case("A", kind)], RC_PLANS, kind)
    assert (found[0] * 1e9, found[1] * 1e12) == (pytest.approx(window, rel=0, abs=1e-9),
                                                 pytest.approx(step, rel=0, abs=1e-9))


def test_rc_window_of_an_unplanned_arc_fails():
    with pytest.raises(KeyError, match="C"):
        replay._window([window_case("C", "rc", 1e-12)], RC_PLANS, "rc")


# Bench files outside signoff

def test_kit_bench_files_make_their_folder(kit, tt, tmp_path):
    header, netlist = replay.kit_bench_files(kit, tt, "sky130_fd_sc_hd__buf_8",
                                             tmp_path / "new" / "bench")
    assert header == (tmp_path / "new" / "bench" / "header_tt_025C_1v80.spice").resolve()
    assert ".temp 25\n.param vdd=1.8\n" in header.read_text()
    assert netlist.name == "buf_8.spice"
    assert netlist.read_text().lower().startswith(".subckt sky130_fd_sc_hd__buf_8 ")


# Arcs bench: the swing of each arc from a saved table

def arcs_bench_on(tmp_path, monkeypatch, waves):
    """arcs_bench on buf_8 at tt, ngspice replaced by a table of the given output waves."""
    monkeypatch.chdir(Path(__file__).resolve().parents[1])
    header, netlist = tmp_path / "header.spice", tmp_path / "buf_8.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    for variable, value in (("SIGNOFF_CORNER", "tt_025C_1v80"), ("SIGNOFF_VDD", "1.8"),
                            ("SIGNOFF_TEMP", "25"), ("SIGNOFF_HEADER", str(header)),
                            ("SIGNOFF_NETLIST", str(netlist)), ("SIGNOFF_DIR", str(tmp_path / "run"))):
        monkeypatch.setenv(variable, value)
    decks = []

    def saved_run(deck, folder, outputs, name, root, extra_files):
        decks.append(deck)
        time = np.linspace(0, 2e-9, 5)
        return SimpleNamespace(table=lambda file_name: {"time": time, **{
            f"v({node})": np.linspace(start, end, 5) for node, (start, end) in waves.items()}})

    monkeypatch.setattr(spice, "run_here", saved_run)
    least = replay.arcs_bench("buf_8", root=tmp_path / "build")
    return least, decks


# Expected swings on VDD = 1.8 V: 1.8 V is 100, 1.71 V is 95 and 1.62 V is 90 percent
@pytest.mark.parametrize("rise_end, fall_end, rise, fall, least", [
    (1.8, 0.18, "100.0000", "90.0000", 90.0), (1.62, 0.0, "90.0000", "100.0000", 90.0),
    (1.71, 0.18, "95.0000", "90.0000", 90.0)])
def test_arcs_bench_prints_each_swing_and_the_least(tmp_path, monkeypatch, capsys,
                                                    rise_end, fall_end, rise, fall, least):
    found, decks = arcs_bench_on(tmp_path, monkeypatch,
                                 {"y1rise": (0.0, rise_end), "y1fall": (1.8, fall_end)})
    assert found == pytest.approx(least, rel=0, abs=1e-9)
    printed = capsys.readouterr().out.splitlines()
    assert printed == [f"arc_swing_pct_A_rise = {rise}", f"arc_swing_pct_A_fall = {fall}",
                       "arc_swing_pct = 90.0000"]
    assert "wrdata arcs.txt v(y1rise) v(y1fall)" in decks[0]


def test_arcs_bench_without_an_output_vector_fails(tmp_path, monkeypatch):
    with pytest.raises(KeyError, match=r"v\(y1fall\)"):
        arcs_bench_on(tmp_path, monkeypatch, {"y1rise": (0.0, 1.8)})
