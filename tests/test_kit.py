import re

import pytest

from umbrellabus import kit
from umbrellabus.kit import KitError

TT = "tt_025C_1v80"
EINVN = "sky130_fd_sc_hd__einvn_1"


@pytest.fixture(scope="module")
def sky130():
    return kit.open_kit()


def kit_header(sky130):
    text = sky130.liberty(TT).read_text()
    first_cell = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    return text[: first_cell.start()] + "}\n"


def replaced(text, name, value):
    text, count = re.subn(rf"^(\s*{name}\s*:).*$", rf"\g<1> {value};", text, flags=re.MULTILINE)
    assert count == 1
    return text


def without(text, name):
    lines = [line for line in text.splitlines() if not line.strip().startswith(name)]
    assert len(lines) == len(text.splitlines()) - 1
    return "\n".join(lines) + "\n"


# liberty header

def test_header_of_tt(sky130):
    header = kit.read_header(sky130.liberty(TT))
    assert header.thresholds == {
        "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
        "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
        "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
        "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
    }
    assert header.slew_derate == 1.0
    assert header.units == {"time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1mA",
                            "leakage_power_unit": "1nW", "pulling_resistance_unit": "1kohm"}
    assert header.capacitive_load_unit == (1.0, "pf")
    assert (header.nom_voltage, header.nom_temperature) == (1.8, 25.0)
    assert header.time_scale == pytest.approx(1e-9, rel=1e-9, abs=0)
    assert header.capacitance_scale == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert header.leakage_scale == pytest.approx(1e-9, rel=1e-9, abs=0)
    assert header.energy_scale == pytest.approx(1e-12, rel=1e-9, abs=0)


def test_copied_header_reads(sky130, tmp_path):
    path = tmp_path / "header.lib"
    path.write_text(kit_header(sky130))
    assert kit.read_header(path).same_method(kit.read_header(sky130.liberty(TT)))


@pytest.mark.parametrize("name", ["slew_derate_from_library", "input_threshold_pct_fall", "time_unit",
                                  "capacitive_load_unit", "nom_voltage"])
def test_header_missing_attribute(sky130, tmp_path, name):
    path = tmp_path / "header.lib"
    path.write_text(without(kit_header(sky130), name))
    with pytest.raises(KitError, match=name):
        kit.read_header(path)


def test_header_threshold_not_a_number(sky130, tmp_path):
    path = tmp_path / "header.lib"
    path.write_text(replaced(kit_header(sky130), "input_threshold_pct_rise", '"half"'))
    with pytest.raises(KitError, match="input_threshold_pct_rise is not a number"):
        kit.read_header(path)


@pytest.mark.parametrize("derate", ["1.01", "0"])
def test_header_derate_out_of_range(sky130, tmp_path, derate):
    path = tmp_path / "header.lib"
    path.write_text(replaced(kit_header(sky130), "slew_derate_from_library", derate))
    with pytest.raises(KitError, match="out of range"):
        kit.read_header(path)


def test_header_garbled(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text('library (garbled) {\n  time_unit : "1ns"\n  ((( nom_voltage ;\n')
    with pytest.raises(KitError, match="cannot parse"):
        kit.read_header(path)


def test_header_missing_file(tmp_path):
    with pytest.raises(KitError, match="no Liberty file"):
        kit.read_header(tmp_path / "absent.lib")


# kits and corners

def test_unknown_kit():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        kit.open_kit("nokit")


def test_kit_not_installed(tmp_path):
    with pytest.raises(KitError, match="not installed"):
        kit.open_kit("sky130A", pdk_root=tmp_path)


def test_unknown_corner():
    with pytest.raises(KitError, match="unknown corner"):
        kit.corner("tt_025C_1v70")


# units

@pytest.mark.parametrize("text, base, scale", [
    ("1ns", "s", 1e-9),
    ("pf", "f", 1e-12),
    ("1kohm", "ohm", 1e3),
    ("1nW", "W", 1e-9),
    ("1mA", "A", 1e-3),
    ("10ps", "s", 1e-11),
    ("1V", "V", 1.0),
])
def test_unit_scale(text, base, scale):
    assert kit.unit_scale(text, base) == pytest.approx(scale, rel=1e-9, abs=0)


@pytest.mark.parametrize("text, base", [("1xs", "s"), ("1ns", "V"), ("1.2.3ns", "s"), ("", "s")])
def test_unit_scale_bad(text, base):
    with pytest.raises(KitError):
        kit.unit_scale(text, base)


# headers of corners

def test_header_for_unshipped_corner(sky130):
    header = kit.header_for(sky130, kit.corner("ss_125C_1v60"))
    assert header.same_method(kit.read_header(sky130.liberty(TT)))
    assert (header.nom_voltage, header.nom_temperature) == (1.60, 125.0)
    assert header.source.startswith("sky130_fd_sc_hd__ss_")


def test_header_for_shipped_corner_at_wrong_voltage(sky130):
    wrong = kit.Corner(TT, "tt", 1.60, 25.0, True)
    with pytest.raises(KitError, match="not at the corner"):
        kit.header_for(sky130, wrong)


@pytest.mark.parametrize("order", [0, 1])
def test_header_for_headers_differ(sky130, tmp_path, monkeypatch, order):
    text = kit_header(sky130)
    same = tmp_path / "sky130_fd_sc_hd__ss_a.lib"
    other = tmp_path / "sky130_fd_sc_hd__ss_b.lib"
    same.write_text(text)
    other.write_text(replaced(text, "slew_upper_threshold_pct_rise", "70.0"))
    files = [same, other] if order == 0 else [other, same]
    monkeypatch.setattr(kit.Kit, "shipped_liberties", lambda self, process: files)
    with pytest.raises(KitError, match="differ"):
        kit.header_for(sky130, kit.corner("ss_125C_1v60"))


def test_header_for_headers_agree(sky130, tmp_path, monkeypatch):
    files = [tmp_path / "sky130_fd_sc_hd__ss_a.lib", tmp_path / "sky130_fd_sc_hd__ss_b.lib"]
    for path in files:
        path.write_text(kit_header(sky130))
    monkeypatch.setattr(kit.Kit, "shipped_liberties", lambda self, process: files)
    assert kit.header_for(sky130, kit.corner("ss_125C_1v60")).nom_temperature == 125.0


def test_header_for_no_process_files(sky130, monkeypatch):
    monkeypatch.setattr(kit.Kit, "shipped_liberties", lambda self, process: [])
    with pytest.raises(KitError, match="ships no ss Liberty"):
        kit.header_for(sky130, kit.corner("ss_125C_1v60"))


# device models

TT_INCLUDES = [
    "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
    "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice", "corners/tt.spice", "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice",
]


def test_model_lines_tt(sky130):
    lines = kit.model_lines(sky130, "tt")
    params = [line for line in lines if line.startswith(".param")]
    includes = [line.split(None, 1)[1] for line in lines if line.startswith(".include")]
    assert len(params) + len(includes) == len(lines)
    assert ".param corner_factor=1" in params
    assert len(params) == 5
    assert includes == [str(sky130.models_lib.parent / name) for name in TT_INCLUDES]
    assert all(name.startswith("/") for name in includes)


def test_model_lines_missing_section(sky130):
    with pytest.raises(KitError, match="no .lib section 'xx'"):
        kit.model_lines(sky130, "xx")


def fake_models(tmp_path, section):
    models = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    models.parent.mkdir(parents=True)
    models.write_text(f"* models\n.lib tt\n{section}\n.endl tt\n")
    return kit.Kit("sky130A", tmp_path / "sky130A")


def test_model_lines_missing_include(tmp_path):
    fake = fake_models(tmp_path, ".param corner_factor=1\n.include continuous/absent.spice")
    with pytest.raises(KitError, match="absent.spice named in section 'tt' is missing"):
        kit.model_lines(fake, "tt")


def test_model_lines_no_include(tmp_path):
    fake = fake_models(tmp_path, ".param corner_factor=1")
    with pytest.raises(KitError, match="includes no model file"):
        kit.model_lines(fake, "tt")


# kit cell views

def test_cell_group_einvn(sky130):
    group = kit.cell_group(sky130, TT, EINVN)
    assert str(group.args[0]).strip('"') == EINVN
    assert float(group["area"]) == pytest.approx(2.3 * 2.72)
    z = group.get_groups("pin", "Z")[0]
    assert str(z["three_state"]).strip('"') == "(TE_B)"


def test_cell_group_last_cell(sky130):
    group = kit.cell_group(sky130, TT, "sky130_fd_sc_hd__xor3_4")
    assert {str(pin.args[0]).strip('"') for pin in group.get_groups("pin")} == {"A", "B", "C", "X"}


@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__einvn_3", "sky130_fd_sc_hd__einvn"])
def test_cell_group_missing(sky130, cell):
    with pytest.raises(KitError, match=f"no cell {cell}$"):
        kit.cell_group(sky130, TT, cell)


def test_cell_size_einvn(sky130):
    assert kit.cell_size(sky130, EINVN) == (2.3, 2.72)


@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__einvn_3", "sky130_fd_sc_hd__einvn"])
def test_cell_size_missing(sky130, cell):
    with pytest.raises(KitError, match=f"no macro {cell}$"):
        kit.cell_size(sky130, cell)
