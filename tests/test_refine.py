import math

import numpy as np
import pytest

from umbrellabus import tables
from umbrellabus.refine import RefineError, _blame, _Runs, one_third_points, refine, unseen_check

SLEW = 100e-12
LOAD = 1e-15
NS = 1e-9
PERCENT = 5.0
FLOOR = 2e-12


class Simulator:
    def __init__(self, function):
        self.function = function
        self.batches = []

    def __call__(self, points):
        self.batches.append(list(points))
        return [self.function(slew / SLEW, load / LOAD) for slew, load in points]

    def points(self):
        return [point for batch in self.batches for point in batch]


def axes(curved, along, across):
    # along is the curved axis in units, across the other one
    if curved == "slew":
        return [x * SLEW for x in along], [y * LOAD for y in across]
    return [x * SLEW for x in across], [y * LOAD for y in along]


def on(curved, x, y):
    return (x, y) if curved == "slew" else (y, x)


def tent(z, low, high):
    return max(0.0, 1 - abs(2 * (z - low) / (high - low) - 1))


def bump(z, centre):
    return math.exp(-((z - centre) / 0.3) ** 2)


def hump(x, y, slew, load):
    # zero on and outside the edges of the unit cell from (slew, load), one at its centre
    if not (slew <= x <= slew + 1 and load <= y <= load + 1):
        return 0.0
    return math.sin(math.pi * (x - slew)) * math.sin(math.pi * (y - load))


def test_bilinear_surface_splits_nothing():
    def surface(x, y):
        return {"cell_rise": NS * (1 + 0.3 * x + 0.2 * y + 0.05 * x * y),
                "cell_fall": NS * (2 - 0.1 * x + 0.4 * y + 0.02 * x * y),
                "rise_energy": 1e-15 * (1 + x * x + y * y)}

    simulate = Simulator(surface)
    slews = [x * SLEW for x in (1, 2, 4, 8)]
    loads = [y * LOAD for y in (1, 3, 6, 12, 20)]
    result = refine(slews, loads, simulate, ["cell_rise", "cell_fall"], PERCENT, FLOOR)
    assert result.slews == slews and result.loads == loads
    assert result.record.stop == "converged"
    assert [(r.slew_splits, r.load_splits) for r in result.record.rounds] == [([], [])]
    # grid, then mid slews at five loads, mid loads at four slews and the twelve cell centres
    assert [len(batch) for batch in simulate.batches] == [20, 3 * 5 + 4 * 4 + 3 * 4]
    assert result.record.points == 63
    assert set(result.values) == {"cell_rise", "cell_fall", "rise_energy"}
    assert result.values["rise_energy"].shape == (4, 5)
    assert result.values["cell_rise"][3, 4] == surface(8, 20)["cell_rise"]


@pytest.mark.parametrize("curved", ["slew", "load"])
def test_curved_in_one_axis_splits_only_that_axis(curved):
    def surface(x, y):
        along, across = on(curved, x, y)
        # the carried energy is curved across, so judging it would split the wrong axis
        return {"cell_rise": NS * (1 + 0.2 * x + 0.1 * y + 0.05 * x * y + bump(along, 2.5)),
                "cell_fall": NS * (1.5 + 0.1 * x + 0.2 * y),
                "rise_energy": NS * (1 + 10 * bump(across, 3.5))}

    simulate = Simulator(surface)
    slews, loads = axes(curved, range(7), range(7))
    result = refine(slews, loads, simulate, ["cell_rise", "cell_fall"], PERCENT, FLOOR)
    along, across = (result.slews, result.loads) if curved == "slew" else (result.loads, result.slews)
    unit, other = (SLEW, LOAD) if curved == "slew" else (LOAD, SLEW)
    assert along == pytest.approx([z * unit for z in (0, 1, 2, 2.5, 3, 4, 5, 6)], rel=1e-12)

    # the bump misses at the centre of every cell in its column, but each centre lies on the straight line
    # between the mid points of its interval, so nothing across splits
    assert across == [z * other for z in range(7)]
    first, second = result.record.rounds
    splits, others = (first.slew_splits, first.load_splits) if curved == "slew" else (first.load_splits, first.slew_splits)
    assert splits == [pytest.approx((2 * unit, 3 * unit), rel=1e-12)]
    assert others == []
    assert (second.slew_splits, second.load_splits) == ([], [])
    assert result.record.stop == "converged"

    # grid, then 6 by 7 mid points each way and 36 centres, then the two halves at 7 points and no centres
    assert [len(batch) for batch in simulate.batches] == [49, 42 + 42 + 36, 2 * 7]
    assert result.record.points == 183


@pytest.mark.parametrize("curved", ["slew", "load"])
@pytest.mark.parametrize("peak, ends, splits", [
    (1 * NS, 0.9499 * NS, True),
    (1 * NS, 0.9501 * NS, False),
    # under the 2 ps floor a 10 percent miss passes
    (20e-12, 20e-12 - 2.01e-12, True),
    (20e-12, 20e-12 - 1.99e-12, False),
])
def test_split_just_past_the_bound(curved, peak, ends, splits):
    def surface(x, y):
        along, across = on(curved, x, y)
        # the peak sits on both grid lines across and falls to the ends at the cell centre
        return {"cell_rise": ends + (peak - ends) * tent(along, 1, 2) * (1 - tent(across, 1, 2))}

    slews, loads = axes(curved, [1, 2], [1, 2])
    result = refine(slews, loads, Simulator(surface), ["cell_rise"], PERCENT, FLOOR)
    first = result.record.rounds[0]
    split, other = (first.slew_splits, first.load_splits) if curved == "slew" else (first.load_splits, first.slew_splits)
    unit = SLEW if curved == "slew" else LOAD
    assert split == ([pytest.approx((unit, 2 * unit), rel=1e-12)] if splits else [])
    assert other == []
    assert result.record.stop == "converged" and len(result.record.rounds) == (2 if splits else 1)
    if not splits:
        worst = result.record.worst
        assert worst.percent == pytest.approx(100 * (peak - ends) / peak, rel=1e-9)
        assert on(curved, worst.slew / SLEW, worst.load / LOAD) == pytest.approx((1.5, 1), rel=1e-12)
        assert worst.passed


@pytest.mark.parametrize("cell", [(0, 2), (2, 0), (1, 2), (2, 1)])
def test_hump_inside_one_cell_splits_both_its_intervals(cell):
    grid = [1, 2, 3, 4]
    i, j = cell

    def surface(x, y):
        return {"cell_rise": NS * (1 + 0.2 * x + 0.1 * y + 0.05 * x * y),
                "cell_fall": NS * (1.5 + 0.1 * x + 0.2 * y + 0.15 * hump(x, y, grid[i], grid[j]))}

    simulate = Simulator(surface)
    slews = [x * SLEW for x in grid]
    loads = [y * LOAD for y in grid]
    result = refine(slews, loads, simulate, ["cell_rise", "cell_fall"], PERCENT, FLOOR)

    # in the first round only the centre of the cell sees the hump, no mid point on a grid line does
    seen = [(slew, load) for slew, load in simulate.batches[1] if hump(slew / SLEW, load / LOAD, grid[i], grid[j]) > 1e-9]
    assert seen == [pytest.approx(((grid[i] + 0.5) * SLEW, (grid[j] + 0.5) * LOAD), rel=1e-12)]

    first, second = result.record.rounds
    assert first.slew_splits == [(slews[i], slews[i + 1])]
    assert first.load_splits == [(loads[j], loads[j + 1])]

    # a quarter cell misses by a quarter of the hump, under the bound
    assert (second.slew_splits, second.load_splits) == ([], [])
    assert result.record.stop == "converged"
    assert result.slews == pytest.approx([x * SLEW for x in sorted(grid + [grid[i] + 0.5])], rel=1e-12)
    assert result.loads == pytest.approx([y * LOAD for y in sorted(grid + [grid[j] + 0.5])], rel=1e-12)

    # grid, 12 mid slews, 12 mid loads and 9 centres, then 2 by 5, 5 by 2 and 2 by 2 in the halves
    assert [len(batch) for batch in simulate.batches] == [16, 12 + 12 + 9, 10 + 10 + 4]


@pytest.mark.parametrize("peak, ends, splits", [
    (1 * NS, 0.9499 * NS, True),
    (1 * NS, 0.9501 * NS, False),
    (20e-12, 20e-12 - 2.01e-12, True),
    (20e-12, 20e-12 - 1.99e-12, False),
])
def test_centre_just_past_the_bound(peak, ends, splits):
    # a pyramid over the one cell, flat at the ends on all four edges and bilinear in each quarter
    def surface(x, y):
        return {"cell_rise": ends + (peak - ends) * tent(x, 1, 2) * tent(y, 1, 2)}

    result = refine([SLEW, 2 * SLEW], [LOAD, 2 * LOAD], Simulator(surface), ["cell_rise"], PERCENT, FLOOR)
    first = result.record.rounds[0]
    assert first.slew_splits == ([(SLEW, 2 * SLEW)] if splits else [])
    assert first.load_splits == ([(LOAD, 2 * LOAD)] if splits else [])
    assert result.record.stop == "converged" and len(result.record.rounds) == (2 if splits else 1)
    if splits:
        assert result.slews == [SLEW, 1.5 * SLEW, 2 * SLEW] and result.loads == [LOAD, 1.5 * LOAD, 2 * LOAD]
    else:
        worst = result.record.worst
        assert (worst.slew, worst.load) == pytest.approx((1.5 * SLEW, 1.5 * LOAD), rel=1e-12)
        assert worst.percent == pytest.approx(100 * (peak - ends) / peak, rel=1e-9)
        assert worst.passed
        assert result.slews == [SLEW, 2 * SLEW] and result.loads == [LOAD, 2 * LOAD]


BLAME_SLEWS = [1 * SLEW, 3 * SLEW]
BLAME_LOADS = [2 * LOAD, 6 * LOAD]
# unequal corners with a bilinear value of 1.4 at the centre
CORNERS = [[1.0, 1.4], [1.2, 2.0]]


def blame(tables, judged=None, unit=NS):
    # each table names its centre and the straight lines between its slew-mid and its load-mid points
    slews, loads = BLAME_SLEWS, BLAME_LOADS
    centre = (sum(slews) / 2, sum(loads) / 2)
    slew_mids = [(centre[0], load) for load in loads]
    load_mids = [(slew, centre[1]) for slew in slews]
    corners = [(slew, load) for slew in slews for load in loads]
    values = {point: {} for point in corners + slew_mids + load_mids + [centre]}
    for name, (middle, slew_line, load_line) in tables.items():
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                values[(slew, load)][name] = CORNERS[i][j] * unit
        values[centre][name] = middle * unit

        # unequal ends, so a rule reading one end alone gives another answer
        values[slew_mids[0]][name] = (slew_line - 0.3) * unit
        values[slew_mids[1]][name] = (slew_line + 0.3) * unit
        values[load_mids[0]][name] = (load_line + 0.2) * unit
        values[load_mids[1]][name] = (load_line - 0.2) * unit

    judged = judged or list(tables)
    runs = _Runs(lambda points: [values[point] for point in points], judged)
    runs.run(list(values))
    current = {name: runs.table(name, slews, loads) for name in judged}
    return _blame(runs, current, slews, loads, tuple(slews), tuple(loads), centre, judged, PERCENT, FLOOR)


@pytest.mark.parametrize("centre, slew_line, load_line, blamed", [
    # a 2 ns centre has a bound of 0.1 ns
    (2.0, 1.9002, 1.4, ("slew",)),
    (2.0, 1.8998, 1.4, ("slew", "load")),
    (2.0, 2.0998, 1.4, ("slew",)),
    (2.0, 2.1002, 1.4, ("slew", "load")),
    (2.0, 1.4, 1.9002, ("load",)),
    (2.0, 1.4, 1.8998, ("slew", "load")),
    (2.0, 1.4, 2.0998, ("load",)),
    (2.0, 1.4, 2.1002, ("slew", "load")),
    (2.0, 2.1002, 1.9002, ("load",)),
    (2.0, 1.9002, 2.1002, ("slew",)),
    (2.0, 2.1002, 1.8998, ("slew", "load")),
    # when either split alone mends the centre, the slew interval takes it
    (2.0, 1.9002, 2.0998, ("slew",)),
])
def test_blame_by_the_straight_lines(centre, slew_line, load_line, blamed):
    assert blame({"cell_rise": (centre, slew_line, load_line)}) == blamed


@pytest.mark.parametrize("centre, slew_line, load_line, blamed", [
    # a 20 ps centre has a bound of 1 ps, under the 2 ps floor
    (20.0, 18.01, 1.4, ("slew",)),
    (20.0, 17.99, 1.4, ("slew", "load")),
    (20.0, 1.4, 21.99, ("load",)),
    (20.0, 1.4, 22.01, ("slew", "load")),
])
def test_blame_under_the_floor(centre, slew_line, load_line, blamed):
    assert blame({"cell_rise": (centre, slew_line, load_line)}, unit=1e-12) == blamed


@pytest.mark.parametrize("centre, blamed", [
    # the bilinear 1.4 is inside the bound from 1.4 / 1.05 to 1.4 / 0.95
    (1.4736, ()),
    (1.4738, ("slew", "load")),
    (1.3334, ()),
    (1.3332, ("slew", "load")),
])
def test_blame_nothing_for_a_passing_centre(centre, blamed):
    assert blame({"cell_rise": (centre, 1.0, 1.0)}) == blamed


@pytest.mark.parametrize("rise, fall, blamed", [
    ((2.0, 1.9002, 1.4), (2.0, 1.4, 1.9002), ("slew", "load")),
    ((2.0, 1.4, 1.9002), (2.0, 1.9002, 1.4), ("slew", "load")),
    ((2.0, 1.9002, 1.4), (2.0, 1.9002, 2.0998), ("slew",)),
    ((2.0, 1.9002, 2.0998), (2.0, 1.9002, 1.4), ("slew",)),
    ((2.0, 1.9002, 2.0998), (2.0, 1.4, 2.0998), ("load",)),
    ((2.0, 1.4, 2.0998), (2.0, 1.9002, 2.0998), ("load",)),
    # a table that passes at the centre must still pass there after the split
    ((2.0, 1.9002, 1.4), (1.4, 1.0, 1.4), ("slew", "load")),
    ((1.4, 1.0, 1.4), (2.0, 1.9002, 1.4), ("slew", "load")),
])
def test_blame_needs_every_judged_table_mended(rise, fall, blamed):
    assert blame({"cell_rise": rise, "cell_fall": fall}) == blamed


def test_blame_ignores_a_carried_table():
    tables = {"cell_rise": (2.0, 1.9002, 1.4), "rise_energy": (2.0, 1.4, 1.4)}
    assert blame(tables, judged=["cell_rise"]) == ("slew",)
    assert blame(tables) == ("slew", "load")


@pytest.mark.parametrize("curved", ["slew", "load"])
@pytest.mark.parametrize("heights", [(0.2, 0.4), (0.4, 0.2)])
@pytest.mark.parametrize("most", [3, 4])
def test_cap_splits_the_worst_first(curved, heights, most):
    def surface(x, y):
        along, _ = on(curved, x, y)
        return {"cell_rise": NS * (1 + heights[0] * tent(along, 1, 2) + heights[1] * tent(along, 2, 3))}

    simulate = Simulator(surface)
    slews, loads = axes(curved, [1, 2, 3], [1, 2])
    caps = {"most_slews": most} if curved == "slew" else {"most_loads": most}
    result = refine(slews, loads, simulate, ["cell_rise"], PERCENT, FLOOR, **caps)
    along, across = (result.slews, result.loads) if curved == "slew" else (result.loads, result.slews)
    assert len(along) == most
    assert result.record.stop == "cap" and len(result.record.rounds) == 1

    # both cell centres miss, but each lies on the straight line between its interval's mid points, so the
    # axis across keeps its one interval though it is under its cap
    other = LOAD if curved == "slew" else SLEW
    first = result.record.rounds[0]
    assert (first.load_splits if curved == "slew" else first.slew_splits) == []
    assert across == [other, 2 * other]

    # grid, then 2 by 2 mid points along, 3 across and 2 centres, and no crossing to fill
    assert [len(batch) for batch in simulate.batches] == [6, 4 + 3 + 2]
    assert first.points == 9
    worse, better = (2, 1) if heights[1] > heights[0] else (1, 2)
    if most == 4:
        assert sorted(z / (SLEW if curved == "slew" else LOAD) for z in along) == pytest.approx(
            sorted([1, 2, 3, worse + 0.5]), rel=1e-12)
    # what is left is the interval not split, or the worse one when none could be
    left = better if most == 4 else worse
    worst = result.record.worst
    assert on(curved, worst.slew / SLEW, worst.load / LOAD)[0] == pytest.approx(left + 0.5, rel=1e-12)
    height = heights[left - 1]
    assert worst.percent == pytest.approx(100 * height / (1 + height), rel=1e-9)
    assert not worst.passed


@pytest.mark.parametrize("rounds, count, stop", [(0, 2, "rounds"), (2, 5, "rounds"), (3, 9, "rounds"), (4, 9, "converged")])
@pytest.mark.parametrize("curved, splits, batches", [
    # each cell centre lies on the straight line between its mid slews, so no load splits and only the
    # first round has centres, after it 2 mid slews an interval
    ("slew", [0, 0, 0, 0], [4, 2 + 2 + 1, 4, 8, 16]),
    # on an n by n grid a round runs (n - 1) n mid slews, as many mid loads and (n - 1) squared centres
    ("both", [1, 2, 4, 0], [4, 2 + 2 + 1, 6 + 6 + 4, 20 + 20 + 16, 72 + 72 + 64]),
])
def test_round_limit(rounds, count, stop, curved, splits, batches):
    # the mid-point miss of exp(3z) over an interval h is cosh(1.5 h) - 1, past 5 percent down to h = 0.25
    def surface(x, y):
        across = 1 + 0.1 * y if curved == "slew" else math.exp(3 * (y - 1))
        return {"cell_rise": NS * math.exp(3 * x) * across}

    simulate = Simulator(surface)
    result = refine([0.0, SLEW], [LOAD, 2 * LOAD], simulate, ["cell_rise"], PERCENT, FLOOR, rounds=rounds)
    assert len(result.slews) == count and len(result.loads) == (count if curved == "both" else 2)
    assert len(result.record.rounds) == rounds and result.record.stop == stop
    assert [len(r.slew_splits) for r in result.record.rounds] == [1, 2, 4, 0][:rounds]
    assert [len(r.load_splits) for r in result.record.rounds] == splits[:rounds]

    batches = batches[:rounds + 1]
    assert [len(batch) for batch in simulate.batches] == batches
    assert result.record.points == sum(batches)
    if rounds == 0:
        assert result.record.worst is None


def test_runs_are_reused_not_repeated():
    def surface(x, y):
        return {"cell_rise": NS * (1 + 0.3 * tent(x, 1, 2) + 0.3 * tent(y, 2, 3) + 0.1 * x * y)}

    simulate = Simulator(surface)
    slews = [x * SLEW for x in (1, 2, 3)]
    loads = [y * LOAD for y in (1, 2, 3)]
    result = refine(slews, loads, simulate, ["cell_rise"], PERCENT, FLOOR)

    # each tent misses at the mid points of its own interval and splits it, and no centre blames another interval
    first, second = result.record.rounds
    assert first.slew_splits == [(slews[0], slews[1])]
    assert first.load_splits == [(loads[1], loads[2])]
    assert (second.slew_splits, second.load_splits) == ([], [])
    assert result.record.stop == "converged"

    # grid, then 12 mid points and 4 centres, then 2 by 4 and 4 by 2 mid points and 4 centres of the halves
    assert [len(batch) for batch in simulate.batches] == [9, 12 + 4, 8 + 8 + 4]
    assert result.record.points == 45
    assert [r.points for r in result.record.rounds] == [16, 20]

    # the crossing of the new slew and the new load is a centre already run, so it costs no batch of its own
    assert (1.5 * SLEW, 2.5 * LOAD) in simulate.batches[1]
    done = simulate.points()
    assert len(done) == len(set(done))
    assert {(slew, load) for slew in result.slews for load in result.loads} <= set(done)
    expected = [[surface(slew / SLEW, load / LOAD)["cell_rise"] for load in result.loads] for slew in result.slews]
    assert np.array_equal(result.values["cell_rise"], expected)


@pytest.mark.parametrize("vertex", [1.25, 1.75])
@pytest.mark.parametrize("depth, splits", [(2.01e-12, True), (1.99e-12, False)])
def test_quarter_probes_find_a_turn_that_the_mid_point_misses(vertex, depth, splits):
    # a dip of the given depth at one quarter point of the slew interval, level at its ends and its mid point
    def surface(x, y):
        return {"cell_fall": 30e-12 - depth * tent(x, vertex - 0.25, vertex + 0.25)}

    slews, loads = [SLEW, 2 * SLEW], [LOAD, 2 * LOAD]
    plain = refine(slews, loads, Simulator(surface), ["cell_fall"], PERCENT, FLOOR)
    assert plain.slews == slews and plain.record.stop == "converged"

    simulate = Simulator(surface)
    result = refine(slews, loads, simulate, ["cell_fall"], PERCENT, FLOOR, slew_quarters=True)
    assert result.loads == loads
    if not splits:
        assert result.slews == slews
        assert result.record.worst.difference == pytest.approx(depth, rel=1e-6)
        return

    # the mid point splits first, and the quarter point that missed becomes the next round's mid point
    assert result.slews == pytest.approx([SLEW, min(vertex, 1.5) * SLEW, max(vertex, 1.5) * SLEW, 2 * SLEW],
                                         rel=1e-12)
    assert [r.slew_splits for r in result.record.rounds][:2] == [
        [pytest.approx((SLEW, 2 * SLEW), rel=1e-12)],
        [pytest.approx((SLEW, 1.5 * SLEW) if vertex < 1.5 else (1.5 * SLEW, 2 * SLEW), rel=1e-12)]]
    done = simulate.points()
    assert len(done) == len(set(done))
    # grid, then three quarter points at two loads, two mid loads and one centre, then the halves' six new points
    assert [len(batch) for batch in simulate.batches][:3] == [4, 6 + 2 + 1, 2 * 2 * 2]


def step(x, y):
    # the time drops by 5 ps over 3 percent of the interval, so a quarter point of the third round still misses
    return {"cell_fall": 30e-12 - 5e-12 * min(1.0, max(0.0, (x - 1.45) / 0.03))}


@pytest.mark.parametrize("rounds, slews, stop, worst", [
    (3, [1, 1.25, 1.375, 1.5, 2], "rounds", 2.5e-12),
    (None, [1, 1.25, 1.375, 1.4375, 1.5, 2], "converged", 1.25e-12),
])
def test_no_round_limit_brackets_a_step(rounds, slews, stop, worst):
    simulate = Simulator(step)
    result = refine([SLEW, 2 * SLEW], [LOAD, 2 * LOAD], simulate, ["cell_fall"], 0.75 * PERCENT, 0.75 * FLOOR,
                    rounds=rounds, slew_quarters=True)
    assert result.slews == pytest.approx([slew * SLEW for slew in slews], rel=1e-12)
    assert result.loads == [LOAD, 2 * LOAD]
    assert result.record.stop == stop and len(result.record.rounds) == (3 if rounds else 5)

    # the worst of every run against the written table
    errors = [abs(tables.bilinear(result.slews, result.loads, result.values["cell_fall"], slew, load)
                  - step(slew / SLEW, load / LOAD)["cell_fall"]) for slew, load in simulate.points()]
    assert max(errors) == pytest.approx(worst, rel=1e-9)


def test_no_round_limit_stops_at_the_cap():
    result = refine([SLEW, 2 * SLEW], [LOAD, 2 * LOAD], Simulator(step), ["cell_fall"], 0.75 * PERCENT,
                    0.75 * FLOOR, rounds=None, most_slews=4, slew_quarters=True)
    assert result.slews == pytest.approx([SLEW, 1.25 * SLEW, 1.5 * SLEW, 2 * SLEW], rel=1e-12)
    assert result.record.stop == "cap" and len(result.record.rounds) == 3


def test_one_third_points_include_the_last_intervals():
    points = one_third_points([1.0, 2.0, 4.0], [10.0, 20.0, 40.0, 80.0])
    expected = [(1 + 1 / 3, 10 + 10 / 3), (1 + 1 / 3, 20 + 20 / 3), (1 + 1 / 3, 40 + 40 / 3),
                (2 + 2 / 3, 10 + 10 / 3), (2 + 2 / 3, 20 + 20 / 3), (2 + 2 / 3, 40 + 40 / 3)]
    assert points == [pytest.approx(point, rel=1e-12) for point in expected]


UNSEEN_SLEWS = [1 * SLEW, 2 * SLEW, 4 * SLEW]
UNSEEN_LOADS = [10 * LOAD, 20 * LOAD, 40 * LOAD, 80 * LOAD]
# no two corners equal and not bilinear, so a wrong corner or swapped axis gives another number
RISE = [[1, 2, 5, 10], [11, 13, 17, 23], [21, 24, 29, 36]]
FALL = [[3, 4, 6, 9], [5, 7, 10, 14], [8, 11, 15, 20]]
# (slew, load, i, j, u, v), the second in the last interval of both axes
POINTS = [(1 + 1 / 3, 10 + 10 / 3, 0, 0, 1 / 3, 1 / 3),
          (2 + 2 / 3, 40 + 40 / 3, 1, 2, 1 / 3, 1 / 3),
          (1.5, 60.0, 0, 2, 0.5, 0.5)]


def by_hand(table, i, j, u, v):
    return NS * ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
                 + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


def unseen(rise_errors, fall_errors=(0.0, 0.0, 0.0)):
    # a measured value of model / (1 + e) is missed by e of itself
    points, measured = [], []
    for (slew, load, i, j, u, v), rise, fall in zip(POINTS, rise_errors, fall_errors):
        points.append((slew * SLEW, load * LOAD))
        measured.append({"cell_rise": by_hand(RISE, i, j, u, v) / (1 + rise),
                         "cell_fall": by_hand(FALL, i, j, u, v) / (1 + fall)})
    values = {"cell_rise": np.array(RISE) * NS, "cell_fall": np.array(FALL) * NS}
    return unseen_check(UNSEEN_SLEWS, UNSEEN_LOADS, values, points, measured, ["cell_rise", "cell_fall"],
                        PERCENT, FLOOR)


def test_unseen_points_are_one_third_points():
    thirds = one_third_points(UNSEEN_SLEWS, UNSEEN_LOADS)
    for slew, load, *_ in POINTS[:2]:
        assert any(point == pytest.approx((slew * SLEW, load * LOAD), rel=1e-12) for point in thirds)


@pytest.mark.parametrize("error, passed", [(0.0501, False), (-0.0501, False), (0.0499, True), (-0.0499, True)])
def test_unseen_check_bound(error, passed):
    check = unseen((0.03, error, -0.04))
    rise = check.tables["cell_rise"]
    assert check.passed == passed
    assert rise.worst.percent == pytest.approx(100 * abs(error), rel=1e-9)
    assert (rise.worst.slew, rise.worst.load) == pytest.approx((8 / 3 * SLEW, 160 / 3 * LOAD), rel=1e-12)
    assert [(miss.slew, miss.load) for miss in rise.misses] == ([] if passed else [(rise.worst.slew, rise.worst.load)])
    assert check.tables["cell_fall"].misses == []


@pytest.mark.parametrize("errors, worst", [((0.02, 0.04, 0.01), 1), ((0.04, 0.02, 0.01), 0), ((0.01, 0.02, -0.04), 2)])
def test_unseen_check_picks_the_worst(errors, worst):
    check = unseen((0.0, 0.0, 0.0), errors)
    fall = check.tables["cell_fall"]
    slew, load, i, j, u, v = POINTS[worst]
    assert (fall.worst.slew, fall.worst.load) == pytest.approx((slew * SLEW, load * LOAD), rel=1e-12)
    assert fall.worst.percent == pytest.approx(4.0, rel=1e-9)
    assert fall.worst.model == pytest.approx(by_hand(FALL, i, j, u, v), rel=1e-12)
    assert check.passed and check.tables["cell_rise"].worst.percent == pytest.approx(0.0, abs=1e-9)


def flat(x, y):
    return {"cell_rise": NS, "cell_fall": NS}


@pytest.mark.parametrize("function, message", [
    (lambda x, y: {"cell_rise": NS}, "no cell_fall"),
    (lambda x, y: {"cell_rise": NS, "cell_fall": NS if x < 2 else math.nan}, "not finite"),
    (lambda x, y: {"cell_rise": NS, "cell_fall": "1n"}, "not a number"),
    (lambda x, y: {**flat(x, y), **({"rise_energy": 1e-15} if y < 2 else {})}, "earlier results"),
])
def test_refine_rejects_bad_results(function, message):
    with pytest.raises(RefineError, match=message):
        refine([SLEW, 2 * SLEW, 3 * SLEW], [LOAD, 2 * LOAD], Simulator(function), ["cell_rise", "cell_fall"],
               PERCENT, FLOOR)


def test_refine_rejects_a_short_batch_and_passes_failures_on():
    with pytest.raises(RefineError, match="3 results for 4 points"):
        refine([SLEW, 2 * SLEW], [LOAD, 2 * LOAD], lambda points: [flat(0, 0)] * 3, ["cell_rise"], PERCENT, FLOOR)

    def failing(points):
        raise RuntimeError("ngspice stopped")

    with pytest.raises(RuntimeError, match="ngspice stopped"):
        refine([SLEW, 2 * SLEW], [LOAD, 2 * LOAD], failing, ["cell_rise"], PERCENT, FLOOR)


@pytest.mark.parametrize("slews, loads, message", [
    ([], [LOAD, 2 * LOAD], "slew axis is empty"),
    ([SLEW, 3 * SLEW, 2 * SLEW], [LOAD, 2 * LOAD], "slew axis must rise"),
    ([SLEW, 2 * SLEW], [LOAD, LOAD], "load axis must rise"),
    ([SLEW, 2 * SLEW], [LOAD], "at least two"),
    ([SLEW, math.nan], [LOAD, 2 * LOAD], "not finite"),
])
def test_garbled_axis(slews, loads, message):
    with pytest.raises(RefineError, match=message):
        refine(slews, loads, Simulator(flat), ["cell_rise"], PERCENT, FLOOR)
    with pytest.raises(RefineError, match=message):
        one_third_points(slews, loads)
    with pytest.raises(RefineError, match=message):
        unseen_check(slews, loads, {"cell_rise": np.ones((2, 2))}, [(SLEW, LOAD)], [flat(0, 0)], ["cell_rise"],
                     PERCENT, FLOOR)


def test_axis_over_the_cap_is_refused():
    with pytest.raises(RefineError, match="more than the cap"):
        refine([SLEW, 2 * SLEW, 3 * SLEW], [LOAD, 2 * LOAD], Simulator(flat), ["cell_rise"], PERCENT, FLOOR,
               most_slews=2)


@pytest.mark.parametrize("points, measured, values, message", [
    ([(SLEW, LOAD)] * 2, [flat(0, 0)], None, "2 points and 1 measured"),
    ([], [], None, "no unseen points"),
    ([(SLEW, LOAD)], [{"cell_fall": NS}], None, "no cell_rise"),
    ([(SLEW, LOAD)], [{"cell_rise": math.inf}], None, "not finite"),
    ([(SLEW, LOAD)], [flat(0, 0)], {"cell_rise": [[1.0, math.nan], [1.0, 1.0]]}, "not finite"),
    ([(SLEW, LOAD)], [flat(0, 0)], {"cell_rise": np.ones((2, 3))}, "the index is 2 by 2"),
    ([(SLEW, LOAD)], [flat(0, 0)], {"cell_fall": np.ones((2, 2))}, "tables have no cell_rise"),
])
def test_unseen_check_rejects_bad_input(points, measured, values, message):
    values = values or {"cell_rise": np.ones((2, 2))}
    with pytest.raises(RefineError, match=message):
        unseen_check([SLEW, 2 * SLEW], [LOAD, 2 * LOAD], values, points, measured, ["cell_rise"], PERCENT, FLOOR)
