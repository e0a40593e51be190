import argparse
import math
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from umbrellabus import characterise, checks, cli, kit, kitcompare
from umbrellabus.characterise import Arc, CellModel, Table
from umbrellabus.kitcompare import CompareError, ShippedEntry

from support import near

CASES = Path(__file__).parent / "cases" / "closekit"
PINS = {"combinational": "A", "three_state_enable": "TE_B", "three_state_disable": "TE_B"}
# the own first load sits above the kit's first, so each table skips its two points at 0.002 pF
OWN_LOADS = [0.0035, 0.03, 0.05]


def kit_text(name="kit_einvn_1.lib"):
    return (CASES / name).read_text()


def kit_group(text=None):
    return parse_liberty(text or kit_text()).get_groups("cell")[0]


def replaced(old, new):
    text = kit_text()
    # the first occurrence, which is in the combinational arc
    assert old in text
    return kit_group(text.replace(old, new, 1))


def kit_tables():
    group = kit_group()
    found = {}
    for timing_type, pin in PINS.items():
        timing = kitcompare.kit_arc(group, pin, timing_type)
        names = kitcompare.DISABLE_TABLES if timing_type == "three_state_disable" else kitcompare.JUDGED_TABLES
        found[timing_type] = {name: kitcompare.kit_table(timing, name, "kit") for name in names}
    return found


def model(cell, shares=None, tables=None):
    # own tables on the kit's grid but for the first load, each entry off the kit's by its share in percent
    shares = shares or [[0.0, 0.0, 0.0], [0.0, 0.0, 0.0]]
    arcs = []
    for timing_type, kit in kit_tables().items():
        own = {}
        for name, table in kit.items():
            values = [[value * (1 + share / 100) for value, share in zip(row, shares_row)]
                      for row, shares_row in zip(table.values, shares)]
            own[name] = Table(list(table.slews), list(OWN_LOADS), values)
        own.update((tables or {}).get(timing_type, {}))
        arcs.append(Arc(PINS[timing_type], timing_type, "negative_unate", own))
    return CellModel(cell, "tt_025C_1v80", 0.0, "(!A)", "(!TE_B)", "TE_B", {}, {}, {}, arcs)


def entry(error_pct, table="cell_rise"):
    return ShippedEntry("ub_einvn_close_1", "combinational", table, 0.01, 0.03, 100.0, 100.0 + error_pct, error_pct)


# against the kit's shipped tables

@pytest.mark.parametrize("middle, failing", [(25.01, ["ub_einvn_close_1"]), (24.99, [])])
def test_median_just_past_and_under_the_limit(middle, failing):
    # each table compares 10, the middle twice and 40 percent, signs mixed
    shares = [[0.0, -10.0, middle], [0.0, -middle, 40.0]]
    entries, skipped = kitcompare.shipped_errors(model("ub_einvn_close_1", shares), kit_group())
    assert len(entries) == 2 * 4 * 4
    assert sorted({round(abs(e.error_pct), 6) for e in entries}) == [10.0, round(middle, 6), 40.0]
    median = kitcompare.close_median(entries)
    assert median == near(middle, rel=1e-9)
    assert kitcompare.judge_close({"ub_einvn_close_1": median}) == failing


@pytest.mark.parametrize("median, failing", [(25.0, []), (25.000001, ["ub_einvn_close_1"])])
def test_judge_exactly_at_the_limit_passes(median, failing):
    assert kitcompare.judge_close({"ub_einvn_close_1": median}, kitcompare.CLOSE_LIMIT) == failing


def test_judge_takes_the_limit_as_a_parameter():
    assert kitcompare.judge_close({"ub_einvn_close_1": 12.0, "ub_einvn_close_2": 9.0}, 10.0) == ["ub_einvn_close_1"]


@pytest.mark.parametrize("medians", [{}, {"ub_einvn_close_1": math.nan}])
def test_judge_without_a_median_fails(medians):
    with pytest.raises(CompareError):
        kitcompare.judge_close(medians)


@pytest.mark.parametrize("errors", [[-30.0, 10.0, 20.0], [10.0, 20.0, -30.0]])
def test_worst_is_the_largest_absolute_in_either_order(errors):
    entries = [entry(error) for error in errors]
    assert kitcompare.worst(entries).error_pct == -30.0
    assert kitcompare.close_median(entries) == 20.0


def test_skipped_points_below_the_own_index():
    entries, skipped = kitcompare.shipped_errors(model("ub_einvn_close_1"), kit_group())
    assert skipped == {(arc, name): 2 for arc in kitcompare.JUDGED_ARCS for name in kitcompare.JUDGED_TABLES}
    assert all(e.load in (0.03, 0.05) for e in entries)
    assert len(entries) == 2 * 4 * 4


def test_index_rounding_at_the_upper_end_is_still_compared():
    slews = [0.01, 0.3 * (1 - 1e-15)]
    kit = kit_tables()["combinational"]["cell_rise"]
    own = {"combinational": {"cell_rise": Table(slews, OWN_LOADS, kit.values)}}
    entries, skipped = kitcompare.shipped_errors(model("ub_einvn_close_1", tables=own), kit_group())
    assert skipped["combinational", "cell_rise"] == 2
    assert len(entries) == 2 * 4 * 4


def test_interpolation_off_the_grid_in_the_last_intervals():
    # the kit's point at 0.3 ns and 0.03 pF lies one third into the own last slew interval, half into the last load
    values = [[0.020, 0.025, 0.060], [0.040, 0.048, 0.090], [0.070, 0.081, 0.130]]
    own = {"combinational": {"cell_rise": Table([0.01, 0.2, 0.5], [0.0035, 0.01, 0.05], values)}}
    entries, _ = kitcompare.shipped_errors(model("ub_einvn_close_1", tables=own), kit_group())
    found = [e for e in entries if (e.arc, e.table, e.slew, e.load) == ("combinational", "cell_rise", 0.3, 0.03)]
    assert len(found) == 1
    # 48/3 + 81/6 + 90/3 + 130/6 ps
    assert found[0].own_ps == near(487 / 6)
    assert found[0].kit_ps == near(110.0)
    assert found[0].error_pct == near(100 * (487 / 6 - 110) / 110)


def test_short_kit_row_fails():
    group = kit_group(kit_text("kit_einvn_1_short_row.lib"))
    with pytest.raises(CompareError, match="three_state_enable cell_fall in the kit"):
        kitcompare.shipped_errors(model("ub_einvn_close_1"), group)


@pytest.mark.parametrize("old, new, message", [
    ('"0.0400000000, 0.1600000000, 0.2500000000"', '"0.0400000000, 0.1600000000, 0.0"', "zero entry"),
    ('"0.0400000000, 0.1600000000, 0.2500000000"', '"0.0400000000, nan, 0.2500000000"', "not a number"),
    ('"0.0400000000, 0.1600000000, 0.2500000000"', '"0.0400000000, 0.1600000000, 0.2500000000", "0.1, 0.2, 0.3"',
     "shape"),
    ("fall_transition (", "fall_power (", "combinational has no fall_transition in the kit"),
])
def test_garbled_kit_table_fails(old, new, message):
    with pytest.raises(CompareError, match=message):
        kitcompare.shipped_errors(model("ub_einvn_close_1"), replaced(old, new))


def test_missing_own_table_fails():
    cell = model("ub_einvn_close_1")
    del cell.arcs[1].tables["rise_transition"]
    with pytest.raises(CompareError, match="three_state_enable has no rise_transition in the model"):
        kitcompare.shipped_errors(cell, kit_group())


def test_missing_own_arc_fails():
    cell = model("ub_einvn_close_1")
    del cell.arcs[0]
    with pytest.raises(CompareError, match="0 combinational arcs"):
        kitcompare.shipped_errors(cell, kit_group())


@pytest.mark.parametrize("values", [[[0.1, 0.2, 0.3], [0.4, 0.5]], [[0.1, math.nan, 0.3], [0.4, 0.5, 0.6]]])
def test_garbled_own_table_fails(values):
    own = {"three_state_enable": {"cell_fall": Table([0.01, 0.3], OWN_LOADS, values)}}
    with pytest.raises(CompareError, match="ub_einvn_close_1 three_state_enable cell_fall"):
        kitcompare.shipped_errors(model("ub_einvn_close_1", tables=own), kit_group())


def test_nothing_compared_fails():
    # an own load index above every kit load leaves the table with no point to compare
    kit = kit_tables()["combinational"]["cell_fall"]
    own = {"combinational": {"cell_fall": Table(kit.slews, [0.06, 0.07, 0.08], kit.values)}}
    with pytest.raises(CompareError, match="no kit index point inside the own index"):
        kitcompare.shipped_errors(model("ub_einvn_close_1", tables=own), kit_group())


# far against close

@pytest.mark.parametrize("share", [8.0, -8.0])
def test_far_slower_is_positive(share):
    close = model("ub_einvn_close_1")
    far = model("ub_einvn_far_1", [[0.0, share, share], [0.0, share, share]])
    differences = kitcompare.arrangement_difference(close, far, kit_group())
    assert len(differences) == 2 * 4
    for difference in differences:
        assert difference.points == 4
        assert difference.median_pct == near(share)
        assert difference.worst_pct == near(share)


@pytest.mark.parametrize("shares", [[[0.0, -12.0, 5.0], [0.0, 8.0, 3.0]], [[0.0, 3.0, 5.0], [0.0, 8.0, -12.0]]])
def test_difference_worst_keeps_its_sign_in_either_order(shares):
    differences = kitcompare.arrangement_difference(model("ub_einvn_close_1"), model("ub_einvn_far_1", shares),
                                                    kit_group())
    for difference in differences:
        assert difference.worst_pct == near(-12.0)
        assert difference.median_pct == near(4.0)


@pytest.mark.parametrize("close, far", [
    ("ub_einvn_close_1", "ub_einvn_far_2"),
    ("ub_einvn_close_1", "ub_ebufn_far_1"),
    ("ub_einvn_close_1", "ub_einvn_close_1"),
    ("ub_einvn_far_1", "ub_einvn_close_1"),
    ("ub_einvn_close_1", "sky130_fd_sc_hd__einvn_1"),
    ("ub_einvn_close_1", "nocell"),
])
def test_mismatched_pair_fails(close, far):
    with pytest.raises(CompareError):
        kitcompare.arrangement_difference(model(close), model(far), kit_group())


def test_pair_at_different_corners_fails():
    far = model("ub_einvn_far_1")
    far.corner = "ss_n40C_1v60"
    with pytest.raises(CompareError, match="at tt_025C_1v80"):
        kitcompare.arrangement_difference(model("ub_einvn_close_1"), far, kit_group())


# reports

def test_close_text_per_cell():
    results = {cell: kitcompare.shipped_errors(model(cell, [[0.0, -10.0, middle], [0.0, -middle, 40.0]]),
                                               kit_group())
               for cell, middle in (("ub_einvn_close_1", 25.01), ("ub_einvn_far_1", 24.99))}
    text = kitcompare.close_text(results, "umbrellabus close-kit")
    lines = text.splitlines()
    assert "umbrellabus close-kit" in lines[0]
    assert len(lines) == 4
    assert lines[2].split()[:4] == ["ub_einvn_close_1", "sky130_fd_sc_hd__einvn_1", "32", "16"]
    assert lines[2].endswith("fail") and lines[3].endswith("pass")
    assert " 40.0 " in lines[2]


def test_difference_text_per_table():
    differences = kitcompare.arrangement_difference(model("ub_einvn_close_1"),
                                                    model("ub_einvn_far_1", [[0.0, 3.0, 5.0], [0.0, 8.0, -12.0]]),
                                                    kit_group())
    lines = kitcompare.difference_text(differences, "umbrellabus close-kit").splitlines()
    assert "umbrellabus close-kit" in lines[0]
    assert len(lines) == 2 + 8
    assert lines[2].split() == ["ub_einvn_close_1", "ub_einvn_far_1", "combinational", "cell_rise", "4", "+4.0",
                                "-12.0"]


def every_class(cell, shares=None):
    found = model(cell, shares)
    judged, _ = kitcompare.shipped_errors(found, kit_group())
    disable, _ = kitcompare.shipped_errors(found, kit_group(), arcs=("three_state_disable",))
    return judged + disable


def test_arrangement_histogram_is_written(tmp_path):
    close = every_class("ub_einvn_close_1", [[0.0, 5.0, 5.0], [0.0, 5.0, 5.0]])
    far = every_class("ub_einvn_far_1", [[0.0, 9.0, 9.0], [0.0, 9.0, 9.0]])
    path = kitcompare.arrangement_histogram(close, far, tmp_path / "arrangement.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("missing", ["three_state_enable", "three_state_disable"])
def test_arrangement_histogram_needs_every_arc_class(tmp_path, missing):
    close = every_class("ub_einvn_close_1")
    far = [entry for entry in close if entry.arc != missing]
    with pytest.raises(CompareError, match=f"no far entries of {missing}"):
        kitcompare.arrangement_histogram(close, far, tmp_path / "arrangement.png")


def test_disable_errors_in_picoseconds():
    # the own disable tables lie 5 ps above the kit's, whose entry at 0.3 ns and 0.03 pF is zero
    kit = kit_tables()["three_state_disable"]
    late = {name: Table(list(table.slews), list(OWN_LOADS),
                        [[value + 0.005 for value in row] for row in table.values]) for name, table in kit.items()}
    found = model("ub_einvn_close_1", tables={"three_state_disable": late})
    entries, skipped = kitcompare.shipped_errors(found, kit_group(), arcs=("three_state_disable",))
    assert skipped == {("three_state_disable", "cell_rise"): 2, ("three_state_disable", "cell_fall"): 2}
    assert len(entries) == 8
    assert all(entry.error_ps == near(5.0, rel=1e-6) for entry in entries)
    zero = [entry for entry in entries if entry.kit_ps == 0]
    assert len(zero) == 1 and math.isinf(zero[0].error_pct)

    lines = kitcompare.disable_text({"ub_einvn_close_1": (entries, skipped)}, "umbrellabus compare-kit").splitlines()
    assert "not gated" in lines[0]
    assert lines[2].split()[:5] == ["ub_einvn_close_1", "sky130_fd_sc_hd__einvn_1", "8", "4", "5.0"]


def test_disable_worst_keeps_its_sign():
    # one entry 7 ps early and one 3 ps late, in both orders
    for errors in ((-7.0, 3.0), (3.0, -7.0)):
        entries = [ShippedEntry("ub_einvn_far_1", "three_state_disable", "cell_fall", 0.01, 0.03, 20.0, 20.0 + error,
                                100 * error / 20.0) for error in errors]
        lines = kitcompare.disable_text({"ub_einvn_far_1": (entries, {})}, "umbrellabus compare-kit").splitlines()
        assert lines[2].split()[4:] == ["5.0", "-7.0", "cell_fall"]


# the command on a record made from the kit's own einvn_1 tables

def scaled_model(cell, factor):
    group = kit.cell_group(kit.open_kit(), "tt_025C_1v80", "sky130_fd_sc_hd__einvn_1")
    arcs = []
    for timing_type in ("combinational", "three_state_enable", "three_state_disable"):
        pin = "A" if timing_type == "combinational" else "TE_B"
        timing = kitcompare.kit_arc(group, pin, timing_type)
        names = kitcompare.DISABLE_TABLES if timing_type == "three_state_disable" else kitcompare.JUDGED_TABLES
        tables = {}
        for name in names:
            table = kitcompare.kit_table(timing, name, "kit")
            tables[name] = Table(table.slews, table.loads, [[value * factor for value in row] for row in table.values])
        arcs.append(Arc(pin, timing_type, "negative_unate", tables))
    return CellModel(cell, "tt_025C_1v80", 0.0, "(!A)", "(TE_B)", "TE_B", {}, {}, {}, arcs)


@pytest.mark.parametrize("factor, code", [(1.2495, 0), (1.2505, 1), (0.7495, 1), (0.7505, 0)])
def test_compare_command_gates_the_close_median(monkeypatch, tmp_path, capsys, factor, code):
    monkeypatch.setitem(cli.SETS, "pair", ("ub_einvn_close_1", "ub_einvn_far_1"))
    models = {"ub_einvn_close_1": scaled_model("ub_einvn_close_1", factor),
              "ub_einvn_far_1": scaled_model("ub_einvn_far_1", 1.0)}
    characterise.save(models, tmp_path / "characterise" / "pair_tt_025C_1v80.json")
    args = argparse.Namespace(build=str(tmp_path), corner="tt_025C_1v80", kit="sky130A", set="pair")
    assert cli.compare_kit(args) == code
    output = capsys.readouterr().out
    assert ("over the 25 percent limit" in output) == bool(code)
    assert (tmp_path / "kitcompare" / "pair_tt_025C_1v80.png").is_file()


def test_compare_command_needs_every_cell(monkeypatch, tmp_path):
    monkeypatch.setitem(cli.SETS, "pair", ("ub_einvn_close_1", "ub_einvn_far_1"))
    characterise.save({"ub_einvn_close_1": scaled_model("ub_einvn_close_1", 1.0)},
                      tmp_path / "characterise" / "pair_tt_025C_1v80.json")
    args = argparse.Namespace(build=str(tmp_path), corner="tt_025C_1v80", kit="sky130A", set="pair")
    with pytest.raises(checks.ChecksError, match="no model of ub_einvn_far_1"):
        cli.compare_kit(args)
