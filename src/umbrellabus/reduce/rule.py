import math
from dataclasses import dataclass

from ..straps import spef
from ..straps.designs import Design, STRAPS
from .forms import FORMS
from .gate import Row
from .moments import ReduceError, tree

# the ratios of wire to driver resistance that the derivation tries, and the share of the bound that a form may use
RATIOS = tuple(2.0 ** power for power in range(-4, 4))
MARGIN = 0.5
# a form whose error cannot exceed this, by its largest error per picosecond of wire RC, is issued at any ratio
FLOOR_PS = 1.0
PIECES = 64
# the longest canonical line, as a multiple of the longest strap's resistance
LONGEST = 4
# the stated rule, which the release run derives again and fails on when a figure differs
ISSUED_TO = {"elmore": 0.0625, "pi": 1.0, "moments": 4.0}
SLOPES = {"elmore": 0.302, "pi": 0.123, "moments": 0.0225}
FIGURES = 3


@dataclass
class Features:
    net: str
    resistance: float
    capacitance: float
    drive: float

    @property
    def ratio(self):
        return self.resistance / self.drive

    @property
    def time(self):
        return self.resistance * self.capacitance


def features(net, loads, drive):
    # the largest resistance between two pins and the whole capacitance with every pin's load
    pins = sorted(net.pins)
    if len(pins) < 2:
        raise ReduceError(f"{net.name} has fewer than two pins")
    # a pin without a load, such as a canonical line's driver, counts as none
    every = dict.fromkeys(pins, 0.0) | dict(loads)
    largest = 0.0
    for pin in pins:
        found = tree(net, pin, every)
        largest = max([largest] + [found.path_resistance(other) for other in found.pins])
    total = sum(value for _, value in net.capacitors) + sum(every[pin] for pin in pins)
    if not drive > 0:
        raise ReduceError(f"{net.name}: a driver resistance of {drive:g} ohm")
    return Features(net.name, largest, total, drive)


def issued(found, ratios=ISSUED_TO, slopes=SLOPES):
    forms = tuple(form for form in FORMS
                  if found.ratio <= ratios[form] or slopes[form] * found.time * 1e12 <= FLOOR_PS)
    if not forms:
        raise ReduceError(f"the rule issues no form for {found.net}: its wire of {found.resistance:.1f} ohm is "
                          f"{found.ratio:.3g} times its driver's {found.drive:.1f} ohm, beyond every form's ratio, "
                          f"and its RC of {found.time * 1e12:.3g} ps is above every form's floor")
    return forms


# the canonical lines

def canonical_net(resistance, capacitance):
    # a uniform line in equal pieces, driven at one end, with loads one piece in, at the middle and at the far end
    nodes = ["d1:Z"] + [f"bus:{index}" for index in range(1, PIECES)] + ["r:A"]
    nodes[1], nodes[PIECES // 2] = "d2:Z", "d3:Z"
    net = spef.Net("bus", pins={"d1:Z": "O", "d2:Z": "B", "d3:Z": "B", "r:A": "I"})
    for index in range(PIECES):
        net.resistors.append((nodes[index], nodes[index + 1], resistance / PIECES))
    for index, node in enumerate(nodes):
        net.capacitors.append((node, capacitance / PIECES / (2 if index in (0, PIECES) else 1)))
    net.total = capacitance
    return net


def canonical_design(cell, ratio):
    kind = cell.split("_")[1]
    return Design(f"line_{ratio:g}_{cell}", STRAPS["m2_2000"], cell, kind, 3)


def derived(rows):
    # for each form, the largest ratio at which it and every smaller ratio stay within the margin, and its largest
    # error per picosecond of wire RC
    ratios, slopes = {}, {}
    for form in FORMS:
        mine = [row for row in rows if row.form == form and row.load]
        if not mine:
            raise ReduceError(f"no canonical row of the {form} form")
        best = 0.0
        for ratio in sorted({row.ratio for row in mine}):
            if all(row.share() <= MARGIN for row in mine if row.ratio <= ratio):
                best = ratio
        ratios[form] = best
        slopes[form] = max(abs(row.error_ps) / (row.time * 1e12) for row in mine)
    return ratios, slopes


def rounded(value):
    return float(f"{value:.{FIGURES}g}") if value else 0.0


def agreement(ratios, slopes):
    found = []
    for form in FORMS:
        found.append((f"{form} ratio", ISSUED_TO[form], ratios[form],
                      math.isclose(ISSUED_TO[form], ratios[form], rel_tol=1e-12)))
        found.append((f"{form} slope", SLOPES[form], rounded(slopes[form]),
                      math.isclose(SLOPES[form], rounded(slopes[form]), rel_tol=1e-12, abs_tol=1e-15)))
    return found


@dataclass
class Canonical(Row):
    ratio: float
    time: float
    drive: str


def canonical_rows(found, ratio, time, drive):
    return [Canonical(**{name: getattr(row, name) for name in Row.__dataclass_fields__}, ratio=ratio, time=time,
                      drive=drive) for row in found]
