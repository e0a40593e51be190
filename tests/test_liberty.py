import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from umbrellabus import kit, liberty
from umbrellabus.characterise import Arc, CellModel, Setup, Table

CELL = "ub_einvn_far_1"
SLEWS = [0.01, 0.5]
LOADS = [0.0025, 0.02, 0.24]


def table(offset):
    return Table(SLEWS, LOADS, [[offset + 0.011, offset + 0.012, offset + 0.013],
                                [offset + 0.021, offset + 0.022, offset + 0.023]])


def tables(offset):
    return {name: table(offset + 0.1 * step) for step, name in enumerate(liberty.DELAY_TABLES)}


def energies(offset):
    return {"rise_power": table(offset + 0.5), "fall_power": table(offset + 0.6)}


def pin(value):
    return {"capacitance": value, "rise_capacitance": value * 0.9, "fall_capacitance": value * 1.1}


@pytest.fixture(scope="module")
def model():
    return CellModel(
        cell=CELL,
        corner="tt_025C_1v80",
        area=6.256,
        function="(!A)",
        three_state="(TE_B)",
        enable="TE_B",
        capacitance={
            "A": pin(0.0024),
            "TE_B": pin(0.0031),
            "Z": {"capacitance": 0.0019, "rise_capacitance": 0.0018, "fall_capacitance": 0.0019,
                  "rise_capacitance_range": [0.0017, 0.0018], "fall_capacitance_range": [0.0016, 0.0019]},
        },
        bias={},
        leakage={"when": {"!A&!TE_B": 0.0123, "!A&TE_B": 0.0234, "A&!TE_B": 0.0345, "A&TE_B": 0.0456}},
        arcs=[
            Arc("A", "combinational", "negative_unate", tables(1.0), energies(1.0)),
            Arc("TE_B", "three_state_enable", "negative_unate", tables(2.0), energies(2.0),
                when={"rise_power": "!A", "fall_power": "A"}),
            Arc("TE_B", "three_state_disable", "positive_unate",
                {"cell_rise": table(3.0), "cell_fall": table(3.1)}),
        ],
    )


@pytest.fixture(scope="module")
def written(model, tmp_path_factory):
    sky130 = kit.open_kit()
    corner = kit.corner("tt_025C_1v80")
    setup = Setup(sky130, corner, kit.header_for(sky130, corner), models=[])
    path = tmp_path_factory.mktemp("liberty") / "umbrellabus__tt_025C_1v80.lib"
    return liberty.write(path, "umbrellabus__tt_025C_1v80", setup, [model], notes=["hand-built model"])


@pytest.fixture(scope="module")
def cell(written):
    library = parse_liberty(written.read_text())
    return library.get_groups("cell", CELL)[0]


def text(value):
    return str(value).strip('"')


def test_output_pin(cell):
    z = cell.get_groups("pin", "Z")[0]
    assert text(z["direction"]) == "output"
    assert text(z["three_state"]) == "(TE_B)"
    assert text(z["function"]) == "(!A)"
    assert float(z["capacitance"]) == pytest.approx(0.0019)
    assert float(z["rise_capacitance"]) == pytest.approx(0.0018)
    assert float(z["fall_capacitance"]) == pytest.approx(0.0019)
    assert float(z["max_capacitance"]) == pytest.approx(LOADS[-1])


def test_input_pins(cell):
    for name, value in (("A", 0.0024), ("TE_B", 0.0031)):
        group = cell.get_groups("pin", name)[0]
        assert text(group["direction"]) == "input"
        assert float(group["rise_capacitance"]) == pytest.approx(value * 0.9)
        assert float(group["fall_capacitance"]) == pytest.approx(value * 1.1)


def test_timing_groups(cell):
    timings = cell.get_groups("pin", "Z")[0].get_groups("timing")
    found = [(text(group["related_pin"]), text(group["timing_type"]), text(group["timing_sense"]))
             for group in timings]
    assert found == [("A", "combinational", "negative_unate"),
                     ("TE_B", "three_state_enable", "negative_unate"),
                     ("TE_B", "three_state_disable", "positive_unate")]


def test_disable_arc_has_zero_slews(cell):
    timing = cell.get_groups("pin", "Z")[0].get_groups("timing")[2]
    assert [group.group_name for group in timing.groups] == ["cell_rise", "cell_fall", "rise_transition",
                                                             "fall_transition"]
    assert timing.get_groups("cell_rise")[0].get_array("values")[0, 0] == pytest.approx(3.011)
    assert timing.get_groups("cell_fall")[0].get_array("values")[0, 0] == pytest.approx(3.111)
    for name in ("rise_transition", "fall_transition"):
        group = timing.get_groups(name)[0]
        assert text(group.args[0]) == "scalar"
        assert group.get_array("values").tolist() == [[0.0]]


def test_pg_pins(cell):
    found = {text(group.args[0]): text(group["pg_type"]) for group in cell.get_groups("pg_pin")}
    assert found == {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}


def test_leakage(cell):
    found = {text(group["when"]): float(group["value"]) for group in cell.get_groups("leakage_power")}
    assert found == pytest.approx({"!A&!TE_B": 0.0123, "!A&TE_B": 0.0234, "A&!TE_B": 0.0345, "A&TE_B": 0.0456})
    assert float(cell["cell_leakage_power"]) == pytest.approx((0.0123 + 0.0234 + 0.0345 + 0.0456) / 4)


def test_values_round_trip(cell, model):
    timings = cell.get_groups("pin", "Z")[0].get_groups("timing")
    for arc, group in zip(model.arcs, timings):
        for name, expected in arc.tables.items():
            read = group.get_groups(name)[0]
            assert read.get_array("index_1").tolist() == [pytest.approx(SLEWS, rel=1e-6)]
            assert read.get_array("index_2").tolist() == [pytest.approx(LOADS, rel=1e-6)]
            values = read.get_array("values")
            assert values.shape == (2, 3)
            for i in range(2):
                for j in range(3):
                    assert values[i, j] == pytest.approx(expected.values[i][j], rel=1e-6)


def test_energy_round_trip(cell, model):
    powers = cell.get_groups("pin", "Z")[0].get_groups("internal_power")
    expected = [("A", None, ["rise_power", "fall_power"]),
                ("TE_B", "!A", ["rise_power"]),
                ("TE_B", "A", ["fall_power"])]
    assert len(powers) == len(expected)
    for group, (related, when, names) in zip(powers, expected):
        assert text(group["related_pin"]) == related
        assert (text(group["when"]) if "when" in group else None) == when
        arc = next(arc for arc in model.arcs if arc.related_pin == related)
        for name in names:
            values = group.get_groups(name)[0].get_array("values")
            assert values.tolist() == [pytest.approx(row, rel=1e-6) for row in arc.energy[name].values]


def test_library_header(written):
    library = parse_liberty(written.read_text())
    assert text(library["time_unit"]) == "1ns"
    assert float(library["slew_lower_threshold_pct_fall"]) == 20.0
    assert float(library["slew_upper_threshold_pct_rise"]) == 80.0
    assert float(library["nom_voltage"]) == 1.8
    assert [text(group.args[0]) for group in library.get_groups("cell")] == [CELL]


def sta_read(library, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    return result.returncode, result.stdout + result.stderr


def test_opensta_reads_without_warning(written, tmp_path):
    code, output = sta_read(written, tmp_path)
    assert code == 0, output
    assert "Warning" not in output
    assert "Error" not in output


def test_opensta_warns_on_falling_index(written, tmp_path):
    falling = tmp_path / "falling.lib"
    falling.write_text(written.read_text().replace('index_1 ("0.01, 0.5")', 'index_1 ("0.5, 0.01")'))
    assert "Warning" in sta_read(falling, tmp_path)[1]


def test_opensta_reports_garbled_library(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (garbled) {\n  cell (x) { area : ; \n")
    code, output = sta_read(garbled, tmp_path)
    assert code != 0
    assert "Error" in output


PLAIN_LIBRARY = Path(__file__).resolve().parents[1] / "build" / "lib" / "plain-ci_tt_025C_1v80.lib"


def built_plain():
    if not PLAIN_LIBRARY.is_file():
        pytest.fail(f"missing {PLAIN_LIBRARY.name}: run `make liberty SET=plain-ci` first")
    return PLAIN_LIBRARY


def test_opensta_reads_the_own_cells(tmp_path):
    code, output = sta_read(built_plain(), tmp_path)
    assert code == 0, output
    assert "Warning" not in output and "Error" not in output


def test_yosys_reads_the_own_cells(tmp_path):
    library = parse_liberty(built_plain().read_text())
    names = [text(group.args[0]) for group in library.get_groups("cell")]
    assert names and all(name.startswith("ub_") for name in names)
    result = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {built_plain()}"], capture_output=True,
                            text=True, stdin=subprocess.DEVNULL, cwd=tmp_path)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "Warning" not in output and "ERROR" not in output
