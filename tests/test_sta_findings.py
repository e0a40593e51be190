from pathlib import Path

import pytest

from umbrellabus import kit
from umbrellabus.sta import design, findings
from umbrellabus.sta.cell import StaError
from umbrellabus.straps import stage
from umbrellabus.straps.commands import KIT_LIBERTY
from umbrellabus.straps.designs import StrapError

from support import made_up_liberty

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "findings"
DESIGN = "m2_2000_ub_einvn_far_1_x8"
DRIVERS = CASES / "drawn-ci_tt_025C_1v80_ub_einvn_far_1.lib"
EDGES = ("rise", "fall")
NANO = 1e-9
# report_checks and report_dcalc print six decimals of a nanosecond
PRINTED = 1e-6 * NANO * (1 + 1e-9)


def near(expected):
    return pytest.approx(expected * NANO, rel=0, abs=PRINTED)


@pytest.fixture(scope="module")
def case():
    # the receiver from the kit's shipped Liberty, read where the test runs
    receiver = stage.kit_file(KIT_LIBERTY, "Liberty of the receiver")
    return findings.Case(DESIGN, CASES / f"{DESIGN}.v", (DRIVERS, receiver), CASES / f"{DESIGN}_025C.spef")


@pytest.fixture(scope="module")
def enable_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("enable")


@pytest.fixture(scope="module")
def enable(case, enable_folder):
    return {setting.name: setting.analyses["min"] for setting in findings.enable_min_slew(case, enable_folder, 1)}


@pytest.fixture(scope="module")
def slowest(case, tmp_path_factory):
    return findings.slowest_driver(case, tmp_path_factory.mktemp("slowest"), active=8)


@pytest.fixture(scope="module")
def parked(case, tmp_path_factory):
    return {setting.name: setting.analyses for setting in
            findings.parked_arcs(case, tmp_path_factory.mktemp("parked"), active=8)}


# the enable's disable arc under min analysis

def test_min_slew_at_the_active_driver_is_zero_while_its_enable_is_held(enable):
    for edge in EDGES:
        assert enable["held"][edge].driver_slew == 0.0
        assert enable["held"][edge].receiver_slew == 0.0


def test_removing_the_active_enable_arcs_leaves_the_receiver_at_zero_slew(enable):
    # the parked drivers' own disable arcs still hold r/A at 0
    for edge in EDGES:
        assert enable["active"][edge].driver_slew > 0.0
        assert enable["active"][edge].receiver_slew == 0.0
        assert enable["active"][edge].receiver_delay == enable["held"][edge].receiver_delay


def test_removing_every_enable_arc_changes_the_receiver_min_delay(enable):
    for edge in EDGES:
        assert enable["every"][edge].receiver_slew > 0.0
        assert enable["every"][edge].receiver_delay > enable["held"][edge].receiver_delay


def test_enable_figures(enable):
    figures = {name: {edge: (found.driver_slew, found.receiver_slew, found.receiver_delay, found.arrival)
                      for edge, found in edges.items()} for name, edges in enable.items()}
    assert figures == {
        "held": {"rise": tuple(map(near, (0.0, 0.0, 0.041120, 3.425118))),
                 "fall": tuple(map(near, (0.0, 0.0, 0.052325, 1.348958)))},
        "active": {"rise": tuple(map(near, (4.490947, 0.0, 0.041120, 3.425118))),
                   "fall": tuple(map(near, (1.612881, 0.0, 0.052325, 1.349023)))},
        "every": {"rise": tuple(map(near, (4.490947, 4.451934, 0.126264, 3.510263))),
                  "fall": tuple(map(near, (1.612881, 1.586404, 0.361337, 1.658036)))}}


# the receiver's slew under max analysis

def test_receiver_takes_the_worst_slew_over_every_driver(slowest):
    assert list(slowest.alone) == [f"d{number}" for number in range(1, 9)]
    for edge in EDGES:
        worst = slowest.worst(edge)
        assert slowest.full[edge] == pytest.approx(slowest.alone[worst][edge], rel=0, abs=PRINTED)
        assert worst != slowest.active


def test_worst_slew_is_the_farthest_parked_driver_not_the_active_one(slowest):
    for edge in EDGES:
        assert slowest.worst(edge) == "d1"
        assert slowest.alone["d8"][edge] < slowest.full[edge]


def test_slowest_figures(slowest):
    assert slowest.full == {"rise": near(4.574454), "fall": near(1.695069)}
    assert slowest.alone["d8"] == {"rise": near(4.514410), "fall": near(1.628234)}
    assert slowest.alone["d1"] == {"rise": near(4.574454), "fall": near(1.695069)}


@pytest.mark.parametrize("first, second, worst", [(2.0, 3.0, "d2"), (3.0, 2.0, "d1")])
def test_worst_in_both_orders(first, second, worst):
    found = findings.SlowestDriver("d2", {"rise": 3.0}, {"d1": {"rise": first}, "d2": {"rise": second}})
    assert found.worst("rise") == worst


# the parked drivers' arcs disabled

def test_disabling_the_parked_input_arcs_alone_changes_nothing(parked):
    assert parked["input"] == parked["held"]


def test_disabling_every_parked_arc_sets_the_active_arrival_to_zero(parked):
    for analysis in ("max", "min"):
        for edge in EDGES:
            held, both = parked["held"][analysis][edge], parked["both"][analysis][edge]
            assert held.driver_arrival > 0.0
            assert (both.driver_arrival, both.driver_slew, both.receiver_slew) == (0.0, 0.0, 0.0)
            assert both.arrival == both.receiver_delay


def test_parked_figures(parked):
    figures = {name: {(analysis, edge): (found.driver_arrival, found.arrival) for analysis, edges in found_all.items()
                      for edge, found in edges.items()} for name, found_all in parked.items()}
    held = {("max", "rise"): tuple(map(near, (3.225070, 3.356839))),
            ("max", "fall"): tuple(map(near, (1.112107, 1.494059))),
            ("min", "rise"): tuple(map(near, (3.181819, 3.228228))),
            ("min", "fall"): tuple(map(near, (1.102244, 1.159799)))}
    both = {(analysis, edge): (near(0.0), near(delay)) for analysis in ("max", "min")
            for edge, delay in (("rise", 0.041120), ("fall", 0.052325))}
    assert figures == {"held": held, "input": held, "both": both}


# views

def test_parked_liberty_keeps_the_pin_capacitances_alone(tmp_path):
    found = findings.parked_liberty(DRIVERS, "ub_einvn_far_1")
    assert found.startswith("library (umbrellabus_drawn-ci_tt_025C_1v80_parked) {\n")
    cell = found[found.index("  cell (ub_einvn_far_1_parked)"):]
    assert "timing" not in cell and "function" not in cell and "three_state" not in cell
    assert cell.count("direction : input;") == 3
    assert "rise_capacitance_range (0.003024594, 0.003380739);" in cell


def test_parked_liberty_of_a_missing_cell_fails():
    with pytest.raises(StrapError, match="holds the cell nokit 0 times"):
        findings.parked_liberty(DRIVERS, "nokit")


def test_parked_liberty_of_a_pin_without_capacitance_fails(tmp_path):
    source = tmp_path / "bare.lib"
    source.write_text(made_up_liberty("  cell (bare) {\n    pin (A) {\n      direction : input;\n    }\n  }\n"))
    with pytest.raises(StrapError, match="pin A of bare .* has no capacitance"):
        findings.parked_liberty(source, "bare")


def test_parked_netlist_keeps_the_others(case):
    found = findings.parked_netlist(case.verilog, "ub_einvn_far_1", ["d1", "d2"])
    assert "ub_einvn_far_1_parked d1 (" in found and "ub_einvn_far_1_parked d2 (" in found
    assert "    ub_einvn_far_1 d3 (" in found and "sky130_fd_sc_hd__buf_1 r (" in found


def test_parked_netlist_of_a_missing_instance_fails(case):
    with pytest.raises(StrapError, match="no ub_einvn_far_1 instance d9"):
        findings.parked_netlist(case.verilog, "ub_einvn_far_1", ["d1", "d9"])


def test_run_with_a_missing_spef_fails(case, tmp_path):
    missing = findings.Case(DESIGN, case.verilog, case.libraries, tmp_path / "nokit.spef")
    with pytest.raises(StrapError, match="no SPEF"):
        findings.enable_min_slew(missing, tmp_path)


def test_run_with_a_warning_fails(case, tmp_path):
    # a SPEF that names a driver the netlist does not hold makes OpenSTA warn and go on
    spef = tmp_path / f"{DESIGN}_025C.spef"
    spef.write_text(case.spef.read_text().replace("*I r:A I", "*I d9:Z O *D ub_einvn_far_1\n*I r:A I", 1))
    warned = findings.Case(DESIGN, case.verilog, case.libraries, spef)
    with pytest.raises(StrapError, match="sta reported: Warning"):
        findings.enable_min_slew(warned, tmp_path)


def read_held(text):
    return design.read_report(text, kit.read_header(DRIVERS), ("min",), "d1")


def test_held_log_reads_back(enable, enable_folder):
    assert read_held((enable_folder / "enable_min_held.log").read_text())["min"] == enable["held"]


@pytest.mark.parametrize("old, new, reason", [
    ("### report_checks -from A1 -rise_to X -min\n", "", "no section checks rise min"),
    ("### report_dcalc -from r/A -to r/X -min\n", "", "outside every section"),
    ("Path Type: min", "Path Type: max", "not min"),
    ("Delay = 0.041120", "Delay = 0.04112O", "the line 'Delay = '"),
])
def test_garbled_findings_log_fails(enable_folder, old, new, reason):
    text = (enable_folder / "enable_min_held.log").read_text()
    assert old in text
    with pytest.raises(StaError, match=reason):
        read_held(text.replace(old, new, 1))
