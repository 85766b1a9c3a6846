import pytest

from wavestc import characterise, ibis, loads, measure, replay, spice
from wavestc.kit import read_liberty

CELL = "sky130_fd_sc_hd__buf_8"
PS = 1e-12


@pytest.fixture(scope="module")
def arc_list(kit, tt):
    return characterise.combinational_arcs(read_liberty(kit, tt, [CELL]).cells[CELL])


def test_load_plan_reads_no_model_file(tmp_path, kit, tt, arc_list, monkeypatch):
    # An empty build folder and no IBIS reader: the plan comes from the transistor cell alone
    def no_model(*arguments):
        raise AssertionError("the load plan read a model file")

    monkeypatch.setattr(ibis, "read", no_model)
    header, netlist = replay.kit_bench_files(kit, tt, CELL, tmp_path / "bench")
    plans, runs = replay.plan_arcs(kit, CELL, tt, arc_list, header, netlist, tmp_path / "build",
                                   read_liberty(kit, tt, [CELL]).header)
    assert sorted(path.name for path in (tmp_path / "build").iterdir()) == ["cache", "run"]
    assert len(runs) == 2

    # buf_8 at tt: R_fix of 600 ohm, the figure that the plan gives
    plan = plans[0]
    assert plan.r_fix == 600
    assert plan.r_light == loads.two_figures(loads.LIGHT_SCALE * plan.r_weak)
    for edge in characterise.EDGES:
        assert all(5 * PS < td < 100 * PS for td in plan.line_time[edge].values())
    rise, fall = (replay.plan_edge_loads(plan, tt, read_liberty(kit, tt, [CELL]).header, edge, 0.5e-12)
                  for edge in characterise.EDGES)
    assert [load.name for load in rise] == [load.name for load in fall] == [
        "resistor_4", "resistor_10", "rc_10_0p05", "rc_10_0p1", "rc_10_0p25", "rc_10_1", "line_z1", "line_z3"]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_first_wave_matches_the_line_before_its_reflection(tmp_path, kit, tt, arc_list, edge):
    # buf_8 into line_z1 at tt: the planned far end with no reflection, and the line itself
    header, netlist = replay.kit_bench_files(kit, tt, CELL, tmp_path / "bench")
    plans, runs = replay.plan_arcs(kit, CELL, tt, arc_list, header, netlist, tmp_path / "build",
                                   read_liberty(kit, tt, [CELL]).header)
    liberty_header = read_liberty(kit, tt, [CELL]).header
    line = replay.plan_edge_loads(plans[0], tt, liberty_header, edge, 0.5e-12)[6]
    case = replay.Case(arc_list[0], edge, line, edge, f"1{edge[0]}4", False, False)
    deck = replay.replay_decks(kit, CELL, tt, line.name, [case], {}, header, netlist, [], {},
                               halves=("transistor",))["transistor"]
    run = spice.run(deck, "line", kit, ["replay.txt"], tmp_path / "build",
                    {"receiver.spice": kit.subckt(replay.RECEIVER) + "\n"})
    table = replay._increasing(run.table("replay.txt"))
    step = replay.line_step(case, table, liberty_header, tt, "t")
    assert step.step >= 0.9 * tt.vdd if edge == "rise" else step.step <= 0.1 * tt.vdd

    # Up to the reflection the far end is the first wave, delayed by the other TD
    first = replay._increasing(runs[-1].table("replay.txt"))
    level = 0.5 * tt.vdd
    planned = (measure.crossing(first["time"], first[f"v(lt0{edge[0]}0_far)"], level, edge)
               - replay.LINE_PLAN_TD)
    measured = measure.crossing(table["time"], table[f"v(lt1{edge[0]}4_far)"], level, edge) - line.td
    assert abs(measured - planned) < 0.3 * PS


def test_changed_model_deck_leaves_the_transistor_entry(tmp_path, kit, tt, arc_list):
    header, netlist = replay.kit_bench_files(kit, tt, CELL, tmp_path / "bench")
    arc = arc_list[0]
    load = loads.Load("resistor", "resistor_4", r=2400.0, v_mid=0.9)
    cases = [replay.Case(arc, edge, load, edge, f"1{edge[0]}0", False, True) for edge in characterise.EDGES]
    index = {arc.name: {edge: {"subckt": f"model_{edge}"} for edge in characterise.EDGES}}
    keys = []
    for text in ("* first build\n", "* second build\n"):
        library = tmp_path / "behavioural" / "buf_8.sp"
        library.parent.mkdir(exist_ok=True)
        library.write_text(text)
        halves = replay.replay_decks(kit, CELL, tt, load.name, cases, {}, header, netlist, [library], index)
        assert str(library) not in halves["transistor"]
        keys.append({half: spice.cache_key(deck, tmp_path, kit) for half, deck in halves.items()})
    assert keys[0]["transistor"] == keys[1]["transistor"]
    assert keys[0]["model"] != keys[1]["model"]


def test_half_step_changes_both_halves(tmp_path, kit, tt, arc_list):
    header, netlist = replay.kit_bench_files(kit, tt, CELL, tmp_path / "bench")
    load = loads.Load("resistor", "resistor_4", r=2400.0, v_mid=0.9)
    cases = [replay.Case(arc_list[0], "rise", load, "rise", "1r0", False, True)]
    index = {arc_list[0].name: {"rise": {"subckt": "model_rise"}}}
    whole, half = (replay.replay_decks(kit, CELL, tt, load.name, cases, {}, header, netlist, [], index, scale)
                   for scale in (1.0, 0.5))
    for side in ("transistor", "model"):
        assert f" 0 {replay.MAX_STEP}" in whole[side] and f" 0 {replay.MAX_STEP / 2}" in half[side]


def test_line_decks_take_the_line_step(tmp_path, kit, tt, arc_list):
    header, netlist = replay.kit_bench_files(kit, tt, CELL, tmp_path / "bench")
    line = loads.Load("line", "line_z1", z0=1000.0, td=20e-12, z0_factor=1.0)
    cases = [replay.Case(arc_list[0], "rise", line, "rise", "1r0", False, True)]
    index = {arc_list[0].name: {"rise": {"subckt": "model_rise"}}}
    decks = replay.replay_decks(kit, CELL, tt, line.name, cases, {}, header, netlist, [], index)
    for side in ("transistor", "model"):
        assert f" 0 {replay.LINE_MAX_STEP}\n" in decks[side]
        assert replay.LINE_MAX_STEP < replay.MAX_STEP
