from pathlib import Path

import numpy as np
import pytest

from umbrellabus import characterise as ch
from umbrellabus import checks
from umbrellabus import cli
from umbrellabus import enablestep
from umbrellabus import netlist as netlistmod
from umbrellabus import spice

from support import near

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt_025C_1v80"
LIMITS = ch.Limits(5.0, 2e-12)


# hand-written waveforms

def falling(points):
    # Z rests at 1.8 V and the enable ramp starts at 50 ps, and the points give the share of the swing covered
    times = np.linspace(0, 400e-12, 4001)
    moments, shares = zip(*points)
    return times, 1.8 - 1.8 * np.interp(times, moments, shares)


def falling_step(plateau, overshoot=0.0, creep=0.01):
    # the step settles by 130 ps and the driving stack takes Z to 0 V from 200 ps
    return falling([(0, 0), (95e-12, 0), (120e-12, plateau + overshoot), (130e-12, plateau),
                    (200e-12, plateau + creep), (300e-12, 1.0), (1, 1.0)])


def height(times, z):
    return enablestep.step_height(times, z, 50e-12, 1.8, 0.0, 0.36)


@pytest.mark.parametrize("plateau, crosses", [(0.19, False), (0.21, True)])
def test_step_just_below_and_just_above_the_slew_threshold(plateau, crosses):
    step = height(*falling_step(plateau))
    assert step.fraction == pytest.approx(plateau, abs=0.002)
    assert (step.fraction >= 0.2) is crosses


@pytest.mark.parametrize("plateau, crosses", [(0.185, False), (0.195, True)])
def test_a_peak_before_the_plateau_is_the_step(plateau, crosses):
    # the slew measurement starts at the first crossing, so a peak of 0.01 above the plateau counts
    step = height(*falling_step(plateau, overshoot=0.01))
    assert step.fraction == pytest.approx(plateau + 0.01, abs=0.002)
    assert step.time == pytest.approx(120e-12, abs=1e-12)
    assert (step.fraction >= 0.2) is crosses


def test_a_plateau_that_still_creeps_is_a_shoulder():
    # Z covers 0.0076 of the swing per ps in the step, 0.00025 on the plateau and 0.0079 on the main edge
    step = height(*falling([(0, 0), (95e-12, 0), (120e-12, 0.19), (200e-12, 0.21), (300e-12, 1.0), (1, 1.0)]))
    assert 0.19 <= step.fraction <= 0.21
    assert 120e-12 <= step.time <= 200e-12


def test_a_slowing_edge_without_a_plateau_has_no_step():
    # the speed halves once but never doubles again, which is the tail of an edge and not a step
    step = height(*falling([(0, 0), (95e-12, 0), (200e-12, 0.6), (400e-12, 0.9), (1, 0.9)]))
    assert step.fraction == 0.0


def test_a_rising_step_reads_the_same_way():
    times, z = falling_step(0.21)
    step = enablestep.step_height(times, 1.8 - z, 50e-12, 0.0, 1.8, 1.44)
    assert step.fraction == pytest.approx(0.21, abs=0.002)


def test_a_smooth_edge_has_no_step():
    # an edge whose speed rises once and falls once, as where the enable pin drives the stack that pulls Z
    times = np.linspace(0, 400e-12, 4001)
    shares = 1 / (1 + np.exp(-(times - 200e-12) / 20e-12))
    assert height(times, 1.8 - 1.8 * shares).fraction == 0.0


def test_a_step_away_from_the_new_level_reads_negative():
    times, z = falling([(0, 0), (80e-12, 0), (100e-12, -0.05), (120e-12, -0.04), (250e-12, 1.0), (1, 1.0)])
    step = height(times, z)
    assert step.fraction == pytest.approx(-0.05, abs=0.002)
    assert step.fraction < 0.2


def test_z_that_never_reaches_its_far_threshold_fails():
    times, z = falling([(0, 0), (120e-12, 0.5), (1, 0.5)])
    with pytest.raises(enablestep.StepError, match="never passes"):
        height(times, z)


def test_z_past_its_far_threshold_at_the_ramp_start_fails():
    times, z = falling([(0, 0), (20e-12, 1.0), (1, 1.0)])
    with pytest.raises(enablestep.StepError, match="when the enable ramp starts"):
        height(times, z)


# waveform files

def test_waveform_with_a_missing_probe_column_fails(tmp_path):
    file = tmp_path / "0_fall.txt"
    np.savetxt(file, np.column_stack([np.linspace(0, 1, 5)] * 6))
    with pytest.raises(enablestep.StepError, match="expected 8 columns"):
        enablestep.read_waveform(file, ["z", "te_b", "pull_up_middle", "pull_down_middle"])


def test_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(enablestep.StepError, match="no waveform"):
        enablestep.read_waveform(tmp_path / "none.txt", ["z"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1.8\n1e-12 not-a-number\n2e-12 1.7\n")
    with pytest.raises(enablestep.StepError, match="cannot read"):
        enablestep.read_waveform(garbled, ["z"])
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("0 1.8\n2e-12 1.7\n1e-12 1.6\n")
    with pytest.raises(enablestep.StepError, match="runs back"):
        enablestep.read_waveform(backwards, ["z"])


def test_a_cell_without_a_middle_net_fails(tmp_path):
    netlist = tmp_path / "flat.spice"
    netlist.write_text(".subckt flat A TE_B VGND VNB VPB VPWR Z\n"
                       "Xp Z A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
                       "Xn Z A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends flat\n")
    with pytest.raises(netlistmod.StackError, match="no series device"):
        netlistmod.middle_nets(netlist.read_text(), "flat")


def test_middle_nets_of_a_close_cell():
    text = (ROOT / "cells" / "ub_einvn_close_4.spice").read_text()
    middles = netlistmod.middle_nets(text, "ub_einvn_close_4")
    assert middles == {"pull_up": [f"pull_up_{index}" for index in range(4)],
                       "pull_down": [f"pull_down_{index}" for index in range(4)]}


# crossing load

def falling_as_one_over(charge, own):
    return lambda load: charge / (load + own)


def test_crossing_load_of_a_one_over_load_step():
    # the step 1 fC over (C + 1 fF) reaches 0.2 at C = 4 fF
    search = enablestep.crossing_load(falling_as_one_over(1e-15, 1e-15), 1e-15, 0.2)
    assert search.crossing == pytest.approx(4e-15, rel=2e-3)
    assert len(search.samples) == 1 + 2 + enablestep.HALVINGS


@pytest.mark.parametrize("lightest, expected", [(4.02e-15, None), (3.98e-15, 4e-15)])
def test_crossing_just_either_side_of_the_lightest_load(lightest, expected):
    search = enablestep.crossing_load(falling_as_one_over(1e-15, 1e-15), lightest, 0.2)
    if expected is None:
        assert search.crossing is None
        assert len(search.samples) == 1
    else:
        assert search.crossing == pytest.approx(expected, rel=2e-3)


def test_a_step_that_never_falls_below_the_threshold_fails():
    with pytest.raises(enablestep.StepError, match="still reaches"):
        enablestep.crossing_load(lambda load: 0.3, 1e-15, 0.2)


@pytest.mark.parametrize("lightest", [0.0, -1e-15, float("nan")])
def test_a_lightest_load_that_is_no_capacitance_fails(lightest):
    with pytest.raises(enablestep.StepError, match="not a capacitance"):
        enablestep.crossing_load(lambda load: 0.1, lightest, 0.2)


def test_a_step_that_is_not_finite_fails():
    with pytest.raises(enablestep.StepError, match="not finite"):
        enablestep.crossing_load(lambda load: float("nan"), 1e-15, 0.2)


# the domain rule

@pytest.mark.parametrize("crossings", [[3e-15, None, 5e-15, 2e-15], [2e-15, 5e-15, None, 3e-15]])
def test_first_index_takes_the_largest_crossing_over_the_slews(crossings):
    first, crossing = enablestep.first_index(crossings, 1.5e-15, factor=1.5)
    assert crossing == near(5e-15)
    assert first == near(7.5e-15)


def test_no_crossing_leaves_the_grid_whole():
    assert enablestep.first_index([None, None], 1.5e-15) == (None, None)


@pytest.mark.parametrize("grid_first, domain", [(7.49e-15, True), (7.51e-15, False)])
def test_a_first_index_below_the_grid_leaves_it_whole(grid_first, domain):
    first, crossing = enablestep.first_index([5e-15], grid_first, factor=1.5)
    assert crossing == near(5e-15)
    assert (first is not None) is domain


def test_a_crossing_that_is_no_capacitance_fails():
    with pytest.raises(enablestep.StepError, match="not a capacitance"):
        enablestep.first_index([2e-15, -1e-15], 1e-15)


def test_stepping_edge_and_stack_follow_the_enable_sense():
    functions = {name: cli.cellsmod.FUNCTIONS[name] for name in ("einvn", "einvp", "ebufn")}
    assert {name: enablestep.stepping_edge(function) for name, function in functions.items()} == \
        {"einvn": "fall", "einvp": "rise", "ebufn": "fall"}
    assert {name: enablestep.stepping_stack(function) for name, function in functions.items()} == \
        {"einvn": "pull_up", "einvp": "pull_down", "ebufn": "pull_up"}


# loads of the grid and below the first index

def test_first_index_placed_in_the_grid_drops_a_load_just_above_it():
    loads = [1e-15, 2e-15, 3.02e-15, 3.04e-15, 8e-15]
    light, domain = ch.place_first(loads, 3e-15)
    assert light == [1e-15, 2e-15]
    assert domain == [3e-15, 3.04e-15, 8e-15]


def test_a_first_index_off_the_committed_grid_fails():
    with pytest.raises(ch.CharacteriseError, match="not a load of the grid"):
        ch.split_loads([1e-15, 2e-15, 4e-15], 3e-15)
    assert ch.split_loads([1e-15, 2e-15, 4e-15], 2e-15) == ([1e-15], [2e-15, 4e-15])


def test_error_below_the_first_index_against_a_hand_extension():
    # corners all differ, and the written table starts at the third load
    slews = [10e-12, 100e-12]
    loads = [1e-15, 2e-15, 3e-15, 5e-15]
    table = np.array([[40e-12, 30e-12, 20e-12, 30e-12], [60e-12, 52e-12, 44e-12, 60e-12]])
    values = {name: table for name in ch.JUDGED["enable"]}
    below = ch.below_domain(slews, loads[:2], loads[2:], values, ch.JUDGED["enable"], LIMITS)

    # by hand the first row extends to 20 - 5 = 15 ps at 2 fF and 10 ps at 1 fF, the second to 40 and 36 ps
    assert below["points"] == 4
    assert below["misses"] == 4 * 4
    worst = below["worst"]
    assert (worst["slew"], worst["load"]) == (10e-12, 1e-15)
    assert worst["model"] == near(10e-12)
    assert worst["reference"] == near(40e-12)


def test_below_first_index_names_the_arc_and_fails_without_a_record():
    model = ch.CellModel("ub_einvn_close_1", CORNER, 0.0, "!A", "TE_B", "TE_B", {}, {}, {}, [
        ch.Arc("TE_B", "three_state_enable", "negative_unate", {}, {}, {}, {
            "domain": {"first": 4.9e-15, "below": {"points": 4, "misses": 3, "worst": {
                "table": "fall_transition", "slew": 10e-12, "load": 1.5e-15, "model": 20e-12, "reference": 30e-12,
                "percent": 33.3}}}})])
    found = checks.below_first_index({"ub_einvn_close_1": model})
    assert found[0][0] == "arc:ub_einvn_close_1/tt_025C_1v80/TE_B-Z/three_state_enable/below-first-index"
    assert "3 of 16 table points" in found[0][1] and "-10.00 ps" in found[0][1]
    del model.arcs[0].checks["domain"]["below"]
    with pytest.raises(checks.ChecksError, match="no record of the loads below"):
        checks.below_first_index({"ub_einvn_close_1": model})


# the internal state at the enable edge

def readings(delays):
    return [{"cell_rise": rise, "cell_fall": fall} for rise, fall in delays]


@pytest.mark.parametrize("first, second, slowest", [(5e-12, 1e-12, "reversed"), (1e-12, 5e-12, "reclaimed"),
                                                    (-1e-12, -2e-12, "settled")])
def test_slowest_state_by_median_in_both_orders(first, second, slowest):
    cell = cli.load_cell("build", "plain", "ub_einvn_close_1")
    base = [(100e-12, 100e-12)] * 3
    found = {("ub_einvn_close_1", "settled"): readings(base),
             ("ub_einvn_close_1", "reversed"): readings([(100e-12 + first, 100e-12 + first)] * 3),
             ("ub_einvn_close_1", "reclaimed"): readings([(100e-12 + second, 100e-12 + second)] * 3)}
    rows = enablestep.state_rows([cell], found)
    assert {row.slower for row in rows} == {slowest}
    assert bool(enablestep.state_mismatches(rows)) is (slowest != "reversed")


# ngspice

@pytest.fixture(scope="module")
def setup():
    return ch.make_setup(CORNER)


def own_of(setup, cell, folder):
    return ch.measure_owns(setup, [cell], folder, jobs=1)[cell.name]


@pytest.mark.spice
def test_gate_step_against_a_hand_calculation(setup, tmp_path):
    cell = cli.load_cell("build", "plain", "ub_einvn_close_1")
    own = own_of(setup, cell, tmp_path / "static")
    external = 10e-15
    prober = enablestep.Prober(setup, cell, own, tmp_path / "step")
    measured = prober.step("settled", False, 10e-12, external + own["fall"], pinned=True).fraction * setup.vdd
    whole = prober.step("settled", False, 10e-12, external + own["fall"]).fraction * setup.vdd

    # the enable pfet next to Z at its on bias, read from ngspice's operating point
    device = "@m.xcell.xpull_up_enable0.msky130_fd_pr__pfet_01v8_hvt"
    names = {"drain_overlap": "cgdo", "source_overlap": "cgso", "drain_channel": "cgd", "source_channel": "cgs",
             "threshold": "vth"}
    deck = spice.Deck("op", ch.deck_text(setup, cell, "ub_einvn_close_1 enable pfet capacitances", [
        "alter @va[pulse] = [ 1.8 1.8 0 1p 1p 1 2 ]", "alter @ven[pulse] = [ 0 0 0 1p 1p 1 2 ]",
        "alter @vhold[pulse] = [ 1.8 1.8 0 1p 1p 1 2 ]", "alter @vcontrol[pulse] = [ 1.8 1.8 0 1p 1p 1 2 ]", "op"]
        + [f"let {name} = {device}[{parameter}]" for name, parameter in names.items()]
        + [f"print {' '.join(names)}"]), list(names))
    found = spice.run(deck, tmp_path / "op")
    total = external + own["fall"]

    # an overlap couples the whole gate swing, a channel share only the swing past threshold
    def coupled(side):
        return (found[f"{side}_overlap"] * setup.vdd
                + abs(found[f"{side}_channel"]) * (setup.vdd - found["threshold"]))

    # the pinned run keeps only Z's side, and the whole step takes the middle node's side as well
    assert 0.03 < coupled("drain") / total < 0.12
    assert measured == pytest.approx(coupled("drain") / total, rel=0.25)
    assert whole == pytest.approx((coupled("drain") + coupled("source")) / total, rel=0.25)


@pytest.mark.spice
def test_characterised_state_is_the_slower_on_a_close_and_a_far_cell(setup, tmp_path):
    cells = [cli.load_cell("build", "plain", name) for name in ("ub_einvn_close_1", "ub_einvn_far_1")]
    owns = {cell.name: own_of(setup, cell, tmp_path / f"{cell.name}.static") for cell in cells}
    grid = ch.gridsmod.ArcGrid([10e-12, 100e-12], [4e-15, 20e-15])
    grids = {cell.name: ch.gridsmod.CellGrid(cell.name, {}, {}, {"enable": grid}) for cell in cells}
    found = enablestep.state_runs(setup, cells, owns, grids, tmp_path / "runs", jobs=1)
    rows = enablestep.state_rows(cells, found)
    assert enablestep.state_mismatches(rows) == []
    assert {row.slower for row in rows if row.cell == "ub_einvn_close_1"} == {"reversed"}
    assert {row.slower for row in rows if row.cell == "ub_einvn_far_1"} == {"settled"}


@pytest.mark.parametrize("crossing, fails", [(4.02e-15, True), (3.98e-15, False)])
def test_committed_run_fails_when_the_crossing_lies_above_the_first_index(monkeypatch, tmp_path, crossing, fails):
    cell = cli.load_cell("build", "plain", "ub_einvn_close_1")
    committed = ch.gridsmod.ArcGrid([10e-12, 100e-12], [1.5e-15, 4e-15, 9e-15], True, [], 4e-15)
    monkeypatch.setattr(ch, "step_domain", lambda *args: {"first": None, "crossing": crossing, "factor": 1.5,
                                                          "crossings": [["settled", 10e-12, crossing]]})

    class Reached(Exception):
        pass

    def stop(*args):
        raise Reached

    monkeypatch.setattr(ch, "on_grid", stop)
    with pytest.raises(ch.CharacteriseError if fails else Reached, match="above the written first index" if fails
                       else None):
        ch.measure_arc(None, cell, "enable", {"rise": 1e-15, "fall": 1e-15}, tmp_path, LIMITS, committed)


def test_a_first_index_on_another_arc_of_the_committed_grid_fails(tmp_path):
    cell = cli.load_cell("build", "plain", "ub_einvn_close_1")
    committed = ch.gridsmod.ArcGrid([10e-12, 100e-12], [1.5e-15, 4e-15, 9e-15], True, [], 4e-15)
    with pytest.raises(ch.CharacteriseError, match="only a close cell's enable arc"):
        ch.measure_arc(None, cell, "combinational", {"rise": 1e-15, "fall": 1e-15}, tmp_path, LIMITS, committed)


def test_built_library_writes_each_close_enable_arc_from_its_committed_first_index():
    from liberty.parser import parse_liberty

    library = ROOT / "build" / "lib" / f"plain-ci_{CORNER}.lib"
    assert library.is_file(), f"no {library}; make liberty SET=plain-ci builds it"
    grids = ch.gridsmod.read(ch.gridsmod.path("plain-ci", CORNER), "plain-ci", CORNER)
    parsed = parse_liberty(library.read_text())
    scale = 1e-12
    checked = 0
    for cell in parsed.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        first = grids[name].arcs["enable"].first
        pin = cell.get_groups("pin", "Z")[0]
        if "_close_" not in name:
            assert first is None and pin["min_capacitance"] is None
            continue
        assert first is not None, f"{name} has no first index in its committed grid"
        assert float(pin["min_capacitance"]) * scale == pytest.approx(first, rel=1e-6)
        for timing in pin.get_groups("timing"):
            loads = timing.get_groups("cell_rise")[0].get_array("index_2")[0] * scale
            if str(timing["timing_type"]) == "three_state_enable":
                assert loads[0] == pytest.approx(first, rel=1e-6)
            else:
                assert loads[0] < first
        checked += 1
    assert checked == 5


# the release path of a close cell's enable arc

class Smooth:
    # delays and slews straight in load and in slew, so every table interpolates exactly and extends exactly
    def __init__(self, setup, cell, kind, own, run_root):
        self.seconds = 0.0

    def __call__(self, pairs):
        return [{"rest": 0.0, "cell_rise": 20e-12 + 0.3 * slew + 2e3 * load,
                 "cell_fall": 15e-12 + 0.2 * slew + 1.5e3 * load, "rise_transition": 10e-12 + 0.1 * slew + 4e3 * load,
                 "fall_transition": 8e-12 + 0.05 * slew + 3e3 * load, "rise_power": 1.0 + load * 1e14,
                 "fall_power": 2.0 + load * 1e14} for slew, load in pairs]


@pytest.fixture
def released(monkeypatch):
    slews, loads = [10e-12, 50e-12, 200e-12], [1.5e-15, 2.5e-15, 4e-15, 8e-15, 16e-15]
    monkeypatch.setattr(ch, "grid", lambda setup, cell, own: (slews, loads, None))
    monkeypatch.setattr(ch, "Simulator", Smooth)
    calls = []

    def domain(crossing, added_crossing=None):
        def step_domain(setup, cell, chosen, own, run_root, first_grid_load):
            calls.append(list(chosen))
            found = crossing if len(calls) == 1 else added_crossing
            first = None if found is None or 1.5 * found <= first_grid_load else 1.5 * found
            return {"first": first, "crossing": found, "factor": 1.5, "runs": 10 * len(chosen), "seconds": 1.0,
                    "crossings": [["settled", slew, found] for slew in chosen]}
        monkeypatch.setattr(ch, "step_domain", step_domain)
        return calls
    return domain


def test_release_places_the_first_index_and_keeps_the_light_loads(released, tmp_path):
    calls = released(2e-15)
    cell = cli.load_cell("build", "plain", "ub_einvn_close_1")
    result, record = ch.measure_arc(None, cell, "enable", {"rise": 1e-15, "fall": 1e-15}, tmp_path, LIMITS)
    assert calls == [[10e-12, 50e-12, 200e-12]]
    assert result.loads == pytest.approx([1.5e-15, 2.5e-15, 3e-15, 4e-15, 8e-15, 16e-15], rel=1e-12, abs=0)
    assert record["domain"]["first"] == near(3e-15)
    assert record["domain"]["below"]["points"] == 3 * 2
    assert record["domain"]["below"]["misses"] == 0
    assert record["step"]["runs"] == 30
    assert record["unseen"]["passed"]


def test_release_without_a_crossing_keeps_the_whole_grid(released, tmp_path):
    released(None)
    cell = cli.load_cell("build", "plain", "ub_einvn_close_1")
    result, record = ch.measure_arc(None, cell, "enable", {"rise": 1e-15, "fall": 1e-15}, tmp_path, LIMITS)
    assert result.loads == [1.5e-15, 2.5e-15, 4e-15, 8e-15, 16e-15]
    assert "domain" not in record
    assert record["step"]["crossing"] is None


def refined_with(slew):
    original = ch.refine.refine

    def refine(slews, loads, simulate, judged, *args, **kwargs):
        found = original(slews, loads, simulate, judged, *args, **kwargs)
        chosen = sorted(found.slews + [slew])
        readings = simulate([(each, load) for each in chosen for load in found.loads])
        values = {name: np.array([[readings[row * len(found.loads) + column][name]
                                   for column in range(len(found.loads))] for row in range(len(chosen))])
                  for name in readings[0]}
        return ch.refine.Refinement(chosen, found.loads, values, found.record)
    return refine


@pytest.mark.parametrize("added, fails", [(2.01e-15, True), (1.99e-15, False)])
def test_a_slew_that_refinement_adds_must_not_cross_higher(released, monkeypatch, tmp_path, added, fails):
    calls = released(2e-15, added)
    monkeypatch.setattr(ch.refine, "refine", refined_with(30e-12))
    cell = cli.load_cell("build", "plain", "ub_einvn_close_1")
    own = {"rise": 1e-15, "fall": 1e-15}
    if fails:
        with pytest.raises(ch.CharacteriseError, match="at a slew that refinement added"):
            ch.measure_arc(None, cell, "enable", own, tmp_path, LIMITS)
        return
    result, record = ch.measure_arc(None, cell, "enable", own, tmp_path, LIMITS)
    assert calls[1] == [30e-12]
    assert record["step"]["runs"] == 40
    assert len(record["step"]["crossings"]) == 4
    assert result.slews == [10e-12, 30e-12, 50e-12, 200e-12]


def test_step_table_prints_millivolts_and_the_node_level():
    rows = [enablestep.Row("ub_einvn_close_1", "close", "reclaimed", "fall", 10e-12, 1.49e-15, 0.613, 0.25, 0.2,
                           3.3e-15, 12),
            enablestep.Row("ub_einvn_far_1", "far", "settled", "rise", 10e-12, 2.73e-15, 1.8, -0.01, None, None, 3)]
    lines = enablestep.text(rows, 1.8, "umbrellabus enable-step --set plain").splitlines()
    assert lines[2].split() == ["ub_einvn_close_1", "reclaimed", "fall", "10", "1.49", "0.613", "450.0", "360.0",
                                "90.0", "3.3"]
    assert lines[3].split()[-4:] == ["-18.0", "-", "-", "none"]
