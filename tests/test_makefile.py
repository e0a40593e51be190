import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt_025C_1v80"


@pytest.fixture
def project(tmp_path):
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, tmp_path / name)
    (tmp_path / ".venv").mkdir()
    (tmp_path / ".venv" / ".installed").touch()
    return tmp_path


def planned(folder, *goals):
    # a dry run prints each stage's command without running it, sub-makes included
    done = subprocess.run(["make", "-n", "--no-print-directory", *goals], cwd=folder, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
    return [line.split()[1] for line in done.stdout.splitlines() if line.startswith(".venv/bin/umbrellabus")]


def made(folder, *paths):
    for path in paths:
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        (folder / path).touch()


def test_liberty_on_a_fresh_clone_characterises_and_checks_first(project):
    commands = planned(project, "liberty", "SET=plain-ci")
    assert commands.index("characterise") < commands.index("check-disable") < commands.index("liberty")
    assert commands.index("characterise") < commands.index("check-capacitance") < commands.index("liberty")


def test_liberty_reuses_the_files_it_finds(project):
    made(project, f"build/characterise/plain-ci_{CORNER}.json", f"build/checks/disable_plain-ci_{CORNER}.json",
         f"build/checks/capacitance_plain-ci_{CORNER}.json")
    assert planned(project, "liberty", "SET=plain-ci") == ["liberty"]


def test_kit_liberty_needs_no_capacitance_report(project):
    made(project, f"build/characterise/kit_{CORNER}.json", f"build/checks/disable_kit_{CORNER}.json")
    assert planned(project, "liberty", "SET=kit") == ["liberty"]
    made(project, f"build/characterise/plain-ci_{CORNER}.json", f"build/checks/disable_plain-ci_{CORNER}.json")
    assert planned(project, "liberty", "SET=plain-ci") == ["check-capacitance", "liberty"]


def test_disable_check_needs_only_the_record(project):
    made(project, f"build/characterise/plain-ci_{CORNER}.json")
    assert planned(project, "check-disable", "SET=plain-ci") == ["check-disable"]


def test_kit_stages_extract_the_kit_cells_first(project):
    done = subprocess.run(["make", "-n", "--no-print-directory", "characterise"], cwd=project, capture_output=True,
                          text=True)
    lines = done.stdout.splitlines()
    assert lines[0] == "signoff extract signoff/kitcheck.toml"
    assert lines[1].startswith(".venv/bin/umbrellabus characterise --set kit")


def test_compare_kit_reads_the_record_of_its_own_set(project):
    commands = planned(project, "compare-kit", "PLAIN=plain-ci")
    assert commands == ["characterise", "compare-kit"]


@pytest.mark.parametrize("goal, release", [("characterise", False), ("kit", True), ("plain", True)])
def test_only_the_release_targets_refine(project, goal, release):
    done = subprocess.run(["make", "-n", "--no-print-directory", goal], cwd=project, capture_output=True,
                          text=True)
    runs = [line for line in done.stdout.splitlines() if " characterise --set" in line]
    assert runs and all(line.rstrip().endswith("--release") is release for line in runs)


def test_reduce_reads_the_strap_nets_and_the_tests_its_forms(project):
    made(project, "build/lib/drawn-ci_tt_025C_1v80.lib", "build/lib/drawn-ci_ss_125C_1v60.lib",
         "build/checks/straps_ci.json")
    assert planned(project, "reduce", "SET=drawn-ci") == ["reduce"]
    made(project, *(f"build/extracted/sky130_fd_sc_hd__{cell}.spice" for cell in
                    ("einvn_1", "einvn_4", "einvp_2", "ebufn_1", "ebufn_8")),
         f"build/lib/kit_{CORNER}.lib", f"build/lib/plain-ci_{CORNER}.lib", "build/signoff/kitcheck/report.json")
    assert planned(project, "test") == ["reduce"]
