Bus straps
==========

A strap design is one bus strap with one to eight drivers of the drawn library on it and the kit's sky130_fd_sc_hd__buf_1 as its receiver. ``umbrellabus straps`` lays each design out in Magic, ``signoff/straps.toml`` judges it as a block, and ``umbrellabus strap-spef`` cuts its bus net out of Magic's flat RC extraction and writes it as SPEF. It writes the cut network as Magic gives it, and then the network with its long wire divided into pieces, once at Magic's nominal values and once for each corner temperature with the kit's resistor laws. ``umbrellabus check-division`` holds each divided network to one divided twice as finely, ``umbrellabus check-spef`` drives the cut network in ngspice against the flat extractions, ``umbrellabus check-straps`` holds each strap to its drawing and to the kit's resistor models, and ``umbrellabus strap-sta`` reads each design into OpenSTA. ``umbrellabus reduce`` then reduces each bus net, as the net reduction document describes. The code lives in ``src/umbrellabus/straps``.

Design
------

.. list-table::
   :header-rows: 1

   * - strap
     - layer
     - length
     - width
   * - m1_200
     - met1
     - 200 um
     - 0.14 um
   * - m2_500
     - met2
     - 500 um
     - 0.14 um
   * - m2_2000
     - met2
     - 2000 um
     - 0.14 um

A design is named STRAP_CELL_xN, for example m2_2000_ub_einvn_far_1_x8, with N of 1, 2, 4 or 8. The release set is every drawn cell on every strap at every count, 240 designs. CI takes four of them, ub_einvn_close_1 at one and eight drivers on m1_200 and ub_einvn_far_1 at one and eight drivers on m2_2000.

The drivers and the receiver stand in one row of the unithd site. Driver 1 sits at the near end and the drivers follow at the strap's length divided by N, so that their via stacks lie exactly that far apart. Each driver has the kit's tap cell on its left. The ebufn_8 cells, 18.40 um wide as ``umbrellabus draw`` wrote them on 2026-12-24, have a second tap on their right, since LU.2 holds n diffusion within 15 um of a p tap. The receiver stands at the far end with its own tap. The met1 rails run the whole row, over the gaps between the cells too.

The strap runs above the row on a track of its own. Its near edge lies 0.50 um above the outer edge of the VPWR rail, so its centre line is 3.53 um above the row's origin and it stays clear of every cell's outline. Its length is measured between the centres of driver 1's via stack and the receiver's, and the metal runs half a via further at each end. Each driver's Z reaches it through a via1 on the middle of Z's widest met1 track, moved along the track where another net's met1 would stand closer than 0.14 um to the via's met1 landing, and a 0.14 um met2 stub up to the strap. On m1_200 a second via1 at the top of the stub lands on the strap. The receiver's A is reached by an mcon and a via1 on its li1 pin and the same stub. The strap carries the label ``bus``.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - on
   * - A1 to AN
     - input
     - driver K's A
   * - TE_B1 to TE_BN, or TE1 to TEN for einvp
     - input
     - driver K's enable
   * - X
     - output
     - the receiver's X
   * - VGND, VPWR
     - inout
     - the rails

Each port is labelled on its cell's own pin shape in the top cell, so its net has no wiring outside the cell.

Normal operation
----------------

.. list-table::
   :header-rows: 1

   * - command
     - does
     - writes
   * - ``umbrellabus straps --sample ci``
     - one Magic script per design from ``layout/strap.tcl``, run in batch with Magic's full rules, the tap rules included
     - build/straps/gds, lef, spice (the schematic, instantiating the cells' own subcircuits) and verilog (DESIGN.netlist.v, and DESIGN.v with the driver's model and a buffer model of the receiver)
   * - ``umbrellabus strap-spef --sample ci``
     - Magic's flat RC extraction from ``layout/strap_rc.tcl``, the cut at the cells' outlines, the division of the wire, and the kit's resistor laws at each corner temperature
     - build/straps/rc/DESIGN, build/straps/spef/DESIGN_cut.spef, the divided DESIGN_nominal.spef and one divided SPEF a temperature, DESIGN_025C.spef and DESIGN_125C.spef (with ``--sample release`` also DESIGN_n40C.spef and DESIGN_150C_extrapolated.spef)
   * - ``signoff extract signoff/straps.toml -D sample=ci``
     - signoff's flat extraction of every design
     - build/extracted/DESIGN.spice
   * - ``umbrellabus strap-config --sample release``
     - runs driver 1 and driver N of each design at ss_125C_1v60, in a release run only
     - signoff/straps.release.toml (and straps.ci.toml with ``--sample ci``), generated and committed
   * - ``signoff run signoff/straps.toml -D sample=ci``
     - signoff's drawn and logic checks of every design
     - build/signoff/straps-ci/report.json
   * - ``umbrellabus piece-rule``
     - derives the piece rule's figures from the release library and uniform lines in ngspice, in a release run only
     - build/checks/piece_rule.txt
   * - ``umbrellabus check-division --sample ci``
     - each divided network in ngspice against the same network divided twice as finely, and one design against a ladder of its drawn geometry
     - build/checks/strap_division_ci.json and .txt
   * - ``umbrellabus check-spef --sample ci``
     - the cut network in ngspice against both flat extractions at every driver, and each step against the settling at ss_125C_1v60
     - build/checks/straps_ci.json and .txt
   * - ``umbrellabus check-stacks --sample ci``
     - eight drivers' wire capacitance against one driver's
     - build/checks/strap_stacks_ci.txt
   * - ``umbrellabus check-straps --sample ci``
     - each strap's resistance against the kit's resistor models in ngspice, its own shapes' capacitance against the technology LEF, and the far end's Elmore delay
     - build/checks/strap_geometry_ci.json and .txt
   * - ``umbrellabus strap-sta --sample ci``
     - OpenSTA reads each design with its SPEF of 25 C and counts the least load on the bus
     - build/checks/strap_annotation_ci.txt and the logs in build/straps/sta

``make straps``, ``make signoff-straps`` and ``make check-straps`` run these for the sample that ``SET`` names, ``drawn-ci`` for CI's and ``drawn`` for the release set, and ``make drawn`` runs them on the release set with ``make piece-rule`` and ``make strap-config``.

The SPEF network
----------------

Magic's resistance extraction needs device terminals to start from, so the strap stage extracts each design flat with its cells (``layout/strap_rc.tcl``, ``extresist`` at a threshold of 0 and a tolerance of 1e-6) and reads the result from Magic's own files. The ``.res.ext`` file gives every node's position and weight and every resistor, and the ``.ext`` file gives each net's capacitance to the substrate and to every other net. ``ext2spice``'s netlist is read only for capacitors that Magic marks floating, because it names the labels of the cells' pins after their net and so joins the middle of the strap to the pins (design review S-3).

The cut keeps every resistor of the bus net whose two ends lie outside all cell outlines. A node inside a driver's or the receiver's outline that a kept resistor reaches is where the wiring enters that cell, and it becomes the node of that instance's pin, d1:Z or r:A as the design's Verilog names them. Nodes deeper inside, and the resistors among them, are the cell's own and are dropped. The bus net's capacitance to the substrate and to the rails, less the capacitance of the cells' own Z and A pins to their rails and wells in the cells' own extracted netlists, is spread over the kept nodes in proportion to Magic's node weights (design review S-4). Couplings to nets that exist only inside the cells, such as a driver's A, are the cells' own. The stage stops on a net that Magic did not extract, a capacitor marked floating, a pin whose cell no wiring enters, and a cells' share larger than the net's capacitance.

The SPEF writer writes the bus net as a ``*D_NET`` with ``*CONN``, ``*CAP`` and ``*RES``, in fF and ohm, the internal nodes numbered ``bus:1`` onwards in order of their positions, which it writes with them. The cut network goes to DESIGN_cut.spef at Magic's nominal values. Every port net follows as a net of no wiring, a zero resistor from the port to its cell's pin, so that OpenSTA finds every net of the design annotated. The SPEF reader is written apart from the writer. It keeps each node's position and refuses a node that is neither a pin nor one of the net's numbered nodes, a node that no resistor path joins to the pins, a pin or a net that the design does not have or lacks, a coupling capacitor, a net whose total differs from its capacitors, and any line that it cannot read.

Corner temperatures
-------------------

Magic extracts at the kit's nominal sheet values, with no etch bias and no temperature. The strap stage therefore writes one more SPEF a corner temperature, 25 and 125 C for CI and -40, 25, 125 and 150 C for the release set, in which each resistor carries the kit's resistor laws. The capacitors are those of the nominal file, since the kit's capacitance models have no temperature coefficients. The file name and the design flow line state the temperature, and the 150 C file is named and marked as extrapolated, since 150 C lies beyond the device models' range.

.. code-block:: text

   *DESIGN_FLOW "NETLIST_TYPE_VERILOG" "TEMPERATURE 125"

Every stage reads its SPEF through the reader with the temperature that it expects, and the reader refuses a file that states another temperature, none, two, or an extrapolation that does not match the temperature. ``umbrellabus strap-sta`` at tt_025C_1v80 reads the 25 C file, ``umbrellabus check-straps`` and ``umbrellabus check-division`` each temperature's file, ``umbrellabus check-stacks`` the nominal file, and ``umbrellabus check-spef`` and ``umbrellabus strap-config`` the cut file, which is what the flat extractions hold.

The laws are read from the model files that the kit's combined library includes in its tt, ss and ff sections (``src/umbrellabus/straps/laws.py``). The three sections must give the same laws, or one network a temperature could not serve them all.

.. list-table::
   :header-rows: 1

   * - Magic layer
     - kit model
     - law at temperature T
   * - metal1, metal2
     - ``sky130_fd_pr__res_generic_m1``, ``_m2``
     - rsh L / (W - 0.039 um) (1 + tc1 (T - 27) + tc2 (T - 27)^2)
   * - locali
     - ``sky130_fd_pr__res_generic_l1``
     - the same form with its own width change
   * - via1
     - ``mrcvia``
     - res (1 + tc1 (T - 27) + tc2 (T - 27)^2) a cut
   * - mcon
     - ``mrcl1``
     - the same form

ngspice evaluates the cards about its nominal 27 C and ignores their ``tref`` of 30 C, and the laws follow ngspice. A card's ``tnom`` would be read, as ngspice reads it. The kit's ``.option scale=1.0u`` makes an instance's width and length micrometres while the card's ``dw`` stays in metres, which is where the 0.039 um come from. The metal cards give a sheet resistance of 0.124 ohm where Magic uses 0.125.

Magic lumps a resistor across layers. On m1_200 with one driver the resistor from d1:Z to the middle of the strap holds driver 1's via1, its met2 stub, the via1 onto the strap and 100 um of metal1. The stage divides each resistor of the cut network along the drawn path between its two ends (``src/umbrellabus/straps/layers.py``). A pin stands at the foot of its via stack, which holds the via1, the stub to the strap's centre line and for the receiver the mcon. Any other node lies on the strap. Each piece is valued with Magic's sheet and contact resistances as the technology LEF states them, and on a metal1 strap the via onto the strap is counted at most once for each via column that the resistor touches, as its value decides. The sum must come within 1 percent and 0.5 ohm of Magic's value, or the stage stops. Each piece then takes its share of Magic's value and is scaled by its layer's law over Magic's value. Every one of the 240 designs divided within those bounds in ``umbrellabus strap-spef --sample release`` on 2026-12-24.

One met2 segment and one via1 by hand, from the cards.

.. list-table::
   :header-rows: 1

   * - piece
     - 25 C
     - 125 C
   * - 2000 um of 0.14 um met2, 0.124 x 2000 / 0.101 = 2455.4 ohm at 27 C, tc1 3.161e-3, tc2 -7.272e-7
     - 2439.9 ohm
     - 3198.9 ohm
   * - one via1, 4.5 ohm at 27 C, tc1 1.081e-3, tc2 -1.903e-7
     - 4.4903 ohm
     - 4.9685 ohm

Magic's 0.125 ohm a square gives 1785.7 ohm for the same met2, so the nominal network understates the wire's resistance by 27 percent at 25 C and by 44 percent at 125 C.

Wire pieces
-----------

Magic's resistance extraction puts a node only where the wiring branches. On m2_2000_ub_einvn_far_1_x1 the cut network of ``umbrellabus strap-spef --sample release`` on 2026-12-24 holds the 2000 um strap as two resistors with 44.4, 89.3 and 43.7 fF at d1:Z, the middle and r:A, which holds the far end but not the driver's pin. ``umbrellabus piece-rule`` on 2026-12-24 ran a uniform line of that network's totals at 25 C, 2462.667 ohm and 177.510 fF with the receiver's A, 2.103 fF, at its far end, once in 64 pieces and once in two as Magic cuts it, behind four drive resistances and the rule's ramp. The times are in ps, 64 pieces against two.

.. list-table::
   :header-rows: 1

   * - drive (ohm)
     - pin delay
     - pin slew
     - far end delay
     - far end slew
   * - 300
     - 6.73 / 11.46 (+70.2 %)
     - 47.02 / 35.14 (-25.3 %)
     - 209.64 / 208.96 (-0.3 %)
     - 316.93 / 327.44 (+3.3 %)
   * - 1000
     - 42.90 / 48.93 (+14.1 %)
     - 308.65 / 291.43 (-5.6 %)
     - 299.76 / 300.80 (+0.3 %)
     - 477.97 / 480.17 (+0.5 %)
   * - 3000
     - 297.81 / 296.22 (-0.5 %)
     - 905.16 / 886.02 (-2.1 %)
     - 550.65 / 553.03 (+0.4 %)
     - 963.64 / 957.64 (-0.6 %)
   * - 10000
     - 1189.88 / 1191.40 (+0.1 %)
     - 2699.81 / 2688.76 (-0.4 %)
     - 1422.77 / 1425.50 (+0.2 %)
     - 2700.01 / 2689.46 (-0.4 %)

The strap stage therefore divides the wire of every network that it writes after the cut (``src/umbrellabus/straps/distributed.py``). Each resistor of the cut network runs along the drawn path that the division by layer finds (Corner temperatures), and each straight piece of strap or stub wire on it becomes equal pieces by the piece rule of the characterisation method (Strap wire pieces), counted at the network's own values, so that a hotter network has more nodes. The vias and contacts of a resistor stay lumped between the wire pieces beside them. A node's capacitance goes to the stretches of its resistors in proportion to their wire, and stays on a node that no wire reaches. Each stretch spreads its share over its pieces by length, half a piece's at each end. The totals of resistance and capacitance stay those of the cut, and the new nodes take their positions on the drawn path.

``umbrellabus strap-spef --sample release`` on 2026-12-24 gave these node counts, pins included, the same for every cell.

.. list-table::
   :header-rows: 1

   * - strap
     - drivers
     - cut
     - nominal
     - -40 C
     - 25 C
     - 125 C
     - 150 C (extrapolated)
   * - m1_200
     - 1
     - 3
     - 9
     - 11
     - 11
     - 11
     - 11
   * - m1_200
     - 2
     - 5
     - 12
     - 14
     - 14
     - 14
     - 14
   * - m1_200
     - 4
     - 9
     - 20
     - 20
     - 20
     - 20
     - 20
   * - m1_200
     - 8
     - 17
     - 36
     - 36
     - 36
     - 36
     - 36
   * - m2_500
     - 1
     - 3
     - 11
     - 11
     - 13
     - 15
     - 15
   * - m2_500
     - 2
     - 4
     - 13
     - 13
     - 15
     - 17
     - 17
   * - m2_500
     - 4
     - 8
     - 19
     - 19
     - 19
     - 23
     - 23
   * - m2_500
     - 8
     - 16
     - 27
     - 27
     - 27
     - 35
     - 35
   * - m2_2000
     - 1
     - 3
     - 25
     - 27
     - 33
     - 41
     - 43
   * - m2_2000
     - 2
     - 4
     - 27
     - 29
     - 35
     - 43
     - 45
   * - m2_2000
     - 4
     - 8
     - 31
     - 35
     - 39
     - 47
     - 51
   * - m2_2000
     - 8
     - 16
     - 43
     - 43
     - 51
     - 59
     - 59

``umbrellabus check-division`` reads each divided network back with the reader and runs it in ngspice beside the same cut network divided twice as finely (``decks/straps/division.sp``), at Magic's values and at every corner temperature of the sample. A ramp of the rule drives driver 1 and driver N through the output resistance of the strongest and of the weakest drawn driver (Characterisation method, Strap wire pieces), and every other pin carries its capacitance in the tt_025C_1v80 Liberty, the drawn cell's Z and the kit's buf_1 A, the one corner whose libraries hold every drawn cell and the receiver. Delay and slew at the active driver's Z and at r:A must agree within a tenth of the arc bound, and no resistor of a divided network may exceed the rule's piece. A miss fails the command.

The CI designs, from ``umbrellabus check-division --sample ci`` in ``.ci/run`` on a fresh clone of commit d3c6aa4 on 2026-12-21, give these node counts, largest resistors and worst rows, each at the slew of d1:Z behind the strongest drive. All 144 rows passed.

.. list-table::
   :header-rows: 1

   * - design
     - network
     - nodes
     - largest resistor (ohm)
     - error (ps)
     - error (percent)
   * - m1_200_ub_einvn_close_1_x1
     - nominal
     - 9
     - 89.266
     - -0.071
     - -0.260
   * - m1_200_ub_einvn_close_1_x1
     - 25 C
     - 11
     - 60.982
     - -0.025
     - -0.089
   * - m1_200_ub_einvn_close_1_x1
     - 125 C
     - 11
     - 80.675
     - -0.034
     - -0.119
   * - m1_200_ub_einvn_close_1_x8
     - nominal
     - 36
     - 22.274
     - -0.003
     - -0.006
   * - m1_200_ub_einvn_close_1_x8
     - 25 C
     - 36
     - 30.433
     - -0.004
     - -0.009
   * - m1_200_ub_einvn_close_1_x8
     - 125 C
     - 36
     - 40.261
     - -0.006
     - -0.013
   * - m2_2000_ub_einvn_far_1_x1
     - nominal
     - 25
     - 89.290
     - -0.104
     - -0.047
   * - m2_2000_ub_einvn_far_1_x1
     - 25 C
     - 33
     - 87.144
     - -0.079
     - -0.038
   * - m2_2000_ub_einvn_far_1_x1
     - 125 C
     - 41
     - 88.864
     - -0.064
     - -0.034
   * - m2_2000_ub_einvn_far_1_x8
     - nominal
     - 43
     - 74.419
     - -0.072
     - -0.029
   * - m2_2000_ub_einvn_far_1_x8
     - 25 C
     - 51
     - 76.262
     - -0.060
     - -0.025
   * - m2_2000_ub_einvn_far_1_x8
     - 125 C
     - 59
     - 79.988
     - -0.051
     - -0.024


The release set was run with ``umbrellabus check-division --sample release`` on 2026-12-24. All 16800 rows passed, at most 0.36 of their limit, and the largest resistor of any divided network is 89.294 ohm. Every strap's worst row lies at the slew of d1:Z behind the strongest drive with one driver, and the rows of one strap and count differ between cells only by the Z capacitance of the parked drivers.

.. list-table::
   :header-rows: 1

   * - strap
     - network
     - worst design
     - error (ps)
     - error (percent)
   * - m1_200
     - nominal
     - m1_200_ub_ebufn_close_8_x1
     - -0.072
     - -0.262
   * - m1_200
     - 25 C
     - m1_200_ub_ebufn_far_8_x1
     - -0.025
     - -0.090
   * - m1_200
     - 150 C (extrapolated)
     - m1_200_ub_ebufn_close_8_x1
     - -0.037
     - -0.128
   * - m2_500
     - nominal
     - m2_500_ub_einvn_far_2_x1
     - -0.052
     - -0.096
   * - m2_500
     - -40 C
     - m2_500_ub_einvn_far_2_x1
     - -0.057
     - -0.104
   * - m2_500
     - 25 C
     - m2_500_ub_ebufn_far_8_x1
     - -0.042
     - -0.075
   * - m2_2000
     - nominal
     - m2_2000_ub_ebufn_far_2_x1
     - -0.105
     - -0.048
   * - m2_2000
     - 25 C
     - m2_2000_ub_einvn_close_2_x1
     - -0.079
     - -0.038
   * - m2_2000
     - 125 C
     - m2_2000_ub_einvp_close_2_x1
     - -0.064
     - -0.035

The other networks of each strap lie within these.

A second simulation at one point puts the 25 C network of m2_2000_ub_einvn_far_1_x1 beside a ladder of its drawn geometry (``decks/straps/ladder.sp``). The ladder runs from driver 1's via stack to the receiver's in the kit's resistor models at their drawn sizes, the 2000 um strap in 64 segments of ``sky130_fd_pr__res_generic_m2``, and it carries the technology LEF's capacitance of the strap's own shapes, the strap's on each segment and the rest at the strap's ends. Delay and slew at Z and at r:A must agree within 1 percent or 0.5 ps behind both drives. The LEF's coefficients give the shapes 156.265 fF where the network holds 177.510 fF, since they lack the coupling to the rails beside the strap (design review R5-2), and the ladder misses by about 13 percent. That miss stands on signoff/pending. The same ladder with its capacitance scaled to the network's total agrees, which shows the distribution along the wire. In ``umbrellabus check-division --sample release`` on 2026-12-24 the figures behind the strongest drive were these, in ps.

.. list-table::
   :header-rows: 1

   * - measure
     - network
     - LEF ladder
     - error (percent)
     - scaled ladder
     - error (percent)
   * - delay at Z
     - 22.362
     - 19.840
     - +12.713
     - 22.343
     - +0.085
   * - slew at Z
     - 207.471
     - 182.771
     - +13.514
     - 207.354
     - +0.056
   * - delay at r:A
     - 262.463
     - 231.883
     - +13.187
     - 262.715
     - -0.096
   * - slew at r:A
     - 409.707
     - 362.032
     - +13.169
     - 410.208
     - -0.122

Behind the weakest drive the scaled ladder agrees within 0.010 percent and the LEF ladder misses by 13.393 to 13.423 percent.

``umbrellabus check-spef`` keeps comparing the cut network with the flat extractions, as the check of the cut itself, and both flat extractions hold the wire in the same few pieces, signoff's in two to four lumps, so that comparison cannot see the division. The divided networks are what the geometry check, OpenSTA, and later the reduction and the playback read.

Sign-off
--------

``signoff/straps.toml`` is of kind cells on the kit sky130 and includes the locked ``signoff/straps.limits.toml``, which holds the two corners tt_025C_1v80 and ss_125C_1v60, and the variant's file, ``signoff/straps.ci.toml`` or ``signoff/straps.release.toml``. Every design is a block (``row = false``) with its GDS, LEF, schematic and Verilog from build/straps and ``parasitics = "rc"``. No corner has a Liberty file, so signoff's liberty and arcs checks have nothing to judge, and with no row cell neither have abutment and routed.

The variant files are written by ``umbrellabus strap-config``. Each design lists its ports in order and vectors that enable each driver in turn at both levels of A with every other driver parked, two vectors a driver. Its ``step_ns`` is twice the slowest time that X takes to settle within a tenth of the swing of its final rail, from the input's threshold, over ngspice runs of driver 1 and driver N on the cut network at ss_125C_1v60, rounded up to a whole nanosecond. ``umbrellabus check-spef`` measures those settling times again in every run and fails a committed step at or below them. The steps of the release set run from 1 ns on m1_200 to 11 ns for m2_2000_ub_ebufn_far_1_x8.

The release variant was run on 2026-12-24 with ``signoff run signoff/straps.toml -D sample=release`` after ``make straps SET=drawn``, on seven cores. Its faults check fails, since the command of ``parked_capacitance`` plays back the CI sample, whose Liberty a build of ``make drawn`` does not hold (pending row ``straps-release:faults:parked_capacitance``).

.. code-block:: text

   PASS  lock         2 of 2 items passed, 0 s
   PASS  original     240 of 240 items passed, 15 s
   PASS  lef          720 of 720 items passed, 32 s
   PASS  lvs          480 of 480 items passed, 186 s
   PASS  pex          240 of 240 items passed, 216 s
   PASS  drc          240 of 240 items passed, 461 s
   PASS  logic        481 of 481 items passed, 605 s
   ERROR faults       0 of 1 items passed, 46 s
   SIGNOFF FAIL straps-release (not signed off): 7 passed; failed: faults; not applicable: abutment, routed, liberty, arcs, spec, rebuilt, goals

Its first run on 2026-12-21 failed drc on the 24 ebufn_8 designs, whose drivers then had one tap each (design review S-2).

The CI variant runs whole in ``.ci/run`` as ``make signoff-straps SET=drawn-ci``. On a fresh clone of commit ac33692 on 2026-12-21 it took 26 s on two cores and 47 core-seconds.

.. code-block:: text

   PASS  lock         2 of 2 items passed, 0 s
   PASS  lef          12 of 12 items passed, 0 s
   PASS  original     4 of 4 items passed, 2 s
   PASS  lvs          8 of 8 items passed, 8 s
   PASS  pex          4 of 4 items passed, 12 s
   PASS  drc          4 of 4 items passed, 15 s
   PASS  logic        9 of 9 items passed, 27 s
   SIGNOFF PASS straps-ci: 7 passed; not applicable: abutment, routed, liberty, arcs, spec, rebuilt, goals, faults

SPEF against the flat extractions
---------------------------------

``umbrellabus check-spef`` reads each cut network back with the reader, puts each driver's and the receiver's own extracted netlist (``signoff extract``'s, the receiver's without resistors) at the pins, and drives one A to Z edge of every driver position in ngspice at tt_025C_1v80, A rising in 100 ps with the other drivers parked and their A low. The same edge is run on two flat extractions of the whole design. One is signoff's flat netlist. The other is the project's own, Magic's flat extraction that the SPEF was cut from, with every device and net as ``ext2spice`` writes them but the bus net rebuilt from the node records, its labels kept apart (design review S-3) and each of its couplings kept as a coupling to the other net's heaviest node. Delay and slew are read at the active driver's Z, the mean of the drain terminals of its output devices of the switching kind, and at the receiver's input, the mean of its gate terminals, by the library's thresholds. They agree within 5 percent or 2 ps, the arc bound of ``signoff/straps.limits.toml``.

A miss against the own flat extraction fails the command. A miss against signoff's flat netlist fails it unless a row of signoff/pending lists the design. signoff's flat netlist puts the bus net's capacitance in two to four equal lumps, two of them at the strap's ends, and so reads an end driver slow and a middle one fast on the long straps (design review S-1). Each design that misses for this reason has a ``tool:`` row with its lumps and its worst point. A test drives the SPEF of m2_2000_ub_einvn_far_1_x1 against a 64-segment ladder of the same wire, and a test that exchanges d1:Z and d8:Z in the SPEF of m2_2000_ub_einvn_far_1_x8 misses the own flat extraction by 11.15 percent at the receiver.

The CI designs, from ``umbrellabus check-spef --sample ci`` on 2026-12-21, give the SPEF's delays and its errors against each flat extraction in percent.

.. list-table::
   :header-rows: 1

   * - design
     - driver
     - Z delay ps
     - against signoff's
     - against own
     - receiver delay ps
     - against signoff's
     - against own
     - worst slew against signoff's
     - worst slew against own
   * - m1_200_ub_einvn_close_1_x1
     - 1
     - 200.4
     - -0.64
     - -0.33
     - 209.0
     - -0.81
     - -0.54
     - -1.10
     - -0.38
   * - m1_200_ub_einvn_close_1_x8
     - 1
     - 283.6
     - -0.48
     - -0.38
     - 297.1
     - -0.44
     - -0.54
     - -1.07
     - -0.55
   * - m1_200_ub_einvn_close_1_x8
     - 2
     - 284.2
     - -0.35
     - -0.34
     - 296.9
     - -0.29
     - -0.50
     - -0.82
     - -0.52
   * - m1_200_ub_einvn_close_1_x8
     - 3
     - 284.7
     - -0.19
     - -0.34
     - 296.7
     - -0.14
     - -0.50
     - -0.65
     - -0.53
   * - m1_200_ub_einvn_close_1_x8
     - 4
     - 285.0
     - +0.04
     - -0.34
     - 296.3
     - +0.03
     - -0.50
     - -0.51
     - -0.53
   * - m1_200_ub_einvn_close_1_x8
     - 5
     - 285.1
     - +0.15
     - -0.34
     - 295.9
     - +0.15
     - -0.50
     - -0.32
     - -0.54
   * - m1_200_ub_einvn_close_1_x8
     - 6
     - 285.0
     - +0.08
     - -0.33
     - 295.4
     - +0.05
     - -0.50
     - -0.55
     - -0.54
   * - m1_200_ub_einvn_close_1_x8
     - 7
     - 284.7
     - +0.13
     - -0.33
     - 294.8
     - -0.01
     - -0.50
     - -0.83
     - -0.55
   * - m1_200_ub_einvn_close_1_x8
     - 8
     - 284.2
     - +0.08
     - -0.33
     - 294.2
     - -0.11
     - -0.50
     - -1.02
     - -0.53
   * - m2_2000_ub_einvn_far_1_x1
     - 1
     - 939.3
     - -6.79
     - -0.08
     - 1145.2
     - -6.91
     - -0.08
     - -5.50
     - -0.07
   * - m2_2000_ub_einvn_far_1_x8
     - 1
     - 1081.1
     - -5.69
     - -0.19
     - 1314.3
     - -4.85
     - -0.19
     - -5.87
     - -0.18
   * - m2_2000_ub_einvn_far_1_x8
     - 2
     - 1117.9
     - -4.55
     - -0.19
     - 1306.8
     - -3.84
     - -0.19
     - -4.40
     - -0.17
   * - m2_2000_ub_einvn_far_1_x8
     - 3
     - 1144.0
     - -2.69
     - -0.18
     - 1295.1
     - -2.49
     - -0.19
     - -3.22
     - -0.17
   * - m2_2000_ub_einvn_far_1_x8
     - 4
     - 1159.7
     - -1.63
     - -0.17
     - 1278.9
     - -1.38
     - -0.19
     - -1.63
     - -0.18
   * - m2_2000_ub_einvn_far_1_x8
     - 5
     - 1164.7
     - +0.24
     - -0.16
     - 1258.1
     - +0.13
     - -0.18
     - -0.33
     - -0.18
   * - m2_2000_ub_einvn_far_1_x8
     - 6
     - 1159.0
     - -1.65
     - -0.16
     - 1232.6
     - -1.42
     - -0.18
     - -1.63
     - -0.19
   * - m2_2000_ub_einvn_far_1_x8
     - 7
     - 1142.7
     - -2.73
     - -0.15
     - 1202.3
     - -2.67
     - -0.18
     - -3.22
     - -0.19
   * - m2_2000_ub_einvn_far_1_x8
     - 8
     - 1115.8
     - -4.60
     - -0.14
     - 1167.2
     - -4.27
     - -0.18
     - -4.40
     - -0.20

The release set was run with ``umbrellabus check-spef --sample release`` on 2026-12-24, 3600 rows against each flat extraction at 900 driver positions. Against the own flat extraction every row passed, with a median error of 0.36 percent and the worst at 3.78 percent, driver 1 Z of m1_200_ub_ebufn_far_8_x8. Against signoff's flat netlist 641 rows missed at 202 positions of 90 designs, 70 of them on m2_2000, 19 on m2_500 and one on m1_200, and every step held. The run passed, since a row of signoff/pending lists each of those designs. Its report gives the worst row per design as a share of the limit.

.. code-block:: text

   worst error per design, as a share of the limit, against the own and against signoff's flat extraction
   design                             own: driver measure        error % error ps   signoff: driver measure    error % error ps
   m1_200_ub_einvn_close_1_x1         d1 receiver_delay            -0.54    -1.13   d1 z_slew                    -1.10    -2.42
   m1_200_ub_einvn_close_1_x2         d1 receiver_delay            -0.53    -1.18   d1 receiver_slew             -1.02    -2.43
   m1_200_ub_einvn_close_1_x4         d1 receiver_delay            -0.54    -1.33   d1 receiver_slew             -0.85    -2.31
   m1_200_ub_einvn_close_1_x8         d1 receiver_slew             -0.55    -1.86   d1 receiver_slew             -1.07    -3.63
   m1_200_ub_einvn_far_1_x1           d1 receiver_slew             -0.45    -0.94   d1 receiver_slew             -1.08    -2.29
   m1_200_ub_einvn_far_1_x2           d2 receiver_delay            -0.40    -0.88   d1 receiver_slew             -1.02    -2.42
   m1_200_ub_einvn_far_1_x4           d2 receiver_delay            -0.45    -1.22   d1 z_slew                    -0.87    -2.52
   m1_200_ub_einvn_far_1_x8           d2 receiver_delay            -0.48    -1.76   d8 receiver_slew             -0.79    -3.07
   m1_200_ub_einvn_close_2_x1         d1 receiver_delay            -1.13    -1.60   d1 z_slew                    -1.65    -2.10
   m1_200_ub_einvn_close_2_x2         d1 receiver_delay            -1.13    -1.70   d1 z_slew                    -1.45    -2.01
   m1_200_ub_einvn_close_2_x4         d1 receiver_delay            -0.92    -1.55   d1 z_slew                    -1.48    -2.40
   m1_200_ub_einvn_close_2_x8         d1 receiver_delay            -0.75    -1.53   d1 receiver_slew             -1.98    -4.16
   m1_200_ub_einvn_far_2_x1           d1 receiver_delay            -0.69    -0.84   d1 receiver_delay            -1.24    -1.52
   m1_200_ub_einvn_far_2_x2           d2 receiver_delay            -1.02    -1.43   d1 receiver_slew             -1.67    -2.26
   m1_200_ub_einvn_far_2_x4           d3 receiver_delay            -1.12    -1.99   d1 z_slew                    -1.30    -2.30
   m1_200_ub_einvn_far_2_x8           d7 receiver_delay            -1.07    -2.72   d1 receiver_slew             -1.76    -4.46
   m1_200_ub_einvn_close_4_x1         d1 receiver_slew             -2.46    -2.00   d1 receiver_slew             -3.24    -2.66
   m1_200_ub_einvn_close_4_x2         d1 receiver_delay            -1.74    -2.02   d1 z_slew                    -2.09    -1.98
   m1_200_ub_einvn_close_4_x4         d1 receiver_delay            -1.31    -1.75   d1 receiver_slew             -2.54    -2.92
   m1_200_ub_einvn_close_4_x8         d1 receiver_delay            -0.78    -1.29   d5 z_delay                    2.63     3.92
   m1_200_ub_einvn_far_4_x1           d1 z_slew                    -1.26    -0.88   d1 z_slew                    -1.67    -1.18
   m1_200_ub_einvn_far_4_x2           d2 receiver_delay            -1.42    -1.44   d1 receiver_slew             -3.40    -2.88
   m1_200_ub_einvn_far_4_x4           d2 z_slew                    -2.72    -3.32   d1 z_slew                    -3.12    -3.86
   m1_200_ub_einvn_far_4_x8           d3 receiver_delay            -2.20    -4.73   d1 receiver_slew             -3.21    -6.38
   m1_200_ub_einvp_close_1_x1         d1 receiver_slew             -0.34    -0.74   d1 z_slew                    -1.00    -2.18
   m1_200_ub_einvp_close_1_x2         d1 receiver_slew             -0.31    -0.73   d1 receiver_slew             -0.92    -2.17
   m1_200_ub_einvp_close_1_x4         d1 receiver_slew             -0.33    -0.90   d1 z_slew                    -0.76    -2.05
   m1_200_ub_einvp_close_1_x8         d1 receiver_slew             -0.45    -1.51   d1 receiver_slew             -0.86    -2.90
   m1_200_ub_einvp_far_1_x1           d1 receiver_slew             -0.39    -0.81   d1 receiver_slew             -1.02    -2.16
   m1_200_ub_einvp_far_1_x2           d2 receiver_delay            -0.30    -0.66   d1 receiver_slew             -0.97    -2.31
   m1_200_ub_einvp_far_1_x4           d2 receiver_delay            -0.36    -0.97   d1 z_slew                    -0.75    -2.17
   m1_200_ub_einvp_far_1_x8           d2 receiver_delay            -0.41    -1.48   d8 receiver_slew             -0.76    -2.98
   m1_200_ub_einvp_close_2_x1         d1 receiver_slew             -0.41    -0.51   d1 z_slew                    -1.47    -1.80
   m1_200_ub_einvp_close_2_x2         d1 receiver_delay            -0.36    -0.52   d1 receiver_slew             -1.39    -1.88
   m1_200_ub_einvp_close_2_x4         d1 receiver_delay            -0.31    -0.50   d1 z_slew                    -1.31    -2.06
   m1_200_ub_einvp_close_2_x8         d2 z_delay                    0.23     0.42   d1 receiver_slew             -1.57    -3.23
   m1_200_ub_einvp_far_2_x1           d1 receiver_delay            -0.40    -0.49   d1 receiver_delay            -1.16    -1.43
   m1_200_ub_einvp_far_2_x2           d2 receiver_delay            -0.74    -1.04   d1 receiver_slew             -1.38    -1.86
   m1_200_ub_einvp_far_2_x4           d3 receiver_delay            -0.87    -1.55   d1 z_slew                    -1.27    -2.23
   m1_200_ub_einvp_far_2_x8           d7 receiver_delay            -0.88    -2.25   d1 receiver_slew             -1.62    -4.08
   m1_200_ub_einvp_close_4_x1         d1 z_slew                    -0.52    -0.42   d1 receiver_slew             -0.72    -0.55
   m1_200_ub_einvp_close_4_x2         d1 receiver_slew             -0.68    -0.61   d1 receiver_slew             -1.60    -1.43
   m1_200_ub_einvp_close_4_x4         d1 receiver_delay            -0.48    -0.60   d3 z_delay                    1.55     1.78
   m1_200_ub_einvp_close_4_x8         d7 z_delay                    0.32     0.47   d5 z_delay                    2.71     3.84
   m1_200_ub_einvp_far_4_x1           d1 receiver_delay            -0.78    -0.67   d1 z_slew                    -1.33    -0.94
   m1_200_ub_einvp_far_4_x2           d2 receiver_delay            -1.17    -1.19   d1 receiver_slew             -2.73    -2.31
   m1_200_ub_einvp_far_4_x4           d2 z_slew                    -2.11    -2.57   d1 z_slew                    -3.06    -3.80
   m1_200_ub_einvp_far_4_x8           d3 receiver_delay            -1.99    -4.28   d1 z_slew                    -3.24    -6.79
   m1_200_ub_ebufn_close_1_x1         d1 z_delay                    0.81     4.35   d1 receiver_slew             -0.81    -4.97
   m1_200_ub_ebufn_close_1_x2         d2 z_delay                    0.72     4.13   d1 z_slew                    -0.62    -4.10
   m1_200_ub_ebufn_close_1_x4         d4 z_delay                    0.57     3.66   d2 z_slew                    -0.70    -5.35
   m1_200_ub_ebufn_close_1_x8         d8 receiver_slew             -0.53    -5.07   d1 receiver_slew             -0.76    -7.20
   m1_200_ub_ebufn_far_1_x1           d1 z_delay                    0.68     3.47   d1 z_slew                    -0.82    -4.96
   m1_200_ub_ebufn_far_1_x2           d2 z_delay                    0.61     3.45   d1 z_slew                    -0.63    -4.21
   m1_200_ub_ebufn_far_1_x4           d4 z_delay                    0.43     2.93   d2 z_slew                    -0.50    -4.05
   m1_200_ub_ebufn_far_1_x8           d8 z_slew                    -0.39    -4.27   d1 z_slew                    -0.65    -7.06
   m1_200_ub_ebufn_close_2_x1         d1 z_delay                    2.19     8.01   d1 receiver_slew             -1.00    -3.47
   m1_200_ub_ebufn_close_2_x2         d1 z_delay                    2.26     8.77   d1 z_slew                    -1.33    -5.09
   m1_200_ub_ebufn_close_2_x4         d1 receiver_delay             1.53     6.93   d2 z_slew                    -1.00    -4.46
   m1_200_ub_ebufn_close_2_x8         d5 z_delay                    1.19     6.32   d1 z_slew                    -0.91    -5.31
   m1_200_ub_ebufn_far_2_x1           d1 z_delay                    1.59     5.26   d1 z_slew                    -1.08    -3.64
   m1_200_ub_ebufn_far_2_x2           d2 z_delay                    1.29     4.91   d1 receiver_slew             -1.15    -4.54
   m1_200_ub_ebufn_far_2_x4           d2 z_delay                    0.86     4.07   d2 z_slew                    -0.73    -3.70
   m1_200_ub_ebufn_far_2_x8           d5 z_delay                    0.43     2.87   d1 receiver_slew             -0.65    -4.73
   m1_200_ub_ebufn_close_4_x1         d1 z_delay                    2.38     6.53   d1 z_slew                    -1.84    -3.84
   m1_200_ub_ebufn_close_4_x2         d1 z_delay                    2.21     6.57   d1 receiver_slew             -1.94    -4.66
   m1_200_ub_ebufn_close_4_x4         d1 z_delay                    1.53     5.20   d2 receiver_slew             -2.19    -6.65
   m1_200_ub_ebufn_close_4_x8         d8 receiver_delay             0.96     4.22   d8 receiver_slew             -1.55    -6.65
   m1_200_ub_ebufn_far_4_x1           d1 z_delay                    2.20     5.24   d1 receiver_slew             -1.13    -2.19
   m1_200_ub_ebufn_far_4_x2           d2 z_delay                    1.69     4.74   d1 receiver_slew             -1.36    -3.39
   m1_200_ub_ebufn_far_4_x4           d4 z_slew                    -0.60    -2.15   d1 z_slew                    -1.33    -4.80
   m1_200_ub_ebufn_far_4_x8           d1 receiver_slew              0.44     2.49   d2 z_delay                   -1.53    -8.62
   m1_200_ub_ebufn_close_8_x1         d1 z_delay                    2.17     4.80   d1 z_slew                    -3.30    -4.64
   m1_200_ub_ebufn_close_8_x2         d1 z_delay                    1.87     4.54   d1 receiver_slew             -3.50    -6.01
   m1_200_ub_ebufn_close_8_x4         d3 z_delay                    1.25     3.57   d4 z_slew                    -2.41    -5.55
   m1_200_ub_ebufn_close_8_x8         d8 z_slew                    -1.05    -3.62   d1 z_delay                   -2.44    -9.20
   m1_200_ub_ebufn_far_8_x1           d1 z_delay                    2.90     5.33   d1 z_slew                    -2.10    -2.49
   m1_200_ub_ebufn_far_8_x2           d1 z_slew                    -2.87    -5.00   d1 z_slew                    -4.27    -7.54
   m1_200_ub_ebufn_far_8_x4           d4 z_slew                    -3.10    -8.81   d1 z_delay                   -4.48   -14.15
   m1_200_ub_ebufn_far_8_x8           d1 z_delay                   -3.78   -18.29   d1 z_delay                   -6.19   -30.72
   m2_500_ub_einvn_close_1_x1         d1 receiver_delay            -0.36    -1.22   d1 z_delay                   -2.72    -8.87
   m2_500_ub_einvn_close_1_x2         d1 receiver_delay            -0.39    -1.37   d1 receiver_delay            -2.50    -9.01
   m2_500_ub_einvn_close_1_x4         d1 receiver_delay            -0.46    -1.72   d1 z_delay                   -1.91    -6.84
   m2_500_ub_einvn_close_1_x8         d8 receiver_slew             -0.59    -3.02   d1 receiver_slew             -2.10   -10.94
   m2_500_ub_einvn_far_1_x1           d1 receiver_slew             -0.25    -0.96   d1 z_delay                   -2.59    -8.08
   m2_500_ub_einvn_far_1_x2           d1 receiver_slew             -0.32    -1.31   d1 receiver_delay            -2.40    -8.58
   m2_500_ub_einvn_far_1_x4           d1 receiver_slew             -0.40    -1.84   d1 z_delay                   -1.80    -6.77
   m2_500_ub_einvn_far_1_x8           d8 receiver_slew             -0.53    -2.97   d1 receiver_slew             -1.85   -10.51
   m2_500_ub_einvn_close_2_x1         d1 receiver_delay            -0.80    -1.68   d1 z_delay                   -4.52    -8.79
   m2_500_ub_einvn_close_2_x2         d1 receiver_delay            -0.82    -1.80   d1 receiver_delay            -4.07    -9.17
   m2_500_ub_einvn_close_2_x4         d1 receiver_delay            -0.88    -2.06   d1 z_delay                   -3.08    -6.59
   m2_500_ub_einvn_close_2_x8         d1 receiver_delay            -0.89    -2.41   d1 z_slew                    -3.72   -11.28
   m2_500_ub_einvn_far_2_x1           d1 receiver_delay            -0.53    -1.00   d1 z_delay                   -4.39    -7.64
   m2_500_ub_einvn_far_2_x2           d2 receiver_delay            -0.82    -1.67   d1 receiver_delay            -4.01    -8.66
   m2_500_ub_einvn_far_2_x4           d4 receiver_delay            -0.90    -2.14   d1 z_slew                    -3.20    -8.71
   m2_500_ub_einvn_far_2_x8           d8 receiver_delay            -1.00    -3.13   d1 receiver_slew             -3.26   -11.40
   m2_500_ub_einvn_close_4_x1         d1 receiver_delay            -1.44    -2.12   d1 z_delay                   -6.41    -8.75
   m2_500_ub_einvn_close_4_x2         d1 receiver_delay            -1.40    -2.18   d1 receiver_slew             -5.84    -8.48
   m2_500_ub_einvn_close_4_x4         d1 receiver_delay            -1.27    -2.19   d1 z_slew                    -5.80    -9.68
   m2_500_ub_einvn_close_4_x8         d1 receiver_delay            -1.14    -2.35   d1 receiver_slew             -5.99   -12.96
   m2_500_ub_einvn_far_4_x1           d1 receiver_delay            -0.90    -1.10   d1 z_delay                   -6.16    -6.78
   m2_500_ub_einvn_far_4_x2           d2 z_slew                    -1.68    -2.15   d1 z_slew                    -6.32    -8.53
   m2_500_ub_einvn_far_4_x4           d2 z_slew                    -1.65    -2.77   d1 z_slew                    -5.98   -10.74
   m2_500_ub_einvn_far_4_x8           d8 receiver_delay            -1.82    -4.25   d1 receiver_delay            -6.24   -16.71
   m2_500_ub_einvp_close_1_x1         d1 receiver_slew             -0.23    -0.91   d1 z_delay                   -2.63    -8.50
   m2_500_ub_einvp_close_1_x2         d1 receiver_slew             -0.32    -1.30   d1 receiver_delay            -2.42    -8.66
   m2_500_ub_einvp_close_1_x4         d4 receiver_slew             -0.41    -1.80   d1 z_delay                   -1.84    -6.53
   m2_500_ub_einvp_close_1_x8         d1 receiver_slew             -0.54    -2.77   d1 receiver_slew             -1.99   -10.29
   m2_500_ub_einvp_far_1_x1           d1 receiver_slew             -0.23    -0.90   d1 z_delay                   -2.57    -8.01
   m2_500_ub_einvp_far_1_x2           d1 receiver_slew             -0.30    -1.23   d1 receiver_delay            -2.38    -8.54
   m2_500_ub_einvp_far_1_x4           d1 receiver_slew             -0.38    -1.76   d1 z_delay                   -1.78    -6.70
   m2_500_ub_einvp_far_1_x8           d1 receiver_slew             -0.50    -2.81   d1 receiver_slew             -1.81   -10.32
   m2_500_ub_einvp_close_2_x1         d1 receiver_slew             -0.36    -0.76   d1 z_delay                   -4.42    -8.36
   m2_500_ub_einvp_close_2_x2         d1 receiver_delay            -0.34    -0.72   d1 receiver_delay            -4.04    -8.89
   m2_500_ub_einvp_close_2_x4         d1 receiver_slew             -0.47    -1.16   d1 z_delay                   -2.97    -6.19
   m2_500_ub_einvp_close_2_x8         d1 receiver_slew             -0.51    -1.51   d1 z_slew                    -3.35   -10.04
   m2_500_ub_einvp_far_2_x1           d1 z_slew                    -0.37    -0.74   d1 z_delay                   -4.37    -7.64
   m2_500_ub_einvp_far_2_x2           d2 receiver_delay            -0.60    -1.23   d1 receiver_delay            -4.01    -8.67
   m2_500_ub_einvp_far_2_x4           d4 receiver_delay            -0.71    -1.69   d1 z_slew                    -3.07    -8.34
   m2_500_ub_einvp_far_2_x8           d8 receiver_delay            -0.84    -2.62   d1 receiver_slew             -3.20   -11.17
   m2_500_ub_einvp_close_4_x1         d1 receiver_delay            -0.46    -0.63   d1 z_delay                   -6.47    -8.35
   m2_500_ub_einvp_close_4_x2         d1 receiver_delay            -0.56    -0.82   d1 z_delay                   -5.55    -7.46
   m2_500_ub_einvp_close_4_x4         d1 receiver_delay            -0.58    -0.94   d1 z_slew                    -4.93    -7.93
   m2_500_ub_einvp_close_4_x8         d1 receiver_delay            -0.62    -1.22   d1 receiver_delay            -5.62   -11.64
   m2_500_ub_einvp_far_4_x1           d1 receiver_delay            -0.64    -0.78   d1 z_delay                   -6.31    -7.00
   m2_500_ub_einvp_far_4_x2           d2 z_slew                    -1.21    -1.55   d1 z_slew                    -6.06    -8.20
   m2_500_ub_einvp_far_4_x4           d4 receiver_delay            -1.36    -2.25   d1 z_slew                    -5.65   -10.12
   m2_500_ub_einvp_far_4_x8           d7 receiver_delay            -1.63    -3.88   d1 receiver_delay            -6.14   -16.48
   m2_500_ub_ebufn_close_1_x1         d1 z_delay                    0.47     4.13   d1 z_delay                   -1.16   -10.39
   m2_500_ub_ebufn_close_1_x2         d1 z_delay                    0.38     3.50   d1 receiver_delay            -1.15   -10.98
   m2_500_ub_ebufn_close_1_x4         d4 receiver_slew             -0.41    -5.06   d1 z_delay                   -1.03   -10.22
   m2_500_ub_ebufn_close_1_x8         d8 z_slew                    -0.64    -9.11   d1 z_slew                    -1.15   -16.56
   m2_500_ub_ebufn_far_1_x1           d1 z_delay                    0.38     3.27   d1 z_delay                   -1.20   -10.34
   m2_500_ub_ebufn_far_1_x2           d2 z_slew                    -0.31    -3.55   d1 receiver_delay            -1.18   -11.23
   m2_500_ub_ebufn_far_1_x4           d4 z_slew                    -0.39    -5.03   d1 z_delay                   -0.98   -10.11
   m2_500_ub_ebufn_far_1_x8           d8 receiver_slew             -0.52    -8.11   d1 z_delay                   -1.07   -13.50
   m2_500_ub_ebufn_close_2_x1         d1 z_delay                    1.50     8.01   d1 z_delay                   -1.81   -10.03
   m2_500_ub_ebufn_close_2_x2         d1 z_delay                    1.56     8.71   d1 receiver_delay            -1.80   -10.93
   m2_500_ub_ebufn_close_2_x4         d1 receiver_delay             0.96     6.08   d1 z_delay                   -1.60    -9.93
   m2_500_ub_ebufn_close_2_x8         d1 z_slew                    -0.72    -6.01   d1 receiver_slew             -1.72   -14.44
   m2_500_ub_ebufn_far_2_x1           d1 z_delay                    0.99     5.04   d1 z_delay                   -1.75    -9.13
   m2_500_ub_ebufn_far_2_x2           d1 z_delay                    0.81     4.45   d1 receiver_delay            -1.78   -10.67
   m2_500_ub_ebufn_far_2_x4           d1 z_delay                    0.54     3.46   d1 z_delay                   -1.42    -9.32
   m2_500_ub_ebufn_far_2_x8           d2 receiver_slew             -0.47    -4.55   d1 receiver_slew             -1.59   -15.70
   m2_500_ub_ebufn_close_4_x1         d1 z_delay                    1.77     6.39   d1 z_delay                   -2.79   -10.55
   m2_500_ub_ebufn_close_4_x2         d1 z_delay                    1.68     6.41   d1 z_delay                   -2.49    -9.92
   m2_500_ub_ebufn_close_4_x4         d1 z_delay                    1.14     4.82   d1 receiver_slew             -2.31   -10.05
   m2_500_ub_ebufn_close_4_x8         d1 z_delay                    0.66     3.34   d1 receiver_delay            -2.90   -16.27
   m2_500_ub_ebufn_far_4_x1           d1 z_delay                    1.53     4.98   d1 z_delay                   -3.56   -12.23
   m2_500_ub_ebufn_far_4_x2           d2 z_delay                    1.14     4.27   d1 z_delay                   -2.72   -10.40
   m2_500_ub_ebufn_far_4_x4           d4 z_delay                    0.50     2.31   d1 z_delay                   -2.63   -12.30
   m2_500_ub_ebufn_far_4_x8           d8 z_slew                    -0.31    -2.20   d1 receiver_delay            -3.09   -21.65
   m2_500_ub_ebufn_close_8_x1         d1 z_delay                    1.61     4.26   d1 z_delay                   -4.82   -13.65
   m2_500_ub_ebufn_close_8_x2         d1 z_delay                    1.38     3.94   d1 z_delay                   -5.42   -16.56
   m2_500_ub_ebufn_close_8_x4         d1 z_delay                    0.96     3.13   d1 receiver_slew             -4.52   -13.75
   m2_500_ub_ebufn_close_8_x8         d8 z_slew                    -1.49    -6.11   d1 z_delay                   -4.77   -20.15
   m2_500_ub_ebufn_far_8_x1           d1 z_delay                    1.97     4.47   d1 z_delay                   -4.97   -12.10
   m2_500_ub_ebufn_far_8_x2           d1 z_slew                    -2.14    -5.21   d1 z_delay                   -6.78   -19.31
   m2_500_ub_ebufn_far_8_x4           d1 z_slew                    -2.61    -9.32   d1 z_delay                   -7.28   -26.62
   m2_500_ub_ebufn_far_8_x8           d8 z_delay                   -3.69   -19.08   d1 z_delay                   -8.75   -47.42
   m2_2000_ub_einvn_close_1_x1        d1 z_delay                   -0.14    -1.31   d1 receiver_delay            -7.10   -88.68
   m2_2000_ub_einvn_close_1_x2        d1 z_delay                   -0.14    -1.37   d1 receiver_delay            -7.06   -88.97
   m2_2000_ub_einvn_close_1_x4        d1 z_delay                   -0.17    -1.66   d1 z_delay                   -7.06   -74.49
   m2_2000_ub_einvn_close_1_x8        d1 z_delay                   -0.22    -2.26   d1 z_slew                    -5.92   -99.37
   m2_2000_ub_einvn_far_1_x1          d1 z_delay                   -0.08    -0.78   d1 receiver_delay            -6.91   -85.07
   m2_2000_ub_einvn_far_1_x2          d1 z_delay                   -0.09    -0.90   d1 receiver_delay            -6.96   -87.47
   m2_2000_ub_einvn_far_1_x4          d4 receiver_slew             -0.13    -2.02   d1 z_delay                   -6.99   -74.94
   m2_2000_ub_einvn_far_1_x8          d8 receiver_slew             -0.20    -3.21   d1 receiver_slew             -5.87  -102.67
   m2_2000_ub_einvn_close_2_x1        d1 receiver_delay            -0.28    -1.81   d1 z_delay                  -13.89   -72.71
   m2_2000_ub_einvn_close_2_x2        d1 receiver_delay            -0.30    -2.03   d1 z_delay                  -13.82   -73.18
   m2_2000_ub_einvn_close_2_x4        d4 receiver_delay            -0.34    -1.95   d1 z_delay                  -14.01   -75.63
   m2_2000_ub_einvn_close_2_x8        d8 receiver_delay            -0.41    -2.37   d1 z_delay                  -11.73   -64.80
   m2_2000_ub_einvn_far_2_x1          d1 z_slew                    -0.22    -1.62   d1 z_delay                  -13.61   -67.59
   m2_2000_ub_einvn_far_2_x2          d2 receiver_delay            -0.31    -1.90   d1 z_delay                  -13.99   -72.02
   m2_2000_ub_einvn_far_2_x4          d4 receiver_delay            -0.39    -2.28   d1 z_delay                  -14.14   -77.13
   m2_2000_ub_einvn_far_2_x8          d8 receiver_delay            -0.48    -2.97   d1 z_delay                  -11.76   -70.32
   m2_2000_ub_einvn_close_4_x1        d1 z_delay                   -0.50    -1.13   d1 z_delay                  -25.63   -78.44
   m2_2000_ub_einvn_close_4_x2        d1 z_delay                   -0.54    -1.25   d1 z_delay                  -25.94   -80.84
   m2_2000_ub_einvn_close_4_x4        d1 receiver_delay            -0.56    -2.49   d1 z_delay                  -27.10   -87.03
   m2_2000_ub_einvn_close_4_x8        d1 receiver_delay            -0.59    -2.81   d1 z_delay                  -22.10   -70.84
   m2_2000_ub_einvn_far_4_x1          d1 z_slew                    -0.39    -1.41   d1 z_delay                  -27.48   -72.56
   m2_2000_ub_einvn_far_4_x2          d2 receiver_delay            -0.89    -3.06   d2 z_delay                   29.54    63.53
   m2_2000_ub_einvn_far_4_x4          d4 receiver_delay            -1.13    -3.58   d1 z_delay                  -29.83   -91.55
   m2_2000_ub_einvn_far_4_x8          d8 receiver_delay            -1.30    -4.34   d1 z_delay                  -24.98   -85.60
   m2_2000_ub_einvp_close_1_x1        d1 z_delay                   -0.07    -0.71   d1 receiver_delay            -6.82   -84.66
   m2_2000_ub_einvp_close_1_x2        d2 receiver_slew             -0.09    -1.30   d1 receiver_delay            -6.91   -86.86
   m2_2000_ub_einvp_close_1_x4        d4 receiver_slew             -0.13    -1.95   d1 z_delay                   -6.94   -72.95
   m2_2000_ub_einvp_close_1_x8        d8 receiver_slew             -0.19    -3.04   d1 z_slew                    -5.79   -96.88
   m2_2000_ub_einvp_far_1_x1          d1 z_slew                    -0.07    -0.99   d1 receiver_delay            -6.82   -83.89
   m2_2000_ub_einvp_far_1_x2          d2 receiver_slew             -0.09    -1.25   d1 receiver_delay            -6.92   -87.02
   m2_2000_ub_einvp_far_1_x4          d4 receiver_slew             -0.13    -1.92   d1 z_delay                   -6.94   -74.37
   m2_2000_ub_einvp_far_1_x8          d8 receiver_slew             -0.19    -3.06   d1 receiver_slew             -5.80  -101.25
   m2_2000_ub_einvp_close_2_x1        d1 z_slew                    -0.19    -1.40   d1 z_delay                  -13.34   -68.49
   m2_2000_ub_einvp_close_2_x2        d1 receiver_slew             -0.20    -1.59   d1 z_delay                  -13.60   -70.95
   m2_2000_ub_einvp_close_2_x4        d1 z_slew                    -0.23    -1.86   d1 z_delay                  -13.79   -73.30
   m2_2000_ub_einvp_close_2_x8        d1 receiver_slew             -0.32    -2.84   d1 z_delay                  -11.35   -61.69
   m2_2000_ub_einvp_far_2_x1          d1 z_slew                    -0.23    -1.70   d1 z_delay                  -13.42   -66.58
   m2_2000_ub_einvp_far_2_x2          d2 receiver_delay            -0.24    -1.46   d1 z_delay                  -13.93   -71.78
   m2_2000_ub_einvp_far_2_x4          d4 receiver_delay            -0.31    -1.84   d1 z_delay                  -14.02   -76.49
   m2_2000_ub_einvp_far_2_x8          d8 receiver_delay            -0.41    -2.52   d1 z_delay                  -11.66   -69.78
   m2_2000_ub_einvp_close_4_x1        d1 z_slew                    -0.28    -1.07   d1 z_delay                  -25.05   -73.45
   m2_2000_ub_einvp_close_4_x2        d1 z_slew                    -0.29    -1.12   d2 z_delay                   26.80    62.19
   m2_2000_ub_einvp_close_4_x4        d1 z_slew                    -0.33    -1.38   d1 z_delay                  -27.02   -83.71
   m2_2000_ub_einvp_close_4_x8        d1 receiver_slew             -0.38    -2.16   d1 z_delay                  -21.57   -66.48
   m2_2000_ub_einvp_far_4_x1          d1 z_slew                    -0.29    -1.04   d1 z_delay                  -27.19   -71.85
   m2_2000_ub_einvp_far_4_x2          d2 receiver_delay            -0.75    -2.60   d2 z_delay                   29.42    63.49
   m2_2000_ub_einvp_far_4_x4          d4 receiver_delay            -0.99    -3.14   d1 z_delay                  -29.71   -91.26
   m2_2000_ub_einvp_far_4_x8          d8 receiver_delay            -1.18    -3.94   d1 z_delay                  -24.76   -84.81
   m2_2000_ub_ebufn_close_1_x1        d1 receiver_delay             0.11     3.52   d1 receiver_delay            -3.09   -98.05
   m2_2000_ub_ebufn_close_1_x2        d2 z_delay                    0.10     3.04   d1 receiver_delay            -3.16  -101.40
   m2_2000_ub_ebufn_close_1_x4        d4 z_slew                    -0.13    -5.18   d1 receiver_delay            -2.97   -97.14
   m2_2000_ub_ebufn_close_1_x8        d7 z_slew                    -0.20    -8.71   d1 z_delay                   -2.56   -80.05
   m2_2000_ub_ebufn_far_1_x1          d1 receiver_delay             0.09     2.71   d1 receiver_delay            -3.11   -97.67
   m2_2000_ub_ebufn_far_1_x2          d2 z_slew                    -0.08    -3.41   d1 receiver_delay            -3.18  -102.07
   m2_2000_ub_ebufn_far_1_x4          d4 z_slew                    -0.12    -5.14   d1 receiver_delay            -2.99   -99.13
   m2_2000_ub_ebufn_far_1_x8          d8 z_slew                    -0.19    -8.38   d1 z_delay                   -2.57   -84.01
   m2_2000_ub_ebufn_close_2_x1        d1 z_delay                    0.57     8.41   d1 receiver_delay            -5.30   -96.40
   m2_2000_ub_ebufn_close_2_x2        d1 z_delay                    0.47     7.09   d1 receiver_delay            -5.49  -101.44
   m2_2000_ub_ebufn_close_2_x4        d1 z_delay                    0.46     7.16   d1 z_delay                   -5.41   -88.73
   m2_2000_ub_ebufn_close_2_x8        d1 z_delay                    0.34     5.53   d1 z_delay                   -4.70   -80.56
   m2_2000_ub_ebufn_far_2_x1          d1 z_delay                    0.34     4.98   d1 receiver_delay            -5.25   -94.89
   m2_2000_ub_ebufn_far_2_x2          d1 z_delay                    0.29     4.45   d1 receiver_delay            -5.47  -101.95
   m2_2000_ub_ebufn_far_2_x4          d1 z_delay                    0.22     3.58   d1 z_delay                   -5.34   -90.85
   m2_2000_ub_ebufn_far_2_x8          d2 receiver_slew             -0.22    -5.53   d1 z_delay                   -4.64   -87.03
   m2_2000_ub_ebufn_close_4_x1        d1 z_delay                    0.78     6.32   d1 z_delay                   -8.99   -80.28
   m2_2000_ub_ebufn_close_4_x2        d1 z_delay                    0.66     5.44   d1 z_delay                   -9.45   -86.55
   m2_2000_ub_ebufn_close_4_x4        d1 z_delay                    0.57     4.89   d1 z_delay                  -10.47  -100.59
   m2_2000_ub_ebufn_close_4_x8        d8 z_delay                    0.42     4.02   d1 z_delay                   -8.23   -83.51
   m2_2000_ub_ebufn_far_4_x1          d1 z_delay                    0.59     4.60   d1 z_delay                   -8.98   -77.58
   m2_2000_ub_ebufn_far_4_x2          d1 z_delay                    0.49     4.04   d1 z_delay                   -9.74   -88.88
   m2_2000_ub_ebufn_far_4_x4          d1 z_delay                    0.34     3.04   d1 z_delay                  -10.59  -106.17
   m2_2000_ub_ebufn_far_4_x8          d8 z_slew                    -0.18    -2.82   d1 z_delay                   -8.59   -99.03
   m2_2000_ub_ebufn_close_8_x1        d1 z_delay                    0.77     3.52   d1 z_delay                  -15.86   -86.60
   m2_2000_ub_ebufn_close_8_x2        d1 receiver_delay             0.61     4.04   d1 z_delay                  -17.25   -98.41
   m2_2000_ub_ebufn_close_8_x4        d4 z_delay                    0.56     3.09   d1 z_delay                  -17.43  -105.04
   m2_2000_ub_ebufn_close_8_x8        d1 z_slew                    -0.42    -3.53   d1 z_delay                  -15.87  -104.61
   m2_2000_ub_ebufn_far_8_x1          d1 z_delay                    0.68     2.83   d1 z_delay                  -16.01   -80.26
   m2_2000_ub_ebufn_far_8_x2          d1 z_slew                    -0.64    -4.27   d1 z_delay                  -18.75  -103.06
   m2_2000_ub_ebufn_far_8_x4          d1 z_slew                    -1.15    -9.22   d1 z_delay                  -19.89  -124.39
   m2_2000_ub_ebufn_far_8_x8          d1 z_delay                   -2.21   -14.04   d1 z_delay                  -19.01  -146.15

Wire capacitance of one and eight drivers
-----------------------------------------

Seven more drivers on a strap add their via stacks to the wire and nothing of their own Z wiring, which stays in their netlists. ``umbrellabus check-stacks`` holds the difference between an eight-driver design's wire capacitance in its SPEF and its one-driver design's between zero and the difference of the two designs' own shapes, the strap, stubs, stacks and rails extracted by Magic with the cells taken out (``layout/strap_shapes.tcl``). ``umbrellabus check-stacks --sample ci`` on 2026-12-21 gave these figures in fF.

.. list-table::
   :header-rows: 1

   * - one driver
     - wire
     - eight drivers
     - wire
     - more
     - stacks
   * - m1_200_ub_einvn_close_1_x1
     - 22.500
     - m1_200_ub_einvn_close_1_x8
     - 24.158
     - 1.659
     - 1.947
   * - m2_2000_ub_einvn_far_1_x1
     - 177.510
     - m2_2000_ub_einvn_far_1_x8
     - 178.594
     - 1.084
     - 1.805

Over the 60 pairs of the release set, in ``umbrellabus check-stacks --sample release`` on 2026-12-24, the eight drivers add 0.607 to 1.953 fF. The two pairs of ebufn_8 on m1_200 add 1.951 and 1.953 fF, within the 1.959 and 1.960 fF of their stacks. Each ebufn_8 has a second tap on its right, which adds about 0.013 fF a driver to the bus in the flat extraction and is missing from the shapes alone.

Geometry check
--------------

``umbrellabus check-straps`` holds each design's wiring to its drawing (``src/umbrellabus/straps/geometry.py``). A miss fails the command.

The resistance between d1:Z and r:A in each temperature's SPEF, solved over the whole network, must lie within 3 percent of an ngspice run of the kit's resistor models along the drawn path at that temperature (``decks/straps/resistance.sp``). The deck strings one model instance a piece from driver 1's via stack to the receiver's, the vias and the mcon as ``mrcvia`` and ``mrcl1``, the stubs and the strap as ``sky130_fd_pr__res_generic_m1`` or ``_m2`` at their drawn width and their length between via centres and the strap's centre line. It includes the models as every deck does, runs an operating point at each temperature, and prints 1 V over the current.

The capacitance of each design's own shapes, extracted by Magic from a copy with every cell deleted and the rails erased (``layout/strap_shapes.tcl``), must lie within 10 percent of the technology LEF's coefficients on the drawn shapes, ``CAPACITANCE CPERSQDIST`` times the area and ``EDGECAPACITANCE`` times the perimeter of the union of each layer's shapes, a contact painting the metal on both of its sides (``src/umbrellabus/straps/techlef.py``). The coefficients share their origin with Magic's, so the check finds a missing, doubled or misplaced shape, a wrong layer or a wrong width. The rails beside the strap couple to it in the design, which the comparison with the flat extractions covers.

``umbrellabus check-straps --sample release`` on 2026-12-24 gave these figures for one design of each strap. The SPEF and model columns are the resistance at each temperature, the last column the SPEF's wiring capacitance in the design.

.. list-table::
   :header-rows: 1

   * - design
     - Magic ohm
     - SPEF 25 C
     - model 25 C
     - SPEF 125 C
     - model 125 C
     - own fF
     - LEF fF
     - in design fF
   * - m1_200_ub_einvn_close_1_x1
     - 209.019
     - 275.534
     - 275.830
     - 358.094
     - 358.481
     - 17.486
     - 17.540
     - 22.500
   * - m2_500_ub_einvn_close_1_x1
     - 468.015
     - 632.730
     - 632.845
     - 825.356
     - 825.507
     - 39.458
     - 39.430
     - 44.753
   * - m2_2000_ub_einvn_far_1_x1
     - 1807.301
     - 2462.667
     - 2462.781
     - 3224.561
     - 3224.712
     - 156.436
     - 156.265
     - 177.510

Over the 960 resistance rows of that run the SPEF lies between 0.556 and 0.005 percent under the models, the worst on m1_200_ub_einvp_close_1_x8 at 150 C (extrapolated), where the eight stubs change Magic's arithmetic of the strap. Over the 240 designs the own shapes lie between 1.702 percent under and 0.438 percent over the LEF, the worst on m1_200_ub_einvn_far_4_x8. ``umbrellabus check-straps --sample ci`` gives the same figures for its four designs.

The command also reports the Elmore delay at r:A for a step at d1:Z over the SPEF's capacitors, without the pins' own capacitance. For m2_2000, in ``umbrellabus check-straps --sample release`` on 2026-12-24 on the divided networks, it is the following, in ps.

.. list-table::
   :header-rows: 1

   * - design
     - -40 C
     - 25 C
     - 125 C
     - 150 C (extrapolated)
   * - m2_2000_ub_einvn_far_1_x1
     - 171.751
     - 217.282
     - 284.712
     - 301.074
   * - m2_2000_ub_einvn_far_1_x8
     - 172.864
     - 218.689
     - 286.557
     - 303.025

Over all 80 m2_2000 designs the delay runs from 217.1 to 218.7 ps at 25 C and from 284.5 to 286.6 ps at 125 C. By hand, a uniform line of 2462.67 ohm and 177.51 fF has an Elmore delay of half their product, 218.6 ps, against the divided network's 217.282 ps.

OpenSTA
-------

``umbrellabus strap-sta`` runs OpenSTA (``sta/annotation.tcl``) on each design's structural Verilog with the drawn library's Liberty at tt_025C_1v80 and at ss_125C_1v60, the receiver's own Liberty of the same corner and the design's SPEF of the corner's temperature, 25 or 125 C, which the reader first confirms states that temperature. It fails on any warning or error, on a report it cannot read, and on any driver that ``report_parasitic_annotation`` finds unannotated or partly annotated. On m1_200_ub_einvn_close_1_x1, in ``umbrellabus strap-sta --sample release`` on 2026-12-24, the annotation report reads as follows.

.. code-block:: text

   Found 0 unannotated drivers.
   Found 0 partially unannotated drivers.

Every one of the 240 designs is annotated in that run.

The same run reads the least load on the bus, the smaller end of ``report_net``'s total capacitance at six digits, pins and wire together, and holds it above the ``min_capacitance`` of every attached driver's Z, which the command reads from the drawn Liberty. A close cell's Z carries the first index of its enable arc as ``min_capacitance``, and a far cell's carries none. OpenSTA's own ``report_check_types -min_capacitance`` must name the same load on its worst pin. A design whose least load lies at or under a limit fails the command, unless a row of signoff/pending leaves it out of the strap set by name. In that run the CI designs give these figures.

.. list-table::
   :header-rows: 1

   * - design
     - least load fF
     - min_capacitance fF
   * - m1_200_ub_einvn_close_1_x1
     - 26.696
     - 5.44445
   * - m1_200_ub_einvn_close_1_x8
     - 42.109
     - 5.44445
   * - m2_2000_ub_einvn_far_1_x1
     - 182.766
     - none
   * - m2_2000_ub_einvn_far_1_x8
     - 205.023
     - none

Over the 240 designs of the release set, 120 have drivers with a limit, and the least loads run from 26.693 fF on m1_200_ub_ebufn_close_1_x1 upwards. Two designs miss and are left out of the strap set.

.. list-table::
   :header-rows: 1

   * - design
     - least load fF
     - min_capacitance fF
   * - m1_200_ub_ebufn_close_8_x1
     - 34.818
     - 49.1438
   * - m1_200_ub_ebufn_close_8_x2
     - 45.159
     - 49.1438

The four-driver design of that cell on m1_200 reaches 65.842 fF and its one-driver design on m2_500 57.024 fF. The figures above are those of tt_025C_1v80. At ss_125C_1v60, in the same run, the 228 designs that ran are annotated and none misses, and the twelve designs of ub_ebufn_close_8, which the library of that corner lacks, are not run (pending row ``strap-min-capacitance:*_ub_ebufn_close_8_x*/ss_125C_1v60``).

Cost
----

The release set's stages ran on 8 cores on 2026-12-21.

.. list-table::
   :header-rows: 1

   * - stage
     - wall s
     - core-s
   * - ``umbrellabus straps``
     - 67
     - 499
   * - ``umbrellabus strap-spef``
     - 44
     - 243
   * - ``umbrellabus strap-config``
     - 99
     - 707
   * - ``signoff extract``
     - 93
     - 539
   * - ``signoff run``
     - 511
     - 3315
   * - ``umbrellabus check-spef``
     - 2970
     - 21939
   * - ``umbrellabus check-stacks``
     - 90
     - 91
   * - ``umbrellabus check-straps``
     - 50
     - 256
   * - ``umbrellabus strap-sta``
     - 191
     - 190
   * - ``umbrellabus piece-rule``
     - 3
     - 3
   * - ``umbrellabus check-division``
     - 83
     - 286

``umbrellabus strap-spef``, writing four temperatures' files besides the nominal one, ``umbrellabus check-straps`` and ``umbrellabus strap-sta`` were run again on 2026-12-21 after the corner networks were added, ``umbrellabus strap-sta`` on one core. ``umbrellabus piece-rule`` and ``umbrellabus check-division`` ran on six cores on the same day, and ``umbrellabus strap-spef`` with the division of the wire took 15 s and 82 core-seconds there. All but the ngspice comparison with the flat extractions take 6129 core-seconds, 102 core-minutes, against the 120 of the architecture's budget for layout, both extractions, SPEF and sign-off. The ngspice comparison takes four times as much again, most of it in the own flat extraction's runs of the ebufn_8 designs, whose netlists hold about 47000 capacitors, and no budget row covers it.

In ``.ci/run`` on a fresh clone of commit d3c6aa4 on 2026-12-21, on two cores, ``make straps`` took 14 s and 19 core-seconds, ``make signoff-straps`` 14 s and 26, and ``make check-straps``, now with the division check, 53 s and 92, 81 s in all against the 6 minutes that the architecture allows.
