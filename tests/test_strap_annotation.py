import re
import shlex
from pathlib import Path

import pytest

from umbrellabus import kit
from umbrellabus.straps import annotation, commands, stage
from umbrellabus.straps.designs import StrapError

from support import made_up_liberty as liberty_text

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
CASES = ROOT / "tests" / "cases" / "straps"
CASES_LOG = CASES / "m1_200_ub_einvn_close_1_x1.annotation.log"
NOMINAL_SPEF = CASES / "m1_200_ub_einvn_close_1_x1_nominal.spef"
CLOSE = "m1_200_ub_einvn_close_1_x1"
FAR = "m2_2000_ub_einvn_far_1_x8"
PAIR = "m1_200_ub_einvn_close_1_x2"

# logs of real runs on the built straps, whose SPEF holds every net of the design
CLOSE_LOG = (CASES / f"{CLOSE}.annotation.log").read_text()
FAR_LOG = (CASES / f"{FAR}.annotation.log").read_text()
# a real run with r:A and its resistor taken out of net bus
NO_LOAD_LOG = (CASES / f"{CLOSE}_no_load.annotation.log").read_text()
# real runs on the earlier SPEF, which held net bus alone, so every port net went unannotated
CLOSE_BUS_ONLY_LOG = (CASES / f"{CLOSE}_bus_only.annotation.log").read_text()
FAR_BUS_ONLY_LOG = (CASES / f"{FAR}_bus_only.annotation.log").read_text()
# the earlier SPEF with r:A left out, and one that held net X alone
PARTIAL_LOG = (CASES / f"{CLOSE}_partial.annotation.log").read_text()
BARE_LOG = (CASES / f"{CLOSE}_bare.annotation.log").read_text()
# real runs on the two-driver strap with one driver's cell made ub_ebufn_close_8, d1's or d2's
D1_EIGHT_LOG = (CASES / f"{PAIR}_d1_ebufn_close_8.annotation.log").read_text()
D2_EIGHT_LOG = (CASES / f"{PAIR}_d2_ebufn_close_8.annotation.log").read_text()


def edited(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


# parsing

def test_fully_annotated():
    result = annotation.read_log(CLOSE_LOG, CLOSE)
    assert result.drivers == ("d1/Z",)
    assert result.unannotated == ()
    assert result.partial == ()
    assert result.summary == "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n"
    assert result.listing == "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n"


def test_eight_drivers():
    result = annotation.read_log(FAR_LOG, FAR)
    assert result.drivers == tuple(f"d{number}/Z" for number in range(1, 9))
    assert result.unannotated == ()
    assert result.partial == ()


def test_text():
    assert annotation.text(annotation.read_log(CLOSE_LOG, CLOSE)) == (
        f"{CLOSE}: every driver of every net is annotated\n"
        "  bus drivers   1  d1/Z\n"
        "  unannotated drivers   0\n"
        "  partially unannotated drivers   0\n"
        "  least load on bus   26.479 fF\n"
        "  OpenSTA min_capacitance check   d1/Z  limit 5.444 fF  slack 21.035 fF  met\n")


def test_text_with_verdicts():
    result = annotation.read_log(D2_EIGHT_LOG, PAIR)
    rows = annotation.least_load(result, {"ub_einvn_close_1": 5.44445e-15, "ub_ebufn_close_8": None})
    assert annotation.text(result, rows).splitlines()[-3:] == [
        "  OpenSTA min_capacitance check   d2/Z  limit 47.833 fF  slack -11.127 fF  violated",
        "  d1/Z ub_einvn_close_1   min_capacitance 5.44445 fF   passed",
        "  d2/Z ub_ebufn_close_8   no min_capacitance   passed"]


def test_unannotated_bus_driver():
    with pytest.raises(StrapError, match="the bus driver d1/Z has no parasitics$"):
        annotation.read_log(BARE_LOG, CLOSE)


def test_one_of_eight_unannotated():
    text = edited(FAR_LOG, "Found 0 unannotated drivers.\n", "Found 1 unannotated drivers.\n")
    text = edited(text, "Found 0 unannotated drivers.\n", "Found 1 unannotated drivers.\n d8/Z\n")
    with pytest.raises(StrapError, match="the bus driver d8/Z has no parasitics$"):
        annotation.read_log(text, FAR)


def test_partially_annotated():
    with pytest.raises(StrapError, match="the parasitics of driver d1/Z miss the load r/A$"):
        annotation.read_log(NO_LOAD_LOG, CLOSE)


@pytest.mark.parametrize("log, name, more", [(CLOSE_BUS_ONLY_LOG, CLOSE, 2), (FAR_BUS_ONLY_LOG, FAR, 16),
                                             (PARTIAL_LOG, CLOSE, 2)])
def test_unannotated_port_drivers(log, name, more):
    with pytest.raises(StrapError, match=f"the driver A1 has no parasitics, nor have {more} more; "
                                         "the SPEF must hold every net of the design$"):
        annotation.read_log(log, name)


def test_one_unannotated_port_driver():
    text = edited(CLOSE_LOG, "Found 0 unannotated drivers.\n", "Found 1 unannotated drivers.\n")
    text = edited(text, "Found 0 unannotated drivers.\n", "Found 1 unannotated drivers.\n r/X\n")
    with pytest.raises(StrapError, match="the driver r/X has no parasitics; the SPEF must hold every net"):
        annotation.read_log(text, CLOSE)


LISTING = "-report_unannotated\nFound 0 unannotated drivers.\n"
LISTING_END = "Found 0 partially unannotated drivers.\n### pins"
NET_START = "### report_net bus\n"
CHECK_START = "### report_check_types -min_capacitance\n"

GARBLED = [
    ("### report_parasitic_annotation\n", "", "line 1 'Found 0 unannotated drivers.' lies outside every section"),
    ("### report_parasitic_annotation\nFound 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n", "",
     "no section 'report_parasitic_annotation'$"),
    ("### report_parasitic_annotation -report_unannotated\n", "", "no section 'report_parasitic_annotation -report"),
    ("### pins of net bus\n", "", "no section 'pins of net bus'"),
    ("### pins of net bus\n", "### pins of net bux\n", "unknown section"),
    ("### report_net bus\n", "### report_net bux\n", "unknown section"),
    ("Found 0 unannotated", "Found none unannotated", "expected the count of unannotated drivers"),
    ("Found 0 partially unannotated drivers.\n###", "###", "ends before the count of partially"),
    ("Found 0 partially unannotated drivers.\n###", "Found 0 partially unannotated drivers.\nDone\n###",
     "nothing after its two counts"),
    (LISTING, "-report_unannotated\nFound 1 unannotated drivers.\n", "counts 1 unannotated drivers but names 0"),
    (LISTING, LISTING + " u9/X\n", "counts 0 unannotated drivers but names 1"),
    (LISTING, LISTING + "  r/X\n", "expected the count of partially unannotated drivers"),
    (LISTING_END, "Found 1 partially unannotated drivers.\n### pins",
     "counts 1 partially unannotated drivers but names 0"),
    (LISTING_END, "Found 1 partially unannotated drivers.\n d1/Z\n### pins", "d1/Z lists no load"),
    (LISTING_END, "Found 0 partially unannotated drivers.\n  r/A\n### pins",
     "expected a driver or the end of the listing"),
    ("pin d1/Z tristate", "d1/Z tristate", "expected 'pin NAME DIRECTION'"),
    ("pin d1/Z tristate", "pin d1/Z sideways", "expected 'pin NAME DIRECTION'"),
    ("pin d1/Z tristate", "pin d1/Z input", "net bus has no driver"),
]


@pytest.mark.parametrize("old, new, reason", GARBLED)
def test_garbled_log(old, new, reason):
    with pytest.raises(StrapError, match=reason):
        annotation.read_log(edited(CLOSE_LOG, old, new), CLOSE)


# report_net and the min_capacitance check

def test_net_capacitance():
    result = annotation.read_log(CLOSE_LOG, CLOSE)
    assert result.pin_capacitance == (3.98e-15, 4.156e-15)
    assert result.wire_capacitance == (2.25e-14, 2.25e-14)
    assert result.total_capacitance == (2.6479e-14, 2.6656e-14)
    assert result.driver_pins == (annotation.NetPin("d1/Z", "tristate", "ub_einvn_close_1", (1.965e-15, 1.965e-15)),)
    assert result.load_pins == (annotation.NetPin("r/A", "input", "sky130_fd_sc_hd__buf_1", (2.015e-15, 2.191e-15)),)
    assert result.min_capacitance == annotation.Check("d1/Z", "rise", 5.444e-15, 2.6479e-14, 2.1035e-14, True)


def test_eight_driver_pins_without_limit():
    result = annotation.read_log(FAR_LOG, FAR)
    assert [pin.name for pin in result.driver_pins] == [f"d{number}/Z" for number in range(1, 9)]
    assert {pin.cell for pin in result.driver_pins} == {"ub_einvn_far_1"}
    assert result.total_capacitance == (2.04867e-13, 2.07831e-13)
    # ub_einvn_far_1 has no min_capacitance, and OpenSTA then prints no check
    assert result.min_capacitance is None


def test_single_value():
    # report_net prints one number where least and greatest are equal
    result = annotation.read_log(D1_EIGHT_LOG, PAIR)
    assert result.wire_capacitance == (2.2737e-14, 2.2737e-14)


def test_pin_without_capacitance():
    line = " d1/Z tristate (ub_einvn_close_1) 0.001965-0.001965"
    result = annotation.read_log(edited(CLOSE_LOG, line, " d1/Z tristate (ub_einvn_close_1)"), CLOSE)
    assert result.driver_pins[0].capacitance == (0.0, 0.0)


def test_violated_check():
    result = annotation.read_log(D1_EIGHT_LOG, PAIR)
    assert result.min_capacitance == annotation.Check("d1/Z", "rise", 4.7833e-14, 3.6706e-14, -1.1127e-14, False)


@pytest.mark.parametrize("line", ["Total capacitance: 0.026479-0.026656", "Pin capacitance: 0.003980-0.004156",
                                  "r/A input (sky130_fd_sc_hd__buf_1) 0.002015-0.002191"])
def test_range_in_either_order(line):
    least, greatest = line.rsplit(" ", 1)[1].split("-")
    turned = annotation.read_log(edited(CLOSE_LOG, line, line.replace(f"{least}-{greatest}", f"{greatest}-{least}")),
                                 CLOSE)
    assert turned == annotation.read_log(CLOSE_LOG, CLOSE)


LEAST = 2.6479e-14
LIMITS = {"just above the limit": (LEAST - 1e-18, True), "at the limit": (LEAST, False),
          "just below the limit": (LEAST + 1e-18, False), "no limit": (None, True)}


@pytest.mark.parametrize("limit, passed", LIMITS.values(), ids=LIMITS.keys())
def test_least_load_against_limit(limit, passed):
    result = annotation.read_log(CLOSE_LOG, CLOSE)
    assert result.total_capacitance[0] == LEAST
    assert annotation.least_load(result, {"ub_einvn_close_1": limit}) == (
        annotation.LeastLoad("d1/Z", "ub_einvn_close_1", LEAST, limit, passed),)


@pytest.mark.parametrize("log, failed", [(D1_EIGHT_LOG, "d1/Z"), (D2_EIGHT_LOG, "d2/Z")])
def test_unequal_limits(log, failed):
    result = annotation.read_log(log, PAIR)
    load = result.total_capacitance[0]
    rows = annotation.least_load(result, {"ub_einvn_close_1": 5.44445e-15, "ub_ebufn_close_8": 4.783326e-14})
    assert [(row.pin, row.load, row.passed) for row in rows] == [
        ("d1/Z", load, failed != "d1/Z"), ("d2/Z", load, failed != "d2/Z")]
    assert {row.cell: row.limit for row in rows} == {"ub_einvn_close_1": 5.44445e-15, "ub_ebufn_close_8": 4.783326e-14}
    assert result.min_capacitance.pin == failed


def test_cell_without_limit_entry():
    result = annotation.read_log(D1_EIGHT_LOG, PAIR)
    with pytest.raises(StrapError, match="no min_capacitance is given for ub_ebufn_close_8, the cell of d1/Z"):
        annotation.least_load(result, {"ub_einvn_close_1": 5.44445e-15})


NET_GARBLED = [
    (NET_START, "", "no section 'report_net bus'"),
    (CHECK_START, "", "no section 'report_check_types -min_capacitance'"),
    ("Net bus\n", "Net bux\n", "reports the net bux, not bus"),
    ("Net bus\n", "", "expected the line 'Net NAME'"),
    ("Total capacitance: 0.026479-0.026656", "Total capacitance: 0.026479 to 0.026656",
     "expected the total capacitance"),
    ("Wire capacitance: 0.022500-0.022500", "Wire capacitance: 0.022500-", "expected the wire capacitance"),
    ("Number of loads: 1", "Number of loads: one", "expected the number of loads"),
    ("Number of drivers: 1", "Number of drivers: 2", "counts 2 drivers on net bus but lists 1"),
    ("Number of loads: 1", "Number of loads: 0", "counts 0 loads on net bus but lists 1"),
    ("Number of pins: 2", "Number of pins: 3", "counts 3 pins on net bus but lists 2"),
    (" d1/Z tristate (ub_einvn_close_1) 0.001965-0.001965", " d1/Z tristate ub_einvn_close_1 0.001965-0.001965",
     "expected a pin under 'Driver pins'"),
    (" r/A input (sky130_fd_sc_hd__buf_1) 0.002015-0.002191", " r/A input (sky130_fd_sc_hd__buf_1) 0.002015 0.002191",
     "expected a pin under 'Load pins'"),
    (" r/A input (sky130", " r/A sideways (sky130", "sideways is no pin direction"),
    ("\nLoad pins\n", "\nOther pins\n", "expected a driver pin, a load pin or the end of the report"),
    (" d1/Z tristate (ub_einvn_close_1)", " d2/Z tristate (ub_einvn_close_1)",
     "report_net lists the bus driver pins d2/Z, the pins of the net d1/Z"),
    (" r/A input (sky130", " r/B input (sky130", "report_net lists the bus load pins r/B, the pins of the net r/A"),
    ("Load pins\n r/A input (sky130_fd_sc_hd__buf_1) 0.002015-0.002191\n", "", "counts 1 loads on net bus but lists 0"),
    ("min capacitance\n\nPin", "Pin", "expected the title 'min capacitance'"),
    ("Pin d1/Z ^", "Pin d1/Z", "expected the line 'Pin NAME EDGE'"),
    ("Pin d1/Z ^", "Pin r/X ^", "slack is on r/X, not on a bus driver"),
    ("min capacitance    0.005444", "min capacitance    5.444 fF", "expected the min capacitance"),
    ("capacitance        0.026479", "capacitance        -", "expected the capacitance"),
    ("---------------------------\n", "", "expected the dashed line"),
    ("Slack              0.021035 (MET)", "Slack              0.021035 (PASSED)", "expected the slack"),
    ("Slack              0.021035 (MET)", "Slack              0.021035 (VIOLATED)", "disagrees with the sign"),
    ("Slack              0.021035 (MET)", "Slack              0.021035 (MET)\nSlack 0.1 (MET)",
     "expected the end of the check"),
    ("Slack              0.021035 (MET)\n", "", "the min_capacitance check ends before the slack"),
]


@pytest.mark.parametrize("old, new, reason", NET_GARBLED)
def test_garbled_net_or_check(old, new, reason):
    with pytest.raises(StrapError, match=reason):
        annotation.read_log(edited(CLOSE_LOG, old, new), CLOSE)


@pytest.mark.parametrize("printed, agrees", [("0.026478", True), ("0.026480", True), ("0.026477", False),
                                             ("0.026481", False)])
def test_check_against_least_total(printed, agrees):
    text = edited(CLOSE_LOG, "capacitance        0.026479", f"capacitance        {printed}")
    if agrees:
        assert annotation.read_log(text, CLOSE).min_capacitance.capacitance == float(f"{printed}e-12")
    else:
        with pytest.raises(StrapError, match=f"OpenSTA checks {printed} pF on d1/Z, but report_net gives 0.026479 pF"):
            annotation.read_log(text, CLOSE)


@pytest.mark.parametrize("where", [NET_START, CHECK_START])
def test_warning_in_new_sections(where):
    warning = "Warning 1551: net bus not found.\n"
    with pytest.raises(StrapError, match="^sta reported: Warning 1551"):
        annotation.read_log(edited(CLOSE_LOG, where, where + warning), CLOSE)


# the Z min_capacitance of a cell in a Liberty

LIBERTY_CELLS = """  cell (limited) {
    /* a brace in a comment } */
    pin (A) { direction : input; capacitance : 2; min_capacitance : 99; }
    pin (Z) {
      direction : output;
      capacitance : 1.5;
      min_capacitance : 5.44445;
      timing () { related_pin : "A"; }
    }
  }
  cell (unlimited) {
    pin (Z) { direction : output; capacitance : 1.5; }
  }
  cell (pinless) {
    pin (X) { direction : output; min_capacitance : 3; }
  }
"""


@pytest.fixture
def made_up_liberty(tmp_path):
    path = tmp_path / "made_up.lib"
    path.write_text(liberty_text(LIBERTY_CELLS))
    return path


def test_liberty_min_capacitance(made_up_liberty):
    # the made-up library counts in femtofarads
    assert annotation.min_capacitance(made_up_liberty, "limited") == 5.44445e-15
    assert annotation.min_capacitance(made_up_liberty, "unlimited") is None


@pytest.mark.parametrize("cell, reason", [("nocell", "made_up.lib has no cell nocell"),
                                          ("limit", "made_up.lib has no cell limit$"),
                                          ("pinless", "the cell pinless of made_up.lib has no pin Z")])
def test_liberty_without_cell_or_pin(made_up_liberty, cell, reason):
    with pytest.raises(StrapError, match=reason):
        annotation.min_capacitance(made_up_liberty, cell)


def test_liberty_cell_twice(tmp_path):
    path = tmp_path / "twice.lib"
    path.write_text(liberty_text(LIBERTY_CELLS.replace("cell (unlimited)", "cell (limited)")))
    with pytest.raises(StrapError, match="holds the cell limited 2 times"):
        annotation.min_capacitance(path, "limited")


def test_liberty_missing(tmp_path):
    with pytest.raises(StrapError, match="no Liberty file"):
        annotation.min_capacitance(tmp_path / "missing.lib", "limited")


def test_counts_disagree_with_listing():
    text = edited(CLOSE_LOG, "Found 0 unannotated drivers.\nFound 0", "Found 1 unannotated drivers.\nFound 0")
    with pytest.raises(StrapError, match="counts 1 unannotated .* its listing 0"):
        annotation.read_log(text, CLOSE)


def test_repeated_section():
    with pytest.raises(StrapError, match="appears twice"):
        annotation.read_log(CLOSE_LOG + CLOSE_LOG, CLOSE)


def test_line_before_every_section():
    with pytest.raises(StrapError, match="outside every section"):
        annotation.read_log("Reading SPEF\n" + CLOSE_LOG, CLOSE)


@pytest.mark.parametrize("where", ["### report_parasitic_annotation\n", "### pins of net bus\n"])
def test_warning_line(where):
    warning = "Warning 1648: m1.spef line 18, instance d9:Z not found.\n"
    with pytest.raises(StrapError, match="^sta reported: Warning 1648"):
        annotation.read_log(edited(CLOSE_LOG, where, warning + where), CLOSE)


def test_empty_log():
    with pytest.raises(StrapError, match="no section"):
        annotation.read_log("", CLOSE)


# runs with a fake sta

def fake_sta(tmp_path, stdout=CLOSE_LOG, stderr="", code=0):
    record = tmp_path / "record"
    record.mkdir()
    (record / "stdout.txt").write_text(stdout)
    (record / "stderr.txt").write_text(stderr)
    script = tmp_path / "fakesta"
    quoted = shlex.quote(str(record))
    script.write_text("#!/bin/sh\n"
                      f"printf '%s\\n' \"$@\" > {quoted}/arguments.txt\n"
                      "printf 'LIBERTIES=%s\\nVERILOG=%s\\nTOP=%s\\nSPEF=%s\\nNET=%s\\n' \"$ANNOTATION_LIBERTIES\" "
                      "\"$ANNOTATION_VERILOG\" \"$ANNOTATION_TOP\" \"$ANNOTATION_SPEF\" \"$ANNOTATION_NET\" "
                      f"> {quoted}/environment.txt\n"
                      f"cat {quoted}/stdout.txt\n"
                      f"cat {quoted}/stderr.txt >&2\n"
                      f"exit {code}\n")
    script.chmod(0o755)
    return script, record


def fake_run(tmp_path, sta):
    inputs = tmp_path / "inputs"
    inputs.mkdir()
    for name in ("drawn.lib", "kit.lib", "top.v", "top.spef"):
        (inputs / name).write_text("")
    return annotation.run(CLOSE, inputs / "top.v", [inputs / "drawn.lib", inputs / "kit.lib"],
                          inputs / "top.spef", tmp_path / "run", sta=str(sta))


def test_run(tmp_path):
    script, record = fake_sta(tmp_path)
    assert fake_run(tmp_path, script).drivers == ("d1/Z",)
    assert (record / "arguments.txt").read_text().splitlines() == [
        "-no_init", "-no_splash", "-threads", "1", "-exit", str(annotation.SCRIPT)]
    assert annotation.SCRIPT.is_file()
    inputs = tmp_path / "inputs"
    assert (record / "environment.txt").read_text().splitlines() == [
        f"LIBERTIES={inputs / 'drawn.lib'}",
        str(inputs / "kit.lib"),
        f"VERILOG={inputs / 'top.v'}",
        f"TOP={CLOSE}",
        f"SPEF={inputs / 'top.spef'}",
        "NET=bus",
    ]
    assert (tmp_path / "run" / f"{CLOSE}.annotation.log").read_text() == CLOSE_LOG


def test_run_exit_code(tmp_path):
    script, _ = fake_sta(tmp_path, stdout="Error: 1670 top.spef line 16, syntax error\n", code=1)
    with pytest.raises(StrapError, match="^sta exited with 1: Error: 1670"):
        fake_run(tmp_path, script)


def test_run_error_stream(tmp_path):
    script, _ = fake_sta(tmp_path, stderr="segmentation fault\n")
    with pytest.raises(StrapError, match="error stream: segmentation fault"):
        fake_run(tmp_path, script)


def test_run_without_sta(tmp_path):
    with pytest.raises(StrapError, match="nosta is not on PATH"):
        fake_run(tmp_path, "nosta")


def test_run_without_spef(tmp_path):
    with pytest.raises(StrapError, match="no SPEF"):
        annotation.run("pair", CASES / "pair.v", [CASES / "pair.v"], CASES / "missing.spef", tmp_path)


# runs with the real sta on the kit's buf_1

@pytest.mark.spice
def test_kit_pair(tmp_path):
    liberty = kit.open_kit().liberty("tt_025C_1v80")
    result = annotation.run("pair", CASES / "pair.v", [liberty], CASES / "pair.spef", tmp_path / "good")
    assert result.drivers == ("u1/X",)
    assert result.unannotated == ()
    assert result.partial == ()
    # report_net prints no capacitance for X, which the kit gives none, and no pin of buf_1 has a min_capacitance
    assert result.driver_pins == (annotation.NetPin("u1/X", "output", "sky130_fd_sc_hd__buf_1", (0.0, 0.0)),)
    assert [pin.name for pin in result.load_pins] == ["u2/A"]
    assert result.min_capacitance is None
    with pytest.raises(StrapError, match="pin u2:B not found"):
        annotation.run("pair", CASES / "pair.v", [liberty], CASES / "pair_unknown_pin.spef", tmp_path / "bad")


@pytest.mark.spice
def test_kit_pair_bus_only(tmp_path):
    text = (CASES / "pair.spef").read_text()
    bus_only = tmp_path / "bus_only.spef"
    bus_only.write_text(text[:text.index("*D_NET A ")])
    liberty = kit.open_kit().liberty("tt_025C_1v80")
    with pytest.raises(StrapError, match="the driver A has no parasitics, nor have 1 more; the SPEF must hold"):
        annotation.run("pair", CASES / "pair.v", [liberty], bus_only, tmp_path / "run")


# the real sta on a built CI strap

@pytest.mark.spice
def test_built_strap(tmp_path):
    name = "m1_200_ub_einvn_close_1_x8"
    # CI builds the drawn-ci Liberty and a full build the drawn one, and both hold ub_einvn_close_1
    drawn = [BUILD / "lib" / f"{commands.LIBRARIES[sample]}_{commands.TYPICAL}.lib" for sample in ("ci", "release")]
    drawn = next((path for path in drawn if path.is_file()), drawn[0])
    paths = stage.Paths(BUILD)
    result = annotation.run(name, paths.netlist(name), [drawn, kit.open_kit().liberty(commands.TYPICAL)],
                            paths.spef(name), tmp_path)
    assert result.drivers == tuple(f"d{number}/Z" for number in range(1, 9))
    assert [(pin.name, pin.cell) for pin in result.driver_pins] == [(driver, "ub_einvn_close_1")
                                                                   for driver in result.drivers]
    assert [(pin.name, pin.cell) for pin in result.load_pins] == [("r/A", "sky130_fd_sc_hd__buf_1")]
    least = result.total_capacitance[0]
    assert 0 < result.pin_capacitance[0] < least and 0 < result.wire_capacitance[0] < least

    # OpenSTA's check against the Liberty read here
    limit = annotation.min_capacitance(drawn, "ub_einvn_close_1")
    check = result.min_capacitance
    assert check.pin in result.drivers
    assert f"{check.limit * 1e12:.6f}" == f"{limit * 1e12:.6f}"
    rows = annotation.least_load(result, {"ub_einvn_close_1": limit})
    assert [row.pin for row in rows] == list(result.drivers)
    assert all(row.passed == check.met for row in rows)
    assert annotation.text(result, rows).count("passed" if check.met else "failed") == 8


# a design whose least load misses stands only while a pending row lists it

def test_verdict_passes_without_listing():
    rows = (annotation.LeastLoad("d1/Z", "ub_einvn_close_1", 26e-15, 5e-15, True),)
    assert annotation.verdict("m1_200_ub_einvn_close_1_x1", rows, []) == ("", True)


def test_verdict_miss_listed_and_not():
    from umbrellabus.pending import Row
    rows = (annotation.LeastLoad("d1/Z", "ub_ebufn_close_8", 40e-15, 47.8e-15, False),)
    listed = [Row("strap-min-capacitance:m1_200_ub_ebufn_close_8_x1", "least load 40 fF under 47.8 fF", 7)]
    assert annotation.verdict("m1_200_ub_ebufn_close_8_x1", rows, listed) == ("MISS, listed on line 7", True)
    assert annotation.verdict("m1_200_ub_ebufn_close_8_x2", rows, listed) == ("MISS, not listed", False)


def test_least_load_by_hand():
    # the committed run's least load is the SPEF's wiring, Z's off-state capacitance and buf_1's lighter A edge
    result = annotation.read_log(CASES_LOG.read_text(), "m1_200_ub_einvn_close_1_x1")
    wire = float(re.search(r"^\*D_NET bus (\S+)$", NOMINAL_SPEF.read_text(), re.MULTILINE).group(1)) * 1e-15
    group = kit.cell_group(kit.open_kit(), commands.TYPICAL, "sky130_fd_sc_hd__buf_1")
    pin = next(found for found in group.get_groups("pin") if found.args[0] == "A")
    receiver = min(float(pin["rise_capacitance"]), float(pin["fall_capacitance"])) * 1e-12
    driver = result.driver_pins[0].capacitance[0]
    assert driver == pytest.approx(1.965e-15, abs=1e-21)
    assert result.total_capacitance[0] == pytest.approx(wire + driver + receiver, abs=2e-18)
    assert result.total_capacitance[0] == pytest.approx(26.479e-15, abs=1e-21)
