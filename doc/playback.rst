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
   * - ``umbrellabus playback --sample ci --designs m1_200_ub_einvn_close_1_x8``
     - the parked-capacitance fault of ``signoff/straps.toml``
     - build/checks/playback_ci_designs.txt

The run fails on any figure past its bound, on a view that cannot be built, timed or played back, on a design whose cell the corner's library lacks unless a pending row lists it, and on the step check. The playback is not yet a stage of ``.ci/run`` and not yet part of ``make drawn``, since its run on the CI sample misses (pending row ``spec:playback``). No release run has been made.

CI sample
---------

The figures below come from ``umbrellabus playback --sample ci`` at commit 864705b, on the build of ``.ci/run`` at commit bfcb3f7 with the receiver's Liberty of ``make receiver`` at commit ebf4121. It timed 48 views, the four CI designs at both corners, drivers 1 and N, both parked levels and both edges, at the driver's fastest and middle slew, and compared 672 figures. 90 of them missed. The run took 76 s on four cores.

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
     - 14
     - +87.28 ps against -3.03 ps
     - m2_2000_ub_einvn_far_1_x8 d8, A high, rise, 202.4 ps
   * - tt_025C_1v80
     - receiver_slew
     - 48
     - 14
     - +27.36 percent, +19.85 ps
     - m2_2000_ub_einvn_far_1_x8 d1, A low, rise, 202.4 ps
   * - tt_025C_1v80
     - arrival
     - 48
     - 0
     - +6.83 percent, +209.47 ps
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
     - 24
     - +93.96 percent, +350.02 ps
     - m2_2000_ub_einvn_far_1_x8 d1, A low, rise, 10 ps
   * - ss_125C_1v60
     - receiver_slew
     - 48
     - 28
     - +41.08 percent, +44.16 ps
     - m2_2000_ub_einvn_far_1_x8 d1, A high, rise, 10 ps
   * - ss_125C_1v60
     - arrival
     - 48
     - 4
     - +11.58 percent, +529.58 ps
     - m2_2000_ub_einvn_far_1_x8 d8, A low, rise, 10 ps

The driver's arcs and the slew at the receiver's pin pass everywhere. The receiver's arcs miss where the slew at its pin lies past the last slew index of its Liberty, 1.5 ns, which every rising edge of m2_2000 does and every edge at ss_125C_1v60 on m2_2000_ub_einvn_far_1_x8, so report_dcalc extrapolates (design review R8-2). At tt_025C_1v80 the rising receiver delay on m2_2000 lies near 0, where a straight ramp of the same slew misreads it (R8-3). The receiver's slew also misses by just past 2 ps on m1_200_ub_einvn_close_1_x1 at tt_025C_1v80, 17.40 ps against 19.52 ps, with X unloaded below the first load index of 0.5 fF. The wire delay misses from the far driver of m2_2000_ub_einvn_far_1_x8 with parked A high (R8-4).

Step
----

The deck of m2_2000_ub_einvn_far_1_x8 at tt_025C_1v80, driver 1, parked A low, Z rise and the fastest slew, played back at a largest step of 5 ps and of 1.25 ps, moved the driver's delay by 0.160 ps, the arrival by 0.174 ps, the receiver's slew by 0.101 ps and every other figure by less than 0.04 ps, each within a tenth of its arc's bound.

Delay calculators
-----------------

The same 48 views timed with each calculator that ``set_delay_calculator`` accepts, worst error in percent against the same playback.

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
     - +11.58
   * - dmp_ceff_two_pole
     - +4.64
     - -3.02
     - -5.73
     - -4.94
     - +11.58
   * - lumped_cap
     - +18.33
     - -5.87
     - -100.00
     - -7.73
     - +14.00
   * - arnoldi
     - no figure: report_dcalc gives 481.892 ps for the driver where report_checks carries 479.759 ps
     -
     -
     -
     -
   * - prima
     - no figure: report_dcalc gives 481.892 ps for the driver where report_checks carries 480.177 ps
     -
     -
     -
     -
   * - ccs_ceff
     - no figure: OpenSTA ends with a segmentation fault
     -
     -
     -
     -
   * - unit
     - no figure: 1 ns on every arc and a slew of 0
     -
     -
     -
     -

Second simulation
-----------------

``umbrellabus.sta.flat.check`` plays back m1_200_ub_einvn_close_1_x8 at tt_025C_1v80, driver 1, parked A low, at the fastest slew, once as the assembled playback on the nominal SPEF and once on the project's own flat extraction of the whole design with every driver's transistors and Magic's network, with write_path_spice's source on A1 and the same transient. The flat deck probes the mean of the receiver's gate nodes, and the playback the receiver's pin, which holds its gates. Each figure is to agree within 1 percent or 0.5 ps. On the CI build of commit bfcb3f7 it gave these figures, both sides from ngspice.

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

Each path timed again in the whole strap design, every driver in and the parked ones held by set_case_analysis, less the view, largest difference per design and corner. It is a finding, not a gate.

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
     - +0.08 ps
     - +0.08 ps
   * - m2_2000_ub_einvn_far_1_x1
     - tt_025C_1v80
     - +6.76 ps
     - +1.10 ps
     - +7.92 ps
   * - m2_2000_ub_einvn_far_1_x8
     - tt_025C_1v80
     - +114.36 ps, 2.56 percent
     - +14.28 ps
     - +41.68 ps, 1.19 percent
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
     - +0.18 ps
     - +6.46 ps
   * - m2_2000_ub_einvn_far_1_x8
     - ss_125C_1v60
     - +161.44 ps, 2.66 percent
     - +20.43 ps
     - +70.89 ps, 1.38 percent

On the eight-driver strap of m2_2000 the whole design takes the receiver's slew from the worst driver on the net, as the first finding of OpenSTA on a bus of several drivers says.
