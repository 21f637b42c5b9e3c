.. Written by bilkora/crossings.py (make crossings); edits here are lost at the next run.

``make crossings`` on commit bbb296a, with the four drawn blocks extracted (capacitance only) and the windings, coils and feeds as schematics. Of 12 crossings, 2 missed a held row.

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
     - 14.99
     - 0.811
     - 9.985
     - 0.9457
     - 11.44
     - 0.0005827
     - 9.284e-05
   * - ff_hot_lowv
     - 15.35
     - 0.8066
     - 9.14
     - 0.9457
     - 13.51
     - 0.0005309
     - 0.0258
   * - fast_hbt_slow_passives
     - 18.11
     - 0.568
     - 8.172
     - 0.9457
     - 10.6
     - 0.000559
     - 0.002422
   * - slow_hbt_fast_passives
     - 12.3
     - 1.049
     - 11.48
     - 0.9457
     - 14.61
     - 0.0006211
     - 0.0001369
   * - slow_hbt_fast_passives_lowv_hot
     - 11.58
     - 1.061
     - 12.93
     - 0.9457
     - 14.95
     - 0.0006066
     - 0.001438
   * - fast_hbt_slow_passives_lowv_hot
     - 17.58
     - 0.544
     - 8.905
     - 0.9457
     - 10.79
     - 0.0005283
     - 0.0258
   * - slow_hbt_fast_passives_lowv_cold
     - 12.74
     - 1.031
     - 10.39
     - 0.9457
     - 14.37
     - 0.0006459
     - 7.963e-05
   * - fast_hbt_slow_passives_lowv_cold
     - 18.43
     - 0.8477
     - 7.589
     - 0.9457
     - 10.48
     - 0.0005866
     - 0.0003647
   * - slow_hbt_fast_passives_highv_hot
     - 11.71
     - 1.072
     - 12.9
     - 0.9457
     - 14.87
     - 0.0006238
     - 0.001521
   * - fast_hbt_slow_passives_highv_hot
     - 17.7
     - 0.5235
     - 8.92
     - 0.9457
     - 10.74
     - 0.0005118
     - 0.0269
   * - slow_hbt_fast_passives_highv_cold
     - 12.85
     - 1.03
     - 10.38
     - 0.9457
     - 14.31
     - 0.0006289
     - 9.282e-05
   * - fast_hbt_slow_passives_highv_cold
     - 18.53
     - 0.8328
     - 7.595
     - 0.9457
     - 10.44
     - 0.0005842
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
     - 13.71
     - 106.8
     - 2.044
     - 12.91
     - 53.88
     - 1.465
   * - ff_hot_lowv
     - 14.11
     - 119.2
     - 2.185
     - 9.649
     - 29.79
     - 2.15
   * - fast_hbt_slow_passives
     - 16.1
     - 139.1
     - 2.519
     - 10.03
     - 71.47
     - 3.577
   * - slow_hbt_fast_passives
     - 11.64
     - 92.98
     - 1.875
     - 16.2
     - 19.92
     - 4.081
   * - slow_hbt_fast_passives_lowv_hot
     - 11
     - 94.56
     - 1.767
     - 24.74
     - 9.476
     - 6.913
   * - fast_hbt_slow_passives_lowv_hot
     - 15.49
     - 127.9
     - 2.324
     - 15.15
     - 38.01
     - 2.713
   * - slow_hbt_fast_passives_lowv_cold
     - 11.82
     - 83.74
     - 1.844
     - 10.19
     - 35.58
     - 3.547
   * - fast_hbt_slow_passives_lowv_cold
     - 16
     - 129.3
     - 2.517
     - 6.877
     - 103
     - 1.769
   * - slow_hbt_fast_passives_highv_hot
     - 11.22
     - 106.6
     - 1.897
     - 25.17
     - 10.15
     - 5.48
   * - fast_hbt_slow_passives_highv_hot
     - 16.06
     - 149.8
     - 2.491
     - 12.01
     - 43.76
     - 5.397
   * - slow_hbt_fast_passives_highv_cold
     - 11.99
     - 94.3
     - 1.972
     - 10.43
     - 36.1
     - 1.847
   * - fast_hbt_slow_passives_highv_cold
     - 16.6
     - 151.8
     - 2.701
     - 5.484
     - 111.9
     - 4.634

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
     - missed gain_db 11.58 (at least 12)
   * - fast_hbt_slow_passives_lowv_hot
     - met
   * - slow_hbt_fast_passives_lowv_cold
     - met
   * - fast_hbt_slow_passives_lowv_cold
     - met
   * - slow_hbt_fast_passives_highv_hot
     - missed gain_db 11.71 (at least 12)
   * - fast_hbt_slow_passives_highv_hot
     - met
   * - slow_hbt_fast_passives_highv_cold
     - met
   * - fast_hbt_slow_passives_highv_cold
     - met
