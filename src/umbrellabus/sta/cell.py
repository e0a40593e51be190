import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import kit

ROOT = Path(__file__).resolve().parents[3]
SCRIPT = ROOT / "sta" / "dcalc.tcl"

TOP = "dcalc"
ANALYSES = ("max", "min")
INPUT_EDGES = ("^", "v")
ENABLE_EDGES = ("Z0", "Z1", "0Z", "1Z")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
EDGE = r"\^|v|[01XZ][01XZ]"

MARKER = re.compile(r"^### report_dcalc -from u1/(\S+) -to u1/Z -(max|min)$")
FAILED = re.compile(r"^\s*(?:Warning|Error)\b", re.IGNORECASE)
LIBRARY = re.compile(r"^Library: (\S+)$")
CELL = re.compile(r"^Cell: (\S+)$")
SENSE = re.compile(r"^Arc sense: (\S+)$")
ROLE = re.compile(r"^Arc type: (\S.*?)\s*$")
ARC = re.compile(rf"^(\S+) ({EDGE}) -> (\S+) ({EDGE})$")
PVT = re.compile(rf"^P = ({NUMBER}) V = ({NUMBER}) T = ({NUMBER})$")
CONSTANT = re.compile(rf"^Table value constant = ({NUMBER})$")
AXIS_FIRST = re.compile(rf"^------- (\w+) = ({NUMBER})$")
AXIS_SECOND = re.compile(rf"^\|       (\w+) = ({NUMBER})$")
INDEX_SECOND = re.compile(rf"^\|\s+({NUMBER})(?:\s+({NUMBER}))?$")
RULE = re.compile(r"^v\s+-+$")
ROW = re.compile(rf"^({NUMBER}) \| ({NUMBER})(?:\s+({NUMBER}))?$")
TABLE_VALUE = re.compile(rf"^Table value = ({NUMBER})$")
SCALE = re.compile(rf"^PVT scale factor = ({NUMBER})$")
CLIPPED = re.compile(r"^Negative slew clipped to 0\.0$")
DRIVER_SLEW = re.compile(rf"^Driver waveform slew = ({NUMBER})$")
PI_MODEL = re.compile(rf"^Pi model C2=({NUMBER}) Rpi=({NUMBER}) C1=({NUMBER}), Ceff=({NUMBER})$")
DOTS = re.compile(r"^\.{10,}$")

SLEW_AXES = ("input_net_transition", "input_transition_time")
LOAD_AXIS = "total_output_net_capacitance"


class StaError(Exception):
    pass


@dataclass(frozen=True)
class Lookup:
    axes: tuple
    index: tuple
    values: tuple
    table_value: float
    scale_factor: float | None
    value: float

    @property
    def constant(self):
        return not self.axes


@dataclass(frozen=True)
class Arc:
    analysis: str
    library: str
    cell: str
    sense: str | None
    role: str
    from_pin: str
    from_edge: str
    to_pin: str
    to_edge: str
    pvt: tuple | None
    delay: Lookup
    slew: Lookup
    driver_slew: float | None
    clipped: bool
    load: float | None


@dataclass(frozen=True)
class Dcalc:
    analysis: str
    arcs: tuple

    def arc(self, from_pin, to_edge, from_edge=None):
        found = [arc for arc in self.arcs if arc.from_pin == from_pin and arc.to_edge == to_edge
                 and from_edge in (None, arc.from_edge)]
        if len(found) != 1:
            shown = f"{from_pin} {from_edge} -> Z {to_edge}" if from_edge else f"{from_pin} -> Z {to_edge}"
            raise StaError(f"report_dcalc shows {len(found)} arcs {shown} under {self.analysis} analysis")
        return found[0]


class _Cursor:
    def __init__(self, lines, first, last):
        self.lines = lines
        self.position = first
        self.last = last

    def done(self):
        return self.position >= self.last

    def peek(self):
        return None if self.done() else self.lines[self.position]

    def skip_blank(self):
        while not self.done() and not self.lines[self.position].strip():
            self.position += 1

    def maybe(self, pattern):
        line = self.peek()
        match = pattern.match(line) if line is not None else None
        if match:
            self.position += 1
        return match

    def take(self, pattern, what):
        match = self.maybe(pattern)
        if not match:
            raise self.error(f"expected {what}")
        return match

    def error(self, reason):
        if self.done():
            return StaError(f"report ends early: {reason}")
        return StaError(f"report line {self.position + 1} '{self.lines[self.position]}': {reason}")


def netlist(cell, enable_pin):
    for name in (cell, enable_pin):
        if not NAME.match(name):
            raise StaError(f"'{name}' is not a plain Verilog name")
    if enable_pin in ("A", "Z"):
        raise StaError(f"the enable pin cannot be {enable_pin}")
    return (f"module {TOP} (A, {enable_pin}, Z);\n"
            f"  input A;\n  input {enable_pin};\n  output Z;\n"
            f"  {cell} u1 (.A(A), .{enable_pin}({enable_pin}), .Z(Z));\n"
            f"endmodule\n")


def _axis_scale(variable, time_scale, capacitance_scale):
    if variable in SLEW_AXES:
        return time_scale
    if variable == LOAD_AXIS:
        return capacitance_scale
    raise StaError(f"report_dcalc shows a table on the unknown axis {variable}")


def _numbers(match, scale):
    return tuple(float(text) * scale for text in match.groups() if text is not None)


def _lookup(cursor, name, time_scale, capacitance_scale):
    cursor.skip_blank()
    constant = cursor.maybe(CONSTANT)
    if constant:
        axes, index, values = (), (), ()
        table_value = float(constant.group(1)) * time_scale
    else:
        first = cursor.take(AXIS_FIRST, f"a {name.lower()} table on two axes or a constant")
        second = cursor.take(AXIS_SECOND, "the table's second axis")
        first_scale = _axis_scale(first.group(1), time_scale, capacitance_scale)
        second_scale = _axis_scale(second.group(1), time_scale, capacitance_scale)
        axes = ((first.group(1), float(first.group(2)) * first_scale),
                (second.group(1), float(second.group(2)) * second_scale))
        second_index = _numbers(cursor.take(INDEX_SECOND, "the table's second index"), second_scale)
        cursor.take(RULE, "the table's rule")
        rows = [cursor.take(ROW, "the table's first row"), cursor.take(ROW, "the table's second row")]
        index = (tuple(float(row.group(1)) * first_scale for row in rows), second_index)
        values = tuple(_numbers(row, time_scale)[1:] for row in rows)
        if any(len(row) != len(second_index) for row in values):
            raise StaError(f"a {name.lower()} table row holds a different count of entries than its index")
        table_value = float(cursor.take(TABLE_VALUE, "the table value").group(1)) * time_scale
    scale = cursor.maybe(SCALE)
    result = cursor.take(re.compile(rf"^{name} = ({NUMBER})$"), f"the line '{name} = '")
    return Lookup(axes, index, values, table_value, float(scale.group(1)) if scale else None,
                  float(result.group(1)) * time_scale)


def _arc(cursor, analysis, header, time_scale, capacitance_scale):
    cursor.skip_blank()
    names = cursor.take(ARC, "an arc such as 'A ^ -> Z v'")
    pvt = cursor.maybe(PVT)
    delay = _lookup(cursor, "Delay", time_scale, capacitance_scale)
    slew = _lookup(cursor, "Slew", time_scale, capacitance_scale)
    clipped = bool(cursor.maybe(CLIPPED))
    driver = cursor.maybe(DRIVER_SLEW)
    cursor.skip_blank()
    cursor.take(DOTS, "the dotted line that closes an arc")
    loads = {value for lookup in (delay, slew) for variable, value in lookup.axes if variable == LOAD_AXIS}
    if len(loads) > 1:
        raise StaError(f"arc {names.group(0)} shows two loads, {sorted(loads)}")
    return Arc(analysis, *header, names.group(1), names.group(2), names.group(3), names.group(4),
               tuple(float(text) for text in pvt.groups()) if pvt else None, delay, slew,
               float(driver.group(1)) * time_scale if driver else None, clipped,
               loads.pop() if loads else None)


def parse(text, time_scale=1.0, capacitance_scale=1.0):
    lines = text.splitlines()
    starts = [number for number, line in enumerate(lines) if MARKER.match(line)]
    for number, line in enumerate(lines[: starts[0] if starts else len(lines)]):
        if line.strip():
            raise StaError(f"report line {number + 1} '{line}' lies outside every report_dcalc section")
    sections = {}
    for first, last in zip(starts, starts[1:] + [len(lines)]):
        pin, analysis = MARKER.match(lines[first]).groups()
        if (pin, analysis) in sections:
            raise StaError(f"report_dcalc from {pin} under {analysis} analysis appears twice")
        cursor = _Cursor(lines, first + 1, last)
        arcs = []
        cursor.skip_blank()
        while not cursor.done():
            library = cursor.take(LIBRARY, "'Library: '").group(1)
            cell = cursor.take(CELL, "'Cell: '").group(1)
            sense = cursor.maybe(SENSE)
            role = cursor.take(ROLE, "'Arc type: '").group(1)
            header = (library, cell, sense.group(1) if sense else None, role)
            arcs.append(_arc(cursor, analysis, header, time_scale, capacitance_scale))
            cursor.skip_blank()
            while not cursor.done() and not LIBRARY.match(cursor.peek()):
                arcs.append(_arc(cursor, analysis, header, time_scale, capacitance_scale))
                cursor.skip_blank()
        sections[pin, analysis] = arcs
    return sections


def read_report(text, cell, enable_pin, analysis, time_scale=1.0, capacitance_scale=1.0):
    sections = parse(text, time_scale, capacitance_scale)
    expected = {("A", analysis): INPUT_EDGES, (enable_pin, analysis): ENABLE_EDGES}
    for key in sections:
        if key not in expected:
            raise StaError(f"the report holds an unasked section from {key[0]} under {key[1]} analysis")
    arcs = []
    for key, edges in expected.items():
        pin = key[0]
        if key not in sections:
            raise StaError(f"the report has no report_dcalc section from {pin} under {analysis} analysis")
        found = sections[key]
        if not found:
            raise StaError(f"the report_dcalc section from {pin} under {analysis} analysis is empty")
        for arc in found:
            if arc.cell != cell or arc.from_pin != pin or arc.to_pin != "Z":
                raise StaError(f"the section from {pin} shows {arc.cell} {arc.from_pin} -> {arc.to_pin}")
        for edge in edges:
            if not any(arc.to_edge == edge for arc in found):
                raise StaError(f"report_dcalc shows no {cell} arc {pin} -> Z {edge} under {analysis} analysis")
        arcs += found
    return Dcalc(analysis, tuple(arcs))


def _library_number(value, what):
    if not (math.isfinite(value) and value >= 0):
        raise StaError(f"the {what} {value} is not a finite number of at least zero")
    return f"{value:.9g}"


RUN_FILES = ("dcalc.v", "sta.log", "sta.err")


def report_dcalc(liberty, cell, enable_pin, slew, load, folder, analysis="max"):
    if analysis not in ANALYSES:
        raise StaError(f"unknown analysis '{analysis}', expected one of {', '.join(ANALYSES)}")
    liberty = Path(liberty).resolve()
    try:
        header = kit.read_header(liberty)
    except kit.KitError as error:
        raise StaError(str(error)) from None
    time_scale, capacitance_scale = header.time_scale, header.capacitance_scale
    environment = dict(os.environ, DCALC_LIBERTY=str(liberty), DCALC_VERILOG="dcalc.v", DCALC_TOP=TOP,
                       DCALC_PINS=f"A {enable_pin}", DCALC_ANALYSES=analysis,
                       DCALC_SLEW=_library_number(slew / time_scale, "input transition"),
                       DCALC_LOAD=_library_number(load / capacitance_scale, "load"))
    verilog = netlist(cell, enable_pin)

    # run folder, reused only when it holds nothing but an earlier run's files
    folder = Path(folder).resolve()
    if folder.exists() and any(entry.name not in RUN_FILES for entry in folder.iterdir()):
        raise StaError(f"{folder} holds files of its own, so it is not used as a run folder")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "dcalc.v").write_text(verilog)

    report = batch(SCRIPT, environment, folder, "sta")
    return read_report(report, cell, enable_pin, analysis, time_scale, capacitance_scale)


def batch(script, environment, folder, stem, program="sta"):
    # one OpenSTA script in batch with one thread, its output in STEM.log and STEM.err, any warning a failure
    found = shutil.which(program)
    if found is None:
        raise StaError(f"{program} is not on PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log_path, error_path = folder / f"{stem}.log", folder / f"{stem}.err"
    with open(log_path, "w") as log, open(error_path, "w") as err:
        code = subprocess.run([found, "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)], cwd=folder,
                              stdout=log, stderr=err, stdin=subprocess.DEVNULL, env=environment).returncode
    report = log_path.read_text(errors="replace")
    errors = error_path.read_text(errors="replace")

    # verdict
    failed = [line.strip() for line in report.splitlines() + errors.splitlines() if FAILED.match(line)]
    if code != 0:
        raise StaError(f"sta exited with {code}" + (f": {failed[0]}" if failed else ""))
    if failed:
        raise StaError(f"sta reported: {failed[0]}" + (f" and {len(failed) - 1} more" if len(failed) > 1 else ""))
    if errors.strip():
        raise StaError(f"sta wrote to its error stream: {errors.strip().splitlines()[0]}")
    return report
