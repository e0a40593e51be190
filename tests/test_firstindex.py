from dataclasses import replace
from pathlib import Path

import pytest

from umbrellabus import cells as cellsmod
from umbrellabus import characterise as ch
from umbrellabus import cli
from umbrellabus import firstindex
from umbrellabus import kit as kitmod
from umbrellabus import liberty
from umbrellabus import pending
from umbrellabus.sta import cell as sta
from umbrellabus.characterise import Arc, CellModel, Table
from umbrellabus.direct import Measured
from umbrellabus.firstindex import Case, FirstIndexError

from support import made_up_header, near

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
LIMITS = ROOT / "signoff" / "kitcheck.limits.toml"
CORNER = "tt_025C_1v80"
EINVN = "sky130_fd_sc_hd__einvn_1"
EINVP = "sky130_fd_sc_hd__einvp_2"
PICO = 1e-12
FEMTO = 1e-15
PERCENT = 5.0
FLOOR = 2.0

# library units of the made-up header are ns and pF
SLEWS = [0.01, 0.1]
LOADS = [0.004, 0.02]
VALUES = [[0.03, 0.06], [0.04, 0.07]]
SLEW = 0.05e-9
EXTERNAL = 0.7 * FEMTO

# the plain value lies between the edges and every bound differs, so each rule gives its own load
RISE_ABOVE = {"capacitance": 0.0025, "rise_capacitance": 0.0030, "fall_capacitance": 0.0020,
              "rise_capacitance_range": [0.0026, 0.0034], "fall_capacitance_range": [0.0017, 0.0023]}
FALL_ABOVE = {"capacitance": 0.0025, "rise_capacitance": 0.0020, "fall_capacitance": 0.0030,
              "rise_capacitance_range": [0.0017, 0.0023], "fall_capacitance_range": [0.0026, 0.0034]}
ORDERS = pytest.mark.parametrize("z", [RISE_ABOVE, FALL_ABOVE], ids=["rise above fall", "fall above rise"])


def setup():
    return ch.Setup(kitmod.Kit("sky130A", Path("nokit")), kitmod.corner(CORNER), made_up_header(), [])


def model(z=RISE_ABOVE, drop=None):
    table = Table(SLEWS, LOADS, VALUES)
    delay = {name: table for name in liberty.DELAY_TABLES if name != drop}
    arcs = [Arc("A", "combinational", "negative_unate", delay),
            Arc("TE_B", "three_state_enable", "negative_unate", delay),
            Arc("TE_B", "three_state_disable", "positive_unate", {"cell_rise": table, "cell_fall": table})]
    pin = {"capacitance": 0.002, "rise_capacitance": 0.002, "fall_capacitance": 0.002}
    return CellModel(EINVN, CORNER, 1.0, "(!A)", "(TE_B)", "TE_B", {"A": pin, "TE_B": pin, "Z": z}, {},
                     {"when": {"A&!TE_B": 1.0, "!A&!TE_B": 1.0}}, arcs)


def without_ranges(z):
    return {name: value for name, value in z.items() if not name.endswith("_range")}


# the rule against OpenSTA

@pytest.mark.spice
@pytest.mark.parametrize("ranges", [True, False], ids=["ranges", "no ranges"])
@ORDERS
def test_rule_against_opensta(tmp_path, z, ranges):
    path = liberty.write(tmp_path / "made_up.lib", "made_up", setup(), [model(z)])
    pin = z
    if not ranges:
        pin = without_ranges(z)
        lines = path.read_text().splitlines(keepends=True)
        path.write_text("".join(line for line in lines if "_capacitance_range" not in line))
    for analysis in sta.ANALYSES:
        report = sta.report_dcalc(path, EINVN, "TE_B", SLEW, EXTERNAL, tmp_path / analysis, analysis)
        for edge, shown in (("rise", (("A", "^"), ("TE_B", "Z1"), ("TE_B", "0Z"))),
                            ("fall", (("A", "v"), ("TE_B", "Z0"), ("TE_B", "1Z")))):
            if analysis == "max":
                own = ch.counted_capacitance(pin, edge)
            else:
                own = min(pin[f"{edge}_capacitance_range"]) if ranges else pin[f"{edge}_capacitance"]
            for from_pin, to_edge in shown:
                load = report.arc(from_pin, to_edge).load
                assert load - EXTERNAL == pytest.approx(own * PICO, rel=0, abs=firstindex.LOAD_RELATIVE * load)


@pytest.mark.spice
@ORDERS
def test_loads_step(tmp_path, z):
    found = firstindex.loads(setup(), {EINVN: model(z)}, tmp_path)
    assert [(entry.cell, entry.analysis, entry.error) for entry in found] == [(EINVN, "max", None),
                                                                              (EINVN, "min", None)]
    for edges, edge in ((("^", "Z1"), "rise"), (("v", "Z0"), "fall")):
        for to_edge in edges:
            assert found[0].values[to_edge] == near(firstindex.PORT_LOAD + max(z[f"{edge}_capacitance_range"]) * PICO,
                                                    rel=firstindex.LOAD_RELATIVE)
            assert found[1].values[to_edge] == near(firstindex.PORT_LOAD + min(z[f"{edge}_capacitance_range"]) * PICO,
                                                    rel=firstindex.LOAD_RELATIVE)


# cases

@ORDERS
def test_case_counts_each_edge(z):
    for timing_type, pin in (("combinational", "A"), ("three_state_enable", "TE_B")):
        for edge, to_edge in zip(("rise", "fall"), firstindex.TO_EDGES[timing_type].values()):
            case = firstindex.case_of(model(z), timing_type, edge, 1e-9, PICO)
            assert (case.pin, case.edge, case.to_edge) == (pin, edge, to_edge)
            assert case.slew == near(10 * PICO)
            assert case.index == near(4 * FEMTO)
            assert case.own == near(max(z[f"{edge}_capacitance_range"]) * PICO)
            assert case.external == near(case.index - case.own)


def test_missing_arc_fails():
    made = model()
    made = replace(made, arcs=[arc for arc in made.arcs if arc.timing_type != "three_state_enable"])
    with pytest.raises(FirstIndexError, match="has 0 three_state_enable arcs"):
        firstindex.case_of(made, "three_state_enable", "rise", 1e-9, PICO)


@pytest.mark.parametrize("drop, edge", [("fall_transition", "fall"), ("cell_rise", "rise")])
def test_missing_table_fails(drop, edge):
    with pytest.raises(FirstIndexError, match=f"A combinational has no {drop} table"):
        firstindex.case_of(model(drop=drop), "combinational", edge, 1e-9, PICO)


def test_z_without_capacitance_fails():
    with pytest.raises(FirstIndexError, match="no capacitance for the fall edge"):
        firstindex.case_of(model({"rise_capacitance": 0.003}), "combinational", "fall", 1e-9, PICO)


def test_index_below_own_capacitance_fails():
    z = {**RISE_ABOVE, "rise_capacitance_range": [0.0026, 0.0041]}
    with pytest.raises(FirstIndexError, match=r"first load index 4\.0000 fF .* own capacitance 4\.1000 fF"):
        firstindex.case_of(model(z), "combinational", "rise", 1e-9, PICO)


# judging

CASE = Case(EINVN, "A", "combinational", "rise", 10 * PICO, 3.7 * FEMTO, 3.2 * FEMTO)
GOOD = 50 * PICO


@pytest.mark.parametrize("table", ["delay", "slew"])
@pytest.mark.parametrize("reported, direct, passed", [
    (105.01, 100.0, False), (104.99, 100.0, True), (94.99, 100.0, False), (95.01, 100.0, True),
    (22.01, 20.0, False), (21.99, 20.0, True), (17.99, 20.0, False), (18.01, 20.0, True),
])
def test_judge_limits(table, reported, direct, passed):
    values = {"delay": (GOOD, GOOD), "slew": (GOOD, GOOD)}
    values[table] = (reported * PICO, direct * PICO)
    (delay, direct_delay), (slew, direct_slew) = values["delay"], values["slew"]
    row = firstindex.judge(CASE, CASE.index, delay, slew, Measured(direct_delay, direct_slew, 0.0), PERCENT, FLOOR)
    assert (row.passed, row.error) == (passed, None)
    error = row.delay_error if table == "delay" else row.slew_error
    assert error == near((reported - direct) * PICO, rel=1e-6)


@pytest.mark.parametrize("load, shown", [(CASE.index * (1 + 2e-6), "3.700007"), (CASE.index * (1 - 2e-6), "3.699993"),
                                         (CASE.index - 0.156 * FEMTO, "3.544000")])
def test_load_off_the_index_fails(load, shown):
    with pytest.raises(FirstIndexError, match=rf"counts {shown} fF .* not the first load index 3\.700000 fF"):
        firstindex.judge(CASE, load, GOOD, GOOD, Measured(GOOD, GOOD, 0.0), PERCENT, FLOOR)


def test_load_at_the_index_passes():
    row = firstindex.judge(CASE, CASE.index * (1 + 0.5e-6), GOOD, GOOD, Measured(GOOD, GOOD, 0.0), PERCENT, FLOOR)
    assert row.passed


def test_no_load_fails():
    with pytest.raises(FirstIndexError, match="shows no load on"):
        firstindex.judge(CASE, None, GOOD, GOOD, Measured(GOOD, GOOD, 0.0), PERCENT, FLOOR)


def test_error_rows_fail(tmp_path):
    # a Z pin without ranges cannot be written, so every row fails before any tool runs
    rows = firstindex.run(setup(), {}, {EINVN: model(without_ranges(RISE_ABOVE))}, tmp_path, PERCENT, FLOOR)
    assert [(row.pin, row.edge) for row in rows] == [("A", "rise"), ("A", "fall"), ("TE_B", "rise"),
                                                     ("TE_B", "fall")]
    assert all(not row.passed and "cannot write the Liberty" in row.error for row in rows)
    assert firstindex.failed(rows, []) == rows
    assert "error: cannot write the Liberty" in firstindex.text(rows, [], PERCENT, FLOOR, "test")


def test_foreign_file_stops_the_run(tmp_path):
    folder = tmp_path / EINVN
    folder.mkdir()
    (folder / "notes.txt").write_text("keep me\n")
    rows = firstindex.run(setup(), {}, {EINVN: model()}, tmp_path, PERCENT, FLOOR)
    assert all("holds files of its own" in row.error for row in rows)
    assert sorted(entry.name for entry in folder.iterdir()) == ["notes.txt"]


# command

def test_missing_record_fails(tmp_path, capsys):
    assert cli.main(["first-index", "--build", str(tmp_path), "--limits", str(LIMITS)]) == 2
    assert "no characterisation record" in capsys.readouterr().err
    assert not (tmp_path / "firstindex").exists()


def test_cell_missing_from_the_record_fails(tmp_path, capsys):
    ch.save({EINVN: model()}, tmp_path / "characterise" / f"kit_{CORNER}.json")
    assert cli.main(["first-index", "--build", str(tmp_path), "--limits", str(LIMITS)]) == 2
    assert f"has no model of {EINVP}" in capsys.readouterr().err


# the whole check on the built record

@pytest.mark.spice
def test_built_record(tmp_path):
    record = BUILD / "characterise" / f"kit_{CORNER}.json"
    assert record.is_file(), f"no characterisation record at {record}, so run make characterise first"
    models = ch.restore(record)
    chosen = {name: models[name] for name in (EINVN, EINVP)}
    cells = {name: cellsmod.load(name, BUILD / "extracted" / f"{name}.spice") for name in chosen}
    percent, floor = pending.limits(LIMITS)
    rows = firstindex.run(ch.make_setup(CORNER), cells, chosen, tmp_path, percent, floor)
    assert [(row.cell, row.pin, row.edge) for row in rows] == [
        (cell, pin, edge) for cell, enable in ((EINVN, "TE_B"), (EINVP, "TE")) for pin in ("A", enable)
        for edge in ("rise", "fall")]
    missed = [row for row in rows if not row.passed]
    assert not missed, firstindex.text(missed, [], percent, floor, "test_built_record")
