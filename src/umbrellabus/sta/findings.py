import re
from dataclasses import dataclass
from pathlib import Path

from ..straps.annotation import _group_text
from ..straps.designs import StrapError, design
from . import design as timing
from .cell import StaError

ROOT = Path(__file__).resolve().parents[3]
SCRIPT = ROOT / "sta" / "findings.tcl"

CALCULATOR = "dmp_ceff_elmore"
SLEW = 100e-12
PARKED = "_parked"
EDGES = tuple(timing.EDGES.values())
# the pin attributes that a parked driver keeps in a view, as the load it puts on the bus
LOAD_ATTRIBUTES = re.compile(r"^\s*(?:capacitance|rise_capacitance|fall_capacitance|rise_capacitance_range|"
                             r"fall_capacitance_range)\s*[:(]")
LIBRARY = re.compile(r"^library\s*\(\s*\"?([^\s\")]+)\"?\s*\)\s*\{")
PIN = re.compile(r"^\s*pin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", re.MULTILINE)


@dataclass(frozen=True)
class Case:
    design: str
    verilog: Path
    libraries: tuple
    spef: Path


@dataclass(frozen=True)
class Setting:
    name: str
    disabled: tuple
    # analysis to each output edge's design.Edge
    analyses: dict


@dataclass(frozen=True)
class SlowestDriver:
    active: str
    # the full design's slew at the receiver's input under max analysis, each edge
    full: dict
    # each driver to its own slew at the receiver's input when it alone drives the bus, each edge
    alone: dict

    def worst(self, edge):
        return max(self.alone, key=lambda driver: self.alone[driver][edge])


# views

def parked_liberty(source, cell):
    # the cell with its pins as loads alone, in a library of its own, so that a view keeps each parked driver's
    # Liberty capacitance on the bus and drops its arcs
    text = Path(source).read_text(errors="replace")
    first = text.split("\n", 1)[0]
    library = LIBRARY.match(first)
    if not library:
        raise StrapError(f"{source} does not open with a library group")
    starts = list(re.finditer(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', text, re.MULTILINE))
    if len(starts) != 1:
        raise StrapError(f"{source} holds the cell {cell} {len(starts)} times")
    cells = re.search(r"^\s*cell\s*\(", text, re.MULTILINE).start()
    body = _group_text(text, starts[0].start())
    if body is None:
        raise StrapError(f"the cell {cell} of {source} has no closing brace")

    pins = []
    for found in PIN.finditer(body):
        group = _group_text(body, found.start())
        kept = [line.strip() for line in group.splitlines()[1:-1] if LOAD_ATTRIBUTES.match(line)]
        if not kept:
            raise StrapError(f"the pin {found.group(1)} of {cell} in {source} has no capacitance")
        pins.append(f"    pin ({found.group(1)}) {{\n      direction : input;\n"
                    + "".join(f"      {line}\n" for line in kept) + "    }\n")
    if not pins:
        raise StrapError(f"the cell {cell} of {source} has no pin")
    opening = first.replace(library.group(0), f"library ({library.group(1)}{PARKED}) {{", 1)
    return (opening + f"\n  /* {cell} as a parked load, its pins' capacitance alone, from {source} */\n"
            + text[len(first) + 1:cells].rstrip() + "\n"
            + f"  cell ({cell}{PARKED}) {{\n" + "".join(pins) + "  }\n}\n")


def parked_netlist(verilog, cell, instances):
    # the netlist with the given driver instances made parked loads
    lines, changed = [], set()
    for line in Path(verilog).read_text().splitlines():
        found = re.match(rf"^(\s*){re.escape(cell)} (\w+) \(", line)
        if found and found.group(2) in instances:
            line = line.replace(f"{cell} ", f"{cell}{PARKED} ", 1)
            changed.add(found.group(2))
        lines.append(line)
    if changed != set(instances):
        raise StrapError(f"{verilog} has no {cell} instance {sorted(set(instances) - changed)[0]}")
    return "\n".join(lines) + "\n"


def driver_liberty(libraries, cell):
    found = [library for library in libraries
             if re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', Path(library).read_text(errors="replace"),
                          re.MULTILINE)]
    if len(found) != 1:
        raise StrapError(f"{len(found)} of the given Liberty files hold the cell {cell}")
    return found[0]


# OpenSTA

def run_view(case, folder, stem, held, active=None, disabled=(), analyses=("max",), verilog=None,
             libraries=None, slew=SLEW, calculator=CALCULATOR):
    # one OpenSTA run; with no active driver it reports the receiver's arc alone
    strap = design(case.design)
    verilog_path, library_paths, spef = timing.inputs(verilog or case.verilog, libraries or case.libraries,
                                                      case.spef)
    unit = timing.header(library_paths)
    settings = {"LIBERTIES": "\n".join(map(str, library_paths)), "VERILOG": str(verilog_path),
                "TOP": strap.name, "SPEF": str(spef), "CALCULATOR": calculator, "HELD": timing.held_text(held),
                "INPUT": f"A{active}" if active else "", "SLEW": timing.library_slew(slew, unit) if active else "",
                "DISABLED": "\n".join(" ".join(arc) for arc in disabled), "OUTPUT": timing.OUTPUT,
                "RECEIVER": timing.RECEIVER, "ANALYSES": " ".join(analyses)}
    report = timing.run(SCRIPT, "FINDINGS", settings, folder, stem)
    try:
        return timing.read_report(report, unit, analyses, f"d{active}", paths=bool(active))
    except StaError as error:
        raise StrapError(f"{strap.name} {stem}: {error}") from None


def drivers(strap):
    return [f"d{number}" for number in range(1, strap.count + 1)]


def enable_min_slew(case, folder, active=1):
    # under min analysis the active driver's own disable arc sets the slew at its Z to 0
    strap = design(case.design)
    held = timing.parameters(strap, active, 0)
    own = ((f"d{active}", strap.enable, "Z"),)
    every = tuple((driver, strap.enable, "Z") for driver in drivers(strap))
    return tuple(Setting(name, disabled, run_view(case, folder, f"enable_min_{name}", held, active, disabled,
                                                   ("min",)))
                 for name, disabled in (("held", ()), ("active", own), ("every", every)))


def slowest_driver(case, folder, active):
    # under max analysis the receiver takes the worst slew of every driver on the bus
    strap = design(case.design)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    held = timing.parameters(strap, active, 0)
    full = run_view(case, folder, "slowest_full", held, active)["max"]

    # each driver alone, the others parked loads, driven as the full design drives it
    # A parked driver's A and enable are left free at slew 0 there, since OpenSTA computes a parked driver's arcs
    # only as one of several drivers of a net.
    stub = folder / f"{strap.cell}{PARKED}.lib"
    stub.write_text(parked_liberty(driver_liberty(case.libraries, strap.cell), strap.cell))
    alone = {}
    for driver in drivers(strap):
        view = folder / f"{strap.name}_{driver}_alone.v"
        view.write_text(parked_netlist(case.verilog, strap.cell, [name for name in drivers(strap) if name != driver]))
        number = int(driver[1:])
        if number == active:
            found = run_view(case, folder, f"slowest_{driver}_alone", held, active, verilog=view,
                             libraries=(*case.libraries, stub))["max"]
            alone[driver] = {edge: found[edge].receiver_slew for edge in EDGES}
        else:
            free = [(port, level) for port, level in held if port not in (f"A{number}", f"{strap.enable}{number}")]
            found = run_view(case, folder, f"slowest_{driver}_alone", free, verilog=view,
                             libraries=(*case.libraries, stub))["max"]
            alone[driver] = {edge: found[edge].slew for edge in EDGES}
    return SlowestDriver(f"d{active}", {edge: full[edge].receiver_slew for edge in EDGES}, alone)


def parked_arcs(case, folder, active):
    # set_disable_timing on the parked drivers' arcs, each analysis
    strap = design(case.design)
    held = timing.parameters(strap, active, 0)
    parked = [driver for driver in drivers(strap) if driver != f"d{active}"]
    inputs = tuple((driver, "A", "Z") for driver in parked)
    both = inputs + tuple((driver, strap.enable, "Z") for driver in parked)
    return tuple(Setting(name, disabled, run_view(case, folder, f"parked_{name}", held, active, disabled,
                                                   timing.ANALYSES))
                 for name, disabled in (("held", ()), ("input", inputs), ("both", both)))


# report

def _ps(value):
    return f"{value * 1e12:.3f}"


def text(case, enable, slowest, parked):
    lines = [f"{case.design}, {CALCULATOR}, A at {_ps(SLEW)} ps, every parked A held at 0, in ps",
             "", "enable disable arc under min analysis, d1 active",
             f"{'setting':8} {'edge at X':10} {'slew at d1/Z':>13} {'slew at r/A':>12} {'r/A to r/X':>11} "
             f"{'arrival at X':>13}"]
    for setting in enable:
        for edge in EDGES:
            found = setting.analyses["min"][edge]
            lines.append(f"{setting.name:8} {edge:10} {_ps(found.driver_slew):>13} {_ps(found.receiver_slew):>12} "
                         f"{_ps(found.receiver_delay):>11} {_ps(found.arrival):>13}")
    lines += ["", f"slew at r/A under max analysis, {slowest.active} active",
              f"{'driver':12} " + " ".join(f"{edge:>10}" for edge in EDGES)]
    lines.append(f"{'full design':12} " + " ".join(f"{_ps(slowest.full[edge]):>10}" for edge in EDGES))
    for driver, slews in slowest.alone.items():
        lines.append(f"{driver + ' alone':12} " + " ".join(f"{_ps(slews[edge]):>10}" for edge in EDGES))
    lines += ["", f"parked drivers' arcs disabled, {slowest.active} active",
              f"{'setting':8} {'analysis':9} {'edge at X':10} {'at Z':>10} {'slew at Z':>10} {'slew at r/A':>12} "
              f"{'arrival at X':>13}"]
    for setting in parked:
        for analysis in timing.ANALYSES:
            for edge in EDGES:
                found = setting.analyses[analysis][edge]
                lines.append(f"{setting.name:8} {analysis:9} {edge:10} {_ps(found.driver_arrival):>10} "
                             f"{_ps(found.driver_slew):>10} {_ps(found.receiver_slew):>12} "
                             f"{_ps(found.arrival):>13}")
    return "\n".join(lines) + "\n"
