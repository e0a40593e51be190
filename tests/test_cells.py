import pytest

from umbrellabus import cells, kit
from umbrellabus.cells import CellError

NETLIST = """* three-state drivers, ports only
.subckt sky130_fd_sc_hd__einvn_1 A TE_B VGND VNB VPB VPWR Z
.ends
.SUBCKT sky130_fd_sc_hd__einvp_2 Z VPWR VPB VNB VGND TE A
.ends
.subckt sky130_fd_sc_hd__ebufn_4 A TE_B VGND VNB
+ VPB VPWR Z
.ends
.subckt ub_einvn_close_8 A TE_B VGND VNB VPB VPWR Z
.ends
.subckt ub_einvn_far_2 A TE_B VGND VNB VPB VPWR
.ends
.subckt ub_einvn_far_4 A TE_B VGND VNB VPB VPWR Z SPARE
.ends
.subckt ub_einvp_far_1 A TE_B VGND VNB VPB VPWR Z
.ends
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "drivers.spice"
    path.write_text(NETLIST)
    return path


@pytest.mark.parametrize("name, inverting, enable, active_low, function, three_state, drive", [
    ("sky130_fd_sc_hd__einvn_1", True, "TE_B", True, "(!A)", "(TE_B)", 1),
    ("sky130_fd_sc_hd__einvp_2", True, "TE", False, "(!A)", "(!TE)", 2),
    ("sky130_fd_sc_hd__ebufn_4", False, "TE_B", True, "(A)", "(TE_B)", 4),
])
def test_load_kit_names(netlist, name, inverting, enable, active_low, function, three_state, drive):
    cell = cells.load(name, netlist)
    assert cell.function.inverting == inverting
    assert cell.function.enable == enable
    assert cell.function.active_low == active_low
    assert cell.function.liberty_function == function
    assert cell.function.three_state == three_state
    assert cell.drive == drive
    assert cell.arrangement == "far"
    assert cell.kit_equivalent == name
    assert set(cell.ports) == {"A", enable, "Z", "VGND", "VNB", "VPB", "VPWR"}


def test_load_keeps_port_order(netlist):
    cell = cells.load("sky130_fd_sc_hd__einvp_2", netlist)
    assert cell.ports == ("Z", "VPWR", "VPB", "VNB", "VGND", "TE", "A")


def test_load_continued_line(netlist):
    assert cells.load("sky130_fd_sc_hd__ebufn_4", netlist).ports == ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z")


def test_load_project_name(netlist):
    cell = cells.load("ub_einvn_close_8", netlist)
    assert (cell.kind, cell.arrangement, cell.drive) == ("einvn", "close", 8)
    assert cell.kit_equivalent == "sky130_fd_sc_hd__einvn_8"


@pytest.mark.parametrize("name", ["sky130_fd_sc_hd__einvn_1", "sky130_fd_sc_hd__einvp_1", "sky130_fd_sc_hd__ebufn_1"])
def test_load_from_kit_netlist(name):
    sky130 = kit.open_kit()
    cell = cells.load(name, sky130.cells_dir / "spice" / f"{sky130.library}.spice")
    assert cell.ports[-1] == "Z"


@pytest.mark.parametrize("name, reason", [
    ("ub_einvn_far_2", "has ports A TE_B VGND VNB VPB VPWR, expected"),
    ("ub_einvn_far_4", "has ports A TE_B VGND VNB VPB VPWR Z SPARE, expected"),
    ("ub_einvp_far_1", "expected A TE VGND VNB VPB VPWR Z"),
])
def test_load_wrong_ports(netlist, name, reason):
    with pytest.raises(CellError, match=reason):
        cells.load(name, netlist)


@pytest.mark.parametrize("name", ["sky130_fd_sc_hd__inv_1", "ub_einvn_middle_2", "ub_einvn_far", "einvn_1",
                                  "sky130_fd_sc_hd__einvn_1_x"])
def test_load_unknown_name(netlist, name):
    with pytest.raises(CellError, match="not a three-state cell"):
        cells.load(name, netlist)


def test_load_missing_subcircuit(netlist):
    with pytest.raises(CellError, match="no subcircuit ub_ebufn_far_2"):
        cells.load("ub_ebufn_far_2", netlist)


def test_load_missing_file(tmp_path):
    with pytest.raises(CellError, match="no netlist"):
        cells.load("sky130_fd_sc_hd__einvn_1", tmp_path / "absent.spice")


@pytest.mark.parametrize("kind, a_high, z_high", [
    ("einvn", True, False), ("einvn", False, True), ("ebufn", True, True), ("ebufn", False, False),
])
def test_function_output(kind, a_high, z_high):
    function = cells.FUNCTIONS[kind]
    assert function.output(a_high) == z_high
    assert function.a_for(z_high) == a_high
