Design failures
===============

Each entry records a failure met while building denvmod, with its cause and the fix that was made.

No DC path to the I bases
-------------------------
Symptom
   In the first ppf netlist the 0 and 180 degree arms had no DC connection, so the I vga bases would have floated while the Q arms were fed from the bias node.
Cause
   The DC block isolates the driven inputs, and the RC-CR resistors only chain each input to its own outputs.
Fix
   A 1 kohm rppd runs from the ppf bias node to each driven input, and two more in parallel feed the tied 90 and 270 degree node, so that I and Q see equal DC drops.

Bias loop with a resistive sense load
-------------------------------------
Symptom
   The bias loop showed -16 deg of phase margin with unity gain near 100 MHz (bias_loop bench, typical).
Cause
   The 24 kohm rppd load of the nmos sense stage set a pole near 100 MHz.
Fix
   A pmos diode replaces the resistor, and the line pmos mirrors it 2 to 1.

Bias line pole from the decoupled loads
---------------------------------------
Symptom
   With a plain 2 pF capacitor on the reference collector the margin was still 37 deg.
Cause
   The ppf decoupling and the driver coupling capacitors, seen through the base feeds, place a pole and zero pair between 20 and 80 MHz on the bias line.
Fix
   A 1 kohm rppd in series with the compensation capacitor puts a zero near that pole, and vb_drv carries no decoupling capacitor of its own.

Common-mode oscillation of the driver
-------------------------------------
Symptom
   With the sum tanks fed straight from vdd, a common-mode kick grew into an oscillation near 20.7 GHz at every corner (driver block bench).
Cause
   The mixer load is purely differential, so in common mode the Ld tanks are inductive, and the collector-base capacitance feeds a negative conductance back to the bases.
Fix
   The two sum-tank inductors share a centre tap that is fed from vdd through 10 ohm, which damps the common mode to a Q of about 2 at every corner.

Unit cascodes out of headroom
-----------------------------
Symptom
   With unit cascodes 1.3 um wide the transconductor collector sat at 0.26 V at slow_cold, below the 0.3 V floor of the specification (vga block bench).
Cause
   At 71 uA/um the cascode needs a V_GS of 0.876 V at ss and -40 C (nmos_lv table).
Fix
   The units are 4 um wide (23 uA/um), which puts the collector at 0.41 V at slow_cold. The collector pole falls to about 12.5 GHz, so the vga gives about 10.6 dB at typical instead of 14 dB.

Weight phases spread by the output loading
------------------------------------------
Symptom
   Weight +5 lay 12.5 deg off weight +13 at typical (vga block bench).
Cause
   A conducting cascode loads its output with more gate-drain overlap than an off one, so the tanks retune with the number of units steered to them.
Fix
   Every unit carries an off replica on each output whose overlap switches with the unit's dump line, which holds every weight phase within 0.5 deg at typical.

Gain peaking through the driver's collector-base capacitance
------------------------------------------------------------
Symptom
   With both tanks at Q = 12 the states bench showed 17.6 dB of gain, 7.7 deg RMS phase error and a stability factor mu of 0.05 at typical.
Cause
   The collector-base capacitance of the driver closes a loop between the tuned driver output and the tuned sum node, so the gain peaks close to oscillation and every small shift of the tanks turns into phase error.
Fix
   Cross-coupled 45 fF cap_cmim capacitors from each collector to the opposite base cancel the differential feedback. With the tanks retuned (Ls 98 pH, Ld 145 pH) the phase error is 1.1 deg at typical. Over 10 to 50 GHz the least mu is 1.05 at typical, slow_cold, slow_hot and fast_hot, and 0.99 at fast_cold, so the stage is not unconditionally stable at fast_cold (sp sweep of the whole circuit in state 0, not a bench of the project).

Operating points that need gmin stepping
----------------------------------------
Symptom
   Every operating point of the states bench went through gmin stepping, and mismatch sample 33 at -40 C failed its operating point altogether (timestep too small in the vga npn13G2).
Cause
   Newton iteration from the initial guess does not converge on this circuit, and its failed iterations can leave the gmin stepping without a solution.
Fix
   The states bench sets noopiter and starts with gmin stepping. The failing sample then converged, in 21 s alone on one core against about 2 minutes a sample before.

Slow bias start-up
------------------
Symptom
   In a power bench run with a supply ramp the bias line was still at 0.73 V, about 60 mV short of its value, 8 ns after the ramp.
Cause
   Read from the netlist, not simulated apart: the line pmos mirrors the nmos sense branch, so its current while slewing is limited to twice the sense current, and it must charge the decoupling of the ppf and driver bias feeds.
Fix
   None in the circuit, because start-up time is not a figure of the specification. The power bench takes its operating point with reset asserted instead of simulating the ramp.

Function bench slots too short
------------------------------
Symptom
   With a load every 2 ns the function bench found 15 of 16 states in sector at typical, and state 1 was measured 5.8 deg and 1.3 dB off.
Cause
   The new lines reach the cascodes about 0.45 ns after the load edge, and the old lines drop 0.45 ns after the following falling edge, so the output settles about 1.6 ns after the load (recovery_ns), which left too little of a 2 ns slot for the measurement window.
Fix
   The bench uses the burst clock of the plan: one 500 MHz pulse a load and 3 ns a state.

Gain below 0 dB at slow_hot
---------------------------
Symptom
   The least gain over the states was -0.88 dB at slow_hot, against 5.8 dB at typical (states bench, schematic). The vga gave 10.6 dB at typical and 7.0 dB at slow_hot (vga_block).
Cause
   The sources of the 39 cascodes of each transconductor load its collector with about 145 fF, and with the cascode transconductance that is a pole near 12.5 GHz, which passes only 0.46 of the current at 24 GHz. The thermal voltage takes another 1.5 dB a gm stage at 85 C.
Fix
   A 550 pH coil with Q = 12 joins col_a and col_b of each vga, outside the drawn core. Both collectors sit at one DC level and swing in antiphase, so the coil carries only the difference of the two collector currents and resonates the collector capacitance. The vga gain rose to 17.4 dB at typical and 14.3 dB at slow_hot, and the least chain gain to 4.3 dB at slow_hot.

Stability factor below 1 with the collector resonators
------------------------------------------------------
Symptom
   With the collector resonators the whole circuit in state 0 showed mu = 0.96 at 23.5 GHz at fast_cold, with |S22| of 1.04 (sp sweep from 0.25 to 60 GHz).
Cause
   The resonators raise the output impedance of the cascodes, so the sum node is less damped, and the residue of the 45 fF neutralisation against the collector-base capacitance of the driver gave the output a negative resistance just below the band at the corner of the highest gm.
Fix
   The neutralisation capacitors were raised to 50 fF. Over the sweep mu was then at least 1.02 at every corner, least at 60 GHz where the output network is nearly lossless. 40 fF gave 0.69 and 55 fF 1.01 at fast_cold.

Neutralisation outside its window at crossed corners
----------------------------------------------------
Symptom
   With 50 fF cmim neutralisation, ff at -40 C with the hbt at bcs and the cap at wcs gave mu = 0.73 at 26.3 GHz and |S22| of 1.38, and ss at -40 C with the cap at bcs gave 0.86 with 46 fF. No cmim value held mu above 1 at both crossed corners.
Cause
   The driver tolerates only about 4% of residue between the neutralisation and its collector-base capacitance, because its gm and the sum tank make the feedback loop strong, while a cmim moves 10% with the cap corner independently of the hbt corner.
Fix
   The neutralisation is the collector-base junction of three npn13G2 copies a side (nx 11), AC-coupled to the opposite base through 0.5 pF and held off at vss. It follows the hbt corner, and mu stays above 1.02 from 0.25 to 60 GHz at the five corners and at the four crossed corners, and above 1.17 between 15 and 35 GHz.

Set-up stopped at pip on a system Python
----------------------------------------
Symptom
   `make` stopped at pip with "externally-managed-environment" when a Debian system python3 came first on the path.
Cause
   The packages were installed into whatever python3 was found, and Debian protects its own.
Fix
   The packages go into a virtual environment under build/venv with the versions pinned in requirements.txt, and .ci/run installs python3-venv where it is missing.

Function bench not within 1 deg of a finer run
----------------------------------------------
Symptom
   At typical the function bench as CI runs it (3 ps steps, reltol 1e-3) put state 1 1.98 deg and state 14 1.20 deg away from a run at 1 ps and reltol 1e-4, against 1 deg. Both found 16 states in sector. The fine run took 69.6 CPU-min and the CI setting 22 CPU-min.
Cause
   After the largest jumps some states still turn by up to 0.74 deg across their settled window (phase_drift_deg in the fine run), so the settled phase depends on how the time steps damp that tail, and reltol 1e-3 adds about 2 deg of noise to a four-cycle phase. The gate-level logic takes about 85% of the run: with the steering pins on fixed sources the first 8.5 ns took 37.9 CPU-s against 252.6.
Attempts
   6 ps steps at reltol 1e-3 took 28.5 CPU-min and were 2.66 deg away. 6 ps steps with trtol 30 took 11.7 CPU-min and were 3.25 deg and 0.51 dB away. 8 ps steps with trtol 30 took 12.1 CPU-min and were 3.89 deg and 0.68 dB away. A run at 3 ps and reltol 1e-4 did not finish within 60 minutes. On the extracted vga, a new 1 ps run (gear, reltol 1e-4, 76.7 CPU-min under load) put the bench at 3 ps gear 1.53 deg and 0.14 dB away, and 5 ps trapezoidal steps (16.4 CPU-min) 1.53 deg and 0.19 dB away.
Fix
   The function bench now co-simulates the logic in Icarus, gives every state a 4.5 ns slot and runs at fixed 4 ps trapezoidal steps at reltol 1e-3 (sections Co-simulated bench held at trtol 1 and Absolute phase moved by the truncation check below). The record of that step against the reference is in doc/datasheet.rst, section Settling after a load.

Compress window not settled
---------------------------
Symptom
   The large-drive gain still moved by 0.02 to 0.04 dB per 2 ns after the 2 to 4 ns window of the compress bench.
Cause
   The driver base bias recovers from the rectified drive with a time constant near 3 ns at slow_hot, not the 1 ns of its feed alone. A 16 ns run read a drop of 0.119 dB at 8 ns, at most 0.136 dB between 10 and 12 ns, and 0.131 dB at 16 ns.
Fix
   Both transients run 8 ns, and the post step compares the last 48-cycle window with the one before and fails the run above 0.05 dB.

Output wiring of the drawn vga
------------------------------
Symptom
   The first drawn vga put 103 to 107 fF of wiring on each output and about 60 fF on each collector, against estimated wire loads of 8 and 4 fF, and the least gain of the whole circuit fell to -3.2 dB at typical (states bench on the extracted vga).
Cause
   The output and collector trunks ran the whole array width on Metal3 beside the gate lines and vdd, and the output straps crossed the trunks of the other nets.
Fix
   The strap order and the trunk places were changed (80 fF), then the collector trunks moved to Metal4 and the output trunks to Metal5, each ending at its last connection (55 fF on each output, 50 fF on each collector). The sum coils (72 pH) and the collector coils (420 pH) were retuned on the extracted vga, which gives 1.7 dB at slow_hot and 6.7 dB at typical. The wire load estimates now come from this extraction.

DRC of the first vga drawing
----------------------------
Symptom
   Contacts of the tap tiles 0.16 um apart (Cnt.b, M1.b), Metal2 and Via2 off the 5 nm grid at the npn base stubs, gate contact pads and stacked vias under the least Metal1 and Metal2 area, and pSD of the npn13G2 too close to the tap strip.
Cause
   Tap tiles of 1 um at a 1 um pitch, coordinates centred without snapping, single-contact pads at the least width, and a tap strip placed at the npn cell's outline.
Fix
   Tap tiles overlap at twice the contact pitch, every coordinate is snapped to 5 nm, the pads are 0.29 by 0.33 um, the stacked vias became a Metal2 strap, and the strip was moved up.

Operating point lost on the schematic at fast_hot
-------------------------------------------------
Symptom
   With the wire loads taken from the extraction, the states bench on the schematic (benches/schematic.toml) lost the operating point of one state at fast_hot: gmin and source stepping and the transient operating point all failed in an npn13G2 of the I vga. The same bench on the extracted vga converged at every corner.
Cause
   Not found. The added capacitors carry no DC, so the failure is a convergence of the self-heating npn13G2 that depends on the order of the nodes.
Fix
   None yet. The schematic runs are make targets, and the run is recorded as failed.

CI longer than 30 minutes
-------------------------
Symptom
   .ci/run on a clean clone took 39.5 minutes wall time and 297 CPU-minutes on 8 cores before the model, logic and flow benches and three more faults were added, against the 30 minutes that CI aims at. The function runs, the 85 states runs and the two 8 ns transients of each compress run took most of it.
Cause
   The gate-level logic holds 1670 transistors, which every time step of the function bench evaluates, and each states run solved 32 operating points by gmin stepping (16 explicit, 16 inside sp), about 0.65 CPU-s each. The states and stability benches now read the operating point that sp solves (``.option keepopinfo``), so each solves 16.
Attempts
   The function bench at 5 ps trapezoidal steps took 16.4 CPU-min at typical against about 23 at 3 ps gear, with the same distance from a 1 ps run (1.53 deg, 0.19 dB), and was kept. The compress transients at 2 ps instead of 1 ps read the small-drive gain 2.1 dB low at slow_hot and a gain drop of -1.96 dB, and were not kept. For the operating points of the states bench, three gmin steps, source stepping alone and a gmin factor of 100 took 2.8 to 350 times as long as dynamic gmin stepping; node sets from the typical operating point cut one operating point from 0.70 to 0.23 CPU-s, but only with the internal gate, driver and thermal nodes of the extracted vga, which change with the state and have other names on the schematic, and without those nodes Newton failed and fell back to gmin stepping (2.3 CPU-s). None of these was kept.
Fix
   None reached 30 minutes until the states and stability benches read the operating point that sp solves, which cut the CPU time of a states run by 40 to 50% (20.0 against 10.3 CPU-s at typical, 58.2 against 35.1 CPU-s at slow_hot, equal figures). The CI runs of commits 995cc2c and 6ba85fa on clean clones took 21.5 and 19.8 minutes wall and about 150 and 135 CPU-minutes on 8 cores with nothing beside them, and the item left signoff/pending. The function bench is still over its own line (signoff/pending, function_cpu_time).

Slow power-up
-------------
Symptom
   After a 1 ns supply ramp with reset asserted and the LO at the compression drive, the output stayed off for 32 ns (fast_cold) to 51 ns (slow_cold), rose to a peak, and at typical and fast_cold then fell again by up to 7 dB by 64 ns, so no corner had settled within 0.5 dB at 64 ns (powerup bench, make powerup, extracted vga).
Cause
   The 100 uA of iref first charges the 4 pF compensation capacitor of the bias loop on the iref pin (0.15 V at 3 ns), and the bias line then charges the decoupled load feeds. The fall after the peak was not traced to a node. A 128 ns run at slow_cold (same bench, 4 ps gear steps) settled by the post's rule at 97.9 ns, but at -16.9 dBm, 7.9 dB below the -9 dBm that the compression drive gives with the operating point of the other benches. Gear steps of 2 ps already read the small-drive gain of the compress bench 2.1 dB low, and the steps grow to their 4 ps limit as the circuit settles, so the fall may be numerical. Not checked against a finer run.
Fix
   None yet. The datasheet gives no power-up time.

Phase settling lost in step-size kicks
--------------------------------------
Symptom
   With the dump drains returned to the sum tank centre tap, the function bench at typical (5 ps trapezoidal steps, reltol 1e-3) gave a phase_settle_ns of 2.92 to 2.97 ns for 15 of its 16 loads, nearly the whole 3 ns slot, and 2.95 ns even for state 0, which the logic does not change. The cycle-by-cycle phase jumps by 3 to 5 deg at every corner of the clock, load and state sources and relaxes within about 0.4 ns.
Cause
   The time step, not the circuit. ngspice cuts the step at every corner of a PWL source, and trapezoidal steps of 5 ps shift the resonance of the Q = 12 tanks by a few per cent, so every step cut retunes them for a few cycles. On the analog circuit alone with static steering pins, a PWL source that drives nothing but a 1 kohm resistor kicked the output by 5.3 deg and 0.19 dB in the same way. Two such corners fall inside each state's settled window, so the settled phase itself sits about 1.8 deg from the quiet phase between them, and phase_drift_deg carries the same error. The last load, after which no source moves, settled within 1 deg in 2.02 ns.
Fix
   The co-simulated function bench has no analog source in the clock, load or state paths, and its stimulus puts no event into the last nanosecond of a slot, so the only step cuts are those of the steering lines themselves. Its steps are held at 4 ps, so no truncation check changes them inside a window. The settling of the dump return itself was judged on the analog circuit alone (states netlist, a load from state 12 to state 1 at slow_hot, 5 ps trapezoidal steps at reltol 1e-4): the phase came within 1 deg of its final value 0.74 ns after the load and within 0.3 deg after 1.90 ns, against 2.64 and 5.21 ns with the dump drains on vdd.

Supply spread of the PTAT reference above 4%
--------------------------------------------
Symptom
   With the reference built of eight instances and a PTAT share from a Widlar at 2.2 V_T across its resistor, the supply current over the 40 mismatch samples at typical, 1.14 V and -40 C spread with a sigma of 4.45% of its mean, against 4%. The least gain at slow_hot had risen to 3.27 dB and the supply power at typical to 15.6 mW.
Cause
   The Widlar takes its base from the reference, so a reference that runs high raises the PTAT share, which raises the reference current further. With a share of 0.88 and 2.2 V_T this positive feedback multiplies every mismatch of the reference by 1 / (1 - 0.88 / 3.2), about 1.4. The eight reference instances alone would give about 3.1%, an estimate from the 9.1% of the single-instance reference on the same samples.
Attempts
   A Widlar resistor of four times the area, a mirror of four times the gate area and a Widlar of eight single-emitter instances, alone or together, gave 4.42% to 4.63% with the loop factor unchanged, so the mismatch of the Widlar and the mirror was not the cause. Sixteen reference instances with a sixteen-fold mirror gave 5.0%. A Widlar of 32 emitters at 3.6 V_T gave 4.10%. The run-to-run spread of a 40-sample sigma is about 11%, so a driver split into twelve instances (4.64%) was not judged apart from the draw. All were op-only runs of the whole macro with the same seeds.
Fix
   The Widlar runs at 4 V_T, 24 emitters at a 55th of the reference density, with its 46 uA mirrored 16 times, which cuts the loop factor to 1.21. In the CI run of commit 0554d94 the sigma is 3.9% at -40 C and 3.4% at 85 C, the least gain at slow_hot 3.25 dB and the supply power at typical 15.6 mW.

Phase drift in the last nanosecond of a slot
--------------------------------------------
Symptom
   With the dump drains on the sum tank centre tap, the gate-level function bench at 2 ps trapezoidal steps (a make target of the time, circuit of commit eb3ef83) still found the phase of a state moving across the last nanosecond of its 3 ns slot, by up to 0.72 deg at typical and 2.21 deg at slow_hot (the load from state 10 to state 6), against 0.3 deg. The slow drift of 1.0 deg between 2.2 and 9.7 ns after a load, which the dump return was made for, was gone.
Cause
   The old lines fall one nanosecond after the new lines rise, and the tanks then settle with a time constant near 0.25 ns. On the analog circuit alone, with the lines driven from static sources in the same make-before-break order (the states netlist of the CI run of 0554d94 at slow_hot, state 10 to state 6, 2 ps trapezoidal steps), the phase stood 1.07 deg from its final value 2.0 ns after the load and 0.08 deg at 2.5 ns, which gives 0.67 deg across the last nanosecond. The rest in the function bench comes with the logic and the edges of its clock, load and state sources inside that nanosecond, which were not separated.
Attempts
   The dump return itself (above). A 1.35 pF cmim on vb_drv left the analog step unchanged (0.67 deg), so the bias feed of the driver is not the cause. Driver base feeds of half the resistance lost the operating point of the same step deck and were not run further. The co-simulated bench with 4 ns slots at 4 ps steps (xtrtol 7) gave 0.19 deg at typical, 0.13 and 0.11 deg at the slow corners, 0.27 deg at fast_hot and 0.43 deg at fast_cold, after the load from state 8 to state 4. A run that saved every node (fast_cold, the same load) showed vb_drv swinging by about 8 mV and the thermal node of the driver pair by about 50 mK while the lines switch. From 2.5 to 3.8 ns after the load the phase moved by 0.5 deg while that thermal node rose by 8 mK and vb_drv fell by 0.3 mV, and vb_vga and sum_ct moved by less than 0.1 mV. Which of the two sets the tail was not separated.
Fix
   Longer slots. With the steps held at 4 ps, slots of 5 ns gave at most 0.17 deg at every corner (commit aeb4e86), but their five runs took 31.7 CPU-min in the CI run of commit 95fd244, over the bench's line of 30. Slots of 4.5 ns give at most 0.21 deg (fast_cold, commit db87bcf), and the phase_drift row holds it to 0.3 deg. doc/datasheet.rst, section Settling after a load, gives the time to 0.3 deg that the driver's thermal tail sets.

Leakage start of the fed-forward bias
-------------------------------------
Symptom
   In the first sizing of the bias network that feeds its PTAT share forward from iref, the iref_off bench at fast_hot kept 1.47 mA of the 16.69 mA operating point flowing with iref at 0, both from power-up and after iref was removed. Typical met both rows with 0.9% of its operating point.
Cause
   With the pin at 0 V the copy transistor of the input diode (10 um by 2 um) still carries 150 nA at fast_hot, because its drain sits 1.13 V up on the seed diode. The seed mirror doubles it into the vbe reference, the Widlar copies that 19 times near zero current (its area ratio of 24, with no drop across its resistor), the ptat mirror 16 times and the loads about 14 times. The reading of the netlist before the runs had put the subthreshold leakage at 0.3 to 2 nA a device and missed the copy's drain voltage.
Fix
   A 250 kohm rhigh bleed from the vbe node to vss held it at 60 mV on that leakage, and the supply at 36 uA with iref at 0 at fast_hot (DC operating point of that sizing). It takes about 3 uA of the 50 uA that feed the vbe reference at the operating point, which a Widlar resistor 1.3% shorter made up in that sizing. The network as built gives 0.24% of its operating point with iref at 0 at fast_hot (iref_off bench, CI run of 995cc2c).

Supply spread of the fed-forward bias above 4%
----------------------------------------------
Symptom
   The fed-forward network with a vbe reference of four instances at 12.5 uA, a Widlar of twelve Nx=8 instances and a ptat mirror of 10 um by 0.5 um devices spread the supply current over the 40 fixed-seed samples with a sigma of 4.94% of its mean at -40 C and 4.29% at 85 C (states bench, vga extracted), against 4%. Every other mismatch row held.
Cause
   The operating-point deck run on 200 samples at typical, 1.14 V and -40 C (schematic vga) gave a sigma of 3.81%. Runs with the mismatch of parts of the bias network switched off (mm_ok=0, which also deals the draws anew) put about 1.97% on the loads alone, 2.67% on the eight instances of the main reference and 1.74% on the fed-forward chain, each by difference of squares, whose vbe reference and Widlar area errors reach the loads divided by the logarithm of their density ratio (3.1). The same deck gives 4.30% for the network of commit 0a62982, whose 40-sample row read 3.9%. A 40-sample sigma spreads by about 11% from draw to draw, and a change of netlist deals every draw anew, so the row can only be trusted with margin.
Attempts
   A Widlar of 24 instances at a logarithm of 3.8 with ptat mirror devices of four times the gate area gave 4.10% on 200 samples, the chain alone about 1.34% by difference of squares. The same with a vbe reference of eight instances at 6.25 uA, which brings the logarithm back to 3.1, gave 3.70%, the chain alone 1.09%.
Fix
   The second. The 40-sample row reads 3.75% at -40 C and 3.34% at 85 C in the CI run of commit 995cc2c. The loads and the main reference alone leave 3.3%, and only more reference instances at the loads' density of 107 uA an emitter would lower that, which the supply power aim of 16 mW at typical does not leave room for.

DC sweep of iref from 0 at fast_cold
------------------------------------
Symptom
   The first CI run of the iref_off bench (commit 1111e88) did not finish at fast_cold. Its DC sweep of iref started at 0 A, where dynamic and true gmin stepping and source stepping all failed (a singular matrix at the ppf inputs), and ngspice fell back to a pseudo-transient operating point that was still running after 13 CPU-min, where the other corners took under 1 CPU-min each.
Cause
   With iref at 0 the whole network sits at leakage, which at -40 C leaves the ppf and bias nodes with almost no conductance to any supply.
Fix
   The sweep runs down from 150 uA, so that every point starts from its converged neighbour. It takes 58 CPU-s at fast_cold, and the other corners give the same figures as the upward sweep, including the supply at iref = 0, so no state is held on at iref = 0 either way.

Co-simulated bench held at trtol 1
----------------------------------
Symptom
   The first co-simulated function bench (5 ps trapezoidal steps at reltol 1e-3, 16 slots of 4 ns, 68.45 ns) took 12.5 CPU-min at typical, against 10.7 CPU-min a run for the gate-level bench of the CI run of commit 995cc2c (52.8 ns at the same settings). Its steps stayed between 1.76 and 2.65 ps, and a .option trtol of 30 gave the same 36705 accepted and 13918 rejected time points as the default.
Cause
   ngspice sets trtol to 1 in any deck that holds an XSPICE device and prints "Reducing trtol to 1 for xspice 'A' devices", whatever .option sets; only the control variable xtrtol overrides it. In 6 ns runs at typical, the harness of the states bench with static steering pins and the LO on took 1208 steps of 5 ps, and the same deck with one d_source that drives nothing took 3034 accepted and 1119 rejected steps.
Fix
   The deck sets xtrtol. At 7, the analog default, the run took 3.7 CPU-min at 5 ps and 4.5 CPU-min at 4 ps. With the step held, the gate-level logic is still the larger part of a gate-level run: the same deck took 5.6 CPU-min co-simulated and 18.6 CPU-min on the gate-level logic (make function_accuracy and make function_gates, commit db87bcf).

Operating point with every steering line low
--------------------------------------------
Symptom
   In the first co-simulated runs the lines of the reset state rose 0.2 ns into the transient, and the core took about 7 ns to come within 0.3 deg of its settled phase at typical. At fast_cold the phase of state 0 still moved 0.77 deg across the last nanosecond of its slot, 12 ns after the lines rose.
Cause
   d_cosim starts the Icarus simulation only after the operating point, so every output of the logic is 0 through it, and the vga, the sum tank and the driver bias start with no unit current.
Fix
   The six lines that reset raises (i_pos and q_dump) pass through an XSPICE or gate with the inverse of rst_n, as the asynchronous reset of the gate-level logic raises them through the operating point. The first load comes at the third clock edge, 4.45 ns, and state 0 moved 0.06 deg across its last nanosecond at fast_cold (4 ps steps).

Absolute phase moved by the truncation check
--------------------------------------------
Symptom
   At fast_cold and 5 ps steps with xtrtol 7, every state loaded after 20 ns read 5.2 to 7.5 deg from the phase that the states bench gives it, and the three loaded before read within 0.9 deg. The gate-level bench of the CI run of commit 995cc2c showed the same 5 to 7 deg from its fifth load on at fast_cold, and no other corner did.
Cause
   The truncation check shortened some steps to 3.3 ps before 20 ns (mean 4.61 ps) and none after it (mean 4.97 ps), and the phase error of the trapezoidal rule in the Q = 12 tanks follows the step. The absolute output phase fell from 140.5 deg to about 134 deg across that change, while the node voltages of a 4 ps run and the 5 ps run, averaged over a nanosecond at four points of the run, differed by at most 1.5 mV away from the thermal nodes and the RF ports. The 4 ps run read 161.2 deg, and its states lay within 1.0 deg of the states bench.
Fix
   The deck sets xtrtol to 50, which holds every step at its 4 ps limit, so the trapezoidal error is the same in every slot. At typical that changes nothing (the same figures as xtrtol 7), because no step was cut there.

Overdrive servo on the driver bases
-----------------------------------
Symptom
   The first overdrive limiter relaxed instead of limiting. At fast_cold and -8 dBm of LO input the supply current swung between 7.0 and 19 mA and the output between 0.37 and 1.25 V peak to peak, with a period of 4.3 ns (a 20 ns run of the whole circuit at 2 ps trapezoidal steps).
Cause
   Its sense pair sat on the driver bases, so its correction of vb_drv came back to it through the 1 kohm base feeds, a pole near 1 ns, with a loop gain near 10. The mirrors that carried the excess over the threshold held almost no current close to the threshold, so their poles fell below the feeds' pole and the loop had no phase margin left.
Fix
   The detectors see the base swing through 0.6 pF on a DC bias of their own (vb_vga through 8 kohm), so the base feeds no longer carry the whole correction back to them. A move of vb_drv still reaches them through the couplers and vb_vga, and with the limiter held on that loop has a gain of 1 to 2 from 6 to 92 MHz with phase to spare (doc/design_review.rst, case L3). Their threshold is a quiet replica on the same bias, which tracks every corner, where a copy of the PTAT current did not (it left the limiter pulling 18 mV at slow_hot without any drive).

Wide single-finger PMOS mirrors
-------------------------------
Symptom
   With no LO the second limiter pulled vb_drv down by 25 to 30 mV at every corner, and the supply current at slow_cold fell from 9.52 to 6.57 mA.
Cause
   Its threshold source, a single 26 um finger, mirrored 1.2 times the current of the 10 um single-finger diode that it copied instead of 2.6 times (92.6 against 76.3 uA at typical in a run of the two devices alone). With 5 um fingers the same ratio came out at 2.58.
Fix
   Every PMOS of the limiter has fingers of 5 um. The other mirrors of the macro were checked for single fingers wider than 10 um, and none has one.

Detector loading the driver bases
---------------------------------
Symptom
   With its detectors in place the least gain at slow_hot fell from 3.32 to 2.97 dB.
Cause
   The 2 kohm resistor that held each detector's base DC ended on vb_vga, an AC ground, and through the 0.6 pF coupler it loaded each driver base with 2 kohm. A degeneration of 1 kohm instead of 130 ohm in the detector changed nothing, which showed that the detector's own input was not the load.
Fix
   8 kohm of rhigh holds the detector's base. It cost 0.23 dB at slow_hot before the sum coils were retuned (section Sum tank detuned by the limiter's detectors). 20 kohm through 0.1 pF cost 0.18 dB, but the weaker detection left 1.62 V of V_CE at fast_hot and -6 dBm.

Sum tank detuned by the limiter's detectors
-------------------------------------------
Symptom
   With the limiter in place the least gain fell from 3.32 to 2.98 dB at slow_hot and rose from 11.25 to 11.44 dB at fast_cold, a spread of 8.46 dB over the corners (a signoff run of the circuit of commit 63c279b against the CI run of db87bcf).
Cause
   The detectors and their wiring add capacitance to each driver base, which the 1.4 pF couplers put on the sum tank, and its resonance moved down, away from the band at the slow corners and towards it at the fast ones.
Fix
   The sum coils were retuned from 72 to 69.5 pH (69 and 69.5 pH at every corner, 70.5 pH at three). The least gain is now 3.24 dB at slow_hot and 9.96 dB at fast_cold, a spread of 6.72 dB (states bench, commit fbb540d).

Limiter too slow for a switched LO
----------------------------------
Symptom
   With the LO switched on at once at -5 dBm, V_CE reached 1.853 V at fast_cold and 1.640 V at fast_hot within the first nanoseconds (doc/design_review.rst, case L1). With a linear rise over 4 ns the greatest V_CE was still 1.638 V at fast_hot, and over 16 ns 1.632 V at fast_cold.
Cause
   The limiter acts only when the detectors' current passes its threshold, at about -10 dBm of input at fast_cold as read from the 24 ns rise, and its sense node then has to fall by 0.2 to 0.4 V on a small current before the pull-down conducts. Below the threshold the driver is as unlimited as before.
Fix
   None in the circuit yet. Smaller mirror devices sped the onset up (1.606 V at fast_hot with a 4 ns rise) but left 1.690 V at fast_cold, and were not kept. The absolute maximum holds for a continuous LO and for a rise over 24 ns or more (1.599 V at fast_cold), and the datasheet says so. A faster limiter stays on signoff/pending (limiter_turn_on).

Limiter acting on each load at a large LO
-----------------------------------------
Symptom
   In the co-simulated function bench at fast_cold, 4 of 16 states lay in their sector at -9 dBm of LO input and 1 of 16 at -5 dBm, with an RMS phase error of 7.0 deg at -9 dBm and states up to 12.9 dB below state 0 at -5 dBm (make lo_window, commit fbb540d). The circuit of commit 437f180, without the limiter, kept all 16 states in sector at -9 dBm, with 0.66 deg of RMS phase error and 0.19 deg of drift.
Cause
   Not separated. The drift within each 4.5 ns slot (1.76 deg at -7 dBm) and the falling levels point at the limiter reacting to the current step of each load and releasing slowly, so that a state is read before the driver's bias has recovered.
Fix
   None yet. The LO window ends where the function bench fails at fast_cold (doc/datasheet.rst, section LO window), and the limiter's response to a load stays on signoff/pending (lo_window).
