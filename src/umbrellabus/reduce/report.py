from ..straps.designs import STRAPS, design
from .forms import FORMS
from .gate import LIMIT_PCT, LIMIT_PS, SLEW, worst
from .rule import FLOOR_PS, MARGIN


def absent_key(name, corner):
    return f"reduce:{name}/{corner}"


def absent_owner(pending, name, corner):
    return next((row for row in pending if row.covers(absent_key(name, corner))), None)


def cell(rows):
    if not rows:
        return "-"
    bad = worst(rows)
    return f"{bad.error_pct:+.2f}% {bad.error_ps:+.2f}ps"


def verdict(rows, issued):
    if not issued:
        return "not issued"
    return "passed" if all(row.passed for row in rows) else "MISSED"


def text(jobs, found, absent, command, written):
    lines = [f"each form of every strap net against the full network in ngspice, the active driver's extracted netlist "
             f"driving both ({command}), A at {SLEW * 1e12:g} ps, limit {LIMIT_PCT:g} percent or {LIMIT_PS:g} ps at "
             f"every load pin of every issued form", "",
             "worst error at the load pins per form, with the driver's own pin beside them, which the limit does not "
             "cover", ""]
    header = f"{'design':28} {'corner':13} {'ratio':>6} {'RC ps':>8} {'issued':20}"
    for form in FORMS:
        header += f" {form + ' at loads':>30}"
    header += f" {'pi at the driver':>22}"
    lines.append(header)
    by_job = {}
    for row in found:
        by_job.setdefault((row.design, row.corner), []).append(row)
    for job in jobs:
        rows = by_job.get((job.design.name, job.corner), [])
        line = (f"{job.design.name:28} {job.corner:13} {job.features.ratio:6.3f} {job.features.time * 1e12:8.2f} "
                f"{','.join(job.issued):20}")
        for form in FORMS:
            mine = [row for row in rows if row.form == form and row.load]
            line += f" {cell(mine) + ' ' + verdict(mine, form in job.issued):>30}"
        line += f" {cell([row for row in rows if row.form == 'pi' and not row.load]):>22}"
        lines.append(line)
    if absent:
        lines.append("")
    for name, corner, owner in absent:
        state = f"listed, line {owner.line}" if owner else "NOT LISTED"
        lines.append(f"{name} at {corner}: not reduced, its cell is not in the corner's library ({state})")
    lines += ["", summary(jobs, found), issued_text(jobs)]
    gated = [row for row in found if row.gated]
    missed = [row for row in gated if not row.passed]
    lines.append(f"{len(jobs)} nets at their corners, {len(gated)} gated rows, {len(missed)} missed, and {written} "
                 f"reduced SPEF files, one an issued form, read by OpenSTA with no warning")
    for form in FORMS:
        mine = [row for row in gated if row.form == form]
        if mine:
            bad = worst(mine)
            lines.append(f"worst issued {form}: {bad.design} at {bad.corner}, driver {bad.driver}, A {bad.edge}, "
                         f"{bad.pin} {bad.measure}, {bad.error_pct:+.3f} percent ({bad.error_ps:+.3f} ps)")
        else:
            lines.append(f"worst issued {form}: issued on no net")
    return "\n".join(lines) + "\n"


def failed(found, absent):
    # a miss of an issued form at a load pin, or a net left unreduced with no row to list it
    missed = [row for row in found if row.gated and not row.passed]
    unlisted = [name for name, _, owner in absent if owner is None]
    return len(missed) + len(unlisted)


def summary(jobs, found):
    # per strap and corner, the nets that each form is issued for and its worst error at their load pins
    groups = {}
    for job in jobs:
        groups.setdefault((job.design.strap.name, job.corner), []).append(job)
    rows_by = {}
    for row in found:
        if row.load:
            rows_by.setdefault((design(row.design).strap.name, row.corner, row.form, row.issued), []).append(row)
    lines = ["per strap and corner, the nets each form is issued for and its worst error at their load pins", "",
             f"{'strap':8} {'corner':13} {'nets':>5}" + "".join(f" {form + ' issued':>15} {'worst':>22}"
                                                           for form in FORMS)]
    for (strap, corner), members in groups.items():
        line = f"{strap:8} {corner:13} {len(members):5d}"
        for form in FORMS:
            count = sum(form in job.issued for job in members)
            line += f" {count:15d} {cell(rows_by.get((strap, corner, form, True), [])):>22}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def issued_text(jobs):
    # the forms issued, by strap, cell drive and corner
    found = {}
    for job in jobs:
        drive = int(job.design.cell.rsplit("_", 1)[1])
        key = (list(STRAPS).index(job.design.strap.name), drive, job.corner)
        found.setdefault(key, []).append(job.issued)
    lines = ["the forms issued, by strap, cell drive and corner", "",
             f"{'strap':8} {'drive':>5} {'corner':13} {'nets':>5}  forms"]
    for (strap, drive, corner), issued in sorted(found.items()):
        kinds = " or ".join(",".join(forms) for forms in sorted(set(issued)))
        lines.append(f"{list(STRAPS)[strap]:8} {drive:5d} {corner:13} {len(issued):5d}  {kinds}")
    return "\n".join(lines) + "\n"


def as_json(jobs, found, absent, command):
    return {"command": command,
            "nets": [{"design": job.design.name, "corner": job.corner, "resistance": job.features.resistance,
                      "capacitance": job.features.capacitance, "drive": job.features.drive,
                      "ratio": job.features.ratio, "issued": list(job.issued)} for job in jobs],
            "absent": [{"design": name, "corner": corner, "listed": owner is not None}
                       for name, corner, owner in absent],
            "rows": [{"design": row.design, "corner": row.corner, "driver": row.driver, "edge": row.edge,
                      "form": row.form, "pin": row.pin, "measure": row.measure, "found_s": row.found,
                      "full_s": row.reference, "error_pct": row.error_pct, "error_ps": row.error_ps,
                      "issued": row.issued, "gated": row.gated, "passed": row.passed} for row in found]}


def rule_text(cases, rows, ratios, slopes, agreed, command):
    lines = [f"the issuance rule ({command}): a form is issued up to the largest ratio of wire to driver resistance "
             f"at which it keeps every load pin of the canonical lines within {MARGIN:g} of the bound, or where its "
             f"largest error per picosecond of wire RC keeps it under {FLOOR_PS:g} ps", ""]
    drives = {}
    for drive, chosen, corner, *_ in cases.values():
        drives[drive] = (chosen, corner)
    for drive, (chosen, corner) in drives.items():
        lines.append(f"{drive} drawn driver: {chosen.cell} {chosen.edge} at {corner}, {chosen.ohms:.1f} ohm")
    lines.append("")
    lines.append(f"{'drive':10} {'ratio':>7} {'RC ps':>9}" + "".join(f" {form + ' share':>16}" for form in FORMS))
    keys = sorted({(row.drive, row.ratio, row.time) for row in rows}, key=lambda key: (key[0], key[1]))
    for drive, ratio, time in keys:
        line = f"{drive:10} {ratio:7.4g} {time * 1e12:9.2f}"
        for form in FORMS:
            mine = [row for row in rows if row.drive == drive and row.ratio == ratio and row.form == form and row.load]
            line += f" {worst(mine).share():16.3f}"
        lines.append(line)
    lines.append("")
    for form in FORMS:
        lines.append(f"{form}: issued up to a ratio of {ratios[form]:g}, largest error {slopes[form]:.4g} ps a ps of "
                     f"wire RC")
    for name, stated, measured, same in agreed:
        lines.append(f"{name}: stated {stated:g}, derived {measured:g}, {'agrees' if same else 'DIFFERS'}")
    return "\n".join(lines) + "\n"


def resistance_text(resistances):
    # every drawn cell's output resistance on both edges, from which a net's ratio takes the stronger
    lines = ["output resistance of each drawn cell in ohm, rising and falling, and the rising over the falling"]
    for corner, found in resistances.items():
        by_cell = {}
        for drive in found:
            by_cell.setdefault(drive.cell, {})[drive.edge] = drive.ohms
        lines.append("")
        lines.append(f"{corner}: {'cell':18} {'rise':>10} {'fall':>10} {'rise/fall':>10}")
        for cell_, edges in by_cell.items():
            lines.append(f"{'':{len(corner) + 1}} {cell_:18} {edges['rise']:10.1f} {edges['fall']:10.1f} "
                         f"{edges['rise'] / edges['fall']:10.3f}")
    return "\n".join(lines) + "\n"
