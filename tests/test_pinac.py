import json
import math
from dataclasses import dataclass

import pytest

from umbrellabus import characterise as ch
from umbrellabus import cli
from umbrellabus import pinac
from umbrellabus.cells import FUNCTIONS
from umbrellabus.pinac import Figure, PinError

FEMTO = 1e-15
PORTS = ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z")


def figure(error, bound=0.1 * FEMTO, coarse_offset=0.0, pin="A", tag="a", edge="rise", cell="cell"):
    ac = 2.0 * FEMTO
    return Figure(cell, tag, pin, edge, ac + error, ac, ac + coarse_offset, bound)


# the bounds

@pytest.mark.parametrize("pin, drive, expected", [("A", 8, 0.1), ("TE_B", 4, 0.1), ("Z", 1, 0.1), ("Z", 8, 0.8)])
def test_bound_per_class(pin, drive, expected):
    assert pinac.bound(pin, drive) == pytest.approx(expected * FEMTO)


@pytest.mark.parametrize("error, passed", [(0.0999, True), (0.1001, False), (-0.0999, True), (-0.1001, False)])
def test_figure_just_inside_and_past_the_bound(error, passed):
    assert figure(error * FEMTO).passed is passed


@pytest.mark.parametrize("offset, resolved", [(0.0099, True), (0.0101, False), (-0.0101, False)])
def test_figure_needs_a_resolved_sweep(offset, resolved):
    found = figure(0.0, coarse_offset=offset * FEMTO)
    assert found.resolved is resolved
    assert found.passed is resolved


# the integral

def test_integral_of_a_line_is_its_mean():
    values = [(1.0 + 0.5 * k / 10) * FEMTO for k in range(11)]
    fine, coarse = pinac.integral(values, 1.8)
    assert fine == pytest.approx(1.25 * FEMTO, rel=1e-12)
    assert coarse == pytest.approx(1.25 * FEMTO, rel=1e-12)


def test_integral_at_two_step_sizes_by_hand():
    # C = V squared on 0 to 1 V: the mean is 1/3, the trapezoid rule gives 0.335 at h = 0.1 and 0.34 at h = 0.2
    values = [(k / 10) ** 2 for k in range(11)]
    fine, coarse = pinac.integral(values, 1.0)
    assert fine == pytest.approx(0.335, rel=1e-12)
    assert coarse == pytest.approx(0.34, rel=1e-12)


@pytest.mark.parametrize("values, says", [
    ([1.0, 2.0], "cannot be integrated"),
    ([1.0, 2.0, 3.0, 4.0], "cannot be integrated"),
    ([1.0, math.nan, 3.0], "not a number"),
])
def test_integral_refuses(values, says):
    with pytest.raises(PinError, match=says):
        pinac.integral(values, 1.8)


def test_read_needs_every_level():
    result = {f"c_a_{k:03d}": 1e-15 for k in range(5)}
    assert pinac.read(result, "a", 4) == [1e-15] * 5
    del result["c_a_003"]
    with pytest.raises(PinError, match="no value c_a_003"):
        pinac.read(result, "a", 4)


# the Liberty values and the verdicts

def record(levels=True):
    pin = {"capacitance": 0.0024, "rise_capacitance": 0.0023, "fall_capacitance": 0.0025}
    z = {"capacitance": 0.0019, "rise_capacitance": 0.0018, "fall_capacitance": 0.0019,
         "rise_capacitance_range": [0.0017, 0.0018], "fall_capacitance_range": [0.0016, 0.0019]}
    if levels:
        z["levels"] = {"z_a_low": {"rise": 0.0018, "fall": 0.0019}, "z_a_high": {"rise": 0.0017, "fall": 0.0016}}
    return ch.CellModel(cell="cell", corner="tt_025C_1v80", area=1.0, function="(!A)", three_state="(TE_B)",
                        enable="TE_B", capacitance={"A": pin, "TE_B": dict(pin, rise_capacitance=0.0031), "Z": z},
                        bias={}, leakage={}, arcs=[])


@pytest.mark.parametrize("tag, rise, fall", [("a", 2.3, 2.5), ("enable", 3.1, 2.5), ("z_a_low", 1.8, 1.9),
                                             ("z_a_high", 1.7, 1.6)])
def test_written_values_per_bias(tag, rise, fall):
    found = pinac.written(record(), tag, 1e-12)
    assert found["rise"] == pytest.approx(rise * FEMTO)
    assert found["fall"] == pytest.approx(fall * FEMTO)


def test_written_needs_the_levels():
    with pytest.raises(PinError, match="no rise and fall capacitance for z_a_high"):
        pinac.written(record(levels=False), "z_a_high", 1e-12)


@pytest.mark.parametrize("first, second", [(0.15, -0.3), (-0.3, 0.15)])
def test_misses_name_the_worst_figure_of_a_pin(first, second):
    figures = [figure(first * FEMTO, edge="rise"), figure(second * FEMTO, edge="fall"),
               figure(0.5 * FEMTO, bound=0.8 * FEMTO, pin="Z", tag="z_a_low")]
    report = pinac.summary(figures)
    assert report["cell"]["passed"] is False
    found = pinac.misses(report, "cell")
    assert list(found) == ["A"]
    assert found["A"]["edge"] == ("fall" if second == -0.3 else "rise")
    assert "a difference of -0.3000 fF past the 0.1 fF bound" in pinac.miss_text(found["A"])


def test_miss_text_of_a_coarse_sweep():
    report = pinac.summary([figure(0.0, coarse_offset=0.02 * FEMTO)])
    assert "too coarse" in pinac.miss_text(pinac.misses(report, "cell")["A"])


def test_load_refuses(tmp_path):
    path = tmp_path / "capacitance.json"
    with pytest.raises(PinError, match="no pin capacitance report"):
        pinac.load(path, ["cell"])
    path.write_text("{garbled")
    with pytest.raises(PinError, match="cannot read"):
        pinac.load(path, ["cell"])
    path.write_text(json.dumps({"other": {"passed": True, "figures": [{}]}}))
    with pytest.raises(PinError, match="no verdict for cell"):
        pinac.load(path, ["cell"])
    path.write_text(json.dumps({"cell": {"passed": True, "figures": []}}))
    with pytest.raises(PinError, match="no figures for cell"):
        pinac.load(path, ["cell"])
    pinac.save(pinac.summary([figure(0.0)]), path)
    assert pinac.load(path, ["cell"])["cell"]["passed"] is True


def test_text_names_the_worst_of_each_class():
    figures = [figure(0.05 * FEMTO), figure(-0.09 * FEMTO, edge="fall"),
               figure(0.6 * FEMTO, bound=0.8 * FEMTO, pin="Z", tag="z_a_high"),
               figure(-0.09 * FEMTO, bound=0.1 * FEMTO, pin="Z", tag="z_a_low", cell="small")]
    lines = pinac.text(figures, "command").splitlines()
    assert lines[-2] == "worst of the inputs: cell A a fall -0.0900 fF, 90 percent of its 0.1 fF bound"
    assert lines[-1] == "worst of the off-state outputs: small Z z_a_low rise -0.0900 fF, 90 percent of its 0.1 fF bound"


# a second calculation: junctions of known law on each pin

@dataclass
class Stand:
    name: str
    netlist: str
    ports: tuple = PORTS
    function: object = FUNCTIONS["einvn"]
    drive: int = 1


def junction_mean(cjo, vj, m, swing):
    # C = cjo / (1 + V/vj)^m under reverse bias, whose charge over the swing has a closed form
    return cjo * vj / (1 - m) * ((1 + swing / vj) ** (1 - m) - 1) / swing


@pytest.mark.spice
def test_sweep_against_junctions_by_hand(tmp_path):
    netlist = tmp_path / "stand.spice"
    netlist.write_text("""* junctions of three sizes, so that a pin or source mixed up shows
.subckt stand A TE_B VGND VNB VPB VPWR Z
da VGND A junction area=2
den VGND TE_B junction area=3
dz VGND Z junction area=5
.model junction d is=1e-20 cjo=1f vj=0.8 m=0.5 fc=0.5
.ends stand
""")
    setup = ch.make_setup("tt_025C_1v80")
    cell = Stand("stand", str(netlist))
    models = {"stand": ch.CellModel(cell="stand", corner="tt_025C_1v80", area=1.0, function="(!A)",
                                    three_state="(TE_B)", enable="TE_B", bias={}, leakage={}, arcs=[],
                                    capacitance={"A": {"rise_capacitance": 0.0, "fall_capacitance": 0.0},
                                                 "TE_B": {"rise_capacitance": 0.0, "fall_capacitance": 0.0},
                                                 "Z": {"levels": {"z_a_low": {"rise": 0.0, "fall": 0.0},
                                                                  "z_a_high": {"rise": 0.0, "fall": 0.0}}}})}
    figures = pinac.run(setup, [cell], models, tmp_path / "run", jobs=1, intervals=36)
    found = {(figure.tag, figure.edge): figure.ac for figure in figures}
    for tag, area in (("a", 2), ("enable", 3), ("z_a_low", 5), ("z_a_high", 5)):
        expected = junction_mean(area * FEMTO, 0.8, 0.5, setup.vdd)
        assert found[(tag, "rise")] == pytest.approx(expected, rel=2e-3), tag


# the off-state table

def test_offstate_text_by_hand():
    levels = {"z_a_low": {"rise": 3.3 * FEMTO, "fall": 3.2 * FEMTO}, "z_a_high": {"rise": 3.0 * FEMTO, "fall": 3.1 * FEMTO}}
    kit = {"z_a_low": {"rise": 1.5 * FEMTO, "fall": 1.6 * FEMTO}, "z_a_high": {"rise": 2.2 * FEMTO, "fall": 2.0 * FEMTO}}
    line = pinac.offstate_text([pinac.OffState("ub_einvn_far_1", levels, "sky130_fd_sc_hd__einvn_1", kit)],
                               "command").splitlines()[-1].split()
    # the largest written value of each cell, whichever level holds it, sets the ratio
    assert line == ["ub_einvn_far_1", "3.300", "3.200", "3.000", "3.100", "sky130_fd_sc_hd__einvn_1", "1.500",
                    "1.600", "2.200", "2.000", "1.50"]
    with pytest.raises(PinError, match="no cells"):
        pinac.offstate_text([], "command")


# the commands on missing inputs

@pytest.mark.parametrize("command", ["check-capacitance", "offstate-table"])
def test_commands_need_the_record(tmp_path, capsys, command):
    assert cli.main([command, "--build", str(tmp_path), "--set", "drawn-ci"]) == 2
    assert "no characterisation record" in capsys.readouterr().err


def test_check_needs_each_named_cell(tmp_path, capsys):
    ch.save({"cell": record()}, tmp_path / "characterise" / "drawn-ci_tt_025C_1v80.json")
    assert cli.main(["check-capacitance", "--build", str(tmp_path), "--set", "drawn-ci", "--cells",
                     "ub_einvn_far_1"]) == 2
    assert "has no model of ub_einvn_far_1" in capsys.readouterr().err


def test_offstate_table_needs_the_kit_netlists(tmp_path, capsys):
    ch.save({"ub_einvn_far_1": record()}, tmp_path / "characterise" / "drawn-ci_tt_025C_1v80.json")
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "ub_einvn_far_1.spice").write_text(
        ".subckt ub_einvn_far_1 A TE_B VGND VNB VPB VPWR Z\n.ends\n")
    assert cli.main(["offstate-table", "--build", str(tmp_path), "--set", "drawn-ci"]) == 2
    assert "no netlist for sky130_fd_sc_hd__einvn_1" in capsys.readouterr().err
