import numpy as np
import pytest

from wavestc import convergence
from wavestc.convergence import LIMIT, ConvergenceError

PS = 1e-12


def test_change_just_inside_the_limit_passes():
    change = convergence.largest_change({"a": 100 * PS}, {"a": 100 * PS + 0.019 * PS})
    assert change.name == "a" and change.passes
    assert change.change * 1e12 == pytest.approx(0.019, abs=1e-6)


def test_change_just_past_the_limit_fails():
    change = convergence.largest_change({"a": 100 * PS}, {"a": 100 * PS - 0.021 * PS})
    assert not change.passes
    assert change.change * 1e12 == pytest.approx(0.021, abs=1e-6)


def test_limit_is_a_hundredth_of_the_floor():
    assert LIMIT * 1e12 == pytest.approx(0.02, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_change_is_picked_in_either_order(order):
    # The largest change sits between the other two by name, so neither end of the list holds it
    moves = {"a_small": 0.005 * PS, "b_large": 0.03 * PS, "c_middle": 0.01 * PS}
    names = list(moves)[::order]
    first = {name: 50 * PS for name in names}
    second = {name: 50 * PS + moves[name] for name in names}
    change = convergence.largest_change(first, second)
    assert change.name == "b_large" and not change.passes
    assert convergence.largest_change(second, first).name == "b_large"


@pytest.mark.parametrize("first, second, message", [
    ({"a": 1e-12, "b": 2e-12}, {"a": 1e-12}, "do not hold the same figures: b"),
    ({"a": 1e-12}, {}, "has no figures"),
    ({"a": 1e-12}, {"a": "1.2e-12 ps"}, "not a number"),
    ({"a": 1e-12}, {"a": float("nan")}, "not finite"),
    ({"a": None}, {"a": 1e-12}, "not a number"),
])
def test_missing_or_garbled_run_fails(first, second, message):
    with pytest.raises(ConvergenceError, match=message):
        convergence.largest_change(first, second)


def test_crossing_times_of_a_ramp_by_hand():
    time = np.linspace(0, 100 * PS, 11)
    voltage = np.clip((time - 20 * PS) / (50 * PS), 0, 1) * 1.5 + 0.2
    times = np.array(convergence.crossing_times(time, voltage)) * 1e12
    np.testing.assert_allclose(times, [30, 45, 60], rtol=0, atol=1e-9)
    falling = np.array(convergence.crossing_times(time, 1.7 - (voltage - 0.2))) * 1e12
    np.testing.assert_allclose(falling, [30, 45, 60], rtol=0, atol=1e-9)


def test_flat_waveform_fails():
    with pytest.raises(ConvergenceError, match="does not switch"):
        convergence.crossing_times(np.linspace(0, 1e-10, 5), np.full(5, 0.9))


def test_replay_differences_are_model_minus_transistor():
    record = {"method": "two_pair", "cell": "buf_8", "arc": "A", "edge": "rise", "load": "resistor_4",
              "corner": "tt_025C_1v80", "delay_transistor": 40 * PS, "delay_model": 43 * PS,
              "slew_transistor": 20 * PS, "slew_model": 18 * PS}
    figures = convergence.replay_differences([record])
    assert figures["buf_8 A rise resistor_4 tt_025C_1v80 delay"] * 1e12 == pytest.approx(3, abs=1e-9)
    assert figures["buf_8 A rise resistor_4 tt_025C_1v80 slew"] * 1e12 == pytest.approx(-2, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_replay_differences_keep_to_the_two_pair_records(order):
    # The one-pair records of the same point carry other model times under the same name
    two_pair = {"method": "two_pair", "cell": "buf_8", "arc": "A", "edge": "rise", "load": "resistor_4",
                "corner": "tt_025C_1v80", "delay_transistor": 40 * PS, "delay_model": 43 * PS,
                "slew_transistor": 20 * PS, "slew_model": 18 * PS}
    found = [two_pair] + [two_pair | {"method": method, "delay_model": 60 * PS, "slew_model": 30 * PS}
                          for method in ("linear", "nonlinear")]
    figures = convergence.replay_differences(found[::order])
    assert len(figures) == 2
    assert figures["buf_8 A rise resistor_4 tt_025C_1v80 delay"] * 1e12 == pytest.approx(3, abs=1e-9)
    assert figures["buf_8 A rise resistor_4 tt_025C_1v80 slew"] * 1e12 == pytest.approx(-2, abs=1e-9)
