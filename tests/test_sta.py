import math
import re
import shlex
from pathlib import Path

import pytest

from umbrellabus import kit, tables
from umbrellabus.sta import cell as sta
from umbrellabus.sta.cell import StaError

from support import made_up_liberty as liberty_text, near

FIXTURES = Path(__file__).resolve().parent / "fixtures"
TT = "tt_025C_1v80"
EINVN = "sky130_fd_sc_hd__einvn_1"
EINVP = "sky130_fd_sc_hd__einvp_2"
NANO = 1e-9
PICO = 1e-12
FEMTO = 1e-15
SLEW = 0.1 * NANO
LOAD = 0.5 * FEMTO

# both fixtures are sta.log of report_dcalc on the kit's tt Liberty at 0.1 ns and 0.5 fF
EINVN_MAX = (FIXTURES / "einvn_1_max.txt").read_text()
EINVP_MIN = (FIXTURES / "einvp_2_min.txt").read_text()


def edited(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


def einvn(text, analysis="max"):
    return sta.read_report(text, EINVN, "TE_B", analysis, NANO, PICO)


# parsing

def test_einvn_fixture():
    report = einvn(EINVN_MAX)
    assert report.analysis == "max"
    assert [(arc.from_pin, arc.from_edge, arc.to_edge, arc.sense, arc.role) for arc in report.arcs] == [
        ("A", "^", "v", "negative_unate", "combinational"),
        ("A", "v", "^", "negative_unate", "combinational"),
        ("TE_B", "^", "0Z", "positive_unate", "tristate disable"),
        ("TE_B", "^", "1Z", "positive_unate", "tristate disable"),
        ("TE_B", "v", "Z1", "negative_unate", "tristate enable"),
        ("TE_B", "v", "Z0", "negative_unate", "tristate enable"),
    ]
    for arc in report.arcs:
        assert (arc.library, arc.cell, arc.to_pin, arc.analysis) == ("sky130_fd_sc_hd__tt_025C_1v80", EINVN, "Z", "max")
        assert arc.pvt == (1.0, 1.8, 25.0)
        assert arc.load == near(2.493 * FEMTO)
        assert not arc.clipped

    disable = report.arc("TE_B", "0Z")
    assert disable.delay.axes == (("input_net_transition", near(0.1 * NANO)),
                                  ("total_output_net_capacitance", near(2.493 * FEMTO)))
    assert disable.delay.index == ((near(0.053133 * NANO), near(0.122474 * NANO)),
                                   (near(2.493 * FEMTO), near(3.144 * FEMTO)))
    assert disable.delay.values == ((near(52.208 * PICO), near(52.208 * PICO)),
                                    (near(67.860 * PICO), near(67.860 * PICO)))
    assert disable.delay.table_value == near(62.787 * PICO)
    assert disable.delay.scale_factor == 1.0
    assert disable.delay.value == near(62.787 * PICO)
    assert disable.slew.constant
    assert (disable.slew.value, disable.driver_slew) == (0.0, 0.0)
    assert report.arc("TE_B", "1Z").delay.value == near(22.183 * PICO)

    rising = report.arc("A", "^")
    assert (rising.from_edge, rising.delay.value, rising.slew.value) == ("v", near(78.230 * PICO), near(53.629 * PICO))
    assert not rising.slew.constant
    assert rising.driver_slew == near(53.629 * PICO)
    assert report.arc("A", "v", from_edge="^").delay.value == near(41.303 * PICO)


def test_einvp_fixture():
    report = sta.read_report(EINVP_MIN, EINVP, "TE", "min", NANO, PICO)
    assert report.analysis == "min"
    assert [(arc.from_pin, arc.from_edge, arc.to_edge, arc.role) for arc in report.arcs] == [
        ("A", "^", "v", "combinational"),
        ("A", "v", "^", "combinational"),
        ("TE", "v", "0Z", "tristate disable"),
        ("TE", "v", "1Z", "tristate disable"),
        ("TE", "^", "Z1", "tristate enable"),
        ("TE", "^", "Z0", "tristate enable"),
    ]
    assert [arc.load for arc in report.arcs] == [near(2.937 * FEMTO)] * 6
    assert report.arc("TE", "0Z").delay.value == near(16.496 * PICO)
    assert report.arc("TE", "1Z").delay.value == near(139.420 * PICO)
    assert report.arc("TE", "Z1").slew.value == near(33.078 * PICO)


def test_parse_sections():
    assert list(sta.parse(EINVN_MAX)) == [("A", "max"), ("TE_B", "max")]
    assert list(sta.parse(EINVP_MIN)) == [("A", "min"), ("TE", "min")]
    assert sta.parse(EINVN_MAX)["TE_B", "max"][0].delay.value == near(0.062787)


def test_arc_not_found():
    report = einvn(EINVN_MAX)
    with pytest.raises(StaError, match=r"shows 0 arcs TE_B v -> Z 0Z under max"):
        report.arc("TE_B", "0Z", from_edge="v")
    with pytest.raises(StaError, match=r"shows 0 arcs A -> Z 0Z under max"):
        report.arc("A", "0Z")


def test_arc_shown_twice():
    report = einvn(EINVN_MAX)
    doubled = sta.Dcalc("max", report.arcs + (report.arc("TE_B", "1Z"),))
    with pytest.raises(StaError, match=r"shows 2 arcs TE_B -> Z 1Z"):
        doubled.arc("TE_B", "1Z")


GARBLED = [
    ("", "OpenSTA 3.1.0\n", "lies outside every report_dcalc section"),
    ("TE_B ^ -> Z 0Z", "TE_B ^ => Z 0Z", "expected an arc such as"),
    ("Cell: sky130_fd_sc_hd__einvn_1\n", "", "expected 'Cell: '"),
    ("Arc type: combinational\n", "", "expected 'Arc type: '"),
    ("0.053133 | 0.052208     0.052208", "0.053133 | 0.052208     -nan", "expected the table's first row"),
    ("0.053133 | 0.052208     0.052208", "0.053133 | 0.052208", "different count of entries"),
    ("------- input_net_transition", "------- input_pin_transition", "unknown axis input_pin_transition"),
    ("Delay = 0.062787\n", "", "expected the line 'Delay = '"),
    ("Delay = 0.062787", "Delay = 0.062787ns", "expected the line 'Delay = '"),
    ("Table value = 0.041303\n", "", "expected the table value"),
    ("v      --------------------\n", "", "expected the table's rule"),
    (".............................................\n\nA v -> Z ^", "A v -> Z ^", "the dotted line that closes an arc"),
    ("A v -> Z ^", "Warning: pin Z has no driver\nA v -> Z ^", "expected an arc such as"),
    ("total_output_net_capacitance = 0.002493\n|        0.002493     0.003144\nv      --------------------\n"
     "0.053133 | 0.019961",
     "total_output_net_capacitance = 0.002500\n|        0.002500     0.003144\nv      --------------------\n"
     "0.053133 | 0.019961",
     r"shows two loads, \[2\.493e-15, 2\.5e-15\]"),
]


@pytest.mark.parametrize("old, new, reason", GARBLED)
def test_garbled_line(old, new, reason):
    text = new + EINVN_MAX if not old else edited(EINVN_MAX, old, new)
    with pytest.raises(StaError, match=reason):
        einvn(text)


def test_report_ends_early():
    text = EINVN_MAX[: EINVN_MAX.index("Slew = 0.000000")]
    with pytest.raises(StaError, match="report ends early: expected the line 'Slew = '"):
        einvn(text)


def test_missing_section():
    text = EINVN_MAX[: EINVN_MAX.index("### report_dcalc -from u1/TE_B")]
    with pytest.raises(StaError, match="no report_dcalc section from TE_B under max analysis"):
        einvn(text)


def test_empty_section():
    text = EINVN_MAX[: EINVN_MAX.index("Library:", EINVN_MAX.index("### report_dcalc -from u1/TE_B"))]
    with pytest.raises(StaError, match="section from TE_B under max analysis is empty"):
        einvn(text)


def test_missing_arc():
    text, count = re.subn(r"^TE_B \^ -> Z 1Z\n.*?^\.{10,}\n\n", "", EINVN_MAX, flags=re.MULTILINE | re.DOTALL)
    assert count == 1
    with pytest.raises(StaError, match=f"shows no {EINVN} arc TE_B -> Z 1Z under max analysis"):
        einvn(text)


def test_repeated_section():
    section = EINVN_MAX[: EINVN_MAX.index("### report_dcalc -from u1/TE_B")]
    with pytest.raises(StaError, match="from A under max analysis appears twice"):
        einvn(EINVN_MAX + section)


@pytest.mark.parametrize("cell, enable_pin, analysis, reason", [
    (EINVN, "TE_B", "min", "unasked section from A under max"),
    (EINVN, "TE", "max", "unasked section from TE_B under max"),
    (EINVP, "TE_B", "max", f"the section from A shows {EINVN} A -> Z"),
])
def test_report_of_another_run(cell, enable_pin, analysis, reason):
    with pytest.raises(StaError, match=reason):
        sta.read_report(EINVN_MAX, cell, enable_pin, analysis, NANO, PICO)


# netlist

def test_netlist():
    assert sta.netlist(EINVN, "TE_B") == (
        "module dcalc (A, TE_B, Z);\n  input A;\n  input TE_B;\n  output Z;\n"
        f"  {EINVN} u1 (.A(A), .TE_B(TE_B), .Z(Z));\nendmodule\n")


@pytest.mark.parametrize("cell, enable_pin, reason", [
    ("sky130_fd_sc_hd__einvn 1", "TE_B", "is not a plain Verilog name"),
    (EINVN, "TE_B;", "is not a plain Verilog name"),
    (EINVN, "A", "cannot be A"),
    (EINVN, "Z", "cannot be Z"),
])
def test_netlist_refused(cell, enable_pin, reason):
    with pytest.raises(StaError, match=reason):
        sta.netlist(cell, enable_pin)


# runs with a fake sta

def made_up_liberty(tmp_path, time="ns", capacitance="pf"):
    path = tmp_path / "made_up.lib"
    path.write_text(liberty_text(time=time, capacitance=capacitance))
    return path


def fake_sta(tmp_path, monkeypatch, stdout=EINVN_MAX, stderr="", code=0):
    # the fake keeps its record outside the run folder, where any extra file would stop a rerun
    record = tmp_path / "record"
    record.mkdir()
    (record / "stdout.txt").write_text(stdout)
    (record / "stderr.txt").write_text(stderr)
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "sta"
    quoted = shlex.quote(str(record))
    script.write_text("#!/bin/sh\n"
                      f"printf '%s\\n' \"$@\" > {quoted}/arguments.txt\n"
                      f"env | grep '^DCALC_' | sort > {quoted}/environment.txt\n"
                      f"cat dcalc.v > {quoted}/netlist.txt\n"
                      f"cat {quoted}/stdout.txt\n"
                      f"cat {quoted}/stderr.txt >&2\n"
                      f"exit {code}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{Path('/usr/bin')}:{Path('/bin')}")
    return record


def run(tmp_path, folder=None, slew=SLEW, load=LOAD, analysis="max", liberty=None):
    liberty = liberty or made_up_liberty(tmp_path)
    return sta.report_dcalc(liberty, EINVN, "TE_B", slew, load, folder or tmp_path / "run", analysis)


def test_run(tmp_path, monkeypatch):
    record = fake_sta(tmp_path, monkeypatch)
    report = run(tmp_path)
    assert report.arc("TE_B", "0Z").delay.value == near(62.787 * PICO)
    assert (record / "arguments.txt").read_text().splitlines() == [
        "-no_init", "-no_splash", "-threads", "1", "-exit", str(sta.SCRIPT)]
    assert sta.SCRIPT.is_file()
    assert (record / "environment.txt").read_text().splitlines() == [
        "DCALC_ANALYSES=max",
        f"DCALC_LIBERTY={tmp_path / 'made_up.lib'}",
        "DCALC_LOAD=0.0005",
        "DCALC_PINS=A TE_B",
        "DCALC_SLEW=0.1",
        "DCALC_TOP=dcalc",
        "DCALC_VERILOG=dcalc.v",
    ]
    assert (record / "netlist.txt").read_text() == sta.netlist(EINVN, "TE_B")
    assert sorted(entry.name for entry in (tmp_path / "run").iterdir()) == ["dcalc.v", "sta.err", "sta.log"]


def test_run_in_library_units(tmp_path, monkeypatch):
    record = fake_sta(tmp_path, monkeypatch)
    report = run(tmp_path, liberty=made_up_liberty(tmp_path, "ps", "ff"))
    environment = (record / "environment.txt").read_text().splitlines()
    assert "DCALC_SLEW=100" in environment
    assert "DCALC_LOAD=0.5" in environment
    assert report.arc("TE_B", "0Z").delay.value == near(0.062787 * PICO)
    assert report.arc("TE_B", "0Z").load == near(0.002493 * FEMTO)


def test_run_exit_code(tmp_path, monkeypatch):
    fake_sta(tmp_path, monkeypatch, code=1)
    with pytest.raises(StaError, match="^sta exited with 1$"):
        run(tmp_path)


def test_run_exit_code_with_error(tmp_path, monkeypatch):
    fake_sta(tmp_path, monkeypatch, stdout="", stderr="Error: cannot read file made_up.lib.\n", code=1)
    with pytest.raises(StaError, match="^sta exited with 1: Error: cannot read file made_up.lib.$"):
        run(tmp_path)


@pytest.mark.parametrize("stdout, stderr", [
    (EINVN_MAX + "Warning: dcalc.v line 5, module sky130_fd_sc_hd__einvn_1 not found.\n", ""),
    (EINVN_MAX, "Warning: dcalc.v line 5, module sky130_fd_sc_hd__einvn_1 not found.\n"),
])
def test_run_warning(tmp_path, monkeypatch, stdout, stderr):
    fake_sta(tmp_path, monkeypatch, stdout=stdout, stderr=stderr)
    with pytest.raises(StaError, match="^sta reported: Warning: dcalc.v line 5"):
        run(tmp_path)


def test_run_error_stream(tmp_path, monkeypatch):
    fake_sta(tmp_path, monkeypatch, stderr="segmentation fault\n")
    with pytest.raises(StaError, match="^sta wrote to its error stream: segmentation fault$"):
        run(tmp_path)


def test_run_garbled_report(tmp_path, monkeypatch):
    fake_sta(tmp_path, monkeypatch, stdout=EINVN_MAX[: EINVN_MAX.index("### report_dcalc -from u1/TE_B")])
    with pytest.raises(StaError, match="no report_dcalc section from TE_B"):
        run(tmp_path)


def test_run_without_sta(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(StaError, match="^sta is not on PATH$"):
        run(tmp_path)


def test_run_unknown_analysis(tmp_path, monkeypatch):
    record = fake_sta(tmp_path, monkeypatch)
    with pytest.raises(StaError, match="unknown analysis 'typ'"):
        run(tmp_path, analysis="typ")
    assert not (tmp_path / "run").exists()
    assert not (record / "arguments.txt").exists()


def test_run_without_liberty(tmp_path, monkeypatch):
    fake_sta(tmp_path, monkeypatch)
    with pytest.raises(StaError, match="no Liberty file"):
        run(tmp_path, liberty=tmp_path / "missing.lib")
    assert not (tmp_path / "run").exists()


# run folder

@pytest.mark.parametrize("foreign", ["notes.txt", "sta.log.old"])
def test_folder_with_foreign_file(tmp_path, monkeypatch, foreign):
    record = fake_sta(tmp_path, monkeypatch)
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / foreign).write_text("keep me\n")
    (folder / "sta.log").write_text("earlier\n")
    with pytest.raises(StaError, match="holds files of its own"):
        run(tmp_path, folder)
    assert sorted(entry.name for entry in folder.iterdir()) == sorted([foreign, "sta.log"])
    assert (folder / foreign).read_text() == "keep me\n"
    assert (folder / "sta.log").read_text() == "earlier\n"
    assert not (record / "arguments.txt").exists()


def test_folder_with_foreign_folder(tmp_path, monkeypatch):
    fake_sta(tmp_path, monkeypatch)
    folder = tmp_path / "run"
    (folder / "dcalc.v").mkdir(parents=True, exist_ok=True)
    (folder / "older").mkdir()
    with pytest.raises(StaError, match="holds files of its own"):
        run(tmp_path, folder)
    assert sorted(entry.name for entry in folder.iterdir()) == ["dcalc.v", "older"]


def test_folder_reused(tmp_path, monkeypatch):
    fake_sta(tmp_path, monkeypatch)
    folder = tmp_path / "run"
    first = run(tmp_path, folder)
    second = run(tmp_path, folder)
    assert second == first
    assert sorted(entry.name for entry in folder.iterdir()) == ["dcalc.v", "sta.err", "sta.log"]


def test_folder_with_part_of_a_run(tmp_path, monkeypatch):
    fake_sta(tmp_path, monkeypatch)
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "dcalc.v").write_text("module stale;\nendmodule\n")
    run(tmp_path, folder)
    assert (folder / "dcalc.v").read_text() == sta.netlist(EINVN, "TE_B")


def test_folder_made(tmp_path, monkeypatch):
    fake_sta(tmp_path, monkeypatch)
    run(tmp_path, tmp_path / "runs" / "einvn")
    assert (tmp_path / "runs" / "einvn" / "sta.log").read_text() == EINVN_MAX


# slew and load bounds

@pytest.mark.parametrize("slew, load, environment", [
    (0.0, LOAD, "DCALC_SLEW=0"),
    (SLEW, 0.0, "DCALC_LOAD=0"),
])
def test_zero_passes(tmp_path, monkeypatch, slew, load, environment):
    record = fake_sta(tmp_path, monkeypatch)
    run(tmp_path, slew=slew, load=load)
    assert environment in (record / "environment.txt").read_text().splitlines()


BELOW_ZERO = math.nextafter(0.0, -1.0)


@pytest.mark.parametrize("slew, load, reason", [
    (BELOW_ZERO, LOAD, "input transition"),
    (SLEW, BELOW_ZERO, "load"),
    (math.nan, LOAD, "input transition nan"),
    (SLEW, math.inf, "load inf"),
])
def test_below_zero_fails(tmp_path, monkeypatch, slew, load, reason):
    record = fake_sta(tmp_path, monkeypatch)
    with pytest.raises(StaError, match=f"the {reason}.* is not a finite number of at least zero"):
        run(tmp_path, slew=slew, load=load)
    assert not (tmp_path / "run").exists()
    assert not (record / "arguments.txt").exists()


# real runs on the kit

# 0Z and 1Z come straight from the kit's tables, so only report_dcalc's six digits separate them
LOOKUP_TOLERANCE = 0.1 * PICO


@pytest.fixture(scope="module")
def sky130():
    sky130 = kit.open_kit()
    return sky130, kit.read_header(sky130.liberty(TT))


def kit_disable_lookup(sky130, header, cell, enable_pin, table_name, load):
    group = kit.cell_group(sky130, TT, cell)
    timings = [timing for timing in group.get_groups("pin", "Z")[0].get_groups("timing")
               if str(timing["related_pin"]).strip('"') == enable_pin
               and str(timing["timing_type"]).strip('"') == "three_state_disable"]
    assert len(timings) == 1
    table = timings[0].get_groups(table_name)[0]
    slews = table.get_array("index_1")[0] * header.time_scale
    loads = table.get_array("index_2")[0] * header.capacitance_scale
    values = table.get_array("values") * header.time_scale
    return tables.bilinear(slews, loads, values, SLEW, load)


@pytest.mark.spice
def test_disable_reads_kit_tables(sky130, tmp_path):
    sky130, header = sky130
    report = sta.report_dcalc(sky130.liberty(TT), EINVN, "TE_B", SLEW, LOAD, tmp_path / "run")
    zero, one = report.arc("TE_B", "0Z"), report.arc("TE_B", "1Z")
    assert (zero.role, one.role) == ("tristate disable", "tristate disable")
    rise = kit_disable_lookup(sky130, header, EINVN, "TE_B", "cell_rise", zero.load)
    fall = kit_disable_lookup(sky130, header, EINVN, "TE_B", "cell_fall", one.load)
    assert zero.delay.value == pytest.approx(rise, rel=0, abs=LOOKUP_TOLERANCE)
    assert one.delay.value == pytest.approx(fall, rel=0, abs=LOOKUP_TOLERANCE)
    assert abs(rise - fall) > 100 * LOOKUP_TOLERANCE
    assert abs(zero.delay.value - one.delay.value) > 100 * LOOKUP_TOLERANCE


@pytest.mark.spice
@pytest.mark.parametrize("analysis", sta.ANALYSES)
@pytest.mark.parametrize("cell, enable_pin", [(EINVN, "TE_B"), (EINVP, "TE")])
def test_load_counts_the_pin(sky130, tmp_path, cell, enable_pin, analysis):
    sky130, header = sky130
    report = sta.report_dcalc(sky130.liberty(TT), cell, enable_pin, SLEW, LOAD, tmp_path / "run", analysis)
    pin = float(kit.cell_group(sky130, TT, cell).get_groups("pin", "Z")[0]["capacitance"]) * header.capacitance_scale
    # report_dcalc prints nine decimals of the library's capacitance unit
    rounding = 0.5e-9 * header.capacitance_scale
    assert len(report.arcs) == 6
    for arc in report.arcs:
        assert arc.analysis == analysis
        assert arc.load == pytest.approx(LOAD + pin, rel=0, abs=rounding)
