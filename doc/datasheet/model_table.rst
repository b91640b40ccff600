.. Typed out by scripts/datasheet_plots.py from make model on 2026-12-24 22:02 UTC from signoff sim (Schematic of cvcii_wells, tuning_dac, bias_distribution).

.. list-table::
   :header-rows: 1

   * - Code 8
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - R_Y (kohm)
     - 3.389
     - 4.098
     - 3.34
     - 2.837
   * - gamma
     - 0.9831
     - 0.9807
     - 0.9818
     - 0.9837
   * - beta at DC
     - 1.03
     - 1.012
     - 1.018
     - 1.048
   * - beta's lowest pole (MHz)
     - 299.4
     - 256.1
     - 308.1
     - 348.2
   * - R_X (Mohm)
     - 1.114
     - 1.076
     - 1.079
     - 1.09
   * - C_Y (fF)
     - 29.47
     - 32.53
     - 31.56
     - 26.25
   * - C_YREF (fF)
     - 109.9
     - 110.8
     - 110.4
     - 109.2
   * - C_X (fF)
     - 125
     - 128
     - 125.9
     - 122.2
   * - C_XZ (fF)
     - 170.9
     - 163.9
     - 168.6
     - 178.7
   * - alpha at DC
     - 0.9929
     - 0.9921
     - 0.9925
     - 0.9934
   * - alpha's lowest pole (MHz)
     - 685.6
     - 613.9
     - 782.1
     - 904.7
   * - R_Z (kohm)
     - 0.926
     - 1.075
     - 0.8756
     - 0.8152
   * - L_Z (nH)
     - 417.1
     - 518.2
     - 361.8
     - 352.3
   * - current follower noise at 1 MHz (nV/sqrt(Hz))
     - 21.39
     - 25.2
     - 20.24
     - 18.44
   * - voltage follower noise at 1 MHz (nV/sqrt(Hz))
     - 12.78
     - 15
     - 11.48
     - 11.04
   * - YREF noise at 1 MHz (pA/sqrt(Hz))
     - 1.928
     - 1.97
     - 1.832
     - 1.87
   * - bias currents' share of the X noise at 1 MHz (%)
     - 0.04599
     - 0.08297
     - 0.1357
     - 0.01361
   * - model's corner (MHz)
     - 16.13
     - 11.77
     - 14.57
     - 22.14
   * - transistors' corner (MHz)
     - 15.95
     - 11.66
     - 14.52
     - 21.7
   * - corner error (%)
     - 1.151
     - 0.9602
     - 0.3213
     - 2.029
   * - model's peaking (dB)
     - 0.4467
     - 0.3339
     - 0.3383
     - 0.6192
   * - model's noise, 10 kHz to 10 MHz (uVrms)
     - 84.61
     - 111.3
     - 80.21
     - 68.17
   * - model's THD, 0.5 Vpp at 1 MHz (dBc)
     - -57.85
     - -56.09
     - -54.04
     - -60.82
