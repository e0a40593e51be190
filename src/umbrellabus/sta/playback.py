import re
from dataclasses import dataclass
from pathlib import Path

from .. import spice
from ..spice import Deck, number
from ..straps import annotation, compare
from ..straps.designs import StrapError

# the largest time step of every playback, which write_path_spice leaves unset
MAX_STEP = 5e-12
# write_path_spice prints four significant digits
PRINTED = 1e-3
MEASURES = ("z_delay", "z_transition", "wire_delay", "receiver_input_transition", "receiver_delay",
            "receiver_transition", "arrival")
TRANSITIONS = ("z_transition", "receiver_input_transition", "receiver_transition")
RAILS = {"VPWR": "park_vpwr", "VPB": "park_vpwr", "VGND": "park_vgnd", "VNB": "park_vgnd"}
INCLUDE = re.compile(r'^\.include\s+"([^"]+)"\s*$', re.IGNORECASE)
NODE = re.compile(r"[A-Za-z_]\w*(?:[/:][\w]+)+")


class PlaybackError(StrapError):
    pass


@dataclass(frozen=True)
class Parked:
    number: int
    node: str
    capacitance: float


def liberty_ports(liberty, cell):
    group, _ = annotation.cell_group(liberty, cell)
    pins = [str(pin.args[0]).strip('"') for pin in group.get_groups("pin")]
    supplies = [str(pin.args[0]).strip('"') for pin in group.get_groups("pg_pin")]
    if not pins or not supplies:
        raise PlaybackError(f"{cell} in {Path(liberty).name} has {len(pins)} pins and {len(supplies)} supply pins")
    return tuple(pins + supplies)


def stubs(ports):
    # port-only subcircuits for write_path_spice, which refuses device lines that end in parameters
    lines = []
    for cell, names in ports.items():
        lines += [f".subckt {cell} {' '.join(names)}", f".ends {cell}", ""]
    return "\n".join(lines)


def read_stubs(path):
    found = {}
    for fields in (line.split() for line in Path(path).read_text().splitlines()):
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 2 or fields[1] in found:
                raise PlaybackError(f"{path}: cannot read the stub '{' '.join(fields)}'")
            found[fields[1]] = tuple(fields[2:])
    if not found:
        raise PlaybackError(f"{path} holds no stub")
    return found


def safe(text):
    return NODE.sub(lambda found: found.group().replace("/", "__").replace(":", "_"), text)


def matched_ports(cell, stub, netlist):
    subcircuit = compare.read_subcircuit(netlist, cell)
    if sorted(subcircuit.ports) != sorted(stub) or len(set(stub)) != len(stub):
        only_stub = sorted(set(stub) - set(subcircuit.ports))
        only_netlist = sorted(set(subcircuit.ports) - set(stub))
        raise PlaybackError(f"the stub of {cell} has the ports {' '.join(stub)}, its netlist {netlist} "
                            f"{' '.join(subcircuit.ports)}" +
                            (f", the stub alone {' '.join(only_stub)}" if only_stub else "") +
                            (f", the netlist alone {' '.join(only_netlist)}" if only_netlist else ""))
    return subcircuit.ports


def _reordered(fields, stub, ports):
    # an instance line written in the stub's port order, rewritten in the netlist's
    nodes = dict(zip(stub, fields[1:1 + len(stub)]))
    return " ".join([fields[0]] + [nodes[port] for port in ports] + fields[1 + len(stub):])


def _value(text):
    try:
        return float(text)
    except ValueError:
        raise PlaybackError(f"cannot read the capacitance '{text}'") from None


def netlist_body(deck_path, stub_path, netlists, parked, parked_cell, parked_levels):
    # write_path_spice's deck with the extracted cells, each parked capacitor replaced by its driver's netlist
    deck_path, stub_path = Path(deck_path), Path(stub_path)
    if not deck_path.is_file():
        raise PlaybackError(f"write_path_spice wrote no deck at {deck_path}")
    lines = deck_path.read_text().splitlines()
    if not lines or not lines[0].startswith("* Path from "):
        raise PlaybackError(f"{deck_path} does not start with write_path_spice's title line")
    stubs_found = read_stubs(stub_path)
    ports = {}
    for cell, stub in stubs_found.items():
        if cell not in netlists:
            raise PlaybackError(f"no extracted netlist is given for the stub {cell}")
        ports[cell] = matched_ports(cell, stub, netlists[cell])
    if parked and parked_cell not in ports:
        raise PlaybackError(f"the parked drivers' cell {parked_cell} has no stub")

    body, includes, transients, stage = [], [], 0, None
    pending = {entry.number: entry for entry in parked}
    placed = []
    for line in lines[1:]:
        fields = line.split()
        include = INCLUDE.match(line)
        if include:
            includes.append(include.group(1))
            continue
        if fields and fields[0].lower() == ".tran":
            transients += 1
            continue
        if fields and fields[0].lower() in (".print", ".end"):
            continue
        if fields and fields[0].lower() == ".subckt":
            stage = fields[1] if len(fields) > 1 else None
        elif fields and fields[0].lower() == ".ends":
            stage = None
        elif fields and fields[0][0].lower() == "x" and fields[-1] in ports:
            line = _reordered(fields, stubs_found[fields[-1]], ports[fields[-1]])
        elif fields and fields[0][0].lower() == "c" and stage is not None and len(fields) == 4:
            match = next((entry for entry in pending.values() if entry.node == fields[1] and fields[2] == "0" and
                          abs(_value(fields[3]) - entry.capacitance) <= PRINTED * entry.capacitance), None)
            if match is not None:
                del pending[match.number]
                placed.append(match.number)
                body += _parked_lines(match, parked_cell, ports[parked_cell], parked_levels)
                continue
        body.append(line)
    if transients != 1:
        raise PlaybackError(f"{deck_path} holds {transients} .tran lines, not one")
    if len(includes) != 2 or Path(includes[1]).name != stub_path.name:
        raise PlaybackError(f"{deck_path} includes {', '.join(includes) or 'nothing'}, not a model file and the "
                            f"stub file {stub_path.name}")
    # write_path_spice leaves out a capacitor of 0 F, so a parked driver that the view gives none joins its node
    for number_ in sorted(entry.number for entry in pending.values() if entry.capacitance == 0):
        entry = pending.pop(number_)
        body = _joined(body, entry, _parked_lines(entry, parked_cell, ports[parked_cell], parked_levels))
        placed.append(number_)
    if pending:
        first = pending[min(pending)]
        raise PlaybackError(f"{deck_path} holds no capacitor of {first.capacitance * 1e15:.4g} fF on {first.node} "
                            f"for parked driver d{first.number}")
    rails = ["vpark_vpwr park_vpwr 0 {vdd}", "vpark_vgnd park_vgnd 0 0"] if placed else []
    included = "\n".join(f".include {Path(netlists[cell]).resolve()}" for cell in ports)
    return included + "\n\n" + safe("\n".join(body)), rails, placed


def _joined(body, entry, lines):
    # the parked lines at the end of the stage subcircuit whose elements reach the parked node
    stage = None
    for index, line in enumerate(body):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            stage = index
        elif fields and fields[0].lower() == ".ends":
            reached = any(entry.node in other.split()[1:3] for other in body[stage:index] if other[:1].lower() in "rc")
            if stage is not None and reached:
                return body[:index] + lines + body[index:]
            stage = None
    raise PlaybackError(f"no stage of the deck reaches {entry.node}, the node of parked driver d{entry.number}")


def _parked_lines(entry, cell, ports, levels):
    # the parked driver disabled, its A at the parked level, on the node that held its capacitor
    a_level, enable_pin, enable_off = levels
    nodes = {"A": f"park{entry.number}_a", enable_pin: f"park{entry.number}_enable", "Z": entry.node, **RAILS}
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise PlaybackError(f"the parked cell {cell} has the port {missing[0]}, which the playback does not drive")
    return [f"* parked driver d{entry.number}",
            f"xpark{entry.number} {' '.join(nodes[port] for port in ports)} {cell}",
            f"vpark{entry.number}_a park{entry.number}_a 0 {number(a_level)}",
            f"vpark{entry.number}_enable park{entry.number}_enable 0 {number(enable_off)}"]


def deck(name, setup, body, rails, view_edge, input_edge, active, stop, max_step=MAX_STEP):
    rising = view_edge == "rise"
    slew_start, slew_end = setup.slew_points(rising)
    netlist = _with_rails(body, rails, setup.vdd) if rails else body
    text = spice.render(
        "playback/path.sp", title=f"* {name} playback of write_path_spice", models="\n".join(setup.models),
        temp=number(setup.corner.temp), netlist=netlist, tstep=number(max_step / 10), tstop=number(stop),
        tmax=number(max_step), input=f"a{active}", input_threshold=number(setup.threshold(
            f"input_threshold_pct_{input_edge}")), input_edge=input_edge,
        z=f"d{active}__z", z_threshold=number(setup.threshold(f"output_threshold_pct_{view_edge}")), edge=view_edge,
        slew_start=number(slew_start), slew_end=number(slew_end), receiver="r__a",
        receiver_threshold=number(setup.threshold(f"input_threshold_pct_{view_edge}")), x="r__x",
        x_threshold=number(setup.threshold(f"output_threshold_pct_{view_edge}")), output="x",
        step_limit=setup.step_limit)
    return Deck(name, text, list(MEASURES))


def _with_rails(body, rails, vdd):
    # the parked drivers' rails live in the stage subcircuit that holds them
    lines = body.splitlines()
    for index, line in enumerate(lines):
        if line.startswith("xpark"):
            stage_end = next(position for position in range(index, len(lines))
                             if lines[position].lower().startswith(".ends"))
            rail_lines = [rail.replace("{vdd}", number(vdd)) for rail in rails]
            return "\n".join(lines[:stage_end] + rail_lines + lines[stage_end:])
    raise PlaybackError("the rails of the parked drivers have no parked driver to serve")


def readings(values, derate):
    found = {}
    for name in MEASURES:
        value = values[name]
        found[name] = value / derate if name in TRANSITIONS else value
    return found
