from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice
from .spice import Deck, SpiceError

LEAD = 50e-12
MINIMUM_WINDOW = 2e-9
WINDOW_PER_FARAD = 200e-12 / 1e-15


class DirectError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    cell: str
    pin: str
    output_rises: bool
    slew: float
    external: float


@dataclass(frozen=True)
class Measured:
    delay: float
    transition: float
    start_level: float


def stimulus(setup, cell, point):
    function = cell.function
    vdd = setup.vdd
    ramp = setup.ramp(point.slew)
    high = {True: vdd, False: 0.0}
    lines = []
    if point.pin == "A":
        a_rises = function.a_for(point.output_rises)
        enable = high[not function.active_low]
        a_from, a_to = high[not a_rises], high[a_rises]
        lines.append(f"va a 0 pwl(0 {a_from} {LEAD} {a_from} {LEAD + ramp} {a_to})")
        lines.append(f"ven {function.enable.lower()} 0 {enable}")
        initial = None
    elif point.pin == function.enable:
        a_level = high[function.a_for(point.output_rises)]
        enable_from, enable_to = high[function.active_low], high[not function.active_low]
        lines.append(f"va a 0 {a_level}")
        lines.append(f"ven {function.enable.lower()} 0 pwl(0 {enable_from} {LEAD} {enable_from} "
                     f"{LEAD + ramp} {enable_to})")
        initial = high[not point.output_rises]
    else:
        raise DirectError(f"{cell.name} has no arc from pin {point.pin}")
    return lines, initial, ramp


def deck(setup, cell, point, name):
    lines, initial, ramp = stimulus(setup, cell, point)
    nodes = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    ports = " ".join(nodes.get(port, port.lower()) for port in cell.ports)
    span = LEAD + ramp + max(MINIMUM_WINDOW, 2 * ramp + WINDOW_PER_FARAD * (point.external + 5e-15) / cell.drive)
    text = [f"direct run {cell.name} {point.pin} to Z, Z {'rising' if point.output_rises else 'falling'}"]
    text += setup.models
    text += [f".include {Path(cell.netlist).resolve()}", f".temp {setup.corner.temp:g}",
             f"vsupply vdd 0 {setup.vdd:g}"]
    text += lines
    text += [f"xdut {ports} {cell.name}", f"cexternal z 0 {point.external:.6e}"]
    if initial is not None:
        # the node starts at the other rail and floats from the first time point on
        text.append(f".ic v(z)={initial:g}")
    text += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"tran {ramp / 50:.4e} {span:.4e} 0 {span / 4000:.4e}",
             f"wrdata {name}.txt v(a) v({cell.function.enable.lower()}) v(z)",
             "let steps = length(time)", "print steps", ".endc", ".end"]
    return Deck(name, "\n".join(text) + "\n", ["steps"])


def crossing(time, wave, level, rising, after=None, last=False):
    start = 0 if after is None else int(np.searchsorted(time, after))
    above = wave[start:] >= level
    if rising:
        changes = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        changes = np.nonzero(above[:-1] & ~above[1:])[0]
    if changes.size == 0:
        raise DirectError(f"the waveform never crosses {level:.4g} V {'rising' if rising else 'falling'}")
    k = start + changes[-1 if last else 0]
    t0, t1, v0, v1 = time[k], time[k + 1], wave[k], wave[k + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def measure(setup, cell, point, table):
    time = table[:, 0]
    input_wave = table[:, 1] if point.pin == "A" else table[:, 2]
    z = table[:, 3]
    input_rises = input_wave[-1] > input_wave[0]
    in_edge = "rise" if input_rises else "fall"
    out_edge = "rise" if point.output_rises else "fall"
    input_time = crossing(time, input_wave, setup.threshold(f"input_threshold_pct_{in_edge}"), input_rises)
    output_time = crossing(time, z, setup.threshold(f"output_threshold_pct_{out_edge}"), point.output_rises)
    first, second = setup.slew_points(point.output_rises)
    slew_start = crossing(time, z, first, point.output_rises)
    slew_end = crossing(time, z, second, point.output_rises, after=slew_start)
    start_level = float(np.interp(LEAD, time, z))
    return Measured(output_time - input_time, (slew_end - slew_start) / setup.header.slew_derate, start_level)


def read_waveform(path, columns=4):
    path = Path(path)
    if not path.is_file():
        raise DirectError(f"no waveform at {path}")
    rows = []
    for line in path.read_text().splitlines()[1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DirectError(f"{path.name}: cannot read '{line.strip()}'") from None
        if len(rows[-1]) != len(rows[0]):
            raise DirectError(f"{path.name}: '{line.strip()}' has {len(rows[-1])} columns, not {len(rows[0])}")
    table = np.array(rows)
    if table.ndim != 2 or table.shape[0] < 10 or table.shape[1] != columns:
        raise DirectError(f"{path.name} holds no usable waveform")
    return table


def run_points(setup, cells, points, root, jobs=None):
    decks = [deck(setup, cells[point.cell], point, f"point{index}") for index, point in enumerate(points)]
    results = spice.run_all(decks, root, jobs)
    measured = []
    for index, (point, result) in enumerate(zip(points, results)):
        if isinstance(result, SpiceError):
            raise DirectError(f"direct run {index} of {point.cell} failed: {result.reason}")
        if result["steps"] > setup.step_limit:
            raise DirectError(f"direct run {index} of {point.cell} hit its limit on simulation steps")
        table = read_waveform(Path(root) / f"point{index}" / f"point{index}.txt")
        measured.append(measure(setup, cells[point.cell], point, table))
    return measured
