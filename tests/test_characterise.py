"""Tests of the V-t time base: the input ramp of the deck and the table start."""

import re
from types import SimpleNamespace

import numpy as np
import pytest

from wavestc import characterise
from wavestc.kit import read_liberty

CELL = "sky130_fd_sc_hd__buf_8"
PS = 1e-12


def _input_ramp(deck):
    """Start and end time of the ramp of the V-t deck's input source."""
    line = next(line for line in deck.splitlines() if line.startswith("vin in 0 pwl("))
    fields = re.fullmatch(r"vin in 0 pwl\((.*)\)", line).group(1).split()
    assert len(fields) == 6
    return float(fields[2]), float(fields[4])


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_time_origin_is_the_input_midpoint(kit, tt, edge):
    # The ramp runs 100 ps to 100 + 50 / 0.6 ps, so it crosses VDD/2 at 141.667 ps
    arc = characterise.combinational_arcs(read_liberty(kit, tt, [CELL]).cells[CELL])[0]
    deck = characterise.vt_deck(kit, CELL, tt, arc, edge, 600.0, 15e3, "cell.spice")
    start, end = _input_ramp(deck)
    assert (start / PS, end / PS) == (pytest.approx(100.0, rel=0, abs=1e-6),
                                      pytest.approx(100 + 50 / 0.6, rel=0, abs=1e-6))
    assert characterise.INPUT_MIDPOINT / PS == pytest.approx((start + end) / 2 / PS, rel=0, abs=1e-6)
    assert characterise.INPUT_MIDPOINT / PS == pytest.approx(141.667, rel=0, abs=1e-3)


def test_vt_table_starts_one_lead_in_before_the_ramp():
    # Samples every 1 ps from 0.5 to 300.5 ps: the table keeps 80.5 ps on, shifted by 141.667 ps
    time = (np.arange(0, 301) + 0.5) * PS
    table = {"time": time, **{f"v(o{fixture})": np.full_like(time, 0.9)
                              for fixture in characterise.FIXTURES}}
    run = SimpleNamespace(folder="run", log_text="", table=lambda name: table)
    shifted, waves = characterise.read_vt(run)
    assert shifted[0] / PS == pytest.approx(80.5 - 141.667, rel=0, abs=1e-3)
    assert shifted[-1] / PS == pytest.approx(300.5 - 141.667, rel=0, abs=1e-3)
    assert len(shifted) == 221
    assert all(len(wave) == 221 for wave in waves.values())


def test_vt_table_without_a_fixture_fails():
    time = np.arange(0, 301) * PS
    table = {"time": time, "v(ovdd)": time, "v(ognd)": time}
    run = SimpleNamespace(folder="run", log_text="", table=lambda name: table)
    with pytest.raises(characterise.CharacteriseError, match=r"no vector v\(olight\)"):
        characterise.read_vt(run)
