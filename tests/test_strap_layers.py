import pytest

from umbrellabus.straps import extract, laws, layers
from umbrellabus.straps.designs import StrapError
from support import strap_case

MAGIC = {"metal1": 0.125, "metal2": 0.125, "locali": 12.8, "via1": 4.5, "mcon": 9.3}


def test_committed_case_divides(plan, network):
    found = {(division.first, division.second): division for division in layers.divide(network, plan, MAGIC)}
    assert set(found) == {("bus", "r:A"), ("d1:Z", "bus")}

    # each half holds both of its vias, its stub and 100 um of the metal1 strap
    near = found[("d1:Z", "bus")]
    assert sorted(piece.layer for piece in near.pieces) == ["metal1", "metal2", "via1", "via1"]
    strap = next(piece for piece in near.pieces if piece.layer == "metal1")
    assert strap.length == pytest.approx(100.0, abs=1e-9) and strap.width == pytest.approx(0.14)
    far = found[("bus", "r:A")]
    assert sorted(piece.layer for piece in far.pieces) == ["mcon", "metal1", "metal2", "via1", "via1"]
    for division in found.values():
        assert division.estimate == pytest.approx(division.magic, rel=0.005)
        assert sum(share for _, share in division.shares()) == pytest.approx(division.magic, rel=1e-12)


def test_resistor_off_every_path_refused(plan, network):
    edited = extract.Network(network.net, network.pins, network.nodes,
                             [(first, second, value + 4.0) for first, second, value in network.resistors])
    with pytest.raises(StrapError, match="matches no drawn path"):
        layers.divide(edited, plan, MAGIC)


def test_tolerance_just_inside_and_past(plan, network):
    first, second, value = network.resistors[1]
    division = layers.Geometry(plan).divide(first, second, value, network, MAGIC)
    inside = division.estimate * (1 + layers.TOLERANCE) + layers.SLACK - 1e-6
    layers.Geometry(plan).divide(first, second, inside, network, MAGIC)
    past = (division.estimate + layers.SLACK + 1e-6) / (1 - layers.TOLERANCE)
    with pytest.raises(StrapError, match="matches no drawn path"):
        layers.Geometry(plan).divide(first, second, past, network, MAGIC)


def test_node_off_the_strap_refused(plan, network):
    nodes = {node: (x, y - 1.0) for node, (x, y) in network.nodes.items()}
    edited = extract.Network(network.net, network.pins, nodes, network.resistors)
    with pytest.raises(StrapError, match="lies off the strap"):
        layers.divide(edited, plan, MAGIC)


def test_unknown_sheet_refused(plan, network):
    with pytest.raises(StrapError, match="no sheet resistance is known for metal1"):
        layers.divide(network, plan, {key: value for key, value in MAGIC.items() if key != "metal1"})


# laws applied to the pieces

@pytest.fixture(scope="module")
def kit_laws():
    return laws.read()


@pytest.mark.parametrize("temperature", [25.0, 125.0])
def test_factors_by_hand(kit_laws, temperature):
    delta = temperature - 27.0
    metal2 = layers.Piece("metal2", 0.14, 10.0, 0.125 * 10.0 / 0.14)
    hand = (0.124 / 0.125) * 0.14 / (0.14 - 0.039) * (1 + 3.161e-3 * delta - 7.272e-7 * delta ** 2)
    assert layers.factor(metal2, kit_laws, temperature, MAGIC) == pytest.approx(hand, rel=1e-9)
    via = layers.Piece("via1", None, None, 4.5)
    assert layers.factor(via, kit_laws, temperature, MAGIC) == pytest.approx(
        1 + 1.081e-3 * delta - 1.903e-7 * delta ** 2, rel=1e-9)


def test_division_at_temperature_by_hand(kit_laws):
    pieces = (layers.Piece("via1", None, None, 4.5), layers.Piece("metal2", 0.14, 14.0, 12.5))
    division = layers.Division("a", "b", 17.0, pieces, 17.0)
    [(first, second, value)] = layers.at_temperature([division], kit_laws, 125.0, MAGIC)
    hand = (4.5 * 4.5 * (1 + 1.081e-3 * 98 - 1.903e-7 * 98 ** 2) / 4.5
            + 12.5 * 0.124 / 0.125 * 0.14 / 0.101 * (1 + 3.161e-3 * 98 - 7.272e-7 * 98 ** 2))
    assert (first, second) == ("a", "b")
    assert value == pytest.approx(hand, rel=1e-9)


@pytest.mark.parametrize("piece, reason", [
    (layers.Piece("metal3", 0.14, 1.0, 1.0), "no resistor model is known for the layer metal3"),
    (layers.Piece("via1", 0.14, 1.0, 1.0), "via1 is a sheet in Magic but mrcvia is a contact resistor"),
    (layers.Piece("metal2", None, None, 1.0), "metal2 is a contact in Magic but"),
])
def test_factor_refused(kit_laws, piece, reason):
    with pytest.raises(StrapError, match=reason):
        layers.factor(piece, kit_laws, 25.0, MAGIC)


def test_drawn_path(plan):
    path = layers.drawn_path(plan)
    assert sorted(layer for layer, _, _ in path) == ["mcon", "metal1", "metal2", "metal2", "via1", "via1", "via1",
                                                     "via1"]
    strap = [item for item in path if item[0] == "metal1"]
    assert strap == [("metal1", 200.0, 0.14)]


def test_nodes_at_one_place_make_no_strap_piece():
    # Magic's node above driver 2 lies a rounding error off the via column, which must not become a strap piece
    plan, _ = strap_case("m1_200_ub_einvn_close_1_x8")
    x = plan.vias["d2"][0] / 1000
    geometry = layers.Geometry(plan)
    for offset, pieces in ((3.5e-15, ["via1", "metal2", "via1"]),
                           (layers.SAME_PLACE * 2, ["via1", "metal2", "via1", "metal1"])):
        network = extract.Network("bus", {"d2:Z": None}, {"bus.7": (x + offset, geometry.centre)})
        estimate = sum(layers.valued(layer, length, width, MAGIC).ohms
                       for layer, length, width in geometry.stack("d2:Z", plan.vias["d2"][1] / 1000)) + 4.5
        division = geometry.divide("d2:Z", "bus.7", estimate, network, MAGIC)
        assert [piece.layer for piece in division.pieces] == pieces
