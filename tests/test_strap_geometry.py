import pytest

from umbrellabus.straps import geometry, laws, layout, spef
from umbrellabus.straps.designs import StrapError

FEMTO = 1e-15


def ladder(resistors, capacitors):
    net = spef.Net("bus")
    net.pins = {"d1:Z": "O", "r:A": "I"}
    net.resistors = list(resistors)
    net.capacitors = list(capacitors)
    return net


def test_resistance_and_elmore_by_hand():
    # d1:Z 100 ohm to m, m 300 ohm to r:A, 10 fF at m and 20 fF at r:A, 5 fF at the source
    net = ladder([("d1:Z", "bus:1", 100.0), ("bus:1", "r:A", 300.0)],
                 [("d1:Z", 5 * FEMTO), ("bus:1", 10 * FEMTO), ("r:A", 20 * FEMTO)])
    assert geometry.resistance(net, "d1:Z", "r:A") == pytest.approx(400.0, rel=1e-12)
    assert geometry.resistance(net, "r:A", "d1:Z") == pytest.approx(400.0, rel=1e-12)
    assert geometry.elmore(net, "d1:Z", "r:A") == pytest.approx(100 * 30e-15 + 300 * 20e-15, rel=1e-12)
    assert geometry.elmore(net, "d1:Z", "bus:1") == pytest.approx(100 * 30e-15, rel=1e-12)


def test_resistance_of_parallel_paths():
    net = ladder([("d1:Z", "r:A", 300.0), ("d1:Z", "bus:1", 100.0), ("bus:1", "r:A", 50.0)], [("r:A", FEMTO)])
    assert geometry.resistance(net, "d1:Z", "r:A") == pytest.approx(300 * 150 / 450, rel=1e-12)


@pytest.mark.parametrize("resistors, first, second, reason", [
    ([("d1:Z", "r:A", 10.0)], "d1:Z", "x:A", "has no node x:A"),
    ([("d1:Z", "r:A", 10.0)], "x:A", "r:A", "has no node x:A"),
    ([("d1:Z", "r:A", 0.0)], "d1:Z", "r:A", "a resistor of 0.0 ohm"),
    ([("d1:Z", "bus:1", 10.0), ("bus:2", "r:A", 10.0)], "d1:Z", "r:A", "do not join every node"),
])
def test_resistance_refused(resistors, first, second, reason):
    with pytest.raises(StrapError, match=reason):
        geometry.resistance(ladder(resistors, []), first, second)


def test_elmore_refused():
    with pytest.raises(StrapError, match="has no node x:A"):
        geometry.elmore(ladder([("d1:Z", "r:A", 10.0)], []), "d1:Z", "x:A")


# limits

@pytest.mark.parametrize("spef_value, passed", [
    (103.0 - 1e-6, True), (103.0 + 1e-6, False), (97.0 + 1e-6, True), (97.0 - 1e-6, False)])
def test_resistance_limit(spef_value, passed):
    assert geometry.ResistanceRow("sample", 25.0, 75.0, spef_value, 100.0).passed is passed


@pytest.mark.parametrize("own, passed", [
    (11.0 - 1e-9, True), (11.0 + 1e-9, False), (9.0 + 1e-9, True), (9.0 - 1e-9, False)])
def test_capacitance_limit(own, passed):
    assert geometry.CapacitanceRow("sample", own * FEMTO, 10.0 * FEMTO, 20.0 * FEMTO).passed is passed


# the deck of the drawn path

def test_deck_text(plan):
    deck = geometry.deck("m1_200_ub_einvn_close_1_x1", plan, laws.read(), (25.0, 125.0), [".include models.spice"])
    lines = deck.text.splitlines()
    assert lines[0].startswith("* strap resistance of m1_200_ub_einvn_close_1_x1")
    elements = [line for line in lines if line.startswith("r")]
    assert sum(line.endswith(" mrcvia") for line in elements) == 4
    assert sum(line.endswith(" mrcl1") for line in elements) == 1
    assert "sky130_fd_pr__res_generic_m1 w=0.14 l=200" in " ".join(elements)
    assert sum("sky130_fd_pr__res_generic_m2 w=0.14" in line for line in elements) == 2
    assert "option temp=125" in lines and "print resistance_125C" in lines
    assert deck.expects == ["resistance_025C", "resistance_125C"]


def test_own_shapes_leave_the_rails_out(plan):
    shapes, rails = geometry.own_shapes(plan)
    assert len(rails) == 2 and all(rail not in shapes for rail in rails)
    assert plan.strap in shapes


def test_own_shapes_without_rails_refused(plan):
    bare = layout.Plan(plan.design, plan.width, plan.height, plan.instances, plan.shapes, [], plan.vias, plan.strap)
    with pytest.raises(StrapError, match="0 rails, not two"):
        geometry.own_shapes(bare)
