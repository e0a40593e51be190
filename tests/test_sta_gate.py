from pathlib import Path

import pytest

from umbrellabus import kit
from umbrellabus.sta import bus, gate
from umbrellabus.sta.bus import BusError
from umbrellabus.sta.views import View

ROOT = Path(__file__).resolve().parents[1]
LOG = ROOT / "tests" / "cases" / "playback" / "m1_200_ub_einvn_close_1_x8_tt_025C_1v80_d1_low_rise" / \
    "bus_dmp_ceff_elmore.log"
LIBRARY = ROOT / "tests" / "cases" / "findings" / "drawn-ci_tt_025C_1v80_ub_einvn_far_1.lib"
VIEW = View("m1_200_ub_einvn_close_1_x8", "tt_025C_1v80", 1, "low", "rise")
SLEW = 10e-12
NANO = 1e-9
PICO = 1e-12
TIMED = [arc for arc, (_, _, limit_ps) in gate.ARCS.items() if limit_ps is not None]


def row(arc, sta_ps, spice_ps):
    return gate.Row(VIEW.design, VIEW.corner, VIEW.active, VIEW.level, VIEW.edge, SLEW, arc, sta_ps * PICO,
                    spice_ps * PICO)


def report(text=None):
    text = LOG.read_text() if text is None else text
    return bus.read_log(text, kit.read_header(LIBRARY), "ub_einvn_close_1", bus.FLOW_CALCULATOR,
                        [SLEW, 282.311e-12])[SLEW]


# bounds

@pytest.mark.parametrize("arc", TIMED)
@pytest.mark.parametrize("sta_ps, spice_ps, passed", [
    (21.2, 20.0, True),
    (102.5, 100.0, True),
    (41.99, 40.0, True),
    (42.01, 40.0, False),
    (38.01, 40.0, True),
    (37.99, 40.0, False),
])
def test_arc_fails_only_past_both_bounds(arc, sta_ps, spice_ps, passed):
    assert row(arc, sta_ps, spice_ps).passed is passed


@pytest.mark.parametrize("sta_ps, spice_ps, passed", [
    (10.99, 10.0, True),
    (11.01, 10.0, False),
    (9.01, 10.0, True),
    (8.99, 10.0, False),
    (1099.0, 1000.0, True),
    (1101.0, 1000.0, False),
])
def test_arrival_has_no_picosecond_floor(sta_ps, spice_ps, passed):
    assert row("arrival", sta_ps, spice_ps).passed is passed


def test_share_is_that_of_the_looser_bound():
    assert row("driver_delay", 104.0, 100.0).share() == pytest.approx(0.8)
    assert row("driver_delay", 11.0, 10.0).share() == pytest.approx(0.5)
    assert row("arrival", 10.8, 10.0).share() == pytest.approx(0.8)


# worst

@pytest.mark.parametrize("first, second, expected", [
    (("driver_delay", 104.0, 100.0), ("driver_delay", 102.0, 100.0), 0),
    (("driver_delay", 11.0, 10.0), ("driver_delay", 106.0, 100.0), 1),
    (("wire_delay", 5.3, 5.0), ("wire_delay", 4.0, 5.0), 1),
    (("arrival", 1050.0, 1000.0), ("arrival", 10.8, 10.0), 1),
])
def test_worst_picks_the_largest_share_in_either_order(first, second, expected):
    rows = [row(*first), row(*second)]
    chosen = rows[expected]
    assert gate.worst(rows)[chosen.arc] is chosen
    assert gate.worst(rows[::-1])[chosen.arc] is chosen


def test_worst_keeps_one_row_per_arc():
    rows = [row("driver_delay", 101.0, 100.0), row("arrival", 101.0, 100.0), row("driver_delay", 103.0, 100.0)]
    found = gate.worst(rows)
    assert sorted(found) == ["arrival", "driver_delay"]
    assert found["driver_delay"] is rows[2]


# step

def settled(**changed):
    figures = {measure: 100.0 * PICO for measure, _, _ in gate.ARCS.values()}
    figures.update({name: value * PICO for name, value in changed.items()})
    return figures


def moved(coarse, fine):
    return {arc: within for arc, _, _, within in gate.step_moves(coarse, fine)}


@pytest.mark.parametrize("before, after, within", [
    (100.49, 100.0, True),
    (100.51, 100.0, False),
    (99.51, 100.0, True),
    (99.49, 100.0, False),
    (10.19, 10.0, True),
    (10.21, 10.0, False),
])
def test_step_moves_a_timed_figure_by_a_tenth_of_its_bound(before, after, within):
    found = moved(settled(z_delay=before), settled(z_delay=after))
    assert found["driver_delay"] is within
    assert all(found[arc] for arc in found if arc != "driver_delay")


@pytest.mark.parametrize("before, after, within", [
    (1009.9, 1000.0, True),
    (1010.1, 1000.0, False),
    (10.09, 10.0, True),
    (10.11, 10.0, False),
])
def test_step_moves_the_arrival_by_a_tenth_of_its_bound(before, after, within):
    assert moved(settled(arrival=before), settled(arrival=after))["arrival"] is within


# figures from the committed log

def test_figures_of_the_committed_log():
    found = gate.figures(report(), "rise")
    expected = {"driver_delay": 0.721360, "driver_slew": 0.939365, "wire_delay": 0.005595,
                "receiver_input_slew": 0.939411, "receiver_delay": 0.130054, "receiver_slew": 0.035729,
                "arrival": 0.857010}
    assert found == {arc: pytest.approx(value * NANO, rel=0, abs=1e-6 * NANO) for arc, value in expected.items()}


@pytest.mark.parametrize("shown, agrees", [("0.721361", True), ("0.721362", False)])
def test_driver_delay_of_the_path_against_report_dcalc(shown, agrees):
    line = "   0.939365    0.721360    0.721360 ^ d1/Z"
    text = LOG.read_text()
    assert line in text
    found = report(text.replace(line, line.replace("0.721360    0.721360", f"{shown}    0.721360"), 1))
    if agrees:
        assert gate.figures(found, "rise")["driver_delay"] == pytest.approx(0.721360 * NANO, rel=0, abs=1e-18)
    else:
        with pytest.raises(BusError, match="report_checks gives the driver 721.362 ps, report_dcalc 721.360 ps"):
            gate.figures(found, "rise")


def test_rows_need_every_measure():
    measured = {measure: 1.0 * NANO for measure, _, _ in gate.ARCS.values()}
    figures = gate.figures(report(), "rise")
    assert [found.arc for found in gate.rows(VIEW, SLEW, figures, measured)] == list(gate.ARCS)
    del measured["wire_delay"]
    with pytest.raises(BusError, match="measured no wire_delay"):
        gate.rows(VIEW, SLEW, figures, measured)
