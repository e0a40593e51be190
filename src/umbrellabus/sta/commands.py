import json
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import characterise as ch
from .. import kit as kitmod
from .. import pending as pendingmod
from .. import spice
from ..checks import publish
from ..spice import SpiceError
from ..straps import annotation, spef, stage
from ..straps import rule as straprule
from ..straps.commands import LIBRARIES, invocation, names_of, report_name
from ..straps.designs import RECEIVER, StrapError, design
from . import bus, gate, playback, report, views
from . import design as designmod

CORNERS = ("tt_025C_1v80", "ss_125C_1v60")
SETS = {"ci": "drawn-ci", "release": "drawn"}
# CI plays back the first and the last driver of each strap, the release run every driver
POSITIONS = {"ci": "ends", "release": "every"}
RECEIVER_SET = "receiver"
# time after the arrival and twice the slew at the receiver, for X to settle
STOP_MARGIN = 1e-9
# the one deck rerun at a quarter of the largest step
STEP_CHECK = ("m2_2000_ub_einvn_far_1_x8", "tt_025C_1v80", 1, "low")


@dataclass
class Context:
    build: Path
    corner: str
    setup: object
    library: Path
    receiver: Path
    model: object
    unit: object


def receiver_files(build, corner):
    return (Path(build) / "lib" / f"{RECEIVER_SET}_{corner}.lib",
            Path(build) / "extracted" / "c" / f"{RECEIVER}.spice")


def slews_of(library, cell):
    # the fastest slew of the driver's A to Z tables and the one in the middle of its index
    group, header = annotation.cell_group(library, cell)
    for pin in group.get_groups("pin", "Z"):
        for timing in pin.get_groups("timing"):
            if str(timing["related_pin"]).strip('"') == "A":
                index = [value * header.time_scale for value in timing.get_groups("cell_rise")[0].get_array(
                    "index_1")[0]]
                if len(index) < 3:
                    raise views.ViewError(f"{cell}'s A to Z table has {len(index)} slews, fewer than three")
                return index[0], index[len(index) // 2]
    raise views.ViewError(f"{cell} in {Path(library).name} has no A to Z arc")


# the off-state output's capacitance bound per unit of drive, a tenth of which tells the parked levels apart
OUTPUT_BOUND = 0.1e-15


def positions(count, sample, cut=False):
    if POSITIONS[sample] == "every" and not cut:
        return list(range(1, count + 1))
    return sorted({1, count})


def levels_for(library, model, cell, edge, cut=False):
    # the cut keeps both parked levels only where the written bounds differ by more than a tenth of the class
    # bound, and otherwise the level that gives the upper bound
    if not cut:
        return list(views.LEVELS)
    low, high, scale = views.liberty_range(library, cell, edge)
    drive = int(cell.rsplit("_", 1)[1])
    if (high - low) * scale > OUTPUT_BOUND * drive / 10:
        return list(views.LEVELS)
    levels = model.capacitance["Z"]["levels"]
    return ["high" if levels["z_a_high"][edge] > levels["z_a_low"][edge] else "low"]


def input_edge(strap_design, edge):
    return edge if not strap_design.inverting else ("fall" if edge == "rise" else "rise")


def enabling(strap_design):
    return 1 if strap_design.enable == "TE" else 0


def play(context, strap_design, parasitics, view, slews, folder, calculators=(), max_step=playback.MAX_STEP,
         netlists=None, temperature=None):
    # one view: OpenSTA with every calculator asked, write_path_spice, and the playback of each slew
    bounds = views.liberty_range(context.library, strap_design.cell, view.edge)
    temperature = context.setup.corner.temp if temperature is None else temperature
    written = views.write(view, strap_design, parasitics, context.model, bounds, temperature)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ports = {strap_design.cell: playback.liberty_ports(context.library, strap_design.cell),
             RECEIVER: playback.liberty_ports(context.receiver, RECEIVER)}
    stubs, models = folder / "stubs.sp", folder / "models.sp"
    stubs.write_text(playback.stubs(ports))
    models.write_text("* the playback puts the kit's models in place of this file\n")
    edge_in = input_edge(strap_design, view.edge)
    libraries = [context.library, context.receiver]
    reports = bus.run(written, libraries, bus.FLOW_CALCULATOR, slews, folder, context.unit, strap_design.cell,
                      strap_design.enable, enabling(strap_design), edge_in, spice=folder / "spice", stubs=stubs,
                      models=models)
    others = {}
    for calculator in calculators:
        try:
            others[calculator] = bus.run(written, libraries, calculator, slews, folder, context.unit,
                                         strap_design.cell, strap_design.enable, enabling(strap_design), edge_in)
        except (bus.BusError, StrapError) as error:
            others[calculator] = error

    parked = [playback.Parked(number, node, value) for number, (node, value) in sorted(written.parked.items())]
    netlists = netlists or {strap_design.cell: context.build / "extracted" / f"{strap_design.cell}.spice",
                            RECEIVER: receiver_files(context.build, context.corner)[1]}
    levels = (context.setup.level(view.level == "high"), strap_design.enable,
              context.setup.level(strap_design.enable == "TE_B"))
    measured, figures = {}, {}
    for slew, found in reports.items():
        deck_file, stub_file = written_deck(found.deck)
        body, rails, placed = playback.netlist_body(deck_file, stub_file, netlists, parked, strap_design.cell,
                                                    levels)
        if sorted(placed) != sorted(entry.number for entry in parked):
            raise playback.PlaybackError(f"{view.name}: parked drivers {placed} placed, not all")
        stop = found.path.arrival + 2 * found.path.point("r/A").slew + STOP_MARGIN
        deck = playback.deck(f"{view.name}_{slew * 1e12:g}ps", context.setup, body, rails, view.edge, edge_in,
                             view.active, stop, max_step)
        values = spice.run(deck, folder / f"run_{slew * 1e12:g}ps")
        measured[slew] = playback.readings(values, context.setup.header.slew_derate)
        figures[slew] = gate.figures(found, view.edge)
    return measured, figures, others


def whole_design(context, strap_design, view, slews, folder):
    # the strap as a user's netlist holds it, every driver in, beside the view; a finding, not a gate
    paths = stage.Paths(context.build)
    temperature = context.setup.corner.temp
    found = {}
    for slew in slews:
        timing = designmod.time_design(
            strap_design.name, paths.netlist(strap_design.name), [context.library, context.receiver],
            paths.spef(strap_design.name, temperature), view.active, slew, bus.FLOW_CALCULATOR,
            Path(folder) / f"whole_{slew * 1e12:g}ps", parked_level=1 if view.level == "high" else 0)
        edge = timing.edges[view.edge]
        found[slew] = {"receiver_input_slew": edge.receiver_slew, "receiver_delay": edge.receiver_delay,
                       "arrival": edge.arrival}
    return found


def written_deck(stated):
    # write_path_spice appends the path's number to the file name it is given
    stated = Path(stated)
    decks = sorted(stated.parent.glob(stated.name + "_*.sp"))
    stubs = sorted(stated.parent.glob(stated.name + "_*.subckt"))
    if len(decks) != 1 or len(stubs) != 1:
        raise playback.PlaybackError(f"write_path_spice wrote {len(decks)} decks and {len(stubs)} subcircuit files "
                                     f"for {stated.name}, not one of each")
    return decks[0], stubs[0]


def contexts(build, sample, corners=CORNERS):
    found = {}
    for corner in corners:
        setup = ch.make_setup(corner)
        library = build / "lib" / f"{LIBRARIES[sample]}_{corner}.lib"
        receiver, netlist = receiver_files(build, corner)
        for path, what in ((library, "drawn Liberty"), (receiver, "receiver's Liberty"),
                           (netlist, "receiver's netlist")):
            if not path.is_file():
                raise StrapError(f"no {what} at {path}")
        record = build / "characterise" / f"{SETS[sample]}_{corner}.json"
        if not record.is_file():
            raise StrapError(f"no characterisation record at {record}")
        found[corner] = (setup, library, receiver, ch.restore(record), bus.units(library))
    return found


def playback_straps(args):
    build = Path(args.build)
    names = names_of(args)
    pending = pendingmod.read(args.pending)
    started = time.monotonic()
    tasks, absent = [], []
    corners = args.corners or CORNERS
    for corner, (setup, library, receiver, models, unit) in contexts(build, args.sample, corners).items():
        present = straprule.cells_in(library)
        for name in names:
            strap_design = design(name)
            left_out = next((row for row in pending if row.covers(f"strap-min-capacitance:{name}")), None)
            if left_out is not None:
                absent.append((name, corner, left_out))
                continue
            if strap_design.cell not in present or strap_design.cell not in models:
                absent.append((name, corner, report.absent_owner(pending, name, corner)))
                continue
            model = models[strap_design.cell]
            context = Context(build, corner, setup, library, receiver, model, unit)
            for active in positions(strap_design.count, args.sample, args.cut):
                for edge in views.EDGES:
                    for level in levels_for(library, model, strap_design.cell, edge, args.cut):
                        tasks.append((context, strap_design, views.View(name, corner, active, level, edge)))
    # every other calculator is tabulated on the whole CI sample only
    calculators = ([name for name in bus.CALCULATORS if name != bus.FLOW_CALCULATOR]
                   if args.sample == "ci" and not args.designs and not args.corners else [])

    parasitics = {}

    def network(context, strap_design):
        key = (strap_design.name, context.corner)
        if key not in parasitics:
            temperature = kitmod.corner(context.corner).temp
            parasitics[key] = spef.read(stage.Paths(build).spef(strap_design.name, temperature),
                                        stage.design_pins(strap_design), temperature=temperature)
        return parasitics[key]

    for context, strap_design, _ in tasks:
        network(context, strap_design)

    def work(task):
        context, strap_design, view = task
        try:
            slews = slews_of(context.library, strap_design.cell)
            folder = build / "playback" / view.name
            played = play(context, strap_design, network(context, strap_design), view, slews, folder, calculators)
            return played + (whole_design(context, strap_design, view, slews, folder),)
        except (StrapError, SpiceError, bus.BusError) as error:
            return error

    with ThreadPoolExecutor(max_workers=args.jobs or spice.cores()) as pool:
        outcomes = list(pool.map(work, tasks))

    rows, failures, calculated, beside = [], [], [], []
    for (context, strap_design, view), outcome in zip(tasks, outcomes):
        if isinstance(outcome, Exception):
            failures.append(f"{view.name}: {outcome}")
            continue
        measured, figures, others, in_design = outcome
        for slew in measured:
            rows += gate.rows(view, slew, figures[slew], measured[slew])
            beside.append((view, slew, figures[slew], in_design[slew]))
        calculated.append((view, measured, others))

    # the step check belongs to the whole CI sample, and a run on named designs or corners says that it left it out
    whole = not args.designs and not args.corners
    steps = step_check(build, tasks, network) if args.sample == "ci" and whole else None
    command = (invocation("playback", args) + (" --corners " + " ".join(args.corners) if args.corners else "") +
               (" --cut" if args.cut else ""))
    elapsed = time.monotonic() - started
    text = report.text(rows, failures, absent, calculated, steps, command, elapsed, whole=whole, beside=beside)
    folder = build / "checks"
    name = report_name("playback", args) + ("_corners" if args.corners else "")
    publish(folder, f"{name}.txt", text.rstrip())
    (folder / f"{name}.json").write_text(
        json.dumps(report.as_json(rows, failures, absent, command, beside), indent=1) + "\n")
    return 1 if report.failed(rows, failures, absent, steps) else 0


def step_check(build, tasks, network):
    # the named deck again at a quarter of the largest step
    name, corner, active, level = STEP_CHECK
    chosen = [task for task in tasks if task[2].design == name and task[2].corner == corner and
              task[2].active == active and task[2].level == level]
    if not chosen:
        raise StrapError(f"no view of {name} at {corner} driver {active} with parked A {level} to check the step")
    context, strap_design, view = chosen[0]
    slews = slews_of(context.library, strap_design.cell)[:1]
    coarse, _, _ = play(context, strap_design, network(context, strap_design), view, slews,
                        build / "playback" / "step" / "coarse")
    fine, _, _ = play(context, strap_design, network(context, strap_design), view, slews,
                      build / "playback" / "step" / "fine", max_step=playback.MAX_STEP / 4)
    return view, slews[0], gate.step_moves(coarse[slews[0]], fine[slews[0]])
