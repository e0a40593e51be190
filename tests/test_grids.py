import hashlib
import math
import shutil

import pytest

from umbrellabus import grids
from umbrellabus.grids import ArcGrid, CellGrid, GridError
from umbrellabus.refine import RefineError, subset_points
from umbrellabus.spice import DECKS

CORNER = "tt_025C_1v80"
CELL = "ub_ebufn_close_2"


def sha(word):
    return hashlib.sha256(word.encode()).hexdigest()


DIGESTS = {"netlist": sha("netlist"), "decks": sha("decks"), "models": sha("models")}
CAPACITANCE = {"rise": 2.25e-15, "fall": 2.5e-15}

ENABLE = f"""[cells.{CELL}.enable]
slews = [2e-11, 6e-11]
loads = [1e-15, 3e-15, 9e-15]
passed = false
misses = [[3e-11, 1.5e-15]]
"""

GOOD = f"""{grids.HEADER}
set = "plain"
corner = "{CORNER}"

[cells.{CELL}]
netlist = "{DIGESTS['netlist']}"
decks = "{DIGESTS['decks']}"
models = "{DIGESTS['models']}"
rise_capacitance = 2.25e-15
fall_capacitance = 2.5e-15

[cells.{CELL}.combinational]
slews = [1e-11, 4e-11, 1.5e-10]
loads = [5e-16, 2e-15, 8e-15]
passed = true
misses = []

{ENABLE}
[cells.{CELL}.disable]
slews = [1.5e-11, 5e-11, 2e-10]
loads = [7e-16, 4e-15]
passed = true
misses = []
"""


def edited(tmp_path, old="", new=""):
    if old:
        assert GOOD.count(old) == 1
    file = tmp_path / f"plain_{CORNER}.toml"
    file.write_text(GOOD.replace(old, new) if old else GOOD)
    return file


def released(name, scale):
    # no two values alike and none short in decimal, so a rounded or swapped value shows
    return CellGrid(
        name, {key: sha(f"{name} {key}") for key in grids.DIGESTS},
        {"rise": 2.2e-15 * scale / 3, "fall": 1.9e-15 * scale / 7},
        {"combinational": ArcGrid([scale * 1e-11 / 3, scale * 2.9e-11, scale * math.pi * 1e-11],
                                  [scale * 5e-16 / 7, scale * 2.3e-15], True, []),
         "enable": ArcGrid([scale * 1.3e-11 / 9, scale * 4.1e-11 / 3, scale * 0.1e-9 * 3],
                           [scale * 1.1e-15 / 9, scale * 3.7e-15, scale * math.e * 2e-15], False,
                           [(scale * 2.3e-11 / 3, scale * 1.7e-15 / 3), (scale * 1e-10 / 7, scale * 3.1e-15)]),
         "disable": ArcGrid([scale * 2.1e-11 / 11, scale * 6.7e-11 / 3],
                            [scale * 0.7e-15 / 3, scale * 2.9e-15 / 7, scale * 5.3e-15], False,
                            [(scale * 1.9e-11, scale * 0.3e-15 / 7 * 10)])})


# writing and reading

def test_write_then_read_round_trips_exactly(tmp_path):
    written = {"ub_ebufn_close_2": released("ub_ebufn_close_2", 1.0),
               "ub_ebufn_close_8": released("ub_ebufn_close_8", 1.37)}
    file = grids.write(tmp_path / "grids" / f"plain_{CORNER}.toml", "plain", CORNER, written)
    found = grids.read(file, "plain", CORNER)
    assert list(found) == list(written)
    assert found == written


def test_write_then_read_keeps_an_arc_with_no_verdict(tmp_path):
    written = {CELL: released(CELL, 1.0)}
    written[CELL].arcs["disable"] = ArcGrid([1e-11 / 3, 2.9e-11], [5e-16 / 7, 2.3e-15])
    file = grids.write(tmp_path / f"plain_{CORNER}.toml", "plain", CORNER, written)
    assert grids.read(file, "plain", CORNER, verdicts=False) == written


@pytest.mark.parametrize("where", ["capacitance", "slews"])
def test_write_refuses_a_number_that_is_not_finite(tmp_path, where):
    grid = released(CELL, 1.0)
    if where == "capacitance":
        grid.capacitance["fall"] = math.nan
    else:
        grid.arcs["enable"].slews[-1] = math.inf
    file = tmp_path / f"plain_{CORNER}.toml"
    with pytest.raises(GridError, match="cannot stand in a grid file"):
        grids.write(file, "plain", CORNER, {CELL: grid})
    assert not file.exists()


def test_read_the_hand_written_file(tmp_path):
    grid = grids.read(edited(tmp_path), "plain", CORNER)[CELL]
    assert grid.digests == DIGESTS
    assert grid.capacitance == CAPACITANCE
    assert grid.arcs["combinational"] == ArcGrid([1e-11, 4e-11, 1.5e-10], [5e-16, 2e-15, 8e-15], True, [])
    assert grid.arcs["enable"] == ArcGrid([2e-11, 6e-11], [1e-15, 3e-15, 9e-15], False, [(3e-11, 1.5e-15)])


def test_read_refuses_a_missing_file(tmp_path):
    with pytest.raises(GridError, match=f"grids of plain at {CORNER} are missing, and make plain writes them"):
        grids.read(tmp_path / f"plain_{CORNER}.toml", "plain-ci", CORNER)


@pytest.mark.parametrize("tail", ["", "[cells]\n"])
def test_read_refuses_a_file_with_no_cells(tmp_path, tail):
    file = tmp_path / f"plain_{CORNER}.toml"
    file.write_text(f'{grids.HEADER}\nset = "plain"\ncorner = "{CORNER}"\n{tail}')
    with pytest.raises(GridError, match="holds no cells"):
        grids.read(file, "plain", CORNER)


@pytest.mark.parametrize("old, new, message", [
    # header and file
    (grids.HEADER, "# grids of the plain set", "does not start with the line that names its generator"),
    (grids.HEADER, "\n" + grids.HEADER, "does not start with the line that names its generator"),
    ("rise_capacitance = 2.25e-15", "rise_capacitance = 2.25e-15 F", "is garbled"),
    ('set = "plain"', 'set = "kit"', f"names the set 'kit' at '{CORNER}', not plain"),
    ('set = "plain"\n', "", "names the set None"),
    (f'corner = "{CORNER}"', 'corner = "ss_n40C_1v60"', f"at 'ss_n40C_1v60', not plain at {CORNER}"),

    # arcs and digests
    (ENABLE, "", "no enable grid"),
    (f'decks = "{DIGESTS["decks"]}"\n', "", "the decks digest is missing or is not a sha256 digest"),
    (DIGESTS["models"], DIGESTS["models"][:-1], "the models digest is missing or is not a sha256 digest"),
    (DIGESTS["models"], DIGESTS["models"] + "0", "the models digest is missing or is not a sha256 digest"),
    (DIGESTS["netlist"], DIGESTS["netlist"][:-1] + "g", "the netlist digest is missing or is not a sha256 digest"),
    ("slews = [2e-11, 6e-11]", "slews = [2e-11, 2e-11]", "enable: the slew axis must rise"),
    ("slews = [2e-11, 6e-11]", "slews = [6e-11, 2e-11]", "enable: the slew axis must rise"),
    ("loads = [1e-15, 3e-15, 9e-15]", "loads = [1e-15, 3e-15, 3e-15]", "enable: the load axis must rise"),

    # verdicts
    ("loads = [5e-16, 2e-15, 8e-15]\npassed = true\n", "loads = [5e-16, 2e-15, 8e-15]\n",
     "combinational: no verdict"),
    ("passed = false\nmisses = [[3e-11, 1.5e-15]]\n", "misses = [[3e-11, 1.5e-15]]\n", "enable: no verdict"),
    ("passed = false\nmisses = [[3e-11, 1.5e-15]]\n", "passed = false\n", "enable: the misses are not a list"),
    ("loads = [5e-16, 2e-15, 8e-15]\npassed = true\nmisses = []",
     "loads = [5e-16, 2e-15, 8e-15]\npassed = true\nmisses = [[2e-11, 1e-15]]",
     "combinational: the verdict and the 1 misses disagree"),
    ("passed = false\nmisses = [[3e-11, 1.5e-15]]", "passed = false\nmisses = []",
     "enable: the verdict and the 0 misses disagree"),
])
def test_read_refuses_a_bad_file(tmp_path, old, new, message):
    with pytest.raises(GridError, match=message):
        grids.read(edited(tmp_path, old, new), "plain", CORNER)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("value", [None, "0", "0.0", "-2.25e-15", '"2.25e-15"', "true", "1e-9"])
def test_read_refuses_a_bad_capacitance(tmp_path, edge, value):
    old = f"{edge}_capacitance = {CAPACITANCE[edge]!r}\n"
    new = "" if value is None else f"{edge}_capacitance = {value}\n"
    with pytest.raises(GridError, match=f"{edge}_capacitance is missing or is not a capacitance in farads"):
        grids.read(edited(tmp_path, old, new), "plain", CORNER)


@pytest.mark.parametrize("misses", [
    "[[3e-11]]", "[[3e-11, 1.5e-15, 2e-15]]", "[3e-11, 1.5e-15]", '[[3e-11, "1.5e-15"]]', "[[3e-11, true]]",
    "[[nan, 1.5e-15]]", "[[3e-11, inf]]", '"3e-11 1.5e-15"',
])
def test_read_refuses_a_miss_that_is_not_a_pair_of_numbers(tmp_path, misses):
    file = edited(tmp_path, "misses = [[3e-11, 1.5e-15]]", f"misses = {misses}")
    with pytest.raises(GridError, match="enable: (the misses are not a list of slew and load pairs|a missed point "
                                         "is not (a slew and a load|finite))"):
        grids.read(file, "plain", CORNER)


# verdicts

DISABLE_VERDICT = "loads = [7e-16, 4e-15]\npassed = true\nmisses = []\n"


def test_read_without_verdicts_accepts_an_arc_with_none(tmp_path):
    file = edited(tmp_path, DISABLE_VERDICT, "loads = [7e-16, 4e-15]\n")
    grid = grids.read(file, "plain", CORNER, verdicts=False)[CELL]
    assert grid.arcs["disable"] == ArcGrid([1.5e-11, 5e-11, 2e-10], [7e-16, 4e-15], None, [])
    assert grid.arcs["enable"].passed is False
    with pytest.raises(GridError, match="disable: no verdict"):
        grids.read(file, "plain", CORNER, verdicts=True)


@pytest.mark.parametrize("kept, message", [("passed = true\n", "not a list"), ("misses = []\n", "no verdict")])
def test_read_without_verdicts_refuses_half_a_verdict(tmp_path, kept, message):
    file = edited(tmp_path, DISABLE_VERDICT, "loads = [7e-16, 4e-15]\n" + kept)
    with pytest.raises(GridError, match=f"disable: .*{message}"):
        grids.read(file, "plain", CORNER, verdicts=False)


def test_select_names_a_cell_the_file_lacks(tmp_path):
    file = edited(tmp_path)
    found = grids.read(file, "plain", CORNER)
    assert list(grids.select(found, [CELL], file)) == [CELL]
    with pytest.raises(GridError, match=f"plain_{CORNER}.toml has no grid for ub_ebufn_close_8$"):
        grids.select(found, [CELL, "ub_ebufn_close_8"], file)


# staleness

@pytest.mark.parametrize("key", ["netlist", "decks", "models"])
def test_stale_digests_names_the_key_that_differs(key):
    grid = CellGrid(CELL, dict(DIGESTS), dict(CAPACITANCE), {})
    assert grids.stale_digests(grid, dict(DIGESTS)) == []
    assert grids.stale_digests(grid, {**DIGESTS, key: sha("changed")}) == [key]


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, moved", [(0.9, False), (1.1, True)])
def test_stale_capacitance_at_the_agreement(edge, sign, share, moved):
    grid = CellGrid(CELL, dict(DIGESTS), dict(CAPACITANCE), {})
    measured = {**CAPACITANCE, edge: CAPACITANCE[edge] * (1 + sign * share * grids.CAPACITANCE_AGREEMENT)}
    found = grids.stale_capacitance(grid, measured)
    if moved:
        assert len(found) == 1 and found[0].startswith(f"{edge} ")
    else:
        assert found == []


# provenance

NETLIST = """.subckt ub_ebufn_close_2 A TE_B VGND VNB VPB VPWR Z
Xenable_n0 enable TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
"""
TEMPLATES = sorted(path.name for path in DECKS.glob("*.sp"))


def model_lines(root):
    return [".param MC_MM_SWITCH=0", f".include {root}/libs.tech/combined/continuous/parameters_fet_tt.spice",
            f".include {root}/libs.tech/combined/continuous/models_typical.spice"]


@pytest.fixture
def sources(tmp_path):
    netlist = tmp_path / "ub_ebufn_close_2.spice"
    netlist.write_text(NETLIST)
    decks = tmp_path / "decks"
    shutil.copytree(DECKS, decks)
    return netlist, decks, tmp_path / "one" / "sky130A"


def differing(first, second):
    return [key for key in first if first[key] != second[key]]


def test_provenance_repeats(sources):
    netlist, decks, root = sources
    first = grids.provenance(netlist, model_lines(root), root, decks)
    assert first == grids.provenance(netlist, model_lines(root), root, decks)
    assert first == grids.provenance(netlist, model_lines(root), root)
    assert list(first) == ["netlist", "decks", "models"]
    assert all(len(value) == 64 and set(value) <= set("0123456789abcdef") for value in first.values())


def test_provenance_one_netlist_byte(sources):
    netlist, decks, root = sources
    before = grids.provenance(netlist, model_lines(root), root, decks)
    netlist.write_text(NETLIST.replace("w=0.42", "w=0.43"))
    assert differing(before, grids.provenance(netlist, model_lines(root), root, decks)) == ["netlist"]


@pytest.mark.parametrize("name", TEMPLATES)
def test_provenance_one_template(sources, name):
    netlist, decks, root = sources
    before = grids.provenance(netlist, model_lines(root), root, decks)
    template = decks / name
    template.write_text(template.read_text() + "*\n")
    assert differing(before, grids.provenance(netlist, model_lines(root), root, decks)) == ["decks"]


def test_provenance_models_ignore_the_kit_root(sources, tmp_path):
    netlist, decks, root = sources
    other = tmp_path / "two" / "pdk" / "sky130A"
    assert model_lines(root) != model_lines(other)
    before = grids.provenance(netlist, model_lines(root), root, decks)
    assert grids.provenance(netlist, model_lines(other), other, decks) == before

    changed = [line.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1") for line in model_lines(root)]
    assert differing(before, grids.provenance(netlist, changed, root, decks)) == ["models"]


def test_provenance_refuses_a_missing_netlist(sources, tmp_path):
    _, decks, root = sources
    with pytest.raises(GridError, match="no netlist at"):
        grids.provenance(tmp_path / "ub_ebufn_close_8.spice", model_lines(root), root, decks)


@pytest.mark.parametrize("name", TEMPLATES)
def test_provenance_refuses_a_missing_template(sources, name):
    netlist, decks, root = sources
    (decks / name).unlink()
    with pytest.raises(GridError, match=f"no deck template .*{name}"):
        grids.provenance(netlist, model_lines(root), root, decks)


# paths

@pytest.mark.parametrize("set_name, name", [
    ("plain-ci", f"plain_{CORNER}.toml"), ("plain", f"plain_{CORNER}.toml"), ("kit", f"kit_{CORNER}.toml"),
])
def test_path_of_each_set(tmp_path, set_name, name):
    assert grids.path(set_name, CORNER, tmp_path) == tmp_path / name
    assert grids.path(set_name, CORNER) == grids.FOLDER / name


def test_plain_ci_reads_the_plain_file_and_kit_refuses_it(tmp_path):
    file = edited(tmp_path)
    assert grids.path("plain-ci", CORNER, tmp_path) == file
    assert list(grids.read(file, "plain-ci", CORNER)) == [CELL]
    with pytest.raises(GridError, match="names the set 'plain'.*not kit"):
        grids.read(file, "kit", CORNER)


def test_unknown_set_fails(tmp_path):
    with pytest.raises(GridError, match="no grid file belongs to the set 'nokit'"):
        grids.path("nokit", CORNER, tmp_path)
    with pytest.raises(GridError, match="no grid file belongs to the set 'nokit'"):
        grids.read(edited(tmp_path), "nokit", CORNER)


# subset points

SLEWS = [1.5e-11, 4e-11, 9e-11, 2.1e-10, 5e-10]
LOADS = [5e-16, 2.5e-15, 1.1e-14]


def rising(count, first, ratio):
    # unequal steps, so a swapped axis or a wrong interval gives another point
    return [first * ratio ** index + first * index / 7 for index in range(count)]


def thirds(slews, loads, intervals):
    return {(low + (high - low) / 3, near + (far - near) / 3)
            for low, high, near, far in ((slews[i], slews[i + 1], loads[j], loads[j + 1]) for i, j in intervals)}


def edges(slew_intervals, load_intervals):
    return {(i, j) for i in range(slew_intervals) for j in range(load_intervals)
            if i in (0, slew_intervals - 1) or j in (0, load_intervals - 1)}


@pytest.mark.parametrize("slews, loads", [(SLEWS, LOADS), (rising(8, 1e-11, 1.6), rising(6, 4e-16, 2.1))])
def test_transposed_grid_gives_transposed_points(slews, loads):
    points = subset_points(slews, loads)
    flipped = subset_points(loads, slews)
    assert len(points) == len(set(points)) == len(flipped)
    assert {(slew, load) for load, slew in flipped} == set(points)


def test_five_by_three_takes_every_interval():
    everything = {(i, j) for i in range(4) for j in range(2)}
    assert set(subset_points(SLEWS, LOADS)) == thirds(SLEWS, LOADS, everything)


@pytest.mark.parametrize("slew_count, load_count", [(2, 2), (3, 6), (5, 3), (6, 9), (13, 17)])
def test_every_first_and_last_interval_point_is_chosen(slew_count, load_count):
    slews, loads = rising(slew_count, 1e-11, 1.5), rising(load_count, 5e-16, 1.3)
    expected = thirds(slews, loads, edges(slew_count - 1, load_count - 1))
    assert expected <= set(subset_points(slews, loads))


def test_interior_lattice_by_hand():
    # seven slew intervals put the inner third and two thirds at intervals 2 and 4, four load intervals at 1 and 2
    slews, loads = rising(8, 1e-11, 1.6), rising(5, 4e-16, 2.1)
    lattice = {(2, 1), (2, 2), (4, 1), (4, 2)}
    points = subset_points(slews, loads)
    assert len(points) == len(set(points))
    assert set(points) == thirds(slews, loads, edges(7, 4) | lattice)


@pytest.mark.parametrize("slew_intervals, load_intervals", [(4, 4), (4, 7), (5, 4), (5, 5), (6, 8), (12, 16)])
def test_interior_is_four_points(slew_intervals, load_intervals):
    slews, loads = rising(slew_intervals + 1, 1e-11, 1.4), rising(load_intervals + 1, 5e-16, 1.7)
    inside = set(subset_points(slews, loads)) - thirds(slews, loads, edges(slew_intervals, load_intervals))
    assert len(inside) == 4
    assert len({slew for slew, _ in inside}) == 2 and len({load for _, load in inside}) == 2


def test_missed_points_are_added_once():
    slews, loads = rising(8, 1e-11, 1.6), rising(5, 4e-16, 2.1)
    chosen = subset_points(slews, loads)
    grid_point = (slews[3], loads[2])
    points = subset_points(slews, loads, [list(chosen[5]), grid_point, list(grid_point)])
    assert points == chosen + [grid_point]


@pytest.mark.parametrize("miss", [
    "1e-10 2e-15", "15e-12", 1e-10, math.nan, (math.nan, 2e-15), (1e-10, math.inf), (1e-10,), None,
    (1e-10, 2e-15, 3e-15),
])
def test_garbled_miss_fails(miss):
    with pytest.raises(RefineError, match="a missed point is not"):
        subset_points(SLEWS, LOADS, [miss])


@pytest.mark.parametrize("slews, loads, message", [
    ([1.5e-11, 1.5e-11, 4e-11], LOADS, "slew axis must rise"),
    (SLEWS, [5e-16, 1.1e-14, 2.5e-15], "load axis must rise"),
    (SLEWS, [5e-16], "at least two"),
])
def test_axis_that_does_not_rise_fails(slews, loads, message):
    with pytest.raises(RefineError, match=message):
        subset_points(slews, loads)


# the first index of a close cell's enable arc

def test_first_load_round_trips(tmp_path):
    grid = released(CELL, 1.0)
    grid.arcs["enable"].first = grid.arcs["enable"].loads[1]
    file = grids.write(tmp_path / f"plain_{CORNER}.toml", "plain", CORNER, {CELL: grid})
    assert "first_load = " in file.read_text()
    assert grids.read(file, "plain", CORNER)[CELL] == grid


def test_read_the_hand_written_first_load(tmp_path):
    file = edited(tmp_path, "loads = [1e-15, 3e-15, 9e-15]\n", "loads = [1e-15, 3e-15, 9e-15]\nfirst_load = 3e-15\n")
    assert grids.read(file, "plain", CORNER)[CELL].arcs["enable"].first == 3e-15


@pytest.mark.parametrize("value", ["3.0000001e-15", "9e-15", "true", '"3e-15"'])
def test_read_refuses_a_first_load_off_the_grid_or_at_its_end(tmp_path, value):
    file = edited(tmp_path, "loads = [1e-15, 3e-15, 9e-15]\n",
                  f"loads = [1e-15, 3e-15, 9e-15]\nfirst_load = {value}\n")
    with pytest.raises(GridError, match="first_load"):
        grids.read(file, "plain", CORNER)


def test_read_refuses_a_first_load_on_another_arc(tmp_path):
    file = edited(tmp_path, "loads = [5e-16, 2e-15, 8e-15]\n", "loads = [5e-16, 2e-15, 8e-15]\nfirst_load = 2e-15\n")
    with pytest.raises(GridError, match="combinational: first_load is not the first load of an enable arc"):
        grids.read(file, "plain", CORNER)
