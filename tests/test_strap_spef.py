import re
from pathlib import Path

import pytest

from umbrellabus import draw
from umbrellabus.straps import extract, layout, spef, stage
from umbrellabus.straps.designs import RECEIVER, STRAPS, StrapError, design

CASES = Path(__file__).resolve().parent / "cases" / "straps"
FIXTURES = Path(__file__).resolve().parent / "fixtures" / "straps"
NOMINAL = CASES / "m1_200_ub_einvn_close_1_x1_nominal.spef"
FEMTO = 1e-15

CELL = "ub_einvn_close_1"
CELLS = {"d1": (CELL, {"Z": "O", "A": "I", "TE_B": "I"}), "d2": (CELL, {"Z": "O", "A": "I", "TE_B": "I"}),
         "r": (RECEIVER, {"A": "I", "X": "O"})}
PINS = {"bus": ["d1:Z", "d2:Z", "r:A"], "A1": ["A1", "d1:A"]}


def networks():
    bus = extract.Network("bus", {"d1:Z": None, "d2:Z": None, "r:A": None},
                          {"bus.n7": (1.25, 3.53), "bus.n2": (51.25, 3.53), "bus": (101.0, 3.53)},
                          [("d1:Z", "bus.n7", 99.3513), ("bus.n7", "bus.n2", 44.6429), ("d2:Z", "bus.n2", 12.25),
                           ("bus.n2", "bus", 44.6428), ("bus", "r:A", 9.3)],
                          [("d1:Z", 5.48864 * FEMTO), ("d2:Z", 5.5 * FEMTO), ("bus.n7", 6.114 * FEMTO),
                           ("bus.n2", 6.1 * FEMTO), ("bus", 0.03 * FEMTO), ("r:A", 4.78298 * FEMTO)])
    port = extract.Network("A1", {"A1": None, "d1:A": None}, resistors=[("A1", "d1:A", 0.0)])
    return [bus, port]


# Magic's nodes along the strap (bus.n7, bus.n2, bus) become bus:1 to bus:3
NAMES = {"d1:Z": "d1:Z", "d2:Z": "d2:Z", "r:A": "r:A", "bus.n7": "bus:1", "bus.n2": "bus:2", "bus": "bus:3",
         "A1": "A1", "d1:A": "d1:A"}


def written():
    return spef.write("sample", networks(), CELLS, {"A1": "I"})


def scaled(text):
    # the same parasitics in picofarads and kilohms
    lines, section = [], None
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in ("*CAP", "*RES", "*END", "*CONN"):
            section = fields[0]
        elif fields and fields[0] == "*D_NET":
            line = " ".join(fields[:-1] + [repr(float(fields[-1]) / 1000)])
        elif section in ("*CAP", "*RES") and fields:
            line = " ".join(fields[:-1] + [repr(float(fields[-1]) / 1000)])
        lines.append(line)
    text = "\n".join(lines) + "\n"
    return text.replace("*C_UNIT 1 FF", "*C_UNIT 1 PF").replace("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM")


def near(expected):
    return pytest.approx(expected, rel=1e-6, abs=0)


@pytest.mark.parametrize("units", ["FF OHM", "PF KOHM"])
def test_round_trip(tmp_path, units):
    text = written()
    path = tmp_path / "sample.spef"
    path.write_text(text if units == "FF OHM" else scaled(text))
    found = spef.read(path, PINS, temperature=spef.NOMINAL)
    assert found.design == "sample"
    assert set(found.nets) == {"bus", "A1"}
    for network in networks():
        net = found.nets[network.net]
        assert net.pins == {pin: ("I" if pin in ("r:A", "A1", "d1:A") else "O") for pin in network.pins}
        assert [(NAMES[first], NAMES[second]) for first, second, _ in network.resistors] == [
            (first, second) for first, second, _ in net.resistors]
        assert [value for _, _, value in net.resistors] == [near(value) for _, _, value in network.resistors]
        assert [NAMES[node] for node, _ in network.capacitors] == [node for node, _ in net.capacitors]
        assert [value for _, value in net.capacitors] == [near(value) for _, value in network.capacitors]


def test_written_text():
    lines = written().splitlines()
    assert "*C_UNIT 1 FF" in lines and "*R_UNIT 1 OHM" in lines
    assert "*D_NET bus 28.0156" in lines
    assert "*D_NET A1 0" in lines
    assert "*P A1 I" in lines
    assert f"*I r:A I *D {RECEIVER}" in lines
    assert "*N bus:1 *C 1.250 3.530" in lines


@pytest.mark.parametrize("network, cells, ports, reason", [
    (extract.Network("bus", {"d9:Z": None}), CELLS, {}, "no cell is known for instance d9"),
    (extract.Network("bus", {"d1:Y": None}), CELLS, {}, f"{CELL} has no pin Y"),
    (extract.Network("B1", {"B1": None}), CELLS, {"A1": "I"}, "B1 is not a port"),
])
def test_write_refused(network, cells, ports, reason):
    with pytest.raises(StrapError, match=reason):
        spef.write("sample", [network], cells, ports)


# refused files

def edited(old, new):
    text = written()
    assert old in text
    return text.replace(old, new, 1)


REFUSED = [
    (edited("6 r:A 4.78298\n", "6 r:A 4.78298\n7 bus:4 1\n").replace("*D_NET bus 28.0156", "*D_NET bus 29.0156"), PINS,
     "bus:4 of bus joins no resistor path to its pins"),
    (edited("*D_NET bus 28.0156", "*D_NET bus 28.016"), PINS, "total of 28.016 fF, its capacitors 28.0156 fF"),
    (edited("*D_NET bus 28.0156", "*D_NET bus 28.0152"), PINS, "total of 28.0152 fF, its capacitors 28.0156 fF"),
    (written(), {"bus": ["d1:Z", "r:A"], "A1": ["A1", "d1:A"]}, "bus names d2:Z, which the design does not put on it"),
    (written(), {"bus": ["d1:Z", "d2:Z", "d3:Z", "r:A"], "A1": ["A1", "d1:A"]}, "bus lacks the pin d3:Z"),
    (written(), {"bus": PINS["bus"]}, "the design has no net A1"),
    (written(), dict(PINS, TE_B1=["TE_B1", "d1:TE_B"]), "has no net TE_B1"),
    (edited("6 r:A 4.78298\n", "6 r:A d1:Z 4.78298\n"), PINS, "a coupling capacitor"),
    (edited("6 r:A 4.78298\n", "6 r:A 4.78e-1x\n"), PINS, "cannot read the value '4.78e-1x'"),
    (edited("6 r:A 4.78298\n", "6 r:A -4.78298\n"), PINS, "negative value -4.78298"),
    (edited("5 bus:3 r:A 9.3\n", "5 bus:3 r:A -9.3\n"), PINS, "negative value -9.3"),
    (edited("5 bus:3 r:A 9.3\n", "5 bus:3 r:A\n"), PINS, "cannot read '5 bus:3 r:A'"),
    (edited("5 bus:3 r:A 9.3\n", "5 bus:3 u:A 9.3\n"), PINS, "u:A of bus is neither a pin"),
    (edited("*RES\n1 A1 d1:A 0\n*END\n", "*RES\n1 A1 d1:A 0\n"), PINS, "net A1 has no \\*END"),
    (edited("*END\n", ""), PINS, "\\*D_NET A1 inside bus"),
    (edited("*C_UNIT 1 FF\n", ""), PINS, "a net before the units"),
    (edited("*R_UNIT 1 OHM\n", "*R_UNIT 1 MOHM\n"), PINS, "unknown unit MOHM"),
    (edited("*I d2:Z O", "*I d2:Z X"), PINS, "cannot read '\\*I d2:Z X"),
    (edited("*RES\n1 A1 d1:A 0\n", "*RES\n"), PINS, "net A1 has no resistor"),
]


@pytest.mark.parametrize("text, pins, reason", REFUSED)
def test_read_refused(tmp_path, text, pins, reason):
    path = tmp_path / "sample.spef"
    path.write_text(text)
    with pytest.raises(StrapError, match=reason):
        spef.read(path, pins, temperature=spef.NOMINAL)


def test_read_missing(tmp_path):
    with pytest.raises(StrapError, match="no SPEF at"):
        spef.read(tmp_path / "sample.spef", temperature=spef.NOMINAL)


def test_read_no_net(tmp_path):
    path = tmp_path / "sample.spef"
    path.write_text(written().split("\n\n*D_NET")[0])
    with pytest.raises(StrapError, match="holds no net"):
        spef.read(path, temperature=spef.NOMINAL)


# the committed nominal SPEF against hand sums

def series(net, start, end):
    links = {}
    for first, second, value in net.resistors:
        links.setdefault(first, []).append((second, value))
        links.setdefault(second, []).append((first, value))
    assert len(net.resistors) == len(links) - 1, "the net is not a tree"
    todo, reached = [(start, 0.0)], {start}
    while todo:
        node, total = todo.pop()
        if node == end:
            return total
        for other, value in links[node]:
            if other not in reached:
                reached.add(other)
                todo.append((other, total + value))
    raise AssertionError(f"no path from {start} to {end}")


def test_nominal_resistance():
    strap_design = design("m1_200_ub_einvn_close_1_x1")
    net = spef.read(NOMINAL, stage.design_pins(strap_design), temperature=spef.NOMINAL).nets["bus"]

    # strap via to via, stubs from each via to the strap's centre line, 125 mohm a square, and Magic's
    # 4.5 ohm a via1 cut (each stub has one at each end on a metal1 strap) and 9.3 ohm for the receiver's mcon
    strap = STRAPS["m1_200"]
    centre = draw.HEIGHT + draw.RAIL_METAL + layout.SPACING + strap.width // 2
    assert centre == 3530
    squares = strap.length / strap.width + ((centre - 2115) + (centre - 1170)) / strap.width
    hand = squares * 0.125 + 4 * 4.5 + 9.3
    assert hand == pytest.approx(209.242, abs=0.001)
    assert series(net, "d1:Z", "r:A") == pytest.approx(hand, rel=0.003, abs=0)


def test_nominal_capacitance():
    strap_design = design("m1_200_ub_einvn_close_1_x1")
    net = spef.read(NOMINAL, stage.design_pins(strap_design), temperature=spef.NOMINAL).nets["bus"]

    # the bus node's substrate capacitance and its capacitors to the rails, in attofarads
    extracted = 0.0
    for line in (CASES / "m1_200_ub_einvn_close_1_x1" / "flat.ext").read_text().splitlines():
        fields = line.split()
        if fields[:2] == ["node", '"bus"']:
            extracted += float(fields[3])
        elif fields[0] == "cap" and '"bus"' in fields[1:3] and {'"VPWR"', '"VGND"'} & set(fields[1:3]):
            extracted += float(fields[3])
    assert extracted == pytest.approx(10856.3 + 12500.9, rel=1e-12, abs=0)

    cells = (extract.own_capacitance(CASES / f"{CELL}.spice", "Z")
             + extract.own_capacitance(FIXTURES / f"{RECEIVER}.spice", "A"))
    total = sum(value for _, value in net.capacitors)
    assert total == pytest.approx(extracted * 1e-18 - cells, rel=1e-6, abs=0)


def test_nominal_header():
    text = NOMINAL.read_text()
    assert re.search(r'^\*DESIGN "m1_200_ub_einvn_close_1_x1"$', text, re.MULTILINE)
    assert set(spef.read(NOMINAL, temperature=spef.NOMINAL).nets) == {"bus", "A1", "TE_B1", "X"}


# the temperature that a file states

@pytest.mark.parametrize("temperature, tag, stated", [
    (spef.NOMINAL, "nominal", "TEMPERATURE MAGIC_NOMINAL"),
    (-40.0, "n40C", "TEMPERATURE -40"),
    (25.0, "025C", "TEMPERATURE 25"),
    (125.0, "125C", "TEMPERATURE 125"),
    (150.0, "150C_extrapolated", "TEMPERATURE 150 EXTRAPOLATED"),
])
def test_temperature_written_and_read(tmp_path, temperature, tag, stated):
    text = spef.write("sample", networks(), CELLS, {"A1": "I"}, temperature)
    assert f'*DESIGN_FLOW "NETLIST_TYPE_VERILOG" "{stated}"' in text.splitlines()
    assert spef.tag(temperature) == tag
    path = tmp_path / f"sample_{tag}.spef"
    path.write_text(text)
    assert set(spef.read(path, PINS, temperature=temperature).nets) == {"bus", "A1"}


@pytest.mark.parametrize("stated, asked, reason", [
    ("TEMPERATURE 25", 125.0, "holds the network at 25, where 125 is asked for"),
    ("TEMPERATURE 125", 25.0, "holds the network at 125, where 25 is asked for"),
    ("TEMPERATURE MAGIC_NOMINAL", 25.0, "holds the network at MAGIC_NOMINAL, where 25 is asked for"),
    ("TEMPERATURE 25", spef.NOMINAL, "holds the network at 25, where MAGIC_NOMINAL is asked for"),
    ("TEMPERATURE 150", 150.0, "150 C is beyond the device models' range"),
    ("TEMPERATURE 125 EXTRAPOLATED", 125.0, "125 C is not beyond"),
    ("TEMPERATURE hot", 25.0, "cannot read the temperature 'TEMPERATURE hot'"),
    ("TEMPERATURE", 25.0, "cannot read the temperature 'TEMPERATURE'"),
    ("TEMPERATURE 25 C", 25.0, "cannot read the temperature 'TEMPERATURE 25 C'"),
])
def test_temperature_refused(tmp_path, stated, asked, reason):
    text = spef.write("sample", networks(), CELLS, {"A1": "I"}, 25.0)
    path = tmp_path / "sample.spef"
    path.write_text(text.replace('"TEMPERATURE 25"', f'"{stated}"'))
    with pytest.raises(StrapError, match=reason):
        spef.read(path, PINS, temperature=asked)


@pytest.mark.parametrize("flow, reason", [
    ('*DESIGN_FLOW "NETLIST_TYPE_VERILOG"', "states 0 temperatures, not one"),
    ('*DESIGN_FLOW "TEMPERATURE 25" "TEMPERATURE 125"', "states 2 temperatures, not one"),
    ("", "a net before the design flow that states the temperature"),
])
def test_temperature_missing(tmp_path, flow, reason):
    text = spef.write("sample", networks(), CELLS, {"A1": "I"}, 25.0)
    path = tmp_path / "sample.spef"
    path.write_text(text.replace('*DESIGN_FLOW "NETLIST_TYPE_VERILOG" "TEMPERATURE 25"', flow))
    with pytest.raises(StrapError, match=reason):
        spef.read(path, PINS, temperature=25.0)


def test_second_design_flow_refused(tmp_path):
    text = spef.write("sample", networks(), CELLS, {"A1": "I"}, 25.0)
    path = tmp_path / "sample.spef"
    path.write_text(text.replace("*DIVIDER /", '*DESIGN_FLOW "TEMPERATURE 25"\n*DIVIDER /'))
    with pytest.raises(StrapError, match="a second design flow"):
        spef.read(path, PINS, temperature=25.0)


def test_paths_name_the_temperature():
    paths = stage.Paths(Path("build"))
    assert paths.spef("m2_2000_ub_einvn_far_1_x1").name == "m2_2000_ub_einvn_far_1_x1_nominal.spef"
    assert paths.spef("m2_2000_ub_einvn_far_1_x1", 125.0).name == "m2_2000_ub_einvn_far_1_x1_125C.spef"
    assert paths.spef("m2_2000_ub_einvn_far_1_x1", 150.0).name == "m2_2000_ub_einvn_far_1_x1_150C_extrapolated.spef"
