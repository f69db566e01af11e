Gain budget
===========

The chain gain is set by the ppf loss into its vga load, the vga gain of the full weight and the driver gain. The block figures below are voltage gains of the block benches at 24.125 GHz (`make blocks` at commit d3c8d6f), each block loaded by its next stage and the vga with the wire loads estimated from its extraction, so their sum is not the chain's S21. The chain figure is the least S21 over the 16 states and the three band frequencies (states bench on the extracted vga, commit d3c8d6f).

.. list-table::
   :header-rows: 1

   * - Block
     - Bench figure
     - typical (dB)
     - slow_hot (dB)
   * - ppf
     - ppf_block loss_db_24g125
     - -9.25
     - -9.39
   * - vga, weight +13
     - vga_block gain_db_p13
     - 14.37
     - 11.50
   * - driver
     - driver_block gain_db
     - 9.96
     - 7.77
   * - chain
     - states gain_min_db
     - 6.73
     - 1.74

Over the five corners the chain gain spans 1.7 dB (slow_hot) to 11.7 dB (fast_cold), a spread of 9.9 dB. Most of it is the thermal voltage of two gm stages at a constant collector current and the ss/ff spread of the npn13G2 and the cascodes.

The collector resonators raised the vga from 10.6 dB at typical and 7.0 dB at slow_hot to 17.4 dB and 14.3 dB on the schematic with the first wire load estimates, and the chain at slow_hot from -0.88 dB to 3.9 dB. The wiring of the drawn vga, seven times the first estimate on its outputs and collectors, took about 2.2 dB of that back at slow_hot.
