import json
import math
import tomllib
from dataclasses import dataclass, asdict
from pathlib import Path

import numpy as np

from . import characterise as ch
from . import direct
from . import refine
from . import spice
from . import tables
from .direct import DirectError, crossing
from .spice import ROOT, Deck, SpiceError

KEPT = ROOT / "cells" / "disable_points.toml"
KEPT_KEYS = ("set", "corner", "cell", "slew", "load")
PLACES = ("grid", "third", "kept")
STOPPED_FRACTION = 0.20
LEAD = 50e-12
SETTLE = 0.6e-9
DRIVEN_LEAST = 1e-6


class DisableCheckError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    cell: str
    from_low: bool
    slew: float
    load: float
    external: float
    place: str


@dataclass(frozen=True)
class Scale:
    time: float
    capacitance: float


@dataclass(frozen=True)
class Outcome:
    point: Point
    table_ps: float
    direct_ps: float
    error_ps: float
    error_pct: float
    passed: bool
    seconds: float = 0.0


def disable_table(model):
    for arc in model.arcs:
        if arc.timing_type == "three_state_disable":
            return arc
    raise DisableCheckError(f"{model.cell} has no three_state_disable arc")


def points(model, own, scale, subset=None, kept=()):
    arc = disable_table(model)
    chosen = []
    # the 0 to Z entry is a rising edge to OpenSTA and sees the rise capacitance
    for from_low, name in ((True, "cell_rise"), (False, "cell_fall")):
        pin_capacitance = own["rise" if from_low else "fall"]
        table = arc.tables.get(name)
        if table is None:
            raise DisableCheckError(f"{model.cell} has no {name} table on its disable arc")
        slews = [value * scale.time for value in table.slews]
        loads = [value * scale.capacitance for value in table.loads]
        if subset is None:
            for slew in slews:
                for load in loads:
                    chosen.append(Point(model.cell, from_low, slew, load, load - pin_capacitance, "grid"))
            for slew, load in refine.one_third_points(slews, loads):
                chosen.append(Point(model.cell, from_low, slew, load, load - pin_capacitance, "third"))
            continue
        for slew, load in subset:
            place = "grid" if on_index(slew, slews) and on_index(load, loads) else "third"
            chosen.append(Point(model.cell, from_low, slew, load, load - pin_capacitance, place))

    # kept points run on both tables, once each
    taken = {(point.from_low, point.slew, point.load) for point in chosen}
    for slew, load in kept:
        for from_low, name in ((True, "cell_rise"), (False, "cell_fall")):
            table = arc.tables[name]
            if not (table.slews[0] * scale.time <= slew <= table.slews[-1] * scale.time
                    and table.loads[0] * scale.capacitance <= load <= table.loads[-1] * scale.capacitance):
                raise DisableCheckError(f"the kept point at {slew * 1e12:.4g} ps and {load * 1e15:.4g} fF lies "
                                        f"outside the {name} index of {model.cell}")
            if (from_low, slew, load) in taken:
                continue
            pin_capacitance = own["rise" if from_low else "fall"]
            chosen.append(Point(model.cell, from_low, slew, load, load - pin_capacitance, "kept"))
    return chosen


def kept_points(file, known):
    # known maps each set that owns grids to its cells and corners
    file = Path(file)
    if not file.is_file():
        raise DisableCheckError(f"no file of kept disable points at {file}")
    try:
        data = tomllib.loads(file.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DisableCheckError(f"{file.name} is garbled: {error}") from None
    entries = data.get("point", [])
    if set(data) - {"point"} or not isinstance(entries, list):
        raise DisableCheckError(f"{file.name} holds something other than a list of points")

    kept = {}
    for number, entry in enumerate(entries, 1):
        where = f"{file.name}, point {number}"
        if not isinstance(entry, dict) or sorted(entry) != sorted(KEPT_KEYS):
            raise DisableCheckError(f"{where}: a point gives {', '.join(KEPT_KEYS)} and nothing else")
        cells, corners = known.get(entry["set"], ((), ()))
        if entry["cell"] not in cells:
            raise DisableCheckError(f"{where}: the set {entry['set']!r} has no cell {entry['cell']!r}")
        if entry["corner"] not in corners:
            raise DisableCheckError(f"{where}: the set {entry['set']!r} is not run at {entry['corner']!r}")
        pair = []
        for key in ("slew", "load"):
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise DisableCheckError(f"{where}: the {key} is not a positive number in seconds or farads")
            pair.append(float(value))
        group = kept.setdefault((entry["set"], entry["corner"], entry["cell"]), [])
        if tuple(pair) in group:
            raise DisableCheckError(f"{where}: the same point stands twice")
        group.append(tuple(pair))
    return kept


def on_index(value, index):
    return any(abs(value - entry) <= 1e-9 * abs(entry) for entry in index)


def same_index(model, grid, scale):
    # the record must hold the committed index, or the subset would judge a table it was not chosen for
    pairs = []
    for name in ("cell_rise", "cell_fall"):
        table = disable_table(model).tables.get(name)
        if table is None:
            return False
        pairs += [(table.slews, grid.slews, scale.time), (table.loads, grid.loads, scale.capacitance)]
    return all(len(written) == len(committed) and
               all(abs(value * unit - entry) <= 1e-9 * abs(entry) for value, entry in zip(written, committed))
               for written, committed, unit in pairs)


def stimulus(setup, cell, from_low, ramp):
    function = cell.function
    vdd = setup.vdd
    # the driver holds Z at the rail it leaves, so A gives that level
    a_level = vdd if function.a_for(not from_low) else 0.0
    on, off = (0.0, vdd) if function.active_low else (vdd, 0.0)
    edge = "rise" if from_low else "fall"
    held = setup.threshold(f"output_threshold_pct_{edge}")
    return [f"va a 0 {a_level:g}",
            f"ven {function.enable.lower()} 0 pwl(0 {on:g} {LEAD:.4e} {on:g} {LEAD + ramp:.4e} {off:g})",
            f"vheld z 0 {held:.6g}"]


def deck(setup, cell, from_low, slew, externals, name):
    ramp = setup.ramp(slew)
    nodes = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    ports = " ".join(nodes.get(port, port.lower()) for port in cell.ports)
    span = LEAD + 2 * ramp + SETTLE
    text = [f"disable check {cell.name} {cell.function.enable} to Z from {'0' if from_low else '1'}"]
    text += setup.models
    text += [f".include {Path(cell.netlist).resolve()}", f".temp {setup.corner.temp:g}",
             f"vsupply vdd 0 {setup.vdd:g}"]
    text += stimulus(setup, cell, from_low, ramp)
    text += [f"xdut {ports} {cell.name}", "cexternal z 0 1e-15", ".control", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames"]
    for index, external in enumerate(externals):
        text += [f"alter cexternal = {external:.6e}",
                 f"tran {ramp / 50:.4e} {span:.4e} 0 {span / 4000:.4e}",
                 f"wrdata {name}_{index}.txt v({cell.function.enable.lower()}) i(vheld)",
                 f"let steps_{index} = length(time)", f"print steps_{index}"]
    text += [".endc", ".end"]
    return Deck(name, "\n".join(text) + "\n", [f"steps_{index}" for index in range(len(externals))])


def read_waveform(path):
    # time, the enable and the current into the held Z
    try:
        return direct.read_waveform(path, columns=3)
    except DirectError as error:
        raise DisableCheckError(str(error)) from None


def measure(setup, cell, from_low, table):
    time, enable, current = table[:, 0], table[:, 1], table[:, 2]
    disabling_rises = cell.function.active_low
    edge = "rise" if disabling_rises else "fall"
    enable_time = crossing(time, enable, setup.threshold(f"input_threshold_pct_{edge}"), disabling_rises)

    # current into vheld is the current that the cell drives into Z
    driven = float(np.interp(LEAD, time, current))
    sign = -1.0 if from_low else 1.0
    if sign * driven < DRIVEN_LEAST:
        raise DisableCheckError(f"{cell.name}: the enabled driver gives {driven * 1e6:.3g} uA into the held Z "
                                f"before the {'0' if from_low else '1'} to Z edge")
    # the last crossing, because the enable's feedthrough can dip the current below a fifth at the edge
    stopped = crossing(time, sign * current, STOPPED_FRACTION * sign * driven, False, after=LEAD, last=True)
    return stopped - enable_time


def run(setup, cells, models, root, percent, floor, jobs=None, subsets=None, kept=None):
    root = Path(root)
    scale = Scale(setup.header.time_scale, setup.header.capacitance_scale)
    groups = {}
    for name, model in models.items():
        own = {edge: value * scale.capacitance for edge, value in ch.own_capacitance(model.capacitance["Z"]).items()}
        for point in points(model, own, scale, None if subsets is None else subsets[name],
                            () if kept is None else kept.get(name, ())):
            groups.setdefault((name, point.from_low, point.slew), []).append(point)

    decks, order = [], []
    for number, ((name, from_low, slew), group) in enumerate(sorted(groups.items())):
        decks.append(deck(setup, cells[name], from_low, slew, [point.external for point in group], f"disable{number}"))
        order.append(group)
    results = spice.run_all(decks, root, jobs, timed=True)

    outcomes = []
    for deck_entry, group, (result, seconds) in zip(decks, order, results):
        if isinstance(result, SpiceError):
            raise DisableCheckError(f"{deck_entry.name} of {group[0].cell} failed: {result.reason}")
        for index, point in enumerate(group):
            if result[f"steps_{index}"] > setup.step_limit:
                raise DisableCheckError(f"{deck_entry.name} of {point.cell} hit its limit on simulation steps")
            waveform = read_waveform(root / deck_entry.name / f"{deck_entry.name}_{index}.txt")
            try:
                direct_value = measure(setup, cells[point.cell], point.from_low, waveform)
            except DirectError as error:
                raise DisableCheckError(f"{deck_entry.name} of {point.cell}: {error}") from None
            arc = disable_table(models[point.cell])
            table = arc.tables["cell_rise" if point.from_low else "cell_fall"]
            value = tables.bilinear(table.slews, table.loads, table.values, point.slew / scale.time,
                                    point.load / scale.capacitance) * scale.time
            difference, passed = tables.error(value * 1e12, direct_value * 1e12, percent, floor)
            outcomes.append(Outcome(point, value * 1e12, direct_value * 1e12, float(difference),
                                    100 * float(difference) / abs(direct_value * 1e12), bool(passed),
                                    seconds / len(group)))
    return outcomes


def worst(outcomes, percent, floor):
    if not outcomes:
        return None
    return max(outcomes, key=lambda outcome: abs(outcome.error_ps) / max(abs(outcome.direct_ps) * percent / 100,
                                                                       floor))


def summary(outcomes, percent, floor):
    cells = {}
    for outcome in outcomes:
        cells.setdefault(outcome.point.cell, []).append(outcome)
    report = {}
    for cell, group in cells.items():
        entry = {"points": len(group), "misses": sum(not outcome.passed for outcome in group)}
        for place in PLACES:
            chosen = worst([outcome for outcome in group if outcome.point.place == place], percent, floor)
            entry[place] = None if chosen is None else {**asdict(chosen.point), **{
                key: getattr(chosen, key) for key in ("table_ps", "direct_ps", "error_ps", "error_pct", "passed")}}
        entry["passed"] = entry["misses"] == 0
        entry["missed"] = [list(point) for point in
                           sorted({(outcome.point.slew, outcome.point.load) for outcome in group if not outcome.passed})]
        entry["seconds"] = sum(outcome.seconds for outcome in group)
        report[cell] = entry
    return report


def text(report, percent, floor, command):
    lines = [f"disable check, limit {percent:g} percent or {floor:g} ps ({command})",
             f"{'cell':28} {'points':>6} {'misses':>6} {'grid worst':>24} {'one-third worst':>24} "
             f"{'kept worst':>24} {'seconds':>8}"]

    def cite(entry):
        if entry is None:
            return "none"
        return (f"{entry['error_pct']:+.2f}% {entry['error_ps']:+.2f} ps "
                f"{'0Z' if entry['from_low'] else '1Z'}")

    for cell, entry in report.items():
        lines.append(f"{cell:28} {entry['points']:6d} {entry['misses']:6d} {cite(entry['grid']):>24} "
                     f"{cite(entry['third']):>24} {cite(entry.get('kept')):>24} {entry.get('seconds', 0.0):8.1f}")
    return "\n".join(lines)


def save(report, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, indent=1))
