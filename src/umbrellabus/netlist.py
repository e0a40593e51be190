import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .cells import FUNCTIONS, NAME, CellError

TABLE = Path("cells/cells.toml")
STACKS = ("pull_up", "pull_down")
ROLES = ("data", "enable")
ARRANGEMENTS = {"close": "enable", "far": "data"}
RECORD = re.compile(r"^\*\s*next to Z in (\S+): pull-up (\w+), pull-down (\w+)\s*$", re.MULTILINE)


class StackError(CellError):
    pass


# cell table

@dataclass(frozen=True)
class Diffusion:
    contacted_end: float
    contacted_shared: float
    uncontacted: float


@dataclass(frozen=True)
class Inverter:
    pfet: float
    nfet: float
    fingers: int


@dataclass(frozen=True)
class Entry:
    name: str
    kind: str
    drive: int
    arrangement: str
    fingers: int
    pull_up: dict
    pull_down: dict
    enable_inverter: Inverter
    data_inverter: Inverter = None


@dataclass(frozen=True)
class CellTable:
    nfet: str
    pfet: str
    length: float
    diffusion: Diffusion
    cells: tuple


def _positive(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise CellError(f"{where} must be a positive number, not {value!r}")
    return float(value)


def _inverter(where, data):
    if not isinstance(data, dict) or set(data) != {"pfet", "nfet", "fingers"}:
        raise CellError(f"{where} needs pfet, nfet and fingers")
    fingers = data["fingers"]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise CellError(f"{where} fingers must be a whole number of at least 1")
    return Inverter(_positive(f"{where} pfet", data["pfet"]), _positive(f"{where} nfet", data["nfet"]), fingers)


def _entry(data):
    keys = {"name", "kind", "drive", "arrangement", "fingers", "pull_up", "pull_down", "enable_inverter"}
    name = data.get("name", "?")
    if not keys <= set(data) or not set(data) <= keys | {"data_inverter"}:
        raise CellError(f"cell {name} needs exactly {', '.join(sorted(keys))} and, for ebufn, data_inverter")
    match = NAME.match(name)
    if not match or not name.startswith("ub_") or match.group(2) is None:
        raise CellError(f"{name} is not named ub_KIND_ARRANGEMENT_DRIVE")
    kind, arrangement, drive = match.groups()
    if (kind, arrangement, int(drive)) != (data["kind"], data["arrangement"], data["drive"]):
        raise CellError(f"{name} does not match its kind, arrangement and drive")
    if data["fingers"] != data["drive"] or isinstance(data["fingers"], bool):
        raise CellError(f"{name} has {data['fingers']} output fingers for drive {data['drive']}")
    stacks = {}
    for stack in STACKS:
        widths = data[stack]
        if not isinstance(widths, dict) or set(widths) != set(ROLES):
            raise CellError(f"{name} {stack} needs data and enable widths")
        stacks[stack] = {role: _positive(f"{name} {stack} {role}", widths[role]) for role in ROLES}
    buffered = not FUNCTIONS[kind].inverting
    if buffered != ("data_inverter" in data):
        raise CellError(f"{name}: every ebufn cell has a data_inverter and no other cell has one")
    return Entry(name, kind, int(drive), arrangement, data["fingers"], stacks["pull_up"], stacks["pull_down"],
                 _inverter(f"{name} enable_inverter", data["enable_inverter"]),
                 _inverter(f"{name} data_inverter", data["data_inverter"]) if buffered else None)


def read_table(path=TABLE):
    path = Path(path)
    if not path.is_file():
        raise CellError(f"no cell table at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{path}: {error}") from error
    for key in ("nfet", "pfet", "length", "diffusion", "cell"):
        if key not in data:
            raise CellError(f"{path} has no {key}")
    diffusion = data["diffusion"]
    fields = ("contacted_end", "contacted_shared", "uncontacted")
    if set(diffusion) != set(fields):
        raise CellError(f"{path} [diffusion] needs {', '.join(fields)}")
    entries = tuple(_entry(cell) for cell in data["cell"])
    names = [entry.name for entry in entries]
    if len(set(names)) != len(names):
        raise CellError(f"{path} names a cell twice")

    # the two arrangements of one function and drive must be the same devices
    for entry in entries:
        other = next((item for item in entries if item.kind == entry.kind and item.drive == entry.drive
                      and item.arrangement != entry.arrangement), None)
        if other is None:
            raise CellError(f"{entry.name} has no cell of the other arrangement")
        if (entry.fingers, entry.pull_up, entry.pull_down, entry.enable_inverter, entry.data_inverter) != \
                (other.fingers, other.pull_up, other.pull_down, other.enable_inverter, other.data_inverter):
            raise CellError(f"{entry.name} and {other.name} differ in more than their arrangement")
    return CellTable(data["nfet"], data["pfet"], _positive("length", data["length"]),
                 Diffusion(*(_positive(f"diffusion {field}", diffusion[field]) for field in fields)), entries)


# schematic

@dataclass(frozen=True)
class Junction:
    area: float
    perimeter: float


def junction(width, length, shared):
    # a region shared by two devices gives each half its area and perimeter, so it is counted once
    if shared:
        return Junction(width * length / 2, length + width)
    return Junction(width * length, 2 * (length + width))


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: float
    drain_junction: Junction
    source_junction: Junction

    def line(self, length):
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.body} {self.model} "
                f"w={self.width:g} l={length:g} ad={self.drain_junction.area:.6g} "
                f"pd={self.drain_junction.perimeter:.6g} as={self.source_junction.area:.6g} "
                f"ps={self.source_junction.perimeter:.6g}")


def contacts(fingers, diffusion):
    # fingers are mirrored in one strip, so an inner contact serves two of them
    ends = []
    for finger in range(fingers):
        low = (diffusion.contacted_end, False) if finger == 0 else (diffusion.contacted_shared, True)
        high = (diffusion.contacted_end, False) if finger == fingers - 1 else (diffusion.contacted_shared, True)
        ends.append((low, high))
    return ends


def stack_devices(table, entry, stack, gates, rail, body, model):
    diffusion = table.diffusion
    near_role = ARRANGEMENTS[entry.arrangement]
    rail_role = "data" if near_role == "enable" else "enable"
    widths = getattr(entry, stack)
    devices = []
    for finger, (low, high) in enumerate(contacts(entry.fingers, diffusion)):
        # even fingers start at the rail contact, odd ones at the Z contact
        rail_end, z_end = (low, high) if finger % 2 == 0 else (high, low)
        middle = f"{stack}_{finger}"
        rail_width, near_width = widths[rail_role], widths[near_role]
        devices.append(Device(f"{stack}_{rail_role}{finger}", middle, gates[rail_role], rail, body, model,
                              rail_width, junction(rail_width, diffusion.uncontacted, True),
                              junction(rail_width, *rail_end)))
        devices.append(Device(f"{stack}_{near_role}{finger}", "Z", gates[near_role], middle, body, model,
                              near_width, junction(near_width, *z_end),
                              junction(near_width, diffusion.uncontacted, True)))
    return devices


def inverter_devices(table, name, inverter, gate, output):
    devices = []
    for finger, (low, high) in enumerate(contacts(inverter.fingers, table.diffusion)):
        rail_end, out_end = (low, high) if finger % 2 == 0 else (high, low)
        for suffix, width, rail, body, model in (("p", inverter.pfet, "VPWR", "VPB", table.pfet),
                                                 ("n", inverter.nfet, "VGND", "VNB", table.nfet)):
            devices.append(Device(f"{name}_{suffix}{finger}", output, gate, rail, body, model, width,
                                  junction(width, *out_end), junction(width, *rail_end)))
    return devices


def devices(table, entry):
    function = FUNCTIONS[entry.kind]
    internal = "enable_b" if not function.active_low else "enable"
    inverted = "data_b" if not function.inverting else None
    data = inverted or "A"
    if function.active_low:
        up = {"data": data, "enable": function.enable}
        down = {"data": data, "enable": internal}
    else:
        up = {"data": data, "enable": internal}
        down = {"data": data, "enable": function.enable}
    found = inverter_devices(table, "enable", entry.enable_inverter, function.enable, internal)
    if inverted:
        found += inverter_devices(table, "data", entry.data_inverter, "A", inverted)
    found += stack_devices(table, entry, "pull_up", up, "VPWR", "VPB", table.pfet)
    found += stack_devices(table, entry, "pull_down", down, "VGND", "VNB", table.nfet)
    return found


def ports(entry):
    return ("A", FUNCTIONS[entry.kind].enable, "VGND", "VNB", "VPB", "VPWR", "Z")


def schematic(table, entry, source=TABLE):
    near = ARRANGEMENTS[entry.arrangement]
    lines = [f"* {entry.name}, generated by umbrellabus netlist from {source}",
             f"* next to Z in {entry.name}: pull-up {near}, pull-down {near}",
             f".subckt {entry.name} {' '.join(ports(entry))}"]
    lines += [device.line(table.length) for device in devices(table, entry)]
    lines.append(f".ends {entry.name}")
    return "\n".join(lines) + "\n"


PRIMITIVES = {"einvn": "notif0", "einvp": "notif1", "ebufn": "bufif0"}


def verilog(entry, source=TABLE):
    enable = FUNCTIONS[entry.kind].enable
    return "\n".join([
        f"// {entry.name}, generated by umbrellabus netlist from {source}",
        f"module {entry.name} (",
        "`ifdef USE_POWER_PINS",
        "    VPWR, VGND, VPB, VNB,",
        "`endif",
        f"    Z, A, {enable});",
        "    output Z;",
        "    input A;",
        f"    input {enable};",
        "`ifdef USE_POWER_PINS",
        "    inout VPWR;",
        "    inout VGND;",
        "    inout VPB;",
        "    inout VNB;",
        "`endif",
        f"    {PRIMITIVES[entry.kind]} driver (Z, A, {enable});",
        "endmodule",
    ]) + "\n"


def write(table_path=TABLE, folder=Path("cells")):
    table = read_table(table_path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for entry in table.cells:
        for suffix, text in ((".spice", schematic(table, entry, table_path)), (".v", verilog(entry, table_path))):
            path = folder / f"{entry.name}{suffix}"
            path.write_text(text)
            written.append(path)
    return written


# stack order

@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    polarity: str


class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def read_subcircuit(text, name):
    lines = re.sub(r"\n\s*\+", " ", text).splitlines()
    body, inside = [], False
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt" and len(fields) > 1 and fields[1] == name:
            inside = True
            ports = [port.lower() for port in fields[2:]]
            continue
        if inside and head == ".ends":
            break
        if inside:
            body.append(fields)
    if not inside:
        raise StackError(f"the netlist holds no subcircuit {name}")

    nets = Nets()
    found = []
    for fields in body:
        letter = fields[0][0].lower()
        if letter in "*c":
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        if letter == "r" and len(nodes) >= 2:
            nets.join(nodes[0].lower(), nodes[1].lower())
        elif letter in "xm" and len(nodes) == 5 and "fet" in nodes[4]:
            polarity = "pfet" if "pfet" in nodes[4] else "nfet"
            drain, gate, source = (node.lower() for node in nodes[:3])
            found.append(Transistor(fields[0], drain, gate, source, polarity))
        else:
            raise StackError(f"{name}: cannot read the line '{' '.join(fields)}'")
    merged = [Transistor(device.name, nets.find(device.drain), nets.find(device.gate), nets.find(device.source),
                         device.polarity) for device in found]
    return ports, {port: nets.find(port) for port in ports}, merged


def _role(net, inputs, rails, transistors, name):
    if net in inputs:
        return inputs[net]
    roles = set()
    for device in transistors:
        ends = {device.drain, device.source}
        if net in ends and (ends - {net}) <= rails and device.gate in inputs:
            roles.add(inputs[device.gate])
    if len(roles) != 1:
        raise StackError(f"{name}: the gate net {net} of an output device is driven by "
                         f"{'no inverter of A or the enable' if not roles else 'inverters of both A and the enable'}")
    return roles.pop()


def stack_order(text, name, enable):
    ports, port_nets, transistors = read_subcircuit(text, name)
    for port in ("a", enable.lower(), "z", "vpwr", "vgnd"):
        if port not in port_nets:
            raise StackError(f"{name} has no port {port.upper()}")
    inputs = {port_nets["a"]: "data", port_nets[enable.lower()]: "enable"}
    rails = {port_nets["vpwr"], port_nets["vgnd"]}
    output = port_nets["z"]
    order = {}
    for stack, polarity in (("pull_up", "pfet"), ("pull_down", "nfet")):
        near = [device for device in transistors if device.polarity == polarity
                and output in (device.drain, device.source)]
        if not near:
            raise StackError(f"{name}: no {polarity} touches Z")
        roles = {_role(device.gate, inputs, rails, transistors, name) for device in near}
        if len(roles) != 1:
            raise StackError(f"{name}: the {stack} devices next to Z have both data and enable gates")
        role = roles.pop()

        # each device next to Z must reach a rail through a device of the other role
        for device in near:
            middle = device.source if device.drain == output else device.drain
            partners = [other for other in transistors if other.polarity == polarity and other is not device
                        and middle in (other.drain, other.source)
                        and ({other.drain, other.source} - {middle}) <= rails]
            if not partners:
                raise StackError(f"{name}: {device.name} next to Z has no series device to a rail")
            if any(_role(other.gate, inputs, rails, transistors, name) == role for other in partners):
                raise StackError(f"{name}: {device.name} and its series device have gates of one role")
        order[stack] = role
    return order


def middle_nets(text, name):
    # the nets between each device next to Z and its series device, per stack
    ports, port_nets, transistors = read_subcircuit(text, name)
    for port in ("z", "vpwr", "vgnd"):
        if port not in port_nets:
            raise StackError(f"{name} has no port {port.upper()}")
    output, rails = port_nets["z"], {port_nets["vpwr"], port_nets["vgnd"]}
    middles = {}
    for stack, polarity in (("pull_up", "pfet"), ("pull_down", "nfet")):
        found = []
        for device in transistors:
            if device.polarity != polarity or output not in (device.drain, device.source):
                continue
            middle = device.source if device.drain == output else device.drain
            if middle in rails or middle == output:
                raise StackError(f"{name}: {device.name} next to Z has no series device")
            if middle not in found:
                found.append(middle)
        if not found:
            raise StackError(f"{name}: no {polarity} touches Z")
        middles[stack] = found
    return middles


def check_stack(cell):
    text = Path(cell.netlist).read_text()
    order = stack_order(text, cell.name, cell.function.enable)
    expected = ARRANGEMENTS[cell.arrangement]
    for stack, role in order.items():
        if role != expected:
            raise StackError(f"{cell.name} is a {cell.arrangement} cell, but its netlist {cell.netlist} has "
                             f"{role} gates next to Z in the {stack.replace('_', '-')} stack: the stack order "
                             f"does not match the cell's name")
    for recorded in RECORD.finditer(text):
        if recorded.group(1) == cell.name and (recorded.group(2), recorded.group(3)) != \
                (order["pull_up"], order["pull_down"]):
            raise StackError(f"{cell.netlist} records {recorded.group(2)} and {recorded.group(3)} next to Z, "
                             f"but its devices put {order['pull_up']} and {order['pull_down']} there")
    return order
