Gain budget
===========

The chain gain is set by the ppf loss into its vga load, the vga gain of the full weight and the driver gain. The block figures below are voltage gains of the block benches at 24.125 GHz (`make blocks`), each block loaded by its next stage, so their sum is not the chain's S21. The chain figure is the least S21 over the 16 states and the three band frequencies (states bench). All come from the schematic with estimated wire loads at commit 03a6234.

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
     - 17.36
     - 14.30
   * - driver
     - driver_block gain_db
     - 10.46
     - 8.33
   * - chain
     - states gain_min_db
     - 10.48
     - 4.33

Over the five corners the chain gain spans 4.3 dB (slow_hot) to 16.4 dB (fast_cold), a spread of 12.0 dB. Most of it is the thermal voltage of two gm stages at a constant collector current and the ss/ff spread of the npn13G2 and the cascodes.

Before the collector resonators were added the vga gave 10.6 dB at typical and 7.0 dB at slow_hot, and the chain -0.88 dB at slow_hot.
