from types import SimpleNamespace

import pytest

from support import rc_line
from umbrellabus import pending
from umbrellabus.reduce import forms, gate, report, rule
from umbrellabus.reduce.moments import ReduceError
from umbrellabus.straps.designs import design
from umbrellabus.straps.spef import Net

DRIVE = 1000.0
FEMTO = 1e-15
PICO = 1e-12


def features(ratio, time=1e-9):
    # a net of the given ratio whose wire RC is time
    resistance = ratio * DRIVE
    return rule.Features("bus", resistance, time / resistance, DRIVE)


# the issuance rule

@pytest.mark.parametrize("form", ["elmore", "pi"])
def test_stated_form_issued_up_to_its_ratio(form):
    limit = rule.ISSUED_TO[form]
    above_floor = 2 * rule.FLOOR_PS * PICO / rule.SLOPES[form]
    assert form in rule.issued(features(limit, above_floor))
    assert form not in rule.issued(features(limit * 1.001, above_floor))


def test_stated_moments_form_issued_up_to_its_ratio():
    limit = rule.ISSUED_TO["moments"]
    above_floor = 2 * rule.FLOOR_PS * PICO / rule.SLOPES["moments"]
    assert rule.issued(features(limit, above_floor)) == ("moments",)
    with pytest.raises(ReduceError, match="issues no form"):
        rule.issued(features(limit * 1.001, above_floor))


def test_each_ratio_just_past_its_limit():
    ratios = {"elmore": 0.1, "pi": 0.5, "moments": 2.0}
    slopes = dict.fromkeys(forms.FORMS, 1.0)
    assert rule.issued(features(0.1), ratios, slopes) == ("elmore", "pi", "moments")
    assert rule.issued(features(0.1001), ratios, slopes) == ("pi", "moments")
    assert rule.issued(features(0.5001), ratios, slopes) == ("moments",)
    with pytest.raises(ReduceError, match="the rule issues no form for bus"):
        rule.issued(features(2.001), ratios, slopes)


def test_floor_issues_a_form_past_its_ratio():
    ratios = dict.fromkeys(forms.FORMS, 0.0)
    slopes = {"elmore": 0.5, "pi": 0.1, "moments": 0.01}
    assert rule.issued(features(5.0, 2 * PICO), ratios, slopes) == ("elmore", "pi", "moments")
    assert rule.issued(features(5.0, 2.01 * PICO), ratios, slopes) == ("pi", "moments")
    assert rule.issued(features(5.0, 10.01 * PICO), ratios, slopes) == ("moments",)
    with pytest.raises(ReduceError, match="above every form's floor"):
        rule.issued(features(5.0, 100.01 * PICO), ratios, slopes)


def test_stated_rule_covers_every_ratio_of_the_strongest_strap():
    # ub_ebufn_far_8 on m2_2000, the release set's largest ratio, about 3.44
    assert rule.issued(features(3.44, 800 * PICO)) == ("moments",)


# the features of a net

def star(first, second):
    # two branches from d1:Z, to r:A and to d2:Z, of the given resistances
    return Net("bus", pins={"d1:Z": "O", "d2:Z": "B", "r:A": "I"},
               resistors=[("d1:Z", "bus:1", 10.0), ("bus:1", "r:A", first), ("bus:1", "d2:Z", second)],
               capacitors=[("bus:1", 5 * FEMTO), ("r:A", 1 * FEMTO), ("d2:Z", 2 * FEMTO)])


@pytest.mark.parametrize("first, second", [(300.0, 100.0), (100.0, 300.0)])
def test_features_take_the_largest_resistance_between_pins(first, second):
    loads = {"d1:Z": 3 * FEMTO, "d2:Z": 3 * FEMTO, "r:A": 2 * FEMTO}
    found = rule.features(star(first, second), loads, DRIVE)
    assert found.resistance == pytest.approx(400.0)
    assert found.capacitance == pytest.approx(16 * FEMTO)
    assert found.ratio == pytest.approx(0.4)
    assert found.time == pytest.approx(400.0 * 16 * FEMTO)


def test_features_refuse_a_driver_without_resistance():
    with pytest.raises(ReduceError, match="driver resistance"):
        rule.features(star(1.0, 2.0), {}, 0.0)


def test_features_refuse_a_net_of_one_pin():
    net = rc_line(4, 100.0, 10 * FEMTO)
    net.pins = {"d1:Z": "O"}
    with pytest.raises(ReduceError, match="fewer than two pins"):
        rule.features(net, {}, DRIVE)


# the canonical lines and the derivation

def test_canonical_line_holds_its_wire_and_pins():
    net = rule.canonical_net(2000.0, 150 * FEMTO)
    assert sum(value for *_, value in net.resistors) == pytest.approx(2000.0)
    assert sum(value for _, value in net.capacitors) == pytest.approx(150 * FEMTO)
    assert sorted(net.pins) == ["d1:Z", "d2:Z", "d3:Z", "r:A"]
    joined = {node for first, second, _ in net.resistors for node in (first, second)}
    assert {"d2:Z", "d3:Z", "r:A"} <= joined


def canonical(form, ratio, error_pct, pin="r:A", time=100 * PICO):
    row = gate.Row("line", "tt_025C_1v80", 1, "rise", form, pin, "delay", 100e-12 * (1 + error_pct / 100),
                   100e-12, True)
    return rule.canonical_rows([row], ratio, time, "strongest")[0]


def rows_for(shares):
    # shares maps each form to (ratio, error in percent) pairs, at a reference of 100 ps
    return [canonical(form, ratio, error) for form, pairs in shares.items() for ratio, error in pairs]


def test_derived_ratio_stops_at_the_first_ratio_past_the_margin():
    limit = rule.MARGIN * gate.LIMIT_PCT
    shares = {"elmore": [(0.25, limit), (0.5, limit + 0.01), (1.0, 0.0)],
              "pi": [(0.25, 0.0), (0.5, 0.0), (1.0, limit + 0.01)],
              "moments": [(0.25, 0.0), (0.5, 0.0), (1.0, 0.0)]}
    ratios, _ = rule.derived(rows_for(shares))
    assert ratios == {"elmore": 0.25, "pi": 0.5, "moments": 1.0}


def test_derived_ratio_is_zero_when_the_least_ratio_misses():
    shares = {form: [(0.25, 9.0), (0.5, 0.0)] for form in forms.FORMS}
    ratios, _ = rule.derived(rows_for(shares))
    assert set(ratios.values()) == {0.0}


@pytest.mark.parametrize("order", [(1, 3), (3, 1)])
def test_derived_slope_is_the_largest_error_per_picosecond(order):
    found = []
    for form in forms.FORMS:
        for picoseconds in order:
            found.append(canonical(form, 0.5, picoseconds, time=50 * PICO))
    _, slopes = rule.derived(found)
    assert slopes == {form: pytest.approx(3.0 / 50) for form in forms.FORMS}


def test_derived_ignores_the_driver_pin():
    found = rows_for({form: [(0.25, 0.0)] for form in forms.FORMS})
    found.append(canonical("elmore", 0.125, 40.0, pin="d1:Z"))
    assert rule.derived(found)[0]["elmore"] == 0.25


def test_derived_refuses_a_form_without_rows():
    with pytest.raises(ReduceError, match="no canonical row of the moments form"):
        rule.derived(rows_for({"elmore": [(0.25, 0.0)], "pi": [(0.25, 0.0)]}))


def test_agreement_flags_a_figure_that_differs():
    ratios = dict(rule.ISSUED_TO)
    slopes = dict(rule.SLOPES)
    assert all(same for *_, same in rule.agreement(ratios, slopes))
    ratios["pi"] *= 2
    slopes["moments"] *= 1.01
    differing = [name for name, _, _, same in rule.agreement(ratios, slopes) if not same]
    assert differing == ["pi ratio", "moments slope"]


# the verdict of a reduction run

def row(form, pin, error_pct, issued=True):
    return gate.Row("m2_2000_ub_einvn_far_1_x1", "tt_025C_1v80", 1, "rise", form, pin, "delay",
                    100e-12 * (1 + error_pct / 100), 100e-12, issued)


def test_a_missed_issued_form_at_a_load_fails():
    assert report.failed([row("pi", "r:A", 5.01)], []) == 1
    assert report.failed([row("pi", "r:A", 4.99)], []) == 0


def test_a_miss_at_the_driver_pin_or_of_a_form_not_issued_is_reported_only():
    assert report.failed([row("pi", "d1:Z", 30.0), row("elmore", "r:A", 30.0, issued=False)], []) == 0


def test_an_unreduced_net_fails_unless_listed(tmp_path):
    listed = tmp_path / "pending"
    listed.write_text("reduce:*_ub_ebufn_close_8_x*/ss_125C_1v60  not reduced here\n")
    rows = pending.read(listed)
    name = "m2_500_ub_ebufn_close_8_x4"
    assert report.absent_owner(rows, name, "ss_125C_1v60") is not None
    assert report.absent_owner(rows, name, "tt_025C_1v80") is None
    assert report.failed([], [(name, "ss_125C_1v60", None)]) == 1
    assert report.failed([], [(name, "ss_125C_1v60", rows[0])]) == 0


def test_issued_text_groups_nets_by_strap_drive_and_corner():
    def net(name, corner, issued):
        return SimpleNamespace(design=design(name), corner=corner, issued=issued)

    jobs = [net("m2_2000_ub_einvn_far_1_x1", "tt_025C_1v80", ("pi", "moments")),
            net("m1_200_ub_einvn_far_1_x8", "tt_025C_1v80", ("elmore", "pi", "moments")),
            net("m2_2000_ub_einvn_far_1_x8", "tt_025C_1v80", ("moments",))]
    lines = report.issued_text(jobs).splitlines()[3:]
    assert lines == ["m1_200       1 tt_025C_1v80      1  elmore,pi,moments",
                     "m2_2000      1 tt_025C_1v80      2  moments or pi,moments"]
