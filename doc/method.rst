Characterisation method
=======================

This document states each measurement that umbrellabus writes into Liberty, once. The characteriser builds its decks from the templates in ``decks/``, runs them in ngspice, reads the ``name = value`` lines that the decks print, and writes one Liberty file per cell and corner and one merged file per corner.

Inputs
------

Each cell is simulated on the netlist that ``signoff extract`` writes for it (``build/extracted/CELL.spice``). For the kit's cells that is Magic's extraction of the kit layout with ``parasitics = "c"``, the same netlist that signoff simulates.

The device models are the kit's ``libs.tech/combined`` files. A deck carries the ``.param`` and ``.include`` lines of the corner's ``.lib`` section of ``sky130.lib.spice`` rather than the ``.lib`` statement itself, which parses in a fraction of the time and gives the same numbers.

Thresholds, slew thresholds, the slew derate and the units come from the header of the kit's Liberty file of the same corner, read with liberty-parser. A corner that the kit does not ship takes them from the kit's files of the same process, after a check that those files agree. A missing header attribute stops the run.

Every deck sets ``num_threads=1`` and ``gmin=1e-15``. The low ``gmin`` matters for leakage, where the default of 1e-12 S across every junction would add several picowatts to states that draw less than one.

Input edges and measured times
------------------------------

An input edge is a straight ramp from rail to rail whose 20 to 80 percent time, divided by the header's slew derate, equals the index value. Delays run from the input's crossing of the header's input threshold to the output's crossing of the output threshold. Output slews are the time between the slew thresholds, divided by the slew derate.

Load index
----------

The load index of every table on Z is the total net capacitance as OpenSTA counts it, which includes Z's own off-state capacitance. The characteriser measures that capacitance first and simulates an external capacitor of the index minus it.

The first load is the off-state capacitance plus 0.5 fF. The kit's loads for the same function and drive follow, less any that lie within 1.2 times the first. Loads are then added at the ratio of the kit's last two until the index reaches 240 fF, which stands for the longest strap with eight parked drivers until the straps are extracted. The input transitions are the kit's seven for the same function and drive.

Arcs
----

.. list-table::
   :header-rows: 1

   * - arc
     - timing_type
     - stimulus
   * - A to Z
     - combinational
     - the enable held at its enabling level, A rising and then falling in one transient, both output edges measured
   * - TE_B or TE to Z
     - three_state_enable
     - A held at the level that gives the measured edge, Z held at the opposite rail, the enable ramped to its enabling level

Before an enable edge, Z is held at the opposite rail by a switch of 1 ohm to a source at that rail. The switch opens 20 ps before the enable ramp starts, so the enable edge and not leakage or coupling sets where Z starts. A cell fails if Z lies more than 10 percent of the swing from that rail at the start of the ramp.

The enable and disable senses follow the kit. For einvn and ebufn the enable arc is negative_unate from TE_B, for einvp positive_unate from TE.

Capacitance
-----------

Each capacitance is charge over swing. A source ramps the pin from 0 V to VDD in 10 ns, holds it for 20 ns and ramps it back. The charge that the source delivers over the rising ramp and 10 ns of settling, divided by VDD, is the rise capacitance, and the same over the falling ramp is the fall capacitance.

.. list-table::
   :header-rows: 1

   * - pin
     - bias
     - written
   * - A
     - the enable at its disabling level, Z held at 0 V by a source
     - capacitance is the mean of rise and fall
   * - TE_B or TE
     - A at the level that makes the enabled output low, Z held at 0 V by a source
     - capacitance is the mean of rise and fall
   * - Z
     - the enable at its disabling level, measured once with A low and once with A high
     - the A level whose larger edge value is larger gives rise_capacitance and fall_capacitance, the larger of the two is capacitance, and both levels go into rise_capacitance_range and fall_capacitance_range

Z's capacitance depends on A in the far arrangement, because the A-gated devices next to Z join it to the inner node of the stack that A turns on. The larger value is written so that a parked driver never loads a bus less than it does in silicon.

Leakage
-------

Leakage is VDD times the current drawn from VPWR, which also feeds VPB, at an operating point. It is measured in every static state.

.. list-table::
   :header-rows: 1

   * - state
     - Z
     - written as
   * - enabled, A low or high
     - driven by the cell
     - leakage_power of that state
   * - disabled, A low or high
     - held at 0 V and at VDD by a source
     - leakage_power of that state, the larger of the two Z levels

Liberty's ``when`` can name only the inputs, and a disabled driver's leakage depends on where the bus rests, so the larger value is written. cell_leakage_power is the mean of the four written states.

Internal power
--------------

Internal energy is VDD times the charge drawn from VPWR over the window from the input edge to the next edge, less the charge that the external load takes on a rising output (the external capacitance times VDD). Energies of the A to Z arc are written for both output edges. Energies of the enable arc are written under ``when`` on A, rise_power for the enable that raises Z and fall_power for the one that lowers it.

Failures
--------

A cell fails when ngspice exits with an error, when a transient takes more than 200,000 time points, or when a measurement that the deck should print is missing. A failed cell is left out of every Liberty file and its reason is printed and written to ``build/characterise/SET_CORNER.failures.json``. No value is filled in.

Stand-in for signoff's three-state arcs
---------------------------------------

signoff's arcs check loads Z with the whole index as an external capacitor, which counts Z's off-state capacitance twice. Each arcs item that misses for that reason stands on signoff/pending as a 'tool:' row. ``umbrellabus standin`` reads signoff's report, and for every such item runs a direct simulation at the same input transition with the index minus the off-state capacitance as external load, and a second with the whole index. The item stands in when the table lies within the locked arc bound of the first run and the second reproduces signoff's ngspice figure within the same bound. The direct runs use their own decks and measure the written waveform in Python, apart from the characteriser's decks and measurements.
