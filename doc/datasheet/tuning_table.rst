.. Typed out by scripts/datasheet_plots.py from the sweep bench of signoff run signoff/texvell.toml in the .ci/run of commit f6b4040 (spec stage ended 2026-12-26 02:28 UTC), with the offset rows from signoff sim of the offset bench of commit 1ad3bf4 (2026-12-26 02:37 UTC).

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 0
     - 2.25
     - 1.62
     - 2.17
     - 3.17
   * - 1
     - 5.36
     - 3.93
     - 5.04
     - 7.33
   * - 2
     - 7.67
     - 5.69
     - 7.14
     - 10.31
   * - 3
     - 9.58
     - 7.17
     - 8.87
     - 12.74
   * - 4
     - 11.25
     - 8.47
     - 10.36
     - 14.83
   * - 5
     - 12.74
     - 9.62
     - 11.69
     - 16.70
   * - 6
     - 14.10
     - 10.68
     - 12.91
     - 18.39
   * - 7
     - 15.34
     - 11.64
     - 14.03
     - 19.97
   * - 8
     - 16.51
     - 12.54
     - 15.06
     - 21.42
   * - 9
     - 17.61
     - 13.36
     - 16.02
     - 22.80
   * - 10
     - 18.65
     - 14.13
     - 16.92
     - 24.10
   * - 11
     - 19.62
     - 14.82
     - 17.76
     - 25.34
   * - 12
     - 20.55
     - 15.46
     - 18.53
     - 26.53
   * - 13
     - 21.44
     - 16.03
     - 19.25
     - 27.65
   * - 14
     - 22.30
     - 16.53
     - 19.91
     - 28.73
   * - 15
     - 23.10
     - 16.95
     - 20.48
     - 29.80
