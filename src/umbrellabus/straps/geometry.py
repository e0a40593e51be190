from dataclasses import dataclass

import numpy

from .. import spice
from . import laws as lawsmod
from . import layers, spef, techlef
from .designs import BUS, StrapError

RESISTANCE_LIMIT = 0.03
CAPACITANCE_LIMIT = 0.10
DECK = "straps/resistance.sp"
NEAR = "d1:Z"
FAR = layers.RECEIVER_PIN


@dataclass(frozen=True)
class ResistanceRow:
    design: str
    temperature: float
    magic: float
    spef: float
    model: float

    @property
    def error(self):
        return (self.spef - self.model) / self.model

    @property
    def passed(self):
        return abs(self.error) <= RESISTANCE_LIMIT


@dataclass(frozen=True)
class CapacitanceRow:
    design: str
    own: float
    lef: float
    context: float

    @property
    def error(self):
        return (self.own - self.lef) / self.lef

    @property
    def passed(self):
        return abs(self.error) <= CAPACITANCE_LIMIT


# network arithmetic

def matrix(net, ground):
    # conductances among the net's nodes with the ground node taken out
    nodes = sorted(net.nodes() - {ground})
    index = {node: position for position, node in enumerate(nodes)}
    if ground not in net.nodes():
        raise StrapError(f"{net.name} has no node {ground}")
    conductance = numpy.zeros((len(nodes), len(nodes)))
    for first, second, value in net.resistors:
        if value <= 0:
            raise StrapError(f"{net.name}: a resistor of {value} ohm between {first} and {second}")
        for node, other in ((first, second), (second, first)):
            if node in index:
                conductance[index[node], index[node]] += 1 / value
                if other in index:
                    conductance[index[node], index[other]] -= 1 / value
    return nodes, index, conductance


def solve(conductance, vector, name):
    try:
        return numpy.linalg.solve(conductance, vector)
    except numpy.linalg.LinAlgError:
        raise StrapError(f"{name}: the resistors do not join every node to the source") from None


def resistance(net, first, second):
    # between two nodes, by a unit current into the first with the second grounded
    nodes, index, conductance = matrix(net, second)
    if first not in index:
        raise StrapError(f"{net.name} has no node {first}")
    current = numpy.zeros(len(nodes))
    current[index[first]] = 1.0
    return float(solve(conductance, current, net.name)[index[first]])


def elmore(net, source, sink):
    # the first moment at the sink for a step at the source, over the net's own capacitors
    nodes, index, conductance = matrix(net, source)
    if sink not in index:
        raise StrapError(f"{net.name} has no node {sink}")
    charge = numpy.zeros(len(nodes))
    for node, value in net.capacitors:
        if node in index:
            charge[index[node]] += value
    return float(solve(conductance, charge, net.name)[index[sink]])


# kit models in ngspice

def elements(path, kit_laws):
    lines, node = [], "foot"
    for number, (layer, length, width) in enumerate(path, start=1):
        law = lawsmod.layer_law(kit_laws, layer)
        following = f"n{number}"
        size = "" if law.contact else f" w={spice.number(width)} l={spice.number(length)}"
        lines.append(f"r{number} {node} {following} {law.model}{size}")
        node = following
    return lines, node


def measure_name(temperature):
    return f"resistance_{spef.tag(temperature)}"


def deck(name, plan, kit_laws, temperatures, models):
    lines, last = elements(layers.drawn_path(plan), kit_laws)
    steps = []
    for temperature in temperatures:
        steps += [f"option temp={temperature:g}", "op", f"let {measure_name(temperature)} = 1/i(vsense)",
                  f"print {measure_name(temperature)}"]
    text = spice.render(DECK, title=f"* strap resistance of {name} in the kit's resistor models",
                        models="\n".join(models), elements="\n".join(lines), last=last, steps="\n".join(steps))
    return spice.Deck(f"{name}_resistance", text, [measure_name(temperature) for temperature in temperatures])


def model_resistances(decks, root, jobs=None):
    outcomes = spice.run_all(decks, root, jobs=jobs)
    found, failures = {}, []
    for item, outcome in zip(decks, outcomes):
        if isinstance(outcome, spice.SpiceError):
            failures.append(str(outcome))
        else:
            found[item.name] = outcome
    if failures:
        raise StrapError(f"{len(failures)} resistance runs failed, the first: {failures[0]}")
    return found


# capacitance of the own shapes

def own_shapes(plan):
    rails = [port.shape for port in plan.ports if port.name in ("VPWR", "VGND")]
    if len(rails) != 2:
        raise StrapError(f"{plan.design.name}: the plan has {len(rails)} rails, not two")
    return [shape for shape in plan.shapes if shape not in rails], rails


def lef_capacitance(plan, technology):
    shapes, _ = own_shapes(plan)
    return techlef.capacitance(shapes, technology)


# report

def text(resistances, capacitances, delays, command):
    lines = [f"strap resistance from d1:Z to r:A against the kit's resistor models in ngspice ({command}), "
             f"limit {RESISTANCE_LIMIT * 100:g} percent",
             f"{'design':34} {'temp C':>6} {'Magic ohm':>10} {'SPEF ohm':>10} {'model ohm':>10} {'error %':>7} "
             f"verdict"]
    for row in resistances:
        lines.append(f"{row.design:34} {row.temperature:6g} {row.magic:10.3f} {row.spef:10.3f} {row.model:10.3f} "
                     f"{row.error * 100:7.3f} {'pass' if row.passed else 'MISS'}")
    lines += ["", f"capacitance of each strap's own shapes in Magic against the technology LEF, limit "
                  f"{CAPACITANCE_LIMIT * 100:g} percent, and the SPEF's wiring in the design",
              f"{'design':34} {'own fF':>9} {'LEF fF':>9} {'error %':>7} {'SPEF fF':>9} verdict"]
    for row in capacitances:
        lines.append(f"{row.design:34} {row.own * 1e15:9.3f} {row.lef * 1e15:9.3f} {row.error * 100:7.3f} "
                     f"{row.context * 1e15:9.3f} {'pass' if row.passed else 'MISS'}")
    lines += ["", f"Elmore delay of {BUS} at r:A for a step at d1:Z, over the SPEF's capacitors",
              f"{'design':34} {'temp C':>6} {'R ohm':>10} {'C fF':>9} {'Elmore ps':>10}"]
    for design, temperature, total, capacitance, delay in delays:
        lines.append(f"{design:34} {temperature:6g} {total:10.3f} {capacitance * 1e15:9.3f} {delay * 1e12:10.3f}")
    return "\n".join(lines) + "\n"
