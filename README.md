# denvmod

denvmod is a 4-bit, 360 degree vector-modulation phase shifter for the LO path of one channel of a four-channel 24 GHz Doppler radar in IHP SG13G2. The LO is split into quadrature by a two-stage RC-CR polyphase filter, weighted by two current-steering VGAs whose currents add in one pair of tanks, and buffered into the mixer LO port. A phase state only moves current between cascode fingers, so the transconductor current, the input impedance and the phase of every finger stay the same in every state. Its main figure is an untrimmed RMS phase error of at most 4 deg over 24.0 to 24.25 GHz, 1.14 to 1.32 V and -40 to 85 C.

```
 lo_p/lo_n     Lin             i_p/i_n      +---------+  sum_p/sum_n                    out_p/out_n
 100 ohm ----+-(ct to vss)-[ppf]---------->  | vga (I) |--+--(Ls, ct via 10 ohm)--||--[driver]--(Ld)--> mixer LO
             |       DC block, q_p/q_n  -->  | vga (Q) |--+                           npn13G2 pair      100 ohm || 60 fF
             |       two RC-CR stages        +---------+
             |                ^               |  |    ^ 18 steering pins
             |                |    col_a -(Lcol)- col_b  (one coil a vga)
  iref --[bias]---vb_vga------+                       |
             +----vb_drv------------------------------|-------> driver bases
                                           [steer_ctrl] <-- clk rst_n load state[3:0]
```

| Block | Source | Content |
|---|---|---|
| ppf | cells/ppf.spice | DC block, two staggered RC-CR stages in rsil and cap_cmim, stage 1 driven on its 0 and 180 deg inputs, bias fed from vb_vga |
| vga | cells/vga.spice | two grounded-emitter transconductors of four npn13G2 each, their collectors col_a and col_b brought out to a coil, 13 unit cascodes a transconductor in groups of 1, 4 and 8 steered to out_p, out_n or the dump return sink, output load replicas, local line drivers; drawn in common centroid by layout/vga.py (doc/vga_layout.rst) |
| bias | cells/bias.spice | nmos input diode at the iref pin, whose copy alone feeds a vbe reference of eight npn13G2; a Widlar stage on it makes a PTAT current that is mirrored 16 times into the main reference, eight npn13G2 instances at the loads' density, so iref sets the operating point and nothing is mirrored back; nmos sense and pmos line driver hold the main reference's collector at one V_GS |
| driver | cells/driver.spice | pseudo-differential grounded-emitter npn13G2 pair, neutralised by the collector-base junctions of cross-coupled npn13G2 copies held off; an overdrive limiter whose degenerated detectors see the base swing through 0.6 pF on their own DC and pull vb_drv down by three times their excess current over 1.25 times a quiet replica's |
| denvmod | cells/denvmod.spice | the bias network and denvmod_core, which holds the other blocks, Lin and denvmod_loads. denvmod_loads holds the collector coils, the sum and driver tanks (lumped L with Q = 12) and estimated wire loads, and the model's block decks use it too. Both vgas return their dump current to the sum tank centre tap, so the tank carries the same DC current in every state |
| steer_ctrl | rtl/steer_ctrl.sv | state register and decoder to 18 registered one-hot steering lines with make-before-break update |

The state table, the pin list and the figure definitions are those of the denvmod architecture (sections State table, Ports of the analog macro denvmod and Figures). The datasheet (doc/datasheet.rst) gives the pins with their levels and timing, the state table, the characteristics at every corner with their curves, and application notes.

## Results

The figures come from the `signoff run` of commit 80ca9e9 on a clean clone (`.ci/run` with an empty HOME, exit 0, SIGNOFF PASS for both configurations). There the vga is simulated as drawn and extracted (capacitance only), and ppf, bias and driver as schematics with estimated wire loads. The corners are those of the denvmod architecture (section Corners): typical (tt, 1.2 V, 27 C), slow_cold and slow_hot (ss, 1.14 V, -40 C and 85 C, wcs), fast_cold and fast_hot (ff, 1.32 V, -40 C and 85 C, bcs). Each cell gives the worst value with its corner, and the range over the corners that the row covers. The schematic runs of `make schematic` and `make mismatch_schematic` were last made on commit 7a4d3e3, before the present bias network, and are not repeated here.

| Row | Limit | Extracted vga | Status |
|---|---|---|---|
| function_typical (states in sector) | at least 16 | 16 | met |
| function (states in sector) | at least 16 | 16 at every corner | met |
| phase_drift (span of the phase over the last ns of a 4.5 ns slot, LO input -25 dBm, 500 MHz clock, own row) | at most 0.3 deg | 0.21 deg, fast_cold (0.11 to 0.21) | met |
| rms_phase_error | at most 4 deg | 1.20 deg, fast_hot (0.94 to 1.20) | met |
| rms_gain_error | at most 0.8 dB | 0.21 dB, fast_hot (0.18 to 0.21) | met |
| gain | at least 0 dB | 3.24 dB, slow_hot (3.24 to 9.96) | met |
| input_reflection | at most -10 dB | -16.3 dB, slow_hot (-20.4 to -16.3) | met |
| mismatch_yield (share of 40 samples at or under 6 deg) | at least 0.9 | 40 of 40 at -40 C (0.44 to 2.87 deg) and at 85 C (0.44 to 2.67 deg) | met |
| gain_mismatch (least gain of every sample, own row) | at least 1 dB | 4.08 dB, 85 C sample 7 (6.02 to 9.20 dB at -40 C, 4.08 to 6.49 dB at 85 C) | met |
| supply_spread (sigma over mean of the supply current, own row) | at most 0.04 | 0.032 at -40 C, 0.028 at 85 C | met |
| compression (gain drop) | at most 1 dB | 0.13 dB, slow_hot (0.03 to 0.13) | met |
| supply_power | at most 29 mW | 16.2 mW, typical | met |
| npn_headroom (least V_CE) | at least 0.3 V | 0.426 V, slow_cold | met |
| bias_stability (phase margin, loop opened on the real loads) | at least 45 deg | 81.5 deg, slow_cold (81.5 to 103.4) | met |
| bias_startup (supply within 1% and line within 1 mV after a 1 ns ramp, own row) | at most 200 ns | 97.5 ns, slow_cold (45.3 to 97.5) | met |
| iref_zero_start (supply with iref at 0 from power-up over the operating point, own row) | at most 0.01 | 0.0050, slow_cold (0.0024 to 0.0050) | met |
| iref_removed (supply 9 to 10 us after iref is removed over the operating point, own row) | at most 0.01 | 0.0050, slow_cold (0.0024 to 0.0050) | met |
| iref_monotonic (least rise of the supply per 5 uA of iref from 0 to 150 uA, own row) | at least 0 | 73 uA, slow_cold (73 to 135) | met |
| model_agreement (model against transistors, RMS phase error) | at most 1.5 deg | 0.16 deg, slow_hot (0.0003 to 0.16) | met |
| logic_bench (failures, RTL and gates) | 0 | 0 | met |
| logic_reset (outputs unknown after reset) | 0 | 0 | met |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 0.133 ns, 0.299 ns | met |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 0.640 ns, 0.126 ns | met |
| flow_route (detailed-route violations) | 0 | 0 | met |
| rms_phase_error_stretch | at most 2.5 deg | 1.03 deg, typical | met (stretch, gates nothing) |
| common_mode_stability (ring-down ratio, own row) | at most 0.1 | 0.0007, slow_cold | met |
| stability (least mu from 1 to 60 GHz, every state, own row) | at least 1 | 1.023, fast_cold (1.023 to 1.029) | met |
| overdrive_vce (greatest V_CE at the absolute maximum LO input, state 0 held, own row) | at most 1.6 V | 1.568 V, fast_hot (1.302 to 1.568) | met |
| overdrive_vcb (greatest V_CB there, state 0 held, own row) | at most 3.8 V | 1.491 V, fast_hot (1.242 to 1.491) | met |
| overdrive_mos (greatest voltage across any MOS terminal pair there, state 0 held, own row) | at most 1.6 V | 1.355 V, fast_cold (1.149 to 1.355) | met |
| overdrive_supply (supply current there over its value without drive, state 0 held, own row) | at most 1.5 | 1.29, slow_cold (1.17 to 1.29) | met |

The model rows, the logic rows and the flow rows are judged on the model, the Icarus simulation and the flow of steer_ctrl respectively. The least gain spans 6.72 dB over the corners, from 3.24 dB at slow_hot to 9.96 dB at fast_cold, within the 7 dB aimed at. iref sets the operating point through the logarithm of the PTAT stage, so 90 and 110 uA give 2.91 and 3.53 dB of least gain at slow_hot (doc/datasheet.rst, section Gain against iref), and with iref at 0 the macro draws at most 0.51% of its operating current (section Bias and iref). The mismatch rows share the 80 states runs of mismatch_yield, so they cost no run of their own. The function bench co-simulates the RTL of steer_ctrl in Icarus, so its states in sector come from the co-simulated logic. At -25 dBm of LO input and a 500 MHz clock it found every state in its sector within 1.70 ns of its load edge and within 0.3 deg of its settled phase within 3.05 ns (fast_cold, doc/datasheet.rst, section Settling after a load). Within the LO window at fast_cold a load does not settle to 0.3 deg within that time, and its phase drifts by more than 0.3 deg over the last nanosecond of a slot, which fails the phase_drift limit. The model's additive noise floor lies between -142.2 and -139.2 dBc/Hz at -9 dBm output, and its four-element array loses at most 0.09 dB of main beam and raises the sidelobes by at most 0.78 dB (doc/model.rst, doc/datasheet.rst). Three planted faults in the project configuration (the driver's neutralisation returned to its own side, the ppf's first stage turned the wrong way, and the old steering lines dropped at the load edge) and the layout fault of the vga configuration were each caught. `signoff run signoff/vga.toml` in the same run passed DRC, LVS, extraction and the weight phase row. With the state held, the driver's overdrive limiter holds every device within the kit's ratings at the absolute maximum LO input of -5 dBm, for a continuous LO or one that rises over 24 ns or more (the rise run at fast_cold and fast_hot). Through a load the ratings are not met, because within the LO window a load at fast_cold takes the driver collectors above 1.6 V for a few LO cycles, and device voltages through a load were not read at the absolute maximum. The LO window of every specification row, with the state held for the device ratings, is -12 to -11 dBm, 1 dB against the 5 dB aimed at (doc/datasheet.rst, sections Absolute maximum ratings and LO window; signoff/pending). `make powerup` gives a power-up time of 45 to 97 ns with the iref pin never above its operating voltage, and an output level after power-up within 0.003 dB of the level from the operating point.

### Run time

The figures above come from the CI run of commit 80ca9e9. It took 21.6 minutes wall time on 8 cores with no other simulation beside it, of which the two `signoff run` side by side took 20.4 minutes. `make test` samples the CPU time of every process that works in a bench's run folder or carries its SIGNOFF_DIR (denvmod/cpu.py, every 0.5 s) and prints it after the logs. In the run of 80ca9e9:

| Bench | Runs | CPU-min | Line of the CPU budget (CPU-min) |
|---|---|---|---|
| states | 85 | 52.5 | 50 |
| function (co-simulated) | 5 | 29.3 | 30 |
| compress | 5 | 24.0 | 25 |
| overdrive | 5 | 8.3 | |
| model | 5 | 6.5 | |
| power | 1 | 4.5 | |
| iref_off | 5 | 4.4 | |
| stability | 5 | 2.9 | |
| startup | 5 | 1.9 | |
| bias_loop | 5 | 1.7 | |
| common_mode | 5 | 1.0 | |
| overdrive to common_mode together | | 31.2 | 30 |
| flow and logic | 2 | 1.0 or more | not listed |
| weights and DRC of the vga configuration | 6 | 1.0 | 10 |
| faults | 4 | 6.3 | 15 |
| all | 145 | 145.7 | about 180 |

In that run the states bench and the small benches together lay over their lines by 2.5 and 1.2 CPU-min (signoff/pending, cpu_lines). The CI run of commit 03f1904, which changed only documents and the pending list, ran on another 8-core machine with no other simulation beside it and took 30.5 minutes wall time and 206.1 CPU-min for the signoff runs (212 CPU-min for the whole of `.ci/run`), over both lines. Each transistor-level bench of the specification rows took 1.3 to 1.6 times its CPU time in the run of 80ca9e9, so the states, function and compress benches (68.4, 43.0 and 36.1 CPU-min) and the small benches together (46.1) all lay over their lines. Both configurations ended SIGNOFF PASS. The states bench took 48.2 CPU-min in the CI run of db87bcf, before the limiter added its devices to every operating point. A run is charged the time of its processes at their last sample, so each can read short by up to 0.5 s. That matters only for the flow, whose hundreds of short processes the sampler mostly misses. The datasheet's make targets run outside CI: `make powerup` took 126 CPU-min for its five corners, the overdrive sweep of `make lo_window` 128 CPU-min, and its two turn-on runs 14 CPU-min. The crossed corners of doc/crossed_corners.rst were run once outside CI on an earlier circuit and met every row.

## Set-up

Two commands do everything on a machine with the IHP SG13G2 kit under `PDK_ROOT`, ngspice with its Icarus co-simulation library (ivlng), Yosys, Icarus Verilog, OpenROAD-flow-scripts under `FLOW_HOME`, KLayout, Magic, Netgen and signoff:

```
make        # Python packages, sizing tables, gate-level logic, state table, the drawn vga, and every bench at typical with its figures
make test   # pytest, then signoff run on each configuration in signoff/, side by side, and the CPU time of each bench
```

Both install the pinned Python packages of requirements.txt (numpy, scikit-rf, pytest, gdstk, matplotlib, pillow) into a virtual environment under build/venv first. `.ci/run` installs python3-venv where it is missing, checks that the tools above are there, runs `make build` (packages, tables, logic, wire-loaded schematic, the vga's GDS and the state table) and `make test`, and prints signoff/pending.

| Target | What it runs |
|---|---|
| `make layout` | layout/vga.py, which writes build/gds/vga.gds |
| `make picture` | doc/vga_layout.png from that GDS |
| `make table` | the state table of the model, build/model/state_table.txt, which the logic testbench reads |
| `make logic_bench` | the logic testbench and reset test of steer_ctrl in Icarus, on the RTL and the gate netlist (doc/logic.rst) |
| `make flow` | the stock OpenROAD flow of steer_ctrl in build/flow, and its slack and route figures |
| `make blocks CORNER=slow_cold` | the block benches that sized ppf, vga and driver, at one corner |
| `make schematic` | the states, compress, power, common_mode and bias_loop benches on the schematic with estimated wire loads, at every corner |
| `make mismatch_schematic` | the mismatch row on the schematic with estimated wire loads |
| `make crossed` | the block, stability and states benches at eight crossed corners (doc/crossed_corners.rst) |
| `make powerup` | the power-up bench at every corner, on the extracted vga |
| `make lo_window` | the co-simulated function bench at slow_hot, typical and fast_cold and the overdrive deck, run for 16 ns, at every corner over a sweep of LO input (`lo_window_function`, `lo_window_overdrive`), the LO at the absolute maximum with a 24 ns rise at fast_cold and fast_hot (`lo_window_turn_on`), and the LO window and absolute maximum that they leave (`lo_window_table`, denvmod/window.py) |
| `make iref` | the states bench at typical and slow_hot with iref at 90, 100 and 110 uA, for the datasheet's gain and supply current against iref |
| `make function_accuracy` | the co-simulated function bench and the same deck at 1 ps gear steps and reltol 1e-4, at typical, with the greatest distance of any state and the CPU time of both |
| `make function_gates` | the co-simulated function bench and the same deck on the gate-level logic, at typical, with the greatest distance of any state and the CPU time of both |
| `make curves` | the wide-band sweep at typical and slow_hot and the states bench at every corner, for the datasheet |
| `make plots` | the datasheet's PNG curves in doc/ from the runs of `make curves` and `make lo_window`, a mismatch run and the iref_off runs of `make test` |
| `make pattern` | a model run at typical and the array-factor patterns of doc/array_factor.png |

signoff is a tool that the project needs. It judges the benches against the specification's limits at every corner. Only a last line of SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failures, each of which is listed in signoff/pending with its reason.

## Layout of the project

| Folder | Content |
|---|---|
| cells | hand-written SPICE of every block, one block a file |
| benches | ngspice decks of the benches that signoff runs, the model's block decks, the logic testbenches, the block benches used while sizing, and the configurations of the make targets that run the schematic, the crossed corners and the datasheet |
| rtl | steer_ctrl and its Yosys script |
| flow | the stock OpenROAD flow's configuration and constraints for steer_ctrl, and the script that runs it |
| denvmod | measurement code that the benches call after each run, the error, noise and array model, the runners of the logic testbench and the flow, the plot script, and the netlist converter of the logic |
| tables | scripts that build the sizing tables in build/tables from the kit's models |
| layout | the gdstk script that draws the vga from the kit's PCells, the PCell writer and the picture generator |
| tests | pytest cases of the measurement code and the netlist converters, with synthetic inputs in tests/cases, and the planted faults in tests/faults |
| doc | datasheet, design review, design failures, gain budget, model, logic, crossed corners and the vga layout |
| signoff | the project configuration with its locked limits, the vga's analog configuration, and the pending list |
