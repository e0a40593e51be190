import numpy as np
import pytest

from umbrellabus import characterise as ch
from umbrellabus import kitcompare
from umbrellabus.characterise import Arc, CellModel, Table
from umbrellabus.kitcompare import CompareError

from support import near

EINVN = "sky130_fd_sc_hd__einvn_1"
NANO = 1e-9
FEMTO = 1e-15


def model(rise, fall):
    slews, loads = [0.01, 0.5], [0.002, 0.02]
    arcs = [Arc("TE_B", "three_state_disable", "positive_unate",
                {"cell_rise": Table(slews, loads, rise), "cell_fall": Table(slews, loads, fall)})]
    return CellModel(EINVN, "tt_025C_1v80", 0.0, "(!A)", "(TE_B)", "TE_B", {}, {}, {}, arcs)


# corners all differ, in ns
RISE = [[0.030, 0.034], [0.070, 0.082]]
FALL = [[0.020, 0.021], [-0.050, -0.046]]


def kit_point(table, slew, load, value):
    return {table: ([slew * NANO, 0.6 * NANO], [load * 1e-12, 0.03e-12], np.array([[value, 0.0], [0.0, 0.0]]))}


def test_compare_off_grid_by_hand():
    # one third into the slew interval and one quarter into the load interval
    slew, load = 0.01 + 0.49 / 3, 0.002 + 0.018 / 4
    expected = (2 / 3 * 3 / 4 * 0.030 + 1 / 3 * 3 / 4 * 0.070 + 2 / 3 * 1 / 4 * 0.034 + 1 / 3 * 1 / 4 * 0.082)
    assert expected == near(0.045)
    kit = kit_point("cell_rise", slew, load, 44e-12)
    entries = kitcompare.compare(model(RISE, FALL), kit, NANO, 1e-12, 5.0, 2.0)
    first = entries[0]
    assert first.own_ps == near(45.0, rel=1e-9)
    assert first.error_ps == near(1.0, rel=1e-9)
    assert first.error_pct == near(100 / 44.0, rel=1e-9)
    assert first.within


def test_compare_last_interval_and_extrapolated_load():
    # past the last load the end interval is extended, as OpenSTA does
    kit = kit_point("cell_fall", 0.5, 0.038, -44e-12)
    entry = kitcompare.compare(model(RISE, FALL), kit, NANO, 1e-12, 5.0, 2.0)[0]
    assert entry.own_ps == near(-50.0 + (0.038 - 0.002) / 0.018 * 4.0, rel=1e-9)


@pytest.mark.parametrize("kit_ps, within", [(45.0 / 1.05 + 0.01, True), (45.0 / 1.05 - 0.01, False)])
def test_compare_limit_in_percent(kit_ps, within):
    kit = kit_point("cell_rise", 0.01 + 0.49 / 3, 0.002 + 0.018 / 4, kit_ps * 1e-12)
    assert kitcompare.compare(model(RISE, FALL), kit, NANO, 1e-12, 5.0, 2.0)[0].within is within


@pytest.mark.parametrize("kit_ps, within", [(20.0 - 1.99, True), (20.0 - 2.01, False), (20.0 + 2.01, False)])
def test_compare_floor_near_zero(kit_ps, within):
    kit = kit_point("cell_fall", 0.01, 0.002, kit_ps * 1e-12)
    assert kitcompare.compare(model(RISE, FALL), kit, NANO, 1e-12, 5.0, 2.0)[0].within is within


def test_compare_needs_a_disable_arc():
    bare = model(RISE, FALL)
    bare.arcs[0].timing_type = "three_state_enable"
    with pytest.raises(CompareError, match="no three_state_disable arc"):
        kitcompare.compare(bare, kit_point("cell_rise", 0.01, 0.002, 1e-12), NANO, 1e-12, 5.0, 2.0)


def test_summary_medians_per_entry():
    kit = {**kit_point("cell_rise", 0.01, 0.002, 31e-12), **kit_point("cell_fall", 0.01, 0.002, 21e-12)}
    entries = kitcompare.compare(model(RISE, FALL), kit, NANO, 1e-12, 5.0, 2.0)
    text = kitcompare.summary(entries)
    assert "0Z" in text and "1Z" in text
    assert len(text.splitlines()) == 3


def test_histogram_is_written(tmp_path):
    kit = kit_point("cell_rise", 0.01, 0.002, 31e-12)
    entries = kitcompare.compare(model(RISE, FALL), kit, NANO, 1e-12, 5.0, 2.0)
    path = kitcompare.histogram(entries, tmp_path / "kit.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.fixture(scope="module")
def kit_setup():
    return ch.make_setup("tt_025C_1v80")


def test_kit_tables_read_the_shipped_disable_arc(kit_setup):
    found = kitcompare.kit_tables(kit_setup, EINVN, "TE_B")
    slews, loads, rise = found["cell_rise"]
    _, _, fall = found["cell_fall"]
    assert slews[0] == near(0.01 * NANO)
    assert loads[0] == near(2.4934 * FEMTO)
    assert rise[0, 0] == near(0.0359098 * NANO)
    assert fall[-1, 0] == near(-0.0890714 * NANO)


def test_kit_tables_missing_arc(kit_setup):
    with pytest.raises(CompareError, match="no three_state_disable arc from TE"):
        kitcompare.kit_tables(kit_setup, EINVN, "TE")


# the median against the kit, as signoff's reference check reads it

def kit_scaled(setup, factor, extra_load=None):
    group = ch.kitmod.cell_group(setup.kit, setup.corner.name, EINVN)
    arcs = []
    for timing_type, pin, sense in (("combinational", "A", "negative_unate"),
                                    ("three_state_enable", "TE_B", "negative_unate")):
        timing = kitcompare.kit_arc(group, pin, timing_type)
        found = {}
        for name in kitcompare.JUDGED_TABLES:
            table = timing.get_groups(name)[0]
            slews = list(table.get_array("index_1")[0])
            loads = list(table.get_array("index_2")[0])
            values = (table.get_array("values") * factor).tolist()
            if extra_load:
                loads.append(extra_load)
                values = [row + [row[-1] * 2] for row in values]
            found[name] = Table(slews, loads, values)
        arcs.append(Arc(pin, timing_type, sense, found))
    return CellModel(EINVN, "tt_025C_1v80", 0.0, "(!A)", "(TE_B)", "TE_B", {}, {}, {}, arcs)


@pytest.mark.parametrize("factor", [1.1, 0.9])
def test_reference_errors_on_the_kit_grid(kit_setup, factor):
    errors = kitcompare.reference_errors(kit_setup, kit_scaled(kit_setup, factor))
    # two arcs, four tables, seven by seven entries
    assert len(errors) == 2 * 4 * 49
    assert max(errors) == pytest.approx(10.0, rel=1e-6)
    assert min(errors) == pytest.approx(10.0, rel=1e-6)


def test_reference_errors_skip_loads_past_the_kit_index(kit_setup):
    errors = kitcompare.reference_errors(kit_setup, kit_scaled(kit_setup, 1.05, extra_load=0.24))
    assert len(errors) == 2 * 4 * 49
    assert kitcompare.reference_median(kit_setup, kit_scaled(kit_setup, 1.05, extra_load=0.24)) == \
        pytest.approx(5.0, rel=1e-6)


def test_reference_errors_off_the_kit_grid(kit_setup):
    # one point at a third of the kit's first slew and load intervals, checked by hand
    model = kit_scaled(kit_setup, 1.0)
    kit = model.arcs[0].tables["cell_rise"]
    slew = kit.slews[0] + (kit.slews[1] - kit.slews[0]) / 3
    load = kit.loads[0] + (kit.loads[1] - kit.loads[0]) / 3
    v = kit.values
    expected = (4 / 9 * v[0][0] + 2 / 9 * v[1][0] + 2 / 9 * v[0][1] + 1 / 9 * v[1][1])
    own = Table([slew, kit.slews[1]], [load, kit.loads[1]], [[expected * 1.2, v[1][1]], [v[1][1], v[1][1]]])
    model.arcs = [Arc("A", "combinational", "negative_unate",
                      {name: own for name in kitcompare.JUDGED_TABLES})]
    errors = kitcompare.reference_errors(kit_setup, model)
    assert errors[0] == pytest.approx(20.0, rel=1e-9)


def test_reference_errors_need_every_table(kit_setup):
    model = kit_scaled(kit_setup, 1.0)
    del model.arcs[1].tables["fall_transition"]
    with pytest.raises(CompareError, match="three_state_enable has no fall_transition"):
        kitcompare.reference_errors(kit_setup, model)


# kit points skipped per table against the kit's shipped einvn_1 tables

SHIPPED_PINS = {"combinational": "A", "three_state_enable": "TE_B", "three_state_disable": "TE_B"}


@pytest.fixture(scope="module")
def kit_group(kit_setup):
    return ch.kitmod.cell_group(kit_setup.kit, kit_setup.corner.name, EINVN)


def shipped_model(group, cell, trimmed=None, loads=None):
    # the kit's own tables, some cut to start at a later slew and load index, or with other loads throughout
    trimmed = trimmed or {}
    arcs = []
    for timing_type, pin in SHIPPED_PINS.items():
        timing = kitcompare.kit_arc(group, pin, timing_type)
        names = kitcompare.DISABLE_TABLES if timing_type == "three_state_disable" else kitcompare.JUDGED_TABLES
        found = {}
        for name in names:
            kit = kitcompare.kit_table(timing, name, "kit")
            first_slew, first_load = trimmed.get((timing_type, name), (0, 0))
            found[name] = Table(kit.slews[first_slew:], (loads or kit.loads)[first_load:],
                                [row[first_load:] for row in kit.values[first_slew:]])
        arcs.append(Arc(pin, timing_type, "negative_unate", found))
    return CellModel(cell, "tt_025C_1v80", 0.0, "(!A)", "(!TE_B)", "TE_B", {}, {}, {}, arcs)


def skipped_rows(text):
    return [line.split() for line in text.splitlines()[2:]]


@pytest.mark.parametrize("rise_cut, fall_cut", [((0, 1), (2, 0)), ((2, 0), (0, 1))])
def test_skipped_text_per_table(kit_group, rise_cut, fall_cut):
    # one load column of seven slews skips 7 points, two slew rows of seven loads skip 14
    counts = {(0, 1): "7", (2, 0): "14"}
    close = shipped_model(kit_group, "ub_einvn_close_1", {("combinational", "cell_rise"): rise_cut,
                                                         ("three_state_enable", "fall_transition"): fall_cut})
    far = shipped_model(kit_group, "ub_einvn_far_1")
    results = {cell.cell: kitcompare.shipped_errors(cell, kit_group) for cell in (close, far)}
    text = kitcompare.skipped_text(results)
    assert text.splitlines()[0] == "kit points outside the own index, not compared"
    assert skipped_rows(text) == [["ub_einvn_close_1", "combinational", "cell_rise", counts[rise_cut], "of", "49"],
                                  ["ub_einvn_close_1", "three_state_enable", "fall_transition", counts[fall_cut],
                                   "of", "49"]]

    # the per-cell sum is kept
    lines = kitcompare.close_text(results, "umbrellabus compare-kit").splitlines()
    assert lines[2].split()[:4] == ["ub_einvn_close_1", "sky130_fd_sc_hd__einvn_1", str(8 * 49 - 21), "21"]
    assert lines[3].split()[:4] == ["ub_einvn_far_1", "sky130_fd_sc_hd__einvn_1", str(8 * 49), "0"]


def test_skipped_text_disable_tables(kit_group):
    close = shipped_model(kit_group, "ub_einvn_close_1", {("three_state_disable", "cell_fall"): (1, 2)})
    results = {"ub_einvn_close_1": kitcompare.shipped_errors(close, kit_group, arcs=("three_state_disable",))}
    # one slew row and two load columns, sharing one point
    assert skipped_rows(kitcompare.skipped_text(results)) == [
        ["ub_einvn_close_1", "three_state_disable", "cell_fall", "19", "of", "49"]]


def test_skipped_text_none_skipped(kit_group):
    results = {cell: kitcompare.shipped_errors(shipped_model(kit_group, cell), kit_group)
               for cell in ("ub_einvn_close_1", "ub_einvn_far_1")}
    assert kitcompare.skipped_text(results) == "kit points outside the own index, none in any table"


def test_skipped_totals_are_the_kit_points(kit_group):
    close = shipped_model(kit_group, "ub_einvn_close_1", {("combinational", "cell_rise"): (0, 3)})
    entries, skipped = kitcompare.shipped_errors(close, kit_group)
    assert skipped.totals == {(arc, name): 49 for arc in kitcompare.JUDGED_ARCS for name in kitcompare.JUDGED_TABLES}
    assert skipped == {key: 21 if key == ("combinational", "cell_rise") else 0 for key in skipped.totals}
    for (arc, name), total in skipped.totals.items():
        compared = sum(1 for entry in entries if (entry.arc, entry.table) == (arc, name))
        assert compared + skipped[arc, name] == total

    _, skipped = kitcompare.shipped_errors(close, kit_group, arcs=("three_state_disable",))
    assert skipped.totals == {("three_state_disable", name): 49 for name in kitcompare.DISABLE_TABLES}


@pytest.mark.parametrize("first_load, skipped_count", [(0.5, 0), (1.0, 0), (1.1, 7)])
def test_light_loads_inside_the_own_index_are_compared(kit_group, first_load, skipped_count):
    # the own first load in units of the kit's first, which lies at 0.79 of the kit's second
    kit = kitcompare.kit_table(kitcompare.kit_arc(kit_group, "A", "combinational"), "cell_rise", "kit")
    loads = [kit.loads[0] * first_load] + list(kit.loads[1:])
    entries, skipped = kitcompare.shipped_errors(shipped_model(kit_group, "ub_einvn_close_1", loads=loads), kit_group)
    assert set(skipped.values()) == {skipped_count}
    compared = [entry.load for entry in entries]
    assert compared.count(kit.loads[0]) == 8 * 7 - 8 * skipped_count
    assert compared.count(kit.loads[1]) == 8 * 7


@pytest.mark.parametrize("skipped, message", [
    ({("combinational", "cell_rise"): 2}, "of an unknown total"),
    (kitcompare.Skipped({("combinational", "cell_rise"): 2}, {("combinational", "cell_fall"): 49}),
     "of an unknown total"),
    (kitcompare.Skipped({("combinational", "cell_rise"): 50}, {("combinational", "cell_rise"): 49}), "50 of 49"),
    (kitcompare.Skipped({("combinational", "cell_rise"): -1}, {("combinational", "cell_rise"): 49}), "-1 of 49"),
])
def test_skipped_text_garbled_counts_fail(skipped, message):
    with pytest.raises(CompareError, match=message):
        kitcompare.skipped_text({"ub_einvn_close_1": ([], skipped)})


def test_skipped_text_needs_a_cell():
    with pytest.raises(CompareError, match="no cells"):
        kitcompare.skipped_text({})
