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
     - amux_keeper: room from the common node up to vdd through the supply ramp with every select low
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
     - 764.1
     - 84.97
     - 423
     - 813.5
     - 497.7
     - 110.1
     - 74.61
     - 1.045
   * - ss_cold_hv (ss, -40 C, 1.98 V, res and cap high)
     - 0.05304
     - 82.04
     - 1400
     - 773
     - 84.98
     - 423.3
     - 813.7
     - 857.4
     - 469.3
     - 78.3
     - 1.045
   * - ff_hot_lv (ff, 125 C, 1.62 V, res and cap low)
     - 10.56
     - 30.55
     - 1108
     - 482.3
     - 62.12
     - 114.3
     - 498.9
     - 931.8
     - 548.4
     - 87.64
     - 0.8929
   * - sf_cold_lv (sf, -40 C, 1.62 V)
     - 0.004965
     - 52.35
     - 1041
     - 657.9
     - 79.54
     - 492.7
     - 882
     - 469.8
     - 83.4
     - 71.83
     - 0.9726
   * - sf_cold_hv (sf, -40 C, 1.98 V)
     - 0.05835
     - 62.34
     - 1401
     - 665.4
     - 79.54
     - 493
     - 882.3
     - 829.5
     - 442.4
     - 77.26
     - 0.9726
   * - sf_hot_lv (sf, 125 C, 1.62 V)
     - 13.14
     - 39.1
     - 1096
     - 519.9
     - 67.95
     - 214.3
     - 603.1
     - 842.7
     - 455.1
     - 99.89
     - 0.918
   * - sf_hot_hv (sf, 125 C, 1.98 V)
     - 13.14
     - 49.26
     - 1455
     - 530.7
     - 67.93
     - 214.5
     - 603.1
     - 1202
     - 814.8
     - 103
     - 0.918
   * - fs_cold_lv (fs, -40 C, 1.62 V)
     - 0.005161
     - 52.65
     - 1052
     - 640.6
     - 79.22
     - 325.1
     - 713.3
     - 584.1
     - 198.7
     - 78.45
     - 1.028
   * - fs_cold_hv (fs, -40 C, 1.98 V)
     - 0.05855
     - 64.81
     - 1412
     - 651.8
     - 79.21
     - 325.4
     - 713.4
     - 943.9
     - 558.2
     - 81.86
     - 1.028
   * - fs_hot_lv (fs, 125 C, 1.62 V)
     - 5.019
     - 37.75
     - 1103
     - 443
     - 67.81
     - 48.89
     - 435.4
     - 955.4
     - 570.2
     - 104
     - 0.9729
   * - fs_hot_hv (fs, 125 C, 1.98 V)
     - 5.015
     - 49.61
     - 1462
     - 415.9
     - 67.79
     - 49.08
     - 435.4
     - 1315
     - 929.9
     - 106.9
     - 0.9729
   * - ss_cold_passives_low (ss, -40 C, 1.62 V, res and cap low)
     - 0.004801
     - 51.6
     - 1039
     - 566.4
     - 72.31
     - 423
     - 813.5
     - 497.7
     - 110.1
     - 75.76
     - 0.9658
   * - ss_hot_passives_low (ss, 125 C, 1.62 V, res and cap low)
     - 6.077
     - 35.24
     - 1090
     - 510.3
     - 60.72
     - 146
     - 536
     - 869.3
     - 480.7
     - 71.25
     - 0.9072
   * - ff_cold_passives_high (ff, -40 C, 1.98 V, res and cap high)
     - 0.06487
     - 67.4
     - 1415
     - 740.9
     - 85.99
     - 391.4
     - 777.1
     - 919.7
     - 536.2
     - 79.83
     - 1.035
   * - ff_hot_passives_high (ff, 125 C, 1.98 V, res and cap high)
     - 10.56
     - 53.8
     - 1468
     - 594.1
     - 74.63
     - 114.6
     - 498.9
     - 1292
     - 908.1
     - 104.9
     - 0.9849

Misses
------

Every figure meets its limit at every crossing.
