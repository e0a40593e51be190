import dataclasses
import re
from pathlib import Path

import pytest

from umbrellabus import draw
from umbrellabus.draw import Shape
from umbrellabus.straps import layout, stage
from umbrellabus.straps.designs import RECEIVER, TAP, Design, StrapError, Strap, design

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = ROOT / "tests" / "cases" / "straps" / "strap_sample.lef"


@pytest.fixture(scope="module")
def driver():
    return layout.read_macro(SAMPLE, "strap_sample")


@pytest.fixture(scope="module")
def receiver():
    return layout.read_macro(stage.kit_lef(), RECEIVER)


# abstracts

def test_read_macro(driver):
    assert (driver.name, driver.width, driver.height) == ("strap_sample", 4600, 2720)
    assert set(driver.pins) == {"A", "TE_B", "Z"}
    assert driver.rects("Z", "met1") == [Shape("met1", 1000, 1900, 3400, 2200), Shape("met1", 3300, 500, 3600, 2200)]
    assert driver.rects("Z", "li1") == [Shape("li1", 3700, 300, 3900, 2000)]
    assert driver.rects("TE_B", "li1") == [Shape("li1", 1120, 1075, 2100, 1245)]
    assert driver.rects("TE_B", "met1") == []
    assert driver.obstructions == {"li1": [Shape("li1", 100, 300, 900, 500)],
                                   "met1": [Shape("met1", 4000, 500, 4300, 1500)]}


@pytest.mark.parametrize("path, name, reason", [
    (SAMPLE, "strap_other", "has no macro strap_other"),
    (SAMPLE, "strap_sample_unsized", "has no SIZE"),
    (SAMPLE.with_name("missing.lef"), "strap_sample", "no LEF at"),
])
def test_read_macro_refused(path, name, reason):
    with pytest.raises(StrapError, match=reason):
        layout.read_macro(path, name)


def test_rect_before_layer(tmp_path):
    text = SAMPLE.read_text().replace("      LAYER li1 ;\n        RECT 3.700", "        RECT 3.700", 1)
    (tmp_path / "garbled.lef").write_text(text)
    with pytest.raises(StrapError, match="a RECT before any LAYER"):
        layout.read_macro(tmp_path / "garbled.lef", "strap_sample")


# the strap's via on the driver's output

def test_via_moves_clear_of_another_net(driver):
    # the centred patch (2040 to 2360 by 1920 to 2180) sits 100 nm above A's met1 at 2300 to 2600, so it
    # moves left until its edge is 140 nm short of A's met1, 200 nm from the centre
    assert layout.output_via(driver) == (2000, 2050)


def test_via_centred_when_clear(driver):
    clear = dataclasses.replace(driver, pins=dict(driver.pins, A={"met1": [Shape("met1", 310, 570, 600, 800)]}))
    assert layout.output_via(clear) == (2200, 2050)


def test_obstruction_counts(driver):
    clear = dataclasses.replace(driver, pins=dict(driver.pins, A={}),
                                obstructions={"met1": [Shape("met1", 2300, 1700, 2600, 1820)]})
    assert layout.output_via(clear) == (2000, 2050)


def track_macro(other):
    # a 2000 nm track centred at 1000 by 150, its centred patch 840 to 1160 by 20 to 280
    return layout.Macro("track", 2000, 2720, pins={"Z": {"met1": [Shape("met1", 0, 0, 2000, 300)]},
                                                  "A": {"met1": [other]}})


def test_via_at_the_spacing():
    assert layout.output_via(track_macro(Shape("met1", 950, 420, 1100, 600))) == (1000, 150)


def test_via_just_inside_the_spacing():
    # clear on the left at 650 (its patch ends 140 nm short of 950), on the right only from 1400
    assert layout.output_via(track_macro(Shape("met1", 950, 415, 1100, 600))) == (650, 150)


def test_via_right_when_nearer():
    assert layout.output_via(track_macro(Shape("met1", 800, 415, 1100, 600))) == (1400, 150)


def test_via_without_clear_place():
    with pytest.raises(StrapError, match="no place on Z's met1 clear of the other nets"):
        layout.output_via(track_macro(Shape("met1", -1000, 415, 3000, 600)))


def test_via_without_met1(driver):
    with pytest.raises(StrapError, match="has no met1 on Z"):
        layout.output_via(dataclasses.replace(driver, pins=dict(driver.pins, Z={"li1": driver.rects("Z", "li1")})))


def test_receiver_via(receiver):
    # the middle of buf_1's li1 on A, 0.105 to 0.445 by 0.985 to 1.355 um
    assert layout.input_via(receiver) == (275, 1170)


# placement

def sample_design(count, length=200000, layer="metal1"):
    return Design(f"sample_x{count}", Strap("sample", layer, length, 140), "strap_sample", "einvn", count)


@pytest.mark.parametrize("count", [1, 2, 4, 8])
@pytest.mark.parametrize("layer", ["metal1", "metal2"])
def test_plan(driver, receiver, count, layer):
    strap_design = sample_design(count, layer=layer)
    plan = layout.plan(strap_design, driver, receiver)
    length = strap_design.strap.length
    via_x, via_y = layout.output_via(driver)
    receiver_x, receiver_y = layout.input_via(receiver)

    # strap between the outer vias
    first = plan.vias["d1"]
    last = plan.vias[f"d{count}"]
    assert plan.vias["r"][0] - first[0] == length
    assert plan.vias["r"][1] == receiver_y
    assert all(plan.vias[f"d{number}"][1] == via_y for number in range(1, count + 1))
    bottom = draw.HEIGHT + draw.RAIL_METAL + layout.SPACING
    assert plan.strap == Shape(layer, first[0] - layout.VIA // 2, bottom, plan.vias["r"][0] + layout.VIA // 2,
                               bottom + 140)

    # drivers evenly spaced, each with a tap just left of it
    instances = {instance.name: instance for instance in plan.instances}
    assert len(instances) == 2 * count + 2
    for number in range(1, count + 1):
        cell = instances[f"d{number}"]
        tap = instances[f"t{number}"]
        assert cell.cell == "strap_sample" and tap.cell == TAP
        assert tap.x + layout.TAP_WIDTH == cell.x
        assert plan.vias[f"d{number}"][0] == cell.x + via_x
        if number > 1:
            assert plan.vias[f"d{number}"][0] - plan.vias[f"d{number - 1}"][0] == length // count
    assert instances["t1"].x == 0

    # receiver past the last driver
    assert instances["r"].cell == RECEIVER and instances["tr"].cell == TAP
    assert instances["tr"].x + layout.TAP_WIDTH == instances["r"].x
    assert instances["tr"].x >= instances[f"d{count}"].x + driver.width
    assert instances["r"].x + receiver_x == plan.vias["r"][0]
    assert plan.width == instances["r"].x + receiver.width
    assert last[0] < plan.vias["r"][0]


def test_plan_ports(driver, receiver):
    plan = layout.plan(sample_design(2), driver, receiver)
    ports = {port.name: port for port in plan.ports}
    assert set(ports) == set(sample_design(2).ports())
    origin = next(instance.x for instance in plan.instances if instance.name == "d2")
    assert ports["A2"].shape == Shape("metal1", 310 + origin, 570, 600 + origin, 800)
    assert ports["TE_B2"].shape == Shape("locali", 1120 + origin, 1075, 2100 + origin, 1245)
    assert (ports["VGND"].use, ports["VPWR"].use, ports["X"].direction) == ("ground", "power", "output")


def test_pitch_at_the_limit(driver, receiver):
    # two drivers 5060 nm apart hold a 460 nm tap and the 4600 nm cell exactly
    plan = layout.plan(sample_design(2, length=10120), driver, receiver)
    assert plan.vias["d2"][0] - plan.vias["d1"][0] == layout.TAP_WIDTH + driver.width


def test_pitch_just_short(driver, receiver):
    with pytest.raises(StrapError, match="drivers 5055 nm apart do not fit a tap and a 4600 nm cell"):
        layout.plan(sample_design(2, length=10110), driver, receiver)


def test_pitch_off_grid(driver, receiver):
    with pytest.raises(StrapError, match="2 drivers do not divide 10125 nm"):
        layout.plan(sample_design(2, length=10125), driver, receiver)


# magic script

def labels(text):
    found = []
    lines = text.splitlines()
    for index, line in enumerate(lines):
        label = re.match(r"^label (\S+) c (\S+)$", line)
        if label and label.group(1) != "bus":
            index_line = re.match(r"^port make (\d+)$", lines[index + 1])
            assert index_line, lines[index + 1]
            found.append((label.group(1), int(index_line.group(1))))
    return found


@pytest.mark.parametrize("name", ["m1_200_ub_einvn_close_1_x8", "m2_500_ub_einvp_far_2_x2"])
def test_script_ports(driver, receiver, name):
    strap_design = design(name)
    pins = {(strap_design.enable if pin == "TE_B" else pin): rects for pin, rects in driver.pins.items()}
    plan = layout.plan(strap_design, dataclasses.replace(driver, name=strap_design.cell, pins=pins), receiver)
    text = layout.script(plan, ["gds read cell.gds"], "out.gds", "out.lef", template=ROOT / layout.TEMPLATE)
    found = labels(text)
    ports = strap_design.ports()
    assert sorted(index for _, index in found) == list(range(1, len(ports) + 1))
    assert [name for name, _ in sorted(found, key=lambda item: item[1])] == ports
    assert f"label bus c {strap_design.strap.layer}" in text
    assert text.count(f"getcell {strap_design.cell} child 0 0") == strap_design.count


def test_script_without_template(driver, receiver, tmp_path):
    plan = layout.plan(sample_design(1), driver, receiver)
    with pytest.raises(StrapError, match="no strap template"):
        layout.script(plan, [], "out.gds", "out.lef", template=tmp_path / "strap.tcl")


def test_tap_count_just_past_the_reach():
    assert layout.tap_count(layout.Macro("inside", layout.TAP_REACH - layout.TAP_WIDTH, 2720)) == 1
    assert layout.tap_count(layout.Macro("past", layout.TAP_REACH - layout.TAP_WIDTH + 5, 2720)) == 2


def test_wide_driver_has_a_tap_on_each_side(driver, receiver):
    wide = dataclasses.replace(driver, width=17480)
    found = layout.plan(design("m1_200_ub_ebufn_close_8_x2"), wide, receiver)
    cells = {instance.name: instance for instance in found.instances}
    assert cells["t1"].x + layout.TAP_WIDTH == cells["d1"].x
    assert cells["t1r"].x == cells["d1"].x + 17480
    assert cells["t2r"].x == cells["d2"].x + 17480
    narrow = layout.plan(design("m1_200_ub_einvn_close_1_x2"), driver, receiver)
    assert {"t1r", "t2r"}.isdisjoint(instance.name for instance in narrow.instances)


# magic's own check

def test_read_drc_counts_the_tap_rules():
    text = ("umbrellabus drc N-diff_distance_to_P-tap_must_be_<_15.0um_(LU.2) 6\n"
            "umbrellabus drc Metal1_spacing_<_0.14um_(met1.2) 0\n"
            "umbrellabus drc total 6\n")
    assert layout.read_drc(text, "sample") == {"N-diff_distance_to_P-tap_must_be_<_15.0um_(LU.2)": 6}
    assert layout.read_drc("umbrellabus drc total 0\n", "sample") == {}
    with pytest.raises(StrapError, match="sample: Magic printed no DRC result"):
        layout.read_drc("Loading DRC CIF style.\n", "sample")


def test_unlabelled_port_is_refused(driver, receiver):
    bare = dataclasses.replace(driver, pins={name: layers for name, layers in driver.pins.items() if name != "TE_B"})
    with pytest.raises(StrapError, match="strap_sample has no li1 or met1 on TE_B to label"):
        layout.plan(design("m1_200_ub_einvn_close_1_x1"), bare, receiver)
