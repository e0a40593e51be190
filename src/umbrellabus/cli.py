import argparse
import json
import sys
import time
from pathlib import Path

from . import cells as cellsmod
from . import characterise as ch
from . import kit as kitmod
from . import liberty
from . import pending as pendingmod
from . import standin as standinmod

KIT_SAMPLE = ("sky130_fd_sc_hd__einvn_1", "sky130_fd_sc_hd__einvp_2")
SETS = {"kit": KIT_SAMPLE}


def characterise(args):
    build = Path(args.build)
    setup = ch.make_setup(args.corner, args.kit)
    names = args.cells or list(SETS[args.set])
    cells = [cellsmod.load(name, build / "extracted" / f"{name}.spice") for name in names]
    started = time.monotonic()
    models, failures = ch.characterise(setup, cells, build / "run" / f"{args.set}_{args.corner}", args.jobs)
    notes = [f"characterised by umbrellabus from ngspice runs on build/extracted netlists at {args.corner}"]
    if setup.corner.extrapolated:
        notes.append("extrapolated: the temperature lies beyond the range of the device models")
    suffix = "_extrapolated" if setup.corner.extrapolated else ""
    for name, model in models.items():
        liberty.write(build / "lib" / f"{args.corner}{suffix}" / f"{name}.lib", f"{name}_{args.corner}{suffix}",
                      setup, [model], notes)
    merged = build / "lib" / f"{args.set}_{args.corner}{suffix}.lib"
    ordered = [models[name] for name in names if name in models]
    if ordered:
        liberty.write(merged, f"umbrellabus_{args.set}_{args.corner}{suffix}", setup, ordered, notes)
    ch.save(models, build / "characterise" / f"{args.set}_{args.corner}.json")
    (build / "characterise" / f"{args.set}_{args.corner}.failures.json").write_text(json.dumps(failures, indent=1))
    print(f"characterise {args.set} {args.corner}: {len(models)} cells in {time.monotonic() - started:.1f} s")
    for name, reason in failures.items():
        print(f"failed {name}: {reason}")
    return 1 if failures or not models else 0


def standin(args):
    name, outcomes, others = standinmod.run(args.config, args.build, args.jobs)
    _, _, limits_path = standinmod.configuration(args.config)
    percent, floor = pendingmod.limits(limits_path)
    text = standinmod.summary(name, outcomes, others, percent, floor)
    folder = Path(args.build) / "standin"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.txt").write_text(text + "\n")
    (folder / f"{name}.rows").write_text("".join(standinmod.row(name, outcome) + "\n" for outcome in outcomes))
    print(text)
    rows = pendingmod.read(args.pending)
    unlisted = [outcome.item.name for outcome in outcomes
                if not any(row.tool and row.covers(f"{name}:arcs:{outcome.item.name}") for row in rows)]
    for item in unlisted:
        print(f"{item}: no 'tool:' row in {args.pending} covers it")
    failed = [outcome for outcome in outcomes if not outcome.passed]
    return 1 if failed or others or unlisted else 0


def pending(args):
    rows = pendingmod.read(args.pending)
    print(f"{args.pending}: {len(rows)} rows")
    for row in rows:
        print(f"  {row.key}  {row.reason}")
    gates = pendingmod.gate_rows(rows)
    for row in gates:
        print(f"accuracy gate on the pending list (line {row.line}): {row.key}")
    return 1 if gates else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="umbrellabus")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("characterise", help="measure cells and write Liberty")
    run.add_argument("--corner", default="tt_025C_1v80")
    run.add_argument("--set", default="kit", choices=sorted(SETS))
    run.add_argument("--cells", nargs="*")
    run.add_argument("--kit", default="sky130A")
    run.add_argument("--jobs", type=int)
    run.add_argument("--build", default="build")
    run.set_defaults(handler=characterise)
    check = commands.add_parser("standin", help="direct runs for signoff's three-state arcs items")
    check.add_argument("config")
    check.add_argument("--pending", default="signoff/pending")
    check.add_argument("--jobs", type=int)
    check.add_argument("--build", default="build")
    check.set_defaults(handler=standin)
    listing = commands.add_parser("pending", help="print the pending list and refuse accuracy gates on it")
    listing.add_argument("--pending", default="signoff/pending")
    listing.set_defaults(handler=pending)
    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except (kitmod.KitError, cellsmod.CellError, ch.CharacteriseError, standinmod.StandinError,
            pendingmod.PendingError, standinmod.direct.DirectError) as error:
        print(f"umbrellabus: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
