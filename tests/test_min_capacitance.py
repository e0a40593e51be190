import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from umbrellabus import kit, liberty
from umbrellabus.characterise import Arc, Setup, Table

from test_liberty import einvn_model

SCRIPT = Path(__file__).resolve().parent / "cases" / "mincap" / "min_capacitance.tcl"
CELL = "ub_einvn_close_1"
SLEWS = [0.01, 0.1, 0.5]
LOADS = [0.0005, 0.002, 0.008, 0.03, 0.12]
FIRST = LOADS[2]
Z = {"capacitance": 0.0019, "rise_capacitance": 0.0018, "fall_capacitance": 0.0019,
     "rise_capacitance_range": [0.0017, 0.0018], "fall_capacitance_range": [0.0016, 0.0019]}

# OpenSTA adds the least capacitance of Z's ranges to set_load when it checks the least load
PIN_LEAST = min(Z["rise_capacitance_range"][0], Z["fall_capacitance_range"][0])

NETLIST = """module top (A, TE_B, Z);
  input A;
  input TE_B;
  output Z;
  ub_einvn_close_1 u1 (.A(A), .TE_B(TE_B), .Z(Z));
endmodule
"""

MARKER = "### report_check_types -min_capacitance -verbose"
END = "### end"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
REPORT = (
    re.compile(r"^min capacitance$"),
    re.compile(r"^Pin u1/Z (\^|v)$"),
    re.compile(rf"^min capacitance\s+({NUMBER})$"),
    re.compile(rf"^capacitance\s+({NUMBER})$"),
    re.compile(r"^-+$"),
    re.compile(rf"^Slack\s+({NUMBER}) \((MET|VIOLATED)\)$"),
)
FAILED = re.compile(r"^\s*(?:Warning|Error)\b", re.IGNORECASE)


class ReportError(Exception):
    pass


@dataclass(frozen=True)
class Check:
    edge: str
    limit: float
    capacitance: float
    slack: float
    verdict: str


def read_check(output):
    lines = output.splitlines()
    if lines.count(MARKER) != 1 or lines.count(END) != 1:
        raise ReportError("the output does not hold one marked report_check_types section")
    start, end = lines.index(MARKER), lines.index(END)
    if end < start:
        raise ReportError("the section's end marker comes before its start")
    for line in lines[:start] + lines[end + 1:]:
        if line.strip():
            raise ReportError(f"line '{line}' lies outside the report_check_types section")

    # one pin, six lines
    body = [line for line in lines[start + 1:end] if line.strip()]
    if not body:
        raise ReportError("no min capacitance report on u1/Z")
    if len(body) != len(REPORT):
        raise ReportError(f"the min capacitance report holds {len(body)} lines, not {len(REPORT)}")
    found = []
    for line, pattern in zip(body, REPORT):
        match = pattern.match(line)
        if not match:
            raise ReportError(f"unparsed report line '{line}'")
        found += match.groups()
    edge, limit, capacitance, slack, verdict = found
    check = Check(edge, float(limit), float(capacitance), float(slack), verdict)

    # slack and verdict agree
    if (check.slack < 0) != (check.verdict == "VIOLATED"):
        raise ReportError(f"slack {slack} reads {verdict}")
    return check


def table(offset):
    return Table(SLEWS, list(LOADS), [[offset + 0.1 * slew + 0.01 * load for load in range(len(LOADS))]
                                      for slew in range(len(SLEWS))])


def arc(related_pin, timing_type, timing_sense, offset, checks=None, when=None):
    names = liberty.DELAY_TABLES + liberty.ENERGY_TABLES
    built = {name: table(offset + 0.25 * step) for step, name in enumerate(names)}
    return Arc(related_pin, timing_type, timing_sense, {name: built[name] for name in liberty.DELAY_TABLES},
               {name: built[name] for name in liberty.ENERGY_TABLES}, when or {}, checks or {})


def model(checks):
    return einvn_model(CELL, [
        arc("A", "combinational", "negative_unate", 10.0),
        arc("TE_B", "three_state_enable", "negative_unate", 20.0, checks, {"rise_power": "!A", "fall_power": "A"}),
        Arc("TE_B", "three_state_disable", "positive_unate", {"cell_rise": table(30.0), "cell_fall": table(30.25)}),
    ], Z)


def write(folder, checks):
    sky130 = kit.open_kit()
    corner = kit.corner("tt_025C_1v80")
    setup = Setup(sky130, corner, kit.header_for(sky130, corner), models=[])
    return liberty.write(folder / "close.lib", "umbrellabus__tt_025C_1v80", setup, [model(checks)])


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return write(tmp_path_factory.mktemp("mincap"), {"domain": {"first": FIRST * 1e-12, "first_index": FIRST,
                                                                "factor": 1.6}})


def run_sta(library, load, folder):
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("sta is not on PATH")
    (folder / "top.v").write_text(NETLIST)
    environment = dict(os.environ, MINCAP_LIBERTY=str(library), MINCAP_VERILOG="top.v", MINCAP_TOP="top",
                       MINCAP_LOAD=f"{load:.9g}")
    result = subprocess.run([sta, "-no_init", "-no_splash", "-threads", "1", "-exit", str(SCRIPT)], cwd=folder,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL, env=environment)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not result.stderr.strip(), result.stderr
    assert not [line for line in result.stdout.splitlines() if FAILED.match(line)], result.stdout
    return result.stdout


def near(expected):
    # nine printed decimals of a picofarad, held in single precision by OpenSTA
    return pytest.approx(expected, rel=1e-7, abs=1e-9)


LOADS_ON_Z = {
    "half the first index": (FIRST / 2, "VIOLATED"),
    "twice the first index": (2 * FIRST, "MET"),
    "just under the first index": (0.99 * FIRST - PIN_LEAST, "VIOLATED"),
    "just over the first index": (1.01 * FIRST - PIN_LEAST, "MET"),
}


@pytest.mark.parametrize("load, verdict", LOADS_ON_Z.values(), ids=LOADS_ON_Z.keys())
def test_min_capacitance_on_z(library, tmp_path, load, verdict):
    check = read_check(run_sta(library, load, tmp_path))
    assert check.limit == near(FIRST)
    assert check.capacitance == near(load + PIN_LEAST)
    assert check.slack == near(load + PIN_LEAST - FIRST)
    assert check.verdict == verdict


def test_no_domain_gives_no_report(tmp_path):
    output = run_sta(write(tmp_path, {}), FIRST / 2, tmp_path)
    with pytest.raises(ReportError, match="no min capacitance report"):
        read_check(output)


@pytest.fixture(scope="module")
def violated(library, tmp_path_factory):
    output = run_sta(library, FIRST / 2, tmp_path_factory.mktemp("violated"))
    assert read_check(output).verdict == "VIOLATED"
    return output


GARBLED = {
    "no end marker": (END, "", "one marked"),
    "no start marker": (MARKER, "", "one marked"),
    "unknown verdict": ("(VIOLATED)", "(WAIVED)", "unparsed report line"),
    "other pin": ("Pin u1/Z", "Pin u2/Z", "unparsed report line"),
    "stray line": ("Slack", "Note: one more line\nSlack", "holds 7 lines"),
    "line outside": (END, f"{END}\nSlack 1.0 (MET)", "outside"),
    "verdict against slack": ("(VIOLATED)", "(MET)", "reads MET"),
}


@pytest.mark.parametrize("old, new, message", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_report_fails(violated, old, new, message):
    assert old in violated
    with pytest.raises(ReportError, match=re.escape(message)):
        read_check(violated.replace(old, new, 1))
