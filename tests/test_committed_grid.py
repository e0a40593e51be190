import json
import re
import tomllib
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from umbrellabus import cells as cellsmod
from umbrellabus import characterise as ch
from umbrellabus import cli
from umbrellabus import grids
from umbrellabus import liberty
from umbrellabus import spice

from test_characterise import EINVN, LIMITS, fake_runs, netlists

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt_025C_1v80"


@pytest.fixture
def project(monkeypatch, tmp_path):
    netlists(tmp_path / "build" / "extracted", [EINVN])
    calls = []

    def use(failing="none", charge=None):
        run, run_all, seen = fake_runs(failing)

        def scaled(deck, folder, ngspice="ngspice"):
            values = run(deck, folder, ngspice)
            if charge is not None:
                values = {name: value * charge if name.startswith("charge_z") else value
                          for name, value in values.items()}
            return values

        def scaled_all(decks, root, jobs=None, ngspice="ngspice"):
            return [scaled(deck, root) for deck in decks]

        monkeypatch.setattr(spice, "run", scaled)
        monkeypatch.setattr(spice, "run_all", scaled_all)
        calls.append(seen)
        return seen

    return tmp_path, use


def characterise(folder, *extra):
    return cli.main(["characterise", "--cells", EINVN, "--build", str(folder / "build"), "--jobs", "1",
                     "--grids", str(folder / "grids"), *extra])


def grid_file(folder):
    return folder / "grids" / f"kit_{CORNER}.toml"


def released(folder, use):
    use()
    assert characterise(folder, "--release") == 0
    text = grid_file(folder).read_text()

    # the disable verdict comes from the release disable check, here written by hand
    text = re.sub(r"(\[cells\.\w+\.disable\]\nslews = .*\nloads = .*\n)", r"\1passed = true\nmisses = []\n", text)
    grid_file(folder).write_text(text)
    return text


def test_release_run_writes_the_refined_grid(project):
    folder, use = project
    text = released(folder, use)
    assert text.startswith(grids.HEADER + "\n")
    record = json.loads((folder / "build" / "characterise" / f"kit_{CORNER}.json").read_text())
    data = tomllib.loads(text)["cells"][EINVN]
    for arc, kind in zip(record[EINVN]["arcs"], grids.KINDS):
        assert data[kind]["slews"] == arc["checks"]["index"]["slews"]
        assert data[kind]["loads"] == arc["checks"]["index"]["loads"]
    own = record[EINVN]["arcs"][0]["checks"]["own"]
    assert (data["rise_capacitance"], data["fall_capacitance"]) == (own["rise"], own["fall"])


def test_committed_run_simulates_the_grid_and_its_subset_only(project):
    folder, use = project
    released(folder, use)
    calls = use()
    assert characterise(folder) == 0
    assert calls == [f"{EINVN}.static"] + [f"{EINVN}.{kind}.{batch}" for kind in ch.ARC_KINDS
                                           for batch in ((0, 1) if kind != "disable" else (0,))]
    record = json.loads((folder / "build" / "characterise" / f"kit_{CORNER}.json").read_text())
    committed = grids.read(grid_file(folder), "kit", CORNER)[EINVN]
    for arc, kind in zip(record[EINVN]["arcs"], grids.KINDS):
        assert arc["checks"]["stop"] == "committed"
        assert arc["checks"]["index"]["slews"] == committed.arcs[kind].slews
        assert arc["checks"]["index"]["loads"] == committed.arcs[kind].loads


def test_missing_grid_file_fails_and_names_the_repair(project, capsys):
    folder, use = project
    use()
    assert characterise(folder) == 2
    assert "make kit writes them" in capsys.readouterr().err


def test_cell_missing_from_the_grid_file_fails(project, capsys):
    folder, use = project
    released(folder, use)
    text = grid_file(folder).read_text().replace(EINVN, "sky130_fd_sc_hd__einvn_2")
    grid_file(folder).write_text(text)
    assert characterise(folder) == 2
    assert f"has no grid for {EINVN}" in capsys.readouterr().err


def test_changed_netlist_is_stale_before_any_run(project, capsys):
    folder, use = project
    released(folder, use)
    netlist = folder / "build" / "extracted" / f"{EINVN}.spice"
    netlist.write_text(netlist.read_text() + "* one more line\n")
    calls = use()
    assert characterise(folder) == 1
    output = capsys.readouterr().out
    assert f"the committed grid of {EINVN} is stale: the digest of its netlist differs" in output
    assert "make kit rewrites it" in output
    assert calls == []


@pytest.mark.parametrize("charge, stale", [(1 + 0.9e-6, False), (1 + 1.1e-6, True), (1 - 1.1e-6, True)])
def test_moved_capacitance_is_stale_after_the_static_run(project, capsys, charge, stale):
    folder, use = project
    released(folder, use)
    calls = use(charge=charge)
    assert characterise(folder) == (1 if stale else 0)
    output = capsys.readouterr().out
    assert ("Z's counted capacitance moved" in output) == stale
    assert (calls == [f"{EINVN}.static"]) == stale


def test_release_miss_stays_out_however_the_subset_ends(project):
    folder, use = project
    released(folder, use)
    text = grid_file(folder).read_text()
    text = re.sub(r"(\[cells\.\w+\.enable\]\nslews = .*\nloads = .*\n)passed = true\nmisses = \[\]",
                  r"\1passed = false\nmisses = [[1e-11, 5e-15]]", text)
    grid_file(folder).write_text(text)
    use()
    assert characterise(folder) == 0
    record = json.loads((folder / "build" / "characterise" / f"kit_{CORNER}.json").read_text())
    unseen = record[EINVN]["arcs"][1]["checks"]["unseen"]
    assert (unseen["release_passed"], unseen["passed"]) == (False, False)
    assert record[EINVN]["arcs"][0]["checks"]["unseen"]["passed"]


def test_written_arc_that_misses_its_subset_fails(project, monkeypatch, capsys):
    folder, use = project
    released(folder, use)
    use()
    original = ch.refine.unseen_check

    def missing(*args, **kwargs):
        check = original(*args, **kwargs)
        return ch.refine.UnseenCheck(check.tables, False)

    monkeypatch.setattr(ch.refine, "unseen_check", missing)
    assert characterise(folder) == 1
    assert "passed the release run's unseen-point check and misses its subset here" in capsys.readouterr().out


def test_release_run_of_a_sample_set_fails(project, capsys):
    folder, use = project
    use()
    assert cli.main(["characterise", "--set", "plain-ci", "--release", "--build", str(folder / "build"),
                     "--grids", str(folder / "grids")]) == 2
    assert "samples plain" in capsys.readouterr().err


# a committed grid against the release run behind the committed sample

SAMPLE = ROOT / "doc" / "samples" / CORNER / f"{EINVN}.lib"


@pytest.mark.spice
def test_committed_grid_reproduces_the_release_tables(tmp_path):
    netlist = ROOT / "build" / "extracted" / f"{EINVN}.spice"
    if not netlist.is_file():
        pytest.fail(f"missing {netlist.relative_to(ROOT)}: run `make extract` first")
    setup = ch.make_setup(CORNER)
    committed = grids.read(grids.path("kit", CORNER), "kit", CORNER)[EINVN]
    cell = cellsmod.load(EINVN, netlist)
    result, record = ch.measure_arc(setup, cell, "combinational", committed.capacitance, tmp_path, LIMITS,
                                    committed.arcs["combinational"])
    assert record["stop"] == "committed" and record["unseen"]["passed"]

    library = parse_liberty(SAMPLE.read_text())
    pin = library.get_groups("cell")[0].get_groups("pin", "Z")[0]
    arc = next(group for group in pin.get_groups("timing") if str(group["related_pin"]).strip('"') == "A")
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        table = arc.get_groups(name)[0]
        assert list(table.get_array("index_1")[0]) == [float(liberty.fmt(slew / 1e-9)) for slew in result.slews]
        assert list(table.get_array("index_2")[0]) == [float(liberty.fmt(load / 1e-12)) for load in result.loads]
        written = [[float(liberty.fmt(value / 1e-9)) for value in row] for row in result.values[name]]
        assert table.get_array("values").tolist() == written, name
