Error, noise and array model
============================

The model (denvmod/model.py) builds the output of every phase state from the complex gains of the blocks, simulated at the corner of the run. State k with the signed weights (w_I, w_Q) of the state table gives

.. math::

   S_{21,k} = 2 D \left( G_I(k) P_I + G_Q(k) P_Q \right)

P_I and P_Q are the differential ppf outputs per volt of a 100 ohm LO source. G_I(k) and G_Q(k) are the gains of the I and the Q vga from their bases to the sum tank, with both vgas steered to the weights of state k. D is the driver from the sum tank to the mixer LO port. The factor 2 turns the output voltage into S21 between 100 ohm ports.

From the 16 outputs the model takes the RMS phase error and the RMS gain error exactly as the states bench does (architecture, section Figures): the phase of each state against state 0 less k x 22.5 deg, the gain against the mean of the 16 states, and the worst of 24.0, 24.125 and 24.25 GHz.

Inputs
------

Every block deck runs on the netlists that signoff gives for the corner, so the vga is the extracted one. benches/model_chain.spice holds what the vga, ppf and driver decks share: both vgas with their collector resonators, the sum tank on its damped centre tap, the driver with its tank and the mixer load (100 ohm with 60 fF), the bias network on a PMOS mirror and the steering buffers. It takes the coils, the tanks and their wire loads from denvmod_loads in cells/denvmod.spice, the same subcircuit that denvmod_core holds, so a retune reaches both.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Deck
     - Set-up
   * - G_I(k), G_Q(k)
     - benches/model_vga.sp
     - both vgas in state k; the ppf only feeds the base bias, its outputs held at AC ground; five-port S-parameters (10 ohm ports on i_p, i_n, q_p, q_n and one across the sum tank)
   * - P_I, P_Q
     - benches/model_ppf.sp
     - 100 ohm LO source, input shunt inductor, ppf into both vgas in state 0
   * - D
     - benches/model_driver.sp
     - sum tank driven by a differential current, vgas biased and quiet
   * - output noise
     - benches/model_noise.sp
     - whole circuit (benches/harness.spice) in state 0, noiseless LO source and mixer port, ``.noise`` with the Sparse solver
   * - resistor noise
     - benches/model_resistors.sp
     - a lone rsil and rppd, each on a test current
   * - transistor figure
     - benches/states.sp
     - the states deck and its measurement code, unchanged

The vga gains come from the admittance matrix Y of the five-port with the sum port open, so a differential base voltage of 1 gives G = -(Y51 - Y52) / (2 Y55) for the I vga and the same with ports 3 and 4 for the Q vga. One operating point a state then serves both paths.

The resistor deck fails the bench when the ``.noise`` density of either resistor lies outside 0.9 to 1.1 of sqrt(4kTR). In ngspice-45 with the kit's models both make full thermal noise: at 27 C the rsil (72.05 ohm) gave 1.0927 nV/sqrt(Hz) against 1.0928, and the rppd (998.8 ohm) 4.067 nV/sqrt(Hz) against 4.069, at 24.125 GHz. Note that KLU breaks ``.noise``, so both noise decks set ``.options sparse``.

Outputs
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Definition
   * - rms_phase_err_deg
     - deg
     - RMS phase error of the model, worst frequency
   * - rms_gain_err_db
     - dB
     - RMS gain error of the model, worst frequency
   * - transistor_rms_phase_err_deg
     - deg
     - rms_phase_err_deg of the states deck at the same corner
   * - agreement_deg
     - deg
     - abs(rms_phase_err_deg - transistor_rms_phase_err_deg), judged by the row model_agreement (at most 1.5 deg)
   * - gain_min_db
     - dB
     - least model S21 over states and frequencies
   * - noise_floor_compression_dbc_hz
     - dBc/Hz
     - output noise against a carrier of -9 dBm, the output of the compression row
   * - noise_floor_lo_input_dbc_hz
     - dBc/Hz
     - output noise against the carrier of a -25 dBm LO input at the state-0 gain
   * - rsil_noise_ratio, rppd_noise_ratio
     - 
     - noise density of the lone resistor over sqrt(4kTR)
   * - steering_loss_db
     - dB
     - drop of the main beam against an ideal array, worst of the 16 steps
   * - sidelobe_rise_db
     - dB
     - highest sidelobe against that of the ideal array, worst of the 16 steps

The noise floor is 10 log10(v_n^2 / 100 ohm / 1 mW) less the carrier in dBm, with v_n the differential output noise density across the mixer port. The worst of the three frequencies is given.

Array factor
------------

The array is a line of four elements at half-wavelength spacing. For the progressive step m x 22.5 deg (m = 0 to 15) element n takes state n x m (mod 16), and its weight is S21 of that state against state 0, scaled to the mean magnitude of the 16 states. The array factor is

.. math::

   AF(\theta) = \sum_{n=0}^{3} a_n \, e^{-j n \pi \sin\theta}

so a step of +90 deg points the beam to +30 deg. The main beam is the peak within a quarter of the visible space in psi = pi sin(theta) about the ideal direction, and it extends to the first minimum on each side. The ideal array has unit weights at exactly k x 22.5 deg, whose peak is 12.04 dB and whose highest sidelobe is -11.3 dB below it. Steering loss is the ideal peak less the actual peak, and sidelobe rise is the actual sidelobe level less the ideal one, each the worst of the 16 steps and of the three frequencies. ``model.pattern(elements, step, angles_deg)`` gives the pattern in dB against the ideal peak for a datasheet plot, with ``model.element_gains(s21)`` making the weights from the model's S21 at one frequency.

State table
-----------

``make table`` writes build/model/state_table.txt with ``python -m denvmod.model table FILE``. It is generated at build time from the weights in the model and is read by the logic bench. Each of its 16 lines gives k, the phase in degrees, the I and Q weights and the 18 steering lines in the order q_dump[2:0], q_neg[2:0], q_pos[2:0], i_dump[2:0], i_neg[2:0], i_pos[2:0].

Noise caveat
------------

The noise floor is a small-signal estimate. ``.noise`` linearises the circuit about its state-0 operating point with no LO drive, and ngspice has no periodic noise analysis while its devices are silent in transient. Noise folded by the large LO swing at the compression drive, the noise of the LO source and that of the mixer port are not included.

Results
-------

The bench is run as ``signoff sim signoff/denvmod.toml model --corner CORNER --samples 0`` on the extracted vga.

The figures below come from runs on the tree of commit 901ebe4 with the model added, one corner a run. The CPU time includes the states deck, which takes most of it at the hot corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - rms_phase_err_deg (model)
     - 1.129
     - 1.127
     - 0.810
     - 0.865
     - 1.158
   * - transistor_rms_phase_err_deg
     - 1.018
     - 1.004
     - 0.939
     - 0.987
     - 1.181
   * - agreement_deg
     - 0.112
     - 0.123
     - 0.129
     - 0.123
     - 0.023
   * - rms_gain_err_db (model)
     - 0.235
     - 0.219
     - 0.192
     - 0.185
     - 0.231
   * - gain_min_db (model)
     - 6.74
     - 8.92
     - 1.74
     - 11.64
     - 4.04
   * - noise_floor_compression_dbc_hz
     - -140.5
     - -139.9
     - -143.2
     - -138.2
     - -141.7
   * - noise_floor_lo_input_dbc_hz
     - -131.8
     - -133.2
     - -129.7
     - -135.3
     - -130.8
   * - steering_loss_db
     - 0.072
     - 0.078
     - 0.023
     - 0.023
     - 0.079
   * - sidelobe_rise_db
     - 0.37
     - 0.32
     - 0.79
     - 0.78
     - 0.38
   * - CPU time (s)
     - 59
     - 91
     - 201
     - 109
     - 174

The model agrees with the transistors within 0.13 deg at every corner, against the 1.5 deg of the row and the project's own goal of 0.5 deg. Per state the two differ by up to 0.36 deg and 0.08 dB at typical (gain against state 0), most in the states from 45 to 112.5 deg and from 225 to 292.5 deg, where the Q path carries most of the output.

With the planted fault ppf_stage1_sequence (the stage 1 capacitors of the 90 and 270 deg arms on the opposite LO input) the model gives 32.0 deg RMS phase error at typical and the states deck 31.8 deg, so the model follows a ppf fault. The fault is entered in signoff/denvmod.toml against the row rms_phase_error, which it fails at all five corners (7.2 to 130 deg).

Quantisation of the 5-12-13 grid alone gives 0.085 deg RMS phase error and 0.079 dB RMS gain error (tests/test_model.py).
