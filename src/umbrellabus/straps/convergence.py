from dataclasses import dataclass

from .. import spice
from ..spice import Deck, SpiceError, number
from . import compare, distributed, geometry, layers
from . import laws as lawsmod
from . import techlef as techlefmod
from .designs import BUS, StrapError
from .spef import spice_node, tag, temperature_text

# a tenth of the arc bound
LIMIT_PCT = compare.LIMIT_PCT / 10
LIMIT_PS = compare.LIMIT_PS / 10
# the first transition index of every grid, the fastest edge that the tables describe
SLEW = 10e-12
START = 20e-12
DRIVES = {"strongest": distributed.STRONGEST, "weakest": distributed.WEAKEST}
VIEWS = ("spef", "finer")
PINS = ("z", "receiver")
MEASURES = tuple(f"{pin}_{kind}" for pin in PINS for kind in ("delay", "slew"))
# samples in the window, enough that the slowest edge still has a point every few picoseconds
SAMPLES = 4000


@dataclass
class Row(compare.Agreement):
    design: str
    temperature: object
    drive: str
    driver: int
    measure: str
    spef: float
    finer: float
    limit_pct = LIMIT_PCT
    limit_ps = LIMIT_PS

    @property
    def pair(self):
        return self.spef, self.finer


def worst(rows):
    if not rows:
        raise StrapError("no convergence row to judge")
    return max(rows, key=lambda row: row.share())


def network_lines(net, copy, active, loads):
    # one copy of the network, its nodes named after the copy, every pin but the active one carrying its load
    def node(name):
        return f"{copy}_{spice_node(name)}"

    lines = []
    for index, (first, second, value) in enumerate(net.resistors, start=1):
        lines.append(f"r{copy}_{index} {node(first)} {node(second)} {value:.9g}")
    for index, (name, value) in enumerate(net.capacitors, start=1):
        lines.append(f"c{copy}_{index} {node(name)} 0 {value:.9g}")
    for pin in sorted(net.pins):
        if pin != active:
            if pin not in loads:
                raise StrapError(f"no load is known for the pin {pin}")
            lines.append(f"c{copy}_{spice_node(pin)} {node(pin)} 0 {loads[pin]:.9g}")
    return lines


def copy_lines(net, copy, active, ohms, loads):
    # the network driven at the active pin through ohms
    return [f"r{copy}_drive in {copy}_{spice_node(active)} {number(ohms)}"] + network_lines(net, copy, active, loads)


def crossing_lines(name, node, setup):
    # the delay from the source's threshold and the slew, of a rising edge at one node
    threshold = number(setup.threshold("output_threshold_pct_rise"))
    low, high = (number(value) for value in setup.slew_points(True))
    return [f"meas tran {name}_delay trig v(in) val={threshold} rise=1 targ v({node}) val={threshold} rise=1",
            f"meas tran {name}_slew trig v({node}) val={low} rise=1 targ v({node}) val={high} rise=1"]


def measure_lines(copy, active, setup):
    lines = []
    for pin, name in zip(PINS, (active, "r:A")):
        lines += crossing_lines(f"{copy}_{pin}", f"{copy}_{spice_node(name)}", setup)
    return lines


def render(template, title, circuit, measures, settle, setup, **fields):
    # the source's ramp, the settling time after it, and a largest step that holds the fastest edge and the whole run
    ramp = setup.ramp(SLEW)
    tstop = START + ramp + settle
    return spice.render(template, title=title, vdd=number(setup.vdd), start=number(START),
                        rise=number(START + ramp), circuit="\n".join(circuit), measures="\n".join(measures),
                        tstop=number(tstop), tmax=number(min(ramp / 4, tstop / SAMPLES)),
                        step_limit=setup.step_limit, **fields)


def settling(ohms, resistance, capacitance):
    # five time constants of the drive and the whole wire into every capacitance
    return 5 * (ohms + resistance) * capacitance


def window(networks, ohms, loads):
    resistance = max(sum(value for _, _, value in net.resistors) for net in networks)
    capacitance = max(sum(value for _, value in net.capacitors) for net in networks) + sum(loads.values())
    return settling(ohms, resistance, capacitance)


def deck(name, temperature, drive, networks, positions, loads, setup):
    # networks maps each view to its bus net, positions gives the active drivers
    ohms = DRIVES[drive]
    circuit, measures, expects = [], [], []
    for active in positions:
        for view in VIEWS:
            copy = f"d{active}_{view}"
            circuit += copy_lines(networks[view], copy, f"d{active}:Z", ohms, loads)
            measures += measure_lines(copy, f"d{active}:Z", setup)
            expects += [f"{copy}_{measure}" for measure in MEASURES]
    title = f"* {name} at {temperature_text(temperature)}, {drive} drive, the SPEF against twice as fine"
    text = render("straps/division.sp", title, circuit, measures, window(networks.values(), ohms, loads), setup)
    return Deck(f"{name}_{tag(temperature)}_{drive}", text, expects)


def rows(name, temperature, drive, positions, values):
    found = []
    for active in positions:
        for measure in MEASURES:
            pair = [values.get(f"d{active}_{view}_{measure}") for view in VIEWS]
            if None in pair:
                raise StrapError(f"{name}: no {measure} of driver {active} in the {drive} run at "
                                 f"{temperature_text(temperature)}")
            found.append(Row(name, temperature, drive, active, measure, *pair))
    return found


def run(decks, root, jobs=None):
    outcomes = spice.run_all(decks, root, jobs=jobs)
    failures = [str(outcome) for outcome in outcomes if isinstance(outcome, SpiceError)]
    if failures:
        raise StrapError(f"{len(failures)} of {len(decks)} convergence runs failed, the first: {failures[0]}")
    return {found.name: outcome for found, outcome in zip(decks, outcomes)}


def positions_of(count):
    return sorted({1, count})


def rule_rows(nets, rule=distributed.Rule()):
    # each written network's largest resistor against the rule, by design and temperature
    found = []
    for (name, temperature), net in nets.items():
        first, second, value, passed = distributed.largest_piece(net, rule)
        found.append((name, temperature, first, second, value, passed))
    return found


def text(found, pieces, command, counts):
    lines = [f"the SPEF against the same network divided twice as finely ({command}), limit {LIMIT_PCT:g} percent "
             f"or {LIMIT_PS:g} ps, a ramp of {SLEW * 1e12:g} ps slew through "
             + ", ".join(f"{ohms:g} ohm ({drive})" for drive, ohms in DRIVES.items()), ""]
    lines.append(f"{'design':34} {'temperature':>20} {'nodes':>6} {'largest ohm':>12} {'worst row':44} "
                 f"{'ps':>8} {'percent':>8}  verdict")
    by_design = {}
    for row in found:
        by_design.setdefault((row.design, row.temperature), []).append(row)
    largest = {(name, temperature): (value, passed) for name, temperature, _, _, value, passed in pieces}
    for key, group in by_design.items():
        bad = worst(group)
        value, fits = largest[key]
        passed = fits and all(row.passed for row in group)
        where = f"{bad.drive} d{bad.driver} {bad.measure}"
        lines.append(f"{key[0]:34} {temperature_text(key[1]):>20} {counts[key]:>6} {value:12.3f} {where:44} "
                     f"{bad.error_ps:+8.3f} {bad.error_pct:+8.3f}  {'passed' if passed else 'MISSED'}")
    misses = [row for row in found if not row.passed]
    over = [piece for piece in pieces if not piece[5]]
    lines.append("")
    lines.append(f"{len(found)} rows, {len(misses)} missed, and {len(over)} networks with a resistor over the "
                 f"rule's {distributed.Rule().largest:g} ohm")
    if found:
        bad = worst(found)
        lines.append(f"worst: {bad.design} at {temperature_text(bad.temperature)}, {bad.drive} driver {bad.driver} "
                     f"{bad.measure}, {bad.error_ps:+.3f} ps ({bad.error_pct:+.3f} percent)")
    return "\n".join(lines) + "\n"


def bus_of(parasitics):
    if BUS not in parasitics.nets:
        raise StrapError(f"the SPEF of {parasitics.design} has no net {BUS}")
    return parasitics.nets[BUS]


# a ladder of the drawn geometry

LADDER_DESIGN = "m2_2000_ub_einvn_far_1_x1"
LADDER_SEGMENTS = 64
LADDER_PCT = 1.0
LADDER_PS = 0.5
LADDER_VIEWS = ("lef", "scaled")


@dataclass
class LadderRow(compare.Agreement):
    view: str
    drive: str
    measure: str
    spef: float
    ladder: float
    limit_pct = LADDER_PCT
    limit_ps = LADDER_PS

    @property
    def pair(self):
        return self.spef, self.ladder


def ladder_lines(copy, plan, kit_laws, technology, scale=1.0):
    # driver 1's stack, the strap in equal segments and the receiver's stack, in the kit's resistor models, with
    # the technology LEF's capacitance, the strap's own on each segment and the rest at the strap's ends
    drawn = layers.Geometry(plan)
    lines = []

    def resistor(layer, length, width, first, second):
        law = lawsmod.layer_law(kit_laws, layer)
        size = "" if law.contact else f" w={number(width)} l={number(length)}"
        lines.append(f"r{copy}_{len(lines) + 1} {first} {second} {law.model}{size}")

    def climb(node, start, end):
        pieces = drawn.stack(node, plan.vias[node.split(":", 1)[0]][1] / 1000)
        if drawn.layer == "metal1":
            pieces.append(("via1", None, None))
        nodes = [start] + [f"{copy}_{node.split(':')[0]}_stack{index}" for index in range(1, len(pieces))] + [end]
        for index, (layer, length, width) in enumerate(pieces):
            resistor(layer, length, width, nodes[index], nodes[index + 1])

    strap_nodes = [f"{copy}_strap{index}" for index in range(LADDER_SEGMENTS + 1)]
    climb("d1:Z", f"{copy}_{spice_node('d1:Z')}", strap_nodes[0])
    length = abs(plan.vias["r"][0] - plan.vias["d1"][0]) / 1000
    for index in range(LADDER_SEGMENTS):
        resistor(drawn.layer, length / LADDER_SEGMENTS, drawn.width, strap_nodes[index], strap_nodes[index + 1])
    climb("r:A", f"{copy}_{spice_node('r:A')}", strap_nodes[-1])

    routing = technology.routing(techlefmod.LAYERS[drawn.layer][0])
    per_um = routing.cpersqdist * drawn.width + 2 * routing.edge
    whole, _ = geometry.lef_capacitance(plan, technology)
    ends = (whole - per_um * length) / 2
    if ends < 0:
        raise StrapError(f"{plan.design.name}: the LEF gives the strap more than all its shapes")
    piece = per_um * length / LADDER_SEGMENTS
    for index, node in enumerate(strap_nodes):
        share = piece / 2 if index in (0, LADDER_SEGMENTS) else piece
        if index in (0, LADDER_SEGMENTS):
            share += ends
        lines.append(f"c{copy}_{index} {node} 0 {share * scale:.9g}")
    return lines, whole


def ladder_deck(plan, net, kit_laws, technology, models, temperature, loads, setup):
    # the SPEF and the ladder, at the LEF's capacitance and scaled to the SPEF's, behind both drives
    total = sum(value for _, value in net.capacitors)
    circuit, measures, expects, wholes = [], [], [], []
    receiver = {"r:A": loads["r:A"]}
    for drive, ohms in DRIVES.items():
        circuit += copy_lines(net, f"{drive}_spef", "d1:Z", ohms, receiver)
        measures += measure_lines(f"{drive}_spef", "d1:Z", setup)
        for view in LADDER_VIEWS:
            copy = f"{drive}_{view}"
            lines, whole = ladder_lines(copy, plan, kit_laws, technology)
            if view == "scaled":
                lines, whole = ladder_lines(copy, plan, kit_laws, technology, total / whole)
            wholes.append(whole)
            circuit += [f"r{copy}_drive in {copy}_{spice_node('d1:Z')} {number(ohms)}"] + lines
            circuit.append(f"c{copy}_load {copy}_{spice_node('r:A')} 0 {receiver['r:A']:.9g}")
            measures += measure_lines(copy, "d1:Z", setup)
        expects += [f"{drive}_{view}_{measure}" for view in ("spef",) + LADDER_VIEWS for measure in MEASURES]

    title = (f"* {plan.design.name} at {temperature_text(temperature)}: the SPEF against a {LADDER_SEGMENTS}-segment "
             f"ladder of the drawn geometry")
    text = render("straps/ladder.sp", title, circuit, measures, window([net], max(DRIVES.values()), receiver), setup,
                  models="\n".join(models),
                  temp=number(temperature))
    return Deck(f"{plan.design.name}_ladder", text, expects), wholes[0], total


def ladder_rows(values):
    found = []
    for drive in DRIVES:
        for view in LADDER_VIEWS:
            for measure in MEASURES:
                pair = [values.get(f"{drive}_{name}_{measure}") for name in ("spef", view)]
                if None in pair:
                    raise StrapError(f"no {measure} of the {drive} {view} ladder run")
                found.append(LadderRow(view, drive, measure, *pair))
    return found


def ladder_failed(found, listed):
    # a miss fails unless its view is listed, and a listed view that passes fails too, so that its row goes
    failed = False
    for view in LADDER_VIEWS:
        rows = [row for row in found if row.view == view]
        if not rows:
            raise StrapError(f"no row of the {view} ladder")
        failed |= any(not row.passed for row in rows) != bool(listed.get(view))
    return failed


def ladder_key(view):
    return f"strap-ladder:{LADDER_DESIGN}/{view}"


def ladder_text(found, lef, spef_total, verdicts):
    lines = [f"the SPEF of {LADDER_DESIGN} against a {LADDER_SEGMENTS}-segment ladder of its drawn geometry in the "
             f"kit's resistor models, limit {LADDER_PCT:g} percent or {LADDER_PS:g} ps",
             f"the LEF's capacitance of the shapes is {lef * 1e15:.3f} fF, the SPEF's {spef_total * 1e15:.3f} fF, and "
             f"the scaled ladder carries the SPEF's", "",
             f"{'ladder':8} {'drive':10} {'measure':16} {'SPEF ps':>10} {'ladder ps':>10} {'ps':>8} {'percent':>8}  "
             f"verdict"]
    for row in found:
        verdict = "passed" if row.passed else ("listed" if verdicts.get(row.view) else "MISSED")
        lines.append(f"{row.view:8} {row.drive:10} {row.measure:16} {row.spef * 1e12:10.3f} {row.ladder * 1e12:10.3f} "
                     f"{row.error_ps:+8.3f} {row.error_pct:+8.3f}  {verdict}")
    return "\n".join(lines) + "\n"
