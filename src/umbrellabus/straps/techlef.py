import re
from bisect import bisect_left
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from .designs import StrapError

LAYERS = {
    "metal1": ("met1",),
    "metal2": ("met2",),
    "locali": ("li1",),
    "mcon": ("li1", "met1"),
    "via1": ("met1", "met2"),
}
CUTS = {"mcon": "mcon", "via1": "via"}
UNITS = {"CAPACITANCE": ("PICOFARADS", 1e-12), "RESISTANCE": ("OHMS", 1.0)}
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
TOKEN = re.compile(r'"[^"]*"|;|[^\s;]+')
NM_PER_UM = 1000


@dataclass(frozen=True)
class Routing:
    name: str
    rpersq: float
    cpersqdist: float
    edge: float


@dataclass(frozen=True)
class Cut:
    name: str
    resistance: float


class LayerCapacitance(NamedTuple):
    area: float
    perimeter: float
    capacitance: float


@dataclass
class TechLef:
    path: Path
    types: dict
    routings: dict
    cuts: dict

    def require(self, name, kind):
        if name not in self.types:
            raise StrapError(f"the technology LEF {self.path} has no layer {name}")
        if self.types[name] != kind:
            raise StrapError(f"the technology LEF makes {name} a {self.types[name]} layer, not {kind}")

    def routing(self, name):
        self.require(name, "ROUTING")
        routing = self.routings[name]
        for field, statement in (("cpersqdist", "CAPACITANCE CPERSQDIST"), ("edge", "EDGECAPACITANCE"),
                                 ("rpersq", "RESISTANCE RPERSQ")):
            if getattr(routing, field) is None:
                raise StrapError(f"the technology LEF gives {name} no {statement}")
        return routing

    def cut(self, name):
        self.require(name, "CUT")
        cut = self.cuts[name]
        if cut.resistance is None:
            raise StrapError(f"the technology LEF gives {name} no RESISTANCE")
        return cut


# reading

def value(path, where, text):
    if not NUMBER.fullmatch(text):
        raise StrapError(f"{path}: {where} has {text}, not a number")
    number = float(text)
    if number < 0:
        raise StrapError(f"{path}: {where} is negative ({text})")
    return number


def blocks(path, text):
    found, block = [], None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        opens = words == ["UNITS"] or (len(words) == 2 and words[0] == "LAYER")
        if block is None:
            if opens:
                block = (words[0], words[-1], number, [])
            continue
        kind, name, start, body = block
        if words == ["END", name]:
            found.append((kind, name, statements(path, f"{kind} {name}", body)))
            block = None
        elif opens or words[:1] == ["END"]:
            raise StrapError(f"{path}:{start}: {kind} {name} has no END {name}")
        else:
            body.append(" ".join(words))
    if block is not None:
        raise StrapError(f"{path}:{block[2]}: {block[0]} {block[1]} has no END {block[1]}")
    return found


def statements(path, where, body):
    found, current = [], []
    for token in TOKEN.findall(" ".join(body)):
        if token == ";":
            found.append(current)
            current = []
        else:
            current.append(token)
    if current:
        raise StrapError(f"{path}: {where} ends inside the statement {' '.join(current)}")
    return found


def units(path, lines):
    scale = {}
    for words in lines:
        if words[:1] and words[0] in UNITS:
            unit, factor = UNITS[words[0]]
            if len(words) != 3 or words[1] != unit:
                raise StrapError(f"{path}: UNITS gives {' '.join(words)}, not {words[0]} {unit} n")
            if value(path, f"UNITS {words[0]}", words[2]) <= 0:
                raise StrapError(f"{path}: UNITS {words[0]} has factor {words[2]}")
            # keep the values in the named unit, as the factor sets only the database precision
            scale[words[0]] = factor
    for quantity, (unit, _) in UNITS.items():
        if quantity not in scale:
            raise StrapError(f"{path}: UNITS has no {quantity} {unit} statement")
    return scale


def read_layer(path, name, lines, scale):
    where = f"LAYER {name}"
    found = {}
    for words in lines:
        if not words or words[0] not in ("TYPE", "EDGECAPACITANCE", "CAPACITANCE", "RESISTANCE"):
            continue
        if words[0] == "TYPE" and len(words) == 2:
            key, text = "TYPE", words[1]
        elif words[0] == "EDGECAPACITANCE" and len(words) == 2:
            key, text = "EDGECAPACITANCE", words[1]
        elif words[:2] in (["CAPACITANCE", "CPERSQDIST"], ["RESISTANCE", "RPERSQ"]) and len(words) == 3:
            key, text = words[1], words[2]
        elif words[0] == "RESISTANCE" and len(words) == 2:
            key, text = "RESISTANCE", words[1]
        else:
            raise StrapError(f"{path}: {where} has an unreadable statement {' '.join(words)} ;")
        if key in found:
            raise StrapError(f"{path}: {where} states {key} twice")
        found[key] = text if key == "TYPE" else value(path, f"{where} {' '.join(words[:-1])}", text)

    kind = found.pop("TYPE", None)
    if kind is None:
        raise StrapError(f"{path}: {where} has no TYPE")
    allowed = {"ROUTING": {"CPERSQDIST", "EDGECAPACITANCE", "RPERSQ"}, "CUT": {"RESISTANCE"}}.get(kind, set())
    foreign = sorted(set(found) - allowed)
    if foreign:
        raise StrapError(f"{path}: {where} is a {kind} layer and cannot take {', '.join(foreign)}")

    farad, ohm = scale["CAPACITANCE"], scale["RESISTANCE"]
    scaled = lambda key, factor: None if key not in found else found[key] * factor
    if kind == "ROUTING":
        return kind, Routing(name, scaled("RPERSQ", ohm), scaled("CPERSQDIST", farad),
                             scaled("EDGECAPACITANCE", farad))
    if kind == "CUT":
        return kind, Cut(name, scaled("RESISTANCE", ohm))
    return kind, None


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StrapError(f"cannot read the technology LEF {path}: {error.strerror}") from None

    found = blocks(path, text)
    unit_blocks = [lines for kind, _, lines in found if kind == "UNITS"]
    if len(unit_blocks) != 1:
        raise StrapError(f"{path}: {len(unit_blocks)} UNITS blocks, expected one")
    scale = units(path, unit_blocks[0])

    techlef = TechLef(path, {}, {}, {})
    for kind, name, lines in found:
        if kind != "LAYER":
            continue
        if name in techlef.types:
            raise StrapError(f"{path}: LAYER {name} appears twice")
        layer_type, entry = read_layer(path, name, lines, scale)
        techlef.types[name] = layer_type
        if layer_type == "ROUTING":
            techlef.routings[name] = entry
        elif layer_type == "CUT":
            techlef.cuts[name] = entry
    return techlef


# geometry

def measure(rects):
    boxes = []
    for rect in rects:
        rect = tuple(rect)
        if len(rect) != 4 or not all(isinstance(c, int) for c in rect) or rect[2] <= rect[0] or rect[3] <= rect[1]:
            raise StrapError(f"rectangle {rect} is not an integer nm box with x0 < x1 and y0 < y1")
        boxes.append(rect)
    if not boxes:
        return 0.0, 0.0

    # mark covered grid cells through a difference array
    xs = sorted({x for box in boxes for x in (box[0], box[2])})
    ys = sorted({y for box in boxes for y in (box[1], box[3])})
    cover = [[0] * len(ys) for _ in xs]
    for x0, y0, x1, y1 in boxes:
        i0, i1 = bisect_left(xs, x0), bisect_left(xs, x1)
        j0, j1 = bisect_left(ys, y0), bisect_left(ys, y1)
        cover[i0][j0] += 1
        cover[i1][j0] -= 1
        cover[i0][j1] -= 1
        cover[i1][j1] += 1
    for i in range(len(xs)):
        for j in range(1, len(ys)):
            cover[i][j] += cover[i][j - 1]
    for i in range(1, len(xs)):
        for j in range(len(ys)):
            cover[i][j] += cover[i - 1][j]

    def filled(i, j):
        return 0 <= i < len(xs) - 1 and 0 <= j < len(ys) - 1 and cover[i][j] > 0

    # sum cells and edges between filled and empty
    area = perimeter = 0
    for i in range(len(xs)):
        for j in range(len(ys)):
            width = xs[i + 1] - xs[i] if i + 1 < len(xs) else 0
            height = ys[j + 1] - ys[j] if j + 1 < len(ys) else 0
            if filled(i, j):
                area += width * height
            if filled(i - 1, j) != filled(i, j):
                perimeter += height
            if filled(i, j - 1) != filled(i, j):
                perimeter += width
    return area / NM_PER_UM**2, perimeter / NM_PER_UM


def capacitance(shapes, techlef):
    painted = {}
    for shape in shapes:
        if shape.layer not in LAYERS:
            raise StrapError(f"no technology LEF layer for the Magic layer {shape.layer}; "
                             f"known are {', '.join(LAYERS)}")
        for name in LAYERS[shape.layer]:
            painted.setdefault(name, []).append((shape.x0, shape.y0, shape.x1, shape.y1))
    if not painted:
        raise StrapError("no strap shapes to measure")

    layers = {}
    for name, rects in painted.items():
        routing = techlef.routing(name)
        area, perimeter = measure(rects)
        layers[name] = LayerCapacitance(area, perimeter, area * routing.cpersqdist + perimeter * routing.edge)
    return sum(entry.capacitance for entry in layers.values()), layers
