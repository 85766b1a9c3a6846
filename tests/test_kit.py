import json
from pathlib import Path

import pytest

from wavestc.kit import (
    LIMITS_PATH, Corner, Kit, KitError, read_corners, read_header, read_liberty,
)

BUF = "sky130_fd_sc_hd__buf_8"
NOR = "sky130_fd_sc_hd__nor2_8"
EBUF = "sky130_fd_sc_hd__ebufn_4"
TT_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"


@pytest.fixture(scope="module")
def corners(kit):
    return {corner.name: corner for corner in read_corners(kit=kit)}


@pytest.fixture(scope="module")
def tt_liberty(kit, corners):
    return read_liberty(kit, corners["tt_025C_1v80"], [BUF, NOR, EBUF])


@pytest.fixture(scope="module")
def small_liberty_text(kit):
    """Header of the tt Liberty with buf_8 and nor2_8, small enough to edit per test."""
    text = kit.liberty_path("tt_025C_1v80").read_text()
    first_cell = text.index("\n    cell (") + 1
    parts = [text[:first_cell]]
    for cell in (BUF, NOR):
        start = text.index(f'    cell ("{cell}")')
        parts.append(text[start:text.index("\n    cell (", start) + 1])
    return "".join(parts) + "}\n"


def small_kit(root, text, old=None, new=None):
    if old is not None:
        assert text.count(old) == 1
        text = text.replace(old, new)
    folder = root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    folder.mkdir(parents=True)
    (folder / TT_LIBERTY).write_text(text)
    return Kit("sky130A", root)


def line_of(text, fragment):
    return text[:text.index(fragment)].count("\n") + 1


def write_limits(path, corners):
    path.write_text("".join(
        f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
        for name, process, vdd, temp in corners))
    return path


# Kit files

def test_unknown_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit()


def test_kit_files(kit):
    assert kit.model_library.name == "sky130.lib.spice"
    assert ".lib tt" in kit.model_library.read_text()
    assert json.loads(kit.version_record)["node"] == "sky130A"
    assert kit.spice_path.name == "sky130_fd_sc_hd.spice"


def test_subckt_is_copied_exactly(kit):
    text = kit.subckt(BUF)
    assert text.startswith(f".subckt {BUF} A VGND VNB VPB VPWR X\n")
    assert text.endswith(".ends\n")
    assert text.count(".subckt") == 1
    assert text in kit.spice_path.read_text()


def test_subckt_ports(kit):
    assert kit.subckt_ports(BUF) == ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert kit.subckt_ports(EBUF) == ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]
    continued = kit.subckt_ports("sky130_fd_sc_hd__sdfbbn_1")
    assert continued[-3:] == ["VPWR", "Q", "Q_N"]


@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__nocell", "sky130_fd_sc_hd__buf"])
def test_missing_subckt_fails(kit, cell):
    with pytest.raises(KitError, match="no .subckt"):
        kit.subckt(cell)


# Corners

def test_corners_from_limits(corners):
    assert list(corners) == [
        "tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95", "tt_n40C_1v80", "tt_125C_1v80"]
    mapped = {name: (corner.liberty_corner, corner.shipped) for name, corner in corners.items()}
    assert mapped == {
        "tt_025C_1v80": ("tt_025C_1v80", True),
        "ss_100C_1v60": ("ss_100C_1v60", True),
        "ff_n40C_1v95": ("ff_n40C_1v95", True),
        "tt_n40C_1v80": ("tt_025C_1v80", False),
        "tt_125C_1v80": ("tt_025C_1v80", False),
    }
    assert (corners["ss_100C_1v60"].vdd, corners["ss_100C_1v60"].temp) == (1.6, 100)
    assert (corners["ff_n40C_1v95"].vdd, corners["ff_n40C_1v95"].temp) == (1.95, -40)
    assert corners["tt_125C_1v80"].process == "tt"


@pytest.mark.parametrize("vdd, temp", [(1.81, 25), (1.79, 25), (1.8, 26), (1.8, 24)])
def test_corner_off_the_header_fails(kit, tmp_path, vdd, temp):
    limits = write_limits(tmp_path / "limits.toml", [("tt_025C_1v80", "tt", vdd, temp)])
    with pytest.raises(KitError, match="header disagrees"):
        read_corners(limits, kit)


def test_corner_on_the_header_passes(kit, tmp_path):
    limits = write_limits(tmp_path / "limits.toml", [("ss_100C_1v60", "ss", 1.6, 100)])
    assert read_corners(limits, kit)[0].shipped


def test_operating_conditions_off_the_corner_fail(small_liberty_text, tmp_path):
    small = small_kit(tmp_path, small_liberty_text,
                      'default_operating_conditions : "tt_025C_1v80"',
                      'default_operating_conditions : "tt_100C_1v80"')
    limits = write_limits(tmp_path / "limits.toml", [("tt_025C_1v80", "tt", 1.8, 25)])
    with pytest.raises(KitError, match="default_operating_conditions"):
        read_corners(limits, small)


@pytest.mark.parametrize("text", [
    '[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\nvdd = 1.8\n',
    '[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\nvdd = "1.8"\ntemp = 25\n',
    '[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\nvdd = 1.8\ntemp = \n',
    'kind = "models"\n',
])
def test_garbled_limits_fail(kit, tmp_path, text):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(KitError, match="limits.toml"):
        read_corners(limits, kit)


def test_missing_limits_fail(kit, tmp_path):
    with pytest.raises(KitError, match="missing"):
        read_corners(tmp_path / "limits.toml", kit)


def test_limits_path_is_the_project_file():
    assert LIMITS_PATH == Path(__file__).resolve().parent.parent / "signoff" / "wavestc.limits.toml"


# Liberty

def test_header_thresholds(tt_liberty):
    header = tt_liberty.header
    for edge in ("rise", "fall"):
        assert getattr(header, f"input_threshold_pct_{edge}") == 50
        assert getattr(header, f"output_threshold_pct_{edge}") == 50
        assert getattr(header, f"slew_lower_threshold_pct_{edge}") == 20
        assert getattr(header, f"slew_upper_threshold_pct_{edge}") == 80
        assert getattr(header, f"input_threshold_{edge}") == 0.5
        assert getattr(header, f"slew_lower_threshold_{edge}") == 0.2
        assert getattr(header, f"slew_upper_threshold_{edge}") == 0.8
    assert header.time_unit == 1e-9
    assert header.capacitive_load_unit == 1e-12
    assert (header.nom_voltage, header.nom_temperature) == (1.8, 25)


def test_pin_capacitances(tt_liberty):
    buf = tt_liberty.cells[BUF].pins
    nor = tt_liberty.cells[NOR].pins
    assert buf["X"].max_capacitance == pytest.approx(5e-12, rel=1e-12, abs=0)
    assert nor["Y"].max_capacitance == pytest.approx(0.433054e-12, rel=1e-12, abs=0)
    assert nor["A"].capacitance == pytest.approx(0.016977e-12, rel=1e-12, abs=0)
    assert nor["B"].capacitance == pytest.approx(0.016859e-12, rel=1e-12, abs=0)
    assert buf["X"].capacitance is None
    assert tt_liberty.cells[EBUF].pins["Z"].capacitance == pytest.approx(0.005204e-12, rel=1e-12, abs=0)


def test_pin_functions_and_timing(tt_liberty):
    z = tt_liberty.cells[EBUF].pins["Z"]
    assert (z.direction, z.function, z.three_state) == ("output", "(A)", "(TE_B)")
    assert [(timing.related_pin, timing.timing_sense, timing.timing_type) for timing in z.timing] == [
        ("A", "positive_unate", "combinational"),
        ("TE_B", "negative_unate", "three_state_enable"),
        ("TE_B", "positive_unate", "three_state_disable"),
    ]
    assert tt_liberty.cells[NOR].pins["Y"].function == "(!A&!B)"
    assert tt_liberty.cells[NOR].pins["A"].function is None


def test_own_corner_reads_the_reference_liberty(kit, corners, tt_liberty):
    own = read_liberty(kit, corners["tt_125C_1v80"], [BUF])
    assert own.path == tt_liberty.path
    assert own.cells[BUF] is tt_liberty.cells[BUF]


def test_missing_cell_fails(kit, corners):
    with pytest.raises(KitError, match="no cell sky130_fd_sc_hd__nocell"):
        read_liberty(kit, corners["tt_025C_1v80"], ["sky130_fd_sc_hd__nocell"])


def test_missing_liberty_fails(kit, tmp_path):
    forced = Corner("tt_n40C_1v80", "tt", 1.8, -40.0, "tt_n40C_1v80", True)
    with pytest.raises(KitError, match="missing"):
        read_liberty(kit, forced, [BUF])

    (tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib").mkdir(parents=True)
    empty = Kit("sky130A", tmp_path)
    tt = Corner("tt_025C_1v80", "tt", 1.8, 25.0, "tt_025C_1v80", True)
    with pytest.raises(KitError, match="missing"):
        read_liberty(empty, tt, [BUF])
    with pytest.raises(KitError, match="missing"):
        read_corners(kit=empty)


def test_garbled_header_value_names_the_line(small_liberty_text, tmp_path):
    old = "slew_lower_threshold_pct_rise : 20.000000000;"
    small = small_kit(tmp_path, small_liberty_text, old, old.replace("20.", "2O."))
    path = small.liberty_path("tt_025C_1v80")
    line = line_of(small_liberty_text, old)
    with pytest.raises(KitError, match=f"{path}:{line}: slew_lower_threshold_pct_rise"):
        read_header(path)


def test_missing_header_attribute_fails(small_liberty_text, tmp_path):
    small = small_kit(tmp_path, small_liberty_text, "    nom_voltage : 1.8000000000;\n", "")
    with pytest.raises(KitError, match="no nom_voltage"):
        read_header(small.liberty_path("tt_025C_1v80"))


@pytest.mark.parametrize("old, new, passes", [
    ("input_threshold_pct_rise : 50.000000000", "input_threshold_pct_rise : 99.9", True),
    ("input_threshold_pct_rise : 50.000000000", "input_threshold_pct_rise : 100", False),
    ("output_threshold_pct_fall : 50.000000000", "output_threshold_pct_fall : 0.1", True),
    ("output_threshold_pct_fall : 50.000000000", "output_threshold_pct_fall : 0", False),
    ("slew_lower_threshold_pct_fall : 20.000000000", "slew_lower_threshold_pct_fall : 79.9", True),
    ("slew_lower_threshold_pct_fall : 20.000000000", "slew_lower_threshold_pct_fall : 80", False),
])
def test_threshold_limits(small_liberty_text, tmp_path, old, new, passes):
    small = small_kit(tmp_path, small_liberty_text, old, new)
    path = small.liberty_path("tt_025C_1v80")
    if passes:
        assert read_header(path).library == "sky130_fd_sc_hd__tt_025C_1v80"
    else:
        with pytest.raises(KitError, match=f"{path}:{line_of(small_liberty_text, old)}:"):
            read_header(path)


def test_garbled_cell_value_names_the_line(small_liberty_text, tmp_path):
    old = "max_capacitance : 5.0000000000;"
    small = small_kit(tmp_path, small_liberty_text, old, "max_capacitance : 5.0O;")
    tt = Corner("tt_025C_1v80", "tt", 1.8, 25.0, "tt_025C_1v80", True)
    line = line_of(small_liberty_text, old)
    with pytest.raises(KitError, match=f":{line}: max_capacitance"):
        read_liberty(small, tt, [BUF])
    assert read_liberty(small, tt, [NOR]).cells[NOR].pins["Y"].max_capacitance > 0


def test_unclosed_cell_fails(small_liberty_text, tmp_path):
    small = small_kit(tmp_path, small_liberty_text[:small_liberty_text.index(f'    cell ("{NOR}")')])
    tt = Corner("tt_025C_1v80", "tt", 1.8, 25.0, "tt_025C_1v80", True)
    assert read_liberty(small, tt, [BUF]).cells[BUF].pins["X"].function == "(A)"
    small_text = small.liberty_path("tt_025C_1v80").read_text()
    unclosed = small_text[:small_text.rindex("    }\n")]
    broken = small_kit(tmp_path / "broken", unclosed)
    with pytest.raises(KitError, match="not closed"):
        read_liberty(broken, tt, [BUF])


# Model section of the library

@pytest.mark.parametrize("process", ["tt", "ss"])
def test_model_section_is_the_library_section(kit, process):
    library = kit.model_library
    lines = library.read_text().splitlines()
    start = lines.index(f".lib {process}")
    end = lines.index(f".endl {process}")
    expected = [(library.parent / line.split()[1]).resolve() for line in lines[start + 1:end]
                if line.startswith(".include")]
    section = kit.model_section(process)
    included = [Path(line.split()[1].strip('"')) for line in section.splitlines()
                if line.startswith(".include")]
    assert included == expected and len(included) == 13
    assert all(path.is_file() for path in included)
    assert f"parameters_fet_{process}.spice" in section and f"corners/{process}.spice" in section
    assert ".param mismatch_factor=1" in section


def test_model_section_of_an_unknown_process_fails(kit):
    with pytest.raises(KitError, match="no section .lib nokit"):
        kit.model_section("nokit")


def test_model_section_with_a_line_it_does_not_read_fails(tmp_path):
    library = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    fake = Kit("sky130A", tmp_path)
    library.write_text(".lib tt\n.option scale=1\n.endl tt\n")
    with pytest.raises(KitError, match="line we do not read"):
        fake.model_section("tt")
    library.write_text(".lib tt\n.include missing.spice\n.endl tt\n")
    with pytest.raises(KitError, match="missing.spice: missing"):
        fake.model_section("tt")
    library.write_text(".lib tt\n.param a=1\n")
    with pytest.raises(KitError, match="no .endl"):
        fake.model_section("tt")
