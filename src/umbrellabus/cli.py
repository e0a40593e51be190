import argparse
import json
import sys
import os
import time
from dataclasses import replace
from pathlib import Path

from . import candidates as candidatesmod
from . import cells as cellsmod
from . import characterise as ch
from . import checks
from . import disablecheck
from . import draw as drawmod
from . import enablestep
from . import firstindex
from . import grids as gridsmod
from . import kitcompare
from . import kit as kitmod
from . import liberty
from . import netlist as netlistmod
from . import pending as pendingmod
from . import pinac
from . import refine
from . import verilog as verilogmod
from . import standin as standinmod
from . import viewcompare
from .checks import publish
from .reduce import commands as reduce
from .sta import commands as playback
from .straps import commands as straps
from .straps.designs import DRAWN_CELLS

KIT_SAMPLE = ("sky130_fd_sc_hd__einvn_1", "sky130_fd_sc_hd__einvn_4", "sky130_fd_sc_hd__einvp_2",
              "sky130_fd_sc_hd__ebufn_1", "sky130_fd_sc_hd__ebufn_8")
PLAIN_SAMPLE = tuple(f"ub_{kind}_{arrangement}_{drive}"
                     for kind, drive in (("einvn", 1), ("einvn", 4), ("einvp", 2), ("ebufn", 1), ("ebufn", 8))
                     for arrangement in ("close", "far"))
# CI takes the close cells, whose kit comparison is gated, and the cheapest far cell for the arrangement difference
PLAIN_CI_SAMPLE = tuple(name for name in PLAIN_SAMPLE if "_close_" in name or name == "ub_einvn_far_1")
DRAWN_SAMPLE = DRAWN_CELLS
DRAWN_CI_SAMPLE = ("ub_einvn_close_1", "ub_einvn_far_1", "ub_einvp_close_2", "ub_einvp_far_2", "ub_ebufn_close_2",
                   "ub_ebufn_far_2")
RECEIVER_SAMPLE = ("sky130_fd_sc_hd__buf_1",)
SETS = {"kit": KIT_SAMPLE, "plain": PLAIN_SAMPLE, "plain-ci": PLAIN_CI_SAMPLE, "drawn": DRAWN_SAMPLE,
        "drawn-ci": DRAWN_CI_SAMPLE, "receiver": RECEIVER_SAMPLE}

# the kit's and the drawn cells are simulated from their extracted layouts, the plain cells from their schematics,
# and the receiver from the C-only extraction that signoff simulates for signoff/receiver.toml
SOURCES = {"kit": "extracted", "plain": "schematic", "plain-ci": "schematic", "drawn": "extracted",
           "drawn-ci": "extracted", "receiver": "extracted-c"}
FOLDERS = {"extracted": "extracted", "extracted-c": "extracted/c"}
# the locked corners of the drawn library, the typical one first
DRAWN_CORNERS = ("tt_025C_1v80", "ss_125C_1v60")
# the AC check of the pin capacitances gates the own cells' libraries, and the kit sample's misses are only listed
CAPACITANCE_GATED = ("plain", "plain-ci", "drawn", "drawn-ci", "receiver")
# the drawn cells share their names with the plain ones, so their pending keys name the view
VIEWS = {"drawn": "extracted", "drawn-ci": "extracted"}
# the cells and corners of each set that owns disable grids
KEPT_SETS = {"kit": (KIT_SAMPLE, DRAWN_CORNERS[:1]), "plain": (PLAIN_SAMPLE, DRAWN_CORNERS[:1]),
             "drawn": (DRAWN_SAMPLE, DRAWN_CORNERS)}


def invocation(command, args):
    # the command as run, naming the build folder where it is not the default
    return command + (f" --build {args.build}" if args.build != OPTIONS["build"]["default"] else "")


def netlist_path(build, set_name, name):
    if SOURCES[set_name] == "schematic":
        return netlistmod.TABLE.parent / f"{name}.spice"
    return Path(build) / FOLDERS[SOURCES[set_name]] / f"{name}.spice"


def load_cell(build, set_name, name):
    return cellsmod.load(name, netlist_path(build, set_name, name))


def record_paths(build, name):
    folder = Path(build) / "characterise"
    return folder / f"{name}.json", folder / f"{name}.failures.json"


def restore_record(build, set_name, corner):
    record, _ = record_paths(build, f"{set_name}_{corner}")
    if not record.is_file():
        raise checks.ChecksError(f"no characterisation record at {record}")
    return record, ch.restore(record)


def release_set(args):
    if not args.release:
        return
    if gridsmod.owner(args.set) != args.set:
        raise gridsmod.GridError(f"the set {args.set} samples {gridsmod.owner(args.set)}, whose release run "
                                 f"rewrites the grids")


def committed_grids(args, names, verdicts=True):
    file = gridsmod.path(args.set, args.corner, args.grids)
    return file, gridsmod.select(gridsmod.read(file, args.set, args.corner, verdicts), names, file)


def grid_of(setup, cell, model):
    kinds = {timing_type: kind for kind, timing_type in ch.TIMING_TYPES.items()}
    arcs = {}
    for arc in model.arcs:
        record = arc.checks
        unseen = record.get("unseen")
        passed = None if unseen is None else unseen["passed"]
        misses = [] if unseen is None else [tuple(point) for point in unseen["missed"]]
        first = record["domain"]["first"] if "domain" in record else None
        arcs[kinds[arc.timing_type]] = gridsmod.ArcGrid(record["index"]["slews"], record["index"]["loads"],
                                                        passed, misses, first)
    # the receiver's X states no capacitance, so its grid records none
    own = {} if ch.receiver(cell) else model.arcs[0].checks["own"]
    return gridsmod.CellGrid(cell.name, ch.provenance(setup, cell), {edge: own[edge] for edge in own}, arcs)


def characterise(args):
    build = Path(args.build)
    release_set(args)
    setup = ch.make_setup(args.corner, args.kit)
    percent, floor = pendingmod.limits(args.limits)
    limits = ch.Limits(percent, floor * 1e-12)
    names = args.cells or list(SETS[args.set])
    cells = [load_cell(build, args.set, name) for name in names]
    file, committed = (None, None) if args.release else committed_grids(args, names)
    started = time.monotonic()
    models, failures = ch.characterise(setup, cells, build / "run" / f"{args.set}_{args.corner}", limits, args.jobs,
                                       committed)
    record, failed = record_paths(build, f"{args.set}_{args.corner}")
    ch.save(models, record)
    failed.write_text(json.dumps(failures, indent=1))
    mode = "refined in a release run" if args.release else f"on the committed grids of {file}"
    print(f"characterise {args.set} {args.corner} {mode}: {len(models)} cells in {time.monotonic() - started:.1f} s")
    print(checks.refinement_text(models.values(), percent, floor))
    print(checks.cost_text(models.values()))
    for name, reason in failures.items():
        print(f"failed {name}: {reason}")

    if args.release:
        file = gridsmod.path(args.set, args.corner, args.grids)
        found = {cell.name: grid_of(setup, cell, models[cell.name]) for cell in cells if cell.name in models}
        # a release run of some cells keeps the other cells' entries
        if args.cells and file.is_file():
            found = {**gridsmod.read(file, args.set, args.corner, verdicts=False), **found}
        gridsmod.write(file, args.set, args.corner, found)
        print(f"grids of {len(found)} cells written to {file}" +
              ("; umbrellabus check-disable --release adds the disable verdicts"
               if any("disable" in grid.arcs for grid in found.values()) else ""))
        return 1 if failures or not models else 0

    # an arc that the release run wrote must pass its subset here too
    regressed = [(name, arc) for name, model in models.items() for arc in model.arcs
                 if arc.checks.get("unseen", {}).get("release_passed") and not arc.checks["unseen"]["passed"]]
    for name, arc in regressed:
        print(f"{checks.arc_key(models[name], arc, VIEWS.get(args.set))}: passed the release run's unseen-point "
              f"check and misses its "
              f"subset here")
    if any("is stale" in reason for reason in failures.values()):
        print(f"{file} is stale, and {gridsmod.repair(args.set)} rewrites it")
    return 1 if failures or regressed or not models else 0


def check_disable(args):
    build = Path(args.build)
    release_set(args)
    setup = ch.make_setup(args.corner, args.kit)
    percent, floor = pendingmod.limits(args.limits)
    record, models = restore_record(build, args.set, args.corner)
    if args.cells:
        absent = [name for name in args.cells if name not in models]
        if absent:
            raise checks.ChecksError(f"{record} has no model of {', '.join(absent)}")
        models = {name: model for name, model in models.items() if name in args.cells}
    if not models:
        raise checks.ChecksError(f"{record} holds no cell to check")
    cells = {name: load_cell(build, args.set, name) for name in models}
    file, committed = committed_grids(args, list(models), verdicts=not args.release)
    scale = disablecheck.Scale(setup.header.time_scale, setup.header.capacitance_scale)
    for name, model in models.items():
        if not disablecheck.same_index(model, committed[name].arcs["disable"], scale):
            raise gridsmod.GridError(f"the disable index of {name} in {record} is not the one in {file}; "
                                     f"characterise the set again")

    # a release run checks every point and any other run the subset of the committed grid, and both add the kept points
    subsets = None if args.release else {
        name: refine.subset_points(grid.arcs["disable"].slews, grid.arcs["disable"].loads, grid.arcs["disable"].misses)
        for name, grid in committed.items()}
    kept = disablecheck.kept_points(args.points, KEPT_SETS)
    owner = gridsmod.owner(args.set)
    kept = {name: kept.get((owner, args.corner, name), []) for name in models}
    outcomes = disablecheck.run(setup, cells, models, build / "run" / f"disable_{args.set}_{args.corner}",
                                percent, floor, args.jobs, subsets, kept)
    report = disablecheck.summary(outcomes, percent, floor)
    regressed = []
    if not args.release:
        for name, entry in report.items():
            release_passed = committed[name].arcs["disable"].passed
            entry.update(subset=True, release_passed=release_passed)
            if release_passed and not entry["passed"]:
                regressed.append(name)
            entry["passed"] = entry["passed"] and release_passed
    disablecheck.save(report, checks.disable_path(build, args.set, args.corner))
    command = f"umbrellabus check-disable --set {args.set} --corner {args.corner}" + (" --release" * args.release)
    print(disablecheck.text(report, percent, floor, command))

    if args.release:
        every = gridsmod.read(file, args.set, args.corner, verdicts=False)
        for name, entry in report.items():
            disable = every[name].arcs["disable"]
            disable.passed, disable.misses = entry["passed"], [tuple(point) for point in entry["missed"]]
        gridsmod.write(file, args.set, args.corner, every)
        print(f"disable verdicts of {len(report)} cells written to {file}")

    rows = pendingmod.read(args.pending)
    unlisted = []
    for name, entry in report.items():
        if entry["passed"]:
            continue
        key = checks.arc_key(models[name], checks.disable_arc(models[name]), VIEWS.get(args.set))
        if entry.get("release_passed") is False:
            print(f"{name}: the disable arc missed the release run's check, and misses at {entry['misses']} of "
                  f"{entry['points']} points here")
        else:
            print(f"{name}: the disable arc misses at {entry['misses']} of {entry['points']} points")
        if not any(row.covers(key) for row in rows):
            print(f"{key}: not listed in {args.pending}")
            unlisted.append(key)
    for name in regressed:
        print(f"{name}: the disable arc passed the release run's check and misses its subset here")
    return 1 if unlisted or regressed else 0


def capacitance_path(build, set_name, corner):
    return Path(build) / "checks" / f"capacitance_{set_name}_{corner}.json"


def check_capacitance(args):
    build = Path(args.build)
    setup = ch.make_setup(args.corner, args.kit)
    record, models = restore_record(build, args.set, args.corner)
    names = args.cells or list(models)
    absent = [name for name in names if name not in models]
    if absent:
        raise checks.ChecksError(f"{record} has no model of {', '.join(absent)}")
    cells = [load_cell(build, args.set, name) for name in names]
    figures = pinac.run(setup, cells, models, build / "run" / f"capacitance_{args.set}_{args.corner}", args.jobs)
    report = pinac.summary(figures)
    pinac.save(report, capacitance_path(build, args.set, args.corner))
    command = invocation(f"umbrellabus check-capacitance --set {args.set} --corner {args.corner}", args)
    publish(build / "checks", f"capacitance_{args.set}_{args.corner}.txt", pinac.text(figures, command))

    rows = pendingmod.read(args.pending)
    unlisted = []
    for name in names:
        for pin, figure in pinac.misses(report, name).items():
            key = checks.capacitance_key(name, args.corner, pin, VIEWS.get(args.set))
            print(f"{key}: {pinac.miss_text(figure)}")
            if not any(row.covers(key) for row in rows):
                print(f"{key}: not listed in {args.pending}")
                unlisted.append(key)
    return 1 if unlisted else 0


def write_liberty(args):
    build = Path(args.build)
    setup = ch.make_setup(args.corner, args.kit)
    name = f"{args.set}_{args.corner}"
    _, models = restore_record(build, args.set, args.corner)
    # the receiver has no disable arc, so its set has no disable check
    three_state = [cell for cell, model in models.items() if model.three_state is not None]
    disable = checks.read_disable(checks.disable_path(build, args.set, args.corner), three_state) if three_state \
        else {}
    rows = pendingmod.read(args.pending)
    kept, left_out = checks.judged_models(models, disable, VIEWS.get(args.set))

    # a cell whose pin capacitance misses its AC sweep is left out whole
    if args.set in CAPACITANCE_GATED:
        capacitance = pinac.load(capacitance_path(build, args.set, args.corner), models)
        for cell in list(kept):
            for pin, figure in pinac.misses(capacitance, cell).items():
                left_out.append((checks.capacitance_key(cell, args.corner, pin, VIEWS.get(args.set)),
                                 pinac.miss_text(figure)))
                kept.pop(cell, None)
    if SOURCES[args.set] == "extracted" and args.set != "kit":
        kept = {cell: replace(model, area=drawmod.lef_area(build / "lef" / f"{cell}.lef", cell))
                for cell, model in kept.items()}

    # a kit cell far from its shipped tables would fail signoff's median for the corner
    config, _, limits_path = standinmod.configuration(args.config)
    if args.set == "kit" and setup.corner.shipped:
        limit = pendingmod.reference_limit(limits_path)
        medians = {cell: kitcompare.reference_median(setup, model) for cell, model in kept.items()}
        for cell, value in medians.items():
            print(f"median error of {cell} against the kit's tables: {value:.2f} percent (limit {limit:g})")
            if value > limit:
                del kept[cell]
                left_out.append((f"{config}:liberty:{cell}/{args.corner}/present",
                                 f"its median error against the kit's tables is {value:.2f} percent, over the "
                                 f"{limit:g} percent of signoff's reference check"))
    below = checks.below_first_index(kept, VIEWS.get(args.set))
    unlisted = [key for key, _ in left_out + below if not any(row.covers(key) for row in rows)]

    source = f"build/{FOLDERS[SOURCES[args.set]]}" if SOURCES[args.set] in FOLDERS else "the cells/ schematic"
    notes = [f"generated by umbrellabus liberty from the ngspice runs of umbrellabus characterise on {source} "
             f"netlists at {args.corner}"]
    if setup.corner.extrapolated:
        notes.append("extrapolated: the temperature lies beyond the range of the device models")
    suffix = "_extrapolated" if setup.corner.extrapolated else ""
    names = [cell for cell in SETS[args.set] if cell in kept] + [cell for cell in kept if cell not in SETS[args.set]]
    # the plain cells share their names with the drawn ones, whose files are the library's
    folder = build / "lib" / f"{args.corner}{suffix}"
    folder = folder / "schematic" if SOURCES[args.set] == "schematic" else folder
    for cell in names:
        liberty.write(folder / f"{cell}.lib", f"{cell}_{args.corner}{suffix}", setup, [kept[cell]], notes)
    if names:
        liberty.write(build / "lib" / f"{name}{suffix}.lib", f"umbrellabus_{name}{suffix}", setup,
                      [kept[cell] for cell in names], notes)
    print(f"liberty {name}: {len(names)} cells written, {len(left_out)} parts left out")
    for key, reason in left_out:
        print(f"left out {key}: {reason}")
    for key, reason in below:
        print(f"below the first index {key}: {reason}")
    for key in unlisted:
        if key.endswith("/below-first-index"):
            print(f"{key}: the loads below the first index miss and are not listed in {args.pending}")
        else:
            print(f"{key}: left out of the library and not listed in {args.pending}")
    return 1 if unlisted or not names else 0


def disable_candidates(args):
    build = Path(args.build)
    setup = ch.make_setup(args.corner, args.kit)
    cell = cellsmod.load(args.cell, build / "extracted" / f"{args.cell}.spice")
    rows = candidatesmod.measure(setup, cell, build / "run" / "candidates")
    text = candidatesmod.text(cell.name, rows)
    publish(build / "disable", f"candidates_{cell.name}.txt", text)
    return 0


def compare_disable(args):
    build = Path(args.build)
    setup = ch.make_setup(args.corner, args.kit)
    percent, floor = pendingmod.limits(args.limits)
    record, models = restore_record(build, args.set, args.corner)
    entries = []
    for name in SETS[args.set]:
        if name not in models:
            raise checks.ChecksError(f"{record} has no model of {name}")
        model = models[name]
        kit_tables = kitcompare.kit_tables(setup, name, model.enable)
        entries += kitcompare.compare(model, kit_tables, setup.header.time_scale, setup.header.capacitance_scale,
                                      percent, floor)
    folder = build / "disable"
    text = kitcompare.summary(entries)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"against_kit_{args.set}_{args.corner}.txt").write_text(text + "\n")
    plot = kitcompare.histogram(entries, folder / f"against_kit_{args.set}_{args.corner}.png")
    print(text)
    print(f"histogram in {plot}")
    return 0


def compare_kit(args):
    build = Path(args.build)
    setup = ch.make_setup(args.corner, args.kit)
    if not setup.corner.shipped:
        raise kitcompare.CompareError(f"the kit ships no tables at {args.corner}")
    record, models = restore_record(build, args.set, args.corner)
    command = f"umbrellabus compare-kit --set {args.set} --corner {args.corner}"
    found = {"close": {}, "far": {}}
    disable = {}
    groups = {}
    for name in SETS[args.set]:
        if name not in models:
            raise checks.ChecksError(f"{record} has no model of {name}")
        _, arrangement, _ = kitcompare.own_name(name)
        groups[name] = kitmod.cell_group(setup.kit, args.corner, kitcompare.kit_name(name))
        found[arrangement][name] = kitcompare.shipped_errors(models[name], groups[name], setup.header.time_scale)
        disable[name] = kitcompare.shipped_errors(models[name], groups[name], setup.header.time_scale,
                                                  ("three_state_disable",))
    differences = []
    for name in found["close"]:
        partner = name.replace("_close_", "_far_")
        if partner in found["far"]:
            differences += kitcompare.arrangement_difference(models[name], models[partner], groups[name])

    text = "\n\n".join([
        kitcompare.close_text(found["close"], command),
        kitcompare.skipped_text(found["close"]),
        kitcompare.close_text(found["far"], command, gated=False),
        kitcompare.skipped_text(found["far"]),
        kitcompare.difference_text(differences, command),
        kitcompare.disable_text(disable, command),
        kitcompare.skipped_text(disable),
    ])
    folder = build / "kitcompare"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{args.set}_{args.corner}.txt").write_text(text + "\n")
    plotted = {arrangement: [entry for name, (entries, _) in found[arrangement].items()
                             for entry in entries + disable[name][0]] for arrangement in found}
    plot = kitcompare.arrangement_histogram(plotted["close"], plotted["far"], folder / f"{args.set}_{args.corner}.png")
    print(text)
    print(f"histogram in {plot}")
    medians = {cell: kitcompare.close_median(entries) for cell, (entries, _) in found["close"].items()}
    missed = kitcompare.judge_close(medians)
    for cell in missed:
        print(f"{cell}: median error {medians[cell]:.2f} percent against the kit's tables, over the "
              f"{kitcompare.CLOSE_LIMIT:g} percent limit")
    return 1 if missed else 0


def compare_views(args):
    build = Path(args.build)
    setup = ch.make_setup(args.corner, args.kit)
    record, models = restore_record(build, args.set, args.corner)
    other_record, others = restore_record(build, args.against, args.corner)
    if not models:
        raise checks.ChecksError(f"{record} holds no cell to compare")
    names = args.cells or list(models)
    for folder, found in ((record, models), (other_record, others)):
        absent = [name for name in names if name not in found]
        if absent:
            raise checks.ChecksError(f"{folder} has no model of {', '.join(absent)}")
    differences = []
    for name in names:
        differences += viewcompare.view_difference(models[name], others[name], setup.header.time_scale)

    command = invocation(f"umbrellabus compare-views --set {args.set} --against {args.against} --corner {args.corner}"
                         + (f" --cells {' '.join(args.cells)}" if args.cells else ""), args)
    text = viewcompare.view_text(differences, args.set, args.against, command)
    publish(build / "viewcompare", f"{args.set}_against_{args.against}_{args.corner}.txt", text)
    return 0


def compare_arrangements(args):
    build = Path(args.build)
    setup = ch.make_setup(args.corner, args.kit)
    record, models = restore_record(build, args.set, args.corner)
    found, unpaired = viewcompare.pairs(models)
    if not found:
        raise kitcompare.CompareError(f"{record} holds no close cell with its far cell")
    differences = []
    for close, far in found:
        differences += viewcompare.own_arrangement_difference(models[close], models[far], setup.header.time_scale)

    command = invocation(f"umbrellabus compare-arrangements --set {args.set} --corner {args.corner}", args)
    text = viewcompare.arrangement_text(differences, unpaired, command)
    publish(build / "viewcompare", f"arrangements_{args.set}_{args.corner}.txt", text)
    return 0


def disable_fractions(args):
    build = Path(args.build)
    setup = ch.make_setup(args.corner, args.kit)
    found = {}
    for name in args.cells or SETS["kit"]:
        cell = cellsmod.load(name, build / "extracted" / f"{name}.spice")
        found[name] = candidatesmod.scan(setup, cell, build / "run" / "fractions")
    text = candidatesmod.scan_text(found)
    publish(build / "disable", "fractions.txt", text)
    return 0


def standin(args):
    name, outcomes, others = standinmod.run(args.config, args.build, args.jobs, args.define)
    _, data, limits_path = standinmod.configuration(args.config, args.define)
    percent, floor = pendingmod.limits(limits_path)
    text = standinmod.summary(data["name"], outcomes, others, percent, floor)
    folder = Path(args.build) / "standin"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{data['name']}.txt").write_text(text + "\n")
    (folder / f"{data['name']}.rows").write_text("".join(standinmod.row(name, outcome) + "\n" for outcome in outcomes))
    print(text)
    rows = pendingmod.read(args.pending)
    # a row keyed by the file's name covers every variant, and one keyed by the variant's name that variant
    names = (name, data["name"])
    unlisted = [outcome.item.name for outcome in outcomes
                if not any(row.tool and row.covers(f"{each}:arcs:{outcome.item.name}") for row in rows
                           for each in names)]
    for item in unlisted:
        print(f"{item}: no 'tool:' row in {args.pending} covers it")

    failed = standinmod.failures(names, outcomes, rows)
    for outcome in failed:
        if outcome.stands_in:
            print(f"{outcome.item.name}: the whole-index run does not reproduce signoff's figure, and its row does "
                  f"not say so")
    strays = standinmod.unlisted_others(names, others, rows)
    for item in strays:
        print(f"{item}: not a delay or slew item, and no row in {args.pending} lists it")
    return 1 if failed or strays or unlisted else 0


def first_index(args):
    build = Path(args.build)
    name = f"{args.set}_{args.corner}"
    command = invocation(f"umbrellabus first-index --set {args.set} --corner {args.corner}"
                         + (f" --cells {' '.join(args.cells)}" if args.cells else ""), args)
    setup = ch.make_setup(args.corner, args.kit)
    percent, floor = pendingmod.limits(args.limits)
    record, models = restore_record(build, args.set, args.corner)
    names = args.cells or list(firstindex.CELLS)
    for cell in names:
        if cell not in models:
            raise firstindex.FirstIndexError(f"{record} has no model of {cell}")
    chosen = {cell: models[cell] for cell in names}
    cells = {cell: load_cell(build, args.set, cell) for cell in names}
    root = build / "run" / f"firstindex_{name}"
    rows = firstindex.run(setup, cells, chosen, root, percent, floor, args.jobs)
    found = firstindex.loads(setup, chosen, root)
    text = firstindex.text(rows, found, percent, floor, command)
    publish(build / "firstindex", f"{name}.txt", text)
    return 1 if firstindex.failed(rows, found) else 0


def enable_step(args):
    build = Path(args.build)
    setup = ch.make_setup(args.corner, args.kit)
    names = args.cells or [name for name in SETS[args.set] if name.startswith("ub_")]
    cells = [load_cell(build, args.set, name) for name in names]
    _, grids = committed_grids(args, names, verdicts=False)
    root = build / "run" / f"enablestep_{args.set}_{args.corner}"
    owns = ch.measure_owns(setup, cells, root, args.jobs)
    command = f"umbrellabus enable-step --set {args.set} --corner {args.corner}" + (" --fastest" * args.fastest)
    found = enablestep.table(setup, cells, owns, grids, root, args.jobs, args.fastest)
    failed = [entry for entry in found if isinstance(entry, Exception)]
    rows = [entry for entry in found if not isinstance(entry, Exception)]
    text = enablestep.text(rows, setup.vdd, command)
    folder = publish(build / "enablestep", f"{args.set}_{args.corner}.txt", text)
    for error in failed:
        print(f"failed {error}")

    # Z at two loads either side of the largest crossing of the first close cell
    close = [cell for cell in cells if cell.arrangement == "close"]
    if close:
        cell = close[0]
        edge = enablestep.stepping_edge(cell.function)
        candidates = [row for row in rows if row.cell == cell.name and row.edge == edge and row.crossing is not None]
        if candidates:
            widest = max(candidates, key=lambda row: (row.crossing, -row.slew))
            plot = enablestep.figure(setup, cell, owns[cell.name], widest.state, widest.slew, widest.crossing,
                                     root / f"{cell.name}.figure", folder / f"step_{cell.name}_{args.corner}.png")
            print(f"figure of Z in {plot}")
    return 1 if failed else 0


def enable_state(args):
    build = Path(args.build)
    setup = ch.make_setup(args.corner, args.kit)
    names = args.cells or list(SETS[args.set])
    cells = [load_cell(build, args.set, name) for name in names]
    _, grids = committed_grids(args, names, verdicts=False)
    root = build / "run" / f"enablestate_{args.set}_{args.corner}"
    owns = ch.measure_owns(setup, cells, root, args.jobs)
    found = enablestep.state_runs(setup, cells, owns, grids, root, args.jobs)
    rows = enablestep.state_rows(cells, found)
    text = enablestep.state_text(rows, f"umbrellabus enable-state --set {args.set} --corner {args.corner}")
    publish(build / "enablestep", f"state_{args.set}_{args.corner}.txt", text)
    mismatches = enablestep.state_mismatches(rows)
    for cell, edge, slower, characterised in mismatches:
        print(f"{cell} {edge}: the slowest state is {slower}, not the characterised {characterised}")
    return 1 if mismatches else 0


def leakage(args):
    build = Path(args.build)
    setup = ch.make_setup(args.corner, args.kit)
    names = args.cells or list(SETS[args.set])
    cells = [load_cell(build, args.set, name) for name in names]
    rows = ch.leakage_convergence(setup, cells, build / "run" / f"leakage_{args.set}_{args.corner}", args.jobs)
    text = ch.leakage_text(rows, f"umbrellabus leakage --set {args.set} --corner {args.corner}")
    publish(build / "leakage", f"{args.set}_{args.corner}.txt", text)
    return 1 if any(row["move"] >= ch.LEAKAGE_AGREEMENT for row in rows) else 0


def write_netlists(args):
    table = Path(args.table)
    written = netlistmod.write(table, table.parent)
    print(f"netlist: {len(written)} schematics and Verilog models written from {table}")
    return 0


def draw(args):
    table = netlistmod.read_table(Path(args.table))
    entries = {entry.name: entry for entry in table.cells}
    names = args.cells or [name for name in entries if entries[name].kind in drawmod.DRAWN_KINDS]
    unknown = [name for name in names if name not in entries]
    if unknown:
        raise drawmod.DrawError(f"{', '.join(unknown)} not in {args.table}")
    rcfile = drawmod.magicrc(os.environ.get("PDK_ROOT", ""), args.kit)
    failed = 0
    for name in names:
        layout = drawmod.plan(table, entries[name])
        errors = drawmod.draw(layout, args.build, rcfile)
        width = layout.width / 1000
        if errors:
            failed += 1
            listed = ", ".join(f"{rule} {count}" for rule, count in errors.items())
            print(f"{name}: {width:.2f} by {drawmod.HEIGHT / 1000:.2f} um, Magic finds {listed}")
        else:
            print(f"{name}: {width:.2f} by {drawmod.HEIGHT / 1000:.2f} um, clean in Magic's full rules but the "
                  f"tap rules, written to {args.build}/gds and {args.build}/lef")
    return 1 if failed else 0


def write_verilog(args):
    # the committed models with path delays from the slow corner's tables, which the fast inputs of the typical
    # corner's tables reach but not the other way round
    build = Path(args.build)
    records = {corner: restore_record(build, args.set, corner) for corner in reversed(DRAWN_CORNERS)}
    setup = ch.make_setup(DRAWN_CORNERS[-1], args.kit)
    names = args.cells or list(SETS[args.set])
    for name in names:
        absent = [str(record) for record, models in records.values() if name not in models]
        if absent:
            raise verilogmod.VerilogError(f"{', '.join(absent)} holds no model of {name}")
        slow, *others = (models[name] for _, models in records.values())
        paths = verilogmod.path_delays(slow, others, setup.header.time_scale / 1e-9)
        source = netlistmod.TABLE.parent / f"{name}.v"
        if not source.is_file():
            raise verilogmod.VerilogError(f"no Verilog model at {source}")
        text = verilogmod.timed(source.read_text(), name, paths,
                                f"{source} and the {args.set} tables at {DRAWN_CORNERS[-1]}, fastest slew and middle load")
        path = verilogmod.write(build / "verilog" / f"{name}.v", text)
        print(f"{name}: path delays from A and {slow.enable} written to {path}")
    return 0


def layout_table(args):
    # signoff's figures of the drawn cells, and the kit's cells extracted the same way into build/kitwiring
    build = Path(args.build)
    _, data, _ = standinmod.configuration(args.config, args.define)
    report_path = build / "signoff" / data["name"] / "report.json"
    if not report_path.is_file():
        raise drawmod.DrawError(f"no signoff report at {report_path}; run signoff first")
    figures = json.loads(report_path.read_text()).get("figures", {})
    kit = kitmod.open_kit(args.kit)
    cells = sorted({key.split(".")[0] for key in figures if key.endswith(".area_um2")},
                   key=lambda name: (name.split("_")[1], int(name.split("_")[3]), name.split("_")[2]))
    if not cells:
        raise drawmod.DrawError(f"{report_path} holds no area figure")
    sizes = []
    for cell in cells:
        if f"{cell}.wiring_fF" not in figures:
            raise drawmod.DrawError(f"{report_path} holds no wiring figure of {cell}")
        model = cellsmod.load(cell, netlist_path(build, "drawn", cell))
        kit_cell = model.kit_equivalent
        width, height = kitmod.cell_size(kit, kit_cell)
        sizes.append(drawmod.Size(cell, figures[f"{cell}.area_um2"], figures[f"{cell}.wiring_fF"], kit_cell,
                                  width * height, drawmod.wiring(build / "kitwiring" / f"{kit_cell}.spice") * 1e15))
    command = "umbrellabus layout-table" + "".join(f" --define {item}" for item in args.define)
    text = drawmod.size_text(sizes, command)
    publish(build / "layout", f"sizes_{data['name']}.txt", text)
    return 0


def offstate_table(args):
    # the drawn cells' written levels, and the kit's cells measured by the same deck from build/kitwiring
    build = Path(args.build)
    setup = ch.make_setup(args.corner, args.kit)
    record, models = restore_record(build, args.set, args.corner)
    scale = setup.header.capacitance_scale
    names = [name for name in SETS[args.set] if name in models]
    if not names:
        raise checks.ChecksError(f"{record} holds no cell of the {args.set} set")
    drawn = {name: load_cell(build, args.set, name) for name in names}
    kit_names = sorted({cell.kit_equivalent for cell in drawn.values()})
    kit_cells = [cellsmod.load(name, build / "kitwiring" / f"{name}.spice") for name in kit_names]
    kit_found = ch.measure_static(setup, kit_cells, build / "run" / f"offstate_kit_{args.corner}", args.jobs)
    rows = []
    for name, cell in drawn.items():
        levels = {tag: pinac.written(models[name], tag, scale) for tag in pinac.LEVELS}
        kit_levels = {tag: kit_found[cell.kit_equivalent][tag] for tag in pinac.LEVELS}
        rows.append(pinac.OffState(name, levels, cell.kit_equivalent, kit_levels))
    command = invocation(f"umbrellabus offstate-table --set {args.set} --corner {args.corner}", args)
    publish(build / "layout", f"offstate_{args.set}_{args.corner}.txt", pinac.offstate_text(rows, command))
    return 0


def stack_order(args):
    build = Path(args.build)
    refused = 0
    for name in args.cells or SETS[args.set]:
        cell = load_cell(build, args.set, name)
        try:
            order = netlistmod.check_stack(cell)
        except netlistmod.StackError as error:
            print(f"refused {name}: {error}")
            refused += 1
            continue
        print(f"{name}: {order['pull_up']} gates next to Z in the pull-up stack and {order['pull_down']} in the "
              f"pull-down stack, as a {cell.arrangement} cell has them")
    return 1 if refused else 0


def pending(args):
    rows = pendingmod.read(args.pending)
    print(f"{args.pending}: {len(rows)} rows")
    for row in rows:
        print(f"  {row.key}  {row.reason}")
    gates = pendingmod.gate_rows(rows)
    for row in gates:
        print(f"accuracy gate on the pending list (line {row.line}): {row.key}")
    return 1 if gates else 0


OPTIONS = {
    "corner": dict(default="tt_025C_1v80"),
    "set": dict(default="kit", choices=sorted(SETS)),
    "against": dict(required=True, choices=sorted(SETS)),
    "cells": dict(nargs="*"),
    "kit": dict(default="sky130A"),
    "jobs": dict(type=int),
    "build": dict(default="build"),
    "limits": dict(default="signoff/kitcheck.limits.toml"),
    "pending": dict(default="signoff/pending"),
    "config": dict(default="signoff/kitcheck.toml"),
    "table": dict(default=str(netlistmod.TABLE)),
    "release": dict(action="store_true",
                    help="refine the grids, run every check point and rewrite the committed grid file"),
    "grids": dict(default=str(gridsmod.FOLDER)),
    "points": dict(default=str(disablecheck.KEPT), help="the disable points that every check of a cell runs"),
    "fastest": dict(action="store_true", help="measure at the fastest slew of each grid only"),
    "sample": dict(default="ci", choices=sorted(straps.SAMPLES)),
    "designs": dict(nargs="*"),
    "corners": dict(nargs="*", choices=("tt_025C_1v80", "ss_125C_1v60"), help="the strap corners to play back, "
                    "both where none is given"),
    "cut": dict(action="store_true", help="play back drivers 1 and N only, and both parked levels only where the "
                "written bounds of Z's capacitance differ by more than a tenth of the class bound"),
    "define": dict(action="append", default=[], metavar="NAME=VALUE",
                   help="set an entry of the configuration's [vars], as signoff's -D does"),
}

COMMANDS = (
    ("characterise", characterise, "measure cells on their committed grids, or refine them in a release run",
     None, ("corner", "set", "cells", "kit", "jobs", "build", "limits", "release", "grids")),
    ("check-disable", check_disable, "direct runs against the written disable tables", None,
     ("corner", "set", "cells", "kit", "jobs", "build", "limits", "pending", "release", "grids", "points")),
    ("check-capacitance", check_capacitance, "pin capacitances against AC sweeps at the same bias", None,
     ("corner", "set", "cells", "kit", "jobs", "build", "pending")),
    ("liberty", write_liberty, "write Liberty of the parts that passed their checks", None,
     ("corner", "set", "kit", "build", "pending", "config")),
    ("compare-disable", compare_disable, "the disable tables against the kit's, not gated", None,
     ("corner", "set", "kit", "build", "limits")),
    ("compare-kit", compare_kit, "the own cells' delay and slew tables against the kit's, close cells gated",
     None, ("corner", "set", "kit", "build")),
    ("compare-views", compare_views, "each cell of one set against the same cell of another, not gated", None,
     ("corner", "set", "against", "cells", "kit", "build")),
    ("compare-arrangements", compare_arrangements, "far cells against close cells at the close cells' index "
     "points, not gated", None, ("corner", "set", "kit", "build")),
    ("disable-candidates", disable_candidates, "the candidate disable definitions on one cell",
     ("cell", dict(nargs="?", default="sky130_fd_sc_hd__einvn_1")), ("corner", "kit", "build")),
    ("disable-fractions", disable_fractions, "how smooth each stopping fraction is over slew",
     ("cells", dict(nargs="*")), ("corner", "kit", "build")),
    ("standin", standin, "direct runs for signoff's three-state arcs items", ("config", {}),
     ("pending", "jobs", "build", "define")),
    ("pending", pending, "print the pending list and refuse accuracy gates on it", None, ("pending",)),
    ("first-index", first_index, "report_dcalc and direct runs at each table's first index", None,
     ("corner", "set", "cells", "kit", "jobs", "build", "limits")),
    ("netlist", write_netlists, "write the schematics and Verilog models of the cell table", None, ("table",)),
    ("draw", draw, "draw the cells in Magic and write their GDS and LEF", None, ("cells", "kit", "build", "table")),
    ("verilog", write_verilog, "the Verilog models with path delays from the slow corner's tables", None,
     ("set", "cells", "kit", "build")),
    ("layout-table", layout_table, "area and wiring of the drawn cells beside the kit's cells", None,
     ("config", "define", "kit", "build")),
    ("offstate-table", offstate_table, "off-state Z capacitance at both levels of A beside the kit's cells", None,
     ("corner", "set", "kit", "jobs", "build")),
    ("stack-order", stack_order, "check which gates sit next to Z in every output stack", None,
     ("set", "cells", "build")),
    ("leakage", leakage, "leakage of every state at the default, written and tighter abstol", None,
     ("corner", "set", "cells", "kit", "jobs", "build")),
    ("enable-step", enable_step, "the step on Z at the enable edge and the load at which it crosses the slew "
     "threshold", None, ("corner", "set", "cells", "kit", "jobs", "build", "grids", "fastest")),
    ("enable-state", enable_state, "the enable delay from each internal state against the settled one", None,
     ("corner", "set", "cells", "kit", "jobs", "build", "grids")),
    ("straps", straps.draw, "lay out the strap designs in Magic and write their GDS, LEF, Verilog and schematic",
     None, ("sample", "designs", "jobs", "build")),
    ("strap-spef", straps.write_spef, "cut each bus net from Magic's flat RC extraction and write its SPEF", None,
     ("sample", "designs", "jobs", "build")),
    ("strap-config", straps.write_config, "write signoff's strap configuration with steps from slow-corner runs",
     None, ("sample", "jobs", "build")),
    ("check-spef", straps.check_spef, "the SPEF in ngspice against the flat extractions at every driver", None,
     ("sample", "designs", "jobs", "build", "pending")),
    ("check-stacks", straps.check_stacks, "eight drivers' wire capacitance against one driver's and the via stacks",
     None, ("sample", "designs", "build", "pending")),
    ("strap-sta", straps.check_annotation, "OpenSTA reads each design with its SPEF, annotates every net and "
     "counts a least load above every driver's min_capacitance", None, ("sample", "designs", "build", "pending")),
    ("check-division", straps.check_division, "each strap's SPEF in ngspice against the same network divided "
     "twice as finely, driven through the strongest and weakest drawn drivers", None,
     ("sample", "designs", "jobs", "build", "pending")),
    ("piece-rule", straps.piece_rule, "derive the longest piece of strap wire from the release library's drivers "
     "and uniform lines in ngspice", None, ("jobs", "build")),
    ("reduce", reduce.reduce_nets, "every strap net's Elmore, pi and moment-matched forms, issued by the rule and "
     "gated in ngspice against the full network at both corners", None,
     ("sample", "designs", "jobs", "build", "pending")),
    ("reduction-rule", reduce.reduction_rule, "derive the issuance rule of the reduced forms from canonical lines "
     "behind the release library's strongest and weakest drivers", None, ("jobs", "build")),
    ("playback", playback.playback_straps, "time every strap driver's A to Z path in a view of its own with "
     "OpenSTA and play it back in ngspice with the parked drivers' netlists, at both corners", None,
     ("sample", "designs", "corners", "cut", "jobs", "build", "pending")),
    ("check-straps", straps.check_geometry, "each strap's resistance against the kit's resistor models and its own "
     "shapes' capacitance against the technology LEF", None, ("sample", "designs", "jobs", "build")),
)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="umbrellabus")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, handler, text, positional, options in COMMANDS:
        command = commands.add_parser(name, help=text)
        if positional:
            command.add_argument(positional[0], **positional[1])
        for option in options:
            command.add_argument(f"--{option}", **OPTIONS[option])
        command.set_defaults(handler=handler)
    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except (kitmod.KitError, cellsmod.CellError, ch.CharacteriseError, standinmod.StandinError,
            pendingmod.PendingError, standinmod.direct.DirectError, checks.ChecksError,
            disablecheck.DisableCheckError, kitcompare.CompareError, candidatesmod.CandidateError,
            firstindex.FirstIndexError, firstindex.sta.StaError, gridsmod.GridError,
            enablestep.StepError, liberty.LibertyError, drawmod.DrawError, pinac.PinError) as error:
        print(f"umbrellabus: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
