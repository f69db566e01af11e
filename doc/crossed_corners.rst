Crossed corners
===============

The five sign-off corners tie process, supply, temperature and the passive corners together. The crossings that the specification's ranges also allow were run once outside CI, with ``make crossed`` (benches/crossed.toml), on the extracted vga and the cells of commit 901ebe4. Each block's shortest bench ran at eight crossings, together with the stability and states benches of the whole circuit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temp (C)
     - res, cap, hbt
   * - ss_cold_bcs
     - ss
     - 1.14
     - -40
     - bcs
   * - ss_hot_bcs
     - ss
     - 1.14
     - 85
     - bcs
   * - ss_cold_high
     - ss
     - 1.32
     - -40
     - wcs
   * - ff_hot_low
     - ff
     - 1.14
     - 85
     - bcs
   * - ff_hot_low_wcs
     - ff
     - 1.14
     - 85
     - wcs
   * - ff_cold_wcs
     - ff
     - 1.32
     - -40
     - wcs
   * - fs_cold_low
     - fs
     - 1.14
     - -40
     - wcs
   * - sf_hot_high
     - sf
     - 1.32
     - 85
     - bcs

No block stopped working and every row of the specification held at every crossing. The least gain, 2.3 dB at ff_hot_low_wcs, lies above the 1.7 dB of slow_hot, and the least V_CE, 0.409 V at ss_cold_bcs, equals that of slow_cold. No crossing was therefore added as a row.

.. list-table::
   :header-rows: 1

   * - Corner
     - ppf loss (dB)
     - vga gain, +13 (dB)
     - driver gain (dB)
     - bias phase margin (deg)
     - common-mode ratio
     - least mu
     - RMS phase error (deg)
     - RMS gain error (dB)
     - least gain (dB)
     - greatest S11 (dB)
     - least V_CE (V)
   * - ss_cold_bcs
     - 8.39
     - 15.3
     - 12.5
     - 99.5
     - 0.0008
     - 1.023
     - 0.93
     - 0.18
     - 11.8
     - -18.2
     - 0.409
   * - ss_hot_bcs
     - 8.93
     - 11.3
     - 8.90
     - 73.6
     - 0.0010
     - 1.023
     - 1.10
     - 0.21
     - 4.08
     - -16.3
     - 0.458
   * - ss_cold_high
     - 9.53
     - 14.9
     - 11.4
     - 129.3
     - 0.0007
     - 1.028
     - 1.00
     - 0.20
     - 9.54
     - -20.4
     - 0.527
   * - ff_hot_low
     - 8.93
     - 12.3
     - 9.02
     - 74.6
     - 0.0009
     - 1.023
     - 1.18
     - 0.22
     - 3.93
     - -16.3
     - 0.421
   * - ff_hot_low_wcs
     - 9.40
     - 11.0
     - 7.88
     - 107.9
     - 0.0015
     - 1.029
     - 0.92
     - 0.22
     - 2.30
     - -16.3
     - 0.471
   * - ff_cold_wcs
     - 9.53
     - 15.7
     - 11.5
     - 131.2
     - 0.0006
     - 1.028
     - 1.00
     - 0.21
     - 9.75
     - -20.4
     - 0.430
   * - fs_cold_low
     - 9.53
     - 15.0
     - 11.2
     - 127.5
     - 0.0007
     - 1.028
     - 1.00
     - 0.21
     - 9.19
     - -20.4
     - 0.466
   * - sf_hot_high
     - 8.93
     - 12.0
     - 9.29
     - 74.0
     - 0.0008
     - 1.022
     - 1.13
     - 0.21
     - 4.32
     - -16.3
     - 0.482

The ppf loss is the worst of the three frequencies into the vga load (ppf_block), the vga gain that of weight +13 on the sum tanks (vga_block), and the driver gain that of driver_block at 24.125 GHz. The common-mode ratio is cm_decay_ratio of the common_mode bench, against a limit of 0.1. The least mu comes from the stability bench (1 to 60 GHz, every state), and the last five columns from the states bench. The iref pin stayed between 0.42 V and 0.53 V, under the 0.75 V of its compliance.
