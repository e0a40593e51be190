Layouts
=======

The einvn, einvp and ebufn cells are drawn in Magic by ``umbrellabus draw``, which writes one Tcl script per cell from the cell table and the template ``layout/cell.tcl`` and runs Magic in batch with the kit's startup file. Every shape is placed by ``src/umbrellabus/draw.py``, and no shape is taken from a kit cell.

Design
------

The cells sit on the unithd site, 2.72 um high and a whole number of 0.46 um sites wide, and carry no well tap. The met1 and li1 rails, the nwell from 1.305 um up and the nsdm, psdm and hvtp bands lie where the kit's cells have them, so a cell abuts the kit's cells and itself in every flip.

From left to right a cell holds the p stacks, the enable inverter and the n stacks. An ebufn cell has its data inverter in front of them, at the left end. The p stacks hang from the top rail, the n stacks stand on the bottom rail, and the inverter's gate crosses the cell between its two devices. Each row of stacks is one strip of diffusion in which the fingers are mirrored, so a contact between two fingers serves both, as in the schematic. Every finger keeps its own middle node.

.. list-table::
   :header-rows: 1

   * - arrangement
     - one finger, rail to Z
   * - close
     - rail contact, A gate, middle node, enable gate, Z contact
   * - far
     - rail contact, enable gate, middle node, A gate, Z contact

The close and far cells of one function and drive place their devices at the same positions and differ in the order of the series devices and in the wiring of their end contacts. Widths and lengths come from the cell table.

Because the p and n stacks lie side by side, each gate runs out of its row into the half of the cell that the other row leaves free, and reaches a poly contact under the contact next to it. A pair of gates on either side of one contact shares that contact's pad. The enable gates have their pads in the band next to their row, and the A gates in the band beyond, so the A gates pass the enable pads and each band carries one li1 track. The A tracks of the two halves join over the inverter in met1. In an ebufn cell the stacks' data gates carry the data inverter's output in place of A, and the same met1 track runs on to the left over the p stacks to the data inverter's output. Z joins the p contacts over the top and the n contacts over the bottom in met1, with one vertical at the right end.

Both inverters stand with their p device over their n device and one gate crossing between them. The gate's pad lies in the band next to the p row under the rail contact, and the output's two contacts join in li1 through the gap between the rows. The enable inverter faces its output toward the stacks whose enable gates it drives, the n stacks in einvn and ebufn and the p stacks in einvp. An inverter of two fingers, as ebufn_8's data inverter is, mirrors its fingers about one shared output contact, keeps the rail contacts outside, and joins its two gates with a poly bar in the pad band.

This arrangement needs no crossing in li1 and one layer of metal, at 1.50 to 2.00 times the kit's area (Sizes). Placing a p and an n gate of different nets one above the other, as the kit does, would leave room for one poly contact between the rows (0.60 um) where two are needed.

Drive 8
-------

The ebufn_8 cells keep one row of fingers in each half and are 18.40 um wide, 1.90 times the kit's 9.66 um, as ``umbrellabus draw`` wrote them on 2026-12-24. Each of their output stacks holds eight fingers in a row, 7.49 um of diffusion in the p stack and 6.89 um in the n stack, and the p and n stacks stand side by side where the kit's cell stacks them one above the other. A second row of fingers does not fit the site's height, which holds one p row, one n row and the two pad bands between them. The data inverter has the two fingers of the cell table, one on either side of a shared output contact, since it drives sixteen gates.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - where
   * - A of einvn and einvp
     - met1
     - the vertical over the inverter, with its li1 tracks in the pin
   * - A of ebufn
     - li1
     - the data inverter's pad
   * - TE_B, TE
     - li1
     - the inverter's pad and the enable track of its half
   * - Z
     - met1
     - the vertical at the right end, with both horizontals
   * - VPWR, VGND
     - met1
     - the rails
   * - VPB, VNB
     - nwell, pwell
     - the wells

Sizes
-----

``umbrellabus layout-table --config signoff/umbrellabus.toml --define sample=release`` sets signoff's figures of each drawn cell beside the kit's cell of the same function and drive. The area and the wiring capacitance, the sum of the extracted netlist's capacitors, are signoff's ``CELL.area_um2`` and ``CELL.wiring_fF`` from its run of the release variant on 2026-12-24. The kit's areas come from its LEF, and its wiring from the same sum over the netlists that ``signoff extract`` writes for the kit's cells, which hold no resistors. For ub_einvn_close_1 and ub_einvn_far_1 the sums with ``c`` and with ``rc`` agree within 0.0001 fF (``tests/test_draw.py``).

.. list-table::
   :header-rows: 1

   * - cell
     - area, um2
     - wiring, fF
     - kit cell
     - area, um2
     - wiring, fF
   * - ub_einvn_close_1
     - 12.512
     - 5.254
     - sky130_fd_sc_hd__einvn_1
     - 6.256
     - 3.186
   * - ub_einvn_far_1
     - 12.512
     - 5.356
     - sky130_fd_sc_hd__einvn_1
     - 6.256
     - 3.186
   * - ub_einvn_close_2
     - 17.517
     - 7.318
     - sky130_fd_sc_hd__einvn_2
     - 8.758
     - 4.479
   * - ub_einvn_far_2
     - 17.517
     - 7.325
     - sky130_fd_sc_hd__einvn_2
     - 8.758
     - 4.479
   * - ub_einvn_close_4
     - 26.275
     - 11.230
     - sky130_fd_sc_hd__einvn_4
     - 13.763
     - 6.963
   * - ub_einvn_far_4
     - 26.275
     - 11.223
     - sky130_fd_sc_hd__einvn_4
     - 13.763
     - 6.963
   * - ub_einvp_close_1
     - 12.512
     - 5.255
     - sky130_fd_sc_hd__einvp_1
     - 6.256
     - 3.187
   * - ub_einvp_far_1
     - 12.512
     - 5.330
     - sky130_fd_sc_hd__einvp_1
     - 6.256
     - 3.187
   * - ub_einvp_close_2
     - 17.517
     - 7.328
     - sky130_fd_sc_hd__einvp_2
     - 8.758
     - 4.553
   * - ub_einvp_far_2
     - 17.517
     - 7.336
     - sky130_fd_sc_hd__einvp_2
     - 8.758
     - 4.553
   * - ub_einvp_close_4
     - 26.275
     - 11.241
     - sky130_fd_sc_hd__einvp_4
     - 13.763
     - 6.972
   * - ub_einvp_far_4
     - 26.275
     - 11.233
     - sky130_fd_sc_hd__einvp_4
     - 13.763
     - 6.972
   * - ub_ebufn_close_1
     - 15.014
     - 6.327
     - sky130_fd_sc_hd__ebufn_1
     - 10.010
     - 4.870
   * - ub_ebufn_far_1
     - 16.266
     - 6.759
     - sky130_fd_sc_hd__ebufn_1
     - 10.010
     - 4.870
   * - ub_ebufn_close_2
     - 20.019
     - 8.549
     - sky130_fd_sc_hd__ebufn_2
     - 11.261
     - 6.123
   * - ub_ebufn_far_2
     - 20.019
     - 8.506
     - sky130_fd_sc_hd__ebufn_2
     - 11.261
     - 6.123
   * - ub_ebufn_close_4
     - 30.029
     - 12.835
     - sky130_fd_sc_hd__ebufn_4
     - 16.266
     - 8.545
   * - ub_ebufn_far_4
     - 30.029
     - 12.778
     - sky130_fd_sc_hd__ebufn_4
     - 16.266
     - 8.545
   * - ub_ebufn_close_8
     - 50.048
     - 21.772
     - sky130_fd_sc_hd__ebufn_8
     - 26.275
     - 14.013
   * - ub_ebufn_far_8
     - 50.048
     - 21.698
     - sky130_fd_sc_hd__ebufn_8
     - 26.275
     - 14.013

The close and far cells of one drive have the same area but for ebufn_1, whose far cell is one site wider. In a far cell the data net's met1 ends over the n stacks' last contact, and Z's vertical must keep its spacing from it. The wiring of a close and far pair differs by at most 0.43 fF, in ebufn_1. The einvn and einvp cells take 1.91 to 2.00 times the kit's area and the ebufn cells 1.50 to 1.90 times.

Sign-off of the drawn cells
---------------------------

``signoff/umbrellabus.toml`` signs the drawn cells off as a cell library (kind cells, kit sky130). It includes the locked ``signoff/umbrellabus.limits.toml``, with the corners tt_025C_1v80 and ss_125C_1v60 and the arc bound of 5 percent or 2 ps, and one of two sample files by its ``[vars]`` entry ``sample``. ``signoff/umbrellabus.ci.toml`` holds CI's sample, the close and far einvn_1, einvp_2 and ebufn_2, and ``signoff/umbrellabus.release.toml`` all twenty cells. Each names the merged Liberty of its set at both corners. signoff simulates the netlists that it extracts with ``parasitics = "rc"``, and reads the Verilog models with path delays that ``umbrellabus verilog`` writes into build/verilog (Characterisation method, Verilog path delays).

Pending rows keyed ``umbrellabus:`` hold in both variants and rows keyed ``umbrellabus-release:`` in the release variant only, so that a row of a cell outside CI's sample does not stand empty there.

The runs of 2026-12-25 gave these verdicts, the CI sample's in ``.ci/run`` on a fresh clone of commit cb40de9 and the release variant's on the release libraries of Characterisation from extraction.

.. list-table::
   :header-rows: 1

   * - command
     - verdict
   * - ``signoff run signoff/umbrellabus.toml -D sample=ci``
     - ``SIGNOFF OPEN umbrellabus-ci (not signed off): 10 passed; open: routed, arcs; not applicable: spec, rebuilt, goals``
   * - ``signoff run signoff/umbrellabus.toml -D sample=release``
     - ``SIGNOFF OPEN umbrellabus-release (not signed off): 9 passed; open: routed, liberty, arcs; not applicable: spec, rebuilt, goals``

.. list-table::
   :header-rows: 1

   * - group line
     - CI sample
     - release variant
   * - lock
     - PASS, 2 of 2
     - PASS, 2 of 2
   * - drc
     - PASS, 6 of 6
     - PASS, 20 of 20
   * - abutment
     - PASS, 1 of 1
     - PASS, 1 of 1
   * - lvs
     - PASS, 12 of 12
     - PASS, 40 of 40
   * - pex
     - PASS, 6 of 6
     - PASS, 20 of 20
   * - lef
     - PASS, 18 of 18
     - PASS, 60 of 60
   * - original
     - PASS, 6 of 6
     - PASS, 20 of 20
   * - routed
     - OPEN, 0 of 1
     - OPEN, 0 of 1
   * - logic
     - PASS, 25 of 25
     - PASS, 80 of 80
   * - liberty
     - PASS, 74 of 74
     - OPEN, 222 of 224
   * - arcs
     - OPEN, 112 of 168
     - OPEN, 361 of 547
   * - faults
     - PASS, 4 of 4
     - PASS, 4 of 4

The routed check waits for the placed and routed block (pending row ``umbrellabus:routed``). The release variant's two liberty items are ub_ebufn_far_1's disable arc at ss_125C_1v60, which the disable check left out, and ub_ebufn_close_8's absence at ss_125C_1v60, where the AC check of its enable pin's capacitance left it out (Characterisation from extraction). ub_ebufn_close_8's absence also leaves an arcs item of that cell and corner that has no table to simulate, listed by its own row. Every other failing arcs item is a delay or slew on Z, each with a ``tool:`` row of its own, and the project's direct runs stand in for it (Characterisation from extraction, Stand-in for signoff's three-state arcs). Capacitance, leakage and energy items all pass.

In the CI sample each cell has 14 arcs items at each corner.

.. list-table::
   :header-rows: 1

   * - cell
     - tt_025C_1v80 passed
     - ss_125C_1v60 passed
   * - ub_einvn_close_1
     - 11 of 14
     - 9 of 14
   * - ub_einvn_far_1
     - 10 of 14
     - 8 of 14
   * - ub_einvp_close_2
     - 11 of 14
     - 9 of 14
   * - ub_einvp_far_2
     - 6 of 14
     - 6 of 14
   * - ub_ebufn_close_2
     - 12 of 14
     - 11 of 14
   * - ub_ebufn_far_2
     - 12 of 14
     - 7 of 14

In its 56 failing items the tables lie 5.2 to 56.4 percent below signoff's figures, and the direct runs at the index less Z's counted capacitance lie within 1.7 percent of the tables (``umbrellabus standin signoff/umbrellabus.toml --define sample=ci`` in the same CI run).

The faults of ``signoff/umbrellabus.toml`` are planted in a copy. ``exchanged_netlists`` exchanges the schematics of ub_einvn_close_1 and ub_einvn_far_1, and the stack-order check refuses them. ``exchanged_netlists_lvs`` plants the same patch, and signoff's lvs check finds the layout wired differently from the schematic. ``exchanged_ebufn_netlists_lvs`` exchanges the schematics of ub_ebufn_close_2 and ub_ebufn_far_2 and nothing else, and signoff's lvs check finds both cells wired differently. ``exchanged_extracted`` exchanges the extracted netlists of the einvn drive 1 cells in the copy's build, and the stack-order check refuses them. All four are caught in both variants, and the clean project passes lvs.

Rules kept by construction
--------------------------

Magic's full rules are run by ``umbrellabus draw`` on every cell, and a cell with any error but the three tap rules (nwell.4, LU.2 and LU.3, which the row's tap cells meet) fails the command. The kit's KLayout deck and Magic's rules run again in signoff's drc and abutment checks. Some rules are met by the plan itself.

- The middle node between two gates is 0.25 um long, the diffusion overhang of poly.7. The schematic's junction areas assume 0.21 um, so the extracted middle nodes are about 19 percent larger (design review, L-1).
- Where the two gates of a finger differ in width, as the p gates of every drive 2 to 8 cell do, the middle node is 0.325 um long. The wider gate's diffusion reaches 0.25 um beyond it (poly.7) and stops 0.075 um short of the narrower gate's poly (poly.4). Neither deck that signoff runs codes poly.7 at such a jog, so ``umbrellabus draw`` refuses a plan in which any gate has less than 0.25 um of its own diffusion over its whole width on either side, and ``tests/test_draw.py`` holds every drawn cell to it (design review, L-9).
- Poly contacts keep 0.11 um from psdm (licon.9), which neither deck codes. psdm covers the top band as in the kit's cells but stops short of the n stacks' A pads, and ``tests/test_draw.py`` holds every poly contact of every cell to the clearance.
- Pads near the cell's ends keep their npc 0.27 um inside the boundary (npc.2), since the kit's cells carry npc to their edges.
- Implants are written as Magic's mask hints. Hints set before the labels and ports reach the GDS with their first rectangle only, so the template sets them last.
