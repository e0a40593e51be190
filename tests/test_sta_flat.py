import re
import shutil
from pathlib import Path

import pytest

from umbrellabus.spice import SpiceError
from umbrellabus.sta import flat, views
from umbrellabus.sta.flat import Row
from umbrellabus.sta.playback import PlaybackError
from umbrellabus.straps import spef, stage
from umbrellabus.straps.designs import RECEIVER, design

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
PWL = """* Path from A1 ^ to X v
.include "models.sp"
.include "path_0.01.sp_1.subckt"
.tran 1e-13 1.4e-09

v1 A1 0 pwl(
+0.000e+00 0.000e+00
+1.667e-11 1.800e+00
+1.397e-09 1.800e+00
+)
"""


# verdicts

def row(playback_s, flat_s):
    return Row("fall", "arrival", playback_s, flat_s)


@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_one_percent_fails(sign):
    # at 100 ps one percent is a picosecond, so the percent bound decides
    reference = 100e-12
    assert not row(reference * (1 + sign * 0.0101), reference).passed
    assert row(reference * (1 + sign * 0.0099), reference).passed


@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_half_a_picosecond_fails(sign):
    # at 20 ps half a picosecond is 2.5 percent, so the time bound decides
    reference = 20e-12
    assert not row(reference + sign * 0.501e-12, reference).passed
    assert row(reference + sign * 0.499e-12, reference).passed


def figures(scale=1.0):
    return {name: (index + 1) * 1e-10 * scale for index, name in enumerate(flat.MEASURES)}


def test_rows_follow_the_measures():
    found = flat.rows("rise", figures(1.001), figures())
    assert [entry.measure for entry in found] == list(flat.MEASURES)
    assert all(entry.passed and entry.edge == "rise" for entry in found)
    assert flat.failed(flat.rows("rise", figures(1.02), figures())) == len(flat.MEASURES)


@pytest.mark.parametrize("side", [0, 1])
def test_rows_without_a_measure_fail(side):
    pair = [figures(), figures()]
    del pair[side]["receiver_delay"]
    with pytest.raises(PlaybackError, match="receiver_delay"):
        flat.rows("fall", *pair)


def test_receiver_input_delay_is_the_driver_and_wire_delays():
    readings = {name: 1e-12 for name in ("z_transition", "receiver_input_transition", "receiver_delay",
                                         "receiver_transition", "arrival")}
    readings.update(z_delay=200e-12, wire_delay=5e-12)
    assert flat.playback_figures(readings)["receiver_input_delay"] == pytest.approx(205e-12, rel=1e-12, abs=0)
    del readings["wire_delay"]
    with pytest.raises(PlaybackError, match="wire_delay"):
        flat.playback_figures(readings)


def test_flat_transitions_take_the_derate():
    values = figures()
    found = flat.flat_figures(values, 0.5)
    assert found["receiver_transition"] == 2 * values["receiver_transition"]
    assert found["arrival"] == values["arrival"]
    del values["arrival"]
    with pytest.raises(PlaybackError, match="arrival"):
        flat.flat_figures(values, 1.0)


def test_table():
    found = [row(101.5e-12, 100e-12), row(100.5e-12, 100e-12)]
    lines = flat.text(found, 10e-12).splitlines()
    assert "limit 1 percent or 0.5 ps" in lines[0] and "10 ps" in lines[0]
    assert lines[2].endswith("MISS") and lines[3].endswith("pass")


# inputs from write_path_spice and the playback

def test_source_keeps_the_written_points(tmp_path):
    path = tmp_path / "path.sp"
    path.write_text(PWL)
    assert flat.source_of(path, 1, "rise").splitlines() == [
        "va1 a1 0 pwl(", "+0.000e+00 0.000e+00", "+1.667e-11 1.800e+00", "+1.397e-09 1.800e+00", "+)"]


@pytest.mark.parametrize("old, new, reason", [
    ("v1 A1 0 pwl(", "v1 A2 0 pwl(", "0 sources on A1"),
    ("+)\n", "+)\nv2 A1 0 0\n", "2 sources on A1"),
    ("v1 A1 0 pwl(", "v1 A1 0 0", "not a PWL"),
    ("+)\n", "\n", "not closed"),
    ("+1.667e-11 1.800e+00", "+1.667e-11 1.8O0e+00", "cannot read the PWL point"),
    ("+1.667e-11 1.800e+00", "+1.667e-11 1.800e+00 2", "not a time and a voltage"),
])
def test_garbled_source_fails(tmp_path, old, new, reason):
    path = tmp_path / "path.sp"
    path.write_text(PWL.replace(old, new))
    with pytest.raises(PlaybackError, match=reason):
        flat.source_of(path, 1, "rise")


def test_source_of_the_other_edge_fails(tmp_path):
    path = tmp_path / "path.sp"
    path.write_text(PWL)
    with pytest.raises(PlaybackError, match="not a fall"):
        flat.source_of(path, 1, "fall")


@pytest.mark.parametrize("count", [0, 2])
def test_transient_needs_one_line(count):
    text = "\n".join(["* deck", ".control"] + ["tran 5e-13 1.4e-09 0 5e-12"] * count + [".endc"])
    with pytest.raises(PlaybackError, match=f"{count} tran lines"):
        flat.transient_of(text)
    assert flat.transient_of("tran 5e-13 1.4e-09 0 5e-12\n") == ("5e-13", "1.4e-09", "5e-12")


def test_receiver_gates_behind_resistance_fail(tmp_path):
    path = tmp_path / "receiver.spice"
    path.write_text(f".subckt {RECEIVER} A VGND VNB VPB VPWR X\n"
                    "X0 VPWR A__poly a_27_47 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15\n"
                    "R0 A A__poly 150\n"
                    f".ends {RECEIVER}\n")
    with pytest.raises(PlaybackError, match="A__poly"):
        flat.gated_at_pin(path)


def test_built_receiver_is_gated_at_its_pin():
    flat.gated_at_pin(BUILD / "extracted" / f"{RECEIVER}.spice")


def test_missing_flat_extraction_fails(tmp_path):
    with pytest.raises(PlaybackError, match="flat.ext"):
        flat.own_circuit(tmp_path, design(flat.DESIGN), flat.ACTIVE)


def test_missing_node_records_fail(tmp_path):
    built = stage.Paths(BUILD).rc(flat.DESIGN)
    folder = stage.Paths(tmp_path).rc(flat.DESIGN)
    folder.mkdir(parents=True)
    for name in ("flat.ext", "flat.spice"):
        shutil.copy(built / name, folder / name)
    with pytest.raises(PlaybackError, match="flat.res.ext"):
        flat.own_circuit(tmp_path, design(flat.DESIGN), flat.ACTIVE)


# planted faults on copies of the assembled deck

@pytest.fixture(scope="module")
def played(tmp_path_factory):
    chosen = flat.setting(BUILD)
    return chosen, {result.view.edge: result for result in flat.played(chosen, tmp_path_factory.mktemp("flat"))}


def caught(clean, planted):
    # a measure that agrees in the clean run and misses with the fault in
    return [entry.measure for entry, fault in zip(clean, planted) if entry.passed and not fault.passed]


def planted_rows(chosen, result, text, folder):
    found = flat.measure_playback(text, chosen.context.setup, folder)
    return flat.rows(result.view.edge, found, result.flat)


def parked_node(chosen, view, number):
    bounds = views.liberty_range(chosen.context.library, chosen.design.cell, view.edge)
    written = views.write(view, chosen.design, chosen.parasitics, chosen.context.model, bounds, spef.NOMINAL)
    node, capacitance = written.parked[number]
    return node.replace(":", "_"), capacitance


# a listed miss (signoff/pending row playback-flat:m1_200_ub_einvn_close_1_x8/d1): the receiver of Magic's
# whole-design extraction carries more capacitance on X than its own extraction, so the figures at X differ
@pytest.mark.xfail(strict=True, reason="listed miss playback-flat:m1_200_ub_einvn_close_1_x8/d1")
@pytest.mark.spice
def test_clean_playback_agrees(played):
    chosen, results = played
    found = [entry for result in results.values() for entry in result.rows]
    assert flat.failed(found) == 0, flat.text(found, chosen.slew)


@pytest.mark.spice
def test_rerun_of_the_clean_deck_gives_the_same_figures(played, tmp_path):
    chosen, results = played
    result = results["fall"]
    assert flat.measure_playback(result.playback_text, chosen.context.setup, tmp_path / "run") == result.playback


@pytest.mark.spice
@pytest.mark.parametrize("edge", views.EDGES)
def test_parked_driver_counted_twice_is_caught(played, tmp_path, edge):
    chosen, results = played
    result = results[edge]
    node, capacitance = parked_node(chosen, result.view, 2)
    head = re.search(r"^xpark2 .*$", result.playback_text, re.MULTILINE)
    assert head and head.group(0).split()[-2] == node
    text = (result.playback_text[:head.end()] + f"\ncpark2_twice {node} 0 {capacitance:.6g}" +
            result.playback_text[head.end():])
    planted = planted_rows(chosen, result, text, tmp_path / "run")
    assert caught(result.rows, planted), flat.text(result.rows + planted, chosen.slew)


@pytest.mark.spice
def test_stub_file_left_in_fails_the_run(played, tmp_path):
    # ngspice keeps the first of two subcircuits of one name, so stubs ahead of the netlists silence the path
    chosen, results = played
    result = results["fall"]
    first = re.search(r"^\.include .*\.spice$", result.playback_text, re.MULTILINE)
    stubs = (result.folder / "stubs.sp").read_text()
    text = result.playback_text[:first.start()] + stubs + "\n" + result.playback_text[first.start():]
    with pytest.raises(SpiceError):
        flat.measure_playback(text, chosen.context.setup, tmp_path / "run")
    assert f"redefinition of .subckt {RECEIVER}, ignored" in (tmp_path / "run" / "deck.err").read_text()


@pytest.mark.spice
def test_parked_stubs_left_in_are_caught(played, tmp_path):
    chosen, results = played
    result = results["fall"]
    lines = result.playback_text.splitlines()
    parked = [index for index, line in enumerate(lines) if line.startswith("xpark")]
    assert len(parked) == chosen.design.count - 1
    ports = len(lines[parked[0]].split()) - 2
    for index in parked:
        fields = lines[index].split()
        lines[index] = " ".join(fields[:-1] + ["parked_stub"])
    stub = [f".subckt parked_stub {' '.join(f'p{port}' for port in range(ports))}", ".ends parked_stub"]
    text = "\n".join(lines[:1] + stub + lines[1:])
    planted = planted_rows(chosen, result, text, tmp_path / "run")
    assert caught(result.rows, planted), flat.text(result.rows + planted, chosen.slew)


def swapped(text, vdd):
    # the input's PWL mirrored and each measure turned to the other edge, its slew points exchanged
    lines, inside = [], False
    for line in text.splitlines():
        if re.match(r"^v1 A1 0 pwl\($", line):
            inside = True
        elif inside and line.strip() == "+)":
            inside = False
        elif inside:
            time, value = line[1:].split()
            line = f"+{time} {vdd - float(value):.6g}"
        elif line.startswith("meas tran "):
            line = re.sub(r"\b(rise|fall)=1", lambda found: ("fall" if found.group(1) == "rise" else "rise") + "=1",
                          line)
            if "_transition " in line:
                values = re.findall(r"val=(\S+)", line)
                line = line.replace(f"val={values[0]}", "val=FIRST").replace(f"val={values[1]}", f"val={values[0]}")
                line = line.replace("val=FIRST", f"val={values[1]}")
        lines.append(line)
    return "\n".join(lines) + "\n"


@pytest.mark.spice
def test_edge_swapped_is_caught(played, tmp_path):
    chosen, results = played
    setup = chosen.context.setup
    assert setup.threshold("input_threshold_pct_rise") == setup.threshold("input_threshold_pct_fall")
    assert setup.threshold("output_threshold_pct_rise") == setup.threshold("output_threshold_pct_fall")
    result = results["fall"]
    text = swapped(result.playback_text, setup.vdd)
    assert text.count("rise=1") == result.playback_text.count("fall=1")
    planted = planted_rows(chosen, result, text, tmp_path / "run")
    assert caught(result.rows, planted), flat.text(result.rows + planted, chosen.slew)
