import tomllib
from pathlib import Path

import pytest

from umbrellabus.straps import config, netlists
from umbrellabus.straps.commands import SAMPLES
from umbrellabus.straps.designs import CI_DESIGNS, StrapError, design

ROOT = Path(__file__).resolve().parents[1]
NAMES = ["m1_200_ub_einvn_close_1_x1", "m2_2000_ub_einvp_far_2_x8"]


# steps

@pytest.mark.parametrize("settle, step", [(1.0e-9, 2), (1.01e-9, 3), (0.5e-9, 1), (0.51e-9, 2), (1e-12, 1),
                                          (2.5e-9, 5)])
def test_step_ns(settle, step):
    assert config.step_ns(settle) == step


@pytest.mark.parametrize("settle", [0.0, -1e-9, float("nan")])
def test_step_ns_refused(settle):
    with pytest.raises(StrapError, match="cannot set a step"):
        config.step_ns(settle)


# writing and reading

def test_round_trip(tmp_path):
    path = tmp_path / "straps.toml"
    path.write_text(config.text(NAMES, {NAMES[0]: 1.0e-9, NAMES[1]: 1.01e-9}, "umbrellabus strap-config"))
    assert config.read(path) == (NAMES, {NAMES[0]: 2.0, NAMES[1]: 3.0})
    data = tomllib.loads(path.read_text())
    assert [entry["ports"] for entry in data["cell"]] == [" ".join(design(name).ports()) for name in NAMES]
    assert [entry["vectors"] for entry in data["cell"]] == [netlists.vectors(design(name)) for name in NAMES]


def test_text_without_settle():
    with pytest.raises(StrapError, match=f"no settling time at ss_125C_1v60 for {NAMES[1]}"):
        config.text(NAMES, {NAMES[0]: 1e-9}, "umbrellabus strap-config")


def good_text():
    return config.text(NAMES, {NAMES[0]: 1.0e-9, NAMES[1]: 1.01e-9}, "umbrellabus strap-config")


@pytest.mark.parametrize("text, reason", [
    (good_text().replace("step_ns = 3\n", ""), "a \\[\\[cell\\]\\] without a name or step_ns"),
    (good_text().replace('name = "m1_200_ub_einvn_close_1_x1"\n', ""), "a \\[\\[cell\\]\\] without a name"),
    (good_text().replace('name = "m2_2000_ub_einvp_far_2_x8"', 'name = "m2_2000_ub_einvp_far_2_x4"'),
     f"sets no step_ns for {NAMES[1]}"),
    (good_text().replace("cells = [", "cells = [[", 1), "cannot read"),
    (good_text().split("\n[[cell]]")[0], f"sets no step_ns for {NAMES[0]}"),
    ("[library]\ncells = []\n", "lists no design"),
    ("", "lists no design"),
])
def test_read_refused(tmp_path, text, reason):
    path = tmp_path / "straps.toml"
    path.write_text(text)
    with pytest.raises(StrapError, match=reason):
        config.read(path)


def test_read_missing(tmp_path):
    with pytest.raises(StrapError, match="no strap configuration at"):
        config.read(tmp_path / "straps.toml")


# committed files

@pytest.mark.parametrize("sample, names", [("ci", list(CI_DESIGNS)), ("release", list(SAMPLES["release"]))])
def test_committed(sample, names):
    path = ROOT / config.path(sample)
    listed, steps = config.read(path)
    assert listed == names
    assert set(steps) == set(names)
    assert all(step >= 1 and step == int(step) for step in steps.values())
    entries = tomllib.loads(path.read_text())["cell"]
    assert [entry["name"] for entry in entries] == names
    for entry in entries:
        strap_design = design(entry["name"])
        assert entry["ports"] == " ".join(strap_design.ports())
        assert entry["vectors"] == netlists.vectors(strap_design)


def test_release_count():
    assert len(SAMPLES["release"]) == 240
