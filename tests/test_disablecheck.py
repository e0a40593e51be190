import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from umbrellabus import cells as cellsmod
from umbrellabus import characterise as ch
from umbrellabus import disablecheck
from umbrellabus import grids
from umbrellabus import kit as kitmod
from umbrellabus import spice
from umbrellabus import tables
from umbrellabus.characterise import Arc, CellModel, Table
from umbrellabus.direct import DirectError
from umbrellabus.disablecheck import DisableCheckError, Outcome, Point, Scale
from umbrellabus.spice import SpiceError

from support import made_up_header, near

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
PICO = 1e-12
FEMTO = 1e-15
LEAD = disablecheck.LEAD
EINVN = "sky130_fd_sc_hd__einvn_1"
EINVP = "sky130_fd_sc_hd__einvp_1"
EBUFN = "sky130_fd_sc_hd__ebufn_1"
PERCENT = 5.0
FLOOR = 2.0

# library units of the made-up header are ns and pF
SLEWS = [0.01, 0.1, 1.5]
LOADS = [0.003, 0.01, 0.05, 0.24]
RISE = [[0.031, 0.034, 0.041, 0.062],
        [0.045, 0.049, 0.057, 0.080],
        [0.110, 0.116, 0.127, 0.151]]
FALL = [[0.027, 0.030, 0.036, 0.055],
        [0.040, 0.044, 0.051, 0.072],
        [0.098, 0.103, 0.113, 0.139]]
PIN = 0.002
PIN_FALL = 0.0018
OWN = {"rise": PIN * 1e-12, "fall": PIN_FALL * 1e-12}
SCALE = Scale(1e-9, 1e-12)


def setup(**thresholds):
    header = made_up_header(1.0, VDD)
    header = replace(header, thresholds={**header.thresholds, **thresholds})
    return ch.Setup(kitmod.Kit("sky130A", Path("nokit")), kitmod.corner("tt_025C_1v80"), header, [])


def cell(name, kind):
    function = cellsmod.FUNCTIONS[kind]
    return cellsmod.Cell(name, function, kind, 1, "far", Path(f"{name}.spice"),
                         ("A", function.enable, "VGND", "VNB", "VPB", "VPWR", "Z"))


def einvn():
    return cell(EINVN, "einvn")


def einvp():
    return cell(EINVP, "einvp")


def ebufn():
    return cell(EBUFN, "ebufn")


def model(name=EINVN, disable=True):
    delay = {table: Table(SLEWS, LOADS, RISE) for table in ("cell_rise", "cell_fall", "rise_transition",
                                                             "fall_transition")}
    arcs = [Arc("A", "combinational", "negative_unate", delay),
            Arc("TE_B", "three_state_enable", "negative_unate", delay)]
    if disable:
        arcs.append(Arc("TE_B", "three_state_disable", "positive_unate",
                        {"cell_rise": Table(SLEWS, LOADS, RISE), "cell_fall": Table(SLEWS, LOADS, FALL)}))
    return CellModel(cell=name, corner="tt_025C_1v80", area=1.0, function="(!A)", three_state="(TE_B)",
                     enable="TE_B", capacitance={"Z": {"capacitance": PIN, "rise_capacitance": PIN,
                                                         "fall_capacitance": PIN_FALL}}, bias={}, leakage={}, arcs=arcs)


# points

def test_points_grid_and_thirds():
    chosen = disablecheck.points(model(), OWN, SCALE)
    assert len(chosen) == 2 * (12 + 6)
    for from_low in (True, False):
        edge = [point for point in chosen if point.from_low == from_low]
        grid = [point for point in edge if point.place == "grid"]
        thirds = [point for point in edge if point.place == "third"]
        assert len(grid) == 12
        assert len(thirds) == 6
        assert sorted((point.slew, point.load) for point in grid) == sorted(
            (slew * 1e-9, load * 1e-12) for slew in SLEWS for load in LOADS)

        # the last intervals are 0.1 to 1.5 ns and 0.05 to 0.24 pF
        third_slews = [0.01 + 0.09 / 3, 0.1 + 1.4 / 3]
        third_loads = [0.003 + 0.007 / 3, 0.01 + 0.04 / 3, 0.05 + 0.19 / 3]
        expected = [(slew * 1e-9, load * 1e-12) for slew in third_slews for load in third_loads]
        assert [(point.slew, point.load) for point in thirds] == [near(pair, rel=1e-12) for pair in expected]

        for point in edge:
            assert point.cell == EINVN
            # the 0 to Z entry is a rising edge and leaves out the rise capacitance
            own = PIN if from_low else PIN_FALL
            assert point.external == near(point.load - own * 1e-12, rel=1e-12)


def test_points_edges_use_their_own_table():
    fall = Table([0.02, 0.2], [0.004, 0.04], [[0.03, 0.04], [0.05, 0.06]])
    arc = Arc("TE_B", "three_state_disable", "positive_unate",
              {"cell_rise": Table(SLEWS, LOADS, RISE), "cell_fall": fall})
    chosen = disablecheck.points(replace(model(), arcs=[arc]), OWN, SCALE)
    assert len([point for point in chosen if point.from_low]) == 18
    falls = [point for point in chosen if not point.from_low]
    assert len(falls) == 5
    third = next(point for point in falls if point.place == "third")
    assert (third.slew, third.load) == near((0.08e-9, 0.016e-12), rel=1e-12)


def test_points_subset_labels_grid_and_thirds():
    third = (0.1e-9 + 1.4e-9 / 3, 0.05e-12 + 0.19e-12 / 3)
    grid_point = (0.01e-9, 0.003e-12)
    chosen = disablecheck.points(model(), OWN, SCALE, [third, grid_point])
    assert [(point.from_low, point.place) for point in chosen] == [(True, "third"), (True, "grid"),
                                                                    (False, "third"), (False, "grid")]
    assert [(point.slew, point.load) for point in chosen] == [third, grid_point] * 2
    assert chosen[2].external == near(third[1] - PIN_FALL * 1e-12, rel=1e-12)


def test_points_kept_run_on_both_edges_once():
    third = (0.1e-9 + 1.4e-9 / 3, 0.05e-12 + 0.19e-12 / 3)
    kept = [(0.05e-9, 0.02e-12), third, (1.5e-9, 0.24e-12)]
    chosen = disablecheck.points(model(), OWN, SCALE, [third], kept)
    assert [(point.from_low, point.place) for point in chosen] == [
        (True, "third"), (False, "third"), (True, "kept"), (False, "kept"), (True, "kept"), (False, "kept")]
    assert [(point.slew, point.load) for point in chosen[2:]] == [kept[0]] * 2 + [kept[2]] * 2
    assert chosen[3].external == near(0.02e-12 - PIN_FALL * 1e-12, rel=1e-12)

    # a release run runs the grid and the thirds, and the kept points besides
    every = disablecheck.points(model(), OWN, SCALE, kept=kept[:1])
    assert len(every) == 2 * (12 + 6 + 1)


@pytest.mark.parametrize("kept", [(1.51e-9, 0.02e-12), (0.05e-9, 0.0029e-12), (0.0099e-9, 0.02e-12),
                                  (0.05e-9, 0.241e-12)])
def test_points_kept_outside_the_index_fail(kept):
    with pytest.raises(DisableCheckError, match="outside the cell_rise index"):
        disablecheck.points(model(), OWN, SCALE, kept=[kept])


def test_points_kept_outside_the_fall_index_fail():
    fall = Table([0.02, 0.2], [0.004, 0.04], [[0.03, 0.04], [0.05, 0.06]])
    arc = Arc("TE_B", "three_state_disable", "positive_unate",
              {"cell_rise": Table(SLEWS, LOADS, RISE), "cell_fall": fall})
    with pytest.raises(DisableCheckError, match="outside the cell_fall index"):
        disablecheck.points(replace(model(), arcs=[arc]), OWN, SCALE, kept=[(0.3e-9, 0.01e-12)])


KNOWN = {"kit": ((EINVN, EINVP), ("tt_025C_1v80",)), "drawn": ((EBUFN,), ("tt_025C_1v80", "ss_125C_1v60"))}
KEPT_POINT = {"set": "drawn", "corner": "ss_125C_1v60", "cell": EBUFN, "slew": 29e-12, "load": 50e-15}


def kept_text(*entries):
    lines = []
    for entry in entries:
        lines.append("[[point]]")
        lines += [f"{key} = {value!r}" if isinstance(value, str) else f"{key} = {value}"
                  for key, value in entry.items()]
    return "\n".join(lines).replace("'", '"') + "\n"


def test_kept_points_read(tmp_path):
    file = tmp_path / "kept.toml"
    second = {**KEPT_POINT, "slew": 33e-12}
    other = {**KEPT_POINT, "set": "kit", "corner": "tt_025C_1v80", "cell": EINVP}
    file.write_text(kept_text(KEPT_POINT, second, other))
    assert disablecheck.kept_points(file, KNOWN) == {
        ("drawn", "ss_125C_1v60", EBUFN): [(29e-12, 50e-15), (33e-12, 50e-15)],
        ("kit", "tt_025C_1v80", EINVP): [(29e-12, 50e-15)]}


def test_kept_points_empty_file(tmp_path):
    file = tmp_path / "kept.toml"
    file.write_text("")
    assert disablecheck.kept_points(file, KNOWN) == {}


@pytest.mark.parametrize("text, message", [
    ("[[point]\nset = 1\n", "garbled"),
    ("points = []\n", "other than a list of points"),
    ("point = 3\n", "other than a list of points"),
    (kept_text({key: value for key, value in KEPT_POINT.items() if key != "load"}), "and nothing else"),
    (kept_text({**KEPT_POINT, "edge": "fall"}), "and nothing else"),
    (kept_text({**KEPT_POINT, "cell": "nokit_einvn_1"}), "has no cell"),
    (kept_text({**KEPT_POINT, "set": "drawn-ci"}), "has no cell"),
    (kept_text({**KEPT_POINT, "corner": "ff_n40C_1v95"}), "is not run at"),
    (kept_text({**KEPT_POINT, "slew": 0}), "the slew is not a positive number"),
    (kept_text({**KEPT_POINT, "load": -50e-15}), "the load is not a positive number"),
    (kept_text({**KEPT_POINT, "slew": "29 ps"}), "the slew is not a positive number"),
    (kept_text({**KEPT_POINT, "load": "true"}).replace('"true"', "true"), "the load is not a positive number"),
    (kept_text({**KEPT_POINT, "slew": "inf"}).replace('"inf"', "inf"), "the slew is not a positive number"),
    (kept_text(KEPT_POINT, KEPT_POINT), "point 2: the same point stands twice"),
])
def test_kept_points_garbled_fail(tmp_path, text, message):
    file = tmp_path / "kept.toml"
    file.write_text(text)
    with pytest.raises(DisableCheckError, match=message):
        disablecheck.kept_points(file, KNOWN)


def test_kept_points_missing_file_fails(tmp_path):
    with pytest.raises(DisableCheckError, match="no file of kept disable points"):
        disablecheck.kept_points(tmp_path / "kept.toml", KNOWN)


@pytest.mark.parametrize("slews, loads, same", [
    ([value * 1e-9 for value in SLEWS], [value * 1e-12 for value in LOADS], True),
    ([value * 1e-9 for value in SLEWS], [value * 1e-12 for value in LOADS[:-1]], False),
    ([value * 1e-9 for value in SLEWS[:-1]] + [1.6e-9], [value * 1e-12 for value in LOADS], False),
    ([value * 1e-9 for value in SLEWS], [value * 1e-12 for value in LOADS[:-1]] + [0.25e-12], False),
])
def test_same_index_as_the_committed_grid(slews, loads, same):
    assert disablecheck.same_index(model(), grids.ArcGrid(slews, loads), SCALE) is same


def test_points_without_disable_arc_fail():
    with pytest.raises(DisableCheckError, match="has no three_state_disable arc"):
        disablecheck.points(model(disable=False), OWN, SCALE)


def test_points_without_fall_table_fail():
    arc = Arc("TE_B", "three_state_disable", "positive_unate", {"cell_rise": Table(SLEWS, LOADS, RISE)})
    with pytest.raises(DisableCheckError, match="has no cell_fall table"):
        disablecheck.points(replace(model(), arcs=[arc]), OWN, SCALE)


# measurement

TIME = np.linspace(0.0, 1e-9, 1001)


def ramp(time, start, duration, low, high):
    return low + (high - low) * np.clip((time - start) / duration, 0.0, 1.0)


def enable_wave(active_low):
    # 100 ps from the lead, disabling
    return ramp(TIME, LEAD, 100 * PICO, 0.0, VDD) if active_low else ramp(TIME, LEAD, 100 * PICO, VDD, 0.0)


def current_wave(driven, start, duration, end=0.0):
    return ramp(TIME, start, duration, driven, end)


def waveform(active_low, current):
    return np.column_stack([TIME, enable_wave(active_low), current])


# input thresholds differ by edge so that the wrong one moves the answer
THRESHOLDS = {"input_threshold_pct_rise": 30.0, "input_threshold_pct_fall": 60.0}


@pytest.mark.parametrize("make, from_low, current, expected", [
    # TE_B rising crosses 30 percent at 80 ps, TE falling crosses 60 percent at 90 ps
    # 0 to Z: -200 uA falls from 100 to 200 ps, 20 percent at 180 ps
    (einvn, True, (-200e-6, 100 * PICO, 100 * PICO), 100 * PICO),
    (einvp, True, (-200e-6, 100 * PICO, 100 * PICO), 90 * PICO),
    # 1 to Z: 150 uA falls from 120 to 170 ps, 20 percent at 160 ps
    (einvn, False, (150e-6, 120 * PICO, 50 * PICO), 80 * PICO),
    (einvp, False, (150e-6, 120 * PICO, 50 * PICO), 70 * PICO),
    (ebufn, False, (150e-6, 120 * PICO, 50 * PICO), 80 * PICO),
])
def test_measure_linear_fall(make, from_low, current, expected):
    chosen = make()
    table = waveform(chosen.function.active_low, current_wave(*current))
    assert disablecheck.measure(setup(**THRESHOLDS), chosen, from_low, table) == near(expected, rel=1e-9)


def test_measure_negative_delay():
    # the current falls from 55 to 65 ps and stops at 63 ps, before TE_B reaches its threshold at 80 ps
    table = waveform(True, current_wave(-200e-6, 55 * PICO, 10 * PICO))
    assert disablecheck.measure(setup(**THRESHOLDS), einvn(), True, table) == near(-17 * PICO, rel=1e-9)


def test_measure_enable_of_the_wrong_sense_fails():
    table = waveform(True, current_wave(-200e-6, 100 * PICO, 100 * PICO))
    with pytest.raises(DirectError, match="never crosses 1.08 V falling"):
        disablecheck.measure(setup(**THRESHOLDS), einvp(), True, table)


@pytest.mark.parametrize("from_low, driven", [(True, 200e-6), (False, -200e-6)])
def test_measure_wrong_sign_fails(from_low, driven):
    table = waveform(True, current_wave(driven, 100 * PICO, 100 * PICO))
    with pytest.raises(DisableCheckError, match="enabled driver gives"):
        disablecheck.measure(setup(), einvn(), from_low, table)


@pytest.mark.parametrize("from_low, sign", [(True, -1.0), (False, 1.0)])
def test_measure_driven_bound(from_low, sign):
    under = waveform(True, current_wave(sign * 0.999e-6, 100 * PICO, 100 * PICO))
    with pytest.raises(DisableCheckError, match="0.999 uA"):
        disablecheck.measure(setup(), einvn(), from_low, under)
    above = waveform(True, current_wave(sign * 1.001e-6, 100 * PICO, 100 * PICO))
    # TE_B crosses 50 percent at 100 ps and the current stops at 180 ps
    assert disablecheck.measure(setup(), einvn(), from_low, above) == near(80 * PICO, rel=1e-6)


@pytest.mark.parametrize("from_low, driven", [(True, -200e-6), (False, 200e-6)])
def test_measure_takes_the_last_crossing(from_low, driven):
    # feedthrough at the edge dips the current to a tenth from 60 to 70 ps, it recovers by 80 ps,
    # and the driver stops from 150 to 250 ps, a fifth at 230 ps
    dip = ramp(TIME, 60 * PICO, 5 * PICO, 0.0, -0.9 * driven) - ramp(TIME, 70 * PICO, 10 * PICO, 0.0, -0.9 * driven)
    table = waveform(True, current_wave(driven, 150 * PICO, 100 * PICO) + dip)
    # TE_B crosses 50 percent at 100 ps
    assert disablecheck.measure(setup(), einvn(), from_low, table) == near(130 * PICO, rel=1e-6)


@pytest.mark.parametrize("from_low, driven", [(True, -200e-6), (False, 200e-6)])
def test_measure_current_that_never_stops_fails(from_low, driven):
    # the current settles at 21 percent of its driven value, just above the 20 percent that counts as stopped
    table = waveform(True, current_wave(driven, 100 * PICO, 100 * PICO, end=0.21 * driven))
    with pytest.raises(DirectError, match="never crosses"):
        disablecheck.measure(setup(), einvn(), from_low, table)


# waveform files

def waveform_text(rows):
    lines = ["time v(te_b) i(vheld)"]
    lines += [" ".join(f"{value:.17g}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def good_rows(count=40):
    time = np.linspace(0.0, 1e-9, count)
    return np.column_stack([time, ramp(time, LEAD, 100 * PICO, 0.0, VDD),
                            ramp(time, 100 * PICO, 100 * PICO, -200e-6, 0.0)])


def test_read_waveform(tmp_path):
    path = tmp_path / "disable0_0.txt"
    rows = good_rows()
    path.write_text(waveform_text(rows))
    table = disablecheck.read_waveform(path)
    assert table.shape == (40, 3)
    assert table == near(rows, rel=1e-15)


def test_read_waveform_missing(tmp_path):
    with pytest.raises(DisableCheckError, match="no waveform"):
        disablecheck.read_waveform(tmp_path / "disable0_0.txt")


def test_read_waveform_garbled(tmp_path):
    path = tmp_path / "disable0_0.txt"
    lines = waveform_text(good_rows()).splitlines()
    lines[12] = lines[12].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DisableCheckError, match="cannot read"):
        disablecheck.read_waveform(path)


@pytest.mark.parametrize("columns", [2, 4])
def test_read_waveform_wrong_columns(tmp_path, columns):
    rows = good_rows()
    rows = rows[:, :2] if columns == 2 else np.column_stack([rows, rows[:, 1]])
    path = tmp_path / "disable0_0.txt"
    path.write_text(waveform_text(rows))
    with pytest.raises(DisableCheckError, match="no usable waveform"):
        disablecheck.read_waveform(path)


def test_read_waveform_short_row(tmp_path):
    path = tmp_path / "disable0_0.txt"
    lines = waveform_text(good_rows()).splitlines()
    lines[12] = " ".join(lines[12].split()[:2])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DisableCheckError):
        disablecheck.read_waveform(path)


@pytest.mark.parametrize("count", [0, 9])
def test_read_waveform_too_few_rows(tmp_path, count):
    path = tmp_path / "disable0_0.txt"
    path.write_text(waveform_text(good_rows(count)) if count else "time v(te_b) i(vheld)\n")
    with pytest.raises(DisableCheckError, match="no usable waveform"):
        disablecheck.read_waveform(path)


# decks

def lines_of(text, start):
    return [line for line in text.splitlines() if line.startswith(start)]


@pytest.mark.parametrize("make, from_low, a_level, enable_line", [
    (einvn, True, "1.8", "ven te_b 0 pwl(0 0 5.0000e-11 0 1.5000e-10 1.8)"),
    (einvn, False, "0", "ven te_b 0 pwl(0 0 5.0000e-11 0 1.5000e-10 1.8)"),
    (einvp, True, "1.8", "ven te 0 pwl(0 1.8 5.0000e-11 1.8 1.5000e-10 0)"),
    (einvp, False, "0", "ven te 0 pwl(0 1.8 5.0000e-11 1.8 1.5000e-10 0)"),
    (ebufn, True, "0", "ven te_b 0 pwl(0 0 5.0000e-11 0 1.5000e-10 1.8)"),
    (ebufn, False, "1.8", "ven te_b 0 pwl(0 0 5.0000e-11 0 1.5000e-10 1.8)"),
])
def test_deck(make, from_low, a_level, enable_line):
    chosen = make()
    externals = [1.5e-15, 12e-15, 230e-15]
    # 60 ps between 20 and 80 percent is a 100 ps ramp
    deck = disablecheck.deck(setup(output_threshold_pct_rise=45.0, output_threshold_pct_fall=55.0), chosen,
                             from_low, 60 * PICO, externals, "disable3")
    lines = deck.text.splitlines()
    assert lines[0] == (f"disable check {chosen.name} {chosen.function.enable} to Z "
                        f"from {'0' if from_low else '1'}")
    assert lines_of(deck.text, "vheld") == [f"vheld z 0 {0.81 if from_low else 0.99:g}"]
    assert lines_of(deck.text, "va ") == [f"va a 0 {a_level}"]
    assert lines_of(deck.text, "ven ") == [enable_line]
    assert lines_of(deck.text, "xdut") == [
        f"xdut a {chosen.function.enable.lower()} 0 0 vdd vdd z {chosen.name}"]
    assert lines_of(deck.text, ".include") == [f".include {Path(chosen.netlist).resolve()}"]

    steps = [line.split()[0] for line in lines
             if line.split() and line.split()[0] in ("alter", "tran", "wrdata")]
    assert steps == ["alter", "tran", "wrdata"] * len(externals)
    assert [float(line.split()[-1]) for line in lines_of(deck.text, "alter")] == near(externals, rel=1e-6)
    assert lines_of(deck.text, "wrdata") == [
        f"wrdata disable3_{index}.txt v({chosen.function.enable.lower()}) i(vheld)" for index in range(3)]
    assert deck.expects == ["steps_0", "steps_1", "steps_2"]
    assert lines[-1] == ".end"


# worst and summary

def outcome(error_ps, direct_ps, place="grid", cell=EINVN, passed=None, from_low=True):
    point = Point(cell, from_low, 60 * PICO, 5 * FEMTO, 3 * FEMTO, place)
    if passed is None:
        passed = abs(error_ps) <= max(abs(direct_ps) * PERCENT / 100, FLOOR)
    return Outcome(point, direct_ps + error_ps, direct_ps, error_ps, 100 * error_ps / abs(direct_ps), passed)


def test_worst_larger_share_of_bound():
    # 3 ps is 0.6 of the 5 ps bound at 100 ps, 2.5 ps is 1.25 of the 2 ps floor at 20 ps
    larger_in_ps = outcome(3.0, 100.0)
    larger_share = outcome(-2.5, 20.0)
    assert disablecheck.worst([larger_in_ps, larger_share], PERCENT, FLOOR) is larger_share
    assert disablecheck.worst([larger_share, larger_in_ps], PERCENT, FLOOR) is larger_share


def test_worst_floor_takes_over():
    # 1.8 ps at 20 ps is 9 percent, yet only 0.9 of the floor, and 4.75 ps at 100 ps is 0.95 of its bound
    small = outcome(1.8, 20.0)
    large = outcome(-4.75, 100.0)
    assert disablecheck.worst([small, large], PERCENT, FLOOR) is large
    assert disablecheck.worst([large, small], PERCENT, FLOOR) is large


def test_worst_of_nothing():
    assert disablecheck.worst([], PERCENT, FLOOR) is None


def test_summary():
    outcomes = [outcome(6.0, 100.0, "grid"), outcome(-1.0, 100.0, "grid"),
                outcome(2.2, 20.0, "third"), outcome(1.5, 20.0, "third"),
                outcome(1.0, 50.0, "grid", EINVP), outcome(-0.5, 50.0, "third", EINVP)]
    report = disablecheck.summary(outcomes, PERCENT, FLOOR)
    assert list(report) == [EINVN, EINVP]

    entry = report[EINVN]
    assert (entry["points"], entry["misses"], entry["passed"]) == (4, 2, False)
    assert entry["grid"]["error_ps"] == 6.0
    assert entry["grid"]["place"] == "grid"
    # the one-third worst is its own, though the grid's 6 ps is a larger share of its bound
    assert entry["third"]["error_ps"] == 2.2
    assert entry["third"]["place"] == "third"
    assert entry["third"]["slew"] == 60 * PICO

    other = report[EINVP]
    assert (other["points"], other["misses"], other["passed"]) == (2, 0, True)
    assert other["third"]["error_ps"] == -0.5


def test_summary_keeps_the_kept_points_apart():
    outcomes = [outcome(1.0, 100.0, "grid"), outcome(0.5, 20.0, "third"),
                outcome(4.8, 25.5, "kept"), outcome(-2.1, 25.5, "kept", from_low=False)]
    report = disablecheck.summary(outcomes, PERCENT, FLOOR)
    entry = report[EINVN]
    assert (entry["points"], entry["misses"], entry["passed"]) == (4, 2, False)
    assert entry["kept"]["error_ps"] == 4.8
    assert entry["third"]["error_ps"] == 0.5
    line = disablecheck.text(report, PERCENT, FLOOR, "umbrellabus check-disable").splitlines()[2]
    assert line.split()[-5:-1] == ["+18.82%", "+4.80", "ps", "0Z"]
    assert "kept worst" in disablecheck.text(report, PERCENT, FLOOR, "umbrellabus check-disable")


def test_summary_without_thirds():
    report = disablecheck.summary([outcome(1.0, 50.0, "grid")], PERCENT, FLOOR)
    assert report[EINVN]["third"] is None
    assert "none" in disablecheck.text(report, PERCENT, FLOOR, "umbrellabus check-disable")


# run against synthetic ngspice results

def synthetic_table(delay, sign, driven=100e-6):
    # TE_B rises over 40 ps from the lead and the current falls over 10 ps, so it stops 8 ps into its fall
    enable_time = LEAD + 20 * PICO
    start = enable_time + delay - 8 * PICO
    time = np.unique(np.concatenate([np.linspace(0.0, 1e-9, 1001),
                                     [LEAD, LEAD + 40 * PICO, start, start + 10 * PICO]]))
    enable = ramp(time, LEAD, 40 * PICO, 0.0, VDD)
    current = ramp(time, start, 10 * PICO, sign * driven, 0.0)
    return np.column_stack([time, enable, current])


class FakeSpice:
    """Writes the waveform files that ngspice would, with the disable time set per point."""

    def __init__(self, setup_, models, direct_ps, kept=()):
        self.points = {}
        for model_ in models.values():
            for point in disablecheck.points(model_, OWN, SCALE, kept=kept):
                key = (point.cell, point.from_low, f"{LEAD + setup_.ramp(point.slew):.4e}",
                       f"{point.external:.6e}")
                assert key not in self.points
                self.points[key] = point
        self.direct_ps = direct_ps
        self.seen = []

    def __call__(self, decks, root, jobs=None, timed=False):
        results = []
        for deck in decks:
            title = deck.text.splitlines()[0].split()
            cell_name, from_low = title[2], title[-1] == "0"
            ramp_end = re.search(r"pwl\(0 \S+ \S+ \S+ (\S+) ", deck.text).group(1)
            externals = re.findall(r"alter cexternal = (\S+)", deck.text)
            folder = Path(root) / deck.name
            folder.mkdir(parents=True)
            for index, external in enumerate(externals):
                point = self.points[(cell_name, from_low, ramp_end, external)]
                self.seen.append(point)
                rows = synthetic_table(self.direct_ps(point) * PICO, -1.0 if from_low else 1.0)
                (folder / f"{deck.name}_{index}.txt").write_text(waveform_text(rows))
            results.append({f"steps_{index}": 1000.0 for index in range(len(externals))})
        return [(result, 1.0) for result in results] if timed else results


def table_ps(point):
    values = RISE if point.from_low else FALL
    return tables.bilinear(SLEWS, LOADS, values, point.slew / 1e-9, point.load / 1e-12) * 1000


def is_last_third(point):
    return point.from_low and point.place == "third" and point.slew > 0.5e-9 and point.load > 0.1e-12


def is_first_fall(point):
    return (not point.from_low and point.place == "grid" and math.isclose(point.slew, 0.01e-9, rel_tol=1e-9)
            and math.isclose(point.load, 0.003e-12, rel_tol=1e-9))


def run_with(monkeypatch, tmp_path, direct_ps):
    models = {EINVN: model()}
    fake = FakeSpice(setup(), models, direct_ps)
    monkeypatch.setattr(spice, "run_all", fake)
    outcomes = disablecheck.run(setup(), {EINVN: einvn()}, models, tmp_path, PERCENT, FLOOR, jobs=1)
    assert sorted(fake.seen, key=repr) == sorted(fake.points.values(), key=repr)
    return outcomes


def test_run_matching_tables(monkeypatch, tmp_path):
    outcomes = run_with(monkeypatch, tmp_path, table_ps)
    assert len(outcomes) == 36
    assert all(outcome.passed for outcome in outcomes)
    assert max(abs(outcome.error_ps) for outcome in outcomes) < 1e-6

    # the 0 to Z third in the last intervals weighs its corners 4, 2, 2 and 1 ninths
    last = next(outcome for outcome in outcomes if is_last_third(outcome.point))
    assert last.table_ps == near((4 * 57 + 2 * 127 + 2 * 80 + 151) / 9)
    first = next(outcome for outcome in outcomes if is_first_fall(outcome.point))
    assert first.table_ps == near(27.0)
    assert first.direct_ps == near(27.0, rel=1e-9)


@pytest.mark.parametrize("past, misses", [(False, 0), (True, 2)])
def test_run_limits(monkeypatch, tmp_path, past, misses):
    # about 88 ps in the last third, where 5 percent is more than the floor, and 27 ps at the first
    # grid point of 1 to Z, where the 2 ps floor is more than 5 percent
    step = 0.0001 if past else -0.0001

    def direct_ps(point):
        if is_last_third(point):
            return table_ps(point) / (1 + (PERCENT / 100 + step))
        if is_first_fall(point):
            return table_ps(point) - (FLOOR + step * 100)
        return table_ps(point)

    outcomes = run_with(monkeypatch, tmp_path, direct_ps)
    failed = [outcome for outcome in outcomes if not outcome.passed]
    assert len(failed) == misses
    last = next(outcome for outcome in outcomes if is_last_third(outcome.point))
    assert last.error_pct == near(PERCENT + 100 * step, rel=1e-6)
    assert last.passed is not past
    first = next(outcome for outcome in outcomes if is_first_fall(outcome.point))
    assert first.error_ps == near(FLOOR + 100 * step, rel=1e-6)
    assert first.passed is not past

    report = disablecheck.summary(outcomes, PERCENT, FLOOR)
    assert report[EINVN]["misses"] == misses
    assert report[EINVN]["passed"] is not past
    assert report[EINVN]["third"]["error_pct"] == near(last.error_pct)
    assert report[EINVN]["grid"]["error_ps"] == near(first.error_ps)


def test_run_on_a_subset_simulates_only_its_points(monkeypatch, tmp_path):
    models = {EINVN: model()}
    fake = FakeSpice(setup(), models, table_ps)
    monkeypatch.setattr(spice, "run_all", fake)
    third = (0.1e-9 + 1.4e-9 / 3, 0.05e-12 + 0.19e-12 / 3)
    outcomes = disablecheck.run(setup(), {EINVN: einvn()}, models, tmp_path, PERCENT, FLOOR, jobs=1,
                                subsets={EINVN: [third]})
    seen = sorted((point.from_low, point.slew, point.load) for point in fake.seen)
    assert seen == [near((False, *third), rel=1e-12), near((True, *third), rel=1e-12)]
    assert len(outcomes) == 2 and all(outcome.passed for outcome in outcomes)
    report = disablecheck.summary(outcomes, PERCENT, FLOOR)
    assert report[EINVN]["points"] == 2 and report[EINVN]["missed"] == []


def test_summary_lists_each_missed_point_once(monkeypatch, tmp_path):
    # both edges miss at the last third, which the release run records as one point
    def direct_ps(point):
        return table_ps(point) * (2.0 if point.place == "third" and point.slew > 0.5e-9 and point.load > 0.1e-12
                                  else 1.0)

    report = disablecheck.summary(run_with(monkeypatch, tmp_path, direct_ps), PERCENT, FLOOR)
    assert report[EINVN]["misses"] == 2
    assert report[EINVN]["missed"] == [[near(0.1e-9 + 1.4e-9 / 3, rel=1e-12), near(0.05e-12 + 0.19e-12 / 3,
                                                                                   rel=1e-12)]]


def test_run_floor_below_the_table(monkeypatch, tmp_path):
    # the direct run 2.01 ps above the table misses as well as below it
    def direct_ps(point):
        return table_ps(point) + (2.01 if is_first_fall(point) else 0.0)

    failed = [outcome for outcome in run_with(monkeypatch, tmp_path, direct_ps) if not outcome.passed]
    assert [outcome.error_ps for outcome in failed] == [near(-2.01, rel=1e-6)]


def test_run_failed_deck(monkeypatch, tmp_path):
    def run_all(decks, root, jobs=None, timed=False):
        return [(SpiceError(deck.name, "ngspice exited with 1"), 1.0) for deck in decks]

    monkeypatch.setattr(spice, "run_all", run_all)
    with pytest.raises(DisableCheckError, match="failed: ngspice exited with 1"):
        disablecheck.run(setup(), {EINVN: einvn()}, {EINVN: model()}, tmp_path, PERCENT, FLOOR, jobs=1)


def counted(deck, steps=1000.0):
    return {f"steps_{index}": steps for index in range(deck.text.count("wrdata"))}


def test_run_missing_waveform(monkeypatch, tmp_path):
    def run_all(decks, root, jobs=None, timed=False):
        return [(counted(deck), 1.0) for deck in decks]

    monkeypatch.setattr(spice, "run_all", run_all)
    with pytest.raises(DisableCheckError, match="no waveform"):
        disablecheck.run(setup(), {EINVN: einvn()}, {EINVN: model()}, tmp_path, PERCENT, FLOOR, jobs=1)


def test_run_current_that_never_stops(monkeypatch, tmp_path):
    def run_all(decks, root, jobs=None, timed=False):
        for deck in decks:
            folder = Path(root) / deck.name
            folder.mkdir(parents=True)
            rows = synthetic_table(50 * PICO, -1.0)
            rows[:, 2] = -100e-6 if deck.text.splitlines()[0].endswith("0") else 100e-6
            for index in range(deck.text.count("wrdata")):
                (folder / f"{deck.name}_{index}.txt").write_text(waveform_text(rows))
        return [(counted(deck), 1.0) for deck in decks]

    monkeypatch.setattr(spice, "run_all", run_all)
    with pytest.raises(DisableCheckError, match="never crosses"):
        disablecheck.run(setup(), {EINVN: einvn()}, {EINVN: model()}, tmp_path, PERCENT, FLOOR, jobs=1)


@pytest.mark.parametrize("steps, fails", [(200000.0, False), (200001.0, True)])
def test_run_step_limit(monkeypatch, tmp_path, steps, fails):
    def run_all(decks, root, jobs=None, timed=False):
        for deck in decks:
            folder = Path(root) / deck.name
            folder.mkdir(parents=True)
            for index in range(deck.text.count("wrdata")):
                (folder / f"{deck.name}_{index}.txt").write_text("garbled\n")
        return [(counted(deck, steps), 1.0) for deck in decks]

    monkeypatch.setattr(spice, "run_all", run_all)
    # under the limit the check goes on to read the waveform, which here is garbled
    match = "hit its limit on simulation steps" if fails else "holds no usable waveform|cannot read"
    with pytest.raises(DisableCheckError, match=match):
        disablecheck.run(setup(), {EINVN: einvn()}, {EINVN: model()}, tmp_path, PERCENT, FLOOR, jobs=1)


# ngspice on the kit

@pytest.mark.spice
def test_einvn_disable_times(tmp_path):
    netlist = ROOT / "build" / "extracted" / f"{EINVN}.spice"
    assert netlist.is_file(), f"no netlist at {netlist}; run make extract"
    kit_setup = ch.make_setup("tt_025C_1v80")
    kit_cell = cellsmod.load(EINVN, netlist)
    measured = {}
    for from_low in (True, False):
        name = f"disable_{'0z' if from_low else '1z'}"
        deck = disablecheck.deck(kit_setup, kit_cell, from_low, 10 * PICO, [5 * FEMTO], name)
        values = spice.run(deck, tmp_path / name)
        assert values["steps_0"] <= kit_setup.step_limit
        table = disablecheck.read_waveform(tmp_path / name / f"{name}_0.txt")
        measured[from_low] = disablecheck.measure(kit_setup, kit_cell, from_low, table)
    print(f"\n{EINVN} disable at 10 ps: 0 to Z {measured[True] / PICO:.2f} ps, "
          f"1 to Z {measured[False] / PICO:.2f} ps")
    assert abs(measured[True] - measured[False]) > 5 * PICO
    for value in measured.values():
        assert 0 < value < 200 * PICO
