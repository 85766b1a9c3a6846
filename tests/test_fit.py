import numpy as np
import pytest
from scipy.integrate import solve_ivp

from wavestc import ibis, stc

VDD = 1.8
PS = 1e-12
R_UP, R_DOWN, R_FIX = 900.0, 600.0, 700.0
C_TRUE = 5e-15
LEAD_IN_END = -40 * PS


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


def test_fit_c_comp_recovers_a_known_value():
    # Started from a guess 60 percent high, as the AC mean was on buf_8
    fitted = stc.fit_c_comp(make_model(8e-15), LEAD_IN_END, 0.8e-15, 24e-15)
    assert fitted == pytest.approx(C_TRUE, rel=0.03)


def test_fit_needs_the_light_fixture():
    model = make_model(8e-15)
    model.rising = model.rising[:2]
    with pytest.raises(stc.STCError, match="VDD/2"):
        stc.fit_c_comp(model, LEAD_IN_END, 0.8e-15, 24e-15)


def test_swing_times_of_a_ramp():
    time = np.linspace(0, 100 * PS, 101)
    voltage = np.clip((time - 20 * PS) / (50 * PS), 0, 1) * 1.5 + 0.2
    t50, slew = stc.swing_times(time, voltage)
    assert t50 == pytest.approx(45 * PS, rel=1e-9)
    assert slew == pytest.approx(30 * PS, rel=1e-9)
    falling = 1.7 - (voltage - 0.2)
    assert stc.swing_times(time, falling) == pytest.approx((45 * PS, 30 * PS), rel=1e-9)


def test_swing_times_of_a_flat_waveform_fail():
    with pytest.raises(stc.STCError, match="does not switch"):
        stc.swing_times(np.linspace(0, 1e-10, 5), np.full(5, 0.9))
