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
