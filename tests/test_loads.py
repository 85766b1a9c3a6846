import math
import re

import numpy as np
import pytest

from wavestc.loads import (
    check_unseen,
    LINE_SECTIONS,
    Load,
    LoadError,
    check_far_threshold,
    far_step,
    line_z0,
    pin_current,
    line_impedances,
    line_time,
    longer_line,
    plan_loads,
    r_weak,
    side_resistance,
    settled_level,
    step_clears,
)
from wavestc.measure import Thresholds

VDD = 1.8
TH = Thresholds.from_pct(50, 20, 80)
GRID = np.linspace(-VDD, 2 * VDD, 541)
EDGE_TIME = 40e-12
LINE_TIMES = {"line_z1": 41e-12, "line_z3": 43e-12}
R_FIX = 600.0
MAX_CAP = 80e-15


def pullup(r_drive):
    return GRID, (VDD - GRID) / r_drive


def pulldown(r_drive):
    return GRID, -GRID / r_drive


def plan(r_up, r_down, edge, thresholds=TH, r_fix=R_FIX):
    return plan_loads(VDD, pullup(r_up), pulldown(r_down), r_fix, LINE_TIMES, MAX_CAP, thresholds, edge)


# table interpolation

def test_pin_current_off_grid_and_last_interval():
    table = (np.array([-1.8, 0.0, 0.9, 1.8, 3.6]), np.array([3e-3, 2e-3, 1.2e-3, 0.1e-3, -4e-3]))
    assert pin_current(table, 0.45) == pytest.approx(1.6e-3, rel=1e-6, abs=0)
    assert pin_current(table, 2.7) == pytest.approx(-1.95e-3, rel=1e-6, abs=0)
    assert pin_current(table, 3.6) == pytest.approx(-4e-3, rel=1e-6, abs=0)
    assert pin_current(table, -1.8) == pytest.approx(3e-3, rel=1e-6, abs=0)


def test_pin_current_outside_table_raises():
    table = (np.array([-1.8, 0.0, 3.6]), np.array([3e-3, 2e-3, -4e-3]))
    with pytest.raises(LoadError):
        pin_current(table, 3.61)
    with pytest.raises(LoadError):
        pin_current(table, -1.81)


@pytest.mark.parametrize(
    "table",
    [
        (np.array([0.0, 1.0, 2.0]), np.array([1.0, 0.5])),
        (np.array([0.0, 1.0, 1.0]), np.array([1.0, 0.5, 0.0])),
        (np.array([0.0, 1.0, 2.0]), np.array([1.0, math.nan, 0.0])),
        (np.array([0.0]), np.array([1.0])),
        np.array([0.0, 1.0, 2.0]),
    ],
)
def test_garbled_table_raises(table):
    with pytest.raises(LoadError):
        pin_current(table, 0.5)


# R_weak

def test_r_weak_picks_weaker_side_in_both_orders():
    assert r_weak(VDD, pullup(1000), pulldown(200)) == pytest.approx(1000, rel=1e-6, abs=0)
    assert r_weak(VDD, pullup(200), pulldown(1000)) == pytest.approx(1000, rel=1e-6, abs=0)


def test_r_weak_swapped_tables_raise():
    with pytest.raises(LoadError):
        r_weak(VDD, pulldown(200), pullup(1000))


# far threshold

def _r_for_rise(level, r_up):
    fraction = (level - VDD / 2) / (VDD / 2)
    return fraction * r_up / (1 - fraction)


def _r_for_fall(level, r_down):
    fraction = level / (VDD / 2)
    return r_down * (1 - fraction) / fraction


def test_settled_level_of_a_divider():
    # 1 kohm pull-up against 4 kohm to 0.9 V settles at 0.9 + 0.9 * 4/5
    assert settled_level(VDD, pullup(1000), 4000, "rise") == pytest.approx(1.62, rel=1e-6, abs=0)
    assert settled_level(VDD, pulldown(1000), 4000, "fall") == pytest.approx(0.18, rel=1e-6, abs=0)


def test_far_threshold_rise_just_inside_and_just_outside():
    limit = (0.8 + 0.05) * VDD
    inside = _r_for_rise(limit + 1e-4 * VDD, 1000)
    outside = _r_for_rise(limit - 1e-4 * VDD, 1000)
    assert check_far_threshold(VDD, pullup(1000), inside, "rise", TH) == \
        pytest.approx(limit + 1e-4 * VDD, rel=1e-6, abs=0)
    with pytest.raises(LoadError):
        check_far_threshold(VDD, pullup(1000), outside, "rise", TH)


def test_far_threshold_fall_just_inside_and_just_outside():
    limit = (0.2 - 0.05) * VDD
    inside = _r_for_fall(limit - 1e-4 * VDD, 1000)
    outside = _r_for_fall(limit + 1e-4 * VDD, 1000)
    assert check_far_threshold(VDD, pulldown(1000), inside, "fall", TH) == \
        pytest.approx(limit - 1e-4 * VDD, rel=1e-6, abs=0)
    with pytest.raises(LoadError):
        check_far_threshold(VDD, pulldown(1000), outside, "fall", TH)


def test_plan_refuses_resistor_short_of_far_threshold():
    # resistor_4 settles at exactly 0.9 VDD against a linear 1 kohm pull-up
    passing = Thresholds(delay=0.5, slew_low=0.2, slew_high=0.849)
    failing = Thresholds(delay=0.5, slew_low=0.2, slew_high=0.851)
    assert len(plan(1000, 1000, "rise", passing)) == 8
    with pytest.raises(LoadError):
        plan(1000, 1000, "rise", failing)


def test_nor2_8_b_five_to_one_passes_with_r_weak():
    up, down = pullup(1000), pulldown(200)
    half = VDD / 2
    r_fix = half / ((pin_current(up, half) + abs(pin_current(down, half))) / 2)

    # 4 R_fix settles at 0.786 VDD on the rise, under the 0.85 VDD needed
    with pytest.raises(LoadError):
        check_far_threshold(VDD, up, 4 * r_fix, "rise", TH)

    for edge in ("rise", "fall"):
        loads = plan(1000, 200, edge)
        assert loads[0].name == "resistor_4"
        assert loads[0].r == pytest.approx(4000, rel=1e-6, abs=0)
        driver = up if edge == "rise" else down
        check_far_threshold(VDD, driver, loads[0].r, edge, TH)


# line first step

def _z0_for_rise(far, r_up):
    launch = far / (2 * VDD)
    return r_up * launch / (1 - launch)


def _z0_for_fall(far, r_down):
    launch = (far / VDD + 1) / 2
    return r_down * (1 - launch) / launch


def test_far_step_rise_just_inside_and_just_outside():
    # The first step must pass 80 percent of VDD by another 10 percent
    level = (0.8 + 0.1) * VDD
    inside = far_step(VDD, pullup(1000), _z0_for_rise(level + 1e-4 * VDD, 1000), "rise")
    outside = far_step(VDD, pullup(1000), _z0_for_rise(level - 1e-4 * VDD, 1000), "rise")
    assert inside == pytest.approx(level + 1e-4 * VDD, rel=1e-9, abs=0)
    assert step_clears(VDD, inside, TH, "rise")
    assert not step_clears(VDD, outside, TH, "rise")


def test_far_step_fall_just_inside_and_just_outside():
    level = (0.2 - 0.1) * VDD
    inside = far_step(VDD, pulldown(1000), _z0_for_fall(level - 1e-4 * VDD, 1000), "fall")
    outside = far_step(VDD, pulldown(1000), _z0_for_fall(level + 1e-4 * VDD, 1000), "fall")
    assert inside == pytest.approx(level - 1e-4 * VDD, rel=1e-9, abs=0)
    assert step_clears(VDD, inside, TH, "fall")
    assert not step_clears(VDD, outside, TH, "fall")


def test_step_clears_the_last_threshold_of_its_edge():
    # A delay threshold above the slew band is the one a rising step must pass
    high_delay = Thresholds(delay=0.85, slew_low=0.2, slew_high=0.8)
    assert step_clears(VDD, 0.92 * VDD, TH, "rise")
    assert not step_clears(VDD, 0.92 * VDD, high_delay, "rise")
    assert step_clears(VDD, 0.96 * VDD, high_delay, "rise")
    low_delay = Thresholds(delay=0.15, slew_low=0.2, slew_high=0.8)
    assert step_clears(VDD, 0.08 * VDD, TH, "fall")
    assert not step_clears(VDD, 0.08 * VDD, low_delay, "fall")
    with pytest.raises(LoadError):
        step_clears(VDD, 0.5 * VDD, TH, "up")


def test_far_step_clipped_to_rails():
    assert far_step(VDD, pullup(1000), 3000, "rise") == VDD
    assert far_step(VDD, pulldown(1000), 3000, "fall") == 0.0


def test_z0_search_goes_up_to_the_first_clear_step():
    # Against a linear 1 kohm pull-up the step is 2 Z0 / (Z0 + 1000) of VDD, so 0.9 VDD
    # needs Z0 of 818.2 ohm. From 2000/3 ohm (0.8 VDD) that is 1.1^3, from 1000/3 (0.5) 1.1^10.
    for nominal, power in ((2000 / 3, 3), (1000 / 3, 10)):
        z0, factor = line_z0(VDD, pullup(1000), nominal, "rise", TH)
        assert factor == pytest.approx(1.1**power, rel=1e-12)
        assert z0 == pytest.approx(nominal * 1.1**power, rel=1e-12, abs=0)
        assert not step_clears(VDD, far_step(VDD, pullup(1000), z0 / 1.1, "rise"), TH, "rise")

    # From twice the switching side's 1 kohm the steps are 1.33 and 1.71 VDD and need no search
    loads = plan(1000, 250, "rise")
    line_1, line_3 = loads[6], loads[7]
    assert (line_1.name, line_1.z0_factor, line_1.z0) == ("line_z1", 1.0, pytest.approx(2000, rel=1e-12, abs=0))
    assert (line_3.name, line_3.z0_factor, line_3.z0) == ("line_z3", 1.0, pytest.approx(6000, rel=1e-12, abs=0))
    assert (line_1.td, line_3.td) == (LINE_TIMES["line_z1"], LINE_TIMES["line_z3"])


def test_z0_search_without_a_clear_step_raises():
    # 0.9 VDD needs 818 ohm, more than 1.1^20 times 100 ohm
    with pytest.raises(LoadError, match="no Z0 up to"):
        line_z0(VDD, pullup(1000), 100, "rise", TH)
    line_z0(VDD, pullup(1000), 130, "rise", TH)


# lines from the switching side, and their TD

def test_side_resistance_takes_the_switching_side():
    assert side_resistance(VDD, pullup(1000)) == pytest.approx(1000, rel=1e-12, abs=0)
    assert side_resistance(VDD, pulldown(250)) == pytest.approx(250, rel=1e-12, abs=0)
    with pytest.raises(LoadError):
        side_resistance(VDD, (GRID, 0 * GRID))


@pytest.mark.parametrize("r_fix, base", [(600.0, 2000.0), (801.0, 2002.5), (799.0, 2000.0)])
def test_line_base_takes_the_larger_floor(r_fix, base):
    # twice the switching side's 1 kohm against 2.5 R_fix, just either side of 800 ohm
    rise = line_impedances(VDD, pullup(1000), r_fix, "rise", TH)
    assert [(name, factor) for name, _, factor in rise] == [("line_z1", 1.0), ("line_z3", 1.0)]
    assert [z0 for _, z0, _ in rise] == pytest.approx([base, 3 * base], rel=1e-12, abs=0)
    fall = line_impedances(VDD, pulldown(250), 600.0, "fall", TH)
    assert [z0 for _, z0, _ in fall] == pytest.approx([1500.0, 4500.0], rel=1e-12, abs=0)
    with pytest.raises(LoadError):
        line_impedances(VDD, pullup(1000), 0.0, "rise", TH)


def test_line_that_a_fixture_has_seen_is_refused():
    # before its reflection the line is Z0 to the starting rail, so a fixture of 1.5 times Z0 sees it
    with pytest.raises(LoadError, match="fit fixture"):
        plan_loads(VDD, pullup(1000), pulldown(1000), R_FIX, LINE_TIMES, MAX_CAP, TH, "rise",
                   [(3000.0, 0.0)])
    plan_loads(VDD, pullup(1000), pulldown(1000), R_FIX, LINE_TIMES, MAX_CAP, TH, "rise", [(3000.0, VDD)])


# A first wave rising from 0 at 100 ps at 0.036 V/ps to 1.8 V at 150 ps: it leaves 0 by
# 2 percent of VDD at 101 ps and reaches 0.9 VDD at 145 ps, 44 ps later
WAVE_TIME = np.array([0, 100, 150, 1000]) * 1e-12
WAVE_RISE = np.array([0.0, 0.0, 1.8, 1.8])


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_line_time_against_hand_calculation(edge):
    wave = WAVE_RISE if edge == "rise" else VDD - WAVE_RISE
    assert line_time(WAVE_TIME, wave, VDD, edge, TH) == pytest.approx(1.1 * 22e-12, rel=1e-9, abs=0)


def test_line_time_takes_the_last_threshold():
    # a delay threshold of 85 percent moves the target to 0.95 VDD, 47.5 ps from 100 ps
    high_delay = Thresholds(delay=0.85, slew_low=0.2, slew_high=0.8)
    assert line_time(WAVE_TIME, WAVE_RISE, VDD, "rise", high_delay) == \
        pytest.approx(1.1 * (147.5 - 101) / 2 * 1e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("wave, edge, message", [
    (np.array([0.0, 0.0, 1.6, 1.6]), "rise", "never reaches"),
    (WAVE_RISE, "fall", "never reaches"),
    (np.array([0.0, 0.0, math.nan, 1.8]), "rise", "far-end waveform: waveform contains NaN"),
    (WAVE_RISE[:3], "rise", "far-end waveform: time has 4 points but voltage has 3"),
    (WAVE_RISE, "up", "edge must be")])
def test_line_time_garbled_input_raises(wave, edge, message):
    with pytest.raises(LoadError, match=message):
        line_time(WAVE_TIME, wave, VDD, edge, TH)


def test_longer_line_keeps_z0():
    longer = longer_line(Load("line", "line_z1", z0=1000.0, td=20e-12, z0_factor=1.1))
    assert (longer.name, longer.z0, longer.z0_factor) == ("line_z1", 1000.0, 1.1)
    assert longer.td == pytest.approx(22e-12, rel=1e-12, abs=0)
    with pytest.raises(LoadError, match="is not a line"):
        longer_line(Load("resistor", "resistor_4", r=4000.0, v_mid=0.9))


# plan and rendering

def test_plan_values():
    loads = plan(1000, 500, "fall")
    assert [load.name for load in loads] == [
        "resistor_4", "resistor_10", "rc_10_0p05", "rc_10_0p1", "rc_10_0p25", "rc_10_1", "line_z1", "line_z3",
    ]
    assert [load.kind for load in loads] == ["resistor"] * 2 + ["rc"] * 4 + ["line"] * 2
    assert [load.r for load in loads[:6]] == pytest.approx([4000] + [10000] * 5, rel=1e-6, abs=0)
    assert [load.c for load in loads[2:6]] == pytest.approx([0.05 * MAX_CAP, 0.1 * MAX_CAP, 0.25 * MAX_CAP, MAX_CAP],
                                                            rel=1e-6, abs=0)
    assert [load.td for load in loads[6:]] == [LINE_TIMES["line_z1"], LINE_TIMES["line_z3"]]
    assert [load.z0 for load in loads[6:]] == pytest.approx([1500, 4500], rel=1e-12, abs=0)


@pytest.mark.parametrize(
    "change",
    [{"edge": "up"}, {"line_times": {"line_z1": 40e-12}}, {"line_times": {"line_z1": 0.0, "line_z3": 1e-12}},
     {"line_times": {"line_z1": math.nan, "line_z3": 1e-12}}, {"max_capacitance": None}, {"r_fix": -1.0}],
)
def test_plan_garbled_input_raises(change):
    args = dict(
        vdd=VDD, pullup=pullup(1000), pulldown=pulldown(1000), r_fix=R_FIX, line_times=LINE_TIMES,
        max_capacitance=MAX_CAP, thresholds=TH, edge="rise",
    )
    args.update(change)
    with pytest.raises(LoadError):
        plan_loads(**args)


def test_plan_table_short_of_mid_rail_raises():
    short = (np.array([1.0, 2.0]), np.array([1e-3, 0.0]))
    with pytest.raises(LoadError):
        plan_loads(VDD, short, pulldown(1000), R_FIX, LINE_TIMES, MAX_CAP, TH, "rise")


def test_line_ladder_matches_z0_and_td():
    load = Load("line", "line_z1", z0=612.0, td=37e-12, z0_factor=1.0)
    text = load.spice("y", "vpwr", "vgnd", "ld3")
    inductors = [float(value) for value in re.findall(r"^Lld3_\d+ \S+ \S+ (\S+)$", text, re.M)]
    capacitors = [float(value) for value in re.findall(r"^Cld3_\d+ \S+ vgnd (\S+)$", text, re.M)]
    assert len(inductors) == len(capacitors) == LINE_SECTIONS
    assert math.sqrt(sum(inductors) / sum(capacitors)) == pytest.approx(612.0, rel=1e-8, abs=0)
    assert math.sqrt(sum(inductors) * sum(capacitors)) == pytest.approx(37e-12, rel=1e-8, abs=0)
    assert text.startswith("Lld3_0 y ld3_1 ")
    assert f"Cld3_{LINE_SECTIONS - 1} ld3_far vgnd" in text
    assert "Xld3_rx ld3_far vgnd vgnd vpwr vpwr ld3_y sky130_fd_sc_hd__inv_2" in text
    assert load.probe_node("y", "ld3") == "ld3_far"


def test_rc_rendering():
    load = Load("rc", "rc_10_1", r=6000.0, c=5e-15, v_mid=0.9)
    assert load.spice("y", "vpwr", "vgnd", "ld1").splitlines() == [
        "Vld1_mid ld1_mid vgnd 0.9",
        "Rld1 y ld1_mid 6000",
        "Cld1 y vgnd 5e-15",
    ]
    assert load.probe_node("y", "ld1") == "y"


@pytest.mark.parametrize(
    "fields",
    [
        {"kind": "wire", "name": "w", "r": 1.0},
        {"kind": "resistor", "name": "resistor_4", "r": 1000.0},
        {"kind": "resistor", "name": "resistor_4", "r": 1000.0, "v_mid": 0.9, "c": 1e-15},
        {"kind": "line", "name": "line_z1", "z0": 600.0, "td": 0.0, "z0_factor": 1.0},
    ],
)
def test_garbled_load_raises(fields):
    with pytest.raises(LoadError):
        Load(**fields)


# Replay loads the fit has not seen

def nor2_8_like():
    # nor2_8 at tt: 0.491 mA up and 2.388 mA down at VDD/2, R_fix 630 ohm
    pullup = (GRID, 0.491e-3 * (VDD - GRID) / (VDD / 2))
    pulldown = (GRID, -2.388e-3 * GRID / (VDD / 2))
    return pullup, pulldown


def test_light_fixture_of_30_r_fix_is_a_replay_load_on_a_five_to_one_cell():
    pullup, pulldown = nor2_8_like()
    with pytest.raises(LoadError, match="fit fixture"):
        plan_loads(VDD, pullup, pulldown, 630.0, LINE_TIMES, MAX_CAP, TH, "rise",
                   [(630.0, VDD), (630.0, 0.0), (30 * 630.0, VDD / 2)])


def test_light_fixture_of_30_r_weak_leaves_every_load_unseen():
    pullup, pulldown = nor2_8_like()
    weak = r_weak(VDD, pullup, pulldown)
    loads = plan_loads(VDD, pullup, pulldown, 630.0, LINE_TIMES, MAX_CAP, TH, "rise",
                       [(630.0, VDD), (630.0, 0.0), (30 * weak, VDD / 2)])
    assert len(loads) == 8


def test_unseen_check_just_inside_and_just_outside():
    check_unseen(20.0e3, VDD / 2, [(10.0e3, VDD / 2)])
    check_unseen(5.0e3, VDD / 2, [(10.0e3, VDD / 2)])
    for r in (20.0e3 * 0.9999, 5.0e3 * 1.0001):
        with pytest.raises(LoadError):
            check_unseen(r, VDD / 2, [(10.0e3, VDD / 2)])
    check_unseen(10.0e3, VDD / 2, [(10.0e3, VDD)])


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_line_step_between_thresholds_is_refused(edge):
    # A 100 ohm linear driver into 50 ohm launches a third of the swing, so the far end steps
    # to two thirds of it, between the 50 and 80 percent thresholds and 13 percent of VDD from each
    table = pullup(100.0) if edge == "rise" else pulldown(100.0)
    z0, _ = line_z0(VDD, table, 50.0, edge, TH)
    step = far_step(VDD, table, z0, edge) / VDD
    beyond = step >= TH.slew_high + 0.1 if edge == "rise" else step <= TH.slew_low - 0.1
    assert beyond, f"Z0 {z0:.4g} ohm gives a first step at {step:.3f} of VDD"
