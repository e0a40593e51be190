import os
import re
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..straps import annotation
from ..straps.designs import RECEIVER, StrapError
from . import cell as sta
from . import paths
from .cell import NUMBER, StaError

ROOT = Path(__file__).resolve().parents[3]
SCRIPT = ROOT / "sta" / "bus.tcl"

# every name that set_delay_calculator accepts in OpenSTA 3.1.0, and the one the flow times with
CALCULATORS = ("arnoldi", "ccs_ceff", "dmp_ceff_elmore", "dmp_ceff_two_pole", "lumped_cap", "prima", "unit")
FLOW_CALCULATOR = "dmp_ceff_elmore"
EDGES = paths.EDGES

MARKER = re.compile(rf"^### calculator (\S+) slew ({NUMBER})$")
SECTION = re.compile(r"^### (report_dcalc driver|report_dcalc receiver|report_checks|write_path_spice (\S+))$")
END = re.compile(r"^### end$")
BARE = {name: re.compile(rf"^{name} = ({NUMBER})$") for name in ("Delay", "Slew")}



class BusError(StrapError):
    pass


@dataclass(frozen=True)
class Timing:
    delay: float
    # the table's slew, and the slew of the driver's waveform at the pin where the calculator gives one
    slew: float
    pin_slew: float | None
    input_slew: float | None
    effective: float | None


@dataclass(frozen=True)
class Report:
    calculator: str
    slew: float
    driver: dict
    receiver: dict
    path: paths.Path
    deck: str | None


def _lookup(cursor, name, unit):
    cursor.skip_blank()
    bare = cursor.maybe(BARE[name])
    if bare:
        return float(bare.group(1)) * unit.time_scale, None
    found = sta._lookup(cursor, name, unit.time_scale, unit.capacitance_scale)
    slews = [value for variable, value in found.axes if variable in sta.SLEW_AXES]
    return found.value, slews[0] if slews else None


def _arc(cursor, pins, unit):
    cursor.skip_blank()
    names = cursor.take(sta.ARC, "an arc such as 'A ^ -> Z v'")
    if (names.group(1), names.group(3)) != pins:
        raise cursor.error(f"the arc runs {names.group(1)} -> {names.group(3)}, not {pins[0]} -> {pins[1]}")
    if names.group(2) not in EDGES or names.group(4) not in EDGES:
        raise cursor.error("an edge that is neither rising nor falling")
    model = cursor.maybe(sta.PI_MODEL)
    cursor.maybe(sta.PVT)
    delay, input_slew = _lookup(cursor, "Delay", unit)
    slew, _ = _lookup(cursor, "Slew", unit)
    if cursor.maybe(sta.CLIPPED):
        raise cursor.error("OpenSTA clipped a negative slew to 0")
    driver = cursor.maybe(sta.DRIVER_SLEW)
    cursor.skip_blank()
    cursor.take(sta.DOTS, "the dotted line that closes an arc")
    effective = float(model.group(4)) * unit.capacitance_scale if model else None
    pin_slew = float(driver.group(1)) * unit.time_scale if driver else None
    return EDGES[names.group(2)], EDGES[names.group(4)], Timing(delay, slew, pin_slew, input_slew, effective)


def dcalc_section(lines, cell, pins, unit):
    cursor = sta._Cursor(lines, 0, len(lines))
    timings = {}
    cursor.skip_blank()
    cursor.take(sta.LIBRARY, "'Library: '")
    shown = cursor.take(sta.CELL, "'Cell: '").group(1)
    if shown != cell:
        raise cursor.error(f"the arc is of {shown}, not {cell}")
    cursor.maybe(sta.SENSE)
    role = cursor.take(sta.ROLE, "'Arc type: '").group(1)
    if role != "combinational":
        raise cursor.error(f"the arc is of type {role}, not combinational")
    cursor.skip_blank()
    while not cursor.done():
        from_edge, to_edge, timing = _arc(cursor, pins, unit)
        if to_edge in timings:
            raise cursor.error(f"a second arc to a {to_edge} of {pins[1]}")
        timings[to_edge] = (from_edge, timing)
        cursor.skip_blank()
    for edge in EDGES.values():
        if edge not in timings:
            raise StaError(f"report_dcalc shows no {edge} of {cell} {pins[1]} from {pins[0]}")
    return timings


def sections(text):
    found, current, ended = [], None, False
    for number, line in enumerate(text.splitlines(), start=1):
        if ended:
            if line.strip():
                raise BusError(f"log line {number} '{line}' lies after the end marker")
            continue
        marker = MARKER.match(line)
        section = SECTION.match(line)
        if END.match(line):
            ended = True
        elif marker:
            current = [marker.group(1), float(marker.group(2)), {}]
            found.append(current)
        elif section:
            if current is None:
                raise BusError(f"log line {number} '{line}' comes before any calculator")
            name = "write_path_spice" if section.group(1).startswith("write_path_spice") else section.group(1)
            if name in current[2]:
                raise BusError(f"log line {number}: a second {name} for {current[0]} at slew {current[1]:g}")
            current[2][name] = (section.group(2), [])
        elif current is None or not current[2]:
            if line.strip():
                raise BusError(f"log line {number} '{line}' lies outside every section")
        else:
            list(current[2].values())[-1][1].append(line)
    if not ended:
        raise BusError("the log has no end marker, so OpenSTA stopped early")
    return found


def read_log(text, unit, driver_cell, calculator, slews):
    # slews are in seconds, as asked; the log gives them in the library's unit
    reports = {}
    for shown, slew, parts in sections(text):
        where = f"{shown} at slew {slew:g}"
        if shown != calculator:
            raise BusError(f"the log reports the calculator {shown}, not {calculator}")
        for needed in ("report_dcalc driver", "report_dcalc receiver", "report_checks"):
            if needed not in parts:
                raise BusError(f"the log has no {needed} for {where}")
        try:
            driver_arcs = dcalc_section(parts["report_dcalc driver"][1], driver_cell, ("A", "Z"), unit)
            receiver_arcs = dcalc_section(parts["report_dcalc receiver"][1], RECEIVER, ("A", "X"), unit)
            path = paths.read(parts["report_checks"][1], unit)
        except StaError as error:
            raise BusError(f"{where}: {error}") from None
        deck, printed = parts.get("write_path_spice", (None, []))
        printed = [line for line in printed if line.strip()]
        if printed:
            raise BusError(f"{where}: write_path_spice printed '{printed[0]}'")
        key = _key(slew * unit.time_scale)
        if key in reports:
            raise BusError(f"the log reports {where} twice")
        reports[key] = Report(calculator, slew * unit.time_scale, driver_arcs, receiver_arcs, path, deck)
    asked = {_key(slew) for slew in slews}
    missing = sorted(asked - set(reports))
    if missing:
        raise BusError(f"the log has no report at slew {missing[0]:g} s")
    extra = sorted(set(reports) - asked)
    if extra:
        raise BusError(f"the log reports slew {extra[0]:g} s, which was not asked for")
    return {slew: reports[_key(slew)] for slew in slews}


def _key(slew):
    return float(f"{slew:.6e}")


def run(written, liberties, calculator, slews, folder, unit, driver_cell, enable, enabling, input_edge,
        spice=None, stubs=None, models=None):
    # one OpenSTA run a view and calculator; write_path_spice writes its decks where a folder is given
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    view = written.view
    (folder / "view.v").write_text(written.verilog)
    (folder / "view.spef").write_text(written.spef)
    liberties = [annotation.input_path(liberty, "Liberty") for liberty in liberties]
    if not liberties:
        raise BusError("no Liberty given")
    library_slews = [f"{slew / unit.time_scale:.9g}" for slew in slews]
    environment = dict(os.environ, BUS_LIBERTIES="\n".join(map(str, liberties)), BUS_VERILOG="view.v",
                       BUS_TOP=view.design, BUS_SPEF="view.spef", BUS_DRIVER=f"d{view.active}",
                       BUS_ENABLE=enable, BUS_ENABLE_PORT=f"{enable}{view.active}", BUS_ENABLING=str(enabling),
                       BUS_INPUT=f"A{view.active}", BUS_INPUT_EDGE=input_edge, BUS_SLEWS=" ".join(library_slews),
                       BUS_CALCULATOR=calculator, BUS_SPICE="")
    if spice is not None:
        Path(spice).mkdir(parents=True, exist_ok=True)
        environment.update(BUS_SPICE=str(Path(spice).resolve()), BUS_STUBS=str(Path(stubs).resolve()),
                           BUS_MODELS=str(Path(models).resolve()))
    stem = f"bus_{calculator}"
    try:
        text = sta.batch(SCRIPT, environment, folder, stem)
    except StaError as error:
        raise BusError(f"{view.name} under {calculator}: {error}") from None
    return read_log(text, unit, driver_cell, calculator, [float(text) * unit.time_scale for text in library_slews])


def units(liberty):
    try:
        return kit.read_header(liberty)
    except kit.KitError as error:
        raise BusError(str(error)) from None
