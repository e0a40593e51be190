import re
from dataclasses import dataclass
from pathlib import Path
from statistics import median

import numpy as np

from . import cells as cellsmod
from . import kit as kitmod
from . import tables
from .characterise import Table

ENTRIES = {"cell_rise": "0Z", "cell_fall": "1Z"}
JUDGED_ARCS = ("combinational", "three_state_enable")
JUDGED_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class CompareError(Exception):
    pass


@dataclass(frozen=True)
class Entry:
    cell: str
    table: str
    slew: float
    load: float
    kit_ps: float
    own_ps: float
    error_ps: float
    error_pct: float
    within: bool


def kit_arc(group, enable, timing_type):
    pin = group.get_groups("pin", "Z")
    if not pin:
        raise CompareError("the kit's cell has no pin Z")
    for timing in pin[0].get_groups("timing"):
        if (str(timing["related_pin"]).strip('"') == enable
                and str(timing["timing_type"]).strip('"') == timing_type):
            return timing
    raise CompareError(f"the kit's cell has no {timing_type} arc from {enable}")


def kit_tables(setup, cell, enable, timing_type="three_state_disable"):
    group = kitmod.cell_group(setup.kit, setup.corner.name, cell)
    timing = kit_arc(group, enable, timing_type)
    found = {}
    for name in ENTRIES:
        groups = timing.get_groups(name)
        if not groups:
            raise CompareError(f"the kit's {cell} {timing_type} arc has no {name}")
        table = groups[0]
        slews = [value * setup.header.time_scale for value in table.get_array("index_1")[0]]
        loads = [value * setup.header.capacitance_scale for value in table.get_array("index_2")[0]]
        values = table.get_array("values") * setup.header.time_scale
        found[name] = (slews, loads, values)
    return found


def compare(model, kit, time_scale, capacitance_scale, percent, floor):
    arcs = [arc for arc in model.arcs if arc.timing_type == "three_state_disable"]
    if not arcs:
        raise CompareError(f"{model.cell} has no three_state_disable arc")
    entries = []
    for name, (slews, loads, values) in kit.items():
        own = arcs[0].tables[name]
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                value = tables.bilinear(own.slews, own.loads, own.values, slew / time_scale,
                                        load / capacitance_scale) * time_scale
                reference = float(values[i, j])
                difference, within = tables.error(value * 1e12, reference * 1e12, percent, floor)
                share = 100 * difference / abs(reference * 1e12) if reference else float("inf")
                entries.append(Entry(model.cell, name, slew, load, reference * 1e12, value * 1e12, float(difference),
                                     share, bool(within)))
    return entries


def summary(entries):
    lines = [f"{'cell':28} {'entry':5} {'median kit ps':>13} {'median own ps':>13} {'median |error| ps':>17} "
             f"{'median |error| %':>16} {'within bound':>12}"]
    groups = {}
    for entry in entries:
        groups.setdefault((entry.cell, entry.table), []).append(entry)
    for (cell, table), group in groups.items():
        lines.append(f"{cell:28} {ENTRIES[table]:5} {median(e.kit_ps for e in group):13.1f} "
                     f"{median(e.own_ps for e in group):13.1f} {median(abs(e.error_ps) for e in group):17.1f} "
                     f"{median(abs(e.error_pct) for e in group):16.1f} "
                     f"{sum(e.within for e in group):5d} of {len(group):3d}")
    return "\n".join(lines)


def histogram(entries, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure, axes = plt.subplots(1, 2, figsize=(10, 4), sharey=True)
    for axis, table in zip(axes, ENTRIES):
        cells = sorted({entry.cell for entry in entries})
        data = [[entry.error_ps for entry in entries if entry.cell == cell and entry.table == table]
                for cell in cells]
        axis.hist(data, bins=30, stacked=True, label=[cell.replace("sky130_fd_sc_hd__", "") for cell in cells])
        axis.set_title(f"{ENTRIES[table]} ({table}), project minus kit")
        axis.set_xlabel("error (ps)")
    axes[0].set_ylabel("kit table entries")
    axes[1].legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path


def reference_errors(setup, model):
    # at the model's own index points against the kit's table, which is what signoff's reference check reads
    group = kitmod.cell_group(setup.kit, setup.corner.name, model.cell)
    errors = []
    for arc in model.arcs:
        if arc.timing_type not in JUDGED_ARCS:
            continue
        timing = kit_arc(group, arc.related_pin, arc.timing_type)
        for name in JUDGED_TABLES:
            groups = timing.get_groups(name)
            if not groups or name not in arc.tables:
                raise CompareError(f"{model.cell} {arc.timing_type} has no {name} in the kit or in the model")
            kit = groups[0]
            own = arc.tables[name]
            kit_slews, kit_loads = kit.get_array("index_1")[0], kit.get_array("index_2")[0]
            for i, slew in enumerate(own.slews):
                for j, load in enumerate(own.loads):
                    # points outside the kit's index would compare with an extrapolation, so they are skipped
                    if not (kit_slews[0] <= slew <= kit_slews[-1] and kit_loads[0] <= load <= kit_loads[-1]):
                        continue
                    reference = tables.bilinear(kit_slews, kit_loads, kit.get_array("values"), slew, load)
                    if reference == 0:
                        raise CompareError(f"the kit's {model.cell} {name} is zero at {slew:g}, {load:g}")
                    errors.append(100 * abs(own.values[i][j] - reference) / abs(reference))
    if not errors:
        raise CompareError(f"{model.cell} has no table to compare with the kit")
    return errors


def reference_median(setup, model):
    return median(reference_errors(setup, model))


# own close and far cells against the kit's shipped tables

CLOSE_LIMIT = 25.0
HISTOGRAM_SPAN = 100.0
DISABLE_TABLES = ("cell_rise", "cell_fall")
# a grid carried through seconds and back differs from the kit's in the last bit
INDEX_TOLERANCE = 1e-9
OWN_NAME = re.compile(rf"^ub_({'|'.join(cellsmod.FUNCTIONS)})_(close|far)_(\d+)$")


@dataclass(frozen=True)
class ShippedEntry:
    cell: str
    arc: str
    table: str
    slew: float
    load: float
    kit_ps: float
    own_ps: float
    error_pct: float

    @property
    def error_ps(self):
        return self.own_ps - self.kit_ps


@dataclass(frozen=True)
class Difference:
    close: str
    far: str
    arc: str
    table: str
    points: int
    median_pct: float
    worst_pct: float


def own_name(name):
    match = OWN_NAME.match(name)
    if not match:
        raise CompareError(f"{name} is not a close or far three-state cell of this project")
    kind, arrangement, drive = match.groups()
    return kind, arrangement, int(drive)


def kit_name(name):
    kind, _, drive = own_name(name)
    return f"sky130_fd_sc_hd__{kind}_{drive}"


def checked(table, label):
    try:
        slews = np.asarray(table.slews, dtype=float)
        loads = np.asarray(table.loads, dtype=float)
        values = np.asarray(table.values, dtype=float)
    except (TypeError, ValueError) as error:
        raise CompareError(f"{label} has values that do not match its index: {error}") from None
    if slews.ndim != 1 or loads.ndim != 1 or values.shape != (len(slews), len(loads)):
        raise CompareError(f"{label} has values of shape {values.shape} on a {len(slews)} by {len(loads)} index")
    for axis in (slews, loads):
        if len(axis) < 2 or not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
            raise CompareError(f"{label} has an index that does not rise strictly through two points or more")
    if not np.all(np.isfinite(values)):
        raise CompareError(f"{label} has a value that is not a number")
    return Table(slews.tolist(), loads.tolist(), values.tolist())


def kit_table(timing, name, label):
    groups = timing.get_groups(name)
    if not groups:
        raise CompareError(f"{label} has no {name} in the kit")
    try:
        slews = groups[0].get_array("index_1")[0]
        loads = groups[0].get_array("index_2")[0]
        values = groups[0].get_array("values")
    except (TypeError, ValueError, IndexError) as error:
        raise CompareError(f"{label} {name} in the kit cannot be read: {error}") from None
    return checked(Table(slews, loads, values), f"{label} {name} in the kit")


def model_arc(model, timing_type):
    arcs = [arc for arc in model.arcs if arc.timing_type == timing_type]
    if len(arcs) != 1:
        raise CompareError(f"{model.cell} has {len(arcs)} {timing_type} arcs, expected one")
    return arcs[0]


def own_table(model, arc, name):
    if name not in arc.tables:
        raise CompareError(f"{model.cell} {arc.timing_type} has no {name} in the model")
    return checked(arc.tables[name], f"{model.cell} {arc.timing_type} {name}")


def inside(table, slew, load):
    def within(axis, value):
        margin = INDEX_TOLERANCE * (axis[-1] - axis[0])
        return axis[0] - margin <= value <= axis[-1] + margin
    return within(table.slews, slew) and within(table.loads, load)


def interpolate(table, slew, load):
    return tables.bilinear(table.slews, table.loads, table.values, slew, load)


class Skipped(dict):
    # counts of kit points not compared per (timing_type, table), with the kit's point count of each table in totals
    def __init__(self, counts=(), totals=()):
        super().__init__(counts)
        self.totals = dict(totals)


def shipped_errors(model, kit_group, time_scale=1e-9, arcs=JUDGED_ARCS):
    entries = []
    skipped = Skipped()
    picoseconds = time_scale * 1e12
    for timing_type in arcs:
        arc = model_arc(model, timing_type)
        timing = kit_arc(kit_group, arc.related_pin, timing_type)
        for name in DISABLE_TABLES if timing_type == "three_state_disable" else JUDGED_TABLES:
            label = f"{model.cell} {timing_type}"
            kit = kit_table(timing, name, label)
            own = own_table(model, arc, name)
            # the kit's disable tables cross zero at slow inputs, so they are judged in picoseconds only
            judged = timing_type != "three_state_disable"
            if judged and any(value == 0 for row in kit.values for value in row):
                raise CompareError(f"{label} {name} in the kit has a zero entry")

            # kit points below the own first load (off-state capacitance plus margin) are counted, not compared
            compared = 0
            skipped[timing_type, name] = 0
            skipped.totals[timing_type, name] = len(kit.slews) * len(kit.loads)
            for i, slew in enumerate(kit.slews):
                for j, load in enumerate(kit.loads):
                    if not inside(own, slew, load):
                        skipped[timing_type, name] += 1
                        continue
                    reference = kit.values[i][j]
                    value = interpolate(own, slew, load)
                    share = 100 * (value - reference) / abs(reference) if reference else float("inf")
                    entries.append(ShippedEntry(model.cell, timing_type, name, slew, load, reference * picoseconds,
                                                value * picoseconds, share))
                    compared += 1
            if not compared:
                raise CompareError(f"{label} {name} has no kit index point inside the own index")
    if not entries:
        raise CompareError(f"{model.cell} has no table to compare with the kit")
    return entries, skipped


def close_median(entries):
    if not entries:
        raise CompareError("no entries to take a median of")
    return median(abs(entry.error_pct) for entry in entries)


def worst(entries):
    if not entries:
        raise CompareError("no entries to take the worst of")
    return max(entries, key=lambda entry: abs(entry.error_pct))


def judge_close(medians, limit=CLOSE_LIMIT):
    if not medians:
        raise CompareError("no cell medians to judge")
    for cell, value in medians.items():
        if not np.isfinite(value):
            raise CompareError(f"{cell} has a median error that is not a number")
    return [cell for cell, value in medians.items() if value > limit]


def pair_check(close_model, far_model):
    close = own_name(close_model.cell)
    far = own_name(far_model.cell)
    if close[1] != "close" or far[1] != "far":
        raise CompareError(f"{close_model.cell} and {far_model.cell} are not a close and a far cell in that order")
    if (close[0], close[2]) != (far[0], far[2]):
        raise CompareError(f"{close_model.cell} and {far_model.cell} differ in function or drive")
    if close_model.corner != far_model.corner:
        raise CompareError(f"{close_model.cell} is at {close_model.corner}, {far_model.cell} at {far_model.corner}")


def arrangement_difference(close_model, far_model, kit_group):
    pair_check(close_model, far_model)
    differences = []
    for timing_type in JUDGED_ARCS:
        close_arc = model_arc(close_model, timing_type)
        far_arc = model_arc(far_model, timing_type)
        if close_arc.related_pin != far_arc.related_pin:
            raise CompareError(f"{close_model.cell} and {far_model.cell} {timing_type} arcs start at "
                               f"{close_arc.related_pin} and {far_arc.related_pin}")
        timing = kit_arc(kit_group, close_arc.related_pin, timing_type)
        for name in JUDGED_TABLES:
            kit = kit_table(timing, name, f"{close_model.cell} {timing_type}")
            close = own_table(close_model, close_arc, name)
            far = own_table(far_model, far_arc, name)

            shares = []
            for slew in kit.slews:
                for load in kit.loads:
                    if not (inside(close, slew, load) and inside(far, slew, load)):
                        continue
                    near = interpolate(close, slew, load)
                    if near == 0:
                        raise CompareError(f"{close_model.cell} {timing_type} {name} is zero at {slew:g}, {load:g}")
                    shares.append(100 * (interpolate(far, slew, load) - near) / abs(near))
            if not shares:
                raise CompareError(f"{close_model.cell} {timing_type} {name} has no kit index point inside "
                                   f"both own indexes")
            differences.append(Difference(close_model.cell, far_model.cell, timing_type, name, len(shares),
                                          median(shares), max(shares, key=abs)))
    return differences


def close_text(results, command, limit=CLOSE_LIMIT, gated=True):
    if not results:
        raise CompareError("no cells to report")
    medians = {cell: close_median(entries) for cell, (entries, _) in results.items()}
    failing = judge_close(medians, limit)

    def verdict(cell):
        if not gated:
            return "not gated"
        return "fail" if cell in failing else "pass"

    lines = [f"own cells against the kit's shipped tables, median |error| limit {limit:g} percent ({command})",
             f"{'cell':20} {'kit cell':26} {'entries':>7} {'skipped':>7} {'median |error| %':>16} "
             f"{'worst |error| %':>15} {'worst table':34} {'limit %':>7} verdict"]
    for cell, (entries, skipped) in results.items():
        peak = worst(entries)
        lines.append(f"{cell:20} {kit_name(cell):26} {len(entries):7d} {sum(skipped.values()):7d} "
                     f"{medians[cell]:16.2f} {abs(peak.error_pct):15.1f} {peak.arc + ' ' + peak.table:34} "
                     f"{limit:7g} {verdict(cell)}")
    return "\n".join(lines)


def difference_text(differences, command):
    if not differences:
        raise CompareError("no arrangement differences to report")
    lines = [f"far against close arrangement, (far - close) / close at the kit's index points ({command})",
             f"{'cells':34} {'arc':18} {'table':15} {'points':>6} {'median %':>8} {'worst %':>8}"]
    for difference in differences:
        lines.append(f"{difference.close + ' ' + difference.far:34} {difference.arc:18} {difference.table:15} "
                     f"{difference.points:6d} {difference.median_pct:+8.1f} {difference.worst_pct:+8.1f}")
    return "\n".join(lines)


def disable_text(results, command):
    if not results:
        raise CompareError("no cells to report")
    lines = [f"disable tables against the kit's, in ps, not gated, as the kit's definition is not the method's "
             f"({command})",
             f"{'cell':20} {'kit cell':26} {'entries':>7} {'skipped':>7} {'median |error| ps':>17} "
             f"{'worst error ps':>14} worst table"]
    for cell, (entries, skipped) in results.items():
        if not entries:
            raise CompareError(f"{cell} has no disable entry to report")
        peak = max(entries, key=lambda entry: abs(entry.error_ps))
        lines.append(f"{cell:20} {kit_name(cell):26} {len(entries):7d} {sum(skipped.values()):7d} "
                     f"{median(abs(entry.error_ps) for entry in entries):17.1f} {peak.error_ps:+14.1f} {peak.table}")
    return "\n".join(lines)


def skipped_text(results):
    if not results:
        raise CompareError("no cells to report")
    lines = []
    for cell, (_, skipped) in results.items():
        totals = getattr(skipped, "totals", {})
        for (timing_type, name), count in skipped.items():
            if not count:
                continue
            if (timing_type, name) not in totals:
                raise CompareError(f"{cell} {timing_type} {name} skipped {count} kit points of an unknown total")
            total = totals[timing_type, name]
            if not 0 < count <= total:
                raise CompareError(f"{cell} {timing_type} {name} skipped {count} of {total} kit points")
            lines.append(f"{cell:20} {timing_type:19} {name:15} {count:9d} of {total:3d}")
    if not lines:
        return "kit points outside the own index, none in any table"
    return "\n".join(["kit points outside the own index, not compared",
                      f"{'cell':20} {'arc':19} {'table':15} {'skipped of total':>16}"] + lines)


HISTOGRAM_CLASSES = (("combinational", "percent"), ("three_state_enable", "percent"), ("three_state_disable", "ps"))


def arrangement_histogram(close_entries, far_entries, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # errors per arc class and arrangement, each of which must be present
    data = {}
    for arrangement, entries in (("close", close_entries), ("far", far_entries)):
        for timing_type, unit in HISTOGRAM_CLASSES:
            found = [entry.error_pct if unit == "percent" else entry.error_ps for entry in entries
                     if entry.arc == timing_type]
            if not found:
                raise CompareError(f"no {arrangement} entries of {timing_type} arcs to plot")
            data[arrangement, timing_type] = found

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure, axes = plt.subplots(1, len(HISTOGRAM_CLASSES), figsize=(15, 4))
    # kit entries near zero, at slow inputs, give errors of thousands of percent, so they go in the end bins
    bins = np.linspace(-HISTOGRAM_SPAN, HISTOGRAM_SPAN, 41)
    for axis, (timing_type, unit) in zip(axes, HISTOGRAM_CLASSES):
        close, far = data["close", timing_type], data["far", timing_type]
        beyond = sum(abs(value) > HISTOGRAM_SPAN for value in close + far)
        for arrangement, values in (("close", close), ("far", far)):
            axis.hist(np.clip(values, -HISTOGRAM_SPAN, HISTOGRAM_SPAN), bins=bins, alpha=0.6,
                      label=f"{arrangement} ({len(values)})")
        axis.set_title(f"{timing_type}, own minus kit, {beyond} beyond {HISTOGRAM_SPAN:g} {unit} in the end bins",
                       fontsize=9)
        axis.set_xlabel("error (percent of the kit's value)" if unit == "percent" else "error (ps)")
    axes[0].set_ylabel("kit table entries")
    for axis in axes:
        axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path
