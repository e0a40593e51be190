import os
import re
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from liberty.parser import parse_liberty

from .. import kit
from ..sta import cell as stamod
from .designs import BUS, StrapError

ROOT = Path(__file__).resolve().parents[3]
SCRIPT = ROOT / "sta" / "annotation.tcl"

SUMMARY = "report_parasitic_annotation"
LISTING = "report_parasitic_annotation -report_unannotated"
PINS = f"pins of net {BUS}"
NET = f"report_net {BUS}"
CHECK = "report_check_types -min_capacitance"
SECTIONS = (SUMMARY, LISTING, PINS, NET, CHECK)

NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
MARKER = re.compile(r"^### (.*?)\s*$")
FAILED = re.compile(r"^\s*(?:Warning|Error)\b", re.IGNORECASE)
UNANNOTATED = re.compile(r"^Found (\d+) unannotated drivers\.$")
PARTIAL = re.compile(r"^Found (\d+) partially unannotated drivers\.$")
DRIVER = re.compile(r"^ (\S+)$")
LOAD = re.compile(r"^  (\S+)$")
TERMINAL = re.compile(r"^(pin|port) (\S+) (\S+)$")

# report_net prints one number where least and greatest are equal, and none for a pin without capacitance
NUMBER = r"\d+(?:\.\d+)?"
RANGE = rf"({NUMBER})(?:-({NUMBER}))?"
NET_NAME = re.compile(r"^Net (\S+)$")
NET_CAPACITANCE = {kind: re.compile(rf"^ {kind} capacitance: {RANGE}$") for kind in ("Pin", "Wire", "Total")}
NET_COUNT = {kind: re.compile(rf"^ Number of {kind}: (\d+)$") for kind in ("drivers", "loads", "pins")}
NET_PIN = re.compile(rf"^ (\S+) (\S+) \((\S+)\)(?: {RANGE})?$")
NET_HEADERS = {header: re.compile(rf"^{header}$") for header in ("Driver pins", "Load pins")}
CHECK_TITLE = re.compile(r"^min capacitance$")
CHECK_PIN = re.compile(r"^Pin (\S+) ([v^])$")
CHECK_LIMIT = re.compile(rf"^min capacitance +({NUMBER})$")
CHECK_VALUE = re.compile(rf"^capacitance +({NUMBER})$")
CHECK_RULE = re.compile(r"^-+$")
CHECK_SLACK = re.compile(rf"^Slack +(-?{NUMBER}) \((MET|VIOLATED)\)$")
EDGES = {"^": "rise", "v": "fall"}
# OpenSTA prints six digits, so its check and report_net may differ by one in the last
PRINTED = Decimal("0.000001")

# the directions that drive a net, as OpenSTA names them
PIN_DRIVERS = {"output", "tristate", "bidirect"}
PORT_DRIVERS = {"input", "bidirect"}
PIN_LOADS = {"input", "bidirect"}
PORT_LOADS = {"output", "bidirect"}
DIRECTIONS = {"input", "output", "tristate", "bidirect", "internal", "ground", "power", "unknown"}


@dataclass(frozen=True)
class Annotation:
    design: str
    net: str
    drivers: tuple
    unannotated: tuple
    partial: tuple
    summary: str
    listing: str
    pin_capacitance: tuple
    wire_capacitance: tuple
    total_capacitance: tuple
    driver_pins: tuple
    load_pins: tuple
    min_capacitance: object


@dataclass(frozen=True)
class NetPin:
    name: str
    direction: str
    cell: str
    capacitance: tuple


@dataclass(frozen=True)
class Check:
    pin: str
    edge: str
    limit: float
    capacitance: float
    slack: float
    met: bool


@dataclass(frozen=True)
class LeastLoad:
    pin: str
    cell: str
    load: float
    limit: object
    passed: bool


def _sections(text):
    lines = text.splitlines()
    sections = {}
    current = None
    for number, line in enumerate(lines, start=1):
        if FAILED.match(line):
            raise StrapError(f"sta reported: {line.strip()}")
        marker = MARKER.match(line)
        if marker:
            current = marker.group(1)
            if current not in SECTIONS:
                raise StrapError(f"log line {number} '{line}' opens an unknown section")
            if current in sections:
                raise StrapError(f"the section '{current}' appears twice")
            sections[current] = []
        elif current is None:
            if line.strip():
                raise StrapError(f"log line {number} '{line}' lies outside every section")
        elif line.strip():
            sections[current].append((number, line))
    for name in SECTIONS:
        if name not in sections:
            raise StrapError(f"the log has no section '{name}'")
    return sections


def _count(entry, pattern, what):
    if entry is None:
        raise StrapError(f"the annotation report ends before the count of {what}")
    number, line = entry
    found = pattern.match(line)
    if not found:
        raise StrapError(f"log line {number} '{line}': expected the count of {what}")
    return int(found.group(1))


def _unparsed(entry, reason):
    number, line = entry
    return StrapError(f"log line {number} '{line}': {reason}")


def _summary(entries):
    if len(entries) > 2:
        raise _unparsed(entries[2], "the report holds nothing after its two counts")
    padded = entries + [None] * (2 - len(entries))
    return (_count(padded[0], UNANNOTATED, "unannotated drivers"),
            _count(padded[1], PARTIAL, "partially unannotated drivers"))


def _listing(entries):
    position = 0

    def take(pattern, what):
        nonlocal position
        entry = entries[position] if position < len(entries) else None
        found = pattern.match(entry[1]) if entry else None
        if found:
            position += 1
        elif what:
            if entry is None:
                raise StrapError(f"the unannotated listing ends before {what}")
            raise _unparsed(entry, f"expected {what}")
        return found

    unannotated = []
    count = int(take(UNANNOTATED, "the count of unannotated drivers").group(1))
    while found := take(DRIVER, None):
        unannotated.append(found.group(1))
    partial_count = int(take(PARTIAL, "the count of partially unannotated drivers").group(1))
    partial = []
    while found := take(DRIVER, None):
        loads = []
        while load := take(LOAD, None):
            loads.append(load.group(1))
        if not loads:
            raise StrapError(f"the partially unannotated driver {found.group(1)} lists no load")
        partial.append((found.group(1), tuple(loads)))
    if position < len(entries):
        raise _unparsed(entries[position], "expected a driver or the end of the listing")

    if len(unannotated) != count:
        raise StrapError(f"the listing counts {count} unannotated drivers but names {len(unannotated)}")
    if len(partial) != partial_count:
        raise StrapError(f"the listing counts {partial_count} partially unannotated drivers but names {len(partial)}")
    return tuple(unannotated), tuple(partial)


def _terminals(entries):
    drivers, loads = [], []
    for entry in entries:
        found = TERMINAL.match(entry[1])
        if not found or found.group(3) not in DIRECTIONS:
            raise _unparsed(entry, "expected 'pin NAME DIRECTION' or 'port NAME DIRECTION'")
        kind, name, direction = found.groups()
        if direction in (PIN_DRIVERS if kind == "pin" else PORT_DRIVERS):
            drivers.append(name)
        if direction in (PIN_LOADS if kind == "pin" else PORT_LOADS):
            loads.append(name)
    if not drivers:
        raise StrapError(f"net {BUS} has no driver")
    return tuple(sorted(drivers, key=_natural)), tuple(sorted(loads, key=_natural))


class _Reader:
    def __init__(self, entries, what):
        self.entries = entries
        self.what = what
        self.position = 0

    def peek(self, pattern):
        entry = self.entries[self.position] if self.position < len(self.entries) else None
        return pattern.match(entry[1]) if entry else None

    def take(self, pattern, what):
        found = self.peek(pattern)
        if found:
            self.position += 1
            return found
        if self.position == len(self.entries):
            raise StrapError(f"{self.what} ends before {what}")
        raise _unparsed(self.entries[self.position], f"expected {what}")

    def end(self, reason):
        if self.position < len(self.entries):
            raise _unparsed(self.entries[self.position], reason)


def _range(found, first):
    if found.group(first) is None:
        return Decimal(0), Decimal(0)
    values = [Decimal(found.group(first))]
    if found.group(first + 1) is not None:
        values.append(Decimal(found.group(first + 1)))
    return min(values), max(values)


def _net_pins(reader, header):
    if not reader.peek(NET_HEADERS[header]):
        return []
    reader.position += 1
    pins = []
    while found := reader.peek(NET_PIN):
        reader.position += 1
        name, direction, cell = found.group(1, 2, 3)
        if direction not in DIRECTIONS:
            raise _unparsed(reader.entries[reader.position - 1], f"{direction} is no pin direction")
        pins.append(NetPin(name, direction, cell, _range(found, 4)))
    if not pins:
        reader.take(NET_PIN, f"a pin under '{header}'")
    return pins


def _net(entries):
    reader = _Reader(entries, "the report_net report")
    name = reader.take(NET_NAME, "the line 'Net NAME'").group(1)
    if name != BUS:
        raise StrapError(f"report_net reports the net {name}, not {BUS}")
    capacitance = {kind: _range(reader.take(pattern, f"the {kind.lower()} capacitance"), 1)
                   for kind, pattern in NET_CAPACITANCE.items()}
    counts = {kind: int(reader.take(pattern, f"the number of {kind}").group(1))
              for kind, pattern in NET_COUNT.items()}
    drivers = _net_pins(reader, "Driver pins")
    loads = _net_pins(reader, "Load pins")
    reader.end("expected a driver pin, a load pin or the end of the report")

    # counts against the pin lines
    for kind, pins in (("drivers", drivers), ("loads", loads), ("pins", {pin.name for pin in drivers + loads})):
        if counts[kind] != len(pins):
            raise StrapError(f"report_net counts {counts[kind]} {kind} on net {BUS} but lists {len(pins)}")
    return capacitance, drivers, loads


def _check(entries):
    # OpenSTA prints nothing when no pin has a min_capacitance
    if not entries:
        return None
    reader = _Reader(entries, "the min_capacitance check")
    reader.take(CHECK_TITLE, "the title 'min capacitance'")
    pin, edge = reader.take(CHECK_PIN, "the line 'Pin NAME EDGE'").groups()
    limit = Decimal(reader.take(CHECK_LIMIT, "the min capacitance").group(1))
    value = Decimal(reader.take(CHECK_VALUE, "the capacitance").group(1))
    reader.take(CHECK_RULE, "the dashed line")
    found = reader.take(CHECK_SLACK, "the slack")
    reader.end("expected the end of the check")
    slack, met = Decimal(found.group(1)), found.group(2) == "MET"
    if (met and slack < 0) or (not met and slack > 0):
        raise _unparsed(entries[-1], "the verdict disagrees with the sign of the slack")
    return Check(pin, EDGES[edge], limit, value, slack, met)


# report_net and the check print picofarads, the Liberty's capacitive_load_unit, taken as pF here
def _farad(picofarad):
    return float(picofarad.scaleb(-12))


def _natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def _text(entries):
    return "\n".join(line for _, line in entries) + "\n"


def read_log(text, design):
    sections = _sections(text)
    counts = _summary(sections[SUMMARY])
    unannotated, partial = _listing(sections[LISTING])
    if counts != (len(unannotated), len(partial)):
        raise StrapError(f"report_parasitic_annotation counts {counts[0]} unannotated and {counts[1]} partially "
                         f"unannotated drivers, its listing {len(unannotated)} and {len(partial)}")
    drivers, load_names = _terminals(sections[PINS])
    capacitance, driver_pins, load_pins = _net(sections[NET])
    check = _check(sections[CHECK])

    # report_net against the pins of the net
    for kind, listed, reported in (("driver", drivers, driver_pins), ("load", load_names, load_pins)):
        reported = sorted((pin.name for pin in reported), key=_natural)
        if tuple(reported) != listed:
            raise StrapError(f"report_net lists the {BUS} {kind} pins {' '.join(reported) or 'none'}, "
                             f"the pins of the net {' '.join(listed) or 'none'}")
    if check and check.pin not in drivers:
        raise StrapError(f"OpenSTA's least min_capacitance slack is on {check.pin}, not on a {BUS} driver")

    # verdict
    bare = [driver for driver in drivers if driver in unannotated]
    if bare:
        raise StrapError(f"{design}: the {BUS} driver {bare[0]} has no parasitics"
                         + (f", nor have {len(bare) - 1} more" if len(bare) > 1 else ""))
    if unannotated:
        raise StrapError(f"{design}: the driver {unannotated[0]} has no parasitics"
                         + (f", nor have {len(unannotated) - 1} more" if len(unannotated) > 1 else "")
                         + "; the SPEF must hold every net of the design")
    if partial:
        driver, loads = partial[0]
        raise StrapError(f"{design}: the parasitics of driver {driver} miss the load"
                         + ("s " if len(loads) > 1 else " ") + " ".join(loads)
                         + (f", and {len(partial) - 1} more drivers miss loads" if len(partial) > 1 else ""))

    # the load OpenSTA checks is the least total on the net
    least = capacitance["Total"][0]
    if check and abs(check.capacitance - least) > PRINTED:
        raise StrapError(f"{design}: OpenSTA checks {check.capacitance} pF on {check.pin}, "
                         f"but report_net gives {least} pF as the least total capacitance")

    def farad_pins(pins):
        return tuple(NetPin(pin.name, pin.direction, pin.cell, tuple(map(_farad, pin.capacitance)))
                     for pin in sorted(pins, key=lambda pin: _natural(pin.name)))

    if check:
        check = Check(check.pin, check.edge, _farad(check.limit), _farad(check.capacitance), _farad(check.slack),
                      check.met)
    return Annotation(design, BUS, drivers, unannotated, partial,
                      _text(sections[SUMMARY]), _text(sections[LISTING]),
                      *(tuple(map(_farad, capacitance[kind])) for kind in ("Pin", "Wire", "Total")),
                      farad_pins(driver_pins), farad_pins(load_pins), check)


def least_load(result, limits):
    load = result.total_capacitance[0]
    rows = []
    for pin in result.driver_pins:
        if pin.cell not in limits:
            raise StrapError(f"{result.design}: no min_capacitance is given for {pin.cell}, the cell of {pin.name}")
        limit = limits[pin.cell]
        rows.append(LeastLoad(pin.name, pin.cell, load, limit, limit is None or load > limit))
    return tuple(rows)


def key(design, corner=None):
    # the typical corner's keys name the design alone, and another corner's name the corner too
    return f"strap-min-capacitance:{design}" + (f"/{corner}" if corner else "")


def verdict(design, rows, pending, corner=None):
    # a design whose least load misses passes only while a pending row lists it
    if all(row.passed for row in rows):
        return "", True
    owner = next((row for row in pending if row.covers(key(design, corner))), None)
    if owner is None:
        return "MISS, not listed", False
    return f"MISS, listed on line {owner.line}", True


def absent(design, cell, liberty, pending, corner=None):
    # a design that cannot be checked passes only while a pending row lists it
    owner = next((row for row in pending if row.covers(key(design, corner))), None)
    reason = f"{Path(liberty).name} has no cell {cell}"
    if owner is None:
        return f"NOT RUN, {reason}, not listed", False
    return f"NOT RUN, {reason}, listed on line {owner.line}", True


def _group_text(text, start):
    depth = 0
    for token in re.finditer(r'/\*.*?\*/|"(?:\\.|[^"\\])*"|[{}]', text[start:], re.DOTALL):
        if token.group() == "{":
            depth += 1
        elif token.group() == "}":
            depth -= 1
            if depth == 0:
                return text[start:start + token.end()]
    return None


def cell_start(text, cell):
    return list(re.finditer(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', text, re.MULTILINE))


def holds_cell(liberty, cell):
    path = Path(liberty)
    if not path.is_file():
        raise StrapError(f"no Liberty {path}")
    return bool(cell_start(path.read_text(errors="replace"), cell))


def cell_group(liberty, cell):
    path = Path(liberty)
    try:
        header = kit.read_header(path)
    except kit.KitError as error:
        raise StrapError(str(error)) from None
    text = path.read_text(errors="replace")

    # the cell's group alone, since the whole file parses slowly
    starts = cell_start(text, cell)
    if not starts:
        raise StrapError(f"{path.name} has no cell {cell}")
    if len(starts) > 1:
        raise StrapError(f"{path.name} holds the cell {cell} {len(starts)} times")
    body = _group_text(text, starts[0].start())
    if body is None:
        raise StrapError(f"the cell {cell} of {path.name} has no closing brace")
    try:
        group = parse_liberty("library (cells) {\n" + body + "\n}\n").get_groups("cell")[0]
    except Exception as error:
        raise StrapError(f"cannot parse the cell {cell} of {path.name}: {error}") from None
    return group, header


def pin_group(liberty, cell, pin):
    group, header = cell_group(liberty, cell)
    pins = group.get_groups("pin", pin)
    if not pins:
        raise StrapError(f"the cell {cell} of {Path(liberty).name} has no pin {pin}")
    return pins[0], header


def scaled(value, header, what):
    try:
        found = Decimal(repr(float(value)))
    except (TypeError, ValueError):
        raise StrapError(f"the {what} {value} is not a number") from None
    return float(found * Decimal(repr(header.capacitance_scale)))


def min_capacitance(liberty, cell):
    group, header = pin_group(liberty, cell, "Z")
    value = group["min_capacitance"]
    if value is None:
        return None
    return scaled(value, header, f"min_capacitance of {cell}/Z in {Path(liberty).name}")


def pin_capacitance(liberty, cell, pin):
    group, header = pin_group(liberty, cell, pin)
    value = group["capacitance"]
    if value is None:
        raise StrapError(f"{cell}/{pin} in {Path(liberty).name} has no capacitance")
    return scaled(value, header, f"capacitance of {cell}/{pin} in {Path(liberty).name}")


def input_path(value, what):
    path = Path(value).resolve()
    if "\n" in str(path):
        raise StrapError(f"the {what} path {path} holds a line break")
    if not path.is_file():
        raise StrapError(f"no {what} {path}")
    return path


def run(design, verilog, libraries, spef, folder, sta="sta"):
    if not NAME.match(design):
        raise StrapError(f"'{design}' is not a plain Verilog name")
    libraries = [input_path(library, "Liberty") for library in libraries]
    if not libraries:
        raise StrapError("no Liberty given")
    environment = dict(os.environ, ANNOTATION_LIBERTIES="\n".join(map(str, libraries)),
                       ANNOTATION_VERILOG=str(input_path(verilog, "Verilog")), ANNOTATION_TOP=design,
                       ANNOTATION_SPEF=str(input_path(spef, "SPEF")), ANNOTATION_NET=BUS)
    try:
        report = stamod.batch(SCRIPT, environment, folder, f"{design}.annotation", program=sta)
    except stamod.StaError as error:
        raise StrapError(str(error)) from None
    return read_log(report, design)


def _femtofarad(value):
    return f"{value * 1e15:.6g} fF"


def text(result, rows=()):
    lines = [f"{result.design}: every driver of every net is annotated",
             f"  {BUS} drivers   {len(result.drivers)}  {' '.join(result.drivers)}",
             f"  unannotated drivers   {len(result.unannotated)}",
             f"  partially unannotated drivers   {len(result.partial)}",
             f"  least load on {BUS}   {_femtofarad(result.total_capacitance[0])}"]
    check = result.min_capacitance
    if check is None:
        lines.append("  OpenSTA min_capacitance check   no pin has a limit")
    else:
        lines.append(f"  OpenSTA min_capacitance check   {check.pin}  limit {_femtofarad(check.limit)}  "
                     f"slack {_femtofarad(check.slack)}  {'met' if check.met else 'violated'}")
    for row in rows:
        limit = "no min_capacitance" if row.limit is None else f"min_capacitance {_femtofarad(row.limit)}"
        lines.append(f"  {row.pin} {row.cell}   {limit}   {'passed' if row.passed else 'failed'}")
    return "\n".join(lines) + "\n"
