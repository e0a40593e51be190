import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from umbrellabus import cells as cellsmod
from umbrellabus import characterise as ch
from umbrellabus import cli
from umbrellabus import netlist
from umbrellabus import spice
from umbrellabus.cells import CellError
from umbrellabus.netlist import StackError

from support import near

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "cells" / "cells.toml"
CASES = ROOT / "tests" / "cases" / "stacks"
KIT_SCHEMATICS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" \
    / "sky130_fd_sc_hd.spice"


@pytest.fixture(scope="module")
def table():
    return netlist.read_table(TABLE)


def entry(table, name):
    return next(item for item in table.cells if item.name == name)


def edited(tmp_path, old, new, count=1):
    text = TABLE.read_text()
    assert old in text
    path = tmp_path / "cells.toml"
    path.write_text(text.replace(old, new, count))
    return path


# cell table

def test_table_holds_the_cell_set(table):
    names = {item.name for item in table.cells}
    expected = {f"ub_{kind}_{arrangement}_{drive}" for kind, drives in
                (("einvn", (1, 2, 4)), ("einvp", (1, 2, 4)), ("ebufn", (1, 2, 4, 8)))
                for drive in drives for arrangement in ("close", "far")}
    assert names == expected and len(table.cells) == 20


def test_generated_files_are_current(table, tmp_path):
    written = netlist.write(TABLE, tmp_path)
    assert len(written) == 40
    for path in written:
        committed = ROOT / "cells" / path.name
        text = path.read_text().replace(str(TABLE), "cells/cells.toml")
        assert committed.read_text() == text, f"{committed} differs from what umbrellabus netlist writes"


def kit_devices(name):
    text = re.sub(r"\n\+", " ", KIT_SCHEMATICS.read_text())
    body = re.search(rf"^\.subckt {name} .*?$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    assert body, f"the kit has no schematic of {name}"
    found = Counter()
    for line in body.group(1).splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            width = float(re.search(r"w=([\d.e+-]+)u", line).group(1)) * 1e-6
            found[(fields[5], round(width, 3))] += 1
    return found


@pytest.mark.parametrize("name", [f"ub_{kind}_{arrangement}_{drive}" for kind, drives in
                                  (("einvn", (1, 2, 4)), ("einvp", (1, 2, 4)), ("ebufn", (1, 2, 4, 8)))
                                  for drive in drives for arrangement in ("close", "far")])
def test_devices_follow_the_kit(table, name):
    own = Counter((device.model, round(device.width, 3)) for device in netlist.devices(table, entry(table, name)))
    kind, _, drive = name.removeprefix("ub_").split("_")
    assert own == kit_devices(f"sky130_fd_sc_hd__{kind}_{drive}")


def test_junctions_by_hand(table):
    # drive 1: one strip, rail contact, data gate, uncontacted node, enable gate, Z contact
    lines = netlist.schematic(table, entry(table, "ub_einvn_close_1")).splitlines()
    near_z = next(line for line in lines if line.startswith("Xpull_up_enable0"))
    assert near_z.split()[1] == "Z"
    assert "ad=0.265 pd=2.53 as=0.105 ps=1.21" in near_z

    # drive 2: the Z contact lies between the two fingers and each takes half of it
    lines = netlist.schematic(table, entry(table, "ub_einvn_far_2")).splitlines()
    on_z = [line for line in lines if line.split()[1] == "Z" and "nfet" in line]
    assert len(on_z) == 2
    assert all("ad=0.091 pd=0.93 " in line for line in on_z)


@pytest.mark.parametrize("name, fingers", [("ub_einvp_close_4", 4), ("ub_ebufn_far_8", 8)])
def test_z_area_counts_each_contact_once(table, name, fingers):
    item = entry(table, name)
    found = [device for device in netlist.devices(table, item) if device.drain == "Z" and "nfet" in device.model]
    assert len(found) == fingers
    # contacts alternate rail and Z along the strip, and every Z contact is shared by two fingers
    contacts = fingers // 2
    assert sum(device.drain_junction.area for device in found) == near(
        contacts * table.diffusion.contacted_shared * item.pull_down["data"])


@pytest.mark.parametrize("old, new, says", [
    ('name = "ub_einvn_close_1"', 'name = "ub_einvn_close_1"\nname = "ub_einvn_close_1"', "Cannot overwrite"),
    ("contacted_end = 0.265\n", "", "diffusion"),
    ("pull_up = { data = 1.0, enable = 1.0 }", "pull_up = { data = 1.0, enable = 0.9 }", "more than their arrangement"),
    ("pull_up = { data = 1.0, enable = 1.0 }", "pull_up = { data = 1.0 }", "data and enable widths"),
    ("pull_up = { data = 1.0, enable = 1.0 }", "pull_up = { data = 1.0, enable = -1.0 }", "positive"),
    ('arrangement = "close"', 'arrangement = "far"', "does not match"),
    ("fingers = 1\n", "fingers = 2\n", "output fingers"),
])
def test_table_refuses(tmp_path, old, new, says):
    with pytest.raises(CellError, match=says):
        netlist.read_table(edited(tmp_path, old, new))


def test_table_needs_a_partner(tmp_path):
    text = TABLE.read_text()
    start = text.index('[[cell]]\nname = "ub_einvn_far_1"')
    end = text.index("[[cell]]", start + 1)
    path = tmp_path / "cells.toml"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(CellError, match="no cell of the other arrangement"):
        netlist.read_table(path)


def test_missing_table(tmp_path):
    with pytest.raises(CellError, match="no cell table"):
        netlist.read_table(tmp_path / "cells.toml")


# stack order

@pytest.mark.parametrize("path", sorted((ROOT / "cells").glob("*.spice")), ids=lambda path: path.stem)
def test_generated_netlists_match_their_names(path):
    cell = cellsmod.load(path.stem, path)
    role = netlist.ARRANGEMENTS[cell.arrangement]
    assert netlist.check_stack(cell) == {"pull_up": role, "pull_down": role}


@pytest.mark.parametrize("name", [f"sky130_fd_sc_hd__{kind}_{drive}" for kind, drives in
                                  (("einvn", (1, 2, 4)), ("einvp", (1, 2, 4)), ("ebufn", (1, 2, 4, 8)))
                                  for drive in drives])
def test_kit_schematics_are_far(name):
    text = KIT_SCHEMATICS.read_text()
    enable = "TE" if "einvp" in name else "TE_B"
    assert netlist.stack_order(text, name, enable) == {"pull_up": "data", "pull_down": "data"}


def test_swapped_netlist_is_refused():
    cell = cellsmod.load("ub_einvn_close_1", CASES / "swapped_einvn_close_1.spice")
    with pytest.raises(StackError, match="stack order does not match"):
        netlist.check_stack(cell)


def test_characteriser_refuses_swapped_netlist(monkeypatch, tmp_path):
    def no_runs(decks, *args, **kwargs):
        assert not decks, "a refused netlist reached ngspice"
        return []

    def no_run(*args, **kwargs):
        raise AssertionError("a refused netlist reached ngspice")

    monkeypatch.setattr(spice, "run_all", no_runs)
    monkeypatch.setattr(spice, "run", no_run)
    cell = cellsmod.load("ub_einvn_close_1", CASES / "swapped_einvn_close_1.spice")
    models, failures = ch.characterise(ch.make_setup("tt_025C_1v80"), [cell], tmp_path, ch.Limits(5.0, 2e-12), 1)
    assert models == {}
    assert "stack order does not match" in failures["ub_einvn_close_1"]


def test_stack_order_command(tmp_path, capsys):
    assert cli.main(["stack-order", "--set", "plain"]) == 0
    assert capsys.readouterr().out.count("as a close cell has them") == 5

    folder = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", folder)
    (folder / "ub_einvn_close_1.spice").write_text((CASES / "swapped_einvn_close_1.spice").read_text())
    cwd = os.getcwd()
    os.chdir(tmp_path)
    try:
        assert cli.main(["stack-order", "--set", "plain"]) == 1
    finally:
        os.chdir(cwd)
    assert "refused ub_einvn_close_1" in capsys.readouterr().out


def test_resistor_pieces_are_merged():
    text = (CASES / "rc_einvn_far_1.spice").read_text()
    assert netlist.stack_order(text, "ub_einvn_far_1", "TE_B") == {"pull_up": "data", "pull_down": "data"}

    # without the resistors no device touches Z
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("R0 "))
    with pytest.raises(StackError, match="touches Z"):
        netlist.stack_order(cut, "ub_einvn_far_1", "TE_B")


def test_record_must_match_devices(tmp_path):
    text = (ROOT / "cells" / "ub_einvp_far_2.spice").read_text()
    path = tmp_path / "ub_einvp_far_2.spice"
    path.write_text(text.replace("pull-up data, pull-down data", "pull-up data, pull-down enable"))
    with pytest.raises(StackError, match="records data and enable"):
        netlist.check_stack(cellsmod.load("ub_einvp_far_2", path))


def body(name):
    return (ROOT / "cells" / f"{name}.spice").read_text()


@pytest.mark.parametrize("old, new, says", [
    ("Xpull_up_enable0 Z TE_B", "Xpull_up_enable0 Z A", "gates of one role"),
    ("Xpull_down_enable0 Z enable", "Xpull_down_enable0 Z floating", "driven by no inverter"),
    ("Xpull_up_data0 pull_up_0 A VPWR", "Xpull_up_data0 pull_up_0 A spare", "no series device to a rail"),
    ("Xpull_down_data0 pull_down_0 A VGND VNB sky130_fd_pr__nfet_01v8",
     "Xpull_down_data0 pull_down_0 A VGND sky130_fd_pr__nfet_01v8", "cannot read"),
    ("Xenable_n0 enable TE_B VGND", "Xenable_n0 enable A VGND", "both A and the enable"),
])
def test_stack_order_refuses(old, new, says):
    text = body("ub_einvn_close_1")
    assert old in text
    with pytest.raises(StackError, match=says):
        netlist.stack_order(text.replace(old, new), "ub_einvn_close_1", "TE_B")


def test_mixed_roles_next_to_z():
    text = body("ub_einvn_close_2")
    mixed = text.replace("Xpull_up_enable1 Z TE_B pull_up_1", "Xpull_up_enable1 Z A pull_up_1") \
        .replace("Xpull_up_data1 pull_up_1 A VPWR", "Xpull_up_data1 pull_up_1 TE_B VPWR")
    with pytest.raises(StackError, match="both data and enable gates"):
        netlist.stack_order(mixed, "ub_einvn_close_2", "TE_B")


def test_missing_subcircuit():
    with pytest.raises(StackError, match="no subcircuit"):
        netlist.stack_order(body("ub_einvn_close_1"), "ub_einvn_close_2", "TE_B")


# Verilog

BENCH = """module bench;
    reg a, enable;
    wire z;
    {cell} dut (.Z(z), .A(a), .{pin}(enable));
    integer level, on;
    initial begin
        for (on = 0; on < 2; on = on + 1)
            for (level = 0; level < 2; level = level + 1) begin
                a = level;
                enable = on ? {on_level} : {off_level};
                #1 $display("%0d %0d %b", on, level, z);
            end
        $finish;
    end
endmodule
"""


@pytest.mark.parametrize("name, pin, active, inverting", [
    ("ub_einvn_close_1", "TE_B", 0, True),
    ("ub_einvp_far_4", "TE", 1, True),
    ("ub_ebufn_close_8", "TE_B", 0, False),
])
def test_verilog_function(tmp_path, name, pin, active, inverting):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    bench = tmp_path / "bench.v"
    bench.write_text(BENCH.format(cell=name, pin=pin, on_level=active, off_level=1 - active))
    program = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-o", str(program), str(bench), str(ROOT / "cells" / f"{name}.v")], check=True)
    lines = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True,
                           text=True).stdout.split("\n")
    found = {(int(line.split()[0]), int(line.split()[1])): line.split()[2] for line in lines
             if re.match(r"^\d \d [01xz]$", line)}
    assert found == {(0, 0): "z", (0, 1): "z", (1, 0): "1" if inverting else "0", (1, 1): "0" if inverting else "1"}


# the drawn cells as signoff extract writes them, with C only and with RC

EXTRACTED = ROOT / "tests" / "cases" / "extracted"


@pytest.mark.parametrize("parasitics", ["c", "rc"])
@pytest.mark.parametrize("name, near", [("ub_einvn_close_1", "enable"), ("ub_einvn_far_1", "data")])
def test_extracted_layouts_keep_their_order(parasitics, name, near):
    path = EXTRACTED / f"{name}.{parasitics}.spice"
    assert netlist.stack_order(path.read_text(), name, "TE_B") == {"pull_up": near, "pull_down": near}
    assert netlist.check_stack(cellsmod.load(name, path)) == {"pull_up": near, "pull_down": near}


def test_rc_extraction_leaves_z_to_resistors():
    text = (EXTRACTED / "ub_einvn_close_1.rc.spice").read_text()
    terminals = [line.split()[1:5] for line in text.splitlines() if line.startswith("X")]
    assert terminals and not any("Z" in device for device in terminals)
    assert any(line.startswith("Rw") and " Z " in f" {line} " for line in text.splitlines())


@pytest.mark.parametrize("parasitics", ["c", "rc"])
def test_exchanged_extractions_are_refused(tmp_path, parasitics):
    for name, other in (("ub_einvn_close_1", "ub_einvn_far_1"), ("ub_einvn_far_1", "ub_einvn_close_1")):
        path = tmp_path / f"{name}.spice"
        path.write_text((EXTRACTED / f"{other}.{parasitics}.spice").read_text().replace(other, name))
        with pytest.raises(StackError, match="stack order does not match"):
            netlist.check_stack(cellsmod.load(name, path))
