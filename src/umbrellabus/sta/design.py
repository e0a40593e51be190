import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..straps import annotation
from ..straps.designs import StrapError, design
from . import cell as sta
from . import paths as reported
from .cell import StaError

ROOT = Path(__file__).resolve().parents[3]
SCRIPT = ROOT / "sta" / "design.tcl"

RECEIVER = "r"
OUTPUT = "X"
EDGES = reported.EDGES
ANALYSES = ("max", "min")
# report_dcalc and report_checks print six decimals of the library's time unit, with float rounding beside them
PRINTED = 1e-6 * (1 + 1e-9)

NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
DCALC_MARKER = re.compile(r"^### report_dcalc -from (\S+)/A -to (\S+)/X -(max|min)$")
CHECKS_MARKER = re.compile(r"^### report_checks -from (\S+) -(rise|fall)_to (\S+) -(max|min)$")
END = re.compile(r"^### end$")



@dataclass(frozen=True)
class Receiver:
    # the slew at the receiver's input as report_dcalc looks it up, and the arc's delay
    slew: float
    delay: float


@dataclass(frozen=True)
class Edge:
    edge: str
    driver_slew: float
    driver_arrival: float
    receiver_slew: float
    receiver_delay: float
    arrival: float


@dataclass(frozen=True)
class Timing:
    design: str
    active: str
    analysis: str
    calculator: str
    # each output edge to its Edge
    edges: dict


# report reading

def sections(text):
    found, current, ended = {}, None, False
    for number, line in enumerate(text.splitlines(), start=1):
        if ended and line.strip():
            raise StaError(f"log line {number} '{line}' follows the end of the report")
        if END.match(line):
            ended = True
            continue
        marker = DCALC_MARKER.match(line) or CHECKS_MARKER.match(line)
        if line.startswith("###") and not marker:
            raise StaError(f"log line {number} '{line}' opens an unknown section")
        if marker:
            key = ("dcalc", marker.group(3)) if marker.re is DCALC_MARKER else ("checks", marker.group(2),
                                                                                 marker.group(4))
            if key in found:
                raise StaError(f"log line {number} '{line}' opens a section a second time")
            current = found[key] = (marker, [])
        elif current is None:
            if line.strip():
                raise StaError(f"log line {number} '{line}' lies outside every section")
        else:
            current[1].append(line)
    if not ended:
        raise StaError("the report ends before its closing line, so OpenSTA stopped early")
    return found


def _input_slew(lookup, what):
    slews = [value for variable, value in lookup.axes if variable in sta.SLEW_AXES]
    if len(slews) != 1:
        raise StaError(f"report_dcalc shows no input slew for the receiver's {what}")
    return slews[0]


def receiver_section(lines, unit):
    # each output edge of the receiver to its Receiver
    cursor = sta._Cursor(lines, 0, len(lines))
    found = {}
    cursor.skip_blank()
    cursor.take(sta.LIBRARY, "'Library: '")
    cursor.take(sta.CELL, "'Cell: '")
    sense = cursor.take(sta.SENSE, "'Arc sense: '").group(1)
    if sense != "positive_unate":
        raise cursor.error(f"the receiver's arc is {sense}, not positive_unate")
    role = cursor.take(sta.ROLE, "'Arc type: '").group(1)
    if role != "combinational":
        raise cursor.error(f"the receiver's arc is of type {role}, not combinational")
    cursor.skip_blank()
    while not cursor.done():
        names = cursor.take(sta.ARC, "an arc such as 'A ^ -> X ^'")
        if (names.group(1), names.group(3)) != ("A", OUTPUT):
            raise cursor.error(f"the arc runs {names.group(1)} -> {names.group(3)}, not A -> {OUTPUT}")
        if names.group(2) not in EDGES or names.group(2) != names.group(4):
            raise cursor.error("the receiver's arc does not keep its edge")
        edge = EDGES[names.group(4)]
        if edge in found:
            raise cursor.error(f"a second arc to a {edge} of {OUTPUT}")
        cursor.maybe(sta.PI_MODEL)
        cursor.maybe(sta.PVT)
        delay = sta._lookup(cursor, "Delay", unit.time_scale, unit.capacitance_scale)
        slew = sta._lookup(cursor, "Slew", unit.time_scale, unit.capacitance_scale)
        if cursor.maybe(sta.CLIPPED):
            raise cursor.error("OpenSTA clipped a negative slew to 0")
        cursor.maybe(sta.DRIVER_SLEW)
        cursor.skip_blank()
        cursor.take(sta.DOTS, "the dotted line that closes an arc")
        cursor.skip_blank()
        delay_slew, slew_slew = _input_slew(delay, f"{edge} delay"), _input_slew(slew, f"{edge} slew")
        if delay_slew != slew_slew:
            raise StaError(f"report_dcalc looks up the receiver's {edge} at two input slews")
        found[edge] = Receiver(delay_slew, delay.value)
    for edge in EDGES.values():
        if edge not in found:
            raise StaError(f"report_dcalc shows no {edge} of the receiver's {OUTPUT}")
    return found


def read_report(text, unit, analyses, active, receiver=RECEIVER, output=OUTPUT, paths=True):
    # each analysis to each output edge's Edge, or where no path is asked to each edge's Receiver
    found = sections(text)
    asked = {("dcalc", analysis) for analysis in analyses}
    if paths:
        asked |= {("checks", edge, analysis) for analysis in analyses for edge in EDGES.values()}
    for key in sorted(set(found) - asked):
        raise StaError(f"the report holds the unasked section '{found[key][0].group(0)}'")
    for key in sorted(asked - set(found)):
        raise StaError(f"the report has no section {' '.join(key)}")

    results = {}
    for analysis in analyses:
        marker, lines = found["dcalc", analysis]
        if marker.group(1) != receiver or marker.group(2) != receiver:
            raise StaError(f"report_dcalc runs on {marker.group(1)}, not on the receiver {receiver}")
        try:
            receivers = receiver_section(lines, unit)
        except StaError as error:
            raise StaError(f"report_dcalc of the receiver under {analysis} analysis: {error}") from None
        if not paths:
            results[analysis] = receivers
            continue
        edges = {}
        for edge in EDGES.values():
            marker, lines = found["checks", edge, analysis]
            if marker.group(3) != output:
                raise StaError(f"report_checks runs to {marker.group(3)}, not to {output}")
            try:
                path = reported.read(lines, unit, analysis)
            except StaError as error:
                raise StaError(f"report_checks to the {edge} of {output} under {analysis} analysis: {error}") from None
            edges[edge] = edge_figures(path, receivers[edge], edge, active, receiver, output,
                                       PRINTED * unit.time_scale)
        results[analysis] = edges
    return results


def edge_figures(path, receiver_arc, edge, active, receiver, output, printed):
    finish = path.point(output)
    if finish.edge != edge:
        raise StaError(f"the path asked to the {edge} of {output} ends on its {finish.edge}")
    driver = path.point(f"{active}/Z")
    at_input, at_output = path.point(f"{receiver}/A"), path.point(f"{receiver}/{output}")

    # the path and report_dcalc must show the same receiver arc
    if abs(at_input.slew - receiver_arc.slew) > printed:
        raise StaError(f"report_checks gives the slew {at_input.slew} s at {receiver}/A on the {edge}, "
                       f"report_dcalc {receiver_arc.slew} s")
    if abs(at_output.delay - receiver_arc.delay) > printed:
        raise StaError(f"report_checks gives the receiver's {edge} delay {at_output.delay} s, "
                       f"report_dcalc {receiver_arc.delay} s")
    return Edge(edge, driver.slew, driver.time, receiver_arc.slew, receiver_arc.delay, path.arrival)


# OpenSTA

def parameters(strap, active, parked_level):
    # the ports held by set_case_analysis: every enable at its level, and each parked driver's A
    if active not in range(1, strap.count + 1):
        raise StrapError(f"{strap.name} has no driver d{active}")
    if parked_level not in (0, 1):
        raise StrapError(f"the parked level of A is {parked_level}, not 0 or 1")
    enabling = 1 if strap.enable == "TE" else 0
    held = []
    for number in range(1, strap.count + 1):
        if number == active:
            held.append((f"{strap.enable}{number}", enabling))
        else:
            held += [(f"{strap.enable}{number}", 1 - enabling), (f"A{number}", parked_level)]
    return held


def held_text(held):
    return "\n".join(f"{port} {level}" for port, level in held)


def library_slew(slew, unit):
    if not (math.isfinite(slew) and slew > 0):
        raise StrapError(f"the input transition {slew} s is not a positive number")
    return f"{slew / unit.time_scale:.9g}"


def header(libraries):
    # OpenSTA takes its units from the first Liberty that it reads
    try:
        return kit.read_header(libraries[0])
    except kit.KitError as error:
        raise StrapError(str(error)) from None


def inputs(verilog, libraries, spef):
    libraries = [annotation.input_path(library, "Liberty") for library in libraries]
    if not libraries:
        raise StrapError("no Liberty given")
    return annotation.input_path(verilog, "Verilog"), libraries, annotation.input_path(spef, "SPEF")


def run(script, prefix, settings, folder, stem):
    environment = dict(os.environ, **{f"{prefix}_{name}": value for name, value in settings.items()})
    try:
        return sta.batch(script, environment, folder, stem)
    except StaError as error:
        raise StrapError(str(error)) from None


def time_design(design_name, verilog, libraries, spef, active, slew, calculator, folder, parked_level=0):
    # the whole strap design as a user's netlist holds it, under max analysis
    strap = design(design_name)
    if not NAME.match(calculator):
        raise StrapError(f"'{calculator}' is not a delay calculator's name")
    verilog, libraries, spef = inputs(verilog, libraries, spef)
    unit = header(libraries)
    held = parameters(strap, active, parked_level)
    settings = {"LIBERTIES": "\n".join(map(str, libraries)), "VERILOG": str(verilog), "TOP": strap.name,
                "SPEF": str(spef), "CALCULATOR": calculator, "HELD": held_text(held), "INPUT": f"A{active}",
                "SLEW": library_slew(slew, unit), "OUTPUT": OUTPUT, "RECEIVER": RECEIVER}
    report = run(SCRIPT, "DESIGN", settings, folder, f"{strap.name}_d{active}")
    try:
        edges = read_report(report, unit, ("max",), f"d{active}")["max"]
    except StaError as error:
        raise StrapError(f"{strap.name}: {error}") from None
    return Timing(strap.name, f"d{active}", "max", calculator, edges)


def text(timing):
    lines = [f"{timing.design}, driver {timing.active} active, every driver in the netlist, {timing.calculator}, "
             f"{timing.analysis} analysis, in ps",
             f"{'edge at X':10} {'slew at r/A':>12} {'r/A to r/X':>11} {'arrival at X':>13}"]
    for edge in EDGES.values():
        found = timing.edges[edge]
        lines.append(f"{edge:10} {found.receiver_slew * 1e12:12.3f} {found.receiver_delay * 1e12:11.3f} "
                     f"{found.arrival * 1e12:13.3f}")
    return "\n".join(lines) + "\n"
