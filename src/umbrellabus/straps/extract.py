import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from .. import draw
from .designs import BUS, StrapError

TEMPLATE = Path("layout/strap_rc.tcl")
SHAPES_TEMPLATE = Path("layout/strap_shapes.tcl")
RAILS = ("VPWR", "VGND")
SCALE = re.compile(r"^scale\s+\S+\s+\S+\s+(\S+)\s*$", re.MULTILINE)
RNODE = re.compile(r'^rnode\s+"([^"]+)"\s+\S+\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+\S+\s*$')


@dataclass
class Outline:
    instance: str
    pin: str
    x0: float
    y0: float
    x1: float
    y1: float

    def holds(self, x, y):
        return self.x0 < x < self.x1 and self.y0 < y < self.y1


@dataclass
class Network:
    net: str
    pins: dict = field(default_factory=dict)
    nodes: dict = field(default_factory=dict)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)

    def total_capacitance(self):
        return sum(value for _, value in self.capacitors)


@dataclass
class Device:
    model: str
    x: float
    y: float
    gate: str
    terminals: list


@dataclass
class Flat:
    resistors: list
    positions: dict
    weights: dict
    ground: dict
    coupling: dict
    floating: list
    devices: list = field(default_factory=list)


def base(node):
    return node.split(".", 1)[0]


def quoted(line, count, where):
    found = re.findall(r'"([^"]+)"', line)
    if len(found) != count:
        raise StrapError(f"{where}: cannot read '{line}'")
    return found


def last_number(line, where):
    try:
        return float(line.rsplit(None, 1)[1])
    except (IndexError, ValueError):
        raise StrapError(f"{where}: cannot read '{line}'") from None


def read_flat(ext_path, resist_path, spice_path):
    paths = [Path(ext_path), Path(resist_path), Path(spice_path)]
    for path in paths:
        if not path.is_file():
            raise StrapError(f"no Magic extraction output at {path}")
    ext_path, resist_path, spice_path = paths

    # node records and resistors
    text = resist_path.read_text()
    scale = SCALE.search(text)
    if not scale:
        raise StrapError(f"{resist_path} has no scale line")
    unit = float(scale.group(1)) / 1e8
    positions, weights, resistors, devices = {}, {}, [], []
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{resist_path}:{number}"
        if line.startswith("rnode"):
            found = RNODE.match(line)
            if not found:
                raise StrapError(f"{where}: cannot read '{line}'")
            name = found.group(1)
            positions[name] = (int(found.group(3)) * unit, int(found.group(4)) * unit)
            weights[name] = weights.get(name, 0.0) + float(found.group(2))
        elif line.startswith("resist"):
            first, second = quoted(line, 2, where)
            resistors.append((first, second, last_number(line, where)))
        elif line.startswith("device"):
            fields = line.split()
            names = re.findall(r'"([^"]+)"', line)
            try:
                x, y = int(fields[3]) * unit, int(fields[4]) * unit
            except (IndexError, ValueError):
                raise StrapError(f"{where}: cannot read '{line}'") from None
            if len(names) < 2:
                raise StrapError(f"{where}: cannot read '{line}'")
            devices.append(Device(fields[2], x, y, names[1], names[2:]))

    # each net's capacitance to the substrate and to the other nets, in attofarads
    ground, coupling = {}, {}
    for number, line in enumerate(ext_path.read_text().splitlines(), start=1):
        where = f"{ext_path}:{number}"
        if line.startswith("node "):
            name = quoted(line, 1, where)[0]
            try:
                ground[name] = float(line.split('"', 2)[2].split()[1]) * 1e-18
            except (IndexError, ValueError):
                raise StrapError(f"{where}: cannot read '{line}'") from None
        elif line.startswith("cap "):
            pair = tuple(quoted(line, 2, where))
            coupling[pair] = coupling.get(pair, 0.0) + last_number(line, where) * 1e-18

    floating = [line for line in spice_path.read_text().splitlines() if "FLOATING" in line]
    return Flat(resistors, positions, weights, ground, coupling, floating, devices)


def own_capacitance(spice_path, pin):
    # a pin's capacitance to the rails and wells in a cell's own extracted netlist
    spice_path = Path(spice_path)
    if not spice_path.is_file():
        raise StrapError(f"no extracted netlist at {spice_path}")
    total, found = 0.0, False
    for number, line in enumerate(spice_path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) != 4:
            raise StrapError(f"{spice_path}:{number}: cannot read '{line}'")
        nets = [node.split("__", 1)[0] for node in fields[1:3]]
        if pin not in nets:
            continue
        found = True
        other = nets[1] if nets[0] == pin else nets[0]
        if other in ("VPWR", "VPB", "VGND", "VNB"):
            try:
                total += float(fields[3])
            except ValueError:
                raise StrapError(f"{spice_path}:{number}: cannot read '{line}'") from None
    if not found:
        raise StrapError(f"{spice_path} has no capacitor on {pin}")
    return total


def share(flat, resistors, total):
    # Magic's node records weigh each node by the wiring it stands for; a label's negative weight is a correction
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)})
    weights = {node: flat.weights.get(node, 0.0) for node in nodes}
    positive = sum(weight for weight in weights.values() if weight > 0)
    if positive <= 0:
        raise StrapError("Magic's node records give the net no capacitance")
    return {node: total * weight / positive for node, weight in weights.items() if weight > 0}


def net_capacitance(flat, net=BUS):
    if net not in flat.ground:
        raise StrapError(f"Magic extracted no net {net}")
    return flat.ground[net] + sum(value for pair, value in flat.coupling.items() if net in pair)


def cut(flat, outlines, cells, net=BUS):
    # keep the net's wiring outside every outline, and make each entry into a cell that instance's pin
    if flat.floating:
        raise StrapError(f"Magic marks {len(flat.floating)} capacitors floating, the first '{flat.floating[0]}'")
    if net not in flat.ground:
        raise StrapError(f"Magic extracted no net {net}")
    network = Network(net)
    for outline in outlines:
        network.pins[f"{outline.instance}:{outline.pin}"] = outline
    labels = {f"{outline.instance}.{outline.pin}": outline for outline in outlines}

    def ours(node):
        return base(node) == net or node in labels

    def outline_of(node):
        if node in labels:
            return labels[node]
        if node not in flat.positions:
            raise StrapError(f"{node} of {net} has no position in Magic's node records")
        x, y = flat.positions[node]
        for outline in outlines:
            if outline.holds(x, y):
                return outline
        return None

    resistors = [resistor for resistor in flat.resistors if ours(resistor[0]) or ours(resistor[1])]
    if not resistors:
        raise StrapError(f"Magic extracted no resistor on {net}")
    for a, b, _ in resistors:
        if not (ours(a) and ours(b)):
            raise StrapError(f"a resistor joins {a} and {b} across nets")

    # the first node inside an outline is where the wiring enters that cell
    entries = {}
    for a, b, _ in resistors:
        for node, other in ((a, b), (b, a)):
            inside = outline_of(node)
            if inside is not None and outline_of(other) is None:
                entries[node] = f"{inside.instance}:{inside.pin}"

    def kept(node):
        if node in entries:
            return entries[node]
        if outline_of(node) is None:
            return node
        return None

    for a, b, value in resistors:
        first, second = kept(a), kept(b)
        if first is None or second is None:
            continue
        if first == second:
            raise StrapError(f"a resistor of {net} has both ends at {first}")
        network.resistors.append((first, second, value))

    # the net's capacitance to the substrate and the rails, shared over its nodes as Magic's records share it
    # Magic weighs its nodes by all their coupling, which inside a cell is mostly to the cell's own nets, so the
    # share inside is taken from the cells' own netlists and the rest spread over the kept nodes by weight
    held = flat.ground[net]
    for (first, second), value in flat.coupling.items():
        if net in (first, second) and (second if first == net else first) in RAILS:
            held += value
    if cells > held:
        raise StrapError(f"the cells hold {cells * 1e15:.3f} fF of {net}, more than the "
                         f"{held * 1e15:.3f} fF that Magic extracts")
    weights = {}
    for node in sorted({node for a, b, _ in resistors for node in (a, b)}):
        name = kept(node)
        if name is not None and flat.weights.get(node, 0.0) > 0:
            weights[name] = weights.get(name, 0.0) + flat.weights[node]
    total_weight = sum(weights.values())
    if total_weight <= 0:
        raise StrapError(f"Magic's node records give the wiring of {net} outside the cells no weight")
    shares = {name: (held - cells) * weight / total_weight for name, weight in weights.items()}
    network.capacitors = sorted(shares.items())

    used = {node for a, b, _ in network.resistors for node in (a, b)}
    for pin in network.pins:
        if pin not in used:
            raise StrapError(f"{pin} has no node on {net}: no wiring of {net} enters its cell")
    for node in sorted(used | set(shares)):
        if node not in network.pins:
            network.nodes[node] = flat.positions[node]
    return network


def extraction(gds, design, folder, rcfile, template, stem, outputs, magic="magic", **fields):
    # one Magic script in batch, its old outputs removed first so that a failed run leaves none behind
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which(magic) is None:
        raise StrapError(f"{magic} is not on the PATH")
    gds = Path(gds)
    if not gds.is_file():
        raise StrapError(f"no GDS of {design} at {gds}")
    if not template.is_file():
        raise StrapError(f"no extraction template at {template}")
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    tcl = folder / f"{stem}.tcl"
    tcl.write_text(Template(template.read_text()).substitute(gds=gds.resolve(), design=design, **fields))
    run = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(tcl.resolve())],
                         cwd=folder, capture_output=True, text=True, timeout=1800)
    log = folder / f"{stem}.log"
    log.write_text(run.stdout + run.stderr)
    check_log(run.stdout + run.stderr, run.returncode, log)
    return folder


def run(gds, design, folder, rcfile, magic="magic", template=TEMPLATE):
    flat = "flat"
    outputs = [f"{flat}{suffix}" for suffix in (".spice", ".res.ext", ".ext", ".sim", ".nodes")]
    folder = extraction(gds, design, folder, rcfile, template, "rc", outputs, magic, flat=flat)
    return read_flat(folder / f"{flat}.ext", folder / f"{flat}.res.ext", folder / f"{flat}.spice")


def check_log(text, returncode, log):
    if returncode != 0:
        raise StrapError(f"Magic exited with {returncode}, see {log}")
    for line in text.splitlines():
        if line.startswith("Error"):
            raise StrapError(f"Magic reported '{line.strip()}', see {log}")
    if "umbrellabus extracted" not in text:
        raise StrapError(f"Magic stopped before the end of the extraction, see {log}")


def shapes(gds, design, folder, rcfile, magic="magic", template=SHAPES_TEMPLATE, net=BUS, rails=()):
    # the net's capacitance in Magic's extraction of the design's own shapes, its cells and any given rails out
    erase = []
    for rail in rails:
        erase += [f"box {draw.um(rail.x0)} {draw.um(rail.y0)} {draw.um(rail.x1)} {draw.um(rail.y1)}",
                  "erase metal1", "erase labels"]
    stem = "own" if rails else "shapes"
    folder = extraction(gds, design, folder, rcfile, template, stem, [f"{design}.ext"], magic,
                        erase="\n".join(erase))
    return ext_capacitance(folder / f"{design}.ext", net)


def ext_capacitance(path, net=BUS):
    path = Path(path)
    if not path.is_file():
        raise StrapError(f"no Magic extraction at {path}")
    total, found = 0.0, False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path}:{number}"
        if line.startswith("node "):
            if quoted(line, 1, where)[0] == net:
                found = True
                try:
                    total += float(line.split('"', 2)[2].split()[1]) * 1e-18
                except (IndexError, ValueError):
                    raise StrapError(f"{where}: cannot read '{line}'") from None
        elif line.startswith("cap ") and net in quoted(line, 2, where):
            total += last_number(line, where) * 1e-18
    if not found:
        raise StrapError(f"{path} has no net {net}")
    return total
