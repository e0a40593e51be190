import json
import math
import tomllib
from pathlib import Path

import pytest

from umbrellabus import characterise as ch
from umbrellabus import cli
from umbrellabus import disablecheck
from umbrellabus import grids
from umbrellabus import refine
from umbrellabus import spice
from umbrellabus import tables
from umbrellabus.characterise import Arc, CellModel, Table

from support import near
from test_characterise import netlists
from test_disablecheck import EINVN, PIN, PIN_FALL, FakeSpice

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt_025C_1v80"
KEY = f"arc:{EINVN}/{CORNER}/TE_B-Z/three_state_disable"
SUBSET_LINE = f"{EINVN}: the disable arc passed the release run's check and misses its subset here"

# five slews and six loads in ns and pF, so that the subset leaves out the inner thirds off its lattice
SLEWS = [0.01, 0.04, 0.15, 0.5, 1.5]
LOADS = [0.003, 0.008, 0.02, 0.05, 0.12, 0.24]
RISE = [[0.030 + 0.060 * slew + 0.45 * load for load in LOADS] for slew in SLEWS]
FALL = [[0.026 + 0.055 * slew + 0.38 * load for load in LOADS] for slew in SLEWS]
GRID_SLEWS = [value * 1e-9 for value in SLEWS]
GRID_LOADS = [value * 1e-12 for value in LOADS]


def model():
    delay = {name: Table(SLEWS, LOADS, RISE) for name in ("cell_rise", "cell_fall", "rise_transition",
                                                          "fall_transition")}
    arcs = [Arc("A", "combinational", "negative_unate", delay),
            Arc("TE_B", "three_state_enable", "negative_unate", delay),
            Arc("TE_B", "three_state_disable", "positive_unate",
                {"cell_rise": Table(SLEWS, LOADS, RISE), "cell_fall": Table(SLEWS, LOADS, FALL)})]
    return CellModel(cell=EINVN, corner=CORNER, area=1.0, function="(!A)", three_state="(TE_B)", enable="TE_B",
                     capacitance={"Z": {"capacitance": PIN, "rise_capacitance": PIN, "fall_capacitance": PIN_FALL}},
                     bias={}, leakage={}, arcs=arcs)


def table_ps(point):
    values = RISE if point.from_low else FALL
    return tables.bilinear(SLEWS, LOADS, values, point.slew / 1e-9, point.load / 1e-12) * 1000


def third(slew_interval, load_interval):
    return refine.third(GRID_SLEWS, GRID_LOADS, slew_interval, load_interval)


def at(point, place):
    return math.isclose(point.slew, place[0], rel_tol=1e-12) and math.isclose(point.load, place[1], rel_tol=1e-12)


def off_at(place, from_low=True):
    # the direct run 10 percent below the table at one point of one edge
    def direct_ps(point):
        if point.from_low == from_low and at(point, place):
            return table_ps(point) / 1.1
        return table_ps(point)

    return direct_ps


@pytest.fixture(scope="module")
def kit_setup():
    return ch.make_setup(CORNER)


@pytest.fixture
def folder(tmp_path):
    ch.save({EINVN: model()}, tmp_path / "build" / "characterise" / f"kit_{CORNER}.json")
    netlists(tmp_path / "build" / "extracted", [EINVN])
    (tmp_path / "pending").write_text("")
    (tmp_path / "kept.toml").write_text("")
    return tmp_path


@pytest.fixture
def simulate(monkeypatch, kit_setup):
    def use(direct_ps=table_ps, kept=()):
        fake = FakeSpice(kit_setup, {EINVN: model()}, direct_ps, kept)
        monkeypatch.setattr(spice, "run_all", fake)
        return fake

    return use


def grid_file(folder):
    return folder / "grids" / f"kit_{CORNER}.toml"


def write_grid(folder, passed=None, misses=(), loads=GRID_LOADS):
    checked = {"passed": True, "misses": []}
    arcs = {kind: grids.ArcGrid(GRID_SLEWS, GRID_LOADS, **checked) for kind in ("combinational", "enable")}
    arcs["disable"] = grids.ArcGrid(GRID_SLEWS, list(loads), passed, list(misses))
    digests = {key: grids.digest(key) for key in grids.DIGESTS}
    cell = grids.CellGrid(EINVN, digests, {"rise": PIN * 1e-12, "fall": PIN_FALL * 1e-12}, arcs)
    grids.write(grid_file(folder), "kit", CORNER, {EINVN: cell})


def check(folder, *extra):
    return cli.main(["check-disable", "--set", "kit", "--cells", EINVN, "--build", str(folder / "build"),
                     "--grids", str(folder / "grids"), "--pending", str(folder / "pending"), "--jobs", "1",
                     "--limits", str(ROOT / "signoff" / "kitcheck.limits.toml"), "--points",
                     str(folder / "kept.toml"), *extra])


def write_kept(folder, *points, cell=EINVN, corner=CORNER):
    lines = []
    for slew, load in points:
        lines += ["[[point]]", 'set = "kit"', f'corner = "{corner}"', f'cell = "{cell}"', f"slew = {slew!r}",
                  f"load = {load!r}"]
    (folder / "kept.toml").write_text("\n".join(lines) + "\n")


def written_disable(folder):
    return tomllib.loads(grid_file(folder).read_text())["cells"][EINVN]["disable"]


def report(folder):
    return json.loads((folder / "build" / "checks" / f"disable_kit_{CORNER}.json").read_text())[EINVN]


def seen_points(fake, from_low):
    return sorted((point.slew, point.load) for point in fake.seen if point.from_low == from_low)


# release runs

def test_release_run_checks_every_point_and_writes_the_verdict(folder, simulate, capsys):
    write_grid(folder)
    fake = simulate()
    assert check(folder, "--release") == 0
    assert sorted(fake.seen, key=repr) == sorted(fake.points.values(), key=repr)
    assert len(fake.seen) == 2 * (5 * 6 + 4 * 5)

    disable = written_disable(folder)
    assert (disable["passed"], disable["misses"]) == (True, [])
    assert (disable["slews"], disable["loads"]) == (GRID_SLEWS, GRID_LOADS)
    committed = grids.read(grid_file(folder), "kit", CORNER)[EINVN]
    assert committed.arcs["disable"] == grids.ArcGrid(GRID_SLEWS, GRID_LOADS, True, [])
    assert f"disable verdicts of 1 cells written to {grid_file(folder)}" in capsys.readouterr().out


@pytest.mark.parametrize("listed", [False, True])
def test_release_miss_at_a_third_is_written(folder, simulate, capsys, listed):
    if listed:
        (folder / "pending").write_text(f"{KEY}  the disable table misses at one third\n")
    write_grid(folder)
    place = third(1, 1)
    fake = simulate(off_at(place))
    assert check(folder, "--release") == (0 if listed else 1)
    assert len(fake.seen) == 2 * (5 * 6 + 4 * 5)

    disable = written_disable(folder)
    assert disable["passed"] is False
    assert disable["misses"] == [near(list(place), rel=1e-12)]
    entry = report(folder)
    assert (entry["passed"], entry["misses"]) == (False, 1)
    assert entry["third"]["error_pct"] == near(10.0, rel=1e-6)
    output = capsys.readouterr().out
    assert f"{EINVN}: the disable arc misses at 1 of 100 points" in output
    assert (f"{KEY}: not listed in" in output) is not listed


# committed runs

def test_committed_run_takes_the_subset_and_the_release_misses(folder, simulate, capsys):
    missed = third(1, 2)
    write_grid(folder, passed=False, misses=[missed])
    fake = simulate()
    assert check(folder) == 1

    subset = refine.subset_points(GRID_SLEWS, GRID_LOADS, [missed])
    assert missed not in refine.subset_points(GRID_SLEWS, GRID_LOADS)
    assert len(subset) == 19
    for from_low in (True, False):
        assert seen_points(fake, from_low) == [near(pair, rel=1e-12) for pair in sorted(subset)]

    entry = report(folder)
    assert (entry["points"], entry["misses"]) == (38, 0)
    assert (entry["subset"], entry["passed"], entry["release_passed"]) == (True, False, False)
    output = capsys.readouterr().out
    assert f"{EINVN}: the disable arc missed the release run's check, and misses at 0 of 38 points here" in output
    assert f"{KEY}: not listed in" in output
    assert SUBSET_LINE not in output


def test_committed_run_that_misses_its_subset_fails(folder, simulate, capsys):
    write_grid(folder, passed=True)
    place = third(0, 0)
    assert place in refine.subset_points(GRID_SLEWS, GRID_LOADS)
    simulate(off_at(place, from_low=False))
    assert check(folder) == 1

    entry = report(folder)
    assert (entry["misses"], entry["passed"], entry["release_passed"]) == (1, False, True)
    assert SUBSET_LINE in capsys.readouterr().out


def test_committed_run_that_passes_its_subset(folder, simulate, capsys):
    write_grid(folder, passed=True)
    simulate()
    assert check(folder) == 0
    entry = report(folder)
    assert (entry["points"], entry["passed"], entry["release_passed"]) == (36, True, True)
    assert SUBSET_LINE not in capsys.readouterr().out


@pytest.mark.parametrize("loads", [GRID_LOADS[:-1], GRID_LOADS[:-1] + [0.25e-12]])
def test_disable_index_other_than_the_grid_fails(folder, simulate, capsys, loads):
    write_grid(folder, passed=True, loads=loads)
    fake = simulate()
    assert check(folder) == 2
    error = capsys.readouterr().err
    assert f"the disable index of {EINVN} in" in error
    assert fake.seen == []


@pytest.mark.parametrize("extra", [(), ("--release",)])
def test_missing_grid_file_fails(folder, simulate, capsys, extra):
    fake = simulate()
    assert check(folder, *extra) == 2
    error = capsys.readouterr().err
    assert f"no grid file {grid_file(folder)}" in error
    assert "make kit writes them" in error
    assert fake.seen == []


# kept points

KEPT = (0.029e-9, 0.05e-12)


def test_committed_run_adds_the_kept_points(folder, simulate, capsys):
    write_grid(folder, passed=True)
    write_kept(folder, KEPT)
    # a kept point of another corner or cell does not run here
    (folder / "kept.toml").write_text((folder / "kept.toml").read_text() +
                                      '[[point]]\nset = "kit"\ncorner = "tt_025C_1v80"\n'
                                      'cell = "sky130_fd_sc_hd__einvp_2"\nslew = 3e-11\nload = 5e-14\n')
    fake = simulate(kept=[KEPT])
    assert check(folder) == 0
    subset = refine.subset_points(GRID_SLEWS, GRID_LOADS)
    for from_low in (True, False):
        assert seen_points(fake, from_low) == sorted(subset + [KEPT])
    entry = report(folder)
    assert (entry["points"], entry["misses"], entry["passed"]) == (38, 0, True)
    assert entry["kept"]["slew"] == KEPT[0]


@pytest.mark.parametrize("extra", [(), ("--release",)])
def test_kept_point_that_misses_fails_and_is_written(folder, simulate, capsys, extra):
    write_grid(folder, passed=True)
    write_kept(folder, KEPT)
    fake = simulate(off_at(KEPT, from_low=False), kept=[KEPT])
    assert check(folder, *extra) == 1
    entry = report(folder)
    assert (entry["misses"], entry["passed"]) == (1, False)
    assert entry["kept"]["error_pct"] == near(10.0, rel=1e-6)
    assert entry["missed"] == [list(KEPT)]
    assert len(fake.seen) == 2 * ((5 * 6 + 4 * 5) if extra else 18) + 2
    output = capsys.readouterr().out
    assert f"{KEY}: not listed in" in output
    if extra:
        disable = written_disable(folder)
        assert (disable["passed"], disable["misses"]) == (False, [list(KEPT)])
    else:
        assert SUBSET_LINE in output


@pytest.mark.parametrize("extra", [(), ("--release",)])
def test_missing_kept_file_fails(folder, simulate, capsys, extra):
    write_grid(folder, passed=True)
    (folder / "kept.toml").unlink()
    fake = simulate()
    assert check(folder, *extra) == 2
    assert "no file of kept disable points" in capsys.readouterr().err
    assert fake.seen == []


def test_kept_point_outside_the_index_fails(folder, simulate, capsys):
    write_grid(folder, passed=True)
    write_kept(folder, (1.6e-9, 0.05e-12))
    fake = simulate()
    assert check(folder) == 2
    assert "lies outside the cell_rise index" in capsys.readouterr().err
    assert fake.seen == []


def test_committed_kept_points_lie_in_their_grids():
    kept = disablecheck.kept_points(disablecheck.KEPT, cli.KEPT_SETS)
    assert kept
    for (owner, corner, cell), points in kept.items():
        grid = grids.read(grids.path(owner, corner), owner, corner)[cell].arcs["disable"]
        for slew, load in points:
            assert grid.slews[0] <= slew <= grid.slews[-1] and grid.loads[0] <= load <= grid.loads[-1]
