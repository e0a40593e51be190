import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from umbrellabus import characterise as ch
from umbrellabus.straps import commands, compare, designs, spef, stage
from umbrellabus.straps.compare import Row
from umbrellabus.straps.designs import StrapError

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
CASES = ROOT / "tests" / "cases" / "straps"
CELL = CASES / "ub_einvn_close_1.spice"
FAR_X1 = "m2_2000_ub_einvn_far_1_x1"
FAR_X8 = "m2_2000_ub_einvn_far_1_x8"
SEGMENTS = 64


# verdicts

def row(spef_s, reference_s, measure="z_delay", driver=1):
    return Row("m2_2000_ub_einvn_far_1_x8", driver, measure, spef_s, reference_s)


@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_both_limits_fails(sign):
    reference = 2.01e-12 / 0.0501
    found = row(reference * (1 + sign * 0.0501), reference)
    assert found.error_ps == pytest.approx(sign * 2.01, abs=1e-9)
    assert found.error_pct == pytest.approx(sign * 5.01, abs=1e-9)
    assert not found.passed


@pytest.mark.parametrize("sign", [1, -1])
def test_percent_within_limit_passes(sign):
    found = row(100e-12 + sign * 4.99e-12, 100e-12)
    assert found.error_ps == pytest.approx(sign * 4.99, abs=1e-9)
    assert found.passed


@pytest.mark.parametrize("sign", [1, -1])
def test_two_picoseconds_pass_at_any_percent(sign):
    found = row(9e-12 + sign * 1e-12, 9e-12 - sign * 1e-12)
    assert found.error_ps == pytest.approx(sign * 2.0, abs=1e-9)
    assert abs(found.error_pct) > 3 * compare.LIMIT_PCT
    assert found.passed


def test_error_signs():
    slower = row(105e-12, 100e-12)
    assert slower.error_ps == pytest.approx(5.0, abs=1e-9)
    assert slower.error_pct == pytest.approx(5.0, abs=1e-9)
    faster = row(95e-12, 100e-12)
    assert faster.error_ps == pytest.approx(-5.0, abs=1e-9)
    assert faster.error_pct == pytest.approx(-5.0, abs=1e-9)


def test_worst_takes_the_larger_limit_ratio():
    # 10 ps is 1 percent of the first, 3 ps is 10 percent of the second
    long_run = row(1010e-12, 1000e-12, driver=1)
    short_run = row(33e-12, 30e-12, driver=2)
    assert compare.worst([long_run, short_run]) is short_run
    assert compare.worst([short_run, long_run]) is short_run


def test_worst_of_nothing_fails():
    with pytest.raises(StrapError, match="no comparison"):
        compare.worst([])


def test_listed_miss_is_marked():
    missed, matched = row(120e-12, 100e-12, driver=1), row(101e-12, 100e-12, driver=2)
    owner = SimpleNamespace(line=7)
    lines = compare.text([missed, matched], "umbrellabus check-spef", "signoff's flat extraction",
                         [(missed, owner), (matched, None)]).splitlines()
    assert lines[2].endswith("20.00 MISS (listed, line 7)")
    assert lines[3].endswith(" pass")
    assert compare.text([missed], "umbrellabus check-spef", "own").splitlines()[2].endswith(" MISS")


def test_rows_need_both_runs():
    design = designs.design(FAR_X1)
    values = dict.fromkeys(compare.MEASURES, 1e-9)
    found = compare.rows(design, {(FAR_X1, 1, "spef"): values, (FAR_X1, 1, "own"): values}, "own")
    assert [one.measure for one in found] == list(compare.MEASURES)
    with pytest.raises(StrapError, match="no flat run of driver 1"):
        compare.rows(design, {(FAR_X1, 1, "spef"): values, (FAR_X1, 1, "own"): values}, "flat")
    with pytest.raises(StrapError, match="no spef run of driver 1"):
        compare.rows(design, {(FAR_X1, 1, "own"): values}, "own")


def test_key():
    assert compare.key(row(1e-12, 1e-12, "receiver_slew", 3)) == "strap-spef:m2_2000_ub_einvn_far_1_x8/d3/receiver_slew"


# reading and inlining subcircuits

NETLIST = """\
* two cells
.subckt other A Y
R1 A Y 1
.ends
.subckt cell A
+ Z VPWR
X0 Z A VPWR VPWR
+ sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
R1 A
+ n1 10
C1 n1 VGND 1e-15
.ends cell
"""


def hand_netlist(tmp_path, text=NETLIST):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_read_joins_continued_lines(tmp_path):
    found = compare.read_subcircuit(hand_netlist(tmp_path), "cell")
    assert found.ports == ["A", "Z", "VPWR"]
    assert found.elements == [["X0", "Z", "A", "VPWR", "VPWR", "sky130_fd_pr__pfet_01v8_hvt", "w=1", "l=0.15"],
                              ["R1", "A", "n1", "10"], ["C1", "n1", "VGND", "1e-15"]]


def test_read_missing_subcircuit_fails(tmp_path):
    with pytest.raises(StrapError, match="has no whole subcircuit absent"):
        compare.read_subcircuit(hand_netlist(tmp_path), "absent")


def test_read_unended_subcircuit_fails(tmp_path):
    path = hand_netlist(tmp_path, NETLIST.replace(".ends cell\n", ""))
    with pytest.raises(StrapError, match="has no whole subcircuit cell"):
        compare.read_subcircuit(path, "cell")


def test_read_missing_file_fails(tmp_path):
    with pytest.raises(StrapError, match="no extracted netlist of cell"):
        compare.read_subcircuit(tmp_path / "cells.spice", "cell")


def test_read_continuation_first_fails(tmp_path):
    with pytest.raises(StrapError, match="nothing to continue"):
        compare.read_subcircuit(hand_netlist(tmp_path, "+ R1 A Y 1\n" + NETLIST), "cell")


def test_inline_renames_and_maps_ports(tmp_path):
    found = compare.read_subcircuit(hand_netlist(tmp_path), "cell")
    lines, devices = compare.inline(found, "d1_", {"A": "a1", "Z": "d1_Z", "VPWR": "vpwr"})
    assert lines == ["X0d1_ d1_Z a1 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15", "R1d1_ a1 d1_n1 10",
                     "C1d1_ d1_n1 d1_VGND 1e-15"]
    assert devices == [(["Z", "A", "VPWR", "VPWR"], ["d1_Z", "a1", "vpwr", "vpwr"], "sky130_fd_pr__pfet_01v8_hvt")]


def test_inline_unknown_element_fails(tmp_path):
    path = hand_netlist(tmp_path, NETLIST.replace("C1 n1 VGND 1e-15", "L1 n1 VGND 1n"))
    found = compare.read_subcircuit(path, "cell")
    with pytest.raises(StrapError, match="kind L"):
        compare.inline(found, "d1_", {"A": "a1", "Z": "d1_Z", "VPWR": "vpwr"})


def test_inline_missing_port_fails(tmp_path):
    found = compare.read_subcircuit(hand_netlist(tmp_path), "cell")
    with pytest.raises(StrapError, match="no node for the port VPWR"):
        compare.inline(found, "d1_", {"A": "a1", "Z": "d1_Z"})


def inlined_cell():
    found = compare.read_subcircuit(CELL, "ub_einvn_close_1")
    ports = {port: f"{port.lower()}1" for port in found.ports}
    return compare.inline(found, "d1_", ports)[1]


def test_rising_edge_probes_p_devices():
    # X4 pulls Z up and X0 pulls it down
    assert compare.output_nodes(inlined_cell(), "Z", True) == ["d1_Z__label3xt0"]


def test_falling_edge_probes_n_devices():
    assert compare.output_nodes(inlined_cell(), "Z", False) == ["d1_Z__label3xt1"]


def test_gate_nodes():
    assert sorted(compare.gate_nodes(inlined_cell(), "TE_B")) == ["d1_TE_B__label4xt0", "d1_TE_B__label4xt1",
                                                                  "d1_TE_B__label4xt2"]
    assert compare.gate_nodes(inlined_cell(), "Z") == []


# simulations of the built CI designs

def bus_block(text):
    found = re.search(r"^\*D_NET bus .*?^\*END\n", text, re.MULTILINE | re.DOTALL)
    assert found, "the built SPEF has no bus net"
    return found


def exchanged(text, first, second):
    block = bus_block(text)
    swapped = re.sub(rf"\b({re.escape(first)}|{re.escape(second)})(?=\s)",
                     lambda match: second if match.group(1) == first else first, block.group(0))
    return text[:block.start()] + swapped + text[block.end():]


def read_back(view, path):
    return spef.read(path, stage.design_pins(view.design), temperature=spef.NOMINAL)


def spef_builder(view, parasitics):
    return lambda active: compare.spef_circuit(view.design, active, parasitics, view.driver, view.receiver,
                                               view.rising)


def touching(net, pin):
    return sorted((value, second if first == pin else first) for first, second, value in net.resistors
                  if pin in (first, second))


def driver_rows(name, active, results, reference):
    return [Row(name, active, measure, results[(name, active, "spef")][measure],
                results[(name, active, reference)][measure]) for measure in compare.MEASURES]


@pytest.mark.spice
def test_exchanged_pins_miss(tmp_path):
    view = commands.Views(BUILD, FAR_X8)
    text = view.paths.cut(FAR_X8).read_text()
    path = tmp_path / f"{FAR_X8}_exchanged.spef"
    path.write_text(exchanged(text, "d1:Z", "d8:Z"))
    swapped = read_back(view, path)
    built = view.parasitics.nets["bus"]
    net = swapped.nets["bus"]
    for first, second in (("d1:Z", "d8:Z"), ("d8:Z", "d1:Z")):
        assert dict(net.capacitors)[first] == dict(built.capacitors)[second]
        assert touching(net, first) == touching(built, second)
    assert touching(built, "d1:Z") != touching(built, "d8:Z")

    # the own view runs once, with the exchanged SPEF
    setup = ch.make_setup(commands.TYPICAL)
    own = view.own_builder()
    decks = compare.decks(setup, view.design, view.load, {"spef": spef_builder(view, swapped), "own": own}, [1])
    results = compare.run(decks, tmp_path / "exchanged", jobs=2)
    decks = compare.decks(setup, view.design, view.load, {"spef": view.spef_builder}, [1])
    results_built = compare.run(decks, tmp_path / "built", jobs=2)
    results_built[(FAR_X8, 1, "own")] = results[(FAR_X8, 1, "own")]

    missed = driver_rows(FAR_X8, 1, results, "own")
    matched = driver_rows(FAR_X8, 1, results_built, "own")
    assert not all(found.passed for found in missed), compare.text(missed, "exchanged", "own flat extraction")
    assert all(found.passed for found in matched), compare.text(matched, "built", "own flat extraction")


def ladder(text, resistance, capacitance, driver_cell, receiver_cell):
    # pi segments between d1:Z and r:A, half a segment's capacitance at each end
    nodes = ["d1:Z"] + [f"bus:{index}" for index in range(1, SEGMENTS)] + ["r:A"]
    segment_c = capacitance / SEGMENTS * 1e15
    lines = [f"*D_NET bus {capacitance * 1e15:.9g}", "*CONN", f"*I d1:Z O *D {driver_cell}",
             f"*I r:A I *D {receiver_cell}", "*CAP"]
    for index, node in enumerate(nodes, start=1):
        share = segment_c / 2 if node in ("d1:Z", "r:A") else segment_c
        lines.append(f"{index} {node} {share:.9g}")
    lines.append("*RES")
    for index in range(1, SEGMENTS + 1):
        lines.append(f"{index} {nodes[index - 1]} {nodes[index]} {resistance / SEGMENTS:.9g}")
    lines.append("*END")
    block = bus_block(text)
    return text[:block.start()] + "\n".join(lines) + "\n" + text[block.end():]


@pytest.mark.spice
def test_spef_stands_for_distributed_wire(tmp_path):
    view = commands.Views(BUILD, FAR_X1)
    net = view.parasitics.nets["bus"]
    # the built net is one chain from d1:Z over bus:1 to r:A, so its resistance is the sum
    assert net.nodes() == {"d1:Z", "bus:1", "r:A"} and len(net.resistors) == 2
    resistance = sum(value for _, _, value in net.resistors)
    capacitance = sum(value for _, value in net.capacitors)
    path = tmp_path / f"{FAR_X1}_ladder.spef"
    path.write_text(ladder(view.paths.cut(FAR_X1).read_text(), resistance, capacitance, view.design.cell,
                           "sky130_fd_sc_hd__buf_1"))
    distributed = read_back(view, path)
    assert len(distributed.nets["bus"].resistors) == SEGMENTS
    assert sum(value for _, value in distributed.nets["bus"].capacitors) == pytest.approx(capacitance, rel=1e-6)

    # the ladder takes the reference's place in the run
    setup = ch.make_setup(commands.TYPICAL)
    builders = {"spef": view.spef_builder, "own": spef_builder(view, distributed)}
    results = compare.run(compare.decks(setup, view.design, view.load, builders, [1]), tmp_path / "runs", jobs=2)
    rows = {found.measure: found for found in driver_rows(FAR_X1, 1, results, "own")}
    report = compare.text(list(rows.values()), "ladder", f"{SEGMENTS}-segment ladder")
    assert abs(rows["z_delay"].error_pct) <= 2.0, report
    assert abs(rows["receiver_delay"].error_pct) <= 2.0, report


def test_judge_own_misses_fail_and_listed_signoff_misses_stand():
    # a listed miss against signoff's flat netlist stands, whether signoff or the SPEF is at fault
    from umbrellabus.pending import Row
    passing = compare.Row("m2_2000_ub_einvn_far_1_x1", 1, "z_delay", 1.00e-9, 1.01e-9)
    missing = compare.Row("m2_2000_ub_einvn_far_1_x1", 1, "receiver_delay", 1.145e-9, 1.230e-9)
    tool = Row("strap-spef:m2_2000_ub_einvn_far_1_x1/*", "tool: lumped", 3)
    plain = Row("strap-spef:m2_2000_ub_einvn_far_1_x1/*", "not built yet", 3)
    assert compare.judge([passing], [missing], [tool])[0] == 0
    assert compare.judge([passing], [missing], [plain])[0] == 0
    assert compare.judge([passing], [missing], [])[0] == 1
    assert compare.judge([missing], [passing], [tool])[0] == 1
    failed, verdicts = compare.judge([passing], [passing, missing], [tool])
    assert failed == 0 and [owner for _, owner in verdicts] == [tool, tool]
