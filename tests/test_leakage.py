import math
from pathlib import Path

import pytest

from umbrellabus import cells as cellsmod
from umbrellabus import characterise as ch
from umbrellabus import cli
from umbrellabus import spice
from umbrellabus.characterise import CharacteriseError

from support import near

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
TT = "tt_025C_1v80"
PICO = 1e-12
KNOWN = 0.4 * PICO
STATES = ("on_a0", "off_a0_z0", "off_a0_z1", "on_a1", "off_a1_z0", "off_a1_z1")


# convergence judging

def values(current, tighter):
    found = {}
    for tag in STATES:
        found[f"leakage_{tag}"] = current
        found[f"leakage_{tag}{ch.TIGHTER}"] = tighter
    return found


def states():
    return {tag: None for tag in STATES}


def read(current, tighter):
    cell = cellsmod.Cell("leak_resistor", cellsmod.FUNCTIONS["einvn"], "einvn", 1, "far", Path("none"), ())
    return ch.read_leakage(cell, values(current, tighter), states(), 1.8)


@pytest.mark.parametrize("current", [0.9901 * PICO, 1.0099 * PICO])
def test_move_inside_one_percent_passes(current):
    leakage = read(current, 1.0 * PICO)
    assert leakage == near({tag: current * 1.8 for tag in STATES})


@pytest.mark.parametrize("current", [0.9899 * PICO, 1.0101 * PICO])
def test_move_past_one_percent_fails(current):
    with pytest.raises(CharacteriseError, match="moves by 1.01 percent when abstol is ten times tighter"):
        read(current, 1.0 * PICO)


def test_one_moving_state_fails_the_cell():
    found = values(1.0 * PICO, 1.0 * PICO)
    found[f"leakage_off_a1_z1{ch.TIGHTER}"] = 1.02 * PICO
    cell = cellsmod.Cell("leak_resistor", cellsmod.FUNCTIONS["einvn"], "einvn", 1, "far", Path("none"), ())
    with pytest.raises(CharacteriseError, match="state off_a1_z1"):
        ch.read_leakage(cell, found, states(), 1.8)


def test_missing_tighter_value_fails():
    found = values(1.0 * PICO, 1.0 * PICO)
    del found[f"leakage_on_a1{ch.TIGHTER}"]
    cell = cellsmod.Cell("leak_resistor", cellsmod.FUNCTIONS["einvn"], "einvn", 1, "far", Path("none"), ())
    with pytest.raises(KeyError):
        ch.read_leakage(cell, found, states(), 1.8)


@pytest.mark.parametrize("current, tighter", [(math.nan, PICO), (PICO, math.inf), (PICO, 0.0), (-PICO, -PICO)])
def test_garbled_current_fails(current, tighter):
    with pytest.raises(CharacteriseError, match="is not a leakage current"):
        ch.leakage_move(current, tighter)


# deck

def test_leakage_steps_tighten_abstol_before_each_pass():
    cell = cellsmod.Cell("leak_resistor", cellsmod.FUNCTIONS["einvn"], "einvn", 1, "far", Path("none"),
                         ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"))
    setup = ch.make_setup(TT)
    steps, expects, found = ch.leakage_steps(setup, cell)
    assert tuple(found) == STATES
    assert steps[0] == "option abstol=1e-16" and steps[7] == "option abstol=1e-17"
    assert expects == [f"leakage_{tag}" for tag in STATES] + [f"leakage_{tag}{ch.TIGHTER}" for tag in STATES]


# a known current below the default abstol

def resistor(name):
    return cellsmod.Cell(name, cellsmod.FUNCTIONS["einvn"], "einvn", 1, "far", CASES / "leak_resistor.spice",
                         ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"))


def measured(name, tmp_path):
    setup = ch.make_setup(TT)
    deck, found = ch.leakage_deck(setup, resistor(name))
    result = spice.run(deck, tmp_path / deck.name)
    return ch.read_leakage(resistor(name), result, found, setup.vdd), setup.vdd


def test_known_current_is_measured_within_one_percent(tmp_path):
    leakage, vdd = measured("leak_resistor", tmp_path)
    for tag in STATES:
        assert ch.leakage_move(leakage[tag] / vdd, KNOWN) < ch.LEAKAGE_AGREEMENT
        assert leakage[tag] / vdd == near(KNOWN, rel=1e-3)


def test_current_just_past_one_percent_is_caught(tmp_path):
    leakage, vdd = measured("leak_resistor_past", tmp_path)
    for tag in STATES:
        assert ch.leakage_move(leakage[tag] / vdd, KNOWN) >= ch.LEAKAGE_AGREEMENT


# the kit sample

def test_kit_sample_leakage_converges(tmp_path):
    setup = ch.make_setup(TT)
    cells = [cellsmod.load(name, ROOT / "build" / "extracted" / f"{name}.spice") for name in cli.KIT_SAMPLE]
    rows = ch.leakage_convergence(setup, cells, tmp_path)
    assert len(rows) == len(cli.KIT_SAMPLE) * len(STATES)
    for row in rows:
        assert row["move"] < ch.LEAKAGE_AGREEMENT, f"{row['cell']} {row['state']} moves {100 * row['move']:.3f}%"
