import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from umbrellabus import cells, checks, grids, kit, liberty, pinac
from umbrellabus import characterise as ch
from umbrellabus.characterise import Arc, CellModel, Setup, Table
from umbrellabus.cli import FOLDERS, SETS, SOURCES, netlist_path

from support import near

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
CASES = ROOT / "tests" / "cases" / "receiver"
NAME = "sky130_fd_sc_hd__buf_1"
NETLIST = CASES / f"{NAME}.spice"
TYPICAL = "tt_025C_1v80"


@pytest.fixture(scope="module")
def setup():
    sky130 = kit.open_kit()
    corner = kit.corner(TYPICAL)
    return Setup(sky130, corner, kit.header_for(sky130, corner), models=[".lib MODELS tt"])


@pytest.fixture(scope="module")
def receiver():
    return cells.load(NAME, NETLIST)


# the function kind

def test_receiver_function(receiver):
    function = receiver.function
    assert receiver.kind == "buf" and receiver.drive == 1 and receiver.arrangement is None
    assert receiver.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "X")
    assert function.enable is None and function.three_state is None
    assert function.output_pin == "X"
    assert function.liberty_function == "A"
    assert function.arc_sense == "positive_unate"
    assert function.output(True) and not function.output(False)
    assert ch.receiver(receiver) and ch.kinds(receiver) == ("combinational",)


def test_three_state_functions_unchanged():
    for kind, function in cells.FUNCTIONS.items():
        assert function.output_pin == "Z" and function.enable is not None
        assert function.liberty_function == ("(A)" if kind == "ebufn" else "(!A)")
    assert cells.FUNCTIONS["einvn"].three_state == "(TE_B)"
    assert cells.FUNCTIONS["einvp"].three_state == "(!TE)"


@pytest.mark.parametrize("name", ["sky130_fd_sc_hd__buf_", "sky130_fd_sc_hd__bufbuf_1", "ub_buf_close_1",
                                  "sky130_fd_sc_hd__buf_1_x", "nokit__buf_1"])
def test_receiver_name_refused(name):
    with pytest.raises(cells.CellError, match="nor the kit's receiver"):
        cells.load(name, NETLIST)


def test_receiver_output_misnamed():
    with pytest.raises(cells.CellError, match="has ports A VGND VNB VPB VPWR Z, expected A VGND VNB VPB VPWR X"):
        cells.load(NAME, CASES / f"{NAME}_z.spice")


def test_receiver_netlist_missing(tmp_path):
    with pytest.raises(cells.CellError, match="no netlist"):
        cells.load(NAME, tmp_path / f"{NAME}.spice")


def test_receiver_netlist_garbled(tmp_path):
    garbled = tmp_path / f"{NAME}.spice"
    garbled.write_text(NETLIST.read_text().replace(".subckt", "subckt"))
    with pytest.raises(cells.CellError, match="holds no subcircuit"):
        cells.load(NAME, garbled)


def test_receiver_set():
    assert SETS["receiver"] == (NAME,)
    assert SOURCES["receiver"] == "extracted-c"
    # the C-only extraction lies apart from the strap designs' RC extraction of the same cell
    assert netlist_path("build", "receiver", NAME) == Path("build") / FOLDERS["extracted-c"] / f"{NAME}.spice"
    assert netlist_path("build", "receiver", NAME) != Path("build") / "extracted" / f"{NAME}.spice"


# decks

def test_static_deck(setup, receiver):
    deck, biases, states = ch.static_deck(setup, receiver)
    lines = deck.text.splitlines()
    assert lines[0] == f"{NAME} capacitance and leakage at {TYPICAL}"
    assert f".include {NETLIST.resolve()}" in lines
    assert f"xcell a vgnd vgnd vpwr vpwr x {NAME}" in lines
    assert "cload x 0 1e-15" in lines
    assert not [line for line in lines if re.search(r"\b(ven|vhold|vcontrol|vsense|shold)\b", line)]
    assert "meas tran charge_a_rise integ i(va) from=2e-09 to=2.2e-08" in lines
    assert biases == {"a": "X free"}
    assert states == {"a0": False, "a1": True}
    assert deck.expects == ["charge_a_rise", "charge_a_fall", "leakage_a0", "leakage_a1", "leakage_a0_tighter",
                            "leakage_a1_tighter"]
    assert lines.count("alter @va[pulse] = [ 1.8 1.8 0 1p 1p 1 2 ]") == 2
    assert lines.count("option abstol=1e-16") == 1 and lines.count("option abstol=1e-17") == 1


def test_combinational_deck(setup, receiver):
    points = [(10e-12, 5e-15, {"rise": 5e-15, "fall": 5e-15})]
    deck = ch.combinational_deck(setup, receiver, points, "hand")
    lines = deck.text.splitlines()
    assert lines[0] == f"{NAME} A to X at {TYPICAL}"
    assert "meas tran delay_0_1 trig v(a) val=0.9 rise=1 targ v(x) val=0.9 rise=1" in lines
    assert "meas tran delay_0_2 trig v(a) val=0.9 fall=1 targ v(x) val=0.9 fall=1" in lines
    assert "meas tran transition_0_1 trig v(x) val=0.36 rise=1 targ v(x) val=1.44 rise=1" in lines
    assert "meas tran transition_0_2 trig v(x) val=1.44 fall=1 targ v(x) val=0.36 fall=1" in lines
    assert lines.count("alter cload = 5e-15") == 2
    assert deck.expects == ["delay_0_1", "delay_0_2", "transition_0_1", "transition_0_2", "supply_0_1",
                            "supply_0_2"]


def test_pinac_deck(setup, receiver):
    bias = ch.capacitance_biases(setup, receiver.function)["a"]
    deck = pinac.deck(setup, receiver, "a", bias, "hand", intervals=4)
    lines = deck.text.splitlines()
    assert lines[0] == f"{NAME} small-signal capacitance of A at {TYPICAL}, a"
    assert "va a 0 dc 0 ac 1" in lines
    assert f"xcell a 0 0 vdd vdd x {NAME}" in lines
    assert [line for line in lines if line.startswith("alter")] == [f"alter va dc = {level:g}"
                                                                    for level in (0, 0.45, 0.9, 1.35, 1.8)]
    assert deck.expects == [f"c_a_{index:03d}" for index in range(5)]


def test_input_bound(receiver):
    assert pinac.bound("A", receiver.drive) == pinac.INPUT_BOUND == 0.1e-15


@pytest.mark.parametrize("error, passed", [(0.0999e-15, True), (0.1001e-15, False), (-0.1001e-15, False)])
def test_input_bound_just_past(error, passed):
    figure = pinac.Figure(NAME, "a", "A", "rise", 2.2e-15 + error, 2.2e-15, 2.2e-15, pinac.INPUT_BOUND)
    assert figure.passed == passed


# readings

def static_values(rise=2.2e-15, fall=2.2e-15, leakage=(1.5e-12, 1.5e-12), tighter=None):
    vdd = 1.8
    tighter = tighter or leakage
    return {"charge_a_rise": -rise * vdd, "charge_a_fall": fall * vdd,
            "leakage_a0": leakage[0], "leakage_a1": leakage[1],
            "leakage_a0_tighter": tighter[0], "leakage_a1_tighter": tighter[1]}


def test_read_static(setup, receiver):
    _, biases, states = ch.static_deck(setup, receiver)
    capacitance, leakage = ch.read_static(setup, receiver, static_values(2.1e-15, 2.3e-15, (1e-12, 2e-12)), biases,
                                          states)
    assert capacitance == {"a": {"rise": near(2.1e-15), "fall": near(2.3e-15)}}
    assert leakage == {"a0": near(1.8e-12), "a1": near(3.6e-12)}
    assert ch.own_of(receiver, capacitance) == {"rise": 0.0, "fall": 0.0}


@pytest.mark.parametrize("factor, passed", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_leakage_agreement_just_past(setup, receiver, factor, passed):
    # the written current against the one at the ten times tighter abstol, in each state
    _, biases, states = ch.static_deck(setup, receiver)
    for state in (0, 1):
        leakage = [1.5e-12, 1.5e-12]
        leakage[state] *= factor
        values = static_values(leakage=tuple(leakage), tighter=(1.5e-12, 1.5e-12))
        if passed:
            ch.read_static(setup, receiver, values, biases, states)
        else:
            with pytest.raises(ch.CharacteriseError, match=f"leakage of state a{state} moves"):
                ch.read_static(setup, receiver, values, biases, states)


@pytest.mark.parametrize("value, passed", [(0.999e-12, True), (1.001e-12, False), (-1e-18, False)])
def test_capacitance_plausible_just_past(setup, receiver, value, passed):
    _, biases, states = ch.static_deck(setup, receiver)
    values = static_values(rise=value)
    if passed:
        ch.read_static(setup, receiver, values, biases, states)
    else:
        with pytest.raises(ch.CharacteriseError, match="a rise capacitance"):
            ch.read_static(setup, receiver, values, biases, states)


def test_read_static_missing_value(setup, receiver):
    _, biases, states = ch.static_deck(setup, receiver)
    values = static_values()
    del values["leakage_a1_tighter"]
    with pytest.raises(KeyError):
        ch.read_static(setup, receiver, values, biases, states)


def test_read_combinational(setup, receiver):
    points = [(10e-12, 5e-15, {"rise": 5e-15, "fall": 5e-15})]
    values = {"delay_0_1": 60e-12, "delay_0_2": 70e-12, "transition_0_1": 40e-12, "transition_0_2": 30e-12,
              "supply_0_1": -30e-15, "supply_0_2": -2e-15}
    reading = ch.read_combinational(setup, receiver, points, values)[0]
    # A rising raises X, so the first step is cell_rise
    assert reading["cell_rise"] == 60e-12 and reading["cell_fall"] == 70e-12
    derate = setup.header.slew_derate
    assert reading["rise_transition"] == near(40e-12 / derate)
    energy = setup.header.energy_scale
    assert reading["rise_power"] == near((30e-15 - 5e-15 * 1.8) * 1.8 / energy)
    assert reading["fall_power"] == near(2e-15 * 1.8 / energy)


# committed grids

GRID = {"netlist": "a" * 64, "decks": "b" * 64, "models": "c" * 64,
        "combinational": {"slews": [1e-11, 2e-11], "loads": [5e-16, 1e-15], "passed": True, "misses": []}}


def test_grid_entry():
    grid = grids.cell_grid("case", NAME, GRID)
    assert grid.capacitance == {} and list(grid.arcs) == ["combinational"]
    written = grids.text("receiver", TYPICAL, {NAME: grid})
    assert "capacitance" not in written and "[cells.sky130_fd_sc_hd__buf_1.enable]" not in written
    assert grids.cell_grid("case", NAME, __import__("tomllib").loads(written)["cells"][NAME]).arcs.keys() == \
        {"combinational"}


@pytest.mark.parametrize("change, reason", [
    ({"rise_capacitance": 1e-15}, "gives rise_capacitance, which X does not have"),
    ({"enable": GRID["combinational"]}, "the receiver has no enable arc"),
    ({"disable": GRID["combinational"]}, "the receiver has no disable arc"),
    ({"combinational": None}, "no combinational grid"),
    ({"combinational": {**GRID["combinational"], "passed": "yes"}}, "no verdict"),
    ({"decks": "b" * 63}, "the decks digest"),
])
def test_grid_entry_garbled(change, reason):
    entry = {key: value for key, value in {**GRID, **change}.items() if value is not None}
    with pytest.raises(grids.GridError, match=reason):
        grids.cell_grid("case", NAME, entry)


def test_three_state_grid_needs_every_arc():
    entry = {**GRID, "rise_capacitance": 1e-15, "fall_capacitance": 1e-15}
    with pytest.raises(grids.GridError, match="no enable grid"):
        grids.cell_grid("case", "sky130_fd_sc_hd__einvn_1", entry)


def test_receiver_templates_digested(setup):
    digests = grids.provenance(NETLIST, setup.models, setup.kit.root, templates=grids.templates(True))
    others = grids.provenance(NETLIST, setup.models, setup.kit.root)
    assert digests["netlist"] == others["netlist"] and digests["decks"] != others["decks"]
    assert grids.templates(False) == grids.TEMPLATES
    assert all((grids.DECKS / name).is_file() for name in grids.RECEIVER_TEMPLATES)


def test_committed_grids():
    for corner in ("tt_025C_1v80", "ss_125C_1v60"):
        file = grids.path("receiver", corner)
        found = grids.read(file, "receiver", corner)
        assert list(found) == [NAME]
        arc = found[NAME].arcs["combinational"]
        assert arc.passed is True and arc.misses == []
        # the refinement starts from the kit's 7 by 7 index, with slews on to 8 ns and a load of none, and only
        # adds points
        assert len(arc.slews) >= 9 and len(arc.loads) >= 8
        assert arc.slews[0] == near(10e-12) and arc.slews[-1] == near(8e-9)
        assert near(1.5e-9) in arc.slews
        assert arc.loads[0] == 0.0 and arc.loads[1] == near(0.5e-15) and arc.loads[-1] == near(130.015e-15)


def test_receiver_grid_reaches_the_slowest_strap(setup, receiver):
    slews, loads, points = ch.grid(setup, receiver, {"rise": 0.0, "fall": 0.0})
    assert slews[-1] == near(ch.RECEIVER_SLEW) and slews[-2] < slews[-1]
    assert loads[0] == 0.0 and len(points) == len(slews) * len(loads)


def test_extended_axis_goes_on_at_its_last_ratio():
    assert ch.extended([1.0, 2.0], 8.0) == [1.0, 2.0, 4.0, 8.0]
    # a last step shorter than a quarter of the one before moves onto the end
    assert ch.extended([1.0, 2.0], 8.5) == [1.0, 2.0, 4.0, 8.5]
    assert ch.extended([1.0, 2.0], 9.5) == [1.0, 2.0, 4.0, 8.0, 9.5]
    assert ch.extended([1.0, 2.0, 9.0], 8.0) == [1.0, 2.0, 9.0]


# the Liberty cell

def receiver_model():
    index = Table([0.01, 0.1], [0.0005, 0.01], [[0.05, 0.1], [0.08, 0.15]])
    energy = Table([0.01, 0.1], [0.0005, 0.01], [[0.005, 0.006], [0.007, 0.008]])
    record = {"unseen": {"passed": True, "points": 1, "tables": {}, "missed": []}}
    return CellModel(cell=NAME, corner=TYPICAL, area=3.7536, function="A", three_state=None, enable=None,
                     capacitance={"A": {"capacitance": 0.00224, "rise_capacitance": 0.00223,
                                        "fall_capacitance": 0.00225}},
                     bias={"A": "X free"}, leakage={"states": {"a0": 0.0027, "a1": 0.0029},
                                                     "when": {"!A": 0.0027, "A": 0.0029}},
                     arcs=[Arc("A", "combinational", "positive_unate",
                               {name: index for name in liberty.DELAY_TABLES},
                               {name: energy for name in liberty.ENERGY_TABLES}, {}, record)],
                     output="X")


def test_liberty_cell(setup):
    text = liberty.library_text("receiver", setup, [receiver_model()])
    group = parse_liberty(text).get_groups("cell")[0]
    assert [pin.args[0] for pin in group.get_groups("pin")] == ["A", "X"]
    a, x = group.get_groups("pin")
    assert float(a["capacitance"]) == 0.00224 and a["direction"] == "input"
    assert x["direction"] == "output" and str(x["function"]).strip('"') == "A"
    assert x["three_state"] is None and x["capacitance"] is None and x["min_capacitance"] is None
    assert float(x["max_capacitance"]) == 0.01
    timing = x.get_groups("timing")
    assert len(timing) == 1 and timing[0]["timing_type"] == "combinational"
    assert timing[0]["timing_sense"] == "positive_unate"
    assert {str(group["when"]).strip('"') for group in group.get_groups("leakage_power")} == {"A", "!A"}
    assert float(group["cell_leakage_power"]) == near(0.0028)
    power = x.get_groups("internal_power")
    assert len(power) == 1 and power[0]["when"] is None
    assert "three_state" not in text and "pin (Z)" not in text


def test_record_round_trip(tmp_path):
    model = receiver_model()
    ch.save({NAME: model}, tmp_path / "receiver.json")
    assert ch.restore(tmp_path / "receiver.json")[NAME].output == "X"
    # a three-state cell's record names no output and reads back with Z
    three_state = CellModel(**{**model.__dict__, "output": "Z"})
    assert "output" not in three_state.to_json()
    ch.save({"einvn": three_state}, tmp_path / "einvn.json")
    assert ch.restore(tmp_path / "einvn.json")["einvn"].output == "Z"


def test_arc_key():
    model = receiver_model()
    assert checks.arc_key(model, model.arcs[0]) == f"arc:{NAME}/{TYPICAL}/A-X/combinational"


def test_judged_without_disable_report():
    model = receiver_model()
    kept, left_out = checks.judged_models({NAME: model}, {})
    assert list(kept) == [NAME] and left_out == []


# one grid point by hand: the record's A to X delays against a deck written here, on the very netlist

def hand_deck(models, netlist, ramp, load, vdd):
    start, settle = 0.1e-9, 3e-9
    fall = start + ramp + settle
    stop = fall + ramp + settle
    return "\n".join([
        "receiver A to X by hand",
        *models,
        f".include {netlist}",
        ".temp 25",
        f"vdd vdd 0 {vdd}",
        f"vin in 0 pwl(0 0 {start:.6e} 0 {start + ramp:.6e} {vdd} {fall:.6e} {vdd} {fall + ramp:.6e} 0)",
        f"xr in 0 0 vdd vdd out {NAME}",
        f"cl out 0 {load:.6e}",
        ".control",
        "set num_threads=1",
        f"tran 0.1p {stop:.6e}",
        f"meas tran rise_delay trig v(in) val={vdd / 2} rise=1 targ v(out) val={vdd / 2} rise=1",
        f"meas tran fall_delay trig v(in) val={vdd / 2} fall=1 targ v(out) val={vdd / 2} fall=1",
        ".endc",
        ".end",
        ""])


@pytest.mark.spice
def test_delay_by_hand(tmp_path):
    netlist = BUILD / "extracted" / "c" / f"{NAME}.spice"
    record = BUILD / "characterise" / f"receiver_{TYPICAL}.json"
    for path in (netlist, record):
        if not path.is_file():
            pytest.fail(f"no {path.relative_to(ROOT)}; make receiver builds it")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    sky130 = kit.open_kit()
    corner = kit.corner(TYPICAL)
    header = kit.header_for(sky130, corner)
    model = ch.restore(record)[NAME]
    arc = model.arcs[0]
    assert (arc.related_pin, arc.timing_type, model.output) == ("A", "combinational", "X")

    # the middle of the table, in the library's units
    rise, fall = arc.tables["cell_rise"], arc.tables["cell_fall"]
    row, column = len(rise.slews) // 2, len(rise.loads) // 2
    slew = rise.slews[row] * header.time_scale
    load = rise.loads[column] * header.capacitance_scale

    # the kit measures slews from 20 to 80 percent, so a full ramp is the slew over 0.6
    assert header.thresholds["slew_lower_threshold_pct_rise"] == 20
    assert header.thresholds["slew_upper_threshold_pct_rise"] == 80
    ramp = slew * header.slew_derate / 0.6
    text = hand_deck(kit.model_lines(sky130, corner.process), netlist.resolve(), ramp, load, corner.vdd)
    (tmp_path / "hand.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=tmp_path, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    found = {}
    for name in ("rise_delay", "fall_delay"):
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", done.stdout, re.MULTILINE)
        assert match, f"{name} is missing from the hand run"
        found[name] = float(match.group(1))
    assert all(math.isfinite(value) and value > 0 for value in found.values())

    # the same netlist and models in two decks agree within 0.1 percent, far inside signoff's 5 percent
    for table, name in ((rise, "rise_delay"), (fall, "fall_delay")):
        written = table.values[row][column] * header.time_scale
        assert written == pytest.approx(found[name], rel=1e-3), (name, written, found[name])

