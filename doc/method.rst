Characterisation method
=======================

This document states each measurement that umbrellabus writes into Liberty, once. The characteriser builds its decks from the templates in ``decks/``, runs them in ngspice, reads the ``name = value`` lines that the decks print, and writes one Liberty file per cell and corner and one merged file per corner.

Inputs
------

Each cell is simulated on the netlist that ``signoff extract`` writes for it (``build/extracted/CELL.spice``), the same netlist that signoff simulates. For the kit's cells that is Magic's extraction of the kit layout with ``parasitics = "c"``, and for the drawn cells (sets ``drawn`` and ``drawn-ci``) Magic's extraction of their own layout with ``parasitics = "rc"``, where each net is split into pieces joined by resistors. The own cells of the sets ``plain`` and ``plain-ci`` are simulated on their schematics, ``cells/CELL.spice``, which carry junction areas and perimeters from the kit's design rules, as the cell set document states. A drawn cell and its plain namesake share a name, so the pending keys of a drawn cell's arcs name the view, ``arc:CELL/extracted/CORNER/PIN-Z/TIMING_TYPE``.

Before any run the characteriser checks that the order of every output stack matches the cell's name, and refuses the cell otherwise. In an RC extraction no device terminal lies on Z itself, so the check first merges every piece that a resistor joins into its net, and then reads which gate of each stack touches Z.

The device models are the kit's ``libs.tech/combined`` files. A deck carries the ``.param`` and ``.include`` lines of the corner's ``.lib`` section of ``sky130.lib.spice`` rather than the ``.lib`` statement itself, which parses in a fraction of the time and gives the same numbers.

Thresholds, slew thresholds, the slew derate and the units come from the header of the kit's Liberty file of the same corner, read with liberty-parser. A corner that the kit does not ship takes them from the kit's files of the same process, after a check that those files agree in thresholds, slew derate and units, and takes its voltage and temperature from the corner. ss_125C_1v60 reads the eight shipped ss files that are not ccsnoise files this way and takes its header from the first by name, ``sky130_fd_sc_hd__ss_100C_1v40.lib``. A missing header attribute stops the run.

Every deck sets ``num_threads=1`` and ``gmin=1e-15``. The low ``gmin`` matters for leakage, where the default of 1e-12 S across every junction would add several picowatts to states that draw less than one.

Input edges and measured times
------------------------------

An input edge is a straight ramp from rail to rail whose 20 to 80 percent time, divided by the header's slew derate, equals the index value. Delays run from the input's crossing of the header's input threshold to the output's crossing of the output threshold. Output slews are the time between the slew thresholds, divided by the slew derate.

Load index
----------

The load index of every table on Z is the total net capacitance as OpenSTA counts it, which includes Z's own off-state capacitance. OpenSTA counts that capacitance for each output edge on its own. Under max analysis it adds the upper bound of ``rise_capacitance_range`` to a rising Z and of ``fall_capacitance_range`` to a falling one, and under min analysis the lower bounds. The 0 to Z and Z to 1 entries of a three-state arc are rising edges, 1 to Z and Z to 0 falling ones. The characteriser measures Z's capacitance first, and simulates each table with an external capacitor of its index minus what OpenSTA counts for that table's output edge under max analysis. A rise table and a fall table at the same index therefore see different external loads, and under min analysis OpenSTA reads every table up to the width of the range below the load it was simulated at, which errs fast.

``umbrellabus first-index`` confirms the rule on einvn_1 and einvp_2. It writes each cell's Liberty, runs report_dcalc with a single 0.5 fF port under both analyses and prints the load that OpenSTA reports for each edge. It then runs report_dcalc at the first index point of every A to Z and enable table, with the external load that the rule gives, and fails unless OpenSTA reports that index as the load and its delay and slew lie within the arc bound of a direct run at the same external load.

The first load is the larger of the two counted capacitances plus 0.5 fF. The kit's loads for the same function and drive follow, less any that lie within 1.2 times the first. Loads are then added at the ratio of the kit's last two until the index reaches 240 fF, which stands for the longest strap with eight parked drivers until the straps are extracted. The input transitions are the kit's seven for the same function and drive. This is the starting grid of every arc, which refinement then splits.

Grid refinement and unseen points
---------------------------------

Each arc is refined on its own index in a release run, as the next section describes. All points of the starting grid are simulated first. Each round then simulates the mid point of every candidate interval on every grid line of the other axis, and the centre of every cell between a candidate slew interval and a candidate load interval. An interval is split where one of its mid points misses the bilinear value of the current table by more than three quarters of the arc bound of 5 percent or 2 ps, for any delay or slew table of the arc. The split target lies below the bound because on the kit's geometric axes a table's error peaks off an interval's centre. In a run of ``umbrellabus characterise --set kit`` on 2026-12-19 with the whole bound as target, ebufn_8's enable arc kept its 7 by 5 grid with a worst mid point of 4.99 percent, and a one-third point of the same slew interval missed by 5.10 percent. A cell centre that misses counts against the slew interval when the centre lies within the bound of the straight line between the two slew mid points on its load lines, against the load interval when the same holds the other way, and against both otherwise. The disable time can turn sharply within a quarter of a slew interval, so each slew interval of a disable arc is also run at its two quarter points on every load line, and it is split where any of its three points misses. The runs at mid points become the new rows and columns, and the quarter points of a split interval are the mid points of its halves, so nothing is simulated twice. The first round's candidates are all intervals, and each later round takes the halves of the intervals just split. Refinement stops when nothing splits, after three rounds, or when an axis would pass 13 slews or 17 loads, in which case the worst intervals are split first. A disable arc has no round limit and stops only when nothing splits or at a cap, because closing in on a step of its time can take more halvings than three.

The unseen-point check then simulates every point that lies one third of the way into an interval in both axes, the last intervals included, which no round of refinement used. Every delay and slew table of the arc must lie within 5 percent or 2 ps of the run at each of these points. The A to Z and enable arcs are checked this way with the characteriser's own decks. The disable arc's one-third points are run by the disable check below, whose decks and measurement are its own. An arc that misses is left out of the written Liberty and must stand on signoff/pending by its key, ``arc:CELL/CORNER/PIN-Z/TIMING_TYPE``, with its measured error, or the Liberty step fails.

Committed grids
---------------

Refinement runs only in a release run, ``make kit`` or ``make plain``, which calls ``umbrellabus characterise --release`` and ``umbrellabus check-disable --release``. The release characterisation writes the refined index of every cell and arc to ``cells/grids/SET_CORNER.toml``, one file per set and corner, whose first line names its generators. With each cell it records what its indexes were made from, which is Z's counted capacitance per output edge, the source of the first load, and sha256 digests of the cell's netlist, of the characteriser's deck templates and of the corner's model lines with the kit's install folder taken out. With each arc it records the verdict of the release run's check and every point at which that check missed, from the unseen-point check for the A to Z and enable arcs and from the release disable check for the disable arc. The CI sample ``plain-ci`` reads the file of ``plain``, and ``drawn-ci`` the files of ``drawn``.

Every other run, CI's included, characterises on the committed grid with no refinement round and writes its models afresh. A cell fails by name as stale when one of its digests differs from the file, which is found before any run, or when Z's counted capacitance of either edge moves from the recorded value by more than one part in a million, which is found after the static deck. A missing or garbled file, or one that lacks a cell or an arc, stops the command. No default grid stands in for a stale one, and the repair is the release run.

A run on the committed grid checks a fixed subset of each table's one-third points, in the unseen-point check and in the disable check alike. The subset holds every one-third point of the first and of the last interval of each axis, four interior one-third points on the two inner intervals of each axis that lie a third of the way in from either end (of n inner intervals, the k-th from each end counting from zero, where k is the whole part of (n - 1) / 3), fewer when an axis has fewer than four intervals, and every point at which the release run's check missed. An arc that the release run left out stays out whatever the subset finds. An arc that the release run wrote and whose subset misses fails the command like any other accuracy gate.

Arcs
----

.. list-table::
   :header-rows: 1

   * - arc
     - timing_type
     - stimulus
   * - A to Z
     - combinational
     - the enable held at its enabling level, A rising in one transient and falling in another, each with the external load of its own output edge
   * - TE_B or TE to Z
     - three_state_enable
     - A at the level that gives the measured edge, Z held at the opposite rail, the enable ramped to its enabling level after the history of the internal state below
   * - TE_B or TE to Z
     - three_state_disable
     - A held at the level that drives Z to the rail it leaves, Z held at the output threshold, the enable ramped to its disabling level

Before an enable edge, Z is held at the opposite rail by a switch of 1 ohm to a source at that rail. The switch opens 20 ps before the enable ramp starts, so the enable edge and not leakage or coupling sets where Z starts. A cell fails if Z lies more than 10 percent of the swing from that rail at the start of the ramp.

The enable and disable senses follow the kit. For einvn and ebufn the enable arc is negative_unate and the disable arc positive_unate from TE_B, for einvp the enable arc is positive_unate and the disable arc negative_unate from TE.

Internal state at the enable edge
---------------------------------

The nodes between the two series devices of each output stack float in a parked driver, so the enable delay depends on what the driver did before. The enable deck sets them by one of three histories.

.. list-table::
   :header-rows: 1

   * - state
     - history before the enable edge
   * - settled
     - the driver is disabled from the start, with A at its level and Z held at the opposite rail, and the nodes sit at the DC operating point
   * - reversed
     - the driver is enabled from the start and drives Z to the rail it rests at, is disabled by an edge at 10 ps, and A turns to its new level 10 ps after that edge ends
   * - reclaimed
     - the driver is enabled from the start and drives the level it will drive again, is disabled at 10 ps, and the hold source then takes Z to the opposite rail, as another driver on the bus would

The history edges are ramps of a 10 ps input transition. In both histories Z is released at 0.3 ns instead of 0.1 ns, so that a buffered cell's data inverter settles before Z floats. With release at 0.1 ns, in a run of ``umbrellabus enable-state --set plain`` on 2026-12-20, ub_ebufn_far_8's Z lay 13.1 percent of the swing from its rail at the enable edge.

A cell's enable arc is characterised in the state that gives the slowest enable delay. ``umbrellabus enable-state`` runs all three states at the first, middle and last slew and load of each arc's committed grid and prints, per arc and output edge, the median and the largest delay difference of each history against the settled state. It fails when the characterised state is not the slowest by median on every arc. The table gives its runs on the ``plain`` and ``kit`` sets on 2026-12-20, the median difference of each history's enable delay from the settled state's in ps over nine points, and the slowest state of each arc on both edges. The reversed state is the slowest on both edges of all five close cells, by a median of 0.5 to 6.6 ps, and the settled state on both edges of every far cell and of the kit's five cells, whose histories are faster by a median of 1.2 to 10.2 ps. Close cells are therefore characterised in the reversed state, and far cells and the kit's cells, which read as far, in the settled state.

.. list-table::
   :header-rows: 1

   * - cell
     - rise, reversed
     - rise, reclaimed
     - fall, reversed
     - fall, reclaimed
     - slowest
   * - ub_einvn_close_1
     - +5.49
     - -11.66
     - +3.13
     - -4.99
     - reversed
   * - ub_einvn_far_1
     - -4.21
     - -4.19
     - -3.08
     - -3.08
     - settled
   * - ub_einvn_close_4
     - +6.57
     - +0.03
     - +4.12
     - -5.47
     - reversed
   * - ub_einvn_far_4
     - -4.01
     - -4.39
     - -4.24
     - -4.26
     - settled
   * - ub_einvp_close_2
     - +5.37
     - -11.99
     - +2.16
     - +0.01
     - reversed
   * - ub_einvp_far_2
     - -4.91
     - -4.94
     - -1.20
     - -1.30
     - settled
   * - ub_ebufn_close_1
     - +4.27
     - -11.88
     - +2.01
     - -4.99
     - reversed
   * - ub_ebufn_far_1
     - -4.07
     - -4.22
     - -2.52
     - -2.21
     - settled
   * - ub_ebufn_close_8
     - +0.48
     - +0.01
     - +2.31
     - -8.02
     - reversed
   * - ub_ebufn_far_8
     - -4.74
     - -4.47
     - -6.96
     - -6.34
     - settled
   * - einvn_1
     - -6.29
     - -6.38
     - -2.24
     - -2.52
     - settled
   * - einvn_4
     - -7.45
     - -7.46
     - -5.29
     - -5.28
     - settled
   * - einvp_2
     - -8.15
     - -8.15
     - -2.17
     - -2.23
     - settled
   * - ebufn_1
     - -7.46
     - -7.10
     - -2.74
     - -2.80
     - settled
   * - ebufn_8
     - -7.28
     - -6.61
     - -10.19
     - -8.65
     - settled

In a close cell, A's edge while the driver is off couples the floating node of the stack that will not drive past its rail, and the enable edge then shares that charge against the output's move. At ub_einvn_close_1's falling enable edge its pull-up node lies at 2.30 V in the reversed state, 1.80 V in the settled state and 0.61 V in the reclaimed state, as ``umbrellabus enable-step --set plain`` read them at the start of the ramp in its run on 2026-12-20.

Enable domain of a close cell
-----------------------------

In a close cell the enable pin drives the gate of a transistor next to Z directly, and its edge steps Z toward the new level before the inverted enable turns the other stack on. Where that step reaches the near slew threshold the measured transition jumps between neighbouring loads, and no table interpolates across the jump. The enable arc of every close cell is therefore written only over the loads where its transition is a function of load.

The step is read on Z's waveform from the start of the enable ramp to Z's far slew threshold, as the share of the swing that Z has covered. It is taken at Z's first peak, where Z turns back, because the slew measurement starts at the first crossing of the near threshold. Where Z does not turn back, it is taken at the bottom of the first shoulder, where Z slows to half its speed so far and then at least doubles that speed again. An edge with neither has no step, and Z that first moves away from its new level has a negative step, as far as it goes. The slope is a moving mean over 9 of 400 samples of the window, so that ngspice's time steps make no shoulders. The near slew threshold lies 20 percent of the swing from the resting rail. The crossing load is the total load at which the step falls to that share. It is found by doubling from Z's own capacitance with no external load until the step falls below the share, by seven geometric halvings of that bracket, and by linear interpolation of the step within the last one. The stepping edge is the one that the enable pin's own edge pushes Z toward, fall for einvn and ebufn and rise for einvp.

The first index of a close cell's enable arc is 1.5 times the largest crossing load of its stepping edge over the arc's slews and the three internal states. The step falls roughly as one over the load, so at the first index it covers at most two thirds of the way to the threshold. When 1.5 times the largest crossing lies below the first load of the starting grid, or no state crosses, the arc keeps its whole index. Both output edges of the arc take the one index, and so do its energy tables.

A release run measures the crossings at the starting grid's slews before refinement, places the first index in the load axis, drops a grid load that lies within 1 percent above it, refines only the loads from the first index up, and then runs the lighter loads at the refined slews, so that the record keeps them. A slew that refinement adds must not cross at a larger load than the one that placed the first index, or the cell fails. The grid file records the first index with the arc as ``first_load``. A run on a committed grid measures the crossing again at the fastest slew in all three states and fails the cell when it lies above the written first index.

The unseen-point check and its subset judge the loads from the first index up. The Liberty step writes the enable arc's tables from the first index and gives Z that load as ``min_capacitance``, so that OpenSTA's ``report_check_types -min_capacitance`` flags a lighter net. Below the first index the written table, extended along its first load interval as OpenSTA extends it, is compared with the record's runs there by the arc bound of 5 percent or 2 ps. An arc whose extension misses must stand on signoff/pending by the key ``arc:CELL/CORNER/PIN-Z/TIMING_TYPE/below-first-index`` with its error, or the Liberty step fails.

Disable time
------------

The disable time runs from the enable's crossing of the input threshold, on the edge that disables the driver, to the last moment the current that the cell drives into Z falls to a fifth of its value before the edge. Z is held at the output threshold throughout, through the 1 ohm hold switch from an ideal source, and the current is read through a zero-volt source in series with Z. cell_rise holds the 0 to Z entry, where the driver was pulling Z low, and cell_fall the 1 to Z entry. That is the table report_dcalc reads for each. On the kit's own einvn_1 at 0.1 ns and 0.5 fF it reports 62.787 ps for 0 to Z, which is the kit's cell_rise value there, and 22.183 ps for 1 to Z, the cell_fall value (``tests/test_sta.py``). A deck fails unless the enabled driver gives at least 1 uA of the expected sign into the held Z before the edge.

This is when the old driver stops fighting the next one at the bus threshold, which is what a handoff needs. The crossing taken is the last one, because in a close cell whose enable pin drives a transistor next to Z directly, the edge couples through that transistor's gate and can dip the current below a fifth for a picosecond or two while the stack still conducts. On ub_einvp_close_2's 1 to Z at 10 ps, TE's fall dips the current to 0.17 of its driven value at the start of the ramp, it recovers to 1.3 times that value when the ramp ends, and the stack stops 37 ps after the threshold crossing. The kit's cells cross once, and their tables were the same with either crossing in ``umbrellabus characterise --set kit`` on 2026-12-20. Holding Z leaves the time a property of the driver alone, so the table does not depend on its load index, and the disable arc carries constant zero transitions because a driver turning off makes no edge of its own. OpenSTA warns on a disable arc without transitions.

The way of loading Z was chosen with ``umbrellabus disable-candidates sky130_fd_sc_hd__einvn_1``, which measures three candidates on the kit's einvn_1 at tt_025C_1v80 and four of the kit's input transitions. The held-current candidate holds Z at 25, 50 and 75 percent of VDD. The two pulled candidates pull Z to the opposite rail through 2, 10 and 50 kohm with 0.5, 10 and 70 fF on Z, and take either the stack current falling to a fifth or Z moving a fifth of the swing. Each cell gives the range of the time in ps over those fixtures.

.. list-table::
   :header-rows: 1

   * - entry
     - input transition
     - held, current
     - pulled, current
     - pulled, voltage
   * - 0 to Z
     - 10 ps
     - 30.5 to 31.6
     - 31.5 to 251.0
     - 37.0 to 916.7, and never with a 2 kohm pull
   * - 0 to Z
     - 282 ps
     - 69.2 to 70.5
     - 71.0 to 286.2
     - 67.2 to 950.4, and never with a 2 kohm pull
   * - 0 to Z
     - 1500 ps
     - 52.4 to 53.6
     - 55.0 to 276.5
     - 23.3 to 917.1, and never with a 2 kohm pull
   * - 1 to Z
     - 10 ps
     - 13.7 to 17.0
     - 14.1 to 226.8
     - 34.8 to 1029.9, and never with a 2 kohm pull
   * - 1 to Z
     - 282 ps
     - -30.2 to -25.9
     - -29.3 to 141.6
     - -44.7 to 939.1, and never with a 2 kohm pull
   * - 1 to Z
     - 1500 ps
     - -255.4 to -216.5
     - -258.6 to -21.6
     - -411.9 to 585.9, and never with a 2 kohm pull

A resistive pull strong enough to move Z quickly fights einvn_1's weak pull-up, which cannot hold Z high enough against 2 kohm for the output to move a fifth of the swing, and a pull weak enough not to fight it adds an RC of hundreds of picoseconds. With a pull, the stack current falls only as fast as Z moves, so the current candidate inherits the same dependence. Holding Z removes the fixture from the result. The negative times at slow transitions are real, because the driver is already off when the slow enable ramp reaches its threshold, and the kit's own tables show them too.

The fraction was chosen with ``umbrellabus disable-fractions``, which runs the held-current definition, taking the first crossing as the definition then did, on every cell of the reference list at 24 input transitions spaced geometrically from 10 to 1500 ps, and reports how far each time lies from the straight line through its neighbours. A smooth curve stays within about 2 ps. At a tenth, ebufn_1's 1 to Z lies 10.4 ps off, and 20.4 ps at a twentieth, because its current falls to near a tenth, rises again as charge held between the series devices drains into Z, and only then decays, so the crossing jumps from one dip to the other between neighbouring transitions. At a fifth every cell and edge stays within 2.0 ps, the worst being ebufn_8's 0 to Z.

Disable check
-------------

``umbrellabus check-disable`` judges the written disable tables against direct runs that share nothing with the characteriser but the netlist, the device models and the header. Its decks drive the enable with a piecewise-linear ramp, hold Z with an ideal source, and write the waveforms, which it measures in numpy. In a release run it runs every grid point of both tables and one point one third of the way into every interval in both axes, the last intervals included, and on a committed grid it runs the subset of the previous section. It compares the table's bilinear value with the run. The limit is 5 percent or 2 ps, whichever is larger. A cell whose disable arc misses must stand on signoff/pending by the arc's key, and the Liberty step then leaves the arc out.

Both kinds of run also check, on both tables, the points that ``cells/disable_points.toml`` keeps for the cell and corner, each given by its set, corner, cell, slew in seconds and load in farads. A kept point marks a place where a cell's disable time turns sharply, so that every later run looks there whatever grid the release run chose. The file holds three points at ss_125C_1v60, one on the sharp minimum of ub_ebufn_far_2's 1 to Z time and one just past each step in ub_ebufn_far_1's and ub_einvn_far_1's. A missing or garbled file, a cell or corner that the set does not run, or a point outside the table's index stops the command. The report gives the worst kept point beside the worst grid and one-third points, and a kept point that misses counts as any other miss.

Capacitance
-----------

Each capacitance is charge over swing. A source ramps the pin from 0 V to VDD in 10 ns, holds it for 20 ns and ramps it back. The charge that the source delivers over the rising ramp and 10 ns of settling, divided by VDD, is the rise capacitance, and the same over the falling ramp is the fall capacitance.

.. list-table::
   :header-rows: 1

   * - pin
     - bias
     - written
   * - A
     - the enable at its disabling level, Z held at 0 V by a source
     - capacitance is the mean of rise and fall
   * - TE_B or TE
     - A at the level that makes the enabled output low, Z held at 0 V by a source
     - capacitance is the mean of rise and fall
   * - Z
     - the enable at its disabling level, measured once with A low and once with A high
     - the A level whose larger edge value is larger gives rise_capacitance and fall_capacitance, the larger of the two is capacitance, and both levels go into rise_capacitance_range and fall_capacitance_range

A and the enable pin are written at these biases. While the driver is enabled and Z moves, A of an einvn or einvp cell and the enable pin of a close cell take more charge through the devices that they drive, whose drains follow Z, so a timing run with the written values counts the net that drives them light.

Z's capacitance depends on A in the far arrangement, because the A-gated devices next to Z join it to the inner node of the stack that A turns on. The larger value is written so that a parked driver never loads a bus less than it does in silicon.

Capacitance against AC sweeps
-----------------------------

``umbrellabus check-capacitance`` compares every capacitance that the Liberty step writes with a small-signal value at the same bias. Its decks share the netlist, the device models and the bias table of the capacitance decks above and nothing else. They hold every pin with a DC source, step the measured pin's source from 0 V to VDD in 180 equal steps, and run an AC analysis at 1 MHz at each level. The capacitance at a level is the imaginary part of the current into the pin over 2 pi f, and its mean over the swing by the trapezoid rule is the charge over swing that a quasi-static ramp would deliver. The same mean over every other level must lie within a tenth of the bound of the fine one, or the sweep counts as too coarse and the figure misses.

The rise and the fall value of A and of the enable pin are each compared with the sweep at their bias, and so are Z's rise and fall values at each level of A. These cover every capacitance in the Liberty pin groups, since an input's ``capacitance`` is the mean of its rise and fall values and Z's ``capacitance`` and ranges are taken from its two levels.

.. list-table::
   :header-rows: 1

   * - class
     - bound on the difference
   * - A and the enable pin
     - 0.1 fF
   * - Z, off
     - 0.1 fF for each unit of drive

The check gates the libraries of the plain and drawn sets. A cell of them with a figure past its bound is left out of the written library, and its key ``capacitance:CELL/CORNER/PIN`` (``CELL/extracted`` for the drawn sets) must stand on signoff/pending, or the Liberty step fails. The kit sample is checked and its misses listed under the same keys, but its library is not gated yet (design review, L-6). The report is ``build/checks/capacitance_SET_CORNER.txt``. ``tests/test_pinac.py`` sweeps reverse-biased junctions of three sizes on A, TE_B and Z, whose charge over the swing has a closed form, and holds the sweep's means to it within 0.2 percent.

Leakage
-------

Leakage is VDD times the current drawn from VPWR, which also feeds VPB, at an operating point. It is measured in every static state.

The operating points run with ``abstol`` set to 1e-16 A, because in the run of ``umbrellabus leakage --set kit --corner tt_025C_1v80`` on 2026-12-20 a disabled einvp_2 drew 0.03 pA and several states drew less than ngspice's default of 1 pA, which can then stop the iteration short. Each state is run again with ``abstol`` ten times tighter, and a cell fails if any state moves by 1 percent or more. ``umbrellabus leakage`` prints every state at the default, the written and the tighter ``abstol``.

.. list-table::
   :header-rows: 1

   * - state
     - Z
     - written as
   * - enabled, A low or high
     - driven by the cell
     - leakage_power of that state
   * - disabled, A low or high
     - held at 0 V and at VDD by a source
     - leakage_power of that state, the larger of the two Z levels

Liberty's ``when`` can name only the inputs, and a disabled driver's leakage depends on where the bus rests, so the larger value is written. cell_leakage_power is the mean of the four written states.

Internal power
--------------

Internal energy is VDD times the charge drawn from VPWR over the window from the input edge to the next edge, less the charge that the external load takes on a rising output (the external capacitance times VDD). Energies of the A to Z arc are written for both output edges. Energies of the enable arc are written under ``when`` on A, rise_power for the enable that raises Z and fall_power for the one that lowers it.

Failures
--------

A cell fails when its netlist's stack order does not match its name, when its committed grid is stale, when ngspice exits with an error, when a transient takes more than 200,000 time points, or when a measurement that the deck should print is missing. A failed cell is left out of every Liberty file and its reason is printed and written to ``build/characterise/SET_CORNER.failures.json``. No value is filled in.

``umbrellabus characterise`` writes its measurements and the records of refinement and unseen points to ``build/characterise/SET_CORNER.json``, and ``umbrellabus liberty`` writes Liberty from that record once ``umbrellabus check-disable`` has judged the disable arcs. The Liberty step leaves out an arc that missed the unseen-point check or the disable check. For the kit's own cells at a corner that the kit ships, it also leaves out a cell whose median error against the shipped tables exceeds the bound of signoff's reference check, computed as that check does at the cell's own index points within the kit's index. Every part left out must stand on signoff/pending by its key, ``arc:CELL/CORNER/PIN-Z/TIMING_TYPE`` for an arc and ``kitcheck:liberty:CELL/CORNER/present`` for a cell, or the step fails.

Verilog path delays
-------------------

A cell library's Verilog models must carry a delay for every arc that lies within its Liberty tables' range. ``umbrellabus verilog`` writes the committed model of each drawn cell into build/verilog with ``timescale 1ns / 1ps`` and a specify block, ``(A => Z)`` with the rise and fall delay and the enable pin's path with six delays, 01 and 10, 0 to Z, Z to 1, 1 to Z and Z to 0. Z to 1 and Z to 0, and 01 and 10, read the enable arc's cell_rise and cell_fall. 0 to Z reads the disable arc's cell_rise and 1 to Z its cell_fall, as report_dcalc does. Each delay is the entry of ss_125C_1v60's table at the fastest slew and the middle load. Where it lies outside the range of the same table at another corner it moves to the nearest bound of the range that every corner covers, since the two corners' disable tables overlap by a few picoseconds only. The bounds are the entries as the Liberty file prints them, and a table set with no positive common range stops the command. The delays describe one typical edge for a gate-level simulation, and SDF replaces them.

Stand-in for signoff's three-state arcs
---------------------------------------

signoff's arcs check loads Z with the whole index as an external capacitor, which counts Z's off-state capacitance twice. Each arcs item that misses for that reason stands on signoff/pending as a 'tool:' row. ``umbrellabus standin`` reads signoff's report, and for every such item runs a direct simulation at the same input transition with the index minus the off-state capacitance as external load, and a second with the whole index. The item stands in when the table lies within the locked arc bound of the first run and the second reproduces signoff's ngspice figure within the same bound. The direct runs use their own decks and measure the written waveform in Python, apart from the characteriser's decks and measurements. signoff names the items of a pin with two arcs to Z by the sense of the arc it simulates, as in ``TE_B-Z~neg``, and the stand-in reads the table of the arc with that sense, which is the enable arc. signoff simulates no disable entry, and where a library holds one arc from the pin, as where a disable arc was left out, it drops the sense from the name, so the stand-in never reads a disable arc's table. signoff's items of a cell library carry the table's and ngspice's figures in their text only, and the stand-in reads them from there. The runs start from the operating point of the disabled driver, and a close cell's enable table is characterised in the reversed state (Internal state at the enable edge), so where the whole-index run does not reproduce signoff's figure while the table stands in, the item fails unless its row says that the run does not reproduce signoff's figure.

``umbrellabus standin signoff/umbrellabus.toml --define sample=ci`` reads the drawn library's configuration with the ``[vars]`` entry given, as signoff's ``-D`` does, and its report in build/signoff/umbrellabus-ci.

Strap wire pieces
-----------------

Magic's resistance extraction puts a node only where the wiring branches, so a long straight piece of strap reaches the SPEF as one resistor with its capacitance at its two ends, which misstates the delay at a strong driver's pin (Bus straps, Wire pieces). The strap stage therefore cuts every straight piece of strap or stub wire in each network that it writes into equal pieces of at most 0.125 of 715 ohm, which is 89.4 ohm, at that network's own values, Magic's for the nominal network and the kit's laws for each corner temperature. Vias and contacts stay lumped.

The rule follows from the bound. A piece is short enough when halving it moves neither the delay nor the slew at any pin by more than a tenth of the arc bound, 0.5 percent or 0.2 ps, with the network driven by a ramp through the output resistance of the strongest drawn driver. A driver's output resistance is the slope of its A to Z delay over the largest-load interval of its table at the first transition index. In the release library at tt_025C_1v80 the least of every drawn cell's rise and fall is 715 ohm, the falling edge of ub_ebufn_far_8 (``umbrellabus piece-rule`` on 2026-12-24). The ramp has the first transition index of every grid, 10 ps.

Within its own delay a driver charges about as much wire as has its own resistance, so the piece is counted in fractions of the driver's resistance and not in micrometres, and one figure serves every layer and temperature. ``umbrellabus piece-rule`` finds the fraction in ngspice. It takes each strap as a uniform line at Magic's values, whose resistance per micrometre is the least of any written network and whose pieces are therefore the longest, with the technology LEF's capacitance and the receiver's A at the far end. It cuts each line into pieces of 1, 1/2, 1/4 and so on down to 1/128 of the driver's resistance, runs each beside the same line in twice as many pieces, and takes the largest fraction at which every line passes, at that fraction and at every smaller one. The slew at the driver's pin moves most. Its run on the release libraries on 2026-12-24 gave these rows at the two fractions about the limit, with every other row of a fraction of 1/8 or less within the bound.

.. list-table::
   :header-rows: 1

   * - line
     - fraction
     - pieces, against twice as many
     - pin slew (ps)
     - error (ps)
     - error (percent)
   * - m1_200
     - 1/4
     - 1
     - 21.458
     - -0.209
     - -0.963
   * - m1_200
     - 1/8
     - 2
     - 21.666
     - -0.052
     - -0.240
   * - m2_500
     - 1/4
     - 3
     - 47.252
     - -0.179
     - -0.377
   * - m2_500
     - 1/8
     - 5
     - 47.404
     - -0.064
     - -0.135
   * - m2_2000
     - 1/4
     - 10
     - 192.983
     - -0.368
     - -0.191
   * - m2_2000
     - 1/8
     - 20
     - 193.351
     - -0.092
     - -0.048

The m1_200 line misses at 1/4, where it stays one piece, so the fraction is 1/8. The same command reads the weakest drawn driver, the greatest rise or fall resistance of the cells in the release library at ss_125C_1v60, 21500 ohm for the rising edge of ub_ebufn_close_1, which the convergence check drives with as well. A release run fails when a stated figure, 715 ohm, 21500 ohm or 1/8, differs from the one it derives, the resistances taken to three figures.

Net reduction
-------------

``umbrellabus reduce`` reduces the bus net of every strap design at tt_025C_1v80 from the SPEF of 25 C and at ss_125C_1v60 from the SPEF of 125 C. Each driver sees the network from its own pin, so the net is reduced once for each driver position, with that driver's pin as the root and every other pin as a load. A parked driver's Z carries the ``capacitance`` of its pin in the corner's written library, the larger bound of its range, and the receiver's A carries its capacitance in the kit's tt_025C_1v80 Liberty at both corners, since the kit ships none at 125 C. The code lives in ``src/umbrellabus/reduce``.

.. list-table::
   :header-rows: 1

   * - form
     - at the driver
     - at each load pin
   * - elmore
     - the total capacitance
     - one pole at the pin's Elmore delay
   * - pi
     - C2, R1 and C1 matching the first three moments of the driving-point admittance (O'Brien and Savarino)
     - one pole at the pin's Elmore delay
   * - moments
     - the same pi
     - two poles and residues of the [1/2] Padé approximant of the first four moments of the pin's transfer function

The moments come from the RC tree by path tracing with numpy. A network whose resistors close a loop is refused with an error naming the resistor. Where the Padé fit gives complex, repeated or unstable poles, the load takes a Krylov reduction instead, a congruence projection of the network onto four Krylov vectors, or as many as it has nodes, after the nodes without capacitance are folded into their neighbours. It matches as many moments as it has vectors, and its poles are real and stable.

Each form is held once to the uniform line by hand in ``tests/test_reduce_forms.py``, on a line of 1 kohm and 200 fF in 400 pieces with its far end open. The code's figures are those that the test computes.

.. list-table::
   :header-rows: 1

   * - figure
     - by hand
     - the code
   * - Elmore delay at the far end
     - RC/2, 100 ps
     - 100.000 ps
   * - pi C2
     - C/6, 33.333 fF
     - 33.334 fF
   * - pi R1
     - 12R/25, 480 ohm
     - 480.002 ohm
   * - pi C1
     - 5C/6, 166.667 fF
     - 166.666 fF
   * - two-pole 50 percent delay at the far end
     - 0.37875RC for the distributed line
     - 0.37921RC

Issuance rule
~~~~~~~~~~~~~

A form is issued for a net before any form is simulated, from two figures of the net at its corner. The ratio is the largest resistance between two of its pins over its driver's output resistance, and the wire's own RC is that resistance times the net's capacitance with every pin's load. The drivers on a strap are one cell, and the rule takes its output resistance on the stronger of its edges, since a form loses accuracy as its driver grows stronger. The output resistance is read from the corner's written library as for the piece rule. A form is issued where the ratio is at most the form's limit, or where the form's largest error per picosecond of wire RC times the net's RC is at most 1 ps, half the bound's time. A net for which no form qualifies fails the run.

.. list-table::
   :header-rows: 1

   * - form
     - largest ratio
     - largest error per ps of wire RC
   * - elmore
     - 1/16
     - 0.302 ps
   * - pi
     - 1
     - 0.123 ps
   * - moments
     - 4
     - 0.0226 ps

``umbrellabus reduction-rule`` derives these figures in ngspice. It drives uniform lines with the metal2 strap's capacitance per ohm at the technology LEF's values, in 64 pieces, with the driver's own Z capacitance one piece in and at the middle and the receiver's at the far end, from the extracted netlist of the strongest drawn driver at tt_025C_1v80 and of the weakest at ss_125C_1v60, as the piece rule chooses them. Each line has a wire of 1/16 to 8 times the driver's resistance, up to four times the longest strap's, and is run for A rising and falling with every form beside the full line, as the gate runs a net. A form's ratio is the largest at which it keeps every load pin within half the bound, at that ratio and every smaller one, and its error per picosecond of wire RC is the largest over all the lines. The half leaves room for the shape of a real net, whose loads and driver positions the lines only sample. Its run on the release libraries of 2026-12-24 gave these worst shares of the bound at the load pins.

.. list-table::
   :header-rows: 1

   * - driver
     - ratio
     - wire RC (ps)
     - elmore
     - pi
     - moments
   * - ub_ebufn_far_8 fall, 715.5 ohm
     - 1/16
     - 2.12
     - 0.037
     - 0.000
     - 0.000
   * - 
     - 1/8
     - 4.58
     - 0.085
     - 0.002
     - 0.000
   * - 
     - 1/4
     - 10.56
     - 0.194
     - 0.012
     - 0.000
   * - 
     - 1/2
     - 26.71
     - 0.465
     - 0.073
     - 0.000
   * - 
     - 1
     - 75.74
     - 1.116
     - 0.426
     - 0.003
   * - 
     - 2
     - 240.79
     - 3.870
     - 1.598
     - 0.038
   * - 
     - 4
     - 838.82
     - 11.544
     - 3.041
     - 0.422
   * - 
     - 8
     - 3106.59
     - 27.492
     - 4.676
     - 4.630
   * - ub_ebufn_close_1 rise, 21492.3 ohm
     - 1/16
     - 34.89
     - 0.261
     - 0.002
     - 0.000
   * - 
     - 1/8
     - 132.10
     - 0.630
     - 0.010
     - 0.000
   * - 
     - 1/4
     - 513.50
     - 1.450
     - 0.050
     - 0.001
   * - 
     - 1/2
     - 2024.17
     - 3.347
     - 0.265
     - 0.012

A release run fails when a derived figure differs from the stated one, the errors per picosecond taken to three figures. The strongest strap, ub_ebufn_far_8 on m2_2000, has a ratio of 3.44 at tt_025C_1v80 in ``umbrellabus reduce --sample release`` at commit 4fb7b1e, so every net of the release set has the moment-matched form at least.

Gate
~~~~

For every design, corner, driver position and edge of A, one deck runs the active driver's extracted netlist, enabled, into the full network and into each of the three forms, one copy of the driver apiece, with A at the first transition index, 10 ps. In the full network each other pin carries its load as a capacitor, and in each form the same loads are inside its moments. The pi is written as C-R-C. Each load pin's poles are written as first-order sections, a voltage-controlled current source of the driver pin's voltage into a resistor and a capacitor of the pole's time constant, summed with their weights by a behavioural source. The parked drivers' transistors belong to the playback. The deck measures the delay from A's threshold and the slew at every pin with the library's thresholds.

At every load pin of every issued form the delay and the slew agree with the full network within 5 percent or 2 ps, and a miss fails the run. It is never a pending row. The forms that are not issued are simulated and reported beside them, and so is the driver's own pin, which the bound does not cover. ``.ci/run`` gates the four CI designs at both corners. The release set is gated by ``make drawn`` and its table is in the net reduction document.

Reduced SPEF
~~~~~~~~~~~~

The command writes each issued form of each design and corner as a SPEF reduced net, build/straps/reduced/DESIGN_TEMPERATURE_FORM.spef, one ``*R_NET`` of the bus with one ``*DRIVER`` block for each driver position. The pi form gives ``*C2_R1_C1`` and each load's Elmore delay as ``*RC``. The Elmore form gives its total capacitance as C2 with R1 and C1 of zero. The moment-matched form adds each load's poles as ``*Q`` and its residues as ``*K``, in 1/ns. C2 also carries the driver's own pin capacitance, which OpenSTA adds when it reduces a detailed network itself and takes as written from a reduced one. OpenSTA reads every file with no warning and must hold each driver's pi and delays as the file gives them.

OpenSTA 3.1.0 attaches a reduced net to the rising edge under max analysis only, so a falling edge sees the pin capacitances alone, and it reads the ``*Q`` and ``*K`` entries and drops them. ``tests/test_reduce_sta.py`` reruns this on m2_2000_ub_einvn_far_1_x1 at tt_025C_1v80 with report_dcalc on d1's A to Z arc, and the flow applies the pi and Elmore forms with ``set_pi_model`` and ``set_elmore``. The figures below come from the test's function on the build of ``.ci/run`` at commit 974adbe, whose drawn-ci library gives the same figures as the release library.

.. list-table::
   :header-rows: 1

   * - parasitics
     - Z rise delay (ps)
     - Z fall delay (ps)
     - pi model shown
   * - the detailed SPEF
     - 2767.614
     - 910.626
     - rise and fall
   * - the reduced pi SPEF
     - 2766.351
     - 33.091
     - rise
   * - the same pi and delays by ``set_pi_model`` and ``set_elmore``
     - 2766.351
     - 911.684
     - rise and fall
   * - none, the pins alone
     - 94.035
     - 33.091
     - none

The test holds the reduced SPEF's fall to the pins alone and its rise to the applied pi within 1e-6 ns, the applied fall to at least 1.5 times the pins alone, and the applied pi within 0.5 percent of the detailed network on both edges.

Receiver
--------

Every strap design ends in the kit's sky130_fd_sc_hd__buf_1, the bus receiver. The kit ships its Liberty at tt_025C_1v80 but none at 125 C, so the characteriser measures the receiver itself at both locked corners of the drawn library, and OpenSTA reads that Liberty wherever it needs the receiver's A at a corner.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Written
   * - A
     - input
     - capacitance, rise and fall
   * - X
     - output
     - function ``A``, the A to X arc and its internal power, no three_state and no capacitance
   * - VPWR, VPB, VGND, VNB
     - supplies
     - pg_pin groups as for the bus drivers

The set ``receiver`` holds this one cell. It is simulated on its C-only extraction, written by ``signoff extract signoff/receiver.toml sky130_fd_sc_hd__buf_1 --to build/extracted/c``, which is the netlist that signoff simulates for ``signoff/receiver.toml`` with ``parasitics = "c"``. The RC extraction of the same cell in ``build/extracted`` stays the strap designs' receiver. The decks are the templates in ``decks/receiver``, a cell deck with A driven, X loaded by a capacitor and no enable, hold or sense source, and the grid digest covers those templates.

The static deck measures A's capacitance as charge over swing on a 10 ns ramp with X free, and the supply current with A low and with A high at two abstols, as for the bus drivers. Liberty carries the two currents as ``leakage_power`` groups with ``when`` ``!A`` and ``A``. X states no capacitance, as in the kit's Liberty, so the A to X tables index the load outside the cell and each run places the whole index value on X. The grid starts from the kit's buf_1 index, seven slews from 10 ps to 1.5 ns and seven loads from 0.5 fF to 130 fF, with two changes. The slews go on at the index's last ratio to 8 ns, past the 6.29 ns that the slowest CI strap gives the receiver's pin at ss_125C_1v60 in the playback, and the loads start at 0 fF, the load of X on every strap. Without them report_dcalc extrapolated the receiver's tables on the straps (design review R8-2). The receiver's delay on a rising input runs through zero near 5 ns at tt_025C_1v80, so its refinement may take up to 21 slews where the bus drivers take 13. A release run refines the grid and runs the unseen-point check with the bound of 5 percent or 2 ps, and other runs read the committed grids ``cells/grids/receiver_CORNER.toml`` and run their subset. The AC check covers A with the input bound of 0.1 fF and gates the receiver's library. No disable check applies.

``make receiver`` extracts the cell, runs characterise, leakage, check-capacitance and liberty at tt_025C_1v80 and ss_125C_1v60, and runs ``signoff run signoff/receiver.toml``, whose verdict it keeps in build/receiver.verdict. ``make receiver RELEASE=yes`` refines the grids again and rewrites them.

The release runs ``umbrellabus characterise --set receiver --corner CORNER --release`` of ``make receiver RELEASE=yes`` at commit a093c9b gave these grids.

.. list-table::
   :header-rows: 1

   * - Corner
     - Grid
     - Refined
     - Runs
     - Unseen points
     - Worst unseen point
   * - tt_025C_1v80
     - 9 by 8
     - 14 by 12
     - 513
     - 143
     - cell_rise, 1.69 ps or 7.06 percent fast
   * - ss_125C_1v60
     - 9 by 8
     - 10 by 8
     - 271
     - 63
     - cell_rise, 11.95 ps or 3.20 percent fast

``umbrellabus check-capacitance --set receiver --corner CORNER`` and ``umbrellabus leakage --set receiver --corner CORNER`` at commit ebf4121 gave these figures, which the static deck makes apart from the grid.

.. list-table::
   :header-rows: 1

   * - Corner
     - A rise, fF
     - A fall, fF
     - AC sweep, fF
     - Supply current, pA
   * - tt_025C_1v80
     - 2.2317
     - 2.2413
     - 2.2359
     - 1.532 at either level of A
   * - ss_125C_1v60
     - 2.2078
     - 2.2125
     - 2.2080
     - 24.44 at either level of A

The current moved by less than 0.001 percent at the ten times tighter abstol in every state.

``signoff run signoff/receiver.toml`` at commit a093c9b ends in SIGNOFF PASS. Its reference check compares the tt_025C_1v80 tables with the kit's and finds a median error of 9.98 percent over 352 entries, under the limit of 10 percent, and it compares nothing at ss_125C_1v60, where the kit ships no table. The arcs check finds every delay and slew within 2.1 percent of its own ngspice run. Its largest error is the A to X fall delay between grid points at ss_125C_1v60, 778.9 ps against 795.2 ps at a slew of 2479 ps.

The shape of the bus at the receiver's pin is not a ramp. Over the 96 edges of the CI playback, time from the 20 percent point over the 20 to 80 percent time, it crosses 50 percent at 0.44 where a ramp does at 0.50 and 90 percent at 1.34 where a ramp does at 1.17, and no edge lies further than 0.22 from that mean (a trial, not committed). A trial that characterised the receiver with that mean shape as its input edge, stated to signoff as ``[models] waveform``, brought the slew at X within 0.2 ps of the playback where the ramp misses it by 2 to 3 ps, and passed signoff's arcs check, but its tt_025C_1v80 tables then lay 13.19 percent from the kit's, past the reference check's 10 percent, which the locked limits give and no corner may waive. The receiver keeps the ramp, and the playback's receiver misses stand (design review R8-3).

``tests/test_receiver.py`` checks one grid point by hand. A deck written by the test drives the same C-only netlist with a straight ramp and measures the delays with ngspice's own ``meas``. At 282.3 ps and 8.063 fF at tt_025C_1v80 the written table gives 184.298 ps for the rising delay and 218.668 ps for the falling one, and the hand deck 184.294 ps and 218.674 ps.

Least load of the straps
~~~~~~~~~~~~~~~~~~~~~~~~

``umbrellabus strap-sta`` checks each strap's least load at tt_025C_1v80 with the SPEF of 25 C and at ss_125C_1v60 with the SPEF of 125 C, each time with the drawn library and the receiver's Liberty of that corner. Its report holds one block per corner, and a miss at the slow corner stands on signoff/pending by the key ``strap-min-capacitance:DESIGN/ss_125C_1v60``, while the typical corner's key names the design alone. A design whose driver the corner's drawn library lacks is not run there, and the check fails unless a row lists it. The release library lacks ub_ebufn_close_8 at ss_125C_1v60, so its designs stand on signoff/pending at that corner. The release sample's other strap temperatures, -40 C and 150 C, have no drawn library and are not checked.

``umbrellabus strap-sta --sample ci`` at commit ebf4121 gave these least loads on bus, against a min_capacitance of 5.444 fF at tt_025C_1v80 and 5.810 fF at ss_125C_1v60 for ub_einvn_close_1. The far cells' Z has no min_capacitance.

.. list-table::
   :header-rows: 1

   * - Design
     - tt_025C_1v80, fF
     - ss_125C_1v60, fF
   * - m1_200_ub_einvn_close_1_x1
     - 26.696
     - 26.776
   * - m1_200_ub_einvn_close_1_x8
     - 42.109
     - 42.914
   * - m2_2000_ub_einvn_far_1_x1
     - 182.766
     - 182.877
   * - m2_2000_ub_einvn_far_1_x8
     - 205.023
     - 206.076

The same check with the kit's Liberty of the receiver, in ``.ci/run`` at commit bfcb3f7, gave 26.479 fF for m1_200_ub_einvn_close_1_x1 at tt_025C_1v80. The 0.217 fF between the two is the difference of the lighter A edge, 2.232 fF here against the kit's 2.015 fF.

Timing through OpenSTA
----------------------

Each strap driver is timed in a view of its own, since OpenSTA hides the arc under test on a bus of several drivers (OpenSTA on a bus of several drivers, below). ``umbrellabus playback`` builds one view for each design, corner, active driver, parked level of A and output edge at Z. tt_025C_1v80 reads the SPEF of 25 C and ss_125C_1v60 the SPEF of 125 C. CI plays back drivers 1 and N of each CI design, and a release run every driver. With ``--cut`` a run plays back drivers 1 and N only, and both parked levels only where the written bounds of Z's capacitance for the edge differ by more than a tenth of the off-state class bound, that is 0.01 fF per unit of drive, and otherwise the level that gives the upper bound. A design that the strap set leaves out, by a row ``strap-min-capacitance:DESIGN``, is not played back.

.. list-table::
   :header-rows: 1

   * - file of a view
     - holds
   * - view.v
     - the active driver d\ *k* with its ports A\ *k* and its enable, and the receiver r with X
   * - view.spef
     - the strap's bus net, each parked driver's Z pin turned into an internal node ``bus:N`` with one capacitor of its own, and the active driver's port nets where they carry parasitics
   * - stubs.sp
     - a port-only subcircuit of each cell, its ports in the Liberty's pin and pg_pin order

A parked capacitor is the off-state capacitance of the driver's Z for the view's edge at the parked level of A, from the characterisation record. The view writer fails where that value is not the matching bound of the written ``rise_capacitance_range`` or ``fall_capacitance_range``, the lower bound where the other level's value is larger and the upper bound otherwise. A port net of zero resistance and no capacitance is left out of the view, because write_path_spice writes its zero resistor as it stands and ngspice then solves that node through a conductance of 1e12 S. A first run that kept them, not committed, gave X a DC level of 2.12 V.

``sta/bus.tcl`` reads the corner's drawn Liberty and the receiver's, the view and its SPEF, holds the active enable at its enabling level with set_case_analysis, removes the active driver's enable and disable arcs with ``set_disable_timing -from TE_B -to Z`` (TE for einvp), and sets the transition on A. For each input slew it runs report_dcalc with ``-digits 6`` under max analysis on the driver's A to Z arc and on the receiver's A to X arc, report_checks from the A port to X with the slew and input pins shown, and write_path_spice on that path. The input slews are the fastest slew of the driver's A to Z table and the slew in the middle of its index. The parser refuses any line it does not read, OpenSTA's run fails on any warning, and the view fails where report_checks gives the driver another delay than report_dcalc or the receiver's pin another slew than report_dcalc's receiver arc reads. That last check holds the receiver's input slew to the active driver's own.

The playback takes write_path_spice's deck and its stub file. Each stub must hold the same ports as the cell's extracted netlist, and the instance lines are rewritten in the netlist's port order before the netlist is included in the stub's place. The bus drivers are the drawn library's extracted netlists and the receiver is its C-only extraction, the netlists that their Liberty was measured on. Each parked driver's capacitor is removed and that driver's extracted netlist joins the same node, disabled, with A at the parked level, so a deck never holds both. write_path_spice writes ``.tran 1e-13 TSTOP`` with no largest step, and the playback replaces it with its own transient of a 5 ps largest step, a stop 1 ns after the arrival at X and twice the slew at the receiver's pin, one ngspice thread and the step limit of every deck. Node names lose their ``/`` and ``:``, and the measures use the library's thresholds, the slews divided by its derate.

.. list-table::
   :header-rows: 1

   * - arc
     - OpenSTA's figure
     - measured in the playback
     - bound
   * - driver_delay
     - report_dcalc, driver A to Z
     - A crossing to the driver's Z pin node
     - 5 percent or 2 ps
   * - driver_slew
     - report_dcalc's driver waveform slew, which report_checks carries at the pin
     - at the Z pin node
     - 5 percent or 2 ps
   * - wire_delay
     - report_checks at r/A
     - Z pin node to the receiver's pin
     - 5 percent or 2 ps
   * - receiver_input_slew
     - report_checks at r/A
     - at the receiver's pin
     - 5 percent or 2 ps
   * - receiver_delay
     - report_dcalc, receiver A to X
     - receiver's pin to its X
     - 5 percent or 2 ps
   * - receiver_slew
     - report_dcalc, receiver A to X
     - at X
     - 5 percent or 2 ps
   * - arrival
     - report_checks' data arrival time
     - A crossing to X
     - 10 percent

The error is OpenSTA's figure less the playback's. A run on the whole CI sample reruns one deck, m2_2000_ub_einvn_far_1_x8 at tt_025C_1v80 with driver 1 and parked A low at the fastest slew, at a quarter of the largest step, and fails unless every figure moves by less than a tenth of its arc's bound.

Delay calculators
~~~~~~~~~~~~~~~~~

``set_delay_calculator`` accepts arnoldi, ccs_ceff, dmp_ceff_elmore, dmp_ceff_two_pole, lumped_cap, prima and unit here. A run on the whole CI sample times every view with each of them too and tabulates its worst error per arc against the same playback. The flow uses dmp_ceff_elmore, chosen before any release run by a rule that takes, among the calculators whose report_dcalc gives the delay that report_checks carries on the path and that finish on every CI view, the one with the least worst error on driver_delay, and on a tie OpenSTA's default, dmp_ceff_elmore. dmp_ceff_two_pole ties with it on the CI sample. arnoldi and prima fail the first condition, since their report_dcalc prints the lumped table value while the path carries another delay, ccs_ceff ends OpenSTA with a segmentation fault on a Liberty without CCS tables, and unit gives 1 ns for every arc. doc/playback.rst gives the table.

Whole design beside the view
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each view's path is also timed in the whole strap design, every driver in, the parked enables and A held by set_case_analysis, with the same calculator and slew. Its slew at the receiver's pin, receiver delay and arrival at X stand beside the view's in the report, as a finding and not a gate.

OpenSTA on a bus of several drivers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

OpenSTA 3.1.0 times a three-state net with several drivers in three ways that hide the arc under test. They are findings about the tool and not gates. Each is rerun by a test in ``tests/test_sta_findings.py`` on the committed case in tests/cases/findings, and the test fails when OpenSTA's behaviour or a figure changes.

The case is m2_2000_ub_einvn_far_1_x8 at tt_025C_1v80. Its structural Verilog and its 25 C SPEF come from the strap stage of ``.ci/run`` at commit bfcb3f7, and its drivers' Liberty is ub_einvn_far_1 alone, cut from that build's drawn-ci_tt_025C_1v80.lib by ``tests/cases/findings/cut.py``, which names itself in the file's first comment. The receiver is read from the kit's shipped sky130_fd_sc_hd__tt_025C_1v80.lib where the test runs. Each run uses dmp_ceff_elmore, a 100 ps transition on the active A, every parked enable held disabling and every parked A held at 0 by set_case_analysis. d1 is the farthest driver from the receiver and d8 the nearest. ``sta/findings.tcl`` makes the runs and ``umbrellabus.sta.findings`` reads them. Every figure below is in ps, read from report_checks and report_dcalc with ``-digits 6``.

Under min analysis the slew at the active driver's Z is 0, set by its own ``three_state_disable`` arc even with its enable held at the enabling level. With d1 active, removing d1's enable arcs by ``set_disable_timing -from TE_B -to Z`` gives d1/Z its own slew, but r/A stays at 0 and the receiver's min delay does not move, since the parked drivers' disable arcs hold r/A at 0 as well. Only with the enable arcs of every driver removed does r/A take a slew and the receiver's min delay change.

.. list-table::
   :header-rows: 1

   * - enable arcs removed
     - edge at X
     - slew at d1/Z
     - slew at r/A
     - r/A to r/X
     - arrival at X
   * - none
     - rise
     - 0.000
     - 0.000
     - 41.120
     - 3425.118
   * - none
     - fall
     - 0.000
     - 0.000
     - 52.325
     - 1348.958
   * - d1's
     - rise
     - 4490.947
     - 0.000
     - 41.120
     - 3425.118
   * - d1's
     - fall
     - 1612.881
     - 0.000
     - 52.325
     - 1349.023
   * - every driver's
     - rise
     - 4490.947
     - 4451.934
     - 126.264
     - 3510.263
   * - every driver's
     - fall
     - 1612.881
     - 1586.404
     - 361.337
     - 1658.036

Under max analysis the slew at the receiver is the worst over every driver on the net, because set_case_analysis on a parked driver's enable and A does not stop OpenSTA from computing that driver's arcs with slew 0 at its inputs. With d8 active, the full design gives r/A the slew that d1 gives it. Each driver's own slew at r/A comes from a view in which the other drivers are parked loads, a Liberty cell holding only their pins' capacitances, so that the bus carries the same load and only the one driver's arcs. A parked driver in its view has its A and enable free at slew 0, as OpenSTA drives it in the full design. The full design's slew equals the greatest of the eight views to the last printed digit on both edges.

.. list-table::
   :header-rows: 1

   * - slew at r/A
     - rise
     - fall
   * - full design, d8 active
     - 4574.454
     - 1695.069
   * - d1 alone, parked
     - 4574.454
     - 1695.069
   * - d8 alone, active
     - 4514.410
     - 1628.234

``set_disable_timing -from A -to Z`` on the parked drivers changes no figure on this case. With their enable arcs removed as well, the active driver's arrival at Z and its slew there are 0 under both analyses, and the arrival at X is the receiver's own delay at slew 0: 41.120 ps rising and 52.325 ps falling, against 3356.839 ps and 1494.059 ps under max analysis with the parked drivers as the netlist holds them.

So each driver position is timed in a view of its own, and the full design timed as a user's netlist holds it, by ``umbrellabus.sta.design.time_design`` and ``sta/design.tcl``, stands beside the view in the report. That function holds the enables and the parked A by set_case_analysis, sets the transition on the active A, and returns for each edge at X the slew at r/A and the receiver's delay from report_dcalc under max analysis, and the arrival at X from report_checks. On the committed case with d8 active it gives 4574.454, 126.465 and 3356.839 ps rising, and 1695.069, 376.710 and 1494.059 ps falling. ``tests/test_sta_design.py`` holds these figures. The slew at r/A lies beyond the receiver's last slew index of 1500 ps there, so report_dcalc extrapolates the shipped table.

CI budget
---------

``.ci/run`` prints each stage's wall time and its user and system time, which include every child process, so their sum is the stage's core-seconds. The stage figures below come from ``.ci/run`` on a fresh clone of commit 08357b1 on 2026-12-21, under ``taskset -c 0,1`` with an empty HOME. Its stages took 1820 s of the 60 minutes allowed on two cores, and 3250 of the 7200 core-seconds, and the whole run 1844 s.

.. list-table::
   :header-rows: 1

   * - stage
     - wall time (s)
     - core-seconds
   * - packages
     - 3
     - 3
   * - install
     - 37
     - 35
   * - extract
     - 2
     - 2
   * - characterise
     - 171
     - 337
   * - leakage
     - 1
     - 2
   * - first-index
     - 3
     - 4
   * - check-disable
     - 64
     - 123
   * - check-capacitance
     - 11
     - 21
   * - liberty
     - 2
     - 1
   * - compare
     - 3
     - 3
   * - signoff
     - 66
     - 107
   * - standin
     - 13
     - 25
   * - stack-order
     - 1
     - 0
   * - characterise plain-ci
     - 232
     - 455
   * - leakage plain-ci
     - 2
     - 3
   * - check-disable plain-ci
     - 74
     - 142
   * - check-capacitance plain-ci
     - 10
     - 19
   * - liberty plain-ci
     - 0
     - 0
   * - compare-kit
     - 3
     - 3
   * - draw
     - 25
     - 25
   * - extract drawn-ci
     - 30
     - 33
   * - stack-order drawn-ci
     - 1
     - 0
   * - characterise drawn-ci tt_025C_1v80
     - 277
     - 545
   * - leakage drawn-ci tt_025C_1v80
     - 2
     - 2
   * - check-disable drawn-ci tt_025C_1v80
     - 80
     - 155
   * - check-capacitance drawn-ci tt_025C_1v80
     - 13
     - 25
   * - liberty drawn-ci tt_025C_1v80
     - 0
     - 0
   * - characterise drawn-ci ss_125C_1v60
     - 228
     - 443
   * - leakage drawn-ci ss_125C_1v60
     - 2
     - 3
   * - check-disable drawn-ci ss_125C_1v60
     - 87
     - 167
   * - check-capacitance drawn-ci ss_125C_1v60
     - 14
     - 26
   * - liberty drawn-ci ss_125C_1v60
     - 1
     - 1
   * - signoff drawn-ci
     - 46
     - 79
   * - standin drawn-ci
     - 39
     - 75
   * - compare drawn-ci
     - 2
     - 2
   * - receiver
     - 39
     - 42
   * - straps
     - 11
     - 16
   * - signoff straps
     - 39
     - 60
   * - check-straps
     - 42
     - 75
   * - reduce
     - 42
     - 82
   * - pending
     - 0
     - 0
   * - test
     - 102
     - 109

In the run on commit d3c6aa4, whose stages took 1712 s and 3102 core-seconds, the drawn sample's twelve cell-corners took 2276 core-seconds of ngspice, and the four of ebufn_2 1021 of them. The same decks of the einvn and einvp cells cost 1.5 to 1.8 times what they cost in the run on commit 5bf26ae, whose whole run took 1320 s, and the kit sample's characterise stage, which did not change, took 227 s against 169 s. A deck of ub_einvn_close_1 run by hand took 17.2 s with ngspice's stdout and stderr in one file and 17.9 s with them in two, so the machine ran slower in that run and the separate stderr file is not the cause. The four faults of ``signoff/umbrellabus.toml`` take 30 s of its stage, and the two of ``signoff/kitcheck.toml`` 78 s of theirs.

The architecture's CI sample still needs the parts below. The playback's cost is measured, and the study's is a count times a cost of the architecture's budgets.

.. list-table::
   :header-rows: 1

   * - part
     - count
     - basis
     - core-seconds
   * - playback
     - the four CI strap designs at both corners, drivers 1 and N, both parked levels and edges, two slews, and the step check
     - ``umbrellabus playback --sample ci`` at commit a093c9b on six cores, 42.8 s, with OpenSTA under six other calculators and on the whole design
     - 174
   * - study
     - 20 samples of one close and far pair
     - the architecture's 30 minutes on 8 cores for 16000 cell-samples, 0.9 core-seconds each
     - 36

Together they come to about 210 core-seconds, beside the 1756 s and 3950 core-seconds left of the hour in the run on 08357b1. The three strap stages, which lay out, extract and sign off the four CI designs and check their SPEF, took 92 s and 151 core-seconds of that run, within the 6 minutes on two cores that the architecture allows them. The reduce stage took 42 s and 82 core-seconds, and with the playback's 174 core-seconds the two come to 256 of the 720 core-seconds that the architecture allows the reduction gate and the playback together. The receiver stage took 39 s and 42 core-seconds. The worker pools take as many workers as the process has cores it may run on, so ``taskset`` or a cpuset gives one ngspice run per core.
