import tomllib
from pathlib import Path

import numpy as np
import pytest

from wavestc import ibis, stc
from wavestc.stc import STCError

PS = 1e-12
VDD = 1.8
R_UP = 300.0
R_DOWN = 200.0
R_FIX = 500.0
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "wavestc.limits.toml"

# 10 ps steps from -30 ps: with the ramp start at -10 ps the points at -30 and -20 ps
# are lead-in, and the last tenth holds 60 ps only
TIME = np.arange(-3, 7) * 10 * PS
LEAD_IN_END = -10 * PS
RISE_KU = np.array([0, 0, 0, 0.2, 0.5, 0.8, 0.95, 1, 1, 1])
RISE_KD = np.array([1, 1, 1, 0.9, 0.6, 0.3, 0.1, 0, 0, 0])
FALL_KU = np.array([1, 1, 1, 0.7, 0.4, 0.2, 0.05, 0, 0, 0])
FALL_KD = np.array([0, 0, 0, 0.3, 0.5, 0.7, 0.9, 1, 1, 1])


def settling_limit():
    with LIMITS.open("rb") as handle:
        specs = tomllib.load(handle)["spec"]
    return next(spec["max"] for spec in specs if spec["name"] == "buf_8_two_pair_settling")


def pulldown_table(scale=1.0):
    """Current into the pin V/R_DOWN."""
    v = np.array([-VDD, 0.0, 2 * VDD])
    return v, scale * v / R_DOWN


def pullup_table(r_up=R_UP):
    """VDD-referenced, so the current out of the pin is (VDD - V)/R_UP."""
    v = np.array([-VDD, 0.0, 2 * VDD])
    return v, -v / r_up


def settled_level(ku, kd, v_fixture):
    """Pin voltage where Ku·(VDD - V)/R_UP - Kd·V/R_DOWN = (V - V_fixture)/R_FIX."""
    return ((ku * VDD / R_UP + v_fixture / R_FIX)
            / (ku / R_UP + kd / R_DOWN + 1 / R_FIX))


def waves(ku, kd, time=TIME):
    # The VDD/2 fixture goes first, so that the pair must be picked by V_fixture
    return [ibis.Waveform(R_FIX, v_fixture, time, settled_level(ku, kd, v_fixture))
            for v_fixture in (VDD / 2, VDD, 0.0)]


def make_model(rising=None, falling=None, c_comp=0.0, pulldown=None, pullup=None):
    return ibis.Model(
        name="buf_8_A_X", model_type="Output", polarity="Non-Inverting", enable=None,
        c_comp=c_comp, vdd=VDD, temperature=25.0,
        pulldown=pulldown or pulldown_table(), pullup=pullup or pullup_table(),
        ramp={"dv_r": 1.08, "dt_r": 40 * PS, "dv_f": 1.08, "dt_f": 40 * PS},
        rising=rising if rising is not None else waves(RISE_KU, RISE_KD),
        falling=falling if falling is not None else waves(FALL_KU, FALL_KD))


# Two-pair solve

def test_two_pair_recovers_known_coefficients():
    model = make_model()
    for edge, ku, kd in (("rise", RISE_KU, RISE_KD), ("fall", FALL_KU, FALL_KD)):
        result = stc.two_pair(model, edge, LEAD_IN_END)
        assert result.extractable, result.reason
        assert result.edge == edge
        np.testing.assert_array_equal(result.time, TIME)
        np.testing.assert_allclose(result.ku, ku, rtol=0, atol=1e-9)
        np.testing.assert_allclose(result.kd, kd, rtol=0, atol=1e-9)


def test_two_pair_uses_the_table_scale():
    # A pull-down table twice as strong must halve Kd, never return the true Kd
    true = stc.two_pair(make_model(), "rise", LEAD_IN_END)
    doubled = stc.two_pair(make_model(pulldown=pulldown_table(2.0)), "rise", LEAD_IN_END)
    np.testing.assert_allclose(doubled.kd, RISE_KD / 2, rtol=0, atol=1e-9)
    np.testing.assert_allclose(doubled.ku, RISE_KU, rtol=0, atol=1e-9)
    assert np.max(np.abs(doubled.kd - true.kd)) > 0.4


def test_two_pair_keeps_the_edges_apart():
    model = make_model()
    rise = stc.two_pair(model, "rise", LEAD_IN_END)
    fall = stc.two_pair(model, "fall", LEAD_IN_END)
    assert np.max(np.abs(rise.ku - FALL_KU)) > 0.5
    assert np.max(np.abs(fall.kd - RISE_KD)) > 0.5

    # Rising waveforms filed under falling give the rising coefficients for "fall"
    swapped = make_model(rising=waves(FALL_KU, FALL_KD), falling=waves(RISE_KU, RISE_KD))
    np.testing.assert_allclose(stc.two_pair(swapped, "fall", LEAD_IN_END).ku, RISE_KU, atol=1e-9)
    assert np.max(np.abs(stc.two_pair(swapped, "fall", LEAD_IN_END).ku - FALL_KU)) > 0.5


def test_two_pair_with_c_comp():
    # Both fixtures rise at 2 V/ns, so C_comp adds C·s to each fixture current
    c_comp, slope = 50e-15, 2e9
    v_high = 1.0 + slope * TIME
    v_low = 0.6 + slope * TIME
    model = make_model(rising=[ibis.Waveform(R_FIX, VDD, TIME, v_high),
                               ibis.Waveform(R_FIX, 0.0, TIME, v_low)], c_comp=c_comp)

    # Cramer's rule on Ku·Iu(V) + Kd·Id(V) = (V - V_fixture)/R_FIX + C·s
    up_high, up_low = (VDD - v_high) / R_UP, (VDD - v_low) / R_UP
    down_high, down_low = -v_high / R_DOWN, -v_low / R_DOWN
    load_high = (v_high - VDD) / R_FIX + c_comp * slope
    load_low = v_low / R_FIX + c_comp * slope
    determinant = up_high * down_low - down_high * up_low
    ku = (load_high * down_low - load_low * down_high) / determinant
    kd = (up_high * load_low - up_low * load_high) / determinant

    result = stc.two_pair(model, "rise", LEAD_IN_END)
    assert result.c_comp == c_comp
    np.testing.assert_allclose(result.ku, ku, rtol=0, atol=1e-9)
    np.testing.assert_allclose(result.kd, kd, rtol=0, atol=1e-9)

    # An explicit C_comp overrides the model's own
    without = stc.two_pair(model, "rise", LEAD_IN_END, c_comp=0.0)
    assert without.c_comp == 0.0
    assert np.max(np.abs(without.ku - ku)) > 1e-3


def test_unknown_edge_fails():
    with pytest.raises(STCError, match="up"):
        stc.two_pair(make_model(), "up", LEAD_IN_END)


# Singular systems

def test_identical_waveforms_are_not_extractable():
    voltage = settled_level(RISE_KU, RISE_KD, VDD / 2)
    model = make_model(rising=[ibis.Waveform(R_FIX, VDD, TIME, voltage),
                               ibis.Waveform(R_FIX, 0.0, TIME, voltage)])
    result = stc.two_pair(model, "rise", LEAD_IN_END)
    assert not result.extractable
    assert result.ku is None and result.kd is None
    assert result.reason.startswith("singular two-pair system")
    assert result.reason.endswith(f"t = {TIME[0]:.4g} s")


def test_one_singular_point_is_named():
    v_high = settled_level(RISE_KU, RISE_KD, VDD)
    v_low = settled_level(RISE_KU, RISE_KD, 0.0)
    v_low[4] = v_high[4]
    model = make_model(rising=[ibis.Waveform(R_FIX, VDD, TIME, v_high),
                               ibis.Waveform(R_FIX, 0.0, TIME, v_low)])
    result = stc.two_pair(model, "rise", LEAD_IN_END)
    assert not result.extractable
    assert result.reason.endswith(f"t = {TIME[4]:.4g} s")

    # A nanovolt apart is ill-conditioned but solvable
    v_low[4] = v_high[4] - 1e-9
    assert stc.two_pair(model, "rise", LEAD_IN_END).extractable


@pytest.mark.parametrize("factor, extractable", [(0.99, True), (1.01, False)])
def test_condition_limit(factor, extractable):
    # With the pin at VDD on one fixture and at 0 on the other the matrix is
    # anti-diagonal, so its condition number is R_up/R_down exactly
    flat = np.ones(len(TIME))
    model = make_model(rising=[ibis.Waveform(R_FIX, VDD, TIME, VDD * flat),
                               ibis.Waveform(R_FIX, 0.0, TIME, 0 * flat)],
                       pullup=pullup_table(R_DOWN * stc.SINGULAR * factor))
    result = stc.two_pair(model, "rise", LEAD_IN_END)
    assert result.condition == pytest.approx(stc.SINGULAR * factor, rel=1e-6)
    assert result.extractable is extractable


# Settling

def test_clean_table_settles():
    result = stc.two_pair(make_model(), "rise", LEAD_IN_END)
    assert result.settling < 1e-9


def test_table_starting_mid_edge_fails_settling():
    # The edge is already a fifth of the way through at the first point
    ku = np.array([0.2, 0.5, 0.8, 0.95, 1, 1, 1, 1, 1, 1])
    kd = 1 - ku
    model = make_model(rising=waves(ku, kd))
    result = stc.two_pair(model, "rise", LEAD_IN_END)
    assert result.extractable
    assert result.settling == pytest.approx(0.5, abs=1e-9)
    assert result.settling > settling_limit()


@pytest.mark.parametrize("offset, passes", [(-1e-4, True), (1e-4, False)])
def test_settling_limit(offset, passes):
    limit = settling_limit()
    ku, kd = RISE_KU.copy(), RISE_KD.copy()
    ku[0] = limit + offset
    assert (stc.settling_error("rise", TIME, ku, kd, LEAD_IN_END) < limit) is passes


def test_lead_in_stops_where_the_stencil_reaches_the_ramp():
    # The point at -10 ps is the ramp start, but its stencil reaches 0 ps
    ku, kd = RISE_KU.copy(), RISE_KD.copy()
    ku[2] = 0.3
    assert stc.settling_error("rise", TIME, ku, kd, LEAD_IN_END) == 0.0
    ku[1] = 0.03
    assert stc.settling_error("rise", TIME, ku, kd, LEAD_IN_END) == pytest.approx(0.03)


@pytest.mark.parametrize("shift, counted", [(0.5e-15, True), (2e-15, False)])
def test_lead_in_time_tolerance(shift, counted):
    ku, kd = RISE_KU.copy(), RISE_KD.copy()
    ku[1] = 0.03
    error = stc.settling_error("rise", TIME, ku, kd, LEAD_IN_END - shift)
    assert error == (pytest.approx(0.03) if counted else 0.0)


def test_tail_is_the_last_tenth():
    # The tail starts at 51 ps, so 50 ps is outside it and 60 ps inside
    ku, kd = RISE_KU.copy(), RISE_KD.copy()
    ku[-2] = 0.9
    assert stc.settling_error("rise", TIME, ku, kd, LEAD_IN_END) == 0.0
    kd[-1] = 0.04
    assert stc.settling_error("rise", TIME, ku, kd, LEAD_IN_END) == pytest.approx(0.04)


@pytest.mark.parametrize("head, tail", [(0.03, 0.05), (0.05, 0.03)])
def test_settling_picks_the_worst(head, tail):
    ku, kd = RISE_KU.copy(), RISE_KD.copy()
    ku[0] = head
    ku[-1] = 1 - tail
    assert stc.settling_error("rise", TIME, ku, kd, LEAD_IN_END) == pytest.approx(0.05)


@pytest.mark.parametrize("on, off", [(0.03, 0.05), (0.05, 0.03)])
def test_settling_of_a_fall_checks_both_coefficients(on, off):
    # On a fall Kd is the coefficient that turns on, so Kd starts at 0 and Ku at 1
    ku, kd = FALL_KU.copy(), FALL_KD.copy()
    kd[0] = on
    ku[1] = 1 - off
    assert stc.settling_error("fall", TIME, ku, kd, LEAD_IN_END) == pytest.approx(0.05)


def test_settling_without_lead_in_fails():
    with pytest.raises(STCError, match="no lead-in"):
        stc.settling_error("rise", TIME, RISE_KU, RISE_KD, TIME[0])


# Fixture pair

def test_fixture_pair_picks_by_v_fixture():
    high, low = stc.fixture_pair(make_model(), "rise")
    assert (high.v_fixture, low.v_fixture) == (VDD, 0.0)


@pytest.mark.parametrize("low_time", [TIME + 1 * PS, TIME[:-1]])
def test_fixture_pair_refuses_two_time_bases(low_time):
    rising = [ibis.Waveform(R_FIX, VDD, TIME, settled_level(RISE_KU, RISE_KD, VDD)),
              ibis.Waveform(R_FIX, 0.0, low_time,
                            settled_level(RISE_KU, RISE_KD, 0.0)[:len(low_time)])]
    with pytest.raises(STCError, match="one time base"):
        stc.fixture_pair(make_model(rising=rising), "rise")


@pytest.mark.parametrize("kept", [VDD, 0.0])
def test_fixture_pair_refuses_a_missing_fixture(kept):
    rising = [wave for wave in waves(RISE_KU, RISE_KD) if wave.v_fixture in (kept, VDD / 2)]
    with pytest.raises(STCError, match="buf_8_A_X rise: needs waveforms"):
        stc.fixture_pair(make_model(rising=rising), "rise")
