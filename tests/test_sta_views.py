from pathlib import Path
from types import SimpleNamespace

import pytest

from support import made_up_liberty, near
from umbrellabus.sta import views
from umbrellabus.sta.views import ViewError
from umbrellabus.straps import spef, stage
from umbrellabus.straps.designs import design

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELL = "ub_einvn_close_1"
PICO = 1e-12
FEMTO = 1e-15


def record(low, high, edge="rise"):
    # the off-state capacitance of Z at each parked level of A, in the Liberty's unit
    levels = {"z_a_low": {edge: low}, "z_a_high": {edge: high}}
    return SimpleNamespace(cell=CELL, capacitance={"Z": {"levels": levels}})


# parked capacitance

@pytest.mark.parametrize("low, high, level, expected", [
    (0.0019, 0.0021, "low", 0.0019),
    (0.0019, 0.0021, "high", 0.0021),
    (0.0021, 0.0019, "low", 0.0021),
    (0.0021, 0.0019, "high", 0.0019),
])
def test_parked_level_takes_the_matching_bound(low, high, level, expected):
    found = views.parked_capacitance(record(low, high), (0.0019, 0.0021, PICO), "rise", level)
    assert found == near(expected * PICO)


def test_record_within_the_written_digits_of_its_bound_passes():
    model = record(0.0019 * (1 + 4e-7), 0.0021)
    assert views.parked_capacitance(model, (0.0019, 0.0021, PICO), "rise", "low") == near(0.0019 * (1 + 4e-7) * PICO)


@pytest.mark.parametrize("low, level", [(0.0019 * (1 + 6e-7), "low"), (0.0020, "low"), (0.0020, "high")])
def test_parked_capacitance_that_matches_neither_bound_fails(low, level):
    model = record(low, 0.0021) if level == "low" else record(0.0019, low)
    with pytest.raises(ViewError, match="not the written rise_capacitance_range's"):
        views.parked_capacitance(model, (0.0019, 0.0021, PICO), "rise", level)


def test_equal_levels_against_two_bounds_fail():
    with pytest.raises(ViewError, match="at both levels of A"):
        views.parked_capacitance(record(0.002, 0.002), (0.0019, 0.0021, PICO), "rise", "low")


@pytest.mark.parametrize("levels", [{"z_a_low": {"rise": 0.0019}}, {"z_a_high": {"rise": 0.0021}}, {}])
def test_missing_level_fails(levels):
    model = SimpleNamespace(cell=CELL, capacitance={"Z": {"levels": levels}})
    with pytest.raises(ViewError, match="holds no off-state capacitance"):
        views.parked_capacitance(model, (0.0019, 0.0021, PICO), "rise", "low")


def test_unknown_level_fails():
    with pytest.raises(ViewError, match="at A middle"):
        views.parked_capacitance(record(0.0019, 0.0021), (0.0019, 0.0021, PICO), "rise", "middle")


# written range

def liberty(tmp_path, rise, fall):
    path = tmp_path / "made_up.lib"
    path.write_text(made_up_liberty(f"""  cell ({CELL}) {{
    pin (Z) {{
      direction : output;
      rise_capacitance_range ({rise});
      fall_capacitance_range ({fall});
    }}
  }}
""", capacitance="pf"))
    return path


def test_written_range_reads_in_order(tmp_path):
    path = liberty(tmp_path, "0.0019, 0.0021", "0.0018, 0.0022")
    assert views.liberty_range(path, CELL, "rise") == (0.0019, 0.0021, PICO)
    assert views.liberty_range(path, CELL, "fall") == (0.0018, 0.0022, PICO)


def test_range_whose_bounds_run_backwards_fails(tmp_path):
    path = liberty(tmp_path, "0.0019, 0.0021", "0.0022, 0.0018")
    with pytest.raises(ViewError, match="runs from 0.0022 down to 0.0018"):
        views.liberty_range(path, CELL, "fall")


def test_range_of_one_bound_fails(tmp_path):
    path = liberty(tmp_path, "0.0019", "0.0018, 0.0022")
    with pytest.raises(ViewError):
        views.liberty_range(path, CELL, "rise")


# view SPEF

def two_driver_strap():
    # d1 and d2 join the bus at bus:1 and bus:2, the receiver at the far end, and a capacitor sits on d2:Z itself;
    # the port nets are of zero ohms but for X and the parked A2
    bus = spef.Net("bus", pins={"d1:Z": "O", "d2:Z": "O", "r:A": "I"},
                   capacitors=[("bus:1", 2 * FEMTO), ("bus:2", 3 * FEMTO), ("d2:Z", 0.5 * FEMTO)],
                   resistors=[("d1:Z", "bus:1", 4.0), ("bus:1", "bus:2", 60.0), ("d2:Z", "bus:2", 4.0),
                              ("bus:2", "r:A", 13.0)])
    nets = {"bus": bus}
    for port, pin in (("A1", "d1:A"), ("TE_B1", "d1:TE_B"), ("TE_B2", "d2:TE_B")):
        nets[port] = spef.Net(port, pins={port: "I", pin: "I"}, resistors=[(port, pin, 0.0)])
    nets["A2"] = spef.Net("A2", pins={"A2": "I", "d2:A": "I"}, capacitors=[("A2:1", 0.25 * FEMTO)],
                          resistors=[("A2", "A2:1", 1.5), ("A2:1", "d2:A", 1.5)])
    nets["X"] = spef.Net("X", pins={"X": "O", "r:X": "O"}, capacitors=[("X:1", 0.25 * FEMTO)],
                         resistors=[("r:X", "X:1", 1.5), ("X:1", "X", 1.5)])
    return design("m1_200_ub_einvn_close_1_x2"), spef.Parasitics("m1_200_ub_einvn_close_1_x2", nets)


def nets_of(text):
    found, name = {}, None
    for line in text.splitlines():
        if line.startswith("*D_NET"):
            name = line.split()[1]
            found[name] = [line]
        elif name is not None:
            found[name].append(line)
            if line == "*END":
                name = None
    return found


def test_spef_text_of_a_two_driver_strap():
    strap, parasitics = two_driver_strap()
    text, nodes = views.spef_text(strap, parasitics, 1, {2: 1.5 * FEMTO}, 25)
    assert nodes == {2: "bus:4"}
    found = nets_of(text)
    assert sorted(found) == ["X", "bus"]
    assert found["bus"] == [
        "*D_NET bus 7", "*CONN", "*I d1:Z O *D ub_einvn_close_1", "*I r:A I *D sky130_fd_sc_hd__buf_1",
        "*CAP", "1 bus:1 2", "2 bus:2 3", "3 bus:4 0.5", "4 bus:4 1.5",
        "*RES", "1 d1:Z bus:1 4", "2 bus:1 bus:2 60", "3 bus:4 bus:2 4", "4 bus:2 r:A 13", "*END"]
    assert found["X"][0] == "*D_NET X 0.25"
    assert "d2:" not in text and "A2" not in text and "TE_B2" not in text
    assert '*PROGRAM "umbrellabus view"' in text


def test_spef_text_reads_back(tmp_path):
    strap, parasitics = two_driver_strap()
    text, _ = views.spef_text(strap, parasitics, 1, {2: 1.5 * FEMTO}, 25)
    path = tmp_path / "view.spef"
    path.write_text(text)
    back = spef.read(path, temperature=25)
    bus = back.nets["bus"]
    assert set(bus.pins) == {"d1:Z", "r:A"}
    assert bus.total == near(7 * FEMTO)
    assert [value for node, value in bus.capacitors if node == "bus:4"] == [near(0.5 * FEMTO), near(1.5 * FEMTO)]
    assert sorted(back.nets) == ["X", "bus"]


def test_second_driver_active_parks_the_first():
    strap, parasitics = two_driver_strap()
    text, nodes = views.spef_text(strap, parasitics, 2, {1: 1.5 * FEMTO}, 25)
    assert nodes == {1: "bus:3"}
    bus = nets_of(text)["bus"]
    assert "*I d2:Z O *D ub_einvn_close_1" in bus and "1 bus:3 bus:1 4" in bus and "4 bus:3 1.5" in bus
    assert "d1:" not in text


def test_spef_text_of_the_committed_strap_is_the_ci_view():
    # the CI run's view of d1 with A parked low at tt_025C_1v80, whose parked drivers each carry 3.38074 fF
    strap = design("m2_2000_ub_einvn_far_1_x8")
    parasitics = spef.read(CASES / "findings" / f"{strap.name}_025C.spef", stage.design_pins(strap), temperature=25)
    text, nodes = views.spef_text(strap, parasitics, 1, {number: 3.38074 * FEMTO for number in range(2, 9)}, 25)
    assert text == (CASES / "playback" / f"{strap.name}_tt_025C_1v80_d1_low_rise.spef").read_text()
    assert nodes == {number: f"bus:{42 + number}" for number in range(2, 9)}


@pytest.mark.parametrize("active", [0, 3])
def test_active_driver_out_of_range_fails(active):
    strap, parasitics = two_driver_strap()
    with pytest.raises(ViewError, match=f"has no driver {active}"):
        views.spef_text(strap, parasitics, active, {2: 1.5 * FEMTO}, 25)


@pytest.mark.parametrize("parked", [{}, {1: FEMTO}, {2: FEMTO, 3: FEMTO}])
def test_parked_drivers_other_than_the_rest_fail(parked):
    strap, parasitics = two_driver_strap()
    with pytest.raises(ViewError, match="not every driver but 1"):
        views.spef_text(strap, parasitics, 1, parked, 25)


def test_verilog_of_one_driver():
    text = views.verilog(design("m1_200_ub_einvn_close_1_x2"), 2)
    assert "ub_einvn_close_1 d2 (.A(A2), .TE_B(TE_B2), .Z(bus));" in text
    assert "d1" not in text
