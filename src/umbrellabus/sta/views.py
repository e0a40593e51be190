import re
from dataclasses import dataclass, field
from pathlib import Path

from ..straps import annotation, spef as spefmod
from ..straps.designs import BUS, RECEIVER, StrapError

LEVELS = ("low", "high")
EDGES = ("rise", "fall")
# the written digits of a Liberty capacitance, seven significant
WRITTEN = 5e-7


class ViewError(StrapError):
    pass


@dataclass(frozen=True)
class View:
    design: str
    corner: str
    active: int
    level: str
    edge: str

    @property
    def name(self):
        return f"{self.design}_{self.corner}_d{self.active}_{self.level}_{self.edge}"


@dataclass
class Written:
    view: View
    verilog: str
    spef: str
    # each parked driver's number against its node and its capacitor in farads
    parked: dict = field(default_factory=dict)


def other(level):
    if level not in LEVELS:
        raise ViewError(f"a parked level of A is low or high, not '{level}'")
    return LEVELS[1 - LEVELS.index(level)]


def liberty_range(liberty, cell, edge):
    group, header = annotation.pin_group(liberty, cell, "Z")
    name = f"{edge}_capacitance_range"
    found = [attribute.value for attribute in group.attributes if attribute.name == name]
    if len(found) != 1:
        raise ViewError(f"{cell}/Z in {Path(liberty).name} has {len(found)} {name} entries, not one")
    bounds = found[0]
    if not isinstance(bounds, list) or len(bounds) != 2:
        raise ViewError(f"the {name} of {cell}/Z in {Path(liberty).name} does not hold two bounds")
    try:
        low, high = (float(value) for value in bounds)
    except (TypeError, ValueError):
        raise ViewError(f"the {name} of {cell}/Z in {Path(liberty).name} is not two numbers") from None
    if low > high:
        raise ViewError(f"the {name} of {cell}/Z in {Path(liberty).name} runs from {low} down to {high}")
    return low, high, header.capacitance_scale


def parked_capacitance(model, bounds, edge, level):
    # the record's value at this level is the range's lower bound where the other level's is larger, else its upper
    if edge not in EDGES:
        raise ViewError(f"an output edge is rise or fall, not '{edge}'")
    levels = model.capacitance["Z"].get("levels")
    if not levels or f"z_a_{level}" not in levels or f"z_a_{other(level)}" not in levels:
        raise ViewError(f"the record of {model.cell} holds no off-state capacitance of Z at A {level}")
    own = levels[f"z_a_{level}"][edge]
    against = levels[f"z_a_{other(level)}"][edge]
    low, high, scale = bounds
    matching = low if own < against else high if own > against else None
    if matching is None:
        if abs(low - high) > WRITTEN * high or abs(own - high) > WRITTEN * high:
            raise ViewError(f"{model.cell}: Z's {edge} capacitance is {own:.7g} at both levels of A, but the "
                            f"written range is ({low:.7g}, {high:.7g})")
        return own * scale
    if abs(own - matching) > WRITTEN * abs(matching):
        bound = "lower" if matching == low and own < against else "upper"
        raise ViewError(f"{model.cell}: Z's {edge} capacitance at A {level} is {own:.7g} in the record, not the "
                        f"written {edge}_capacitance_range's {bound} bound {matching:.7g}")
    return own * scale


def verilog(design, active):
    enable = f"{design.enable}{active}"
    lines = [f"module {design.name} (A{active}, {enable}, X);", f"  input A{active};", f"  input {enable};",
             "  output X;", f"  wire {BUS};",
             f"  {design.cell} d{active} (.A(A{active}), .{design.enable}({enable}), .Z({BUS}));",
             f"  {RECEIVER} r (.A({BUS}), .X(X));", "endmodule"]
    return "\n".join(lines) + "\n"


def _internal(net):
    pattern = re.compile(rf"^{re.escape(net.name)}:(\d+)$")
    numbers = [int(found.group(1)) for found in map(pattern.match, net.nodes()) if found]
    return max(numbers, default=0)


def _number(value):
    return f"{value:.6g}"


def spef_text(design, parasitics, active, parked, temperature):
    # parked maps each parked driver's number to its Z capacitance in farads
    bus = parasitics.nets.get(BUS)
    if bus is None:
        raise ViewError(f"the SPEF of {design.name} has no net {BUS}")
    drivers = range(1, design.count + 1)
    if active not in drivers:
        raise ViewError(f"{design.name} has no driver {active}")
    if sorted(parked) != [number for number in drivers if number != active]:
        raise ViewError(f"{design.name}: the parked drivers given are {sorted(parked)}, not every driver but "
                        f"{active}")
    first = _internal(bus)
    names = {f"d{number}:Z": f"{BUS}:{first + number}" for number in parked}
    missing = [pin for pin in names if pin not in bus.pins]
    if missing:
        raise ViewError(f"the SPEF of {design.name} has no pin {missing[0]} on {BUS}")

    lines = [line.format(design=design.name, version=spefmod.tag(temperature),
                         temperature=spefmod.temperature_text(temperature)) for line in spefmod.HEADER]
    lines[4] = '*PROGRAM "umbrellabus view"'
    nodes = {}
    for net_name, net in parasitics.nets.items():
        kept = {pin: direction for pin, direction in net.pins.items()
                if pin not in names and not _parked_pin(pin, design, active)}
        if net is not bus and not any(":" in pin for pin in kept):
            continue
        # a port's net of zero ohms and no capacitance is left out, since write_path_spice writes the zero
        # resistor as it stands and ngspice then solves its node with a conductance of 1e12 S
        if net is not bus and not any(value for _, value in net.capacitors) and \
                not any(value for _, _, value in net.resistors):
            continue
        capacitors = [(names.get(node, node), value) for node, value in net.capacitors]
        if net is bus:
            capacitors += [(names[f"d{number}:Z"], value) for number, value in sorted(parked.items())]
            nodes = {number: names[f"d{number}:Z"] for number in parked}
        total = sum(value for _, value in capacitors)
        lines += ["", f"*D_NET {net_name} {_number(total * 1e15)}", "*CONN"]
        for pin, direction in sorted(kept.items()):
            if ":" in pin:
                instance = pin.split(":")[0]
                cell = RECEIVER if instance == "r" else design.cell
                lines.append(f"*I {pin} {direction} *D {cell}")
            else:
                lines.append(f"*P {pin} {direction}")
        lines.append("*CAP")
        lines += [f"{index} {node} {_number(value * 1e15)}" for index, (node, value) in enumerate(capacitors, 1)]
        lines.append("*RES")
        lines += [f"{index} {names.get(first_node, first_node)} {names.get(second, second)} {_number(value)}"
                  for index, (first_node, second, value) in enumerate(net.resistors, 1)]
        lines.append("*END")
    return "\n".join(lines) + "\n", nodes


def _parked_pin(pin, design, active):
    if ":" in pin:
        instance = pin.split(":")[0]
        return instance.startswith("d") and instance != f"d{active}"
    found = re.match(r"^(?:A|TE_B|TE)(\d+)$", pin)
    return bool(found) and int(found.group(1)) != active


def write(view, design, parasitics, model, bounds, temperature):
    capacitance = parked_capacitance(model, bounds, view.edge, view.level)
    parked = {number: capacitance for number in range(1, design.count + 1) if number != view.active}
    text, nodes = spef_text(design, parasitics, view.active, parked, temperature)
    return Written(view, verilog(design, view.active), text,
                   {number: (nodes[number], value) for number, value in parked.items()})
