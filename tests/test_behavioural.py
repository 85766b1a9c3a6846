import re

import numpy as np
import pytest
from scipy.optimize import brentq

from wavestc import behavioural, ibis, spice, stc

PS = 1e-12
VDD = 1.8
TD = 1e-9
# Stiffer than the steepest table segment, so that a flipped source still has one level
R_LOAD = 40.0

# IBIS sign: current into the pin; the pull-up is referenced to VDD and given in
# descending order, as a reader might hand it over
PULLDOWN = (np.array([-1.8, -0.6, 0.0, 0.45, 1.1, 1.8, 3.6]),
            np.array([-31e-3, -9e-3, 0.0, 6.5e-3, 12e-3, 14.2e-3, 15.1e-3]))
PULLUP = (np.array([3.6, 1.8, 1.2, 0.5, 0.0, -0.7, -1.8]),
          np.array([-13.4e-3, -12.3e-3, -10.5e-3, -5.5e-3, 0.0, 8e-3, 24e-3]))

# Pin voltages off both grids, reaching into the last interval of each table
# (above 1.8 V for the pull-down, below 0 V for the pull-up)
SWEEP = (-1.75, 3.55, 0.0937)

# The 1 Tohm DC path of the subckt adds up to 4 pA
CURRENT_FLOOR = 1e-11

KNOTS = np.array([-40, -10, 0, 15, 35, 80]) * PS
KU_RAMP = np.array([0.0, 0.05, 0.3, 0.72, 0.97, 1.0])


def make_model():
    return ibis.Model(
        name="buf_8_A_X", model_type="Output", polarity="Non-Inverting", enable=None,
        c_comp=0.0, vdd=VDD, temperature=25.0, pulldown=PULLDOWN, pullup=PULLUP,
        ramp={"dv_r": 1.08, "dt_r": 40 * PS, "dv_f": 1.08, "dt_f": 40 * PS},
        rising=[], falling=[])


def make_stc(ku, kd, time=KNOTS, c_comp=20e-15, edge="rise"):
    ku = np.broadcast_to(np.asarray(ku, float), time.shape).copy()
    kd = np.broadcast_to(np.asarray(kd, float), time.shape).copy()
    return stc.STC("two_pair", edge, time, ku, kd, c_comp, 1.0, 0.0, True)


def pulldown_into(v_pin):
    return np.interp(v_pin, *sorted_table(PULLDOWN))


def pullup_into(v_pin):
    return np.interp(VDD - np.asarray(v_pin), *sorted_table(PULLUP))


def sorted_table(table):
    order = np.argsort(table[0])
    return table[0][order], table[1][order]


def simulate(tmp_path, name, subckts, body, outputs):
    deck = "\n".join([f"* wavestc behavioural test {name}", *subckts,
                      f"vpwr vpwr 0 {VDD}", body, ".end"]) + "\n"
    result = spice.run_here(deck, tmp_path / name, outputs, name, tmp_path)
    return {output: result.table(output) for output in outputs}


# Table lookup of the B-sources

@pytest.fixture(scope="module")
def lookup(tmp_path_factory):
    model = make_model()
    subckts = [behavioural.subckt("down", model, make_stc(0, 1)),
               behavioural.subckt("up", model, make_stc(1, 0)),
               behavioural.subckt("early", model, make_stc(KU_RAMP, 0)),
               behavioural.subckt("late", model, make_stc(KU_RAMP, 0, time=KNOTS + 55 * PS))]
    body = "\n".join([
        "va a 0 dc 0", f"xa a vpwr 0 down td={TD}",
        "vb b 0 dc 0", f"xb b vpwr 0 up td={TD}",
        "vc c 0 dc 0.7", f"xc c vpwr 0 early td={TD}",
        "vd d 0 dc 0.7", f"xd d vpwr 0 late td={TD}",
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
        f"dc va {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}", "wrdata down.txt v(a) i(va)",
        f"dc vb {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}", "wrdata up.txt v(b) i(vb)",
        f"tran 1p {TD + 200 * PS} 0 3p", "wrdata time.txt i(vc) i(vd)",
        ".endc"])
    return simulate(tmp_path_factory.mktemp("lookup"), "lookup", subckts, body,
                    ["down.txt", "up.txt", "time.txt"])


def test_pulldown_lookup_matches_interpolation(lookup):
    table = lookup["down.txt"]
    v_pin = table["v(a)"]
    assert v_pin.max() > PULLDOWN[0][-2]
    np.testing.assert_allclose(-table["i(va)"], pulldown_into(v_pin),
                               rtol=1e-6, atol=CURRENT_FLOOR)


def test_pullup_lookup_matches_interpolation(lookup):
    table = lookup["up.txt"]
    v_pin = table["v(b)"]
    assert (VDD - v_pin).max() > 1.8
    np.testing.assert_allclose(-table["i(vb)"], pullup_into(v_pin),
                               rtol=1e-6, atol=CURRENT_FLOOR)


@pytest.mark.parametrize("column, shift", [("i(vc)", 0.0), ("i(vd)", 55 * PS)])
def test_coefficient_follows_its_knots_from_td(lookup, column, shift):
    # The late subckt has its first knot after td, so its lead is negative
    table = lookup["time.txt"]
    time = table["time"]
    expected = np.interp(time - TD, KNOTS + shift, KU_RAMP) * pullup_into(0.7)
    inside = (time > TD + KNOTS[0] + shift) & (time < TD + KNOTS[-1] + shift)
    assert np.count_nonzero(inside & ~np.isin(time - TD, KNOTS + shift)) > 20
    np.testing.assert_allclose(-table[column], expected, rtol=1e-6, atol=CURRENT_FLOOR)


# Settled level on a resistor load

def level_by_hand(into_pin, v_load):
    """Pin voltage where the table current out of the pin equals the current into R_LOAD."""
    return brentq(lambda v: -into_pin(v) - (v - v_load) / R_LOAD, -VDD, 2 * VDD, xtol=1e-12)


def flip(text, name, old, new):
    assert text.count(old) == 1
    return text.replace(old, new).replace(name, name + "_flipped")


def test_settled_level_on_a_resistor(tmp_path):
    model = make_model()
    up = behavioural.subckt("up", model, make_stc(1, 0))
    down = behavioural.subckt("down", model, make_stc(0, 1))
    subckts = [up, down, flip(up, "up", "i = -v(ku)", "i = v(ku)"),
               flip(down, "down", "i = v(kd)", "i = -v(kd)")]
    instances = []
    for k, name in enumerate(["up", "down", "up_flipped", "down_flipped"]):
        instances += [f"x{k} p{k} vpwr 0 {name} td={TD}", f"r{k} p{k} mid {R_LOAD}"]
    body = "\n".join([f"vmid mid 0 {VDD / 2}", *instances,
                      ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
                      "op", "wrdata level.txt v(p0) v(p1) v(p2) v(p3)", ".endc"])
    table = simulate(tmp_path, "level", subckts, body, ["level.txt"])["level.txt"]

    high = level_by_hand(lambda v: pullup_into(v), VDD / 2)
    low = level_by_hand(lambda v: pulldown_into(v), VDD / 2)
    assert high > VDD / 2 > low
    assert table["v(p0)"][0] == pytest.approx(high, abs=1e-6)
    assert table["v(p1)"][0] == pytest.approx(low, abs=1e-6)
    assert table["v(p2)"][0] < VDD / 2
    assert table["v(p3)"][0] > VDD / 2


# Coefficient tables

def knots(text, source):
    match = re.search(rf"^b{source} {source} 0 v = pwl\(time - \{{[^}}]*\}},(.*?)\)$", text, re.M | re.S)
    numbers = [float(word) for word in match.group(1).replace("\n+", " ").replace(",", " ").split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_coefficient_table_holds_flat_ends():
    text = behavioural.subckt("ends", make_model(), make_stc(KU_RAMP, 0))
    time, value = knots(text, "ku")
    assert len(time) == len(KNOTS) + 2
    assert time[0] == pytest.approx(-behavioural.HOLD, rel=1e-6, abs=0) and time[-1] == pytest.approx(
        KNOTS[-1] - KNOTS[0] + behavioural.HOLD, rel=1e-6, abs=0)
    assert value[0] == value[1] and value[-1] == value[-2]


def test_unextractable_stc_is_refused():
    coefficients = stc.STC("two_pair", "rise", KNOTS, None, None, 0.0, np.inf, np.inf, False,
                           "singular two-pair system at t = 0 s")
    with pytest.raises(ValueError, match="gap: singular two-pair system"):
        behavioural.subckt("gap", make_model(), coefficients)
