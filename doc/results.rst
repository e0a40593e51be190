Results of the kit sample
=========================

The figures below come from one run of ``.ci/run`` on 2026-12-19 on two cores, which ran ``make kit`` and ``make test``. The cells are sky130_fd_sc_hd__einvn_1 and sky130_fd_sc_hd__einvp_2 at tt_025C_1v80, characterised from the netlists that ``signoff extract signoff/kitcheck.toml`` wrote with ``parasitics = "c"``.

Sign-off
--------

``signoff run signoff/kitcheck.toml`` ends in ``SIGNOFF OPEN``. The liberty, logic and reference checks pass. The arcs check passes 19 of 44 items, among them every capacitance, leakage and energy item, and the 25 others are delay and slew items on Z that stand on signoff/pending as 'tool:' rows, because signoff loads Z with the whole index as an external capacitor.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - median error against the kit's tables, both cells, 616 entries
     - 8.60 percent
     - 10 percent
   * - median error of sky130_fd_sc_hd__einvn_1 alone
     - 6.38 percent
     - none of its own
   * - median error of sky130_fd_sc_hd__einvp_2 alone
     - 13.6 percent
     - none of its own

The limit applies to the corner's median over all cells, which signoff reports. The per-cell medians come from signoff's own comparison table, ``build/signoff/kitcheck/models/reference.tt_025C_1v80.csv``. einvp_2 lies further from its shipped tables on its falling edges, whose tables have medians of 14 to 16 percent, and its rising edges have medians of 4.9 to 10.5 percent. At the largest shared loads its falling delays still lie 8 to 12 percent below the shipped values, where Z's own capacitance no longer matters.

Stand-in runs
-------------

``umbrellabus standin signoff/kitcheck.toml`` simulated each of the 25 items twice with the project's direct runs.

.. list-table::
   :header-rows: 1

   * - comparison
     - worst case
     - limit
   * - table against the direct run with the index minus Z's capacitance as external load
     - 2.6 percent, einvp_2 slew TE to Z fall between grid points
     - 5 percent or 2 ps
   * - direct run with the whole index as external load against signoff's ngspice figure
     - 2.5 percent, einvp_2 delay TE to Z fall between grid points
     - 5 percent or 2 ps

Every item stands in, and every miss is reproduced by loading Z with the whole index.

Capacitance and leakage
-----------------------

The biases are those that the method document states.

.. list-table::
   :header-rows: 1

   * - cell
     - A (fF)
     - enable pin (fF)
     - Z, A low (fF, rise and fall)
     - Z, A high (fF, rise and fall)
   * - einvn_1
     - 1.695
     - 3.157
     - 3.218 and 3.062
     - 2.647 and 2.655
   * - einvp_2
     - 3.164
     - 3.877
     - 4.947 and 4.590
     - 4.047 and 4.077

Leakage of einvn_1 runs from 0.27 pW (enabled, A low) to 5.3 pW (disabled, A high), and of einvp_2 from 0.32 pW to 8.0 pW.

Second simulations
------------------

Hand-built decks in ``tests/test_handbuilt.py`` and ``tests/test_offstate.py``, written apart from the characteriser and measured in numpy, check one point of each kind of figure on einvn_1.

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
