import itertools
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import disablecheck
from . import spice
from .direct import DirectError, crossing
from .spice import Deck, number

SLEWS = (0.01e-9, 0.0531329e-9, 0.282311e-9, 1.5e-9)
HELD_LEVELS = (0.25, 0.50, 0.75)
PULLS = (2e3, 10e3, 50e3)
LOADS = (0.5e-15, 10e-15, 70e-15)
FRACTION = 0.20
START = 0.2e-9
SCAN_SLEWS = 24
SCAN_FRACTIONS = (0.05, 0.10, 0.15, 0.20, 0.25, 0.30)


class CandidateError(Exception):
    pass


@dataclass(frozen=True)
class Fixture:
    from_low: bool
    slew: float
    held: float | None = None
    pull: float | None = None
    load: float | None = None

    @property
    def edge(self):
        return "0Z" if self.from_low else "1Z"


def fixtures():
    held = [Fixture(from_low, slew, held=level)
            for from_low, slew, level in itertools.product((True, False), SLEWS, HELD_LEVELS)]
    pulled = [Fixture(from_low, slew, pull=pull, load=load)
              for from_low, slew, pull, load in itertools.product((True, False), SLEWS, PULLS, LOADS)]
    return held + pulled


def deck(setup, cell, chosen, name):
    function = cell.function
    vdd = setup.vdd
    on, off = (0.0, vdd) if function.active_low else (vdd, 0.0)
    enable = function.enable.lower()
    edge = "rise" if function.active_low else "fall"
    threshold = setup.threshold(f"input_threshold_pct_{edge}")
    nodes = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", "Z": "zcell"}
    ports = " ".join(nodes.get(port, port.lower()) for port in cell.ports)
    lines = [f"{cell.name} disable candidates at {setup.corner.name}", ".option gmin=1e-15", *setup.models,
             f".include {Path(cell.netlist).resolve()}", f".temp {setup.corner.temp:g}", f"vdd vdd 0 {vdd:g}",
             "va a 0 0", f"ven {enable} 0 0", "vheld held 0 0", "rheld z held 1e15", "vpull pull 0 0",
             "rpull z pull 1e15", "cload z 0 1e-18", "vsense zcell z 0", f"xcell {ports} {cell.name}",
             ".control", "set num_threads=1"]
    expects = []
    for index, fixture in enumerate(chosen):
        ramp = setup.ramp(fixture.slew)
        a_level = vdd if function.a_for(not fixture.from_low) else 0.0
        if fixture.held is not None:
            # a 1 ohm path to an ideal source holds Z, and the pull is open
            steps = ["alter rheld = 1", "alter rpull = 1e15", "alter cload = 1e-18",
                     f"alter vheld = {fixture.held * vdd:g}"]
            stop = START + 2 * ramp + 0.5e-9
        else:
            steps = ["alter rheld = 1e15", f"alter rpull = {fixture.pull:g}", f"alter cload = {fixture.load:g}",
                     f"alter vpull = {0.0 if not fixture.from_low else vdd:g}"]
            stop = START + 2 * ramp + 0.4e-9 + 3 * fixture.pull * (fixture.load + 3e-15)
        mark = f"{index}"
        lines += steps + [
            f"alter va = {a_level:g}",
            f"alter @ven[pulse] = [ {on:g} {off:g} {START:g} {number(ramp)} {number(ramp)} 1 2 ]",
            f"tran {number(ramp / 20)} {number(stop)} 0 {number(stop / 2000)}",
            f"meas tran driven_{mark} find i(vsense) at={START:g}",
            f"meas tran start_{mark} find v(z) at={START:g}",
            f"let current_target_{mark} = {FRACTION:g} * driven_{mark}",
            f"meas tran current_{mark} trig v({enable}) val={threshold:g} {edge}=1 "
            f"targ i(vsense) val=$&current_target_{mark} cross=1",
        ]
        expects += [f"driven_{mark}", f"start_{mark}", f"current_{mark}"]
        if fixture.held is None:
            # where the pull wins before the edge, Z has no room to move a fifth of the swing
            step = FRACTION * vdd if fixture.from_low else -FRACTION * vdd
            room = f"start_{mark} < {vdd - FRACTION * vdd:g}" if fixture.from_low else f"start_{mark} > {FRACTION * vdd:g}"
            lines += [f"if {room}",
                      f"  let voltage_target_{mark} = start_{mark} + {step:g}",
                      f"  meas tran voltage_{mark} trig v({enable}) val={threshold:g} {edge}=1 "
                      f"targ v(z) val=$&voltage_target_{mark} cross=1",
                      "end"]
    lines += [".endc", ".end"]
    return Deck(name, "\n".join(lines) + "\n", expects)


def measure(setup, cell, root):
    chosen = fixtures()
    values = spice.run(deck(setup, cell, chosen, f"{cell.name}.candidates"), Path(root) / f"{cell.name}.candidates")
    rows = []
    for index, fixture in enumerate(chosen):
        voltage = values.get(f"voltage_{index}")
        rows.append((fixture, values[f"driven_{index}"], values[f"start_{index}"], values[f"current_{index}"],
                     voltage))
    return rows


def spread(rows, kind):
    groups = {}
    for fixture, _, _, current, voltage in rows:
        held = fixture.held is not None
        if (kind == "held") != held:
            continue
        value = current if kind != "voltage" else voltage
        groups.setdefault((fixture.edge, fixture.slew), []).append(value)
    return groups


def text(cell, rows):
    lines = [f"disable candidates on {cell}, time from the enable threshold in ps, range over the fixtures "
             f"(Nn: N fixtures where Z never moved)",
             f"{'edge':4} {'slew ps':>8} {'held, current':>22} {'pulled, current':>22} {'pulled, voltage':>22}"]
    kinds = [spread(rows, kind) for kind in ("held", "current", "voltage")]
    for key in sorted(kinds[0], key=lambda key: (key[0], key[1])):
        cells = []
        for groups in kinds:
            values = [value for value in groups[key] if value is not None]
            never = len(groups[key]) - len(values)
            if not values:
                cells.append(f"{'never':>22}")
                continue
            low, high = min(values) * 1e12, max(values) * 1e12
            cells.append(f"{low:8.1f} to {high:8.1f}" + (f" {never}n" if never else "   "))
        lines.append(f"{key[0]:4} {key[1] * 1e12:8.1f} {' '.join(cells)}")
    return "\n".join(lines)


def scan(setup, cell, root):
    slews = list(np.geomspace(SLEWS[0], SLEWS[-1], SCAN_SLEWS))
    decks = [disablecheck.deck(setup, cell, from_low, slew, [1e-15], f"{cell.name}.scan{int(from_low)}_{index}")
             for from_low in (True, False) for index, slew in enumerate(slews)]
    results = spice.run_all(decks, root)
    times = {True: np.zeros((len(slews), len(SCAN_FRACTIONS))), False: np.zeros((len(slews), len(SCAN_FRACTIONS)))}
    disabling_rises = cell.function.active_low
    edge = "rise" if disabling_rises else "fall"
    for deck_entry, result in zip(decks, results):
        if isinstance(result, Exception):
            raise CandidateError(f"{deck_entry.name}: {result}")
        from_low = deck_entry.name.split(".scan")[1][0] == "1"
        index = int(deck_entry.name.rsplit("_", 1)[1])
        table = disablecheck.read_waveform(Path(root) / deck_entry.name / f"{deck_entry.name}_0.txt")
        time, enable, current = table[:, 0], table[:, 1], table[:, 2]
        try:
            enable_time = crossing(time, enable, setup.threshold(f"input_threshold_pct_{edge}"), disabling_rises)
            sign = -1.0 if from_low else 1.0
            driven = float(np.interp(disablecheck.LEAD, time, current))
            for column, fraction in enumerate(SCAN_FRACTIONS):
                stopped = crossing(time, sign * current, fraction * sign * driven, False, after=disablecheck.LEAD)
                times[from_low][index, column] = stopped - enable_time
        except DirectError as error:
            raise CandidateError(f"{deck_entry.name}: {error}") from None
    return slews, times


def roughness(slews, times):
    # each inner point against the straight line through its neighbours, which a jump leaves far off
    slews = np.asarray(slews, dtype=float)
    share = ((slews[1:-1] - slews[:-2]) / (slews[2:] - slews[:-2]))[:, None]
    straight = times[:-2] + share * (times[2:] - times[:-2])
    return np.abs(times[1:-1] - straight).max(axis=0)


def scan_text(found):
    lines = [f"largest distance in ps of the disable time from the line through its neighbours, over {SCAN_SLEWS} "
             f"geometric input transitions from {SLEWS[0] * 1e12:g} to {SLEWS[-1] * 1e12:g} ps",
             f"{'cell':28} {'edge':4} " + " ".join(f"{100 * fraction:>6.0f}%" for fraction in SCAN_FRACTIONS)]
    for cell, (slews, times) in found.items():
        for from_low in (True, False):
            lines.append(f"{cell:28} {'0Z' if from_low else '1Z':4} " +
                         " ".join(f"{value * 1e12:7.1f}" for value in roughness(slews, times[from_low])))
    return "\n".join(lines)
