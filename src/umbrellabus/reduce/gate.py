from dataclasses import dataclass

from .. import spice
from ..spice import Deck, SpiceError, number
from ..straps import compare as strapcompare
from ..straps import convergence
from ..straps.spef import spice_node, temperature_text
from .forms import FORMS
from .moments import ReduceError

# the first transition index of every grid, the fastest edge that the tables describe
SLEW = 10e-12
LIMIT_PCT = strapcompare.LIMIT_PCT
LIMIT_PS = strapcompare.LIMIT_PS
START = 20e-12
COPIES = ("full",) + FORMS
EDGES = ("rise", "fall")
MEASURES = ("delay", "slew")
# each pole section is a unit-gain current source into this resistance and a capacitor of the pole's time constant
SECTION_OHMS = 1e3
# the largest step is a quarter of the ramp, or a share of a long window where that would take too many steps
SAMPLES = 40000


@dataclass
class Row(strapcompare.Agreement):
    design: str
    corner: str
    driver: int
    edge: str
    form: str
    pin: str
    measure: str
    found: float
    reference: float
    issued: bool

    @property
    def pair(self):
        return self.found, self.reference

    @property
    def load(self):
        # the driver's own pin is reported beside the loads, and the bound holds at the loads
        return self.pin != f"d{self.driver}:Z"

    @property
    def gated(self):
        return self.issued and self.load


def worst(rows):
    if not rows:
        raise ReduceError("no reduction row to judge")
    return max(rows, key=lambda row: row.share())


def node(copy, name):
    return f"{copy}_{spice_node(name)}"


def driver_lines(subcircuit, copy, design, root):
    ports = dict(strapcompare.RAIL_PORTS)
    ports.update({"A": "a", design.enable: "en", "Z": node(copy, root)})
    lines, _ = strapcompare.inline(subcircuit, f"{copy}_", ports)
    return lines


def section_lines(copy, pin, pole, drive):
    # the load pin's voltage as the weighted sum of first-order sections of the driver pin's voltage
    lines, terms = [], []
    for index, (value, weight) in enumerate(zip(pole.poles, pole.weights)):
        state = f"{node(copy, pin)}_x{index}"
        lines += [f"g{state} 0 {state} {drive} 0 {1 / SECTION_OHMS:.9g}",
                  f"r{state} {state} 0 {SECTION_OHMS:.9g}",
                  f"c{state} {state} 0 {-1 / value / SECTION_OHMS:.9g}"]
        terms.append(f"{weight:.12g}*v({state})")
    lines.append(f"b{node(copy, pin)} {node(copy, pin)} 0 v={' + '.join(terms)}")
    return lines


def form_lines(copy, reduction, name):
    form = reduction.form(name)
    drive = node(copy, reduction.root)
    if name == "elmore":
        lines = [f"c{copy}_total {drive} 0 {form.total:.9g}"]
    else:
        pi = form if name == "pi" else form.pi
        lines = [f"c{copy}_near {drive} 0 {pi.near:.9g}",
                 f"r{copy}_pi {drive} {copy}_far {pi.resistance:.9g}",
                 f"c{copy}_far {copy}_far 0 {pi.far:.9g}"]
    for pin, pole in sorted(form.loads().items()):
        lines += section_lines(copy, pin, pole, drive)
    return lines


def measure_lines(copy, pins, rising_out, setup, edge):
    output = "rise" if rising_out else "fall"
    threshold_in = number(setup.threshold(f"input_threshold_pct_{edge}"))
    threshold_out = number(setup.threshold(f"output_threshold_pct_{output}"))
    start, end = (number(value) for value in setup.slew_points(rising_out))
    lines = []
    for pin in pins:
        target = node(copy, pin)
        name = f"{copy}_{spice_node(pin)}".lower()
        lines += [f"meas tran {name}_delay trig v(a) val={threshold_in} {edge}=1 "
                  f"targ v({target}) val={threshold_out} {output}=1",
                  f"meas tran {name}_slew trig v({target}) val={start} {output}=1 "
                  f"targ v({target}) val={end} {output}=1"]
    return lines


def number_of(root):
    return int(root.split(":")[0][1:])


def deck_name(design, corner, root, edge):
    return f"{design}_{corner}_d{number_of(root)}_{edge}"


def deck(design, corner, setup, driver, reduction, net, loads, edge, settle):
    # the active driver's netlist into the full network and into each form, one copy apiece
    root = reduction.root
    pins = [root] + sorted(pin for pin in net.pins if pin != root)
    rising_out = (edge == "rise") != design.inverting
    circuit, measures, expects = [], [], []
    for copy in COPIES:
        circuit += driver_lines(driver, copy, design, root)
        if copy == "full":
            circuit += convergence.network_lines(net, copy, root, loads)
        else:
            circuit += form_lines(copy, reduction, copy)
        measures += measure_lines(copy, pins, rising_out, setup, edge)
        expects += [f"{copy}_{spice_node(pin)}_{measure}".lower() for pin in pins for measure in MEASURES]
    ramp = setup.ramp(SLEW)
    tstop = START + ramp + settle
    first, last = (0.0, setup.vdd) if edge == "rise" else (setup.vdd, 0.0)
    enable = setup.vdd if design.enable == "TE" else 0.0
    title = (f"* {design.name} at {corner}, driver {root}, A {edge}, the full network against its "
             f"{', '.join(FORMS)} forms")
    text = spice.render("reduce/gate.sp", title=title, models="\n".join(setup.models),
                        temp=number(setup.corner.temp), vdd=number(setup.vdd), first=number(first),
                        last=number(last), start=number(START), end=number(START + ramp), enable=number(enable),
                        circuit="\n".join(circuit), measures="\n".join(measures), tstop=number(tstop),
                        tmax=number(max(ramp / 4, tstop / SAMPLES)), step_limit=setup.step_limit)
    return Deck(deck_name(design.name, corner, root, edge), text, expects)


def rows(design, corner, driver, edge, pins, values, issued):
    found = []
    for pin in pins:
        for measure in MEASURES:
            reference = values.get(f"full_{spice_node(pin)}_{measure}".lower())
            if reference is None:
                raise ReduceError(f"{design}: no {measure} at {pin} in the full run of driver {driver}, A {edge}, "
                                  f"at {corner}")
            for form in FORMS:
                value = values.get(f"{form}_{spice_node(pin)}_{measure}".lower())
                if value is None:
                    raise ReduceError(f"{design}: no {measure} at {pin} in the {form} run of driver {driver}, "
                                      f"A {edge}, at {corner}")
                found.append(Row(design, corner, driver, edge, form, pin, measure, value, reference,
                                 form in issued))
    return found


def run(decks, root, jobs=None):
    outcomes = spice.run_all(decks, root, jobs=jobs)
    failures = [f"{found.name}: {outcome}" for found, outcome in zip(decks, outcomes)
                if isinstance(outcome, SpiceError)]
    if failures:
        raise ReduceError(f"{len(failures)} of {len(decks)} reduction runs failed, the first: {failures[0]}")
    return {found.name: outcome for found, outcome in zip(decks, outcomes)}


def temperature_of(corner):
    return temperature_text(corner.temp)
