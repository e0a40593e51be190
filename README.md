# umbrellabus

umbrellabus characterises sky130 three-state bus drivers and the bus straps that they share, and writes Liberty that OpenSTA and Yosys read. It builds its decks from the templates in `decks/`, runs them in ngspice with one thread each, and measures every figure that it writes. No table value comes from the kit's shipped Liberty, which serves only as a reference and as the source of the header's thresholds and units.

The first stage characterises the kit's own three-state cells, sky130_fd_sc_hd__einvn_1 and sky130_fd_sc_hd__einvp_2, from the netlists that `signoff extract` writes for them with `parasitics = "c"`, at tt_025C_1v80. The measurement definitions are in doc/method.rst and the design review in doc/design_review.rst.

## Running

On a fresh machine, from a clone of this repository, the first command sets everything up and runs the main job, and the second runs the tests.

```
make kit
make test
```

`make kit` installs the package into `.venv`, extracts the kit cells, characterises them, runs sign-off, runs the stand-in checks and prints the pending list. CI runs `.ci/run`, which installs its packages and runs the same stages, each with its time.

| stage | command | writes |
| --- | --- | --- |
| extract | `signoff extract signoff/kitcheck.toml` | build/extracted/CELL.spice |
| characterise | `umbrellabus characterise --set kit --corner tt_025C_1v80` | build/lib/CORNER/CELL.lib, build/lib/kit_CORNER.lib, build/characterise/ |
| signoff | `signoff run signoff/kitcheck.toml` | build/signoff/kitcheck/report.json |
| stand-in | `umbrellabus standin signoff/kitcheck.toml` | build/standin/kitcheck.txt |
| pending | `umbrellabus pending` | nothing, it prints signoff/pending |

## Tools

The project needs ngspice, OpenSTA (`sta`), Yosys, Magic and netgen on the PATH, the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. signoff judges what the project builds and builds nothing itself. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands on signoff/pending, which CI prints. No release is cut while that list holds a row.

## Pending list

signoff/pending holds one row for each item that is not met yet, as a key and a reason. Keys that begin with a configuration's name (`kitcheck:`) are signoff's items. Keys that begin with `spec:` are parts of the specification that are not built yet. A row whose reason begins with `tool:` records a fault of signoff itself, with what was seen, and names the project's own check that stands in for it. `umbrellabus pending` prints the list and fails if an accuracy gate stands on it.
