.. Typed out by scripts/datasheet_plots.py from the sweep bench of signoff run signoff/texvell.toml of 2026-12-25 03:26 UTC, OPEN.

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 0
     - 2.23
     - 1.54
     - 2.01
     - 3.35
   * - 1
     - 5.32
     - 3.74
     - 4.81
     - 7.71
   * - 2
     - 7.66
     - 5.45
     - 6.95
     - 10.90
   * - 3
     - 9.61
     - 6.89
     - 8.73
     - 13.52
   * - 4
     - 11.32
     - 8.16
     - 10.28
     - 15.78
   * - 5
     - 12.84
     - 9.30
     - 11.67
     - 17.79
   * - 6
     - 14.23
     - 10.33
     - 12.93
     - 19.61
   * - 7
     - 15.51
     - 11.29
     - 14.10
     - 21.30
   * - 8
     - 16.71
     - 12.16
     - 15.16
     - 22.86
   * - 9
     - 17.83
     - 12.97
     - 16.16
     - 24.32
   * - 10
     - 18.89
     - 13.72
     - 17.09
     - 25.71
   * - 11
     - 19.89
     - 14.41
     - 17.97
     - 27.03
   * - 12
     - 20.83
     - 15.05
     - 18.79
     - 28.30
   * - 13
     - 21.73
     - 15.62
     - 19.54
     - 29.49
   * - 14
     - 22.60
     - 16.12
     - 20.24
     - 30.63
   * - 15
     - 23.42
     - 16.53
     - 20.88
     - 31.75
