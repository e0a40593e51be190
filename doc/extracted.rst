Characterisation from extraction
================================

The drawn einvn, einvp and ebufn cells are characterised from the netlists that ``signoff extract`` writes from their layouts with ``parasitics = "rc"``, the netlists that signoff simulates, by the method of the kit's cells (Characterisation method). The set ``drawn`` holds all twenty cells and owns the committed grids ``cells/grids/drawn_tt_025C_1v80.toml`` and ``cells/grids/drawn_ss_125C_1v60.toml``. CI characterises the sample ``drawn-ci``, the close and far einvn_1, einvp_2 and ebufn_2, on those grids at both corners.

ss_125C_1v60 is not a corner that the kit ships. Its thresholds, slew derate and units come from the kit's ss files after the check that they agree, and its voltage and temperature from the corner (Characterisation method, Inputs).

Release run
-----------

The figures below come from the release stages of ``make drawn``, run one by one on 2026-12-24 on seven cores with the commands that it calls: ``umbrellabus characterise --set drawn --release``, ``umbrellabus check-disable --set drawn --release``, ``umbrellabus leakage``, ``umbrellabus check-capacitance`` and ``umbrellabus liberty`` at each corner, each on all twenty cells.

.. list-table::
   :header-rows: 1

   * - corner
     - wall time of characterise on 7 cores
     - ngspice core-seconds
     - worst unseen point
     - disable check
   * - tt_025C_1v80
     - 1777.9 s
     - 12172
     - 4.22 percent
     - 19 cells pass, ub_einvp_far_4 misses at 4 of 118 points
   * - ss_125C_1v60
     - 1552.1 s
     - 10604
     - 4.48 percent
     - 18 cells pass, ub_ebufn_far_2 and ub_ebufn_far_4 miss at 5 of 144 points each

Every A to Z and enable arc passed its unseen points at both corners and was written. ub_einvp_far_4's disable arc at tt_025C_1v80 misses at the one-third slew of 14.35 ps at four loads, by up to 2.13 ps where the direct run gives 11.1 ps. The disable arcs of ub_ebufn_far_2 and ub_ebufn_far_4 at ss_125C_1v60 miss at the one-third slew of 33.08 ps at five loads, by up to 2.32 and 2.99 ps where the direct runs give about 28 ps. The three arcs are left out of the written libraries and stand on signoff/pending with their errors. The ebufn cells cost 0.36 to 3.18 ngspice seconds a point at tt_025C_1v80 and 0.41 to 3.43 at ss_125C_1v60, drive 1 to drive 8. The architecture's budget of 80 core-minutes for 20 cells at one corner was spent more than twice over at each corner without the disable check, 203 core-minutes at tt_025C_1v80 and 177 at ss_125C_1v60 (pending row ``spec:budget-library``).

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
     - 11.07
     - 11.77
   * - ub_einvn_close_4
     - 22.15
     - 23.28
   * - ub_einvp_close_1
     - 6.126
     - 5.966
   * - ub_einvp_close_2
     - 12.52
     - 12.27
   * - ub_einvp_close_4
     - 25.34
     - 24.74
   * - ub_ebufn_close_1
     - 5.305
     - 5.685
   * - ub_ebufn_close_2
     - 10.9
     - 11.61
   * - ub_ebufn_close_4
     - 21.98
     - 22.98
   * - ub_ebufn_close_8
     - 47.83
     - 49.70

Extracted against plain
-----------------------

``umbrellabus compare-views --set plain --against drawn`` evaluates each extracted cell's tables at the index points of the same cell's schematic tables that lie inside both, at tt_025C_1v80. Each entry is the median of (extracted - plain), in percent of the plain value for the A to Z and enable tables and in ps for the disable tables, whose values cross zero, and in brackets the largest difference in ps. The figures are from its run on 2026-12-20 on the records of the release run above and of ``make plain``. They are reported and not gated.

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
     - +4.1 % (+86 ps)
     - +4.7 % (+109 ps)
   * - A to Z cell_fall
     - +6.3 % (+81 ps)
     - +5.9 % (+78 ps)
     - +7.5 % (+47 ps)
     - +5.4 % (+41 ps)
   * - A to Z rise_transition
     - +4.6 % (+228 ps)
     - +4.5 % (+225 ps)
     - +5.3 % (+135 ps)
     - +5.9 % (+169 ps)
   * - A to Z fall_transition
     - +7.4 % (+128 ps)
     - +6.7 % (+127 ps)
     - +9.1 % (+80 ps)
     - +4.5 % (+78 ps)
   * - enable cell_rise
     - +2.3 % (+144 ps)
     - +3.7 % (+146 ps)
     - +11.3 % (+130 ps)
     - +14.1 % (+164 ps)
   * - enable cell_fall
     - +18.7 % (+148 ps)
     - +12.7 % (+133 ps)
     - +3.6 % (+40 ps)
     - +7.0 % (+45 ps)
   * - enable rise_transition
     - +4.6 % (+228 ps)
     - +4.5 % (+225 ps)
     - +6.5 % (+136 ps)
     - +6.6 % (+169 ps)
   * - enable fall_transition
     - +11.7 % (+128 ps)
     - +7.7 % (+126 ps)
     - +4.7 % (+80 ps)
     - +7.0 % (+78 ps)
   * - disable cell_rise
     - +19.3 ps (+44 ps)
     - +16.6 ps (+36 ps)
     - +1.2 ps (+6 ps)
     - +2.9 ps (+8 ps)
   * - disable cell_fall
     - +2.2 ps (+6 ps)
     - +3.2 ps (+6 ps)
     - +14.6 ps (+49 ps)
     - +18.4 ps (+54 ps)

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
     - +19.1 % (+141 ps)
     - +19.1 % (+145 ps)
   * - A to Z cell_fall
     - +21.0 % (+184 ps)
     - +21.1 % (+198 ps)
     - +23.0 % (+148 ps)
     - +17.2 % (+119 ps)
   * - A to Z rise_transition
     - +5.0 % (+227 ps)
     - +4.6 % (+224 ps)
     - +10.9 % (+84 ps)
     - +9.7 % (+100 ps)
   * - A to Z fall_transition
     - +10.6 % (+131 ps)
     - +9.1 % (+131 ps)
     - +29.4 % (+62 ps)
     - +18.8 % (+45 ps)
   * - enable cell_rise
     - +1.9 % (+141 ps)
     - +4.0 % (+146 ps)
     - -0.5 % (+45 ps)
     - +8.2 % (+75 ps)
   * - enable cell_fall
     - +17.3 % (+149 ps)
     - +13.0 % (+138 ps)
     - +13.3 % (+94 ps)
     - +17.8 % (+126 ps)
   * - enable rise_transition
     - +4.5 % (+227 ps)
     - +4.5 % (+224 ps)
     - +1.1 % (+85 ps)
     - +9.7 % (+100 ps)
   * - enable fall_transition
     - +9.7 % (+131 ps)
     - +8.9 % (+131 ps)
     - +19.1 % (+86 ps)
     - +21.1 % (+59 ps)
   * - disable cell_rise
     - +19.2 ps (+45 ps)
     - +16.6 ps (+36 ps)
     - +16.0 ps (+52 ps)
     - +19.5 ps (+50 ps)
   * - disable cell_fall
     - +2.0 ps (+5 ps)
     - +3.1 ps (+6 ps)
     - +3.7 ps (+8 ps)
     - +8.1 ps (+13 ps)

The extracted einvn and einvp cells are 4.1 to 9.1 percent slower on A to Z in the median. They carry 5.25 to 7.08 fF of wiring (Layouts, Sizes), and their middle nodes are drawn 0.25 um long where the schematic assumes 0.21 um (design review, L-1). The enable fall of einvn and the enable rise of einvp move most, by 11.3 to 18.7 percent. The disable time grows by 14.6 to 19.3 ps in einvn's 0 to Z table and einvp's 1 to Z table, and by 1.2 to 3.2 ps in the other.

The ebufn cells are 4.6 to 29.4 percent slower on A to Z in the median, the delays by 10.9 to 23.0 percent. Their A passes the data inverter, whose output runs the length of the cell in met1 to the data gates of both halves, a net that the schematic holds without wiring. How much of the difference that net carries was not measured. Their enable arcs move by up to 21.1 percent and their 0 to Z disable time by 16.0 to 19.5 ps, as in einvn.

Far against close
-----------------

``umbrellabus compare-arrangements --set drawn`` evaluates each far cell's tables at the close cell's own index points that lie inside both, in the same units, at both corners, from its runs on 2026-12-20 on the records of the release run. They are reported and not gated.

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
     - -5.1 % (-95 ps)
     - -8.3 % (-116 ps)
   * - A to Z cell_fall
     - -5.1 % (-98 ps)
     - -5.5 % (-122 ps)
     - -5.7 % (-88 ps)
     - -6.9 % (-105 ps)
   * - A to Z rise_transition
     - -2.7 % (-47 ps)
     - -6.0 % (-65 ps)
     - -1.2 % (-46 ps)
     - -6.0 % (-65 ps)
   * - A to Z fall_transition
     - -1.4 % (+64 ps)
     - -3.2 % (+51 ps)
     - -1.7 % (+59 ps)
     - -3.2 % (+53 ps)
   * - enable cell_rise
     - -3.2 % (-75 ps)
     - -3.5 % (-88 ps)
     - +1.9 % (+53 ps)
     - +1.2 % (+59 ps)
   * - enable cell_fall
     - -3.1 % (-16 ps)
     - -3.7 % (-26 ps)
     - -5.8 % (-92 ps)
     - -4.1 % (-97 ps)
   * - enable rise_transition
     - -10.9 % (-128 ps)
     - -9.9 % (-153 ps)
     - -13.2 % (-44 ps)
     - -9.0 % (-62 ps)
   * - enable fall_transition
     - -9.4 % (-21 ps)
     - -9.5 % (-33 ps)
     - -16.4 % (-96 ps)
     - -13.2 % (-107 ps)
   * - disable cell_rise
     - +9.1 ps (+17 ps)
     - +14.7 ps (+26 ps)
     - +11.2 ps (+65 ps)
     - +14.1 ps (+71 ps)
   * - disable cell_fall
     - +23.8 ps (+70 ps)
     - +27.8 ps (+84 ps)
     - +35.1 ps (+66 ps)
     - +43.9 ps (+90 ps)

The ebufn cells of CI's sample and of drive 8 follow, from the same runs.

.. list-table::
   :header-rows: 1

   * - table
     - ebufn_2 tt_025C_1v80
     - ebufn_2 ss_125C_1v60
     - ebufn_8 tt_025C_1v80
     - ebufn_8 ss_125C_1v60
   * - A to Z cell_rise
     - -11.1 % (-80 ps)
     - -9.1 % (-101 ps)
     - -13.8 % (-76 ps)
     - -13.7 % (-102 ps)
   * - A to Z cell_fall
     - -8.6 % (-69 ps)
     - -8.0 % (-73 ps)
     - -12.2 % (-75 ps)
     - -14.4 % (-98 ps)
   * - A to Z rise_transition
     - -9.5 % (-47 ps)
     - -5.9 % (-62 ps)
     - -15.2 % (-52 ps)
     - -16.4 % (-70 ps)
   * - A to Z fall_transition
     - -5.6 % (-14 ps)
     - -6.9 % (-26 ps)
     - -15.8 % (-38 ps)
     - -18.0 % (-62 ps)
   * - enable cell_rise
     - +1.3 % (-59 ps)
     - +1.6 % (-67 ps)
     - +3.1 % (-39 ps)
     - +3.2 % (-58 ps)
   * - enable cell_fall
     - +4.1 % (+29 ps)
     - +3.6 % (+32 ps)
     - +6.4 % (+58 ps)
     - +6.0 % (+78 ps)
   * - enable rise_transition
     - -12.9 % (-118 ps)
     - -10.9 % (-145 ps)
     - -15.6 % (-110 ps)
     - -16.8 % (-133 ps)
   * - enable fall_transition
     - -11.2 % (-25 ps)
     - -9.3 % (-31 ps)
     - -22.9 % (-32 ps)
     - -21.7 % (-44 ps)
   * - disable cell_rise
     - +17.0 ps (+38 ps)
     - +23.8 ps (+54 ps)
     - +24.6 ps (+57 ps)
     - +27.3 ps (+75 ps)
   * - disable cell_fall
     - +24.7 ps (+71 ps)
     - +30.1 ps (+84 ps)
     - +27.5 ps (+73 ps)
     - +35.7 ps (+88 ps)

As on the schematics (Close and far cells against the kit), the far cells switch A to Z faster and give sharper enable edges, and the close cells stop driving earlier. The slow corner moves no median in percent by more than 5 points, and the disable medians by up to 8.8 ps.

Pin capacitance against AC sweeps
---------------------------------

``umbrellabus check-capacitance`` (Characterisation method, Capacitance against AC sweeps) ran on 2026-12-20 on the records of the runs above and of ``make kit`` and ``make plain``. Each entry gives the figure whose difference from the sweep is the largest share of its bound, in fF.

.. list-table::
   :header-rows: 1

   * - set and corner
     - worst input
     - worst off-state output
     - misses
   * - drawn, tt_025C_1v80
     - ub_einvn_far_4 A fall, -0.0407 of 0.1
     - ub_einvp_far_1 Z rise with A low, +0.0818 of 0.1
     - none
   * - drawn, ss_125C_1v60
     - ub_ebufn_close_8 TE_B fall, -0.1433 of 0.1
     - ub_ebufn_far_1 Z rise with A high, +0.0535 of 0.1
     - ub_ebufn_close_8 TE_B, left out
   * - plain, tt_025C_1v80
     - ub_ebufn_close_8 TE_B rise, -0.0549 of 0.1
     - ub_ebufn_far_1 Z rise with A high, +0.0768 of 0.1
     - none
   * - kit, tt_025C_1v80
     - sky130_fd_sc_hd__einvn_4 A fall, -0.0420 of 0.1
     - sky130_fd_sc_hd__ebufn_1 Z rise with A high, +0.1292 of 0.1
     - Z of einvn_1, einvn_4, einvp_2 and ebufn_1, listed and not gated

Apart from ub_ebufn_close_8 at ss_125C_1v60, the largest input difference of the drawn cells is -0.0954 fF, on ub_einvn_far_4's A at ss_125C_1v60. Each miss lies where a middle node of an output stack floats between two devices that are off or in subthreshold, and there the sweep's value depends on its frequency (design review, L-6). The near miss on ub_einvn_far_4's A was not examined.

Off-state capacitance of Z
--------------------------

``umbrellabus offstate-table --set drawn --corner tt_025C_1v80`` sets each drawn cell's written off-state Z capacitance, rise and fall at each level of A, beside the kit's cell of the same function and drive measured by the same capacitance deck from the netlist that ``signoff extract`` writes for it. The ratio is that of the largest of the four values. The table is from its run on 2026-12-20 in ``make layout-table SET=drawn``.

::

   cell                         A low          A high  kit cell                             A low          A high  ratio
   ub_einvn_close_1     1.965   1.965   1.965   1.965  sky130_fd_sc_hd__einvn_1     3.218   3.062   2.647   2.655   0.61
   ub_einvn_far_1       3.381   3.274   3.025   3.032  sky130_fd_sc_hd__einvn_1     3.218   3.062   2.647   2.655   1.05
   ub_einvn_close_2     2.768   2.768   2.768   2.768  sky130_fd_sc_hd__einvn_2     4.968   4.696   4.550   4.579   0.56
   ub_einvn_far_2       5.381   5.173   4.696   4.711  sky130_fd_sc_hd__einvn_2     4.968   4.696   4.550   4.579   1.08
   ub_einvn_close_4     5.167   5.167   5.167   5.167  sky130_fd_sc_hd__einvn_4     9.410   8.776   7.810   7.863   0.55
   ub_einvn_far_4      10.328   9.913   8.960   8.989  sky130_fd_sc_hd__einvn_4     9.410   8.776   7.810   7.863   1.10
   ub_einvp_close_1     1.967   1.967   1.967   1.967  sky130_fd_sc_hd__einvp_1     2.907   2.788   2.735   2.749   0.68
   ub_einvp_far_1       3.384   3.277   3.027   3.035  sky130_fd_sc_hd__einvp_1     2.907   2.788   2.735   2.749   1.16
   ub_einvp_close_2     2.770   2.770   2.770   2.770  sky130_fd_sc_hd__einvp_2     4.947   4.590   4.047   4.077   0.56
   ub_einvp_far_2       5.384   5.176   4.698   4.713  sky130_fd_sc_hd__einvp_2     4.947   4.590   4.047   4.077   1.09
   ub_einvp_close_4     5.168   5.168   5.168   5.167  sky130_fd_sc_hd__einvp_4     9.549   8.918   7.872   7.921   0.54
   ub_einvp_far_4      10.328   9.914   8.960   8.989  sky130_fd_sc_hd__einvp_4     9.549   8.918   7.872   7.921   1.08
   ub_ebufn_close_1     1.964   1.964   1.964   1.964  sky130_fd_sc_hd__ebufn_1     2.804   2.811   3.530   3.351   0.56
   ub_ebufn_far_1       3.024   3.032   3.381   3.275  sky130_fd_sc_hd__ebufn_1     2.804   2.811   3.530   3.351   0.96
   ub_ebufn_close_2     2.771   2.771   2.771   2.771  sky130_fd_sc_hd__ebufn_2     4.449   4.476   5.367   4.984   0.52
   ub_ebufn_far_2       4.695   4.711   5.380   5.174  sky130_fd_sc_hd__ebufn_2     4.449   4.476   5.367   4.984   1.00
   ub_ebufn_close_4     5.178   5.178   5.178   5.178  sky130_fd_sc_hd__ebufn_4     8.402   8.452   9.958   9.324   0.52
   ub_ebufn_far_4       8.967   8.997  10.334   9.922  sky130_fd_sc_hd__ebufn_4     8.402   8.452   9.958   9.324   1.04
   ub_ebufn_close_8     9.990   9.989   9.990   9.990  sky130_fd_sc_hd__ebufn_8    16.401  16.496  19.025  17.902   0.53
   ub_ebufn_far_8      17.514  17.574  20.242  19.424  sky130_fd_sc_hd__ebufn_8    16.401  16.496  19.025  17.902   1.06

The close cells load a bus with 0.52 to 0.68 times the kit cell's capacitance and no dependence on A, since only the off enable device next to Z joins it to its stacks. The far cells, arranged as the kit's cells are, load it with 0.96 to 1.16 times, and their rise value moves with A by up to 2.73 fF (ub_ebufn_far_8).

Stand-in for signoff's three-state arcs
---------------------------------------

signoff's arcs check puts a three-state output's whole index on Z as an external capacitor, so Z's own capacitance counts twice (design review, DR-3). ``umbrellabus standin signoff/umbrellabus.toml --define sample=release`` reruns every arcs item that signoff failed, with the external load of the index less what OpenSTA counts for Z and with the whole index. Of the release variant's 190 failing items of 547 in the run of 2026-12-20, 189 are delays or slews on Z, and 188 of them stand in and are explained: the table lies within 5 percent or 2 ps of the direct run, 4.7 percent at worst, and the whole-index run within the same of signoff's figure. The tables lie 5.1 to 56.1 percent below signoff's figures. The last item is the run of ub_ebufn_close_8 at ss_125C_1v60, which the library leaves out, and the command passes it only because a row that is not a ``tool:`` row lists it. ub_einvn_close_2's enable rise slew at tt_025C_1v80 stands in (table 164.4 ps, direct run 160.4 ps), but its whole-index run gives 186.7 ps against signoff's 173.7 ps. Its row says so, and the command passes it only for that. Each item has its own ``tool:`` row in signoff/pending. The CI sample's 56 items stand in as below, in ps, from ``umbrellabus standin signoff/umbrellabus.toml --define sample=ci`` in ``.ci/run`` on a fresh clone of commit b47e492. The error is that of the table against the direct run at the index less Z's counted capacitance, and the last two figures are the whole-index run and signoff's.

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
   ub_einvp_close_2/ss_125C_1v60/delay/A-Z/fall                   81.45     81.45   -0.0%     97.14     94.80  stands in
   ub_einvp_close_2/ss_125C_1v60/slew/A-Z/fall                    55.72     55.75   -0.1%     74.63     74.37  stands in
   ub_einvp_close_2/ss_125C_1v60/delay/A-Z/rise                  353.93    353.74    0.1%    398.35    393.20  stands in
   ub_einvp_close_2/ss_125C_1v60/slew/A-Z/rise                   173.15    173.14    0.0%    213.64    214.60  stands in
   ub_einvp_close_2/ss_125C_1v60/slew/TE-Z~pos/rise              391.24    391.11    0.0%    435.15    436.20  stands in
   ub_einvp_far_2/ss_125C_1v60/delay/A-Z/fall                     68.17     68.19   -0.0%    103.15    103.10  stands in
   ub_einvp_far_2/ss_125C_1v60/slew/A-Z/fall                      39.19     39.15    0.1%     67.05     67.29  stands in
   ub_einvp_far_2/ss_125C_1v60/delay/A-Z/rise                   1074.72   1074.73   -0.0%   1138.33   1141.00  stands in
   ub_einvp_far_2/ss_125C_1v60/slew/A-Z/rise                     859.31    859.22    0.0%    937.84    941.90  stands in
   ub_einvp_far_2/ss_125C_1v60/delay/TE-Z~pos/fall                50.10     50.05    0.1%     77.84     75.50  stands in
   ub_einvp_far_2/ss_125C_1v60/slew/TE-Z~pos/fall                 28.16     28.15    0.0%     64.40     64.07  stands in
   ub_einvp_far_2/ss_125C_1v60/delay/TE-Z~pos/rise               698.28    698.61   -0.0%    762.14    760.40  stands in
   ub_einvp_far_2/ss_125C_1v60/slew/TE-Z~pos/rise                829.35    829.30    0.0%    916.25    919.70  stands in
   ub_ebufn_close_2/ss_125C_1v60/slew/A-Z/rise                   381.83    381.83    0.0%    425.55    426.90  stands in
   ub_ebufn_close_2/ss_125C_1v60/slew/TE_B-Z~neg/fall            103.00    103.67   -0.7%    121.18    120.80  stands in
   ub_ebufn_close_2/ss_125C_1v60/slew/TE_B-Z~neg/rise            836.91    836.71    0.0%    880.71    882.30  stands in
   ub_ebufn_far_2/ss_125C_1v60/delay/A-Z/fall                    521.14    521.15   -0.0%    549.70    549.60  stands in
   ub_ebufn_far_2/ss_125C_1v60/slew/A-Z/fall                     157.09    157.02    0.0%    190.78    191.20  stands in
   ub_ebufn_far_2/ss_125C_1v60/delay/A-Z/rise                    712.53    712.82   -0.0%    776.62    778.80  stands in
   ub_ebufn_far_2/ss_125C_1v60/slew/A-Z/rise                     787.87    787.85    0.0%    874.81    878.00  stands in
   ub_ebufn_far_2/ss_125C_1v60/slew/TE_B-Z~neg/fall              348.83    348.75    0.0%    383.70    384.40  stands in
   ub_ebufn_far_2/ss_125C_1v60/delay/TE_B-Z~neg/rise             609.13    609.52   -0.1%    673.05    671.70  stands in
   ub_ebufn_far_2/ss_125C_1v60/slew/TE_B-Z~neg/rise              787.92    787.91    0.0%    874.84    878.30  stands in
   ub_einvn_close_1/tt_025C_1v80/delay/A-Z/fall                  165.29    164.62    0.4%    200.28    198.30  stands in
   ub_einvn_close_1/tt_025C_1v80/slew/A-Z/fall                   156.94    157.54   -0.4%    179.44    180.00  stands in
   ub_einvn_close_1/tt_025C_1v80/slew/TE_B-Z~neg/rise            371.96    371.42    0.1%    414.65    413.90  stands in
   ub_einvn_far_1/tt_025C_1v80/delay/A-Z/fall                    201.27    201.42   -0.1%    219.97    220.00  stands in
   ub_einvn_far_1/tt_025C_1v80/slew/A-Z/fall                     256.51    256.49    0.0%    281.64    281.90  stands in
   ub_einvn_far_1/tt_025C_1v80/delay/A-Z/rise                    567.15    567.20   -0.0%    620.58    621.50  stands in
   ub_einvn_far_1/tt_025C_1v80/slew/A-Z/rise                     722.77    722.73    0.0%    796.12    797.10  stands in
   ub_einvp_close_2/tt_025C_1v80/delay/A-Z/fall                   55.94     55.64    0.5%     64.10     63.16  stands in
   ub_einvp_close_2/tt_025C_1v80/slew/A-Z/fall                    52.89     52.82    0.1%     63.54     63.41  stands in
   ub_einvp_close_2/tt_025C_1v80/slew/TE-Z~pos/rise              167.01    166.70    0.2%    198.10    197.40  stands in
   ub_einvp_far_2/tt_025C_1v80/delay/A-Z/fall                     57.96     57.97   -0.0%     80.45     80.40  stands in
   ub_einvp_far_2/tt_025C_1v80/slew/A-Z/fall                      40.86     40.83    0.1%     57.64     57.79  stands in
   ub_einvp_far_2/tt_025C_1v80/delay/A-Z/rise                    240.03    240.02    0.0%    285.56    285.60  stands in
   ub_einvp_far_2/tt_025C_1v80/slew/A-Z/rise                     247.07    247.02    0.0%    308.74    309.20  stands in
   ub_einvp_far_2/tt_025C_1v80/delay/TE-Z~pos/fall                69.36     68.67    1.0%     93.28     91.48  stands in
   ub_einvp_far_2/tt_025C_1v80/slew/TE-Z~pos/fall                 47.82     48.19   -0.8%     66.61     67.74  stands in
   ub_einvp_far_2/tt_025C_1v80/delay/TE-Z~pos/rise               292.94    292.24    0.2%    336.80    333.40  stands in
   ub_einvp_far_2/tt_025C_1v80/slew/TE-Z~pos/rise                247.24    247.20    0.0%    308.80    309.20  stands in
   ub_ebufn_close_2/tt_025C_1v80/slew/A-Z/fall                   110.49    110.53   -0.0%    120.98    121.30  stands in
   ub_ebufn_close_2/tt_025C_1v80/slew/TE_B-Z~neg/fall             61.84     62.55   -1.1%     72.24     71.81  stands in
   ub_ebufn_far_2/tt_025C_1v80/delay/TE_B-Z~neg/rise              64.25     63.71    0.8%    109.69    107.30  stands in
   ub_ebufn_far_2/tt_025C_1v80/slew/TE_B-Z~neg/rise               49.42     49.42    0.0%    110.71    110.80  stands in

