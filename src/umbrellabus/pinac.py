import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

from . import checks
from . import spice
from .characterise import capacitance_biases
from .spice import Deck, SpiceError

FREQUENCY = 1e6
INTERVALS = 180
SOURCES = {"A": "va", "Z": "vz"}
LEVELS = ("z_a_low", "z_a_high")
NODES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
INPUT_BOUND = 0.1e-15
OUTPUT_BOUND_PER_DRIVE = 0.1e-15
# the integral over every other level must agree this closely, or the sweep is too coarse for the bound
RESOLUTION_SHARE = 0.1


class PinError(Exception):
    pass


@dataclass(frozen=True)
class Figure:
    cell: str
    tag: str
    pin: str
    edge: str
    ramp: float
    ac: float
    coarse: float
    bound: float

    @property
    def error(self):
        return self.ramp - self.ac

    @property
    def resolved(self):
        return abs(self.ac - self.coarse) <= RESOLUTION_SHARE * self.bound

    @property
    def passed(self):
        return self.resolved and abs(self.error) <= self.bound


def bound(pin, drive):
    return OUTPUT_BOUND_PER_DRIVE * drive if pin == "Z" else INPUT_BOUND


def source(pin):
    return SOURCES.get(pin, "ven")


def levels(vdd, intervals=INTERVALS):
    return [vdd * k / intervals for k in range(intervals + 1)]


def sweep(setup, tag, driven, intervals=INTERVALS):
    steps = []
    for index, level in enumerate(levels(setup.vdd, intervals)):
        value = f"c_{tag}_{index:03d}"
        steps += [f"alter {driven} dc = {spice.number(level)}",
                  f"ac lin 1 {spice.number(FREQUENCY)} {spice.number(FREQUENCY)}",
                  # current into the pin is minus the source's branch current
                  f"let {value} = -imag(i({driven})) / (2 * pi * {spice.number(FREQUENCY)})",
                  # print wraps a line now and then in an AC plot, echo never does
                  f'echo "{value} = $&{value}"']
    return steps


def receiver_deck(setup, cell, tag, bias, name, intervals=INTERVALS):
    steps = sweep(setup, tag, "va", intervals)
    ports = " ".join(NODES.get(port, port.lower()) for port in cell.ports)
    text = spice.render(
        "receiver/pinac.sp", title=f"{cell.name} small-signal capacitance of A at {setup.corner.name}, {tag}",
        models="\n".join(setup.models), netlist=str(Path(cell.netlist).resolve()), temp=spice.number(setup.corner.temp),
        vdd=spice.number(setup.vdd), ports=ports, cell=cell.name, a_level=spice.number(bias[1]),
        steps="\n".join(steps))
    return Deck(name, text, [f"c_{tag}_{index:03d}" for index in range(intervals + 1)])


def deck(setup, cell, tag, bias, name, intervals=INTERVALS):
    if cell.function.enable is None:
        return receiver_deck(setup, cell, tag, bias, name, intervals)
    pin, a_level, enable_level, _ = bias
    driven = source(pin)
    start = {"va": a_level, "ven": enable_level, "vz": 0.0}
    ac = {key: " ac 1" if key == driven else "" for key in start}
    steps = sweep(setup, tag, driven, intervals)
    ports = " ".join(NODES.get(port, port.lower()) for port in cell.ports)
    text = spice.render(
        "checks/pinac.sp", title=f"{cell.name} small-signal capacitance of {pin} at {setup.corner.name}, {tag}",
        models="\n".join(setup.models), netlist=str(Path(cell.netlist).resolve()), temp=spice.number(setup.corner.temp),
        vdd=spice.number(setup.vdd), enable=cell.function.enable.lower(), ports=ports, cell=cell.name,
        a_level=spice.number(start["va"]), enable_level=spice.number(start["ven"]), z_level=spice.number(start["vz"]),
        a_ac=ac["va"], enable_ac=ac["ven"], z_ac=ac["vz"], steps="\n".join(steps))
    expects = [f"c_{tag}_{index:03d}" for index in range(intervals + 1)]
    return Deck(name, text, expects)


def integral(values, swing):
    # charge over swing of C(V) sampled at even steps, by the trapezoid rule
    if len(values) < 3 or (len(values) - 1) % 2:
        raise PinError(f"{len(values)} levels cannot be integrated at two step sizes")
    if any(not math.isfinite(value) for value in values):
        raise PinError("a small-signal capacitance is not a number")
    step = swing / (len(values) - 1)
    fine = step * (sum(values) - (values[0] + values[-1]) / 2)
    coarse_values = values[::2]
    coarse = 2 * step * (sum(coarse_values) - (coarse_values[0] + coarse_values[-1]) / 2)
    return fine / swing, coarse / swing


def read(result, tag, intervals=INTERVALS):
    names = [f"c_{tag}_{index:03d}" for index in range(intervals + 1)]
    missing = [name for name in names if name not in result]
    if missing:
        raise PinError(f"the sweep of {tag} has no value {missing[0]}")
    return [result[name] for name in names]


# the Liberty values beside the sweeps

def written(model, tag, scale):
    if tag in LEVELS:
        entry = model.capacitance["Z"].get("levels", {}).get(tag)
        names = ("rise", "fall")
    else:
        entry = model.capacitance.get("A" if tag == "a" else model.enable)
        names = ("rise_capacitance", "fall_capacitance")
    if not isinstance(entry, dict) or any(not isinstance(entry.get(name), (int, float)) for name in names):
        raise PinError(f"the record of {model.cell} holds no rise and fall capacitance for {tag}")
    return {"rise": entry[names[0]] * scale, "fall": entry[names[1]] * scale}


def run(setup, cells, models, root, jobs=None, intervals=INTERVALS):
    scale = setup.header.capacitance_scale
    jobs_list = []
    for cell in cells:
        for tag, bias in capacitance_biases(setup, cell.function).items():
            jobs_list.append((cell, tag, bias, deck(setup, cell, tag, bias, f"{cell.name}.{tag}", intervals)))
    results = spice.run_all([entry[3] for entry in jobs_list], root, jobs)
    figures = []
    for (cell, tag, bias, _), result in zip(jobs_list, results):
        if isinstance(result, SpiceError):
            raise PinError(f"{cell.name}: {result.reason}")
        ac, coarse = integral(read(result, tag, intervals), setup.vdd)
        ramp = written(models[cell.name], tag, scale)
        for edge in ("rise", "fall"):
            figures.append(Figure(cell.name, tag, bias[0], edge, ramp[edge], ac, coarse, bound(bias[0], cell.drive)))
    return figures


def summary(figures):
    report = {}
    for figure in figures:
        entry = report.setdefault(figure.cell, {"passed": True, "figures": []})
        entry["figures"].append({**asdict(figure), "error": figure.error, "resolved": figure.resolved,
                                 "passed": figure.passed})
        entry["passed"] = entry["passed"] and figure.passed
    return report


def save(report, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, indent=1))


def load(path, cells):
    report = checks.read_verdicts(path, cells, "pin capacitance report", "check-capacitance", PinError)
    for cell in cells:
        if not report[cell].get("figures"):
            raise PinError(f"{Path(path).name} holds no figures for {cell}")
    return report


def misses(report, cell):
    # each pin that misses, with its worst figure
    found = {}
    for figure in report[cell]["figures"]:
        if figure["passed"]:
            continue
        worst = found.get(figure["pin"])
        if worst is None or abs(figure["error"]) > abs(worst["error"]):
            found[figure["pin"]] = figure
    return found


def miss_text(figure):
    if abs(figure["ac"] - figure["coarse"]) > RESOLUTION_SHARE * figure["bound"]:
        return (f"the sweep is too coarse at {figure['tag']}, {figure['ac'] * 1e15:.4f} fF against "
                f"{figure['coarse'] * 1e15:.4f} fF over every other level")
    return (f"the {figure['edge']} capacitance at {figure['tag']} is {figure['ramp'] * 1e15:.4f} fF against "
            f"{figure['ac'] * 1e15:.4f} fF from the AC sweep, a difference of {figure['error'] * 1e15:+.4f} fF past the "
            f"{figure['bound'] * 1e15:.2g} fF bound")


def text(figures, command):
    lines = [f"pin capacitance against the AC sweep integrated over the swing at the same bias, in fF ({command})",
             f"{'cell':26} {'pin':4} {'bias':9} {'edge':4} {'Liberty':>8} {'AC':>8} {'error':>8} {'bound':>6} verdict"]
    for figure in figures:
        verdict = "pass" if figure.passed else ("coarse" if not figure.resolved else "MISS")
        lines.append(f"{figure.cell:26} {figure.pin:4} {figure.tag:9} {figure.edge:4} {figure.ramp * 1e15:8.4f} "
                     f"{figure.ac * 1e15:8.4f} {figure.error * 1e15:+8.4f} {figure.bound * 1e15:6.2f} {verdict}")
    for name, chosen in (("inputs", [f for f in figures if f.pin != "Z"]),
                         ("off-state outputs", [f for f in figures if f.pin == "Z"])):
        if not chosen:
            continue
        worst = max(chosen, key=lambda figure: abs(figure.error) / figure.bound)
        lines.append(f"worst of the {name}: {worst.cell} {worst.pin} {worst.tag} {worst.edge} "
                     f"{worst.error * 1e15:+.4f} fF, {100 * abs(worst.error) / worst.bound:.0f} percent of its "
                     f"{worst.bound * 1e15:.2g} fF bound")
    return "\n".join(lines)


# off-state Z at both levels of A beside the kit's cell

@dataclass(frozen=True)
class OffState:
    cell: str
    levels: dict
    kit_cell: str
    kit_levels: dict


def offstate_text(rows, command):
    if not rows:
        raise PinError("no cells to report")
    lines = [f"off-state Z capacitance in fF by level of A, rise and fall, beside the kit's cell of the same "
             f"function and drive ({command})",
             f"{'cell':18} {'A low':>15} {'A high':>15}  {'kit cell':26} {'A low':>15} {'A high':>15} "
             f"{'ratio':>6}"]

    def pair(levels, tag):
        entry = levels[tag]
        return f"{entry['rise'] * 1e15:7.3f} {entry['fall'] * 1e15:7.3f}"

    for row in rows:
        largest = max(value for entry in row.levels.values() for value in entry.values())
        kit_largest = max(value for entry in row.kit_levels.values() for value in entry.values())
        lines.append(f"{row.cell:18} {pair(row.levels, 'z_a_low')} {pair(row.levels, 'z_a_high')}  "
                     f"{row.kit_cell:26} {pair(row.kit_levels, 'z_a_low')} {pair(row.kit_levels, 'z_a_high')} "
                     f"{largest / kit_largest:6.2f}")
    return "\n".join(lines)
