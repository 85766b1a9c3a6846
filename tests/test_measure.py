import math

import numpy as np
import pytest

from wavestc.measure import (
    MeasureError,
    Score,
    Thresholds,
    crossing,
    delay,
    line_step,
    ratio,
    score,
    slew,
    worst,
)

PS = 1e-12
VDD = 1.8
TH = Thresholds.from_pct(50, 20, 80)

# 10 ps steps: the input crosses 0.9 V at 15 ps, the output falls through 1.44 V
# at 14.5 ps, 0.9 V at 21.25 ps and 0.36 V at 28 ps.
TIME = np.array([0, 10, 20, 30]) * PS
V_IN = np.array([0.0, 0.6, 1.2, 1.8])
V_OUT = np.array([1.8, 1.8, 1.0, 0.2])


# crossings

def test_crossing_interpolates_between_samples():
    assert crossing(TIME, V_IN, 0.9, "rise") == pytest.approx(15 * PS, rel=1e-6, abs=0)
    assert crossing(TIME, V_OUT, 0.9, "fall") == pytest.approx(21.25 * PS, rel=1e-6, abs=0)


def test_crossing_in_the_last_interval():
    assert crossing(TIME, V_IN, 1.5, "rise") == pytest.approx(25 * PS, rel=1e-6, abs=0)


def test_crossing_wrong_direction_is_none():
    assert crossing(TIME, V_IN, 0.9, "fall") is None


def test_crossing_start_just_inside_and_just_outside():
    t = crossing(TIME, V_IN, 0.9, "rise")
    assert crossing(TIME, V_IN, 0.9, "rise", start=t) == t
    assert crossing(TIME, V_IN, 0.9, "rise", start=t * (1 - 1e-9)) == t
    assert crossing(TIME, V_IN, 0.9, "rise", start=t * (1 + 1e-9)) is None


def test_crossing_after_start_skips_an_earlier_one():
    time = np.array([0, 10, 20, 30, 40]) * PS
    voltage = np.array([0.0, 1.8, 0.0, 1.8, 1.8])
    assert crossing(time, voltage, 0.9, "rise") == pytest.approx(5 * PS, rel=1e-6, abs=0)
    assert crossing(time, voltage, 0.9, "rise", start=6 * PS) == pytest.approx(25 * PS, rel=1e-6, abs=0)


def test_crossing_on_a_sample_exactly_at_the_level():
    # V_IN is 1.2 V and V_OUT is 1.0 V at the 20 ps sample
    assert crossing(TIME, V_IN, 1.2, "rise") == pytest.approx(20 * PS, rel=1e-9, abs=0)
    assert crossing(TIME, V_OUT, 1.0, "fall") == pytest.approx(20 * PS, rel=1e-9, abs=0)


def test_no_crossing_is_none():
    flat = np.full(4, 0.3)
    assert crossing(TIME, flat, 0.9, "rise") is None


@pytest.mark.parametrize(
    "time, voltage",
    [
        (TIME, V_IN[:3]),
        (TIME[:1], V_IN[:1]),
        (np.array([0, 10, 10, 30]) * PS, V_IN),
        (np.array([0, 20, 10, 30]) * PS, V_IN),
        (TIME, np.array([0.0, math.nan, 1.2, 1.8])),
        (np.array([0, math.nan, 20, 30]) * PS, V_IN),
    ],
)
def test_garbled_waveform_raises(time, voltage):
    with pytest.raises(MeasureError):
        crossing(time, voltage, 0.9, "rise")


def test_bad_direction_and_level_raise():
    with pytest.raises(MeasureError):
        crossing(TIME, V_IN, 0.9, "up")
    with pytest.raises(MeasureError):
        crossing(TIME, V_IN, math.nan, "rise")


# thresholds

def test_thresholds_from_pct():
    assert TH == Thresholds(delay=0.5, slew_low=0.2, slew_high=0.8)


@pytest.mark.parametrize("pct", [(50, 80, 20), (50, 20, 100), (0, 20, 80), (50, math.nan, 80)])
def test_garbled_thresholds_raise(pct):
    with pytest.raises(MeasureError):
        Thresholds.from_pct(*pct)


# delay and slew

def test_delay_against_hand_calculation():
    assert delay(TIME, V_IN, V_OUT, VDD, "rise", "fall", TH) == pytest.approx(6.25 * PS, rel=1e-6, abs=0)


def test_delay_can_be_negative():
    early = np.array([1.8, 1.0, 0.2, 0.2])
    # output crosses 0.9 V at 11.25 ps, before the input's 15 ps
    assert delay(TIME, V_IN, early, VDD, "rise", "fall", TH) == pytest.approx(-3.75 * PS, rel=1e-6, abs=0)


def test_delay_output_missing_is_none():
    assert delay(TIME, V_IN, np.full(4, 1.8), VDD, "rise", "fall", TH) is None


def test_delay_input_missing_raises():
    with pytest.raises(MeasureError):
        delay(TIME, np.zeros(4), V_OUT, VDD, "rise", "fall", TH)


def test_slew_fall_against_hand_calculation():
    assert slew(TIME, V_OUT, VDD, "fall", TH) == pytest.approx(13.5 * PS, rel=1e-6, abs=0)


def test_slew_rise_against_hand_calculation():
    # 0.36 V at 6 ps, 1.44 V at 24 ps
    assert slew(TIME, V_IN, VDD, "rise", TH) == pytest.approx(18 * PS, rel=1e-6, abs=0)


def test_slew_missing_second_crossing_is_none():
    stalled = np.array([1.8, 1.8, 1.0, 0.5])
    assert slew(TIME, stalled, VDD, "fall", TH) is None


def test_slew_bad_vdd_raises():
    with pytest.raises(MeasureError):
        slew(TIME, V_OUT, 0.0, "fall", TH)


# ratio and score

def test_ratio_at_bound_and_just_past():
    assert ratio(105 * PS, 100 * PS) == pytest.approx(1.0)
    assert ratio(105.01 * PS, 100 * PS) > 1.0
    assert ratio(104.99 * PS, 100 * PS) < 1.0


def test_ratio_negative_reference_uses_magnitude():
    assert ratio(-95 * PS, -100 * PS) == pytest.approx(1.0)
    assert ratio(-105.01 * PS, -100 * PS) > 1.0
    assert ratio(-104.99 * PS, -100 * PS) < 1.0


def test_ratio_floor_just_inside_and_just_outside():
    # 0.05 * 10 ps = 0.5 ps, so the 2 ps floor sets the bound
    assert ratio(12 * PS, 10 * PS) == pytest.approx(1.0)
    assert ratio(11.99 * PS, 10 * PS) < 1.0
    assert ratio(12.01 * PS, 10 * PS) > 1.0


def test_ratio_garbled_input_raises():
    with pytest.raises(MeasureError):
        ratio(math.nan, 10 * PS)
    with pytest.raises(MeasureError):
        ratio(10 * PS, None)
    with pytest.raises(MeasureError):
        ratio(10 * PS, 10 * PS, floor=0.0)


def test_score_present():
    assert score(105 * PS, 100 * PS, 1000 * PS) == Score(pytest.approx(1.0), False)


def test_score_missing_model_charges_window_end():
    result = score(None, 100 * PS, 300 * PS)
    assert result.missing
    assert result.ratio == pytest.approx(200 / 5)


def test_score_missing_reference_raises():
    with pytest.raises(MeasureError):
        score(100 * PS, None, 300 * PS)


def test_score_window_before_reference_raises():
    with pytest.raises(MeasureError):
        score(None, 100 * PS, 99 * PS)


# worst

def test_worst_unequal_values_in_both_orders():
    assert worst({"a": 0.4, "b": 1.3}) == ("b", 1.3)
    assert worst({"b": 1.3, "a": 0.4}) == ("b", 1.3)
    assert worst({"a": 1.3, "b": 0.4}) == ("a", 1.3)


def test_worst_empty_or_nan_raises():
    with pytest.raises(MeasureError):
        worst({})
    with pytest.raises(MeasureError):
        worst({"a": 0.4, "b": math.nan})


# first step and ringback at the far end of a line

# TD of 10 ps. The far end rises from 0 at 100 ps to 1.98 V (1.1 VDD) at 110 ps, holds to 120 ps,
# rings back to 1.26 V (0.7 VDD) at 140 ps, through the 80 percent threshold, and settles at VDD
# from 160 ps. It leaves 0 V by 2 percent of VDD at 100.18 ps and crosses 0.36, 0.9 and 1.44 V at
# 101.82, 104.55 and 107.27 ps on its first step, and 1.44 V again at 135 and 146.67 ps.
TD = 10 * PS
RING_TIME = np.array([0, 100, 110, 120, 140, 160, 300]) * PS
RING_RISE = np.array([0.0, 0.0, 1.98, 1.98, 1.26, 1.8, 1.8])


def test_ringing_line_gives_the_first_crossings():
    assert crossing(RING_TIME, RING_RISE, 0.9, "rise") == pytest.approx(104.5454545 * PS, rel=1e-7, abs=0)
    assert slew(RING_TIME, RING_RISE, VDD, "rise", TH) == pytest.approx((107.2727273 - 101.8181818) * PS,
                                                                       rel=1e-7, abs=0)
    falling = VDD - RING_RISE
    assert slew(RING_TIME, falling, VDD, "fall", TH) == pytest.approx((107.2727273 - 101.8181818) * PS,
                                                                      rel=1e-7, abs=0)


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_line_step_and_ringback(direction):
    # The step is read two TD after the arrival, at 120.18 ps on the way down from 1.98 V
    wave = RING_RISE if direction == "rise" else VDD - RING_RISE
    found = line_step(RING_TIME, wave, VDD, direction, TD)
    arrival = (100 + 0.036 / 0.198) * PS
    assert found.arrival == pytest.approx(arrival, rel=1e-9, abs=0)
    assert found.end == pytest.approx(arrival + 2 * TD, rel=1e-9, abs=0)
    level = 1.98 - 0.036 * (found.end / PS - 120)
    if direction == "rise":
        assert found.step == pytest.approx(level, rel=1e-9, abs=0)
        assert found.ringback / VDD == pytest.approx(0.7, rel=1e-12)
    else:
        assert VDD - found.step == pytest.approx(level, rel=1e-9, abs=0)
        assert 1 - found.ringback / VDD == pytest.approx(0.7, rel=1e-12)


def test_line_step_ignores_a_kick_against_the_edge():
    # the far end dips 0.15 V before it rises, and only the rise is its arrival
    time = np.array([0, 50, 60, 100, 110, 300]) * PS
    wave = np.array([0.0, 0.0, -0.15, 0.0, 1.8, 1.8])
    found = line_step(time, wave, VDD, "rise", TD)
    assert found.arrival == pytest.approx((100 + 0.2) * PS, rel=1e-9, abs=0)
    assert found.step == 1.8


def test_line_step_without_ringback_is_its_own_level():
    time = np.array([0, 100, 110, 300]) * PS
    found = line_step(time, np.array([0.0, 0.0, 1.8, 1.8]), VDD, "rise", TD)
    assert found.ringback == found.step


@pytest.mark.parametrize("end, passes", [(120.19, True), (120.17, False)])
def test_line_step_window_just_long_and_just_short(end, passes):
    time = np.array([0, 100, 110, end]) * PS
    wave = np.array([0.0, 0.0, 1.98, 1.98])
    if passes:
        assert line_step(time, wave, VDD, "rise", TD).step == pytest.approx(1.98, rel=1e-12, abs=0)
    else:
        with pytest.raises(MeasureError, match="before the reflection"):
            line_step(time, wave, VDD, "rise", TD)


@pytest.mark.parametrize("change, message", [
    ({"td": 0.0}, "TD must be positive"), ({"td": math.nan}, "not finite"),
    ({"direction": "up"}, "must be 'rise' or 'fall'"), ({"direction": "fall"}, "never leaves"),
    ({"time": RING_TIME[:3], "voltage": RING_RISE[:3]}, "before the reflection"),
    ({"voltage": RING_RISE[:-1]}, "points"), ({"vdd": -1.0}, "vdd must be positive")])
def test_line_step_garbled_input_raises(change, message):
    args = {"time": RING_TIME, "voltage": RING_RISE, "vdd": VDD, "direction": "rise", "td": TD}
    args.update(change)
    with pytest.raises(MeasureError, match=message):
        line_step(**args)
