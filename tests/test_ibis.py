"""Tests of the IBIS writer, reader and resamplers."""

import re

import numpy as np
import pytest

from wavestc import characterise, ibis, stc

VDD = 1.8
NAME = "buf_8.ibs"


def _component():
    # I-V tables, 10 mV steps so that 0 V is exactly on the grid
    v = np.arange(-180, 361) * 0.01
    pulldown = 0.021 * np.tanh(v / 0.4) * (1 + 0.1 * np.abs(v))
    pullup = -0.015 * np.tanh(v / 0.45) * (1 + 0.08 * np.abs(v)) + 1e-4
    gnd_clamp = -1e-3 * np.logaddexp(0, -(v + 0.6) / 0.05)

    # Both fixtures of an edge on one grid of 2000 points
    t = np.linspace(-1e-10, 1.9e-9, 2000)
    step = 0.5 * (1 + np.tanh((t - 3e-10) / 4e-11))

    def waveform(v_fixture, start, stop):
        return ibis.Waveform(50.0, v_fixture, t, start + (stop - start) * step)

    model = ibis.Model(
        "buf_8_A", "Output", "Non-Inverting", None, 2.1e-15, VDD, 25.0,
        (v, pulldown), (v, pullup), (v, gnd_clamp),
        ramp={"dv_r": 0.9, "dt_r": 2.1e-11, "dv_f": 0.93, "dt_f": 1.9e-11},
        rising=[waveform(0.0, 2e-3, 1.5), waveform(VDD, 0.35, 1.79)],
        falling=[waveform(0.0, 1.5, 1e-3), waveform(VDD, 1.79, 0.3)])
    pins = [("A", "A", "buf_8_A_in"), ("X", "X", "buf_8_X"),
            ("VPWR", "VPWR", "POWER"), ("VGND", "VGND", "GND")]
    return ibis.Component(NAME, "sky130_fd_sc_hd__buf_8", "tt_025C_1v80", pins,
                          "buf_8_X", [model], {"A": 2.3e-15}, ["Synthetic tables."])


def _written(tmp_path):
    path = tmp_path / NAME
    errors = ibis.write(_component(), path)
    return path, errors


def _close(read, written):
    np.testing.assert_allclose(read, written, rtol=1e-7, atol=0)


def test_round_trip(tmp_path):
    path, errors = _written(tmp_path)
    component = _component()
    back = ibis.read(path)
    model, original = back.models[0], component.models[0]

    assert (back.file_name, back.component, back.corner, back.selector) == (
        NAME, "sky130_fd_sc_hd__buf_8", "tt_025C_1v80", "buf_8_X")
    assert back.pins == component.pins
    assert back.notes == component.notes
    assert list(back.inputs) == ["A"]
    _close(back.inputs["A"], 2.3e-15)
    assert (model.name, model.model_type, model.polarity, model.enable) == (
        "buf_8_A", "Output", "Non-Inverting", None)
    _close([model.c_comp, model.vdd, model.temperature], [2.1e-15, VDD, 25.0])
    for key, value in original.ramp.items():
        _close(model.ramp[key], value)
    assert model.power_clamp is None

    # I-V tables against the resampler, then against every input point
    for key in ("pulldown", "pullup", "gnd_clamp"):
        v, i = getattr(original, key)
        v_read, i_read = getattr(model, key)
        v_new, i_new, _ = ibis.resample_iv(v, i)
        assert len(v_read) == ibis.IV_ROWS
        _close(v_read, v_new)
        _close(i_read, i_new)
        assert v[-2] > v_read[-2]
        assert 0 < errors["buf_8_A"][key]
        assert np.max(np.abs(np.interp(v, v_read, i_read) - i)) <= errors["buf_8_A"][key]
    assert np.interp(0.0, *model.pulldown) == 0.0

    # Waveforms share one time grid per edge
    for key in ("rising", "falling"):
        waveforms, written = getattr(model, key), getattr(original, key)
        t = written[0].time
        t_new, v_new, _ = ibis.resample_edge(t, [w.voltage for w in written])
        assert len(waveforms) == 2
        assert np.array_equal(waveforms[0].time, waveforms[1].time)
        assert len(waveforms[0].time) == ibis.WAVEFORM_ROWS
        assert t[-2] > waveforms[0].time[-2]
        assert 0 < errors["buf_8_A"][key]
        for read, source, expected in zip(waveforms, written, v_new):
            assert (read.r_fixture, read.v_fixture) == (source.r_fixture, source.v_fixture)
            _close(read.time, t_new)
            _close(read.voltage, expected)
            deviation = np.abs(np.interp(t, read.time, read.voltage) - source.voltage)
            assert np.max(deviation) <= errors["buf_8_A"][key]


def test_rebuild_is_identical(tmp_path):
    first, _ = _written(tmp_path)
    text = first.read_text()
    ibis.write(_component(), first)
    assert first.read_text() == text
    assert max(len(line) for line in text.splitlines()) <= ibis.LINE_LENGTH


def _bumps(v, first, second):
    # Line with a triangular bump of height `first` at 0.5 and `second` at 1.5
    return (0.1 * v + first * np.maximum(0, 1 - np.abs(v - 0.5) / 0.2)
            + second * np.maximum(0, 1 - np.abs(v - 1.5) / 0.2))


def test_resample_iv_keeps_the_bend():
    v = np.linspace(0.0, 2.0, 401)
    i = 0.3 * v + 7 * np.maximum(0, v - v[123])
    v_new, i_new, worst = ibis.resample_iv(v, i, max_rows=3)
    assert list(v_new) == [v[0], v[123], v[-1]]
    assert worst == np.max(np.abs(np.interp(v, v_new, i_new) - i))
    assert worst < 1e-12


@pytest.mark.parametrize("first, second, kept", [(2.0, 1.0, 0.5), (1.0, 2.0, 1.5)])
def test_resample_iv_takes_the_larger_bend(first, second, kept):
    v = np.linspace(0.0, 2.0, 401)
    i = _bumps(v, first, second)
    v_new, i_new, worst = ibis.resample_iv(v, i, max_rows=3)
    assert v_new[1] == pytest.approx(kept, rel=1e-6, abs=0)
    assert worst == np.max(np.abs(np.interp(v, v_new, i_new) - i))


def test_resample_edge_takes_the_worst_waveform():
    t = np.linspace(0.0, 2.0, 401)
    large, small = _bumps(t, 2.0, 0.0), _bumps(t, 0.0, 1.0)
    results = [ibis.resample_edge(t, pair, max_rows=3)
               for pair in ([large, small], [small, large])]
    for (t_new, v_new, worst), pair in zip(results, ([large, small], [small, large])):
        assert t_new[1] == pytest.approx(0.5, rel=1e-6, abs=0)
        direct = max(np.max(np.abs(np.interp(t, t_new, new) - old))
                     for new, old in zip(v_new, pair))
        assert worst == direct
    assert np.array_equal(results[0][0], results[1][0])


@pytest.mark.parametrize("points, rows", [(100, 100), (101, 100)])
def test_resample_row_limit(points, rows):
    v = np.linspace(-1.0, 2.0, points)
    i = np.exp(v)
    v_new, i_new, worst = ibis.resample_iv(v, i)
    assert len(v_new) == rows
    assert (worst == 0) == (points == rows)
    t_new, _, _ = ibis.resample_edge(v, [i, -i], max_rows=100)
    assert len(t_new) == rows


def test_model_name():
    assert ibis.model_name("buf_8", "A") == "buf_8_A"
    assert ibis.model_name("a21oi_4", "B1_A1_0_A2_1") == "a21oi_4_B1_A1_0_A2_1"
    with pytest.raises(ValueError, match="characters IBIS does not allow"):
        ibis.model_name("a21oi_4", "B1.A1=0")
    assert len(ibis.model_name("mux2i_2", "A" * 32)) == 40
    with pytest.raises(ValueError, match="41 characters"):
        ibis.model_name("mux2i_2", "A" * 33)


@pytest.mark.parametrize("token, value", [
    ("1.5m", 1.5e-3), ("10uA", 1e-5), ("2.5", 2.5), ("-0.75", -0.75), ("1e-12", 1e-12),
    ("5.0pF", 5e-12), ("1.5M", 1.5e6), ("2fF", 2e-15), ("3nH", 3e-9), ("4kOhm", 4e3),
    ("1.2V", 1.2), ("7ns", 7e-9)])
def test_parse_number(token, value):
    assert ibis.parse_number(token) == pytest.approx(value, rel=1e-12, abs=0)


REFUSED = {"3.0x": "has an unknown suffix", "1.0K": "has an unknown suffix", "2mX": "has an unknown suffix",
           "abc": "is not a number", "1e": "has an unknown suffix", "NA": "is not a number", "": "is not a number"}


@pytest.mark.parametrize("token", REFUSED)
def test_parse_number_refuses(token):
    with pytest.raises(ValueError, match=re.escape(f"{token!r} {REFUSED[token]}")):
        ibis.parse_number(token)


def _section(lines, keyword):
    start = next(n for n, line in enumerate(lines) if line.startswith(f"[{keyword}]"))
    end = next(n for n in range(start + 1, len(lines)) if not lines[n].strip())
    return start, end


def _table_rows(lines, keyword):
    start, end = _section(lines, keyword)
    rows = [n for n in range(start + 1, end)
            if lines[n].split()[0][0] in "-+.0123456789"]
    return rows[0], rows[-1] + 1


def _with_rows(lines, keyword, count):
    first, end = _table_rows(lines, keyword)
    rows = [f"{k * 1e-3:.7e} {k * 1e-4:.7e} NA NA" for k in range(count)]
    return lines[:first] + rows + lines[end:], first + count


def test_reads_suffixed_cells(tmp_path):
    path, _ = _written(tmp_path)
    lines = path.read_text().splitlines()
    first, _ = _table_rows(lines, "Pulldown")
    lines[first] = "-1.8V 10uA NA NA"
    path.write_text("\n".join(lines) + "\n")
    v, i = ibis.read(path).models[0].pulldown
    assert (v[0], i[0]) == (-1.8, pytest.approx(1e-5, rel=1e-12, abs=0))


def test_reads_ordinary_spelling(tmp_path):
    path, _ = _written(tmp_path)
    text = path.read_text().replace("|", "#")
    text = text.replace("[IBIS Ver]      5.0", "[IBIS Ver]      5.0\n[Comment Char] #_char")
    text = text.replace("[GND Clamp]", "[gnd_clamp]").replace("[Pulldown]", "[PULLDOWN]")
    text = text.replace("R_load = 5.0000000e+01", "R_load = 50Ohm  # fixture")
    path.write_text(text)
    model = ibis.read(path).models[0]
    assert (len(model.gnd_clamp[0]), len(model.pulldown[0])) == (100, 100)


def _drop_pulldown(lines):
    start, end = _section(lines, "Pulldown")
    edited = lines[:start] + lines[end:]
    return edited, edited.index("[Model]         buf_8_A") + 1, "Pulldown"


def _bad_cell(lines, cell):
    first, _ = _table_rows(lines, "Pullup")
    cells = lines[first + 2].split()
    lines[first + 2] = " ".join([cells[0], cell] + cells[2:])
    return lines, first + 3, "Pullup"


def _drop_r_fixture(lines):
    start, _ = _section(lines, "Rising Waveform")
    assert lines[start + 1].startswith("R_fixture")
    return lines[:start + 1] + lines[start + 2:], start + 1, "Rising Waveform"


def _one_row(lines, keyword):
    # The least row count is two: the reader names the keyword's own line
    edited, _ = _with_rows(lines, keyword, 1)
    start, _ = _section(edited, keyword)
    return edited, start + 1, keyword


def _drop_end(lines):
    assert lines[-1] == "[End]" and not lines[-2]
    return lines[:-1], len(lines) - 2, "End"


GARBLED = {
    "missing pulldown": _drop_pulldown,
    "non-numeric cell": lambda lines: _bad_cell(lines, "abc"),
    "unknown suffix": lambda lines: _bad_cell(lines, "3.0x"),
    "101 I-V rows": lambda lines: _with_rows(lines, "Pulldown", 101) + ("Pulldown",),
    "1001 waveform rows":
        lambda lines: _with_rows(lines, "Rising Waveform", 1001) + ("Rising Waveform",),
    "one I-V row": lambda lines: _one_row(lines, "Pulldown"),
    "one waveform row": lambda lines: _one_row(lines, "Rising Waveform"),
    "waveform without R_fixture": _drop_r_fixture,
    "missing end": _drop_end,
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_file_is_refused(tmp_path, case):
    path, _ = _written(tmp_path)
    lines, line, keyword = GARBLED[case](path.read_text().splitlines())
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ibis.IBISError) as caught:
        ibis.read(path)
    message = str(caught.value)
    assert str(path) in message
    assert f"line {line}:" in message
    assert f"[{keyword}]" in message


@pytest.mark.parametrize("keyword, count", [("Pulldown", 2), ("Pulldown", 100),
                                            ("Rising Waveform", 2), ("Rising Waveform", 1000)])
def test_row_limit_just_inside(tmp_path, keyword, count):
    path, _ = _written(tmp_path)
    lines, _ = _with_rows(path.read_text().splitlines(), keyword, count)
    path.write_text("\n".join(lines) + "\n")
    model = ibis.read(path).models[0]
    table = model.pulldown[0] if keyword == "Pulldown" else model.rising[0].time
    assert len(table) == count


def test_missing_file(tmp_path):
    with pytest.raises(ibis.IBISError, match="none.ibs"):
        ibis.read(tmp_path / "none.ibs")


@pytest.mark.parametrize("length, fails", [(80, False), (81, True)])
def test_writer_line_length(tmp_path, length, fails):
    component = _component()
    component.notes = ["n" * length]
    if fails:
        with pytest.raises(ValueError, match="81 characters"):
            ibis.write(component, tmp_path / NAME)
    else:
        ibis.write(component, tmp_path / NAME)
        assert ibis.read(tmp_path / NAME).notes == component.notes


@pytest.mark.parametrize("length, fails", [(40, False), (41, True)])
def test_writer_file_name_length(tmp_path, length, fails):
    component = _component()
    component.file_name = "b" * (length - 4) + ".ibs"
    if fails:
        with pytest.raises(ValueError, match="at most 40"):
            ibis.write(component, tmp_path / component.file_name)
    else:
        ibis.write(component, tmp_path / component.file_name)
        assert ibis.read(tmp_path / component.file_name).file_name == component.file_name


def test_writer_refuses_fixtures_on_two_time_bases(tmp_path):
    component = _component()
    falling = component.models[0].falling[1]
    falling.time = falling.time * 1.001
    with pytest.raises(ValueError, match="one time base"):
        ibis.write(component, tmp_path / NAME)


# Settling windows

def _settling_rows(time, lead_in_end):
    # Counted as the settling figure counts them
    head = np.sum(time[1:] <= lead_in_end + stc.TIME_TOLERANCE)
    tail = np.sum(time >= time[-1] - ibis.SETTLE_TAIL * (time[-1] - time[0]) - stc.TIME_TOLERANCE)
    return int(head), int(tail)


def _flat_ends_edge():
    # 20 ps flat lead-in, a 100 ps edge, and a flat end that the bend search passes over
    time = np.arange(-60, 1860, 0.5) * 1e-12
    share = np.clip((time + 40e-12) / 100e-12, 0, 1)
    return time, 1.8 * share**2 * (3 - 2 * share)


def test_resample_edge_keeps_rows_in_both_settling_windows():
    time, voltage = _flat_ends_edge()
    lead_in_end = -40e-12
    plain, _, _ = ibis.resample_edge(time, [voltage], max_rows=200)
    assert _settling_rows(plain, lead_in_end)[0] < ibis.SETTLE_ROWS
    assert _settling_rows(plain, lead_in_end)[1] < ibis.SETTLE_ROWS

    kept, _, _ = ibis.resample_edge(time, [voltage], max_rows=200, lead_in_end=lead_in_end)
    assert len(kept) == 200
    assert _settling_rows(kept, lead_in_end) >= (ibis.SETTLE_ROWS, ibis.SETTLE_ROWS)
    assert kept[0] == time[0] and kept[-1] == time[-1]


def test_written_waveforms_keep_settling_rows(tmp_path):
    component = _component()
    time, voltage = _flat_ends_edge()
    for model in component.models:
        for waveform in model.rising + model.falling:
            waveform.time, waveform.voltage = time, voltage
    path = tmp_path / NAME
    ibis.write(component, path, lead_in_end=-40e-12)
    for model in ibis.read(path).models:
        for waveform in model.rising + model.falling:
            assert _settling_rows(waveform.time, -40e-12) >= (ibis.SETTLE_ROWS, ibis.SETTLE_ROWS)


def test_settling_window_too_short_fails():
    time, voltage = _flat_ends_edge()
    with pytest.raises(ValueError, match="holds 3 samples, fewer than 6"):
        ibis.resample_edge(time, [voltage], max_rows=200, lead_in_end=time[2])


# [Package] and [Ramp]

def test_written_package_is_zero_and_read_back(tmp_path):
    path, _ = _written(tmp_path)
    assert ibis.read(path).package == {"r_pkg": 0.0, "l_pkg": 0.0, "c_pkg": 0.0}

    text = path.read_text()
    row = f"R_pkg     {ibis._typ(0.0)}"
    assert text.count(row) == 1
    path.write_text(text.replace(row, f"R_pkg     {ibis._typ(1.0)}"))
    assert ibis.read(path).package["r_pkg"] == 1.0


@pytest.mark.parametrize("start, end", [(0.2, 1.7), (1.7, 0.2)])
def test_edge_ramp_of_a_straight_ramp(start, end):
    # 1.5 V over 200 ps from 100 ps, sampled off the 20 and 80 percent points
    time = (np.arange(0, 72) * 7 + 3) * 1e-12
    voltage = start + (end - start) * np.clip((time - 100e-12) / 200e-12, 0, 1)
    dv, dt = characterise.edge_ramp(time, voltage)
    assert dv * 1e3 == pytest.approx(0.6 * 1.5e3, rel=0, abs=1e-6)
    assert dt * 1e12 == pytest.approx(0.6 * 200, rel=0, abs=1e-6)


@pytest.mark.parametrize("start, end", [(0.0, 1.8), (1.8, 0.0)])
def test_edge_ramp_with_samples_on_both_levels(start, end):
    # Samples 10 ps apart, two of them exactly on the 20 and 80 percent levels as edge_ramp computes them
    swing = end - start
    voltage = np.array([start, start + 0.2 * swing, start + 0.8 * swing, end])
    time = np.array([0.0, 10.0, 20.0, 30.0]) * 1e-12
    dv, dt = characterise.edge_ramp(time, voltage)
    assert dv == pytest.approx(1.08, rel=0, abs=1e-9)
    assert dt * 1e12 == pytest.approx(10.0, rel=0, abs=1e-6)


def test_edge_ramp_of_a_flat_waveform_fails():
    time = np.array([0.0, 10.0, 20.0]) * 1e-12
    with pytest.raises(characterise.CharacteriseError, match="never crosses"):
        characterise.edge_ramp(time, np.array([0.9, 0.3, 0.9]))
