import math
from dataclasses import dataclass

from .designs import StrapError
from .extract import Network

# the rule's figures, which umbrellabus piece-rule derives from the release library in ngspice
FRACTION = 0.125
STRONGEST = 715.0
WEAKEST = 21500.0


@dataclass(frozen=True)
class Rule:
    fraction: float = FRACTION
    strongest: float = STRONGEST

    @property
    def largest(self):
        # the most resistance that one piece of wire may carry
        return self.fraction * self.strongest


@dataclass(frozen=True)
class Segment:
    ohms: float
    length: float
    start: tuple
    end: tuple


def pieces_of(ohms, largest, finer=1):
    if largest <= 0:
        raise StrapError(f"a piece of {largest:g} ohm cannot divide a wire")
    return max(1, math.ceil(ohms / largest * (1 - 1e-12))) * finer


def wire_length(division):
    return sum(piece.length for piece in division.pieces if piece.width is not None)


def stretch_capacitance(network, divisions):
    # a node's capacitance goes to its resistors' stretches in proportion to their wire, and stays on a node
    # that no wire reaches
    reach = {}
    for index, division in enumerate(divisions):
        for node in (division.first, division.second):
            reach.setdefault(node, []).append((index, wire_length(division)))
    stretches = [0.0] * len(divisions)
    kept = {}
    for node, value in network.capacitors:
        found = reach.get(node, [])
        total = sum(length for _, length in found)
        if total <= 0:
            kept[node] = kept.get(node, 0.0) + value
            continue
        for index, length in found:
            stretches[index] += value * length / total
    return stretches, kept


def between(start, end, fraction):
    return tuple(a + (b - a) * fraction for a, b in zip(start, end))


def segments(division, ohms, largest, finer=1):
    # the resistor in drawn order, each wire piece cut into equal segments and each run of contacts one segment
    # of no length
    found, lumped = [], 0.0
    for piece, value in zip(division.pieces, ohms):
        if piece.width is None:
            lumped += value
            continue
        if lumped:
            found.append(Segment(lumped, 0.0, piece.start, piece.start))
            lumped = 0.0
        count = pieces_of(value, largest, finer)
        for step in range(count):
            found.append(Segment(value / count, piece.length / count, between(piece.start, piece.end, step / count),
                                 between(piece.start, piece.end, (step + 1) / count)))
    if lumped:
        place = found[-1].end if found else None
        found.append(Segment(lumped, 0.0, place, place))
    return found


def divide(network, divisions, ohms, rule=Rule(), finer=1):
    # ohms gives each division's pieces their resistance at the network's temperature
    if len(ohms) != len(divisions):
        raise StrapError(f"{network.net}: {len(ohms)} sets of values for {len(divisions)} resistors")
    stretches, capacitance = stretch_capacitance(network, divisions)
    resistors, places = [], {}
    for number, (division, values, stretch) in enumerate(zip(divisions, ohms, stretches), start=1):
        chain = segments(division, values, rule.largest, finer)
        length = sum(segment.length for segment in chain)
        if length <= 0:
            capacitance[division.first] = capacitance.get(division.first, 0.0) + stretch
        density = stretch / length if length > 0 else 0.0

        # new nodes are named after their resistor, so that no two resistors share one
        nodes = [division.first]
        for index, segment in enumerate(chain[:-1], start=1):
            node = f"{network.net}~{number}~{index}"
            places[node] = segment.end
            nodes.append(node)
        nodes.append(division.second)
        for index, segment in enumerate(chain):
            resistors.append((nodes[index], nodes[index + 1], segment.ohms))
            for node in nodes[index:index + 2]:
                capacitance[node] = capacitance.get(node, 0.0) + density * segment.length / 2
    kept = {node: place for node, place in network.nodes.items() if node not in network.pins}
    used = {node for first, second, _ in resistors for node in (first, second)}
    for node in used - set(network.pins) - set(kept) - set(places):
        raise StrapError(f"{network.net}: the node {node} has no position")
    positions = {node: place for node, place in {**kept, **places}.items() if node in used}
    return Network(network.net, dict(network.pins), positions, resistors,
                   sorted((node, value) for node, value in capacitance.items() if value > 0))


def largest_piece(net, rule=Rule()):
    # the written network's largest resistor against the rule
    if not net.resistors:
        raise StrapError(f"{net.name}: no resistor to hold to the rule")
    first, second, value = max(net.resistors, key=lambda resistor: resistor[2])
    return first, second, value, value <= rule.largest
