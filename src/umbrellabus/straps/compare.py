import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import spice
from ..spice import Deck, SpiceError, number
from . import extract as extractmod
from . import spef as spefmod
from .designs import BUS, StrapError

LIMIT_PCT = 5.0
LIMIT_PS = 2.0
SLEW = 100e-12
START = 0.2e-9
RAIL_PORTS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
# a drive-1 cell's output resistance at ss, with room, sets how long a run lasts
SETTLE_OHMS = 150e3
MEASURES = ("z_delay", "z_slew", "receiver_delay", "receiver_slew")
SETTLED = 0.1


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)


def joined_lines(path):
    # a line that starts with + continues the one before it
    lines = []
    for number_, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("+"):
            if not lines:
                raise StrapError(f"{path}:{number_}: a continued line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number_, line))
    return lines


def read_subcircuit(path, name):
    path = Path(path)
    if not path.is_file():
        raise StrapError(f"no extracted netlist of {name} at {path}")
    found = None
    for number_, line in joined_lines(path):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            if len(fields) > 1 and fields[1] == name:
                found = Subcircuit(name, fields[2:])
            continue
        if found is None:
            continue
        if head == ".ends":
            return found
        found.elements.append(fields)
    raise StrapError(f"{path} has no whole subcircuit {name}")


def terminals(fields):
    kind = fields[0][0].upper()
    if kind == "X":
        if len(fields) < 6:
            raise StrapError(f"cannot read the device '{' '.join(fields)}'")
        return 4
    if kind in "RC":
        if len(fields) != 4:
            raise StrapError(f"cannot read the element '{' '.join(fields)}'")
        return 2
    raise StrapError(f"an element of kind {kind} that the reader does not take: '{' '.join(fields)}'")


def inline(subcircuit, prefix, ports):
    # the subcircuit's elements at the top level, its ports joined to the given nodes and the rest renamed
    missing = [port for port in subcircuit.ports if port not in ports]
    if missing:
        raise StrapError(f"{subcircuit.name}: no node for the port {missing[0]}")
    lines, devices = [], []

    def rename(node):
        return ports[node] if node in ports else f"{prefix}{node}"

    for fields in subcircuit.elements:
        count = terminals(fields)
        nodes = [rename(node) for node in fields[1:1 + count]]
        lines.append(" ".join([f"{fields[0]}{prefix}"] + nodes + fields[1 + count:]))
        if count == 4:
            devices.append((fields[1:5], nodes, fields[5]))
    return lines, devices


def net_of(node):
    return node.split("__", 1)[0]


def mean_probe(name, nodes):
    if not nodes:
        raise StrapError(f"no node to probe for {name}")
    terms = " + ".join(f"v({node})" for node in sorted(set(nodes)))
    return f"b{name} {name} 0 v=({terms})/{len(set(nodes))}"


def output_nodes(devices, on, rising, belongs=lambda original: True):
    # drain and source terminals on the output net of the devices that drive this edge
    kind = "pfet" if rising else "nfet"
    found = []
    for original, renamed, model in devices:
        if kind not in model:
            continue
        if not belongs(original):
            continue
        for index in (0, 2):
            if net_of(original[index]) == on:
                found.append(renamed[index])
    return found


def gate_nodes(devices, on, belongs=lambda original: True):
    return [renamed[1] for original, renamed, _ in devices if net_of(original[1]) == on and belongs(original)]


@dataclass
class Point:
    design: str
    driver: int
    view: str
    values: dict


def sources(setup, design, active):
    enable = design.enable
    on = setup.vdd if enable == "TE" else 0.0
    off = setup.vdd - on
    ramp = setup.ramp(SLEW)
    lines = []
    for number_ in range(1, design.count + 1):
        if number_ == active:
            lines.append(f"va{number_} a{number_} 0 pwl(0 0 {number(START)} 0 {number(START + ramp)} "
                         f"{number(setup.vdd)})")
        else:
            lines.append(f"va{number_} a{number_} 0 0")
        lines.append(f"v{enable.lower()}{number_} {enable.lower()}{number_} 0 "
                     f"{number(on if number_ == active else off)}")
    return lines


def deck(setup, design, active, view, circuit, probes, load):
    rising = design.kind == "ebufn"
    edge = "rise" if rising else "fall"
    slew_start, slew_end = setup.slew_points(rising)
    ramp = setup.ramp(SLEW)
    tstop = START + ramp + SETTLE_OHMS * load / int(design.cell.rsplit("_", 1)[1])
    title = f"* {design.name} driver {active} A rise, {view} wiring"
    text = spice.render(
        "straps/strap.sp", title=title, models="\n".join(setup.models), temp=number(setup.corner.temp),
        vdd=number(setup.vdd), sources="\n".join(sources(setup, design, active)), circuit="\n".join(circuit),
        probes="\n".join(probes), tstep=number(ramp / 20), tstop=number(tstop), tmax=number(ramp / 4),
        input=f"a{active}", input_threshold=number(setup.threshold("input_threshold_pct_rise")),
        input_edge="rise", output_threshold=number(setup.threshold(f"output_threshold_pct_{edge}")),
        output_edge=edge, slew_start=number(slew_start), slew_end=number(slew_end),
        x_settled=number(setup.vdd * (1 - SETTLED if rising else SETTLED)), step_limit=setup.step_limit)
    return Deck(f"{design.name}_d{active}_{view}", text, list(MEASURES) + ["x_settle"])


def spef_circuit(design, active, parasitics, driver, receiver, rising):
    net = parasitics.nets.get(BUS)
    if net is None:
        raise StrapError(f"the SPEF of {design.name} has no net {BUS}")
    circuit, probes = [], []
    z_nodes = []
    for number_ in range(1, design.count + 1):
        prefix = f"d{number_}_"
        ports = dict(RAIL_PORTS)
        ports.update({"A": f"a{number_}", design.enable: f"{design.enable.lower()}{number_}",
                      "Z": spefmod.spice_node(f"d{number_}:Z")})
        lines, devices = inline(driver, prefix, ports)
        circuit += lines
        if number_ == active:
            z_nodes = output_nodes(devices, "Z", rising)
    ports = dict(RAIL_PORTS)
    ports.update({"A": spefmod.spice_node("r:A"), "X": "x"})
    lines, devices = inline(receiver, "r_", ports)
    circuit += lines
    receiver_nodes = gate_nodes(devices, "A")
    circuit += spefmod.elements(net)
    probes = [mean_probe("zprobe", z_nodes), mean_probe("receiverprobe", receiver_nodes)]
    return circuit, probes


def flat_circuit(design, active, flat, rising):
    ports = {port: port.lower() for port in flat.ports}
    lines, devices = inline(flat, "", ports)
    enable = design.enable

    def of_driver(original):
        others = [node for index, node in enumerate(original[:3]) if net_of(node) != BUS]
        return any(node.startswith(f"xd{active}_") or net_of(node) in (f"A{active}", f"{enable}{active}")
                   for node in others)

    def of_receiver(original):
        return any(node.startswith("xr_") for node in original[:3])

    z_nodes = output_nodes(devices, BUS, rising, of_driver)
    receiver_nodes = gate_nodes(devices, BUS, of_receiver)
    return lines, [mean_probe("zprobe", z_nodes), mean_probe("receiverprobe", receiver_nodes)]


def decks(setup, design, load, builders, positions):
    # builders give each view's circuit and probes for one active driver
    found = []
    for active in positions:
        for view, builder in builders.items():
            circuit, probes = builder(active)
            found.append(deck(setup, design, active, view, circuit, probes, load))
    return found


class Agreement:
    # a figure against its reference, within a share of it or within a time
    limit_pct = LIMIT_PCT
    limit_ps = LIMIT_PS

    @property
    def pair(self):
        return self.spef, self.reference

    @property
    def error_ps(self):
        found, reference = self.pair
        return (found - reference) * 1e12

    @property
    def error_pct(self):
        found, reference = self.pair
        return 100 * (found - reference) / reference

    @property
    def passed(self):
        return abs(self.error_ps) <= self.limit_ps or abs(self.error_pct) <= self.limit_pct

    def share(self):
        # the error as a share of the limit, by whichever of the two bounds is the looser
        return min(abs(self.error_pct) / self.limit_pct, abs(self.error_ps) / self.limit_ps)


@dataclass
class Row(Agreement):
    design: str
    driver: int
    measure: str
    spef: float
    reference: float


def key(row):
    return f"strap-spef:{row.design}/d{row.driver}/{row.measure}"


def judge(own, flat, pending):
    # a miss against the own flat extraction always fails, one against signoff's only where no row lists it
    failed = sum(not row.passed for row in own)
    verdicts = []
    for row in flat:
        owner = next((entry for entry in pending if entry.covers(key(row))), None)
        if not row.passed and owner is None:
            failed += 1
        verdicts.append((row, owner))
    return failed, verdicts


def as_dict(row):
    return {"design": row.design, "driver": row.driver, "measure": row.measure, "spef_s": row.spef,
            "reference_s": row.reference, "error_ps": row.error_ps, "error_pct": row.error_pct,
            "passed": row.passed}


def rows(design, results, reference):
    found = []
    for active in range(1, design.count + 1):
        spef_values = results.get((design.name, active, "spef"))
        reference_values = results.get((design.name, active, reference))
        if spef_values is None or reference_values is None:
            raise StrapError(f"{design.name}: no {'spef' if spef_values is None else reference} run of driver "
                             f"{active}")
        for measure in MEASURES:
            found.append(Row(design.name, active, measure, spef_values[measure], reference_values[measure]))
    return found


def run(deck_list, root, jobs=None):
    outcomes = spice.run_all(deck_list, root, jobs=jobs)
    results, failures = {}, []
    for deck_, outcome in zip(deck_list, outcomes):
        if isinstance(outcome, SpiceError):
            failures.append(str(outcome))
            continue
        found = re.match(r"^(.*)_d(\d+)_(spef|own|flat|slow)$", deck_.name)
        results[(found.group(1), int(found.group(2)), found.group(3))] = outcome
    if failures:
        raise StrapError(f"{len(failures)} comparison runs failed, the first: {failures[0]}")
    return results


def worst(found):
    if not found:
        raise StrapError("no comparison to judge")
    return max(found, key=lambda row: row.share())


def text(found, command, reference, verdicts=None):
    listed = {id(row): owner for row, owner in (verdicts or [])}
    lines = [f"strap wiring from SPEF against {reference} ({command}), limit {LIMIT_PCT:g} percent "
             f"or {LIMIT_PS:g} ps",
             f"{'design':34} {'driver':>6} {'measure':15} {'spef ps':>9} {'flat ps':>9} {'error ps':>8} "
             f"{'error %':>7} verdict"]
    for row in found:
        verdict = "pass" if row.passed else "MISS"
        owner = listed.get(id(row))
        if not row.passed and owner is not None:
            verdict += f" (listed, line {owner.line})"
        lines.append(f"{row.design:34} {row.driver:6d} {row.measure:15} {row.spef * 1e12:9.2f} "
                     f"{row.reference * 1e12:9.2f} {row.error_ps:8.2f} {row.error_pct:7.2f} {verdict}")
    return "\n".join(lines)


def worst_text(own, flat):
    # one line a design, its worst driver and measure against each flat extraction
    names = list(dict.fromkeys(row.design for row in own))
    if not names:
        raise StrapError("no comparison to report")
    lines = ["worst error per design, as a share of the limit, against the own and against signoff's flat extraction",
             f"{'design':34} {'own: driver measure':26} {'error %':>7} {'error ps':>8}   "
             f"{'signoff: driver measure':26} {'error %':>7} {'error ps':>8}"]
    for name in names:
        fields = []
        for found in (own, flat):
            row = worst([row for row in found if row.design == name])
            fields.append(f"{f'd{row.driver} {row.measure}':26} {row.error_pct:7.2f} {row.error_ps:8.2f}")
        lines.append(f"{name:34} {fields[0]}   {fields[1]}")
    return "\n".join(lines)


def step_text(found, corner):
    lines = [f"step_ns against the slowest settling of X within {SETTLED:g} of the swing at {corner}",
             f"{'design':34} {'settle ns':>9} {'step ns':>7} verdict"]
    for name, settle, step, passed in found:
        lines.append(f"{name:34} {settle * 1e9:9.3f} {step:7g} {'pass' if passed else 'MISS'}")
    return "\n".join(lines)


def plain_node(node):
    return re.sub(r"[^A-Za-z0-9_]", "_", node)


def own_flat_circuit(design, active, flat, whole, outlines, rising):
    # the whole design as Magic extracts it, the bus net rebuilt from the node records with its labels kept apart
    ports = {port: port.lower() for port in whole.ports}
    lines = []
    for fields in whole.elements:
        count = terminals(fields)
        nodes = fields[1:1 + count]
        if count == 2 and any(extractmod.base(node) == BUS for node in nodes):
            continue
        renamed = [ports.get(node, plain_node(node)) for node in nodes]
        lines.append(" ".join([fields[0]] + renamed + fields[1 + count:]))
    labels = {f"{outline.instance}.{outline.pin}" for outline in outlines}
    resistors = [resistor for resistor in flat.resistors
                 if all(extractmod.base(node) == BUS or node in labels for node in resistor[:2])]
    if not resistors:
        raise StrapError(f"{design.name}: Magic extracted no resistor on {BUS}")
    for index, (first, second, value) in enumerate(resistors, start=1):
        lines.append(f"rbus{index} {plain_node(first)} {plain_node(second)} {value:.6g}")
    # each coupling stays a coupling, to the other net's heaviest node, so that a net switching the other way
    # loads the bus as it does in the layout
    index = 0
    for other, total in sorted(couplings(flat).items(), key=lambda item: item[0] or ""):
        target = "0" if other is None else ports.get(other, plain_node(heaviest(flat, other, whole)))
        for node, value in sorted(extractmod.share(flat, resistors, total).items()):
            index += 1
            lines.append(f"cbus{index} {plain_node(node)} {target} {value:.6g}")

    def inside(device, name):
        outline = next(outline for outline in outlines if outline.instance == name)
        return outline.holds(device.x, device.y)

    kind = "pfet" if rising else "nfet"
    z_nodes = [plain_node(node) for device in flat.devices if kind in device.model and inside(device, f"d{active}")
               for node in device.terminals if extractmod.base(node) == BUS]
    receiver_nodes = [plain_node(device.gate) for device in flat.devices
                      if inside(device, "r") and extractmod.base(device.gate) == BUS]
    return lines, [mean_probe("zprobe", z_nodes), mean_probe("receiverprobe", receiver_nodes)]


def couplings(flat, net=BUS):
    # the net's capacitance by the net at its other end, None for the substrate
    if net not in flat.ground:
        raise StrapError(f"Magic extracted no net {net}")
    found = {None: flat.ground[net]}
    for (first, second), value in flat.coupling.items():
        if net in (first, second):
            other = (second if first == net else first).rstrip("#")
            found[other] = found.get(other, 0.0) + value
    return found


def heaviest(flat, net, whole):
    # the other net's node of the largest weight, or its own name where Magic kept the net whole
    nodes = [node for node in flat.weights if extractmod.base(node) == net]
    if nodes:
        return max(nodes, key=lambda node: (flat.weights[node], node))
    named = {node for fields in whole.elements for node in fields[1:1 + terminals(fields)]}
    if net in named:
        return net
    raise StrapError(f"the net {net} that couples to {BUS} has no node in the flat netlist")
