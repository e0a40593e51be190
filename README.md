# umbrellabus

umbrellabus characterises sky130 three-state bus drivers and the bus straps that they share, and writes Liberty that OpenSTA and Yosys read. It builds its decks from the templates in `decks/`, runs them in ngspice with one thread each, and measures every figure that it writes. No table value comes from the kit's shipped Liberty, which serves only as a reference and as the source of the header's thresholds and units.

The first stage characterises the kit's own three-state cells of the reference list, sky130_fd_sc_hd__einvn_1, einvn_4, einvp_2, ebufn_1 and ebufn_8, from the netlists that `signoff extract` writes for them with `parasitics = "c"`, at tt_025C_1v80. Each cell gets its A to Z, enable and disable arcs on a refined grid, its pin capacitances and its leakage. The second stage does the same for the project's own close and far cells of the same functions and drives, from the schematics that `umbrellabus netlist` writes from the cell table, and compares the close cells with the kit's shipped tables. A third stage draws the own einvn, einvp and ebufn cells in Magic, signs them off as a cell library with `signoff/umbrellabus.toml`, and characterises them from their RC extraction at tt_025C_1v80 and ss_125C_1v60. A fourth lays out the bus straps with one to eight of the drawn drivers and the kit's buf_1 as receiver, signs them off as blocks with `signoff/straps.toml`, cuts each bus net out of Magic's flat RC extraction, divides its long wire into pieces short enough for the strongest driver, writes it as SPEF and checks that SPEF in ngspice against the same network divided twice as finely and against the flat extractions. It then reduces every bus net to its Elmore, pi and moment-matched forms, issues each net's forms by a rule decided beforehand, gates every issued form in ngspice against the full network and writes the forms as SPEF reduced nets. The receiver is characterised by the project at both corners and signed off with `signoff/receiver.toml`, and each strap driver is timed in OpenSTA in a view of its own and played back in ngspice. The cell set is described in doc/cells.rst, the layouts in doc/layout.rst, the characterisation from extraction in doc/extracted.rst, the measurement definitions in doc/method.rst, the figures of the kit sample in doc/results.rst, the comparison of the arrangements in doc/arrangements.rst and the straps in doc/straps.rst, the net reduction in doc/reduction.rst, the A to Z playback in doc/playback.rst and the design review in doc/design_review.rst.

## Running

On a fresh machine, from a clone of this repository, the first command sets everything up and runs the main job, and the second runs the tests.

```
make all
make test
```

`make all` runs `make kit`, `make plain` and `make drawn`, the three release runs. A release run refines every cell's grid, runs every point of its checks and rewrites the committed grid file cells/grids/SET_CORNER.toml. Every other run, CI's included, characterises on the committed grids and checks a fixed subset of their points, as doc/method.rst describes, and fails when a grid is stale. `make kit` installs the package into `.venv`, extracts the kit cells, characterises them, checks the convergence of their leakage and their first index points against OpenSTA, checks their disable arcs, writes Liberty, compares the disable tables with the kit's, runs sign-off, runs the stand-in checks and prints the pending list. `make plain` checks the stack order of the own schematics, characterises the close and far cells of einvn_1, einvn_4, einvp_2, ebufn_1 and ebufn_8, checks their leakage and disable arcs, writes their Liberty and compares them with the kit's tables. `make drawn` draws the twenty einvn, einvp and ebufn cells, extracts them with `signoff extract`, checks their stack order, characterises them at both locked corners, checks their pin capacitances against AC sweeps, runs the release variant of `signoff/umbrellabus.toml` on them with its stand-in runs, compares the extracted cells with their schematics and the far cells with the close ones, and tabulates their sizes and off-state Z capacitance beside the kit's cells. It then lays out the 240 strap designs, writes their SPEF with the long wire divided by the piece rule, derives that rule's figures again, writes the steps of `signoff/straps.release.toml` from runs at ss_125C_1v60, signs the designs off, checks their SPEF, derives the issuance rule's figures again and reduces and gates every bus net at both locked corners. CI runs `.ci/run`, which installs its packages and runs the same stages on the committed grids, with smaller samples of own cells, `plain-ci` and `drawn-ci`, each stage with its wall time and its user and system time. Each make target names the files it reads and makes a missing one with the stage that writes it, so `make liberty SET=plain-ci` on a fresh clone characterises and checks that sample first, and `make test` builds what the tests read.

| stage | command | writes |
| --- | --- | --- |
| extract | `signoff extract signoff/kitcheck.toml` | build/extracted/CELL.spice |
| characterise | `umbrellabus characterise --set kit --corner tt_025C_1v80`, with `--release` in a release run | build/characterise/kit_CORNER.json, with the refinement and unseen-point records, and in a release run cells/grids/kit_CORNER.toml |
| leakage | `umbrellabus leakage --set kit --corner tt_025C_1v80` | build/leakage/kit_CORNER.txt, every leakage state at the default, written and ten times tighter abstol |
| first-index | `umbrellabus first-index --set kit --corner tt_025C_1v80` | build/firstindex/kit_CORNER.txt, report_dcalc against direct runs at each table's first index, and the load that OpenSTA counts per edge |
| check-disable | `umbrellabus check-disable --set kit --corner tt_025C_1v80`, with `--release` in a release run | build/checks/disable_kit_CORNER.json, and in a release run the disable verdicts in cells/grids/kit_CORNER.toml |
| check-capacitance | `umbrellabus check-capacitance --set kit --corner tt_025C_1v80` | build/checks/capacitance_kit_CORNER.json and .txt, every pin capacitance against an AC sweep at its bias |
| liberty | `umbrellabus liberty --set kit --corner tt_025C_1v80` | build/lib/CORNER/CELL.lib and build/lib/kit_CORNER.lib, leaving out any arc and any cell that missed a check, with the plain cells' files in build/lib/CORNER/schematic |
| compare | `umbrellabus compare-disable --set kit --corner tt_025C_1v80` | build/disable/against_kit_kit_CORNER.txt and .png, not gated |
| signoff | `signoff run signoff/kitcheck.toml` | build/signoff/kitcheck/report.json |
| draw | `umbrellabus draw` | build/gds/CELL.gds, build/lef/CELL.lef and the Magic script and log in build/draw |
| extract-drawn | `signoff extract signoff/umbrellabus.toml -D sample=ci` | build/extracted/CELL.spice of the drawn sample, with RC |
| signoff-drawn | `signoff run signoff/umbrellabus.toml -D sample=ci` | build/signoff/umbrellabus-ci/report.json |
| standin-drawn | `umbrellabus standin signoff/umbrellabus.toml --define sample=ci` | build/standin/umbrellabus-ci.txt |
| compare-drawn | `umbrellabus compare-views --set plain-ci --against drawn-ci` and `umbrellabus compare-arrangements --set drawn-ci` | build/viewcompare, not gated |
| layout-table | `umbrellabus layout-table --config signoff/umbrellabus.toml --define sample=ci` and `umbrellabus offstate-table --set drawn-ci` | build/layout/sizes_umbrellabus-ci.txt and offstate_drawn-ci_CORNER.txt, area, wiring and off-state Z capacitance beside the kit's cells |
| receiver | `signoff extract signoff/receiver.toml sky130_fd_sc_hd__buf_1 --to build/extracted/c`, then characterise, leakage, check-capacitance and liberty with `--set receiver` at both locked corners, and `signoff run signoff/receiver.toml` | build/lib/receiver_CORNER.lib, the receiver's own Liberty, and build/signoff/receiver/report.json |
| straps | `umbrellabus straps --sample ci`, `umbrellabus strap-spef --sample ci` and `signoff extract signoff/straps.toml -D sample=ci` | build/straps/gds, lef, verilog and spice of each design, Magic's flat RC extraction in build/straps/rc, the cut network in build/straps/spef/DESIGN_cut.spef, the divided network at Magic's values in DESIGN_nominal.spef and at each corner temperature (DESIGN_025C.spef, DESIGN_125C.spef), and signoff's flat netlists in build/extracted |
| piece-rule | `umbrellabus piece-rule`, in a release run only | build/checks/piece_rule.txt, failing when a figure of the piece rule differs from the one that the release library and its ngspice runs give |
| strap-config | `umbrellabus strap-config --sample release`, in a release run only | signoff/straps.release.toml, with each design's step from runs at ss_125C_1v60 |
| signoff-straps | `signoff run signoff/straps.toml -D sample=ci` | build/signoff/straps-ci/report.json |
| check-straps | `umbrellabus check-division --sample ci`, `umbrellabus check-spef --sample ci`, `umbrellabus check-stacks --sample ci`, `umbrellabus check-straps --sample ci` and `umbrellabus strap-sta --sample ci` | build/checks/strap_division_ci.json and .txt, straps_ci.json and .txt, strap_stacks_ci.txt, strap_geometry_ci.json and .txt, and strap_annotation_ci.txt, failing on a divided network that misses the same network divided twice as finely or holds a piece longer than the rule allows, a SPEF that misses a flat extraction, a step shorter than the settling at ss_125C_1v60, eight drivers' wire capacitance outside the via stacks' difference, a strap's resistance more than 3 percent from the kit's resistor models or its own shapes' capacitance more than 10 percent from the technology LEF, a net that OpenSTA leaves unannotated, or a least load at or under a driver's min_capacitance |
| reduction-rule | `umbrellabus reduction-rule`, in a release run only | build/checks/reduction_rule.txt, failing when a figure of the issuance rule differs from the one that the release library and its ngspice runs give |
| reduce | `umbrellabus reduce --sample ci` | build/checks/reduction_ci.txt and .json, and the issued forms of each design as SPEF reduced nets in build/straps/reduced/DESIGN_TEMPERATURE_FORM.spef, failing on a net that the rule issues no form for, an issued form that misses the full network at a load pin by more than 5 percent and 2 ps at either corner, or a reduced SPEF that OpenSTA reads with a warning or holds otherwise than written |
| stand-in | `umbrellabus standin signoff/kitcheck.toml` | build/standin/kitcheck.txt |
| pending | `umbrellabus pending` | nothing, it prints signoff/pending |
| stack-order | `umbrellabus stack-order --set plain` | nothing, it refuses a schematic whose output stacks do not match its name |
| characterise, leakage, check-disable, check-capacitance, liberty | as above with `--set plain`, `--set drawn` or `--set drawn-ci`, and `--corner ss_125C_1v60` for the drawn sets | the same files under the set's name, SET_CORNER |
| compare-kit | `umbrellabus compare-kit --set plain --corner tt_025C_1v80` | build/kitcompare/plain_CORNER.txt and .png, failing when a close cell's median error against the kit exceeds 25 percent |

`make playback` runs `umbrellabus playback`, which times every strap driver's A to Z path in a view of its own with OpenSTA and plays write_path_spice's deck of it back in ngspice with the parked drivers' netlists. It writes build/checks/playback_SAMPLE.txt and .json and is not yet part of `.ci/run` or `make drawn`, as signoff/pending says (doc/playback.rst).

`umbrellabus netlist` rewrites the committed schematics and Verilog models in cells/ from cells/cells.toml, and a test fails when the two differ.

Four further commands measure choices of the method and are not part of `make kit`. `umbrellabus enable-step --set plain` measures the step on Z at every close and far cell's enable edge and the load at which it reaches the slew threshold, and `umbrellabus enable-state --set plain` compares the enable delay from three internal states of the output stacks. Both write into build/enablestep. The two others measure the choices behind the disable definition. `umbrellabus disable-candidates` compares ways of loading Z on one cell, and `umbrellabus disable-fractions` shows how smoothly each stopping fraction of the driven current varies with input transition on every reference cell.

A small sample of the written Liberty, the file of sky130_fd_sc_hd__einvn_1 at tt_025C_1v80, is committed under doc/samples. It is generated by `umbrellabus liberty`, and signoff's rebuilt check compares it with the file that each run builds.

## Tools

The project needs ngspice, OpenSTA (`sta`), Yosys, Magic and netgen on the PATH, the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. signoff judges what the project builds and builds nothing itself. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands on signoff/pending, which CI prints. No release is cut while that list holds a row.

## Pending list

signoff/pending holds one row for each item that is not met yet, as a key and a reason. Keys that begin with a configuration's name (`kitcheck:`, `umbrellabus:`) are signoff's items, and `umbrellabus:` covers both variants of the drawn library's configuration, `ci` and `release`. Keys that begin with `strap-spef:` are strap designs in the comparison with signoff's flat netlist, keys that begin with `strap-stacks:` are eight-driver designs in the check of their wire capacitance, keys that begin with `strap-min-capacitance:` are strap designs whose least load misses a driver's min_capacitance, left out of the strap set, keys that begin with `strap-ladder:` are ladders of a drawn strap that its SPEF misses, keys that begin with `reduce:` are strap designs that cannot be reduced at a corner, since their cell is missing from that corner's library, and keys that begin with `playback-flat:` are driver positions where the playback misses the project's own flat extraction of the whole design. Keys that begin with `spec:` are parts of the specification that are not built yet. A row whose reason begins with `tool:` records a fault of signoff itself, with what was seen, and names the project's own check that stands in for it. `umbrellabus pending` prints the list and fails if an accuracy gate stands on it.
