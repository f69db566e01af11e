vga layout
==========

The vga cell is drawn once by layout/vga.py and used for both the I and the Q instance. The script reads the instance list and every size from cells/vga.spice, places the kit's PCells (SG13_dev) that layout/pcells.py writes to build/pcells, and wires them by hand-placed rectangles. ``make layout`` writes build/gds/vga.gds. An instance that is not a transconductor npn13G2, a unit cascode or replica load named ``xm<side>_<role><n>``, or a line driver ``x<n|p><1|2>_<line>`` stops the script with its name, as do units of unequal size and fingers that the PCells would draw broken.

.. image:: vga_layout.png

The picture is written by layout/picture.py (KLayout LayoutView with the kit's layer properties) through ``make picture``.

Floorplan
---------

The cell is 163.3 um wide and 30.9 um high. From the bottom up it holds:

- a substrate tap strip along the whole width, which carries vss, with the input lines in_p and in_n on Metal3 above it,
- the transconductor row of eight npn13G2 in the order a b b a b a a b, so both transconductors share one centroid,
- a second substrate tap strip, then the trunks col_a, vdd and col_b on Metal3, 1.2 um apart, with vdd between the collectors so that they couple to an AC ground rather than to each other,
- the cascode array,
- the output trunks out_p and out_n on Metal3, 2 um apart,
- the nine gate lines on Metal3.

The nine line drivers stand left of the array, one slice a steering line. Each slice holds its two inverters side by side, the nmos below and the pmos above in one NWell shared by all slices, with a well tap strip above the pmos. Its input pin runs down to the bottom edge on Metal2, and its output runs up on Metal2 to its gate line.

Each npn13G2 ties its emitter plate on Metal2 down to the lower tap strip, both ends of its base bar to its input line, and its collector bar through a stub up to its collector trunk. The collector stubs fall midway between one unit's vdd strap and the next unit's collector strap, the only straps that reach down to the trunks, so the npn pitch is a whole number of array columns (three).

Cascode array
-------------

The array has 28 columns at a pitch of 4.65 um: a dummy, the 13 positions of a pair of units (side a, then side b), and a dummy. By position the groups are 2 2 2 1 2 1 0 1 2 1 2 2 2, where group 0 is the one-unit group, 1 the four-unit group and 2 the eight-unit group, so the three groups of each side share the centre of that side's units. The dummies are a unit's devices with every terminal on vss, which LVS drops.

A unit is one column. Its dump, neg and pos cascodes and its replica load are stacked from the bottom, with their fingers across the column. The gates are joined by a poly bar at the left of each device and reach the gate lines on three Metal2 straps (pos, neg and dump). The replica load's gate and source join the dump strap on Metal1. Four Metal2 straps over the devices, 0.8 um apart, carry the pos output, the collector, the neg output and vdd. The collector takes the inner diffusions of each cascode, whichever of drain and source the netlist names it, and its strap lies midway between the two output straps. Both output straps start at the neg cascode and cross both output trunks, and the collector and vdd straps cross all three lower trunks, so every unit loads out_p and out_n alike and col_a and col_b alike. An a unit and a b unit differ only in the via that joins each strap to its trunk.

Ports
-----

Every port is labelled in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - in_p, in_n
     - Metal3
     - left end of the input lines, under the transconductor row
   * - out_p, out_n
     - Metal3
     - right end of the output trunks
   * - col_a, col_b
     - Metal3
     - left end of the collector trunks
   * - pos0 to dump2
     - Metal2
     - bottom edge, at the input of each line driver
   * - vdd
     - Metal3
     - left end of the vdd trunk
   * - vss
     - Metal1
     - left end of the lower substrate tap strip

Checks
------

signoff/vga.toml judges the cell: DRC in the kit's KLayout deck (density and antenna rules are not run), LVS by Magic and netgen, extraction of capacitance only (Magic gives the wires no resistance and extracts no inductance), and the row weight_phase_spread. The row is the largest phase deviation of the weights -13, -12, -9, -5, +5, +9 and +12 from +13 at 24.125 GHz, with 180 deg taken from the negative weights. Its bench (benches/vga_weights.sp) loads the vga as vga_block does, with the second vga dumping on the same sum tanks, the driver input and the collector resonators, and denvmod/weights.py computes the figure from the printed phases. The planted fault tests/faults/vga_cascode_gate.patch puts the pos cascode of each side's one-unit group on the four-unit line, which LVS catches.

The run of signoff/vga.toml gave DRC 0, LVS matched (148 devices, 17 ports) and the row as follows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic (deg)
     - Extracted (deg)
   * - typical
     - 0.63
     - 1.01
   * - slow_cold
     - 0.42
     - 0.94
   * - slow_hot
     - 0.36
     - 1.06
   * - fast_cold
     - 1.72
     - 0.98
   * - fast_hot
     - 1.27
     - 1.08

The limit is 2 deg.

Wiring capacitance
------------------

The extracted wiring is much larger than the estimated wire loads of cells/vga_wire_loads.spice. The table gives the sum of every extracted wiring capacitance on each net, to ground and to other nets (731.6 fF in all).

.. list-table::
   :header-rows: 1

   * - Net
     - Estimated (fF)
     - Extracted (fF)
   * - col_a, col_b
     - 4
     - 62.1, 61.0
   * - out_p, out_n
     - 8
     - 79.4, 81.1
   * - gate_pos0, gate_neg0, gate_dump0
     - 2
     - 42.2, 64.8, 65.6
   * - gate_pos1, gate_neg1, gate_dump1
     - 4
     - 82.4, 102.3, 104.8
   * - gate_pos2, gate_neg2, gate_dump2
     - 6
     - 112.5, 152.5, 138.4

On each output the largest parts are 17 fF to gate_dump2 (the source strips of the replica loads beside their drains), 14 fF to the other output and 11 fF to each collector. On each collector they are 18 fF to vdd and 14 to 17 fF to vss. col_b couples 0.8 fF more to out_p than to out_n, while col_a couples to both within 0.05 fF. The cause of that difference was not found.
