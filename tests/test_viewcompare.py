import copy

import pytest

from umbrellabus import characterise as ch
from umbrellabus import cli, viewcompare
from umbrellabus.characterise import Arc, CellModel, Table
from umbrellabus.kitcompare import CompareError

from support import near

CORNER = "tt_025C_1v80"
PINS = {"combinational": "A", "three_state_enable": "TE_B", "three_state_disable": "TE_B"}
JUDGED = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DISABLE = ("cell_rise", "cell_fall")

# corners all differ, in ns and pF
BASE = Table([0.02, 0.42], [0.004, 0.024], [[0.030, 0.050], [0.090, 0.170]])
WIDE = Table([0.02, 0.12, 0.42], [0.004, 0.009, 0.024],
             [[0.030, 0.036, 0.050], [0.044, 0.052, 0.070], [0.090, 0.110, 0.170]])
# only (0.22, 0.014) lies inside WIDE, a third into its last interval on both axes
NARROW = Table([0.01, 0.22], [0.002, 0.014], [[0.020, 0.026], [0.070, 0.080]])


def cell(name="ub_einvn_close_1", table=BASE, corner=CORNER, **tables):
    # one table throughout, or another per "timing_type__name"
    arcs = []
    for timing_type, pin in PINS.items():
        names = DISABLE if timing_type == "three_state_disable" else JUDGED
        found = {name: tables.get(f"{timing_type}__{name}", table) for name in names}
        arcs.append(Arc(pin, timing_type, "negative_unate", found))
    return CellModel(name, corner, 0.0, "(!A)", "(!TE_B)", "TE_B", {}, {}, {}, arcs)


def scaled(shares):
    return Table(BASE.slews, BASE.loads,
                 [[value * (1 + share / 100) for value, share in zip(row, shares_row)]
                  for row, shares_row in zip(BASE.values, shares)])


def by_table(differences):
    return {(difference.arc, difference.table): difference for difference in differences}


@pytest.mark.parametrize("compare, first, second", [
    (viewcompare.view_difference, "ub_einvn_close_1", "ub_einvn_close_1"),
    (viewcompare.own_arrangement_difference, "ub_einvn_close_1", "ub_einvn_far_1"),
])
def test_one_point_by_hand(compare, first, second):
    expected = (4 * 0.052 + 2 * 0.110 + 2 * 0.070 + 0.170) / 9
    assert expected == near(0.082)
    differences = compare(cell(first, NARROW), cell(second, WIDE))
    assert len(differences) == 10
    for difference in differences:
        assert difference.points == 1
        if difference.arc == "three_state_disable":
            assert (difference.median, difference.worst, difference.unit) == (near(2.0), near(2.0), "ps")
        else:
            assert (difference.median, difference.worst, difference.unit) == (near(2.5), near(2.5), "%")


@pytest.mark.parametrize("shares, worst_pct, median_ps, worst_ps", [
    ([[0.0, -5.0], [3.0, 1.0]], -5.0, 0.85, 2.7),
    ([[0.0, 3.0], [-5.0, 1.0]], -5.0, 0.75, -4.5),
    ([[0.0, 5.0], [-3.0, 1.0]], 5.0, 0.85, -2.7),
    ([[0.0, -3.0], [5.0, 1.0]], 5.0, 0.85, 4.5),
])
def test_worst_keeps_its_sign_in_either_order(shares, worst_pct, median_ps, worst_ps):
    differences = by_table(viewcompare.view_difference(cell(), cell(table=scaled(shares))))
    for (arc, _), difference in differences.items():
        assert difference.points == 4
        if arc == "three_state_disable":
            assert (difference.median, difference.worst) == (near(median_ps), near(worst_ps))
            assert difference.worst_ps == near(worst_ps)
        else:
            assert (difference.median, difference.worst) == (near(0.5), near(worst_pct))
            # the worst in ps may lie at another point than the worst in percent
            assert difference.worst_ps == near(worst_ps)


def test_disable_in_ps_takes_a_zero_reference():
    zero = Table(BASE.slews, BASE.loads, [[0.030, 0.0], [0.090, 0.170]])
    reference = cell(three_state_disable__cell_fall=zero)
    difference = by_table(viewcompare.view_difference(reference, cell()))["three_state_disable", "cell_fall"]
    assert (difference.worst, difference.unit) == (near(50.0), "ps")

    with pytest.raises(CompareError, match="combinational cell_rise is zero at 0.02, 0.024"):
        viewcompare.view_difference(cell(combinational__cell_rise=zero), cell())


@pytest.mark.parametrize("last_slew, points", [(0.42, 1), (0.42 * (1 + 1e-6), 0)])
def test_point_at_and_just_past_the_other_index(last_slew, points):
    reference = cell(table=Table([0.01, last_slew], NARROW.loads, NARROW.values))
    if points:
        assert {d.points for d in viewcompare.view_difference(reference, cell(table=WIDE))} == {points}
    else:
        with pytest.raises(CompareError, match="no index point inside"):
            viewcompare.view_difference(reference, cell(table=WIDE))


def renamed(model):
    model.cell = "ub_einvn_close_2"


def moved(model):
    model.corner = "ss_100C_1v60"


def repinned(model):
    model.arcs[1].related_pin = "TE"


def without_disable(model):
    del model.arcs[2]


def doubled(model):
    model.arcs.append(copy.deepcopy(model.arcs[0]))


def unknown_arc(model):
    model.arcs.append(Arc("A", "hold_rising", "non_unate", {}))


def without_table(model):
    del model.arcs[0].tables["rise_transition"]


def heavier(model):
    model.arcs[0].tables["cell_fall"] = Table(BASE.slews, [0.03, 0.05], BASE.values)


def garbled(model):
    model.arcs[1].tables["cell_rise"] = Table(BASE.slews, BASE.loads, [[0.030, 0.050], [0.090]])


@pytest.mark.parametrize("change, message", [
    (renamed, "not two views of one cell"),
    (moved, "at tt_025C_1v80 and ss_100C_1v60"),
    (repinned, "three_state_enable arcs start at TE_B and TE"),
    (without_disable, "has 0 three_state_disable arcs"),
    (doubled, "has 2 combinational arcs"),
    (unknown_arc, "hold_rising, which are not compared"),
    (without_table, "combinational has no rise_transition"),
    (heavier, "combinational cell_fall has no index point inside"),
    (garbled, "three_state_enable cell_rise has values"),
])
def test_mismatched_views_fail(change, message):
    other = cell()
    change(other)
    with pytest.raises(CompareError, match=message):
        viewcompare.view_difference(cell(), other)


@pytest.mark.parametrize("close, far, corner", [
    ("ub_einvn_close_1", "ub_einvn_far_2", CORNER),
    ("ub_einvn_close_1", "ub_ebufn_far_1", CORNER),
    ("ub_einvn_far_1", "ub_einvn_close_1", CORNER),
    ("ub_einvn_close_1", "sky130_fd_sc_hd__einvn_1", CORNER),
    ("ub_einvn_close_1", "ub_einvn_far_1", "ss_100C_1v60"),
])
def test_mismatched_pair_fails(close, far, corner):
    with pytest.raises(CompareError):
        viewcompare.own_arrangement_difference(cell(close), cell(far, corner=corner))


def test_arrangement_at_a_corner_without_kit_tables():
    differences = viewcompare.own_arrangement_difference(
        cell("ub_einvn_close_1", corner="tt_150C_1v80"),
        cell("ub_einvn_far_1", table=scaled([[0.0, -5.0], [3.0, 1.0]]), corner="tt_150C_1v80"))
    assert [d.unit for d in differences] == ["%"] * 8 + ["ps"] * 2
    assert differences[0].worst == near(-5.0)


def test_pairs_list_the_unpaired_close_cells():
    names = ["ub_einvn_close_1", "ub_einvn_far_1", "ub_einvn_close_4", "ub_ebufn_far_8", "sky130_fd_sc_hd__einvn_1"]
    assert viewcompare.pairs(names) == ([("ub_einvn_close_1", "ub_einvn_far_1")], ["ub_einvn_close_4"])


def test_texts():
    differences = viewcompare.view_difference(cell(), cell(table=scaled([[0.0, -5.0], [3.0, 1.0]])))
    lines = viewcompare.view_text(differences, "plain", "extracted", "umbrellabus compare-views").splitlines()
    assert "(umbrellabus compare-views)" in lines[0]
    assert len(lines) == 2 + 10
    row = lines[2].split()
    assert row[:7] == ["ub_einvn_close_1", "combinational", "cell_rise", "4", "+0.5", "-5.0", "%"]
    assert row[7] == "+2.7"
    assert lines[-1].split()[:4] + lines[-1].split()[-3:-1] == ["ub_einvn_close_1", "three_state_disable",
                                                                "cell_fall", "4", "+2.7", "ps"]

    pair = viewcompare.own_arrangement_difference(cell("ub_einvn_close_1"), cell("ub_einvn_far_1"))
    lines = viewcompare.arrangement_text(pair, ["ub_einvn_close_4"], "umbrellabus compare-arrangements").splitlines()
    assert lines[2].split()[:2] == ["ub_einvn_close_1", "ub_einvn_far_1"]
    assert lines[-2:] == ["close cells with no far cell in the record, not compared", "ub_einvn_close_4"]

    with pytest.raises(CompareError, match="no view differences"):
        viewcompare.view_text([], "plain", "extracted", "umbrellabus compare-views")
    with pytest.raises(CompareError, match="no arrangement differences"):
        viewcompare.arrangement_text([], ["ub_einvn_close_4"], "umbrellabus compare-arrangements")


# command line on records written to a temporary build

def record(build, set_name, models):
    ch.save({model.cell: model for model in models}, build / "characterise" / f"{set_name}_{CORNER}.json")


def run(build, *arguments):
    return cli.main([*arguments, "--corner", CORNER, "--build", str(build)])


def test_compare_views_command(tmp_path, capsys):
    record(tmp_path, "plain", [cell("ub_einvn_close_1"), cell("ub_einvn_far_1")])
    record(tmp_path, "plain-ci", [cell("ub_einvn_far_1", table=scaled([[0.0, -5.0], [3.0, 1.0]])),
                                  cell("ub_einvn_close_1"), cell("ub_ebufn_close_1")])
    assert run(tmp_path, "compare-views", "--set", "plain", "--against", "plain-ci") == 0
    written = (tmp_path / "viewcompare" / f"plain_against_plain-ci_{CORNER}.txt").read_text()
    assert written == capsys.readouterr().out
    assert "compare-views --set plain --against plain-ci" in written
    assert len(written.splitlines()) == 2 + 20

    # a cell of the set that the other record lacks
    assert run(tmp_path, "compare-views", "--set", "plain-ci", "--against", "plain") == 2
    assert "has no model of ub_ebufn_close_1" in capsys.readouterr().err


def test_compare_arrangements_command(tmp_path, capsys):
    record(tmp_path, "plain", [cell("ub_einvn_close_1"), cell("ub_einvn_far_1"), cell("ub_einvn_close_4")])
    assert run(tmp_path, "compare-arrangements", "--set", "plain") == 0
    written = (tmp_path / "viewcompare" / f"arrangements_plain_{CORNER}.txt").read_text()
    assert written == capsys.readouterr().out
    assert written.splitlines()[-1] == "ub_einvn_close_4"

    record(tmp_path, "plain", [cell("ub_einvn_close_1"), cell("ub_einvn_far_4")])
    assert run(tmp_path, "compare-arrangements", "--set", "plain") == 2
    assert "holds no close cell with its far cell" in capsys.readouterr().err
