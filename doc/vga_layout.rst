vga layout
==========

The vga cell is drawn once by layout/vga.py and used for both the I and the Q instance. The script reads the instance list and every size from cells/vga.spice, places the kit's PCells (SG13_dev) that layout/pcells.py writes to build/pcells, and wires them by hand-placed rectangles. ``make layout`` writes build/gds/vga.gds. An instance that is not a transconductor npn13G2, a unit cascode or replica load named ``xm<side>_<role><n>``, or a line driver ``x<n|p><1|2>_<line>`` stops the script with its name, as do units of unequal size and fingers that the PCells would draw broken.

.. image:: vga_layout.png

The picture is written by layout/picture.py (KLayout LayoutView with the kit's layer properties) through ``make picture``.

Floorplan
---------

The cell is 162.5 um wide and 27.7 um high. From the bottom up it holds:

- a substrate tap strip along the whole width, which carries vss, with the input lines in_p and in_n on Metal3 above it,
- the transconductor row of eight npn13G2 in the order a b b a b a a b, so both transconductors share one centroid,
- a second substrate tap strip, then the collector trunks col_a and col_b on Metal4, 0.5 um wide and 2.4 um apart,
- the cascode array, with the sink trunk on Metal3 over its dump cascodes and the output trunks out_p and out_n on Metal5, 0.5 um wide, over the whole array,
- the nine gate lines on Metal3.

Each trunk on Metal4 or Metal5 ends just beyond its outermost taps, and every tap climbs to it through a stack of square via pads. The collector trunks carry about 1.2 mA DC and the output trunks up to about 1.2 mA. Their width has not been checked against the kit's electromigration limits.

The nine line drivers stand left of the array, one slice a steering line. Each slice holds its two inverters side by side, the nmos below and the pmos above in one NWell shared by all slices, with a well tap strip above the pmos. Its input pin runs down to the bottom edge on Metal2, and its output runs up on Metal2 to its gate line. The vdd trunk on Metal3 spans the slices only, at the height of the sink trunk, and each slice's well tap climbs to it on Metal2.

Each npn13G2 ties its emitter plate on Metal2 down to the lower tap strip, both ends of its base bar to its input line, and its collector bar through a 0.3 um Metal2 stub up to its collector trunk, which it meets with two vias at each level. The collector stubs fall midway between one unit's dump strap and the next unit's collector strap, so the npn pitch is a whole number of array columns (three).

Cascode array
-------------

The array has 28 columns at a pitch of 4.65 um: a dummy, the 13 positions of a pair of units (side a, then side b), and a dummy. By position the groups are 2 2 2 1 2 1 0 1 2 1 2 2 2, where group 0 is the one-unit group, 1 the four-unit group and 2 the eight-unit group, so the three groups of each side share the centre of that side's units. The dummies are a unit's devices with every terminal on vss, which LVS drops.

A unit is one column. Its dump, neg and pos cascodes and its replica load are stacked from the bottom, with their fingers across the column. The gates are joined by a poly bar at the left of each device and reach the gate lines on three Metal2 straps, in the order dump, neg and pos from the left. The pos gate strap lies next to the output straps because it is the shortest of the three beside them. The replica load's gate and source join the dump strap on Metal1.

Four straps over the devices carry the pos output, the collector, the neg output and the dump return, the first three 0.8 um apart. The collector takes the inner diffusions of each cascode, whichever of drain and source the netlist names it. Its strap is on Metal2, lies midway between the two output straps and runs from the lower collector trunk to 0.25 um above the pos cascode, so it reaches past the outer stripes of the pos cascode as it does past those of the neg cascode. The output straps are on Metal3 and meet each drain stripe through a via1 and via2 stacked on a Metal2 landing of the minimum area. Both span the neg cascode to the replica load's drain. The dump strap covers the dump cascode only and meets the sink trunk, which carries the dump current of all 26 units to the sum tank centre tap outside the cell. The dump cascodes are therefore off vdd, and the sum tank carries the same DC current in every state. A Metal1 stripe runs past its diffusion only as far as its own strap.

The two output tracks lie over the lower stripes of the neg cascodes and over the replica loads, at the ends of the output straps. At the array centre the trunks swap tracks (out_n jogs on Metal5 and out_p passes under it on Metal4), so each output sees the neg cascodes, the pos cascodes and the loads alike. An a unit and a b unit differ only in the vias that join each strap to its trunk.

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
     - Metal5
     - right end of the output trunks
   * - col_a, col_b
     - Metal4
     - left end of the collector trunks
   * - pos0 to dump2
     - Metal2
     - bottom edge, at the input of each line driver
   * - sink
     - Metal3
     - left end of the sink trunk, over the first unit's dump cascode
   * - vdd
     - Metal3
     - left end of the vdd trunk, level with the dump cascodes
   * - vss
     - Metal1
     - left end of the lower substrate tap strip

Checks
------

signoff/vga.toml judges the cell: DRC in the kit's KLayout deck (density and antenna rules are not run), LVS by Magic and netgen, extraction of capacitance only (Magic gives the wires no resistance and extracts no inductance), and the row weight_phase_spread. The row is the largest phase deviation of the weights -13, -12, -9, -5, +5, +9 and +12 from +13 at 24.125 GHz, with 180 deg taken from the negative weights. Its bench (benches/vga_weights.sp) loads the vga as vga_block does, with the second vga dumping on the same sum tanks, the driver input and the collector resonators, and denvmod/weights.py computes the figure from the printed phases. The planted fault tests/faults/vga_cascode_gate.patch puts the pos cascode of each side's one-unit group on the four-unit line, which LVS catches.

``signoff run signoff/vga.toml`` in the CI run of commit 0554d94 gave DRC 0, LVS matched (148 devices, 18 ports), the planted fault caught by LVS and the row as follows, each corner within 0.002 deg of the same bench on the cell with its dump drains on vdd (commit b0d69f0). Its bench loads the vga with the tank values of vga_block (104 pH sum coils, 420 pH collector coils).

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted (deg)
   * - typical
     - 0.64
   * - slow_cold
     - 0.34
   * - slow_hot
     - 0.25
   * - fast_cold
     - 1.31
   * - fast_hot
     - 1.28

The limit is 2 deg.

Wiring capacitance
------------------

The extracted wiring is far larger than the first estimated wire loads, which cells/vga_wire_loads.spice now takes from this extraction. The table gives the sum of every capacitor on each net in the output of ``signoff extract signoff/vga.toml vga`` at commit 5f3d590, to ground and to other nets (639.5 fF in all).

.. list-table::
   :header-rows: 1

   * - Net
     - First estimate (fF)
     - Extracted (fF)
   * - col_a, col_b
     - 4
     - 49.9, 50.8
   * - out_p, out_n
     - 8
     - 55.0, 54.7
   * - gate_pos0, gate_neg0, gate_dump0
     - 2
     - 39.6, 61.7, 62.7
   * - gate_pos1, gate_neg1, gate_dump1
     - 4
     - 75.3, 90.5, 94.1
   * - gate_pos2, gate_neg2, gate_dump2
     - 6
     - 98.4, 129.2, 116.7

On each output the largest parts are 10.8 fF to the other output, 8.0 fF to col_a, 8.4 fF to col_b, 7.7 fF to gate_dump2 and 7.0 fF to vss. On each collector they are 15 to 17 fF to vss, 7.6 fF (col_a) and 8.9 fF (col_b) to vdd, 8.0 to 8.4 fF to each output and 4.7 fF to the other collector. col_a couples to out_p and out_n within 0.02 fF and col_b within 0.05 fF. With the dump return the collectors couple to sink by the same 7.6 and 8.9 fF in place of vdd, and no collector or output net changes by more than 0.05 fF (638.6 fF in all). Both sink and vdd are quiet at 24 GHz, so the wire loads still lump that coupling to vss.

Much of what remains lies in the PCells' own Metal1. By the sidewall coefficient of the kit's extraction rules, the source and drain stripes of one cascode, 0.35 um apart over a 2 um finger, couple about 0.2 fF per pair, which is about 5 fF of each output-to-collector figure over 13 units. The stripes of the replica loads, with 2.95 um fingers, account in the same way for most of the coupling to gate_dump2.
