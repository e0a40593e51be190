Cell set
========

The library holds 20 three-state drivers in two arrangements of the output stacks. In a close cell the series enable transistors sit next to Z and the A-gated transistors next to the rails. In a far cell the order is the other way round, as in the kit's own einvn, einvp and ebufn cells. The two arrangements follow the close and far networks of "Impact of Different Transistor Arrangements on Gate Variability" (Zimpeck et al., section 2).

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - enable
     - drives
   * - ub_einvn_close_N, ub_einvn_far_N
     - Z = !A
     - TE_B low enables
     - 1, 2, 4
   * - ub_einvp_close_N, ub_einvp_far_N
     - Z = !A
     - TE high enables
     - 1, 2, 4
   * - ub_ebufn_close_N, ub_ebufn_far_N
     - Z = A
     - TE_B low enables
     - 1, 2, 4, 8

Every cell has the kit's pins A, TE_B or TE, Z, VPWR, VGND, VPB and VNB, in the kit's order.

Cell table
----------

``cells/cells.toml`` describes each cell once, by name, kind, drive, arrangement, the number of output fingers, the widths of the data and enable devices of each output stack, and the enable inverter and, for ebufn, the data inverter. Device widths and finger counts are those of the kit's schematic of the same function and drive, so that a comparison with the shipped tables measures the arrangement and not a resizing. The table reader refuses a close cell whose devices differ from its far partner in anything but order, a drive whose output finger count differs from the drive, and any missing or non-positive width.

Schematics and Verilog
----------------------

``umbrellabus netlist`` writes ``cells/CELL.spice`` and ``cells/CELL.v`` for every row of the table. Both are committed and start with a line that names their generator. A test rewrites them into a scratch folder and fails if the committed files differ.

Each output stack is a strip of fingers, each finger a data and an enable transistor in series through an uncontacted diffusion node. Neighbouring fingers are mirrored so that they share a contact, and the contacts along the strip alternate between the rail and Z, starting at the rail. Finger ``k`` of a stack is named by role, as in ``Xpull_down_enable0``, and its internal node is ``pull_down_k``.

The schematic gives each device its junction areas and perimeters, since a schematic without them has no diffusion capacitance on Z and would understate the off-state capacitance that the bus sees. The diffusion length along the channel comes from the kit's design rules.

.. list-table::
   :header-rows: 1

   * - region
     - length (um)
     - rules
   * - contact at the end of a strip
     - 0.265
     - licon.11, licon.1, licon.5a
   * - contact between two fingers
     - 0.28
     - licon.11 on both sides of licon.1
   * - uncontacted node between the two gates of a finger
     - 0.21
     - poly.2

A region's area is its length times the device width, and its perimeter runs around all four sides, as Magic reports it. A region shared by two devices gives each of them half of its area and half of its perimeter, so every junction is counted once.

The Verilog model of a cell is a single gate primitive, ``notif0`` for einvn, ``notif1`` for einvp and ``bufif0`` for ebufn, with the power pins under ``USE_POWER_PINS``.

Stack order
-----------

The schematic's second line records which role sits next to Z in the pull-up and pull-down stacks. The characteriser does not trust that line. Before any run it reads the netlist's devices, merges every net that resistors join, as an RC extraction splits a net into pieces, and classifies the gate of every transistor that touches Z. A gate is a data gate when it is A or the output of an inverter whose input is A, and an enable gate when the same holds for the enable pin. Every transistor on Z of one polarity must have gates of one role, and each must reach its rail through a series transistor of the other role. A close cell must show enable gates next to Z in both stacks and a far cell data gates. A netlist that differs from its name, or from its own recorded line, is refused and its cell fails with the reason. The kit's cells count as far, and their extracted netlists pass the same check.

``umbrellabus stack-order --set plain`` runs the check alone on every schematic of the sample, and ``--set drawn`` or ``--set drawn-ci`` on the RC extractions of the drawn cells. The [[fault]] ``exchanged_netlists`` of ``signoff/umbrellabus.toml`` exchanges the close and far schematics of einvn drive 1 under their own names, and the check must refuse both. ``exchanged_netlists_lvs`` plants the same patch for signoff's lvs check, ``exchanged_ebufn_netlists_lvs`` exchanges the close and far schematics of ebufn drive 2 for the same check, and ``exchanged_extracted`` exchanges the extracted netlists of the einvn drive 1 cells in the build.
