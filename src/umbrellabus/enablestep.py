import itertools
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import enabledeck
from . import netlist as netlistmod
from . import spice

# the step falls as the load grows, roughly as one over the load, so at this factor above the largest crossing it
# covers at most two thirds of the way to the slew threshold
DOMAIN_FACTOR = 1.5
WINDOW_SAMPLES = 400
# a moving mean over this many samples of the slope, so that ngspice's time steps make no shoulders
SMOOTHING = 9
LEAVE = 0.01
SHOULDER = 0.5
DOUBLINGS = 6
HALVINGS = 7


class StepError(Exception):
    pass


@dataclass(frozen=True)
class Step:
    fraction: float
    time: float


@dataclass
class Search:
    crossing: float | None
    samples: list = field(default_factory=list)


@dataclass
class Domain:
    first: float | None
    crossing: float | None
    crossings: list
    runs: int = 0


def stepping_edge(function):
    # the enable pin's own edge pushes Z the way that edge goes
    return "fall" if function.active_low else "rise"


def stepping_stack(function):
    return "pull_up" if function.active_low else "pull_down"


# waveform

def read_waveform(path, names):
    path = Path(path)
    if not path.is_file():
        raise StepError(f"no waveform at {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise StepError(f"cannot read the waveform {path.name}: {error}") from None
    if data.shape[1] != 2 * len(names) or len(data) < 3:
        raise StepError(f"{path.name} holds {data.shape[1]} columns in {len(data)} rows, expected "
                        f"{2 * len(names)} columns for {', '.join(names)}")
    times = data[:, 0]
    if not np.all(np.isfinite(data)) or np.any(np.diff(times) < 0):
        raise StepError(f"{path.name} has a value that is not finite or a time that runs back")
    return times, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def crossing_time(times, values, level, rising, after):
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    later = times >= after
    if rising:
        passed = later & (values >= level)
    else:
        passed = later & (values <= level)
    found = np.flatnonzero(passed)
    if not found.size:
        raise StepError(f"the waveform never passes {level:.4g} {'upward' if rising else 'downward'} after "
                        f"{after * 1e12:.4g} ps")
    index = int(found[0])
    if index == 0 or times[index - 1] < after:
        return float(max(times[index], after))
    before, at = values[index - 1], values[index]
    share = (level - before) / (at - before) if at != before else 0.0
    return float(times[index - 1] + share * (times[index] - times[index - 1]))


def step_height(times, z, start, rest, final, slew_end):
    # Z is read as the share of its swing covered, from the start of the enable ramp to Z's far slew threshold
    if final == rest:
        raise StepError("Z's resting and final levels are equal")
    times = np.asarray(times, dtype=float)
    moved = (np.asarray(z, dtype=float) - rest) / (final - rest)
    end = crossing_time(times, moved, (slew_end - rest) / (final - rest), True, start)
    if end <= start:
        raise StepError(f"Z lies past its far slew threshold when the enable ramp starts at {start * 1e12:.4g} ps")
    grid = np.linspace(start, end, WINDOW_SAMPLES)
    sampled = np.interp(grid, times, moved)
    slope = np.convolve(np.gradient(sampled, grid), np.ones(SMOOTHING) / SMOOTHING, mode="same")
    first = int(np.flatnonzero(np.abs(sampled) >= LEAVE)[0])

    # Z that first moves away from its new level steps against the edge, as far as it goes before turning
    if sampled[first] < 0:
        back = np.flatnonzero(slope[first:] >= 0)
        last = first + (int(back[0]) if back.size else len(grid) - 1 - first)
        lowest = first + int(np.argmin(sampled[first:last + 1]))
        return Step(float(sampled[lowest]), float(grid[lowest]))

    # the first peak where Z turns back, because the slew measurement starts at the first crossing
    turned = np.flatnonzero(slope[first:] <= 0)
    if turned.size:
        peak = first + int(np.argmax(sampled[first:first + int(turned[0]) + 1]))
        return Step(float(sampled[peak]), float(grid[peak]))

    # else a shoulder, where Z slows to half its speed so far and then at least doubles it again
    before = np.maximum.accumulate(slope[first:])
    after = np.maximum.accumulate(slope[first:][::-1])[::-1]
    shoulder = np.flatnonzero((slope[first:] <= SHOULDER * before) & (after >= slope[first:] / SHOULDER))
    if not shoulder.size:
        return Step(0.0, float(grid[first]))
    breaks = np.flatnonzero(np.diff(shoulder) > 1)
    run = shoulder[:int(breaks[0]) + 1] if breaks.size else shoulder
    bottom = first + int(run[np.argmin(slope[first:][run])])
    return Step(float(sampled[bottom]), float(grid[bottom]))


# crossing load

def crossing_load(step_at, lightest, fraction, doublings=DOUBLINGS, halvings=HALVINGS):
    if not (lightest > 0 and math.isfinite(lightest)):
        raise StepError(f"the lightest load {lightest} is not a capacitance")
    samples = []

    def sample(load):
        value = float(step_at(load))
        if not math.isfinite(value):
            raise StepError(f"the step at {load * 1e15:.4g} fF is not finite")
        samples.append((load, value))
        return value

    low, step_low = lightest, sample(lightest)
    if step_low < fraction:
        return Search(None, samples)

    # bracket
    for _ in range(doublings):
        high = low * 2
        step_high = sample(high)
        if step_high < fraction:
            break
        low, step_low = high, step_high
    else:
        raise StepError(f"the step still reaches {100 * fraction:g} percent of the swing at "
                        f"{low * 1e15:.4g} fF, {2 ** doublings} times the lightest load")

    # halve the bracket geometrically, then interpolate the step linearly within it
    for _ in range(halvings):
        middle = math.sqrt(low * high)
        value = sample(middle)
        if value >= fraction:
            low, step_low = middle, value
        else:
            high, step_high = middle, value
    share = (step_low - fraction) / (step_low - step_high)
    return Search(low + share * (high - low), samples)


def first_index(crossings, first_grid_load, factor=DOMAIN_FACTOR):
    found = [load for load in crossings if load is not None]
    for load in found:
        if not (load > 0 and math.isfinite(load)):
            raise StepError(f"a crossing load of {load} is not a capacitance")
    if not found:
        return None, None
    crossing = max(found)
    first = factor * crossing
    return (first if first > first_grid_load else None), crossing


# probed runs

class Prober:
    def __init__(self, setup, cell, own, folder):
        self.setup, self.cell, self.own = setup, cell, own
        self.folder = Path(folder)
        text = Path(cell.netlist).read_text()
        self.middles = netlistmod.middle_nets(text, cell.name)
        self.names = ["z", cell.function.enable.lower()] + [f"{stack}_middle" for stack in netlistmod.STACKS]
        self.vectors = ["v(z)", f"v({cell.function.enable.lower()})"] + [
            f"v(xcell.{self.middles[stack][0]})" for stack in netlistmod.STACKS]
        self.runs = 0
        self.middle = None

    def pins(self):
        # every middle net of the stepping stack follows Z, so it can neither share charge with Z nor pass on
        # what its gate couples into it
        stack = stepping_stack(self.cell.function)
        return [f"epin{index} xcell.{net} 0 z 0 1" for index, net in enumerate(self.middles[stack])]

    def run(self, state, z_high, slew, total, pinned=False):
        edge = enabledeck.edge(z_high)
        external = max(total - self.own[edge], 0.0)
        probe = lambda tag: spice.render("probe.sp", file=f"{tag}.txt", vectors=" ".join(self.vectors))
        deck = enabledeck.enable_deck(self.setup, self.cell, [(slew, total, {edge: external})], self.folder.name,
                              state=state, edges=(z_high,), probe=probe, probes=self.pins() if pinned else ())
        spice.run(deck, self.folder)
        self.runs += 1
        times, waves = read_waveform(self.folder / f"0_{edge}.txt", self.names)
        return times, waves

    def step(self, state, z_high, slew, total, pinned=False):
        setup = self.setup
        times, waves = self.run(state, z_high, slew, total, pinned)
        start = enabledeck.release_time(state) + enabledeck.ENABLE_LEAD
        _, slew_end = setup.slew_points(z_high)
        self.middle = float(np.interp(start, times, waves[f"{stepping_stack(self.cell.function)}_middle"]))
        return step_height(times, waves["z"], start, setup.level(not z_high), setup.level(z_high), slew_end)

    def fraction(self, z_high):
        # the share of the swing from the resting rail to the near slew threshold
        slew_start, _ = self.setup.slew_points(z_high)
        rest = self.setup.level(not z_high)
        return abs(slew_start - rest) / self.setup.vdd

    def search(self, state, z_high, slew):
        edge = enabledeck.edge(z_high)
        return crossing_load(lambda total: self.step(state, z_high, slew, total).fraction, self.own[edge],
                             self.fraction(z_high))


def domain(setup, cell, slews, own, run_root, first_grid_load, factor=DOMAIN_FACTOR):
    z_high = stepping_edge(cell.function) == "rise"
    crossings, runs = [], 0
    for state, (index, slew) in itertools.product(enabledeck.ENABLE_STATES, enumerate(slews)):
        prober = Prober(setup, cell, own, Path(run_root) / f"{cell.name}.domain.{state}.{index}")
        crossings.append((state, slew, prober.search(state, z_high, slew).crossing))
        runs += prober.runs
    first, crossing = first_index([load for _, _, load in crossings], first_grid_load, factor)
    return Domain(first, crossing, crossings, runs)


# the step table

@dataclass
class Row:
    cell: str
    arrangement: str
    state: str
    edge: str
    slew: float
    load: float
    middle: float
    step: float
    direct: float | None
    crossing: float | None
    runs: int


def table_row(setup, cell, own, state, z_high, slew, load, folder):
    prober = Prober(setup, cell, own, folder)
    step = prober.step(state, z_high, slew, load).fraction
    middle = prober.middle
    # the pinned run holds the stepping stack's middle nets, so it stands only where that stack does not drive
    stepping = cell.arrangement == "close" and enabledeck.edge(z_high) == stepping_edge(cell.function)
    direct = prober.step(state, z_high, slew, load, pinned=True).fraction if stepping else None
    search = prober.search(state, z_high, slew)
    return Row(cell.name, cell.arrangement, state, enabledeck.edge(z_high), slew, load, middle, step, direct,
               search.crossing, prober.runs)


def table(setup, cells, owns, grids, run_root, jobs=None, fastest=False):
    tasks = []
    for cell in cells:
        arc = grids[cell.name].arcs["enable"]
        slews = arc.slews[:1] if fastest else arc.slews
        for state, z_high, (index, slew) in itertools.product(enabledeck.ENABLE_STATES, (False, True),
                                                              enumerate(slews)):
            folder = Path(run_root) / f"{cell.name}.step.{state}.{enabledeck.edge(z_high)}.{index}"
            tasks.append((cell, state, z_high, slew, arc.loads[0], folder))

    def work(task):
        cell, state, z_high, slew, load, folder = task
        try:
            return table_row(setup, cell, owns[cell.name], state, z_high, slew, load, folder)
        except (StepError, spice.SpiceError, enabledeck.CharacteriseError, netlistmod.StackError) as error:
            return StepError(f"{cell.name} {state} {enabledeck.edge(z_high)} at {slew * 1e12:.4g} ps: {error}")

    with ThreadPoolExecutor(max_workers=jobs or spice.cores()) as pool:
        return list(pool.map(work, tasks))


def text(rows, vdd, command):
    lines = [f"the step on Z at each enable edge, in mV at the arc's lightest grid load, the part through the gate "
             f"to Z with the stepping stack's middle nets made to follow Z, and the total load at which the step "
             f"reaches the near slew threshold, with the level of that stack's middle node at the start of the "
             f"enable ramp ({command})",
             f"{'cell':20} {'state':10} {'edge':5} {'slew ps':>8} {'load fF':>8} {'node V':>6} {'step':>7} {'gate':>7} "
             f"{'node':>7} {'crossing fF':>11}"]
    for row in rows:
        gate = "-" if row.direct is None else f"{1000 * vdd * row.direct:7.1f}"
        node = "-" if row.direct is None else f"{1000 * vdd * (row.step - row.direct):7.1f}"
        crossing = "none" if row.crossing is None else f"{row.crossing * 1e15:11.4g}"
        lines.append(f"{row.cell:20} {row.state:10} {row.edge:5} {row.slew * 1e12:8.4g} {row.load * 1e15:8.4g} "
                     f"{row.middle:6.3f} {1000 * vdd * row.step:7.1f} {gate:>7} {node:>7} {crossing:>11}")
    return "\n".join(lines)


def figure(setup, cell, own, state, slew, crossing, folder, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    z_high = stepping_edge(cell.function) == "rise"
    prober = Prober(setup, cell, own, folder)
    slew_start, _ = setup.slew_points(z_high)
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    for share, style in ((0.8, "-"), (1.25, "--")):
        load = share * crossing
        times, waves = prober.run(state, z_high, slew, load)
        axes.plot((times - enabledeck.release_time(state)) * 1e12, waves["z"], style, color="black",
                  label=f"{load * 1e15:.3g} fF, {share:g} of the crossing load")
    axes.axhline(slew_start, color="grey", linewidth=0.8, label="near slew threshold")
    axes.set_xlim(0, 200)
    axes.set_xlabel("time after the release of Z (ps)")
    axes.set_ylabel("Z (V)")
    axes.set_title(f"{cell.name}, {state} state, {stepping_edge(cell.function)} at {slew * 1e12:.3g} ps", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    plt.close(figure)
    return path


# the internal state at the enable edge

@dataclass
class StateRow:
    cell: str
    arrangement: str
    edge: str
    state: str
    points: int
    median: float
    worst: float
    slower: str = ""


def sample_points(arc):
    # the first, middle and last slew and load of the arc's grid
    def three(axis):
        return sorted({axis[0], axis[len(axis) // 2], axis[-1]})
    return [(slew, load) for slew in three(arc.slews) for load in three(arc.loads)]


def state_runs(setup, cells, owns, grids, run_root, jobs=None):
    decks = []
    for cell in cells:
        points = [(slew, load, enabledeck.externals(load, owns[cell.name]))
                  for slew, load in sample_points(grids[cell.name].arcs["enable"])]
        for state in enabledeck.ENABLE_STATES:
            deck = enabledeck.enable_deck(setup, cell, points, f"{cell.name}.state.{state}", state=state)
            decks.append((cell, state, points, deck))
    results = spice.run_all([deck for _, _, _, deck in decks], run_root, jobs)
    found = {}
    for (cell, state, points, deck), result in zip(decks, results):
        if isinstance(result, spice.SpiceError):
            raise StepError(f"{deck.name} failed: {result.reason}")
        found[cell.name, state] = enabledeck.read_enable(setup, cell, points, result)
    return found


def state_rows(cells, found):
    rows = []
    for cell in cells:
        for direction in ("rise", "fall"):
            settled = [reading[f"cell_{direction}"] for reading in found[cell.name, "settled"]]
            group = []
            for state in enabledeck.ENABLE_STATES[1:]:
                differences = [reading[f"cell_{direction}"] - base
                               for reading, base in zip(found[cell.name, state], settled)]
                if not differences:
                    raise StepError(f"{cell.name} has no sampled point")
                group.append(StateRow(cell.name, cell.arrangement, direction, state, len(differences),
                                      float(np.median(differences)), max(differences, key=abs)))
            slowest = max(group, key=lambda row: row.median)
            slower = slowest.state if slowest.median > 0 else "settled"
            for row in group:
                row.slower = slower
            rows += group
    return rows


def state_text(rows, command):
    lines = [f"enable delay in each history against the settled operating point, in ps over the first, middle and last "
             f"slew and load of each arc's grid, and the slowest state by median ({command})",
             f"{'cell':20} {'edge':5} {'state':10} {'points':>6} {'median':>8} {'largest':>8} {'slowest':>10}"]
    for row in rows:
        lines.append(f"{row.cell:20} {row.edge:5} {row.state:10} {row.points:6d} {row.median * 1e12:+8.2f} "
                     f"{row.worst * 1e12:+8.2f} {row.slower:>10}")
    return "\n".join(lines)


def state_mismatches(rows):
    # the characterised state must be the slowest one measured on every arc
    return sorted({(row.cell, row.edge, row.slower, enabledeck.CHARACTERISED_STATE[row.arrangement]) for row in rows
                   if row.slower != enabledeck.CHARACTERISED_STATE[row.arrangement]})
