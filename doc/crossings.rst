Corner crossings
================

Typed out by ``crossings/report.py`` from the run of ``signoff run crossings/crossings.toml`` on 2026-12-25, which ``make crossings`` makes. The figures are from the schematics.

Limits
------

.. list-table::
   :header-rows: 1

   * - Row
     - Block and figure
     - Limit
   * - pin_leakage
     - amux_esd and amux_switch: net current into an off-channel pin, worst over 0.2 V to 0.6 V
     - at most 30 nA
   * - dead_time
     - amux_switch: break-before-make dead time
     - at least 20 ns
   * - idle_headroom
     - amux_keeper: room from the highest common node through the supply ramp, with every select low, up to the settled vdd
     - at least 0 mV
   * - first_selection
     - amux_keeper: settling of the first selection after idle
     - at most 2000 ns
   * - phase_margin
     - amux_ota: phase margin with the 2 pF load
     - at least 55 deg
   * - pair_margin
     - amux_ota: input pair Vsd above its saturation voltage
     - at least 0 mV
   * - tail_margin
     - amux_ota: tail Vsd above its saturation voltage
     - at least 0 mV
   * - bias_margin
     - amux_bias: least Vds above saturation over every bias device
     - at least 0 mV
   * - ibias_pin
     - amux_bias: ibias pin voltage
     - at most 1.2 V

Figures
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - pin_leakage
     - dead_time
     - idle_headroom
     - first_selection
     - phase_margin
     - pair_margin vin=0.2
     - pair_margin vin=0.6
     - tail_margin vin=0.2
     - tail_margin vin=0.6
     - bias_margin
     - ibias_pin
   * - ss_cold_lv (ss, -40 C, 1.62 V, res and cap high)
     - 0.004801
     - 70.05
     - 1040
     - 758.1
     - 83.44
     - 425.3
     - 813.7
     - 497.8
     - 110.2
     - 74.61
     - 1.045
   * - ss_cold_hv (ss, -40 C, 1.98 V, res and cap high)
     - 0.05304
     - 82.04
     - 1399
     - 767.1
     - 83.43
     - 425.4
     - 813.9
     - 857.5
     - 469.4
     - 78.3
     - 1.045
   * - ff_hot_lv (ff, 125 C, 1.62 V, res and cap low)
     - 10.56
     - 30.55
     - 1108
     - 488.7
     - 60.72
     - 115
     - 499
     - 931.9
     - 548.5
     - 87.64
     - 0.8929
   * - sf_cold_lv (sf, -40 C, 1.62 V)
     - 0.004965
     - 52.35
     - 1041
     - 649.6
     - 77.95
     - 494.8
     - 882.2
     - 469.9
     - 83.49
     - 71.83
     - 0.9726
   * - sf_cold_hv (sf, -40 C, 1.98 V)
     - 0.05835
     - 62.34
     - 1400
     - 657.2
     - 77.93
     - 494.9
     - 882.5
     - 829.6
     - 442.5
     - 77.26
     - 0.9726
   * - sf_hot_lv (sf, 125 C, 1.62 V)
     - 13.14
     - 39.1
     - 1096
     - 577
     - 66.63
     - 215.2
     - 603.3
     - 842.8
     - 455.2
     - 99.89
     - 0.918
   * - sf_hot_hv (sf, 125 C, 1.98 V)
     - 13.14
     - 49.26
     - 1455
     - 582.4
     - 66.61
     - 215.2
     - 603.3
     - 1203
     - 814.9
     - 103
     - 0.918
   * - fs_cold_lv (fs, -40 C, 1.62 V)
     - 0.005161
     - 52.65
     - 1052
     - 632.3
     - 77.61
     - 327.4
     - 713.4
     - 584.3
     - 198.8
     - 78.45
     - 1.028
   * - fs_cold_hv (fs, -40 C, 1.98 V)
     - 0.05855
     - 64.81
     - 1411
     - 643.6
     - 77.59
     - 327.5
     - 713.6
     - 944
     - 558.3
     - 81.86
     - 1.028
   * - fs_hot_lv (fs, 125 C, 1.62 V)
     - 5.019
     - 37.75
     - 1103
     - 470.5
     - 66.49
     - 49.83
     - 435.6
     - 955.6
     - 570.3
     - 104
     - 0.9729
   * - fs_hot_hv (fs, 125 C, 1.98 V)
     - 5.015
     - 49.61
     - 1462
     - 479.3
     - 66.47
     - 49.81
     - 435.6
     - 1315
     - 930
     - 106.9
     - 0.9729
   * - ss_cold_passives_low (ss, -40 C, 1.62 V, res and cap low)
     - 0.004801
     - 51.6
     - 1039
     - 546.9
     - 70.74
     - 425.3
     - 813.7
     - 497.8
     - 110.2
     - 75.76
     - 0.9658
   * - ss_hot_passives_low (ss, 125 C, 1.62 V, res and cap low)
     - 6.077
     - 35.24
     - 1090
     - 584.6
     - 59.46
     - 147.2
     - 536.3
     - 869.4
     - 480.8
     - 71.25
     - 0.9072
   * - ff_cold_passives_high (ff, -40 C, 1.98 V, res and cap high)
     - 0.06487
     - 67.4
     - 1415
     - 734.9
     - 84.34
     - 393.2
     - 777.2
     - 919.9
     - 536.4
     - 79.83
     - 1.035
   * - ff_hot_passives_high (ff, 125 C, 1.98 V, res and cap high)
     - 10.56
     - 53.8
     - 1468
     - 593.4
     - 73.24
     - 115
     - 499
     - 1292
     - 908.2
     - 104.9
     - 0.9849

Misses
------

Every figure meets its limit at every crossing.
