import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from .designs import StrapError

HEADER = (
    '*SPEF "IEEE 1481-1998"',
    '*DESIGN "{design}"',
    '*DATE ""',
    '*VENDOR "umbrellabus"',
    '*PROGRAM "umbrellabus straps"',
    '*VERSION "{version}"',
    '*DESIGN_FLOW "NETLIST_TYPE_VERILOG" "TEMPERATURE {temperature}"',
    "*DIVIDER /",
    "*DELIMITER :",
    "*BUS_DELIMITER [ ]",
    "*T_UNIT 1 NS",
    "*C_UNIT 1 FF",
    "*R_UNIT 1 OHM",
    "*L_UNIT 1 HENRY",
)
C_UNITS = {"FF": 1e-15, "PF": 1e-12}
R_UNITS = {"OHM": 1.0, "KOHM": 1e3}
DIRECTIONS = {"I", "O", "B"}
# Magic's own sheet values, which belong to no temperature
NOMINAL = "MAGIC_NOMINAL"
EXTRAPOLATED = {corner.temp for corner in kit.CORNERS.values() if corner.extrapolated}
FLOW = re.compile(r'"([^"]*)"')


def temperature_text(temperature):
    if temperature == NOMINAL:
        return NOMINAL
    text = f"{temperature:g}"
    return text + (" EXTRAPOLATED" if temperature in EXTRAPOLATED else "")


def tag(temperature):
    # the part of a file name that names its temperature, in the kit's corner style
    if temperature == NOMINAL:
        return "nominal"
    text = f"n{-temperature:02.0f}C" if temperature < 0 else f"{temperature:03.0f}C"
    return text + ("_extrapolated" if temperature in EXTRAPOLATED else "")


def number(value):
    return f"{value:.6g}"


# writer

def node_names(network):
    # the internal nodes are numbered in order of their position
    names = {pin: pin for pin in network.pins}
    internal = sorted((node for node in network.nodes if node not in network.pins),
                      key=lambda node: (network.nodes[node], node))
    for index, node in enumerate(internal, start=1):
        names[node] = f"{network.net}:{index}"
    return names


def write(design, networks, cells, ports, temperature=NOMINAL):
    # cells maps each instance to its cell and each pin to its direction, ports each port to its direction
    lines = [line.format(design=design, version=tag(temperature), temperature=temperature_text(temperature))
             for line in HEADER]
    for network in networks:
        names = node_names(network)
        total = sum(value for _, value in network.capacitors)
        lines += ["", f"*D_NET {network.net} {number(total * 1e15)}", "*CONN"]
        for pin in sorted(network.pins):
            if ":" not in pin:
                if pin not in ports:
                    raise StrapError(f"{design}: {pin} is not a port")
                lines.append(f"*P {pin} {ports[pin]}")
                continue
            instance, name = pin.split(":")
            if instance not in cells:
                raise StrapError(f"{design}: no cell is known for instance {instance}")
            cell, directions = cells[instance]
            if name not in directions:
                raise StrapError(f"{design}: {cell} has no pin {name}")
            lines.append(f"*I {pin} {directions[name]} *D {cell}")
        for node in sorted(names.values()):
            if node not in network.pins:
                original = next(key for key, value in names.items() if value == node)
                x, y = network.nodes[original]
                lines.append(f"*N {node} *C {x:.3f} {y:.3f}")
        lines.append("*CAP")
        for index, (node, value) in enumerate(network.capacitors, start=1):
            lines.append(f"{index} {names[node]} {number(value * 1e15)}")
        lines.append("*RES")
        for index, (first, second, value) in enumerate(network.resistors, start=1):
            lines.append(f"{index} {names[first]} {names[second]} {number(value)}")
        lines.append("*END")
    return "\n".join(lines) + "\n"


# reader, kept apart from the writer so that a fault in one is not repeated by the other

@dataclass
class Net:
    name: str
    total: float = 0.0
    where: str = ""
    pins: dict = field(default_factory=dict)
    capacitors: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    positions: dict = field(default_factory=dict)

    def nodes(self):
        found = set(self.pins)
        for node, _ in self.capacitors:
            found.add(node)
        for first, second, _ in self.resistors:
            found.update((first, second))
        return found


@dataclass
class Parasitics:
    design: str
    nets: dict = field(default_factory=dict)


def unit(fields, table, where):
    if len(fields) != 3:
        raise StrapError(f"{where}: cannot read the unit '{' '.join(fields)}'")
    try:
        scale = float(fields[1])
    except ValueError:
        raise StrapError(f"{where}: cannot read the unit '{' '.join(fields)}'") from None
    if fields[2].upper() not in table:
        raise StrapError(f"{where}: unknown unit {fields[2]}")
    return scale * table[fields[2].upper()]


def value(text, where):
    try:
        found = float(text)
    except ValueError:
        raise StrapError(f"{where}: cannot read the value '{text}'") from None
    if found < 0:
        raise StrapError(f"{where}: negative value {text}")
    return found


def stated_temperature(line, where):
    found = [text.split() for text in FLOW.findall(line) if text.split()[:1] == ["TEMPERATURE"]]
    if len(found) != 1:
        raise StrapError(f"{where}: the design flow states {len(found)} temperatures, not one")
    words = found[0][1:]
    if words == [NOMINAL]:
        return NOMINAL
    try:
        temperature = float(words[0]) if words else None
    except ValueError:
        temperature = None
    if temperature is None or words[1:] not in ([], ["EXTRAPOLATED"]):
        raise StrapError(f"{where}: cannot read the temperature '{' '.join(found[0])}'")
    if (words[1:] == ["EXTRAPOLATED"]) != (temperature in EXTRAPOLATED):
        raise StrapError(f"{where}: {temperature:g} C is {'not ' if temperature not in EXTRAPOLATED else ''}"
                         f"beyond the device models' range, but the file says otherwise")
    return temperature


def read(path, pins=None, *, temperature):
    # pins, where given, is every instance pin that the design's netlist puts on each net
    path = Path(path)
    if not path.is_file():
        raise StrapError(f"no SPEF at {path}")
    design = stated = None
    c_unit = r_unit = None
    parasitics = None
    net = None
    section = None
    for number_, raw in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path}:{number_}"
        line = raw.split("//", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        key = fields[0]
        if key == "*DESIGN":
            design = line.split(None, 1)[1].strip('"') if len(fields) > 1 else ""
        elif key == "*DESIGN_FLOW":
            if stated is not None:
                raise StrapError(f"{where}: a second design flow")
            stated = stated_temperature(line, where)
        elif key == "*C_UNIT":
            c_unit = unit(fields, C_UNITS, where)
        elif key == "*R_UNIT":
            r_unit = unit(fields, R_UNITS, where)
        elif key == "*D_NET":
            if c_unit is None or r_unit is None:
                raise StrapError(f"{where}: a net before the units")
            if stated is None:
                raise StrapError(f"{where}: a net before the design flow that states the temperature")
            if net is not None:
                raise StrapError(f"{where}: *D_NET {fields[1] if len(fields) > 1 else ''} inside {net.name}")
            if len(fields) != 3:
                raise StrapError(f"{where}: cannot read '{line}'")
            if parasitics is None:
                parasitics = Parasitics(design)
            net = Net(fields[1])
            net.total = value(fields[2], where) * c_unit
            net.where = where
            section = None
        elif key in ("*CONN", "*CAP", "*RES"):
            if net is None:
                raise StrapError(f"{where}: {key} outside a net")
            section = key
        elif key == "*END":
            if net is None:
                raise StrapError(f"{where}: *END outside a net")
            parasitics.nets[net.name] = net
            net = None
            section = None
        elif key.startswith("*") and section is None and net is None:
            continue
        elif section == "*CONN":
            if key == "*I":
                if len(fields) < 3 or fields[2] not in DIRECTIONS or ":" not in fields[1]:
                    raise StrapError(f"{where}: cannot read '{line}'")
                net.pins[fields[1]] = fields[2]
            elif key == "*P":
                if len(fields) != 3 or fields[2] not in DIRECTIONS or ":" in fields[1]:
                    raise StrapError(f"{where}: cannot read '{line}'")
                net.pins[fields[1]] = fields[2]
            elif key == "*N":
                if len(fields) != 5 or fields[2] != "*C":
                    raise StrapError(f"{where}: cannot read '{line}'")
                try:
                    net.positions[fields[1]] = (float(fields[3]), float(fields[4]))
                except ValueError:
                    raise StrapError(f"{where}: cannot read the position in '{line}'") from None
            else:
                raise StrapError(f"{where}: cannot read '{line}'")
        elif section == "*CAP":
            if len(fields) == 4:
                raise StrapError(f"{where}: a coupling capacitor, which a strap net does not hold")
            if len(fields) != 3:
                raise StrapError(f"{where}: cannot read '{line}'")
            net.capacitors.append((fields[1], value(fields[2], where) * c_unit))
        elif section == "*RES":
            if len(fields) != 4:
                raise StrapError(f"{where}: cannot read '{line}'")
            net.resistors.append((fields[1], fields[2], value(fields[3], where) * r_unit))
        else:
            raise StrapError(f"{where}: cannot read '{line}'")
    if net is not None:
        raise StrapError(f"{path}: net {net.name} has no *END")
    if parasitics is None or not parasitics.nets:
        raise StrapError(f"{path} holds no net")
    if stated != temperature:
        raise StrapError(f"{path} holds the network at {temperature_text(stated)}, where "
                         f"{temperature_text(temperature)} is asked for")
    if pins is not None:
        unknown = sorted(set(parasitics.nets) - set(pins))
        if unknown:
            raise StrapError(f"{path}: the design has no net {unknown[0]}")
        absent = sorted(set(pins) - set(parasitics.nets))
        if absent:
            raise StrapError(f"{path} has no net {absent[0]}")
    for found in parasitics.nets.values():
        check(found, path, None if pins is None else pins[found.name])
    return parasitics


def check(net, path, pins):
    if not net.resistors:
        raise StrapError(f"{path}: net {net.name} has no resistor")
    # the writer prints six digits, so the total and the sum of its capacitors agree to about one part in 1e5
    summed = sum(value for _, value in net.capacitors)
    if abs(summed - net.total) > 1e-5 * max(summed, net.total) + 1e-21:
        raise StrapError(f"{net.where}: net {net.name} gives a total of {net.total * 1e15:.6g} fF, its capacitors "
                         f"{summed * 1e15:.6g} fF")
    internal = re.compile(rf"^{re.escape(net.name)}:\d+$")
    for node in net.nodes():
        if node not in net.pins and not internal.match(node):
            raise StrapError(f"{path}: {node} of {net.name} is neither a pin in *CONN nor one of its nodes")
    if pins is not None:
        unknown = sorted(set(net.pins) - set(pins))
        if unknown:
            raise StrapError(f"{path}: {net.name} names {unknown[0]}, which the design does not put on it")
        missing = sorted(set(pins) - set(net.pins))
        if missing:
            raise StrapError(f"{path}: {net.name} lacks the pin {missing[0]}")

    # every node must reach every pin through the resistors
    links = {}
    for first, second, _ in net.resistors:
        if first == second:
            raise StrapError(f"{path}: a resistor of {net.name} has both ends at {first}")
        links.setdefault(first, set()).add(second)
        links.setdefault(second, set()).add(first)
    start = sorted(net.pins)[0] if net.pins else sorted(links)[0]
    reached, todo = {start}, [start]
    while todo:
        for other in links.get(todo.pop(), ()):
            if other not in reached:
                reached.add(other)
                todo.append(other)
    dangling = sorted(net.nodes() - reached)
    if dangling:
        raise StrapError(f"{path}: {dangling[0]} of {net.name} joins no resistor path to its pins")


def spice_node(node):
    return re.sub(r"[:/\[\]]", "_", node)


def elements(net, prefix="p"):
    lines = []
    for index, (first, second, resistance) in enumerate(net.resistors, start=1):
        lines.append(f"r{prefix}{index} {spice_node(first)} {spice_node(second)} {resistance:.6g}")
    for index, (node, capacitance) in enumerate(net.capacitors, start=1):
        lines.append(f"c{prefix}{index} {spice_node(node)} 0 {capacitance:.6g}")
    return lines
