import json
from dataclasses import replace
from pathlib import Path

from .disablecheck import PLACES


class ChecksError(Exception):
    pass


JUDGED_DELAY = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def disable_path(build, set_name, corner):
    return Path(build) / "checks" / f"disable_{set_name}_{corner}.json"


def read_verdicts(path, cells, report_name, command, error=ChecksError):
    # a check's report holds a verdict for every cell it judged
    path = Path(path)
    if not path.is_file():
        raise error(f"no {report_name} at {path}; run umbrellabus {command} first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as problem:
        raise error(f"cannot read {path.name}: {problem}") from None
    for cell in cells:
        entry = report.get(cell) if isinstance(report, dict) else None
        if not isinstance(entry, dict) or not isinstance(entry.get("passed"), bool):
            raise error(f"{path.name} holds no verdict for {cell}")
    return report


def read_disable(path, models):
    return read_verdicts(path, models, "disable check report", "check-disable")


def disable_arc(model):
    for arc in model.arcs:
        if arc.timing_type == "three_state_disable":
            return arc
    raise ChecksError(f"{model.cell} has no three_state_disable arc")


def cell_key(cell, view=None):
    # a drawn cell shares its name with a plain one, so its keys name the view
    return f"{cell}/{view}" if view else cell


def arc_key(model, arc, view=None):
    return f"arc:{cell_key(model.cell, view)}/{model.corner}/{arc.related_pin}-{model.output}/{arc.timing_type}"


def capacitance_key(cell, corner, pin, view=None):
    return f"capacitance:{cell_key(cell, view)}/{corner}/{pin}"


def miss(model, arc, disable):
    if arc.timing_type == "three_state_disable":
        entry = disable[model.cell]
        if entry["passed"]:
            return None
        if not entry["misses"]:
            return "the release run's disable check missed, and the arc stays out of every run on its grid"
        # a miss outranks any passing point, however large its error in picoseconds
        worst = max((entry[place] for place in PLACES if entry.get(place)),
                    key=lambda found: (not found["passed"], abs(found["error_ps"])))
        return (f"the disable check misses at {entry['misses']} of {entry['points']} points, worst "
                f"{worst['error_pct']:+.2f} percent ({worst['error_ps']:+.2f} ps) at "
                f"{worst['slew'] * 1e12:.4g} ps and {worst['load'] * 1e15:.4g} fF")
    unseen = arc.checks.get("unseen")
    if unseen is None:
        raise ChecksError(f"{model.cell} {arc.timing_type} has no unseen-point record")
    if unseen["passed"]:
        return None
    missing = {name: entry for name, entry in unseen["tables"].items() if entry["misses"]}
    if not missing:
        return "the release run's unseen-point check missed, and the arc stays out of every run on its grid"
    name, entry = max(missing.items(), key=lambda item: item[1]["worst"]["fraction_of_bound"])
    worst = entry["worst"]
    return (f"the unseen-point check misses at {sum(item['misses'] for item in missing.values())} of "
            f"{unseen['points'] * len(unseen['tables'])} table points, worst {name} {worst['percent']:+.2f} percent "
            f"at {worst['slew'] * 1e12:.4g} ps and {worst['load'] * 1e15:.4g} fF")


def judged_models(models, disable, view=None):
    kept, left_out = {}, []
    for name, model in models.items():
        arcs = []
        for arc in model.arcs:
            reason = miss(model, arc, disable)
            if reason is None:
                arcs.append(arc)
            else:
                left_out.append((arc_key(model, arc, view), reason))
        if arcs:
            kept[name] = replace(model, arcs=arcs)
    return kept, left_out


def below_key(model, arc, view=None):
    return f"{arc_key(model, arc, view)}/below-first-index"


def below_first_index(models, view=None):
    # the loads under a close cell's first index stay in the record, and the written table extended there misses
    found = []
    for model in models.values():
        for arc in model.arcs:
            domain = arc.checks.get("domain")
            if domain is None:
                continue
            below = domain.get("below")
            if not isinstance(below, dict) or not isinstance(below.get("misses"), int):
                raise ChecksError(f"{model.cell} {arc.timing_type} has a first index but no record of the loads "
                                  f"below it")
            if not below["misses"]:
                continue
            worst = below["worst"]
            found.append((below_key(model, arc, view),
                          f"below the first index of {domain['first'] * 1e15:.4g} fF the written table, extended "
                          f"as OpenSTA extends it, misses the direct runs at {below['misses']} of "
                          f"{below['points'] * len(JUDGED_DELAY)} table points, worst {worst['table']} "
                          f"{worst['percent']:.2f} percent ({(worst['model'] - worst['reference']) * 1e12:+.2f} ps) "
                          f"at {worst['slew'] * 1e12:.4g} ps and {worst['load'] * 1e15:.4g} fF"))
    return found


def refinement_text(models, percent, floor):
    lines = [f"refinement and unseen points, limit {percent:g} percent or {floor:g} ps",
             f"{'cell':28} {'arc':20} {'grid':>7} {'refined':>7} {'runs':>5} {'unseen':>6} {'worst unseen':>34}"]
    for model in models:
        for arc in model.arcs:
            record = arc.checks
            unseen = record.get("unseen")
            if unseen:
                name, entry = max(unseen["tables"].items(),
                                  key=lambda item: item[1]["worst"]["fraction_of_bound"])
                found = entry["worst"]
                difference = (found["model"] - found["reference"]) * 1e12
                worst = (f"{name} {difference:+.2f} ps {found['percent']:.2f}%" +
                         ("" if unseen["passed"] else " misses"))
                count = str(unseen["points"])
            else:
                worst, count = "by the disable check", "-"
            lines.append(f"{model.cell:28} {arc.timing_type:20} {'x'.join(map(str, record['grid'])):>7} "
                         f"{'x'.join(map(str, record['refined'])):>7} {record['points']:5d} {count:>6} {worst:>34}")
    return "\n".join(lines)


def cost_text(models):
    lines = ["ngspice time per cell, the sum over its decks of one thread each, and the runs that place and check "
             "a close cell's first index",
             f"{'cell':28} {'points':>7} {'seconds':>8} {'per point':>9} {'step runs':>9} {'seconds':>8}"]
    for model in models:
        points = sum(arc.checks["points"] + arc.checks.get("unseen", {}).get("points", 0) for arc in model.arcs)
        seconds = sum(arc.checks.get("seconds", 0.0) for arc in model.arcs)
        step_runs = sum(arc.checks.get("step", {}).get("runs", 0) for arc in model.arcs)
        step_seconds = sum(arc.checks.get("step", {}).get("seconds", 0.0) for arc in model.arcs)
        lines.append(f"{model.cell:28} {points:7d} {seconds:8.1f} {seconds / max(points, 1):9.3f} {step_runs:9d} "
                     f"{step_seconds:8.1f}")
    return "\n".join(lines)


def publish(folder, name, text):
    # a command's report is printed and kept in its stage's folder
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text + "\n")
    print(text)
    return folder
