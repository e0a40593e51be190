import os
import shutil
from pathlib import Path

import pytest

from umbrellabus import draw, netlist
from umbrellabus.draw import DrawError

ROOT = Path(__file__).resolve().parents[1]
DRAWN = [entry for entry in netlist.read_table(ROOT / "cells" / "cells.toml").cells if entry.kind in draw.DRAWN_KINDS]


@pytest.fixture(scope="module")
def table():
    return netlist.read_table(ROOT / "cells" / "cells.toml")


def entry_of(table, name):
    return next(entry for entry in table.cells if entry.name == name)


def shapes(layout, layer):
    return [shape for shape in layout.shapes if shape.layer == layer]


@pytest.mark.parametrize("entry", DRAWN, ids=lambda entry: entry.name)
def test_cells_sit_on_the_site(table, entry):
    layout = draw.plan(table, entry)
    assert layout.width % draw.SITE == 0
    for shape in layout.shapes:
        if shape.layer in ("pdiff", "ndiff", "pfethvt", "nfet", "pc"):
            assert 0 < shape.x0 and shape.x1 < layout.width, shape
            assert 0 < shape.y0 and shape.y1 < draw.HEIGHT, shape
    assert [label.name for label in layout.labels] == list(netlist.ports(entry))
    assert [label.index for label in layout.labels] == list(range(1, 8))


def test_width_by_hand(table):
    # margin, p stack, break, inverter, break, n stack, margin, rounded up to the site
    stack = 265 + 150 + 250 + 150 + 265
    inverter = 265 + 150 + 265
    right = 330 + stack + 400 + inverter + 400 + stack + 330
    assert right == 4300
    assert draw.plan(table, entry_of(table, "ub_einvn_close_1")).width == 4600


def test_width_of_a_buffer_by_hand(table):
    # the data inverter and its break stand in front of the inverting cell's plan
    stack = 265 + 150 + 250 + 150 + 265
    inverter = 265 + 150 + 265
    right = 330 + inverter + 400 + stack + 400 + inverter + 400 + stack + 330
    assert right == 5380
    assert draw.plan(table, entry_of(table, "ub_ebufn_close_1")).width == 5520


@pytest.mark.parametrize("kind, drive", [("einvn", 1), ("einvn", 4), ("einvp", 2), ("ebufn", 2), ("ebufn", 8)])
def test_close_and_far_share_their_devices(table, kind, drive):
    close = draw.plan(table, entry_of(table, f"ub_{kind}_close_{drive}"))
    far = draw.plan(table, entry_of(table, f"ub_{kind}_far_{drive}"))
    for layer in ("pfethvt", "nfet"):
        places = lambda layout: sorted((shape.x0, shape.x1) for shape in shapes(layout, layer))
        assert places(close) == places(far)
    entry = entry_of(table, f"ub_{kind}_close_{drive}")
    inverters = 1 + (entry.data_inverter.fingers if entry.data_inverter else 0)
    assert len(shapes(close, "pfethvt")) == 2 * entry.fingers + inverters
    assert len(shapes(close, "nfet")) == 2 * entry.fingers + inverters


def test_two_finger_data_inverter_shares_its_output(table):
    layout = draw.plan(table, entry_of(table, "ub_ebufn_far_8"))
    gates = sorted(shape.x0 for shape in shapes(layout, "pfethvt"))[:2]
    # both gates of the first inverter stand on either side of one output contact, under one poly bar
    assert gates[1] - gates[0] == 150 + 2 * 55 + 170
    bars = [shape for shape in shapes(layout, "poly") if shape.y0 == draw.BANDS[("p", 1)] and shape.x0 < gates[0]]
    assert len(bars) == 1 and bars[0].x1 >= gates[1] + 150
    output = [shape for shape in shapes(layout, "mcon") if gates[0] < shape.x0 < gates[1] and shape.y0 > 0
              and shape.y1 < draw.HEIGHT]
    assert len(output) == 1 and output[0].y0 == draw.A_LOW + 30


def test_buffer_pins(table):
    layout = draw.plan(table, entry_of(table, "ub_ebufn_close_2"))
    pins = {label.name: label for label in layout.labels}
    # A reaches the data inverter's pad on the left, and the enable the inverter's pad between the strips
    assert pins["A"].layer == "locali" and pins["A"].shape.x1 < 1000
    assert pins["TE_B"].layer == "locali" and pins["TE_B"].shape.x0 > pins["A"].shape.x1


def test_gate_widths_follow_the_table(table):
    entry = entry_of(table, "ub_einvn_close_4")
    layout = draw.plan(table, entry)
    heights = sorted(shape.y1 - shape.y0 for shape in shapes(layout, "pfethvt"))
    assert heights == sorted([940] * 4 + [1000] * 4 + [1000])
    heights = sorted(shape.y1 - shape.y0 for shape in shapes(layout, "nfet"))
    assert heights == [650] * 9


def test_mid_diffusion_keeps_the_gate_overhang(table):
    # the p gates of a finger are 1.00 and 0.94 um wide, so their middle node holds 0.25 um of poly.7 and the
    # 0.075 um of poly.4 before the narrower gate, where the n gates are of one width
    layout = draw.plan(table, entry_of(table, "ub_einvp_far_2"))
    for layer, middle in (("pfethvt", 250 + 75), ("nfet", 250)):
        gates = sorted(shape.x0 for shape in shapes(layout, layer))
        gaps = [right - left - 150 for left, right in zip(gates, gates[1:])]
        assert gaps.count(middle) == 2 and min(gaps) >= 250


@pytest.mark.parametrize("entry", DRAWN, ids=lambda entry: entry.name)
def test_every_gate_keeps_its_source_and_drain(table, entry):
    assert draw.short_source_drains(draw.plan(table, entry)) == []


def gate_in(diffusions, gate=(1000, 0, 1150, 500)):
    layout = draw.Layout("cell", 0)
    layout.add("nfet", *gate)
    for box in diffusions:
        layout.add("ndiff", *box)
    return draw.short_source_drains(layout)


def test_source_drain_by_hand():
    assert gate_in([(750, 0, 1000, 500), (1150, 0, 1400, 500)]) == []
    # a contact counts as diffusion, and the diffusion may reach on past the rule
    assert gate_in([(700, 0, 1000, 500), (1150, 0, 1300, 500), (1300, 100, 1400, 400)] +
                   [(1300, 0, 1500, 100), (1300, 400, 1500, 500)]) == []
    assert draw.short_source_drains(draw.Layout("cell", 0)) == []


@pytest.mark.parametrize("diffusions, side, distance", [
    ([(755, 0, 1000, 500), (1150, 0, 1400, 500)], "left", 245),
    ([(750, 0, 1000, 500), (1150, 0, 1395, 500)], "right", 245),
    # a jog 0.075 um short of a narrower neighbour leaves the wider gate 0.175 um
    ([(750, 0, 1000, 500), (1150, 0, 1325, 500), (1150, 0, 1400, 440)], "right", 175),
    ([(750, 60, 1000, 500), (825, 0, 1000, 500), (1150, 0, 1400, 500)], "left", 175),
    ([(750, 0, 1000, 500)], "right", 0),
    ([(750, 0, 1000, 250), (750, 260, 1000, 500), (1150, 0, 1400, 500)], "left", 0),
])
def test_source_drain_short(diffusions, side, distance):
    short = gate_in(diffusions)
    assert len(short) == 1
    assert f"{distance} nm of diffusion on its {side}" in short[0] and "poly.7" in short[0]


def test_plan_refuses_a_short_jog(table, monkeypatch):
    monkeypatch.setattr(draw, "JOG", draw.JOG - 5)
    with pytest.raises(DrawError, match="245 nm of diffusion on its right, under the 250 nm of poly.7"):
        draw.plan(table, entry_of(table, "ub_einvp_close_2"))
    monkeypatch.setattr(draw, "JOG", draw.MIDDLE)
    with pytest.raises(DrawError, match="175 nm of diffusion"):
        draw.plan(table, entry_of(table, "ub_einvn_far_4"))


def test_only_drawn_kinds(table, monkeypatch):
    monkeypatch.setattr(draw, "DRAWN_KINDS", ("einvn", "einvp"))
    with pytest.raises(DrawError, match="no layout plan for ebufn"):
        draw.plan(table, entry_of(table, "ub_ebufn_close_1"))


def test_one_finger_inverter(table):
    entry = entry_of(table, "ub_einvn_close_1")
    wide = type(entry.enable_inverter)(entry.enable_inverter.pfet, entry.enable_inverter.nfet, 2)
    with pytest.raises(DrawError, match="one finger"):
        draw.plan(table, entry.__class__(**{**entry.__dict__, "enable_inverter": wide}))


def test_empty_rectangle():
    with pytest.raises(DrawError, match="empty poly"):
        draw.Shape("poly", 10, 0, 10, 100)


# Magic's DRC lines

def test_read_drc_drops_only_the_tap_rules():
    text = ("umbrellabus drc All_nwells_must_contain_metal-connected_N+_taps_(nwell.4) 1\n"
            "umbrellabus drc P-diff_distance_to_N-tap_must_be_<_15.0um_(LU.3) 5\n"
            "umbrellabus drc N-diff_distance_to_P-tap_must_be_<_15.0um_(LU.2) 5\n"
            "umbrellabus drc poly_spacing_<_0.21um_(poly.2) 2\n"
            "umbrellabus drc total 13\n")
    assert draw.read_drc(text, "cell") == {"poly_spacing_<_0.21um_(poly.2)": 2}
    assert draw.read_drc("umbrellabus drc total 0\n", "cell") == {}


@pytest.mark.parametrize("text", ["", "umbrellabus drc total many\n", "drc total 0\n"])
def test_read_drc_needs_its_lines(text):
    with pytest.raises(DrawError, match="no DRC result"):
        draw.read_drc(text, "cell")


# LEF size

LEF = """MACRO ub_einvn_close_1
  CLASS CORE ;
  SIZE 4.140 BY 2.720 ;
END ub_einvn_close_1
"""


def test_lef_area(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text(LEF)
    assert draw.lef_area(path, "ub_einvn_close_1") == pytest.approx(4.14 * 2.72, abs=1e-9)


@pytest.mark.parametrize("text, says", [(LEF.replace("SIZE", "SITE"), "no SIZE"),
                                        (LEF.replace("close", "far"), "has no macro")])
def test_lef_area_refuses(tmp_path, text, says):
    path = tmp_path / "cell.lef"
    path.write_text(text)
    with pytest.raises(DrawError, match=says):
        draw.lef_area(path, "ub_einvn_close_1")
    with pytest.raises(DrawError, match="no LEF"):
        draw.lef_area(tmp_path / "missing.lef", "ub_einvn_close_1")


# the Magic script and a run

def test_script_paints_every_shape(table, monkeypatch):
    monkeypatch.chdir(ROOT)
    layout = draw.plan(table, entry_of(table, "ub_einvp_close_1"))
    text = draw.script(layout, Path("a.gds"), Path("a.lef"))
    assert text.count("\npaint ") == len(layout.shapes)
    assert "port make 7" in text and "MASKHINTS_PSDM" in text
    with pytest.raises(DrawError, match="no layout template"):
        draw.script(layout, Path("a.gds"), Path("a.lef"), template=ROOT / "layout" / "missing.tcl")


@pytest.mark.parametrize("cell", ["ub_einvn_far_1", "ub_ebufn_close_1"])
def test_magic_draws_a_clean_cell(table, tmp_path, monkeypatch, cell):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on the PATH")
    monkeypatch.chdir(ROOT)
    layout = draw.plan(table, entry_of(table, cell))
    errors = draw.draw(layout, tmp_path, draw.magicrc(os.environ["PDK_ROOT"]))
    assert errors == {}
    assert (tmp_path / "gds" / f"{cell}.gds").stat().st_size > 0
    assert draw.lef_area(tmp_path / "lef" / f"{cell}.lef", cell) == pytest.approx(
        layout.width / 1000 * 2.72, abs=1e-6)


def test_missing_magic(table, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    layout = draw.plan(table, entry_of(table, "ub_einvn_far_1"))
    with pytest.raises(DrawError, match="not on the PATH"):
        draw.draw(layout, tmp_path, draw.magicrc(os.environ["PDK_ROOT"]), magic="nomagic")
    with pytest.raises(DrawError, match="no Magic startup file"):
        draw.magicrc(tmp_path)


# wiring and the size table

EXTRACTED = ROOT / "tests" / "cases" / "extracted"


def test_wiring_matches_signoffs_pex_figure():
    # signoff's pex figure of ub_einvn_close_1 in its run of the release variant on these layouts was 5.2543 fF
    assert draw.wiring(EXTRACTED / "ub_einvn_close_1.rc.spice") * 1e15 == pytest.approx(5.2543, abs=1e-4)
    for cell in ("ub_einvn_close_1", "ub_einvn_far_1"):
        c_only = draw.wiring(EXTRACTED / f"{cell}.c.spice") * 1e15
        assert c_only == pytest.approx(draw.wiring(EXTRACTED / f"{cell}.rc.spice") * 1e15, abs=1e-4)


def test_wiring_by_hand(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A Z\nC0 A Z 1e-15\nRw0 A A1 10\nCw1 A1 0 2.5e-16\n.ends cell\n")
    assert draw.wiring(path) == pytest.approx(1.25e-15)


@pytest.mark.parametrize("text, says", [(".subckt cell A Z\nC0 A Z one\n.ends cell\n", "cannot read"),
                                        (".subckt cell A Z\nR0 A Z 1\n.ends cell\n", "no capacitor")])
def test_wiring_refuses(tmp_path, text, says):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(DrawError, match=says):
        draw.wiring(path)
    with pytest.raises(DrawError, match="no extracted netlist"):
        draw.wiring(tmp_path / "missing.spice")


def test_size_text():
    sizes = [draw.Size("ub_einvn_close_1", 11.2608, 4.9706, "sky130_fd_sc_hd__einvn_1", 6.256, 3.186)]
    text = draw.size_text(sizes, "command")
    assert text.splitlines()[-1].split()[-1] == "1.80"
    with pytest.raises(DrawError, match="no cells"):
        draw.size_text([], "command")


@pytest.mark.parametrize("entry", DRAWN, ids=lambda entry: entry.name)
def test_poly_contacts_keep_clear_of_psdm(table, entry):
    # licon.9 is in neither deck that signoff runs, so the plan is held to it here
    layout = draw.plan(table, entry)
    implants = list(layout.hints["PSDM"])
    implants += [(shape.x0 - draw.IMPLANT_ENCLOSURE, shape.y0 - draw.IMPLANT_ENCLOSURE,
                  shape.x1 + draw.IMPLANT_ENCLOSURE, shape.y1 + draw.IMPLANT_ENCLOSURE)
                 for shape in layout.shapes if shape.layer in ("pdiff", "pfethvt", "pdc")]
    for contact in shapes(layout, "pc"):
        for x0, y0, x1, y1 in implants:
            gap = max(x0 - contact.x1, contact.x0 - x1, y0 - contact.y1, contact.y0 - y1)
            assert gap >= draw.PAD_CLEARANCE, (contact, (x0, y0, x1, y1))

