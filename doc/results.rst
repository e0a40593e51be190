Results of the kit sample
=========================

The figures below come from the stages of ``make kit`` run on 2026-12-19 on this machine, each named with its command, and ``.ci/run`` on a fresh clone of commit 41fbb6d gave the same figures. The cells are the reference list, sky130_fd_sc_hd__einvn_1, einvn_4, einvp_2, ebufn_1 and ebufn_8, at tt_025C_1v80, characterised from the netlists that ``signoff extract signoff/kitcheck.toml`` wrote with ``parasitics = "c"``.

Sign-off
--------

``signoff run signoff/kitcheck.toml`` ends in ``SIGNOFF OPEN``. The lock, rebuilt, reference, logic and faults checks pass. The liberty check is open on the three cells that the Liberty step left out, and the arcs check passes 23 of 44 items. The 21 others are delay and slew items on Z that stand on signoff/pending as 'tool:' rows, because signoff loads Z with the whole index as an external capacitor, and every one of them stands in.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - median error against the kit's tables, einvn_1 and ebufn_1, 784 entries
     - 5.90 percent
     - 10 percent
   * - faults planted on copies
     - both caught
     - both caught

Both faults of ``signoff/kitcheck.toml`` were caught on copies. ``enable_sense`` gives the einvn cells the three_state of an active-high enable and fails signoff's logic check. ``disable_edge`` swaps the characteriser's two disable edges, and ``umbrellabus check-disable`` fails on it.

Kit median per cell
-------------------

``umbrellabus liberty --set kit`` computes each cell's median error against the shipped tables the way signoff's reference check does, at the cell's own index points within the kit's index. In the signoff run made before any cell was left out, signoff's comparison table gave the same five medians to 0.001 percent over the same entries, with a corner median of 13.0 percent. A cell over the 10 percent of that check is left out of the written library and stands on signoff/pending with its median.

.. list-table::
   :header-rows: 1

   * - cell
     - entries
     - median error
     - written
   * - sky130_fd_sc_hd__einvn_1
     - 448
     - 6.12 percent
     - yes
   * - sky130_fd_sc_hd__einvn_4
     - 680
     - 15.98 percent
     - no
   * - sky130_fd_sc_hd__einvp_2
     - 828
     - 14.37 percent
     - no
   * - sky130_fd_sc_hd__ebufn_1
     - 336
     - 5.38 percent
     - yes
   * - sky130_fd_sc_hd__ebufn_8
     - 300
     - 31.07 percent
     - no

Two causes stand out. The kit indexes the A to Z tables of einvn_4, einvp_2, ebufn_1 and ebufn_8 by external load, from 0.5 fF, while this library indexes by total net capacitance with Z's own off-state capacitance in it, so at light loads the two tables describe different loads. And in a probe that was not committed, the kit's own schematic netlist of ebufn_8 in ngspice at the kit's largest load and 10 ps gave delays about 37 percent below the shipped tables, where Z's own capacitance no longer matters. The signoff/pending rows of the three cells give the figures of each.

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
     - cell_fall, 3.96 percent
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
     - cell_fall, 1.33 ps
   * - einvn_4
     - three_state_enable
     - 7 by 5
     - 8 by 5
     - cell_rise, 3.39 percent
   * - einvp_2
     - combinational
     - 7 by 6
     - 11 by 10
     - cell_fall, 3.83 percent
   * - einvp_2
     - three_state_enable
     - 7 by 6
     - 12 by 10
     - cell_fall, 1.74 ps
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
     - 0.04 ps, 1 to Z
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

``umbrellabus standin signoff/kitcheck.toml`` simulated each of the 21 items twice with the project's direct runs. Every item stands in.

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
