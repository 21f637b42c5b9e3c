.. Written by bilkora/ruggedness.py (make ruggedness); edits here are lost at the next sweep.

``python3 -m bilkora.ruggedness --remeasure`` on commit b1b34b8, measured again from the run folders of an earlier sweep in build/ruggedness, with the drawn power unit extracted (capacitance only) and every other block as its schematic. Of 85 cases, 0 failed to simulate and 0 missed a project row of the VSWR or overdrive bench. A peak Vce above 2.0 V lies beyond the fitted range of the model card SPICE-Parameter HBT-Transistor (nom.), so the figures of such a case are an extrapolation.

.. list-table:: Worst over the load phases, with its phase in degrees
   :header-rows: 1

   * - Bench
     - Drive (dBm)
     - Corner
     - Least base current (uA)
     - Largest base shift (mV)
     - Peak Vce (V)
     - Peak Vcb (V)
     - Largest device current (mA)
     - Most RF supply (mW)
     - Least output (dBm)
     - Cases
   * - vswr
     - 0
     - tt
     - 7.2 (45)
     - 4.8 (225)
     - 2.51 (45)
     - 1.70 (45)
     - 7.58 (225)
     - 135.7 (180)
     - 11.57 (90)
     - 8 of 8 met
   * - vswr
     - 0
     - ss_hot
     - 24.3 (0)
     - 7.6 (225)
     - 2.24 (45)
     - 1.47 (45)
     - 6.28 (225)
     - 111.4 (225)
     - 10.49 (135)
     - 8 of 8 met
   * - vswr
     - 0
     - ss_cold
     - 11.2 (315)
     - 5.1 (225)
     - 2.34 (45)
     - 1.52 (45)
     - 6.47 (225)
     - 111.0 (225)
     - 11.03 (135)
     - 8 of 8 met
   * - vswr
     - 0
     - ff_hot
     - -10.0 (45)
     - 5.5 (45)
     - 2.64 (45)
     - 1.86 (45)
     - 8.89 (180)
     - 166.8 (180)
     - 11.81 (90)
     - 8 of 8 met
   * - vswr
     - 0
     - ff_cold
     - -7.6 (90)
     - 2.8 (90)
     - 2.77 (45)
     - 1.92 (45)
     - 9.29 (180)
     - 167.8 (180)
     - 12.21 (90)
     - 8 of 8 met
   * - overdrive
     - +6
     - tt
     - 13.8 (90)
     - 13.9 (0)
     - 3.00 (45)
     - 2.22 (45)
     - 8.90 (180)
     - 164.0 (180)
     - 13.20 (90)
     - 9 of 9 met
   * - overdrive
     - +6
     - ss_hot
     - 32.8 (315)
     - 20.1 (45)
     - 2.52 (45)
     - 1.79 (45)
     - 7.19 (225)
     - 128.7 (180)
     - 12.14 (135)
     - 9 of 9 met
   * - overdrive
     - +6
     - ss_cold
     - 15.0 (315)
     - 13.5 (45)
     - 2.65 (45)
     - 1.85 (45)
     - 7.44 (225)
     - 131.7 (180)
     - 12.50 (135)
     - 9 of 9 met
   * - overdrive
     - +6
     - ff_hot
     - -32.7 (90)
     - 10.9 (90)
     - 3.30 (45)
     - 2.54 (45)
     - 10.68 (180)
     - 203.9 (180)
     - 13.73 (90)
     - 9 of 9 met
   * - overdrive
     - +6
     - ff_cold
     - -31.1 (90)
     - 8.3 (90)
     - 3.49 (45)
     - 2.65 (45)
     - 10.95 (180)
     - 206.9 (180)
     - 13.93 (90)
     - 9 of 9 met

.. list-table:: Every case
   :header-rows: 1

   * - Bench
     - Drive (dBm)
     - Corner
     - Phase (deg)
     - Load (ohm)
     - Least base current (uA)
     - Largest base shift (mV)
     - Peak Vce (V)
     - Peak Vcb (V)
     - Largest device current (mA)
     - RF supply (mW)
     - Output (dBm)
     - Output drift (dB)
     - vb drift (mV)
     - Base current drift (uA)
     - CPU (s)
     - Status
   * - vswr
     - 0
     - tt
     - 0
     - 150.0 + j0.0
     - 9.7
     - 1.4
     - 2.47
     - 1.68
     - 4.35
     - 92.5
     - 13.09
     - 0.0045
     - 0.019
     - 0.02
     - 130
     - met, beyond the fit
   * - vswr
     - 0
     - tt
     - 45
     - 69.1 + j65.1
     - 7.2
     - 0.5
     - 2.51
     - 1.70
     - 4.94
     - 100.7
     - 12.06
     - 0.0041
     - 0.012
     - -0.03
     - 167
     - met, beyond the fit
   * - vswr
     - 0
     - tt
     - 90
     - 30.0 + j40.0
     - 8.6
     - 1.0
     - 2.44
     - 1.63
     - 5.97
     - 114.6
     - 11.57
     - 0.0036
     - -0.007
     - 0.09
     - 172
     - met, beyond the fit
   * - vswr
     - 0
     - tt
     - 135
     - 19.2 + j18.1
     - 13.7
     - 2.8
     - 2.29
     - 1.48
     - 6.96
     - 127.7
     - 11.68
     - 0.0060
     - 0.019
     - 0.11
     - 141
     - met, beyond the fit
   * - vswr
     - 0
     - tt
     - 180
     - 16.7 + j0.0
     - 18.6
     - 4.5
     - 2.03
     - 1.25
     - 7.58
     - 135.7
     - 12.33
     - 0.0074
     - 0.019
     - 0.18
     - 160
     - met, beyond the fit
   * - vswr
     - 0
     - tt
     - 225
     - 19.2 - j18.1
     - 19.4
     - 4.8
     - 1.75
     - 1.02
     - 7.58
     - 135.6
     - 13.21
     - 0.0066
     - 0.037
     - 0.18
     - 160
     - met
   * - vswr
     - 0
     - tt
     - 270
     - 30.0 - j40.0
     - 15.5
     - 3.5
     - 1.82
     - 1.06
     - 6.66
     - 123.5
     - 14.05
     - 0.0013
     - 0.053
     - 0.04
     - 187
     - met
   * - vswr
     - 0
     - tt
     - 315
     - 69.1 - j65.1
     - 10.4
     - 1.7
     - 2.21
     - 1.47
     - 5.03
     - 102.0
     - 14.14
     - -0.0006
     - 0.051
     - -0.03
     - 173
     - met, beyond the fit
   * - vswr
     - 0
     - ss_hot
     - 0
     - 150.0 + j0.0
     - 24.3
     - 2.8
     - 2.19
     - 1.42
     - 4.62
     - 91.7
     - 12.27
     - 0.0051
     - 0.108
     - -0.16
     - 174
     - met, beyond the fit
   * - vswr
     - 0
     - ss_hot
     - 45
     - 69.1 + j65.1
     - 24.7
     - 2.9
     - 2.24
     - 1.47
     - 4.65
     - 92.2
     - 11.45
     - 0.0044
     - 0.089
     - -0.08
     - 137
     - met, beyond the fit
   * - vswr
     - 0
     - ss_hot
     - 90
     - 30.0 + j40.0
     - 26.3
     - 3.5
     - 2.15
     - 1.38
     - 5.15
     - 98.4
     - 10.80
     - 0.0012
     - 0.055
     - -0.00
     - 207
     - met, beyond the fit
   * - vswr
     - 0
     - ss_hot
     - 135
     - 19.2 + j18.1
     - 31.0
     - 5.3
     - 1.99
     - 1.22
     - 5.77
     - 105.8
     - 10.49
     - 0.0020
     - 0.075
     - 0.03
     - 201
     - met
   * - vswr
     - 0
     - ss_hot
     - 180
     - 16.7 + j0.0
     - 35.5
     - 7.1
     - 1.76
     - 1.02
     - 6.18
     - 110.5
     - 10.60
     - 0.0042
     - 0.076
     - 0.12
     - 212
     - met
   * - vswr
     - 0
     - ss_hot
     - 225
     - 19.2 - j18.1
     - 36.8
     - 7.6
     - 1.52
     - 0.82
     - 6.28
     - 111.4
     - 11.14
     - 0.0053
     - 0.083
     - 0.13
     - 233
     - met
   * - vswr
     - 0
     - ss_hot
     - 270
     - 30.0 - j40.0
     - 33.4
     - 6.4
     - 1.61
     - 0.84
     - 5.94
     - 107.1
     - 11.98
     - 0.0027
     - 0.099
     - 0.04
     - 203
     - met
   * - vswr
     - 0
     - ss_hot
     - 315
     - 69.1 - j65.1
     - 26.4
     - 3.6
     - 1.94
     - 1.17
     - 5.21
     - 98.6
     - 12.62
     - 0.0010
     - 0.107
     - -0.12
     - 189
     - met
   * - vswr
     - 0
     - ss_cold
     - 0
     - 150.0 + j0.0
     - 11.8
     - 2.9
     - 2.25
     - 1.45
     - 3.72
     - 76.6
     - 12.87
     - 0.0035
     - 0.067
     - -0.07
     - 161
     - met, beyond the fit
   * - vswr
     - 0
     - ss_cold
     - 45
     - 69.1 + j65.1
     - 12.0
     - 3.0
     - 2.34
     - 1.52
     - 3.95
     - 79.7
     - 11.98
     - 0.0051
     - 0.034
     - 0.01
     - 132
     - met, beyond the fit
   * - vswr
     - 0
     - ss_cold
     - 90
     - 30.0 + j40.0
     - 11.7
     - 2.8
     - 2.27
     - 1.44
     - 4.89
     - 91.8
     - 11.28
     - 0.0080
     - 0.028
     - 0.05
     - 136
     - met, beyond the fit
   * - vswr
     - 0
     - ss_cold
     - 135
     - 19.2 + j18.1
     - 14.5
     - 3.9
     - 2.11
     - 1.27
     - 5.81
     - 103.3
     - 11.03
     - 0.0106
     - 0.018
     - 0.14
     - 152
     - met, beyond the fit
   * - vswr
     - 0
     - ss_cold
     - 180
     - 16.7 + j0.0
     - 17.3
     - 4.9
     - 1.86
     - 1.04
     - 6.36
     - 110.0
     - 11.25
     - 0.0127
     - 0.022
     - 0.17
     - 179
     - met
   * - vswr
     - 0
     - ss_cold
     - 225
     - 19.2 - j18.1
     - 17.9
     - 5.1
     - 1.58
     - 0.82
     - 6.47
     - 111.0
     - 11.81
     - 0.0115
     - 0.025
     - 0.20
     - 178
     - met
   * - vswr
     - 0
     - ss_cold
     - 270
     - 30.0 - j40.0
     - 15.6
     - 4.3
     - 1.70
     - 0.80
     - 5.94
     - 104.2
     - 12.58
     - 0.0071
     - 0.043
     - 0.11
     - 236
     - met
   * - vswr
     - 0
     - ss_cold
     - 315
     - 69.1 - j65.1
     - 11.2
     - 2.7
     - 1.99
     - 1.16
     - 4.76
     - 89.7
     - 13.18
     - 0.0011
     - 0.044
     - 0.00
     - 193
     - met
   * - vswr
     - 0
     - ff_hot
     - 0
     - 150.0 + j0.0
     - -5.7
     - 4.1
     - 2.61
     - 1.85
     - 5.72
     - 122.6
     - 12.99
     - 0.0040
     - -0.124
     - 0.20
     - 153
     - met, beyond the fit
   * - vswr
     - 0
     - ff_hot
     - 45
     - 69.1 + j65.1
     - -10.0
     - 5.5
     - 2.64
     - 1.86
     - 6.44
     - 133.4
     - 12.06
     - 0.0004
     - -0.110
     - 0.02
     - 132
     - met, beyond the fit
   * - vswr
     - 0
     - ff_hot
     - 90
     - 30.0 + j40.0
     - -6.8
     - 4.5
     - 2.58
     - 1.80
     - 7.37
     - 146.7
     - 11.81
     - -0.0021
     - -0.122
     - 0.15
     - 104
     - met, beyond the fit
   * - vswr
     - 0
     - ff_hot
     - 135
     - 19.2 + j18.1
     - 3.2
     - 1.3
     - 2.44
     - 1.67
     - 8.32
     - 159.6
     - 12.23
     - 0.0007
     - -0.037
     - 0.06
     - 127
     - met, beyond the fit
   * - vswr
     - 0
     - ff_hot
     - 180
     - 16.7 + j0.0
     - 14.5
     - 2.3
     - 2.20
     - 1.45
     - 8.89
     - 166.8
     - 13.18
     - 0.0036
     - -0.001
     - 0.18
     - 129
     - met, beyond the fit
   * - vswr
     - 0
     - ff_hot
     - 225
     - 19.2 - j18.1
     - 17.5
     - 3.3
     - 1.91
     - 1.23
     - 8.66
     - 163.1
     - 14.27
     - 0.0032
     - 0.040
     - 0.11
     - 138
     - met
   * - vswr
     - 0
     - ff_hot
     - 270
     - 30.0 - j40.0
     - 12.3
     - 1.7
     - 1.97
     - 1.34
     - 7.22
     - 142.9
     - 14.99
     - -0.0039
     - 0.041
     - -0.04
     - 170
     - met
   * - vswr
     - 0
     - ff_hot
     - 315
     - 69.1 - j65.1
     - 3.0
     - 1.3
     - 2.42
     - 1.70
     - 5.70
     - 121.5
     - 14.34
     - 0.0012
     - -0.059
     - 0.15
     - 116
     - met, beyond the fit
   * - vswr
     - 0
     - ff_cold
     - 0
     - 150.0 + j0.0
     - -1.5
     - 0.9
     - 2.69
     - 1.87
     - 4.72
     - 101.7
     - 13.30
     - 0.0083
     - -0.039
     - 0.12
     - 225
     - met, beyond the fit
   * - vswr
     - 0
     - ff_cold
     - 45
     - 69.1 + j65.1
     - -7.4
     - 2.8
     - 2.77
     - 1.92
     - 5.96
     - 120.2
     - 12.40
     - 0.0102
     - -0.009
     - -0.21
     - 239
     - met, beyond the fit
   * - vswr
     - 0
     - ff_cold
     - 90
     - 30.0 + j40.0
     - -7.6
     - 2.8
     - 2.73
     - 1.88
     - 7.35
     - 140.5
     - 12.21
     - 0.0053
     - -0.132
     - 0.24
     - 126
     - met, beyond the fit
   * - vswr
     - 0
     - ff_cold
     - 135
     - 19.2 + j18.1
     - -2.1
     - 1.1
     - 2.60
     - 1.75
     - 8.58
     - 158.1
     - 12.70
     - 0.0128
     - 0.045
     - -0.32
     - 222
     - met, beyond the fit
   * - vswr
     - 0
     - ff_cold
     - 180
     - 16.7 + j0.0
     - 6.0
     - 1.4
     - 2.34
     - 1.52
     - 9.29
     - 167.8
     - 13.77
     - 0.0122
     - 0.011
     - -0.11
     - 218
     - met, beyond the fit
   * - vswr
     - 0
     - ff_cold
     - 225
     - 19.2 - j18.1
     - 8.6
     - 2.1
     - 2.01
     - 1.25
     - 8.96
     - 162.9
     - 14.83
     - 0.0078
     - -0.001
     - 0.19
     - 181
     - met, beyond the fit
   * - vswr
     - 0
     - ff_cold
     - 270
     - 30.0 - j40.0
     - 5.6
     - 1.2
     - 1.97
     - 1.30
     - 7.14
     - 137.1
     - 15.38
     - 0.0049
     - 0.016
     - 0.03
     - 269
     - met
   * - vswr
     - 0
     - ff_cold
     - 315
     - 69.1 - j65.1
     - 2.8
     - 0.4
     - 2.43
     - 1.67
     - 4.82
     - 103.0
     - 14.60
     - 0.0050
     - 0.004
     - 0.02
     - 195
     - met, beyond the fit
   * - overdrive
     - +6
     - tt
     - 0
     - 150.0 + j0.0
     - 31.4
     - 13.9
     - 2.84
     - 2.10
     - 4.41
     - 102.0
     - 14.36
     - 0.0071
     - 0.240
     - -0.04
     - 279
     - met, beyond the fit
   * - overdrive
     - +6
     - tt
     - 45
     - 69.1 + j65.1
     - 23.0
     - 10.3
     - 3.00
     - 2.22
     - 5.54
     - 118.9
     - 13.51
     - 0.0069
     - 0.107
     - 0.18
     - 304
     - met, beyond the fit
   * - overdrive
     - +6
     - tt
     - 90
     - 30.0 + j40.0
     - 13.8
     - 6.5
     - 2.96
     - 2.16
     - 7.06
     - 140.9
     - 13.20
     - 0.0067
     - 0.067
     - 0.17
     - 285
     - met, beyond the fit
   * - overdrive
     - +6
     - tt
     - 135
     - 19.2 + j18.1
     - 18.1
     - 7.5
     - 2.74
     - 1.95
     - 8.33
     - 157.8
     - 13.37
     - 0.0059
     - 0.023
     - 0.32
     - 276
     - met, beyond the fit
   * - overdrive
     - +6
     - tt
     - 180
     - 16.7 + j0.0
     - 26.2
     - 10.5
     - 2.34
     - 1.61
     - 8.90
     - 164.0
     - 13.96
     - 0.0093
     - 0.119
     - 0.37
     - 267
     - met, beyond the fit
   * - overdrive
     - +6
     - tt
     - 225
     - 19.2 - j18.1
     - 26.1
     - 11.4
     - 1.91
     - 1.25
     - 8.73
     - 160.4
     - 14.66
     - 0.0095
     - 0.144
     - 0.19
     - 303
     - met
   * - overdrive
     - +6
     - tt
     - 270
     - 30.0 - j40.0
     - 20.7
     - 9.4
     - 1.96
     - 1.22
     - 7.51
     - 144.1
     - 15.32
     - 0.0042
     - 0.113
     - 0.16
     - 269
     - met
   * - overdrive
     - +6
     - tt
     - 315
     - 69.1 - j65.1
     - 18.4
     - 8.8
     - 2.41
     - 1.72
     - 5.32
     - 114.6
     - 15.27
     - 0.0044
     - 0.190
     - -0.09
     - 282
     - met, beyond the fit
   * - overdrive
     - +6
     - tt
     - 50 ohm
     - 50.0 + j0.0
     - 21.1
     - 9.0
     - 2.49
     - 1.79
     - 6.83
     - 136.1
     - 15.61
     - 0.0063
     - 0.176
     - -0.00
     - 331
     - met, beyond the fit
   * - overdrive
     - +6
     - ss_hot
     - 0
     - 150.0 + j0.0
     - 42.3
     - 18.6
     - 2.37
     - 1.66
     - 4.05
     - 88.4
     - 13.42
     - 0.0071
     - 0.345
     - -0.11
     - 297
     - met, beyond the fit
   * - overdrive
     - +6
     - ss_hot
     - 45
     - 69.1 + j65.1
     - 47.6
     - 20.1
     - 2.52
     - 1.79
     - 4.27
     - 91.8
     - 12.71
     - 0.0053
     - 0.275
     - 0.01
     - 264
     - met, beyond the fit
   * - overdrive
     - +6
     - ss_hot
     - 90
     - 30.0 + j40.0
     - 45.3
     - 18.4
     - 2.49
     - 1.76
     - 5.41
     - 107.5
     - 12.24
     - 0.0050
     - 0.248
     - 0.07
     - 223
     - met, beyond the fit
   * - overdrive
     - +6
     - ss_hot
     - 135
     - 19.2 + j18.1
     - 45.3
     - 17.7
     - 2.31
     - 1.58
     - 6.54
     - 122.1
     - 12.14
     - 0.0064
     - 0.219
     - 0.17
     - 246
     - met, beyond the fit
   * - overdrive
     - +6
     - ss_hot
     - 180
     - 16.7 + j0.0
     - 48.8
     - 19.2
     - 1.98
     - 1.28
     - 7.13
     - 128.7
     - 12.33
     - 0.0074
     - 0.210
     - 0.27
     - 298
     - met
   * - overdrive
     - +6
     - ss_hot
     - 225
     - 19.2 - j18.1
     - 47.8
     - 19.5
     - 1.64
     - 0.99
     - 7.19
     - 128.6
     - 12.75
     - 0.0074
     - 0.225
     - 0.27
     - 223
     - met
   * - overdrive
     - +6
     - ss_hot
     - 270
     - 30.0 - j40.0
     - 41.0
     - 17.8
     - 1.74
     - 0.95
     - 6.59
     - 120.4
     - 13.38
     - 0.0053
     - 0.262
     - 0.12
     - 396
     - met
   * - overdrive
     - +6
     - ss_hot
     - 315
     - 69.1 - j65.1
     - 32.8
     - 14.8
     - 2.09
     - 1.34
     - 5.29
     - 104.3
     - 13.81
     - 0.0041
     - 0.314
     - -0.12
     - 411
     - met, beyond the fit
   * - overdrive
     - +6
     - ss_hot
     - 50 ohm
     - 50.0 + j0.0
     - 39.8
     - 16.1
     - 2.03
     - 1.38
     - 5.69
     - 110.2
     - 14.28
     - 0.0055
     - 0.318
     - -0.07
     - 280
     - met, beyond the fit
   * - overdrive
     - +6
     - ss_cold
     - 0
     - 150.0 + j0.0
     - 21.8
     - 12.5
     - 2.42
     - 1.67
     - 3.74
     - 83.8
     - 13.72
     - 0.0050
     - 0.212
     - -0.10
     - 260
     - met, beyond the fit
   * - overdrive
     - +6
     - ss_cold
     - 45
     - 69.1 + j65.1
     - 24.8
     - 13.5
     - 2.65
     - 1.85
     - 4.22
     - 90.8
     - 13.00
     - 0.0073
     - 0.143
     - 0.33
     - 302
     - met, beyond the fit
   * - overdrive
     - +6
     - ss_cold
     - 90
     - 30.0 + j40.0
     - 20.3
     - 11.1
     - 2.64
     - 1.83
     - 5.55
     - 109.1
     - 12.58
     - 0.0084
     - 0.098
     - 0.25
     - 251
     - met, beyond the fit
   * - overdrive
     - +6
     - ss_cold
     - 135
     - 19.2 + j18.1
     - 21.3
     - 11.0
     - 2.45
     - 1.64
     - 6.77
     - 124.7
     - 12.50
     - 0.0108
     - 0.064
     - 0.42
     - 326
     - met, beyond the fit
   * - overdrive
     - +6
     - ss_cold
     - 180
     - 16.7 + j0.0
     - 24.5
     - 11.8
     - 2.07
     - 1.31
     - 7.37
     - 131.7
     - 12.76
     - 0.0122
     - 0.059
     - 0.46
     - 297
     - met, beyond the fit
   * - overdrive
     - +6
     - ss_cold
     - 225
     - 19.2 - j18.1
     - 23.9
     - 11.6
     - 1.70
     - 0.98
     - 7.44
     - 131.6
     - 13.22
     - 0.0131
     - 0.065
     - 0.33
     - 222
     - met
   * - overdrive
     - +6
     - ss_cold
     - 270
     - 30.0 - j40.0
     - 19.8
     - 10.6
     - 1.82
     - 0.93
     - 6.70
     - 121.7
     - 13.81
     - 0.0066
     - 0.049
     - 0.19
     - 276
     - met
   * - overdrive
     - +6
     - ss_cold
     - 315
     - 69.1 - j65.1
     - 15.0
     - 9.0
     - 2.15
     - 1.32
     - 5.15
     - 102.1
     - 14.14
     - 0.0051
     - 0.144
     - 0.01
     - 331
     - met, beyond the fit
   * - overdrive
     - +6
     - ss_cold
     - 50 ohm
     - 50.0 + j0.0
     - 18.8
     - 10.0
     - 2.12
     - 1.40
     - 5.73
     - 110.3
     - 14.59
     - 0.0080
     - 0.150
     - 0.16
     - 308
     - met, beyond the fit
   * - overdrive
     - +6
     - ff_hot
     - 0
     - 150.0 + j0.0
     - 13.7
     - 4.9
     - 3.24
     - 2.51
     - 5.83
     - 135.1
     - 14.87
     - 0.0059
     - -0.073
     - 0.57
     - 323
     - met, beyond the fit
   * - overdrive
     - +6
     - ff_hot
     - 45
     - 69.1 + j65.1
     - -20.7
     - 6.7
     - 3.30
     - 2.54
     - 7.41
     - 160.8
     - 13.96
     - 0.0035
     - -0.189
     - 0.26
     - 295
     - met, beyond the fit
   * - overdrive
     - +6
     - ff_hot
     - 90
     - 30.0 + j40.0
     - -32.7
     - 10.9
     - 3.21
     - 2.45
     - 8.98
     - 184.5
     - 13.73
     - 0.0006
     - -0.163
     - -0.20
     - 284
     - met, beyond the fit
   * - overdrive
     - +6
     - ff_hot
     - 135
     - 19.2 + j18.1
     - -14.6
     - 5.1
     - 3.00
     - 2.24
     - 10.22
     - 200.7
     - 14.13
     - 0.0009
     - -0.129
     - 0.13
     - 205
     - met, beyond the fit
   * - overdrive
     - +6
     - ff_hot
     - 180
     - 16.7 + j0.0
     - 16.8
     - 5.4
     - 2.61
     - 1.91
     - 10.68
     - 203.9
     - 15.02
     - 0.0018
     - 0.007
     - 0.46
     - 270
     - met, beyond the fit
   * - overdrive
     - +6
     - ff_hot
     - 225
     - 19.2 - j18.1
     - 24.7
     - 8.8
     - 2.17
     - 1.55
     - 10.18
     - 195.1
     - 15.95
     - 0.0029
     - 0.120
     - 0.31
     - 307
     - met, beyond the fit
   * - overdrive
     - +6
     - ff_hot
     - 270
     - 30.0 - j40.0
     - 18.5
     - 6.4
     - 2.18
     - 1.63
     - 8.29
     - 169.0
     - 16.63
     - 0.0018
     - 0.135
     - -0.01
     - 297
     - met, beyond the fit
   * - overdrive
     - +6
     - ff_hot
     - 315
     - 69.1 - j65.1
     - 23.4
     - 8.1
     - 2.87
     - 2.21
     - 5.78
     - 133.2
     - 16.12
     - 0.0056
     - 0.143
     - 0.11
     - 193
     - met, beyond the fit
   * - overdrive
     - +6
     - ff_hot
     - 50 ohm
     - 50.0 + j0.0
     - 10.4
     - 3.3
     - 2.87
     - 2.17
     - 8.28
     - 170.9
     - 16.49
     - 0.0020
     - 0.050
     - 0.02
     - 283
     - met, beyond the fit
   * - overdrive
     - +6
     - ff_cold
     - 0
     - 150.0 + j0.0
     - -2.0
     - 1.3
     - 3.43
     - 2.61
     - 5.85
     - 134.6
     - 15.09
     - 0.0117
     - 0.024
     - -0.15
     - 394
     - met, beyond the fit
   * - overdrive
     - +6
     - ff_cold
     - 45
     - 69.1 + j65.1
     - -24.6
     - 6.1
     - 3.49
     - 2.65
     - 7.46
     - 160.1
     - 14.17
     - 0.0082
     - -0.174
     - 0.02
     - 292
     - met, beyond the fit
   * - overdrive
     - +6
     - ff_cold
     - 90
     - 30.0 + j40.0
     - -31.1
     - 8.3
     - 3.40
     - 2.56
     - 9.11
     - 184.6
     - 13.93
     - 0.0053
     - -0.185
     - -0.18
     - 385
     - met, beyond the fit
   * - overdrive
     - +6
     - ff_cold
     - 135
     - 19.2 + j18.1
     - -15.5
     - 3.9
     - 3.17
     - 2.33
     - 10.44
     - 202.4
     - 14.33
     - 0.0074
     - -0.067
     - -0.11
     - 301
     - met, beyond the fit
   * - overdrive
     - +6
     - ff_cold
     - 180
     - 16.7 + j0.0
     - 7.3
     - 3.0
     - 2.75
     - 1.98
     - 10.95
     - 206.9
     - 15.30
     - 0.0106
     - -0.041
     - 0.46
     - 239
     - met, beyond the fit
   * - overdrive
     - +6
     - ff_cold
     - 225
     - 19.2 - j18.1
     - 11.6
     - 4.6
     - 2.27
     - 1.58
     - 10.40
     - 197.3
     - 16.24
     - 0.0107
     - -0.001
     - 0.30
     - 290
     - met, beyond the fit
   * - overdrive
     - +6
     - ff_cold
     - 270
     - 30.0 - j40.0
     - 8.7
     - 3.7
     - 2.21
     - 1.62
     - 8.28
     - 167.4
     - 16.85
     - 0.0080
     - 0.040
     - 0.06
     - 258
     - met, beyond the fit
   * - overdrive
     - +6
     - ff_cold
     - 315
     - 69.1 - j65.1
     - 8.3
     - 4.4
     - 2.97
     - 2.25
     - 5.68
     - 130.6
     - 16.32
     - 0.0081
     - 0.050
     - 0.04
     - 290
     - met, beyond the fit
   * - overdrive
     - +6
     - ff_cold
     - 50 ohm
     - 50.0 + j0.0
     - 2.5
     - 2.0
     - 3.03
     - 2.25
     - 8.43
     - 171.7
     - 16.70
     - 0.0078
     - 0.024
     - -0.07
     - 218
     - met, beyond the fit
