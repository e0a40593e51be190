import json
from pathlib import Path

from .. import characterise as ch
from .. import kit as kitmod
from .. import pending as pendingmod
from ..checks import publish
from . import (annotation, compare, config, convergence, distributed, extract, geometry, laws, layers, layout, rule,
               spef, stacks, stage, techlef)
from .designs import BUS, CI_DESIGNS, DRAWN_CELLS, RECEIVER, StrapError, design, release_designs

SAMPLES = {"ci": CI_DESIGNS, "release": release_designs(DRAWN_CELLS)}
TYPICAL = "tt_025C_1v80"
LIBRARIES = {"ci": "drawn-ci", "release": "drawn"}
# the kit extracted, without resistors, for the receiver's own netlist
RECEIVER_NETLIST = f"{RECEIVER}.spice"
KIT_LIBERTY = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib") / f"sky130_fd_sc_hd__{TYPICAL}.lib"
# the least load is checked at both corners of the drawn library, the typical one first
LEAST_LOAD_CORNERS = (TYPICAL, "ss_125C_1v60")
# each pin's own capacitance, taken high, only to size how long a run lasts
PIN_ALLOWANCE = 5e-15


def names_of(args):
    names = list(args.designs or SAMPLES[args.sample])
    for name in names:
        design(name)
    return names


def report_name(stem, args):
    # a run on named designs keeps its report apart from the whole sample's
    return f"{stem}_{args.sample}" + ("_designs" if args.designs else "")


def invocation(command, args):
    text = f"umbrellabus {command} --sample {args.sample}"
    if getattr(args, "designs", None):
        text += " --designs " + " ".join(args.designs)
    return text


def draw(args):
    rcfile = stage.rcfile()
    names = names_of(args)
    generator = invocation("straps", args)
    plans = stage.map_designs(lambda name: stage.build_one(name, args.build, rcfile, generator), names, args.jobs)
    for name, plan in plans.items():
        print(f"{name}: {plan.width / 1000:.2f} by {plan.height / 1000:.2f} um, clean in Magic's full rules, "
              f"written to {Path(args.build) / 'straps'}")
    return 0


def write_spef(args):
    rcfile = stage.rcfile()
    names = names_of(args)
    temperatures = stage.TEMPERATURES[args.sample]
    kit_laws = laws.read()
    magic = layers.magic_values(techlef.read(stage.tech_lef()))
    networks = stage.map_designs(
        lambda name: stage.spef_one(name, args.build, rcfile, temperatures, kit_laws, magic), names, args.jobs)
    paths = stage.Paths(Path(args.build))
    for name, (network, written) in networks.items():
        resistance = sum(value for _, _, value in network.resistors)
        counts = ", ".join(f"{len(net.nodes) + len(net.pins)} at {spef.temperature_text(temperature)}"
                           for temperature, net in written.items())
        print(f"{name}: {len(network.resistors)} resistors of {resistance:.1f} ohm in all, "
              f"{len(network.capacitors)} capacitors of {network.total_capacitance() * 1e15:.3f} fF, "
              f"{len(network.pins)} pins, cut to {paths.cut(name)}, divided into nodes {counts}")
    return 0


# comparison decks

class Views:
    def __init__(self, build, name):
        self.paths = stage.Paths(Path(build))
        self.name = name
        self.design = design(name)
        self.parasitics = spef.read(self.paths.cut(name), stage.design_pins(self.design), temperature=spef.NOMINAL)
        cell = self.design.cell
        self.driver = compare.read_subcircuit(Path(build) / "extracted" / f"{cell}.spice", cell)
        self.receiver = compare.read_subcircuit(Path(build) / "extracted" / RECEIVER_NETLIST, RECEIVER)
        self.rising = self.design.kind == "ebufn"
        net = self.parasitics.nets[compare.BUS]
        self.load = sum(value for _, value in net.capacitors) + (self.design.count + 1) * PIN_ALLOWANCE

    def spef_builder(self, active):
        return compare.spef_circuit(self.design, active, self.parasitics, self.driver, self.receiver, self.rising)

    def own_builder(self):
        folder = self.paths.rc(self.name)
        flat = extract.read_flat(folder / "flat.ext", folder / "flat.res.ext", folder / "flat.spice")
        whole = compare.read_subcircuit(folder / "flat.spice", "flat")
        driver, receiver = stage.macros(self.design, self.paths.build)
        plan = layout.plan(self.design, driver, receiver)
        outlines = stage.outlines(plan, driver, receiver)
        return lambda active: compare.own_flat_circuit(self.design, active, flat, whole, outlines, self.rising)

    def flat_builder(self):
        whole = compare.read_subcircuit(self.paths.flat(self.name), self.name)
        return lambda active: compare.flat_circuit(self.design, active, whole, self.rising)


def slow_decks(slow, view):
    # drivers 1 and N on the SPEF at the slow corner, for the settling of X that sets signoff's step
    ends = sorted({1, view.design.count})
    found = compare.decks(slow, view.design, view.load, {"spef": view.spef_builder}, ends)
    for deck_ in found:
        deck_.name = deck_.name.replace("_spef", "_slow")
    return found


def settling(results, strap_design):
    return max(results[(strap_design.name, active, "slow")]["x_settle"]
               for active in sorted({1, strap_design.count}))


def check_spef(args):
    build = Path(args.build)
    names = names_of(args)
    setup = ch.make_setup(TYPICAL)
    slow = ch.make_setup(config.SLOW_CORNER)
    listed, steps = config.read(config.path(args.sample))
    absent = [name for name in names if name not in steps]
    if absent:
        raise StrapError(f"{config.path(args.sample)} sets no step for {absent[0]}")
    decks, views = [], {}
    for name in names:
        view = Views(build, name)
        views[name] = view
        builders = {"spef": view.spef_builder, "own": view.own_builder(), "flat": view.flat_builder()}
        decks += compare.decks(setup, view.design, view.load, builders, range(1, view.design.count + 1))
        decks += slow_decks(slow, view)
    results = compare.run(decks, build / "straps" / "runs", jobs=args.jobs)

    rows = {"own": [], "flat": []}
    for name in names:
        for reference in rows:
            rows[reference] += compare.rows(views[name].design, results, reference)
    failed, verdicts = compare.judge(rows["own"], rows["flat"], pendingmod.read(args.pending))
    step_rows = []
    for name in names:
        settle = settling(results, views[name].design)
        passed = steps[name] * 1e-9 > settle
        failed += 0 if passed else 1
        step_rows.append((name, settle, steps[name], passed))

    command = invocation("check-spef", args)
    text = "\n\n".join([compare.text(rows["own"], command, "own flat extraction"),
                        compare.text(rows["flat"], command, "signoff's flat extraction", verdicts),
                        compare.worst_text(rows["own"], rows["flat"]),
                        compare.step_text(step_rows, config.SLOW_CORNER)])
    report = {"command": command, "own": [compare.as_dict(row) for row in rows["own"]],
              "flat": [dict(compare.as_dict(row), listed=bool(owner)) for row, owner in verdicts],
              "steps": [{"design": name, "settle_s": settle, "step_ns": step, "passed": passed}
                        for name, settle, step, passed in step_rows]}
    folder = build / "checks"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{report_name('straps', args)}.json").write_text(json.dumps(report, indent=1) + "\n")
    publish(folder, f"{report_name('straps', args)}.txt", text)
    return 1 if failed else 0


def write_config(args):
    # the committed file lists the whole sample, so this command takes no list of designs
    build = Path(args.build)
    names = list(SAMPLES[args.sample])
    slow = ch.make_setup(config.SLOW_CORNER)
    decks = []
    for name in names:
        decks += slow_decks(slow, Views(build, name))
    results = compare.run(decks, build / "straps" / "runs", jobs=args.jobs)
    settles = {name: settling(results, design(name)) for name in names}
    text = config.text(names, settles, invocation("strap-config", args))
    config.path(args.sample).write_text(text)
    print(f"{config.path(args.sample)}: {len(names)} designs, steps of "
          f"{min(config.step_ns(value) for value in settles.values())} to "
          f"{max(config.step_ns(value) for value in settles.values())} ns")
    return 0


def receiver_liberty(build, corner):
    return Path(build) / "lib" / f"receiver_{corner}.lib"


def check_annotation(args):
    # OpenSTA at each corner reads the drawn library and the receiver's Liberty of that corner, and the network
    # of its temperature
    build = Path(args.build)
    names = names_of(args)
    paths = stage.Paths(build)
    pending = pendingmod.read(args.pending)
    blocks, failed = [], []
    for corner in LEAST_LOAD_CORNERS:
        drawn = build / "lib" / f"{LIBRARIES[args.sample]}_{corner}.lib"
        libraries = [drawn, receiver_liberty(build, corner)]
        temperature = kitmod.corner(corner).temp
        limits, reports = {}, []
        for name in names:
            strap_design = design(name)
            named = None if corner == TYPICAL else corner

            # a driver that the corner's library lacks leaves the design unchecked there
            if not annotation.holds_cell(drawn, strap_design.cell):
                verdict, passed = annotation.absent(name, strap_design.cell, drawn, pending, named)
                reports.append(f"{name}: not run\n  {verdict}")
                if not passed:
                    failed.append((corner, name))
                continue
            spef_path = paths.spef(name, temperature)
            spef.read(spef_path, stage.design_pins(strap_design), temperature=temperature)
            if strap_design.cell not in limits:
                limits[strap_design.cell] = annotation.min_capacitance(drawn, strap_design.cell)
            result = annotation.run(name, paths.netlist(name), libraries, spef_path,
                                    build / "straps" / "sta" / corner)
            rows = annotation.least_load(result, limits)
            verdict, passed = annotation.verdict(name, rows, pending, named)
            reports.append(annotation.text(result, rows).rstrip() + (f"\n  {verdict}" if verdict else ""))
            if not passed:
                failed.append((corner, name))
        blocks.append(f"OpenSTA on each design's Verilog, Liberty and SPEF at {corner} with the network of "
                      f"{temperature:g} C ({invocation('strap-sta', args)})\n" + "\n".join(reports))
    publish(build / "checks", f"{report_name('strap_annotation', args)}.txt", "\n\n".join(blocks))
    return 1 if failed else 0


def check_stacks(args):
    build = Path(args.build)
    names = names_of(args)
    rcfile = stage.rcfile()
    paths = stage.Paths(build)
    pending = pendingmod.read(args.pending)
    found = []
    for one, eight in stacks.pairs(names):
        wires = {}
        for name in (one, eight):
            parasitics = spef.read(paths.spef(name), stage.design_pins(design(name)), temperature=spef.NOMINAL)
            wires[name] = sum(value for _, value in parasitics.nets[compare.BUS].capacitors)
        shapes = {name: extract.shapes(paths.gds(name), name, paths.folder("shapes") / name, rcfile)
                  for name in (one, eight)}
        found.append(stacks.Pair(one, eight, wires[one], wires[eight], shapes[one], shapes[eight]))
    listed = {pair.eight: next((row for row in pending if row.covers(stacks.key(pair))), None) for pair in found}
    publish(build / "checks", f"{report_name('strap_stacks', args)}.txt",
            stacks.text(found, invocation("check-stacks", args), listed))
    return 0 if all(pair.passed or listed[pair.eight] for pair in found) else 1


def check_geometry(args):
    build = Path(args.build)
    names = names_of(args)
    temperatures = stage.TEMPERATURES[args.sample]
    kit_laws = laws.read()
    technology = techlef.read(stage.tech_lef())
    models = kitmod.model_lines(kitmod.open_kit(), kitmod.corner(TYPICAL).process)
    paths = stage.Paths(build)
    rcfile = stage.rcfile()

    # kit resistor models along each drawn path
    plans, decks = {}, []
    for name in names:
        strap_design = design(name)
        driver, receiver = stage.macros(strap_design, build)
        plans[name] = layout.plan(strap_design, driver, receiver)
        decks.append(geometry.deck(name, plans[name], kit_laws, temperatures, models))
    modelled = geometry.model_resistances(decks, build / "straps" / "runs", args.jobs)

    # each network's resistance and the far end's Elmore delay
    resistances, delays, contexts = [], [], {}
    for name in names:
        pins = stage.design_pins(design(name))
        nominal = spef.read(paths.spef(name), pins, temperature=spef.NOMINAL).nets[BUS]
        contexts[name] = nominal.total
        raw = geometry.resistance(nominal, geometry.NEAR, geometry.FAR)
        for temperature in temperatures:
            net = spef.read(paths.spef(name, temperature), pins, temperature=temperature).nets[BUS]
            total = geometry.resistance(net, geometry.NEAR, geometry.FAR)
            model = modelled[f"{name}_resistance"][geometry.measure_name(temperature).lower()]
            resistances.append(geometry.ResistanceRow(name, temperature, raw, total, model))
            delays.append((name, temperature, total, net.total,
                           geometry.elmore(net, geometry.NEAR, geometry.FAR)))

    # own shapes in Magic against the technology LEF
    own = stage.map_designs(
        lambda name: extract.shapes(paths.gds(name), name, paths.folder("own") / name, rcfile,
                                    rails=geometry.own_shapes(plans[name])[1]), names, args.jobs)
    capacitances = []
    for name in names:
        lef, _ = geometry.lef_capacitance(plans[name], technology)
        capacitances.append(geometry.CapacitanceRow(name, own[name], lef, contexts[name]))

    command = invocation("check-straps", args)
    publish(build / "checks", f"{report_name('strap_geometry', args)}.txt",
            geometry.text(resistances, capacitances, delays, command).rstrip())
    report = {"command": command,
              "resistance": [dict(design=row.design, temperature=row.temperature, magic=row.magic, spef=row.spef,
                                  model=row.model, error=row.error, passed=row.passed) for row in resistances],
              "capacitance": [dict(design=row.design, own=row.own, lef=row.lef, context=row.context,
                                   error=row.error, passed=row.passed) for row in capacitances],
              "elmore": [dict(design=design_, temperature=temperature, resistance=total, capacitance=capacitance,
                              delay=delay) for design_, temperature, total, capacitance, delay in delays]}
    (build / "checks" / f"{report_name('strap_geometry', args)}.json").write_text(json.dumps(report, indent=1) + "\n")
    missed = [row for row in resistances + capacitances if not row.passed]
    return 1 if missed else 0


def cut_network(parasitics):
    # the cut network as the strap stage wrote it, with its nodes' positions
    net = convergence.bus_of(parasitics)
    missing = sorted(node for node in net.nodes() if node not in net.pins and node not in net.positions)
    if missing:
        raise StrapError(f"{net.where}: the node {missing[0]} of {net.name} has no position")
    return extract.Network(net.name, dict(net.pins), {node: net.positions[node] for node in net.nodes()
                                                      if node not in net.pins},
                           list(net.resistors), list(net.capacitors))


def receiver_load():
    return annotation.pin_capacitance(stage.kit_file(KIT_LIBERTY, "Liberty of the receiver"), RECEIVER, "A")


def design_loads(strap_design, driver, receiver):
    # each driver's Z and the receiver's A with the given capacitances
    loads = {f"d{number}:Z": driver for number in range(1, strap_design.count + 1)}
    loads["r:A"] = receiver
    return loads


def pin_loads(strap_design, library):
    # every pin's capacitance in the typical corner's Liberty, the one corner with every drawn cell
    return design_loads(strap_design, annotation.pin_capacitance(library, strap_design.cell, "Z"), receiver_load())


def check_division(args):
    build = Path(args.build)
    names = names_of(args)
    temperatures = (spef.NOMINAL,) + stage.TEMPERATURES[args.sample]
    kit_laws = laws.read()
    technology = techlef.read(stage.tech_lef())
    magic = layers.magic_values(technology)
    setup = ch.make_setup(TYPICAL)
    library = build / "lib" / f"{LIBRARIES[args.sample]}_{TYPICAL}.lib"
    paths = stage.Paths(build)

    # each written network beside the same network divided twice as finely
    decks, written, counts, runs, plans, loads = [], {}, {}, [], {}, {}
    for name in names:
        strap_design = design(name)
        pins = stage.design_pins(strap_design)
        driver, receiver = stage.macros(strap_design, build)
        plans[name] = layout.plan(strap_design, driver, receiver)
        network = cut_network(spef.read(paths.cut(name), pins, temperature=spef.NOMINAL))
        divisions = layers.divide(network, plans[name], magic)
        loads[name] = pin_loads(strap_design, library)
        positions = convergence.positions_of(strap_design.count)
        for temperature in temperatures:
            net = convergence.bus_of(spef.read(paths.spef(name, temperature), pins, temperature=temperature))
            ohms = [layers.values(division, kit_laws, temperature, magic) for division in divisions]
            finer = distributed.divide(network, divisions, ohms, finer=2)
            written[(name, temperature)] = net
            counts[(name, temperature)] = len(net.nodes())
            for drive in convergence.DRIVES:
                decks.append(convergence.deck(name, temperature, drive, {"spef": net, "finer": finer}, positions,
                                              loads[name], setup))
                runs.append((name, temperature, drive, positions))

    # one design against a ladder of its drawn geometry in the kit's models at the typical temperature
    ladder = None
    if convergence.LADDER_DESIGN in names:
        name = convergence.LADDER_DESIGN
        temperature = kitmod.corner(TYPICAL).temp
        ladder = convergence.ladder_deck(plans[name], written[(name, temperature)], kit_laws, technology,
                                         setup.models, temperature, loads[name], setup)
        decks.append(ladder[0])
    results = convergence.run(decks, build / "straps" / "division", jobs=args.jobs)

    rows = []
    for deck_, (name, temperature, drive, positions) in zip(decks, runs):
        rows += convergence.rows(name, temperature, drive, positions, results[deck_.name])
    pieces = convergence.rule_rows(written)
    command = invocation("check-division", args)
    report_text = convergence.text(rows, pieces, command, counts)
    ladder_rows, ladder_failed = [], False
    if ladder is not None:
        pending = pendingmod.read(args.pending)
        ladder_rows = convergence.ladder_rows(results[ladder[0].name])
        listed = {view: next((row for row in pending if row.covers(convergence.ladder_key(view))), None)
                  for view in convergence.LADDER_VIEWS}
        ladder_failed = convergence.ladder_failed(ladder_rows, listed)
        report_text += "\n" + convergence.ladder_text(ladder_rows, ladder[1], ladder[2], listed)
    publish(build / "checks", f"{report_name('strap_division', args)}.txt", report_text.rstrip())
    report = {"command": command,
              "rows": [dict(design=row.design, temperature=spef.temperature_text(row.temperature), drive=row.drive,
                            driver=row.driver, measure=row.measure, spef=row.spef, finer=row.finer,
                            error_ps=row.error_ps, error_pct=row.error_pct, passed=row.passed) for row in rows],
              "pieces": [dict(design=name, temperature=spef.temperature_text(temperature), first=first,
                              second=second, ohms=value, passed=passed, nodes=counts[(name, temperature)])
                         for name, temperature, first, second, value, passed in pieces],
              "ladder": [dict(view=row.view, drive=row.drive, measure=row.measure, spef=row.spef, ladder=row.ladder,
                              error_ps=row.error_ps, error_pct=row.error_pct, passed=row.passed)
                         for row in ladder_rows]}
    (build / "checks" / f"{report_name('strap_division', args)}.json").write_text(json.dumps(report, indent=1) + "\n")
    missed = [row for row in rows if not row.passed] + [piece for piece in pieces if not piece[5]]
    return 1 if missed or ladder_failed else 0


def piece_rule(args):
    # the rule's figures from the release library and uniform lines in ngspice
    build = Path(args.build)
    typical = build / "lib" / f"{LIBRARIES['release']}_{TYPICAL}.lib"
    slow = build / "lib" / f"{LIBRARIES['release']}_{config.SLOW_CORNER}.lib"
    strongest = rule.strongest(rule.drives(typical, rule.cells_in(typical)))
    weakest = rule.weakest(rule.drives(slow, rule.cells_in(slow)))
    setup = ch.make_setup(TYPICAL)
    load = receiver_load()
    technology = techlef.read(stage.tech_lef())
    found, lines = rule.run(setup, technology, rule.rounded(strongest.ohms), load, build / "straps" / "rule",
                            args.jobs)
    fraction = rule.derived(found)
    agreed = rule.agreement(strongest, weakest, fraction)
    report = rule.text(strongest, weakest, found, lines, fraction, agreed, "umbrellabus piece-rule")

    # the cut of the longest strap against a fine ladder of its totals at the typical temperature
    name = convergence.LADDER_DESIGN
    temperature = kitmod.corner(TYPICAL).temp
    net = convergence.bus_of(spef.read(stage.Paths(build).spef(name, temperature), stage.design_pins(design(name)),
                                       temperature=temperature))
    resistance = geometry.resistance(net, geometry.NEAR, geometry.FAR)
    capacitance = sum(value for _, value in net.capacitors)
    table = rule.table_deck(name, resistance, capacitance, load, setup)
    outcome = convergence.run([table], build / "straps" / "rule", jobs=1)[table.name]
    report += "\n" + rule.table_text(name, resistance, capacitance, load, outcome)
    publish(build / "checks", "piece_rule.txt", report.rstrip())
    return 0 if all(same for *_, same in agreed) else 1
