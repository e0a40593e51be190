import itertools
import json
import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace, dataclass, field, asdict
from pathlib import Path

import numpy as np

from . import enablestep
from . import grids as gridsmod
from . import kit as kitmod
from . import netlist as netlistmod
from . import refine
from . import spice
from . import tables
from .enabledeck import (STEPS_PER_WINDOW, CharacteriseError, deck_text, edge, enable_deck, externals,
                         internal_energy, read_enable, window)
from .spice import Deck, SpiceError, number

FIRST_LOAD_MARGIN = 0.5e-15
STRAP_LOAD = 240e-15
# the receiver's slews reach past the 6.29 ns that the slowest strap gives its pin at ss_125C_1v60
RECEIVER_SLEW = 8e-9
RECEIVER_MOST_SLEWS = 21
FIRST_CLEARANCE = 0.01
CAPACITANCE_RAMP = 10e-9
DISABLE_FRACTION = 0.20
DISABLE_START = 0.1e-9
DISABLE_SETTLE = 0.5e-9
DRIVEN_LEAST = 1e-6
LEAKAGE_ABSTOL = 1e-16
LEAKAGE_AGREEMENT = 0.01
TIGHTER = "_tighter"
DEFAULT = "_default"
LEAKAGE_ABSTOLS = ((LEAKAGE_ABSTOL, ""), (LEAKAGE_ABSTOL / 10, TIGHTER))
DEFAULT_ABSTOL = 1e-12
ARC_KINDS = gridsmod.KINDS
TIMING_TYPES = {"combinational": "combinational", "enable": "three_state_enable", "disable": "three_state_disable"}
RECEIVER_NODES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
JUDGED = {
    "combinational": ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
    "enable": ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
    "disable": ("cell_rise", "cell_fall"),
}


@dataclass
class Setup:
    kit: kitmod.Kit
    corner: kitmod.Corner
    header: kitmod.Header
    models: list
    step_limit: int = spice.STEP_LIMIT

    @property
    def vdd(self):
        return self.corner.vdd

    def level(self, high):
        return self.vdd if high else 0.0

    def threshold(self, name):
        return self.header.fraction(name) * self.vdd

    def ramp(self, slew):
        lower = self.header.fraction("slew_lower_threshold_pct_rise")
        upper = self.header.fraction("slew_upper_threshold_pct_rise")
        return slew * self.header.slew_derate / (upper - lower)

    def slew_points(self, rising):
        edge = "rise" if rising else "fall"
        lower = self.threshold(f"slew_lower_threshold_pct_{edge}")
        upper = self.threshold(f"slew_upper_threshold_pct_{edge}")
        return (lower, upper) if rising else (upper, lower)


def make_setup(corner_name, kit_name="sky130A"):
    kit = kitmod.open_kit(kit_name)
    corner = kitmod.corner(corner_name)
    return Setup(kit, corner, kitmod.header_for(kit, corner), kitmod.model_lines(kit, corner.process))


@dataclass
class Table:
    slews: list
    loads: list
    values: list


@dataclass
class Arc:
    related_pin: str
    timing_type: str
    timing_sense: str
    tables: dict
    energy: dict = field(default_factory=dict)
    when: dict = field(default_factory=dict)
    checks: dict = field(default_factory=dict)


@dataclass
class CellModel:
    cell: str
    corner: str
    area: float
    function: str
    three_state: str
    enable: str
    capacitance: dict
    bias: dict
    leakage: dict
    arcs: list
    output: str = "Z"

    def to_json(self):
        # a three-state cell's record names no output, so that it reads as it did before the receiver
        data = asdict(self)
        if self.output == "Z":
            del data["output"]
        return data

    @staticmethod
    def from_json(data):
        data = dict(data)
        data["arcs"] = [Arc(**{**arc, "tables": {name: Table(**table) for name, table in arc["tables"].items()},
                               "energy": {name: Table(**table) for name, table in arc["energy"].items()}})
                        for arc in data["arcs"]]
        return CellModel(**data)


# static deck: capacitances and leakage

def capacitance_biases(setup, function):
    # each capacitance by its tag, as the swept pin, the other pins' levels and the bias that Liberty states;
    # Z is held at 0 V while an input is swept
    if function.enable is None:
        return {"a": ("A", 0.0, None, f"{function.output_pin} free")}
    enable_off = setup.level(function.active_low)
    z_low_a = setup.level(function.a_for(False))
    return {
        "a": ("A", 0.0, enable_off, f"{function.enable} disabling, Z held at 0 V"),
        "enable": (function.enable, z_low_a, 0.0,
                   f"A {'high' if function.a_for(False) else 'low'} so that the enabled output is low, Z held at 0 V"),
        "z_a_low": ("Z", 0.0, enable_off, f"{function.enable} disabling, A low"),
        "z_a_high": ("Z", setup.vdd, enable_off, f"{function.enable} disabling, A high"),
    }


def receiver(cell):
    return cell.function.enable is None


def kinds(cell):
    return ("combinational",) if receiver(cell) else ARC_KINDS


def receiver_deck_text(setup, cell, title, steps, cload=1e-15):
    ports = " ".join(RECEIVER_NODES.get(port, port.lower()) for port in cell.ports)
    return spice.render("receiver/cell.sp", title=title, models="\n".join(setup.models),
                        netlist=str(Path(cell.netlist).resolve()), temp=number(setup.corner.temp),
                        vdd=number(setup.vdd), cload=number(cload), ports=ports, cell=cell.name,
                        steps="\n".join(steps))


def cell_deck_text(setup, cell, title, steps):
    return (receiver_deck_text if receiver(cell) else deck_text)(setup, cell, title, steps)


def static_deck(setup, cell):
    vdd = setup.vdd
    function = cell.function
    ramp = CAPACITANCE_RAMP
    first = ramp / 5
    width = 2 * ramp
    timing = dict(first=number(first), ramp=number(ramp), width=number(width), period=number(4 * (ramp + width)),
                  tstep=number(ramp / 200), tstop=number(2 * (first + ramp + width)), tmax=number(ramp / 100),
                  rise_from=number(first), rise_to=number(first + ramp + width / 2),
                  fall_from=number(first + ramp + width), step_limit=setup.step_limit, vdd=number(vdd))
    steps = []
    expects = []
    biases = {}
    sources = {"A": "va", function.enable: "ven", "Z": "vhold"}
    for tag, (pin, a_level, enable_level, bias) in capacitance_biases(setup, function).items():
        if receiver(cell):
            steps.append(spice.render("receiver/capacitance.sp", tag=tag, cload=number(1e-18), **timing))
        else:
            steps.append(spice.render("capacitance.sp", tag=tag, source=sources[pin], a_level=number(a_level),
                                      enable_level=number(enable_level), hold_level=number(0.0),
                                      control_level=number(vdd), cload=number(1e-18), **timing))
        expects.extend([f"charge_{tag}_rise", f"charge_{tag}_fall"])
        biases[tag] = bias

    leakage, leakage_expects, states = leakage_steps(setup, cell)
    steps += leakage
    expects += leakage_expects
    title = f"{cell.name} capacitance and leakage at {setup.corner.name}"
    return Deck(f"{cell.name}.static", cell_deck_text(setup, cell, title, steps), expects), biases, states


def leakage_steps(setup, cell, abstols=None):
    if receiver(cell):
        return receiver_leakage_steps(setup, abstols)
    function = cell.function
    enable_on = setup.level(not function.active_low)
    enable_off = setup.level(function.active_low)
    states = {}
    for a_high in (False, True):
        states[f"on_a{int(a_high)}"] = (a_high, True, None)
        for z_high in (False, True):
            states[f"off_a{int(a_high)}_z{int(z_high)}"] = (a_high, False, z_high)

    # the currents lie below the default abstol, so each state runs at a tight and a ten times tighter one
    steps, expects = [], []
    for abstol, suffix in abstols or LEAKAGE_ABSTOLS:
        steps.append(f"option abstol={number(abstol)}")
        for tag, (a_high, enabled, z_high) in states.items():
            held = 0.0 if enabled else setup.level(z_high)
            steps.append(spice.render("leakage.sp", tag=tag + suffix, a_level=number(setup.level(a_high)),
                                      enable_level=number(enable_on if enabled else enable_off),
                                      hold_level=number(held), control_level=number(0.0 if enabled else setup.vdd)))
            expects.append(f"leakage_{tag}{suffix}")
    return steps, expects, states


def receiver_leakage_steps(setup, abstols=None):
    states = {f"a{int(a_high)}": a_high for a_high in (False, True)}
    steps, expects = [], []
    for abstol, suffix in abstols or LEAKAGE_ABSTOLS:
        steps.append(f"option abstol={number(abstol)}")
        for tag, a_high in states.items():
            steps.append(spice.render("receiver/leakage.sp", tag=tag + suffix, a_level=number(setup.level(a_high))))
            expects.append(f"leakage_{tag}{suffix}")
    return steps, expects, states


def leakage_deck(setup, cell, abstols=None):
    steps, expects, states = leakage_steps(setup, cell, abstols)
    title = f"{cell.name} leakage at {setup.corner.name}"
    return Deck(f"{cell.name}.leakage", cell_deck_text(setup, cell, title, steps), expects), states


def read_leakage(cell, values, states, vdd):
    leakage = {}
    for tag in states:
        value, tighter = values[f"leakage_{tag}"], values[f"leakage_{tag}{TIGHTER}"]
        move = leakage_move(value, tighter)
        if move >= LEAKAGE_AGREEMENT:
            raise CharacteriseError(f"{cell.name}: leakage of state {tag} moves by {100 * move:.2f} percent when "
                                    f"abstol is ten times tighter (limit {100 * LEAKAGE_AGREEMENT:g} percent)")
        leakage[tag] = value * vdd
    return leakage


def leakage_move(value, tighter):
    if not (math.isfinite(value) and math.isfinite(tighter)) or tighter <= 0:
        raise CharacteriseError(f"a supply current of {value:.4g} A, {tighter:.4g} A at the tighter abstol, "
                                f"is not a leakage current")
    return abs(value - tighter) / tighter


def leakage_convergence(setup, cells, run_root, jobs=None):
    abstols = ((DEFAULT_ABSTOL, DEFAULT),) + LEAKAGE_ABSTOLS
    decks = [leakage_deck(setup, cell, abstols) for cell in cells]
    results = spice.run_all([deck for deck, _ in decks], run_root, jobs)
    rows = []
    for cell, (deck, states), result in zip(cells, decks, results):
        if isinstance(result, SpiceError):
            raise CharacteriseError(f"{deck.name} failed: {result.reason}")
        for tag in states:
            default, value, tighter = (result[f"leakage_{tag}{suffix}"] for _, suffix in abstols)
            rows.append({"cell": cell.name, "state": tag, "default": default, "value": value, "tighter": tighter,
                         "move": leakage_move(value, tighter), "default_move": leakage_move(default, tighter)})
    return rows


def leakage_text(rows, command):
    lines = [f"supply current of each leakage state in pA, abstol {number(DEFAULT_ABSTOL)} (default), "
             f"{number(LEAKAGE_ABSTOL)} and {number(LEAKAGE_ABSTOL / 10)} A, gmin 1e-15 S ({command})",
             f"{'cell':26} {'state':10} {'default':>9} {'written':>9} {'tighter':>9} {'move':>8} {'default':>8}"]
    for row in rows:
        lines.append(f"{row['cell']:26} {row['state']:10} {row['default'] * 1e12:9.5f} {row['value'] * 1e12:9.5f} "
                     f"{row['tighter'] * 1e12:9.5f} {100 * row['move']:7.3f}% {100 * row['default_move']:+7.3f}%")
    return "\n".join(lines)


def read_static(setup, cell, values, biases, states):
    vdd = setup.vdd
    capacitance = {}
    for tag in biases:
        # charge into the pin is minus the source's branch current
        rise = -values[f"charge_{tag}_rise"] / vdd
        fall = values[f"charge_{tag}_fall"] / vdd
        capacitance[tag] = {"rise": rise, "fall": fall}
    for tag, entry in capacitance.items():
        for edge, value in entry.items():
            if not 0 < value < 1e-12:
                raise CharacteriseError(f"{cell.name}: {tag} {edge} capacitance {value:.3e} F is not plausible")
    return capacitance, read_leakage(cell, values, states, vdd)


def off_state_capacitance(capacitance):
    low, high = capacitance["z_a_low"], capacitance["z_a_high"]
    worst = "z_a_low" if max(low.values()) >= max(high.values()) else "z_a_high"
    entry = capacitance[worst]
    return {
        "capacitance": max(entry["rise"], entry["fall"]),
        "rise_capacitance": entry["rise"],
        "fall_capacitance": entry["fall"],
        "rise_capacitance_range": (min(low["rise"], high["rise"]), max(low["rise"], high["rise"])),
        "fall_capacitance_range": (min(low["fall"], high["fall"]), max(low["fall"], high["fall"])),
        "levels": {"z_a_low": dict(low), "z_a_high": dict(high)},
        "bias": worst,
    }


def counted_capacitance(pin, edge):
    # OpenSTA adds the range's upper bound under max analysis, else the edge's value, else the plain one
    if edge not in ("rise", "fall"):
        raise CharacteriseError(f"unknown output edge '{edge}'")
    bounds = pin.get(f"{edge}_capacitance_range")
    if bounds is not None:
        if len(bounds) != 2:
            raise CharacteriseError(f"the {edge}_capacitance_range {bounds} does not hold two bounds")
        return max(bounds)
    value = pin.get(f"{edge}_capacitance", pin.get("capacitance"))
    if value is None:
        raise CharacteriseError(f"the pin has no capacitance for the {edge} edge")
    return value


def own_capacitance(pin):
    return {edge: counted_capacitance(pin, edge) for edge in ("rise", "fall")}


def measure_static(setup, cells, run_root, jobs=None):
    decks = {cell.name: static_deck(setup, cell) for cell in cells}
    results = spice.run_all([entry[0] for entry in decks.values()], run_root, jobs)
    found = {}
    for cell, result in zip(cells, results):
        if isinstance(result, SpiceError):
            raise CharacteriseError(f"{cell.name}: {result.reason}")
        _, biases, states = decks[cell.name]
        found[cell.name], _ = read_static(setup, cell, result, biases, states)
    return found


def own_of(cell, capacitance):
    # the receiver's tables index the load outside the cell, and X states no capacitance of its own
    if receiver(cell):
        return {"rise": 0.0, "fall": 0.0}
    return own_capacitance(off_state_capacitance(capacitance))


def measure_owns(setup, cells, run_root, jobs=None):
    # Z's counted capacitance of each edge, from the static deck alone
    found = measure_static(setup, cells, run_root, jobs)
    return {name: own_capacitance(off_state_capacitance(capacitance)) for name, capacitance in found.items()}


# grid

def load_grid(kit_loads, pin_capacitance, strap_load=STRAP_LOAD):
    first = pin_capacitance + FIRST_LOAD_MARGIN
    return extended([first] + [load for load in kit_loads if load > first * 1.2], strap_load)


def extended(values, last):
    # the axis goes on at its last ratio up to last, whose neighbour moves onto it when closer than a quarter step
    values = list(values)
    ratio = values[-1] / values[-2]
    while values[-1] < last * (1 - 1e-9):
        values.append(min(values[-1] * ratio, last))
        if last - values[-1] < 0.25 * (values[-1] - values[-2]):
            values[-1] = last
    return values


def kit_index(setup, cell):
    # the kit's grid is the same at every corner it ships, so unshipped corners take tt's
    source = setup.corner.name if setup.corner.shipped else "tt_025C_1v80"
    group = kitmod.cell_group(setup.kit, source, cell.kit_equivalent)
    output = cell.function.output_pin
    pins = group.get_groups("pin", output)
    if not pins:
        raise CharacteriseError(f"{cell.kit_equivalent} has no pin {output} in the kit's Liberty")
    for timing in pins[0].get_groups("timing"):
        if str(timing["related_pin"]).strip('"') == "A":
            table = timing.get_groups("cell_rise")[0]
            slews = table.get_array("index_1")[0] * setup.header.time_scale
            loads = table.get_array("index_2")[0] * setup.header.capacitance_scale
            return list(slews), list(loads)
    raise CharacteriseError(f"{cell.kit_equivalent} has no A to {output} arc in the kit's Liberty")


# arc decks

def combinational_deck(setup, cell, points, name=None):
    # the receiver's template has no enable, and string substitution leaves its level unused
    function = cell.function
    template = "receiver/combinational.sp" if receiver(cell) else "combinational.sp"
    steps, expects = [], []
    for index, (slew, total, external) in enumerate(points):
        ramp, span = window(setup, cell, slew, total)
        first = 0.05e-9
        stop = first + ramp + span
        # each edge runs alone, so that it sees the external load of its own output edge
        for step, a_rises in ((1, True), (2, False)):
            z_high = function.output(a_rises)
            slew_start, slew_end = setup.slew_points(z_high)
            input_edge = edge(a_rises)
            steps.append(spice.render(
                template, tag=f"{index}_{step}", cload=number(external[edge(z_high)]),
                enable_on=number(setup.level(not function.active_low)),
                a_from=number(setup.level(not a_rises)), a_to=number(setup.level(a_rises)),
                first=number(first), ramp=number(ramp), width=number(span), period=number(4 * stop),
                tstep=number(ramp / 20), tstop=number(stop), tmax=number(span / STEPS_PER_WINDOW),
                input_threshold=number(setup.threshold(f"input_threshold_pct_{input_edge}")), input_edge=input_edge,
                output_threshold=number(setup.threshold(f"output_threshold_pct_{edge(z_high)}")),
                output_edge=edge(z_high), slew_start=number(slew_start), slew_end=number(slew_end),
                step_limit=setup.step_limit))
        expects.extend(f"{name}_{index}_{step}" for name in ("delay", "transition", "supply") for step in (1, 2))
    title = f"{cell.name} A to {function.output_pin} at {setup.corner.name}"
    return Deck(name or f"{cell.name}.combinational", cell_deck_text(setup, cell, title, steps), expects)


def disable_deck(setup, cell, points, name=None):
    function = cell.function
    enable_on = setup.level(not function.active_low)
    enable_off = setup.level(function.active_low)
    enable_edge = edge(function.active_low)
    steps, expects = [], []
    for index, (slew, total, external) in enumerate(points):
        ramp = setup.ramp(slew)
        stop = DISABLE_START + 2 * ramp + DISABLE_SETTLE
        # cell_rise holds the 0 to Z entry, so the "rise" step starts from a driven low
        for z_was_high in (False, True):
            tag = f"{index}_{edge(not z_was_high)}"
            held = setup.threshold(f"output_threshold_pct_{edge(not z_was_high)}")
            steps.append(spice.render(
                "disable.sp", tag=tag, cload=number(external[edge(not z_was_high)]), vdd=number(setup.vdd),
                a_level=number(setup.level(function.a_for(z_was_high))), held=number(held),
                start=number(DISABLE_START), ramp=number(ramp), enable_on=number(enable_on),
                enable_off=number(enable_off), enable=function.enable.lower(),
                period=number(4 * stop), tstep=number(ramp / 20), tstop=number(stop),
                tmax=number((stop - DISABLE_START) / STEPS_PER_WINDOW),
                fraction=number(DISABLE_FRACTION),
                input_threshold=number(setup.threshold(f"input_threshold_pct_{enable_edge}")),
                input_edge=enable_edge, step_limit=setup.step_limit))
            expects.extend(f"{name}_{tag}" for name in ("driven", "disable"))
    title = f"{cell.name} {function.enable} to Z disable at {setup.corner.name}"
    return Deck(name or f"{cell.name}.disable", deck_text(setup, cell, title, steps), expects)


# per-point readings, in seconds and library energy units

def read_combinational(setup, cell, points, values):
    z_first_high = cell.function.output(True)
    derate = setup.header.slew_derate
    readings = []
    for index, (slew, total, external) in enumerate(points):
        reading = {}
        for step, high in ((1, z_first_high), (2, not z_first_high)):
            direction = edge(high)
            reading[f"cell_{direction}"] = values[f"delay_{index}_{step}"]
            reading[f"{direction}_transition"] = values[f"transition_{index}_{step}"] / derate
            reading[f"{direction}_power"] = internal_energy(setup, values[f"supply_{index}_{step}"],
                                                            external[direction], high)
        readings.append(reading)
    return readings


def read_disable(setup, cell, points, values):
    readings = []
    for index, point in enumerate(points):
        reading = {}
        # a driver pulling Z low sinks current through the sense source, so its reading is negative
        for direction, sign in (("rise", -1.0), ("fall", 1.0)):
            driven = values[f"driven_{index}_{direction}"]
            if sign * driven < DRIVEN_LEAST:
                raise CharacteriseError(f"{cell.name}: before the {direction} disable edge the enabled driver gives "
                                        f"{driven * 1e6:.3g} uA into Z held at the threshold, which is not "
                                        f"{DRIVEN_LEAST * 1e6:g} uA or more of the expected sign")
            reading[f"cell_{direction}"] = values[f"disable_{index}_{direction}"]
        readings.append(reading)
    return readings


BUILDERS = {"combinational": combinational_deck, "enable": enable_deck, "disable": disable_deck}
READERS = {"combinational": read_combinational, "enable": read_enable, "disable": read_disable}


# whole cell

@dataclass(frozen=True)
class Limits:
    percent: float
    floor: float
    rounds: int = 3
    # bracketing a step in the disable time closely can take more halvings than three, so only nothing left to
    # split or an axis cap ends a disable arc's refinement
    disable_rounds: int | None = None
    most_slews: int = 13
    most_loads: int = 17
    # refinement aims below the bound, because on geometric axes a table's error peaks off an interval's centre
    split_share: float = 0.75


def grid(setup, cell, own):
    slews, kit_loads = kit_index(setup, cell)
    # a bus driver's loads reach the strap load; the receiver's start at no load, which X has on every strap, and
    # its slews reach the slowest strap's
    if receiver(cell):
        slews, loads = extended(slews, RECEIVER_SLEW), [0.0] + list(kit_loads)
    else:
        loads = load_grid(kit_loads, max(own.values()))
    points = [(slew, load, externals(load, own)) for slew in slews for load in loads]
    return slews, loads, points


class Simulator:
    def __init__(self, setup, cell, kind, own, run_root):
        self.setup, self.cell, self.kind, self.own = setup, cell, kind, own
        self.run_root = Path(run_root)
        self.batches = itertools.count()
        self.seconds = 0.0

    def __call__(self, pairs):
        points = [(slew, total, externals(total, self.own)) for slew, total in pairs]
        deck = BUILDERS[self.kind](self.setup, self.cell, points, f"{self.cell.name}.{self.kind}.{next(self.batches)}")
        started = time.monotonic()
        try:
            values = spice.run(deck, self.run_root / deck.name)
        finally:
            self.seconds += time.monotonic() - started
        return READERS[self.kind](self.setup, self.cell, points, values)


def on_grid(slews, loads, simulate, judged):
    runs = refine._Runs(simulate, judged)
    runs.run([(slew, load) for slew in slews for load in loads])
    values = {name: runs.table(name, slews, loads) for name in runs.names}
    return refine.Refinement(list(slews), list(loads), values, refine.Record([], runs.count, "committed", None))


def measure_arc(setup, cell, kind, own, run_root, limits, committed=None):
    simulate = Simulator(setup, cell, kind, own, run_root)
    judged = JUDGED[kind]
    stepping = kind == "enable" and cell.arrangement == "close"
    step = None
    if committed is None:
        slews, loads, _ = grid(setup, cell, own)
        # the receiver's delay runs through zero at its slowest rising slews, so its slew axis may take more points
        if receiver(cell):
            limits = replace(limits, most_slews=RECEIVER_MOST_SLEWS)
        first = None
        if stepping:
            step = step_domain(setup, cell, slews, own, run_root, loads[0])
            first = step["first"]
        light, domain = place_first(loads, first)
        # the disable time can turn sharply within a quarter of a slew interval, so those intervals are probed at
        # their quarter points as well
        disable = kind == "disable"
        result = refine.refine(slews, domain, simulate, judged, limits.percent * limits.split_share,
                               limits.floor * limits.split_share,
                               rounds=limits.disable_rounds if disable else limits.rounds,
                               most_slews=limits.most_slews, most_loads=limits.most_loads, slew_quarters=disable)
        if stepping:
            added = [slew for slew in result.slews if slew not in slews]
            if added:
                extra = step_domain(setup, cell, added, own, run_root, loads[0])
                placed = step["crossing"]
                if extra["crossing"] is not None and (placed is None or extra["crossing"] > placed):
                    raise CharacteriseError(f"{cell.name}: at a slew that refinement added the step crosses the slew "
                                            f"threshold at {extra['crossing'] * 1e15:.4g} fF, above the "
                                            f"{(placed or 0) * 1e15:.4g} fF that placed the first index")
                for key in ("crossings", "runs", "seconds"):
                    step[key] += extra[key]
        result = with_light_loads(result, light, simulate)
    else:
        slews, loads = committed.slews, committed.loads
        first = committed.first
        if stepping:
            # the release run placed the first index, and the crossing at the fastest slew must still lie below it
            step = step_domain(setup, cell, slews[:1], own, run_root, loads[0])
            written = first if first is not None else loads[0]
            if step["crossing"] is not None and step["crossing"] > written:
                raise CharacteriseError(f"{cell.name}: the step at {slews[0] * 1e12:.4g} ps crosses the slew threshold "
                                        f"at {step['crossing'] * 1e15:.4g} fF, above the written first index of "
                                        f"{written * 1e15:.4g} fF")
        elif first is not None:
            raise CharacteriseError(f"{cell.name}: the committed {kind} grid has a first index, which only a close "
                                    f"cell's enable arc takes")
        result = on_grid(slews, loads, simulate, judged)
    record = {"grid": [len(slews), len(loads)], "refined": [len(result.slews), len(result.loads)],
              "points": result.record.points, "stop": result.record.stop,
              "rounds": len(result.record.rounds), "worst_mid": comparison(result.record.worst),
              "index": {"slews": list(result.slews), "loads": list(result.loads)}}
    if step is not None:
        record["step"] = {key: step[key] for key in ("crossing", "crossings", "factor", "runs", "seconds")}
    light, domain = split_loads(result.loads, first)
    values = {name: table[:, len(light):] for name, table in result.values.items()}
    if first is not None:
        record["domain"] = {"first": first, "factor": step["factor"],
                            "below": below_domain(result.slews, light, domain, result.values, judged, limits)}

    # the disable arc's unseen points are judged by the disable check's own runs
    if kind != "disable":
        if committed is None:
            points = refine.one_third_points(result.slews, domain)
        else:
            points = refine.subset_points(result.slews, domain, committed.misses)
        check = refine.unseen_check(result.slews, domain, values, points, simulate(points), judged,
                                    limits.percent, limits.floor)
        missed = sorted({(entry.slew, entry.load) for table in check.tables.values() for entry in table.misses})
        record["unseen"] = {"points": len(points), "passed": check.passed,
                            "tables": {name: {"worst": comparison(entry.worst), "misses": len(entry.misses)}
                                       for name, entry in check.tables.items()},
                            "missed": [list(point) for point in missed]}
        if committed is not None:
            # an arc that the release run left out stays out, whatever the subset finds
            record["unseen"].update(subset=True, release_passed=committed.passed,
                                    passed=check.passed and committed.passed)
    record["own"] = dict(own)
    record["seconds"] = simulate.seconds
    return result, record


def step_domain(setup, cell, slews, own, run_root, first_grid_load):
    started = time.monotonic()
    try:
        found = enablestep.domain(setup, cell, slews, own, run_root, first_grid_load)
    except enablestep.StepError as error:
        raise CharacteriseError(f"{cell.name}: {error}") from None
    return {"first": found.first, "crossing": found.crossing, "factor": enablestep.DOMAIN_FACTOR,
            "crossings": [[state, slew, load] for state, slew, load in found.crossings], "runs": found.runs,
            "seconds": time.monotonic() - started}


def split_loads(loads, first):
    if first is None:
        return [], list(loads)
    light = [load for load in loads if load < first * (1 - 1e-9)]
    domain = [load for load in loads if load >= first * (1 - 1e-9)]
    if not domain or abs(domain[0] - first) > 1e-9 * first:
        raise CharacteriseError(f"the first index {first * 1e15:.6g} fF is not a load of the grid")
    return light, domain


def place_first(loads, first):
    if first is None:
        return [], list(loads)
    # a grid load just above the first index would only add a sliver of an interval
    light = [load for load in loads if load < first]
    domain = [first] + [load for load in loads if load > first * (1 + FIRST_CLEARANCE)]
    if len(domain) < 2:
        raise CharacteriseError(f"the first index {first * 1e15:.4g} fF leaves fewer than two loads of the grid")
    return light, domain


def with_light_loads(result, light, simulate):
    if not light:
        return result
    points = [(slew, load) for slew in result.slews for load in light]
    readings = simulate(points)
    names = list(result.values)
    found = {name: np.array([[reading[name] for reading in readings[index * len(light):(index + 1) * len(light)]]
                             for index in range(len(result.slews))]) for name in names}
    values = {name: np.concatenate([found[name], result.values[name]], axis=1) for name in names}
    record = refine.Record(result.record.rounds, result.record.points + len(points), result.record.stop,
                           result.record.worst)
    return refine.Refinement(list(result.slews), list(light) + list(result.loads), values, record)


def below_domain(slews, light, domain, values, judged, limits):
    # OpenSTA extends a table past its first index along its first interval, as tables.bilinear does
    comparisons = []
    for name in judged:
        table = np.asarray(values[name], dtype=float)
        written = table[:, len(light):]
        for row, slew in enumerate(slews):
            for column, load in enumerate(light):
                extended = tables.bilinear(slews, domain, written, slew, load)
                comparisons.append(refine.compare(name, slew, load, extended, float(table[row, column]),
                                                  limits.percent, limits.floor))
    misses = [entry for entry in comparisons if not entry.passed]
    return {"points": len(slews) * len(light), "misses": len(misses), "loads": list(light),
            "worst": comparison(refine._worst(comparisons))}


def comparison(entry):
    if entry is None:
        return None
    return {"table": entry.table, "slew": float(entry.slew), "load": float(entry.load), "model": float(entry.model),
            "reference": float(entry.reference), "percent": float(entry.percent),
            "fraction_of_bound": float(entry.fraction_of_bound), "passed": bool(entry.passed)}


def stale(name, what):
    return f"the committed grid of {name} is stale: {what}"


def characterise(setup, cells, run_root, limits, jobs=None, committed=None):
    run_root = Path(run_root)
    models, failures, measured = {}, {}, {}

    # a netlist whose stack order does not match its name is refused before any run
    for cell in (cell for cell in cells if not receiver(cell)):
        try:
            netlistmod.check_stack(cell)
        except netlistmod.StackError as error:
            failures[cell.name] = str(error)
    cells = [cell for cell in cells if cell.name not in failures]

    # a committed grid serves only the netlist, decks and models it was refined on
    if committed is not None:
        for cell in cells:
            moved = gridsmod.stale_digests(committed[cell.name], provenance(setup, cell))
            if moved:
                failures[cell.name] = stale(cell.name, f"the digest of its {' and '.join(moved)} differs")
        cells = [cell for cell in cells if cell.name not in failures]

    static = {cell.name: static_deck(setup, cell) for cell in cells}
    results = spice.run_all([entry[0] for entry in static.values()], run_root, jobs)
    for cell, result in zip(cells, results):
        if isinstance(result, SpiceError):
            failures[cell.name] = result.reason
            continue
        _, biases, states = static[cell.name]
        try:
            capacitance, leakage = read_static(setup, cell, result, biases, states)
        except CharacteriseError as error:
            failures[cell.name] = str(error)
            continue
        off_state = None if receiver(cell) else off_state_capacitance(capacitance)
        if committed is not None and off_state is not None:
            moved = gridsmod.stale_capacitance(committed[cell.name], own_capacitance(off_state))
            if moved:
                failures[cell.name] = stale(cell.name, f"Z's counted capacitance moved, {', '.join(moved)}")
                continue
        measured[cell.name] = (capacitance, leakage, biases, off_state)

    # the strongest cells cost the most, so they start first and the last tasks are short
    ordered = sorted((cell for cell in cells if cell.name in measured), key=lambda cell: -cell.drive)
    tasks = [(cell, kind) for cell in ordered for kind in kinds(cell)]
    outcomes = {}

    def work(task):
        cell, kind = task
        arc_grid = None if committed is None else committed[cell.name].arcs[kind]
        try:
            return measure_arc(setup, cell, kind, own_of(cell, measured[cell.name][0]), run_root, limits, arc_grid)
        except (SpiceError, CharacteriseError, refine.RefineError, KeyError) as error:
            return error

    with ThreadPoolExecutor(max_workers=jobs or spice.cores()) as pool:
        for task, outcome in zip(tasks, pool.map(work, tasks)):
            outcomes[(task[0].name, task[1])] = outcome

    for cell in cells:
        if cell.name not in measured:
            continue
        arcs = {kind: outcomes[(cell.name, kind)] for kind in kinds(cell)}
        failed = [(kind, outcome) for kind, outcome in arcs.items() if isinstance(outcome, Exception)]
        if failed:
            kind, error = failed[0]
            failures[cell.name] = f"{kind} arc: {error}"
            continue
        models[cell.name] = assemble(setup, cell, measured[cell.name], arcs)
    return models, failures


def leakage_states(function, leakage, scale):
    on_term = function.enable if not function.active_low else f"!{function.enable}"
    off_term = f"!{function.enable}" if not function.active_low else function.enable
    states = {}
    for a_high in (False, True):
        a_term = "A" if a_high else "!A"
        states[f"{a_term}&{on_term}"] = leakage[f"on_a{int(a_high)}"] / scale
        # a disabled driver's leakage depends on where the bus rests, so the larger of the two is written
        states[f"{a_term}&{off_term}"] = max(leakage[f"off_a{int(a_high)}_z0"], leakage[f"off_a{int(a_high)}_z1"]) / scale
    return states


ENERGY_NAMES = ("rise_power", "fall_power")
DELAY_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def provenance(setup, cell):
    return gridsmod.provenance(cell.netlist, setup.models, setup.kit.root, templates=gridsmod.templates(receiver(cell)))


def assemble(setup, cell, measured, arcs):
    if receiver(cell):
        return assemble_receiver(setup, cell, measured, arcs)
    capacitance, leakage, biases, z = measured
    function = cell.function
    time_scale = setup.header.time_scale
    cap_scale = setup.header.capacitance_scale

    def tables(result, names, scale):
        slew_index = [slew / time_scale for slew in result.slews]
        load_index = [load / cap_scale for load in result.loads]
        return {name: Table(slew_index, load_index, (result.values[name] / scale).tolist())
                for name in names if name in result.values}

    def arc(kind, related_pin, timing_type, sense, when=None):
        result, record = arcs[kind]
        if "domain" in record:
            record["domain"]["first_index"] = record["domain"]["first"] / cap_scale
        return Arc(related_pin, timing_type, sense, tables(result, DELAY_NAMES, time_scale),
                   tables(result, ENERGY_NAMES, 1.0), when or {}, record)

    def pin(tag):
        entry = capacitance[tag]
        return {"capacitance": (entry["rise"] + entry["fall"]) / 2 / cap_scale,
                "rise_capacitance": entry["rise"] / cap_scale, "fall_capacitance": entry["fall"] / cap_scale}

    enable_when = {"rise_power": "A" if function.a_for(True) else "!A",
                   "fall_power": "A" if function.a_for(False) else "!A"}
    models = [
        arc("combinational", "A", TIMING_TYPES["combinational"], function.arc_sense),
        arc("enable", function.enable, TIMING_TYPES["enable"], function.enable_sense, enable_when),
        arc("disable", function.enable, TIMING_TYPES["disable"], function.disable_sense),
    ]
    leakage_when = leakage_states(function, leakage, setup.header.leakage_scale)
    width, height = kitmod.cell_size(setup.kit, cell.kit_equivalent) if cell.name.startswith("sky130") else (0, 0)
    return CellModel(
        cell=cell.name,
        corner=setup.corner.name,
        area=round(width * height, 6),
        function=function.liberty_function,
        three_state=function.three_state,
        enable=function.enable,
        capacitance={
            "A": pin("a"),
            function.enable: pin("enable"),
            "Z": {**{name: [entry / cap_scale for entry in value] if isinstance(value, tuple) else value / cap_scale
                     for name, value in z.items() if name not in ("bias", "levels")},
                  "levels": {tag: {edge: value / cap_scale for edge, value in entry.items()}
                             for tag, entry in z["levels"].items()}},
        },
        bias={"A": biases["a"], function.enable: biases["enable"], "Z": biases[z["bias"]],
              "enable_rest_worst": float(arcs["enable"][0].values["rest"].max())},
        leakage={"states": {tag: value / setup.header.leakage_scale for tag, value in leakage.items()},
                 "when": leakage_when},
        arcs=models,
    )


def assemble_receiver(setup, cell, measured, arcs):
    capacitance, leakage, biases, _ = measured
    time_scale = setup.header.time_scale
    cap_scale = setup.header.capacitance_scale
    result, record = arcs["combinational"]
    slew_index = [slew / time_scale for slew in result.slews]
    load_index = [load / cap_scale for load in result.loads]

    def tables(names, scale):
        return {name: Table(slew_index, load_index, (result.values[name] / scale).tolist())
                for name in names if name in result.values}

    entry = capacitance["a"]
    leakage_scale = setup.header.leakage_scale
    width, height = kitmod.cell_size(setup.kit, cell.kit_equivalent)
    return CellModel(
        cell=cell.name,
        corner=setup.corner.name,
        area=round(width * height, 6),
        function=cell.function.liberty_function,
        three_state=None,
        enable=None,
        capacitance={"A": {"capacitance": (entry["rise"] + entry["fall"]) / 2 / cap_scale,
                           "rise_capacitance": entry["rise"] / cap_scale,
                           "fall_capacitance": entry["fall"] / cap_scale}},
        bias={"A": biases["a"]},
        leakage={"states": {tag: value / leakage_scale for tag, value in leakage.items()},
                 "when": {"!A": leakage["a0"] / leakage_scale, "A": leakage["a1"] / leakage_scale}},
        arcs=[Arc("A", TIMING_TYPES["combinational"], cell.function.arc_sense, tables(DELAY_NAMES, time_scale),
                  tables(ENERGY_NAMES, 1.0), {}, record)],
        output=cell.function.output_pin,
    )


def save(models, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({name: model.to_json() for name, model in models.items()}, indent=1))


def restore(path):
    data = json.loads(Path(path).read_text())
    return {name: CellModel.from_json(entry) for name, entry in data.items()}
