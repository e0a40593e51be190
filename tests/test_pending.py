from pathlib import Path

import pytest

from umbrellabus import cli
from umbrellabus import pending
from umbrellabus.pending import PendingError, Row

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pending"
PROJECT_PENDING = ROOT / "signoff" / "pending"


# reading the list

def test_read_good():
    rows = pending.read(CASES / "good")
    assert [row.key for row in rows] == [
        "spec:refinement",
        "kitcheck:arcs:sky130_fd_sc_hd__einvn_1/tt_025C_1v80/delay/A-Z/fall",
        "kitcheck:arcs:sky130_fd_sc_hd__einvp_2/*/slew/TE-Z/*",
        "kitcheck:arcs:sky130_fd_sc_hd__einvn_1/tt_025C_1v80/delay/TE_B-Z~neg/fall",
    ]
    assert [row.line for row in rows] == [1, 3, 4, 5]
    assert rows[0].reason == "not built yet: interval splitting at mid points"
    assert [row.tool for row in rows] == [False, True, True, True]


def test_row_covers_pattern():
    row = pending.read(CASES / "good")[2]
    assert row.covers("kitcheck:arcs:sky130_fd_sc_hd__einvp_2/tt_025C_1v80/slew/TE-Z/fall/between")
    assert not row.covers("kitcheck:arcs:sky130_fd_sc_hd__einvp_2/tt_025C_1v80/delay/TE-Z/fall")


@pytest.mark.parametrize("name, message", [
    ("no_reason", "no_reason:2: a row needs a key and a reason"),
    ("blank_reason", "blank_reason:2: a row needs a key and a reason"),
    ("duplicate", "spec:refinement is listed twice"),
    ("garbled_key", "garbled_key:2: cannot read the key 'spec:budget,cores'"),
])
def test_read_bad_list(name, message):
    with pytest.raises(PendingError, match=message):
        pending.read(CASES / name)


def test_read_missing_list(tmp_path):
    with pytest.raises(PendingError, match="no pending list"):
        pending.read(tmp_path / "pending")


# accuracy gates

@pytest.mark.parametrize("key", ["kitcheck:reference", "spec:unseen-points", "kitcheck:kit-median",
                                 "umbrellabus:timed-paths/m2_2000", "spec:reduced-nets", "SPEC:Report-dcalc"])
def test_gate_rows_flags_gate(key):
    row = Row(key, "not met yet", 1)
    assert pending.gate_rows([row]) == [row]


@pytest.mark.parametrize("key", ["spec:refinement", "spec:reference-cells", "spec:kit-comparison",
                                 "kitcheck:arcs:sky130_fd_sc_hd__einvn_1/tt_025C_1v80/delay/A-Z/fall"])
def test_gate_rows_passes_other(key):
    assert pending.gate_rows([Row(key, "not built yet", 1)]) == []


def test_cli_refuses_gate(capsys):
    assert cli.main(["pending", "--pending", str(CASES / "gate")]) == 1
    assert "accuracy gate on the pending list (line 2): kitcheck:reference" in capsys.readouterr().out
    assert cli.main(["pending", "--pending", str(CASES / "good")]) == 0


# locked limits

def test_limits_of_kitcheck():
    assert pending.limits(ROOT / "signoff" / "kitcheck.limits.toml") == (5.0, 2.0)


def test_limits_without_floor():
    with pytest.raises(PendingError, match="has no limits.arc_error_ps"):
        pending.limits(CASES / "limits_without_ps.toml")


def test_limits_garbled():
    with pytest.raises(PendingError, match="cannot read limits_garbled.toml"):
        pending.limits(CASES / "limits_garbled.toml")


def test_limits_missing(tmp_path):
    with pytest.raises(PendingError, match="no limits file"):
        pending.limits(tmp_path / "kitcheck.limits.toml")


# the project's own list

def test_project_pending_has_no_gate():
    rows = pending.read(PROJECT_PENDING)
    assert rows
    assert [row.key for row in pending.gate_rows(rows)] == []


def test_project_arcs_rows_are_tool_rows():
    rows = [row for row in pending.read(PROJECT_PENDING) if row.key.startswith("kitcheck:arcs:")]
    assert rows
    assert [row.key for row in rows if not row.reason.startswith("tool:")] == []


def test_reference_limit_of_kitcheck():
    assert pending.reference_limit(ROOT / "signoff" / "kitcheck.limits.toml") == 10.0


def test_reference_limit_missing_key():
    # this case holds the plain-netlist bound only
    with pytest.raises(PendingError, match="no limits.reference_extracted_pct"):
        pending.reference_limit(CASES / "limits_without_ps.toml")


def test_reference_limit_garbled_and_missing(tmp_path):
    with pytest.raises(PendingError, match="cannot read limits_garbled.toml"):
        pending.reference_limit(CASES / "limits_garbled.toml")
    with pytest.raises(PendingError, match="no limits file"):
        pending.reference_limit(tmp_path / "absent.toml")
