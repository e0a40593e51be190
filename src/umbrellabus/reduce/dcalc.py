import os
import re
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..sta import cell as sta
from ..straps import annotation, spef, stage
from ..straps.commands import KIT_LIBERTY, pin_loads
from ..straps.designs import BUS, StrapError, design
from . import forms, moments, rspf
from .moments import ReduceError

ROOT = Path(__file__).resolve().parents[3]
SCRIPT = ROOT / "sta" / "reduced.tcl"

DRIVER_ARC = ("d1:A", "d1:Z")
RECEIVER_ARC = ("r:A", "r:X")
ARCS = (DRIVER_ARC, RECEIVER_ARC)
# the detailed network, the reduced pi SPEF, the same pi applied by command, and the pins alone
SETTINGS = ("detailed", "reduced", "applied", "bare")
EDGES = {"^": "rise", "v": "fall"}
HELD_EDGES = (("rise", "max"), ("rise", "min"), ("fall", "max"), ("fall", "min"))
# OpenSTA holds parasitics in single precision and the file gives six digits
HELD_TOLERANCE = 1e-6

NUMBER = sta.NUMBER
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
PIN = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*:[A-Za-z_][A-Za-z0-9_]*$")
DCALC_MARKER = re.compile(r"^### report_dcalc -from (\S+) -to (\S+) -max$")
HELD_MARKER = re.compile(r"^### parasitics of (\S+)$")
HELD_PI = re.compile(rf"^pi (rise|fall) (max|min)(?: ({NUMBER}) ({NUMBER}) ({NUMBER}))?$")
HELD_ELMORE = re.compile(rf"^elmore (\S+) (rise|fall) (max|min) ({NUMBER})$")


@dataclass(frozen=True)
class Scales:
    time: float
    capacitance: float
    resistance: float


@dataclass(frozen=True)
class Pi:
    near: float
    resistance: float
    far: float
    effective: float


@dataclass(frozen=True)
class Timing:
    delay: float
    slew: float
    # None where OpenSTA shows no pi model for the edge
    pi: Pi | None


@dataclass(frozen=True)
class Held:
    driver: str
    # (edge, analysis) to (c2, r1, c1), and (load, edge, analysis) to the Elmore delay, where OpenSTA holds one
    pi: dict
    elmore: dict


@dataclass(frozen=True)
class Report:
    # (from, to) to each output edge's Timing, and each asked driver's Held
    arcs: dict
    held: dict


def scales(liberty):
    # OpenSTA takes its units from the first Liberty that it reads
    try:
        header = kit.read_header(liberty)
        resistance = kit.unit_scale(header.units["pulling_resistance_unit"], "ohm")
    except kit.KitError as error:
        raise ReduceError(str(error)) from None
    return Scales(header.time_scale, header.capacitance_scale, resistance)


def tcl_pin(pin):
    if not PIN.match(pin):
        raise ReduceError(f"'{pin}' is not an instance pin such as d1:Z")
    return pin.replace(":", "/")


def spef_pin(pin):
    return pin.replace("/", ":")


def library_number(value, scale, what):
    if not value >= 0:
        raise ReduceError(f"the {what} {value:g} is negative")
    return f"{value / scale:.9g}"


# report reading

def sections(text):
    found, current = [], None
    for number, line in enumerate(text.splitlines(), start=1):
        marker = DCALC_MARKER.match(line) or HELD_MARKER.match(line)
        if marker:
            current = (marker.re is DCALC_MARKER, tuple(map(spef_pin, marker.groups())), [])
            found.append(current)
        elif current is None:
            if line.strip():
                raise ReduceError(f"log line {number} '{line}' lies outside every section")
        else:
            current[2].append(line)
    return found


def held_section(driver, lines, loads):
    pi, elmore = {}, {}
    seen = set()
    for line in lines:
        line = line.strip()
        if not line:
            continue
        found = HELD_PI.match(line)
        if found:
            edge, analysis = found.group(1, 2)
            key = ("pi", edge, analysis)
            if found.group(3) is not None:
                pi[edge, analysis] = tuple(float(found.group(index)) for index in (3, 4, 5))
        else:
            found = HELD_ELMORE.match(line)
            if not found:
                raise ReduceError(f"the parasitics of {driver}: cannot read '{line}'")
            load, edge, analysis = spef_pin(found.group(1)), found.group(2), found.group(3)
            if load not in loads:
                raise ReduceError(f"the parasitics of {driver} name {load}, which was not asked for")
            key = (load, edge, analysis)
            delay = float(found.group(4))
            if delay:
                elmore[key] = delay
        if key in seen:
            raise ReduceError(f"the parasitics of {driver} give {' '.join(key)} twice")
        seen.add(key)
    asked = {(name, edge, analysis) for name in ("pi", *loads) for edge, analysis in HELD_EDGES}
    missing = sorted(asked - seen)
    if missing:
        raise ReduceError(f"the parasitics of {driver} give no {' '.join(missing[0])}")
    return Held(driver, pi, elmore)


def arc(cursor, pins, unit):
    cursor.skip_blank()
    names = cursor.take(sta.ARC, "an arc such as 'A ^ -> Z v'")
    shown = tuple(pin.split(":")[1] for pin in pins)
    if (names.group(1), names.group(3)) != shown:
        raise cursor.error(f"the arc runs {names.group(1)} -> {names.group(3)}, not {shown[0]} -> {shown[1]}")
    if names.group(4) not in EDGES:
        raise cursor.error(f"{names.group(4)} is not a rising or falling edge")
    model = cursor.maybe(sta.PI_MODEL)
    cursor.maybe(sta.PVT)
    delay = sta._lookup(cursor, "Delay", unit.time, unit.capacitance)
    slew = sta._lookup(cursor, "Slew", unit.time, unit.capacitance)
    cursor.maybe(sta.CLIPPED)
    cursor.maybe(sta.DRIVER_SLEW)
    cursor.skip_blank()
    cursor.take(sta.DOTS, "the dotted line that closes an arc")
    pi = None
    if model:
        near, resistance, far, effective = (float(text) for text in model.groups())
        pi = Pi(near * unit.capacitance, resistance * unit.resistance, far * unit.capacitance,
                effective * unit.capacitance)
    return EDGES[names.group(4)], Timing(delay.value, slew.value, pi)


def dcalc_section(pins, lines, unit):
    cursor = sta._Cursor(lines, 0, len(lines))
    timings = {}
    try:
        cursor.skip_blank()
        cursor.take(sta.LIBRARY, "'Library: '")
        cursor.take(sta.CELL, "'Cell: '")
        cursor.maybe(sta.SENSE)
        cursor.take(sta.ROLE, "'Arc type: '")
        cursor.skip_blank()
        while not cursor.done():
            edge, timing = arc(cursor, pins, unit)
            if edge in timings:
                raise cursor.error(f"a second arc to a {edge} of {pins[1]}")
            timings[edge] = timing
            cursor.skip_blank()
    except sta.StaError as error:
        raise ReduceError(f"report_dcalc -from {pins[0]} -to {pins[1]}: {error}") from None
    for edge in EDGES.values():
        if edge not in timings:
            raise ReduceError(f"report_dcalc shows no {edge} of {pins[1]} from {pins[0]}")
    return timings


def read_log(text, unit, arcs, held):
    found_arcs, found_held = {}, {}
    for is_dcalc, pins, lines in sections(text):
        if is_dcalc:
            if pins not in arcs:
                raise ReduceError(f"the log reports the unasked arc {pins[0]} to {pins[1]}")
            if pins in found_arcs:
                raise ReduceError(f"the log reports the arc {pins[0]} to {pins[1]} twice")
            found_arcs[pins] = dcalc_section(pins, lines, unit)
        else:
            driver = pins[0]
            if driver not in held:
                raise ReduceError(f"the log gives the parasitics of the unasked pin {driver}")
            if driver in found_held:
                raise ReduceError(f"the log gives the parasitics of {driver} twice")
            found_held[driver] = held_section(driver, lines, held[driver])
    for pins in arcs:
        if pins not in found_arcs:
            raise ReduceError(f"the log has no report_dcalc from {pins[0]} to {pins[1]}")
    for driver in held:
        if driver not in found_held:
            raise ReduceError(f"the log has no parasitics of {driver}")
    return Report(found_arcs, found_held)


# OpenSTA

def run(top, verilog, liberties, folder, label, spef_path=None, pi=None, elmore=None, held=None, arcs=ARCS):
    # pi maps each driver to its (c2, r1, c1) and elmore each driver to its loads' delays, in SI units
    if not NAME.match(top) or not NAME.match(label):
        raise ReduceError(f"'{top}' and '{label}' must both be plain names")
    pi, elmore, held = dict(pi or {}), dict(elmore or {}), dict(held or {})
    liberties = [annotation.input_path(liberty, "Liberty") for liberty in liberties]
    if not liberties:
        raise ReduceError("no Liberty given")
    unit = scales(liberties[0])
    pi_lines = [f"{tcl_pin(driver)} " + " ".join(library_number(value, scale, what) for value, scale, what in
                                                 zip(values, (unit.capacitance, unit.resistance, unit.capacitance),
                                                     ("C2", "R1", "C1")))
                for driver, values in sorted(pi.items())]
    elmore_lines = [f"{tcl_pin(driver)} {tcl_pin(load)} {library_number(delay, unit.time, 'Elmore delay')}"
                    for driver, delays in sorted(elmore.items()) for load, delay in sorted(delays.items())]
    held_lines = [" ".join(map(tcl_pin, [driver, *loads])) for driver, loads in sorted(held.items())]
    arc_lines = [f"{tcl_pin(first)} {tcl_pin(second)}" for first, second in arcs]
    environment = dict(os.environ, REDUCED_LIBERTIES="\n".join(map(str, liberties)),
                       REDUCED_VERILOG=str(annotation.input_path(verilog, "Verilog")), REDUCED_TOP=top,
                       REDUCED_SPEF=str(annotation.input_path(spef_path, "SPEF")) if spef_path else "",
                       REDUCED_PI="\n".join(pi_lines), REDUCED_ELMORE="\n".join(elmore_lines),
                       REDUCED_HELD="\n".join(held_lines), REDUCED_ARCS="\n".join(arc_lines))
    try:
        report = sta.batch(SCRIPT, environment, folder, label)
    except sta.StaError as error:
        raise ReduceError(str(error)) from None
    found = read_log(report, unit, tuple(arcs), {driver: tuple(loads) for driver, loads in held.items()})
    require_pi(found, pi)
    return found


def require_pi(found, drivers):
    # an applied pi must reach both edges of each arc into its driver
    for (first, second), timings in found.arcs.items():
        if second in drivers:
            bare = [edge for edge in EDGES.values() if timings[edge].pi is None]
            if bare:
                raise ReduceError(f"report_dcalc shows no pi model on the {bare[0]} of {second} from {first}")


def close(found, expected):
    return abs(found - expected) <= HELD_TOLERANCE * max(abs(found), abs(expected))


def compare_held(held, reduced, edges, what):
    # what OpenSTA holds for each driver against the reduced file, on the given edges
    for pin, driver in reduced.drivers.items():
        if pin not in held:
            raise ReduceError(f"{what}: OpenSTA was not asked for the parasitics of {pin}")
        found = held[pin]
        for edge, analysis in edges:
            pi = found.pi.get((edge, analysis))
            if pi is None:
                raise ReduceError(f"{what}: OpenSTA holds no pi for the {edge} of {pin} under {analysis} analysis")
            if not all(map(close, pi, (driver.c2, driver.r1, driver.c1))):
                raise ReduceError(f"{what}: OpenSTA holds the pi {pi} for the {edge} of {pin}, the file "
                                  f"{(driver.c2, driver.r1, driver.c1)}")
            for load in driver.loads.values():
                delay = found.elmore.get((load.pin, edge, analysis))
                if delay is None or not close(delay, load.delay):
                    raise ReduceError(f"{what}: OpenSTA holds the Elmore delay {delay} from {pin} to {load.pin} "
                                      f"on the {edge}, the file {load.delay:.6g} s")


def check_read(path, top, verilog, liberties, folder):
    # OpenSTA reads a reduced SPEF without a warning and holds every driver's pi and delays as the file gives them
    reduced = rspf.read(path)
    held = {pin: tuple(driver.loads) for pin, driver in reduced.drivers.items()}
    found = run(top, verilog, liberties, folder, f"{top}_read", spef_path=path, held=held, arcs=())
    compare_held(found.held, reduced, (("rise", "max"),), f"{path}")
    return found.held


# the falling-edge loss of reduced SPEF nets

@dataclass(frozen=True)
class Loss:
    design: str
    corner: str
    spef: Path
    reduced: Path
    reports: dict

    def driver(self, setting):
        return self.reports[setting].arcs[DRIVER_ARC]

    def receiver(self, setting):
        return self.reports[setting].arcs[RECEIVER_ARC]


def libraries(library):
    # the kit ships the receiver's Liberty at the typical corner only
    return [Path(library), stage.kit_file(KIT_LIBERTY, "Liberty of the receiver")]


def loss(build, name, corner, library, folder):
    # report_dcalc on the first driver under each setting
    # Apply the pi and delays as read back from the written file, so that both settings carry the same digits.
    strap = design(name)
    temperature = kit.corner(corner).temp
    paths = stage.Paths(Path(build))
    liberties = libraries(library)
    detailed = paths.spef(name, temperature)
    try:
        net = spef.read(detailed, stage.design_pins(strap), temperature=temperature).nets[BUS]
        loads = pin_loads(strap, library)
    except StrapError as error:
        raise ReduceError(str(error)) from None
    reductions = {pin: forms.reduce(moments.tree(net, pin, loads)) for pin in sorted(loads) if pin != "r:A"}

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = folder / f"{name}_{spef.tag(temperature)}_pi.spef"
    written.write_text(rspf.write(name, reductions, "pi", stage.spef_context(strap)[0], temperature, loads))
    reduced = rspf.read(written)
    pi = {pin: (driver.c2, driver.r1, driver.c1) for pin, driver in reduced.drivers.items()}
    elmore = {pin: {load.pin: load.delay for load in driver.loads.values()}
              for pin, driver in reduced.drivers.items()}
    held = {pin: tuple(driver.loads) for pin, driver in reduced.drivers.items()}

    verilog = paths.netlist(name)
    reports = {
        "detailed": run(name, verilog, liberties, folder, f"{name}_detailed", spef_path=detailed),
        "reduced": run(name, verilog, liberties, folder, f"{name}_reduced", spef_path=written, held=held),
        "applied": run(name, verilog, liberties, folder, f"{name}_applied", pi=pi, elmore=elmore, held=held),
        "bare": run(name, verilog, liberties, folder, f"{name}_bare"),
    }
    compare_held(reports["reduced"].held, reduced, (("rise", "max"),), f"{name} reduced")
    compare_held(reports["applied"].held, reduced, HELD_EDGES, f"{name} applied")
    return Loss(name, corner, detailed, written, reports)


def text(found):
    lines = [f"{found.design} at {found.corner}, report_dcalc -max from d1/A to d1/Z, in ps",
             f"{'setting':10} {'rise delay':>11} {'rise slew':>10} {'fall delay':>11} {'fall slew':>10}  pi model"]
    for setting in SETTINGS:
        timings = found.driver(setting)
        shown = " ".join(edge for edge in EDGES.values() if timings[edge].pi is not None) or "none"
        lines.append(f"{setting:10} " + " ".join(f"{timings[edge].delay * 1e12:11.3f} {timings[edge].slew * 1e12:10.3f}"
                                                 for edge in EDGES.values()) + f"  {shown}")
    return "\n".join(lines) + "\n"
