import itertools
import math
from dataclasses import dataclass

import numpy as np

from . import tables


class RefineError(Exception):
    pass


@dataclass(frozen=True)
class Comparison:
    table: str
    slew: float
    load: float
    model: float
    reference: float
    difference: float
    percent: float
    fraction_of_bound: float
    passed: bool


@dataclass
class Round:
    number: int
    slew_splits: list
    load_splits: list
    points: int
    worst: Comparison | None


@dataclass
class Record:
    rounds: list
    points: int
    stop: str
    worst: Comparison | None


@dataclass
class Refinement:
    slews: list
    loads: list
    values: dict
    record: Record


@dataclass
class TableCheck:
    worst: Comparison
    misses: list


@dataclass
class UnseenCheck:
    tables: dict
    passed: bool


def _axis(name, values):
    try:
        axis = [float(value) for value in values]
    except (TypeError, ValueError) as failure:
        raise RefineError(f"the {name} axis is not a list of numbers: {failure}") from None
    if not axis:
        raise RefineError(f"the {name} axis is empty")
    if len(axis) < 2:
        raise RefineError(f"the {name} axis needs at least two points")
    if not all(math.isfinite(value) for value in axis):
        raise RefineError(f"the {name} axis has a value that is not finite")
    if any(b <= a for a, b in zip(axis, axis[1:])):
        raise RefineError(f"the {name} axis must rise strictly: {axis}")
    return axis


def _judged(judged):
    judged = [judged] if isinstance(judged, str) else list(judged)
    if not judged:
        raise RefineError("no table is named to be judged")
    return judged


def _checked(point, result, judged):
    try:
        names = list(result)
    except TypeError:
        raise RefineError(f"the result at {point} is not a mapping of table names") from None
    missing = [name for name in judged if name not in names]
    if missing:
        raise RefineError(f"the result at {point} has no {', '.join(missing)}")
    values = {}
    for name in names:
        try:
            value = float(result[name])
        except (TypeError, ValueError):
            raise RefineError(f"{name} at {point} is not a number: {result[name]!r}") from None
        if not math.isfinite(value):
            raise RefineError(f"{name} at {point} is not finite: {value}")
        values[name] = value
    return values


def compare(table, slew, load, model, reference, percent, floor):
    difference, passed = tables.error(model, reference, percent, floor)
    allowed = max(abs(reference) * percent / 100.0, floor)
    size = abs(difference)
    if reference != 0:
        share = 100.0 * size / abs(reference)
    else:
        share = 0.0 if size == 0 else math.inf
    if allowed > 0:
        fraction = size / allowed
    else:
        fraction = 0.0 if size == 0 else math.inf
    return Comparison(table, slew, load, model, reference, difference, share, fraction, passed)


def _worst(comparisons):
    # rank by the share of the bound used, so a miss on a small value under the floor does not outrank one past it
    worst = None
    for comparison in comparisons:
        if worst is None or comparison.fraction_of_bound > worst.fraction_of_bound:
            worst = comparison
    return worst


class _Runs:
    def __init__(self, simulate, judged):
        self.simulate = simulate
        self.judged = judged
        self.results = {}
        self.names = None
        self.count = 0

    def run(self, points):
        points = [point for point in points if point not in self.results]
        if not points:
            return
        results = list(self.simulate(list(points)))
        if len(results) != len(points):
            raise RefineError(f"simulate returned {len(results)} results for {len(points)} points")
        for point, result in zip(points, results):
            values = self._named(point, _checked(point, result, self.judged))
            self.results[point] = values
        self.count += len(points)

    def _named(self, point, values):
        # every point must give every table, or a carried table would have holes
        if self.names is None:
            self.names = list(values)
        elif set(values) != set(self.names):
            raise RefineError(f"the result at {point} names {sorted(values)}, earlier results named {sorted(self.names)}")
        return values

    def table(self, name, slews, loads):
        return np.array([[self.results[(slew, load)][name] for load in loads] for slew in slews])


def _judge(runs, current, slews, loads, points, judged, percent, floor):
    comparisons = []
    for slew, load in points:
        for name in judged:
            model = tables.bilinear(slews, loads, current[name], slew, load)
            comparisons.append(compare(name, slew, load, model, runs.results[(slew, load)][name], percent, floor))
    return _worst(comparisons)


def _blame(runs, current, slews, loads, across, along, centre, judged, percent, floor):
    if _judge(runs, current, slews, loads, [centre], judged, percent, floor).passed:
        return ()
    measured = runs.results[centre]

    # splitting one axis alone leaves the centre on a straight line between that axis's mid points
    def mended(ends):
        for name in judged:
            straight = (runs.results[ends[0]][name] + runs.results[ends[1]][name]) / 2
            if not compare(name, *centre, straight, measured[name], percent, floor).passed:
                return False
        return True

    if mended([(centre[0], along[0]), (centre[0], along[1])]):
        return ("slew",)
    if mended([(across[0], centre[1]), (across[1], centre[1])]):
        return ("load",)
    return ("slew", "load")


def _choose(found, room):
    missing = [(interval, worst) for interval, worst in found.items() if not worst.passed]
    capped = len(missing) > room
    if capped:
        missing.sort(key=lambda item: item[1].fraction_of_bound, reverse=True)
        missing = missing[:max(room, 0)]
    return sorted(interval for interval, _ in missing), capped


def probes(interval, quarters):
    middle = sum(interval) / 2
    if not quarters:
        return [middle]
    # the quarter points are the mid points of the halves, so a later round reuses their runs
    return [(interval[0] + middle) / 2, middle, (middle + interval[1]) / 2]


def _halves(intervals):
    halves = []
    for low, high in intervals:
        middle = (low + high) / 2
        halves += [(low, middle), (middle, high)]
    return halves


def refine(slews, loads, simulate, judged, percent, floor, rounds=3, most_slews=13, most_loads=17,
           slew_quarters=False):
    slews = _axis("slew", slews)
    loads = _axis("load", loads)
    judged = _judged(judged)
    if rounds is not None and rounds < 0:
        raise RefineError(f"the round limit is negative: {rounds}")
    if len(slews) > most_slews or len(loads) > most_loads:
        raise RefineError(f"the grid is {len(slews)} by {len(loads)}, more than the cap of {most_slews} by {most_loads}")
    runs = _Runs(simulate, judged)

    # grid
    runs.run([(slew, load) for slew in slews for load in loads])

    slew_candidates = list(zip(slews, slews[1:]))
    load_candidates = list(zip(loads, loads[1:]))
    history = []
    stop = "rounds"
    # with no round limit, the caps on the axes end the refinement
    numbers = itertools.count(1) if rounds is None else range(1, rounds + 1)
    for number in numbers:
        before = runs.count
        current = {name: runs.table(name, slews, loads) for name in judged}

        # mid points on the grid lines and in the cells between candidates
        slew_points = {interval: [(slew, load) for slew in probes(interval, slew_quarters) for load in loads]
                       for interval in slew_candidates}
        load_points = {interval: [(slew, sum(interval) / 2) for slew in slews] for interval in load_candidates}
        centres = {(across, along): (sum(across) / 2, sum(along) / 2)
                   for across in slew_candidates for along in load_candidates}
        runs.run([point for group in [*slew_points.values(), *load_points.values()] for point in group]
                 + list(centres.values()))

        # a cell's centre carries the curvature of both axes at once
        for (across, along), centre in centres.items():
            blamed = _blame(runs, current, slews, loads, across, along, centre, judged, percent, floor)

            # a passing centre splits nothing but still counts in the worst left
            for axis in blamed or ("slew", "load"):
                (slew_points[across] if axis == "slew" else load_points[along]).append(centre)

        # choose splits
        slew_found = {interval: _judge(runs, current, slews, loads, points, judged, percent, floor)
                      for interval, points in slew_points.items()}
        load_found = {interval: _judge(runs, current, slews, loads, points, judged, percent, floor)
                      for interval, points in load_points.items()}
        slew_splits, slew_capped = _choose(slew_found, most_slews - len(slews))
        load_splits, load_capped = _choose(load_found, most_loads - len(loads))
        left = [worst for interval, worst in slew_found.items() if interval not in slew_splits]
        left += [worst for interval, worst in load_found.items() if interval not in load_splits]

        # insert and fill crossings
        slew_middles = [sum(interval) / 2 for interval in slew_splits]
        load_middles = [sum(interval) / 2 for interval in load_splits]
        slews = sorted(slews + slew_middles)
        loads = sorted(loads + load_middles)
        runs.run([(slew, load) for slew in slew_middles for load in load_middles])

        history.append(Round(number, slew_splits, load_splits, runs.count - before, _worst(left)))
        if slew_capped or load_capped:
            stop = "cap"
            break
        if not slew_splits and not load_splits:
            stop = "converged"
            break
        slew_candidates = _halves(slew_splits)
        load_candidates = _halves(load_splits)

    values = {name: runs.table(name, slews, loads) for name in runs.names}
    record = Record(history, runs.count, stop, history[-1].worst if history else None)
    return Refinement(slews, loads, values, record)


def one_third_points(slews, loads):
    slews = _axis("slew", slews)
    loads = _axis("load", loads)
    return [third(slews, loads, slew, load) for slew in range(len(slews) - 1) for load in range(len(loads) - 1)]


def unseen_check(slews, loads, values, points, measured, judged, percent, floor):
    slews = _axis("slew", slews)
    loads = _axis("load", loads)
    judged = _judged(judged)
    points = [(float(slew), float(load)) for slew, load in points]
    measured = list(measured)
    if not points:
        raise RefineError("there are no unseen points to check")
    if len(points) != len(measured):
        raise RefineError(f"{len(points)} points and {len(measured)} measured results")

    # tables
    models = {}
    for name in judged:
        if name not in values:
            raise RefineError(f"the tables have no {name}")
        table = np.asarray(values[name], dtype=float)
        if table.shape != (len(slews), len(loads)):
            raise RefineError(f"{name} is {table.shape}, the index is {len(slews)} by {len(loads)}")
        if not np.all(np.isfinite(table)):
            raise RefineError(f"{name} has a value that is not finite")
        models[name] = table

    # compare
    results = [_checked(point, result, judged) for point, result in zip(points, measured)]
    checks = {}
    for name in judged:
        comparisons = [compare(name, slew, load, tables.bilinear(slews, loads, models[name], slew, load),
                               result[name], percent, floor)
                       for (slew, load), result in zip(points, results)]
        checks[name] = TableCheck(_worst(comparisons), [item for item in comparisons if not item.passed])
    return UnseenCheck(checks, all(not check.misses for check in checks.values()))




def third(slews, loads, slew_interval, load_interval):
    low, high = slews[slew_interval], slews[slew_interval + 1]
    near, far = loads[load_interval], loads[load_interval + 1]
    return (low + (high - low) / 3, near + (far - near) / 3)


def interior(count):
    # two inner intervals, a third of the way in from each end, so that the pair is symmetric
    inner = list(range(1, count - 1))
    if not inner:
        return []
    first = (len(inner) - 1) // 3
    return sorted({inner[first], inner[len(inner) - 1 - first]})


def subset_points(slews, loads, misses=()):
    slews = _axis("slew", slews)
    loads = _axis("load", loads)
    slew_count, load_count = len(slews) - 1, len(loads) - 1

    # the first and last interval of each axis
    chosen = {(slew, load) for slew in range(slew_count) for load in range(load_count)
              if slew in (0, slew_count - 1) or load in (0, load_count - 1)}

    # a lattice on two inner intervals of each axis
    chosen |= {(slew, load) for slew in interior(slew_count) for load in interior(load_count)}
    points = [third(slews, loads, slew, load) for slew, load in sorted(chosen)]

    # every point at which the release run missed
    for point in map(miss_point, misses):
        if point not in points:
            points.append(point)
    return points


def miss_point(point):
    if (isinstance(point, (str, bytes)) or not hasattr(point, "__len__") or len(point) != 2
            or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in point)):
        raise RefineError(f"a missed point is not a slew and a load: {point!r}")
    point = (float(point[0]), float(point[1]))
    if not all(math.isfinite(value) for value in point):
        raise RefineError(f"a missed point is not finite: {point}")
    return point
