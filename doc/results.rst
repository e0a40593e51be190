Results of the kit sample
=========================

The figures below come from the stages of ``make kit`` run on 2026-12-20 on this machine, each named with its command, and ``.ci/run`` on a fresh clone of commit e273a87 gave the same figures. The cells are the reference list, sky130_fd_sc_hd__einvn_1, einvn_4, einvp_2, ebufn_1 and ebufn_8, at tt_025C_1v80, characterised from the netlists that ``signoff extract signoff/kitcheck.toml`` wrote with ``parasitics = "c"``.

Sign-off
--------

``signoff run signoff/kitcheck.toml`` ends in ``SIGNOFF OPEN``. The lock, rebuilt, reference, logic and faults checks pass. The liberty check is open on the three cells that the Liberty step left out, and the arcs check passes 24 of 44 items. The 20 others are delay and slew items on Z that stand on signoff/pending as 'tool:' rows, because signoff loads Z with the whole index as an external capacitor, and every one of them stands in.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - median error against the kit's tables, einvn_1 and ebufn_1, 784 entries
     - 5.94 percent
     - 10 percent
   * - faults planted on copies
     - both caught
     - both caught

Both faults of ``signoff/kitcheck.toml`` were caught on copies. ``enable_sense`` gives the einvn cells the three_state of an active-high enable and fails signoff's logic check. ``disable_edge`` swaps the characteriser's two disable edges, and ``umbrellabus check-disable`` fails on it.

Kit median per cell
-------------------

``umbrellabus liberty --set kit`` computes each cell's median error against the shipped tables the way signoff's reference check does, at the cell's own index points within the kit's index. In a signoff run of 2026-12-19 made before any cell was left out, signoff's comparison table gave the same five medians as this computation did then, to 0.001 percent over the same entries, with a corner median of 13.0 percent. A cell over the 10 percent of that check is left out of the written library and stands on signoff/pending with its median.

.. list-table::
   :header-rows: 1

   * - cell
     - entries
     - median error
     - written
   * - sky130_fd_sc_hd__einvn_1
     - 448
     - 6.06 percent
     - yes
   * - sky130_fd_sc_hd__einvn_4
     - 680
     - 15.51 percent
     - no
   * - sky130_fd_sc_hd__einvp_2
     - 864
     - 13.66 percent
     - no
   * - sky130_fd_sc_hd__ebufn_1
     - 336
     - 5.32 percent
     - yes
   * - sky130_fd_sc_hd__ebufn_8
     - 300
     - 31.07 percent
     - no

Two causes stand out. The kit's index starts 0.5 fF above the Z capacitance that the kit lists, and for einvn_4, einvp_2 and ebufn_8 that capacitance is about half of what this project measures on the extracted cell (4.68 against 9.41 fF, 2.437 against 4.947 fF and 9.75 against 19.03 fF), so at light loads the two tables describe different external loads. And in a probe that was not committed, the kit's own schematic netlist of ebufn_8 in ngspice at the kit's largest load and 10 ps gave delays about 37 percent below the shipped tables, where Z's own capacitance no longer matters. The signoff/pending rows of the three cells give the figures of each.

Refinement and unseen points
----------------------------

``umbrellabus characterise --set kit`` printed the grids below. Every arc's unseen-point check passed, with the worst table at one-third points as given. The disable arcs' one-third points are run by the disable check.

.. list-table::
   :header-rows: 1

   * - cell
     - arc
     - starting grid
     - refined grid
     - worst unseen point
   * - einvn_1
     - combinational
     - 7 by 8
     - 10 by 9
     - cell_fall, 3.85 percent
   * - einvn_1
     - three_state_enable
     - 7 by 8
     - 7 by 8
     - cell_rise, 3.32 percent
   * - einvn_1
     - three_state_disable
     - 7 by 8
     - 8 by 8
     - see the disable check
   * - einvn_4
     - combinational
     - 7 by 5
     - 13 by 10
     - cell_fall, 1.14 ps
   * - einvn_4
     - three_state_enable
     - 7 by 5
     - 8 by 5
     - cell_rise, 3.39 percent
   * - einvp_2
     - combinational
     - 7 by 6
     - 13 by 10
     - cell_fall, 3.80 percent
   * - einvp_2
     - three_state_enable
     - 7 by 6
     - 11 by 10
     - cell_fall, 1.64 ps
   * - ebufn_1
     - combinational
     - 7 by 8
     - 7 by 8
     - cell_rise, 2.72 percent
   * - ebufn_1
     - three_state_enable
     - 7 by 8
     - 7 by 8
     - cell_rise, 3.20 percent
   * - ebufn_8
     - combinational
     - 7 by 5
     - 7 by 5
     - cell_rise, 3.51 percent
   * - ebufn_8
     - three_state_enable
     - 7 by 5
     - 8 by 5
     - cell_rise, 3.71 percent

Where the worst point is given in ps, the table value lies below 40 ps and the 2 ps floor of the bound applies.

Disable check
-------------

``umbrellabus check-disable --set kit --corner tt_025C_1v80`` ran every grid point and every one-third point of both disable tables of each cell. No point missed the bound of 5 percent or 2 ps.

.. list-table::
   :header-rows: 1

   * - cell
     - points
     - worst on the grid
     - worst at one-third points
   * - einvn_1
     - 226
     - 0.03 ps, 1 to Z
     - -2.31 ps (-3.09 percent), 0 to Z
   * - einvn_4
     - 136
     - -0.02 ps, 1 to Z
     - -3.01 ps (-3.00 percent), 0 to Z
   * - einvp_2
     - 144
     - -0.08 ps, 1 to Z
     - -3.15 ps (-2.02 percent), 1 to Z
   * - ebufn_1
     - 226
     - -0.02 ps, 1 to Z
     - -2.36 ps (-3.15 percent), 0 to Z
   * - ebufn_8
     - 118
     - -0.03 ps, 1 to Z
     - -6.21 ps (-3.48 percent), 0 to Z

Disable tables against the kit's
--------------------------------

``umbrellabus compare-disable --set kit`` reads the project's disable tables at the kit's index points. The comparison is not gated, because the kit's definition of the disable time is not known. The histogram of the differences is written to ``build/disable/against_kit_kit_tt_025C_1v80.png``.

.. list-table::
   :header-rows: 1

   * - cell
     - entry
     - kit median
     - own median
     - median difference
   * - einvn_1
     - 0 to Z
     - 67.9 ps
     - 53.6 ps
     - 10.5 ps
   * - einvn_1
     - 1 to Z
     - 21.1 ps
     - 1.7 ps
     - 19.4 ps
   * - einvn_4
     - 0 to Z
     - 85.9 ps
     - 69.9 ps
     - 16.0 ps
   * - einvn_4
     - 1 to Z
     - 35.9 ps
     - 3.7 ps
     - 32.2 ps
   * - einvp_2
     - 0 to Z
     - 17.7 ps
     - -0.8 ps
     - 18.5 ps
   * - einvp_2
     - 1 to Z
     - 149.6 ps
     - 134.5 ps
     - 12.2 ps
   * - ebufn_1
     - 0 to Z
     - 68.0 ps
     - 55.3 ps
     - 11.5 ps
   * - ebufn_1
     - 1 to Z
     - 25.2 ps
     - 3.8 ps
     - 21.3 ps
   * - ebufn_8
     - 0 to Z
     - 110.5 ps
     - 92.1 ps
     - 18.8 ps
   * - ebufn_8
     - 1 to Z
     - 48.5 ps
     - 3.2 ps
     - 45.3 ps

The project's disable times are shorter than the kit's in every median. A fifth of the driven current is reached before the output could move far, so the definition marks the end of the fight earlier than a definition on the output voltage would.

Stand-in runs
-------------

``umbrellabus standin signoff/kitcheck.toml`` simulated each of the 20 items twice with the project's direct runs. Every item stands in.

.. list-table::
   :header-rows: 1

   * - comparison
     - worst case
     - limit
   * - table against the direct run with the index minus Z's capacitance as external load
     - -2.8 percent, ebufn_1 delay A to Z rise between grid points
     - 5 percent or 2 ps
   * - direct run with the whole index as external load against signoff's ngspice figure
     - 2.3 percent, ebufn_1 delay TE_B to Z rise between grid points
     - 5 percent or 2 ps

Capacitance and leakage
-----------------------

The biases are those that the method document states. The off-state capacitance of Z is given at both levels of A, as the range of the rise capacitance.

.. list-table::
   :header-rows: 1

   * - cell
     - A (fF)
     - enable pin (fF)
     - Z, rise range (fF)
     - Z, written (fF)
   * - einvn_1
     - 1.695
     - 3.157
     - 2.647 to 3.218
     - 3.218, A low
   * - einvn_4
     - 6.098
     - 6.954
     - 7.810 to 9.410
     - 9.410, A low
   * - einvp_2
     - 3.164
     - 3.877
     - 4.047 to 4.947
     - 4.947, A low
   * - ebufn_1
     - 1.965
     - 3.166
     - 2.804 to 3.530
     - 3.530, A high
   * - ebufn_8
     - 4.809
     - 11.687
     - 16.401 to 19.025
     - 19.025, A high

Leakage of einvn_1 runs from 0.27 pW (enabled, A low) to 5.3 pW (disabled, A high), and of ebufn_8 from 7.3 pW to 24.8 pW.

Own capacitance per output edge
-------------------------------

``umbrellabus first-index --set kit --corner tt_025C_1v80`` ran report_dcalc on einvn_1 and einvp_2 as written, each driving a single 0.5 fF port. The total load that OpenSTA reported is 0.5 fF plus the upper bound of each edge's range under max analysis and plus the lower bound under min analysis.

.. list-table::
   :header-rows: 1

   * - cell
     - analysis
     - rising Z (fF)
     - falling Z (fF)
   * - einvn_1
     - max
     - 3.7177
     - 3.5619
   * - einvn_1
     - min
     - 3.1466
     - 3.1545
   * - einvp_2
     - max
     - 5.4469
     - 5.0897
   * - einvp_2
     - min
     - 4.5472
     - 4.5771

At the first index point of each A to Z and enable table, 10 ps and the table's first load, OpenSTA reported that load on every edge, and its delay and slew are compared below with a direct run at the index minus the edge's counted capacitance. Before the change the characteriser took the larger rise capacitance out of every index. The figures marked before come from the same command run on the record that the characteriser of commit 9c41f43 wrote, the figures marked after from this run. The rising edges kept their external load and gave the same figures, within 0.91 ps of the direct runs.

.. list-table::
   :header-rows: 1

   * - cell and edge
     - external load
     - delay error before
     - delay error after
     - slew error before
     - slew error after
   * - einvn_1, A to Z fall
     - 0.656 fF
     - -0.91 ps (-3.8 percent)
     - 0.00 ps
     - -1.13 ps (-6.2 percent)
     - +0.01 ps
   * - einvn_1, TE_B to Z fall
     - 0.656 fF
     - -0.58 ps (-0.8 percent)
     - +0.43 ps (+0.6 percent)
     - -1.12 ps (-5.0 percent)
     - -0.05 ps
   * - einvp_2, A to Z fall
     - 0.857 fF
     - -1.15 ps (-6.8 percent)
     - 0.00 ps
     - -1.30 ps (-12.1 percent)
     - 0.00 ps
   * - einvp_2, TE to Z fall
     - 0.857 fF
     - -0.68 ps (-3.7 percent)
     - +0.29 ps (+1.6 percent)
     - -1.19 ps (-11.0 percent)
     - +0.01 ps

The old tables passed the bound only through its 2 ps floor. The enable rows differ by a few tenths of a picosecond on the rising edges as well, whose load did not change, and the two decks start Z differently. The characteriser holds Z through a switch that opens before the edge, and the direct run sets an initial condition. signoff's arcs check now passes einvn_1's TE_B to Z fall at its grid point, which had stood on signoff/pending.

Leakage convergence
-------------------

``umbrellabus leakage --set kit --corner tt_025C_1v80`` ran every leakage state of the five cells at ngspice's default ``abstol`` of 1e-12 A, at the written 1e-16 A and at 1e-17 A. At the default, three states lay more than 1 percent off. At the written value no state moved by more than 0.15 percent when ``abstol`` was tightened ten times.

.. list-table::
   :header-rows: 1

   * - cell
     - largest difference at the default abstol
     - largest move at ten times tighter
   * - einvn_1
     - +1.95 percent, disabled, A low, Z high
     - below 0.001 percent
   * - einvn_4
     - +6.14 percent, disabled, A low, Z high
     - 0.005 percent
   * - einvp_2
     - +0.13 percent, disabled, A low, Z high
     - 0.15 percent
   * - ebufn_1
     - +0.006 percent, disabled, A high, Z high
     - below 0.001 percent
   * - ebufn_8
     - +3.78 percent, disabled, A high, Z high
     - below 0.001 percent

A resistor of 4.5 Tohm across the supply, in ``tests/cases/leak_resistor.spice``, draws a known 0.4 pA, and the leakage deck measures 0.4000 pA in every state (``tests/test_leakage.py``). A second resistor 1.05 percent lower is measured 1.05 percent high and fails the 1 percent comparison.

Second simulations
------------------

Hand-built decks in ``tests/test_handbuilt.py`` and ``tests/test_offstate.py``, written apart from the characteriser and measured in numpy, check one point of each kind of figure on einvn_1. The disable check is itself a second simulation of every disable entry.

.. list-table::
   :header-rows: 1

   * - figure
     - hand-built deck
     - Liberty
   * - TE_B to Z enable delay, Z rising, slew 23.05 ps, index 8.083 fF
     - 126.81 ps
     - 127.43 ps
   * - A rise capacitance, 5 ns ramp
     - 1.7015 fF
     - 1.7011 fF
   * - Z rise capacitance with A low, 5 ns ramp
     - 3.167 fF
     - 3.218 fF
   * - Z rise capacitance with A high, 5 ns ramp
     - 2.638 fF
     - 2.647 fF
