steer_ctrl state logic
======================

steer_ctrl (rtl/steer_ctrl.sv) holds the phase state of denvmod and drives the 18 steering lines of the I and Q vga. A state word is decoded to the lines of the denvmod architecture (section State table) and stored in two registers. The make register takes the new lines at the load edge and the hold register copies the make register at every falling edge. Each output is the OR of both, so the lines of a new state rise at the load edge while the old ones stay high until the next falling edge. No group of pos, neg and dump lines is therefore ever without a conducting cascode.

``make logic`` synthesises the RTL with Yosys on the kit's stdcells (rtl/synth.ys). It writes the gate-level Verilog build/logic/steer_ctrl.v and the SPICE netlist build/logic/steer_ctrl.spice that the transient benches include. The netlist holds 38 flip-flops (sg13g2_dfrbpq_1) among 138 cells.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - clock, 500 MHz at most; both edges are used
   * - rst_n
     - in
     - reset, low active, asserted asynchronously and released through a two-stage synchroniser
   * - load
     - in
     - takes state at a rising clock edge when high
   * - state[3:0]
     - in
     - phase state k, for a phase of k x 22.5 deg
   * - i_pos[2:0], i_neg[2:0], i_dump[2:0]
     - out
     - I vga steering lines, bit 0 for the 1-unit group, bit 1 for the 4-unit group, bit 2 for the 8-unit group
   * - q_pos[2:0], q_neg[2:0], q_dump[2:0]
     - out
     - Q vga steering lines, same coding

Timing
------

load and state are sampled at the rising edge of clk. At a rising edge with load high (a load edge) the lines of the new state rise. At the next falling edge the lines that the new state does not use fall. Loads may follow on consecutive rising edges, because a falling edge always separates two load edges.

Asserting rst_n sets the lines of state 0 at once, without a clock. After rst_n is released, two rising edges pass through the synchroniser, and the third rising edge is the first that can load a state. Until a reset has been applied the lines are unknown, so rst_n must be asserted at power-up.

Every output comes from a register through one OR gate. Outputs are timed to the falling clock edge (section Flow), so the new lines settle before the edge that drops the old ones.

Testbench
---------

The testbench (benches/steer_ctrl_tb.sv) reads the state table that the model writes at build time (build/model/state_table.txt, ``make table``). A row whose lines do not encode its own I and Q weights, or whose phase is not k x 22.5 deg, counts as a failure. An unreadable table or one without 16 rows stops the bench.

The clock runs at 500 MHz (2 ns period) and the inputs change 0.3 ns after each rising edge. The bench drives these sequences:

- a reset, then every state in turn with two idle cycles after each,
- all 256 ordered pairs of states as back-to-back loads,
- every jump of 180 deg (k to k + 8) back to back and with an idle cycle, and the jumps 0 to 8, 8 to 4 and 4 to 12,
- load held high on one state for four cycles,
- 6000 cycles of random loads from a fixed seed, with load high in three cycles of four and, in one cycle of three, the state 180 deg from the last one loaded,
- a reset asserted 0.7 ns after a load edge, while old and new lines are both high, then every state in reverse order.

It checks the following, and counts every miss as a failure:

- all 18 lines against the table 0.5 ns after every clock edge, where the lines after a load edge must be those of the old state OR the new one, and after the next falling edge those of the new state alone,
- on every change of a line, that no group of pos, neg and dump lines is without a high line and that no line is unknown,
- that a line rises only within 0.4 ns after a load edge, and falls only within 0.4 ns after the falling edge that follows a load edge,
- that the lines are those of state 0 while rst_n is asserted and after its release,
- that every state has been loaded.

The edge and group checks are suspended while a reset is asserted, because a reset moves the lines at once.

The reset test (benches/steer_ctrl_reset_tb.sv) starts with every input and register unknown. It asserts rst_n with the clock stopped, then runs the clock with load and state unknown, then releases rst_n with load low. It samples the outputs once before the clock starts and in every half cycle after it, and counts the outputs that were unknown in any sample.

denvmod/logic.py compiles both benches with ``iverilog -g2012`` on the RTL and on the gate-level netlist with the kit's stdcell Verilog models, and runs them in vvp. It prints the sums ``failures = N`` and ``reset_unknowns = N``, which the rows logic_bench and logic_reset hold to zero. A missing tool, table or netlist, a simulation that exits with an error, a missing end marker or an unreadable summary makes it exit non-zero with no figure. Icarus ignores the specify blocks of the cell models, so the gate-level run has no delays and checks function, not timing.

Bench results
~~~~~~~~~~~~~

From ``make logic_bench`` (``build/venv/bin/python -m denvmod.logic``):

.. list-table::
   :header-rows: 1

   * - View
     - Checks
     - Loads
     - Failures
     - Unknown outputs after reset
   * - RTL
     - 23648
     - 5092
     - 0
     - 0 of 18
   * - gate level
     - 28585
     - 5092
     - 0
     - 0 of 18

The planted fault tests/faults/old_lines_at_load_edge.patch writes the hold register at the load edge with the new state, as the make register is written. The old lines then fall at the load edge. ``signoff run`` rebuilds the netlist with ``make logic`` and expects the row logic_bench to fail. It failed with 25024 failures over both views.

Flow
----

flow/run.sh runs the stock OpenROAD-flow-scripts flow (``make -f $FLOW_HOME/Makefile``, platform ihp-sg13g2) on rtl/steer_ctrl.sv with flow/config.mk and flow/constraint.sdc. It first empties build/flow and writes every output there. The flow synthesises its own netlist from the RTL (Yosys with read_slang), apart from the one that ``make logic`` writes.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - clock
     - 2.0 ns (500 MHz) on clk
   * - derate
     - 0.95 early and 1.05 late, on cells and nets
   * - corners
     - slow (sg13g2_stdcell_slow_1p08V_125C) and fast (sg13g2_stdcell_fast_1p32V_m40C)
   * - repair margins
     - 0.1 ns setup, 0.05 ns hold
   * - load and state
     - 0.4 ns after the rising edge, driven by sg13g2_buf_4
   * - rst_n
     - at most 2.0 ns to the synchroniser, no hold check
   * - outputs
     - 6 fF each, due at the falling edge
   * - floorplan
     - 30% core utilisation, placement density 0.6
   * - clock tree
     - at most 8 sinks a cluster, buffers 100 um apart
   * - routing tracks
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5, layer adjustment 0.3
   * - fill
     - sg13g2_fill_1 and sg13g2_fill_2, no decap
   * - cores
     - 2

The output load is the input capacitance of the largest first inverter of the line drivers in the vga cell (dump2, nmos 1 um and pmos 2 um at 0.13 um), 6.0 fF from charge over a 1.2 V swing in ngspice at typical. The lines have no capture register. An output delay of zero against the falling edge makes every line that a load edge raises settle within half a period, before the falling edge that drops the old lines. A line that falls at that edge must settle within a period. Port buffers are left out (DONT_BUFFER_PORTS), because they cost 0.13 ns of that half period at the slow corner and the outputs see only 6 fF.

flow/corner_slack.tcl runs at the end of the final report step, on the extracted parasitics, and writes the worst setup and hold slack of each corner to 6_corner_slack.rpt. denvmod/flow.py runs flow/run.sh, then reads that report and the count of detailed-route violations from the metrics of the route step. A report or value that is missing or unreadable makes it exit non-zero.

Flow results
~~~~~~~~~~~~

From ``make flow`` (``build/venv/bin/python -m denvmod.flow``), 2.2 minutes on 2 cores:

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - worst setup slack
     - 0.133 ns
     - 0.640 ns
   * - worst hold slack
     - 0.299 ns
     - 0.126 ns

The detailed router left 0 violations. The block has 184 cells without fill (38 flip-flops, 12 clock buffers and 20 clock inverters, 30 repair buffers), on a die of 132.3 um by 132.3 um at 35% utilisation. The critical path at the slow corner runs from the clock through two tree buffers (0.36 ns), a make register and its OR gate to an output.

The closing notes of signoff recommend SKIP_CTS_REPAIR_TIMING with the SDC sourced again after the clock tree, so that port delays follow the tree. That step is left out because every port delay here counts from the ideal clock edge, which is pessimistic for the outputs. The flow's own ``make lvs`` fails as installed and is not run.
