import re
from pathlib import Path

import pytest

from umbrellabus import characterise as ch
from umbrellabus import kit
from umbrellabus import spice
from umbrellabus.sta import bus, playback
from umbrellabus.sta.playback import Parked, PlaybackError
from umbrellabus.straps.designs import RECEIVER

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NAME = "m1_200_ub_einvn_close_1_x8_tt_025C_1v80_d1_low_rise"
VIEW = CASES / "playback" / NAME
DECK = VIEW / "path_0.01.sp_1.sp"
STUBS = VIEW / "path_0.01.sp_1.subckt"
PLAYED = VIEW / "deck_10ps.sp"
LOG = VIEW / "bus_dmp_ceff_elmore.log"
LIBRARY = CASES / "findings" / "drawn-ci_tt_025C_1v80_ub_einvn_far_1.lib"
CELL = "ub_einvn_close_1"
NETLISTS = {CELL: CASES / "straps" / f"{CELL}.spice", RECEIVER: CASES / "playback" / f"{RECEIVER}.spice"}
# the view's parked capacitance, on the node that views.spef_text gave each of d2 to d8
PARKED_FF = 1.96488
PARKED = [Parked(number, f"bus:{27 + number}", PARKED_FF * 1e-15) for number in range(2, 9)]
LEVELS = (0.0, "TE_B", 1.8)
FEMTO = 1e-15


def body_of(tmp_path, text=None, parked=PARKED):
    # the committed deck, or an edit of it beside the committed stub file
    deck = DECK
    if text is not None:
        deck = tmp_path / DECK.name
        deck.write_text(text)
        (tmp_path / STUBS.name).write_text(STUBS.read_text())
    return playback.netlist_body(deck, deck.parent / STUBS.name, NETLISTS, parked, CELL, LEVELS)


def edited(old, new):
    text = DECK.read_text()
    assert old in text
    return text.replace(old, new, 1)


def stage(body, name):
    lines = body.splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    last = next(index for index in range(first, len(lines)) if lines[index] == ".ends")
    return lines[first:last + 1]


# ports

def test_stub_ports_match_the_netlist_in_its_order():
    stubs = playback.read_stubs(STUBS)
    assert stubs[CELL] == ("A", "TE_B", "Z", "VGND", "VNB", "VPB", "VPWR")
    assert playback.matched_ports(CELL, stubs[CELL], NETLISTS[CELL]) == ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR",
                                                                        "Z"]


def test_stub_whose_ports_differ_fails():
    stub = ("A", "EN", "Z", "VGND", "VNB", "VPB", "VPWR")
    with pytest.raises(PlaybackError, match="the stub alone EN, the netlist alone TE_B"):
        playback.matched_ports(CELL, stub, NETLISTS[CELL])


def test_stub_with_a_port_twice_fails():
    stub = ("A", "TE_B", "Z", "VGND", "VNB", "VPB", "VPWR", "A")
    with pytest.raises(PlaybackError, match="the stub of ub_einvn_close_1 has the ports A TE_B"):
        playback.matched_ports(CELL, stub, NETLISTS[CELL])


def test_stub_of_a_cell_without_netlist_fails():
    with pytest.raises(PlaybackError, match=f"no extracted netlist is given for the stub {RECEIVER}"):
        playback.netlist_body(DECK, STUBS, {CELL: NETLISTS[CELL]}, PARKED, CELL, LEVELS)


def test_instance_lines_follow_the_netlist_port_order(tmp_path):
    body, _, _ = body_of(tmp_path)
    lines = body.splitlines()
    assert "xd1 d1__A d1__TE_B d1__VGND d1__VNB d1__VPB d1__VPWR d1__Z ub_einvn_close_1" in lines
    assert f"xr r__A r__VGND r__VNB r__VPB r__VPWR r__X {RECEIVER}" in lines


# parked drivers

def test_each_parked_capacitor_is_replaced_by_its_driver(tmp_path):
    body, rails, placed = body_of(tmp_path)
    assert placed == list(range(2, 9))
    assert rails == ["vpark_vpwr park_vpwr 0 {vdd}", "vpark_vgnd park_vgnd 0 0"]
    lines = body.splitlines()
    for entry in PARKED:
        node = f"bus_{27 + entry.number}"
        assert not [line for line in lines if line.startswith("C") and line.split()[1] == node]
        instances = [line for line in lines if line.split()[:1] == [f"xpark{entry.number}"]]
        assert instances == [f"xpark{entry.number} park{entry.number}_a park{entry.number}_enable park_vgnd park_vgnd "
                             f"park_vpwr park_vpwr {node} {CELL}"]
    assert len([line for line in lines if re.match(r"^C\d+ ", line)]) == 34 - len(PARKED)
    assert len([line for line in lines if line.startswith("xpark")]) == len(PARKED)


@pytest.mark.parametrize("share, matched", [(0.99e-3, True), (1.01e-3, False), (-0.99e-3, True), (-1.01e-3, False)])
def test_parked_capacitance_against_the_printed_digits(tmp_path, share, matched):
    # write_path_spice prints 1.965e-15 for the view's 1.96488 fF
    parked = [Parked(2, "bus:29", 1.965e-15 * (1 + share))]
    if matched:
        assert body_of(tmp_path, parked=parked)[2] == [2]
    else:
        with pytest.raises(PlaybackError, match="holds no capacitor of .* on bus:29 for parked driver d2"):
            body_of(tmp_path, parked=parked)


@pytest.mark.parametrize("entry", [Parked(2, "bus:29", 2.5 * FEMTO), Parked(2, "bus:99", PARKED_FF * FEMTO),
                                   Parked(2, "bus:28", PARKED_FF * FEMTO)])
def test_capacitor_that_the_deck_lacks_fails(tmp_path, entry):
    with pytest.raises(PlaybackError, match=f"on {entry.node} for parked driver d2"):
        body_of(tmp_path, parked=[entry])


def test_zero_capacitance_joins_its_stage(tmp_path):
    # write_path_spice leaves a capacitor of 0 F out, so the deck has none on bus:29
    text = edited("C21 bus:29 0 1.965e-15\n", "")
    parked = [Parked(2, "bus:29", 0.0)] + PARKED[1:]
    body, _, placed = body_of(tmp_path, text, parked)
    assert sorted(placed) == list(range(2, 9))
    lines = stage(body, "stage2")
    joined = [line for line in lines if line.startswith("xpark2 ")]
    assert joined == [f"xpark2 park2_a park2_enable park_vgnd park_vgnd park_vpwr park_vpwr bus_29 {CELL}"]
    assert lines[-5:] == ["* parked driver d2", joined[0], "vpark2_a park2_a 0 0", "vpark2_enable park2_enable 0 1.8",
                          ".ends"]
    assert not [line for line in body.splitlines() if line.startswith("C") and " bus_29 " in line]


def test_zero_capacitance_on_a_node_no_stage_reaches_fails(tmp_path):
    with pytest.raises(PlaybackError, match="no stage of the deck reaches bus:99"):
        body_of(tmp_path, parked=[Parked(2, "bus:99", 0.0)])


# deck checks

def test_deck_with_two_transient_lines_fails(tmp_path):
    text = edited(".tran 1e-13 3.86e-09\n", ".tran 1e-13 3.86e-09\n.tran 1e-13 3.86e-09\n")
    with pytest.raises(PlaybackError, match="holds 2 .tran lines, not one"):
        body_of(tmp_path, text)


def test_deck_without_transient_line_fails(tmp_path):
    with pytest.raises(PlaybackError, match="holds 0 .tran lines, not one"):
        body_of(tmp_path, edited(".tran 1e-13 3.86e-09\n", ""))


def test_deck_without_the_title_line_fails(tmp_path):
    with pytest.raises(PlaybackError, match="title line"):
        body_of(tmp_path, edited("* Path from A1 v to X ^\n", ""))


def test_deck_that_includes_another_stub_file_fails(tmp_path):
    with pytest.raises(PlaybackError, match="not a model file and the stub file"):
        body_of(tmp_path, edited('.include "path_0.01.sp_1.subckt"', '.include "other.subckt"'))


def test_absent_deck_fails(tmp_path):
    with pytest.raises(PlaybackError, match="wrote no deck"):
        playback.netlist_body(tmp_path / "path_0.01.sp_1.sp", STUBS, NETLISTS, PARKED, CELL, LEVELS)


def test_node_names_made_safe():
    assert playback.safe("R10 d1/Z bus:1 4.454e+00") == "R10 d1__Z bus_1 4.454e+00"
    assert playback.safe("xstage2 d1/A d1/Z r/A stage2") == "xstage2 d1__A d1__Z r__A stage2"
    assert playback.safe("+1.667e-11 0.000e+00") == "+1.667e-11 0.000e+00"


def test_body_holds_no_unsafe_node(tmp_path):
    body, _, _ = body_of(tmp_path)
    elements = [line for line in body.splitlines() if line and not line.startswith((".include", "*"))]
    assert elements and not [line for line in elements if "/" in line or ":" in line]


# the played deck

@pytest.fixture(scope="module")
def played(tmp_path_factory):
    # the committed write_path_spice deck played back as the CI run played it, and run in ngspice
    setup = ch.make_setup("tt_025C_1v80")
    report = bus.read_log(LOG.read_text(), kit.read_header(LIBRARY), CELL, "dmp_ceff_elmore",
                          [10e-12, 282.311e-12])[10e-12]
    levels = (setup.level(False), "TE_B", setup.level(True))
    body, rails, _ = playback.netlist_body(DECK, STUBS, NETLISTS, PARKED, CELL, levels)
    stop = 3 * (report.path.arrival + report.path.point("r/A").slew)
    deck = playback.deck(f"{NAME}_10ps", setup, body, rails, "rise", "fall", 1, stop)
    values = spice.run(deck, tmp_path_factory.mktemp("played") / "run_10ps")
    return deck, playback.readings(values, setup.header.slew_derate)


def test_played_deck_is_the_committed_one(played):
    deck, _ = played
    netlist = re.compile(r"^\.include \S+/(ub_einvn_close_1|sky130_fd_sc_hd__buf_1)\.spice$", re.MULTILINE)
    assert netlist.sub(r".include \1", deck.text) == netlist.sub(r".include \1", PLAYED.read_text())


def test_measured_arrival_is_the_sum_of_the_stages(played):
    _, measured = played
    summed = measured["z_delay"] + measured["wire_delay"] + measured["receiver_delay"]
    assert measured["arrival"] == pytest.approx(summed, rel=0, abs=1e-15)
    assert min(measured[name] for name in ("z_delay", "wire_delay", "receiver_delay")) > 0
