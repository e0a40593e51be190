from pathlib import Path

import pytest

from umbrellabus import kit
from umbrellabus.sta import bus
from umbrellabus.sta import cell as sta
from umbrellabus.sta.bus import BusError

ROOT = Path(__file__).resolve().parents[1]
VIEW = ROOT / "tests" / "cases" / "playback" / "m1_200_ub_einvn_close_1_x8_tt_025C_1v80_d1_low_rise"
LOG = VIEW / "bus_dmp_ceff_elmore.log"
# the drawn-ci header at tt_025C_1v80, the library that wrote the log
LIBRARY = ROOT / "tests" / "cases" / "findings" / "drawn-ci_tt_025C_1v80_ub_einvn_far_1.lib"
CELL = "ub_einvn_close_1"
CALCULATOR = "dmp_ceff_elmore"
SLEWS = [10e-12, 282.311e-12]
NANO = 1e-9
PICO = 1e-12
# report_checks and report_dcalc print six decimals of a nanosecond
PRINTED = 1e-6 * NANO * (1 + 1e-9)
WARNING = "Warning: view.spef line 18, instance d2 not found."


def unit():
    return kit.read_header(LIBRARY)


def log():
    return LOG.read_text()


def read(text, cell=CELL):
    return bus.read_log(text, unit(), cell, CALCULATOR, SLEWS)


def printed(value):
    return pytest.approx(value, rel=0, abs=PRINTED)


def edited(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


def without_section(text, name):
    # the first section of that name, from its marker to the next marker
    lines = text.splitlines()
    first = lines.index(f"### {name}")
    last = next(index for index in range(first + 1, len(lines)) if lines[index].startswith("### "))
    return "\n".join(lines[:first] + lines[last:]) + "\n"


# the committed log

def test_committed_log_reads_to_its_own_digits():
    found = read(log())
    assert list(found) == SLEWS
    report = found[SLEWS[0]]
    assert (report.calculator, report.slew) == (CALCULATOR, pytest.approx(10e-12, rel=1e-12))

    from_edge, rise = report.driver["rise"]
    assert from_edge == "fall"
    assert rise.delay == printed(0.721360 * NANO)
    assert rise.slew == printed(0.935527 * NANO)
    assert rise.pin_slew == printed(0.939365 * NANO)
    assert rise.input_slew == printed(0.010000 * NANO)
    assert rise.effective == pytest.approx(0.041922 * PICO, rel=0, abs=0.5e-6 * PICO)
    from_edge, fall = report.driver["fall"]
    assert from_edge == "rise" and fall.delay == printed(0.268540 * NANO)

    from_edge, receiver = report.receiver["rise"]
    assert from_edge == "rise"
    assert (receiver.delay, receiver.slew, receiver.input_slew) == (
        printed(0.130054 * NANO), printed(0.035729 * NANO), printed(0.939411 * NANO))
    assert receiver.effective is None

    path = report.path
    assert (path.start, path.finish) == ("A1", "X")
    assert [point.pin for point in path.points] == ["A1", "d1/A", "d1/Z", "r/A", "r/X", "X"]
    assert path.point("r/A").slew == printed(0.939411 * NANO)
    assert path.point("r/A").delay == printed(0.005595 * NANO)
    assert path.arrival == printed(0.857010 * NANO)
    assert report.deck.endswith("/spice/path_0.01.sp")

    later = found[SLEWS[1]]
    assert later.driver["rise"][1].delay == printed(0.829050 * NANO)
    assert later.path.arrival == printed(0.964707 * NANO)


def test_arrival_is_the_sum_of_its_point_delays():
    # each printed delay is rounded to half a digit, and so is the arrival
    for report in read(log()).values():
        points = report.path.points
        summed = sum(point.delay for point in points)
        assert summed == pytest.approx(report.path.arrival, rel=0, abs=(len(points) + 1) * 0.5e-6 * NANO)


# garbled or missing parts

@pytest.mark.parametrize("old, new", [
    ("Table value = 0.268540", "Table value = 0.268S40"),
    ("Delay = 0.721360", "Delay: 0.721360"),
    ("   0.939411    0.005595    0.726956 ^ r/A", "   0.939411    0.005595    0.726956 ? r/A"),
    ("                           0.857010   data arrival time", "                           0.857010   arrival"),
    ("Path Type: max", "Path Type: min"),
    ("(Path is unconstrained)", "(Path is constrained)"),
    ("A v -> X v", "A v -> Z v"),
])
def test_garbled_line_fails(old, new):
    with pytest.raises(BusError):
        read(edited(log(), old, new))


def test_line_after_the_path_fails():
    with pytest.raises(BusError, match="a line after the path"):
        read(edited(log(), "(Path is unconstrained)\n", "(Path is unconstrained)\nmore\n"))


@pytest.mark.parametrize("name", ["report_dcalc driver", "report_dcalc receiver", "report_checks"])
def test_missing_section_fails(name):
    with pytest.raises(BusError, match=f"has no {name} for {CALCULATOR} at slew 0.01"):
        read(without_section(log(), name))


def test_missing_slew_fails():
    text = log()
    with pytest.raises(BusError, match="no report at slew"):
        read(text[:text.index("### calculator dmp_ceff_elmore slew 0.282311")] + "### end\n")


def test_log_without_end_marker_fails():
    with pytest.raises(BusError, match="no end marker"):
        read(edited(log(), "### end\n", ""))


def test_line_after_the_end_marker_fails():
    with pytest.raises(BusError, match="after the end marker"):
        read(log() + WARNING + "\n")


def test_other_calculator_fails():
    with pytest.raises(BusError, match="calculator prima, not dmp_ceff_elmore"):
        read(log().replace("### calculator dmp_ceff_elmore", "### calculator prima"))


# warnings

@pytest.mark.parametrize("before", [
    "### calculator dmp_ceff_elmore slew 0.01\n",
    "### report_checks\n",
    "### write_path_spice ",
    "### end\n",
])
def test_warning_that_reaches_the_reader_fails(before):
    text = log()
    at = text.index(before)
    with pytest.raises(BusError):
        read(text[:at] + WARNING + "\n" + text[at:])


def test_warning_fails_the_run(tmp_path):
    # a stand-in for sta that prints the committed log and one warning, then exits cleanly
    program = tmp_path / "sta"
    program.write_text(f"#!/bin/sh\ncat '{LOG}'\necho '{WARNING}'\n")
    program.chmod(0o755)
    assert sta.FAILED.match(WARNING)
    with pytest.raises(sta.StaError, match="sta reported: Warning: view.spef"):
        sta.batch(bus.SCRIPT, {}, tmp_path / "run", "bus_dmp_ceff_elmore", program=str(program))


def test_clean_run_passes_the_batch_rule(tmp_path):
    program = tmp_path / "sta"
    program.write_text(f"#!/bin/sh\ncat '{LOG}'\n")
    program.chmod(0o755)
    text = sta.batch(bus.SCRIPT, {}, tmp_path / "run", "bus_dmp_ceff_elmore", program=str(program))
    assert list(read(text)) == SLEWS


# the wrong cell

def test_arc_of_the_wrong_driver_cell_fails():
    with pytest.raises(BusError, match="the arc is of ub_einvn_close_1, not ub_einvn_far_1"):
        read(log(), cell="ub_einvn_far_1")


def test_arc_of_the_wrong_receiver_cell_fails():
    with pytest.raises(BusError, match="the arc is of sky130_fd_sc_hd__buf_2, not sky130_fd_sc_hd__buf_1"):
        read(edited(log(), "Cell: sky130_fd_sc_hd__buf_1", "Cell: sky130_fd_sc_hd__buf_2"))


def test_arc_between_the_wrong_pins_fails():
    with pytest.raises(BusError, match="the arc runs TE_B -> Z, not A -> Z"):
        read(edited(log(), "A ^ -> Z v", "TE_B ^ -> Z v"))
