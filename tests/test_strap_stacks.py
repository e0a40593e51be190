import pytest

from umbrellabus.straps import stacks
from umbrellabus.straps.designs import StrapError

ONE = "m1_200_ub_einvn_close_1_x1"
EIGHT = "m1_200_ub_einvn_close_1_x8"
FEMTO = 1e-15


def pair(wire_eight, shapes_one=20 * FEMTO, shapes_eight=25 * FEMTO):
    return stacks.Pair(ONE, EIGHT, 10 * FEMTO, wire_eight, shapes_one, shapes_eight)


# verdict

def test_fewer_than_one_driver():
    assert not pair(9.999 * FEMTO).passed


def test_no_more_than_one_driver():
    assert pair(10 * FEMTO).passed


def test_equal_to_stacks():
    # the same subtraction on both sides, so the two differences are equal to the last bit
    found = stacks.Pair(ONE, EIGHT, 10 * FEMTO, 13 * FEMTO, 10 * FEMTO, 13 * FEMTO)
    assert found.difference == found.stacks
    assert found.passed


def test_just_past_stacks():
    assert not stacks.Pair(ONE, EIGHT, 10 * FEMTO, 13.001 * FEMTO, 10 * FEMTO, 13 * FEMTO).passed


def test_inside_stacks():
    found = pair(12 * FEMTO)
    assert found.difference == pytest.approx(2 * FEMTO, rel=1e-9, abs=0)
    assert found.stacks == pytest.approx(5 * FEMTO, rel=1e-9, abs=0)
    assert found.passed


# pairs

@pytest.mark.parametrize("names", [
    [ONE, EIGHT, "m2_2000_ub_einvn_far_1_x8", "m2_2000_ub_einvn_far_1_x1"],
    ["m2_2000_ub_einvn_far_1_x1", EIGHT, "m2_2000_ub_einvn_far_1_x8", ONE],
    [EIGHT, "m1_200_ub_einvn_close_1_x2", "m2_2000_ub_einvn_far_1_x8", ONE, "m2_2000_ub_einvn_far_1_x1",
     "m2_2000_ub_einvp_far_1_x1", "m1_200_ub_einvn_close_1_x4"],
])
def test_pairs(names):
    assert stacks.pairs(names) == [(ONE, EIGHT), ("m2_2000_ub_einvn_far_1_x1", "m2_2000_ub_einvn_far_1_x8")]


@pytest.mark.parametrize("names", [
    [ONE], [EIGHT], [ONE, "m1_200_ub_einvn_close_1_x4"], [ONE, "m2_2000_ub_einvn_close_1_x8"],
    [ONE, "m1_200_ub_einvp_close_1_x8"], [],
])
def test_no_pair(names):
    with pytest.raises(StrapError, match="no design with one driver has its eight-driver design"):
        stacks.pairs(names)


def test_pairs_refuse_garbled_name():
    with pytest.raises(StrapError, match="not a strap design name"):
        stacks.pairs([ONE, EIGHT, "m1_200_nokit_inv_1_x8"])


# report

def test_text():
    lines = stacks.text([pair(12 * FEMTO), pair(9.999 * FEMTO)], "umbrellabus check-stacks").splitlines()
    assert len(lines) == 4
    assert lines[2].split() == [ONE, "10.000", EIGHT, "12.000", "2.000", "5.000", "pass"]
    assert lines[3].split() == [ONE, "10.000", EIGHT, "9.999", "-0.001", "5.000", "MISS"]


def test_text_empty():
    with pytest.raises(StrapError, match="no pair to report"):
        stacks.text([], "umbrellabus check-stacks")


def test_listed_miss():
    from umbrellabus.pending import Row
    miss = stacks.Pair("m1_200_ub_ebufn_close_8_x1", "m1_200_ub_ebufn_close_8_x8", 22.532e-15, 24.541e-15,
                       22.6e-15, 24.558e-15)
    assert not miss.passed
    assert stacks.key(miss) == "strap-stacks:m1_200_ub_ebufn_close_8_x8"
    row = Row("strap-stacks:m1_200_ub_ebufn_close_8_x8", "over by 0.050 fF", 7)
    assert row.covers(stacks.key(miss))
    assert stacks.verdict(miss, row) == "MISS (listed, line 7)"
    assert stacks.verdict(miss, None) == "MISS"
    text = stacks.text([miss], "test", {miss.eight: row})
    assert text.splitlines()[-1].endswith("MISS (listed, line 7)")
