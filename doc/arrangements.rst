Close and far cells against the kit
===================================

The close and far versions of einvn_1, einvn_4, einvp_2, ebufn_1 and ebufn_8 are characterised from their schematics at tt_025C_1v80 by the method and checks of the kit's cells, and their delay and slew tables are compared with the kit's shipped tables of the same function and drive. The close cells must lie within a median error of 25 percent of the kit. The far cells and the difference between the arrangements are reported and not gated.

The figures below come from ``make plain`` run on 2026-12-20 on this machine, which ends in ``umbrellabus compare-kit --set plain --corner tt_025C_1v80``. CI runs the same stages on the committed grids of the sample ``plain-ci``, which holds the five close cells and the far einvn_1, and ``.ci/run`` on a fresh clone of commit 8154376 gave the same five close medians and wrote every arc of the six cells, each close enable arc from the first index of the committed grid.

Comparison
----------

For the A to Z and enable arcs, and for each of their cell_rise, cell_fall, rise_transition and fall_transition tables, the comparison takes every index point of the kit's table, interpolates the own table there bilinearly and takes the error as the own value less the kit's, over the kit's. Both indexes are the total net capacitance. A kit point below the own table's first load, which lies 0.5 fF above the own cell's Z capacitance, is counted as skipped and not compared. A cell's figure is the median of the absolute errors over all its compared points, and a close cell over 25 percent fails the command and CI. The comparison reads the characterisation record, so it includes the loads below the first index of each close enable arc, which the Liberty step leaves out. The command prints per table the kit points that it skipped.

Medians against the kit
-----------------------

.. list-table::
   :header-rows: 1

   * - cell
     - kit cell
     - points compared
     - points skipped
     - median error
     - verdict
   * - ub_einvn_close_1
     - einvn_1
     - 392
     - 0
     - 13.43 percent
     - pass
   * - ub_einvn_close_4
     - einvn_4
     - 392
     - 0
     - 13.18 percent
     - pass
   * - ub_einvp_close_2
     - einvp_2
     - 392
     - 0
     - 12.85 percent
     - pass
   * - ub_ebufn_close_1
     - ebufn_1
     - 392
     - 0
     - 10.41 percent
     - pass
   * - ub_ebufn_close_8
     - ebufn_8
     - 392
     - 0
     - 20.71 percent
     - pass
   * - ub_einvn_far_1
     - einvn_1
     - 336
     - 56
     - 6.15 percent
     - not gated
   * - ub_einvn_far_4
     - einvn_4
     - 280
     - 112
     - 15.90 percent
     - not gated
   * - ub_einvp_far_2
     - einvp_2
     - 280
     - 112
     - 12.67 percent
     - not gated
   * - ub_ebufn_far_1
     - ebufn_1
     - 392
     - 0
     - 7.70 percent
     - not gated
   * - ub_ebufn_far_8
     - ebufn_8
     - 224
     - 168
     - 31.44 percent
     - not gated

The far cells, which have the kit's arrangement, lie closer to the kit than the close cells at einvn_1, einvp_2 and ebufn_1. At einvn_4 and ebufn_8 they lie further from it. There the kit lists a Z capacitance well below the far cell's, so the two indexes describe different external loads at light load, and the shipped ebufn_8 tables also lie above the installed device models (Results of the kit sample, Kit median per cell). The close cells' medians hold the arrangement difference below as well as the difference from the kit. The largest single errors, thousands of percent, fall on kit entries near zero at slow inputs, where the delay changes sign.

.. figure:: figures/arrangements_tt_025C_1v80.png

   Error of every compared point against the kit, close and far, per arc class, in percent for the A to Z and enable arcs and in ps for the disable arc. Errors beyond the axis are counted in the end bins. Written by ``umbrellabus compare-kit --set plain`` in the run above and copied here.

Disable tables
--------------

The disable tables are compared in ps at the same points and are not gated, because the kit's disable entries follow a definition that is not the method's and cross zero at slow inputs. Every own disable time is shorter than the kit's. The median difference is 37.5 to 62.9 ps for the close cells and 23.0 to 41.3 ps for the far ones, and the largest lie at slow inputs, down to -254 ps. Since both arrangements are measured against the same shipped table, the larger difference of the close cells says that they stop driving earlier than the far ones. The disable check, not this comparison, judges the disable tables.

Off-state capacitance of Z
--------------------------

In the close arrangement the transistor next to Z is off in a parked driver, so Z sees one drain and nothing behind it, whatever the level of A. In the far arrangement the A-gated transistor next to Z joins the stack's internal node to Z when it conducts. The values below are charge over swing on Z with the driver disabled, in fF, from the same run.

.. list-table::
   :header-rows: 1

   * - function and drive
     - close
     - far, A low
     - far, A high
     - kit's listed value
   * - einvn_1
     - 0.993
     - 2.231
     - 1.886
     - 1.993
   * - einvn_4
     - 2.772
     - 7.743
     - 6.423
     - 4.680
   * - einvp_2
     - 1.386
     - 3.872
     - 3.212
     - 2.437
   * - ebufn_1
     - 0.993
     - 2.231
     - 1.886
     - 2.260
   * - ebufn_8
     - 5.542
     - 15.485
     - 12.847
     - 9.750

The far values are the rising ones. A parked close driver loads a bus with about 36 to 45 percent of a far one's capacitance. The far cells' larger capacitance also moves their first load up, which is why more kit points are skipped for them.

Far against close
-----------------

The difference is the far cell's value less the close cell's, over the close cell's, at the kit's index points that lie inside both own tables, so both cells see the same total net capacitance. Each figure is the median over those points, in percent.

.. list-table::
   :header-rows: 1

   * - cells
     - arc
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
   * - einvn_1
     - A to Z
     - -16.6
     - -16.7
     - -11.8
     - -5.5
   * - einvn_1
     - enable
     - -6.6
     - -2.2
     - -20.8
     - -15.9
   * - einvn_4
     - A to Z
     - -22.2
     - -24.4
     - -8.2
     - -10.1
   * - einvn_4
     - enable
     - -6.7
     - -1.4
     - -17.6
     - -21.8
   * - einvp_2
     - A to Z
     - -16.7
     - -15.6
     - -6.5
     - -7.0
   * - einvp_2
     - enable
     - -0.9
     - -8.5
     - -15.2
     - -20.3
   * - ebufn_1
     - A to Z
     - -22.5
     - -8.9
     - -21.0
     - -10.9
   * - ebufn_1
     - enable
     - -5.7
     - -0.5
     - -21.2
     - -19.3
   * - ebufn_8
     - A to Z
     - -15.1
     - -9.9
     - -16.3
     - -12.3
   * - ebufn_8
     - enable
     - -2.3
     - +2.4
     - -19.4
     - -19.3

At the same net capacitance the far cell switches A to Z faster, because its enable transistor already holds the internal node at the rail, while the close cell's A-gated transistor must discharge the internal node together with Z. The close cells' enable delays are taken in the reversed internal state, the slowest that was measured for them, and the far cells' in the settled state (Characterisation method, Internal state at the enable edge). The far enable delays are 0.5 to 8.5 percent shorter in the median, except ebufn_8's cell_fall at +2.4 percent, and the far enable edges are 15 to 22 percent sharper. The command prints the worst point of each table as well. Those reach -50 to -300 percent where the close value is near zero at slow inputs.

Close enable edges
------------------

In a close einvn or ebufn, TE_B drives the gate of the pfet next to Z, and in a close einvp TE drives the nfet next to Z. The enable edge couples through that gate into Z, and the stack's middle node shares its charge with Z when the transistor turns on, before the inverted enable turns the other stack on. ``umbrellabus enable-step --set plain`` measures that step in each of the three internal states (Characterisation method, Internal state at the enable edge) at every slew of each arc's committed grid. For the close cells it also runs the stepping edge with every middle node of the stepping stack made to follow Z through a voltage-controlled source, so that the node can neither share charge with Z nor pass on what the gate couples into it. The step of that run is the part that comes through the gate to Z, and the rest comes through the middle node. The table gives the run of 2026-12-20 at 10 ps and the arc's first grid load, in mV, with the crossing load of each state at that slew. The far cells' steps stay within 109 mV in every state, edge and slew, and never cross.

.. list-table::
   :header-rows: 1

   * - cell
     - load
     - settled step, through the node
     - reversed step, through the node
     - reclaimed step, through the node
     - crossing, settled, reversed, reclaimed
     - first index
   * - ub_einvn_close_1
     - 1.49 fF
     - 371.5, +18.5
     - 268.5, -84.5
     - 508.7, +155.7
     - 1.59, none, 3.29 fF
     - 4.93 fF
   * - ub_einvn_close_4
     - 3.27 fF
     - 502.0, -2.4
     - 340.0, -164.4
     - 631.6, +127.3
     - 6.45, 2.82, 14.31 fF
     - 21.47 fF
   * - ub_einvp_close_2
     - 1.89 fF
     - 531.6, +30.0
     - 398.2, -103.4
     - 758.2, +256.6
     - 4.11, 2.37, 8.00 fF
     - 11.99 fF
   * - ub_ebufn_close_1
     - 1.49 fF
     - 371.6, +18.6
     - 314.1, -38.8
     - 508.5, +155.5
     - 1.60, 1.15, 3.28 fF
     - 4.92 fF
   * - ub_ebufn_close_8
     - 6.04 fF
     - 522.4, -4.3
     - 449.5, -77.3
     - 682.9, +156.1
     - 13.69, 9.77, 30.42 fF
     - 45.63 fF

In the settled state the middle node rests at the same rail as Z, and what it adds is the charge that the gate couples into the node's side of the transistor. In the reversed state A's edge has pushed the node past the rail on the side away from the new level, so the node takes back 39 to 165 mV of the step. In the reclaimed state the node still holds the level that the driver drove before, and it adds 127 to 257 mV. The reclaimed state therefore sets every first index, at 10 ps, and no state crosses on any of the five cells at a slew above 53 ps. On the other edge of each close cell the enable pin drives the stack that pulls Z, and Z first moves 39 to 254 mV away from its new level, which never crosses. ``tests/test_enablestep.py`` checks both parts on ub_einvn_close_1 in the settled state at 10 ps and 10 fF external load against a hand calculation from ngspice's operating point of the pfet, which takes the overlap capacitance of a side times the whole swing, adds that side's channel capacitance times the swing past threshold, and divides by the total load. With Z's side alone it gives 62.0 mV where the pinned run gives 66.2 mV, and with both sides 114.5 mV where the whole step is 98.8 mV. The test allows 25 percent.

.. figure:: figures/step_ub_einvn_close_1_tt_025C_1v80.png

   Z of ub_einvn_close_1 in the reclaimed state at 10 ps, at 0.8 and 1.25 times the crossing load. Written by ``umbrellabus enable-step --set plain`` on 2026-12-20.

At the lighter load the plateau lies under the 80 percent slew threshold, and the measured fall transition starts at the step. At the heavier one it starts on the main edge. A close cell's enable arc is written from 1.5 times its largest crossing, and Z carries that load as ``min_capacitance`` (Characterisation method, Enable domain of a close cell). So a close cell cannot serve a net lighter than 4.93 fF at einvn_1, 4.92 fF at ebufn_1, 11.99 fF at einvp_2, 21.47 fF at einvn_4 and 45.63 fF at ebufn_8, which OpenSTA reports with ``report_check_types -min_capacitance``. Over those domains all five enable arcs pass the unseen-point check in ``make plain`` of 2026-12-20, and they are written. Below them the record keeps the lighter loads, and each arc stands on signoff/pending with the error of its written table extended there, up to 293 percent. The disable arcs pass the disable check on all ten cells, once the disable time takes the last crossing of a fifth of the driven current (Characterisation method, Disable time). With the first crossing, the same coupling made ub_einvp_close_2's 1 to Z table miss the check at 17 of 324 points, by up to 46 ps.
