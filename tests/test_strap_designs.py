import pytest

from umbrellabus.straps import designs
from umbrellabus.straps.commands import DRAWN_CELLS
from umbrellabus.straps.designs import StrapError, design, release_designs


@pytest.mark.parametrize("name, strap, cell, kind, count, enable", [
    ("m1_200_ub_einvn_close_1_x1", "m1_200", "ub_einvn_close_1", "einvn", 1, "TE_B"),
    ("m2_500_ub_einvp_far_2_x4", "m2_500", "ub_einvp_far_2", "einvp", 4, "TE"),
    ("m2_2000_ub_ebufn_close_8_x8", "m2_2000", "ub_ebufn_close_8", "ebufn", 8, "TE_B"),
    ("m1_200_ub_ebufn_far_4_x2", "m1_200", "ub_ebufn_far_4", "ebufn", 2, "TE_B"),
])
def test_design(name, strap, cell, kind, count, enable):
    found = design(name)
    assert (found.name, found.strap, found.cell, found.kind, found.count) == (
        name, designs.STRAPS[strap], cell, kind, count)
    assert found.enable == enable
    assert found.inverting == (kind != "ebufn")
    numbers = range(1, count + 1)
    assert found.ports() == ([f"A{k}" for k in numbers] + [f"{enable}{k}" for k in numbers]
                             + ["X", "VGND", "VPWR"])


def test_strap_geometry():
    assert designs.STRAPS["m1_200"] == designs.Strap("m1_200", "metal1", 200000, 140)
    assert designs.STRAPS["m2_500"].layer == "metal2"
    assert designs.STRAPS["m2_2000"].length == 2000000


@pytest.mark.parametrize("name, reason", [
    ("m3_100_ub_einvn_close_1_x1", "no strap m3_100"),
    ("m1_200_ub_einvn_close_1_x3", "3 drivers; a strap takes 1, 2, 4, 8"),
    ("m1_200_ub_einvn_close_1", "not a strap design name"),
    ("m1_200_ub_einvn_closer_1_x1", "not a strap design name"),
    ("m1_200_nokit_inv_1_x1", "not a strap design name"),
    ("", "not a strap design name"),
])
def test_refused(name, reason):
    with pytest.raises(StrapError, match=reason):
        design(name)


def test_release_designs():
    assert len(DRAWN_CELLS) == 20
    names = release_designs(DRAWN_CELLS)
    assert len(names) == 240
    assert len(set(names)) == 240
    assert {design(name).cell for name in names} == set(DRAWN_CELLS)
    assert {design(name).count for name in names} == set(designs.COUNTS)
    assert {design(name).strap.name for name in names} == set(designs.STRAPS)


def test_ci_designs_are_release_designs():
    assert set(designs.CI_DESIGNS) <= set(release_designs(DRAWN_CELLS))
