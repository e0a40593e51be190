import shutil
from pathlib import Path

import pytest

from umbrellabus import characterise as ch
from umbrellabus.reduce import commands, gate
from umbrellabus.straps import compare, stage
from umbrellabus.straps.designs import StrapError

CASES = Path(__file__).parent / "cases" / "straps"
NAME = "m1_200_ub_einvn_close_1_x1"
CORNER = "tt_025C_1v80"
FEMTO = 1e-15
# the driver's pin, its stronger and weaker output resistance, and the receiver's pin
PIN = 2.0 * FEMTO
DRIVES = (5000.0, 6000.0)
RECEIVER = 1.7 * FEMTO


def placed(tmp_path, text):
    path = stage.Paths(tmp_path).spef(NAME, 25.0)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def at_25(text):
    return text.replace('"TEMPERATURE MAGIC_NOMINAL"', '"TEMPERATURE 25"')


def committed():
    return (CASES / f"{NAME}_nominal.spef").read_text()


def job(tmp_path):
    return commands.Job(tmp_path, NAME, CORNER, PIN, DRIVES, RECEIVER)


def test_job_issues_its_forms_and_reduces_every_driver(tmp_path):
    placed(tmp_path, at_25(committed()))
    found = job(tmp_path)
    assert found.issued == ("elmore", "pi", "moments")
    assert list(found.reductions) == ["d1:Z"]
    assert found.loads == {"d1:Z": PIN, "r:A": RECEIVER}
    assert found.features.drive == DRIVES[0]
    reduction = found.reductions["d1:Z"]
    wire = sum(value for _, value in found.net.capacitors)
    assert reduction.elmore.total == pytest.approx(wire + RECEIVER)


def test_job_decks_hold_the_full_network_and_every_form(tmp_path):
    placed(tmp_path, at_25(committed()))
    found = job(tmp_path)
    driver = compare.read_subcircuit(CASES / "ub_einvn_close_1.spice", "ub_einvn_close_1")
    decks = found.decks(ch.make_setup(CORNER), driver)
    assert [deck.name for deck in decks] == [f"{NAME}_{CORNER}_d1_rise", f"{NAME}_{CORNER}_d1_fall"]
    for deck in decks:
        assert deck.text.startswith(f"* {NAME} at {CORNER}, driver d1:Z")
        assert len(deck.expects) == len(gate.COPIES) * 2 * len(gate.MEASURES)
        for copy in gate.COPIES:
            assert f"meas tran {copy}_r_a_delay" in deck.text
    assert "va a 0 pwl(0 0 " in decks[0].text and "va a 0 pwl(0 1.8 " in decks[1].text


def test_job_refuses_a_missing_spef(tmp_path):
    with pytest.raises(StrapError, match="no SPEF"):
        job(tmp_path)


def test_job_refuses_a_garbled_spef(tmp_path):
    placed(tmp_path, at_25(committed()).replace("*RES\n1 ", "*RES\n1 bus:x ", 1))
    with pytest.raises(StrapError, match="cannot read"):
        job(tmp_path)


def test_job_refuses_a_spef_of_another_temperature(tmp_path):
    placed(tmp_path, committed())
    with pytest.raises(StrapError, match="MAGIC_NOMINAL"):
        job(tmp_path)


def test_job_refuses_a_missing_driver_netlist(tmp_path):
    with pytest.raises(StrapError, match="no extracted netlist"):
        compare.read_subcircuit(tmp_path / "ub_einvn_close_1.spice", "ub_einvn_close_1")
    shutil.copy(CASES / "ub_einvn_close_1.spice", tmp_path / "other.spice")
    with pytest.raises(StrapError, match="no whole subcircuit"):
        compare.read_subcircuit(tmp_path / "other.spice", "ub_einvn_far_1")
