.. Written by bilkora/ruggedness.py (make ruggedness); edits here are lost at the next sweep.

``make ruggedness`` on commit f38113f with uncommitted changes, with the four drawn blocks extracted (capacitance only) and the windings, coils and feeds as schematics. Of 85 cases, 0 failed to simulate and 2 missed a project row of the VSWR or overdrive bench. A peak Vce above 2.0 V or a least Vce below 0.4 V lies beyond the fitted range of the model card SPICE-Parameter HBT-Transistor (nom.), so the figures of such a case are an extrapolation.

.. list-table:: Worst over the load phases, with its phase in degrees
   :header-rows: 1

   * - Bench
     - Drive (dBm)
     - Corner
     - Least base current (uA)
     - Largest base shift (mV)
     - Peak Vce (V)
     - Least Vce (V)
     - Peak Vcb (V)
     - Largest device current (mA)
     - Most RF supply (mW)
     - Least output (dBm)
     - Cases
   * - vswr
     - 0
     - tt
     - 8.5 (45)
     - 4.3 (225)
     - 2.56 (45)
     - 0.26 (45)
     - 1.77 (0)
     - 7.38 (225)
     - 131.6 (225)
     - 11.50 (135)
     - 8 of 8 met
   * - vswr
     - 0
     - ss_hot
     - 24.5 (0)
     - 6.3 (225)
     - 2.24 (45)
     - 0.31 (45)
     - 1.47 (45)
     - 6.06 (225)
     - 107.7 (225)
     - 10.21 (180)
     - 8 of 8 met
   * - vswr
     - 0
     - ss_cold
     - 11.5 (315)
     - 4.6 (225)
     - 2.39 (45)
     - 0.25 (45)
     - 1.57 (45)
     - 6.28 (225)
     - 107.3 (225)
     - 10.97 (135)
     - 8 of 8 met
   * - vswr
     - 0
     - ff_hot
     - -9.2 (45)
     - 5.1 (45)
     - 2.65 (0)
     - 0.28 (0)
     - 1.89 (0)
     - 8.51 (180)
     - 159.8 (180)
     - 11.60 (90)
     - 8 of 8 met
   * - vswr
     - 0
     - ff_cold
     - -8.0 (45)
     - 2.9 (45)
     - 2.80 (0)
     - 0.23 (0)
     - 1.97 (0)
     - 9.02 (180)
     - 162.4 (180)
     - 12.14 (90)
     - 8 of 8 met
   * - overdrive
     - +6
     - tt
     - 20.5 (135)
     - 28.2 (0)
     - 3.20 (45)
     - 0.22 (45)
     - 2.43 (45)
     - 9.39 (180)
     - 172.0 (180)
     - 13.65 (90)
     - 1 of 9 missed
   * - overdrive
     - +6
     - ss_hot
     - 41.0 (315)
     - 33.9 (45)
     - 2.65 (45)
     - 0.26 (45)
     - 1.95 (45)
     - 7.53 (225)
     - 133.3 (180)
     - 12.58 (135)
     - 9 of 9 met
   * - overdrive
     - +6
     - ss_cold
     - 19.8 (315)
     - 24.9 (45)
     - 2.84 (45)
     - 0.24 (45)
     - 2.06 (45)
     - 7.87 (225)
     - 138.9 (180)
     - 13.06 (135)
     - 1 of 9 missed
   * - overdrive
     - +6
     - ff_hot
     - -29.3 (90)
     - 16.0 (315)
     - 3.44 (45)
     - 0.19 (45)
     - 2.71 (0)
     - 11.19 (180)
     - 211.8 (180)
     - 14.03 (90)
     - 9 of 9 met
   * - overdrive
     - +6
     - ff_cold
     - -32.1 (90)
     - 8.8 (90)
     - 3.67 (45)
     - 0.17 (45)
     - 2.84 (0)
     - 11.73 (180)
     - 221.4 (180)
     - 14.32 (90)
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
     - Least Vce (V)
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
     - 12.9
     - 2.5
     - 2.55
     - 0.26
     - 1.77
     - 4.35
     - 92.1
     - 13.45
     - -0.0003
     - 0.054
     - -0.02
     - 71
     - met, beyond the fit
   * - vswr
     - 0
     - tt
     - 45
     - 69.1 + j65.1
     - 8.5
     - 0.9
     - 2.56
     - 0.26
     - 1.75
     - 5.02
     - 101.2
     - 12.29
     - 0.0007
     - 0.032
     - -0.06
     - 68
     - met, beyond the fit
   * - vswr
     - 0
     - tt
     - 90
     - 30.0 + j40.0
     - 8.7
     - 0.9
     - 2.44
     - 0.32
     - 1.63
     - 6.00
     - 114.1
     - 11.61
     - 0.0021
     - 0.004
     - 0.05
     - 66
     - met, beyond the fit
   * - vswr
     - 0
     - tt
     - 135
     - 19.2 + j18.1
     - 13.4
     - 2.6
     - 2.25
     - 0.42
     - 1.43
     - 6.84
     - 124.7
     - 11.50
     - 0.0062
     - 0.018
     - 0.11
     - 64
     - met, beyond the fit
   * - vswr
     - 0
     - tt
     - 180
     - 16.7 + j0.0
     - 17.6
     - 4.0
     - 1.98
     - 0.56
     - 1.19
     - 7.32
     - 130.8
     - 11.97
     - 0.0104
     - 0.024
     - 0.19
     - 69
     - met
   * - vswr
     - 0
     - tt
     - 225
     - 19.2 - j18.1
     - 18.5
     - 4.3
     - 1.72
     - 0.63
     - 0.99
     - 7.38
     - 131.6
     - 12.93
     - 0.0115
     - 0.036
     - 0.16
     - 82
     - met
   * - vswr
     - 0
     - tt
     - 270
     - 30.0 - j40.0
     - 15.6
     - 3.3
     - 1.82
     - 0.54
     - 1.06
     - 6.67
     - 122.4
     - 14.05
     - 0.0045
     - 0.053
     - 0.06
     - 77
     - met
   * - vswr
     - 0
     - tt
     - 315
     - 69.1 - j65.1
     - 11.6
     - 2.0
     - 2.26
     - 0.34
     - 1.52
     - 5.10
     - 102.2
     - 14.42
     - -0.0029
     - 0.060
     - -0.08
     - 71
     - met, beyond the fit
   * - vswr
     - 0
     - ss_hot
     - 0
     - 150.0 + j0.0
     - 24.5
     - 2.6
     - 2.19
     - 0.33
     - 1.42
     - 4.64
     - 91.0
     - 12.27
     - 0.0043
     - 0.108
     - -0.16
     - 70
     - met, beyond the fit
   * - vswr
     - 0
     - ss_hot
     - 45
     - 69.1 + j65.1
     - 25.3
     - 2.9
     - 2.24
     - 0.31
     - 1.47
     - 4.66
     - 91.6
     - 11.48
     - 0.0021
     - 0.029
     - 0.07
     - 64
     - met, beyond the fit
   * - vswr
     - 0
     - ss_hot
     - 90
     - 30.0 + j40.0
     - 26.0
     - 3.2
     - 2.14
     - 0.36
     - 1.37
     - 5.16
     - 97.9
     - 10.74
     - 0.0010
     - 0.072
     - -0.06
     - 63
     - met, beyond the fit
   * - vswr
     - 0
     - ss_hot
     - 135
     - 19.2 + j18.1
     - 30.0
     - 4.6
     - 1.95
     - 0.48
     - 1.19
     - 5.69
     - 104.1
     - 10.27
     - 0.0017
     - 0.067
     - 0.03
     - 61
     - met
   * - vswr
     - 0
     - ss_hot
     - 180
     - 16.7 + j0.0
     - 33.7
     - 6.0
     - 1.72
     - 0.63
     - 0.97
     - 5.99
     - 107.3
     - 10.21
     - 0.0040
     - 0.064
     - 0.12
     - 59
     - met
   * - vswr
     - 0
     - ss_hot
     - 225
     - 19.2 - j18.1
     - 34.6
     - 6.3
     - 1.49
     - 0.73
     - 0.79
     - 6.06
     - 107.7
     - 10.68
     - 0.0055
     - 0.072
     - 0.12
     - 64
     - met
   * - vswr
     - 0
     - ss_hot
     - 270
     - 30.0 - j40.0
     - 32.0
     - 5.3
     - 1.59
     - 0.67
     - 0.82
     - 5.79
     - 104.3
     - 11.60
     - 0.0037
     - 0.082
     - 0.04
     - 65
     - met
   * - vswr
     - 0
     - ss_hot
     - 315
     - 69.1 - j65.1
     - 26.1
     - 3.0
     - 1.92
     - 0.45
     - 1.15
     - 5.20
     - 97.4
     - 12.44
     - 0.0020
     - 0.093
     - -0.11
     - 62
     - met
   * - vswr
     - 0
     - ss_cold
     - 0
     - 150.0 + j0.0
     - 13.5
     - 3.5
     - 2.29
     - 0.27
     - 1.49
     - 3.72
     - 76.2
     - 13.09
     - -0.0001
     - 0.088
     - -0.11
     - 74
     - met, beyond the fit
   * - vswr
     - 0
     - ss_cold
     - 45
     - 69.1 + j65.1
     - 13.5
     - 3.5
     - 2.39
     - 0.25
     - 1.57
     - 4.01
     - 80.4
     - 12.21
     - 0.0036
     - 0.119
     - -0.21
     - 70
     - met, beyond the fit
   * - vswr
     - 0
     - ss_cold
     - 90
     - 30.0 + j40.0
     - 12.2
     - 2.9
     - 2.29
     - 0.31
     - 1.46
     - 4.96
     - 92.3
     - 11.41
     - 0.0048
     - 0.039
     - 0.04
     - 74
     - met, beyond the fit
   * - vswr
     - 0
     - ss_cold
     - 135
     - 19.2 + j18.1
     - 14.4
     - 3.7
     - 2.09
     - 0.42
     - 1.25
     - 5.77
     - 101.9
     - 10.97
     - 0.0081
     - 0.022
     - 0.13
     - 68
     - met, beyond the fit
   * - vswr
     - 0
     - ss_cold
     - 180
     - 16.7 + j0.0
     - 16.6
     - 4.5
     - 1.83
     - 0.56
     - 1.00
     - 6.20
     - 106.7
     - 10.99
     - 0.0112
     - 0.017
     - 0.21
     - 72
     - met
   * - vswr
     - 0
     - ss_cold
     - 225
     - 19.2 - j18.1
     - 17.1
     - 4.6
     - 1.56
     - 0.64
     - 0.79
     - 6.28
     - 107.3
     - 11.51
     - 0.0121
     - 0.027
     - 0.18
     - 76
     - met
   * - vswr
     - 0
     - ss_cold
     - 270
     - 30.0 - j40.0
     - 15.2
     - 3.9
     - 1.69
     - 0.58
     - 0.79
     - 5.86
     - 102.1
     - 12.42
     - 0.0076
     - 0.035
     - 0.11
     - 78
     - met
   * - vswr
     - 0
     - ss_cold
     - 315
     - 69.1 - j65.1
     - 11.5
     - 2.6
     - 2.01
     - 0.39
     - 1.17
     - 4.80
     - 89.2
     - 13.26
     - -0.0003
     - 0.052
     - -0.02
     - 81
     - met, beyond the fit
   * - vswr
     - 0
     - ff_hot
     - 0
     - 150.0 + j0.0
     - -5.7
     - 4.0
     - 2.65
     - 0.28
     - 1.89
     - 5.71
     - 121.5
     - 13.17
     - 0.0023
     - -0.129
     - 0.23
     - 71
     - met, beyond the fit
   * - vswr
     - 0
     - ff_hot
     - 45
     - 69.1 + j65.1
     - -9.2
     - 5.1
     - 2.62
     - 0.29
     - 1.85
     - 6.42
     - 131.8
     - 12.04
     - -0.0003
     - -0.107
     - 0.04
     - 64
     - met, beyond the fit
   * - vswr
     - 0
     - ff_hot
     - 90
     - 30.0 + j40.0
     - -4.4
     - 3.6
     - 2.52
     - 0.34
     - 1.74
     - 7.23
     - 143.0
     - 11.60
     - -0.0003
     - -0.079
     - 0.08
     - 61
     - met, beyond the fit
   * - vswr
     - 0
     - ff_hot
     - 135
     - 19.2 + j18.1
     - 4.9
     - 0.7
     - 2.36
     - 0.43
     - 1.59
     - 8.02
     - 153.5
     - 11.85
     - 0.0040
     - -0.017
     - 0.01
     - 60
     - met, beyond the fit
   * - vswr
     - 0
     - ff_hot
     - 180
     - 16.7 + j0.0
     - 13.9
     - 2.1
     - 2.12
     - 0.56
     - 1.37
     - 8.51
     - 159.8
     - 12.71
     - 0.0091
     - 0.007
     - 0.14
     - 60
     - met, beyond the fit
   * - vswr
     - 0
     - ff_hot
     - 225
     - 19.2 - j18.1
     - 16.8
     - 3.0
     - 1.88
     - 0.64
     - 1.19
     - 8.44
     - 158.6
     - 13.98
     - 0.0099
     - 0.026
     - 0.13
     - 63
     - met
   * - vswr
     - 0
     - ff_hot
     - 270
     - 30.0 - j40.0
     - 12.5
     - 1.7
     - 1.98
     - 0.51
     - 1.34
     - 7.27
     - 142.3
     - 15.08
     - 0.0001
     - 0.035
     - -0.01
     - 72
     - met
   * - vswr
     - 0
     - ff_hot
     - 315
     - 69.1 - j65.1
     - 4.0
     - 1.0
     - 2.48
     - 0.32
     - 1.76
     - 5.70
     - 120.6
     - 14.65
     - -0.0008
     - -0.062
     - 0.20
     - 69
     - met, beyond the fit
   * - vswr
     - 0
     - ff_cold
     - 0
     - 150.0 + j0.0
     - -1.7
     - 1.0
     - 2.80
     - 0.23
     - 1.97
     - 4.91
     - 104.2
     - 13.66
     - -0.0001
     - -0.052
     - 0.12
     - 95
     - met, beyond the fit
   * - vswr
     - 0
     - ff_cold
     - 45
     - 69.1 + j65.1
     - -8.0
     - 2.9
     - 2.79
     - 0.24
     - 1.94
     - 6.06
     - 120.7
     - 12.53
     - 0.0034
     - -0.049
     - -0.09
     - 91
     - met, beyond the fit
   * - vswr
     - 0
     - ff_cold
     - 90
     - 30.0 + j40.0
     - -6.6
     - 2.5
     - 2.70
     - 0.30
     - 1.84
     - 7.30
     - 138.1
     - 12.14
     - 0.0056
     - -0.052
     - -0.00
     - 82
     - met, beyond the fit
   * - vswr
     - 0
     - ff_cold
     - 135
     - 19.2 + j18.1
     - -0.5
     - 0.7
     - 2.53
     - 0.39
     - 1.68
     - 8.37
     - 153.1
     - 12.48
     - 0.0115
     - -0.033
     - 0.08
     - 86
     - met, beyond the fit
   * - vswr
     - 0
     - ff_cold
     - 180
     - 16.7 + j0.0
     - 6.6
     - 1.5
     - 2.27
     - 0.51
     - 1.45
     - 9.02
     - 162.4
     - 13.46
     - 0.0170
     - -0.044
     - 0.34
     - 92
     - met, beyond the fit
   * - vswr
     - 0
     - ff_cold
     - 225
     - 19.2 - j18.1
     - 8.6
     - 2.1
     - 2.00
     - 0.58
     - 1.24
     - 8.93
     - 161.4
     - 14.77
     - 0.0184
     - 0.024
     - 0.11
     - 100
     - met
   * - vswr
     - 0
     - ff_cold
     - 270
     - 30.0 - j40.0
     - 6.2
     - 1.4
     - 2.01
     - 0.48
     - 1.36
     - 7.39
     - 140.4
     - 15.71
     - 0.0058
     - 0.011
     - 0.08
     - 108
     - met, beyond the fit
   * - vswr
     - 0
     - ff_cold
     - 315
     - 69.1 - j65.1
     - 3.8
     - 0.7
     - 2.56
     - 0.29
     - 1.81
     - 5.05
     - 106.6
     - 15.13
     - -0.0036
     - 0.016
     - -0.03
     - 99
     - met, beyond the fit
   * - overdrive
     - +6
     - tt
     - 0
     - 150.0 + j0.0
     - 70.8
     - 28.2
     - 3.03
     - 0.23
     - 2.32
     - 4.48
     - 104.6
     - 14.87
     - 0.0081
     - 0.796
     - -0.97
     - 160
     - missed overdrive_settled_vb, beyond the fit
   * - overdrive
     - +6
     - tt
     - 45
     - 69.1 + j65.1
     - 52.1
     - 20.7
     - 3.20
     - 0.22
     - 2.43
     - 5.74
     - 123.3
     - 13.99
     - 0.0040
     - 0.282
     - 0.26
     - 166
     - met, beyond the fit
   * - overdrive
     - +6
     - tt
     - 90
     - 30.0 + j40.0
     - 25.4
     - 10.1
     - 3.13
     - 0.26
     - 2.33
     - 7.40
     - 146.8
     - 13.65
     - 0.0006
     - -0.109
     - 0.98
     - 168
     - met, beyond the fit
   * - overdrive
     - +6
     - tt
     - 135
     - 19.2 + j18.1
     - 20.5
     - 7.6
     - 2.89
     - 0.33
     - 2.10
     - 8.79
     - 165.3
     - 13.84
     - 0.0050
     - 0.056
     - 0.25
     - 149
     - met, beyond the fit
   * - overdrive
     - +6
     - tt
     - 180
     - 16.7 + j0.0
     - 29.6
     - 10.6
     - 2.44
     - 0.51
     - 1.72
     - 9.39
     - 172.0
     - 14.41
     - 0.0078
     - 0.023
     - 0.66
     - 147
     - met, beyond the fit
   * - overdrive
     - +6
     - tt
     - 225
     - 19.2 - j18.1
     - 30.3
     - 11.2
     - 1.99
     - 0.63
     - 1.34
     - 9.26
     - 168.8
     - 15.15
     - 0.0095
     - 0.113
     - 0.34
     - 135
     - met
   * - overdrive
     - +6
     - tt
     - 270
     - 30.0 - j40.0
     - 24.7
     - 9.3
     - 2.02
     - 0.52
     - 1.32
     - 8.01
     - 151.7
     - 15.90
     - 0.0041
     - 0.131
     - 0.13
     - 139
     - met, beyond the fit
   * - overdrive
     - +6
     - tt
     - 315
     - 69.1 - j65.1
     - 31.5
     - 12.0
     - 2.54
     - 0.29
     - 1.87
     - 5.59
     - 119.5
     - 15.87
     - 0.0009
     - 0.323
     - -0.35
     - 146
     - met, beyond the fit
   * - overdrive
     - +6
     - tt
     - 50 ohm
     - 50.0 + j0.0
     - 27.4
     - 10.2
     - 2.65
     - 0.39
     - 1.95
     - 7.23
     - 143.3
     - 16.17
     - 0.0021
     - 0.170
     - 0.03
     - 146
     - met, beyond the fit
   * - overdrive
     - +6
     - ss_hot
     - 0
     - 150.0 + j0.0
     - 69.1
     - 27.9
     - 2.46
     - 0.26
     - 1.78
     - 3.90
     - 86.7
     - 13.92
     - 0.0026
     - 0.457
     - -0.10
     - 158
     - met, beyond the fit
   * - overdrive
     - +6
     - ss_hot
     - 45
     - 69.1 + j65.1
     - 83.0
     - 33.9
     - 2.65
     - 0.26
     - 1.95
     - 4.23
     - 91.9
     - 13.12
     - 0.0022
     - 0.373
     - 0.26
     - 157
     - met, beyond the fit
   * - overdrive
     - +6
     - ss_hot
     - 90
     - 30.0 + j40.0
     - 67.7
     - 26.5
     - 2.63
     - 0.31
     - 1.90
     - 5.58
     - 110.3
     - 12.67
     - 0.0032
     - 0.319
     - 0.22
     - 155
     - met, beyond the fit
   * - overdrive
     - +6
     - ss_hot
     - 135
     - 19.2 + j18.1
     - 56.5
     - 20.7
     - 2.42
     - 0.40
     - 1.69
     - 6.83
     - 126.3
     - 12.58
     - 0.0038
     - 0.210
     - 0.34
     - 148
     - met, beyond the fit
   * - overdrive
     - +6
     - ss_hot
     - 180
     - 16.7 + j0.0
     - 55.0
     - 19.8
     - 2.04
     - 0.56
     - 1.35
     - 7.44
     - 133.3
     - 12.77
     - 0.0069
     - 0.212
     - 0.31
     - 130
     - met, beyond the fit
   * - overdrive
     - +6
     - ss_hot
     - 225
     - 19.2 - j18.1
     - 52.7
     - 19.4
     - 1.67
     - 0.65
     - 1.03
     - 7.53
     - 133.1
     - 13.19
     - 0.0076
     - 0.210
     - 0.34
     - 141
     - met
   * - overdrive
     - +6
     - ss_hot
     - 270
     - 30.0 - j40.0
     - 45.9
     - 17.3
     - 1.79
     - 0.59
     - 1.00
     - 6.93
     - 124.9
     - 13.87
     - 0.0051
     - 0.243
     - 0.15
     - 133
     - met
   * - overdrive
     - +6
     - ss_hot
     - 315
     - 69.1 - j65.1
     - 41.0
     - 15.9
     - 2.18
     - 0.38
     - 1.43
     - 5.50
     - 107.0
     - 14.33
     - 0.0020
     - 0.312
     - -0.26
     - 150
     - met, beyond the fit
   * - overdrive
     - +6
     - ss_hot
     - 50 ohm
     - 50.0 + j0.0
     - 49.5
     - 18.0
     - 2.11
     - 0.45
     - 1.48
     - 5.91
     - 113.6
     - 14.77
     - 0.0020
     - 0.300
     - -0.02
     - 138
     - met, beyond the fit
   * - overdrive
     - +6
     - ss_cold
     - 0
     - 150.0 + j0.0
     - 47.0
     - 20.7
     - 2.54
     - 0.24
     - 1.82
     - 3.83
     - 86.9
     - 14.28
     - 0.0054
     - 0.543
     - -0.62
     - 164
     - missed overdrive_settled_vb, beyond the fit
   * - overdrive
     - +6
     - ss_cold
     - 45
     - 69.1 + j65.1
     - 55.1
     - 24.9
     - 2.84
     - 0.24
     - 2.06
     - 4.39
     - 95.2
     - 13.53
     - 0.0030
     - 0.209
     - 0.54
     - 171
     - met, beyond the fit
   * - overdrive
     - +6
     - ss_cold
     - 90
     - 30.0 + j40.0
     - 34.4
     - 15.8
     - 2.82
     - 0.28
     - 2.01
     - 5.88
     - 115.5
     - 13.13
     - 0.0040
     - 0.088
     - 0.50
     - 175
     - met, beyond the fit
   * - overdrive
     - +6
     - ss_cold
     - 135
     - 19.2 + j18.1
     - 26.8
     - 11.9
     - 2.59
     - 0.36
     - 1.79
     - 7.20
     - 132.2
     - 13.06
     - 0.0063
     - 0.030
     - 0.46
     - 169
     - met, beyond the fit
   * - overdrive
     - +6
     - ss_cold
     - 180
     - 16.7 + j0.0
     - 28.9
     - 12.2
     - 2.16
     - 0.53
     - 1.41
     - 7.80
     - 138.9
     - 13.28
     - 0.0113
     - 0.079
     - 0.35
     - 152
     - met, beyond the fit
   * - overdrive
     - +6
     - ss_cold
     - 225
     - 19.2 - j18.1
     - 27.4
     - 11.5
     - 1.75
     - 0.63
     - 1.05
     - 7.87
     - 138.4
     - 13.73
     - 0.0121
     - 0.070
     - 0.37
     - 139
     - met
   * - overdrive
     - +6
     - ss_cold
     - 270
     - 30.0 - j40.0
     - 23.1
     - 9.9
     - 1.87
     - 0.57
     - 0.99
     - 7.15
     - 128.6
     - 14.37
     - 0.0087
     - 0.114
     - 0.15
     - 131
     - met
   * - overdrive
     - +6
     - ss_cold
     - 315
     - 69.1 - j65.1
     - 19.8
     - 8.7
     - 2.27
     - 0.36
     - 1.44
     - 5.49
     - 107.8
     - 14.75
     - 0.0015
     - 0.135
     - 0.06
     - 145
     - met, beyond the fit
   * - overdrive
     - +6
     - ss_cold
     - 50 ohm
     - 50.0 + j0.0
     - 23.7
     - 10.3
     - 2.23
     - 0.43
     - 1.54
     - 6.09
     - 117.0
     - 15.20
     - 0.0033
     - 0.129
     - -0.12
     - 146
     - met, beyond the fit
   * - overdrive
     - +6
     - ff_hot
     - 0
     - 150.0 + j0.0
     - 45.5
     - 15.3
     - 3.43
     - 0.21
     - 2.71
     - 5.89
     - 136.5
     - 15.29
     - 0.0029
     - 0.232
     - -0.19
     - 142
     - met, beyond the fit
   * - overdrive
     - +6
     - ff_hot
     - 45
     - 69.1 + j65.1
     - -2.3
     - 1.1
     - 3.44
     - 0.19
     - 2.68
     - 7.55
     - 162.3
     - 14.29
     - 0.0006
     - -0.008
     - -0.01
     - 144
     - met, beyond the fit
   * - overdrive
     - +6
     - ff_hot
     - 90
     - 30.0 + j40.0
     - -29.3
     - 9.9
     - 3.33
     - 0.22
     - 2.56
     - 9.24
     - 187.6
     - 14.03
     - -0.0025
     - -0.273
     - 0.29
     - 146
     - met, beyond the fit
   * - overdrive
     - +6
     - ff_hot
     - 135
     - 19.2 + j18.1
     - -19.1
     - 7.1
     - 3.10
     - 0.29
     - 2.35
     - 10.63
     - 206.5
     - 14.47
     - 0.0002
     - -0.157
     - 0.09
     - 133
     - met, beyond the fit
   * - overdrive
     - +6
     - ff_hot
     - 180
     - 16.7 + j0.0
     - 16.8
     - 4.4
     - 2.71
     - 0.49
     - 2.01
     - 11.19
     - 211.8
     - 15.37
     - 0.0052
     - -0.010
     - 0.58
     - 136
     - met, beyond the fit
   * - overdrive
     - +6
     - ff_hot
     - 225
     - 19.2 - j18.1
     - 28.4
     - 8.5
     - 2.27
     - 0.63
     - 1.66
     - 10.78
     - 204.1
     - 16.40
     - 0.0068
     - 0.117
     - 0.28
     - 141
     - met, beyond the fit
   * - overdrive
     - +6
     - ff_hot
     - 270
     - 30.0 - j40.0
     - 22.8
     - 6.6
     - 2.28
     - 0.46
     - 1.76
     - 8.78
     - 176.0
     - 17.17
     - 0.0010
     - 0.156
     - -0.06
     - 152
     - met, beyond the fit
   * - overdrive
     - +6
     - ff_hot
     - 315
     - 69.1 - j65.1
     - 49.6
     - 16.0
     - 3.01
     - 0.24
     - 2.38
     - 5.85
     - 134.6
     - 16.64
     - -0.0000
     - 0.379
     - -0.23
     - 151
     - met, beyond the fit
   * - overdrive
     - +6
     - ff_hot
     - 50 ohm
     - 50.0 + j0.0
     - 14.3
     - 3.8
     - 3.02
     - 0.37
     - 2.33
     - 8.68
     - 177.1
     - 16.93
     - 0.0006
     - 0.093
     - -0.08
     - 141
     - met, beyond the fit
   * - overdrive
     - +6
     - ff_cold
     - 0
     - 150.0 + j0.0
     - 13.2
     - 5.8
     - 3.65
     - 0.18
     - 2.84
     - 6.14
     - 141.8
     - 15.58
     - 0.0051
     - 0.215
     - -0.19
     - 184
     - met, beyond the fit
   * - overdrive
     - +6
     - ff_cold
     - 45
     - 69.1 + j65.1
     - -18.6
     - 4.4
     - 3.67
     - 0.17
     - 2.83
     - 7.76
     - 166.4
     - 14.57
     - 0.0022
     - -0.058
     - -0.20
     - 176
     - met, beyond the fit
   * - overdrive
     - +6
     - ff_cold
     - 90
     - 30.0 + j40.0
     - -32.1
     - 8.8
     - 3.57
     - 0.19
     - 2.73
     - 9.49
     - 191.8
     - 14.32
     - 0.0020
     - -0.191
     - -0.04
     - 174
     - met, beyond the fit
   * - overdrive
     - +6
     - ff_cold
     - 135
     - 19.2 + j18.1
     - -20.7
     - 5.8
     - 3.35
     - 0.24
     - 2.51
     - 11.03
     - 213.6
     - 14.79
     - 0.0052
     - -0.102
     - -0.21
     - 170
     - met, beyond the fit
   * - overdrive
     - +6
     - ff_cold
     - 180
     - 16.7 + j0.0
     - 5.6
     - 2.0
     - 2.92
     - 0.42
     - 2.16
     - 11.73
     - 221.4
     - 15.78
     - 0.0122
     - 0.060
     - -0.19
     - 173
     - met, beyond the fit
   * - overdrive
     - +6
     - ff_cold
     - 225
     - 19.2 - j18.1
     - 13.9
     - 4.4
     - 2.43
     - 0.60
     - 1.75
     - 11.27
     - 212.8
     - 16.79
     - 0.0121
     - 0.059
     - 0.22
     - 164
     - met, beyond the fit
   * - overdrive
     - +6
     - ff_cold
     - 270
     - 30.0 - j40.0
     - 9.9
     - 3.2
     - 2.36
     - 0.45
     - 1.82
     - 8.96
     - 179.6
     - 17.47
     - 0.0041
     - 0.069
     - 0.00
     - 180
     - met, beyond the fit
   * - overdrive
     - +6
     - ff_cold
     - 315
     - 69.1 - j65.1
     - 16.3
     - 6.0
     - 3.19
     - 0.24
     - 2.48
     - 6.00
     - 138.5
     - 16.91
     - 0.0012
     - 0.147
     - -0.08
     - 187
     - met, beyond the fit
   * - overdrive
     - +6
     - ff_cold
     - 50 ohm
     - 50.0 + j0.0
     - 1.6
     - 1.1
     - 3.24
     - 0.31
     - 2.48
     - 8.99
     - 183.0
     - 17.24
     - 0.0037
     - 0.058
     - -0.06
     - 167
     - met, beyond the fit
