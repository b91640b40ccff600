.. Typed out by scripts/datasheet_plots.py from signoff run signoff/texvell.toml of 2026-12-25 03:26 UTC, OPEN.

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
     - 1.537
     - 2.228
     - 3.348
     - MHz
   * - -3 dB corner at code 15
     - at least 15
     - 16.53
     - 23.42
     - 31.75
     - MHz
   * - smallest rise of the corner from one code to the next (a rise is at least 1%, above the sweep's resolution)
     - at least 1
     - 2.575
     - 3.626
     - 3.666
     - %
   * - largest distance from any frequency in 6 to 15 MHz to the nearest code's corner
     - at most 25
     - 11.7
     - 18.02
     - 22.2
     - %
   * - gain at 100 kHz, at every code
     - at least -0.5, at most 0.5
     - 0.04965
     - 0.05603 to 0.07204
     - 0.1146
     - dB
   * - peaking above the 100 kHz gain, at every code
     - at most 1
     - 0.1227
     - 0.2191 to 0.4464
     - 0.6345
     - dB
   * - input-referred noise from 10 kHz to 10 MHz at code 8, from .noise
     - at most 200
     - 70.32
     - 88.28
     - 118.2
     - uVrms
   * - input-referred noise from 10 kHz to 10 MHz at code 8 (stretch)
     - at most 100
     - 70.32
     - 88.28
     - 118.2
     - uVrms
   * - THD for 0.5 Vpp at 1 MHz, code 8
     - at most -40
     - -58.84
     - -56.08
     - -50.55
     - dBc
   * - output offset at code 8, 3 sigma of a fixed-seed mismatch run at each corner, no trim
     - at least -25, at most 25
     - -17.26
     - -15.17 to 15.25
     - 18.46
     - mV
   * - supply power at typical and code 8
     - at most 3.6
     - 2.201
     - 2.201
     - 2.201
     - mW
   * - PSRR at 100 kHz from VDD to the output, code 8 (stretch)
     - at least 40
     - 43.18
     - 44.59
     - 44.59
     - dB
   * - a 100 MHz tone rejected against a 1 MHz tone of equal size, code 8, typical
     - at least 20
     - 38.64
     - 38.64
     - 38.64
     - dB
   * - a 100 MHz tone rejected against a 1 MHz tone of equal size, code 8
     - at least 20
     - 34.72
     - 38.64
     - 41.82
     - dB
   * - overshoot of the loop for a 100 mV input step at code 15
     - at most 15
     - 8.482
     - 10.26
     - 11.64
     - %
   * - output against input 20 us after a 1 us supply ramp, code 8
     - at most 25
     - 0.096
     - 1.447
     - 4.222
     - mV
   * - model against transistors on the -3 dB corner at code 8
     - at most 5
     - 0.01612
     - 0.177
     - 0.7169
     - %
   * - band-pass peak against the low-pass corner of the same code, codes 0, 8 and 15
     - at least 0.8, at most 1.25
     - 0.8577
     - 0.8762 to 0.9091
     - 0.9309
     - 
   * - band-pass peak gain, BPP - BPN against IN, codes 0, 8 and 15
     - at least -7.5, at most -4.5
     - -6.439
     - -6.016 to -5.396
     - -4.885
     - dB
   * - BPP - BPN at DC, code 8, 3 sigma of a fixed-seed mismatch run at each corner, no trim
     - at least -25, at most 25
     - -25.65
     - -21.84 to 16.27
     - 19.94
     - mV
