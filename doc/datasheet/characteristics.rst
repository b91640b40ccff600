.. Typed out by scripts/datasheet_plots.py from signoff run signoff/texvell.toml of 2026-12-24 21:59 UTC, PASS.

.. list-table::
   :header-rows: 1
   :widths: 40 14 10 10 10 8

   * - Row
     - Limit
     - Least
     - Typical
     - Greatest
     - Unit
   * - -3 dB corner at code 0
     - at most 6
     - 1.482
     - 2.137
     - 3.194
     - MHz
   * - -3 dB corner at code 15
     - at least 15
     - 15.93
     - 22.37
     - 30.14
     - MHz
   * - smallest rise of the corner from one code to the next (a rise is at least 1%, above the sweep's resolution)
     - at least 1
     - 2.779
     - 3.716
     - 3.716
     - %
   * - largest distance from any frequency in 6 to 15 MHz to the nearest code's corner
     - at most 25
     - 9.329
     - 17.98
     - 18.23
     - %
   * - gain at 100 kHz, at every code
     - at least -0.5, at most 0.5
     - 0.04973
     - 0.05606 to 0.07209
     - 0.1148
     - dB
   * - peaking above the 100 kHz gain, at every code
     - at most 1
     - 0.03552
     - 0.1864 to 0.375
     - 0.5116
     - dB
   * - input-referred noise from 10 kHz to 10 MHz at code 8, from .noise
     - at most 200
     - 70.04
     - 87.63
     - 116.8
     - uVrms
   * - input-referred noise from 10 kHz to 10 MHz at code 8 (stretch)
     - at most 100
     - 70.04
     - 87.63
     - 116.8
     - uVrms
   * - THD for 0.5 Vpp at 1 MHz, code 8
     - at most -40
     - -58.52
     - -55.76
     - -50.34
     - dBc
   * - output offset at code 8, 3 sigma of a fixed-seed mismatch run at each corner, no trim
     - at least -25, at most 25
     - -16.93
     - -14.76 to 18.59
     - 22.02
     - mV
   * - supply power at typical and code 8
     - at most 3.6
     - 1.482
     - 1.482
     - 1.482
     - mW
   * - PSRR at 100 kHz from VDD to the output, code 8 (stretch)
     - at least 40
     - 43.18
     - 44.59
     - 44.59
     - dB
   * - a 100 MHz tone rejected against a 1 MHz tone of equal size, code 8, typical
     - at least 20
     - 39.23
     - 39.23
     - 39.23
     - dB
   * - a 100 MHz tone rejected against a 1 MHz tone of equal size, code 8
     - at least 20
     - 35.35
     - 39.23
     - 42.16
     - dB
   * - overshoot of the loop for a 100 mV input step at code 15
     - at most 15
     - 8.345
     - 9.614
     - 10.65
     - %
   * - output against input 20 us after a 1 us supply ramp, code 8
     - at most 25
     - 0.098
     - 1.446
     - 4.22
     - mV
   * - model against transistors on the -3 dB corner at code 8
     - at most 5
     - 0.3213
     - 1.151
     - 2.029
     - %
