import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from umbrellabus import kit, liberty
from umbrellabus import characterise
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


def einvn_model(cell, arcs, z=None):
    # the einvn pins, leakage and area that every hand-built model here shares
    return CellModel(
        cell=cell,
        corner="tt_025C_1v80",
        area=6.256,
        function="(!A)",
        three_state="(TE_B)",
        enable="TE_B",
        capacitance={
            "A": pin(0.0024),
            "TE_B": pin(0.0031),
            "Z": z or {"capacitance": 0.0019, "rise_capacitance": 0.0018, "fall_capacitance": 0.0019,
                       "rise_capacitance_range": [0.0017, 0.0018], "fall_capacitance_range": [0.0016, 0.0019]},
        },
        bias={},
        leakage={"when": {"!A&!TE_B": 0.0123, "!A&TE_B": 0.0234, "A&!TE_B": 0.0345, "A&TE_B": 0.0456}},
        arcs=arcs,
    )


@pytest.fixture(scope="module")
def model():
    return einvn_model(
        CELL,
        [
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


CLOSE = "ub_einvn_close_1"
CLOSE_SLEWS = [0.01, 0.1, 0.5]
CLOSE_LOADS = [0.0005, 0.002, 0.008, 0.03, 0.12]
FIRST = CLOSE_LOADS[1]
CUT = CLOSE_LOADS[1:]


def close_table(offset, loads=CLOSE_LOADS):
    return Table(CLOSE_SLEWS, list(loads), [[offset + 0.1 * slew + 0.01 * load for load in range(len(loads))]
                                            for slew in range(len(CLOSE_SLEWS))])


def close_arc(related_pin, timing_type, timing_sense, offset, checks, loads=None, when=None):
    loads = loads or {}
    names = liberty.DELAY_TABLES + liberty.ENERGY_TABLES
    built = {name: close_table(offset + 0.25 * step, loads.get(name, CLOSE_LOADS)) for step, name in enumerate(names)}
    return Arc(related_pin, timing_type, timing_sense, {name: built[name] for name in liberty.DELAY_TABLES},
               {name: built[name] for name in liberty.ENERGY_TABLES}, when or {}, checks)


def domain(first_index):
    return {"domain": {"first": first_index * 1e-12, "first_index": first_index, "factor": 1.6}}


def close_model(enable_checks=None, combinational_checks=None, loads=None):
    enable_checks = domain(FIRST) if enable_checks is None else enable_checks
    return einvn_model(
        CLOSE,
        [
            close_arc("A", "combinational", "negative_unate", 10.0, combinational_checks or {}),
            close_arc("TE_B", "three_state_enable", "negative_unate", 20.0, enable_checks, loads,
                      when={"rise_power": "!A", "fall_power": "A"}),
            Arc("TE_B", "three_state_disable", "positive_unate",
                {"cell_rise": close_table(30.0), "cell_fall": close_table(30.25)}),
        ],
    )


@pytest.fixture(scope="module")
def setup():
    sky130 = kit.open_kit()
    corner = kit.corner("tt_025C_1v80")
    return Setup(sky130, corner, kit.header_for(sky130, corner), models=[])


def close_text(setup, model):
    return liberty.library_text("umbrellabus__tt_025C_1v80", setup, [model])


def close_pin(text):
    return parse_liberty(text).get_groups("cell", CLOSE)[0].get_groups("pin", "Z")[0]


@pytest.fixture(scope="module")
def close_written(setup):
    return close_text(setup, close_model())


def written_values(values):
    return [float(liberty.fmt(value)) for value in values]


def assert_table(group, expected, columns):
    assert group.get_array("index_1").tolist() == [written_values(expected.slews)]
    assert group.get_array("index_2").tolist() == [written_values(expected.loads[column] for column in columns)]
    assert group.get_array("values").tolist() == [written_values(values_row[column] for column in columns)
                                                  for values_row in expected.values]


def test_domain_cuts_the_enable_delay_tables(close_written):
    model = close_model()
    enable = close_pin(close_written).get_groups("timing")[1]
    assert text(enable["timing_type"]) == "three_state_enable"
    for name in liberty.DELAY_TABLES:
        group = enable.get_groups(name)[0]
        assert text(group.args[0]) == "delay_3x4"
        assert_table(group, model.arcs[1].tables[name], range(1, 5))


def test_domain_cuts_the_enable_energy_tables(close_written):
    model = close_model()
    powers = close_pin(close_written).get_groups("internal_power")
    found = [(text(group["related_pin"]), text(group["when"]) if "when" in group else None,
              [item.group_name for item in group.groups]) for group in powers]
    assert found == [("A", None, ["rise_power", "fall_power"]), ("TE_B", "!A", ["rise_power"]),
                     ("TE_B", "A", ["fall_power"])]
    for group, name in ((powers[1], "rise_power"), (powers[2], "fall_power")):
        table = group.get_groups(name)[0]
        assert text(table.args[0]) == "energy_3x4"
        assert_table(table, model.arcs[1].energy[name], range(1, 5))


def test_domain_rows_in_the_text(close_written):
    # the enable arc's six tables start at the first index, the other arcs' eight tables keep the light loads
    assert close_written.count('index_2 ("0.002, 0.008, 0.03, 0.12");') == 6
    assert close_written.count('index_2 ("0.0005, 0.002, 0.008, 0.03, 0.12");') == 8
    assert ('        cell_rise (delay_3x4) {\n'
            '          index_1 ("0.01, 0.1, 0.5");\n'
            '          index_2 ("0.002, 0.008, 0.03, 0.12");\n'
            '          values ("20.01, 20.02, 20.03, 20.04", \\\n'
            '                  "20.11, 20.12, 20.13, 20.14", \\\n'
            '                  "20.21, 20.22, 20.23, 20.24");\n'
            '        }\n') in close_written


def test_domain_leaves_the_other_arcs(close_written):
    model = close_model()
    z = close_pin(close_written)
    timings = z.get_groups("timing")
    for name in liberty.DELAY_TABLES:
        group = timings[0].get_groups(name)[0]
        assert text(group.args[0]) == "delay_3x5"
        assert_table(group, model.arcs[0].tables[name], range(5))
    for name in ("cell_rise", "cell_fall"):
        assert_table(timings[2].get_groups(name)[0], model.arcs[2].tables[name], range(5))
    for name in liberty.ENERGY_TABLES:
        group = z.get_groups("internal_power")[0].get_groups(name)[0]
        assert text(group.args[0]) == "energy_3x5"
        assert_table(group, model.arcs[0].energy[name], range(5))


def test_domain_templates(close_written):
    library = parse_liberty(close_written)
    found = {text(group.args[0]): (group.group_name, len(group.get_array("index_1")[0]),
                                   len(group.get_array("index_2")[0]))
             for kind in ("lu_table_template", "power_lut_template") for group in library.get_groups(kind)}
    assert found == {"delay_3x4": ("lu_table_template", 3, 4), "delay_3x5": ("lu_table_template", 3, 5),
                     "energy_3x4": ("power_lut_template", 3, 4), "energy_3x5": ("power_lut_template", 3, 5)}


def test_domain_min_capacitance(close_written):
    z = close_pin(close_written)
    assert float(z["min_capacitance"]) == FIRST
    assert float(z["max_capacitance"]) == CLOSE_LOADS[-1]
    lines = close_written.splitlines()
    assert lines.index("      min_capacitance : 0.002;") == lines.index("      max_capacitance : 0.12;") + 1


def test_no_domain_no_min_capacitance(setup):
    written = close_text(setup, close_model(enable_checks={"disable": {"fraction": 0.2}}))
    assert "min_capacitance" not in written
    assert "delay_3x4" not in written and "energy_3x4" not in written
    assert written.count('index_2 ("0.0005, 0.002, 0.008, 0.03, 0.12");') == 14


@pytest.mark.parametrize("enable, combinational", [(FIRST, CLOSE_LOADS[2]), (CLOSE_LOADS[2], FIRST)])
def test_two_domains_write_the_largest_first_index(setup, enable, combinational):
    written = close_text(setup, close_model(domain(enable), domain(combinational)))
    z = close_pin(written)
    assert float(z["min_capacitance"]) == CLOSE_LOADS[2]
    timings = z.get_groups("timing")
    for group, index in ((timings[0], combinational), (timings[1], enable)):
        for name in liberty.DELAY_TABLES:
            assert group.get_groups(name)[0].get_array("index_2")[0][0] == index


@pytest.mark.parametrize("first_index", [FIRST * (1 + 1e-10), FIRST * (1 - 1e-10)])
def test_domain_within_the_index_tolerance(setup, first_index):
    z = close_pin(close_text(setup, close_model(domain(first_index))))
    assert z.get_groups("timing")[1].get_groups("cell_fall")[0].get_array("index_2").tolist() == [CUT]
    assert float(z["min_capacitance"]) == FIRST


def test_domain_keeps_the_last_two_loads(setup):
    model = close_model(domain(CLOSE_LOADS[-2]))
    z = close_pin(close_text(setup, model))
    assert_table(z.get_groups("timing")[1].get_groups("rise_transition")[0], model.arcs[1].tables["rise_transition"],
                 range(3, 5))
    assert float(z["min_capacitance"]) == CLOSE_LOADS[-2]


def shifted(name):
    return {name: [load * 1.001 if load == FIRST else load for load in CLOSE_LOADS]}


GARBLED = {
    "no first index": ({"domain": {"first": 2e-15, "factor": 1.6}}, None, "without a first index"),
    "empty domain": ({"domain": {}}, None, "without a first index"),
    "domain not a record": ({"domain": 0.002}, None, "without a first index"),
    "null first index": ({"domain": {"first_index": None}}, None, "not a positive finite number"),
    "text first index": ({"domain": {"first_index": "0.002"}}, None, "not a positive finite number"),
    "boolean first index": ({"domain": {"first_index": True}}, None, "not a positive finite number"),
    "zero first index": (domain(0.0), None, "not a positive finite number"),
    "negative first index": (domain(-FIRST), None, "not a positive finite number"),
    "nan first index": (domain(float("nan")), None, "not a positive finite number"),
    "infinite first index": (domain(float("inf")), None, "not a positive finite number"),
    "between loads": (domain(0.003), None, "cell_rise has no index_2 load"),
    "below every load": (domain(0.0001), None, "cell_rise has no index_2 load"),
    "just above a load": (domain(FIRST * (1 + 1e-6)), None, "cell_rise has no index_2 load"),
    "just below a load": (domain(FIRST * (1 - 1e-6)), None, "cell_rise has no index_2 load"),
    "delay table off the index": (domain(FIRST), shifted("rise_transition"), "rise_transition has no index_2 load"),
    "energy table off the index": (domain(FIRST), shifted("fall_power"), "fall_power has no index_2 load"),
    "last load": (domain(CLOSE_LOADS[-1]), None, "only one load column"),
}


@pytest.mark.parametrize("checks, loads, message", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_domain_fails(setup, checks, loads, message):
    with pytest.raises(liberty.LibertyError, match=message) as failure:
        close_text(setup, close_model(checks, loads=loads))
    assert f"{CLOSE}: the TE_B three_state_enable arc" in str(failure.value)


def test_domain_survives_the_record(setup, close_written, tmp_path):
    path = tmp_path / "models.json"
    characterise.save({CLOSE: close_model()}, path)
    restored = characterise.restore(path)[CLOSE]
    assert restored.arcs[1].checks == domain(FIRST)
    assert close_text(setup, restored) == close_written


def test_opensta_reads_the_domain_without_warning(close_written, tmp_path):
    path = tmp_path / "close.lib"
    path.write_text(close_written)
    code, output = sta_read(path, tmp_path)
    assert code == 0, output
    assert "Warning" not in output
    assert "Error" not in output
