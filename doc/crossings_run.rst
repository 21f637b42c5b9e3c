.. Written by bilkora/crossings.py (make crossings); edits here are lost at the next run.

``make crossings`` on commit cebe67c, with the four drawn blocks extracted (capacitance only) and the windings, coils and feeds as schematics. Of 12 crossings, 0 missed a held row.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
     - HBTs
   * - ss_cold_highv
     - ss
     - 1.26 V
     - -20 C
     - wcs
     - wcs
   * - ff_hot_lowv
     - ff
     - 1.14 V
     - 85 C
     - bcs
     - bcs
   * - fast_hbt_slow_passives
     - ff
     - 1.2 V
     - 27 C
     - wcs
     - bcs
   * - slow_hbt_fast_passives
     - ss
     - 1.2 V
     - 27 C
     - bcs
     - wcs
   * - slow_hbt_fast_passives_lowv_hot
     - ss
     - 1.14 V
     - 85 C
     - bcs
     - wcs
   * - fast_hbt_slow_passives_lowv_hot
     - ff
     - 1.14 V
     - 85 C
     - wcs
     - bcs
   * - slow_hbt_fast_passives_lowv_cold
     - ss
     - 1.14 V
     - -20 C
     - bcs
     - wcs
   * - fast_hbt_slow_passives_lowv_cold
     - ff
     - 1.14 V
     - -20 C
     - wcs
     - bcs
   * - slow_hbt_fast_passives_highv_hot
     - ss
     - 1.26 V
     - 85 C
     - bcs
     - wcs
   * - fast_hbt_slow_passives_highv_hot
     - ff
     - 1.26 V
     - 85 C
     - wcs
     - bcs
   * - slow_hbt_fast_passives_highv_cold
     - ss
     - 1.26 V
     - -20 C
     - bcs
     - wcs
   * - fast_hbt_slow_passives_highv_cold
     - ff
     - 1.26 V
     - -20 C
     - wcs
     - bcs

.. list-table:: Short benches at the crossings
   :header-rows: 1

   * - Crossing
     - Gain (dB)
     - Droop (dB)
     - Least K
     - Greatest delta
     - Return loss (dB)
     - kick_decay
     - Sleep current (uA)
   * - ss_cold_highv
     - 15.1
     - 2.111
     - 10.98
     - 0.9457
     - 11.99
     - 0.00058
     - 9.284e-05
   * - ff_hot_lowv
     - 16.23
     - 0.6061
     - 10.14
     - 0.9457
     - 14.99
     - 0.0005314
     - 0.0258
   * - fast_hbt_slow_passives
     - 18.36
     - 2.222
     - 9.067
     - 0.9457
     - 11.24
     - 0.000546
     - 0.002422
   * - slow_hbt_fast_passives
     - 13.25
     - 0.5972
     - 12.67
     - 0.9457
     - 16.5
     - 0.0006049
     - 0.0001369
   * - slow_hbt_fast_passives_lowv_hot
     - 12.55
     - 0.5411
     - 14.3
     - 0.9457
     - 16.82
     - 0.0005892
     - 0.001438
   * - fast_hbt_slow_passives_lowv_hot
     - 17.84
     - 1.855
     - 9.869
     - 0.9457
     - 11.32
     - 0.0005074
     - 0.0258
   * - slow_hbt_fast_passives_lowv_cold
     - 13.67
     - 0.6338
     - 11.44
     - 0.9457
     - 16.3
     - 0.0006363
     - 7.967e-05
   * - fast_hbt_slow_passives_lowv_cold
     - 18.65
     - 2.619
     - 8.429
     - 0.9457
     - 11.2
     - 0.000596
     - 0.0003647
   * - slow_hbt_fast_passives_highv_hot
     - 12.68
     - 0.564
     - 14.25
     - 0.9457
     - 16.73
     - 0.0006227
     - 0.001521
   * - fast_hbt_slow_passives_highv_hot
     - 17.98
     - 1.815
     - 9.884
     - 0.9457
     - 11.28
     - 0.0005209
     - 0.0269
   * - slow_hbt_fast_passives_highv_cold
     - 13.78
     - 0.6478
     - 11.42
     - 0.9457
     - 16.22
     - 0.0006588
     - 9.286e-05
   * - fast_hbt_slow_passives_highv_cold
     - 18.77
     - 2.585
     - 8.438
     - 0.9457
     - 11.17
     - 0.0005755
     - 0.0004329

.. list-table:: Power bench at the crossings, 0 dBm in
   :header-rows: 1

   * - Crossing
     - Output (dBm)
     - Supply (mW)
     - Peak Vce (V)
     - Least base current (uA)
     - ic_shift_pct
     - mirror_pct
   * - ss_cold_highv
     - 13.74
     - 106.8
     - 1.916
     - 12.92
     - 53.13
     - 1.404
   * - ff_hot_lowv
     - 14.93
     - 120.3
     - 2.238
     - 11.91
     - 31.1
     - 2.388
   * - fast_hbt_slow_passives
     - 16.22
     - 136.4
     - 2.344
     - 11.07
     - 70.33
     - 3.711
   * - slow_hbt_fast_passives
     - 12.5
     - 94.94
     - 1.885
     - 16.76
     - 22.25
     - 4.085
   * - slow_hbt_fast_passives_lowv_hot
     - 11.85
     - 95.47
     - 1.785
     - 25.22
     - 10.97
     - 6.918
   * - fast_hbt_slow_passives_lowv_hot
     - 15.65
     - 126.6
     - 2.185
     - 15.34
     - 37.8
     - 2.953
   * - slow_hbt_fast_passives_lowv_cold
     - 12.64
     - 86.18
     - 1.845
     - 10.72
     - 38.98
     - 3.468
   * - fast_hbt_slow_passives_lowv_cold
     - 16.09
     - 125.9
     - 2.323
     - 7.239
     - 101.1
     - 1.779
   * - slow_hbt_fast_passives_highv_hot
     - 12.11
     - 107.7
     - 1.916
     - 25.69
     - 11.25
     - 5.485
   * - fast_hbt_slow_passives_highv_hot
     - 16.23
     - 148.1
     - 2.35
     - 14.44
     - 43.1
     - 5.652
   * - slow_hbt_fast_passives_highv_cold
     - 12.84
     - 97.25
     - 1.971
     - 10.89
     - 39.81
     - 1.734
   * - fast_hbt_slow_passives_highv_cold
     - 16.69
     - 147.7
     - 2.496
     - 6.993
     - 109.3
     - 4.633

.. list-table:: Held rows: gain, droop, K and delta at every crossing, output at ss, 1.14 V, 85 C
   :header-rows: 1

   * - Crossing
     - Held rows
   * - ss_cold_highv
     - met
   * - ff_hot_lowv
     - met
   * - fast_hbt_slow_passives
     - met
   * - slow_hbt_fast_passives
     - met
   * - slow_hbt_fast_passives_lowv_hot
     - met
   * - fast_hbt_slow_passives_lowv_hot
     - met
   * - slow_hbt_fast_passives_lowv_cold
     - met
   * - fast_hbt_slow_passives_lowv_cold
     - met
   * - slow_hbt_fast_passives_highv_hot
     - met
   * - fast_hbt_slow_passives_highv_hot
     - met
   * - slow_hbt_fast_passives_highv_cold
     - met
   * - fast_hbt_slow_passives_highv_cold
     - met
