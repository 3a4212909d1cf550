Corner crossings
================

Typed out by ``crossings/report.py`` from the run of ``signoff run crossings/crossings.toml`` on 2026-12-25, which ``make crossings`` makes. The figures are from each cell's extracted layout.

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
   * - phase_margin_goal
     - amux_ota: phase margin with the 2 pF load, the project's own bar
     - at least 66 deg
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
     - phase_margin_goal
     - pair_margin vin=0.2
     - pair_margin vin=0.6
     - tail_margin vin=0.2
     - tail_margin vin=0.6
     - bias_margin
     - ibias_pin
   * - ss_cold_lv (ss, -40 C, 1.62 V, res and cap high)
     - 0.06215
     - 64.99
     - 1039
     - 1017
     - 96.42
     - 96.42
     - 425.4
     - 813.7
     - 497.5
     - 109.8
     - 56.46
     - 1.07
   * - ss_cold_hv (ss, -40 C, 1.98 V, res and cap high)
     - 0.1273
     - 73.63
     - 1399
     - 1023
     - 96.22
     - 96.22
     - 425.4
     - 813.9
     - 857.2
     - 469
     - 77.55
     - 1.07
   * - ff_hot_lv (ff, 125 C, 1.62 V, res and cap low)
     - 10.65
     - 32.59
     - 1108
     - 610.3
     - 72.86
     - 72.86
     - 115
     - 499
     - 932.3
     - 548.8
     - 94.49
     - 0.9102
   * - sf_cold_lv (sf, -40 C, 1.62 V)
     - 0.0623
     - 52.84
     - 1040
     - 893.7
     - 91.04
     - 91.04
     - 496.2
     - 883.5
     - 468.7
     - 82.2
     - 56.17
     - 0.992
   * - sf_cold_hv (sf, -40 C, 1.98 V)
     - 0.1326
     - 61.85
     - 1400
     - 897.4
     - 90.86
     - 90.86
     - 496.3
     - 883.8
     - 828.4
     - 441.2
     - 75.78
     - 0.992
   * - sf_hot_lv (sf, 125 C, 1.62 V)
     - 13.37
     - 41.1
     - 1097
     - 825.5
     - 79.57
     - 79.57
     - 216.5
     - 604.7
     - 841.6
     - 454
     - 98.44
     - 0.9365
   * - sf_hot_hv (sf, 125 C, 1.98 V)
     - 13.35
     - 51.57
     - 1457
     - 834.6
     - 79.68
     - 79.68
     - 216.5
     - 604.6
     - 1201
     - 813.6
     - 101.4
     - 0.9365
   * - fs_cold_lv (fs, -40 C, 1.62 V)
     - 0.0625
     - 49.01
     - 1052
     - 869.9
     - 89.98
     - 89.98
     - 326.1
     - 712.1
     - 585.6
     - 200.1
     - 79.11
     - 1.052
   * - fs_cold_hv (fs, -40 C, 1.98 V)
     - 0.1328
     - 58.96
     - 1411
     - 878.6
     - 90.12
     - 90.12
     - 326.2
     - 712.3
     - 945.3
     - 559.6
     - 82.34
     - 1.052
   * - fs_hot_lv (fs, 125 C, 1.62 V)
     - 4.922
     - 37.21
     - 1103
     - 689.5
     - 79.03
     - 79.03
     - 48.55
     - 434.3
     - 956.8
     - 571.6
     - 104.4
     - 0.9963
   * - fs_hot_hv (fs, 125 C, 1.98 V)
     - 4.901
     - 48.44
     - 1462
     - 702
     - 79.16
     - 79.16
     - 48.53
     - 434.3
     - 1317
     - 931.3
     - 107.1
     - 0.9963
   * - ss_cold_passives_low (ss, -40 C, 1.62 V, res and cap low)
     - 0.06215
     - 50.18
     - 1038
     - 783.2
     - 83.24
     - 83.24
     - 425.3
     - 813.7
     - 497.5
     - 109.9
     - 75.09
     - 0.9881
   * - ss_hot_passives_low (ss, 125 C, 1.62 V, res and cap low)
     - 6.002
     - 36
     - 1093
     - 632.2
     - 71.78
     - 71.78
     - 147.2
     - 536.3
     - 869
     - 480.5
     - 76.46
     - 0.929
   * - ff_cold_passives_high (ff, -40 C, 1.98 V, res and cap high)
     - 0.1391
     - 65.01
     - 1414
     - 994.4
     - 96.95
     - 96.95
     - 393.2
     - 777.2
     - 920.3
     - 536.7
     - 79.68
     - 1.056
   * - ff_hot_passives_high (ff, 125 C, 1.98 V, res and cap high)
     - 10.63
     - 54.89
     - 1468
     - 869.4
     - 86.18
     - 86.18
     - 115
     - 499
     - 1292
     - 908.5
     - 104.6
     - 1.005

Misses
------

Every figure meets its limit at every crossing.
