import time

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from wavestc import ibis, stc

VDD = 1.8
PS = 1e-12
R_UP, R_DOWN, R_FIX = 900.0, 600.0, 700.0
C_TRUE = 5e-15
LEAD_IN_END = -40 * PS

# The characterisation budget is 15 s of CPU per arc and corner
FIT_CPU_LIMIT = 1.0


def coefficient(time):
    x = np.clip((time + 20 * PS) / (60 * PS), 0, 1)
    return 0.5 - 0.5 * np.cos(np.pi * x)


def pin_voltage(time, edge, r_fixture, v_fixture):
    """The fixture waveform of a driver with linear tables and C_TRUE, integrated here."""
    def on(t):
        k = coefficient(t)
        return (k, 1 - k) if edge == "rise" else (1 - k, k)

    def slope(t, v):
        ku, kd = on(t)
        current = ku * (VDD - v[0]) / R_UP - kd * v[0] / R_DOWN - (v[0] - v_fixture) / r_fixture
        return [current / C_TRUE]

    ku, kd = on(time[0])
    start = (ku * VDD / R_UP + v_fixture / r_fixture) / (ku / R_UP + kd / R_DOWN + 1 / r_fixture)
    result = solve_ivp(slope, (time[0], time[-1]), [start], t_eval=time, max_step=0.2 * PS,
                       rtol=1e-9, atol=1e-12)
    return result.y[0]


def make_model(c_comp):
    time = np.linspace(-60 * PS, 400 * PS, 1500)
    v = np.linspace(-VDD, 2 * VDD, 31)
    waves = {}
    for edge in ("rise", "fall"):
        waves[edge] = [ibis.Waveform(r, fixture, time, pin_voltage(time, edge, r, fixture))
                       for r, fixture in ((R_FIX, VDD), (R_FIX, 0.0), (30 * R_FIX, VDD / 2))]
    pullup_v = VDD - v[::-1]
    return ibis.Model(
        name="fit_A", model_type="Output", polarity="Non-Inverting", enable=None,
        c_comp=c_comp, vdd=VDD, temperature=25.0,
        pulldown=(v, v / R_DOWN), pullup=(pullup_v, -(VDD - v[::-1]) / R_UP),
        ramp={"dv_r": 1.0, "dt_r": 1e-11, "dv_f": 1.0, "dt_f": 1e-11},
        rising=waves["rise"], falling=waves["fall"])


def linear_drivers():
    v = np.linspace(-VDD, 2 * VDD, 31)
    return stc.Drivers(stc.IV(v, (VDD - v) / R_UP), stc.IV(v, -v / R_DOWN))


def pulling_up(time):
    return np.ones((len(time), 1)), np.zeros((len(time), 1))


# Fit

def test_fit_c_comp_recovers_a_known_value():
    # Started from a guess 60 percent high, as the AC mean was on buf_8
    fitted = stc.fit_c_comp(make_model(8e-15), LEAD_IN_END, 0.8e-15, 24e-15)
    assert fitted * 1e15 == pytest.approx(C_TRUE * 1e15, rel=1e-3, abs=0)


def test_fit_costs_under_a_second_of_cpu():
    model = make_model(8e-15)
    start = time.process_time()
    stc.fit_c_comp(model, LEAD_IN_END, 0.8e-15, 24e-15)
    assert time.process_time() - start < FIT_CPU_LIMIT


def test_fit_with_the_optimum_at_a_bound_fails():
    model = make_model(8e-15)
    with pytest.raises(stc.STCError, match="upper bound"):
        stc.fit_c_comp(model, LEAD_IN_END, 0.8e-15, 4e-15)
    with pytest.raises(stc.STCError, match="lower bound"):
        stc.fit_c_comp(model, LEAD_IN_END, 6e-15, 24e-15)


def test_fit_of_a_garbled_fixture_fails():
    model = make_model(8e-15)
    model.rising[0].voltage[700] = np.nan
    with pytest.raises(stc.STCError, match="rise: the waveform with V_fixture 1.8 V is not finite"):
        stc.fit_c_comp(model, LEAD_IN_END, 0.8e-15, 24e-15)


def test_fit_needs_the_light_fixture():
    model = make_model(8e-15)
    model.rising = model.rising[:2]
    with pytest.raises(stc.STCError, match="VDD/2"):
        stc.fit_c_comp(model, LEAD_IN_END, 0.8e-15, 24e-15)


def test_swing_times_of_a_ramp():
    time = np.linspace(0, 100 * PS, 101)
    voltage = np.clip((time - 20 * PS) / (50 * PS), 0, 1) * 1.5 + 0.2
    t50, slew = stc.swing_times(time, voltage)
    assert t50 == pytest.approx(45 * PS, rel=1e-9, abs=0)
    assert slew == pytest.approx(30 * PS, rel=1e-9, abs=0)
    falling = 1.7 - (voltage - 0.2)
    assert stc.swing_times(time, falling) == pytest.approx((45 * PS, 30 * PS), rel=1e-9, abs=0)


def test_swing_times_of_a_flat_waveform_fail():
    with pytest.raises(stc.STCError, match="does not switch"):
        stc.swing_times(np.linspace(0, 1e-10, 5), np.full(5, 0.9))


# Fast integrator

def test_coefficients_are_linear_in_c_comp():
    model = make_model(C_TRUE)
    for edge in stc.EDGES:
        time, base, per_farad = stc.coefficient_parts(model, edge, LEAD_IN_END)
        direct = stc.two_pair(model, edge, LEAD_IN_END, 3e-15)
        np.testing.assert_allclose(base[:, 0] + 3e-15 * per_farad[:, 0], direct.ku, rtol=0, atol=1e-9)
        np.testing.assert_allclose(base[:, 1] + 3e-15 * per_farad[:, 1], direct.kd, rtol=0, atol=1e-9)


def test_pull_up_settles_at_the_divider():
    time = np.linspace(0, 200 * PS, 201)
    v_load = 0.5
    voltages = stc.pin_voltages(time, *pulling_up(time), C_TRUE, linear_drivers(), R_FIX, v_load, 0.0)
    divider = (VDD / R_UP + v_load / R_FIX) / (1 / R_UP + 1 / R_FIX)
    assert voltages[-1, 0] == pytest.approx(divider, rel=0, abs=1e-9)


def test_simulate_settles_at_the_divider():
    # Ku = 1 and Kd = 0 into R_FIX to 0.9 V: 1.294 V, where a load to -0.9 V gives 0.281 V
    time = np.linspace(0, 200 * PS, 201)
    ku, kd = pulling_up(time)
    coefficients = stc.STC("two_pair", "rise", time, ku[:, 0], kd[:, 0], C_TRUE, 1.0, 0.0, True)
    v_load = VDD / 2
    voltage = stc.simulate(coefficients, make_model(C_TRUE), R_FIX, v_load, 0.0)
    divider = (VDD / R_UP + v_load / R_FIX) / (1 / R_UP + 1 / R_FIX)
    assert voltage[-1] * 1e3 == pytest.approx(divider * 1e3, rel=0, abs=0.01)


def test_rc_step_times():
    # Rows as fine as the steps, so that the interpolation in swing_times adds little
    tau = R_UP * C_TRUE
    time = np.arange(0, 40 * tau, 0.02 * PS)
    voltages = stc.pin_voltages(time, *pulling_up(time), C_TRUE, linear_drivers(), np.inf, 0.0, 0.0)
    t50, slew = stc.swing_times(time, voltages[:, 0])
    assert t50 == pytest.approx(tau * np.log(2), rel=2e-5, abs=0)
    assert slew == pytest.approx(tau * np.log(4), rel=2e-5, abs=0)


def test_fast_integrator_matches_solve_ivp():
    model = make_model(C_TRUE)
    drivers = stc.Drivers(stc.pullup_out(model), stc.pulldown_out(model))
    for edge in stc.EDGES:
        light = stc.edge_waveforms(model, edge)[VDD / 2]
        coefficients = stc.two_pair(model, edge, LEAD_IN_END, C_TRUE)
        reference = stc.simulate(coefficients, model, light.r_fixture, light.v_fixture, light.voltage[0],
                                 light.time)
        fast = stc.pin_voltages(light.time, coefficients.ku[:, None], coefficients.kd[:, None], C_TRUE,
                                drivers, light.r_fixture, light.v_fixture, light.voltage[0])[:, 0]
        np.testing.assert_allclose(fast, reference, rtol=0, atol=1e-5)
        np.testing.assert_allclose(stc.swing_times(light.time, fast), stc.swing_times(light.time, reference),
                                   rtol=0, atol=0.1e-15)
