import json
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import cells as cellsmod
from . import characterise as ch
from . import direct
from . import pending as pendingmod
from . import tables

# a pin with two arcs to Z carries the sense of the simulated one, as in TE_B-Z~neg
ITEM = re.compile(r"^(?P<cell>[^/]+)/(?P<corner>[^/]+)/(?P<kind>delay|slew)/(?P<pin>[A-Za-z_]+)-Z"
                  r"(?:~(?P<sense>neg|pos))?/(?P<edge>rise|fall)(?P<between>/between)?$")
SENSES = {"neg": "negative_unate", "pos": "positive_unate"}
POINT = re.compile(r"at slew (?P<slew>[-0-9.eE+]+) (?P<slew_unit>ps|ns)\b.*?load (?P<load>[-0-9.eE+]+) "
                   r"(?P<load_unit>fF|pF)\b")
SCALE = {"ps": 1e-12, "ns": 1e-9, "fF": 1e-15, "pF": 1e-12}
# a cell library's items carry both figures in their text only
FIGURES = re.compile(r"the table gives (?P<table>[-0-9.eE+]+) ps\b.*?; ngspice (?P<ngspice>[-0-9.eE+]+) ps\b")


class StandinError(Exception):
    pass


@dataclass
class Item:
    name: str
    cell: str
    corner: str
    kind: str
    pin: str
    sense: str | None
    output_rises: bool
    slew: float
    load: float
    signoff_ps: float
    table_ps: float


@dataclass
class Outcome:
    item: Item
    pin_capacitance: float
    table_ps: float
    direct_ps: float
    whole_index_ps: float
    stands_in: bool
    explained: bool

    @property
    def passed(self):
        return self.stands_in and self.explained


def parse_item(entry):
    match = ITEM.match(entry.get("name", ""))
    if not match:
        return None
    point = POINT.search(entry.get("text", ""))
    if not point:
        raise StandinError(f"cannot read the point of {entry['name']} from '{entry.get('text', '')}'")
    ngspice = entry.get("ngspice_ps")
    if isinstance(ngspice, list):
        ngspice = sum(ngspice) / len(ngspice) if ngspice else None
    table = entry.get("table_ps")
    figures = FIGURES.search(entry.get("text", ""))
    if ngspice is None and table is None and figures:
        ngspice, table = figures["ngspice"], figures["table"]
    if ngspice is None or table is None:
        raise StandinError(f"{entry['name']} carries no ngspice or table figure")
    return Item(entry["name"], match["cell"], match["corner"], match["kind"], match["pin"],
                SENSES.get(match["sense"]), match["edge"] == "rise",
                float(point["slew"]) * SCALE[point["slew_unit"]], float(point["load"]) * SCALE[point["load_unit"]],
                float(ngspice), float(table))


def failing_arcs(report):
    arcs = report.get("checks", {}).get("arcs")
    if arcs is None:
        raise StandinError("the report has no arcs check")
    return [entry for entry in arcs.get("items", []) if entry.get("status") != "pass"]


def table_for(model, item):
    # signoff simulates no disable entry, and names an item without its sense when the library it read holds one
    # arc from the pin, as where the disable arc was left out
    arcs = [arc for arc in model.arcs if arc.related_pin == item.pin and arc.timing_type != "three_state_disable"
            and (item.sense is None or arc.timing_sense == item.sense)]
    if len(arcs) != 1:
        sense = f" of {item.sense}" if item.sense else ""
        raise StandinError(f"{model.cell} has {len(arcs)} arcs{sense} from {item.pin}, so {item.name} is ambiguous"
                           if arcs else f"{model.cell} has no arc{sense} from {item.pin}")
    direction = "rise" if item.output_rises else "fall"
    name = f"cell_{direction}" if item.kind == "delay" else f"{direction}_transition"
    return arcs[0].tables[name]


def own_capacitance(model, item, setup):
    edge = "rise" if item.output_rises else "fall"
    return ch.counted_capacitance(model.capacitance["Z"], edge) * setup.header.capacitance_scale


VARIABLE = re.compile(r"\$(\w+)")


def substitute(text, variables, path):
    def value(match):
        if match.group(1) not in variables:
            raise StandinError(f"{path.name} uses ${match.group(1)}, which its [vars] do not set")
        return variables[match.group(1)]
    return VARIABLE.sub(value, text)


def configuration(path, defines=()):
    # the included files add their corners, and [vars] with any -D entries fill in names and paths
    path = Path(path)
    if not path.is_file():
        raise StandinError(f"no signoff configuration at {path}")
    data = tomllib.loads(path.read_text())
    variables = dict(data.get("vars", {}))
    for define in defines:
        name, equals, value = define.partition("=")
        if not equals or name not in variables:
            raise StandinError(f"{define} does not set an entry of the [vars] of {path.name}")
        variables[name] = value
    include = data.get("include")
    if not include:
        raise StandinError(f"{path.name} includes no locked limits")
    includes = [Path(substitute(item, variables, path)) for item in ([include] if isinstance(include, str)
                                                                     else include)]
    locked = [item for item in includes if item.name == f"{path.stem}.limits.toml"]
    if not locked:
        raise StandinError(f"{path.name} does not include its locked limits {path.stem}.limits.toml")
    limits = locked[0]
    merged = {**data, "name": substitute(data.get("name", path.stem), variables, path),
              "corner": list(data.get("corner", []))}
    for included in includes:
        if not included.is_file():
            raise StandinError(f"{path.name} includes {included}, which does not exist")
        merged["corner"] += tomllib.loads(included.read_text()).get("corner", [])
    return path.stem, merged, limits


def run(config, build="build", jobs=None, defines=()):
    build = Path(build)
    name, data, limits_path = configuration(config, defines)
    percent, floor = pendingmod.limits(limits_path)
    report_path = build / "signoff" / data["name"] / "report.json"
    if not report_path.is_file():
        raise StandinError(f"no signoff report at {report_path}; run signoff first")
    report = json.loads(report_path.read_text())
    entries = failing_arcs(report)
    items, others = [], []
    for entry in entries:
        item = parse_item(entry)
        (items if item else others).append(item or entry["name"])

    models = {}
    for corner in data.get("corner", []):
        for lib in corner.get("lib", []):
            path = build / "characterise" / (Path(lib).stem + ".json")
            if not path.is_file():
                raise StandinError(f"no characterisation record at {path}")
            for cell, model in ch.restore(path).items():
                models[(cell, model.corner)] = model

    outcomes = []
    by_corner = {}
    for item in items:
        by_corner.setdefault(item.corner, []).append(item)
    for corner, group in sorted(by_corner.items()):
        setup = ch.make_setup(corner)
        cells = {item.cell: cellsmod.load(item.cell, build / "extracted" / f"{item.cell}.spice") for item in group}
        points = []
        for item in group:
            model = models.get((item.cell, corner))
            if model is None:
                raise StandinError(f"no characterised model of {item.cell} at {corner}")
            pin_capacitance = own_capacitance(model, item, setup)
            for external in (item.load - pin_capacitance, item.load):
                points.append(direct.Point(item.cell, item.pin, item.output_rises, item.slew, external))
        measured = direct.run_points(setup, cells, points, build / "standin" / data["name"] / corner, jobs)
        for index, item in enumerate(group):
            model = models[(item.cell, corner)]
            table = table_for(model, item)
            time_scale = setup.header.time_scale
            value = tables.bilinear(table.slews, table.loads, table.values, item.slew / time_scale,
                                    item.load / setup.header.capacitance_scale) * time_scale
            correct, whole = measured[2 * index], measured[2 * index + 1]
            pick = (lambda m: m.delay) if item.kind == "delay" else (lambda m: m.transition)
            direct_value, whole_value = pick(correct), pick(whole)
            _, stands_in = tables.error(value * 1e12, direct_value * 1e12, percent, floor)
            _, explained = tables.error(whole_value * 1e12, item.signoff_ps, percent, floor)
            outcomes.append(Outcome(item, own_capacitance(model, item, setup),
                                    value * 1e12, direct_value * 1e12, whole_value * 1e12, stands_in, explained))
    return name, outcomes, others


UNEXPLAINED = "does not reproduce signoff's figure"


def row(name, outcome):
    item = outcome.item
    text = (f"{name}:arcs:{item.name}  tool: signoff loads the three-state output Z with the whole "
            f"{item.load * 1e15:.4g} fF index as an external capacitor, so the {outcome.pin_capacitance * 1e15:.3g} fF "
            f"off-state pin capacitance counts twice, and its ngspice gives {item.signoff_ps:.4g} ps against the "
            f"table's {item.table_ps:.4g} ps. The project's direct run with the external load "
            f"{(item.load - outcome.pin_capacitance) * 1e15:.3g} fF gives {outcome.direct_ps:.4g} ps, and with the "
            f"whole index {outcome.whole_index_ps:.4g} ps (umbrellabus standin)")
    if outcome.explained:
        return text + "."
    apart = 100 * (outcome.whole_index_ps - item.signoff_ps) / item.signoff_ps
    return (f"{text}, which {UNEXPLAINED}: the doubled capacitance covers the miss, but the whole-index run lies "
            f"{apart:+.1f} percent from signoff's.")


def failures(names, outcomes, rows):
    # an item whose whole-index run does not reproduce signoff's figure passes only where its tool row says so
    def owned(outcome):
        keys = [f"{name}:arcs:{outcome.item.name}" for name in names]
        return any(row.tool and row.covers(key) and UNEXPLAINED in row.reason for row in rows for key in keys)

    return [outcome for outcome in outcomes if not outcome.stands_in or not (outcome.explained or owned(outcome))]


def unlisted_others(names, others, rows):
    # an item with no stand-in, such as the run of a cell that the library leaves out, needs a row of its own
    return [other for other in others
            if not any(not row.tool and row.covers(f"{name}:arcs:{other}") for row in rows for name in names)]


def summary(name, outcomes, others, percent, floor):
    lines = [f"stand-in runs for {name}: {len(outcomes)} arcs items, limit {percent:g} percent or {floor:g} ps",
             f"{'item':58} {'table':>9} {'direct':>9} {'error':>7} {'whole':>9} {'signoff':>9}  verdict"]
    for outcome in outcomes:
        error = 100 * (outcome.table_ps - outcome.direct_ps) / outcome.direct_ps
        verdict = "stands in" if outcome.passed else ("table misses" if not outcome.stands_in else "not explained")
        lines.append(f"{outcome.item.name:58} {outcome.table_ps:9.2f} {outcome.direct_ps:9.2f} {error:6.1f}% "
                     f"{outcome.whole_index_ps:9.2f} {outcome.item.signoff_ps:9.2f}  {verdict}")
    for other in others:
        lines.append(f"{other:58} no stand-in: not a delay or slew item on Z")
    return "\n".join(lines)
