import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .designs import BUS, StrapError

ROOT = Path(__file__).resolve().parents[3]
SCRIPT = ROOT / "sta" / "annotation.tcl"

SUMMARY = "report_parasitic_annotation"
LISTING = "report_parasitic_annotation -report_unannotated"
PINS = f"pins of net {BUS}"
SECTIONS = (SUMMARY, LISTING, PINS)

NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
MARKER = re.compile(r"^### (.*?)\s*$")
FAILED = re.compile(r"^\s*(?:Warning|Error)\b", re.IGNORECASE)
UNANNOTATED = re.compile(r"^Found (\d+) unannotated drivers\.$")
PARTIAL = re.compile(r"^Found (\d+) partially unannotated drivers\.$")
DRIVER = re.compile(r"^ (\S+)$")
LOAD = re.compile(r"^  (\S+)$")
TERMINAL = re.compile(r"^(pin|port) (\S+) (\S+)$")

# the directions that drive a net, as OpenSTA names them
PIN_DRIVERS = {"output", "tristate", "bidirect"}
PORT_DRIVERS = {"input", "bidirect"}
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


def _drivers(entries):
    drivers = []
    for entry in entries:
        found = TERMINAL.match(entry[1])
        if not found or found.group(3) not in DIRECTIONS:
            raise _unparsed(entry, "expected 'pin NAME DIRECTION' or 'port NAME DIRECTION'")
        kind, name, direction = found.groups()
        if direction in (PIN_DRIVERS if kind == "pin" else PORT_DRIVERS):
            drivers.append(name)
    if not drivers:
        raise StrapError(f"net {BUS} has no driver")
    return tuple(sorted(drivers, key=_natural))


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
    drivers = _drivers(sections[PINS])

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
    return Annotation(design, BUS, drivers, unannotated, partial,
                      _text(sections[SUMMARY]), _text(sections[LISTING]))


def _path(value, what):
    path = Path(value).resolve()
    if "\n" in str(path):
        raise StrapError(f"the {what} path {path} holds a line break")
    if not path.is_file():
        raise StrapError(f"no {what} {path}")
    return path


def run(design, verilog, libraries, spef, folder, sta="sta"):
    if not NAME.match(design):
        raise StrapError(f"'{design}' is not a plain Verilog name")
    libraries = [_path(library, "Liberty") for library in libraries]
    if not libraries:
        raise StrapError("no Liberty given")
    environment = dict(os.environ, ANNOTATION_LIBERTIES="\n".join(map(str, libraries)),
                       ANNOTATION_VERILOG=str(_path(verilog, "Verilog")), ANNOTATION_TOP=design,
                       ANNOTATION_SPEF=str(_path(spef, "SPEF")), ANNOTATION_NET=BUS)
    program = shutil.which(sta)
    if program is None:
        raise StrapError(f"{sta} is not on PATH")

    # sta with one thread
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log_path, error_path = folder / f"{design}.annotation.log", folder / f"{design}.annotation.err"
    with open(log_path, "w") as log, open(error_path, "w") as err:
        code = subprocess.run([program, "-no_init", "-no_splash", "-threads", "1", "-exit", str(SCRIPT)],
                              cwd=folder, stdout=log, stderr=err, stdin=subprocess.DEVNULL,
                              env=environment).returncode
    report = log_path.read_text(errors="replace")
    errors = error_path.read_text(errors="replace")

    # verdict
    failed = [line.strip() for line in report.splitlines() + errors.splitlines() if FAILED.match(line)]
    if code != 0:
        raise StrapError(f"sta exited with {code}" + (f": {failed[0]}" if failed else ""))
    if failed:
        raise StrapError(f"sta reported: {failed[0]}" + (f" and {len(failed) - 1} more" if len(failed) > 1 else ""))
    if errors.strip():
        raise StrapError(f"sta wrote to its error stream: {errors.strip().splitlines()[0]}")
    return read_log(report, design)


def text(result):
    lines = [f"{result.design}: every driver of every net is annotated",
             f"  {BUS} drivers   {len(result.drivers)}  {' '.join(result.drivers)}",
             f"  unannotated drivers   {len(result.unannotated)}",
             f"  partially unannotated drivers   {len(result.partial)}"]
    return "\n".join(lines) + "\n"
