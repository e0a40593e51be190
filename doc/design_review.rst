Design review
=============

This document lists the cases that reviews of the architecture found to fail. Each row gives the failing case, its severity, the fix or the reason there is none, and the test or run that covers it. A case that no test covers yet names its row in ``signoff/pending``, where every row has a key and a reason.

Design review of the architecture
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 8 37 30 18

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR-1
     - high
     - OpenSTA's ``write_path_spice`` ends in a segmentation fault (exit 139) on any path through a three-state enable pin, as on the kit's einvn_1 driving buf_1 from e0 to y. It also rejects subcircuit files whose device lines end in w and l (error 1605), which every sky130 netlist has. No enable or disable path deck could be written.
     - ``write_path_spice`` writes only the A to Z paths, from a file of port-only stubs, and the playback puts the extracted netlists back once their ports match. The project's own path writer writes the enable and disable path decks. The crash lies in OpenSTA and has no fix here, so it stays listed with a test that reruns it.
     - The A to Z part by ``tests/test_sta_playback.py`` (a stub whose ports differ fails, instance lines reordered) and ``umbrellabus playback``, which is not yet in ``.ci/run``. The enable paths are not yet covered. Pending row ``spec:playback``.
   * - DR-2
     - high
     - OpenSTA counts the active driver's own off-state Z capacitance in its load (ebufn_8 alone into buf_1 gives 11.941 fF, which is 9.75 plus 2.191 fF). The kit's index counts it too (einvn_1 starts at 2.4934 fF, which is 0.5 plus 1.993 fF). Tables indexed by external load alone would be read 8.6 to 33 percent slow by report_dcalc at light load and would lie 14 to 18 percent off the kit's tables.
     - The index is the total net capacitance with the pin's off-state capacitance in it, and the characteriser simulates the index minus that capacitance as external load. The CI sample of straps holds the m1_200 strap with one driver, where the effect is largest, and its report_dcalc comparison comes with the playback (pending row ``spec:playback``).
     - ``tests/test_characterise.py`` checks that the first index point is the off-state capacitance plus 0.5 fF and that every simulated external load is the index minus the capacitance of its output edge (R3-6). The run ``umbrellabus standin signoff/kitcheck.toml``.
   * - DR-3
     - high
     - signoff's arcs check puts the whole index on a three-state output as an external capacitor. On the kit's einvn_1 it reads A to Z fall 15.5 percent slower than the table at 3.144 fF, and 5.5 percent slower once the pin capacitance is taken out of the index.
     - The check belongs to signoff, which the project does not change. An item that misses for this reason alone gets a ``tool:`` row in ``signoff/pending`` keyed to that item, and the project's direct run at the same point stands in for it.
     - The runs ``umbrellabus standin signoff/kitcheck.toml`` and ``umbrellabus standin signoff/umbrellabus.toml`` with each sample, and ``tests/test_standin.py``. In the release variant two items of 185 stand in while their whole-index runs do not reproduce signoff's figures, and their rows say so (Characterisation from extraction).
   * - DR-4
     - high
     - OpenSTA attaches SPEF reduced nets to rising edges only, so a falling edge sees the pin capacitances alone. On a 2000 um met2 strap with eight einvn_4, A to Z fall reads 102.9 ps where the full RC gives 220.8 ps. ``*Q`` pole and residue entries are read and ignored.
     - The pi and Elmore forms are applied with ``set_pi_model`` and ``set_elmore``, and a run fails where an edge has no pi model. The reduced SPEF is still written and read, and its falling-edge loss stays listed with a test that reruns it. The moment-matched form is judged in ngspice only.
     - ``tests/test_reduce_sta.py`` reruns the loss on m2_2000_ub_einvn_far_1_x1 with report_dcalc on the reduced SPEF, the same pi applied by command and the pins alone (Characterisation method, Reduced SPEF). ``umbrellabus reduce`` writes and reads every reduced SPEF in ``.ci/run``. The flow's own use of ``set_pi_model`` belongs to the playback, pending row ``spec:playback``.
   * - DR-5
     - high
     - The A and enable edges pull a floating Z to -0.38 V before an enable edge, which makes the enable delay 10 to 28 percent long, by different amounts for close and far. In playback a disabled bus rests where leakage leaves it (1.34 V at tt with A low), above the 50 percent threshold, so the rising crossing never comes.
     - The characteriser holds Z at the opposite rail through a switch that opens 20 ps before the enable edge, and fails a cell whose Z lies more than 10 percent of the swing from that rail at the edge. Playback starts every bus node at the opposite rail and fails by the same rule.
     - ``tests/test_characterise.py`` for the characteriser. The playback half is not yet covered, pending row ``spec:playback``.
   * - DR-6
     - high
     - A disable check that reused the characteriser's measurement would move with it. A patch that measures the wrong output edge would shift both sides alike, and the planted fault could not fail.
     - The disable check builds its own decks and measures the raw waveform with code apart from the characteriser's. The fault patch touches the characteriser only.
     - ``tests/test_disablecheck.py``, the run ``umbrellabus check-disable``, and the fault ``disable_edge`` in ``signoff/kitcheck.toml``, whose patch swaps the characteriser's disable edges and which the check catches on a copy.
   * - DR-7
     - high
     - For einvn_1 A to Z fall with loads up to 240 fF, a 7 by 7 grid misses the bound at 15 of 120 off-grid points, the worst by -11.9 percent at 1.075 ns and 2.66 fF. A 9 by 9 grid still misses 5 of 208 and a 13 by 9 grid 2 of 308.
     - An interval is split where a simulation at its mid point misses the interpolated value. The unseen-point check uses the one-third points, which refinement never uses, and about 120 points per table are budgeted. Mid points on the grid lines alone let a cell's interior miss, because it carries the curvature of both axes, so each round also simulates the centre of every cell and splits the axis whose mid points leave the centre off their straight line.
     - ``tests/test_refine.py`` and the unseen-point records of ``umbrellabus characterise``, which the Liberty step reads.
   * - DR-8
     - high
     - With independent draws for close and far, and a rule that their two 95 percent intervals must not overlap, no arc class is resolved at 20, 50 or 200 samples. At 20 and 50 samples the unpaired estimate reverses the true order (1.46 and 1.19 where the paired ratio is 0.89). A time step of tstop/1000 raises the sigma/mean of the 0 to Z disable from 0.99 to 1.49 percent.
     - Draws are seeded by function, drive, corner, sample and device role, so close and far are paired, and one bootstrap interval on the paired ratio from 200 samples decides. The time step keeps the numerical error under a tenth of sigma, as a rerun at a step four times finer shows.
     - Not yet covered. Pending row ``spec:study``.
   * - DR-9
     - high
     - No capacitance bound stated its bias. The off-state Z capacitance of ebufn_8 moves by 2 fF with the level of A, the on and off input capacitances of einvn_1 differ by up to 0.92 fF, and the ramp and AC values of ebufn_8 Z differ by 0.34 and 0.65 fF with direction.
     - Each Liberty capacitance states its bias, the ramp is slow, and the AC run integrates over the same swing at the same bias. Off-state outputs are bounded at 0.1 fF per unit of drive and inputs at 0.1 fF.
     - ``doc/method.rst`` states the bias of each Liberty capacitance, and the characteriser measures the off-state Z capacitance at both levels of A. ``umbrellabus check-capacitance`` compares each with an AC sweep at its bias and gates the plain and drawn libraries. The kit sample is not gated (L-6, pending row ``spec:capacitance-ac``).
   * - DR-10
     - high
     - By the plan's own figures CI needed about 240 core-minutes, about 2 hours on a 2-core machine. The budgets of 0.5 s per deck and 5 minutes per library contradicted each other.
     - Budgets are in core-seconds from measured costs, and the CI sample is chosen by count to fit 60 minutes on 2 cores. A release run outside CI signs off the whole library and commits a short report.
     - ``.ci/run`` prints each stage's wall time and core-seconds, and the method document gives those of a whole run on two cores, 2681 s for the kit sample, the own schematic sample and the drawn sample of six cells at both corners on commit b47e492.
   * - DR-11
     - medium
     - abc skips three-state cells ("3 tri-state" skipped, then no library), so Yosys cannot map a bus design through the planned flow. Even a mapped design prints two three-state warnings.
     - A techmap of ``$_TBUF_`` maps the three-state part. The limit is no error, with the two named warnings expected and any other warning failing.
     - Not yet covered. Pending row ``spec:yosys``.
   * - DR-12
     - medium
     - signoff's routed check needs a placed and routed block that uses every row cell, and the plan had no step that makes one.
     - A ``block`` stage runs the installed OpenROAD flow on a small bus design that uses every cell. It stays listed until it is built.
     - Not yet covered. Pending row ``spec:block``.
   * - DR-13
     - medium
     - The kit's model library costs 7 s per deck only when it is read through ``.lib``. Written out as its include lines, as signoff reads it, it parses in 0.2 s with identical results, so a trimmed copy gains nothing.
     - Decks include the corner's files as the include lines of its ``.lib`` section, and the trimmed copy is dropped.
     - ``tests/test_models.py``.

Second review of the plan
-------------------------

These cases were found by reading the plan. The runs named in R2-3 and R2-4 came afterwards, and each row gives the rule that the project now follows.

.. list-table::
   :header-rows: 1
   :widths: 7 8 37 30 18

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R2-1
     - high
     - Strap resistance is extracted once at 25 C and never scaled with temperature, so at 125 C and 150 C the wire's Elmore delay is understated. The m2_2000 strap has about 14,286 squares, about 1.8 kohm at 25 C, and aluminium rises by about 0.3 to 0.4 percent per kelvin. The reduced-net, report_dcalc and path comparisons all use the same network and still agree with each other.
     - Extracted metal and via resistance is scaled to each corner's temperature with the kit's temperature coefficients, and one SPEF is written per temperature. Reduction and playback use the scaled network, and the geometry check uses the scaled sheet resistance.
     - ``umbrellabus strap-spef`` writes one SPEF a corner temperature with the kit's resistor laws applied to each piece of each resistor (Bus straps, Corner temperatures), and the reader refuses a file of another temperature than its stage asks for. ``umbrellabus check-straps`` holds every design's resistance at every temperature within 3 percent of the kit's models in ngspice, in ``.ci/run`` at 25 and 125 C and in the release run of 2026-12-21 at -40, 25, 125 and 150 C. ``tests/test_strap_spef.py`` and ``tests/test_strap_layers.py``.
   * - R2-2
     - medium
     - Seeding by device role gives every parallel finger of one role the same threshold shift. This overstates the spread of the output stack about 2 times at drive 4 and 2.8 times at drive 8.
     - The seed holds a finger index, matched between the close and far cells by role and position. A test checks that two fingers of one role receive different shifts.
     - Not yet built. Pending row ``spec:study-fingers``.
   * - R2-3
     - high
     - In a far cell the off-state Z capacitance depends on the level of A. On the kit's sky130_fd_sc_hd__einvn_1 (far arrangement, extracted with ``parasitics = "c"``) at tt_025C_1v80 with the driver disabled, charge over swing of a 10 ns ramp on Z gives 3.22 fF rising and 3.06 fF falling with A low, and 2.65 fF both ways with A high. The static deck of ``umbrellabus characterise --set kit --corner tt_025C_1v80`` shows it.
     - The characteriser measures both levels of A. It writes the larger as ``capacitance``, ``rise_capacitance`` and ``fall_capacitance``, and both levels as ``rise_capacitance_range`` and ``fall_capacitance_range``.
     - The run ``umbrellabus characterise --set kit --corner tt_025C_1v80`` and ``tests/test_characterise.py``, which checks the choice of level with unequal values in both orders. The playback of parked drivers with A all low and all high is not yet built, pending row ``spec:parked-a-levels``.
   * - R2-4
     - high
     - The Elmore form cannot meet the 5 percent reduced-net bound on a long strap with a strong driver. A 0.7 kohm driver with a 20 ps ramp into a distributed line of 1.8 kohm and 180 fF in 100 sections reaches 50 percent at the far end in 214.2 ps. The Elmore form, with 180 fF at the driver and a 162 ps pole at the load, takes 240.9 ps, which is 12.5 percent slow. The deck ``tests/cases/elmore_strap.sp``, run as ``ngspice -b tests/cases/elmore_strap.sp``, shows it.
     - The forms issued for each net are chosen before reduction from its wire and driver resistance. Every issued form is gated at 5 percent or 2 ps, each net needs at least one form, and any miss fails CI.
     - ``umbrellabus reduce`` in ``.ci/run`` and on the release set at commit 0f80770, which issues the forms by a rule stated beforehand and fails a miss of an issued form, ``umbrellabus reduction-rule`` in a release run, and ``tests/test_reduce_rule.py`` (each ratio and floor just past, a net with no form).

Third review of the plan
------------------------

These cases were found by reading the plan for the parts that come after the kit cells and by scoring the written kit Liberty against direct runs at 40 random points of einvn_1 and einvp_2, none of which missed the bound. R3-1 to R3-4 concern parts that are not built yet, and the pending row of each carries its fix.

.. list-table::
   :header-rows: 1
   :widths: 7 8 37 30 18

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R3-1
     - high
     - In an RC extraction no device terminal sits on Z. The kit's einvn_4 has its eight devices on the pieces ``Z__label1xt0`` to ``xt7``, and gates and internal nodes are split the same way, so a stack-order check that asks which gate touches Z finds none.
     - Resistor-connected pieces are merged into their net before adjacency or device roles are read. Tests cover a close and a far cell extracted with ``c`` and with ``rc``, and the exchanged-netlist patch is applied to extracted netlists too.
     - ``tests/test_netlist.py`` reads ub_einvn_close_1 and ub_einvn_far_1 as ``signoff extract`` wrote them from their layouts with ``c`` and with ``rc`` (``tests/cases/extracted``), refuses each under the other's name, and reads a hand-written RC netlist that fails once a resistor is cut. The fault ``exchanged_extracted`` of ``signoff/umbrellabus.toml`` exchanges the two extracted netlists in a copy of the build, and the stack-order check refuses them in every signoff run.
   * - R3-2
     - high
     - A strap resistance check against sheet resistance times squares repeats Magic's arithmetic and cannot fail. The kit's resistor model gives 2440 ohm for 2000 um of 0.14 um met2 at 25 C, where Magic gives 1786 ohm, and 3199 ohm at 125 C, where Magic's value scaled about 25 C gives 2337 ohm.
     - The reference is the kit's resistor models in ngspice at the drawn width and length and the corner's temperature, and the strap stage applies the models' width and temperature laws to Magic's segments before SPEF is written.
     - ``umbrellabus check-straps`` in ``.ci/run`` and the release run, whose ngspice deck strings the kit's model instances along the drawn path. ``tests/test_strap_laws.py`` computes one met2 segment and one via1 by hand at 25 and 125 C from the cards.
   * - R3-3
     - high
     - A flat extraction of strap, drivers and receiver puts each driver's internal Z wiring on the strap net, 0.7 fF for einvn_1 and 2.4 fF for ebufn_8, which the driver's netlist and Liberty capacitance already hold. Eight ebufn_8 on m1_200 count about 20 fF twice.
     - Superseded by R5-1 and R5-3, which found that abstract views leave no resistor on the bus net. The strap stage cuts the bus net out of the flat RC extraction at the cells' outlines, so the drivers' internal Z wiring stays in their own netlists, and a check holds the eight-driver wire capacitance to the one-driver value.
     - ``umbrellabus check-stacks`` in ``.ci/run`` and in the release run of 2026-12-21 (Bus straps, Wire capacitance of one and eight drivers).
   * - R3-4
     - high
     - The kit ships no buf_1 Liberty at 125 C or 150 C, so the receiver has no model at ss_125C_1v60. Borrowing the 100 C tables costs about 7 percent of receiver delay at slow slews, out of the 10 percent path bound.
     - The receiver is characterised by the project at every strap corner and compared with the shipped tables where they exist, the kit's 100 C tables included.
     - Not yet built. Pending row ``spec:corners``.
   * - R3-5
     - medium
     - Disabled-cell leakage lies below ngspice's default ``abstol`` of 1 pA, and refining the time step cannot show it. At the default, einvn_4's disabled state with A low and Z high read 6.14 percent high in the run of ``umbrellabus leakage --set kit --corner tt_025C_1v80`` on 2026-12-20.
     - Leakage operating points run with ``abstol`` 1e-16 A and ``gmin`` 1e-15 S, and each state is run again ten times tighter. A cell fails if a state moves by 1 percent or more.
     - ``tests/test_leakage.py``, with the kit sample's convergence, a known 0.4 pA resistor measured within 1 percent and a resistor 1.05 percent off that fails. The run ``umbrellabus leakage --set kit --corner tt_025C_1v80``.
   * - R3-6
     - medium
     - The characteriser took Z's ``capacitance``, the larger rise value, out of every index, while OpenSTA counts the capacitance of the edge and analysis. einvn_1's fall tables were simulated 0.16 fF light and einvp_2's 0.36 fF, and einvp_2's A to Z fall slew at the first index read 12.1 percent fast in ``umbrellabus first-index`` on the record of commit 9c41f43.
     - Each table is simulated with its index minus what OpenSTA counts for its own output edge under max analysis, the upper bound of that edge's capacitance range.
     - ``tests/test_characterise.py`` with unequal rise and fall capacitances in both orders, ``tests/test_firstindex.py``, which checks the rule against report_dcalc and the first index of both edges of einvn_1 and einvp_2 against direct runs, and the run ``umbrellabus first-index --set kit --corner tt_025C_1v80``.

Close and far cells
-------------------

These cases were found in building the close and far cells and characterising them from their schematics with ``make plain`` on 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 7 8 37 30 18

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - CF-1
     - high
     - In a close cell the enable pin drives the gate of the transistor next to Z, and its edge couples Z to a plateau at the 80 percent slew threshold on a falling enable edge of einvn and ebufn, and at 20 percent on einvp's rising one, before the other stack turns on. The measured transition jumps by up to 18 ps between neighbouring light loads, and the unseen-point check of every close cell's enable arc misses by 8.8 to 41.6 percent at 3 to 7 points.
     - None in the measurement, because the waveform is real and the thresholds are the library's. The step is measured with ``umbrellabus enable-step``, and each close enable arc is written from 1.5 times its largest crossing load, with ``min_capacitance`` on Z (R4-3 to R4-5). The loads below stand on ``signoff/pending`` with the error of the extended table.
     - The unseen-point check of ``umbrellabus characterise --set plain`` over each arc's domain, and the rows ``arc:ub_*_close_*/tt_025C_1v80/*-Z/three_state_enable/below-first-index``.
   * - CF-2
     - high
     - The same coupling dips the current that a close einvp drives into the held Z to 0.17 of its driven value at the start of TE's fall, before the stack stops. With the first crossing of a fifth, the characteriser's deck and the disable check caught the dip at different points, and ub_einvp_close_2's 1 to Z table missed the check at 17 of 324 points, by up to 46 ps.
     - The disable time takes the last crossing of a fifth, in the characteriser's deck and in the disable check's own measurement. The kit's tables are the same with either crossing.
     - ``tests/test_disablecheck.py`` and ``tests/test_direct.py`` with a dip ahead of the stop, ``tests/test_characterise.py`` on the deck, and ``umbrellabus check-disable --set plain``, where all ten cells pass.
   * - CF-3
     - medium
     - The kit's transistor models default the junction areas and perimeters to zero, so a schematic without them has no diffusion capacitance. In a probe that was not committed, the static deck gave ub_einvn_far_1 a Z capacitance of 1.625 fF with A low without junctions and 2.231 fF with them, so parked drivers would have been 27 percent light.
     - The schematic writer gives every device its junction area and perimeter from the kit's design rules for contacted and uncontacted diffusion, with a region shared by two devices split between them.
     - ``tests/test_netlist.py``, which checks the junctions of a drive 1 and a drive 2 cell by hand and that every Z contact of drive 4 and 8 is counted once.

Fourth review
-------------

R4-1 and R4-2 were found in moving grid refinement out of CI onto committed grids, and R4-3 to R4-5 in writing the close cells' enable arcs over the loads they can serve.

.. list-table::
   :header-rows: 1
   :widths: 7 8 37 30 18

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R4-1
     - high
     - A grid refined on one netlist, deck set or model set and read later for another. The first load would no longer lie 0.5 fF above the counted capacitance of Z, and a table could be written on an index that no refinement ever judged, with nothing to show it.
     - The grid file records with each cell the sha256 digests of its netlist, the characteriser's deck templates and the corner's model lines, and Z's counted capacitance per output edge. A run on the committed grid fails the cell by name as stale when a digest differs, before any run, or when a capacitance moves by more than one part in a million after the static deck. A missing, garbled or incomplete file stops the run, and only a release run writes a new one.
     - ``tests/test_grids.py`` (a file missing, garbled, lacking an arc or a cell, a capacitance just inside and just past the agreement on each edge in both directions, each digest), ``tests/test_committed_grid.py`` (a changed netlist refused before any run, a moved capacitance refused after the static deck, a missing file naming its repair), and every CI run.
   * - R4-2
     - high
     - A CI subset of interior one-third points alone never looks at the first load interval, where the close cells' enable step lies (CF-1) and where the first index meets the pin capacitance, nor at the points where the release run missed. A CI run could then pass and write an arc that the release run left out.
     - The subset holds every one-third point of the first and the last interval of each axis, four interior ones, and every point at which the release run missed. An arc that the release run left out stays out whatever the subset finds, and an arc that it wrote and whose subset misses fails the run.
     - ``tests/test_grids.py`` (the subset picker on unequal axes in both orders), ``tests/test_committed_grid.py`` and ``tests/test_disable_grid.py`` (a release miss kept out while its subset passes, and a written arc that misses its subset failing the command). In ``.ci/run`` on a fresh clone of commit 449eaad, the subsets of the five close cells' enable arcs missed at the same 3, 5, 3, 3 and 7 points as the release run, and the worst one-third disable points of the kit's five cells were those of the release run.
   * - R4-3
     - high
     - A close cell's enable arc written over loads where the step of its stepping edge reaches the near slew threshold. Its transition jumps between neighbouring loads there, and a table written from a lighter first index would give OpenSTA, on a lighter net, the linear extension of its first load interval with nothing to flag the net.
     - The arc is written from its first index, 1.5 times the largest crossing load, and Z carries that load as ``min_capacitance``, which ``report_check_types -min_capacitance`` reports on a lighter net. The record keeps the lighter loads, and the error of the extended table against the runs there stands on signoff/pending per arc (Characterisation method, Enable domain of a close cell).
     - ``tests/test_liberty.py`` (the cut of every delay and energy table of the arc, ``min_capacitance``, garbled domains), ``tests/test_min_capacitance.py`` (OpenSTA on a net at half and at twice the first index), ``tests/test_extension.py`` (report_dcalc below the first index against the table's extension along its first interval), ``tests/test_enablestep.py`` (the extension error against a hand value, and the built library of the CI sample against its committed first indexes), and the release run ``make plain`` on 2026-12-20.
   * - R4-4
     - medium
     - Once the written enable tables start at the first index, a comparison with the kit that read the written Liberty would drop the kit's light-load points, or compare them with an extrapolation, and the close medians would rest on fewer points with no notice.
     - ``umbrellabus compare-kit`` keeps reading the characterisation record, which holds the light loads, and prints per table the kit points it skipped and the table's count of points.
     - ``tests/test_kitcompare.py`` (skipped points per table with unequal counts in both orders, and the kit's light-load points still compared when the own first load lies at or below them), and the compare-kit output of ``make plain`` on 2026-12-20.
   * - R4-5
     - high
     - A domain chosen per table or per output edge would give one timing group two load indexes, an index placed at the crossing itself would leave the jump at the table's edge, and an index that no run checks again would go stale when the netlist or the models move.
     - One index per arc, from the stepping edge (fall for einvn and ebufn, rise for einvp), at 1.5 times the largest crossing over the arc's slews and the three internal states. The release run owns it and commits it with the grids as ``first_load``, and every run on the committed grid measures the crossing again at the fastest slew and fails the cell when it lies above the written first index.
     - ``tests/test_enablestep.py`` (the rule with unequal crossings over the slews in both orders, a first index just either side of the grid's first load, the release path placing the first index and keeping the light loads, a slew that refinement adds crossing just above and just below the crossing that placed the index, a committed run just above and just below the written first index), ``tests/test_grids.py`` (``first_load`` written, read back, and refused off the grid, at the last load or on another arc), and every CI run.

Review of the drawn cells
-------------------------

These cases were found in drawing the einvn, einvp and ebufn cells, running signoff's drawn checks on them and checking their pin capacitances.

.. list-table::
   :header-rows: 1
   :widths: 7 8 37 30 18

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - L-1
     - medium
     - The schematic's middle node between two series gates is 0.21 um long, the poly spacing of poly.2, but poly.7 asks for 0.25 um of diffusion beyond each gate. Drawn to the schematic, every cell would fail Magic's rules, and drawn to the rule its middle nodes are about 19 percent larger than the schematic says.
     - The cells are drawn at 0.25 um, and at 0.325 um between gates of unequal width (L-9). The schematics keep 0.21 um, since they are the plain view whose committed grids and kit comparison rest on them, and the extracted netlists carry the drawn junctions.
     - ``tests/test_draw.py`` (every gap between two series gates at least 0.25 um), and the comparison of the extracted cells with their schematics (Characterisation from extraction).
   * - L-2
     - high
     - licon.9 keeps poly contacts 0.11 um from psdm. The kit's KLayout deck does not code it, and Magic checks it against p diffusion, not against the implant. A psdm band across the whole top half, as the kit's cells have, would cover the n stacks' A contacts with both decks passing.
     - psdm covers the top band over the p stacks and the inverter and, beyond them, only the part above the n stacks' A pads.
     - ``tests/test_draw.py`` holds every poly contact of every drawn cell 0.11 um from psdm, the hint's and the one grown from p diffusion.
   * - L-3
     - medium
     - Magic's mask hints set before the labels and ports reached the GDS with their first rectangle only. psdm then stopped over the inverter, and signoff's abutment check found psdm.1 where a row above met it.
     - The template sets the hints after the labels, ports and LEF properties.
     - signoff's abutment check in every run of ``signoff/umbrellabus.toml``.
   * - L-4
     - medium
     - The kit's cells carry npc to their edges. A pad 0.07 um inside a drawn cell's edge failed npc.2 against its neighbour, and in the drive 4 cells Magic's npc bridging joined an A pad and the inverter's pad near the inverter's n contact and failed licon.4.
     - The stacks start 0.33 um inside the edges, and the inverter stands 0.40 um off each stack.
     - signoff's drc and abutment checks in the release variant, run on 2026-12-20.
   * - L-5
     - low
     - ``signoff extract`` empties signoff's output folder of its configuration, so extracting after a signoff run deletes that run's report, and the stand-in or size table that reads it then fails.
     - The Makefile extracts before it signs off, and the kit cells for the size table are extracted into their own output folder.
     - The order of the stages in ``.ci/run`` and ``make drawn``.
   * - L-6
     - medium
     - In a far cell the device next to Z whose gate A turns on joins Z to its stack's middle node, and at low Z that device conducts in subthreshold only. A 10 ns ramp from rest charges the node fully on the rise and leaves it charged on the fall, so Z's rise and fall capacitance at that level of A differ, by 0.16 fF on the kit's einvn_1 and by 1.12 fF on its ebufn_8 at tt_025C_1v80 (``umbrellabus check-capacitance --set kit`` on 2026-12-20). The AC value moves with frequency for the same reason. In a probe (not committed) of the kit's einvn_1 at that level, the sweep's mean fell from 3.24 fF at 1 Hz through 3.10 fF at 1 MHz to 2.92 fF at 1 GHz, against the ramp's 3.22 fF rise and 3.06 fF fall. At the check's 1 MHz the rise values of the kit's einvn_1, einvn_4, einvp_2 and ebufn_1 differ from the sweep by 108 to 129 percent of the bound. The enable pin of the drawn ub_ebufn_close_8 at ss_125C_1v60 has eight pull-up middle nodes that float while it is swept. With those nodes 0.25 um long its sweep gave 7.97 fF at 100 MHz, 8.12 fF at 1 MHz and 7.57 fF at 100 Hz against the ramp's 7.98 fF in a probe (not committed). As drawn now, with 0.325 um nodes (L-9), the check's sweep at 1 MHz gives 8.149 fF against the ramp's 7.998 fF (``umbrellabus check-capacitance --set drawn --corner ss_125C_1v60`` on 2026-12-24), so it misses the input bound.
     - The sweep's frequency of 1 MHz was chosen before any run and stays, and so does the bound. The plain and drawn libraries are gated by the check, and ub_ebufn_close_8 is left out at ss_125C_1v60 and listed. The kit sample's misses stand on signoff/pending by cell, and its library is not gated until Z is measured from the history that a parked driver on a switching bus has.
     - ``umbrellabus check-capacitance`` on every set in ``.ci/run`` and in the release runs (Characterisation method, Capacitance against AC sweeps), and the rows ``capacitance:`` and ``spec:capacitance-ac`` of signoff/pending.
   * - L-7
     - high
     - ngspice wrote its warnings unbuffered into the same file as its buffered values, so a warning could land inside a value's line. In the AC sweep of ub_einvn_far_2 in ``umbrellabus check-capacitance --set drawn --corner ss_125C_1v60`` on 2026-12-20, before the fix, a line read ``5.74976E``, the parser took its first digits, and the sweep's mean came out at 6.7e-2 F. Any deck could be hit where the models warn at every analysis.
     - ngspice's stderr goes to a file of its own, which is searched for errors and never for values, and the parser refuses a number cut short.
     - ``tests/test_spice.py`` (a number cut short, and a fake ngspice with a value on stdout and noise or an error on stderr).
   * - L-8
     - low
     - With Z moving on an enabled driver, the A pins of einvn and einvp cells and the enable pins of close cells take more charge than written, so nets driving them time fast.
     - None. The characterisation method states it (Capacitance).
     - No committed run.
   * - L-9
     - high
     - Where a finger's two series gates differ in width, as the p gates of every drive 2 to 8 cell do at 1.00 and 0.94 um, a middle node of 0.25 um whose wider part stops 0.075 um short of the narrower gate leaves the wider gate 0.175 um of diffusion over its extra width, under the 0.25 um of poly.7. Neither Magic's full rules nor the deck that signoff's drc and abutment checks run codes that case. In a probe (not committed) the kit's KLayout deck with its front-end rules switched on found it once per finger in all fourteen such cells, and nothing after the fix in any drawn cell or in the rows that signoff's abutment check lays for the release variant.
     - The middle node between gates of unequal width is 0.325 um long, 0.25 um for poly.7 and 0.075 um for poly.4 between the wider diffusion and the narrower gate's poly. ``umbrellabus draw`` refuses a plan in which any gate has less than 0.25 um of its own diffusion over its whole width on either side. In ``umbrellabus draw`` on 2026-12-24 this makes the einvn and einvp drive 2 cells 14 sites wide, one more than a 0.25 um node needs, the ebufn drive 4 cells 24, one more, and the ebufn drive 8 cells 40, two more.
     - ``tests/test_draw.py`` (every gate of every drawn cell, gates with 0.245 and 0.175 um on either side, and plans with the middle node 0.005 and 0.075 um short).
   * - L-10
     - high
     - ub_ebufn_far_2's 1 to Z time at ss_125C_1v60 dips near a quarter point of a slew interval whose mid point passes, so its disable arc was left out.
     - Disable arcs also probe each slew interval's quarter points.
     - ``tests/test_refine.py``, ``cells/disable_points.toml``.
   * - L-11
     - high
     - ub_einvn_far_1's 1 to Z time at ss_125C_1v60 steps past a quarter point missed in the last round. On 00abdcb's grid the CI subset check missed by 2.93 ps.
     - A disable arc's refinement has no round limit.
     - ``tests/test_refine.py``, ``cells/disable_points.toml``.

Fifth review
------------

R5-1 to R5-5 were found by reading the strap plan against the specification, with Magic and ngspice probes of the drawn ub_einvn_far_1, the kit's tap and buf_1 cells and hand-painted straps. S-1 to S-4 were found in building the straps, and S-5 to S-8 in building the networks of each corner temperature, the geometry check and the least load.

.. list-table::
   :header-rows: 1
   :widths: 7 8 37 30 18

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R5-1
     - critical
     - With the cells read as LEF abstracts, Magic's resistance extraction finds no device terminal on the bus net. An eight-driver m1_200 probe gave no resistor on the bus, and with the bus made a port every capacitor was marked floating, so no SPEF could be written.
     - The strap stage runs Magic's flat RC extraction itself, keeps the bus net's resistors outside every cell's outline, makes the first node inside an outline that instance's pin, and shares the net's capacitance over the kept nodes. A net that Magic did not extract, a capacitor marked floating and a pin with no node each stop the stage.
     - ``tests/test_strap_extract.py`` (each refusal, and the cut on hand-made networks), ``tests/test_strap_spef.py`` (the m1_200 strap's resistance and capacitance by hand), and ``umbrellabus strap-spef`` in ``.ci/run`` and in the release run of 2026-12-21.
   * - R5-2
     - high
     - The row's VPWR rail beside the strap adds same-layer coupling that the technology LEF's per-layer coefficients lack, 23.2 of 32.4 fF on an m1_200 probe with the strap on the track next to the rail.
     - The strap stands 0.50 um from the rail (Bus straps, Design). The in-context network is judged against the flat extractions in ngspice, and the 10 percent check against the LEF applies to the strap's own shapes alone.
     - The in-context network by ``umbrellabus check-spef``, and the strap's own shapes, extracted with the cells deleted and the rails erased, against the LEF by ``umbrellabus check-straps``, within 1.7 percent over the 240 designs of the release run of 2026-12-21.
   * - R5-3
     - high
     - A Magic-written LEF pin Z holds the cell's whole internal Z wiring, so an abstract extraction adds about 1.18 fF a driver beyond its via stack, and CI had no pair of one and eight drivers of one cell on one strap.
     - The cut at the outlines of R5-1 leaves the internal wiring in the cells' own netlists. CI holds ub_einvn_close_1 at one and eight drivers on m1_200 and ub_einvn_far_1 on m2_2000.
     - ``umbrellabus check-stacks``, which holds each eight-driver design's wire capacitance between its one-driver design's and that plus the seven more via stacks as Magic extracts the design's own shapes, in ``.ci/run`` and on the 60 pairs of the release set. ``tests/test_strap_stacks.py``.
   * - R5-4
     - high
     - With only the raw network compared, exchanging the nodes of driver 1 and driver 8 in an eight-driver m2_2000 SPEF keeps every total and every row green while about 200 ps of driver 1's wire delay disappears.
     - The network is written through the SPEF writer, read back by a reader kept apart from it, and driven in ngspice against the flat extractions at every driver position of every design.
     - ``tests/test_strap_compare.py``, where driver 1 of m2_2000_ub_einvn_far_1_x8 with d1:Z and d8:Z exchanged misses the own flat extraction by 11.15 percent at the receiver, and ``umbrellabus check-spef`` in ``.ci/run`` and the release run.
   * - R5-5
     - high
     - signoff's logic check runs every block at both corners. A strap block without Verilog fails outright, and without Liberty it steps 6 ns a vector, where a drive 1 driver on a hot m2_2000 bus may not settle within 10 percent of a rail.
     - Each design gives its Verilog with the driver's model, vectors that enable each driver in turn at both levels of A with the others parked, and a step of twice the slowest settling of X at ss_125C_1v60, from runs of driver 1 and driver N. The stage's cost is measured (Bus straps, Sign-off).
     - signoff's logic check in ``.ci/run`` and in the release run, ``umbrellabus check-spef``, which fails a committed step at or below the settling it measures again, and ``tests/test_strap_config.py``, which fails a committed configuration whose designs or vectors are stale.
   * - S-1
     - high
     - signoff extract's flat netlist of a strap design puts the bus net's capacitance in two to four equal lumps, two of them at the ends of the strap. On m2_2000_ub_einvn_far_1_x1 the 179.1 fF lie in two lumps of 89.5 fF at the ends, where Magic's node records put 44.4, 89.3 and 43.7 fF at driver 1's via, the middle and the receiver's via. From driver 1 the flat netlist reads 1230.3 ps to the receiver, the SPEF 1145.2 ps and a 64-segment ladder of the same wire 1139.8 ps. In the release run of 2026-12-21 the SPEF missed signoff's flat netlist at 201 of the 900 driver positions, in 91 designs, by up to 29.81 percent (m2_2000_ub_einvn_far_4_x4, driver 1, Z), slower in the flat netlist at the ends and faster in the middle.
     - None in signoff, which the project does not edit. Each design that misses has a ``tool:`` row of its own with what was seen, but m1_200_ub_ebufn_far_8_x8, whose row is a listed miss because the own flat extraction reads the SPEF 3.81 percent fast there too. The project's own flat extraction, Magic's network of the whole design with the bus net rebuilt from its node records and every coupling kept, stands in, and a miss against it fails the run.
     - ``umbrellabus check-spef`` in ``.ci/run`` (two of the four CI designs listed) and in the release run, and ``tests/test_strap_compare.py``, which holds the SPEF of m2_2000_ub_einvn_far_1_x1 within 2 percent of the 64-segment ladder.
   * - S-2
     - high
     - The ebufn_8 cells are 18.40 um wide (``umbrellabus draw`` on 2026-12-24), and with one tap on their left their far n diffusion lies more than 15 um from a p tap. signoff's drc failed all 24 ebufn_8 designs of the release set on LU.2 in the first release run of 2026-12-21, while the strap script's own check had passed them, because it left out the tap rules as a cell's check does.
     - A driver wider than a tap reaches gets a second tap on its right, and the strap script counts the tap rules, since a design holds its own taps.
     - Magic's full rules in ``umbrellabus straps``, which refused m1_200_ub_ebufn_close_8_x1 with one tap on LU.2 in a probe, and signoff's drc in the second release run of 2026-12-21.
   * - S-3
     - high
     - ``ext2spice`` names the labels of the cells' pins after the net, so ``d1.Z`` and ``r.A`` inside the cells became the node ``bus`` at the strap's label, and its netlist joined the middle of the strap to both pins through resistors of 0.05 and 4.3 ohm.
     - The stage reads Magic's node records and resistors from its ``.res.ext`` and ``.ext`` files, where the labels keep their own names, and not from ``ext2spice``'s netlist.
     - ``tests/test_strap_extract.py`` reads the committed m1_200_ub_einvn_close_1_x1 extraction, and ``tests/test_strap_spef.py`` holds its series resistance from d1:Z to r:A to the hand sum.
   * - S-4
     - medium
     - Magic's node weights follow all of a node's coupling, which inside a cell is mostly to the cell's own nets. Shared by those weights, the eight-driver designs' wire came out lighter than the one-driver designs', by 1.8 fF on m1_200 and 3.4 fF on m2_2000.
     - The share inside the cells is taken from the cells' own extracted netlists, their pins' capacitance to the rails and wells, and only the rest is spread over the kept nodes by weight.
     - ``umbrellabus check-stacks``, and ``umbrellabus check-spef --sample ci`` against the own flat extraction, within 0.55 percent at every driver of the CI sample on 2026-12-21, where before the fix driver 1 of m2_2000_ub_einvn_far_1_x8 read 2.3 percent fast.
   * - S-5
     - high
     - Magic lumps a resistor across layers. On m1_200_ub_einvn_close_1_x1 the 99.35 ohm from d1:Z to the middle of the strap hold two via1, the met2 stub and 100 um of metal1, so no layer's law applies to the resistor as it stands, and scaling it all as metal would raise each 4.5 ohm via by the metal's 37 percent at 25 C.
     - The stage divides each resistor along the drawn path between its ends, values the pieces with Magic's sheet and contact resistances, and stops where the pieces come more than 1 percent and 0.5 ohm from Magic's value. Each piece takes its layer's law.
     - ``tests/test_strap_layers.py`` (the committed m1_200 extraction divided, a resistor 4 ohm heavy refused, the bounds just inside and past, a node off the strap), and the division of all 240 designs in ``umbrellabus strap-spef --sample release`` on 2026-12-21.
   * - S-6
     - high
     - Under the kit's ``.option scale=1.0u`` an instance of ``sky130_fd_pr__res_generic_m2`` sized in metres, w=0.14u l=2000u, is read as 0.14e-12 m wide and gives -6.36 milliohm in ngspice without a warning, while the card's ``dw`` of 19.5 nm stays in metres.
     - The reference deck sizes the metal instances in micrometres, and the laws convert the card's ``dw`` from metres.
     - ``tests/test_strap_geometry.py`` reads the deck's sizes, and ``umbrellabus check-straps`` compares each run with the SPEF within 3 percent, which a wrongly sized run would miss by orders of magnitude.
   * - S-7
     - medium
     - The kit ships two sets of resistor cards. The legacy ngspice cards carry ``tnom = 30``, which ngspice reads, and 0.125 ohm a square. The combined library's cards, which every deck includes, carry ``tref = 30``, which ngspice ignores, and 0.124 ohm a square. A probe of 2000 um of 0.14 um met2 at 25 C gave 2436.1 ohm with the legacy cards and 2439.9 ohm with the combined ones, a difference that a 3 percent check cannot see.
     - The laws are read from the files that the combined library's tt, ss and ff sections include, a card's ``tnom`` is honoured and its ``tref`` ignored as ngspice does, and the three sections must agree.
     - ``tests/test_strap_laws.py`` (a card with ``tnom``, sections that differ, an unknown parameter), and the met2 and via1 figures by hand.
   * - S-8
     - medium
     - OpenSTA's ``report_check_types -min_capacitance`` prints nothing when no driver on the net has a ``min_capacitance``, as on every far cell, and reports only the worst pin otherwise, so its report alone cannot show every driver's verdict.
     - ``umbrellabus strap-sta`` reads the least load from ``report_net`` at six digits and each driver's ``min_capacitance`` from the Liberty itself, reads an empty check as no limit, and requires OpenSTA's worst pin, when it reports one, to carry the least load.
     - ``tests/test_strap_annotation.py`` (logs of real runs with no limit, a met limit and a violated one, the range in both orders, a least load just above, at and below a limit).

Sixth review
------------

R6-6 was found by a hand ladder in ngspice, set beside the SPEF of the CI straps, and S-9 and S-10 in building the division of the wire and its checks.

.. list-table::
   :header-rows: 1
   :widths: 7 8 37 30 18

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R6-6
     - high
     - Magic's strap network has nodes only at branches, so on m2_2000 with one driver the SPEF holds the 2000 um strap as two resistors of about 1230 ohm with 44.4, 89.3 and 43.7 fF. Behind 1 kohm the delay at the driver's pin reads 48.93 ps against 42.90 ps for a 64-segment ladder of the same totals, and 11.46 against 6.73 ps behind 300 ohm, while the far end agrees within 0.5 percent (``umbrellabus piece-rule`` on 2026-12-21). An ebufn_8 drives with about 715 ohm, and report_dcalc, the reduction gate and the playback would all read the same coarse network.
     - Every straight piece of strap or stub wire of each written network is cut into equal pieces by a rule derived from the bound and the strongest drawn driver's output resistance (Characterisation method, Strap wire pieces), with the totals of the cut kept.
     - ``umbrellabus check-division``, which holds every divided network to one divided twice as finely and fails a piece longer than the rule, in ``.ci/run`` and on the release set on 2026-12-21, ``umbrellabus piece-rule`` in a release run, and ``tests/test_strap_distributed.py`` (the totals kept, a branch in the middle divided on both sides, a piece just past the rule).
   * - S-9
     - high
     - On a metal1 strap Magic's node above a driver's via column lay about 4e-15 um from the column's position in the plan, and the division made a strap piece of 4.3e-15 ohm of it. In m1_200_ub_einvn_close_1_x8 that resistor made the network's resistance from d1:Z to r:A come out at -11.9 ohm in the numpy solve, ngspice raised it to 1e-12 ohm with a warning, and the convergence runs of driver 8 read delays 155 ps apart and left slews unset, in the first run of ``umbrellabus check-division --sample release`` on 2026-12-21.
     - Two positions along the strap within 0.0005 um, half the SPEF's last printed digit, stand at one place, so no strap piece of no length is made.
     - ``tests/test_strap_layers.py`` (a node 3.5e-15 um and one 0.001 um off a via column), and ``umbrellabus check-division --sample release`` on 2026-12-21.
   * - S-10
     - medium
     - The 64-segment ladder of m2_2000_ub_einvn_far_1_x1's drawn geometry at the technology LEF's capacitance reads 12.7 to 13.5 percent faster than the SPEF at 25 C, since the LEF's coefficients hold 156.265 fF for the strap's own shapes where the design's network holds 177.510 fF with the coupling to the rails beside the strap (``umbrellabus check-division --sample release`` on 2026-12-21).
     - None in the design, whose capacitance is held to the flat extractions by ``umbrellabus check-spef``. The miss stands on signoff/pending, and the same ladder with its capacitance scaled to the network's agrees within 0.122 percent, which shows the distribution along the wire.
     - ``umbrellabus check-division`` in ``.ci/run`` and on the release set on 2026-12-21, which fails the ladder's miss unless it is listed and fails a listed ladder that passes. Pending row ``strap-ladder:m2_2000_ub_einvn_far_1_x1/lef``.

Seventh review
--------------

These cases were found in building the net reduction, R7-1 by its tests, R7-2 by report_dcalc on the reduced SPEF and R7-3 in a trial of the gate on the strongest strap.

.. list-table::
   :header-rows: 1
   :widths: 7 8 37 30 18

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R7-1
     - high
     - On a net with fewer nodes than Krylov vectors and a node without capacitance, the projection spanned that node, its capacitance matrix was singular, and the Krylov fallback stopped in numpy's Cholesky in 201 of 300 random draws of a two-resistor net, or gave a pole near -1e28 per second (a probe, not committed).
     - Nodes without capacitance are folded into their neighbours before the projection, the number of vectors is at most the number of nodes left, and a pin without capacitance is refused.
     - ``tests/test_reduce_forms.py`` (a single pole behind an uncharged node gives its one pole and a gain of one).
   * - R7-2
     - high
     - OpenSTA adds the driver's own pin capacitance to C2 when it reduces a detailed network, and takes a reduced net as written. Without it, the pi of m2_2000_ub_einvn_far_1_x1 applied by ``set_pi_model`` gave 889.781 ps for Z fall against 910.626 ps from the detailed SPEF, 2.3 percent fast (the DR-4 test's function before the fix, on the release library of 2026-12-21).
     - The reduced SPEF's C2 carries the driver's pin capacitance as well. The forms in ngspice leave it to the driver's transistors. The applied pi now gives 911.684 ps.
     - ``tests/test_reduce_sta.py``, which holds the applied pi within 0.5 percent of the detailed network on both edges and refuses a writer call without the drivers' pin capacitance.
   * - R7-3
     - medium
     - Where the driver sits in the middle of a strap, the Padé fit of the loads beside it gives complex poles. A Krylov fallback of two vectors matches two moments only, and on m2_2000_ub_ebufn_far_8_x8 driven from d4 at tt_025C_1v80 the slew at d1:Z missed the full network by 7.54 percent (a trial, not committed).
     - The fallback projects onto four vectors and matches the four moments that the fit was asked to match. The same trial then gave 0.30 of the bound at worst.
     - ``umbrellabus reduce --sample release``, which gates every driver position of the release set.
   * - R7-4
     - low
     - The plan takes the rule's ratio with the weakest attached driver's output resistance. The drivers on a strap are one cell, whose rising edge's output resistance is 2.2 to 3.0 times its falling edge's in the release libraries (``umbrellabus reduction-rule`` at commit d28c40d), and a ratio taken with the weaker edge would be that much smaller for the edge on which the forms lose most.
     - The rule takes the cell's output resistance on its stronger edge at the corner.
     - ``tests/test_reduce_commands.py`` (the job takes the lesser of the two resistances), and the gate, which runs both edges.

Eighth review
-------------

These cases were found in building the A to Z playback of the straps, R8-1 and R8-6 by its first runs, R8-2 to R8-4 by ``umbrellabus playback --sample ci`` on the CI build of commit bfcb3f7 with the receiver's own Liberty, and R8-5 by the tests that rerun OpenSTA's multi-driver effects. R8-7 and R8-9 were found by CI, and R8-8 by the release set's playback with the cut.

.. list-table::
   :header-rows: 1
   :widths: 7 8 37 30 18

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R8-1
     - high
     - The strap SPEF joins each port to its pin by a resistor of 0 ohm. write_path_spice writes it as it stands, ngspice raises it to 1e-12 ohm, and the receiver's X then rested at 2.12 V in DC. The receiver's delay on m1_200_ub_einvn_close_1_x8 read 237.2 ps where its own netlist gives 186.8 ps.
     - The view leaves out a port net of zero resistance and no capacitance, so write_path_spice writes its own 1e-4 ohm.
     - ``tests/test_sta_views.py``.
   * - R8-2
     - high
     - The receiver's slew index ended at 1.5 ns, the kit's, while the straps give its pin up to 4.63 ns at tt_025C_1v80 and 6.29 ns at ss_125C_1v60, and its load index started at 0.5 fF where X carries none. report_dcalc extrapolated there, and the receiver's rising delay on m2_2000_ub_einvn_far_1_x8 read 722.5 ps against 372.5 ps in the playback at ss_125C_1v60.
     - The receiver's slews go on at the index's last ratio to 8 ns and its loads start at 0 fF, and its refinement may take up to 21 slews. The same view now reads 362.7 ps, 2.6 percent fast.
     - ``tests/test_receiver.py`` (the committed grids reach 8 ns and 0 fF, the axis extension), and ``umbrellabus playback --sample ci``.
   * - R8-3
     - high
     - The bus reaches the receiver's pin with a tail, not a ramp, and the receiver's response depends on that shape. On falling inputs of 0.2 to 0.6 ns the slew at X reads 2.1 to 3.0 ps fast. On rising inputs of 4.5 to 4.6 ns at tt_025C_1v80 the receiver switches near the 50 percent point, and its delay reads between 12.6 and 23.5 ps off a playback figure of -3.5 to +4.7 ps, which differs by 8 ps between views of the same slew.
     - None within the locked limits. A receiver characterised with the mean shape at its pin, stated to signoff as its waveform, brought the slew at X within 0.2 ps, but its tables at tt_025C_1v80 then lay 13.19 percent from the kit's, past the reference check's 10 percent (a trial, not committed). No table on slew alone holds the near-zero delays, which differ between views of one slew.
     - Pending row ``spec:playback``.
   * - R8-4
     - medium
     - With parked A high the wire delay from driver 1 of m2_2000_ub_einvn_far_1_x8 reads 242.6 ps against 265.4 ps in the playback at tt_025C_1v80 on Z fall, 8.6 percent fast, and 4.1 percent fast with parked A low.
     - None yet. The parked capacitance at the high level is the suspect, as for the AC check of Z (L-6).
     - Pending row ``spec:playback``.
   * - R8-5
     - medium
     - The plan's third effect, the active driver's arrival set to 0 by ``set_disable_timing -from A -to Z`` on the parked drivers, does not occur with the project's Liberty. It occurs once their enable arcs are removed as well.
     - The method document states the effect as measured.
     - ``tests/test_sta_findings.py``.
   * - R8-6
     - low
     - write_path_spice leaves out a capacitor of 0 F, so a parked driver whose view gives it no capacitance has no capacitor to replace.
     - The playback joins such a driver to the stage that reaches its node, and fails where no stage does.
     - ``tests/test_sta_playback.py``.
   * - R8-7
     - medium
     - The receiver's Liberty writer moved the lines of the three-state pin, the enable-sense fault's patch no longer applied, and signoff's faults check of ``signoff/kitcheck.toml`` stopped ``.ci/run`` with an error.
     - The patch is made again against the writer as it stands.
     - ``tests/test_faults.py``, which applies every patch in tests/faults to the tree with ``patch --dry-run`` and fails on one that no longer applies.
   * - R8-8
     - high
     - Behind a far driver OpenSTA's driver delay runs slower than the playback as parked far drivers are added, by a mean of +0.98, +1.74, +3.35 and +5.60 percent with 0, 1, 3 and 7 parked, up to 47.25 percent on m1_200_ub_ebufn_far_8_x8 (``umbrellabus playback --sample release --cut`` at commit bd1241e). The parked far driver's Z capacitance, taken as charge over the whole swing on a 10 ns ramp from rest, is heavier than the parked netlist presents to a bus edge at its 50 percent point. Close drivers miss 9 times in 1584.
     - None yet. The off-state capacitance of Z is to be measured over the part of the swing that sets a delay, with the AC check on the same swing.
     - Pending row ``spec:playback``.
   * - R8-9
     - medium
     - With the receiver's index taken down to no load, the clean m1_200_ub_einvn_close_1_x8 misses at ss_125C_1v60 on the receiver's slew at X by 2.3 to 2.4 ps (R8-3), so signoff's faults check found the parked-capacitance fault's command failing without the fault and stopped ``.ci/run``.
     - The fault's command plays the design back at tt_025C_1v80, where the clean design passes and the fault moves the driver's delay by 30 percent.
     - signoff's faults check of ``signoff/straps.toml`` in ``.ci/run``.
