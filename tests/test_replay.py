import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from wavestc import behavioural, characterise, cli, ibis, loads, measure, onepair, pending, replay, spice, stc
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


@pytest.fixture(scope="module")
def fits_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("fits")


@pytest.fixture(autouse=True)
def shared_fits(fits_folder, monkeypatch):
    # The builds here write the same fake IBIS file, so they share their non-linear fits
    real = onepair.FitCache
    monkeypatch.setattr(onepair, "FitCache", lambda folder, ibis_path: real(fits_folder, ibis_path))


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


# One-pair methods in the build

ONE_PAIR_KEYS = {"subckt", "extractable", "reason", "settling", "ku_min", "ku_max", "beyond_rail", "misfit",
                 "evaluations", "cpu_seconds", "t_start", "t_knee", "t_end"}


def test_one_pair_methods_of_every_edge_go_to_their_own_library(built, tmp_path):
    # A rise is left out of the two-pair library and still gets both one-pair methods
    lines, index = built(PENDING)
    one_pair = replay.one_pair_path(tmp_path, TT.name, "buf_8").read_text()
    released = replay.behavioural_path(tmp_path, TT.name, "buf_8").read_text()
    assert index["A"]["rise"]["left_out"]
    for edge in characterise.EDGES:
        for method in onepair.METHODS:
            entry = index["A"][edge]["one_pair"][method]
            name = behavioural.subckt_name("buf_8", "A", edge, method)
            assert set(entry) == ONE_PAIR_KEYS
            assert entry["extractable"] and entry["subckt"] == name and entry["reason"] == ""
            assert (entry["ku_min"], entry["ku_max"]) == (pytest.approx(0.0, abs=1e-6), pytest.approx(1.0, abs=1e-6))
            assert entry["settling"] < 1e-6 and entry["beyond_rail"] == 0 and entry["cpu_seconds"] >= 0
            assert f".subckt {name} " in one_pair and name not in released
            assert sum(line.startswith(f"buf_8 {TT.name} A {edge} {method}: settling ") for line in lines) == 1
        linear, nonlinear = (index["A"][edge]["one_pair"][method] for method in onepair.METHODS)
        assert linear["misfit"] is None and nonlinear["misfit"] > 0 and nonlinear["evaluations"] > 0
        assert linear["t_knee"] is None and nonlinear["t_start"] < nonlinear["t_knee"] < nonlinear["t_end"]
    names = [entry["name"] for entry in spice.read_ledger(tmp_path)]
    assert names.count("onepair_buf_8__tt_025C_1v80") == 1


def test_an_edge_a_method_cannot_extract_has_no_subcircuit(built, tmp_path, monkeypatch):
    real = onepair.linear

    def refused_fall(model, edge, lead_in_end):
        if edge == "rise":
            return real(model, edge, lead_in_end)
        found = stc.STC("linear", edge, np.zeros(3), None, None, 0.0, np.nan, np.inf, False, "refused here")
        found.extras = onepair.Extras(beyond_rail=3)
        return found

    monkeypatch.setattr(onepair, "linear", refused_fall)
    lines, index = built(PENDING)
    entry = index["A"]["fall"]["one_pair"]["linear"]
    assert entry == {"subckt": None, "extractable": False, "reason": "refused here", "settling": None,
                     "ku_min": None, "ku_max": None, "beyond_rail": 3, "misfit": None, "evaluations": 0,
                     "cpu_seconds": entry["cpu_seconds"], "t_start": None, "t_knee": None, "t_end": None}
    one_pair = replay.one_pair_path(tmp_path, TT.name, "buf_8").read_text()
    assert behavioural.subckt_name("buf_8", "A", "fall", "linear") not in one_pair
    for edge, method in (("rise", "linear"), ("rise", "nonlinear"), ("fall", "nonlinear")):
        assert f".subckt {behavioural.subckt_name('buf_8', 'A', edge, method)} " in one_pair
    assert [line for line in lines if " A fall linear:" in line] == [
        f"buf_8 {TT.name} A fall linear: 3 points beyond a rail, {entry['cpu_seconds']:.2f} s of CPU, "
        "not extractable: refused here"]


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


# One-pair instances in the model half

def one_pair_index(refused=()):
    """buf_8 A with every method named on both edges, less the (method, edge) pairs refused."""
    index = {"A": {}}
    for edge in characterise.EDGES:
        methods = {}
        for method in onepair.METHODS:
            made = (method, edge) not in refused
            methods[method] = {"subckt": f"{method}_{edge}" if made else None, "extractable": made,
                               "reason": "" if made else "refused here", "settling": 0.00125 if made else None,
                               "ku_min": -0.0312 if made else None, "ku_max": 1.0405 if made else None,
                               "beyond_rail": 4, "misfit": 0.01234 if method == "nonlinear" and made else None,
                               "evaluations": 30, "cpu_seconds": 0.5}
        index["A"][edge] = {"subckt": f"two_pair_{edge}", "extractable": True, "reason": "", "one_pair": methods}
    return index


def test_one_pair_lines_come_from_the_index():
    lines, methods = replay.one_pair_lines(one_pair_index({("linear", "fall")}), arc_a())
    assert methods == {("A", "rise"): ("linear", "nonlinear"), ("A", "fall"): ("nonlinear",)}
    extracted = ["settling_A_{} = 0.00125", "ku_min_A_{} = -0.0312", "ku_max_A_{} = 1.0405", "beyond_rail_A_{} = 4"]
    assert lines == (
        [f"linear_{line.format('rise')}" for line in extracted]
        + ["note: linear not extractable: A fall: refused here", "linear_beyond_rail_A_fall = 4"]
        + [f"nonlinear_{line.format('rise')}" for line in extracted] + ["nonlinear_misfit_mv_A_rise = 12.340"]
        + [f"nonlinear_{line.format('fall')}" for line in extracted] + ["nonlinear_misfit_mv_A_fall = 12.340"])


def test_an_index_without_one_pair_entries_fails():
    index = one_pair_index()
    del index["A"]["fall"]["one_pair"]
    with pytest.raises(replay.BenchError, match="no linear entry for A fall, so it was built before"):
        replay.one_pair_lines(index, arc_a())


def model_deck(load, index, modelled=True, libraries=("two.sp", "one.sp")):
    _, methods = replay.one_pair_lines(index, arc_a())
    cases = [replay.Case(arc_a()[0], edge, load, edge, f"1{edge[0]}0", False, modelled,
                         one_pair=methods.get(("A", edge), ())) for edge in characterise.EDGES]
    decks = replay.replay_decks(None, "sky130_fd_sc_hd__buf_8", TT, load.name, cases, {}, "header.spice",
                                "buf_8.spice", list(libraries), index, halves=("model",))
    return cases, decks["model"]


@pytest.mark.parametrize("load", [loads.Load("resistor", "resistor_4", r=4e3, v_mid=VDD / 2),
                                  loads.Load("line", "line_z1", z0=300.0, td=20 * PS, z0_factor=1.0)])
def test_model_deck_holds_each_method_on_its_own_copy_of_the_load(load):
    cases, deck = model_deck(load, one_pair_index({("linear", "fall")}))
    instances = [line.split() for line in deck.splitlines() if line.startswith("x")]
    assert [(words[0], words[1], words[4]) for words in instances] == [
        ("xm1r0", "pm1r0", "two_pair_rise"), ("xl1r0", "pl1r0", "linear_rise"),
        ("xn1r0", "pn1r0", "nonlinear_rise"), ("xm1f0", "pm1f0", "two_pair_fall"),
        ("xn1f0", "pn1f0", "nonlinear_fall")]
    pins = [words[1] for words in instances]
    for pin in pins:
        assert load.spice(pin, "vpwr", "0", "l" + pin[1:]).rstrip() in deck
    vectors = " ".join(f"v({load.probe_node(pin, 'l' + pin[1:])})" for pin in pins)
    assert f"wrdata replay.txt v(in_rise) v(in_fall) {vectors}\n" in deck
    assert '.include "two.sp"\n.include "one.sp"' in deck
    assert replay._instanced(cases)


def test_model_deck_without_two_pair_holds_the_one_pair_instances():
    load = loads.Load("resistor", "resistor_4", r=4e3, v_mid=VDD / 2)
    cases, deck = model_deck(load, one_pair_index({("linear", "rise"), ("linear", "fall")}), modelled=False)
    assert [line.split()[0] for line in deck.splitlines() if line.startswith("x")] == ["xn1r0", "xn1f0"]
    assert replay._instanced(cases)
    every = {(method, edge) for method in onepair.METHODS for edge in characterise.EDGES}
    cases, _ = model_deck(load, one_pair_index(every), modelled=False)
    assert not replay._instanced(cases)


def shifted(edge, delay, method):
    # A 20 fF pin with Ku and Kd swapping over SWITCH, delay after the input's 50 percent crossing
    time = np.array([-60 * PS, delay, delay + SWITCH, 100 * PS + delay])
    on = np.array([0.0, 0.0, 1.0, 1.0])
    ku, kd = (on, 1 - on) if edge == "rise" else (1 - on, on)
    return stc.STC(method, edge, time, ku, kd, 20e-15, 1.0, 0.0, True)


def test_each_method_is_scored_on_its_own_instance(tmp_path):
    # The one-pair instances switch 20 and 40 ps after the two-pair one, so their delays are that much longer
    model = linear_model()
    later = {"two_pair": 0.0, "linear": 20 * PS, "nonlinear": 40 * PS}
    index = one_pair_index()
    two_pair = tmp_path / "two.sp"
    two_pair.write_text(behavioural.library("two-pair", [
        behavioural.subckt(f"two_pair_{edge}", model, shifted(edge, 0.0, "two_pair"))
        for edge in characterise.EDGES]))
    one_pair = tmp_path / "one.sp"
    one_pair.write_text(behavioural.library("one-pair", [
        behavioural.subckt(f"{method}_{edge}", model, shifted(edge, later[method], method))
        for method in onepair.METHODS for edge in characterise.EDGES]))
    load = loads.Load("resistor", "resistor_4", r=4e3, v_mid=VDD / 2)
    cases, deck = model_deck(load, index, libraries=(two_pair, one_pair))
    table = replay._increasing(spice.run_here(deck, tmp_path / "model", ["replay.txt"], "model", tmp_path)
                               .table("replay.txt"))

    # The two-pair pin stands in for the transistor
    records = []
    for case in cases:
        transistor = {"time": table["time"], f"v(in_{case.edge})": table[f"v(in_{case.edge})"],
                      f"v(pt{case.tag})": table[f"v(pm{case.tag})"]}
        records.append(replay._score(case, HEADER, TT, "buf_8", transistor, table, print))
        records += [replay._score(case, HEADER, TT, "buf_8", transistor, table, print, method)
                    for method in case.one_pair]
    assert [(record["method"], record["edge"]) for record in records] == [
        (method, edge) for edge in characterise.EDGES for method in ("two_pair", "linear", "nonlinear")]
    for record in records:
        shift = record["delay_model"] - record["delay_transistor"]
        assert shift / PS == pytest.approx(later[record["method"]] / PS, abs=0.05), record["method"]
        bound = max(0.05 * record["delay_transistor"], 2 * PS)
        assert record["delay_ratio"] == pytest.approx(later[record["method"]] / bound, abs=0.05 * PS / bound)


# Printed figures of each method

def figure_record(method, edge, load, delay, slew):
    return {"method": method, "cell": "buf_8", "arc": "A", "edge": edge, "load": load, "kind": "resistor",
            "corner": TT.name, "left_out": edge == "rise", "delay_ratio": delay, "slew_ratio": slew}


# A rise is left out for the two-pair method and counts for the one-pair figures; the worst delay
# and the worst slew of an edge come from different loads
FIGURE_RECORDS = [figure_record(*values) for values in (
    ("two_pair", "rise", "resistor_4", 0.25, 0.15), ("two_pair", "fall", "resistor_4", 0.35, 0.45),
    ("linear", "rise", "resistor_4", 0.9, 0.2), ("linear", "rise", "resistor_10", 0.3, 0.7),
    ("linear", "fall", "resistor_4", 0.5, 0.4), ("linear", "fall", "resistor_10", 0.6, 0.1),
    ("nonlinear", "rise", "resistor_4", 0.2, 0.6), ("nonlinear", "rise", "resistor_10", 0.4, 0.1),
    ("nonlinear", "fall", "resistor_4", 1.3, 0.2), ("nonlinear", "fall", "resistor_10", 0.1, 0.8))]

LINEAR_EDGES = ["linear_delay_ratio_A_fall = 0.6000", "linear_slew_ratio_A_fall = 0.4000",
                "linear_delay_ratio_A_rise = 0.9000", "linear_slew_ratio_A_rise = 0.7000"]
NONLINEAR = ["nonlinear_delay_ratio_A_fall = 1.3000", "nonlinear_slew_ratio_A_fall = 0.8000",
             "nonlinear_delay_ratio_A_rise = 0.4000", "nonlinear_slew_ratio_A_rise = 0.6000",
             "nonlinear_delay_ratio = 1.3000", "nonlinear_slew_ratio = 0.8000"]


@pytest.mark.parametrize("order", [1, -1])
def test_one_pair_figures_take_the_worst_load_in_either_order(order):
    lines = replay.one_pair_figures(FIGURE_RECORDS[::order], {"linear": [], "nonlinear": []})
    assert lines == LINEAR_EDGES + ["linear_delay_ratio = 0.9000", "linear_slew_ratio = 0.7000"] + NONLINEAR


def test_an_edge_not_extractable_withholds_its_method_figures_alone():
    records = [record for record in FIGURE_RECORDS if (record["method"], record["edge"]) != ("linear", "fall")]
    lines = replay.one_pair_figures(records, {"linear": [("A", "fall")], "nonlinear": []})
    assert lines == LINEAR_EDGES[2:] + [
        "note: linear_delay_ratio and linear_slew_ratio are not printed, because linear could not extract "
        "A fall"] + NONLINEAR


def test_two_pair_figures_ignore_the_one_pair_records(capsys):
    replay._print_figures(FIGURE_RECORDS, [])
    assert capsys.readouterr().out.splitlines() == [
        "two_pair_delay_ratio_A_fall = 0.3500", "two_pair_slew_ratio_A_fall = 0.4500",
        "left_out_delay_ratio_A_rise = 0.2500", "left_out_slew_ratio_A_rise = 0.1500",
        "two_pair_delay_ratio = 0.3500", "two_pair_slew_ratio = 0.4500"]
