Design review
=============

Before design work began, concrete cases were worked through the plan of denvmod at the worst corner with real loads and parasitics, by hand calculation. A second reading of the plan added case C1, which was then simulated. The first whole circuit (commit f9cb2ae) was then read netlist by netlist and run at every corner, which gave cases D1 to D5. The collector resonators and the new neutralisation that fixed D1 and D2 were read by a reviewer who had no part in them and who simulated each case below at the corner named, which gave cases E1 to E4. The signed-off circuit (commit b0d69f0) was then read at its limits, which gave cases F1 to F4, and the plan for its second version was read before any simulation, which gave cases G1 to G5. The bias network built from that plan departs from it in one point, a PTAT share that is mirrored back into the reference, and that change was read apart from its design, with short runs at the corners named, which gave cases H1 to H4. The circuit of commit 0a62982 was read and run at the limits of its bias network, which gave cases J1 to J3. The bias network that replaced it feeds its PTAT share forward from a reference that iref alone feeds. Its netlist was read by a reviewer who had no part in it, from the kit's model files and the DC operating points used to size it and without simulation, which gave cases K1 to K3. That reading was of the first sizing. The leakage bleed, the larger vbe reference and Widlar and the larger ptat mirror devices came after it and were not read apart from their design, only simulated. The iref_off bench ran on the same netlist in the meantime and found a leakage path that the reading had missed (doc/failures.rst, section Leakage start of the fed-forward bias). The overdrive limiter of the driver and its bench (commit fbb540d) were read and run at their limits by a reviewer who had no part in them, which gave cases L1 to L7. Every case that held is listed here with its fix and with the test or run that now covers it. A case whose fix belongs to later work names the part that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A bare RC-CR input is capacitive, so S11 stays between -6.6 and -9 dB for any resistor value at every corner and the input reflection row fails in every state.
     - high
     - A centre-tapped shunt inductor (Lin, Q = 12) across lo_p and lo_n ahead of the DC block resonates the input capacitance.
     - input_reflection row at every corner (states bench)
   * - R2
     - The LO pins reach the circuit only through the DC block, so a floating differential port leaves them without a DC path and the operating point is singular.
     - medium
     - The centre tap of Lin ties lo_p and lo_n to vss inside the macro.
     - states bench, which runs an operating point at every corner with a floating port
   * - R3
     - A follower beta helper stacks V_GS on V_BE and puts the iref pin at 1.2 to 1.46 V, above vdd at slow_cold, which an ideal bench source would hide.
     - high
     - The reference collector is sensed by an nmos common-source stage that drives a pmos onto the bias line, so the pin sits at one V_GS. Every bench feeds iref from a kit pmos mirror on vdd.
     - iref_pin_v (states bench), bias_stability row at every corner
   * - R4
     - Unit cascodes sized for 3% matching put the transconductor collector pole at 5 to 9 GHz, so the gain row fails at slow_hot.
     - high
     - Unit cascodes at L = 0.13 um, and their loss counted in the gain budget. The planned 1.3 um width put the collector at 0.26 V at slow_cold, so the built units are 4 um wide and the collector pole is near 12.5 GHz, not 40 GHz. The gain row at slow_hot is open.
     - gain row at every corner, mismatch_yield row
   * - R5
     - npn13G2 mismatch is about 10% in area per instance whatever its size, so a single-instance transconductor gives an I/Q gain sigma near 14%.
     - medium
     - Every transconductor is four separate instances, and every unit that the layout draws apart is a separate schematic instance.
     - mismatch_yield row (40 samples at -40 C and 85 C)
   * - R6
     - Weak logic outputs into decoupled cascode gates switch with a time constant near 1.3 ns at slow_cold, so a moving group stays dark for most of a 2.5 ns slot and a jump by 180 degrees saturates the transconductors.
     - high
     - Local line drivers in the vga (R x C of 0.15 ns at most) and a make-before-break update in steer_ctrl.
     - function_typical and function rows, recovery_ns (function bench)
   * - R7
     - At the least-gain corner the compression drive puts 20 mV on each vga base and runs the driver at 0.7 of its bias.
     - medium
     - Compression is budgeted at slow_hot with its own drive, with the driver at 3 mA a side.
     - compression row at every corner
   * - R8
     - With tied inputs the polyphase residue is an I/Q skew of 2.8 deg, 1.7 deg RMS against state 0, and terms with the same state pattern add linearly.
     - medium
     - Stage 1 is driven on its 0 and 180 degree inputs with the other two at AC ground, and same-pattern terms are budgeted linearly.
     - rms_phase_error row at every corner, stretch row
   * - R9
     - The first CI plan summed to about 268 CPU-min against 240 on 8 cores.
     - medium
     - Each states run is held to 0.5 CPU-min and the function run to 12 CPU-min a corner, started first.
     - CI wall time recorded in the README
   * - R10
     - Once the vga is drawn, its separately drawn units mismatch independently, while copies made with m share one draw, so the schematic and the extracted views would disagree.
     - low
     - Schematic instances follow the layout's units one for one, and a schematic mismatch run stays as a make target.
     - mismatch_yield row on the extracted vga; `make mismatch_schematic` on the schematic with wire loads, recorded in the README
   * - C1
     - The mixer load is purely differential, so in common mode the driver collectors lose their load and the Ld tanks turn inductive at 24 GHz. Collector-base capacitance then gives the bases a negative conductance, and the driver can oscillate in common mode while every differential figure stays clean.
     - high
     - The two sum-tank inductors share a centre tap that is fed from vdd through a damping resistor.
     - common_mode_stability row of the project configuration at every corner (common_mode bench, ring-down after a common-mode kick). With the damping resistor shorted the same bench read a ratio of 28.7 at typical, an oscillation.
   * - D1
     - The least gain over the states was -0.88 dB at slow_hot and 13.2 dB at fast_cold. The 4 um cascodes put the collector pole near 12.5 GHz, two gm stages at a constant current lose about 3.7 dB from -40 C to 85 C, and the ppf loses 9.3 dB into the transconductors.
     - high
     - A coil with Q = 12 joins col_a and col_b of each vga, outside the drawn core, and resonates the collector capacitance. Before drawing, the schematic gave 3.9 dB at slow_hot and 16.3 dB at fast_cold (commit 3e2f7a3). The drawn vga's wiring took about 2 dB of that margin, and with both coils retuned on the extracted vga the least gain is 1.7 dB at slow_hot and 11.7 dB at fast_cold (commit d3c8d6f).
     - gain row at every corner on the extracted vga
   * - D2
     - The least stability factor mu over 10 to 50 GHz was 0.99 at fast_cold, because the cmim neutralisation of the driver cancels its collector-base capacitance only within a few per cent.
     - medium
     - The driver is neutralised by npn13G2 collector-base junctions that follow the hbt corner (case E1).
     - stability row of the project configuration (stability bench, 1 to 60 GHz, every state, every corner)
   * - D3
     - The function bench runs at 3 ps steps and reltol 1e-3, was never compared with a finer run, and takes about 23 CPU-min a corner against 12.
     - medium
     - Compared at typical with a run at 1 ps and reltol 1e-4: 16 states in sector in both, but single states up to 1.98 deg and 0.12 dB apart, because states still turn after the largest jumps. Three faster settings were tried and were further off. On the extracted vga the gate-level bench ran 5 ps trapezoidal steps, 16.4 CPU-min at typical and 1.53 deg and 0.19 dB from a new 1 ps run (3 ps gear was 1.53 deg and 0.14 dB away). The co-simulated bench at fixed 4 ps trapezoidal steps with 4.5 ns slots takes 5.6 CPU-min at typical and lies within 0.68 deg and 0.03 dB of the same deck at 1 ps gear steps and reltol 1e-4 (make function_accuracy, commit db87bcf).
     - function rows and phase_drift row at every corner; the record of make function_accuracy in doc/datasheet.rst, section Settling after a load
   * - D4
     - The compress bench measured its large-drive transient 2 to 4 ns after the operating point, before the driver base bias had settled.
     - low
     - Both transients run 8 ns, and the post step fails a run whose last two 48-cycle windows differ by more than 0.05 dB.
     - compression row at every corner (large_settling_db printed)
   * - D5
     - `make` stopped at pip with "externally-managed-environment" on a Debian system Python.
     - medium
     - The Python packages are installed into a virtual environment under build/venv with pinned versions, and .ci/run installs python3-venv where it is missing.
     - .ci/run on a clean clone
   * - E1
     - With 50 fF cmim neutralisation, ff at -40 C with the cap corner at wcs and the hbt at bcs gave mu = 0.73 at 26.3 GHz (|S22| of 1.38), because the cmim and the hbt do not share a corner and the driver tolerates only about 4% of residue.
     - high
     - Neutralisation by the collector-base junction of three npn13G2 copies a side (nx 11), AC-coupled to the opposite base and held off at vss.
     - stability row at the five corners; a state-0 sweep at the four crossed corners (ff and ss, each with the opposite cap corner), run once and not a bench of the project, gave mu of at least 1.02 from 0.25 to 60 GHz
   * - E2
     - The collector resonators double the sensitivity of the RMS phase error to an I/Q asymmetry at the collectors. 10 fF more on the Q collectors gave 2.9 deg at fast_cold (1.8 deg without the coils), and a Q coil 5% larger than the I coil gave 2.3 deg.
     - medium
     - The I and Q vga use one drawn cell, so their collector routes inside the cell are equal. The four coils and their leads outside the core must be drawn as mirror images; a 5% coil asymmetry takes about 1.4 deg of the 4 deg row.
     - review runs of the states bench at fast_cold with the Q collectors loaded or the Q coil enlarged, run once and not kept; not a bench of the project
   * - E3
     - The routed collector ports detune the resonators. The first drawn vga put about 60 fF of wiring on each collector, which alone cost 3.6 dB at slow_hot.
     - medium
     - The collector routes are kept short and shielded, and the coils are retuned on the extracted vga.
     - gain row on the extracted vga
   * - E4
     - The coil is said to carry no bias current, but it carries the difference of the a and b collector currents, up to 0.11 mA in 10 mismatch samples at typical and 1.14 V.
     - low
     - The comment was corrected. The coil must carry 0.15 mA of DC.
     - mismatch_yield row
   * - F1
     - Among 40 mismatch samples at typical process, 85 C and 1.14 V the least gain was 0.03 dB, and at slow_hot 4 of 40 samples fell below 0 dB. The supply current spread with a sigma of 8% and followed the gain (r = 0.98), because every current was mirrored from one npn13G2 instance.
     - high
     - The reference is eight separate instances at the loads' current density, and a PTAT share raises the current at 85 C (cases G1 and G5). In the CI run of 0554d94 the least gain of the 80 samples is 4.88 dB and the supply sigma 3.9% (-40 C) and 3.4% (85 C).
     - gain_mismatch row (least gain of every sample at least 1 dB, typical, 1.14 V, -40 C and 85 C), supply_spread row (sigma over mean of the supply current at most 4% on the same samples), gain row at every corner; gain against iref in the datasheet (make iref)
   * - F2
     - At fast_cold the drive that slow_hot needs for -9 dBm out gives +1.7 dBm, and 0 dBm of available LO gives 57.6 mA of supply and 2.65 V on a driver collector, because the driver's mean current rises with drive.
     - high
     - The driver keeps its grounded emitters and carries an overdrive limiter: degenerated detectors see the base swing on a DC bias of their own and pull vb_drv down by three times their excess current over 1.25 times a quiet replica's. The datasheet gives an absolute maximum LO input of -5 dBm for a continuous LO or one that rises over 24 ns or more, and an LO window (sections Absolute maximum ratings and LO window). The window is narrower than the 5 dB aimed at, because the limiter disturbs the states at fast_cold above -11 dBm (doc/failures.rst, section Limiter acting on each load at a large LO).
     - overdrive_vce, overdrive_vcb, overdrive_mos and overdrive_supply rows at every corner (overdrive bench at -5 dBm); make lo_window; the window's width on signoff/pending (lo_window)
   * - F3
     - The power-up bench read the output 7.9 dB low, because gear steps of 4 ps damp the Q = 12 tanks.
     - medium
     - The powerup bench follows the supply current and the bias nodes against the operating point with the LO off, then runs the same ramp again at 2 ps trapezoidal steps with the LO switched on at 150 ns. Its level agrees with the level from the operating point at the same steps within 0.003 dB at every corner, and the power-up time is 45 to 97 ns (make powerup, commit fbb540d).
     - make powerup at every corner (doc/datasheet.rst, section Power-up); bias_startup row at every corner
   * - F4
     - After a load from state 12 to state 1 at slow_hot the phase moved 1.0 deg and the level 0.42 dB between 2.2 and 9.7 ns after the load, because the DC current of the sum tank centre tap changed with the number of units not dumped.
     - low
     - The dump drains of both vgas are returned to the sum tank centre tap, so it carries the same DC current in every state (5.07 mA at typical, operating point of commit 564cfbf). On the analog circuit alone, the same load at slow_hot settled within 1 deg in 0.74 ns and within 0.3 deg in 1.90 ns, against 2.64 and 5.21 ns before. The rest is a 12 mV dip of the centre tap while the lines switch, which reaches vb_drv.
     - phase_drift row at every corner on the co-simulated function bench, whose slots are 4.5 ns; settling times in doc/datasheet.rst, section Settling after a load
   * - G1
     - A delta-V_BE current over rppd scales as T/R, and rppd sits at wcs at both slow corners, so a full PTAT share gains only about 1 dB at slow_hot and takes 4.6 dB from slow_cold.
     - medium
     - The PTAT share is 0.88 of the reference current, budgeted with the rppd corner, and the nominal current is about 6% higher (vga current 5.07 mA at typical against 4.77 mA). The vga current runs from 78 uA an emitter at slow_cold to 138 uA at fast_hot (operating points of commit 564cfbf).
     - gain row at every corner, supply_power row; least gain at slow_hot and the spread over the corners in the README
   * - G2
     - A degenerated driver breaks the grounded-emitter driver, a plain current feed follows beta (0.56 to 1.86 times over the hbt corner), and a base feed with a time constant of tens of ns would let the compress bench read an unsettled gain.
     - high
     - The driver keeps its grounded emitters and its 1 kohm base feeds. Its mean current is held back by a limiter whose detectors have a DC bias of their own, so no slow feed is added. A first servo with its sense pair on the bases relaxed at 230 MHz (doc/failures.rst). The compress row's settling check holds at every corner (CI run of 80ca9e9); whether the limiter acts at the compression drive was not read apart.
     - compress row with its settling check; overdrive rows
   * - G3
     - The vga bases see about 4 kohm of feed against an r_pi of 20 to 35 kohm, so the vga expands under drive too, and the absolute maximum LO input lies near -6 dBm.
     - medium
     - The vga keeps its feeds. At the absolute maximum of -5 dBm the supply current stays within 1.29 times its value without drive and every MOS terminal pair within 1.36 V at every corner (CI run of 80ca9e9). Of the device voltages, the driver's V_CE comes closest to its rating, 1.568 V at fast_hot.
     - overdrive rows at every corner
   * - G4
     - Co-simulating the logic saves less than its share if the accuracy goal needs 1 ps gear steps, and new benches add to a CI that took 26.6 min.
     - medium
     - The function bench co-simulates the RTL of steer_ctrl in Icarus through d_cosim, with kit buffers on the 18 steering pins, at fixed 4 ps trapezoidal steps. The first co-simulated run was no faster than the gate-level bench, because ngspice cuts trtol to 1 in decks with XSPICE devices (doc/failures.rst, section Co-simulated bench held at trtol 1). With the step held at 4 ps the co-simulated run takes 5.6 CPU-min at typical against 18.6 CPU-min on the gate-level logic. The gate-level run stays as make function_gates, and the power bench keeps the gate-level logic.
     - CI wall time and the CPU time of every bench in the README; the record of make function_accuracy and make function_gates in doc/datasheet.rst, section Settling after a load
   * - G5
     - The bias loop forces the reference current to equal iref, so a reference at another density than the loads carries a different emitter-resistance drop, and four instances still leave about 4.5% of supply sigma.
     - low
     - Eight instances at the loads' density (about 104 uA an emitter), so no density difference is left to compensate. The extra reference current is the PTAT share.
     - gain_mismatch and supply_spread rows
   * - H1
     - With the Widlar at 2.2 V_T across its resistor, the supply sigma over the 40 samples at -40 C was 4.45%, because the PTAT share feeds back through the Widlar's base and multiplies every mismatch of the reference by about 1.4.
     - high
     - The Widlar runs at 4 V_T (24 emitters at a 55th of the reference density, current mirrored 16 times), which cuts the factor to 1.21. The supply sigma is 3.9% at -40 C and 3.4% at 85 C.
     - supply_spread row
   * - H2
     - The PTAT share mirrored into the reference makes the bias self-biased. With iref at 0 it still holds about 80% of its current, and from 0 V it stays in its zero state.
     - medium
     - iref takes the bias out of its zero state at every corner. A start-up bench ramps the supply from 0 V and checks that the bias reaches its operating point.
     - bias_startup row at every corner (51 to 83 ns); a startup run at slow_cold with iref at 0 stayed in the zero state, and its post step failed
   * - H3
     - The load current is now set mostly by the PTAT share over rppd, so a 10% change of iref moves the supply current by only 1.6%, while the rppd corner moves it by -7.3% (wcs) and +8.8% (bcs) at typical.
     - low
     - The datasheet gives the gain against iref and says that the rppd corner sets the current. No row fails, because wcs comes with both slow corners.
     - datasheet, section Application notes; gain row at every corner
   * - H4
     - The least gain spans 7.45 dB over the corners against the 7 dB aimed at (7.73 dB, slow_hot 3.25 dB to fast_cold 10.98 dB, in the CI run of 0554d94), because the PTAT share raises the current at the fast corners too, up to 138 uA an emitter at fast_hot.
     - low
     - Not fixed. The spread is reported.
     - README results; signoff/pending, gain_spread
   * - J1
     - iref does not control the bias. With iref held at 0 from a 1 ns supply ramp the macro starts by itself at fast_hot (14.81 mA, 89% of its operating point) and at slow_hot (from 8.5 us), and with iref removed after power-up it keeps 10.79 mA of 12.52 mA at typical and 7.50 of 9.20 at slow_cold. The Widlar loop has a gain near 48 at zero current and below 1 at its operating point. Case H2 and the datasheet said the opposite.
     - medium
     - The iref pin feeds an nmos diode. A copy of a quarter of iref, mirrored twice into a vbe reference of eight diode-connected npn13G2, is all that this reference carries, and a Widlar on it makes the PTAT current that is mirrored 16 times into the main reference. Nothing is mirrored back into either reference. A 250 kohm bleed on the vbe node keeps leakage from turning the chain on (doc/failures.rst).
     - iref_zero_start, iref_removed and iref_monotonic rows at every corner (iref_off bench): at most 0.0050 and 0.0051 of the operating point (slow_cold) and a least rise of 72 uA per 5 uA in the CI run of 995cc2c; the same bench on commit 0a62982 reproduces the failing figures (0.891 at fast_hot from power-up, 0.862 removed at typical, 0.815 removed at slow_cold)
   * - J2
     - Each states run solved 32 operating points by gmin stepping, 16 of them again inside sp, and the 85 states runs took about half of CI's CPU time.
     - low
     - The states bench reads the operating point that sp keeps as its own plot (``.option keepopinfo``) and solves one a state. The stability bench, whose operating points nothing read, drops them too.
     - states runs of commit 0a62982 before and after: equal figures and sp files, 20.0 against 10.3 CPU-s at typical and 58.2 against 35.1 CPU-s at slow_hot; the stability bench at typical on one working tree of the new network, 47.1 against 31.2 CPU-s with mu 1.0254 in both
   * - J3
     - With iref arriving 5 us after vdd at slow_cold, the iref pin peaks at 1.03 V and stays above vdd - 0.4 V for 28 ns. The datasheet's 0.95 V covered only a common ramp.
     - low
     - The pin is an nmos diode, so it sits at one V_GS of the current that the source delivers and has no loop to overshoot. The datasheet gives the peak for both orders of arrival.
     - iref_peak_v of the startup bench (common ramp) and iref_pin_peak_v of the iref_off bench (iref 10 us after vdd) at every corner: both within 0.3 mV of the settled pin voltage, 0.32 to 0.42 V, in the CI run of 995cc2c
   * - K1
     - The states bench took its first V_CE from the iref pin, which in the new network is the gate of the nmos input diode, so the headroom row would read an nmos V_GS (0.38 V at slow_cold) as an npn V_CE and never read the main reference's collector.
     - medium
     - The bench reads the main reference's collector and the vbe reference.
     - npn_headroom row (states bench)
   * - K2
     - The replica of the load base feed was sized when the old Widlar also drew its base current through it. In the new network it is about 9% short (5.63 against 6.21 kohm), so the loads run 1.5% (typical) to 2.4% (slow_hot) below the main reference's density, about -0.2 dB of gain at slow_hot.
     - low
     - The replica is 23.8 um long. The Widlar resistor was lengthened with it to hold the supply power under 16 mW at typical.
     - gain row at slow_hot (3.32 dB) and supply_power row (15.9 mW at typical) in the CI run of 995cc2c
   * - K3
     - The load current now follows iref through the Widlar's logarithm, about 2.4% for 10% of iref against 1.3% before, and the datasheet, the README and several comments still described the old network (pin at 0.42 to 0.60 V, a share of 0.12 from iref, a self-biased start).
     - low
     - The documents describe the new network and give the gain and the supply current against iref.
     - make iref on commit 1111e88: 3.02, 3.32 and 3.58 dB of least gain at slow_hot for 90, 100 and 110 uA (datasheet, section Gain against iref)

Review of the overdrive limiter
-------------------------------

The overdrive limiter of the driver and the overdrive bench (commit fbb540d) were read by a reviewer who had no part in them, with operating points at every corner, small-signal runs with the limiter held on by a smaller replica, DC sweeps of iref and vdd, and the overdrive deck cut to the first 2 ns after the LO is applied.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The overdrive bench read only the last 2 ns of 8. When the LO is switched on at -5 dBm, V_CE reaches 1.853 V at fast_cold and 1.640 V at fast_hot during the first nanoseconds, and the supply current 2.44 times its operating point at fast_cold, before the limiter pulls vb_drv down. Its sense node has to fall 0.2 to 0.4 V on a small current before the pull-down starts.
     - high
     - The absolute maximum is stated for a continuous LO and for an LO that rises over at least 24 ns. make lo_window runs the LO at -5 dBm with a linear 24 ns rise at fast_cold and fast_hot and judges every device over the whole run. A faster limiter is left to later work (signoff/pending, limiter_turn_on).
     - overdrive rows (continuous LO); make lo_window, turn-on runs
   * - L2
     - Mismatch between the detectors and the replica (sigma about 8% of their current ratio) can start the limiter without drive. A replica 18% low (about 0.9% of dies) cuts the driver current by 6 to 16%, and one 22% low (about 0.16%) by 19 to 33%, near 1.8 dB of gain at slow_hot.
     - medium
     - Not changed. The 80 mismatch samples of the gain_mismatch row kept a least gain of 4.08 dB. Building the replica and the detectors of several instances each is left to the drawn driver (signoff/pending, limiter_mismatch).
     - gain_mismatch and supply_spread rows on 80 samples
   * - L3
     - The correction is not feed-forward. A move of vb_drv reaches the detector bases through the driver bases and the 0.6 pF couplers (0.64 to 0.76 of it at 29 MHz) and through the bias line and vb_vga. With the limiter held on, the loop gain exceeds 1 from 6 to 92 MHz, with the phase at the upper crossing at -17 to -97 deg, so those states are stable. No stability row covers the loop.
     - medium
     - The comments and the failure record say so. A stability row with the limiter on is not built yet (signoff/pending, limiter_stability).
     - the review's small-signal runs; overdrive rows
   * - L4
     - The supply current still changed by up to 4.4% between the last two 1 ns windows of the 8 ns run, and nothing checked it.
     - low
     - The overdrive post step fails when the supply current rises by more than 1% between its last two windows, because a current that still falls leaves every figure on the safe side. make lo_window runs the deck for 16 ns, since near the limiter's threshold the current still rose at 8 ns.
     - overdrive bench; make lo_window
   * - L5
     - Without drive at fast_hot the pull-down conducts 1.45 uA, which lowers vb_drv by about 0.4 mV and the driver current by about 1.1%.
     - low
     - Not changed. The gain rows include it.
     - gain row at every corner
   * - L6
     - window.py ended the window on the RMS phase error alone, so a sweep with states out of sector or a large gain error still gave a window.
     - medium
     - The window ends at the first level where the phase error, the gain error or the states in sector of any swept corner fails, or any device rating at any corner. The function sweep runs at slow_hot, typical and fast_cold.
     - tests/test_window.py; make lo_window
   * - L7
     - The V_CE row holds the model's 1.6 V, which is the BV_CEO target of the Process Specification, whose pass/fail minimum is 1.4 V.
     - low
     - The datasheet gives the reason (section Absolute maximum ratings): BV_CEO is measured with the base open, and the specified -9 dBm output already puts about 1.40 V on the driver's collectors at 1.32 V.
     - overdrive_vce row
   * - L8
     - A load within the LO window at fast_cold takes the driver collectors above 1.6 V and settles late. Ratings were read with the state held, settling at -25 dBm.
     - medium
     - Datasheet narrowed (signoff/pending, limiter_load).
     - none (later load run)
