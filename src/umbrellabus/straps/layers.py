from dataclasses import dataclass, field, replace

from . import layout, techlef
from .designs import StrapError
from .spef import NOMINAL

# Magic's arithmetic of a piece may differ from its centreline by a via's edge or a corner square
TOLERANCE = 0.01
SLACK = 0.5
SHEETS = ("metal1", "metal2", "locali")
# two nodes closer along the strap than half the SPEF's last printed digit stand at one place
SAME_PLACE = 0.0005
RECEIVER_PIN = "r:A"


@dataclass(frozen=True)
class Piece:
    layer: str
    width: float
    length: float
    ohms: float
    # the ends of a sheet piece in um, in the order that its resistor runs
    start: tuple = field(default=None, compare=False)
    end: tuple = field(default=None, compare=False)

    def reversed(self):
        return replace(self, start=self.end, end=self.start)


@dataclass(frozen=True)
class Division:
    first: str
    second: str
    magic: float
    pieces: tuple
    estimate: float

    def shares(self):
        # each piece's part of Magic's value, the difference from the estimate spread in proportion
        return [(piece, piece.ohms * self.magic / self.estimate) for piece in self.pieces]


def magic_values(technology):
    # Magic's sheet and contact resistances, which the technology LEF states with the same values
    values = {layer: technology.routing(techlef.LAYERS[layer][0]).rpersq for layer in SHEETS}
    values.update({layer: technology.cut(name).resistance for layer, name in techlef.CUTS.items()})
    return values


def valued(layer, length, width, magic):
    return contact(layer, magic) if width is None else sheet(layer, length, width, magic)


def sheet(layer, length, width, magic):
    if layer not in magic:
        raise StrapError(f"no sheet resistance is known for {layer}")
    return Piece(layer, width, length, magic[layer] * length / width)


def contact(layer, magic):
    if layer not in magic:
        raise StrapError(f"no contact resistance is known for {layer}")
    return Piece(layer, None, None, magic[layer])


class Geometry:
    def __init__(self, plan):
        if plan.strap is None:
            raise StrapError(f"{plan.design.name}: the plan has no strap")
        self.plan = plan
        self.strap = plan.strap
        self.layer = plan.strap.layer
        self.width = (plan.strap.y1 - plan.strap.y0) / 1000
        self.centre = (plan.strap.y0 + plan.strap.y1) / 2000
        self.low = plan.strap.y0 / 1000
        self.high = plan.strap.y1 / 1000

    def locate(self, node, network):
        # a pin stands at the foot of its via stack, any other node on the strap
        if node in network.pins:
            instance = node.split(":", 1)[0]
            if instance not in self.plan.vias:
                raise StrapError(f"{self.plan.design.name}: no via stack is planned for {node}")
            x, y = self.plan.vias[instance]
            return "pin", x / 1000, y / 1000
        if node not in network.nodes:
            raise StrapError(f"{self.plan.design.name}: {node} has no position")
        x, y = network.nodes[node]
        if not self.low - 0.01 <= y <= self.high + 0.01:
            raise StrapError(f"{self.plan.design.name}: {node} at ({x:.3f}, {y:.3f}) um lies off the strap, "
                             f"where the division by layer expects no node")
        return "strap", x, y

    def column(self, x):
        for name, (column_x, _) in self.plan.vias.items():
            if abs(x - column_x / 1000) <= 0.05:
                return name
        return None

    def stack(self, node, foot):
        # the drawn stack from a pin up to the strap as (layer, length, width), the strap's own via left out
        pieces = [("mcon", None, None)] if node == RECEIVER_PIN else []
        pieces.append(("via1", None, None))
        pieces.append(("metal2", self.centre - foot, layout.STUB / 1000))
        return pieces

    def climb(self, node, x, foot, magic):
        # the pieces from a pin's foot up to the strap's centre line, in drawn order
        found = []
        for layer, length, width in self.stack(node, foot):
            piece = valued(layer, length, width, magic)
            found.append(piece if width is None else replace(piece, start=(x, foot), end=(x, self.centre)))
        return found

    def divide(self, first, second, value, network, magic):
        # the pieces run in drawn order from the first node to the second
        ends = [(node, self.locate(node, network)) for node in (first, second)]
        (_, (first_kind, first_x, first_y)), (_, (second_kind, second_x, second_y)) = ends
        head = self.climb(first, first_x, first_y, magic) if first_kind == "pin" else []
        tail = ([piece.reversed() for piece in reversed(self.climb(second, second_x, second_y, magic))]
                if second_kind == "pin" else [])
        span = []
        if abs(first_x - second_x) > SAME_PLACE:
            span = [replace(sheet(self.layer, abs(first_x - second_x), self.width, magic),
                            start=(first_x, self.centre), end=(second_x, self.centre))]

        # a metal1 strap meets each stub through a via that a resistor may or may not hold, at most one
        # a via column that the resistor touches
        columns = []
        if self.layer == "metal1":
            for _, (_, x, _) in ends:
                column = self.column(x)
                if column is not None and column not in columns:
                    columns.append(column)
        best = None
        for count in range(len(columns) + 1):
            vias = [contact("via1", magic) for _ in range(count)]
            near = vias[:1] if count and self.column(first_x) is not None else []
            pieces = tuple(head + near + span + vias[len(near):] + tail)
            estimate = sum(piece.ohms for piece in pieces)
            if not pieces:
                continue
            if best is None or abs(value - estimate) < abs(value - best.estimate):
                best = Division(first, second, value, pieces, estimate)
        if best is None or abs(value - best.estimate) > TOLERANCE * value + SLACK:
            estimate = "nothing" if best is None else f"{best.estimate:.3f} ohm"
            raise StrapError(f"{self.plan.design.name}: the resistor {first} to {second} of {value:.3f} ohm "
                             f"matches no drawn path, the nearest {estimate}")
        return best


def divide(network, plan, magic):
    geometry = Geometry(plan)
    return [geometry.divide(first, second, value, network, magic) for first, second, value in network.resistors]


def factor(piece, laws, temperature, magic):
    # the kit's model over Magic's value for one piece
    if piece.layer not in laws:
        raise StrapError(f"no resistor model is known for the layer {piece.layer}")
    law = laws[piece.layer]
    if piece.width is None:
        if not law.contact:
            raise StrapError(f"{piece.layer} is a contact in Magic but {law.model} is a sheet resistor")
        return law.resistance(temperature) / magic[piece.layer]
    if law.contact:
        raise StrapError(f"{piece.layer} is a sheet in Magic but {law.model} is a contact resistor")
    return law.resistance(temperature, 1.0, piece.width) / (magic[piece.layer] / piece.width)


def values(division, laws, temperature, magic):
    # each piece's resistance, Magic's share at the nominal temperature or scaled by its law
    if temperature == NOMINAL:
        return [share for _, share in division.shares()]
    return [share * factor(piece, laws, temperature, magic) for piece, share in division.shares()]


def at_temperature(divisions, laws, temperature, magic):
    return [(division.first, division.second, sum(values(division, laws, temperature, magic)))
            for division in divisions]


def drawn_path(plan):
    # the pieces from the first driver's via to the receiver's, as drawn
    geometry = Geometry(plan)
    if "d1" not in plan.vias or "r" not in plan.vias:
        raise StrapError(f"{plan.design.name}: the plan has no first driver or receiver via")
    path = []
    for node in ("d1:Z", RECEIVER_PIN):
        path += geometry.stack(node, plan.vias[node.split(":", 1)[0]][1] / 1000)
        if geometry.layer == "metal1":
            path.append(("via1", None, None))
    path.append((geometry.layer, abs(plan.vias["r"][0] - plan.vias["d1"][0]) / 1000, geometry.width))
    return path
