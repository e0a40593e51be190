import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import spice
from ..spice import Deck, SpiceError, number
from . import annotation, compare, convergence, distributed, techlef
from .designs import DRAWN_CELLS, STRAPS, StrapError

# the piece's share of the strongest driver's resistance, halved from the whole resistance down
FRACTIONS = tuple(2.0 ** -power for power in range(8))
FIGURES = 3


@dataclass
class Drive:
    cell: str
    edge: str
    ohms: float


@dataclass
class Step(compare.Agreement):
    strap: str
    fraction: float
    pieces: int
    finer: int
    measure: str
    coarse: float
    fine: float
    limit_pct = convergence.LIMIT_PCT
    limit_ps = convergence.LIMIT_PS

    @property
    def pair(self):
        return self.coarse, self.fine


def rounded(value):
    return float(f"{value:.{FIGURES}g}")


def output_resistance(liberty, cell):
    # the slope of each A to Z delay over the largest-load interval at the fastest input
    group, header = annotation.pin_group(liberty, cell, "Z")
    found = []
    for timing in group.get_groups("timing"):
        if str(timing["related_pin"]).strip('"') != "A":
            continue
        for edge in ("cell_rise", "cell_fall"):
            tables = timing.get_groups(edge)
            if not tables:
                raise StrapError(f"{cell} in {Path(liberty).name} has no {edge} table from A")
            try:
                loads = tables[0].get_array("index_2")[0]
                values = tables[0].get_array("values")
            except (TypeError, ValueError, IndexError):
                raise StrapError(f"cannot read the {edge} table of {cell} in {Path(liberty).name}") from None
            if len(loads) < 2 or len(values[0]) != len(loads):
                raise StrapError(f"the {edge} table of {cell} in {Path(liberty).name} has no last interval")
            delay = (values[0][-1] - values[0][-2]) * header.time_scale
            load = (loads[-1] - loads[-2]) * header.capacitance_scale
            if load <= 0 or delay <= 0:
                raise StrapError(f"the {edge} table of {cell} in {Path(liberty).name} does not rise with load")
            found.append(Drive(cell, edge.split("_")[1], float(delay / load)))
    if not found:
        raise StrapError(f"{cell} in {Path(liberty).name} has no arc from A to Z")
    return found


def cells_in(liberty):
    # the drawn cells that a library holds, since a check can leave a cell out of it
    text = Path(liberty).read_text(errors="replace") if Path(liberty).is_file() else None
    if text is None:
        raise StrapError(f"no Liberty file {liberty}")
    found = [cell for cell in DRAWN_CELLS if re.search(rf'^\s*cell\s*\(\s*"?{cell}"?\s*\)', text, re.MULTILINE)]
    if not found:
        raise StrapError(f"{Path(liberty).name} holds no drawn cell")
    return found


def drives(liberty, cells=DRAWN_CELLS):
    found = []
    for cell in cells:
        found += output_resistance(liberty, cell)
    return found


def strongest(found):
    if not found:
        raise StrapError("no drive to choose the strongest from")
    return min(found, key=lambda drive: drive.ohms)


def weakest(found):
    if not found:
        raise StrapError("no drive to choose the weakest from")
    return max(found, key=lambda drive: drive.ohms)


def line(strap, technology):
    # the strap as a uniform line at Magic's values, whose resistance per length is the least of any network
    routing = technology.routing(techlef.LAYERS[strap.layer][0])
    width = strap.width / 1000
    length = strap.length / 1000
    resistance = routing.rpersq * length / width
    capacitance = (routing.cpersqdist * width + 2 * routing.edge) * length
    return resistance, capacitance


def ladder(copy, resistance, capacitance, pieces, ohms, load):
    nodes = [f"{copy}_near"] + [f"{copy}_{index}" for index in range(1, pieces)] + [f"{copy}_far"]
    lines = [f"r{copy}_drive in {copy}_near {number(ohms)}"]
    for index in range(pieces):
        lines.append(f"r{copy}_{index} {nodes[index]} {nodes[index + 1]} {resistance / pieces:.9g}")
    for index, node in enumerate(nodes):
        share = capacitance / pieces / (2 if index in (0, pieces) else 1)
        lines.append(f"c{copy}_{index} {node} 0 {share:.9g}")
    lines.append(f"c{copy}_load {copy}_far 0 {load:.9g}")
    return lines


def pieces_at(resistance, fraction, ohms):
    return distributed.pieces_of(resistance, fraction * ohms)


def deck(name, resistance, capacitance, ohms, load, setup):
    # one ladder a fraction, and one with each of its pieces halved
    coarse = {pieces_at(resistance, fraction, ohms) for fraction in FRACTIONS}
    counts = sorted(coarse | {2 * count for count in coarse})
    circuit, measures, expects = [], [], []
    for count in counts:
        copy = f"n{count}"
        circuit += ladder(copy, resistance, capacitance, count, ohms, load)
        for end in ("near", "far"):
            measures += convergence.crossing_lines(f"{copy}_{end}", f"{copy}_{end}", setup)
            expects += [f"{copy}_{end}_delay", f"{copy}_{end}_slew"]
    window = convergence.settling(ohms, resistance, capacitance + load)
    title = f"* {name}: a uniform line of {resistance:.6g} ohm and {capacitance * 1e15:.6g} fF in equal pieces"
    text = convergence.render("straps/division.sp", title, circuit, measures, window, setup)
    return Deck(name, text, expects), counts


def steps(name, resistance, ohms, values):
    found = []
    for fraction in FRACTIONS:
        coarse = pieces_at(resistance, fraction, ohms)
        fine = 2 * coarse
        for end in ("near", "far"):
            for kind in ("delay", "slew"):
                pair = [values.get(f"n{count}_{end}_{kind}") for count in (coarse, fine)]
                if None in pair:
                    raise StrapError(f"{name}: no {end} {kind} for {coarse} or {fine} pieces")
                found.append(Step(name, fraction, coarse, fine, f"{end}_{kind}", *pair))
    return found


def derived(found):
    # the largest fraction at which halving passes on every line, and at every smaller fraction too
    best = None
    for fraction in sorted(FRACTIONS):
        if all(step.passed for step in found if step.fraction <= fraction):
            best = fraction
    if best is None:
        raise StrapError(f"halving moves a figure beyond the bound even at a fraction of {FRACTIONS[-1]:g}")
    return best


def run(setup, technology, ohms, load, root, jobs=None):
    decks, lines = [], {}
    for name, strap in STRAPS.items():
        resistance, capacitance = line(strap, technology)
        lines[name] = (resistance, capacitance)
        decks.append(deck(name, resistance, capacitance, ohms, load, setup)[0])
    outcomes = spice.run_all(decks, root, jobs=jobs)
    failures = [str(outcome) for outcome in outcomes if isinstance(outcome, SpiceError)]
    if failures:
        raise StrapError(f"{len(failures)} of {len(decks)} rule runs failed, the first: {failures[0]}")
    found = []
    for found_deck, values in zip(decks, outcomes):
        found += steps(found_deck.name, lines[found_deck.name][0], ohms, values)
    return found, lines


def agreement(strongest, weakest, fraction):
    # the stated figures against the derived ones
    stated = {"strongest": distributed.STRONGEST, "weakest": distributed.WEAKEST, "fraction": distributed.FRACTION}
    measured = {"strongest": rounded(strongest.ohms), "weakest": rounded(weakest.ohms), "fraction": fraction}
    return [(name, stated[name], measured[name], math.isclose(stated[name], measured[name], rel_tol=1e-12))
            for name in stated]


def text(strongest, weakest, found, lines, fraction, agreed, command):
    out = [f"the piece rule ({command}): halving a piece may move no delay or slew by more than "
           f"{convergence.LIMIT_PCT:g} percent or {convergence.LIMIT_PS:g} ps", "",
           f"strongest drawn driver at the typical corner: {strongest.cell} {strongest.edge}, {strongest.ohms:.1f} ohm",
           f"weakest drawn driver at the slow corner: {weakest.cell} {weakest.edge}, {weakest.ohms:.1f} ohm", ""]
    for name, (resistance, capacitance) in lines.items():
        out.append(f"{name}: {resistance:.3f} ohm, {capacitance * 1e15:.3f} fF")
    out.append("")
    out.append(f"{'line':8} {'fraction':>9} {'pieces':>7} {'measure':12} {'coarse ps':>10} {'fine ps':>10} "
               f"{'ps':>8} {'percent':>8}  verdict")
    for step in found:
        out.append(f"{step.strap:8} {step.fraction:9.5g} {step.pieces:>3}/{step.finer:<3} {step.measure:12} "
                   f"{step.coarse * 1e12:10.3f} {step.fine * 1e12:10.3f} {step.error_ps:+8.3f} "
                   f"{step.error_pct:+8.3f}  {'passed' if step.passed else 'MISSED'}")
    out.append("")
    out.append(f"derived: a piece may carry {fraction:g} of {strongest.ohms:.1f} ohm")
    for name, stated, measured, same in agreed:
        out.append(f"{name}: stated {stated:g}, derived {measured:g}, {'agrees' if same else 'DIFFERS'}")
    return "\n".join(out) + "\n"


# the cut's pieces against a fine ladder behind drivers of four strengths

TABLE_DRIVES = (300.0, 1000.0, 3000.0, 10000.0)
TABLE_PIECES = (2, 64)
TABLE_MEASURES = ("near_delay", "near_slew", "far_delay", "far_slew")


def table_deck(name, resistance, capacitance, load, setup):
    circuit, measures, expects = [], [], []
    for ohms in TABLE_DRIVES:
        for count in TABLE_PIECES:
            copy = f"r{ohms:.0f}_n{count}"
            circuit += ladder(copy, resistance, capacitance, count, ohms, load)
            for end in ("near", "far"):
                measures += convergence.crossing_lines(f"{copy}_{end}", f"{copy}_{end}", setup)
            expects += [f"{copy}_{measure}" for measure in TABLE_MEASURES]
    window = convergence.settling(max(TABLE_DRIVES), resistance, capacitance + load)
    title = f"* {name}: {resistance:.6g} ohm and {capacitance * 1e15:.6g} fF in two and in 64 pieces"
    return Deck(f"{name}_pieces", convergence.render("straps/division.sp", title, circuit, measures, window, setup),
                expects)


def table_text(name, resistance, capacitance, load, values):
    lines = [f"{name}: a uniform line of {resistance:.3f} ohm and {capacitance * 1e15:.3f} fF with "
             f"{load * 1e15:.3f} fF at its far end, in {TABLE_PIECES[0]} pieces as Magic cuts it against "
             f"{TABLE_PIECES[1]}, times in ps",
             f"{'drive ohm':>10} " + " ".join(f"{measure:>22}" for measure in TABLE_MEASURES)]
    for ohms in TABLE_DRIVES:
        cells = []
        for measure in TABLE_MEASURES:
            coarse, fine = (values[f"r{ohms:.0f}_n{count}_{measure}"] for count in TABLE_PIECES)
            cells.append(f"{fine * 1e12:8.2f}/{coarse * 1e12:<8.2f}{100 * (coarse - fine) / fine:+6.1f}%")
        lines.append(f"{ohms:10.0f} " + " ".join(f"{cell:>22}" for cell in cells))
    return "\n".join(lines) + "\n"
