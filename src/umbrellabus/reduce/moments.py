from dataclasses import dataclass

import numpy

from ..cells import CellError

# the moments that the forms use, from the zeroth to the fourth
ORDER = 4


class ReduceError(CellError):
    pass


@dataclass
class Tree:
    # the nodes from the root outwards, each after its parent
    net: str
    root: str
    nodes: list
    parent: list
    resistance: numpy.ndarray
    capacitance: numpy.ndarray
    pins: list

    def index(self, node):
        try:
            return self.nodes.index(node)
        except ValueError:
            raise ReduceError(f"{self.net} has no node {node}") from None

    @property
    def total(self):
        return float(self.capacitance.sum())

    def path_resistance(self, node):
        index, total = self.index(node), 0.0
        while index:
            total += self.resistance[index]
            index = self.parent[index]
        return total


def tree(net, root, loads):
    # the network seen from the root pin, with every other pin's load capacitance on its node
    if root not in net.pins:
        raise ReduceError(f"{net.name} has no pin {root} to drive it from")
    links = {}
    for number, (first, second, value) in enumerate(net.resistors):
        if first == second:
            raise ReduceError(f"{net.name}: a resistor with both ends at {first}")
        if not value > 0:
            raise ReduceError(f"{net.name}: a resistor of {value:g} ohm between {first} and {second}")
        links.setdefault(first, []).append((number, second, value))
        links.setdefault(second, []).append((number, first, value))

    # breadth first from the root, refusing any resistor that closes a loop
    order, parent, resistance, through = [root], {root: None}, {root: 0.0}, {root: None}
    head = 0
    while head < len(order):
        node = order[head]
        head += 1
        for number, other, value in links.get(node, ()):
            if number == through[node]:
                continue
            if other in parent:
                raise ReduceError(f"{net.name} is not a tree: the resistor between {node} and {other} closes a loop, "
                                  f"and its moments are traced along the paths of a tree")
            parent[other], resistance[other], through[other] = node, value, number
            order.append(other)
    unreached = sorted(net.nodes() - set(order))
    if unreached:
        raise ReduceError(f"{net.name}: {unreached[0]} is not joined to {root}")

    capacitance = dict.fromkeys(order, 0.0)
    for node, value in net.capacitors:
        if value < 0:
            raise ReduceError(f"{net.name}: a capacitor of {value:g} F on {node}")
        capacitance[node] += value
    pins = sorted(pin for pin in net.pins if pin != root)
    for pin in pins:
        if pin not in loads:
            raise ReduceError(f"no load capacitance is known for the pin {pin} of {net.name}")
        capacitance[pin] += loads[pin]
    position = {node: index for index, node in enumerate(order)}
    return Tree(net.name, root, order, [None if parent[node] is None else position[parent[node]] for node in order],
                numpy.array([resistance[node] for node in order]), numpy.array([capacitance[node] for node in order]),
                pins)


def transfer(tree, order=ORDER):
    # m[j][i], the j-th moment of the voltage at node i over the voltage at the root, traced along the paths
    count = len(tree.nodes)
    moments = numpy.zeros((order + 1, count))
    moments[0] = 1.0
    for power in range(1, order + 1):
        # the charge that each subtree holds at the last order, summed from the leaves in
        downstream = tree.capacitance * moments[power - 1]
        for index in range(count - 1, 0, -1):
            downstream[tree.parent[index]] += downstream[index]
        for index in range(1, count):
            moments[power, index] = (moments[power, tree.parent[index]]
                                     - tree.resistance[index] * downstream[index])
    return moments


def admittance(tree, moments):
    # y[k] of the driving-point admittance Y(s) = y1 s + y2 s^2 + ..., with y[0] = 0
    found = numpy.zeros(len(moments) + 1)
    for power in range(len(moments)):
        found[power + 1] = float(tree.capacitance @ moments[power])
    return found


def matrices(tree):
    # the conductance and capacitance matrices of every node but the root, and the root's conductance into them
    count = len(tree.nodes) - 1
    conductance = numpy.zeros((count, count))
    source = numpy.zeros(count)
    for index in range(1, len(tree.nodes)):
        value = 1.0 / tree.resistance[index]
        row = index - 1
        conductance[row, row] += value
        up = tree.parent[index]
        if up == 0:
            source[row] += value
        else:
            conductance[up - 1, up - 1] += value
            conductance[row, up - 1] -= value
            conductance[up - 1, row] -= value
    return conductance, numpy.diag(tree.capacitance[1:]), source
