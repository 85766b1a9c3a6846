import numpy as np
import pytest
from scipy.integrate import solve_ivp

from wavestc import behavioural, ibis, onepair, spice, stc
from wavestc.stc import STCError

from test_stc import LEAD_IN_END, PS, R_DOWN, R_FIX, R_UP, TIME, VDD, make_model, pulldown_table, pullup_table

# Rising edge on the fixture to ground; Ku = 1 settles at VDD·R_FIX/(R_UP + R_FIX) = 1.125 V
RISE_V = np.array([0, 0, 0, 0.3, 0.9, 1.1, 1.125, 1.125, 1.125, 1.125])


def rising_to_ground(voltage, time=TIME, r_fixture=R_FIX):
    return [ibis.Waveform(r_fixture, 0.0, time, np.asarray(voltage, float)),
            ibis.Waveform(r_fixture, VDD, time, np.full(len(time), VDD))]


def linear_rise(voltage, **tables):
    return onepair.linear(make_model(rising=rising_to_ground(voltage), **tables), "rise", LEAD_IN_END)


# Linear method

def test_linear_against_a_hand_calculation():
    # Ku = (V/R_FIX + V/R_DOWN) / ((VDD - V)/R_UP + V/R_DOWN)
    result = linear_rise(RISE_V)
    assert result.extractable, result.reason
    assert result.ku[3] == pytest.approx(0.0021 / 0.0065, rel=1e-9)
    assert result.ku[4] == pytest.approx(0.0063 / 0.0075, rel=1e-9)
    np.testing.assert_allclose(result.ku + result.kd, 1, rtol=0, atol=1e-15)
    assert result.extras.beyond_rail == 0


def test_linear_sees_a_doubled_table():
    result = linear_rise(RISE_V, pulldown=pulldown_table(2.0))
    assert result.ku[4] == pytest.approx((0.0018 + 0.009) / (0.003 + 0.009), rel=1e-9)


def test_linear_fixture_of_each_edge():
    model = make_model()
    assert onepair.fixture(model, "rise").v_fixture == 0.0
    assert onepair.fixture(model, "fall").v_fixture == VDD


def test_linear_needs_its_fixture():
    model = make_model(rising=[ibis.Waveform(R_FIX, VDD, TIME, np.full(len(TIME), VDD))])
    with pytest.raises(STCError, match="V_fixture at 0"):
        onepair.linear(model, "rise", LEAD_IN_END)


def test_linear_refuses_a_waveform_that_is_not_finite():
    voltage = RISE_V.copy()
    voltage[4] = np.nan
    with pytest.raises(STCError, match="not finite"):
        linear_rise(voltage)


def reverse_pulldown():
    """Below ground the pull-down conducts in reverse steeply, so the denominator
    Ipu(V) - Ipd(V) = (VDD - V)/R_UP - S·|V| passes through zero at -50 mV."""
    slope = (VDD + 0.05) / R_UP / 0.05
    return np.array([-VDD, 0.0, 2 * VDD]), np.array([-slope * VDD, 0.0, 2 * VDD / R_DOWN])


def test_dip_past_the_zero_of_the_denominator_takes_the_rail_values():
    # Dip to -80 mV before the edge: the pin passes -50 mV on the way down and back
    voltage = np.array([0, 0, 0, -0.04, -0.08, -0.03, 0.6, 1.125, 1.125, 1.125])
    result = linear_rise(voltage, pulldown=reverse_pulldown())
    assert result.extractable, result.reason
    assert result.extras.beyond_rail == 3
    np.testing.assert_array_equal(result.ku[3:6], 0.0)
    np.testing.assert_array_equal(result.kd[3:6], 1.0)
    assert np.all(np.isfinite(result.ku))


def test_overshoot_after_the_midpoint_takes_the_end_values():
    voltage = np.array([0, 0, 0, 0.6, 1.2, 1.9, 1.125, 1.125, 1.125, 1.125])
    result = linear_rise(voltage)
    assert result.extras.beyond_rail == 1
    assert (result.ku[5], result.kd[5]) == (1.0, 0.0)


def forward_pulldown(share):
    """A pull-down that delivers share·Ipu(0.9 V) out of the pin at 0.9 V, so the denominator
    there is (1 - share) of the larger current."""
    current = share * (VDD - 0.9) / R_UP
    return np.array([-VDD, 0.0, 0.9, 2 * VDD]), np.array([-VDD / R_DOWN, 0.0, -current, 2 * VDD / R_DOWN])


@pytest.mark.parametrize("share, extractable", [(0.949, True), (0.951, False)])
def test_denominator_just_inside_and_past_five_percent(share, extractable):
    result = linear_rise(RISE_V, pulldown=forward_pulldown(share))
    assert result.extractable is extractable
    if not extractable:
        assert "below 5%" in result.reason and result.ku is None


# Non-linear shapes

T_START, T_KNEE, T_END = 10.0, 30.0, 70.0


def test_on_shape_by_hand():
    # a = 1/((30 - 10)·(30 - 10 + 2·40)) = 1/2000
    t = np.array([0, 10, 20, 30, 50, 70, 90.0])
    np.testing.assert_allclose(onepair.on_shape(t, T_START, T_KNEE, T_END),
                               [0, 0, 0.05, 0.2, 0.6, 1, 1], rtol=0, atol=1e-12)


@pytest.mark.parametrize("shape, knee", [(onepair.on_shape, T_KNEE), (onepair.off_shape, 20.0)])
def test_shapes_are_smooth_at_the_knee(shape, knee):
    h = 1e-6
    left = shape(np.array([knee - 2 * h, knee - h]), T_START, T_KNEE, T_END)
    right = shape(np.array([knee + h, knee + 2 * h]), T_START, T_KNEE, T_END)
    assert right[0] - left[1] == pytest.approx(2 * (left[1] - left[0]), abs=1e-9)
    assert (right[1] - right[0]) == pytest.approx(left[1] - left[0], rel=1e-4)


def test_off_shape_ends_at_pf():
    pf = T_START + 0.5 * (T_END - T_START)
    t = np.array([T_START, pf - 1, pf, pf + 1, T_END])
    off = onepair.off_shape(t, T_START, T_KNEE, T_END)
    assert off[0] == 1 and off[1] > 0
    np.testing.assert_array_equal(off[2:], 0)


def test_shapes_of_a_fall_swap_the_devices():
    t = np.array([40.0])
    ku, kd = onepair.shapes("fall", t, T_START, T_KNEE, T_END)
    assert kd == onepair.on_shape(t, T_START, T_KNEE, T_END)
    assert ku == onepair.off_shape(t, T_START, T_KNEE, T_END)


# Switching interval

def test_t_start_is_taken_in_the_edge_direction():
    # A 60 mV kick against the edge at 20 ps; 1 percent of VDD is 18 mV
    time = np.array([0, 10, 20, 30, 40, 50, 100]) * PS
    voltage = np.array([0, 0, -0.06, 0, 0.9, 1.8, 1.8])
    t_start, t_end = onepair.switching_interval(time, voltage, VDD, "rise")
    assert t_start == pytest.approx(30.2 * PS)
    assert t_end == pytest.approx(49.8 * PS)


def test_t_start_of_a_fall_with_a_kick():
    time = np.array([0, 10, 20, 30, 40, 50, 100]) * PS
    voltage = VDD - np.array([0, 0, -0.06, 0, 0.9, 1.8, 1.8])
    t_start, t_end = onepair.switching_interval(time, voltage, VDD, "fall")
    assert t_start == pytest.approx(30.2 * PS)
    assert t_end == pytest.approx(49.8 * PS)


def test_a_waveform_that_does_not_switch_has_no_interval():
    time = np.array([0, 10, 20]) * PS
    with pytest.raises(STCError, match="does not switch"):
        onepair.switching_interval(time, np.array([0, 0.01, 0.0]), VDD, "rise")
    with pytest.raises(STCError, match="does not switch"):
        onepair.switching_interval(time, np.array([1.8, 0.9, 0.0]), VDD, "rise")


# Non-linear fit

C_COMP = 5e-15
KNOWN = (20 * PS, 35 * PS, 80 * PS)
FIT_TIME = np.arange(-60, 300.5, 0.5) * PS


def integrated_rise(times, time=FIT_TIME):
    """Pin voltage on the fixture to ground for known shapes, integrated with scipy."""
    pullup, pulldown = stc.pullup_out(make_model()), stc.pulldown_out(make_model())

    def slope(t, v):
        ku, kd = onepair.shapes("rise", np.array([t]), *times)
        current = ku[0] * pullup(v[0]) + kd[0] * pulldown(v[0]) - v[0] / R_FIX
        return [current / C_COMP]

    done = solve_ivp(slope, (time[0], time[-1]), [0.0], t_eval=time, max_step=0.2 * PS, rtol=1e-8, atol=1e-10)
    assert done.success
    return done.y[0]


def fit_model(voltage):
    return make_model(rising=rising_to_ground(voltage, FIT_TIME), c_comp=C_COMP)


def test_fit_recovers_known_shapes():
    found, misfit, _ = onepair.fit_nonlinear(fit_model(integrated_rise(KNOWN)), "rise")
    np.testing.assert_allclose(found, KNOWN, rtol=0, atol=0.5 * PS)
    assert misfit < 0.005


def ringing(time=FIT_TIME):
    settled = VDD * R_FIX / (R_UP + R_FIX)
    after = np.clip(time - 20 * PS, 0, None)
    return settled * (1 - np.exp(-after / (60 * PS)) * np.cos(after / (7 * PS)))


def test_fit_that_reaches_its_cap_is_not_extractable():
    # Four evaluations cannot settle the fit on a ringing edge
    model = fit_model(ringing())
    with pytest.raises(STCError, match="did not converge within 4 evaluations"):
        onepair.fit_nonlinear(model, "rise", cap=4)


def test_nonlinear_without_a_fit_is_not_extractable(monkeypatch):
    def capped(model, edge):
        raise STCError("the non-linear fit did not converge within 120 evaluations")
    monkeypatch.setattr(onepair, "fit_nonlinear", capped)
    result = onepair.nonlinear(fit_model(ringing()), "rise", LEAD_IN_END)
    assert not result.extractable and "did not converge" in result.reason
    assert result.ku is None and result.kd is None


def test_nonlinear_coefficients_follow_the_fit():
    result = onepair.nonlinear(fit_model(integrated_rise(KNOWN)), "rise", -50 * PS)
    assert result.extractable, result.reason
    pf = result.extras.t_start + 0.5 * (result.extras.t_end - result.extras.t_start)
    assert np.interp(pf, result.time, result.kd) == pytest.approx(0, abs=1e-12)
    assert np.interp(result.extras.t_end, result.time, result.ku) == pytest.approx(1, abs=1e-12)
    assert result.settling < 1e-12
    assert result.extras.t_knee in result.time


# Fit cache

@pytest.fixture
def calls(monkeypatch):
    """The edges fitted, with the fit itself replaced by a fixed result."""
    fitted = []

    def counted(model, edge):
        fitted.append(edge)
        return KNOWN, 0.01, 7
    monkeypatch.setattr(onepair, "fit_nonlinear", counted)
    return fitted


def test_fit_cache_keys_on_the_file(tmp_path, calls):
    first, second = tmp_path / "a.ibs", tmp_path / "b.ibs"
    first.write_text("[IBIS Ver] 5.0\n")
    second.write_text("[IBIS Ver] 5.0\n[File Rev] 2\n")
    model = make_model()
    assert onepair.FitCache(tmp_path / "fits", first).fit(model, "rise") == (KNOWN, 0.01, 7)
    assert onepair.FitCache(tmp_path / "fits", first).fit(model, "rise") == (KNOWN, 0.01, 7)
    assert calls == ["rise"]
    onepair.FitCache(tmp_path / "fits", second).fit(model, "rise")
    assert calls == ["rise", "rise"]


def test_fit_cache_keeps_a_failed_fit(tmp_path, monkeypatch):
    def capped(model, edge):
        raise STCError("did not converge within 120 evaluations")
    monkeypatch.setattr(onepair, "fit_nonlinear", capped)
    path = tmp_path / "a.ibs"
    path.write_text("[IBIS Ver] 5.0\n")
    for _ in range(2):
        with pytest.raises(STCError, match="did not converge"):
            onepair.FitCache(tmp_path / "fits", path).fit(make_model(), "fall")


def test_misfit_of_a_shape_that_cannot_follow_is_reported():
    # Converged with the default cap, but the ringing is far from the monotone shapes
    _, misfit, _ = onepair.fit_nonlinear(fit_model(ringing()), "rise")
    assert misfit > 0.3


def test_linear_on_a_flat_waveform_is_not_extractable():
    result = linear_rise(np.zeros(len(TIME)))
    assert not result.extractable and "does not switch" in result.reason


# Replay of the subcircuits on their own fixture, by ngspice

TD = 1e-9


def tanh_rise(time=FIT_TIME):
    settled = VDD * R_FIX / (R_UP + R_FIX)
    return settled * (1 + np.tanh((time - 40 * PS) / (12 * PS))) / 2


def fixture_replay(tmp_path, model, coefficients):
    subckts = [behavioural.subckt(method, model, found) for method, found in coefficients.items()]
    body = []
    for method in coefficients:
        body += [f"x{method} p{method} vpwr 0 {method} td={TD}", f"r{method} p{method} 0 {R_FIX}"]
    probes = " ".join(f"v(p{method})" for method in coefficients)
    deck = "\n".join(["* wavestc one-pair fixture replay", *subckts, f"vpwr vpwr 0 {VDD}", *body,
                      ".options reltol=1e-4", ".control", "set wr_singlescale", "set wr_vecnames",
                      "option numdgt=10", f"tran 0.1p {TD + 250 * PS} 0 0.1p", f"wrdata fixture.txt {probes}",
                      ".endc", ".end"]) + "\n"
    result = spice.run_here(deck, tmp_path / "fixture", ["fixture.txt"], "fixture", tmp_path)
    table = result.table("fixture.txt")
    return {method: (table["time"] - TD, table[f"v(p{method})"]) for method in coefficients}


def kicked_rise(time=FIT_TIME):
    """tanh_rise with a 60 mV kick against the edge at 4 ps, under way at the fit window's start (3 ps) and
    over by t_start (15 ps)."""
    return tanh_rise(time) - 0.06 * np.exp(-(((time - 4 * PS) / (5 * PS)) ** 2))


@pytest.mark.parametrize("waveform, least_misfit", [(tanh_rise, 0.02), (kicked_rise, 0.05)])
def test_one_pair_subcircuits_on_their_fixture_match_a_second_simulation(tmp_path, waveform, least_misfit):
    model = fit_model(waveform())
    wave = onepair.fixture(model, "rise")
    coefficients = {"linear": onepair.linear(model, "rise", -50 * PS),
                    "nonlinear": onepair.nonlinear(model, "rise", -50 * PS)}
    replayed = fixture_replay(tmp_path, model, coefficients)

    # The linear method solves the fixture itself, so ngspice must give the waveform back
    time, voltage = replayed["linear"]
    inside = (time > FIT_TIME[0]) & (time < 200 * PS)
    if waveform is tanh_rise:
        assert np.max(np.abs(voltage[inside] - np.interp(time[inside], wave.time, wave.voltage))) < 0.001

    # ngspice's worst distance from the waveform over the fit's window is the misfit that the fit reports
    extras = coefficients["nonlinear"].extras
    t_start, t_end = onepair.switching_interval(wave.time, wave.voltage, VDD, "rise")
    margin = onepair.WINDOW_MARGIN * (t_end - t_start)
    time, voltage = replayed["nonlinear"]
    window = (time >= t_start - margin) & (time <= t_end + margin)
    distance = np.max(np.abs(voltage[window] - np.interp(time[window], wave.time, wave.voltage)))
    assert extras.misfit > least_misfit
    assert distance == pytest.approx(extras.misfit, rel=0.02)


def test_one_trial_integrates_as_the_vectorised_pass():
    model = fit_model(tanh_rise())
    wave = onepair.fixture(model, "rise")
    forward = onepair._Forward(model, "rise", wave, (10 * PS, 80 * PS))
    trials = [np.array([20, 25]) * PS, np.array([30, 45]) * PS, np.array([60, 70]) * PS]
    alone = forward.residuals(*trials)
    together = forward.residuals(*(np.tile(times, 3) for times in trials))[:, :2]
    assert np.max(np.abs(alone - together)) < 1e-12
    assert np.ptp(alone) > 0.1


def test_fit_cache_keys_on_the_code(tmp_path, monkeypatch, calls):
    path = tmp_path / "a.ibs"
    path.write_text("[IBIS Ver] 5.0\n")
    onepair.FitCache(tmp_path / "fits", path).fit(make_model(), "rise")
    monkeypatch.setattr(onepair, "CODE", onepair.CODE + b" lmfit 0.0")
    onepair.FitCache(tmp_path / "fits", path).fit(make_model(), "rise")
    assert calls == ["rise", "rise"]
    assert not list((tmp_path / "fits").glob("*.partial"))
