.. Typed out by scripts/datasheet_plots.py from the sweep bench of signoff run signoff/texvell.toml of 2026-12-25 20:58 UTC, OPEN.

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 0
     - 2.15
     - 1.51
     - 1.98
     - 3.20
   * - 1
     - 5.27
     - 3.73
     - 4.81
     - 7.60
   * - 2
     - 7.63
     - 5.45
     - 6.97
     - 10.81
   * - 3
     - 9.60
     - 6.91
     - 8.77
     - 13.44
   * - 4
     - 11.32
     - 8.19
     - 10.33
     - 15.71
   * - 5
     - 12.85
     - 9.34
     - 11.74
     - 17.74
   * - 6
     - 14.26
     - 10.39
     - 13.01
     - 19.56
   * - 7
     - 15.55
     - 11.35
     - 14.19
     - 21.26
   * - 8
     - 16.76
     - 12.24
     - 15.27
     - 22.83
   * - 9
     - 17.89
     - 13.06
     - 16.28
     - 24.31
   * - 10
     - 18.96
     - 13.82
     - 17.22
     - 25.70
   * - 11
     - 19.97
     - 14.52
     - 18.11
     - 27.03
   * - 12
     - 20.92
     - 15.16
     - 18.94
     - 28.30
   * - 13
     - 21.82
     - 15.74
     - 19.70
     - 29.50
   * - 14
     - 22.70
     - 16.24
     - 20.41
     - 30.65
   * - 15
     - 23.53
     - 16.66
     - 21.06
     - 31.77
