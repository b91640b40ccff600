.. Typed out by scripts/datasheet_plots.py from the sweep bench of signoff run signoff/texvell.toml of 2026-12-24 21:59 UTC, PASS.

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 0
     - 2.14
     - 1.48
     - 1.93
     - 3.19
   * - 1
     - 5.09
     - 3.59
     - 4.62
     - 7.34
   * - 2
     - 7.32
     - 5.23
     - 6.67
     - 10.23
   * - 3
     - 9.18
     - 6.62
     - 8.37
     - 12.84
   * - 4
     - 10.81
     - 7.83
     - 9.85
     - 14.99
   * - 5
     - 12.26
     - 8.92
     - 11.19
     - 16.89
   * - 6
     - 13.58
     - 9.91
     - 12.39
     - 18.62
   * - 7
     - 14.81
     - 10.82
     - 13.50
     - 20.21
   * - 8
     - 15.95
     - 11.66
     - 14.52
     - 21.70
   * - 9
     - 17.02
     - 12.44
     - 15.48
     - 23.09
   * - 10
     - 18.02
     - 13.17
     - 16.38
     - 24.41
   * - 11
     - 18.98
     - 13.83
     - 17.22
     - 25.66
   * - 12
     - 19.89
     - 14.45
     - 18.01
     - 26.86
   * - 13
     - 20.74
     - 15.01
     - 18.74
     - 28.00
   * - 14
     - 21.56
     - 15.49
     - 19.41
     - 29.08
   * - 15
     - 22.37
     - 15.93
     - 20.04
     - 30.14
