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
    plan_loads,
    r_weak,
    raised_line,
    settled_level,
    step_clears,
)
from wavestc.measure import Thresholds

VDD = 1.8
TH = Thresholds.from_pct(50, 20, 80)
GRID = np.linspace(-VDD, 2 * VDD, 541)
EDGE_TIME = 40e-12
MAX_CAP = 80e-15


def pullup(r_drive):
    return GRID, (VDD - GRID) / r_drive


def pulldown(r_drive):
    return GRID, -GRID / r_drive


def plan(r_up, r_down, r_fix, edge, thresholds=TH):
    return plan_loads(VDD, pullup(r_up), pulldown(r_down), r_fix, EDGE_TIME, MAX_CAP, thresholds, edge)


# table interpolation

def test_pin_current_off_grid_and_last_interval():
    table = (np.array([-1.8, 0.0, 0.9, 1.8, 3.6]), np.array([3e-3, 2e-3, 1.2e-3, 0.1e-3, -4e-3]))
    assert pin_current(table, 0.45) == pytest.approx(1.6e-3)
    assert pin_current(table, 2.7) == pytest.approx(-1.95e-3)
    assert pin_current(table, 3.6) == pytest.approx(-4e-3)
    assert pin_current(table, -1.8) == pytest.approx(3e-3)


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
    assert r_weak(VDD, pullup(1000), pulldown(200)) == pytest.approx(1000)
    assert r_weak(VDD, pullup(200), pulldown(1000)) == pytest.approx(1000)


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
    assert settled_level(VDD, pullup(1000), 4000, "rise") == pytest.approx(1.62)
    assert settled_level(VDD, pulldown(1000), 4000, "fall") == pytest.approx(0.18)


def test_far_threshold_rise_just_inside_and_just_outside():
    limit = (0.8 + 0.05) * VDD
    inside = _r_for_rise(limit + 1e-4 * VDD, 1000)
    outside = _r_for_rise(limit - 1e-4 * VDD, 1000)
    assert check_far_threshold(VDD, pullup(1000), inside, "rise", TH) == pytest.approx(limit + 1e-4 * VDD)
    with pytest.raises(LoadError):
        check_far_threshold(VDD, pullup(1000), outside, "rise", TH)


def test_far_threshold_fall_just_inside_and_just_outside():
    limit = (0.2 - 0.05) * VDD
    inside = _r_for_fall(limit - 1e-4 * VDD, 1000)
    outside = _r_for_fall(limit + 1e-4 * VDD, 1000)
    assert check_far_threshold(VDD, pulldown(1000), inside, "fall", TH) == pytest.approx(limit - 1e-4 * VDD)
    with pytest.raises(LoadError):
        check_far_threshold(VDD, pulldown(1000), outside, "fall", TH)


def test_plan_refuses_resistor_short_of_far_threshold():
    # resistor_4 settles at exactly 0.9 VDD against a linear 1 kohm pull-up
    passing = Thresholds(delay=0.5, slew_low=0.2, slew_high=0.849)
    failing = Thresholds(delay=0.5, slew_low=0.2, slew_high=0.851)
    assert len(plan(1000, 1000, 1000, "rise", passing)) == 6
    with pytest.raises(LoadError):
        plan(1000, 1000, 1000, "rise", failing)


def test_nor2_8_b_five_to_one_passes_with_r_weak():
    up, down = pullup(1000), pulldown(200)
    half = VDD / 2
    r_fix = half / ((pin_current(up, half) + abs(pin_current(down, half))) / 2)

    # 4 R_fix settles at 0.786 VDD on the rise, under the 0.85 VDD needed
    with pytest.raises(LoadError):
        check_far_threshold(VDD, up, 4 * r_fix, "rise", TH)

    for edge in ("rise", "fall"):
        loads = plan(1000, 200, r_fix, edge)
        assert loads[0].name == "resistor_4"
        assert loads[0].r == pytest.approx(4000)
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
    assert inside == pytest.approx(level + 1e-4 * VDD, rel=1e-9)
    assert step_clears(VDD, inside, TH, "rise")
    assert not step_clears(VDD, outside, TH, "rise")


def test_far_step_fall_just_inside_and_just_outside():
    level = (0.2 - 0.1) * VDD
    inside = far_step(VDD, pulldown(1000), _z0_for_fall(level - 1e-4 * VDD, 1000), "fall")
    outside = far_step(VDD, pulldown(1000), _z0_for_fall(level + 1e-4 * VDD, 1000), "fall")
    assert inside == pytest.approx(level - 1e-4 * VDD, rel=1e-9)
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
        assert z0 == pytest.approx(nominal * 1.1**power, rel=1e-12)
        assert not step_clears(VDD, far_step(VDD, pullup(1000), z0 / 1.1, "rise"), TH, "rise")

    loads = plan(1000, 1000, 2000 / 3, "rise")
    line_1, line_3 = loads[4], loads[5]
    assert (line_1.name, line_1.z0_factor) == ("line_z1", pytest.approx(1.1**3, rel=1e-12))
    assert (line_3.name, line_3.z0_factor, line_3.z0) == ("line_z3", 1.0, pytest.approx(2000, rel=1e-12))


def test_z0_search_without_a_clear_step_raises():
    # 0.9 VDD needs 818 ohm, more than 1.1^20 times 100 ohm
    with pytest.raises(LoadError, match="no Z0 up to"):
        line_z0(VDD, pullup(1000), 100, "rise", TH)
    line_z0(VDD, pullup(1000), 130, "rise", TH)


# line raised after its transistor run

def _line(z0=1000.0, factor=1.0):
    return Load("line", "line_z1", z0=z0, td=EDGE_TIME, z0_factor=factor)


def test_raised_line_against_a_linear_driver():
    # A step of 0.6 VDD into 1000 ohm is a 0.3 VDD launch, so R = 2333 ohm and 0.9 VDD
    # needs Z0 = 2333 * 0.45 / 0.55 = 1909 ohm, 1.1^7 = 1.949 times the line
    raised = raised_line(VDD, _line(), 0.6 * VDD, "rise", TH)
    assert raised.z0_factor == pytest.approx(1.1**7, rel=1e-12)
    assert raised.z0 == pytest.approx(1000 * 1.1**7, rel=1e-12)
    assert (raised.name, raised.td) == ("line_z1", EDGE_TIME)

    # the same on a fall, from VDD down to 0.4 VDD, on a line already raised once
    fallen = raised_line(VDD, _line(1100.0, 1.1), 0.4 * VDD, "fall", TH)
    assert fallen.z0_factor == pytest.approx(1.1**8, rel=1e-12)
    assert fallen.z0 == pytest.approx(1100 * 1.1**7, rel=1e-12)


def test_raised_line_goes_up_at_least_one_factor():
    just_short = raised_line(VDD, _line(), 0.9 * VDD - 1e-6, "rise", TH)
    assert just_short.z0_factor == pytest.approx(1.1, rel=1e-12)
    with pytest.raises(LoadError, match="not short"):
        raised_line(VDD, _line(), 0.9 * VDD, "rise", TH)
    with pytest.raises(LoadError, match="not short"):
        raised_line(VDD, _line(), 0.1 * VDD, "fall", TH)


@pytest.mark.parametrize("step, edge, message", [
    (math.nan, "rise", "not finite"), ("high", "rise", "not a number"), (0.0, "rise", "not short"),
    (VDD, "fall", "not short"), (-0.1, "rise", "not short"), (VDD + 0.1, "fall", "not short"),
    (0.5, "up", "edge must be")])
def test_raised_line_garbled_step_raises(step, edge, message):
    with pytest.raises(LoadError, match=message):
        raised_line(VDD, _line(), step, edge, TH)


def test_raised_line_limits():
    with pytest.raises(LoadError, match="is not a line"):
        raised_line(VDD, Load("resistor", "resistor_4", r=4000.0, v_mid=0.9), 0.6 * VDD, "rise", TH)
    # 1.1^7 wanted, 1.1^20 at most
    capped = raised_line(VDD, _line(1000.0 * 1.1**16, 1.1**16), 0.6 * VDD, "rise", TH)
    assert capped.z0_factor == pytest.approx(1.1**20, rel=1e-12)
    assert capped.z0 == pytest.approx(1000.0 * 1.1**20, rel=1e-12)
    assert raised_line(VDD, _line(factor=1.1**19), 0.9 * VDD - 1e-6, "rise", TH).z0_factor == \
        pytest.approx(1.1**20, rel=1e-12)
    with pytest.raises(LoadError, match="already 1.1\\^20"):
        raised_line(VDD, _line(factor=1.1**20), 0.9 * VDD - 1e-6, "rise", TH)


# plan and rendering

def test_plan_values():
    loads = plan(1000, 500, 600, "fall")
    assert [load.name for load in loads] == [
        "resistor_4", "resistor_10", "rc_10_0p25", "rc_10_1", "line_z1", "line_z3",
    ]
    assert [load.kind for load in loads] == ["resistor"] * 2 + ["rc"] * 2 + ["line"] * 2
    assert [load.r for load in loads[:4]] == pytest.approx([4000, 10000, 10000, 10000])
    assert [load.c for load in loads[2:4]] == pytest.approx([0.25 * MAX_CAP, MAX_CAP])
    assert [load.td for load in loads[4:]] == [EDGE_TIME, EDGE_TIME]


@pytest.mark.parametrize(
    "change",
    [{"edge": "up"}, {"r_fix": 0.0}, {"r_fix": math.nan}, {"edge_time": -1e-12}, {"max_capacitance": None}],
)
def test_plan_garbled_input_raises(change):
    args = dict(
        vdd=VDD, pullup=pullup(1000), pulldown=pulldown(1000), r_fix=600.0, edge_time=EDGE_TIME,
        max_capacitance=MAX_CAP, thresholds=TH, edge="rise",
    )
    args.update(change)
    with pytest.raises(LoadError):
        plan_loads(**args)


def test_plan_table_short_of_mid_rail_raises():
    short = (np.array([1.0, 2.0]), np.array([1e-3, 0.0]))
    with pytest.raises(LoadError):
        plan_loads(VDD, short, pulldown(1000), 600.0, EDGE_TIME, MAX_CAP, TH, "rise")


def test_line_ladder_matches_z0_and_td():
    load = Load("line", "line_z1", z0=612.0, td=37e-12, z0_factor=1.0)
    text = load.spice("y", "vpwr", "vgnd", "ld3")
    inductors = [float(value) for value in re.findall(r"^Lld3_\d+ \S+ \S+ (\S+)$", text, re.M)]
    capacitors = [float(value) for value in re.findall(r"^Cld3_\d+ \S+ vgnd (\S+)$", text, re.M)]
    assert len(inductors) == len(capacitors) == LINE_SECTIONS
    assert math.sqrt(sum(inductors) / sum(capacitors)) == pytest.approx(612.0, rel=1e-8)
    assert math.sqrt(sum(inductors) * sum(capacitors)) == pytest.approx(37e-12, rel=1e-8)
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
        plan_loads(VDD, pullup, pulldown, 630.0, EDGE_TIME, MAX_CAP, TH, "rise",
                   [(630.0, VDD), (630.0, 0.0), (30 * 630.0, VDD / 2)])


def test_light_fixture_of_30_r_weak_leaves_every_load_unseen():
    pullup, pulldown = nor2_8_like()
    weak = r_weak(VDD, pullup, pulldown)
    loads = plan_loads(VDD, pullup, pulldown, 630.0, EDGE_TIME, MAX_CAP, TH, "rise",
                       [(630.0, VDD), (630.0, 0.0), (30 * weak, VDD / 2)])
    assert len(loads) == 6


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
