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
