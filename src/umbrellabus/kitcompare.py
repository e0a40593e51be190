from dataclasses import dataclass
from pathlib import Path
from statistics import median

from . import kit as kitmod
from . import tables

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
