from dataclasses import dataclass
from statistics import median

from .characterise import JUDGED, TIMING_TYPES
from .kitcompare import OWN_NAME, CompareError, inside, interpolate, model_arc, own_table, pair_check

PERCENT = "%"
PICOSECONDS = "ps"
# the disable tables cross zero at slow inputs, so their differences are in picoseconds
UNITS = {"combinational": PERCENT, "three_state_enable": PERCENT, "three_state_disable": PICOSECONDS}


@dataclass(frozen=True)
class TableDifference:
    reference: str
    other: str
    arc: str
    table: str
    points: int
    median: float
    worst: float
    unit: str
    worst_ps: float = 0.0


def table_difference(reference, other, label, unit, time_scale):
    # at the reference's own index points that lie inside the other's index, with the worst also in ps, since a
    # percentage of a delay near zero says little
    found = []
    picoseconds = []
    for i, slew in enumerate(reference.slews):
        for j, load in enumerate(reference.loads):
            if not inside(other, slew, load):
                continue
            base = reference.values[i][j]
            value = interpolate(other, slew, load)
            picoseconds.append((value - base) * time_scale * 1e12)
            if unit == PICOSECONDS:
                found.append(picoseconds[-1])
                continue
            if base == 0:
                raise CompareError(f"{label} is zero at {slew:g}, {load:g}")
            found.append(100 * (value - base) / abs(base))
    if not found:
        raise CompareError(f"{label} has no index point inside the other table's index")
    return len(found), median(found), max(found, key=abs), max(picoseconds, key=abs)


def arcs_difference(reference, other, time_scale):
    for model in (reference, other):
        unknown = [arc.timing_type for arc in model.arcs if arc.timing_type not in UNITS]
        if unknown:
            raise CompareError(f"{model.cell} has arcs of timing type {', '.join(unknown)}, which are not compared")

    differences = []
    for kind, timing_type in TIMING_TYPES.items():
        reference_arc = model_arc(reference, timing_type)
        other_arc = model_arc(other, timing_type)
        if reference_arc.related_pin != other_arc.related_pin:
            raise CompareError(f"{reference.cell} and {other.cell} {timing_type} arcs start at "
                               f"{reference_arc.related_pin} and {other_arc.related_pin}")
        for name in JUDGED[kind]:
            base = own_table(reference, reference_arc, name)
            value = own_table(other, other_arc, name)
            points, middle, worst, worst_ps = table_difference(
                base, value, f"{reference.cell} {timing_type} {name}", UNITS[timing_type], time_scale)
            differences.append(TableDifference(reference.cell, other.cell, timing_type, name, points, middle, worst,
                                               UNITS[timing_type], worst_ps))
    return differences


def view_difference(reference, other, time_scale=1e-9):
    if reference.cell != other.cell:
        raise CompareError(f"{reference.cell} and {other.cell} are not two views of one cell")
    if reference.corner != other.corner:
        raise CompareError(f"the views of {reference.cell} are at {reference.corner} and {other.corner}")
    return arcs_difference(reference, other, time_scale)


def own_arrangement_difference(close, far, time_scale=1e-9):
    pair_check(close, far)
    return arcs_difference(close, far, time_scale)


def pairs(names):
    # close cells with their far partner, and those that have none
    names = list(names)
    found = []
    unpaired = []
    for name in names:
        match = OWN_NAME.match(name)
        if not match or match.group(2) != "close":
            continue
        kind, _, drive = match.groups()
        partner = f"ub_{kind}_far_{drive}"
        if partner in names:
            found.append((name, partner))
        else:
            unpaired.append(name)
    return found, unpaired


def rows(differences, heading, label):
    lines = [f"{heading:34} {'arc':19} {'table':15} {'points':>6} {'median':>8} {'worst':>8} unit {'worst ps':>8}"]
    for difference in differences:
        lines.append(f"{label(difference):34} {difference.arc:19} {difference.table:15} {difference.points:6d} "
                     f"{difference.median:+8.1f} {difference.worst:+8.1f} {difference.unit:4} "
                     f"{difference.worst_ps:+8.1f}")
    return lines


def view_text(differences, reference, other, command):
    if not differences:
        raise CompareError("no view differences to report")
    return "\n".join([f"{other} against {reference}, ({other} - {reference}) at the {reference} index points, in "
                      f"percent of {reference} and the disable tables in ps, not gated ({command})"]
                     + rows(differences, "cell", lambda difference: difference.reference))


def arrangement_text(differences, unpaired, command):
    if not differences:
        raise CompareError("no arrangement differences to report")
    heading = (f"far against close arrangement, (far - close) at the close cell's own index points, in percent of "
               f"close and the disable tables in ps, not gated ({command})")
    lines = [heading] + rows(differences, "cells", lambda difference: f"{difference.reference} {difference.other}")
    if unpaired:
        lines += ["", "close cells with no far cell in the record, not compared"] + list(unpaired)
    return "\n".join(lines)
