import re
import shutil
from pathlib import Path

import pytest

from umbrellabus.straps import extract
from umbrellabus.straps.designs import StrapError
from umbrellabus.straps.extract import Flat, Outline

from support import near

CASES = Path(__file__).resolve().parent / "cases" / "straps"
CLOSE = CASES / "m1_200_ub_einvn_close_1_x1"
CELL = CASES / "ub_einvn_close_1.spice"
RAIL_NETS = ("VPWR", "VPB", "VGND", "VNB")


def read_close(folder=CLOSE):
    return extract.read_flat(folder / "flat.ext", folder / "flat.res.ext", folder / "flat.spice")


def copied(tmp_path):
    folder = tmp_path / "rc"
    shutil.copytree(CLOSE, folder)
    return folder


def edited(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# reading Magic's flat extraction

def test_bus_node_position():
    flat = read_close()
    # scale 1000 1 500000 makes one unit 5 nm
    assert flat.positions["bus"] == (pytest.approx(103.025, abs=1e-9), pytest.approx(3.53, abs=1e-9))
    assert flat.weights["bus"] == near(6747.52)


def test_bus_resistors():
    flat = read_close()
    text = (CLOSE / "flat.res.ext").read_text()
    on_bus = [line for line in text.splitlines()
              if line.startswith("resist") and re.search(r'"(bus|bus\.\w+|d1\.Z|r\.A)"', line)]
    assert len(on_bus) == 14
    found = [resistor for resistor in flat.resistors if "bus" in (extract.base(resistor[0]), extract.base(resistor[1]))]
    assert len(found) == 14
    assert ("bus", "bus.n2", near(109.668)) in found
    assert len(flat.resistors) == text.count("\nresist ")


def test_label_weights_add_up():
    flat = read_close()
    # Magic gives the label d1.Z three node records
    assert flat.weights["d1.Z"] == near(-423.788 - 11.0763 + 6.98287)


def test_devices_with_positions():
    flat = read_close()
    assert len(flat.devices) == 10
    receiver = [device for device in flat.devices if device.gate == "bus.t3"]
    assert len(receiver) == 1
    assert receiver[0].model == "sky130_fd_pr__pfet_01v8_hvt"
    assert (receiver[0].x, receiver[0].y) == (pytest.approx(203.145, abs=1e-9), pytest.approx(1.695, abs=1e-9))
    assert receiver[0].terminals == ["a_40577_47.t0", "VPWR.t1"]
    pull_down = next(device for device in flat.devices if device.gate == "a_537_47.t2")
    assert pull_down.model == "sky130_fd_pr__nfet_01v8"
    assert pull_down.terminals == ["a_753_47.t0", "bus.t0"]


def test_bus_capacitance():
    flat = read_close()
    assert flat.ground["bus"] == near(10856.3e-18)
    assert flat.coupling[("bus", "VPWR")] == near(12500.9e-18)
    assert flat.floating == []


@pytest.mark.parametrize("missing", ["flat.ext", "flat.res.ext", "flat.spice"])
def test_missing_output_fails(tmp_path, missing):
    folder = copied(tmp_path)
    (folder / missing).unlink()
    with pytest.raises(StrapError, match="no Magic extraction output"):
        read_close(folder)


def test_short_rnode_fails(tmp_path):
    folder = copied(tmp_path)
    edited(folder / "flat.res.ext", 'rnode "bus" 0 6747.52 20605 706 0', 'rnode "bus" 0 6747.52 20605')
    with pytest.raises(StrapError, match="cannot read 'rnode \"bus\""):
        read_close(folder)


def test_resistor_without_value_fails(tmp_path):
    folder = copied(tmp_path)
    edited(folder / "flat.res.ext", 'resist "bus" "bus.n2" 109.668', 'resist "bus" "bus.n2"')
    with pytest.raises(StrapError, match="cannot read 'resist \"bus\" \"bus.n2\"'"):
        read_close(folder)


def test_no_scale_line_fails(tmp_path):
    folder = copied(tmp_path)
    edited(folder / "flat.res.ext", "scale 1000 1 500000\n", "")
    with pytest.raises(StrapError, match="has no scale line"):
        read_close(folder)


def test_floating_capacitor_fails_the_cut(tmp_path):
    folder = copied(tmp_path)
    with (folder / "flat.spice").open("a") as spice:
        spice.write("C99 bus a_1_1# 1e-15 **FLOATING\n")
    flat = read_close(folder)
    assert len(flat.floating) == 1
    with pytest.raises(StrapError, match="capacitors floating"):
        extract.cut(flat, [Outline("d1", "Z", 0.0, 0.0, 4.6, 2.72)], 0.0)


# cutting the bus net at the cell outlines

OUTLINES = [Outline("d1", "Z", 0.0, 0.0, 10.0, 5.0), Outline("r", "A", 90.0, 0.0, 100.0, 5.0)]
POSITIONS = {"bus.t0": (4.0, 2.0), "bus.n1": (8.0, 3.0), "bus.n0": (30.0, 3.0), "bus": (60.0, 3.0),
             "r.A": (91.0, 2.0)}
RESISTORS = [("bus.n1", "bus.t0", 40.0), ("bus.n1", "bus.n0", 10.0), ("bus.n0", "bus", 20.0), ("bus", "r.A", 30.0)]


def small_flat(weights=None, resistors=RESISTORS, ground=2e-15, coupling=None):
    weights = weights or {"bus.t0": 5.0, "bus.n1": 2.0, "bus.n0": 1.0, "bus": 3.0, "r.A": 1.0}
    coupling = coupling if coupling is not None else {("bus", "VPWR"): 1e-15, ("A1", "bus"): 5e-15}
    return Flat(list(resistors), dict(POSITIONS), weights, {"bus": ground, "A1": 1e-15}, coupling, [])


def test_entry_node_becomes_pin():
    network = extract.cut(small_flat(), OUTLINES, 0.0)
    assert network.resistors == [("d1:Z", "bus.n0", 10.0), ("bus.n0", "bus", 20.0), ("bus", "r:A", 30.0)]
    assert sorted(network.pins) == ["d1:Z", "r:A"]
    assert network.nodes == {"bus.n0": (30.0, 3.0), "bus": (60.0, 3.0)}


def test_deeper_node_dropped():
    network = extract.cut(small_flat(), OUTLINES, 0.0)
    names = {node for first, second, _ in network.resistors for node in (first, second)}
    assert "bus.t0" not in names and "bus.n1" not in names
    assert "bus.t0" not in dict(network.capacitors)
    assert 40.0 not in [value for _, _, value in network.resistors]


def test_pin_without_wiring_fails():
    outlines = OUTLINES + [Outline("d2", "Z", 200.0, 0.0, 210.0, 5.0)]
    with pytest.raises(StrapError, match="d2:Z has no node on bus"):
        extract.cut(small_flat(), outlines, 0.0)


def test_net_not_extracted_fails():
    flat = small_flat()
    del flat.ground["bus"]
    with pytest.raises(StrapError, match="Magic extracted no net bus"):
        extract.cut(flat, OUTLINES, 0.0)


def test_cells_hold_all_of_the_net():
    # the coupling to A1 is no rail's, so Magic holds 2 fF to substrate and 1 fF to VPWR
    held = 2e-15 + 1e-15
    network = extract.cut(small_flat(), OUTLINES, held)
    assert sum(value for _, value in network.capacitors) == pytest.approx(0.0, abs=1e-30)
    with pytest.raises(StrapError, match="more than the"):
        extract.cut(small_flat(), OUTLINES, held + 1e-18)


def test_shares_follow_weights():
    cells = 0.5e-15
    spread = 2e-15 + 1e-15 - cells
    network = extract.cut(small_flat(), OUTLINES, cells)
    shares = dict(network.capacitors)
    # bus.t0 lies deeper in d1 and has no share, bus.n1 is d1's entry
    assert shares == {"d1:Z": near(spread * 2 / 7), "bus.n0": near(spread * 1 / 7), "bus": near(spread * 3 / 7),
                      "r:A": near(spread * 1 / 7)}
    assert network.total_capacitance() == near(spread)


@pytest.mark.parametrize("first, second", [(1.0, 4.0), (4.0, 1.0)])
def test_unequal_weights_both_orders(first, second):
    weights = {"bus.t0": 5.0, "bus.n1": 0.0, "bus.n0": first, "bus": second, "r.A": 0.0}
    network = extract.cut(small_flat(weights), OUTLINES, 0.0)
    shares = dict(network.capacitors)
    assert set(shares) == {"bus.n0", "bus"}
    assert shares["bus.n0"] == near(3e-15 * first / 5)
    assert shares["bus"] == near(3e-15 * second / 5)


def test_negative_label_weight_left_out():
    weights = {"bus.t0": 5.0, "bus.n1": 2.0, "bus.n0": 1.0, "bus": 3.0, "r.A": -4.0}
    network = extract.cut(small_flat(weights), OUTLINES, 0.0)
    shares = dict(network.capacitors)
    assert "r:A" not in shares
    assert shares["bus"] == near(3e-15 * 3 / 6)
    assert network.total_capacitance() == near(3e-15)


def test_resistor_across_nets_fails():
    resistors = RESISTORS + [("bus.n0", "A1.t0", 5.0)]
    with pytest.raises(StrapError, match="joins bus.n0 and A1.t0 across nets"):
        extract.cut(small_flat(resistors=resistors), OUTLINES, 0.0)


# a pin's own capacitance in a cell's netlist

def hand_sum(path, pin):
    total = 0.0
    node = re.compile(rf"^{pin}(__\w+)?$")
    rail = re.compile(rf"^({'|'.join(RAIL_NETS)})(__\w+)?$")
    for line in path.read_text().splitlines():
        if not line.startswith("C"):
            continue
        _, first, second, value = line.split()
        if (node.match(first) and rail.match(second)) or (rail.match(first) and node.match(second)):
            total += float(value)
    return total


def test_own_capacitance_of_z():
    expected = hand_sum(CELL, "Z")
    assert expected > 5e-16
    assert extract.own_capacitance(CELL, "Z") == near(expected)


def test_own_capacitance_missing_file(tmp_path):
    with pytest.raises(StrapError, match="no extracted netlist"):
        extract.own_capacitance(tmp_path / "ub_einvn_close_1.spice", "Z")


def test_own_capacitance_pin_without_capacitor():
    with pytest.raises(StrapError, match="has no capacitor on Q"):
        extract.own_capacitance(CELL, "Q")


HAND_EXT = """\
timestamp 0
node "bus" 120 250.5 0 0 m2 0 0 0 0
node "X" 10 3 0 0 li 0 0 0 0
cap "bus" "VPWR" 40
cap "X" "bus" 10
cap "X" "VPWR" 7
"""


def test_ext_capacitance(tmp_path):
    path = tmp_path / "hand.ext"
    path.write_text(HAND_EXT)
    assert extract.ext_capacitance(path) == near((250.5 + 40 + 10) * 1e-18)
    assert extract.ext_capacitance(path, "X") == near((3 + 10 + 7) * 1e-18)


def test_ext_capacitance_missing_net(tmp_path):
    path = tmp_path / "hand.ext"
    path.write_text(HAND_EXT)
    with pytest.raises(StrapError, match="has no net nonet"):
        extract.ext_capacitance(path, "nonet")


def test_ext_capacitance_missing_file(tmp_path):
    with pytest.raises(StrapError, match="no Magic extraction at"):
        extract.ext_capacitance(tmp_path / "hand.ext")


# magic's log

@pytest.mark.parametrize("text, code, reason", [
    ("Reading \"flat\".\numbrellabus extracted flat\n", 1, "Magic exited with 1"),
    ("Error: the cell was not read\numbrellabus extracted flat\n", 0, "Magic reported 'Error: the cell was not read'"),
    ("Reading \"flat\".\nextresist finished\n", 0, "Magic stopped before the end of the extraction"),
])
def test_magic_log_refused(text, code, reason):
    with pytest.raises(StrapError, match=re.escape(reason)):
        extract.check_log(text, code, "rc.log")


def test_magic_log_passes():
    extract.check_log("Reading \"flat\".\numbrellabus extracted flat\n", 0, "rc.log")
