import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import characterise as ch
from . import direct
from . import liberty
from . import spice
from .sta import cell as sta
from . import tables

PICO = 1e-12
FEMTO = 1e-15
LOAD_RELATIVE = 1e-6
PORT_LOAD = 0.5e-15
PORT_SLEW = 0.1e-9
CELLS = ("sky130_fd_sc_hd__einvn_1", "sky130_fd_sc_hd__einvp_2")
EDGES = ("rise", "fall")
TO_EDGES = {"combinational": {"rise": "^", "fall": "v"}, "three_state_enable": {"rise": "Z1", "fall": "Z0"}}
RUN_NAME = re.compile(r"^(?:sta|direct)_\w+_(?:rise|fall)$|^loads_(?:max|min)$")


class FirstIndexError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    cell: str
    pin: str
    timing_type: str
    edge: str
    slew: float
    index: float
    own: float

    @property
    def external(self):
        return self.index - self.own

    @property
    def to_edge(self):
        return TO_EDGES[self.timing_type][self.edge]


@dataclass(frozen=True)
class Row:
    cell: str
    pin: str
    edge: str
    case: Case | None = None
    load: float | None = None
    sta_delay: float | None = None
    sta_slew: float | None = None
    direct_delay: float | None = None
    direct_slew: float | None = None
    delay_error: float | None = None
    slew_error: float | None = None
    passed: bool = False
    error: str | None = None


@dataclass(frozen=True)
class Loads:
    cell: str
    analysis: str
    values: dict
    error: str | None = None


def arcs(model):
    return (("combinational", "A"), ("three_state_enable", model.enable))


def arc_of(model, timing_type):
    found = [arc for arc in model.arcs if arc.timing_type == timing_type]
    if len(found) != 1:
        raise FirstIndexError(f"{model.cell} has {len(found)} {timing_type} arcs, not one")
    return found[0]


def case_of(model, timing_type, edge, time_scale, capacitance_scale):
    arc = arc_of(model, timing_type)
    names = (f"cell_{edge}", f"{edge}_transition")
    for name in names:
        table = arc.tables.get(name)
        if table is None or not table.slews or not table.loads:
            raise FirstIndexError(f"{model.cell} {arc.related_pin} {timing_type} has no {name} table with an index")
    delay, transition = (arc.tables[name] for name in names)
    if (delay.slews[0], delay.loads[0]) != (transition.slews[0], transition.loads[0]):
        raise FirstIndexError(f"{model.cell} {arc.related_pin} {timing_type}: {names[0]} and {names[1]} start "
                              f"at different indices")
    pin = model.capacitance.get("Z")
    if pin is None:
        raise FirstIndexError(f"{model.cell} has no capacitance on Z")
    try:
        own = ch.counted_capacitance(pin, edge) * capacitance_scale
    except ch.CharacteriseError as error:
        raise FirstIndexError(f"{model.cell} Z: {error}") from None
    index = delay.loads[0] * capacitance_scale
    if not index > own:
        raise FirstIndexError(f"the first load index {index / FEMTO:.4f} fF of {model.cell} {arc.related_pin} "
                              f"{edge} is not above the counted own capacitance {own / FEMTO:.4f} fF")
    return Case(model.cell, arc.related_pin, timing_type, edge, delay.slews[0] * time_scale, index, own)


def check_load(case, load):
    shown = f"{case.cell} {case.pin} -> Z {case.to_edge}"
    if load is None:
        raise FirstIndexError(f"report_dcalc shows no load on {shown}")
    if abs(load - case.index) > LOAD_RELATIVE * case.index:
        raise FirstIndexError(f"report_dcalc counts {load / FEMTO:.6f} fF on {shown}, not the first load index "
                              f"{case.index / FEMTO:.6f} fF, so it adds other than {case.own / FEMTO:.6f} fF "
                              f"of own capacitance")


def judge(case, load, delay, slew, measured, percent, floor):
    check_load(case, load)
    delay_error, delay_passed = tables.error(delay / PICO, measured.delay / PICO, percent, floor)
    slew_error, slew_passed = tables.error(slew / PICO, measured.transition / PICO, percent, floor)
    return Row(case.cell, case.pin, case.edge, case, load, delay, slew, measured.delay, measured.transition,
               delay_error * PICO, slew_error * PICO, bool(delay_passed and slew_passed))


def cell_folder(root, cell):
    # the Liberty is written beside the run folders, so anything else in the folder stops the check
    folder = Path(root) / cell
    if folder.exists() and any(entry.name != f"{cell}.lib" and not RUN_NAME.match(entry.name)
                               for entry in folder.iterdir()):
        raise FirstIndexError(f"{folder} holds files of its own, so it is not used as a run folder")
    return folder


def write_library(setup, model, root):
    folder = cell_folder(root, model.cell)
    try:
        return liberty.write(folder / f"{model.cell}.lib", f"{model.cell}_{model.corner}", setup, [model])
    except (KeyError, IndexError) as error:
        raise FirstIndexError(f"cannot write the Liberty of {model.cell}: it lacks {error}") from None


def check_case(setup, cell, case, library, percent, floor):
    folder = library.parent
    report = sta.report_dcalc(library, case.cell, cell.function.enable, case.slew, case.external,
                              folder / f"sta_{case.pin}_{case.edge}")
    arc = report.arc(case.pin, case.to_edge)
    check_load(case, arc.load)
    point = direct.Point(case.cell, case.pin, case.edge == "rise", case.slew, case.external)
    measured = direct.run_points(setup, {cell.name: cell}, [point], folder / f"direct_{case.pin}_{case.edge}",
                                  jobs=1)
    return judge(case, arc.load, arc.delay.value, arc.slew.value, measured[0], percent, floor)


def run(setup, cells, models, root, percent, floor, jobs=None):
    time_scale, capacitance_scale = setup.header.time_scale, setup.header.capacitance_scale
    slots = []
    for name, model in models.items():
        try:
            library = write_library(setup, model, root)
        except FirstIndexError as error:
            slots += [Row(name, pin, edge, error=str(error)) for _, pin in arcs(model) for edge in EDGES]
            continue
        for timing_type, pin in arcs(model):
            for edge in EDGES:
                try:
                    slots.append((cells[name], case_of(model, timing_type, edge, time_scale, capacitance_scale),
                                  library))
                except FirstIndexError as error:
                    slots.append(Row(name, pin, edge, error=str(error)))

    def work(slot):
        if isinstance(slot, Row):
            return slot
        cell, case, library = slot
        try:
            return check_case(setup, cell, case, library, percent, floor)
        except (FirstIndexError, sta.StaError, direct.DirectError) as error:
            return Row(case.cell, case.pin, case.edge, case, error=str(error))

    with ThreadPoolExecutor(max_workers=jobs or spice.cores()) as pool:
        return list(pool.map(work, slots))


def loads(setup, models, root):
    found = []
    for name, model in models.items():
        for analysis in sta.ANALYSES:
            try:
                library = write_library(setup, model, root)
                report = sta.report_dcalc(library, name, model.enable, PORT_SLEW, PORT_LOAD,
                                          library.parent / f"loads_{analysis}", analysis)
                values = {}
                for pin, edge in (("A", "^"), ("A", "v"), (model.enable, "Z1"), (model.enable, "Z0")):
                    values[edge] = report.arc(pin, edge).load
                    if values[edge] is None:
                        raise FirstIndexError(f"report_dcalc shows no load on {name} {pin} -> Z {edge}")
                found.append(Loads(name, analysis, values))
            except (FirstIndexError, sta.StaError) as error:
                found.append(Loads(name, analysis, {}, str(error)))
    return found


def failed(rows, found):
    return [row for row in rows if not row.passed] + [entry for entry in found if entry.error]


def shown(value, scale, form):
    return "-" if value is None else format(value / scale, form)


def error_text(difference, reference):
    if difference is None:
        return "-"
    return f"{difference / PICO:+.2f} ps {100 * difference / reference:+.1f}%"


def text(rows, found, percent, floor, command):
    lines = [f"first-index check, limit {percent:g} percent or {floor:g} ps ({command})",
             f"{'cell':28} {'pin':4} {'edge':4} {'slew ps':>7} {'index fF':>8} {'own fF':>6} {'ext fF':>6} "
             f"{'sta fF':>8} {'delay ps':>8} {'direct':>8} {'error':>16} {'slew ps':>8} {'direct':>8} "
             f"{'error':>16}  verdict"]
    for row in rows:
        case = row.case
        verdict = f"error: {row.error}" if row.error else ("passes" if row.passed else "misses")
        lines.append(f"{row.cell:28} {row.pin:4} {row.edge:4} "
                     f"{shown(case and case.slew, PICO, '7.2f'):>7} {shown(case and case.index, FEMTO, '8.4f'):>8} "
                     f"{shown(case and case.own, FEMTO, '6.3f'):>6} {shown(case and case.external, FEMTO, '6.3f'):>6} "
                     f"{shown(row.load, FEMTO, '8.4f'):>8} {shown(row.sta_delay, PICO, '8.2f'):>8} "
                     f"{shown(row.direct_delay, PICO, '8.2f'):>8} {error_text(row.delay_error, row.direct_delay):>16} "
                     f"{shown(row.sta_slew, PICO, '8.2f'):>8} {shown(row.direct_slew, PICO, '8.2f'):>8} "
                     f"{error_text(row.slew_error, row.direct_slew):>16}  {verdict}")
    lines += ["", f"total load that report_dcalc counts with a {PORT_LOAD / FEMTO:g} fF port, in fF",
              f"{'cell':28} {'analysis':8} {'A rise':>8} {'A fall':>8} {'Z1 rise':>8} {'Z0 fall':>8}"]
    for entry in found:
        if entry.error:
            lines.append(f"{entry.cell:28} {entry.analysis:8} error: {entry.error}")
            continue
        lines.append(f"{entry.cell:28} {entry.analysis:8} " +
                     " ".join(f"{entry.values[edge] / FEMTO:8.4f}" for edge in ("^", "v", "Z1", "Z0")))
    return "\n".join(lines)
