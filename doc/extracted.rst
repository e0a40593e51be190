Characterisation from extraction
================================

The drawn einvn, einvp and ebufn cells are characterised from the netlists that ``signoff extract`` writes from their layouts with ``parasitics = "rc"``, the netlists that signoff simulates, by the method of the kit's cells (Characterisation method). The set ``drawn`` holds all twenty cells and owns the committed grids ``cells/grids/drawn_tt_025C_1v80.toml`` and ``cells/grids/drawn_ss_125C_1v60.toml``. CI characterises the sample ``drawn-ci``, the close and far einvn_1, einvp_2 and ebufn_2, on those grids at both corners.

ss_125C_1v60 is not a corner that the kit ships. Its thresholds, slew derate and units come from the kit's ss files after the check that they agree, and its voltage and temperature from the corner (Characterisation method, Inputs).

Release run
-----------

The figures below come from the release stages of ``make drawn``, run on 2026-12-26 with the commands that it calls, both corners at once on three cores each: ``umbrellabus characterise --set drawn --release``, ``umbrellabus check-disable --set drawn --release``, ``umbrellabus leakage``, ``umbrellabus check-capacitance`` and ``umbrellabus liberty`` at each corner, each on all twenty cells.

.. list-table::
   :header-rows: 1

   * - corner
     - wall time of characterise on 3 cores
     - ngspice core-seconds
     - worst unseen point
     - disable check
   * - tt_025C_1v80
     - 2802.7 s
     - 8273
     - 4.22 percent
     - all 20 cells pass
   * - ss_125C_1v60
     - 2499.7 s
     - 7304
     - 4.48 percent
     - 19 cells pass, ub_ebufn_far_1 misses at 8 of 378 points

Every A to Z and enable arc passed its unseen points at both corners and was written. Refinement probes each slew interval of a disable arc at its quarter points as well as its mid point, with no round limit (Characterisation method, Grid refinement and unseen points). At ss_125C_1v60 the disable arcs of ub_ebufn_far_2 and ub_einvn_far_1 took five slews more than their starting seven, around the sharp minimum and the step of their 1 to Z times, and ub_ebufn_far_4's three. All three pass, ub_ebufn_far_2 and ub_einvn_far_1 at their kept points too. In a probe (not committed) with the disable check's decks at 20 fF, ub_einvn_far_1's 1 to Z time drops by 2.94 ps between input transitions of 28.34 and 28.36 ps, and at the 22 input transitions probed from 26.81 to 30.57 ps its written table lies within 1.47 ps of the direct runs, worst just past the step. In a probe (not committed) with the disable check's decks at 20 fF and steps of 0.25 ps, ub_ebufn_far_1's 1 to Z time at ss_125C_1v60 drops by 4.06 ps between input transitions of 21.75 and 22 ps, where the current into the held Z falls to a plateau that peaks at about a fifth of its driven value. No table follows such a step within the 2 ps floor, and the check misses just past it by up to 3.63 ps, where the direct run gives 19.3 ps. That arc is left out of the written library and stands on signoff/pending with its error. The ebufn cells cost 0.28 to 1.66 ngspice seconds a point at tt_025C_1v80 and 0.25 to 1.65 at ss_125C_1v60, drive 1 to drive 8. The architecture's budget of 80 core-minutes for 20 cells at one corner was overspent at each corner without the disable check, 138 core-minutes at tt_025C_1v80 and 122 at ss_125C_1v60 (pending row ``spec:budget-library``).

The close cells' enable arcs are written from their first index (Characterisation method, Enable domain of a close cell). Each below-first-index row of signoff/pending gives the error of the extended table. ub_ebufn_close_8 is left out of the library at ss_125C_1v60 by the capacitance check below, so its first index there stands in the grid file only.

.. list-table::
   :header-rows: 1

   * - cell
     - first index at tt_025C_1v80, fF
     - first index at ss_125C_1v60, fF
   * - ub_einvn_close_1
     - 5.444
     - 5.81
   * - ub_einvn_close_2
     - 11.43
     - 12.15
   * - ub_einvn_close_4
     - 22.84
     - 23.99
   * - ub_einvp_close_1
     - 6.126
     - 5.966
   * - ub_einvp_close_2
     - 12.54
     - 12.29
   * - ub_einvp_close_4
     - 25.34
     - 24.74
   * - ub_ebufn_close_1
     - 5.305
     - 5.685
   * - ub_ebufn_close_2
     - 11.23
     - 11.97
   * - ub_ebufn_close_4
     - 22.64
     - 23.67
   * - ub_ebufn_close_8
     - 49.14
     - 51.08

Extracted against plain
-----------------------

``umbrellabus compare-views --set plain --against drawn`` evaluates each extracted cell's tables at the index points of the same cell's schematic tables that lie inside both, at tt_025C_1v80. Each entry is the median of (extracted - plain), in percent of the plain value for the A to Z and enable tables and in ps for the disable tables, whose values cross zero, and in brackets the largest difference in ps. The figures are from its run on 2026-12-26 on the records of the release run above and of ``umbrellabus characterise --set plain`` on the committed grids on the same day. They are reported and not gated.

.. list-table::
   :header-rows: 1

   * - table
     - ub_einvn_close_1
     - ub_einvn_far_1
     - ub_einvp_close_2
     - ub_einvp_far_2
   * - A to Z cell_rise
     - +4.1 % (+155 ps)
     - +4.1 % (+153 ps)
     - +4.4 % (+90 ps)
     - +4.4 % (+110 ps)
   * - A to Z cell_fall
     - +6.3 % (+81 ps)
     - +5.9 % (+78 ps)
     - +7.8 % (+48 ps)
     - +4.9 % (+41 ps)
   * - A to Z rise_transition
     - +4.6 % (+228 ps)
     - +4.5 % (+225 ps)
     - +5.4 % (+139 ps)
     - +5.4 % (+172 ps)
   * - A to Z fall_transition
     - +7.4 % (+128 ps)
     - +6.7 % (+127 ps)
     - +9.1 % (+80 ps)
     - +3.9 % (+78 ps)
   * - enable cell_rise
     - +2.3 % (+144 ps)
     - +3.7 % (+146 ps)
     - +11.3 % (+133 ps)
     - +14.2 % (+167 ps)
   * - enable cell_fall
     - +18.7 % (+148 ps)
     - +12.7 % (+133 ps)
     - +3.7 % (+41 ps)
     - +6.7 % (+45 ps)
   * - enable rise_transition
     - +4.6 % (+228 ps)
     - +4.5 % (+225 ps)
     - +6.7 % (+140 ps)
     - +6.3 % (+172 ps)
   * - enable fall_transition
     - +11.7 % (+128 ps)
     - +7.7 % (+126 ps)
     - +5.0 % (+80 ps)
     - +7.0 % (+78 ps)
   * - disable cell_rise
     - +19.3 ps (+44 ps)
     - +16.6 ps (+36 ps)
     - +1.2 ps (+6 ps)
     - +2.9 ps (+8 ps)
   * - disable cell_fall
     - +2.2 ps (+6 ps)
     - +3.2 ps (+6 ps)
     - +14.5 ps (+48 ps)
     - +19.3 ps (+55 ps)

The ebufn sample of the same run follows.

.. list-table::
   :header-rows: 1

   * - table
     - ub_ebufn_close_1
     - ub_ebufn_far_1
     - ub_ebufn_close_8
     - ub_ebufn_far_8
   * - A to Z cell_rise
     - +13.8 % (+232 ps)
     - +10.9 % (+240 ps)
     - +19.9 % (+145 ps)
     - +18.8 % (+146 ps)
   * - A to Z cell_fall
     - +21.0 % (+184 ps)
     - +21.1 % (+198 ps)
     - +23.3 % (+149 ps)
     - +17.3 % (+120 ps)
   * - A to Z rise_transition
     - +5.0 % (+227 ps)
     - +4.6 % (+224 ps)
     - +11.2 % (+85 ps)
     - +9.7 % (+100 ps)
   * - A to Z fall_transition
     - +10.6 % (+131 ps)
     - +9.1 % (+131 ps)
     - +30.1 % (+62 ps)
     - +18.7 % (+44 ps)
   * - enable cell_rise
     - +1.9 % (+141 ps)
     - +4.0 % (+146 ps)
     - -0.5 % (+45 ps)
     - +8.5 % (+77 ps)
   * - enable cell_fall
     - +17.3 % (+149 ps)
     - +13.0 % (+138 ps)
     - +13.2 % (+94 ps)
     - +17.7 % (+126 ps)
   * - enable rise_transition
     - +4.5 % (+227 ps)
     - +4.5 % (+224 ps)
     - +1.2 % (+86 ps)
     - +9.8 % (+101 ps)
   * - enable fall_transition
     - +9.7 % (+131 ps)
     - +8.9 % (+131 ps)
     - +18.9 % (+86 ps)
     - +20.9 % (+59 ps)
   * - disable cell_rise
     - +19.2 ps (+45 ps)
     - +16.6 ps (+36 ps)
     - +15.9 ps (+52 ps)
     - +19.4 ps (+49 ps)
   * - disable cell_fall
     - +2.0 ps (+5 ps)
     - +3.1 ps (+6 ps)
     - +3.8 ps (+8 ps)
     - +9.2 ps (+14 ps)

The extracted einvn and einvp cells are 3.9 to 9.1 percent slower on A to Z in the median. They carry 5.25 to 7.34 fF of wiring (Layouts, Sizes), and their middle nodes are drawn 0.25 um long, the p nodes of einvp_2 0.325 um, where the schematic assumes 0.21 um (design review, L-1 and L-9). The enable fall of einvn and the enable rise of einvp move most, by 11.3 to 18.7 percent. The disable time grows by 14.5 to 19.3 ps in einvn's 0 to Z table and einvp's 1 to Z table, and by 1.2 to 3.2 ps in the other.

The ebufn cells are 4.6 to 30.1 percent slower on A to Z in the median, the delays by 10.9 to 23.3 percent. Their A passes the data inverter, whose output runs the length of the cell in met1 to the data gates of both halves, a net that the schematic holds without wiring. How much of the difference that net carries was not measured. Their enable arcs move by up to 20.9 percent and their 0 to Z disable time by 15.9 to 19.4 ps, as in einvn.

Far against close
-----------------

``umbrellabus compare-arrangements --set drawn`` evaluates each far cell's tables at the close cell's own index points that lie inside both, in the same units, at both corners, from its runs on 2026-12-26 on the records of the release run. They are reported and not gated.

.. list-table::
   :header-rows: 1

   * - table
     - einvn_1 tt_025C_1v80
     - einvn_1 ss_125C_1v60
     - einvp_2 tt_025C_1v80
     - einvp_2 ss_125C_1v60
   * - A to Z cell_rise
     - -4.1 % (-113 ps)
     - -7.8 % (-143 ps)
     - -5.4 % (-98 ps)
     - -8.6 % (-121 ps)
   * - A to Z cell_fall
     - -5.1 % (-98 ps)
     - -5.5 % (-122 ps)
     - -5.8 % (-91 ps)
     - -7.3 % (-109 ps)
   * - A to Z rise_transition
     - -2.7 % (-47 ps)
     - -6.0 % (-65 ps)
     - -1.6 % (-47 ps)
     - -6.2 % (-66 ps)
   * - A to Z fall_transition
     - -1.4 % (+64 ps)
     - -3.2 % (+51 ps)
     - -1.8 % (+59 ps)
     - -3.3 % (+53 ps)
   * - enable cell_rise
     - -3.2 % (-75 ps)
     - -3.5 % (-88 ps)
     - +2.0 % (+54 ps)
     - +1.3 % (+59 ps)
   * - enable cell_fall
     - -3.1 % (-16 ps)
     - -3.7 % (-26 ps)
     - -5.9 % (-92 ps)
     - -4.3 % (-98 ps)
   * - enable rise_transition
     - -10.9 % (-128 ps)
     - -9.9 % (-153 ps)
     - -13.6 % (-46 ps)
     - -9.3 % (-64 ps)
   * - enable fall_transition
     - -9.4 % (-21 ps)
     - -9.5 % (-33 ps)
     - -16.7 % (-96 ps)
     - -13.9 % (-110 ps)
   * - disable cell_rise
     - +9.1 ps (+17 ps)
     - +13.7 ps (+26 ps)
     - +10.4 ps (+65 ps)
     - +14.1 ps (+71 ps)
   * - disable cell_fall
     - +23.8 ps (+70 ps)
     - +26.3 ps (+84 ps)
     - +34.2 ps (+67 ps)
     - +45.6 ps (+92 ps)

The ebufn cells of CI's sample and of drive 8 follow, from the same runs.

.. list-table::
   :header-rows: 1

   * - table
     - ebufn_2 tt_025C_1v80
     - ebufn_2 ss_125C_1v60
     - ebufn_8 tt_025C_1v80
     - ebufn_8 ss_125C_1v60
   * - A to Z cell_rise
     - -8.8 % (-74 ps)
     - -9.4 % (-104 ps)
     - -14.3 % (-78 ps)
     - -14.3 % (-105 ps)
   * - A to Z cell_fall
     - -7.1 % (-57 ps)
     - -8.2 % (-75 ps)
     - -12.3 % (-76 ps)
     - -14.5 % (-100 ps)
   * - A to Z rise_transition
     - -5.6 % (-46 ps)
     - -6.1 % (-64 ps)
     - -15.7 % (-53 ps)
     - -16.9 % (-73 ps)
   * - A to Z fall_transition
     - -5.1 % (-15 ps)
     - -7.1 % (-27 ps)
     - -16.1 % (-39 ps)
     - -18.5 % (-65 ps)
   * - enable cell_rise
     - +1.6 % (-59 ps)
     - +1.8 % (-67 ps)
     - +3.3 % (-38 ps)
     - +3.3 % (-56 ps)
   * - enable cell_fall
     - +4.1 % (+28 ps)
     - +3.5 % (+31 ps)
     - +6.2 % (+59 ps)
     - +5.7 % (+78 ps)
   * - enable rise_transition
     - -12.5 % (-121 ps)
     - -11.2 % (-148 ps)
     - -15.7 % (-113 ps)
     - -15.2 % (-136 ps)
   * - enable fall_transition
     - -8.5 % (-24 ps)
     - -9.6 % (-32 ps)
     - -23.3 % (-32 ps)
     - -15.0 % (-44 ps)
   * - disable cell_rise
     - +17.0 ps (+38 ps)
     - +23.8 ps (+54 ps)
     - +24.6 ps (+56 ps)
     - +26.3 ps (+75 ps)
   * - disable cell_fall
     - +25.5 ps (+72 ps)
     - +31.4 ps (+85 ps)
     - +28.5 ps (+74 ps)
     - +36.5 ps (+90 ps)

As on the schematics (Close and far cells against the kit), the far cells switch A to Z faster and give sharper enable edges, and the close cells stop driving earlier. From the typical to the slow corner no median in percent in these tables moves by more than 8.3 points, which ebufn_8's enable fall transition does, and no disable median by more than 11.4 ps, which einvp_2's cell_fall does.

Pin capacitance against AC sweeps
---------------------------------

``umbrellabus check-capacitance`` (Characterisation method, Capacitance against AC sweeps) ran on 2026-12-26 on the drawn records of the release run above and on 2026-12-20 on those of ``make kit`` and ``make plain``. Each entry gives the figure whose difference from the sweep is the largest share of its bound, in fF.

.. list-table::
   :header-rows: 1

   * - set and corner
     - worst input
     - worst off-state output
     - misses
   * - drawn, tt_025C_1v80
     - ub_einvn_far_4 A fall, -0.0408 of 0.1
     - ub_einvn_far_2 Z rise with A low, +0.1705 of 0.2
     - none
   * - drawn, ss_125C_1v60
     - ub_ebufn_close_8 TE_B fall, -0.1508 of 0.1
     - ub_ebufn_far_2 Z rise with A high, +0.1082 of 0.2
     - ub_ebufn_close_8 TE_B, left out
   * - plain, tt_025C_1v80
     - ub_ebufn_close_8 TE_B rise, -0.0549 of 0.1
     - ub_ebufn_far_1 Z rise with A high, +0.0768 of 0.1
     - none
   * - kit, tt_025C_1v80
     - sky130_fd_sc_hd__einvn_4 A fall, -0.0420 of 0.1
     - sky130_fd_sc_hd__ebufn_1 Z rise with A high, +0.1292 of 0.1
     - Z of einvn_1, einvn_4, einvp_2 and ebufn_1, listed and not gated

Apart from ub_ebufn_close_8 at ss_125C_1v60, the largest input difference of the drawn cells is -0.0994 fF, on ub_einvn_far_4's A at ss_125C_1v60. Each miss lies where a middle node of an output stack floats between two devices that are off or in subthreshold, and there the sweep's value depends on its frequency (design review, L-6). The near miss on ub_einvn_far_4's A was not examined.

Off-state capacitance of Z
--------------------------

``umbrellabus offstate-table --set drawn --corner tt_025C_1v80`` sets each drawn cell's written off-state Z capacitance, rise and fall at each level of A, beside the kit's cell of the same function and drive measured by the same capacitance deck from the netlist that ``signoff extract`` writes for it. The ratio is that of the largest of the four values. The table is from its run on 2026-12-24 in ``make layout-table SET=drawn``.

::

   cell                         A low          A high  kit cell                             A low          A high  ratio
   ub_einvn_close_1     1.965   1.965   1.965   1.965  sky130_fd_sc_hd__einvn_1     3.218   3.062   2.647   2.655   0.61
   ub_einvn_far_1       3.381   3.274   3.025   3.032  sky130_fd_sc_hd__einvn_1     3.218   3.062   2.647   2.655   1.05
   ub_einvn_close_2     2.777   2.777   2.777   2.777  sky130_fd_sc_hd__einvn_2     4.968   4.696   4.550   4.579   0.56
   ub_einvn_far_2       5.481   5.256   4.705   4.720  sky130_fd_sc_hd__einvn_2     4.968   4.696   4.550   4.579   1.10
   ub_einvn_close_4     5.197   5.197   5.196   5.196  sky130_fd_sc_hd__einvn_4     9.410   8.776   7.810   7.863   0.55
   ub_einvn_far_4      10.538  10.088   8.989   9.018  sky130_fd_sc_hd__einvn_4     9.410   8.776   7.810   7.863   1.12
   ub_einvp_close_1     1.967   1.967   1.967   1.967  sky130_fd_sc_hd__einvp_1     2.907   2.788   2.735   2.749   0.68
   ub_einvp_far_1       3.384   3.277   3.027   3.035  sky130_fd_sc_hd__einvp_1     2.907   2.788   2.735   2.749   1.16
   ub_einvp_close_2     2.779   2.779   2.779   2.779  sky130_fd_sc_hd__einvp_2     4.947   4.590   4.047   4.077   0.56
   ub_einvp_far_2       5.484   5.258   4.707   4.722  sky130_fd_sc_hd__einvp_2     4.947   4.590   4.047   4.077   1.11
   ub_einvp_close_4     5.197   5.197   5.197   5.197  sky130_fd_sc_hd__einvp_4     9.549   8.918   7.872   7.921   0.54
   ub_einvp_far_4      10.538  10.089   8.990   9.019  sky130_fd_sc_hd__einvp_4     9.549   8.918   7.872   7.921   1.10
   ub_ebufn_close_1     1.964   1.964   1.964   1.964  sky130_fd_sc_hd__ebufn_1     2.804   2.811   3.530   3.351   0.56
   ub_ebufn_far_1       3.024   3.032   3.381   3.275  sky130_fd_sc_hd__ebufn_1     2.804   2.811   3.530   3.351   0.96
   ub_ebufn_close_2     2.780   2.780   2.781   2.781  sky130_fd_sc_hd__ebufn_2     4.449   4.476   5.367   4.984   0.52
   ub_ebufn_far_2       4.704   4.720   5.481   5.257  sky130_fd_sc_hd__ebufn_2     4.449   4.476   5.367   4.984   1.02
   ub_ebufn_close_4     5.208   5.208   5.208   5.208  sky130_fd_sc_hd__ebufn_4     8.402   8.452   9.958   9.324   0.52
   ub_ebufn_far_4       8.997   9.027  10.545  10.098  sky130_fd_sc_hd__ebufn_4     8.402   8.452   9.958   9.324   1.06
   ub_ebufn_close_8    10.062  10.062  10.063  10.063  sky130_fd_sc_hd__ebufn_8    16.401  16.496  19.025  17.902   0.53
   ub_ebufn_far_8      17.586  17.646  20.674  19.787  sky130_fd_sc_hd__ebufn_8    16.401  16.496  19.025  17.902   1.09

The close cells load a bus with 0.52 to 0.68 times the kit cell's capacitance and no dependence on A, since only the off enable device next to Z joins it to its stacks. The far cells, arranged as the kit's cells are, load it with 0.96 to 1.16 times, and their rise value moves with A by up to 3.09 fF (ub_ebufn_far_8).

Stand-in for signoff's three-state arcs
---------------------------------------

signoff's arcs check puts a three-state output's whole index on Z as an external capacitor, so Z's own capacitance counts twice (design review, DR-3). ``umbrellabus standin signoff/umbrellabus.toml --define sample=release`` reruns every arcs item that signoff failed, with the external load of the index less what OpenSTA counts for Z and with the whole index. Of the release variant's 186 failing items of 547 in the run of 2026-12-26, 185 are delays or slews on Z, and 183 of them stand in and are explained: the table lies within 5 percent or 2 ps of the direct run, 4.7 percent at worst, and the whole-index run within the same of signoff's figure. The tables lie 5.1 to 56.6 percent below signoff's figures. The last item is the run of ub_ebufn_close_8 at ss_125C_1v60, which the library leaves out, and the command passes it only because a row that is not a ``tool:`` row lists it. Two items stand in but their whole-index runs do not reproduce signoff's figures. ub_einvn_close_2's enable rise slew at tt_025C_1v80 gives 167.6 ps in the table and 164.0 ps in the direct run, and 190.6 ps in the whole-index run against signoff's 177.3 ps. ub_einvn_close_4's A to Z fall delay at ss_125C_1v60 gives 77.33 ps in the table and 77.28 ps in the direct run, and 94.79 ps in the whole-index run against signoff's 90.27 ps, 5.0 percent and 4.5 ps apart. Their rows say so, and the command passes them only for that. Each item has its own ``tool:`` row in signoff/pending. The CI sample's 56 items stand in as below, in ps, from ``umbrellabus standin signoff/umbrellabus.toml --define sample=ci`` in ``.ci/run`` on a fresh clone of commit cb40de9. The error is that of the table against the direct run at the index less Z's counted capacitance, and the last two figures are the whole-index run and signoff's.

::

   item                                                           table    direct   error     whole   signoff  verdict
   ub_einvn_close_1/ss_125C_1v60/delay/A-Z/fall                  111.87    111.85    0.0%    133.78    131.30  stands in
   ub_einvn_close_1/ss_125C_1v60/slew/A-Z/fall                    60.83     60.82    0.0%     86.84     86.99  stands in
   ub_einvn_close_1/ss_125C_1v60/delay/A-Z/rise                  256.40    256.40    0.0%    301.38    299.60  stands in
   ub_einvn_close_1/ss_125C_1v60/slew/A-Z/rise                   271.61    271.59    0.0%    332.09    333.90  stands in
   ub_einvn_close_1/ss_125C_1v60/slew/TE_B-Z~neg/fall             98.81    100.47   -1.7%    125.56    125.20  stands in
   ub_einvn_far_1/ss_125C_1v60/delay/A-Z/fall                    179.00    179.02   -0.0%    296.12    295.70  stands in
   ub_einvn_far_1/ss_125C_1v60/slew/A-Z/fall                     178.76    178.72    0.0%    247.81    249.00  stands in
   ub_einvn_far_1/ss_125C_1v60/delay/TE_B-Z~neg/fall             273.31    273.22    0.0%    307.01    303.80  stands in
   ub_einvn_far_1/ss_125C_1v60/slew/TE_B-Z~neg/fall               96.06     96.02    0.0%    139.31    139.70  stands in
   ub_einvn_far_1/ss_125C_1v60/delay/TE_B-Z~neg/rise             760.64    760.70   -0.0%    836.94    838.50  stands in
   ub_einvn_far_1/ss_125C_1v60/slew/TE_B-Z~neg/rise              974.54    974.47    0.0%   1078.65   1085.00  stands in
   ub_einvp_close_2/ss_125C_1v60/delay/A-Z/fall                   81.76     81.76    0.0%     97.55     95.19  stands in
   ub_einvp_close_2/ss_125C_1v60/slew/A-Z/fall                    56.26     56.28   -0.0%     75.22     74.93  stands in
   ub_einvp_close_2/ss_125C_1v60/delay/A-Z/rise                  355.86    355.67    0.1%    400.33    394.70  stands in
   ub_einvp_close_2/ss_125C_1v60/slew/A-Z/rise                   172.71    172.69    0.0%    213.43    214.40  stands in
   ub_einvp_close_2/ss_125C_1v60/slew/TE-Z~pos/rise              391.81    391.67    0.0%    435.90    436.90  stands in
   ub_einvp_far_2/ss_125C_1v60/delay/A-Z/fall                     68.35     68.36   -0.0%    103.72    103.70  stands in
   ub_einvp_far_2/ss_125C_1v60/slew/A-Z/fall                      39.32     39.28    0.1%     67.67     67.89  stands in
   ub_einvp_far_2/ss_125C_1v60/delay/A-Z/rise                   1073.95   1073.97   -0.0%   1138.88   1141.00  stands in
   ub_einvp_far_2/ss_125C_1v60/slew/A-Z/rise                     858.79    858.70    0.0%    938.96    942.90  stands in
   ub_einvp_far_2/ss_125C_1v60/delay/TE-Z~pos/fall                50.19     50.14    0.1%     78.41     76.06  stands in
   ub_einvp_far_2/ss_125C_1v60/slew/TE-Z~pos/fall                 28.30     28.28    0.1%     65.24     64.91  stands in
   ub_einvp_far_2/ss_125C_1v60/delay/TE-Z~pos/rise               698.86    699.20   -0.0%    764.05    761.80  stands in
   ub_einvp_far_2/ss_125C_1v60/slew/TE-Z~pos/rise                828.79    828.75    0.0%    917.49    920.80  stands in
   ub_ebufn_close_2/ss_125C_1v60/slew/A-Z/rise                   382.29    382.30   -0.0%    426.20    427.50  stands in
   ub_ebufn_close_2/ss_125C_1v60/slew/TE_B-Z~neg/fall            105.45    106.06   -0.6%    123.71    123.30  stands in
   ub_ebufn_close_2/ss_125C_1v60/slew/TE_B-Z~neg/rise            837.80    837.60    0.0%    881.76    883.30  stands in
   ub_ebufn_far_2/ss_125C_1v60/delay/A-Z/fall                    520.93    520.94   -0.0%    550.00    549.90  stands in
   ub_ebufn_far_2/ss_125C_1v60/slew/A-Z/fall                     156.61    156.54    0.0%    190.90    191.40  stands in
   ub_ebufn_far_2/ss_125C_1v60/delay/A-Z/rise                    711.69    711.98   -0.0%    777.08    779.30  stands in
   ub_ebufn_far_2/ss_125C_1v60/slew/A-Z/rise                     787.09    787.08    0.0%    875.81    879.00  stands in
   ub_ebufn_far_2/ss_125C_1v60/slew/TE_B-Z~neg/fall              348.38    348.29    0.0%    383.86    384.60  stands in
   ub_ebufn_far_2/ss_125C_1v60/delay/TE_B-Z~neg/rise             609.47    609.87   -0.1%    674.70    673.10  stands in
   ub_ebufn_far_2/ss_125C_1v60/slew/TE_B-Z~neg/rise              787.15    787.14    0.0%    875.85    879.00  stands in
   ub_einvn_close_1/tt_025C_1v80/delay/A-Z/fall                  165.29    164.62    0.4%    200.28    198.30  stands in
   ub_einvn_close_1/tt_025C_1v80/slew/A-Z/fall                   156.94    157.54   -0.4%    179.44    180.00  stands in
   ub_einvn_close_1/tt_025C_1v80/slew/TE_B-Z~neg/rise            371.96    371.42    0.1%    414.65    413.90  stands in
   ub_einvn_far_1/tt_025C_1v80/delay/A-Z/fall                    201.27    201.42   -0.1%    219.97    220.00  stands in
   ub_einvn_far_1/tt_025C_1v80/slew/A-Z/fall                     256.51    256.49    0.0%    281.64    281.90  stands in
   ub_einvn_far_1/tt_025C_1v80/delay/A-Z/rise                    567.15    567.20   -0.0%    620.58    621.50  stands in
   ub_einvn_far_1/tt_025C_1v80/slew/A-Z/rise                     722.77    722.73    0.0%    796.12    797.10  stands in
   ub_einvp_close_2/tt_025C_1v80/delay/A-Z/fall                   56.11     55.81    0.5%     64.32     63.36  stands in
   ub_einvp_close_2/tt_025C_1v80/slew/A-Z/fall                    53.18     53.11    0.1%     63.86     63.73  stands in
   ub_einvp_close_2/tt_025C_1v80/slew/TE-Z~pos/rise              167.51    167.17    0.2%    198.76    198.00  stands in
   ub_einvp_far_2/tt_025C_1v80/delay/A-Z/fall                     57.81     57.82   -0.0%     80.65     80.57  stands in
   ub_einvp_far_2/tt_025C_1v80/slew/A-Z/fall                      40.76     40.74    0.0%     57.79     57.94  stands in
   ub_einvp_far_2/tt_025C_1v80/delay/A-Z/rise                    239.33    239.32    0.0%    285.77    285.80  stands in
   ub_einvp_far_2/tt_025C_1v80/slew/A-Z/rise                     246.43    246.39    0.0%    309.36    309.80  stands in
   ub_einvp_far_2/tt_025C_1v80/delay/TE-Z~pos/fall                69.24     68.54    1.0%     93.55     91.73  stands in
   ub_einvp_far_2/tt_025C_1v80/slew/TE-Z~pos/fall                 47.76     48.13   -0.8%     66.85     68.03  stands in
   ub_einvp_far_2/tt_025C_1v80/delay/TE-Z~pos/rise               312.49    311.34    0.4%    357.01    352.20  stands in
   ub_einvp_far_2/tt_025C_1v80/slew/TE-Z~pos/rise                176.72    176.74   -0.0%    238.15    238.80  stands in
   ub_ebufn_close_2/tt_025C_1v80/slew/A-Z/fall                   110.81    110.84   -0.0%    121.33    121.60  stands in
   ub_ebufn_close_2/tt_025C_1v80/slew/TE_B-Z~neg/fall             63.12     63.80   -1.1%     73.57     73.16  stands in
   ub_ebufn_far_2/tt_025C_1v80/delay/TE_B-Z~neg/rise              65.01     64.43    0.9%    111.35    108.80  stands in
   ub_ebufn_far_2/tt_025C_1v80/slew/TE_B-Z~neg/rise               49.71     49.70    0.0%    112.20    112.20  stands in

