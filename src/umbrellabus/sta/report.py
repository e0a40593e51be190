from . import bus, gate
from .playback import MAX_STEP


def absent_key(name, corner):
    return f"playback:{name}/{corner}"


def absent_owner(pending, name, corner):
    return next((row for row in pending if row.covers(absent_key(name, corner))), None)


def _row_text(row):
    return (f"{row.design:30} {row.corner:13} d{row.driver:<2} {row.level:4} {row.edge:4} {row.slew * 1e12:7.1f} "
            f"{row.arc:20} {row.sta * 1e12:10.3f} {row.spice * 1e12:10.3f} {row.error_pct:+8.2f}% "
            f"{row.error_ps:+9.2f}")


HEADER = (f"{'design':30} {'corner':13} {'drv':3} {'lvl':4} {'edge':4} {'slew ps':>7} {'arc':20} {'sta ps':>10} "
          f"{'spice ps':>10} {'error':>9} {'error ps':>9}")


def worst_table(rows):
    lines = [HEADER]
    groups = {}
    for row in rows:
        groups.setdefault((row.design, row.corner), []).append(row)
    for key in sorted(groups):
        for arc, row in gate.worst(groups[key]).items():
            lines.append(_row_text(row))
    return lines


def calculator_lines(calculated, flow_rows):
    # each calculator's worst error per arc over the views, against the same playback
    lines = [f"{'calculator':18} " + " ".join(f"{arc:>20}" for arc in gate.ARCS)]
    names = [bus.FLOW_CALCULATOR] + [name for name in bus.CALCULATORS if name != bus.FLOW_CALCULATOR]
    for name in names:
        rows, failure = (list(flow_rows), None) if name == bus.FLOW_CALCULATOR else ([], None)
        for view, measured, others in calculated:
            if name == bus.FLOW_CALCULATOR:
                continue
            found = others.get(name)
            if found is None:
                continue
            if isinstance(found, Exception):
                failure = failure or str(found)
                continue
            for slew, report in found.items():
                try:
                    rows += gate.rows(view, slew, gate.figures(report, view.edge), measured[slew])
                except bus.BusError as error:
                    failure = failure or f"{view.name}: {error}"
        if failure is not None and not rows:
            lines.append(f"{name:18} no figure: {failure}")
            continue
        worst = gate.worst(rows)
        lines.append(f"{name:18} " + " ".join(f"{worst[arc].error_pct:+19.2f}%" if arc in worst else f"{'-':>20}"
                                              for arc in gate.ARCS))
        if failure is not None:
            lines.append(f"{'':18} and failed where: {failure}")
    return lines


WHOLE = ("receiver_input_slew", "receiver_delay", "arrival")


def beside_lines(beside):
    # the whole design's figures against the view's, largest difference per design and corner
    lines = [f"{'design':30} {'corner':13} " + " ".join(f"{name:>24}" for name in WHOLE)]
    groups = {}
    for view, slew, figures, whole in beside:
        entry = groups.setdefault((view.design, view.corner), {name: (0.0, None) for name in WHOLE})
        for name in WHOLE:
            difference = whole[name] - figures[name]
            if entry[name][1] is None or abs(difference) > abs(entry[name][0]):
                entry[name] = (difference, figures[name])
    for (design, corner), entry in sorted(groups.items()):
        cells = []
        for name in WHOLE:
            difference, view_value = entry[name]
            share = 100 * difference / view_value if view_value else float("nan")
            cells.append(f"{difference * 1e12:+11.2f} ps {share:+8.2f}%")
        lines.append(f"{design:30} {corner:13} " + " ".join(f"{cell:>24}" for cell in cells))
    return lines


def text(rows, failures, absent, calculated, steps, command, elapsed, whole=True, beside=()):
    missed = [row for row in rows if not row.passed]
    lines = [f"report_dcalc and report_checks against the playback of write_path_spice's decks ({command}), "
             f"{len(rows)} figures, {len(missed)} missed, {len(failures)} views failed, {elapsed:.0f} s",
             "", "worst share of its bound per design, corner and arc (error is OpenSTA less ngspice)"]
    lines += worst_table(rows)
    if missed:
        lines += ["", "missed"] + [HEADER] + [_row_text(row) for row in missed]
    if failures:
        lines += ["", "failed views"] + failures
    for name, corner, owner in absent:
        if owner is not None and owner.key.startswith("strap-min-capacitance:"):
            lines.append(f"absent: {name} at {corner}, left out of the strap set ({owner.key})")
            continue
        reason = f"listed by {owner.key}" if owner else "not listed"
        lines.append(f"absent: {name} at {corner}, whose cell the library of the corner lacks ({reason})")
    if steps is None:
        lines += ["", "the step check was not run: it belongs to the whole CI sample" if not whole else
                  "the step check was not run: it belongs to the CI sample"]
    else:
        view, slew, moves = steps
        lines += ["", f"largest step {MAX_STEP * 1e12:g} ps against a quarter of it, {view.name} at {slew * 1e12:g} ps"]
        lines += [f"  {arc:20} {before * 1e12:10.3f} {after * 1e12:10.3f} {(before - after) * 1e12:+8.3f} ps "
                  f"{'within' if ok else 'past'} a tenth of the bound" for arc, before, after, ok in moves]
    if beside:
        lines += ["", "the whole design with every driver, set_case_analysis on the parked ones, less the view "
                  "(largest difference, a finding and not a gate)"]
        lines += beside_lines(beside)
    if calculated and any(others for _, _, others in calculated):
        lines += ["", f"delay calculators, worst error per arc over the same views; the flow times with "
                  f"{bus.FLOW_CALCULATOR}"]
        lines += calculator_lines(calculated, rows)
    if missed:
        lines += ["", f"{len(missed)} figures past their bound"]
    return "\n".join(lines) + "\n"


def failed(rows, failures, absent, steps):
    if failures or any(not row.passed for row in rows):
        return True
    if any(owner is None for _, _, owner in absent):
        return True
    if steps is not None and not all(ok for *_, ok in steps[2]):
        return True
    return not rows


def as_json(rows, failures, absent, command, beside=()):
    return {"command": command,
            "whole": [{"view": view.name, "slew_s": slew, "view_s": figures, "whole_s": whole}
                      for view, slew, figures, whole in beside],
            "rows": [{"design": row.design, "corner": row.corner, "driver": row.driver, "level": row.level,
                      "edge": row.edge, "slew_s": row.slew, "arc": row.arc, "sta_s": row.sta, "spice_s": row.spice,
                      "error_pct": row.error_pct, "error_ps": row.error_ps, "passed": row.passed} for row in rows],
            "failures": failures,
            "absent": [{"design": name, "corner": corner, "row": owner.key if owner else None}
                       for name, corner, owner in absent]}
