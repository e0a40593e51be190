A to Z playback
===============

``umbrellabus playback`` times every strap driver's path from its A port to the receiver's X in a view of its own with OpenSTA, plays write_path_spice's deck of that path back in ngspice with the parked drivers' extracted netlists on the bus, and compares each arc. The view, the deck and the bounds are stated in the characterisation method (Timing through OpenSTA). The code lives in ``src/umbrellabus/sta``.

Running
-------

.. list-table::
   :header-rows: 1

   * - command
     - run by
     - writes
   * - ``umbrellabus playback --sample ci``
     - ``make playback SET=drawn-ci``
     - build/checks/playback_ci.txt and .json, and build/playback/VIEW with each view's files, OpenSTA logs and decks
   * - ``umbrellabus playback --sample release``
     - ``make playback SET=drawn``
     - build/checks/playback_release.txt and .json
   * - ``umbrellabus playback --sample release --cut``
     - by hand
     - build/checks/playback_release.txt and .json, for drivers 1 and N and the parked levels that the cut keeps
   * - ``umbrellabus playback --sample ci --designs m1_200_ub_einvn_close_1_x8 --corners tt_025C_1v80``
     - the parked-capacitance fault of ``signoff/straps.toml``
     - build/checks/playback_ci_designs_corners.txt

The run fails on any figure past its bound, on a view that cannot be built, timed or played back, on a design whose cell the corner's library lacks unless a pending row lists it, and on the step check. The playback is not yet a stage of ``.ci/run`` and not yet part of ``make drawn``, since its run on the CI sample misses (pending row ``spec:playback``). The release set has been played back with the cut only.

CI sample
---------

The figures below come from ``umbrellabus playback --sample ci`` at commit a093c9b, on the build of ``.ci/run`` at commit bfcb3f7 with the receiver's Liberty of ``make receiver RELEASE=yes`` at the same commit. It timed 48 views, the four CI designs at both corners, drivers 1 and N, both parked levels and both edges, at the driver's fastest and middle slew, and compared 672 figures. 38 of them missed. The run took 41 s on six cores.

.. list-table:: Worst error per arc, OpenSTA less the playback
   :header-rows: 1

   * - corner
     - arc
     - figures
     - missed
     - worst
     - where
   * - tt_025C_1v80
     - driver_delay
     - 48
     - 0
     - +4.60 percent, +138.20 ps
     - m2_2000_ub_einvn_far_1_x8 d1, A low, rise, 10 ps
   * - tt_025C_1v80
     - driver_slew
     - 48
     - 0
     - -3.02 percent, -50.32 ps
     - m2_2000_ub_einvn_far_1_x8 d1, A high, fall, 202.4 ps
   * - tt_025C_1v80
     - wire_delay
     - 48
     - 4
     - -8.60 percent, -22.82 ps
     - m2_2000_ub_einvn_far_1_x8 d1, A high, fall, 10 ps
   * - tt_025C_1v80
     - receiver_input_slew
     - 48
     - 0
     - -1.88 percent, -30.80 ps
     - m2_2000_ub_einvn_far_1_x8 d8, A high, fall, 202.4 ps
   * - tt_025C_1v80
     - receiver_delay
     - 48
     - 12
     - -18.78 ps against +4.74 ps
     - m2_2000_ub_einvn_far_1_x8 d8, A low, rise, 202.4 ps
   * - tt_025C_1v80
     - receiver_slew
     - 48
     - 8
     - +6.31 percent, +4.53 ps
     - m2_2000_ub_einvn_far_1_x8 d8, A low, rise, 10 ps
   * - tt_025C_1v80
     - arrival
     - 48
     - 0
     - +3.49 percent, +107.20 ps
     - m2_2000_ub_einvn_far_1_x8 d8, A low, rise, 10 ps
   * - ss_125C_1v60
     - driver_delay
     - 48
     - 0
     - +4.64 percent, +191.55 ps
     - m2_2000_ub_einvn_far_1_x8 d1, A low, rise, 10 ps
   * - ss_125C_1v60
     - driver_slew
     - 48
     - 0
     - -2.09 percent, -58.22 ps
     - m2_2000_ub_einvn_far_1_x8 d1, A high, fall, 282.3 ps
   * - ss_125C_1v60
     - wire_delay
     - 48
     - 2
     - -5.73 percent, -19.59 ps
     - m2_2000_ub_einvn_far_1_x8 d1, A high, fall, 10 ps
   * - ss_125C_1v60
     - receiver_input_slew
     - 48
     - 0
     - -1.39 percent, -11.52 ps
     - m1_200_ub_einvn_close_1_x1 d1, A low, rise, 10 ps
   * - ss_125C_1v60
     - receiver_delay
     - 48
     - 0
     - -3.53 percent, -8.72 ps
     - m1_200_ub_einvn_close_1_x1 d1, A low, fall, 10 ps
   * - ss_125C_1v60
     - receiver_slew
     - 48
     - 12
     - -10.21 percent, -3.03 ps
     - m1_200_ub_einvn_close_1_x1 d1, A low, fall, 122.5 ps
   * - ss_125C_1v60
     - arrival
     - 48
     - 0
     - +3.88 percent, +177.66 ps
     - m2_2000_ub_einvn_far_1_x8 d8, A low, rise, 10 ps

The driver's arcs, the slew at the receiver's pin and the arrival at X pass everywhere. The misses fall in three classes. The slew at X reads 2.1 to 3.0 ps fast on falling inputs of 0.2 to 0.6 ns at the receiver, whose tables take a ramp where the bus arrives with a tail (design review R8-3). On the rising inputs of 4.5 to 4.6 ns that m2_2000_ub_einvn_far_1_x8 gives the receiver at tt_025C_1v80 its delay lies near 0 in the playback and reads 12.6 to 23.5 ps off, and on m2_2000_ub_einvn_far_1_x1 9.3 ps against 24.9 ps (R8-3). The wire delay from the far driver of m2_2000_ub_einvn_far_1_x8 with parked A high reads 5.3 to 8.6 percent fast (R8-4).

A first run with the receiver's kit-sized index, ending at a slew of 1.5 ns and a load of 0.5 fF, missed 90 of the 672 figures, the receiver's rising delay on m2_2000_ub_einvn_far_1_x8 at ss_125C_1v60 by 94 percent (R8-2).

Release set with the cut
------------------------

``umbrellabus playback --sample release --cut`` at commit bd1241e, on a build of the release library, its 240 strap designs and the receiver of ``make receiver`` at the same commit, played back drivers 1 and N of the 238 designs in the strap set at both corners, both parked levels only where the cut keeps them. The twelve designs of ub_ebufn_close_8 at ss_125C_1v60, which the library of that corner lacks, are listed on signoff/pending. It compared 34608 figures in 1762 s on six cores, 167 core-minutes, and 5775 of them missed. No design passed whole.

.. list-table:: Missed figures by arrangement and parked level of A
   :header-rows: 1

   * - arrangement
     - level
     - driver_delay
     - wire_delay
     - receiver arcs
     - arrival
   * - close
     - low
     - 9 of 882
     - 106 of 882
     - 431 of 1764
     - 0 of 882
   * - close
     - high
     - 0 of 702
     - 72 of 702
     - 320 of 1404
     - 0 of 702
   * - far
     - low
     - 599 of 1680
     - 264 of 1680
     - 969 of 3360
     - 142 of 1680
   * - far
     - high
     - 634 of 1680
     - 288 of 1680
     - 1020 of 3360
     - 107 of 1680

The receiver arcs are the receiver's delay and its slew at X. Behind a far driver the error of the driver's delay grows with the parked drivers on the strap, as the table below gives for every far design. OpenSTA reads the parked far drivers' Z capacitance, the written bound of charge over the whole swing on a 10 ns ramp, as a heavier load than the parked netlists present to a bus edge (design review R8-8). Behind a close driver the driver's delay misses 9 times in 1584, worst 5.85 percent fast on m2_2000_ub_einvn_close_4_x1.

.. list-table:: driver_delay behind far drivers, OpenSTA less the playback
   :header-rows: 1

   * - drivers on the strap
     - figures
     - missed
     - mean error
     - largest error
   * - 1
     - 480
     - 4
     - +0.98 percent
     - +7.60 percent
   * - 2
     - 960
     - 130
     - +1.74 percent
     - +13.43 percent
   * - 4
     - 960
     - 400
     - +3.35 percent
     - +29.17 percent
   * - 8
     - 960
     - 699
     - +5.60 percent
     - +47.25 percent, m1_200_ub_ebufn_far_8_x8 d1, A high, Z rise

Step
----

In the run at commit a093c9b, the deck of m2_2000_ub_einvn_far_1_x8 at tt_025C_1v80, driver 1, parked A low, Z rise and the fastest slew, played back at a largest step of 5 ps and of 1.25 ps, moved the driver's delay by 0.160 ps, the arrival by 0.174 ps, the receiver's slew by 0.101 ps and every other figure by less than 0.04 ps, each within a tenth of its arc's bound.

Delay calculators
-----------------

The same 48 views timed with each calculator that ``set_delay_calculator`` accepts, worst error in percent against the same playback, in the run at commit a093c9b.

.. list-table::
   :header-rows: 1

   * - calculator
     - driver_delay
     - driver_slew
     - wire_delay
     - receiver_input_slew
     - arrival
   * - dmp_ceff_elmore, the flow's
     - +4.64
     - -3.02
     - -8.60
     - -1.88
     - +3.88
   * - dmp_ceff_two_pole
     - +4.64
     - -3.02
     - -5.73
     - -4.94
     - +3.88
   * - lumped_cap
     - +18.33
     - -5.87
     - -100.00
     - -7.73
     - +8.24
   * - arnoldi
     - no figure, since report_dcalc gives 481.892 ps for the driver where report_checks carries 479.759 ps
     -
     -
     -
     -
   * - prima
     - no figure, since report_dcalc gives 481.892 ps for the driver where report_checks carries 480.177 ps
     -
     -
     -
     -
   * - ccs_ceff
     - no figure, since OpenSTA ends with a segmentation fault
     -
     -
     -
     -
   * - unit
     - no figure, since it gives 1 ns on every arc and a slew of 0
     -
     -
     -
     -

Second simulation
-----------------

``umbrellabus.sta.flat.check`` plays back m1_200_ub_einvn_close_1_x8 at tt_025C_1v80, driver 1, parked A low, at the fastest slew, once as the assembled playback on the nominal SPEF and once on the project's own flat extraction of the whole design with every driver's transistors and Magic's network, with write_path_spice's source on A1 and the same transient. The flat deck probes the mean of the receiver's gate nodes, and the playback the receiver's pin, which holds its gates. Each figure is to agree within 1 percent or 0.5 ps. At commit 8722bd5, on the CI build of commit bfcb3f7, it gave these figures, both sides from ngspice.

.. list-table::
   :header-rows: 1

   * - edge
     - figure
     - playback, ps
     - flat, ps
     - error
   * - rise
     - delay to the receiver's input
     - 723.752
     - 727.298
     - -0.488 percent
   * - rise
     - slew at the receiver's input
     - 944.640
     - 949.294
     - -0.490 percent
   * - rise
     - receiver delay
     - 131.046
     - 138.835
     - -5.610 percent, missed
   * - rise
     - slew at X
     - 35.286
     - 37.484
     - -5.864 percent, missed
   * - rise
     - arrival
     - 854.798
     - 866.133
     - -1.309 percent, missed
   * - fall
     - delay to the receiver's input
     - 270.384
     - 272.630
     - -0.824 percent
   * - fall
     - slew at the receiver's input
     - 336.316
     - 338.032
     - -0.508 percent
   * - fall
     - receiver delay
     - 186.645
     - 193.178
     - -3.382 percent, missed
   * - fall
     - slew at X
     - 22.634
     - 23.791
     - -4.862 percent, missed
   * - fall
     - arrival
     - 457.029
     - 465.808
     - -1.885 percent, missed

The figures at X miss because the receiver in Magic's whole-design extraction carries about 0.48 fF on X where its own extraction holds 0.36 fF. With the flat deck's receiver replaced by its own extraction, in a trial not committed, the figures at X came within 1 percent and the fall delay to the receiver's input moved to 1.23 percent. The miss stands on signoff/pending. ``tests/test_sta_flat.py`` plants a parked driver counted twice, which moves the delay to the receiver's input by 3.8 percent on the rise and 3.3 percent on the fall, a stub left in and an edge swapped, and each is caught.

Whole design beside the view
----------------------------

Each path timed again in the whole strap design, every driver in and the parked ones held by set_case_analysis, less the view, largest difference per design and corner, in the run at commit a093c9b. It is a finding, not a gate.

.. list-table::
   :header-rows: 1

   * - design
     - corner
     - slew at the receiver's pin
     - receiver delay
     - arrival
   * - m1_200_ub_einvn_close_1_x1
     - tt_025C_1v80
     - +0.18 ps
     - +0.06 ps
     - +0.07 ps
   * - m1_200_ub_einvn_close_1_x8
     - tt_025C_1v80
     - +0.45 ps
     - +0.07 ps
     - +0.08 ps
   * - m2_2000_ub_einvn_far_1_x1
     - tt_025C_1v80
     - +6.76 ps
     - +1.10 ps
     - +7.92 ps
   * - m2_2000_ub_einvn_far_1_x8
     - tt_025C_1v80
     - +114.36 ps, 2.56 percent
     - +12.49 ps
     - +39.27 ps, 1.15 percent
   * - m1_200_ub_einvn_close_1_x1
     - ss_125C_1v60
     - +0.00 ps
     - +0.00 ps
     - +0.01 ps
   * - m1_200_ub_einvn_close_1_x8
     - ss_125C_1v60
     - +1.46 ps
     - +0.28 ps
     - +0.28 ps
   * - m2_2000_ub_einvn_far_1_x1
     - ss_125C_1v60
     - +0.90 ps
     - +0.12 ps
     - +6.40 ps
   * - m2_2000_ub_einvn_far_1_x8
     - ss_125C_1v60
     - +161.44 ps, 2.66 percent
     - +13.62 ps
     - +62.49 ps, 1.26 percent

On the eight-driver strap of m2_2000 the whole design takes the receiver's slew from the worst driver on the net, as the first finding of OpenSTA on a bus of several drivers says.
