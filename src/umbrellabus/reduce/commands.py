import json
from pathlib import Path

from .. import characterise as ch
from .. import kit as kitmod
from .. import pending as pendingmod
from ..checks import publish
from ..straps import annotation, convergence, stage, techlef
from ..straps import compare as strapcompare
from ..straps import rule as straprule
from ..straps import spef
from ..straps.commands import LIBRARIES, design_loads, invocation, names_of, receiver_load, report_name
from ..straps.designs import STRAPS, design
from . import dcalc, forms, gate, report, rspf, rule
from .moments import ReduceError, tree

CORNERS = ("tt_025C_1v80", "ss_125C_1v60")
RULE_CORNERS = {"strongest": "tt_025C_1v80", "weakest": "ss_125C_1v60"}


def drive_of(library, cell):
    # the stronger edge, since a form loses accuracy as its driver grows stronger
    found = straprule.output_resistance(library, cell)
    return min(drive.ohms for drive in found), max(drive.ohms for drive in found)


def settling(features, weaker):
    return convergence.settling(weaker, features.resistance, features.capacitance)


class Job:
    # one design at one corner, with its forms issued before any is simulated
    def __init__(self, build, name, corner, pin, drives, receiver):
        self.design = design(name)
        self.corner = corner
        temperature = kitmod.corner(corner).temp
        paths = stage.Paths(Path(build))
        parasitics = spef.read(paths.spef(name, temperature), stage.design_pins(self.design),
                               temperature=temperature)
        self.net = convergence.bus_of(parasitics)
        self.loads = design_loads(self.design, pin, receiver)
        stronger, self.weaker = drives
        self.features = rule.features(self.net, self.loads, stronger)
        self.issued = rule.issued(self.features)
        self.reductions = {}
        for number in range(1, self.design.count + 1):
            root = f"d{number}:Z"
            self.reductions[root] = forms.reduce(tree(self.net, root, self.loads))

    def decks(self, setup, driver):
        settle = settling(self.features, self.weaker)
        return [gate.deck(self.design, self.corner, setup, driver, reduction, self.net, self.loads, edge, settle)
                for reduction in self.reductions.values() for edge in gate.EDGES]

    def rows(self, results):
        found = []
        for root in self.reductions:
            pins = [root] + sorted(pin for pin in self.net.pins if pin != root)
            for edge in gate.EDGES:
                name = gate.deck_name(self.design.name, self.corner, root, edge)
                if name not in results:
                    raise ReduceError(f"no reduction run {name}")
                found += gate.rows(self.design.name, self.corner, gate.number_of(root), edge, pins, results[name],
                                   self.issued)
        return found


def write_reduced(build, job, library):
    # each issued form as a SPEF reduced net, which OpenSTA must read with no warning and hold as written
    paths = stage.Paths(build)
    temperature = kitmod.corner(job.corner).temp
    cells = stage.spef_context(job.design)[0]
    liberties = dcalc.libraries(library)
    written = []
    for form in job.issued:
        stem = f"{job.design.name}_{spef.tag(temperature)}_{form}"
        path = paths.folder("reduced") / f"{stem}.spef"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(rspf.write(job.design.name, job.reductions, form, cells, temperature, job.loads))
        dcalc.check_read(path, job.design.name, paths.netlist(job.design.name), liberties,
                         build / "reduce" / "sta" / stem)
        written.append(path)
    return written


def reduce_nets(args):
    build = Path(args.build)
    names = names_of(args)
    receiver = receiver_load()
    pending = pendingmod.read(args.pending)
    libraries = {corner: build / "lib" / f"{LIBRARIES[args.sample]}_{corner}.lib" for corner in CORNERS}
    jobs, decks, absent = [], [], []
    for corner in CORNERS:
        setup = ch.make_setup(corner)
        library = libraries[corner]
        present = straprule.cells_in(library)
        cells = sorted({design(name).cell for name in names} & set(present))
        pins = {cell: annotation.pin_capacitance(library, cell, "Z") for cell in cells}
        drives = {cell: drive_of(library, cell) for cell in cells}
        drivers = {cell: strapcompare.read_subcircuit(build / "extracted" / f"{cell}.spice", cell) for cell in cells}
        for name in names:
            cell = design(name).cell
            if cell not in present:
                absent.append((name, corner, report.absent_owner(pending, name, corner)))
                continue
            job = Job(build, name, corner, pins[cell], drives[cell], receiver)
            decks += job.decks(setup, drivers[cell])
            jobs.append(job)
    written = stage.map_designs(lambda index: write_reduced(build, jobs[index], libraries[jobs[index].corner]),
                                range(len(jobs)), args.jobs)
    results = gate.run(decks, build / "reduce" / "runs", jobs=args.jobs)

    found = []
    for job in jobs:
        found += job.rows(results)
    command = invocation("reduce", args)
    folder = build / "checks"
    text = report.text(jobs, found, absent, command, sum(len(paths) for paths in written.values()))
    publish(folder, f"{report_name('reduction', args)}.txt", text.rstrip())
    (folder / f"{report_name('reduction', args)}.json").write_text(
        json.dumps(report.as_json(jobs, found, absent, command), indent=1) + "\n")
    return 1 if report.failed(found, absent) else 0


def reduction_rule(args):
    # canonical lines behind the strongest drawn driver at the typical corner and the weakest at the slow one
    build = Path(args.build)
    technology = techlef.read(stage.tech_lef())
    resistance, capacitance = straprule.line(STRAPS["m2_2000"], technology)
    per_ohm = capacitance / resistance
    longest = rule.LONGEST * max(straprule.line(strap, technology)[0] for strap in STRAPS.values())
    receiver = receiver_load()
    decks, cases, resistances = [], {}, {}
    for drive, corner in RULE_CORNERS.items():
        library = build / "lib" / f"drawn_{corner}.lib"
        found = straprule.drives(library, straprule.cells_in(library))
        resistances[corner] = found
        chosen = straprule.strongest(found) if drive == "strongest" else straprule.weakest(found)
        setup = ch.make_setup(corner)
        driver = strapcompare.read_subcircuit(build / "extracted" / f"{chosen.cell}.spice", chosen.cell)
        stronger, weaker = drive_of(library, chosen.cell)
        pin = annotation.pin_capacitance(library, chosen.cell, "Z")
        for ratio in rule.RATIOS:
            wire = ratio * stronger
            if wire > longest:
                continue
            net = rule.canonical_net(wire, per_ohm * wire)
            loads = {"d2:Z": pin, "d3:Z": pin, "r:A": receiver}
            features = rule.features(net, loads, stronger)
            reduction = forms.reduce(tree(net, "d1:Z", loads))
            strap_design = rule.canonical_design(chosen.cell, ratio)
            for edge in gate.EDGES:
                found_deck = gate.deck(strap_design, corner, setup, driver, reduction, net, loads, edge,
                                       settling(features, weaker))
                found_deck.name = f"{drive}_{found_deck.name}"
                decks.append(found_deck)
                cases[found_deck.name] = (drive, chosen, corner, ratio, features, edge, sorted(net.pins))
    results = gate.run(decks, build / "reduce" / "rule", jobs=args.jobs)

    rows = []
    for name, (drive, chosen, corner, ratio, features, edge, pins) in cases.items():
        pins = ["d1:Z"] + [pin for pin in pins if pin != "d1:Z"]
        found = gate.rows(f"line_{ratio:g}", corner, 1, edge, pins, results[name], forms.FORMS)
        rows += rule.canonical_rows(found, ratio, features.time, drive)
    ratios, slopes = rule.derived(rows)
    agreed = rule.agreement(ratios, slopes)
    publish(build / "checks", "reduction_rule.txt",
            report.rule_text(cases, rows, ratios, slopes, agreed, "umbrellabus reduction-rule").rstrip() + "\n\n"
            + report.resistance_text(resistances).rstrip())
    return 0 if all(same for *_, same in agreed) else 1
