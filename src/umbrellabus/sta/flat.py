import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import spice
from ..spice import Deck, number
from ..straps import compare, extract, layout, spef, stage
from ..straps.compare import Agreement
from ..straps.designs import RECEIVER, design
from . import playback, views
from .playback import PlaybackError

DESIGN = "m1_200_ub_einvn_close_1_x8"
CORNER = "tt_025C_1v80"
ACTIVE = 1
LEVEL = "low"
LIMIT_PCT = 1.0
LIMIT_PS = 0.5
MEASURES = ("receiver_input_delay", "receiver_input_transition", "receiver_delay", "receiver_transition", "arrival")
TRANSITIONS = ("receiver_input_transition", "receiver_transition")
FLAT_FILES = ("flat.ext", "flat.res.ext", "flat.spice")
TRANSIENT = re.compile(r"^\s*tran\s+(\S+)\s+(\S+)\s+0\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
PROBE = "receiverprobe"


@dataclass
class Row(Agreement):
    edge: str
    measure: str
    playback: float
    flat: float
    limit_pct = LIMIT_PCT
    limit_ps = LIMIT_PS

    @property
    def pair(self):
        return self.playback, self.flat


@dataclass
class Setting:
    context: object
    design: object
    parasitics: object
    slew: float
    netlists: dict


@dataclass
class Result:
    view: views.View
    folder: Path
    playback_text: str
    flat_text: str
    playback: dict
    flat: dict
    rows: list


def setting(build):
    # commands imports this module for CI, so its names are looked up once a run starts
    from . import commands

    build = Path(build)
    strap_design = design(DESIGN)
    setup, library, receiver, models, unit = commands.contexts(build, "ci")[CORNER]
    if strap_design.cell not in models:
        raise PlaybackError(f"the characterisation record at {CORNER} holds no {strap_design.cell}")
    context = commands.Context(build, CORNER, setup, library, receiver, models[strap_design.cell], unit)
    parasitics = spef.read(stage.Paths(build).spef(DESIGN, spef.NOMINAL), stage.design_pins(strap_design),
                           temperature=spef.NOMINAL)
    slew = commands.slews_of(library, strap_design.cell)[0]
    netlists = {strap_design.cell: build / "extracted" / f"{strap_design.cell}.spice",
                RECEIVER: build / "extracted" / f"{RECEIVER}.spice"}
    gated_at_pin(netlists[RECEIVER])
    return Setting(context, strap_design, parasitics, slew, netlists)


def gated_at_pin(netlist):
    # the playback's r__A stands for the flat probe only where the receiver's gates sit on A itself
    subcircuit = compare.read_subcircuit(netlist, RECEIVER)
    gates = [fields[2] for fields in subcircuit.elements if compare.terminals(fields) == 4]
    on_a = [gate for gate in gates if compare.net_of(gate) == "A"]
    if not on_a or any(gate != "A" for gate in on_a):
        raise PlaybackError(f"the receiver's gates in {netlist} are {' '.join(on_a) or 'none'}, not the pin A "
                            f"itself, so r__A is not the voltage that the flat deck probes")


def own_circuit(build, strap_design, active):
    # the whole design as Magic extracts it, with its receiver probe
    folder = stage.Paths(Path(build)).rc(strap_design.name)
    missing = [name for name in FLAT_FILES if not (folder / name).is_file()]
    if missing:
        raise PlaybackError(f"no own flat extraction of {strap_design.name} at {folder / missing[0]}")
    flat = extract.read_flat(*(folder / name for name in FLAT_FILES))
    whole = compare.read_subcircuit(folder / "flat.spice", "flat")
    driver, receiver = stage.macros(strap_design, build)
    outlines = stage.outlines(layout.plan(strap_design, driver, receiver), driver, receiver)
    circuit, probes = compare.own_flat_circuit(strap_design, active, flat, whole, outlines, False)
    probe = [line for line in probes if line.split()[:2] == [f"b{PROBE}", PROBE]]
    if len(probe) != 1:
        raise PlaybackError(f"the own flat circuit of {strap_design.name} gives {len(probe)} receiver probes")
    return circuit, probe[0]


def source_of(path, active, edge):
    # write_path_spice's PWL on the active driver's input, with its points as written
    lines = Path(path).read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.split()[:2] and line.split()[0][0].lower() == "v"
              and line.split()[1:2] == [f"A{active}"]]
    if len(starts) != 1:
        raise PlaybackError(f"{path} holds {len(starts)} sources on A{active}, not one")
    start = starts[0]
    if not re.search(r"\bpwl\(\s*$", lines[start], re.IGNORECASE):
        raise PlaybackError(f"{path}: the source on A{active} is not a PWL written point by point")
    points, end = [], None
    for index in range(start + 1, len(lines)):
        text = lines[index]
        if not text.startswith("+"):
            break
        if text[1:].strip() == ")":
            end = index
            break
        fields = text[1:].split()
        try:
            points.append(tuple(float(value) for value in fields))
        except ValueError:
            raise PlaybackError(f"{path}: cannot read the PWL point '{text}'") from None
        if len(fields) != 2:
            raise PlaybackError(f"{path}: the PWL point '{text}' is not a time and a voltage")
    if end is None or len(points) < 2:
        raise PlaybackError(f"{path}: the PWL on A{active} is not closed after two points or more")
    if (points[-1][1] > points[0][1]) != (edge == "rise") or points[-1][1] == points[0][1]:
        raise PlaybackError(f"{path}: the PWL on A{active} runs from {points[0][1]:g} V to {points[-1][1]:g} V, "
                            f"not a {edge}")
    return "\n".join([f"va{active} a{active} 0 pwl("] + lines[start + 1:end + 1])


def transient_of(text):
    found = TRANSIENT.findall(text)
    if len(found) != 1:
        raise PlaybackError(f"the playback deck holds {len(found)} tran lines, not one")
    return found[0]


def sources(setup, strap_design, active, level):
    # the parked drivers' A at the parked level and their enables off, the active driver's enable on
    enable = strap_design.enable
    on = setup.level(enable == "TE")
    off = setup.level(enable == "TE_B")
    lines = []
    for driver in range(1, strap_design.count + 1):
        if driver != active:
            lines.append(f"va{driver} a{driver} 0 {number(setup.level(level == 'high'))}")
        lines.append(f"v{enable.lower()}{driver} {enable.lower()}{driver} 0 "
                     f"{number(on if driver == active else off)}")
    return lines


def flat_deck(setup, strap_design, view, input_edge, source, circuit, probe, transient):
    rising = view.edge == "rise"
    slew_start, slew_end = setup.slew_points(rising)
    tstep, tstop, tmax = transient
    text = spice.render(
        "playback/flat.sp", title=f"* {view.name} playback of the own flat extraction",
        models="\n".join(setup.models), temp=number(setup.corner.temp), vdd=number(setup.vdd), source=source,
        sources="\n".join(sources(setup, strap_design, view.active, view.level)), circuit="\n".join(circuit),
        probes=probe, tstep=tstep, tstop=tstop, tmax=tmax, input=f"a{view.active}",
        input_threshold=number(setup.threshold(f"input_threshold_pct_{input_edge}")), input_edge=input_edge,
        receiver_threshold=number(setup.threshold(f"input_threshold_pct_{view.edge}")),
        x_threshold=number(setup.threshold(f"output_threshold_pct_{view.edge}")), edge=view.edge,
        slew_start=number(slew_start), slew_end=number(slew_end), output="x", step_limit=setup.step_limit)
    return Deck(f"{view.name}_flat", text, list(MEASURES))


def playback_figures(readings):
    # z_delay ends and wire_delay starts at the same crossing of d{k}__z, so their sum runs from A to r__A
    missing = [name for name in playback.MEASURES if name not in readings]
    if missing:
        raise PlaybackError(f"the playback gives no {missing[0]}")
    return {"receiver_input_delay": readings["z_delay"] + readings["wire_delay"],
            **{name: readings[name] for name in MEASURES[1:]}}


def flat_figures(values, derate):
    missing = [name for name in MEASURES if name not in values]
    if missing:
        raise PlaybackError(f"the flat deck gives no {missing[0]}")
    return {name: values[name] / derate if name in TRANSITIONS else values[name] for name in MEASURES}


def measure_playback(text, setup, folder, name="playback"):
    values = spice.run(Deck(name, text, list(playback.MEASURES)), folder)
    return playback_figures(playback.readings(values, setup.header.slew_derate))


def rows(edge, found, reference):
    for figures, what in ((found, "playback"), (reference, "flat deck")):
        missing = [name for name in MEASURES if name not in figures]
        if missing:
            raise PlaybackError(f"the {what} of the {edge} edge gives no {missing[0]}")
    return [Row(edge, name, found[name], reference[name]) for name in MEASURES]


def play_view(chosen, view, folder):
    from . import commands

    context, strap_design, slew = chosen.context, chosen.design, chosen.slew
    folder = Path(folder)
    input_edge = commands.input_edge(strap_design, view.edge)
    measured, _, _ = commands.play(context, strap_design, chosen.parasitics, view, (slew,), folder,
                                   netlists=chosen.netlists, temperature=spef.NOMINAL)
    assembled = folder / f"run_{slew * 1e12:g}ps" / "deck.sp"
    if not assembled.is_file():
        raise PlaybackError(f"the playback left no deck at {assembled}")
    playback_text = assembled.read_text()
    written, _ = commands.written_deck(folder / "spice" / f"path_{slew / context.unit.time_scale:.9g}.sp")
    circuit, probe = own_circuit(context.build, strap_design, view.active)
    deck = flat_deck(context.setup, strap_design, view, input_edge, source_of(written, view.active, input_edge),
                     circuit, probe, transient_of(playback_text))
    flat = flat_figures(spice.run(deck, folder / "flat"), context.setup.header.slew_derate)
    found = playback_figures(measured[slew])
    return Result(view, folder, playback_text, deck.text, found, flat, rows(view.edge, found, flat))


def played(chosen, folder, jobs=2):
    chosen_views = [views.View(DESIGN, CORNER, ACTIVE, LEVEL, edge) for edge in views.EDGES]
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(chosen_views)))) as pool:
        return list(pool.map(lambda view: play_view(chosen, view, Path(folder) / view.name), chosen_views))


def text(found, slew):
    lines = [f"{DESIGN} driver {ACTIVE}, parked A {LEVEL}, at {CORNER} and {slew * 1e12:g} ps, the assembled "
             f"playback against the own flat extraction, limit {LIMIT_PCT:g} percent or {LIMIT_PS:g} ps",
             f"{'edge':4} {'measure':26} {'playback ps':>11} {'flat ps':>9} {'error ps':>8} {'error %':>7} verdict"]
    for row in found:
        lines.append(f"{row.edge:4} {row.measure:26} {row.playback * 1e12:11.3f} {row.flat * 1e12:9.3f} "
                     f"{row.error_ps:8.3f} {row.error_pct:7.3f} {'pass' if row.passed else 'MISS'}")
    return "\n".join(lines)


def check(build, folder=None, jobs=2):
    # both edges of the one view, returning the rows and their table
    build = Path(build)
    chosen = setting(build)
    results = played(chosen, Path(folder) if folder is not None else build / "playback" / "flat", jobs)
    found = [row for result in results for row in result.rows]
    return found, text(found, chosen.slew)


def failed(found):
    return sum(not row.passed for row in found)
