# denvmod

denvmod is a 4-bit, 360 degree vector-modulation phase shifter for the LO path of one channel of a four-channel 24 GHz Doppler radar in IHP SG13G2. The LO is split into quadrature by a two-stage RC-CR polyphase filter, weighted by two current-steering VGAs whose currents add in one pair of tanks, and buffered into the mixer LO port. A phase state only moves current between cascode fingers, so the transconductor current, the input impedance and the phase of every finger stay the same in every state. Its main figure is an untrimmed RMS phase error of at most 4 deg over 24.0 to 24.25 GHz, 1.14 to 1.32 V and -40 to 85 C.

```
 lo_p/lo_n     Lin             i_p/i_n      +---------+  sum_p/sum_n                    out_p/out_n
 100 ohm ----+-(ct to vss)-[ppf]---------->  | vga (I) |--+--(Ls, ct via 10 ohm)--||--[driver]--(Ld)--> mixer LO
             |       DC block, q_p/q_n  -->  | vga (Q) |--+                           npn13G2 pair      100 ohm || 60 fF
             |       two RC-CR stages        +---------+
             |                ^                   ^ 18 steering pins
  iref --[bias]---vb_vga------+                   |
             +----vb_drv--------------------------|-----------> driver bases
                                       [steer_ctrl] <-- clk rst_n load state[3:0]
```

| Block | Source | Content |
|---|---|---|
| ppf | cells/ppf.spice | DC block, two staggered RC-CR stages in rsil and cap_cmim, stage 1 driven on its 0 and 180 deg inputs, bias fed from vb_vga |
| vga | cells/vga.spice | two grounded-emitter transconductors of four npn13G2 each, 13 unit cascodes a transconductor in groups of 1, 4 and 8 steered to out_p, out_n or vdd, local line drivers |
| bias | cells/bias.spice | npn13G2 reference at iref, nmos sense and pmos line driver holding its collector at one V_GS |
| driver | cells/driver.spice | pseudo-differential grounded-emitter npn13G2 pair with cross-coupled neutralisation |
| denvmod | cells/denvmod.spice | the blocks, Lin, the sum and driver tanks (lumped L with Q = 12) and estimated wire loads |
| steer_ctrl | rtl/steer_ctrl.sv | state register and decoder to 18 registered one-hot steering lines with make-before-break update |

The state table, the pin list and the figure definitions are those of the architecture document.

## Results

RESULTS_TABLE

## Set-up

Two commands do everything on a machine with the IHP SG13G2 kit under `PDK_ROOT`, ngspice, Yosys and signoff:

```
make        # Python packages, sizing tables, gate-level logic, and every bench at typical with its figures
make test   # pytest, then signoff run on each configuration in signoff/
```

Both install the Python packages of requirements.txt (scikit-rf, numpy, pytest) first. `.ci/run` runs `make build` (packages, tables and logic) and `make test`, and prints signoff/pending. `make blocks CORNER=slow_cold` runs the block benches that sized ppf, vga and driver at one corner.

signoff is a tool that the project needs. It judges the benches against the specification's limits at every corner. Only a last line of SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failures, each of which is listed in signoff/pending with its reason.

## Layout of the project

| Folder | Content |
|---|---|
| cells | hand-written SPICE of every block, one block a file |
| benches | ngspice decks of the benches that signoff runs, and the block benches used while sizing |
| rtl | steer_ctrl and its Yosys script |
| denvmod | measurement code that the benches call after each run, and the netlist converter of the logic |
| tables | scripts that build the sizing tables in build/tables from the kit's models |
| tests | pytest cases of the measurement code, with synthetic inputs in tests/cases |
| doc | design review and design failures |
| signoff | the configuration, its locked limits and the pending list |
