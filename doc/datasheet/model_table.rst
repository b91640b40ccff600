.. Typed out by scripts/datasheet_plots.py from make model on 2026-12-25 19:09 UTC from signoff sim (Schematic of cvcii_wells, tuning_dac, bias_distribution, follower, damper).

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
     - 298.4
     - 255.2
     - 307.4
     - 347
   * - R_X (Mohm)
     - 1.114
     - 1.076
     - 1.079
     - 1.09
   * - C_Y (fF)
     - 29.29
     - 32.36
     - 31.4
     - 26.06
   * - C_YREF (fF)
     - 110.2
     - 111
     - 110.6
     - 109.4
   * - C_X (fF)
     - 125.7
     - 128.7
     - 126.6
     - 122.9
   * - C_XZ (fF)
     - 171
     - 164
     - 168.7
     - 178.8
   * - alpha at DC
     - 0.9929
     - 0.9921
     - 0.9925
     - 0.9934
   * - alpha's lowest pole (MHz)
     - 782.6
     - 663
     - 823.7
     - 895.2
   * - R_Z (kohm)
     - 0.926
     - 1.075
     - 0.8756
     - 0.8152
   * - L_Z (nH)
     - 419.9
     - 522.1
     - 364.3
     - 354.3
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
     - 0.04542
     - 0.08172
     - 0.1342
     - 0.01348
   * - model's corner (MHz)
     - 16.73
     - 12.23
     - 15.15
     - 22.9
   * - transistors' corner (MHz)
     - 16.76
     - 12.24
     - 15.27
     - 22.83
   * - corner error (%)
     - 0.1865
     - 0.02855
     - 0.7529
     - 0.296
   * - model's peaking (dB)
     - 0.3718
     - 0.2609
     - 0.2678
     - 0.5429
   * - model's noise, 10 kHz to 10 MHz (uVrms)
     - 84.06
     - 110
     - 79.58
     - 67.93
   * - model's THD, 0.5 Vpp at 1 MHz (dBc)
     - -58.22
     - -56.54
     - -54.51
     - -61.08
