import math
from pathlib import Path

import pytest

from umbrellabus import characterise as ch
from umbrellabus import spice
from umbrellabus.straps import commands, convergence, distributed, extract, geometry, laws, layers, spef, stage
from umbrellabus.straps.designs import RECEIVER, StrapError, design
from support import near, ramp_crossing, strap_case

CASES = Path(__file__).resolve().parent / "cases" / "straps"
NAME = "m1_200_ub_einvn_close_1_x1"
BRANCHED = "m2_500_ub_einvn_close_1_x2"
MAGIC = {"metal1": 0.125, "metal2": 0.125, "locali": 12.8, "via1": 4.5, "mcon": 9.3}


@pytest.fixture(scope="module")
def kit_laws():
    return laws.read()


def total_resistance(resistors):
    return math.fsum(value for _, _, value in resistors)


# division

@pytest.mark.parametrize("temperature", [spef.NOMINAL, 25.0, 150.0])
@pytest.mark.parametrize("finer", [1, 2])
def test_totals_of_the_cut_kept(plan, network, kit_laws, temperature, finer):
    divisions = layers.divide(network, plan, MAGIC)
    ohms = [layers.values(division, kit_laws, temperature, MAGIC) for division in divisions]
    rule = distributed.Rule(0.05, 1000.0)
    divided = distributed.divide(network, divisions, ohms, rule, finer)
    assert len(divided.resistors) > len(network.resistors)
    assert total_resistance(divided.resistors) == near(math.fsum(map(math.fsum, ohms)), rel=1e-12)
    assert math.fsum(value for _, value in divided.capacitors) == near(network.total_capacitance(), rel=1e-12)
    if temperature == spef.NOMINAL:
        assert total_resistance(divided.resistors) == near(total_resistance(network.resistors), rel=1e-12)


def test_nominal_values_are_magic_shares(plan, network, kit_laws):
    divisions = layers.divide(network, plan, MAGIC)
    for division in divisions:
        assert math.fsum(layers.values(division, kit_laws, spef.NOMINAL, MAGIC)) == near(division.magic, rel=1e-12)


def test_every_wire_piece_within_the_rule(plan, network, kit_laws):
    rule = distributed.Rule(0.05, 1000.0)
    divisions = layers.divide(network, plan, MAGIC)
    ohms = [layers.values(division, kit_laws, 150.0, MAGIC) for division in divisions]
    for division, values in zip(divisions, ohms):
        for segment in distributed.segments(division, values, rule.largest):
            assert segment.ohms <= rule.largest or segment.length == 0
    # each 100 um of metal1 holds about 150 ohm at 150 C, so it takes four pieces of 50 ohm
    strap = [segment for segment in distributed.segments(divisions[0], ohms[0], rule.largest)
             if segment.length > 20]
    assert len(strap) == 4
    assert {round(segment.length, 9) for segment in strap} == {25.0}


def test_drawn_order_and_positions(plan, network):
    divisions = {(division.first, division.second): division for division in layers.divide(network, plan, MAGIC)}
    near_half = divisions[("d1:Z", "bus")]
    assert [piece.layer for piece in near_half.pieces] == ["via1", "metal2", "via1", "metal1"]
    stub, strap = near_half.pieces[1], near_half.pieces[3]
    assert stub.start == (3.025, 2.115) and stub.end == (3.025, 3.53)
    assert strap.start == (3.025, 3.53) and strap.end == pytest.approx((103.025, 3.53))
    far_half = divisions[("bus", "r:A")]
    assert [piece.layer for piece in far_half.pieces] == ["metal1", "via1", "metal2", "via1", "mcon"]
    assert far_half.pieces[2].start == (203.025, 3.53) and far_half.pieces[2].end == (203.025, 1.17)


def test_capacitance_spread_by_length():
    # a made-up resistor of 10 um of wire between two pins, 4 fF at one end and 2 fF at the other
    piece = layers.Piece("metal2", 0.14, 10.0, 8.0, (0.0, 0.0), (10.0, 0.0))
    division = layers.Division("a:Z", "b:A", 8.0, (piece,), 8.0)
    network = extract.Network("bus", {"a:Z": None, "b:A": None}, {}, [("a:Z", "b:A", 8.0)],
                              [("a:Z", 4e-15), ("b:A", 2e-15)])
    divided = distributed.divide(network, [division], [[8.0]], distributed.Rule(0.5, 4.0))
    assert [value for _, _, value in divided.resistors] == [2.0, 2.0, 2.0, 2.0]
    values = dict(divided.capacitors)
    # 6 fF over four pieces is 1.5 fF a piece, half a piece at each end
    assert values["a:Z"] == near(0.75e-15) and values["b:A"] == near(0.75e-15)
    assert [values[f"bus~1~{index}"] for index in (1, 2, 3)] == [near(1.5e-15)] * 3
    assert divided.nodes["bus~1~2"] == (5.0, 0.0)


def test_contact_only_resistor_keeps_its_capacitance():
    division = layers.Division("a:Z", "bus.1", 4.5, (layers.Piece("via1", None, None, 4.5),), 4.5)
    network = extract.Network("bus", {"a:Z": None}, {"bus.1": (0.0, 1.0)}, [("a:Z", "bus.1", 4.5)],
                              [("a:Z", 1e-15), ("bus.1", 3e-15)])
    divided = distributed.divide(network, [division], [[4.5]], distributed.Rule(0.1, 10.0))
    assert divided.resistors == [("a:Z", "bus.1", 4.5)]
    assert dict(divided.capacitors) == {"a:Z": 1e-15, "bus.1": 3e-15}


def test_branch_in_the_middle_divided_on_both_sides():
    plan, _ = strap_case(BRANCHED)
    pins = {"d1:Z": None, "d2:Z": None, "r:A": None}
    nodes = {"bus.5": (253.025, 3.53)}
    geometry = layers.Geometry(plan)
    probe = extract.Network("bus", pins, nodes)
    resistors = []
    for first, second in (("d1:Z", "bus.5"), ("bus.5", "d2:Z"), ("bus.5", "r:A")):
        # the first try at any value gives the drawn path's own estimate, which then divides exactly
        try:
            geometry.divide(first, second, 1.0, probe, MAGIC)
        except StrapError as error:
            estimate = float(str(error).rsplit("nearest ", 1)[1].split()[0])
        resistors.append((first, second, estimate))
    network = extract.Network("bus", pins, nodes, resistors,
                              [("bus.5", 20e-15), ("d1:Z", 10e-15), ("d2:Z", 0.5e-15), ("r:A", 10e-15)])
    divisions = layers.divide(network, plan, MAGIC)
    rule = distributed.Rule(0.1, 500.0)
    divided = distributed.divide(network, divisions, [layers.values(division, None, spef.NOMINAL, MAGIC)
                                                      for division in divisions], rule)
    touching = [resistor for resistor in divided.resistors if "bus.5" in resistor[:2]]
    assert len(touching) == 3
    # 250 um of metal2 is 223.2 ohm at Magic's values, five pieces of at most 50 ohm on each side
    strap_pieces = [value for _, _, value in divided.resistors if value == pytest.approx(223.2143 / 5, rel=1e-4)]
    assert len(strap_pieces) == 10
    assert total_resistance(divided.resistors) == near(total_resistance(resistors), rel=1e-12)
    assert math.fsum(value for _, value in divided.capacitors) == near(40.5e-15, rel=1e-12)
    left = [divided.nodes[node][0] for node in divided.nodes if node.startswith("bus~1~")]
    right = [divided.nodes[node][0] for node in divided.nodes if node.startswith("bus~3~")]
    assert max(left) < 253.025 < min(right)


def test_wrong_count_of_values_refused(plan, network):
    divisions = layers.divide(network, plan, MAGIC)
    with pytest.raises(StrapError, match="1 sets of values for 2 resistors"):
        distributed.divide(network, divisions, [[1.0]])


def test_rule_needs_a_positive_piece():
    with pytest.raises(StrapError, match="cannot divide a wire"):
        distributed.pieces_of(10.0, 0.0)


@pytest.mark.parametrize("ohms, pieces", [(125.0, 1), (125.0 * (1 + 1e-9), 2), (250.0, 2), (250.1, 3)])
def test_piece_count_at_the_limit(ohms, pieces):
    assert distributed.pieces_of(ohms, 125.0) == pieces
    assert distributed.pieces_of(ohms, 125.0, finer=2) == 2 * pieces


# the rule held on a written network

def made_up_net(values):
    net = spef.Net("bus")
    net.resistors = [("d1:Z", f"bus:{index}", value) for index, value in enumerate(values, start=1)]
    return net


def test_piece_just_longer_than_the_rule_fails():
    rule = distributed.Rule()
    assert distributed.largest_piece(made_up_net([1.0, rule.largest]), rule)[3]
    assert not distributed.largest_piece(made_up_net([1.0, rule.largest * (1 + 1e-9)]), rule)[3]
    rows = convergence.rule_rows({("design", 25.0): made_up_net([rule.largest * (1 + 1e-9), 1.0])}, rule)
    assert rows == [("design", 25.0, "d1:Z", "bus:1", rule.largest * (1 + 1e-9), False)]


def test_largest_of_no_resistor_fails():
    with pytest.raises(StrapError, match="no resistor"):
        distributed.largest_piece(made_up_net([]))


# the written files

def spef_text(network, temperature=spef.NOMINAL):
    cells = {"d1": ("ub_einvn_close_1", {"Z": "O"}), "r": (RECEIVER, {"A": "I"})}
    return spef.write(NAME, [network], cells, {}, temperature)


def test_divided_network_written_and_read_back(plan, network, kit_laws, tmp_path):
    divisions = layers.divide(network, plan, MAGIC)
    divided = distributed.divide(network, divisions, [layers.values(division, kit_laws, 125.0, MAGIC)
                                                      for division in divisions], distributed.Rule(0.05, 1000.0))
    path = tmp_path / "divided.spef"
    path.write_text(spef_text(divided, 125.0))
    net = spef.read(path, {"bus": ["d1:Z", "r:A"]}, temperature=125.0).nets["bus"]
    assert len(net.resistors) == len(divided.resistors)
    assert total_resistance(net.resistors) == pytest.approx(total_resistance(divided.resistors), rel=1e-6)
    assert net.total == pytest.approx(network.total_capacitance(), rel=1e-6)
    # the nodes are numbered along the strap from the near end
    xs = [net.positions[f"bus:{index}"][0] for index in range(1, len(net.positions) + 1)]
    assert xs == sorted(xs)


def test_cut_read_back_divides_as_built(plan, network, tmp_path):
    path = tmp_path / "cut.spef"
    path.write_text(spef_text(network))
    cut = commands.cut_network(spef.read(path, {"bus": ["d1:Z", "r:A"]}, temperature=spef.NOMINAL))
    again = layers.divide(cut, plan, MAGIC)
    built = layers.divide(network, plan, MAGIC)
    assert [division.estimate for division in again] == pytest.approx([division.estimate for division in built])


@pytest.mark.parametrize("line, reason", [
    ("*N bus:1 *C 103.025", "cannot read"),
    ("*N bus:1 *X 103.025 3.530", "cannot read"),
    ("*N bus:1 *C 103.025 high", "cannot read the position"),
])
def test_garbled_position_refused(network, tmp_path, line, reason):
    text = spef_text(network)
    assert "*N bus:1 *C 103.025 3.530" in text
    path = tmp_path / "garbled.spef"
    path.write_text(text.replace("*N bus:1 *C 103.025 3.530", line))
    with pytest.raises(StrapError, match=reason):
        spef.read(path, {"bus": ["d1:Z", "r:A"]}, temperature=spef.NOMINAL)


def test_cut_without_a_position_refused(network, tmp_path):
    path = tmp_path / "unplaced.spef"
    path.write_text(spef_text(network).replace("*N bus:1 *C 103.025 3.530\n", ""))
    with pytest.raises(StrapError, match="bus:1 of bus has no position"):
        commands.cut_network(spef.read(path, {"bus": ["d1:Z", "r:A"]}, temperature=spef.NOMINAL))


def test_garbled_spef_refused(network, tmp_path):
    path = tmp_path / "garbled.spef"
    path.write_text(spef_text(network).replace("*RES", "*RESISTORS"))
    with pytest.raises(StrapError, match="cannot read"):
        spef.read(path, {"bus": ["d1:Z", "r:A"]}, temperature=spef.NOMINAL)


def test_missing_spef_refused(tmp_path):
    with pytest.raises(StrapError, match="no SPEF"):
        spef.read(tmp_path / "missing.spef", temperature=spef.NOMINAL)


# the comparison rows

def row(spef_value, finer_value, measure="z_delay", driver=1):
    return convergence.Row("design", 25.0, "strongest", driver, measure, spef_value, finer_value)


@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_both_limits_fails(sign):
    # 0.5 percent of 100 ps is 0.5 ps, past 0.2 ps
    assert row(100e-12 + sign * 0.4999e-12, 100e-12).passed
    assert not row(100e-12 + sign * 0.5001e-12, 100e-12).passed


@pytest.mark.parametrize("sign", [1, -1])
def test_picoseconds_pass_on_a_short_delay(sign):
    # 0.2 ps of 10 ps is 2 percent
    assert row(10e-12 + sign * 0.1999e-12, 10e-12).passed
    assert not row(10e-12 + sign * 0.2001e-12, 10e-12).passed


@pytest.mark.parametrize("order", [1, -1])
def test_worst_row_in_both_orders(order):
    small = row(100.3e-12, 100e-12, "z_delay")
    large = row(101e-12, 100e-12, "receiver_slew", 2)
    found = [small, large][::order]
    assert convergence.worst(found) is large


def test_worst_of_nothing_fails():
    with pytest.raises(StrapError, match="no convergence row"):
        convergence.worst([])


def test_rows_need_every_measure():
    values = {f"d1_{view}_{measure}": 1e-12 for view in convergence.VIEWS for measure in convergence.MEASURES}
    del values["d1_finer_receiver_slew"]
    with pytest.raises(StrapError, match="no receiver_slew of driver 1"):
        convergence.rows("design", 25.0, "strongest", [1], values)


def test_unloaded_pin_refused():
    net = made_up_net([1.0])
    net.pins = {"d1:Z": "O", "r:A": "I"}
    with pytest.raises(StrapError, match="no load is known for the pin r:A"):
        convergence.copy_lines(net, "d1_spef", "d1:Z", 100.0, {})


# the deck against a hand calculation

@pytest.mark.spice
def test_deck_against_closed_form(tmp_path):
    # one resistor to one capacitor behind the drive, a single pole whose ramp response is known in closed form
    setup = ch.make_setup(commands.TYPICAL)
    wire, load, wiring = 500.0, 20e-15, 10e-15
    net = spef.Net("bus", pins={"d1:Z": "O", "r:A": "I"}, resistors=[("d1:Z", "r:A", wire)],
                   capacitors=[("r:A", wiring)])
    deck = convergence.deck("hand", 25.0, "strongest", {"spef": net, "finer": net}, [1], {"r:A": load}, setup)
    values = spice.run(deck, tmp_path / "hand")
    tau = (convergence.DRIVES["strongest"] + wire) * (load + wiring)
    ramp = setup.ramp(convergence.SLEW)

    def crossing(level):
        return ramp_crossing(level, ramp, tau)

    assert values["d1_spef_receiver_delay"] == pytest.approx(crossing(0.5) - ramp / 2, rel=2e-3)
    assert values["d1_spef_receiver_slew"] == pytest.approx(crossing(0.8) - crossing(0.2), rel=2e-3)
    assert values["d1_finer_receiver_delay"] == values["d1_spef_receiver_delay"]


# the ladder's verdict

def ladder_rows(lef_error, scaled_error):
    return [convergence.LadderRow(view, "strongest", "receiver_delay", 100e-12 * (1 + error), 100e-12)
            for view, error in (("lef", lef_error), ("scaled", scaled_error))]


@pytest.mark.parametrize("errors, listed, failed", [
    ((-0.1, 0.0), {"lef": "row"}, False),
    ((-0.1, 0.0), {}, True),
    ((0.0, 0.0), {"lef": "row"}, True),
    ((0.0, 0.0), {}, False),
    ((0.0, 0.0101), {}, True),
    ((0.0, 0.0099), {}, False),
])
def test_ladder_verdict(errors, listed, failed):
    assert convergence.ladder_failed(ladder_rows(*errors), listed) is failed


def test_ladder_without_a_view_fails():
    with pytest.raises(StrapError, match="no row of the scaled ladder"):
        convergence.ladder_failed(ladder_rows(0.0, 0.0)[:1], {})


# the built networks of the CI sample

BUILD = Path(__file__).resolve().parents[1] / "build"


@pytest.mark.parametrize("name", commands.SAMPLES["ci"])
def test_built_networks_keep_the_cut(name):
    paths = stage.Paths(BUILD)
    pins = stage.design_pins(design(name))
    cut = spef.read(paths.cut(name), pins, temperature=spef.NOMINAL).nets["bus"]
    nominal = spef.read(paths.spef(name), pins, temperature=spef.NOMINAL).nets["bus"]
    assert len(nominal.resistors) > len(cut.resistors)
    assert nominal.total == pytest.approx(cut.total, rel=1e-5)
    for pin in pins["bus"]:
        assert geometry.resistance(nominal, pin, "r:A" if pin != "r:A" else "d1:Z") == pytest.approx(
            geometry.resistance(cut, pin, "r:A" if pin != "r:A" else "d1:Z"), rel=1e-5)
    for temperature in stage.TEMPERATURES["ci"]:
        net = spef.read(paths.spef(name, temperature), pins, temperature=temperature).nets["bus"]
        assert net.total == pytest.approx(cut.total, rel=1e-5)
        assert max(value for _, _, value in net.resistors) <= distributed.Rule().largest
