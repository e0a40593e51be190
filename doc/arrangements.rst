Close and far cells against the kit
===================================

The close and far versions of einvn_1, einvn_4, einvp_2, ebufn_1 and ebufn_8 are characterised from their schematics at tt_025C_1v80 by the method and checks of the kit's cells, and their delay and slew tables are compared with the kit's shipped tables of the same function and drive. The close cells must lie within a median error of 25 percent of the kit. The far cells and the difference between the arrangements are reported and not gated.

The figures below come from ``make plain`` run on 2026-12-20 on this machine, which ends in ``umbrellabus compare-kit --set plain --corner tt_025C_1v80``. CI runs the same stages on the committed grids of the sample ``plain-ci``, which holds the five close cells and the far einvn_1, and ``.ci/run`` on a fresh clone of commit 449eaad gave the same five close medians and the same left-out arcs.

Comparison
----------

For the A to Z and enable arcs, and for each of their cell_rise, cell_fall, rise_transition and fall_transition tables, the comparison takes every index point of the kit's table, interpolates the own table there bilinearly and takes the error as the own value less the kit's, over the kit's. Both indexes are the total net capacitance. A kit point below the own table's first load, which lies 0.5 fF above the own cell's Z capacitance, is counted as skipped and not compared. A cell's figure is the median of the absolute errors over all its compared points, and a close cell over 25 percent fails the command and CI. The comparison reads the characterisation record, so it includes the enable tables that the Liberty step left out below.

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
     - 14.20 percent
     - pass
   * - ub_einvn_close_4
     - einvn_4
     - 392
     - 0
     - 13.35 percent
     - pass
   * - ub_einvp_close_2
     - einvp_2
     - 392
     - 0
     - 13.56 percent
     - pass
   * - ub_ebufn_close_1
     - ebufn_1
     - 392
     - 0
     - 10.69 percent
     - pass
   * - ub_ebufn_close_8
     - ebufn_8
     - 392
     - 0
     - 21.14 percent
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
     - -3.0
     - -0.6
     - -20.4
     - -16.8
   * - einvn_4
     - A to Z
     - -22.2
     - -24.4
     - -8.2
     - -10.1
   * - einvn_4
     - enable
     - -2.8
     - -0.1
     - -16.8
     - -22.5
   * - einvp_2
     - A to Z
     - -16.7
     - -15.6
     - -6.5
     - -7.0
   * - einvp_2
     - enable
     - +0.6
     - -6.4
     - -15.2
     - -21.1
   * - ebufn_1
     - A to Z
     - -22.5
     - -8.9
     - -21.0
     - -10.9
   * - ebufn_1
     - enable
     - -2.5
     - +0.7
     - -21.7
     - -19.6
   * - ebufn_8
     - A to Z
     - -15.1
     - -9.9
     - -16.3
     - -12.3
   * - ebufn_8
     - enable
     - +0.2
     - +2.9
     - -18.6
     - -20.2

At the same net capacitance the far cell switches A to Z faster, because its enable transistor already holds the internal node at the rail, while the close cell's A-gated transistor must discharge the internal node together with Z. The enable delays agree within 3 percent in the median, except einvp_2's cell_fall at -6.4 percent, and the far enable edges are 15 to 23 percent sharper. The command prints the worst point of each table as well. Those reach -50 to -300 percent where the close value is near zero at slow inputs.

Close enable edges
------------------

In a close einvn or ebufn, TE_B drives the gate of the pfet next to Z, and in a close einvp TE drives the nfet next to Z. The enable edge couples through that gate into Z before the inverted enable turns the other stack on. On ub_einvn_close_1 at 10 ps and the first load, TE_B's fall takes Z from 1.80 V to a plateau of 1.43 V for about 20 ps, and at the next load of the grid the plateau lies at 1.44 V, the 80 percent slew threshold. Whether the plateau lies above or below the threshold moves the measured fall transition by up to 18 ps between neighbouring loads. The same plateau lies at 1.43 to 1.45 V on einvn_close_4 and ebufn_close_8 and at 0.35 to 0.37 V, the 20 percent threshold, on einvp_close_2's rising edge.

No grid resolves a step of that kind. The enable arc of every close cell misses the unseen-point check at 3 to 7 points, by 8.8 to 41.6 percent, and each arc's worst miss lies at an input of 26 ps or faster. Only the transition tables miss, and the delay tables of the same arcs pass. The Liberty step leaves those arcs out, and each stands on signoff/pending with its error. The disable arcs pass the disable check on all ten cells, once the disable time takes the last crossing of a fifth of the driven current (Characterisation method, Disable time). With the first crossing, the same coupling made ub_einvp_close_2's 1 to Z table miss the check at 17 of 324 points, by up to 46 ps.
