from pathlib import Path

import numpy as np

import pytest

from umbrellabus import candidates
from umbrellabus import cells as cellsmod
from umbrellabus import characterise as ch
from umbrellabus import kit as kitmod

from support import made_up_header, near

EINVN = "sky130_fd_sc_hd__einvn_1"
PORTS = ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z")


def setup():
    return ch.Setup(kitmod.Kit("sky130A", Path("nokit")), kitmod.corner("tt_025C_1v80"), made_up_header(), [])


def einvn():
    return cellsmod.Cell(EINVN, cellsmod.FUNCTIONS["einvn"], "einvn", 1, "far", Path(f"{EINVN}.spice"), PORTS)


def test_fixtures_cover_both_edges_and_every_setting():
    chosen = candidates.fixtures()
    held = [fixture for fixture in chosen if fixture.held is not None]
    pulled = [fixture for fixture in chosen if fixture.pull is not None]
    assert len(held) == 2 * len(candidates.SLEWS) * len(candidates.HELD_LEVELS)
    assert len(pulled) == 2 * len(candidates.SLEWS) * len(candidates.PULLS) * len(candidates.LOADS)
    assert {fixture.edge for fixture in chosen} == {"0Z", "1Z"}


def test_deck_holds_or_pulls_each_fixture():
    held = candidates.Fixture(True, 0.01e-9, held=0.5)
    pulled = candidates.Fixture(False, 0.01e-9, pull=10e3, load=10e-15)
    deck = candidates.deck(setup(), einvn(), [held, pulled], "probe")
    lines = deck.text.splitlines()
    assert lines[0].startswith(EINVN)
    first, second = deck.text.split("alter rheld = ")[1:]
    assert first.startswith("1\n") and "alter vheld = 0.9" in first
    # 0 to Z starts from a driven low, so einvn's A is high
    assert "alter va = 1.8" in first
    # the current counts as stopped at 20 percent of its driven value
    assert "let current_target_0 = 0.2 * driven_0" in first
    assert second.startswith("1e15\n") and "alter rpull = 10000" in second and "alter vpull = 0" in second
    assert "alter va = 0" in second
    # 1 to Z under the pull needs room for Z to fall 20 percent of 1.8 V, which is 0.36 V
    assert "if start_1 > 0.36" in second and "voltage_target_1 = start_1 + -0.36" in second
    assert "voltage_0" not in deck.text
    assert deck.expects == ["driven_0", "start_0", "current_0", "driven_1", "start_1", "current_1"]


def test_spread_groups_by_edge_and_slew():
    rows = [(candidates.Fixture(True, 1e-11, held=0.25), -1e-4, 0.45, 30e-12, None),
            (candidates.Fixture(True, 1e-11, held=0.75), -1e-4, 1.35, 34e-12, None),
            (candidates.Fixture(True, 1e-11, pull=2e3, load=1e-15), -1e-4, 1.4, 40e-12, 20e-12),
            (candidates.Fixture(True, 1e-11, pull=5e4, load=1e-15), -1e-4, 0.1, 300e-12, None)]
    assert candidates.spread(rows, "held") == {("0Z", 1e-11): [30e-12, 34e-12]}
    assert candidates.spread(rows, "current") == {("0Z", 1e-11): [40e-12, 300e-12]}
    assert candidates.spread(rows, "voltage") == {("0Z", 1e-11): [20e-12, None]}
    text = candidates.text(EINVN, rows)
    assert "30.0 to     34.0" in text and "20.0 to     20.0 1n" in text


@pytest.mark.spice
def test_held_current_is_the_one_candidate_free_of_its_fixture(tmp_path):
    kit_setup = ch.make_setup("tt_025C_1v80")
    netlist = Path(__file__).resolve().parents[1] / "build" / "extracted" / f"{EINVN}.spice"
    cell = cellsmod.load(EINVN, netlist)
    rows = candidates.measure(kit_setup, cell, tmp_path)
    held = candidates.spread(rows, "held")[("0Z", 0.01e-9)]
    pulled = candidates.spread(rows, "current")[("0Z", 0.01e-9)]
    assert max(held) - min(held) < 5e-12
    assert max(pulled) - min(pulled) > 100e-12


def test_roughness_finds_a_jump_and_passes_a_straight_line():
    slews = np.geomspace(10e-12, 1500e-12, 8)
    straight = 20e-12 - 0.1 * slews
    jumped = straight.copy()
    jumped[4:] -= 20e-12
    rough = candidates.roughness(slews, np.column_stack([straight, jumped]))
    assert rough[0] < 1e-20
    # each point beside the jump lies off the line through its neighbours by the jump times a share of their span
    before = (slews[3] - slews[2]) / (slews[4] - slews[2])
    after = (slews[5] - slews[4]) / (slews[5] - slews[3])
    assert after > before
    assert rough[1] == near(20e-12 * after, rel=1e-9)


def test_scan_text_in_picoseconds():
    times = np.zeros((4, len(candidates.SCAN_FRACTIONS)))
    times[2:, 1] = -3e-12
    text = candidates.scan_text({EINVN: ([1.0, 2.0, 3.0, 4.0], {True: times, False: np.zeros_like(times)})})
    rows = text.splitlines()[2:]
    # a 3 ps step between the middle points leaves each 1.5 ps off the line through its neighbours
    assert rows[0].split()[1:4] == ["0Z", "0.0", "1.5"]
    assert rows[1].split()[1:4] == ["1Z", "0.0", "0.0"]
