import json
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from umbrellabus import characterise as ch
from umbrellabus import cells as cellsmod
from umbrellabus import cli
from umbrellabus import kit as kitmod
from umbrellabus import spice
from umbrellabus.characterise import CharacteriseError
from umbrellabus.spice import SpiceError

from support import made_up_header, near

FEMTO = 1e-15
ROOT = Path(__file__).resolve().parents[1]
EINVN = "sky130_fd_sc_hd__einvn_1"
EINVP = "sky130_fd_sc_hd__einvp_2"
PORTS = {EINVN: "A TE_B VGND VNB VPB VPWR Z", EINVP: "A TE VGND VNB VPB VPWR Z"}



# the kit's load index of einvn_1 at tt_025C_1v80, in fF
KIT_LOADS = [2.4934, 3.14379, 4.64018, 8.08305, 16.0043, 34.2294, 76.1611]
KIT_SLEWS = [0.01e-9, 0.0230506e-9, 0.0531329e-9, 0.122474e-9, 0.282311e-9, 0.650743e-9, 1.5e-9]


def header(slew_derate=1.0):
    return made_up_header(slew_derate)


def plain_setup(slew_derate=1.0):
    base = header()
    if slew_derate != 1.0:
        base = replace(base, slew_derate=slew_derate)
    return ch.Setup(kitmod.Kit("sky130A", Path("nokit")), kitmod.corner("tt_025C_1v80"), base, [])


def plain_cell(name=EINVN):
    kind = "einvn" if "einvn" in name else "einvp"
    return cellsmod.Cell(name, cellsmod.FUNCTIONS[kind], kind, int(name[-1]), "far", Path(f"{name}.spice"),
                         tuple(PORTS[name].split()))


# load grid

def test_first_load_is_pin_plus_margin():
    loads = ch.load_grid([load * FEMTO for load in KIT_LOADS], 3.2177 * FEMTO)
    assert loads[0] == near(3.7177 * FEMTO, rel=1e-12)


@pytest.mark.parametrize("pin", [1.993, 3.2177, 4.95])
def test_load_grid_rises_to_strap(pin):
    loads = ch.load_grid([load * FEMTO for load in KIT_LOADS], pin * FEMTO)
    assert all(b > a for a, b in zip(loads, loads[1:]))
    assert loads[-1] == ch.STRAP_LOAD


def test_load_grid_keeps_kit_loads_above_first():
    pin = 3.2177 * FEMTO
    first = pin + ch.FIRST_LOAD_MARGIN
    kit_loads = [load * FEMTO for load in KIT_LOADS]
    loads = ch.load_grid(kit_loads, pin)
    kept = [load for load in kit_loads if load > 1.2 * first]
    assert loads[1:1 + len(kept)] == kept
    assert 3.14379 * FEMTO not in loads


def test_load_grid_threshold_of_first_load():
    pin = 3.2177 * FEMTO
    first = pin + ch.FIRST_LOAD_MARGIN
    under = first * 1.2 * (1 - 1e-6)
    at = first * 1.2
    past = first * 1.2 * (1 + 1e-6)
    loads = ch.load_grid([2.4934 * FEMTO, under, at, past, 8.08305 * FEMTO, 16.0043 * FEMTO], pin)
    assert under not in loads
    assert at not in loads
    assert loads[:3] == [first, past, 8.08305 * FEMTO]


def test_load_grid_past_first_is_kept():
    pin = 3.2177 * FEMTO
    first = pin + ch.FIRST_LOAD_MARGIN
    past = first * 1.2 * (1 + 1e-6)
    loads = ch.load_grid([past, 8.08305 * FEMTO], pin)
    assert loads[1] == past


@pytest.mark.parametrize("rise, fall", [(3.2177, 3.0619), (3.0619, 3.2177)])
def test_grid_external_loads_leave_out_each_edge(monkeypatch, rise, fall):
    own = {"rise": rise * FEMTO, "fall": fall * FEMTO}
    monkeypatch.setattr(ch, "kit_index", lambda setup, cell: (KIT_SLEWS, [load * FEMTO for load in KIT_LOADS]))
    slews, loads, points = ch.grid(plain_setup(), plain_cell(), own)
    assert slews == KIT_SLEWS
    assert len(points) == len(slews) * len(loads)
    for slew, total, external in points:
        assert total in loads
        assert external["rise"] == near(total - rise * FEMTO, rel=1e-12)
        assert external["fall"] == near(total - fall * FEMTO, rel=1e-12)

    # the lightest point has 0.5 fF outside the cell on the edge of the larger capacitance
    assert loads[0] == near(3.7177 * FEMTO, rel=1e-12)
    lightest = {edge: min(external[edge] for _, _, external in points) for edge in ("rise", "fall")}
    larger, smaller = ("rise", "fall") if rise > fall else ("fall", "rise")
    assert lightest[larger] == near(0.5 * FEMTO)
    assert lightest[smaller] == near((0.5 + 3.2177 - 3.0619) * FEMTO)


# what OpenSTA counts

@pytest.mark.parametrize("rise, fall", [((2.6, 3.2), (2.7, 3.0)), ((2.7, 3.0), (2.6, 3.2))])
def test_counted_capacitance_takes_each_range_bound(rise, fall):
    pin = {"capacitance": 9.0, "rise_capacitance": 8.0, "fall_capacitance": 7.0,
           "rise_capacitance_range": list(rise), "fall_capacitance_range": list(fall)}
    assert ch.own_capacitance(pin) == {"rise": rise[1], "fall": fall[1]}


@pytest.mark.parametrize("rise, fall", [(3.2, 3.0), (3.0, 3.2)])
def test_counted_capacitance_without_ranges(rise, fall):
    pin = {"capacitance": 9.0, "rise_capacitance": rise, "fall_capacitance": fall}
    assert ch.own_capacitance(pin) == {"rise": rise, "fall": fall}


def test_counted_capacitance_falls_back_to_the_plain_value():
    assert ch.own_capacitance({"capacitance": 3.1}) == {"rise": 3.1, "fall": 3.1}


@pytest.mark.parametrize("pin, edge", [
    ({}, "rise"),
    ({"capacitance": 3.1, "rise_capacitance_range": [3.0]}, "rise"),
    ({"capacitance": 3.1}, "high"),
])
def test_counted_capacitance_missing_or_garbled_fails(pin, edge):
    with pytest.raises(CharacteriseError):
        ch.counted_capacitance(pin, edge)


# off-state capacitance

def off_state(low, high):
    return {"z_a_low": {"rise": low[0] * FEMTO, "fall": low[1] * FEMTO},
            "z_a_high": {"rise": high[0] * FEMTO, "fall": high[1] * FEMTO}}


@pytest.mark.parametrize("low, high, bias", [((3.2, 3.0), (2.6, 2.7), "z_a_low"),
                                             ((2.6, 2.7), (3.2, 3.0), "z_a_high")])
def test_off_state_larger_level_is_written(low, high, bias):
    z = ch.off_state_capacitance(off_state(low, high))
    assert z["bias"] == bias
    assert z["capacitance"] == near(3.2 * FEMTO)
    assert (z["rise_capacitance"], z["fall_capacitance"]) == near((3.2 * FEMTO, 3.0 * FEMTO))
    assert z["rise_capacitance_range"] == near((2.6 * FEMTO, 3.2 * FEMTO))
    assert z["fall_capacitance_range"] == near((2.7 * FEMTO, 3.0 * FEMTO))


@pytest.mark.parametrize("low, high, bias, largest", [
    ((3.0, 2.0), (2.5, 3.1), "z_a_high", 3.1),
    ((2.5, 3.1), (3.0, 2.0), "z_a_low", 3.1),
])
def test_off_state_edges_cross(low, high, bias, largest):
    z = ch.off_state_capacitance(off_state(low, high))
    assert z["bias"] == bias
    assert z["capacitance"] == near(largest * FEMTO)
    assert z["rise_capacitance_range"] == near((2.5 * FEMTO, 3.0 * FEMTO))
    assert z["fall_capacitance_range"] == near((2.0 * FEMTO, 3.1 * FEMTO))


@pytest.mark.parametrize("low, high, bias", [
    ((3.2, 2.0), (3.0, 2.9), "z_a_low"),
    ((3.0, 2.9), (3.2, 2.0), "z_a_high"),
])
def test_off_state_largest_edge_decides(low, high, bias):
    z = ch.off_state_capacitance(off_state(low, high))
    assert z["bias"] == bias
    assert z["capacitance"] == near(3.2 * FEMTO)
    assert z["fall_capacitance_range"] == near((2.0 * FEMTO, 2.9 * FEMTO))


# internal energy

def test_internal_energy_rising():
    setup = plain_setup()
    # vpwr delivers 30 fC, of which 10 fF at 1.8 V is the load's
    energy = ch.internal_energy(setup, -30e-15, 10 * FEMTO, True)
    assert energy == near((30e-15 - 10e-15 * 1.8) * 1.8 / 1e-12)
    assert energy == near(0.0216)


def test_internal_energy_falling():
    setup = plain_setup()
    energy = ch.internal_energy(setup, -30e-15, 10 * FEMTO, False)
    assert energy == near(30e-15 * 1.8 / 1e-12)
    assert energy == near(0.054)


# enable rest level

def one_point_values(rest_rise, rest_fall):
    values = {}
    for direction, rest in (("rise", rest_rise), ("fall", rest_fall)):
        values[f"rest_0_{direction}"] = rest
        values[f"delay_0_{direction}"] = 120e-12
        values[f"transition_0_{direction}"] = 90e-12
        values[f"supply_0_{direction}"] = -20e-15
    return values


def read_one_point(values):
    slew, total, external = 0.0230506e-9, 8.08305 * FEMTO, {"rise": 4.86535 * FEMTO, "fall": 5.02 * FEMTO}
    return ch.read_enable(plain_setup(), plain_cell(), [(slew, total, external)], values)


@pytest.mark.parametrize("rest_rise, rest_fall", [
    (0.1001 * 1.8, 1.8),
    (-0.1001 * 1.8, 1.8),
    (0.0, 1.8 - 0.1001 * 1.8),
    (0.0, 1.8 + 0.1001 * 1.8),
])
def test_read_enable_rest_past_limit(rest_rise, rest_fall):
    with pytest.raises(CharacteriseError, match=f"{EINVN}: Z lay 10.0 percent"):
        read_one_point(one_point_values(rest_rise, rest_fall))


@pytest.mark.parametrize("rest_rise, rest_fall", [
    (0.0999 * 1.8, 1.8),
    (-0.0999 * 1.8, 1.8),
    (0.0, 1.8 - 0.0999 * 1.8),
])
def test_read_enable_rest_inside_limit(rest_rise, rest_fall):
    [reading] = read_one_point(one_point_values(rest_rise, rest_fall))
    assert reading["rest"] == near(0.0999)
    assert reading["cell_rise"] == near(120e-12)
    assert reading["rise_transition"] == near(90e-12)


def test_read_enable_missing_value():
    values = one_point_values(0.0, 1.8)
    del values["delay_0_fall"]
    with pytest.raises(KeyError):
        read_one_point(values)


# disable readings

def disable_values(driven_rise, driven_fall):
    return {"driven_0_rise": driven_rise, "driven_0_fall": driven_fall,
            "disable_0_rise": 37.4e-12, "disable_0_fall": -21.3e-12}


def read_disable(values):
    return ch.read_disable(plain_setup(), plain_cell(), [(0.01e-9, 3.7 * FEMTO, {"rise": 0.5 * FEMTO, "fall": 0.66 * FEMTO})], values)


def test_read_disable_keeps_edges_apart():
    [reading] = read_disable(disable_values(-150e-6, 60e-6))
    assert reading == near({"cell_rise": 37.4e-12, "cell_fall": -21.3e-12})


@pytest.mark.parametrize("driven_rise, driven_fall, edge", [
    (-0.999e-6, 60e-6, "rise"),
    (150e-6, 60e-6, "rise"),
    (-150e-6, 0.999e-6, "fall"),
    (-150e-6, -60e-6, "fall"),
])
def test_read_disable_refuses_weak_or_reversed_drive(driven_rise, driven_fall, edge):
    with pytest.raises(CharacteriseError, match=f"before the {edge} disable edge"):
        read_disable(disable_values(driven_rise, driven_fall))


def test_read_disable_just_inside_drive_bound():
    [reading] = read_disable(disable_values(-1.001e-6, 1.001e-6))
    assert reading["cell_rise"] == near(37.4e-12)


def test_read_disable_missing_value():
    values = disable_values(-150e-6, 60e-6)
    del values["disable_0_fall"]
    with pytest.raises(KeyError):
        read_disable(values)


@pytest.mark.parametrize("kind, a_rise, a_fall, enable_edge", [
    ("einvn", 1.8, 0, "rise"),
    ("einvp", 1.8, 0, "fall"),
    ("ebufn", 0, 1.8, "rise"),
])
def test_disable_deck_levels(kind, a_rise, a_fall, enable_edge):
    name = {"einvn": EINVN, "einvp": EINVP, "ebufn": "sky130_fd_sc_hd__ebufn_1"}[kind]
    cell = cellsmod.Cell(name, cellsmod.FUNCTIONS[kind], kind, 1, "far", Path(f"{name}.spice"),
                         ("A", cellsmod.FUNCTIONS[kind].enable, "VGND", "VNB", "VPB", "VPWR", "Z"))
    deck = ch.disable_deck(plain_setup(), cell, [(0.01e-9, 3.7 * FEMTO, {"rise": 0.5 * FEMTO, "fall": 0.66 * FEMTO})])
    steps = deck.text.split("alter cload")[1:]
    assert len(steps) == 2
    rise, fall = steps
    # the 0 to Z step starts from a driven low, fills cell_rise and sees the rise capacitance
    assert rise.startswith(" = 5e-16\n") and fall.startswith(" = 6.6e-16\n")
    assert f"alter @va[pulse] = [ {a_rise:g} {a_rise:g}" in rise and "disable_0_rise" in rise
    assert f"alter @va[pulse] = [ {a_fall:g} {a_fall:g}" in fall and "disable_0_fall" in fall
    for step in steps:
        assert "alter @vhold[pulse] = [ 0.9 0.9" in step
        assert "alter @vcontrol[pulse] = [ 1.8 1.8" in step
        assert f"val=0.9 {enable_edge}=1 targ i(vsense)" in step
        assert "let stopped_0_" in step and "= 0.2 * driven_0_" in step
        # the last crossing of a fifth, past any feedthrough dip at the edge
        assert "targ i(vsense) val=$&stopped_0_" in step and "cross=LAST" in step
    on, off = ("0", "1.8") if kind != "einvp" else ("1.8", "0")
    assert f"alter @ven[pulse] = [ {on} {off} " in rise
    assert deck.expects == ["driven_0_rise", "disable_0_rise", "driven_0_fall", "disable_0_fall"]


# each edge's own external load

@pytest.mark.parametrize("kind, first_load", [("einvn", "6.6e-16"), ("ebufn", "5e-16")])
def test_combinational_deck_loads_each_edge(kind, first_load):
    name = {"einvn": EINVN, "ebufn": "sky130_fd_sc_hd__ebufn_1"}[kind]
    cell = cellsmod.Cell(name, cellsmod.FUNCTIONS[kind], kind, 1, "far", Path(f"{name}.spice"),
                         ("A", cellsmod.FUNCTIONS[kind].enable, "VGND", "VNB", "VPB", "VPWR", "Z"))
    deck = ch.combinational_deck(plain_setup(), cell, [(0.01e-9, 3.7 * FEMTO, {"rise": 0.5 * FEMTO,
                                                                                "fall": 0.66 * FEMTO})])
    steps = deck.text.split("alter cload")[1:]
    assert len(steps) == 2
    second_load = {"6.6e-16": "5e-16", "5e-16": "6.6e-16"}[first_load]
    # step 1 raises A, so an inverter's Z falls and takes the fall load
    assert steps[0].startswith(f" = {first_load}\n") and "alter @va[pulse] = [ 0 1.8 " in steps[0]
    assert steps[1].startswith(f" = {second_load}\n") and "alter @va[pulse] = [ 1.8 0 " in steps[1]
    z_first = "fall" if kind == "einvn" else "rise"
    assert f"targ v(z) val=0.9 {z_first}=1" in steps[0]
    assert "trig v(a) val=0.9 rise=1" in steps[0] and "trig v(a) val=0.9 fall=1" in steps[1]


def test_enable_deck_loads_each_edge():
    deck = ch.enable_deck(plain_setup(), plain_cell(), [(0.01e-9, 3.7 * FEMTO, {"rise": 0.5 * FEMTO,
                                                                                  "fall": 0.66 * FEMTO})])
    rise, fall = deck.text.split("alter cload")[1:]
    assert rise.startswith(" = 5e-16\n") and "delay_0_rise" in rise
    assert fall.startswith(" = 6.6e-16\n") and "delay_0_fall" in fall


# input ramps

@pytest.mark.parametrize("derate", [1.0, 0.5])
@pytest.mark.parametrize("slew", [0.01e-9, 0.0230506e-9, 1.5e-9])
def test_ramp_matches_slew(derate, slew):
    setup = plain_setup(derate)
    assert setup.header.slew_derate == derate
    ramp = setup.ramp(slew)
    time = np.array([0.0, ramp])
    wave = np.array([0.0, setup.vdd])
    lower = np.interp(0.2 * setup.vdd, wave, time)
    upper = np.interp(0.8 * setup.vdd, wave, time)
    assert (upper - lower) / derate == near(slew, rel=1e-12)


# static readings

def static_values(capacitances, vdd=1.8):
    values = {}
    for tag, (rise, fall) in capacitances.items():
        # the source's branch current is negative while it charges the pin
        values[f"charge_{tag}_rise"] = -rise * vdd
        values[f"charge_{tag}_fall"] = fall * vdd
    values["leakage_on_a0"] = 1e-12
    values["leakage_on_a0_tighter"] = 1.005e-12
    return values


PLAUSIBLE = {"a": (1.70 * FEMTO, 1.69 * FEMTO), "enable": (3.15 * FEMTO, 3.16 * FEMTO),
             "z_a_low": (3.22 * FEMTO, 3.06 * FEMTO), "z_a_high": (2.65 * FEMTO, 2.65 * FEMTO)}


def read_static(capacitances):
    biases = {tag: "bias" for tag in capacitances}
    states = {"on_a0": (False, True, None)}
    return ch.read_static(plain_setup(), plain_cell(), static_values(capacitances), biases, states)


def test_read_static_plausible():
    capacitance, leakage = read_static({**PLAUSIBLE, "a": (0.999e-12, 1e-18)})
    assert capacitance["a"]["rise"] == near(0.999e-12)
    assert capacitance["a"]["fall"] == near(1e-18)
    assert capacitance["z_a_low"] == near({"rise": 3.22 * FEMTO, "fall": 3.06 * FEMTO})
    assert leakage == near({"on_a0": 1.8e-12})


@pytest.mark.parametrize("tag", ["a", "z_a_high"])
@pytest.mark.parametrize("edge", [0, 1])
@pytest.mark.parametrize("value", [0.0, -1.7 * FEMTO, 1.001e-12])
def test_read_static_implausible(tag, edge, value):
    capacitances = dict(PLAUSIBLE)
    pair = list(capacitances[tag])
    pair[edge] = value
    capacitances[tag] = tuple(pair)
    with pytest.raises(CharacteriseError, match=f"{tag} {('rise', 'fall')[edge]} capacitance .* not plausible"):
        read_static(capacitances)


# a failing deck fails its cell

def made_up_value(name):
    if name.startswith("charge_") and name.endswith("_rise"):
        return -3e-15 * 1.8
    if name.startswith("charge_"):
        return 3e-15 * 1.8
    if name.startswith("leakage_"):
        return 1e-12
    if name.startswith("rest_"):
        return 0.0 if name.endswith("_rise") else 1.8
    if name.startswith(("delay_", "transition_", "disable_")):
        return 100e-12
    if name.startswith("supply_"):
        return -20e-15
    if name.startswith("driven_"):
        return -100e-6 if name.endswith("_rise") else 100e-6
    raise AssertionError(f"no made-up value for {name}")


def fake_runs(failing):
    calls = []

    def run(deck, folder, ngspice="ngspice"):
        calls.append(deck.name)
        if deck.name.startswith(failing):
            raise SpiceError(deck.name, f"measurement {deck.expects[0]} was left unset")
        return {name.lower(): made_up_value(name) for name in deck.expects}

    def run_all(decks, root, jobs=None, ngspice="ngspice"):
        results = []
        for deck in decks:
            try:
                results.append(run(deck, root))
            except SpiceError as error:
                results.append(error)
        return results

    return run, run_all, calls


def netlists(folder, names):
    # the far schematic of the same function and drive, which is the kit's arrangement
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        kind, drive = name.removeprefix("sky130_fd_sc_hd__").rsplit("_", 1)
        own = f"ub_{kind}_far_{drive}"
        text = (ROOT / "cells" / f"{own}.spice").read_text()
        (folder / f"{name}.spice").write_text(text.replace(own, name))


@pytest.fixture(scope="module")
def kit_setup():
    return ch.make_setup("tt_025C_1v80")


LIMITS = ch.Limits(5.0, 2e-12)


def fake(monkeypatch, failing):
    run, run_all, calls = fake_runs(failing)
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "run_all", run_all)
    return calls


def test_unset_measurement_fails_cell(kit_setup, monkeypatch, tmp_path):
    netlists(tmp_path, [EINVN, EINVP])
    cells = [cellsmod.load(name, tmp_path / f"{name}.spice") for name in (EINVN, EINVP)]
    calls = fake(monkeypatch, f"{EINVN}.enable.0")
    models, failures = ch.characterise(kit_setup, cells, tmp_path / "run", LIMITS, jobs=1)
    assert calls[:2] == [f"{EINVN}.static", f"{EINVP}.static"]
    assert {name.rsplit(".", 1)[0] for name in calls[2:]} == {f"{name}.{kind}" for name in (EINVN, EINVP)
                                                            for kind in ch.ARC_KINDS}
    assert EINVN not in models
    assert list(failures) == [EINVN]
    assert "enable arc" in failures[EINVN] and "rest_0_rise was left unset" in failures[EINVN]
    assert list(models) == [EINVP]
    assert [arc.timing_type for arc in models[EINVP].arcs] == ["combinational", "three_state_enable",
                                                               "three_state_disable"]
    assert [arc.timing_sense for arc in models[EINVP].arcs] == ["negative_unate", "positive_unate",
                                                                "negative_unate"]


def test_unset_static_measurement_fails_cell(kit_setup, monkeypatch, tmp_path):
    netlists(tmp_path, [EINVN])
    cells = [cellsmod.load(EINVN, tmp_path / f"{EINVN}.spice")]
    calls = fake(monkeypatch, f"{EINVN}.static")
    models, failures = ch.characterise(kit_setup, cells, tmp_path / "run", LIMITS, jobs=1)
    assert models == {}
    assert list(failures) == [EINVN]
    assert "charge_a_rise was left unset" in failures[EINVN]
    assert calls == [f"{EINVN}.static"]


def test_unset_measurement_writes_nothing(monkeypatch, tmp_path):
    netlists(tmp_path / "extracted", [EINVN])
    fake(monkeypatch, f"{EINVN}.combinational.0")
    code = cli.main(["characterise", "--cells", EINVN, "--build", str(tmp_path), "--jobs", "1", "--release",
                     "--grids", str(tmp_path / "grids")])
    assert code == 1
    assert not list((tmp_path / "lib").rglob("*.lib"))
    assert "cells" not in (tmp_path / "grids" / "kit_tt_025C_1v80.toml").read_text()
    assert json.loads((tmp_path / "characterise" / "kit_tt_025C_1v80.json").read_text()) == {}
    failures = json.loads((tmp_path / "characterise" / "kit_tt_025C_1v80.failures.json").read_text())
    assert list(failures) == [EINVN]
    assert "combinational" in failures[EINVN] and "delay_0_1 was left unset" in failures[EINVN]


def leakage(on_low, on_high, off_low, off_high):
    return {"on_a0": on_low, "on_a1": on_high,
            "off_a0_z0": off_low[0], "off_a0_z1": off_low[1],
            "off_a1_z0": off_high[0], "off_a1_z1": off_high[1]}


def test_disabled_leakage_takes_the_larger_bus_level_in_both_orders():
    einvn = cellsmod.FUNCTIONS["einvn"]
    first = ch.leakage_states(einvn, leakage(1e-12, 2e-12, (3e-12, 4e-12), (6e-12, 5e-12)), 1e-9)
    assert first == near({"!A&!TE_B": 1e-3, "A&!TE_B": 2e-3, "!A&TE_B": 4e-3, "A&TE_B": 6e-3})
    second = ch.leakage_states(einvn, leakage(1e-12, 2e-12, (4e-12, 3e-12), (5e-12, 6e-12)), 1e-9)
    assert second == near({"!A&!TE_B": 1e-3, "A&!TE_B": 2e-3, "!A&TE_B": 4e-3, "A&TE_B": 6e-3})


def test_leakage_states_follow_an_active_high_enable():
    einvp = cellsmod.FUNCTIONS["einvp"]
    states = ch.leakage_states(einvp, leakage(1e-12, 2e-12, (3e-12, 4e-12), (6e-12, 5e-12)), 1e-9)
    assert states == near({"!A&TE": 1e-3, "A&TE": 2e-3, "!A&!TE": 4e-3, "A&!TE": 6e-3})


def test_leakage_state_missing_fails():
    values = leakage(1e-12, 2e-12, (3e-12, 4e-12), (6e-12, 5e-12))
    del values["off_a1_z1"]
    with pytest.raises(KeyError):
        ch.leakage_states(cellsmod.FUNCTIONS["einvn"], values, 1e-9)


@pytest.mark.parametrize("kind, judged, quarters, rounds", [
    ("disable", ("cell_rise", "cell_fall"), True, None),
    ("combinational", ("cell_rise", "cell_fall", "rise_transition", "fall_transition"), False, 3),
])
def test_refinement_aims_below_the_bound(kit_setup, monkeypatch, tmp_path, kind, judged, quarters, rounds):
    seen = {}

    def refine(slews, loads, simulate, judged, percent, floor, **caps):
        seen.update(percent=percent, floor=floor, judged=judged, **caps)
        raise ch.refine.RefineError("stop here")

    monkeypatch.setattr(ch.refine, "refine", refine)
    monkeypatch.setattr(ch, "kit_index", lambda setup, cell: (KIT_SLEWS, [load * FEMTO for load in KIT_LOADS]))
    with pytest.raises(ch.refine.RefineError):
        ch.measure_arc(kit_setup, plain_cell(), kind, {"rise": 3.2 * FEMTO, "fall": 3.1 * FEMTO}, tmp_path,
                       LIMITS)
    assert seen["percent"] == near(3.75)
    assert seen["floor"] == near(1.5e-12)
    assert tuple(seen["judged"]) == judged
    assert (seen["rounds"], seen["most_slews"], seen["most_loads"]) == (rounds, 13, 17)
    # only the disable arc probes its slew intervals at their quarter points, and only the caps end it
    assert seen["slew_quarters"] is quarters


def test_record_round_trip_keeps_tables_and_checks(tmp_path):
    table = ch.Table([0.01, 0.5], [0.002, 0.02], [[1.0, 2.0], [3.0, 4.0]])
    energy = ch.Table([0.01, 0.5], [0.002, 0.02], [[5.0, 6.0], [7.0, 8.0]])
    arc = ch.Arc("A", "combinational", "negative_unate", {"cell_rise": table}, {"rise_power": energy},
                 {}, {"grid": [7, 8], "refined": [9, 8]})
    model = ch.CellModel(EINVN, "tt_025C_1v80", 1.0, "(!A)", "(TE_B)", "TE_B", {}, {}, {}, [arc])
    ch.save({EINVN: model}, tmp_path / "record.json")
    restored = ch.restore(tmp_path / "record.json")[EINVN]
    assert restored == model
    assert isinstance(restored.arcs[0].energy["rise_power"], ch.Table)
    assert restored.arcs[0].checks == {"grid": [7, 8], "refined": [9, 8]}
