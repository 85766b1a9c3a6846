from pathlib import Path

import pytest

from wavestc.lengths import Change, LengthError, change, devices, double_length, largest, output_devices

PAIR = (Path(__file__).parent / "cases" / "lengths" / "inverter_pair.spice").read_text()


def record(delay, arc="A", edge="rise", load="resistor_4", td=None, left_out=False):
    return {"arc": arc, "edge": edge, "load": load, "td": td, "delay_transistor": delay, "left_out": left_out}


# Candidates

def test_only_drains_on_the_output_are_candidates():
    assert [device.name for device in devices(PAIR)] == ["XP1", "XN1", "XP2", "XN2", "XN3"]
    found = output_devices(PAIR, "Y")
    assert [device.name for device in found] == ["XP2", "XN3"]
    # XN2 has Y as its source and XP1 drains the inner node
    assert "XN2" not in [device.name for device in found]
    assert found[0].gate == "mid" and found[0].model == "sky130_fd_pr__pfet_01v8_hvt"


def test_no_candidate_on_another_net():
    assert output_devices(PAIR, "Z") == []


@pytest.mark.parametrize("text", [
    ".subckt pair A Y\n.ends\n",                          # no device
    ".subckt pair A Y\nXP1 Y A VPWR w=1 l=2\n.ends\n",    # too few terminals before the parameters
])
def test_garbled_subcircuit_fails(text):
    with pytest.raises(LengthError):
        devices(text)


# Doubling

def test_double_length_keeps_the_unit_and_touches_one_device():
    changed = double_length(PAIR, "XP2")
    assert "XP2 Y mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=300000u\n" in changed
    assert [line for line in changed.splitlines() if "l=300000u" in line] == [
        "XP2 Y mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=300000u"]
    assert "XN3 Y mid VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=0.3\n" in double_length(PAIR, "XN3")


@pytest.mark.parametrize("text, name, message", [
    (PAIR, "XP9", "on 0 lines"),
    (PAIR + PAIR, "XP2", "on 2 lines"),
    (PAIR.replace("w=1e+06u l=150000u\nXN1", "w=1e+06u\nXN1"), "XP1", "0 l= values"),
    (PAIR.replace("l=150000u\nXN1", "l=abc\nXN1"), "XP1", "cannot read l=abc"),
])
def test_double_length_refuses(text, name, message):
    with pytest.raises(LengthError, match=message):
        double_length(text, name)


# Changes

def test_change_against_a_hand_calculation():
    # 100 ps to 110 ps: 10 ps against 5 ps (5 percent) is 2.0
    assert change("pair", "XP2", record(100e-12), record(110e-12)).ratio == pytest.approx(2.0, rel=1e-9, abs=0)
    # 20 ps to 21 ps: 1 ps against the 2 ps floor is 0.5; faster counts the same as slower
    assert change("pair", "XP2", record(20e-12), record(19e-12)).ratio == pytest.approx(0.5, rel=1e-9, abs=0)
    # the real cell is the reference: 110 to 100 is 10 ps against 5.5 ps
    assert change("pair", "XP2", record(110e-12), record(100e-12)).ratio == pytest.approx(10 / 5.5, rel=1e-9, abs=0)


@pytest.mark.parametrize("real, changed, message", [
    (record(1e-10), record(1e-10, edge="fall"), "different points"),
    (record(1e-10, load="line_z1", td=2e-11), record(1e-10, load="line_z1", td=2.2e-11), "has TD"),
    (record(1e-10), record(None), "no delay"),
    (record(float("nan")), record(1e-10), "no delay"),
])
def test_change_refuses(real, changed, message):
    with pytest.raises(LengthError, match=message):
        change("pair", "XP2", real, changed)


def item(ratio, released=True, device="XP2"):
    return Change("pair", device, "A", "rise", "resistor_4", 1e-10, 1e-10, ratio, released)


def test_largest_in_both_orders():
    small, big = item(0.4, device="XN3"), item(1.7)
    assert largest([small, big]) is big
    assert largest([big, small]) is big


def test_largest_released_skips_a_larger_left_out_change():
    left_out, released = item(3.0, released=False), item(1.2)
    assert largest([left_out, released]) is left_out
    assert largest([left_out, released], released_only=True) is released
    assert largest([released, left_out], released_only=True) is released
    with pytest.raises(LengthError):
        largest([left_out], released_only=True)
    with pytest.raises(LengthError):
        largest([])
