from pathlib import Path

import pytest

from umbrellabus import kit
from umbrellabus.sta import design
from umbrellabus.sta.cell import StaError
from umbrellabus.straps import stage
from umbrellabus.straps.commands import KIT_LIBERTY
from umbrellabus.straps.designs import StrapError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "findings"
DESIGN = "m2_2000_ub_einvn_far_1_x8"
VERILOG = CASES / f"{DESIGN}.v"
SPEF = CASES / f"{DESIGN}_025C.spef"
DRIVERS = CASES / "drawn-ci_tt_025C_1v80_ub_einvn_far_1.lib"
CALCULATOR = "dmp_ceff_elmore"
SLEW = 100e-12
NANO = 1e-9
# report_checks and report_dcalc print six decimals of a nanosecond
PRINTED = 1e-6 * NANO * (1 + 1e-9)


def near(expected):
    return pytest.approx(expected, rel=0, abs=PRINTED)


def libraries():
    # the receiver from the kit's shipped Liberty, read where the test runs
    return [DRIVERS, stage.kit_file(KIT_LIBERTY, "Liberty of the receiver")]


@pytest.fixture(scope="module")
def timed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("design")
    found = design.time_design(DESIGN, VERILOG, libraries(), SPEF, 8, SLEW, CALCULATOR, folder)
    return found, (folder / f"{DESIGN}_d8.log").read_text()


def report(text):
    return design.read_report(text, kit.read_header(DRIVERS), ("max",), "d8")["max"]


def edited(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


# the committed case

def test_figures_of_the_committed_case(timed):
    found, _ = timed
    assert (found.design, found.active, found.analysis, found.calculator) == (DESIGN, "d8", "max", CALCULATOR)
    rise, fall = found.edges["rise"], found.edges["fall"]
    assert (rise.receiver_slew, rise.receiver_delay, rise.arrival) == (
        near(4.574454 * NANO), near(0.126465 * NANO), near(3.356839 * NANO))
    assert (fall.receiver_slew, fall.receiver_delay, fall.arrival) == (
        near(1.695069 * NANO), near(0.376710 * NANO), near(1.494059 * NANO))
    assert (rise.driver_slew, rise.driver_arrival) == (near(4.514402 * NANO), near(3.225070 * NANO))
    assert (fall.driver_slew, fall.driver_arrival) == (near(1.628213 * NANO), near(1.112107 * NANO))


def test_text(timed):
    assert design.text(timed[0]).splitlines()[1:] == [
        "edge at X   slew at r/A  r/A to r/X  arrival at X",
        "rise           4574.454     126.465      3356.839",
        "fall           1695.069     376.710      1494.059"]


def test_log_reads_back_to_the_same_figures(timed):
    found, log = timed
    assert report(log) == found.edges


# held levels

def test_held_levels_of_an_einvn_strap():
    held = design.parameters(design.design(DESIGN), 8, 0)
    assert ("TE_B8", 0) in held and ("A8", 0) not in held
    assert [level for port, level in held if port.startswith("TE_B") and port != "TE_B8"] == [1] * 7
    assert [level for port, level in held if port.startswith("A")] == [0] * 7


def test_held_levels_of_an_einvp_strap_with_A_high():
    held = design.parameters(design.design("m1_200_ub_einvp_close_1_x2"), 2, 1)
    assert held == [("TE1", 0), ("A1", 1), ("TE2", 1)]


@pytest.mark.parametrize("active", [0, 9])
def test_driver_outside_the_strap_fails(active):
    with pytest.raises(StrapError, match="has no driver"):
        design.parameters(design.design(DESIGN), active, 0)


def test_parked_level_other_than_0_or_1_fails():
    with pytest.raises(StrapError, match="parked level"):
        design.parameters(design.design(DESIGN), 1, 2)


@pytest.mark.parametrize("slew", [0.0, -1e-12, float("nan")])
def test_input_transition_must_be_positive(slew):
    with pytest.raises(StrapError, match="input transition"):
        design.library_slew(slew, kit.read_header(DRIVERS))


# failures of a run

def test_missing_spef_fails(tmp_path):
    with pytest.raises(StrapError, match="no SPEF"):
        design.time_design(DESIGN, VERILOG, libraries(), tmp_path / "nokit.spef", 8, SLEW, CALCULATOR, tmp_path)


def test_warning_fails(tmp_path):
    # a SPEF that names a driver the netlist does not hold makes OpenSTA warn and go on
    spef = tmp_path / f"{DESIGN}_025C.spef"
    spef.write_text(edited(SPEF.read_text(), "*I r:A I", "*I d9:Z O *D ub_einvn_far_1\n*I r:A I"))
    with pytest.raises(StrapError, match="sta reported: Warning"):
        design.time_design(DESIGN, VERILOG, libraries(), spef, 8, SLEW, CALCULATOR, tmp_path)


def test_unknown_calculator_fails(tmp_path):
    with pytest.raises(StrapError, match="nokit not found"):
        design.time_design(DESIGN, VERILOG, libraries(), SPEF, 8, SLEW, "nokit", tmp_path)


# failures of the report

@pytest.mark.parametrize("old, new, reason", [
    ("   4.574454    0.005304", "   4.574454    0.0053x4", "expected the data arrival time"),
    ("Path Group: unconstrained", "Path Group: nokit", "Path Group: unconstrained"),
    ("(Path is unconstrained)", "(Path is nokit)", "Path is unconstrained"),
    ("Arc type: combinational", "Arc type: tristate enable", "not combinational"),
    ("Table value = 0.126465", "Table value = 0.126465 ns", "the table value"),
    ("### end", "", "ends before its closing line"),
    ("### end", "### end\nnokit", "follows the end"),
    ("### report_checks -from A8 -fall_to X -max", "### report_checks -from A8 -fall_to X -min", "unasked"),
    ("### report_dcalc -from r/A -to r/X -max", "### report_nokit", "unknown section"),
])
def test_garbled_report_fails(timed, old, new, reason):
    with pytest.raises(StaError, match=reason):
        report(edited(timed[1], old, new))


def test_line_before_every_section_fails(timed):
    with pytest.raises(StaError, match="outside every section"):
        report("nokit\n" + timed[1])


@pytest.mark.parametrize("shown, fails", [("4.574455", False), ("4.574456", True), ("4.574452", True)])
def test_receiver_slew_unlike_the_path_fails(timed, shown, fails):
    # the path shows the slew at r/A that report_dcalc looks the receiver's arc up at, to one printed unit
    text = edited(timed[1], "   4.574454    0.005304", f"   {shown}    0.005304")
    if fails:
        with pytest.raises(StaError, match="report_checks gives the slew"):
            report(text)
    else:
        assert report(text)["rise"].receiver_slew == near(4.574454 * NANO)


@pytest.mark.parametrize("shown, fails", [("0.126466", False), ("0.126467", True), ("0.126463", True)])
def test_receiver_delay_unlike_the_path_fails(timed, shown, fails):
    text = edited(timed[1], "Delay = 0.126465", f"Delay = {shown}")
    if fails:
        with pytest.raises(StaError, match="the receiver's rise delay"):
            report(text)
    else:
        assert report(text)["rise"].receiver_delay == near(float(shown) * NANO)


def test_path_to_the_other_edge_fails(timed):
    rise, fall = "### report_checks -from A8 -rise_to X -max\n", "### report_checks -from A8 -fall_to X -max\n"
    before, rest = timed[1].split(rise)
    rising, rest = rest.split(fall)
    falling, end = rest.split("### end")
    with pytest.raises(StaError, match="ends on its"):
        report(before + rise + falling + fall + rising + "### end" + end)
